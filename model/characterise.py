"""Ingmix model characterisation and comparison."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasureError, db, read_table, tone  # noqa: E402

RF_HZ = 932e6
IF_HZ = 44e6
RANGES = {"high": 1, "low": 0}

# Window starts of model/chain.sp, at -30, -18 and -12 dBm
CHAIN_STARTS = [150e-9, 430e-9, 710e-9]
WINDOW_S = 250e-9

# Supply bound
# A matched netlist gives almost no differential ripple, and mismatch samples
# exist only at the typical corner. The coefficient is therefore a bound: the
# matched netlist's differential ripple plus IMBALANCE times the common-mode
# ripple at the IF pins, both from an .ac of VDD with the quad held balanced.
# The supply row's worst of 16 samples at tt (45.0 dB, 5.6 mV/V) is 0.8 % of
# the 0.70 V/V of common mode that the same netlist shows at tt, and
# IMBALANCE rounds that up. Size it again when the supply row's worst sample
# moves.
IMBALANCE = 0.01


class CharacteriseError(Exception):
    """A simulation or a figure that the characterisation cannot take."""


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


def simulate(name, directory, header, netlist):
    """Run one deck of model/ with the corner's header and netlist."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    deck = [body[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/ip/ingmix.spice"',
            *body[1:], ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    say(f"simulating {name}")
    begun = time.time()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line
              or "simulation(s) aborted" in line]
    if done.returncode != 0 or failed:
        raise CharacteriseError(f"ngspice failed on {name}: {failed[0] if failed else 'exit ' + str(done.returncode)}; "
                                f"see {folder}/run.log")
    say(f"{name} took {time.time() - begun:.0f} s")
    return folder, read_figures(text)


def read_figures(text):
    """Take the "name = number" lines of a log and skip the rest."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                continue
    return values


def read_sweep(path, names):
    """Read an .ac wrdata table whose scale is the frequency."""
    if not Path(path).is_file():
        raise CharacteriseError(f"{path}: no such table")
    lines = Path(path).read_text().splitlines()
    header = lines[0].split() if lines else [""]
    if header[0] != "frequency" or any(name not in header for name in names):
        raise CharacteriseError(f"{path}: header {header} lacks {names}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise CharacteriseError(f"{path}: rows don't match the header")
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: a value is not finite")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def figure(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise CharacteriseError(f"the deck printed no {name}")
    return values[name]


def load_shape(frequency, load_ohm, zero_hz, pole_hz, if_pole_hz):
    return (load_ohm * np.abs(1 + 1j * frequency / zero_hz)
            / np.abs(1 + 1j * frequency / pole_hz) / np.abs(1 + 1j * frequency / if_pole_hz))


def minimise(cost, start, steps=400):
    """Nelder-Mead in a few dimensions, enough for the load fit."""
    size = len(start)
    simplex = [np.array(start, float)]
    for index in range(size):
        point = np.array(start, float)
        point[index] += 0.3
        simplex.append(point)
    scores = [cost(point) for point in simplex]
    for _ in range(steps):
        order = np.argsort(scores)
        simplex = [simplex[index] for index in order]
        scores = [scores[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        score = cost(reflected)
        if score < scores[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_score = cost(expanded)
            simplex[-1], scores[-1] = (expanded, expanded_score) if expanded_score < score else (reflected, score)
        elif score < scores[-2]:
            simplex[-1], scores[-1] = reflected, score
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_score = cost(contracted)
            if contracted_score < scores[-1]:
                simplex[-1], scores[-1] = contracted, contracted_score
            else:
                simplex = [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex]
                scores = [cost(point) for point in simplex]
    return simplex[int(np.argmin(scores))]


def fit_load(frequency, load_ohm):
    """Fit the load's zero, pole and IF pole, then scale it to hold at the IF."""
    kept = (frequency >= 1e5) & (frequency <= 1e9)
    frequency, load_ohm = frequency[kept], load_ohm[kept]
    low = load_ohm[0]
    high = load_ohm[np.argmin(np.abs(frequency - IF_HZ))]

    # Fit in decades of each corner
    def cost(point):
        zero_hz, pole_hz, if_pole_hz = 10.0 ** point
        if not zero_hz < pole_hz < if_pole_hz:
            return 1e9
        shape = load_shape(frequency, 1.0, zero_hz, pole_hz, if_pole_hz)
        scale = math.exp(np.mean(np.log(load_ohm / shape)))
        return float(np.mean((20 * np.log10(load_ohm / (scale * shape))) ** 2))

    guess_zero = 1e6
    guess_pole = guess_zero * high / low
    zero_hz, pole_hz, if_pole_hz = 10.0 ** minimise(cost, np.log10([guess_zero, guess_pole, 300e6]))
    shape = load_shape(np.array([IF_HZ]), 1.0, zero_hz, pole_hz, if_pole_hz)[0]
    return {"load_ohm": high / shape, "load_zero_hz": zero_hz, "load_pole_hz": pole_hz,
            "if_pole_hz": if_pole_hz, "load_fit_rms_db": math.sqrt(cost(np.log10([zero_hz, pole_hz, if_pole_hz])))}


def fit_buffer(frequency, gain):
    """Take the buffer's passband gain and its coupling corner."""
    passband = gain[np.argmin(np.abs(frequency - IF_HZ))]
    below = np.nonzero(gain < passband / math.sqrt(2))[0]
    below = below[frequency[below] < IF_HZ]
    if len(below) == 0:
        raise CharacteriseError("the buffer's coupling corner lies below the sweep")
    index = below[-1]
    # Interpolate the corner in log frequency
    level = passband / math.sqrt(2)
    share = (level - gain[index]) / (gain[index + 1] - gain[index])
    corner = 10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index]))
    highpass = IF_HZ / math.hypot(IF_HZ, corner)
    return {"buffer_gain": passband / highpass, "buffer_highpass_hz": corner}


def describing(amplitude, c3):
    """Fundamental gain of the clamped cubic for a sine of this amplitude."""
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    u = amplitude * np.sin(theta)
    if c3 > 0:
        peak = 1 / math.sqrt(3 * c3)
        y = np.where(np.abs(u) <= peak, u - c3 * u ** 3, np.sign(u) * 2 / 3 * peak)
    else:
        y = u
    return 2 * np.mean(y * np.sin(theta)) / amplitude


def fit_c3(amplitudes, gains_db):
    """Fit the third-order coefficient to the chain's relative gains."""
    grid = np.concatenate([[0.0], np.logspace(-1, 4, 2001)])
    errors = []
    for c3 in grid:
        reference = describing(amplitudes[0], c3)
        model = [20 * math.log10(describing(amplitude, c3) / reference) for amplitude in amplitudes[1:]]
        errors.append(sum((m - g) ** 2 for m, g in zip(model, gains_db[1:])))
    best = int(np.argmin(errors))
    return float(grid[best]), math.sqrt(errors[best] / (len(amplitudes) - 1))


def chain_windows(path):
    """Pin amplitude and conversion gain of each window of one range."""
    table = read_table(path, ["rf", "ifd"])
    rows = []
    for start in CHAIN_STARTS:
        kept = (table["time"] >= start - 1e-13) & (table["time"] <= start + WINDOW_S + 1e-13)
        time_s = table["time"][kept]
        rf = tone(time_s, table["rf"][kept], RF_HZ)
        rows.append((rf, db(tone(time_s, table["ifd"][kept], IF_HZ) / rf)))
    return rows


def gain_error(pairs):
    """The worse range's gap between model and transistors, in dB."""
    if not pairs:
        raise CharacteriseError("no range to compare")
    return max(abs(model - transistor) for model, transistor in pairs)


def compile_sweep(program):
    """Build the model with its sweep runner."""
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program),
                           str(ROOT / "model" / "ingmix.sv"), str(ROOT / "model" / "sweep_tb.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"iverilog failed: {done.stderr.strip()[-400:]}")
    return program


def run_model(program, parameters, select, amplitude, rf_hz=RF_HZ):
    """Run the model on one RF tone and return its gain."""
    done = subprocess.run(["vvp", "-n", str(program), f"+ingmix_params={parameters}", f"+range={select}",
                           f"+rf_amplitude_v={amplitude:.9g}", f"+rf_hz={rf_hz:.9g}"],
                          cwd=Path(program).parent, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"the model failed at range {select}, {amplitude:.4g} V, {rf_hz:.6g} Hz: "
                                f"{(done.stdout + done.stderr).strip()[-400:]}")
    gain = read_figures(done.stdout).get("gain_db")
    if gain is None:
        raise CharacteriseError(f"the model printed no gain_db: {done.stdout.strip()[-400:]}")
    return gain


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameters = {"vdd_v": float(os.environ["SIGNOFF_VDD"])}
    figures = {}

    # Take the small-signal blocks
    folder, values = simulate("smallsignal", directory, header, netlist)
    parameters["rf_dc_v"] = figure(values, "rf_dc_v")
    parameters["if_cm_v"] = figure(values, "if_cm_v")
    loads = {}
    gm_high_s = figure(values, "gm_s_1")
    for name, select in RANGES.items():
        parameters[f"frontend_{name}_s"] = figure(values, f"balun_{select}") * figure(values, f"gm_s_{select}")
        figures[f"balun_{name}"] = figure(values, f"balun_{select}")
        figures[f"gm_{name}_s"] = figure(values, f"gm_s_{select}")
        frequency, sweep = read_sweep(folder / f"load_{select}.txt", ["load_ohm", "buffer"])
        fit = fit_load(frequency, sweep["load_ohm"])
        parameters[f"load_ohm_{name}"] = fit["load_ohm"]
        parameters[f"load_zero_{name}_hz"] = fit["load_zero_hz"]
        parameters[f"load_pole_{name}_hz"] = fit["load_pole_hz"]
        parameters[f"if_pole_{name}_hz"] = fit["if_pole_hz"]
        figures[f"load_fit_{name}_rms_db"] = fit["load_fit_rms_db"]
        loads[name] = float(np.interp(IF_HZ, frequency, sweep["load_ohm"]))
        if select == 1:
            parameters.update(fit_buffer(frequency, sweep["buffer"]))
        common = figure(values, f"supply_cm_{select}")
        differential = figure(values, f"supply_dm_{select}")
        parameters[f"supply_gain_{name}"] = differential + IMBALANCE * common
        figures[f"supply_cm_{name}"] = common

    # Take the quad's switching gain
    # The RF loop current is the Gm's Norton current, its short-circuit
    # transconductance times the gate voltage.
    folder, values = simulate("quad", directory, header, netlist)
    table = read_table(folder / "quad.txt", ["lo", "gate", "outd"])
    parameters["lo_dc_v"] = float(np.mean(table["lo"][:-1]))
    current = gm_high_s * tone(table["time"], table["gate"], RF_HZ)
    parameters["switching_gain"] = tone(table["time"], table["outd"], IF_HZ) / (current * loads["high"])

    # Run the whole chain on transistors
    folder, values = simulate("chain", directory, header, netlist)
    chain = {}
    for name, select in RANGES.items():
        rows = chain_windows(folder / f"chain_{select}.txt")
        amplitudes = [row[0] for row in rows]
        gains = [row[1] - rows[0][1] for row in rows]
        parameters[f"c3_{name}_per_v2"], figures[f"c3_fit_{name}_rms_db"] = fit_c3(amplitudes, gains)
        chain[name] = rows

    # Write the parameter file
    path = directory / "ingmix.params"
    lines = ["# Ingmix model parameters", f"# Generated by model/characterise.py at {corner} from {netlist}"]
    lines += [f"{name} = {value:.9g}" for name, value in sorted(parameters.items())]
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")

    # Run the model in Icarus
    say("compiling the model")
    program = compile_sweep(directory / "sweep.vvp")
    pairs = []
    for name, select in RANGES.items():
        rows = chain[name]
        model = [run_model(program, path, select, amplitude) for amplitude, _ in rows]
        figures[f"transistor_gain_{name}_db"] = rows[0][1]
        figures[f"model_gain_{name}_db"] = model[0]
        pairs.append((model[0], rows[0][1]))
        for index, ((amplitude, gain), modelled) in enumerate(zip(rows, model)):
            figures[f"compression_{name}_{index}_pin_v"] = amplitude
            figures[f"compression_{name}_{index}_transistor_db"] = gain - rows[0][1]
            figures[f"compression_{name}_{index}_model_db"] = modelled - model[0]
    figures["gain_error_db"] = gain_error(pairs)

    for name, value in sorted(parameters.items()):
        print(f"{name} = {value:.6g}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (CharacteriseError, MeasureError, OSError, KeyError) as error:
        say(f"failed: {error}")
        sys.exit(1)
