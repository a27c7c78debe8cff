"""Tests of the model characterisation's fits and window measurement."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

FREQUENCY = np.logspace(5, math.log10(3e9), 180)


def write_sweep(path, columns):
    names = list(columns)
    lines = [" ".join(["frequency", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(FREQUENCY, *(columns[name] for name in names))]
    Path(path).write_text("\n".join(lines) + "\n")


# Recover a known load
def test_load_fit_recovers_corners():
    load = characterise.load_shape(FREQUENCY, 400.0, 0.7e6, 3.5e6, 100e6)
    fit = characterise.fit_load(FREQUENCY, load)
    print(f"load fit: {fit}")
    assert fit["load_zero_hz"] == pytest.approx(0.7e6, rel=0.03)
    assert fit["load_pole_hz"] == pytest.approx(3.5e6, rel=0.03)
    assert fit["if_pole_hz"] == pytest.approx(100e6, rel=0.03)
    assert fit["load_ohm"] == pytest.approx(400.0, rel=0.03)


def test_load_fit_holds_the_if_value():
    # A shape that the fit can't follow exactly must still give its 44 MHz value.
    load = characterise.load_shape(FREQUENCY, 400.0, 0.7e6, 3.5e6, 100e6) * (1 + 0.05 * np.sin(np.log(FREQUENCY)))
    fit = characterise.fit_load(FREQUENCY, load)
    shape = characterise.load_shape(np.array([44e6]), fit["load_ohm"], fit["load_zero_hz"],
                                    fit["load_pole_hz"], fit["if_pole_hz"])[0]
    assert shape == pytest.approx(np.interp(44e6, FREQUENCY, load), rel=0.01)


# Recover a known buffer
def test_buffer_fit_recovers_gain_and_corner():
    gain = 0.72 * FREQUENCY / np.hypot(FREQUENCY, 0.26e6)
    fit = characterise.fit_buffer(FREQUENCY, gain)
    print(f"buffer fit: {fit}")
    assert fit["buffer_gain"] == pytest.approx(0.72, rel=0.002)
    assert fit["buffer_highpass_hz"] == pytest.approx(0.26e6, rel=0.03)


def test_buffer_fit_refuses_a_corner_below_the_sweep():
    with pytest.raises(CharacteriseError):
        characterise.fit_buffer(FREQUENCY, np.full_like(FREQUENCY, 0.72))


# Recover a known curve
def test_cubic_describing_function():
    # Below the knee the fundamental is 1 - (3/4) c3 A^2 + (5/8) c5 A^4.
    assert characterise.describing(0.04, 50.0) == pytest.approx(1 - 0.75 * 50 * 0.04 ** 2, rel=1e-6)
    assert characterise.describing(0.04, 50.0, 1000.0) == pytest.approx(
        1 - 0.75 * 50 * 0.04 ** 2 + 0.625 * 1000 * 0.04 ** 4, rel=1e-6)
    assert characterise.describing(0.04, 0.0) == pytest.approx(1.0)


def test_knee_of_both_kinds():
    # A cubic goes flat at 1/sqrt(3 c3), and with c5 above 0.45 c3^2 at the
    # slope's lowest point, sqrt(3 c3 / (10 c5)).
    assert characterise.knee(60.0, 0.0)[0] == pytest.approx(1 / math.sqrt(180.0))
    assert characterise.knee(60.0, 2000.0)[0] == pytest.approx(math.sqrt(180.0 / 20000.0))
    assert characterise.knee(0.0, 0.0) is None


def test_two_tone_products():
    # Two tones of A through a cubic give (3/4) c3 A^3 at 2 f1 - f2 and 2 f2 - f1.
    first, second, lower, upper = characterise.two_tone(0.01, 0.01, 60.0)
    assert lower == pytest.approx(0.75 * 60 * 0.01 ** 3, rel=1e-6)
    assert upper == pytest.approx(lower, rel=1e-6)
    assert first == pytest.approx(0.01 * (1 - 2.25 * 60 * 0.01 ** 2), rel=1e-6)


def synthetic(c3, c5, lower_db=0.3, upper_db=-0.2, spread=0.0):
    """Transistor figures that the model's own curve would give."""
    f1, f2, p1, p2 = characterise.two_tone(0.01, 0.0099, c3, c5)
    two = (0.01, 0.0099, characterise.db(f1 / p1) + lower_db - spread, characterise.db(f2 / p2) + upper_db + spread)
    amplitudes = [0.0099, 0.0395, 0.0808]
    compression = [(a, 14.8 + 20 * math.log10(characterise.describing(a, c3, c5))) for a in amplitudes]
    return two, compression


@pytest.mark.parametrize("c3, c5", [(70.0, 3000.0), (45.0, 500.0), (30.0, -2000.0)])
def test_nonlinear_fit_recovers_both_terms(c3, c5):
    two, compression = synthetic(c3, c5)
    fitted_c3, fitted_c5, residuals = characterise.fit_nonlinear(two, compression, 0.3, -0.2)
    print(f"c3 {c3}, c5 {c5}: fitted {fitted_c3:.2f}, {fitted_c5:.0f}, residuals {residuals}")
    assert fitted_c3 == pytest.approx(c3, rel=0.02)
    assert fitted_c5 == pytest.approx(c5, abs=0.05 * abs(c5) + 50)
    assert max(abs(r) for r in residuals) < 0.01


def test_nonlinear_fit_takes_the_products_mean():
    # Products that part by 0.6 dB about the curve's own leave the fit in place.
    two, compression = synthetic(70.0, 3000.0, spread=0.6)
    fitted_c3, _, residuals = characterise.fit_nonlinear(two, compression, 0.3, -0.2)
    assert fitted_c3 == pytest.approx(70.0, rel=0.02)


def test_nonlinear_fit_fails_its_bound():
    # Compression that falls and rises again fits no curve of the model.
    two, compression = synthetic(70.0, 3000.0)
    compression[1] = (compression[1][0], compression[1][1] - 1.5)
    _, _, residuals = characterise.fit_nonlinear(two, compression, 0.3, -0.2)
    with pytest.raises(CharacteriseError, match="over its bound"):
        characterise.check_fit("test", residuals, characterise.NONLINEAR_FIT_BOUND_DB)


def test_fit_bound_passes_a_close_fit():
    assert characterise.check_fit("test", [0.1, -0.2], 0.25) == pytest.approx(0.2)
    with pytest.raises(CharacteriseError):
        characterise.check_fit("test", [float("nan")], 0.25)


# Fit tones beside a drift
def drifting(frequencies, amplitudes, drift=0.002, step=10e-12, length=250e-9):
    time = np.arange(0, length + step / 2, step)
    values = drift * (time / length) ** 2 - drift * 0.5 * time / length
    for frequency, amplitude in zip(frequencies, amplitudes):
        values = values + amplitude * np.cos(2 * math.pi * frequency * time + 0.7)
    return time, values


def test_tones_beside_a_drift():
    # A -46 dBc product beside a 5 mV drift, which a plain DFT reads over 1 dB off.
    time, values = drifting([44e6, 40e6], [0.055, 0.055 * 10 ** (-46 / 20)], drift=0.005)
    fundamental, product = characterise.tones(time, values, [44e6, 40e6], 4e6)
    print(f"fundamental {fundamental:.6f}, product {product:.3e}")
    assert fundamental == pytest.approx(0.055, rel=1e-4)
    assert product == pytest.approx(0.055 * 10 ** (-46 / 20), rel=0.01)
    plain = characterise.tone(time, values, 40e6)
    assert abs(characterise.db(plain / product)) > 1.0, "the drift no longer upsets a plain DFT, so the test is void"


def test_tones_in_both_orders():
    time, values = drifting([48e6, 52e6], [0.03, 0.001])
    assert characterise.tones(time, values, [52e6, 48e6], 4e6) == pytest.approx([0.001, 0.03], rel=1e-3)


def test_tones_beside_other_grid_content():
    # The two-tone spectrum that the chain shows at tt, with a drift, where
    # only four tones are wanted.
    time, values = drifting([4e6, 8e6, 40e6, 44e6, 48e6, 52e6, 92e6, 888e6],
                            [3e-6, 2e-6, 1e-4, 0.03, 0.03, 2e-4, 4e-6, 6e-5], drift=0.004)
    fitted = characterise.tones(time, values, [44e6, 48e6, 40e6, 52e6], 4e6)
    assert fitted == pytest.approx([0.03, 0.03, 1e-4, 2e-4], rel=0.01)


def test_tones_off_the_grid():
    time, values = drifting([44e6], [0.05])
    with pytest.raises(MeasureError):
        characterise.tones(time, values, [46e6], 4e6)
    with pytest.raises(MeasureError):
        characterise.tones(time, values, [44e6], 3e6)


def test_tones_on_a_short_window():
    with pytest.raises(MeasureError):
        characterise.tones(np.arange(8) * 1e-9, np.zeros(8), [44e6], 4e6)


# Measure the chain's windows
def write_chain(path, gains_db, swap=False, ripple_v=0.0002):
    step = 20e-12
    time = np.arange(100e-9, 1625e-9 + step / 2, step)
    supply = 1.8 + np.where(time < 225e-9, 0.02 * np.sin(2 * math.pi * 40e6 * time), 0.0)
    ifd = np.where(time < 225e-9, ripple_v * np.sin(2 * math.pi * 40e6 * time), 0.0)
    ifc = 0.3 + np.where(time < 225e-9, 0.0135 * np.sin(2 * math.pi * 40e6 * time), 0.0)
    rf = np.zeros_like(time)
    source = np.zeros_like(time)
    levels = [(0.01, 0.0), (0.01, 0.01), (0.02, 0.02), (0.04, 0.0), (0.08, 0.0)]
    for start, (first, second), gain in zip(characterise.CHAIN_STARTS, levels, gains_db):
        inside = (time >= start - 1e-13) & (time <= start + characterise.WINDOW_S + 1e-13)
        t = time[inside]
        rf[inside] = first * np.sin(2 * math.pi * 932e6 * t) + second * np.sin(2 * math.pi * 936e6 * t)
        source[inside] = 2 * rf[inside]
        ifd[inside] = 10 ** (gain / 20) * (first * np.cos(2 * math.pi * 44e6 * t)
                                           + second * np.cos(2 * math.pi * 48e6 * t))
        if second:
            ifd[inside] += 1e-4 * np.cos(2 * math.pi * 40e6 * t) + 2e-4 * np.cos(2 * math.pi * 52e6 * t)
    data = {"supply": supply, "source": source, "rf": rf, "ifd": ifd, "ifc": ifc}
    columns = list(data)[::-1] if swap else list(data)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *(data[name] for name in columns))]
    Path(path).write_text("\n".join(lines) + "\n")


GAINS = [14.8, 14.7, 14.3, 14.1, 12.1]


def test_chain_windows_known_figures(tmp_path):
    write_chain(tmp_path / "chain.txt", GAINS)
    chain = characterise.chain_windows(tmp_path / "chain.txt")
    assert chain["supply_dm"] == pytest.approx(0.01, rel=1e-3)
    assert chain["supply_cm"] == pytest.approx(0.675, rel=1e-3)
    rows = chain["windows"]
    for row, gain in zip(rows, GAINS):
        assert characterise.window_gain(row) == pytest.approx(gain, abs=0.01)
    f1, f2, p1, p2 = rows[characterise.TWO_TONE]["if"]
    assert p1 == pytest.approx(1e-4, rel=1e-3)
    assert p2 == pytest.approx(2e-4, rel=1e-3)
    # The source is 0.02 V open circuit, -30 dBm, and each product's IIP3 is
    # that plus half its ratio to its own fundamental.
    lower, upper = characterise.intercepts(rows[characterise.TWO_TONE])
    assert lower == pytest.approx(-30 + characterise.db(f1 / 1e-4) / 2, abs=0.01)
    assert upper == pytest.approx(-30 + characterise.db(f2 / 2e-4) / 2, abs=0.01)
    assert upper < lower


def test_chain_windows_read_columns_by_name(tmp_path):
    write_chain(tmp_path / "chain.txt", GAINS, swap=True)
    rows = characterise.chain_windows(tmp_path / "chain.txt")["windows"]
    assert characterise.window_gain(rows[0]) == pytest.approx(14.8, abs=0.01)


def test_chain_windows_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        characterise.chain_windows(tmp_path / "absent.txt")


def test_chain_windows_without_ripple(tmp_path):
    write_chain(tmp_path / "chain.txt", GAINS)
    text = (tmp_path / "chain.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("supply")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "1.8"
    (tmp_path / "chain.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises((CharacteriseError, MeasureError)):
        characterise.chain_windows(tmp_path / "chain.txt")


def test_intercepts_refuse_a_zero_product():
    row = {"source": [0.02, 0.02], "pin": [0.01, 0.01], "if": [0.05, 0.05, 0.0, 1e-4]}
    with pytest.raises(CharacteriseError):
        characterise.intercepts(row)


# Pick the worse range in both orders
def test_gain_error_takes_the_worse_range():
    assert characterise.gain_error([(14.9, 14.8), (9.0, 9.3)]) == pytest.approx(0.3)
    assert characterise.gain_error([(-7.0, -6.2), (-5.1, -5.3)]) == pytest.approx(0.8)
    assert characterise.gain_error([(-5.1, -5.3), (-7.0, -6.2)]) == pytest.approx(0.8)
    assert characterise.gain_error([(9.0, 9.3), (14.9, 14.8)]) == pytest.approx(0.3)
    assert characterise.gain_error([(15.4, 14.8), (9.2, 9.1)]) == pytest.approx(0.6)


def test_gain_error_needs_a_range():
    with pytest.raises(CharacteriseError):
        characterise.gain_error([])


# Refuse garbled sweeps
def test_sweep_with_a_missing_column(tmp_path):
    write_sweep(tmp_path / "load.txt", {"load_ohm": np.ones_like(FREQUENCY)})
    with pytest.raises(CharacteriseError):
        characterise.read_sweep(tmp_path / "load.txt", ["load_ohm", "buffer"])


def test_sweep_with_a_garbled_value(tmp_path):
    write_sweep(tmp_path / "load.txt", {"load_ohm": np.ones_like(FREQUENCY), "buffer": np.ones_like(FREQUENCY)})
    text = (tmp_path / "load.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "load.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(CharacteriseError):
        characterise.read_sweep(tmp_path / "load.txt", ["load_ohm", "buffer"])


def test_sweep_with_a_nan(tmp_path):
    values = np.ones_like(FREQUENCY)
    values[7] = np.nan
    write_sweep(tmp_path / "load.txt", {"load_ohm": values, "buffer": np.ones_like(FREQUENCY)})
    with pytest.raises(CharacteriseError):
        characterise.read_sweep(tmp_path / "load.txt", ["load_ohm", "buffer"])
