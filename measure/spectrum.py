"""Tone amplitudes from ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A table or a tone that cannot give a figure."""


def read_table(path, names, scale="time"):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays for the scale ('time' or 'frequency') and
    each requested name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: table has no data")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first line is not a wrdata header starting with '{scale}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: columns missing: {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: table holds a non-finite value")

    table = {scale: data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


def window(time):
    """Check a uniform time grid and return its sample count and length.

    The last sample closes the window and is not used, so a whole number of
    periods of every tone is summed exactly once.
    """
    if len(time) < 16:
        raise MeasureError("window has fewer than 16 samples")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("time grid is not uniform; linearize the vectors before wrdata")
    return len(time) - 1, time[-1] - time[0]


def tone(time, values, frequency):
    """Peak amplitude of one tone by a coherent single-bin DFT."""
    samples, length = window(time)
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(
            f"{frequency / 1e6:g} MHz is not coherent with a {length * 1e9:g} ns window")
    if 2 * frequency * length >= samples:
        raise MeasureError(f"{frequency / 1e6:g} MHz is above the Nyquist frequency of the grid")
    phase = np.exp(-2j * math.pi * frequency * (time[:samples] - time[0]))
    return float(abs(2.0 / samples * np.dot(values[:samples], phase)))


def db(ratio):
    """Voltage ratio in dB; a zero ratio has no dB figure."""
    if ratio <= 0:
        raise MeasureError("a tone amplitude is zero, so its ratio has no dB figure")
    return 20.0 * math.log10(ratio)


def available_dbm(open_circuit_peak, source_ohm=50.0):
    """Available power of a sine source from its open-circuit peak voltage."""
    if open_circuit_peak <= 0:
        raise MeasureError("source amplitude is zero")
    watts = open_circuit_peak ** 2 / (8.0 * source_ohm)
    return 10.0 * math.log10(watts / 1e-3)
