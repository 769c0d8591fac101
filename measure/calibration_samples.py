import argparse
import re
import statistics
import sys
from pathlib import Path

from measure.waveform import WaveformError, read_figure

RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


class SamplesError(Exception):
    pass


def optional_figure(text, name):
    """A figure that the deck prints only when its search or decision succeeded."""
    if not re.search(rf"^{name}\s*=", text, re.M):
        return None
    return read_figure(text, name)


def read_calibration(text):
    figures = {name: read_figure(text, name) for name in ("trim_code", "offset_before_mv", "offset_after_mv")}
    figures["offset_idle_mv"] = optional_figure(text, "offset_after_idle_mv")
    return figures


def read_recovery(text):
    figures = {"trim_code": read_figure(text, "trim_code"), "wrong_decisions": read_figure(text, "wrong_decisions")}
    figures["offset_after_mv"] = optional_figure(text, "offset_after_mv")
    figures["delay_ns"] = optional_figure(text, "delay_ns")
    if figures["wrong_decisions"] == 0 and figures["delay_ns"] is None:
        raise WaveformError("no wrong decision, but no delay either")
    return figures


def read_runs(folders, reader):
    """{(corner, sample): figures} from one bench's mismatch run folders, under one or more
    signoff run folders."""
    runs = {}
    for folder in folders:
        logs = [log for log in sorted(Path(folder).glob("*/run.log")) if RUN_FOLDER.match(log.parent.name)]
        if not logs:
            raise SamplesError(f"no mismatch runs under {folder}")
        for log in logs:
            match = RUN_FOLDER.match(log.parent.name)
            key = match["corner"], int(match["sample"])
            if key in runs:
                raise SamplesError(f"{key[0]} sample {key[1]} appears twice, again in {log}")
            try:
                runs[key] = reader(log.read_text())
            except WaveformError as error:
                raise SamplesError(f"{log}: {error}") from error
    return runs


def check_complete(runs, corner, expected):
    missing = [k for k in range(1, expected + 1) if (corner, k) not in runs]
    if missing:
        raise SamplesError(f"{corner}: samples missing: {missing[:10]}")


def pair(calibration, recovery):
    """Recovery runs beside the calibration runs of the same samples. A sample whose two
    searches end on different codes is not the same comparator, so the pairing fails."""
    rows = {}
    for key, found in sorted(recovery.items()):
        if key not in calibration:
            raise SamplesError(f"{key[0]} sample {key[1]} has no calibration run")
        if calibration[key]["trim_code"] != found["trim_code"]:
            raise SamplesError(f"{key[0]} sample {key[1]}: calibration code {calibration[key]['trim_code']:.0f}, "
                               f"recovery code {found['trim_code']:.0f}")
        rows[key] = {"calibration": calibration[key], "recovery": found}
    return rows


def residual_summary(values):
    return {"mean_mv": statistics.fmean(values), "low_mv": min(values), "high_mv": max(values)}


def text(value, digits=2):
    return "--" if value is None else f"{value:.{digits}f}"


def simple_table(header, rows):
    """An RST simple table."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.rjust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join([*lines, rule])


def calibration_table(runs):
    header = ["Corner", "Sample", "Code", "Before (mV)", "Residual (mV)", "After idle (mV)"]
    rows = [[corner, str(sample), f"{found['trim_code']:.0f}", text(found["offset_before_mv"]),
             text(found["offset_after_mv"]), text(found["offset_idle_mv"])]
            for (corner, sample), found in sorted(runs.items())]
    return simple_table(header, rows)


def recovery_table(rows):
    header = ["Corner", "Sample", "Code", "Residual (mV)", "Recovery residual (mV)", "Delay (ns)"]
    lines = []
    for (corner, sample), row in sorted(rows.items()):
        found = row["recovery"]
        delay = "wrong" if found["wrong_decisions"] > 0 else text(found["delay_ns"])
        lines.append([corner, str(sample), f"{found['trim_code']:.0f}", text(row["calibration"]["offset_after_mv"]),
                      text(found["offset_after_mv"]), delay])
    return simple_table(header, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.calibration_samples")
    parser.add_argument("calibration", nargs="+", help="folders of the calibration bench's runs, one per corner and sample")
    parser.add_argument("--recovery", nargs="+", help="folders of the recovery bench's runs for the same samples")
    parser.add_argument("--samples", type=int, required=True, help="samples expected at each corner")
    arguments = parser.parse_args(argv)
    try:
        calibration = read_runs(arguments.calibration, read_calibration)
        corners = sorted({corner for corner, _ in calibration})
        for corner in corners:
            check_complete(calibration, corner, arguments.samples)
        rows = None
        if arguments.recovery:
            recovery = read_runs(arguments.recovery, read_recovery)
            for corner in sorted({corner for corner, _ in recovery}):
                check_complete(recovery, corner, arguments.samples)
            rows = pair(calibration, recovery)
    except (OSError, SamplesError) as error:
        print(f"measure.calibration_samples: {error}", file=sys.stderr)
        return 1

    if rows is None:
        print(calibration_table(calibration))
    else:
        print(recovery_table(rows))
    print()
    for corner in corners:
        found = residual_summary([value["offset_after_mv"] for (where, _), value in calibration.items() if where == corner])
        for name, value in found.items():
            print(f"{corner}_residual_{name} = {value:.4g}")
    everything = residual_summary([value["offset_after_mv"] for value in calibration.values()])
    for name, value in everything.items():
        print(f"all_residual_{name} = {value:.4g}")
    if rows is not None:
        delays = [row["recovery"]["delay_ns"] for row in rows.values() if row["recovery"]["delay_ns"] is not None]
        wrong = sum(1 for row in rows.values() if row["recovery"]["wrong_decisions"] > 0)
        if delays:
            print(f"recovery_delay_longest_ns = {max(delays):.4g}")
        print(f"recovery_wrong_samples = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
