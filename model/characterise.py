"""Ingmix model characterisation and comparison."""

import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spectrum import MeasureError, available_dbm, db, read_table, tone, window  # noqa: E402

RF_HZ = 932e6
RF2_HZ = 936e6
LO_HZ = 888e6
IF_HZ = 44e6
IF2_HZ = RF2_HZ - LO_HZ
LOWER_HZ = 2 * RF_HZ - RF2_HZ - LO_HZ
UPPER_HZ = 2 * RF2_HZ - RF_HZ - LO_HZ
SUPPLY_HZ = 40e6
RANGES = {"high": 1, "low": 0}

# Windows of model/chain.sp
# Every tone of an RF window lies on the 4 MHz grid of its 250 ns, and every
# tone of the supply window, the ripple and the LO's products, on the 8 MHz
# grid of its 125 ns.
SUPPLY_START = 100e-9
SUPPLY_S = 125e-9
SUPPLY_GRID_HZ = 8e6
LEAST_RIPPLE_V = 0.001
WINDOW_S = 250e-9
GRID_HZ = 4e6
SMALL, TWO_TONE, TWO_TONE_JUDGED, MIDDLE, LARGE = range(5)
CHAIN_STARTS = [255e-9, 535e-9, 815e-9, 1095e-9, 1375e-9]
TWO_TONE_WINDOWS = (TWO_TONE, TWO_TONE_JUDGED)

# Single-tone windows, -30, -18 and -12 dBm, in the order the figures name them
COMPRESSION_WINDOWS = (SMALL, MIDDLE, LARGE)

# Drift of the IF in a window
# Each level step moves the IF's DC by up to 2 mV, and the buffer's 0.26 MHz
# high-pass takes it back over microseconds. A plain DFT of the drift leaks
# into every bin by 1/k, -44 dBc at 4 MHz and -61 dBc at 40 MHz, where the IM3
# product of the -30 dBm tones lies at -46 dBc. The tones are therefore fitted
# by least squares together with a quadratic in time. Only the wanted tones
# join the quadratic, because a quadratic over one grid period is nearly a sum
# of the grid's own bins, and a fit that held every bin read the twotone
# bench's IIP3 up to 3.9 dB off.
DRIFT_DEGREE = 2

# Bounds of the fits
# The load's three corners follow its .ac within 0.22 dB rms at tt. The
# nonlinear fit has three points and two terms: the mean IIP3 of the -30 dBm
# tones' two IM3 products, and the -18 and -12 dBm windows' compression. Its
# residuals were 0.11 dB or less at tt. The transistors' lower and upper
# products differ by up to 0.7 dB in IIP3, which no odd memoryless curve
# follows, so the fit takes their mean and the bench prints the difference.
LOAD_FIT_BOUND_DB = 0.5
NONLINEAR_FIT_BOUND_DB = 0.25

# Model runs
# The model starts from rest and its tones need no more than 200 ns to settle.
MODEL_SETTLE_NS = 200.0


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


def tones(time, values, frequencies, grid_hz):
    """Peak amplitudes of tones on a window's grid, fitted beside a drift.

    The fit holds a polynomial of DRIFT_DEGREE in time and a cosine and sine
    at each wanted tone, so a drift that isn't periodic in the window leaks
    into no tone.
    """
    samples, length = window(time)
    if abs(length * grid_hz - round(length * grid_hz)) > 1e-3 or round(length * grid_hz) < 1:
        raise MeasureError(f"a {grid_hz / 1e6:g} MHz grid is not coherent with a {length * 1e9:g} ns window")
    for frequency in frequencies:
        index = frequency / grid_hz
        if abs(index - round(index)) > 1e-6 or round(index) < 1:
            raise MeasureError(f"{frequency / 1e6:g} MHz is not on the {grid_hz / 1e6:g} MHz grid")
        if 2 * frequency * length >= samples:
            raise MeasureError(f"{frequency / 1e6:g} MHz is above the Nyquist frequency of the grid")
    t = time[:samples] - time[0]
    x = 2.0 * t / length - 1.0
    columns = [x ** power for power in range(DRIFT_DEGREE + 1)]
    for frequency in frequencies:
        phase = 2.0 * math.pi * frequency * t
        columns += [np.cos(phase), np.sin(phase)]
    fitted, *_ = np.linalg.lstsq(np.array(columns).T, values[:samples], rcond=None)
    first = DRIFT_DEGREE + 1
    return [float(math.hypot(fitted[first + 2 * number], fitted[first + 2 * number + 1]))
            for number in range(len(frequencies))]


def knee(c3, c5):
    """Input and output where u - c3 u^3 + c5 u^5 goes flat, as the model places them.

    The knee is the first zero of the slope 1 - 3 c3 u^2 + 5 c5 u^4, or its
    lowest point when it has no zero. None when both terms are 0.
    """
    if c3 == 0 and c5 == 0:
        return None
    if 9 * c3 * c3 - 20 * c5 >= 0:
        square = 2 / (3 * c3 + math.sqrt(9 * c3 * c3 - 20 * c5))
    else:
        square = 3 * c3 / (10 * c5)
    u = math.sqrt(square)
    return u, u - c3 * u ** 3 + c5 * u ** 5


def bend(u, c3, c5):
    """The model's input curve, flat past its knee."""
    y = u - c3 * u ** 3 + c5 * u ** 5
    corner = knee(c3, c5)
    if corner is None:
        return y
    return np.where(np.abs(u) <= corner[0], y, np.sign(u) * corner[1])


THETA = np.linspace(0, 2 * math.pi, 2048, endpoint=False)
PHASES = 64
FIRST, SECOND = np.meshgrid(np.linspace(0, 2 * math.pi, PHASES, endpoint=False),
                            np.linspace(0, 2 * math.pi, PHASES, endpoint=False), indexing="ij")


def describing(amplitude, c3, c5=0.0):
    """Fundamental gain of the model's curve for a sine of this amplitude."""
    return float(2 * np.mean(bend(amplitude * np.sin(THETA), c3, c5) * np.sin(THETA)) / amplitude)


def two_tone(first, second, c3, c5=0.0):
    """Fundamentals and IM3 products of the curve for two tones.

    Returns the amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1.
    """
    spectrum = np.fft.fft2(bend(first * np.sin(FIRST) + second * np.sin(SECOND), c3, c5)) / PHASES ** 2
    return tuple(float(2 * abs(spectrum[index])) for index in ((1, 0), (0, 1), (2, PHASES - 1), (PHASES - 1, 2)))


def if_shape(frequency, parameters, name):
    """The model's linear IF response of one range, load and buffer, unscaled."""
    load = load_shape(np.array([frequency]), 1.0, parameters[f"load_zero_{name}_hz"],
                      parameters[f"load_pole_{name}_hz"], parameters[f"if_pole_{name}_hz"])[0]
    return float(load * frequency / math.hypot(frequency, parameters["buffer_highpass_hz"]))


def fit_nonlinear(two, compression, lower_db, upper_db):
    """Fit c3 to two tones and c5 to the compression windows.

    two holds the two-tone window's pin amplitudes and the transistors'
    fundamental-to-IM3 ratios in dB, compression the single-tone windows'
    pin amplitudes and gains in dB, the first the reference. lower_db and
    upper_db are the IF response's ratios, fundamental over product, that the
    model adds to each product. Returns c3, c5 and the three residuals: the
    error of the two products' mean IIP3, then each larger window's
    compression error, in dB.
    """
    first, second, lower, upper = two
    amplitudes = [amplitude for amplitude, _ in compression]
    gains = [gain - compression[0][1] for _, gain in compression]
    if lower <= 0 or upper <= 0 or first <= 0 or second <= 0 or any(a <= 0 for a in amplitudes):
        raise CharacteriseError("a window of the nonlinear fit has no tone")

    def residuals(point):
        c3 = math.exp(point[0])
        c5 = point[1] * c3 * c3
        f1, f2, p1, p2 = two_tone(first, second, c3, c5)
        errors = [(db(f1 / p1) + lower_db - lower + db(f2 / p2) + upper_db - upper) / 4]
        reference = describing(amplitudes[0], c3, c5)
        errors += [db(describing(a, c3, c5) / reference) - g for a, g in zip(amplitudes[1:], gains[1:])]
        return errors

    # Start from the cubic that meets the products' mean
    # The second coordinate is c5 / c3^2, so both move on one scale.
    intercept_v = math.sqrt(first * second) * 10 ** ((lower + upper) / 4 / 20)
    start = [math.log(4 / (3 * intercept_v ** 2)), 0.0]
    best = minimise(lambda point: sum(error * error for error in residuals(point)), start, steps=300)
    c3 = math.exp(best[0])
    return c3, best[1] * c3 * c3, residuals(best)


def check_fit(name, residuals, bound):
    """Fail when a fit misses any of its points by more than its bound."""
    worst = max(abs(value) for value in residuals)
    if not math.isfinite(worst) or worst > bound:
        raise CharacteriseError(f"the {name} fit misses a point by {worst:.3f} dB, over its bound of {bound} dB")
    return worst


def chain_window(table, start, length=WINDOW_S):
    kept = (table["time"] >= start - 1e-13) & (table["time"] <= start + length + 1e-13)
    return {name: values[kept] for name, values in table.items()}


def chain_windows(path):
    """The figures of one range's chain transient.

    Returns the supply window's ripple ratios and, for each RF window, the
    source and pin tones and the IF tones that the fits and the comparison
    read.
    """
    table = read_table(path, ["supply", "source", "rf", "ifd", "ifc"])
    part = chain_window(table, SUPPLY_START, SUPPLY_S)
    ripple = tone(part["time"], part["supply"], SUPPLY_HZ)
    if ripple < LEAST_RIPPLE_V:
        raise CharacteriseError(f"{path}: the supply window holds {ripple * 1e3:.3g} mV of ripple, "
                                f"under {LEAST_RIPPLE_V * 1e3:g} mV")
    differential, = tones(part["time"], part["ifd"], [SUPPLY_HZ], SUPPLY_GRID_HZ)
    common, = tones(part["time"], part["ifc"], [SUPPLY_HZ], SUPPLY_GRID_HZ)
    rows = []
    for start in CHAIN_STARTS:
        part = chain_window(table, start)
        source = [tone(part["time"], part["source"], hz) for hz in (RF_HZ, RF2_HZ)]
        pin = [tone(part["time"], part["rf"], hz) for hz in (RF_HZ, RF2_HZ)]
        output = tones(part["time"], part["ifd"], [IF_HZ, IF2_HZ, LOWER_HZ, UPPER_HZ], GRID_HZ)
        rows.append({"source": source, "pin": pin, "if": output})
    return {"supply_dm": differential / ripple, "supply_cm": common / ripple, "windows": rows}


def window_gain(row):
    """Conversion gain of a window's first tone, in dB."""
    return db(row["if"][0] / row["pin"][0])


def intercepts(row, model=None):
    """The two IIP3s of a two-tone window, each to its tone's available power, in dBm.

    model gives the model's IF tones at the window's pin levels in place of
    the transistors'.
    """
    f1, f2, p1, p2 = model if model is not None else row["if"]
    if min(p1, p2) <= 0:
        raise CharacteriseError("an IM3 product is zero, so IIP3 is undecided")
    return (available_dbm(row["source"][0]) + db(f1 / p1) / 2, available_dbm(row["source"][1]) + db(f2 / p2) / 2)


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


def run_sweep(program, parameters, select, *settings):
    """Run the model's sweep runner once and return the figures it prints."""
    done = subprocess.run(["vvp", "-n", str(program), f"+ingmix_params={parameters}", f"+range={select}",
                           *settings], cwd=Path(program).parent, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharacteriseError(f"the model failed at range {select} with {' '.join(settings)}: "
                                f"{(done.stdout + done.stderr).strip()[-400:]}")
    return read_figures(done.stdout)


def model_figure(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise CharacteriseError(f"the model printed no {name}")
    return figures[name]


def run_model(program, parameters, select, amplitude, rf_hz=RF_HZ, settle_ns=400.0):
    """Run the model on one RF tone and return its gain."""
    figures = run_sweep(program, parameters, select, f"+rf_amplitude_v={amplitude:.9g}", f"+rf_hz={rf_hz:.9g}",
                        f"+settle_ns={settle_ns:.9g}")
    return model_figure(figures, "gain_db")


def run_two_tone(program, parameters, select, first, second):
    """Run the model on two tones and return its IF tones at f1, f2, 2 f1 - f2 and 2 f2 - f1."""
    figures = run_sweep(program, parameters, select, f"+rf_amplitude_v={first:.9g}", f"+rf_hz={RF_HZ:.9g}",
                        f"+rf2_amplitude_v={second:.9g}", f"+rf2_hz={RF2_HZ:.9g}",
                        f"+settle_ns={MODEL_SETTLE_NS:.9g}")
    return tuple(model_figure(figures, name) for name in
                 ("if_amplitude_v", "if2_amplitude_v", "im3_lower_amplitude_v", "im3_upper_amplitude_v"))


def run_supply(program, parameters, select):
    """Run the model on the supply bench's ripple and return its differential ratio."""
    figures = run_sweep(program, parameters, select, "+rf_amplitude_v=0", "+vdd_ripple_v=0.02",
                        f"+ripple_hz={SUPPLY_HZ:.9g}", f"+settle_ns={MODEL_SETTLE_NS:.9g}")
    return model_figure(figures, "supply_ratio")


def children_seconds():
    """CPU seconds of the finished child processes so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    parameters = {"vdd_v": float(os.environ["SIGNOFF_VDD"])}
    figures = {}
    cpu = children_seconds()

    # Take the small-signal blocks
    folder, values = simulate("smallsignal", directory, header, netlist)
    parameters["if_cm_v"] = figure(values, "if_cm_v")
    loads = {}
    gm_high_s = figure(values, "gm_s_1")
    for name, select in RANGES.items():
        parameters[f"frontend_{name}_s"] = figure(values, f"balun_{select}") * figure(values, f"gm_s_{select}")
        figures[f"balun_{name}"] = figure(values, f"balun_{select}")
        figures[f"gm_{name}_s"] = figure(values, f"gm_s_{select}")
        frequency, sweep = read_sweep(folder / f"load_{select}.txt", ["load_ohm", "buffer"])
        fit = fit_load(frequency, sweep["load_ohm"])
        figures[f"load_fit_{name}_rms_db"] = check_fit(f"{name} range's load", [fit["load_fit_rms_db"]],
                                                       LOAD_FIT_BOUND_DB)
        parameters[f"load_ohm_{name}"] = fit["load_ohm"]
        parameters[f"load_zero_{name}_hz"] = fit["load_zero_hz"]
        parameters[f"load_pole_{name}_hz"] = fit["load_pole_hz"]
        parameters[f"if_pole_{name}_hz"] = fit["if_pole_hz"]
        loads[name] = float(np.interp(IF_HZ, frequency, sweep["load_ohm"]))
        if select == 1:
            parameters.update(fit_buffer(frequency, sweep["buffer"]))
    figures["cpu_smallsignal_s"] = children_seconds() - cpu
    cpu = children_seconds()

    # Take the quad's switching gain
    # The RF loop current is the Gm's Norton current, its short-circuit
    # transconductance times the gate voltage.
    folder, values = simulate("quad", directory, header, netlist)
    table = read_table(folder / "quad.txt", ["lo", "gate", "outd"])
    parameters["lo_dc_v"] = float(np.mean(table["lo"][:-1]))
    current = gm_high_s * tone(table["time"], table["gate"], RF_HZ)
    parameters["switching_gain"] = tone(table["time"], table["outd"], IF_HZ) / (current * loads["high"])
    figures["cpu_quad_s"] = children_seconds() - cpu
    cpu = children_seconds()

    # Run the whole chain on transistors
    # The supply coefficients are the matched netlist's, with the LO
    # switching. Mismatch enters only through supply_imbalance, which the
    # file leaves out, so the model takes it as 0.
    folder, values = simulate("chain", directory, header, netlist)
    figures["supply_imbalance"] = 0.0
    chain = {}
    for name, select in RANGES.items():
        chain[name] = chain_windows(folder / f"chain_{select}.txt")
        highpass = SUPPLY_HZ / math.hypot(SUPPLY_HZ, parameters["buffer_highpass_hz"])
        parameters[f"supply_dm_{name}"] = chain[name]["supply_dm"] / highpass
        parameters[f"supply_cm_{name}"] = chain[name]["supply_cm"]
        figures[f"transistor_rejection_{name}_db"] = -db(chain[name]["supply_dm"])

        # Fit the curve to the -30 dBm tones and the compression windows
        rows = chain[name]["windows"]
        two = rows[TWO_TONE]
        f1, f2, p1, p2 = two["if"]
        lower_db = db(if_shape(IF_HZ, parameters, name) / if_shape(LOWER_HZ, parameters, name))
        upper_db = db(if_shape(IF2_HZ, parameters, name) / if_shape(UPPER_HZ, parameters, name))
        c3, c5, residuals = fit_nonlinear((two["pin"][0], two["pin"][1], db(f1 / p1), db(f2 / p2)),
                                          [(rows[index]["pin"][0], window_gain(rows[index]))
                                           for index in COMPRESSION_WINDOWS], lower_db, upper_db)
        parameters[f"c3_{name}_per_v2"] = c3
        parameters[f"c5_{name}_per_v4"] = c5
        figures[f"transistor_iip3_{name}_spread_db"] = (db(f2 / p2) - db(f1 / p1)) / 2
        for label, residual in zip(("iip3", "compression_middle", "compression_large"), residuals):
            figures[f"fit_{name}_{label}_db"] = residual
        figures[f"fit_{name}_worst_db"] = check_fit(f"{name} range's nonlinear", residuals, NONLINEAR_FIT_BOUND_DB)
    figures["cpu_chain_s"] = children_seconds() - cpu
    cpu = children_seconds()

    # Write the parameter file
    path = directory / "ingmix.params"
    lines = ["# Ingmix model parameters", f"# Generated by model/characterise.py at {corner} from {netlist}",
             "# supply_imbalance is left out, so the model takes it as 0."]
    lines += [f"{name} = {value:.9g}" for name, value in sorted(parameters.items())]
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")

    # Run the model in Icarus
    say("compiling the model")
    program = compile_sweep(directory / "sweep.vvp")
    pairs = []
    misses = []
    for name, select in RANGES.items():
        rows = chain[name]["windows"]

        # Compare the gain and the compression
        say(f"running the model, {name} range")
        model = [run_model(program, path, select, rows[index]["pin"][0], settle_ns=MODEL_SETTLE_NS)
                 for index in COMPRESSION_WINDOWS]
        transistor = [window_gain(rows[index]) for index in COMPRESSION_WINDOWS]
        figures[f"transistor_gain_{name}_db"] = transistor[0]
        figures[f"model_gain_{name}_db"] = model[0]
        pairs.append((model[0], transistor[0]))
        for number, index in enumerate(COMPRESSION_WINDOWS):
            figures[f"compression_{name}_{number}_pin_v"] = rows[index]["pin"][0]
            figures[f"compression_{name}_{number}_transistor_db"] = transistor[number] - transistor[0]
            figures[f"compression_{name}_{number}_model_db"] = model[number] - model[0]

        # Compare IIP3, the worse product's, at both two-tone levels
        for index, label in zip(TWO_TONE_WINDOWS, ("fitted", "judged")):
            row = rows[index]
            modelled = min(intercepts(row, run_two_tone(program, path, select, *row["pin"])))
            measured = min(intercepts(row))
            figures[f"tone_{label}_dbm"] = available_dbm(row["source"][0])
            figures[f"model_iip3_{name}_{label}_dbm"] = modelled
            figures[f"transistor_iip3_{name}_{label}_dbm"] = measured
            if index == TWO_TONE_JUDGED:
                misses.append((modelled, measured))

        # Compare the supply rejection
        figures[f"model_rejection_{name}_db"] = -db(run_supply(program, path, select))
    figures["gain_error_db"] = gain_error(pairs)
    figures["iip3_error_db"] = gain_error(misses)
    figures["cpu_model_s"] = children_seconds() - cpu
    figures["cpu_total_s"] = children_seconds() + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])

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
