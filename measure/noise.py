import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, read_figure

BOLTZMANN = 1.380649e-23
HOLD_OHMS = 10e3  # rhold_p and rhold_n in benches/noise.sp

SPECTRUM_FILE = "noise_spectrum.data"
LATCH_SPECTRUM_FILE = "latch_noise_spectrum.data"
DECK = Path("benches/noise.sp")


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequency, input-referred and output densities from the deck's wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 4 or table.shape[0] < 10:
        raise NoiseError(f"{path} should hold four columns and at least 10 rows, not {table.shape}")
    frequency, inoise, onoise = table[:, 0], table[:, 1], table[:, 3]
    if not np.all(np.isfinite(table)) or np.any(inoise <= 0) or np.any(onoise <= 0):
        raise NoiseError(f"{path} holds a zero, negative or non-finite density")
    if np.any(np.diff(frequency) <= 0) or not np.allclose(frequency, table[:, 2]):
        raise NoiseError(f"{path} has a garbled frequency column")
    return frequency, inoise, onoise


def window_noise(frequency, density, t_int):
    """RMS input noise of a boxcar integration of length t_int over a one-sided density."""
    if t_int <= 0:
        raise NoiseError(f"integration time {t_int} is not positive")
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 40000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density**2)))
    weight = np.sinc(grid * t_int) ** 2
    return math.sqrt(np.trapezoid(power * weight, grid))


def output_capacitance(frequency, inoise, onoise, hold_ohms=HOLD_OHMS):
    """C_out from the pole of the held outputs, where |H| = onoise/inoise falls by sqrt(2)."""
    gain = onoise / inoise
    corner = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < corner)[0]
    if below.size == 0 or below[0] == 0:
        raise NoiseError("the held output shows no pole inside the swept band")
    k = below[0]
    fraction = (gain[k - 1] - corner) / (gain[k - 1] - gain[k])
    pole = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return 1 / (2 * math.pi * hold_ohms * pole)


def noise_terms(frequency, inoise, onoise, t_int, gain, kelvin, latch_spectrum, t_latch):
    """Input-referred terms. The latch's density is referred to its own inputs (the preamp
    outputs), so its window average is divided by the preamp gain."""
    if gain <= 1:
        raise NoiseError(f"preamp gain {gain} is not above 1")
    c_out = output_capacitance(frequency, inoise, onoise)
    kt = BOLTZMANN * kelvin
    pair = window_noise(frequency, inoise, t_int)
    reset = math.sqrt(2 * kt / c_out) / gain
    latch_frequency, latch_inoise, _ = latch_spectrum
    latch = window_noise(latch_frequency, latch_inoise, t_latch) / gain
    total = math.sqrt(pair**2 + reset**2 + latch**2)
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"noise total {total} is not a positive number")
    return {"pair_cascode_uv": pair * 1e6, "reset_ktc_uv": reset * 1e6, "latch_uv": latch * 1e6,
            "c_out_ff": c_out * 1e15, "noise_uv": total * 1e6}


def kelvin_from_environment():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        raise NoiseError("SIGNOFF_TEMP is missing or not a number") from error


def schematic_deck(root, header):
    """benches/noise.sp with the corner's header and the committed spice/ files."""
    lines = (root / DECK).read_text().splitlines()
    body = [re.sub(r"^\.include \.\./spice/", f".include {root}/spice/", line) for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", *body]) + "\n"


def run_schematic(root, folder, header):
    deck = folder / "noise_schematic.sp"
    deck.write_text(schematic_deck(root, header))
    for name in (SPECTRUM_FILE, LATCH_SPECTRUM_FILE):
        (folder / name).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "noise_schematic.log").write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        raise NoiseError(f"ngspice failed (exit {done.returncode}): {' '.join(errors[:3])}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("--schematic", action="store_true", help="simulate the committed spice/ files here")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        if arguments.schematic:
            text = run_schematic(Path.cwd(), folder, os.environ["SIGNOFF_HEADER"])
        else:
            text = (folder / "run.log").read_text()
        t_int = read_figure(text, "t_int_ns") * 1e-9
        t_latch = read_figure(text, "t_latch_ns") * 1e-9
        gain = read_figure(text, "preamp_gain")
        terms = noise_terms(*read_spectrum(folder / SPECTRUM_FILE), t_int, gain, kelvin_from_environment(),
                            read_spectrum(folder / LATCH_SPECTRUM_FILE), t_latch)
    except (KeyError, OSError, NoiseError, WaveformError) as error:
        print(f"measure.noise: {error}", file=sys.stderr)
        return 1
    print("Comparator noise is an estimate: .noise at held points of the preamp and of the latch, each "
          "weighted by its own window, plus reset kT/C; the reset and latch terms are divided by the preamp gain.")
    if arguments.schematic:
        print(f"t_int_ns = {t_int * 1e9:.4g}")
        print(f"t_latch_ns = {t_latch * 1e9:.4g}")
        print(f"preamp_gain = {gain:.4g}")
    for name, value in terms.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
