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


# Recover a known cubic
def test_cubic_describing_function():
    # Below the peak the fundamental is 1 - (3/4) c3 A^2.
    assert characterise.describing(0.04, 50.0) == pytest.approx(1 - 0.75 * 50 * 0.04 ** 2, rel=1e-6)
    assert characterise.describing(0.04, 0.0) == pytest.approx(1.0)


@pytest.mark.parametrize("c3", [20.0, 55.0, 120.0])
def test_c3_fit(c3):
    amplitudes = [0.01, 0.04, 0.08]
    gains = [20 * math.log10(characterise.describing(a, c3) / characterise.describing(0.01, c3)) for a in amplitudes]
    fitted, error = characterise.fit_c3(amplitudes, gains)
    print(f"c3 {c3}: fitted {fitted:.2f}, rms {error:.4f} dB")
    assert fitted == pytest.approx(c3, rel=0.01)


# Measure the chain's windows
def write_chain(path, amplitudes, gains_db, swap=False):
    step = 20e-12
    time = np.arange(150e-9, 960e-9 + step / 2, step)
    rf = np.zeros_like(time)
    ifd = np.zeros_like(time)
    for start, amplitude, gain in zip(characterise.CHAIN_STARTS, amplitudes, gains_db):
        inside = (time >= start - 1e-13) & (time <= start + characterise.WINDOW_S + 1e-13)
        rf[inside] = amplitude * np.sin(2 * math.pi * characterise.RF_HZ * time[inside])
        ifd[inside] = amplitude * 10 ** (gain / 20) * np.cos(2 * math.pi * characterise.IF_HZ * time[inside])
    columns = ("ifd", "rf") if swap else ("rf", "ifd")
    data = {"rf": rf, "ifd": ifd}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *(data[name] for name in columns))]
    Path(path).write_text("\n".join(lines) + "\n")


def test_chain_windows_known_gains(tmp_path):
    write_chain(tmp_path / "chain.txt", [0.01, 0.04, 0.08], [14.8, 14.1, 12.1])
    rows = characterise.chain_windows(tmp_path / "chain.txt")
    print(f"chain windows: {rows}")
    for (amplitude, gain), (want_amplitude, want_gain) in zip(rows, [(0.01, 14.8), (0.04, 14.1), (0.08, 12.1)]):
        assert amplitude == pytest.approx(want_amplitude, rel=1e-3)
        assert gain == pytest.approx(want_gain, abs=0.01)


def test_chain_windows_read_columns_by_name(tmp_path):
    write_chain(tmp_path / "chain.txt", [0.01, 0.04, 0.08], [14.8, 14.1, 12.1], swap=True)
    rows = characterise.chain_windows(tmp_path / "chain.txt")
    assert rows[0][1] == pytest.approx(14.8, abs=0.01)


def test_chain_windows_missing_table(tmp_path):
    with pytest.raises(MeasureError):
        characterise.chain_windows(tmp_path / "absent.txt")


# Pick the worse range in both orders
def test_gain_error_takes_the_worse_range():
    assert characterise.gain_error([(14.9, 14.8), (9.0, 9.3)]) == pytest.approx(0.3)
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
