"""Power at tt over several codes: a full-scale sine's mean beside the bench's code.

A sine of full-scale amplitude sampled at eight phases, equally spaced over its rising
half, visits codes 511.5 + 511.5 sin(theta_k), theta_k = -pi/2 + pi (k + 1/2)/8. The
falling half visits the same codes, so the mean power of these eight frames is the
midpoint rule for the sine's mean power over a period.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from measure.waveform import WaveformError, read_figure

PHASES = 8
SHARES = ("analog_uw", "controller_uw", "reference_uw", "power_uw")
RUN_FOLDER = re.compile(r"^tt_code_(?P<code>\d+)(\.0)?$")


class PowerCodesError(Exception):
    pass


def sine_codes(phases=PHASES):
    codes = []
    for k in range(phases):
        theta = -math.pi / 2 + math.pi * (k + 0.5) / phases
        codes.append(round(511.5 + 511.5 * math.sin(theta)))
    return codes


def read_runs(*folders):
    """{code: {share: uW}} from the run folders that signoff sim --at code=... wrote."""
    runs = {}
    for log in sorted(log for folder in folders for log in Path(folder).glob("*/run.log")):
        match = RUN_FOLDER.match(log.parent.name)
        if not match:
            raise PowerCodesError(f"{log.parent.name} is not a run folder of one code at tt")
        if int(match["code"]) in runs:
            raise PowerCodesError(f"code {match['code']} was run twice")
        try:
            runs[int(match["code"])] = {name: read_figure(log.read_text(), name) for name in SHARES}
        except WaveformError as error:
            raise PowerCodesError(f"{log}: {error}") from error
    if not runs:
        raise PowerCodesError(f"no power runs under {' '.join(map(str, folders))}")
    return runs


def summary(runs):
    missing = [code for code in sine_codes() if code not in runs]
    if missing:
        raise PowerCodesError(f"no run for the sine's codes {missing}")
    sine_mean = sum(runs[code]["power_uw"] for code in sine_codes()) / PHASES
    worst = max(runs, key=lambda code: runs[code]["power_uw"])
    return sine_mean, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.power_codes")
    parser.add_argument("folders", nargs="+", help="spec/power folders of the runs")
    arguments = parser.parse_args(argv)
    try:
        runs = read_runs(*arguments.folders)
        sine_mean, worst = summary(runs)
    except (OSError, PowerCodesError) as error:
        print(f"measure.power_codes: {error}", file=sys.stderr)
        return 1
    print("| code | vdd uW | controller uW | vref uW | total uW |")
    print("|---|---|---|---|---|")
    for code in sorted(runs):
        figures = runs[code]
        print(f"| {code} | {figures['analog_uw']:.2f} | {figures['controller_uw']:.2f} "
              f"| {figures['reference_uw']:.2f} | {figures['power_uw']:.2f} |")
    print(f"sine_mean_uw = {sine_mean:.2f}")
    print(f"worst_code = {worst}")
    print(f"worst_code_uw = {runs[worst]['power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
