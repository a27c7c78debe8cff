"""Bench figures from the transient tables that the decks write."""

import re
from pathlib import Path

from .load import load
from .noise import noise
from .spectrum import MeasureError, available_dbm, db, read_table, tone

RF_HZ = 932e6
RF2_HZ = 936e6
LO_HZ = 888e6
IF_HZ = RF_HZ - LO_HZ
IF2_HZ = RF2_HZ - LO_HZ
IM3_LOW_HZ = 2 * RF_HZ - RF2_HZ - LO_HZ
IM3_HIGH_HZ = 2 * RF2_HZ - RF_HZ - LO_HZ
SUPPLY_HZ = 40e6
RANGES = ("high", "low")

# Smallest IM3 product that is read as a product, not numerical noise
IM3_FLOOR_DB = -140.0

# Gain loss that marks the input compression point
COMPRESSION_DB = 1.0


def conversion_range(table):
    """Gain, LO feedthrough and LO gate swing of one range."""
    signal = tone(table["time"], table["ifd"], IF_HZ)
    pin = tone(table["time"], table["rf"], RF_HZ)
    leak = tone(table["time"], table["ifd"], LO_HZ)
    swing = float(table["lod"].max() - table["lod"].min())
    return {
        "gain_db": db(signal / pin),
        "lo_feedthrough_dbc": db(leak / signal),
        "lo_gate_vpp": swing,
    }


def conversion(folder):
    """Both ranges: gains, their step, and the worse range's feedthrough and LO swing."""
    results = {}
    for name in RANGES:
        table = read_table(Path(folder) / f"conversion_{name}.txt", ["rf", "ifd", "lod"])
        results[name] = conversion_range(table)
    high, low = results["high"], results["low"]
    return {
        "gain_high_db": high["gain_db"],
        "gain_low_db": low["gain_db"],
        "gain_step_db": high["gain_db"] - low["gain_db"],
        "lo_feedthrough_dbc": max(high["lo_feedthrough_dbc"], low["lo_feedthrough_dbc"]),
        "lo_gate_vpp": min(high["lo_gate_vpp"], low["lo_gate_vpp"]),
    }


def iip3(table):
    """IIP3 referred to available source power, the worse of the two IM3 products."""
    time = table["time"]
    power_low = available_dbm(tone(time, table["src"], RF_HZ))
    power_high = available_dbm(tone(time, table["src"], RF2_HZ))
    fundamental_low = tone(time, table["ifd"], IF_HZ)
    fundamental_high = tone(time, table["ifd"], IF2_HZ)
    product_low = tone(time, table["ifd"], IM3_LOW_HZ)
    product_high = tone(time, table["ifd"], IM3_HIGH_HZ)

    intercepts = []
    for power, fundamental, product in (
        (power_low, fundamental_low, product_low),
        (power_high, fundamental_high, product_high),
    ):
        if product <= 0 or db(product / fundamental) < IM3_FLOOR_DB:
            raise MeasureError("IM3 product lies below the numerical floor, so IIP3 is undecided")
        intercepts.append(power + db(fundamental / product) / 2.0)
    return {
        "iip3_dbm": min(intercepts),
        "im3_lower_dbm": intercepts[0],
        "im3_upper_dbm": intercepts[1],
        "tone_dbm": power_low,
    }


def read_range(path):
    """The range that the two-tone deck ran, from the line 'high_range = 0' or '= 1' that it writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no range marker, so the range of the run is unknown")
    text = path.read_text().strip()
    match = re.fullmatch(r"high_range\s*=\s*(\S+)", text)
    try:
        value = float(match[1]) if match else None
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise MeasureError(f"{path}: garbled range marker '{text}', not 'high_range = 0' or 'high_range = 1'")
    return "high" if value == 1.0 else "low"


def twotone(folder):
    """Two-tone test in the range that the deck's marker names: iip3_low_dbm or iip3_high_dbm."""
    name = read_range(Path(folder) / "twotone_range.txt")
    result = iip3(read_table(Path(folder) / "twotone.txt", ["src", "ifd"]))
    return {f"iip3_{name}_dbm": result.pop("iip3_dbm"), **result}


def supply(folder):
    """Supply tone over differential IF ripple, the worse range."""
    rejection = {}
    for name in RANGES:
        table = read_table(Path(folder) / f"supply_{name}.txt", ["supply", "ifd"])
        ripple = tone(table["time"], table["ifd"], SUPPLY_HZ)
        if ripple <= 0:
            raise MeasureError("no ripple at all at the IF, so the rejection is undecided")
        rejection[name] = db(tone(table["time"], table["supply"], SUPPLY_HZ) / ripple)
    return {
        "rejection_db": min(rejection.values()),
        "rejection_high_db": rejection["high"],
        "rejection_low_db": rejection["low"],
    }


def read_sweep(path):
    """Read the level sweep as a dict of range to (level in dBm, gain in dB) pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["range", "level_dbm", "gain_db"]:
        raise MeasureError(f"{path}: first line is not the header 'range level_dbm gain_db'")
    sweep = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in RANGES:
            raise MeasureError(f"{path}:{number}: expected a range and two numbers, found '{line.strip()}'")
        try:
            level, gain = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        sweep.setdefault(fields[0], []).append((level, gain))
    return sweep


def one_db_point(points):
    """Input level at which the gain falls 1 dB below its value at the lowest level.

    The level is interpolated linearly between the two swept levels that
    bracket the 1 dB loss.
    """
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("the sweep holds fewer than two levels")
    reference = points[0][1]
    for (lower, lower_gain), (upper, upper_gain) in zip(points, points[1:]):
        lower_loss, upper_loss = reference - lower_gain, reference - upper_gain
        if upper_loss >= COMPRESSION_DB:
            share = (COMPRESSION_DB - lower_loss) / (upper_loss - lower_loss)
            return lower + share * (upper - lower)
    raise MeasureError(f"the gain falls less than {COMPRESSION_DB} dB up to {points[-1][0]:g} dBm")


def compression(folder):
    """Input 1 dB compression point of each range, referred to available source power."""
    sweep = read_sweep(Path(folder) / "compression.txt")
    missing = [name for name in RANGES if name not in sweep]
    if missing:
        raise MeasureError(f"no sweep for the {', '.join(missing)} range")
    return {f"p1db_{name}_dbm": one_db_point(sweep[name]) for name in RANGES}


BENCHES = {
    "conversion": conversion,
    "twotone": twotone,
    "supply": supply,
    "noise": noise,
    "load": load,
    "compression": compression,
}
