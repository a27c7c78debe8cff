"""Noise figure estimate from the noise deck's runs, built to err high."""

import math
from pathlib import Path

from .spectrum import MeasureError, db, read_table, tone

RF_HZ = 932e6
LO_HZ = 888e6
IF_HZ = RF_HZ - LO_HZ
SOURCE = "rrf"
REFERENCE = "rnoise_ref"
FRONT_END = (".xrf.", ".xgm.", ".xbias.")
IF_SIDE = (".xcore.", ".xlo.", ".xbuf.")
LO_CHAIN = (".xlo.", ".xbias.")
CORE_SWITCHES = (".xcore.",)
SWITCH_MODEL = "nfet"
HARMONICS = (3, 5, 7)

# Gate difference below which both switches of a pair conduct
# Past 0.2 V a pair steers more than 94 % of its current at every corner.
BOTH_CONDUCT_V = 0.2

# Sum of (1/n)^2 over the odd harmonics that no run reaches
# The odd n from 1 up sum to pi^2/8.
TAIL_SUM = math.pi ** 2 / 8 - sum(1.0 / n ** 2 for n in (1,) + HARMONICS)


def harmonic_weight(order):
    """Ideal switching gain of a square wave at its odd harmonic, in power."""
    return (2.0 / (order * math.pi)) ** 2


def read_noise(path):
    """Read 'name = value' lines that ngspice prints from a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise table")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return values


def read_spectrum(path):
    """A noise table that holds the whole output and input noise."""
    values = read_noise(path)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def read_operating(path, names):
    """The deck's scalars, each present, finite and positive."""
    values = read_noise(path)
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise MeasureError(f"{path}: {name} is {values[name]}, not a positive figure")
    return values


def device_powers(values):
    """Noise power density of each device, from its total entry only.

    ngspice prints a device's total as onoise_NAME or onoise.NAME, and its
    parts under the same name extended by '_PART' or '.PART', so an entry
    whose name extends another entry's name is a part.
    """
    names = {key[len("onoise") + 1:] for key in values
             if key.startswith(("onoise_", "onoise.")) and key != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "_."]
        if not any(name[:index] in names for index in cuts):
            separator = "_" if "onoise_" + name in values else "."
            totals[name] = values["onoise" + separator + name] ** 2
    if not totals:
        raise MeasureError("no device noise entries")

    # Check that the totals account for the whole output noise
    whole = values["onoise_spectrum"] ** 2
    if abs(sum(totals.values()) - whole) > 0.01 * whole:
        raise MeasureError("device totals do not add up to onoise_spectrum, so an entry was misread")
    return totals


def group_power(powers, markers, model=""):
    return sum(power for name, power in powers.items()
               if any(marker in name for marker in markers) and model in name)


def named_power(powers, device):
    matches = [power for name, power in powers.items() if name == device or name.startswith(device + ".")]
    if not matches:
        raise MeasureError(f"no noise entry for {device}")
    return sum(matches)


def reference_power(powers):
    """The bench's reference resistor at out_p, which stands where the load R injects."""
    power = named_power(powers, REFERENCE)
    if power <= 0:
        raise MeasureError(f"the reference resistor {REFERENCE} makes no noise, so the IF transfer is unknown")
    return power


def both_conduct_fraction(gate_difference):
    """Share of the LO period in which both switches of a pair conduct."""
    if len(gate_difference) < 16:
        raise MeasureError("the LO gate record is too short")
    swing = max(gate_difference) - min(gate_difference)
    if swing < 2 * BOTH_CONDUCT_V:
        raise MeasureError(f"the LO swings {swing:.3g} V at the gates, too little to switch the quad")
    inside = sum(1 for value in gate_difference if abs(value) < BOTH_CONDUCT_V)
    return inside / len(gate_difference)


def conversion_gain(table):
    """Differential IF over RF pin voltage, and the time both switches conduct."""
    signal = tone(table["time"], table["ifd"], IF_HZ)
    pin = tone(table["time"], table["rf"], RF_HZ)
    if pin <= 0:
        raise MeasureError("no RF tone at the pin")
    return signal / pin, both_conduct_fraction(table["lod"][:-1])


def estimate(runs, gain, fraction, operating):
    """SSB noise factor terms and figure, each referred to the source's own noise.

    runs maps each noise run's name to its values: signal and image at the RF,
    lo3_lower to lo7_upper at the LO harmonics' sidebands, held and balanced at
    the IF.
    """
    powers = {name: device_powers(values) for name, values in runs.items()}
    reference_if = reference_power(powers["held"])

    # Refer the source through the measured gain
    signal = runs["signal"]
    source_output = named_power(powers["signal"], SOURCE)
    if source_output <= 0:
        raise MeasureError("source noise is zero")
    path_gain = (signal["onoise_spectrum"] / signal["inoise_spectrum"]) ** 2
    source_pin = source_output / path_gain * operating["pin_transfer"] ** 2
    reference = gain ** 2 * source_pin

    # Convert the front end with the ideal switching gain
    def converted(run, order, with_source):
        transfer = reference_if / reference_power(powers[run])
        power = group_power(powers[run], FRONT_END)
        if with_source:
            power += named_power(powers[run], SOURCE)
        return harmonic_weight(order) * transfer * power

    terms = {
        "front_end_signal": converted("signal", 1, False),
        "image": converted("image", 1, True),
    }
    folded = 0.0
    densest = 0.0
    for order in HARMONICS:
        for side in ("lower", "upper"):
            term = converted(f"lo{order}_{side}", order, True)
            folded += term
            if order == HARMONICS[-1]:
                densest = max(densest, term / harmonic_weight(order))
    terms["folded_harmonics"] = folded + 2 * densest * harmonic_weight(1) * TAIL_SUM
    terms["if_side"] = group_power(powers["held"], IF_SIDE)

    # Bound the switching transitions
    balanced = powers["balanced"]
    transition = group_power(balanced, LO_CHAIN) + group_power(balanced, CORE_SWITCHES, SWITCH_MODEL)
    terms["transition"] = fraction * transition
    terms["gate_resistance"] = (fraction * 4 * operating["gate_ohm"] * operating["switch_gm_s"] ** 2
                                * operating["reference_ohm"] * reference_if)

    factor = 1.0 + sum(terms.values()) / reference
    figures = {
        "nf_ssb_db": 10.0 * math.log10(factor),
        "gain_db": db(gain),
        "both_conduct_fraction": fraction,
    }
    for name, term in terms.items():
        figures[name + "_factor"] = term / reference
    return figures


def noise(folder):
    folder = Path(folder)
    table = read_table(folder / "noise_gain.txt", ["rf", "ifd", "lod"])
    gain, fraction = conversion_gain(table)
    operating = read_operating(folder / "noise_ops.txt",
                               ["pin_transfer", "switch_gm_s", "gate_ohm", "reference_ohm"])
    runs = {
        "signal": read_spectrum(folder / "noise_rf.txt"),
        "image": read_spectrum(folder / "noise_image.txt"),
        "held": read_spectrum(folder / "noise_if.txt"),
        "balanced": read_spectrum(folder / "noise_balanced.txt"),
    }
    for order in HARMONICS:
        for side in ("lower", "upper"):
            runs[f"lo{order}_{side}"] = read_spectrum(folder / f"noise_lo{order}_{side}.txt")
    return estimate(runs, gain, fraction, operating)
