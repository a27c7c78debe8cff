"""Tests of the load peaking measurement on tables of known content."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import figures, load
from measure.spectrum import MeasureError
from synth import CASES, write_table

ROOT = Path(__file__).resolve().parent.parent
CURRENT = 10e-6


def write_sweep(path, pole_hz, resistance=1000.0, header="frequency"):
    """Write an .ac table of a plateau that one pole rolls off."""
    frequency = np.logspace(5, math.log10(3e9), 181)
    impedance = resistance / np.sqrt(1 + (frequency / pole_hz) ** 2)
    rows = "\n".join(f"{f: .9e} {z: .9e}" for f, z in zip(frequency, impedance))
    Path(path).write_text(f"{header:<16} zside\n" + rows + "\n")


def write_running(path, impedance):
    """Write a transient table whose tones give the impedance at each test frequency."""
    columns = {"vdiff": [], "itest": []}
    for number, frequency in enumerate(load.TEST_HZ):
        phase = 0.3 * number
        columns["itest"].append([frequency, CURRENT, phase])
        columns["vdiff"].append([frequency, CURRENT * impedance(frequency), phase + 0.1])
    write_table(path, columns)


def flat_with_peak(peak_hz, peak_ohm):
    """800 ohm at 44 MHz, 790 ohm elsewhere, and one higher tone."""
    def impedance(frequency):
        if frequency == peak_hz:
            return peak_ohm
        return 800.0 if frequency == 44e6 else 790.0
    return impedance


def pole_peaking_db(pole_hz):
    return 10 * math.log10(1 + (44e6 / pole_hz) ** 2)


# Known answers
def test_switched_known_answer(tmp_path):
    write_sweep(tmp_path / "s.txt", 100e6)
    table = load.read_table(tmp_path / "s.txt", ["zside"], scale="frequency")
    peaking, where = load.switched_peaking(table)
    print(f"switched peaking {peaking:.4f} dB at {where:g} Hz")
    assert peaking == pytest.approx(pole_peaking_db(100e6), abs=2e-3)
    assert where == pytest.approx(1e5)


def test_switched_peak_at_44_mhz_reads_zero(tmp_path):
    # A response whose highest point is 44 MHz itself has no peaking
    frequency = np.logspace(5, math.log10(3e9), 181)
    impedance = 800.0 / (1 + np.log(frequency / 44e6) ** 2)
    rows = "\n".join(f"{f: .9e} {z: .9e}" for f, z in zip(frequency, impedance))
    (tmp_path / "s.txt").write_text("frequency zside\n" + rows + "\n")
    table = load.read_table(tmp_path / "s.txt", ["zside"], scale="frequency")
    peaking, _ = load.switched_peaking(table)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_running_known_answer(tmp_path):
    write_running(tmp_path / "r.txt", flat_with_peak(16e6, 1000.0))
    table = load.read_table(tmp_path / "r.txt", ["vdiff", "itest"])
    peaking, where = load.running_peaking(table)
    print(f"running peaking {peaking:.4f} dB at {where:g} Hz")
    assert peaking == pytest.approx(20 * math.log10(1000 / 800), abs=1e-4)
    assert where == 16e6


def test_running_reads_current_not_assumed(tmp_path):
    # Twice the current at every tone halves the impedance and keeps the peaking
    columns = {"vdiff": [], "itest": []}
    for frequency in load.TEST_HZ:
        columns["itest"].append([frequency, 2 * CURRENT, 0.0])
        ohm = 1000.0 if frequency == 20e6 else 800.0
        columns["vdiff"].append([frequency, CURRENT * ohm, 0.0])
    write_table(tmp_path / "r.txt", columns)
    table = load.read_table(tmp_path / "r.txt", ["vdiff", "itest"])
    peaking, where = load.running_peaking(table)
    assert peaking == pytest.approx(20 * math.log10(1000 / 800), abs=1e-4)
    assert where == 20e6


# Worst range and worst state, each in both orders
def write_bench(folder, switched_poles, running_peaks):
    for name, pole in zip(load.RANGES, switched_poles):
        write_sweep(Path(folder) / f"load_switched_{name}.txt", pole)
    for name, (peak_hz, peak_ohm) in zip(load.RANGES, running_peaks):
        write_running(Path(folder) / f"load_running_{name}.txt", flat_with_peak(peak_hz, peak_ohm))


@pytest.mark.parametrize("poles, worse", [((80e6, 200e6), "high"), ((200e6, 80e6), "low")])
def test_switched_worse_range_picked(poles, worse, tmp_path):
    write_bench(tmp_path, poles, [(16e6, 850.0), (16e6, 850.0)])
    result = figures.BENCHES["load"](tmp_path)
    expected = pole_peaking_db(80e6)
    assert result[f"peaking_switched_{worse}_db"] == pytest.approx(expected, abs=2e-3)
    assert result["peaking_db"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("peaks, worse", [
    (((12e6, 1000.0), (24e6, 900.0)), "high"),
    (((12e6, 900.0), (24e6, 1000.0)), "low"),
])
def test_running_worse_range_picked(peaks, worse, tmp_path):
    write_bench(tmp_path, (300e6, 300e6), peaks)
    result = figures.BENCHES["load"](tmp_path)
    expected = 20 * math.log10(1000 / 800)
    assert result[f"peaking_running_{worse}_db"] == pytest.approx(expected, abs=1e-4)
    assert result["peaking_db"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("pole, peak_ohm, expected", [
    (60e6, 820.0, pole_peaking_db(60e6)),
    (300e6, 1000.0, 20 * math.log10(1000 / 800)),
])
def test_worse_state_picked(pole, peak_ohm, expected, tmp_path):
    write_bench(tmp_path, (pole, pole), [(16e6, peak_ohm), (16e6, peak_ohm)])
    result = figures.BENCHES["load"](tmp_path)
    assert result["peaking_db"] == pytest.approx(expected, abs=2e-3)


# Missing and garbled inputs
def test_missing_table_fails(tmp_path):
    write_bench(tmp_path, (100e6, 100e6), [(16e6, 900.0), (16e6, 900.0)])
    (tmp_path / "load_running_low.txt").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        figures.BENCHES["load"](tmp_path)


def test_garbled_table_fails(tmp_path):
    write_bench(tmp_path, (100e6, 100e6), [(16e6, 900.0), (16e6, 900.0)])
    shutil.copy(CASES / "garbled_table.txt", tmp_path / "load_running_high.txt")
    with pytest.raises(MeasureError):
        figures.BENCHES["load"](tmp_path)


def test_time_table_as_sweep_fails(tmp_path):
    write_sweep(tmp_path / "s.txt", 100e6, header="time")
    with pytest.raises(MeasureError, match="not a wrdata header starting with 'frequency'"):
        load.read_table(tmp_path / "s.txt", ["zside"], scale="frequency")


def test_sweep_short_of_44_mhz_fails(tmp_path):
    frequency = np.logspace(5, 7, 81)
    rows = "\n".join(f"{f: .9e} {800.0: .9e}" for f in frequency)
    (tmp_path / "s.txt").write_text("frequency zside\n" + rows + "\n")
    table = load.read_table(tmp_path / "s.txt", ["zside"], scale="frequency")
    with pytest.raises(MeasureError, match="does not span 44 MHz"):
        load.switched_peaking(table)


def test_missing_test_current_fails(tmp_path):
    columns = {"vdiff": [], "itest": []}
    for frequency in load.TEST_HZ:
        if frequency != 44e6:
            columns["itest"].append([frequency, CURRENT, 0.0])
        columns["vdiff"].append([frequency, CURRENT * 800.0, 0.0])
    write_table(tmp_path / "r.txt", columns)
    table = load.read_table(tmp_path / "r.txt", ["vdiff", "itest"])
    with pytest.raises(MeasureError, match="no test current at 44 MHz"):
        load.running_peaking(table)


def test_command_line_prints_peaking(tmp_path):
    write_bench(tmp_path, (100e6, 300e6), [(16e6, 850.0), (16e6, 850.0)])
    result = subprocess.run([sys.executable, "-m", "measure", "load", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["peaking_db"]) == pytest.approx(pole_peaking_db(100e6), abs=2e-3)
