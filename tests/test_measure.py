"""Tests of the spectrum measurement on tables of known content."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import figures, spectrum
from measure.spectrum import MeasureError
from synth import CASES, write_case, write_table

ROOT = Path(__file__).resolve().parent.parent
KNOWN_CASES = [
    "conversion_high_worse",
    "conversion_low_worse",
    "twotone_lower_worse",
    "twotone_upper_worse",
    "supply_low_worse",
    "supply_high_worse",
]


# Known answers and worst picks in both orders
@pytest.mark.parametrize("case", KNOWN_CASES)
def test_known_case(case, tmp_path):
    bench, expected = write_case(case, tmp_path)
    print(f"case {case}: bench {bench}")
    result = figures.BENCHES[bench](tmp_path)
    for name, value in expected.items():
        tolerance = 1e-3 if name == "lo_gate_vpp" else 0.01
        assert result[name] == pytest.approx(value, abs=tolerance), name


def test_tone_amplitude_exact(tmp_path):
    time = write_table(tmp_path / "t.txt", {"v": [[44e6, 0.1, 0.7], [48e6, 1.0, 0.0]]})
    table = spectrum.read_table(tmp_path / "t.txt", ["v"])
    assert spectrum.tone(table["time"], table["v"], 44e6) == pytest.approx(0.1, rel=1e-6)
    assert spectrum.tone(table["time"], table["v"], 48e6) == pytest.approx(1.0, rel=1e-6)
    assert spectrum.tone(table["time"], table["v"], 40e6) < 1e-9
    assert len(time) == 2501


def test_window_uses_each_period_once(tmp_path):
    # A strong neighbour two bins away leaks into 44 MHz if the closing sample is summed twice
    write_table(tmp_path / "t.txt", {"v": [[52e6, 1.0, 0.0]]}, offsets={"v": 1.0})
    table = spectrum.read_table(tmp_path / "t.txt", ["v"])
    assert spectrum.tone(table["time"], table["v"], 44e6) < 1e-9


def test_available_power():
    assert spectrum.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert spectrum.available_dbm(0.632456) == pytest.approx(0.0, abs=1e-4)


def test_gain_sign_follows_ratio(tmp_path):
    write_case("conversion_high_worse", tmp_path)
    result = figures.conversion(tmp_path)
    assert result["gain_step_db"] > 0
    assert result["gain_high_db"] > result["gain_low_db"]


# Missing and garbled inputs
def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        figures.conversion(tmp_path)


@pytest.mark.parametrize("name, message", [
    ("garbled_table.txt", "not a number"),
    ("short_row_table.txt", "expected 4 fields"),
    ("no_header_table.txt", "not a wrdata header"),
])
def test_garbled_table_fails(name, message, tmp_path):
    shutil.copy(CASES / name, tmp_path / "conversion_high.txt")
    with pytest.raises(MeasureError, match=message):
        spectrum.read_table(tmp_path / "conversion_high.txt", ["rf", "ifd", "lod"])


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "supply_high.txt", {"supply": [[40e6, 0.02, 0.0]]})
    with pytest.raises(MeasureError, match="columns missing: ifd"):
        spectrum.read_table(tmp_path / "supply_high.txt", ["supply", "ifd"])


def test_non_uniform_grid_fails(tmp_path):
    time = np.linspace(0, 250e-9, 2501) ** 1.01
    with pytest.raises(MeasureError, match="not uniform"):
        spectrum.tone(time, np.ones_like(time), 44e6)


def test_incoherent_window_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"v": [[44e6, 0.1, 0.0]]}, window_ns=251)
    table = spectrum.read_table(tmp_path / "t.txt", ["v"])
    with pytest.raises(MeasureError, match="not coherent"):
        spectrum.tone(table["time"], table["v"], 44e6)


def test_im3_below_floor_fails(tmp_path):
    (tmp_path / "twotone_range.txt").write_text("high_range = 0\n")
    write_table(tmp_path / "twotone.txt", {
        "src": [[932e6, 0.02, 0.0], [936e6, 0.02, 0.0]],
        "ifd": [[44e6, 0.03, 0.0], [48e6, 0.03, 0.0]],
    })
    with pytest.raises(MeasureError, match="numerical floor"):
        figures.twotone(tmp_path)


# The two-tone deck's range marker names the IIP3 figure
@pytest.mark.parametrize("marker, name, other", [
    ("high_range = 0", "iip3_low_dbm", "iip3_high_dbm"),
    ("high_range = 1", "iip3_high_dbm", "iip3_low_dbm"),
    ("high_range=1.0", "iip3_high_dbm", "iip3_low_dbm"),
])
def test_range_marker_names_iip3(marker, name, other, tmp_path):
    write_case("twotone_upper_worse", tmp_path)
    (tmp_path / "twotone_range.txt").write_text(marker + "\n")
    result = figures.twotone(tmp_path)
    assert result[name] == pytest.approx(-10.0, abs=0.01)
    assert other not in result


def test_missing_range_marker_fails(tmp_path):
    write_case("twotone_upper_worse", tmp_path)
    (tmp_path / "twotone_range.txt").unlink()
    with pytest.raises(MeasureError, match="no range marker"):
        figures.twotone(tmp_path)


@pytest.mark.parametrize("marker", ["", "high_range = 2", "high_range = 0.5", "high_range = nan",
                                    "high_range =", "high_range = yes", "low", "high_range = 1\nhigh_range = 0"])
def test_garbled_range_marker_fails(marker, tmp_path):
    write_case("twotone_upper_worse", tmp_path)
    (tmp_path / "twotone_range.txt").write_text(marker)
    with pytest.raises(MeasureError, match="garbled range marker"):
        figures.twotone(tmp_path)


def test_command_line_names_high_range(tmp_path):
    write_case("twotone_upper_worse", tmp_path)
    (tmp_path / "twotone_range.txt").write_text("high_range = 1\n")
    result = subprocess.run([sys.executable, "-m", "measure", "twotone", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "iip3_high_dbm = -10" in result.stdout
    assert "iip3_low_dbm" not in result.stdout


@pytest.mark.parametrize("bench", ["supply", "load"])
def test_command_line_fails_clearly(bench, tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure", bench, "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such table" in result.stderr
    assert result.stdout == ""


def test_command_line_prints_figures(tmp_path):
    write_case("supply_low_worse", tmp_path)
    result = subprocess.run([sys.executable, "-m", "measure", "supply", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "rejection_db = 30.45" in result.stdout
