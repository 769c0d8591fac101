import math
import re
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise WaveformError(f"{path}: a value is not finite or time runs backwards")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name}; there are {', '.join(table)}") from None


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = values[found], values[found + 1]
    return time[found] + (level - start) / (stop - start) * (time[found + 1] - time[found])


def at(time, values, when):
    return float(np.interp(when, time, values))


def last_before(times, limit):
    earlier = [value for value in times if value < limit]
    if not earlier:
        raise WaveformError(f"no edge before {limit:.4g} s")
    return earlier[-1]


def first_after(times, limit):
    later = [value for value in times if value > limit]
    if not later:
        raise WaveformError(f"no edge after {limit:.4g} s")
    return later[0]


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise WaveformError(f"{name} has no finite value")
    return value


def read_figure(text, name):
    """The value of the one line 'name = number' in an ngspice output, echoed or measured."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise WaveformError(f"expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise WaveformError(f"{name} = {found[0]} is not a number") from error
    return finite(value, name)
