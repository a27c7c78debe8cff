"""Tests of the noise figure estimate on noise tables of known content."""

import shutil

import pytest

from measure import noise
from measure.spectrum import MeasureError
from synth import CASES


def copy_tables(folder, signal="noise_signal_band.txt", if_band="noise_if_band.txt"):
    shutil.copy(CASES / signal, folder / "noise_rf.txt")
    shutil.copy(CASES / if_band, folder / "noise_if.txt")


# Known answer: conversion 16/pi^2, output 32/pi^2 * 5 + 13, source 16/pi^2
def test_known_estimate(tmp_path):
    copy_tables(tmp_path)
    result = noise.noise(tmp_path)
    assert result["nf_ssb_db"] == pytest.approx(12.5573, abs=0.005)
    assert result["if_side_share"] == pytest.approx(13 / 29.2114, abs=0.002)


def test_device_totals_skip_parts(tmp_path):
    values = noise.read_noise(CASES / "noise_signal_band.txt")
    powers = noise.device_powers(values)
    assert sorted(powers) == ["m.xdut.xrf.xmcg1.msky130_fd_pr__nfet_01v8",
                              "r.xdut.xcore.xrload_p.rbody", "rnoise_ref", "rrf"]
    assert powers["rrf"] == pytest.approx(1e-18)


def test_swapped_bands_change_the_figure(tmp_path):
    copy_tables(tmp_path, "noise_if_band.txt", "noise_signal_band.txt")
    assert noise.noise(tmp_path)["nf_ssb_db"] != pytest.approx(12.5573, abs=0.5)


def test_missing_table_fails(tmp_path):
    shutil.copy(CASES / "noise_signal_band.txt", tmp_path / "noise_rf.txt")
    with pytest.raises(MeasureError, match="no such noise table"):
        noise.noise(tmp_path)


@pytest.mark.parametrize("table, line, message", [
    ("noise_if.txt", "onoise_rbroken = 1.0e-0x9", "not a number"),
    ("noise_rf.txt", "onoise_rstray = 5.0e-09", "do not add up"),
])
def test_bad_entry_fails(table, line, message, tmp_path):
    copy_tables(tmp_path)
    with open(tmp_path / table, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(MeasureError, match=message):
        noise.noise(tmp_path)


def test_missing_reference_fails(tmp_path):
    copy_tables(tmp_path)
    table = tmp_path / "noise_if.txt"
    kept = [line for line in table.read_text().splitlines() if "rnoise_ref" not in line]
    table.write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError, match="reference resistor"):
        noise.noise(tmp_path)
