"""Load impedance peaking, quad held switched and LO running."""

from pathlib import Path

import numpy as np

from .spectrum import MeasureError, db, read_table, tone

REFERENCE_HZ = 44e6
TEST_HZ = tuple(4e6 * k for k in range(1, 17))
RANGES = ("high", "low")

# Smallest test tone, against the largest, that counts as injected
CURRENT_FLOOR = 1e-3


def switched_peaking(table):
    """Peak of an .ac impedance sweep over its value at 44 MHz, and where it lies."""
    frequency, impedance = table["frequency"], table["zside"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("sweep frequencies do not rise")
    if not frequency[0] < REFERENCE_HZ < frequency[-1]:
        raise MeasureError("sweep does not span 44 MHz")
    if np.any(impedance <= 0):
        raise MeasureError("sweep holds a zero impedance")

    # Interpolate 44 MHz on a log scale and count it as a point of the sweep
    reference = float(np.exp(np.interp(np.log(REFERENCE_HZ), np.log(frequency), np.log(impedance))))
    peak = int(np.argmax(impedance))
    if impedance[peak] <= reference:
        return 0.0, REFERENCE_HZ
    return db(impedance[peak] / reference), float(frequency[peak])


def running_peaking(table):
    """Peak impedance over the test tones against the 44 MHz tone, and where it lies.

    The impedance at each tone is the differential voltage over the test
    current that the sense sources recorded, both read by a coherent DFT.
    """
    time = table["time"]
    current = {frequency: tone(time, table["itest"], frequency) for frequency in TEST_HZ}
    largest = max(current.values())
    impedance = {}
    for frequency in TEST_HZ:
        if current[frequency] <= CURRENT_FLOOR * largest:
            raise MeasureError(f"no test current at {frequency / 1e6:g} MHz")
        impedance[frequency] = tone(time, table["vdiff"], frequency) / current[frequency]
    peak = max(impedance, key=impedance.get)
    return db(impedance[peak] / impedance[REFERENCE_HZ]), peak


def load(folder):
    """Both states in both ranges, and the worst of the four."""
    figures = {}
    for name in RANGES:
        table = read_table(Path(folder) / f"load_switched_{name}.txt", ["zside"], scale="frequency")
        peaking, where = switched_peaking(table)
        figures[f"peaking_switched_{name}_db"] = peaking
        figures[f"peak_switched_{name}_mhz"] = where / 1e6
    for name in RANGES:
        table = read_table(Path(folder) / f"load_running_{name}.txt", ["vdiff", "itest"])
        peaking, where = running_peaking(table)
        figures[f"peaking_running_{name}_db"] = peaking
        figures[f"peak_running_{name}_mhz"] = where / 1e6
    figures["peaking_db"] = max(value for key, value in figures.items() if key.endswith("_db"))
    return figures
