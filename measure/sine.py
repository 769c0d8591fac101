import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.converter import DATA_BITS, calibration_clocks, word
from measure.waveform import WaveformError, column, crossings, first_after, last_before, read_table

FRAMES = 16


def fit(times, codes, frequency):
    """Least-squares sine of known frequency with free amplitude, phase and offset.

    Returns amplitude, phase (radians, of a sine), offset and the residual codes.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(times) != len(codes) or len(codes) < 4:
        raise WaveformError(f"a sine fit needs at least 4 codes, not {len(codes)}")
    if not frequency > 0:
        raise WaveformError("the sine's frequency must be positive")
    angle = 2 * math.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ np.array([sine, cosine, offset])
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset, residual


def sampling_delay(phase, frequency):
    """Delay of the effective sampling instant after the track edges, for a source sine of
    zero phase, wrapped into the half period that follows the edge."""
    delay = (-phase / (2 * math.pi * frequency)) % (1 / frequency)
    return delay if delay < 0.5 / frequency else delay - 1 / frequency


def figures(times, codes, frequency):
    amplitude, phase, offset, residual = fit(times, codes, frequency)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms < 1e-9:
        raise WaveformError("the codes fit the sine exactly, so the SNDR is unbounded")
    return {
        "amplitude_lsb": amplitude,
        "offset_lsb": offset - 512,
        "residual_rms_lsb": rms,
        "residual_worst_lsb": float(np.max(np.abs(residual))),
        "sndr_db": 20 * math.log10(amplitude / math.sqrt(2) / rms),
        "sampling_delay_ns": sampling_delay(phase, frequency) * 1e9,
    }


def sampled_codes(table, vdd, frames):
    """Codes of the first frames after calibration, each with its sampling instant (track's fall)."""
    time = column(table, "time")
    _, _, done = calibration_clocks(table, vdd)
    valid = column(table, "v(data_valid)")
    rises = [edge for edge in crossings(time, valid, vdd / 2) if edge > done]
    falls = crossings(time, valid, vdd / 2, rising=False)
    track_falls = crossings(time, column(table, "v(track)"), vdd / 2, rising=False)
    instants, codes = [], []
    for rise in rises[:frames]:
        instants.append(last_before(track_falls, rise))
        codes.append(word(table, DATA_BITS, (rise + first_after(falls, rise)) / 2, vdd))
    if len(codes) < frames:
        raise WaveformError(f"only {len(codes)} conversions after calibration, not {frames}")
    return instants, codes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--frames", type=int, default=FRAMES)
    arguments = parser.parse_args()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "sine.txt")
        instants, codes = sampled_codes(table, vdd, arguments.frames)
        results = figures(instants, codes, arguments.frequency)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"sine measurement failed: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(codes, 1):
        print(f"code{index} = {code}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
