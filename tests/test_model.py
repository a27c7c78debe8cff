"""Tests of the real-number model's parameter file and its sweep runner."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
BUILD = ROOT / "build" / "model"

# The testbench's GAIN_HIGH_DB, the high-range gain at 932 to 44 MHz and 10 mV
GAIN_HIGH_DB = 15.2537

# Supply ratio at 40 MHz with supply_imbalance = 0.01, high range:
# (0.005 + 0.01 x 0.7) |HP(j2 pi 40 MHz)|, the buffer's 0.3 MHz high-pass
SUPPLY_IMBALANCED = 0.0119993


# Build the model with the sweep runner
@pytest.fixture(scope="module")
def sweep():
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on the PATH, and the model tests need Icarus Verilog"
    assert shutil.which("vvp"), "vvp is not on the PATH, and the model tests need Icarus Verilog"
    BUILD.mkdir(parents=True, exist_ok=True)
    program = BUILD / "sweep_tb.vvp"
    print(f"building {program.relative_to(ROOT)}")
    subprocess.run(
        [iverilog, "-g2012", "-o", str(program),
         str(ROOT / "model" / "ingmix.sv"), str(ROOT / "model" / "sweep_tb.sv")],
        check=True,
    )
    return program


def run(program, *plusargs):
    """Run the sweep runner and return its exit code and output."""
    print("running vvp", " ".join(plusargs))
    result = subprocess.run(
        ["vvp", "-n", str(program), *plusargs], capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def edited(tmp_path, name, edit):
    """Write a copy of the good parameter file with one edit."""
    text = PARAMS.read_text()
    changed = edit(text)
    assert changed != text, f"the edit for {name} changed nothing"
    path = tmp_path / f"{name}.txt"
    path.write_text(changed)
    return path


def set_value(name, value):
    """Return an edit that gives one figure a new value."""
    return lambda text: re.sub(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.M)


BAD_FILES = {
    "missing": (lambda text: re.sub(r"^buffer_gain\s*=.*\n", "", text, flags=re.M),
                "no value for buffer_gain"),
    "unknown": (lambda text: text + "load_henry_high = 1e-9\n", 'unknown name "load_henry_high"'),
    "nan": (set_value("buffer_gain", "nan"), "buffer_gain the value NaN"),
    "repeated": (lambda text: text + "vdd_v = 1.8\n", "repeats the name vdd_v"),
    "unparsable": (set_value("switching_gain", "0.6x"), 'unparsable value "0.6x"'),
    "infinite": (set_value("load_ohm_low", "inf"), "load_ohm_low an infinite value"),
    "no front end": (set_value("frontend_high_s", "0"), "frontend_high_s must be positive"),
    "no buffer": (set_value("buffer_gain", "0"), "buffer_gain must be positive"),
    "underflow": (set_value("load_ohm_high", "1e-400"), "load_ohm_high the value 1e-400, which underflows to zero"),
    "subnormal": (set_value("load_ohm_high", "1e-310"), "load_ohm_high the value 1e-310, which underflows a double"),
    "huge c3": (set_value("c3_high_per_v2", "1e300"), "c3_high_per_v2 must lie between 0 and"),
    "negative c3": (set_value("c3_low_per_v2", "-40"), "c3_low_per_v2 must lie between 0 and"),
    "huge c5": (set_value("c5_low_per_v4", "-1e9"), "c5_low_per_v4 must lie between"),
    "expanding": (set_value("c3_high_per_v2", "0"), "needs a positive c3_high_per_v2"),
    "negative load": (set_value("load_ohm_high", "-150"), "load_ohm_high must be positive"),
    "negative switching": (set_value("switching_gain", "-0.6"), "switching_gain must be positive"),
    "common mode off the rail": (set_value("if_cm_v", "1.9"), "if_cm_v must lie between 0 and vdd_v"),
    "imbalance over one": (lambda text: text + "supply_imbalance = 1.5\n", "supply_imbalance must lie between"),
    # The model high-passes RF_IN and takes no RF bias, so a file that still
    # gives one, here off the rail, is refused by name.
    "rf bias": (lambda text: text + "rf_dc_v = 2.5\n", 'unknown name "rf_dc_v"'),
}


# Refuse a bad parameter file
@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_file(sweep, tmp_path, case):
    edit, message = BAD_FILES[case]
    path = edited(tmp_path, case, edit)
    code, output = run(sweep, f"+ingmix_params={path}")
    assert code != 0, f"vvp exited 0 on the {case} file"
    errors = [line for line in output.splitlines() if line.startswith("ingmix: error:")]
    assert errors, "no line starts with 'ingmix: error:'"
    assert message in errors[0], f"the error line does not say {message!r}"


# Refuse a run without a parameter file
def test_no_file(sweep):
    code, output = run(sweep)
    assert code != 0, "vvp exited 0 without +ingmix_params"
    assert any(line.startswith("ingmix: error:") for line in output.splitlines())


# Refuse a file that can't be opened
def test_missing_path(sweep, tmp_path):
    code, output = run(sweep, f"+ingmix_params={tmp_path / 'absent.txt'}")
    assert code != 0, "vvp exited 0 on a file that does not exist"
    assert any(line.startswith("ingmix: error:") for line in output.splitlines())


# Match the testbench's high-range gain
def test_sweep_gain(sweep):
    code, output = run(sweep, f"+ingmix_params={PARAMS}", "+range=1")
    assert code == 0, "the sweep runner failed"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, flags=re.M))
    assert float(figures["if_hz"]) == pytest.approx(44e6)
    gain_db = float(figures["gain_db"])
    print(f"gain_db {gain_db:.4f} against {GAIN_HIGH_DB:.4f}")
    assert gain_db == pytest.approx(GAIN_HIGH_DB, abs=0.05)


# Add the imbalance's share of the common mode
def test_supply_imbalance(sweep, tmp_path):
    path = tmp_path / "imbalanced.txt"
    path.write_text(PARAMS.read_text() + "supply_imbalance = 0.01\n")
    code, output = run(sweep, f"+ingmix_params={path}", "+range=1", "+rf_amplitude_v=0", "+vdd_ripple_v=0.02")
    assert code == 0, "the sweep runner failed"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, flags=re.M))
    assert float(figures["supply_ratio"]) == pytest.approx(SUPPLY_IMBALANCED, rel=0.005)
    assert float(figures["common_ratio"]) == pytest.approx(0.7, rel=0.005)


# Take the same gain from an RF driver at any DC
@pytest.mark.parametrize("bias", ["0", "0.5", "-1.2"])
def test_sweep_gain_at_any_rf_bias(sweep, bias):
    code, output = run(sweep, f"+ingmix_params={PARAMS}", "+range=1", f"+rf_dc_v={bias}")
    assert code == 0, "the sweep runner failed"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, flags=re.M))
    assert float(figures["gain_db"]) == pytest.approx(GAIN_HIGH_DB, abs=0.01)


# Planted model bugs and the check that each must fail
PLANTED = {
    "model_square_wave": ("a model without the square wave's pi/2", r"gain high.*FAIL"),
    "model_idle_range": ("a model whose idle range's filter goes stale", r"largest mean after a change.*FAIL"),
    "model_dc_coupled": ("a model without its RF coupling", r"gain with the driver off 0 V.*FAIL"),
}


# Fail the testbench on each planted model bug
@pytest.mark.parametrize("name", list(PLANTED))
def test_testbench_fails_a_planted_bug(tmp_path, name):
    what, failed_check = PLANTED[name]
    assert shutil.which("patch"), "patch is not on the PATH"
    (tmp_path / "model").mkdir()
    for file in ("ingmix.sv", "ingmix_tb.sv"):
        shutil.copy(ROOT / "model" / file, tmp_path / "model" / file)
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    print(f"applying {patch.name} to a copy")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    program = tmp_path / "ingmix_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "model/ingmix.sv", "model/ingmix_tb.sv"],
                   cwd=tmp_path, check=True)
    code, output = run(program, f"+ingmix_params={PARAMS}")
    assert code != 0, f"the testbench passed {what}"
    assert "model-test: FAIL" in output
    assert re.search(failed_check, output, re.I), f"the check {failed_check!r} did not fail"
