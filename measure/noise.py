"""Noise figure estimate from the noise deck's runs, built to err high."""

import math
from pathlib import Path

from .spectrum import MeasureError, db, read_table, tone

RF_HZ = 932e6
LO_HZ = 888e6
IF_HZ = RF_HZ - LO_HZ
SOURCE = "rrf"
REFERENCE = "rnoise_ref"
CORE = ".xcore."
CORE_NETLIST = "cells.spice"
FRONT_END_BLOCKS = {"rf_balun": ".xrf.", "gm": ".xgm.", "bias": ".xbias."}
IF_BLOCKS = {"lo_balun": ".xlo.", "buffer": ".xbuf."}
LO_CHAIN = (".xlo.", ".xbias.")
HARMONICS = (3, 5, 7)

# Nets of the core that the classification starts from or stops at
DEGENERATION_NETS = ("s_p", "s_n")
QUAD_SOURCE_NETS = ("x_p", "x_n")
SUPPLY_NETS = ("VDD", "VSS")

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


def read_core_instances(path):
    """Instances of the core subcircuit, each with its nets and model.

    The run folder's netlist holds the core as the benches simulate it, the
    schematic or the extraction, whose instance names differ.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    instances = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "core"
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or not keyword.startswith("x"):
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        if len(terminals) < 3:
            raise MeasureError(f"{path}: core instance line '{line.strip()}' has too few nets")
        instances[keyword] = {"nets": terminals[:-1], "model": terminals[-1].lower()}
    if not instances:
        raise MeasureError(f"{path}: no core subcircuit with instances")
    return instances


def conducting_nets(instance):
    """The nets between which an instance carries current and makes noise."""
    nets, model = instance["nets"], instance["model"]
    if "fet" in model:
        if len(nets) != 4:
            raise MeasureError(f"a transistor of model {model} has {len(nets)} nets, not 4")
        return (nets[0], nets[2])
    if "res_" in model:
        return tuple(nets[:2])
    return ()


def classify_core(instances):
    """Sort the core's instances into degeneration, quad switches and the rest.

    The degeneration is every instance that conducts between nets reached from
    s_p and s_n without passing a supply, so the range switch and both halves
    of Rd count whatever the extraction names them.
    """
    reached = set(DEGENERATION_NETS)
    degeneration = set()
    growing = True
    while growing:
        growing = False
        for name, instance in instances.items():
            nets = conducting_nets(instance)
            if name in degeneration or not reached.intersection(nets):
                continue
            degeneration.add(name)
            for net in nets:
                if net not in reached and net not in SUPPLY_NETS:
                    reached.add(net)
                    growing = True
    if not degeneration:
        raise MeasureError("no core instance conducts from s_p or s_n, so the degeneration is unknown")
    if reached.intersection(QUAD_SOURCE_NETS + ("out_p", "out_n")):
        raise MeasureError("the degeneration reaches the quad or the IF nodes, so the core netlist is not understood")
    switches = {name for name, instance in instances.items()
                if "nfet" in instance["model"] and name not in degeneration
                and set(QUAD_SOURCE_NETS).intersection(conducting_nets(instance))}
    if not switches:
        raise MeasureError("no core transistor conducts from x_p or x_n, so the quad is unknown")
    return {"degeneration": degeneration, "switches": switches}


def core_instance(entry):
    """The core instance that a noise entry belongs to, or None outside the core."""
    if CORE not in entry:
        return None
    return entry.split(CORE, 1)[1].split(".", 1)[0].lower()


def block_power(powers, marker):
    return sum(power for name, power in powers.items() if marker in name)


def core_power(powers, members, inside):
    """Noise of the core's entries whose instance is (or is not) among members."""
    total = 0.0
    for name, power in powers.items():
        instance = core_instance(name)
        if instance is not None and (instance in members) == inside:
            total += power
    return total


def check_core_entries(powers, instances):
    for name in powers:
        instance = core_instance(name)
        if instance is not None and instance not in instances:
            raise MeasureError(f"noise entry {name} names no instance of the core netlist")


def front_end_blocks(powers, classes):
    """Front-end noise by block, the core's degeneration included."""
    blocks = {block: block_power(powers, marker) for block, marker in FRONT_END_BLOCKS.items()}
    blocks["degeneration"] = core_power(powers, classes["degeneration"], True)
    return blocks


def if_side_blocks(powers, classes):
    """Noise that reaches the IF directly, by block, without the degeneration."""
    blocks = {block: block_power(powers, marker) for block, marker in IF_BLOCKS.items()}
    blocks["core"] = core_power(powers, classes["degeneration"], False)
    return blocks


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


def estimate(runs, gain, fraction, operating, instances):
    """SSB noise factor terms and figure, each referred to the source's own noise.

    runs maps each noise run's name to its values: signal and image at the RF,
    lo3_lower to lo7_upper at the LO harmonics' sidebands, held and balanced at
    the IF. instances is the core netlist, which sorts the core's devices.
    """
    powers = {name: device_powers(values) for name, values in runs.items()}
    for run in powers.values():
        check_core_entries(run, instances)
    classes = classify_core(instances)
    reference_if = reference_power(powers["held"])

    # Refer the source through the measured gain
    signal = runs["signal"]
    source_output = named_power(powers["signal"], SOURCE)
    if source_output <= 0:
        raise MeasureError("source noise is zero")
    path_gain = (signal["onoise_spectrum"] / signal["inoise_spectrum"]) ** 2
    source_pin = source_output / path_gain * operating["pin_transfer"] ** 2
    reference = gain ** 2 * source_pin

    # Refer the signal and image bands by ratio to the source
    # Both reach the quad as currents at x_p and x_n and convert alike, so
    # these ratios are exact for the held quad. The image's reference
    # resistor transfer moves it from 844 to 932 MHz at out_p.
    image_scale = reference_power(powers["signal"]) / reference_power(powers["image"])
    signal_blocks = front_end_blocks(powers["signal"], classes)
    image_blocks = front_end_blocks(powers["image"], classes)
    factors = {
        "front_end_signal": sum(signal_blocks.values()) / source_output,
        "front_end_image": sum(image_blocks.values()) * image_scale / source_output,
        "source_image": named_power(powers["image"], SOURCE) * image_scale / source_output,
    }
    by_block = {block: (signal_blocks[block] + image_blocks[block] * image_scale) / source_output
                for block in signal_blocks}

    # Bound the folded harmonics with the ideal switching gain
    def converted(run, order):
        transfer = reference_if / reference_power(powers[run])
        power = sum(front_end_blocks(powers[run], classes).values()) + named_power(powers[run], SOURCE)
        return harmonic_weight(order) * transfer * power

    folded = 0.0
    densest = 0.0
    for order in HARMONICS:
        for side in ("lower", "upper"):
            term = converted(f"lo{order}_{side}", order)
            folded += term
            if order == HARMONICS[-1]:
                densest = max(densest, term / harmonic_weight(order))
    factors["folded_harmonics"] = (folded + 2 * densest * harmonic_weight(1) * TAIL_SUM) / reference

    # Take the IF side directly from the held quad
    if_blocks = if_side_blocks(powers["held"], classes)
    factors["if_side"] = sum(if_blocks.values()) / reference
    for block, power in if_blocks.items():
        by_block["if_" + block] = power / reference

    # Bound the switching transitions
    balanced = powers["balanced"]
    transition = (sum(block_power(balanced, marker) for marker in LO_CHAIN)
                  + core_power(balanced, classes["switches"], True))
    factors["transition"] = fraction * transition / reference
    factors["gate_resistance"] = (fraction * 4 * operating["gate_ohm"] * operating["switch_gm_s"] ** 2
                                  * operating["reference_ohm"] * reference_if / reference)

    factor = 1.0 + sum(factors.values())
    figures = {
        "nf_ssb_db": 10.0 * math.log10(factor),
        "gain_db": db(gain),
        "both_conduct_fraction": fraction,
    }
    for name, value in factors.items():
        figures[name + "_factor"] = value
    for block, value in by_block.items():
        prefix = "" if block.startswith("if_") else "front_end_"
        figures[prefix + block + "_share"] = value
    return figures


def noise(folder):
    folder = Path(folder)
    table = read_table(folder / "noise_gain.txt", ["rf", "ifd", "lod"])
    gain, fraction = conversion_gain(table)
    operating = read_operating(folder / "noise_ops.txt",
                               ["pin_transfer", "switch_gm_s", "gate_ohm", "reference_ohm"])
    instances = read_core_instances(folder / CORE_NETLIST)
    runs = {
        "signal": read_spectrum(folder / "noise_rf.txt"),
        "image": read_spectrum(folder / "noise_image.txt"),
        "held": read_spectrum(folder / "noise_if.txt"),
        "balanced": read_spectrum(folder / "noise_balanced.txt"),
    }
    for order in HARMONICS:
        for side in ("lower", "upper"):
            runs[f"lo{order}_{side}"] = read_spectrum(folder / f"noise_lo{order}_{side}.txt")
    return estimate(runs, gain, fraction, operating, instances)
