import argparse
import math
import re
import sys
from pathlib import Path

from measure.waveform import WaveformError, read_figure

RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURES = ("offset_before_mv", "range_margin_mv")


class SpreadError(Exception):
    pass


def read_runs(folder):
    """{corner: {sample: {figure: value}}} from the run folders of one bench."""
    runs = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        match = RUN_FOLDER.match(log.parent.name)
        if not match:
            continue
        text = log.read_text()
        try:
            figures = {name: read_figure(text, name) for name in FIGURES}
        except WaveformError as error:
            raise SpreadError(f"{log}: {error}") from error
        runs.setdefault(match["corner"], {})[int(match["sample"])] = figures
    if not runs:
        raise SpreadError(f"no mismatch runs under {folder}")
    return runs


def spread(samples, expected):
    """Mean, sigma and worst range margin of one corner's samples 1 to expected."""
    missing = sorted(set(range(1, expected + 1)) - set(samples))
    if missing:
        raise SpreadError(f"samples missing: {missing[:10]}")
    offsets = [samples[k]["offset_before_mv"] for k in range(1, expected + 1)]
    mean = sum(offsets) / expected
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (expected - 1))
    worst = min(range(1, expected + 1), key=lambda k: samples[k]["range_margin_mv"])
    return {"mean_mv": mean, "sigma_mv": sigma, "largest_mv": max(offsets, key=abs),
            "worst_margin_mv": samples[worst]["range_margin_mv"], "worst_margin_sample": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.offset_spread")
    parser.add_argument("folder", help="the offset bench's run folders, one per corner and sample")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        print("measure.offset_spread: at least two samples are needed", file=sys.stderr)
        return 1
    try:
        runs = read_runs(arguments.folder)
        results = {corner: spread(samples, arguments.samples) for corner, samples in sorted(runs.items())}
    except (OSError, SpreadError) as error:
        print(f"measure.offset_spread: {error}", file=sys.stderr)
        return 1
    for corner, result in results.items():
        for name, value in result.items():
            print(f"{corner}_{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
