import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, at, column, crossings, first_after, last_before, read_table

CONVERSIONS = 6
DATA_BITS = [f"v(data{bit})" for bit in range(9, -1, -1)]
TRIM_BITS = [f"v(trim{bit})" for bit in range(5, -1, -1)]


def word(table, names, when, vdd):
    time = column(table, "time")
    return int("".join("1" if at(time, column(table, name), when) > vdd / 2 else "0" for name in names), 2)


def ideal_code(differential, vref):
    lsb = 2 * vref / 1024
    return min(1023, max(0, math.floor(differential / lsb) + 512))


def conversions(table, vdd, vref, after):
    """(code, ideal code) of each data_valid strobe after the given time."""
    time = column(table, "time")
    valid = column(table, "v(data_valid)")
    rises = [edge for edge in crossings(time, valid, vdd / 2) if edge > after]
    falls = crossings(time, valid, vdd / 2, rising=False)
    track_falls = crossings(time, column(table, "v(track)"), vdd / 2, rising=False)
    found = []
    for rise in rises:
        fall = first_after(falls, rise)
        code = word(table, DATA_BITS, (rise + fall) / 2, vdd)
        sampled = last_before(track_falls, rise)
        differential = at(time, column(table, "v(positive_source)"), sampled) - at(time, column(table, "v(negative_source)"), sampled)
        found.append((code, ideal_code(differential, vref)))
    return found


def calibration_clocks(table, vdd):
    """Falling clock edges from reset release up to the edge that raises cal_done, and that time."""
    time = column(table, "time")
    release = crossings(time, column(table, "v(rst_n)"), vdd / 2)
    done = crossings(time, column(table, "v(cal_done)"), vdd / 2)
    if len(release) == 0 or len(done) == 0:
        raise WaveformError("reset was never released or cal_done never rose")
    release, done = release[0], first_after(done, release[0])
    edges = crossings(time, column(table, "v(clk)"), vdd / 2, rising=False)
    return int(np.sum((edges > release) & (edges <= done))), release, done


def startup_time(table, vdd, settled_at):
    """Time from the supply at 90 % to the bias's source-gate voltage within 5 % of its value at settled_at."""
    time = column(table, "time")
    supply = column(table, "v(vdd)")
    bias = supply - column(table, "v(xdut.xcomparator.vbp)")
    ninety = crossings(time, supply, 0.9 * vdd)
    if len(ninety) == 0:
        raise WaveformError("the supply never reached 90 %")
    final = at(time, bias, settled_at)
    if abs(final) < 0.05:
        raise WaveformError(f"the bias holds only {final:.3g} V, so it never started")
    outside = np.nonzero((np.abs(bias - final) > 0.05 * abs(final)) & (time < settled_at))[0]
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, last - ninety[0])


def comparator_clocks(table, vdd, after):
    """Comparator clock pulses between successive data_valid strobes."""
    time = column(table, "time")
    valid = [edge for edge in crossings(time, column(table, "v(data_valid)"), vdd / 2) if edge > after]
    pulses = crossings(time, column(table, "v(xdut.clkc)"), vdd / 2)
    counts = [int(np.sum((pulses > start) & (pulses <= stop))) for start, stop in zip(valid, valid[1:])]
    if not counts:
        raise WaveformError("fewer than two conversions, so no whole frame")
    return counts


def report(table, vdd, vref):
    clocks, release, done = calibration_clocks(table, vdd)
    found = conversions(table, vdd, vref, done)
    if len(found) < CONVERSIONS:
        raise WaveformError(f"only {len(found)} conversions after calibration, not {CONVERSIONS}")
    found = found[:CONVERSIONS]
    frames = comparator_clocks(table, vdd, done)
    figures = {
        "error_lsb": max(abs(code - ideal) for code, ideal in found),
        "cal_clocks": clocks,
        "startup_us": startup_time(table, vdd, release) * 1e6,
        "trim_code": word(table, TRIM_BITS, column(table, "time")[-1], vdd),
        "comparator_clocks_max": max(frames),
        "comparator_clocks_min": min(frames),
    }
    for index, (code, ideal) in enumerate(found, 1):
        figures[f"code{index}"] = code
        figures[f"ideal{index}"] = ideal
    return figures


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "converter.txt")
        figures = report(table, vdd, vref)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"converter measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
