"""Noise figure estimate from two .noise runs of the held quad."""

import math
from pathlib import Path

from .spectrum import MeasureError

SWITCHING_GAIN = 2.0 / math.pi
SOURCE = "rrf"
REFERENCE = "rnoise_ref"
FRONT_END = (".xrf.", ".xgm.", ".xbias.")
IF_SIDE = (".xcore.", ".xlo.", ".xbuf.")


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
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum")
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


def group_power(powers, markers):
    return sum(power for name, power in powers.items() if any(m in name for m in markers))


def source_power(powers):
    for name, power in powers.items():
        if name == SOURCE or name.startswith(SOURCE + "."):
            return power
    raise MeasureError(f"no noise entry for the source resistor {SOURCE}")


def reference_power(powers):
    """The bench's reference resistor at out_p, which stands where the load R injects."""
    matches = [power for name, power in powers.items() if name == REFERENCE or name.startswith(REFERENCE + ".")]
    if not matches or sum(matches) <= 0:
        raise MeasureError(f"no noise entry for the reference resistor {REFERENCE}, so the IF transfer is unknown")
    return sum(matches)


def estimate(signal_band, if_band):
    """SSB noise figure estimate in dB, with the pieces that make it."""
    rf_powers = device_powers(signal_band)
    if_powers = device_powers(if_band)
    transfer = reference_power(if_powers) / reference_power(rf_powers)
    conversion = SWITCHING_GAIN ** 2 * transfer

    source = source_power(rf_powers)
    front_end = group_power(rf_powers, FRONT_END)
    if_side = group_power(if_powers, IF_SIDE)
    if source <= 0:
        raise MeasureError("source noise is zero")

    # Count the signal band and the image band alike
    output = conversion * 2.0 * (source + front_end) + if_side
    factor = output / (conversion * source)
    return {
        "nf_ssb_db": 10.0 * math.log10(factor),
        "front_end_share": conversion * 2.0 * front_end / output,
        "if_side_share": if_side / output,
    }


def noise(folder):
    folder = Path(folder)
    return estimate(read_noise(folder / "noise_rf.txt"), read_noise(folder / "noise_if.txt"))
