"""Tests of the 1 dB compression point on level sweeps of known content."""

import shutil

import pytest

from measure import figures
from measure.spectrum import MeasureError
from synth import CASES


def sweep_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "compression.txt")
    return tmp_path


# Known answers: high loses 0.6 dB at -18 and 1.2 dB at -16 dBm, so -16.667;
# low loses 0.8 dB at -14 and 1.2 dB at -12 dBm, so -13.0
def test_known_points(tmp_path):
    result = figures.compression(sweep_folder(tmp_path, "compression_sweep.txt"))
    print(f"compression: {result}")
    assert result["p1db_high_dbm"] == pytest.approx(-16.6667, abs=1e-3)
    assert result["p1db_low_dbm"] == pytest.approx(-13.0, abs=1e-3)


def test_level_order_does_not_matter():
    points = [(-30, 10.0), (-20, 9.5), (-10, 8.5), (-25, 9.9)]
    assert figures.one_db_point(points) == pytest.approx(-15.0)
    assert figures.one_db_point(list(reversed(points))) == pytest.approx(-15.0)


def test_gain_expansion_before_compression():
    points = [(-30, 10.0), (-20, 10.4), (-10, 8.6)]
    assert figures.one_db_point(points) == pytest.approx(-12.222, abs=1e-3)


def test_sweep_short_of_one_db_fails():
    with pytest.raises(MeasureError, match="less than 1.0 dB"):
        figures.one_db_point([(-30, 10.0), (-20, 9.8), (-10, 9.2)])


def test_missing_range_fails(tmp_path):
    lines = (CASES / "compression_sweep.txt").read_text().splitlines()
    (tmp_path / "compression.txt").write_text("\n".join(line for line in lines if not line.startswith("low")) + "\n")
    with pytest.raises(MeasureError, match="no sweep for the low range"):
        figures.compression(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        figures.compression(sweep_folder(tmp_path, "compression_garbled.txt"))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        figures.compression(tmp_path)
