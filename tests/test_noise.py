"""Tests of the noise figure estimate on noise runs of known content."""

import math
import shutil
import tomllib

import pytest

from measure import noise
from measure.spectrum import MeasureError
from synth import CASES, write_table

# Known answer of tests/cases/noise_estimate.toml, worked from the recipe:
# reference 0.25; front end by ratio to the source, 1.0 in the signal band
# (the degeneration x3 included) and 0.75 in the image with the reference's
# transfer of 0.5; the source's image 0.5; folded harmonics 0.338167 over the
# reference; IF side 0.75 without the degeneration; transition 1/3 of the
# switch and LO chain's 3; gate resistance 1/3 of 0.04.
GAIN_REFERRED = {
    "folded_harmonics_factor": 0.338167 / 0.25,
    "if_side_factor": 0.75 / 0.25,
    "transition_factor": 1.0 / 0.25,
    "gate_resistance_factor": 0.013333 / 0.25,
}
RATIO_REFERRED = {
    "front_end_signal_factor": 1.0,
    "front_end_image_factor": 0.75,
    "source_image_factor": 0.5,
}
KNOWN_FACTORS = {**GAIN_REFERRED, **RATIO_REFERRED}
KNOWN_NF_DB = 10 * math.log10(1 + sum(KNOWN_FACTORS.values()))
KNOWN_SHARES = {
    "front_end_rf_balun_share": 0.5,
    "front_end_gm_share": 0.5,
    "front_end_bias_share": 0.0,
    "front_end_degeneration_share": 0.75,
    "if_core_share": 2.0,
    "if_buffer_share": 1.0,
    "if_lo_balun_share": 0.0,
}


def load_case():
    with open(CASES / "noise_estimate.toml", "rb") as handle:
        return tomllib.load(handle)


def write_run(path, entries):
    """Write one noise run as ngspice prints it, with a part line for each device."""
    powers = {name: value for name, value in entries.items() if name != "inoise"}
    lines = ["frequency = 1.0e+08",
             f"inoise_spectrum = {entries['inoise'] * 1e-9:.10e}",
             f"onoise_spectrum = {math.sqrt(sum(powers.values())) * 1e-9:.10e}"]
    for name, power in powers.items():
        amplitude = math.sqrt(power) * 1e-9
        separator = "." if name.startswith("m.") else "_"
        part = "id" if name.startswith("m.") else "thermal"
        lines.append(f"onoise{separator}{name} = {amplitude:.10e}")
        lines.append(f"onoise{separator}{name}{separator}{part} = {amplitude:.10e}")
    path.write_text("\n".join(lines) + "\n")


RUN_FILES = {
    "signal": "noise_rf.txt",
    "image": "noise_image.txt",
    "held": "noise_if.txt",
    "balanced": "noise_balanced.txt",
}


def write_case(folder, case=None, cells=None):
    case = case or load_case()
    (folder / "cells.spice").write_text(cells or (CASES / "noise_cells.spice").read_text())
    for run, entries in case["runs"].items():
        write_run(folder / RUN_FILES.get(run, f"noise_{run}.txt"), entries)
    operating = case["operating"]
    (folder / "noise_ops.txt").write_text("".join(f"{name} = {value}\n" for name, value in operating.items()))
    gain = case["gain"]
    write_table(folder / "noise_gain.txt", {
        "rf": [[noise.RF_HZ, gain["rf_peak"], 0.0]],
        "ifd": [[noise.IF_HZ, gain["if_peak"], 0.3]],
        "lod": [[noise.LO_HZ, gain["lo_gate_peak"], 0.0]],
    }, step_ps=5)
    return case


def test_known_estimate(tmp_path):
    write_case(tmp_path)
    result = noise.noise(tmp_path)
    print(f"noise: estimate {result['nf_ssb_db']:.4f} dB against {KNOWN_NF_DB} dB")
    assert result["nf_ssb_db"] == pytest.approx(KNOWN_NF_DB, abs=0.002)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    assert result["both_conduct_fraction"] == pytest.approx(1 / 3, abs=1e-3)
    for name, value in KNOWN_FACTORS.items():
        assert result[name] == pytest.approx(value, rel=2e-3), name
    for name, value in KNOWN_SHARES.items():
        assert result[name] == pytest.approx(value, rel=2e-3, abs=1e-9), name


def test_harmonic_weights():
    assert noise.harmonic_weight(1) == pytest.approx(4 / math.pi ** 2)
    assert noise.harmonic_weight(3) == pytest.approx(4 / (9 * math.pi ** 2))
    assert noise.TAIL_SUM == pytest.approx(0.0621813, abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(1.0, 2.0), (2.0, 1.0)])
def test_tail_takes_denser_sideband(lower, upper, tmp_path):
    case = load_case()
    case["runs"]["lo7_lower"]["rrf"] = lower
    case["runs"]["lo7_upper"]["rrf"] = upper
    write_case(tmp_path, case)
    result = noise.noise(tmp_path)
    assert result["folded_harmonics_factor"] == pytest.approx(KNOWN_FACTORS["folded_harmonics_factor"], rel=2e-3)


def test_doubled_gain_lowers_the_figure(tmp_path):
    case = load_case()
    case["gain"]["if_peak"] = 0.04
    write_case(tmp_path, case)
    factor = 1 + sum(RATIO_REFERRED.values()) + sum(GAIN_REFERRED.values()) / 4
    assert noise.noise(tmp_path)["nf_ssb_db"] == pytest.approx(10 * math.log10(factor), abs=0.002)


def test_device_totals_skip_parts():
    values = noise.read_noise(CASES / "noise_signal_band.txt")
    powers = noise.device_powers(values)
    assert sorted(powers) == ["m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8",
                              "r.xdut.xcore.xrload_p.rbody", "rnoise_ref", "rrf"]
    assert powers["rrf"] == pytest.approx(1e-18)


@pytest.mark.parametrize("table", ["noise_rf.txt", "noise_lo5_upper.txt", "noise_balanced.txt",
                                   "noise_ops.txt", "noise_gain.txt"])
def test_missing_table_fails(table, tmp_path):
    write_case(tmp_path)
    (tmp_path / table).unlink()
    with pytest.raises(MeasureError, match="no such"):
        noise.noise(tmp_path)


@pytest.mark.parametrize("table, line, message", [
    ("noise_if.txt", "onoise_rbroken = 1.0e-0x9", "not a number"),
    ("noise_rf.txt", "onoise_rstray = 5.0e-09", "do not add up"),
    ("noise_ops.txt", "switch_gm_s = -0.01", "not a positive figure"),
])
def test_bad_entry_fails(table, line, message, tmp_path):
    write_case(tmp_path)
    with open(tmp_path / table, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(MeasureError, match=message):
        noise.noise(tmp_path)


def test_missing_reference_fails(tmp_path):
    case = load_case()
    del case["runs"]["held"]["rnoise_ref"]
    write_case(tmp_path, case)
    with pytest.raises(MeasureError, match="no noise entry for rnoise_ref"):
        noise.noise(tmp_path)


@pytest.mark.parametrize("table, name, message", [
    ("noise_rf.txt", "inoise_spectrum", "no inoise_spectrum"),
    ("noise_ops.txt", "gate_ohm", "no gate_ohm"),
])
def test_missing_entry_fails(table, name, message, tmp_path):
    write_case(tmp_path)
    path = tmp_path / table
    kept = [line for line in path.read_text().splitlines() if not line.startswith(name)]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match=message):
        noise.noise(tmp_path)


def test_weak_lo_fails(tmp_path):
    case = load_case()
    case["gain"]["lo_gate_peak"] = 0.15
    write_case(tmp_path, case)
    with pytest.raises(MeasureError, match="too little to switch"):
        noise.noise(tmp_path)


def test_core_classes_follow_the_nets():
    instances = noise.read_core_instances(CASES / "noise_cells.spice")
    classes = noise.classify_core(instances)
    print(f"noise: degeneration {sorted(classes['degeneration'])}, switches {sorted(classes['switches'])}")
    assert classes["degeneration"] == {"x2", "x3", "x4"}
    assert classes["switches"] == {"x1"}


def test_degeneration_counted_on_the_if_side_fails_the_answer(tmp_path):
    # Cut X3 off s_p and s_n, as a classification by name would leave it
    cells = (CASES / "noise_cells.spice").read_text()
    cells = cells.replace("X2 s_p deg_p", "X2 s_p deg_q").replace("X4 deg_n s_n", "X4 deg_m s_n")
    write_case(tmp_path, cells=cells)
    result = noise.noise(tmp_path)
    print(f"noise: misclassified x3 gives {result['nf_ssb_db']:.4f} dB against {KNOWN_NF_DB:.4f} dB")
    assert result["nf_ssb_db"] != pytest.approx(KNOWN_NF_DB, abs=0.002)
    assert result["if_side_factor"] == pytest.approx(2.75 / 0.25, rel=2e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt core", ".subckt other"), "no core subcircuit"),
    (lambda text: text.replace("X2 s_p deg_p", "X2 s_q deg_p").replace("X4 deg_n s_n", "X4 deg_n s_q"),
     "no core instance conducts from s_p or s_n"),
    (lambda text: text.replace("X4 deg_n s_n", "X4 deg_n out_p"), "reaches the quad or the IF nodes"),
    (lambda text: text.replace("X3 deg_p range_high deg_n VSS", "X3 deg_p range_high deg_n"), "has 3 nets, not 4"),
    (lambda text: text.replace("X3 ", "X9 "), "names no instance of the core netlist"),
])
def test_bad_core_netlist_fails(edit, message, tmp_path):
    write_case(tmp_path, cells=edit((CASES / "noise_cells.spice").read_text()))
    with pytest.raises(MeasureError, match=message):
        noise.noise(tmp_path)


def test_missing_netlist_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such netlist"):
        noise.noise(tmp_path)
