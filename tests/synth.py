"""Synthetic wrdata tables from the tone lists in tests/cases."""

import math
import tomllib
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
START_S = 350e-9


def load_case(name):
    with open(CASES / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def write_table(path, columns, step_ps=100, window_ns=250, offsets=None):
    """Write tones as a wrdata table: columns maps name to [frequency, peak, phase] lists."""
    samples = int(round(window_ns * 1e3 / step_ps))
    time = START_S + np.arange(samples + 1) * step_ps * 1e-12
    offsets = offsets or {}
    names = list(columns)
    data = [time]
    for name in names:
        values = np.full_like(time, float(offsets.get(name, 0.0)))
        for frequency, peak, phase in columns[name]:
            values += peak * np.cos(2 * math.pi * frequency * (time - START_S) + phase)
        data.append(values)
    header = " ".join(f"{name:<16}" for name in ["time"] + names)
    body = "\n".join(" ".join(f"{value: .9e}" for value in row) for row in np.array(data).T)
    Path(path).write_text(header + "\n" + body + "\n")
    return time


def write_case(name, folder):
    """Write every table and plain file of a case into folder and return its expected figures."""
    case = load_case(name)
    for table, content in case["tables"].items():
        columns = {key: value for key, value in content.items() if key != "offsets"}
        write_table(Path(folder) / f"{table}.txt", columns, case["step_ps"], case["window_ns"],
                    content.get("offsets"))
    for file, text in case.get("files", {}).items():
        Path(folder, f"{file}.txt").write_text(text + "\n")
    return case["bench"], case["expected"]
