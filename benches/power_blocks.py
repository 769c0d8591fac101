import os
import re
import subprocess
import sys
from pathlib import Path

BLOCKS = {
    "comparator": ["comparator"],
    "switches_and_bootstraps": ["bootstrap", "dac_switch", "wescal_inverter"],
    "clock_buffer": ["clock_buffer"],
    "top_bias": ["top_bias"],
}


def sensed(deck):
    start = deck.index(".subckt wescal ")
    stop = deck.index(".ends wescal", start)
    top = deck[start:stop]
    lines = []
    for line in top.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            model = [word for word in words if "=" not in word][-1]
            for block, models in BLOCKS.items():
                if model in models:
                    line = re.sub(r" vdd vss ", f" vdd_{block} vss ", line, count=1)
        lines.append(line)
    sources = [f"vsense_{block} vdd vdd_{block} 0" for block in BLOCKS]
    # SENSE SOURCES AFTER THE SUBCKT LINE
    # The 0 V sources exist only in the copy that this script runs, never in the analog top.
    index = 1
    while index < len(lines) and lines[index].startswith("+"):
        index += 1
    top = "\n".join(lines[:index] + sources + lines[index:]) + "\n"
    measures = []
    for block in BLOCKS:
        measures.append(f".meas tran {block}_charge integ i(v.xdut.vsense_{block}) from={{window_start}} to={{window_start+window}}")
        # The sense source's current runs from vdd into the block, so its sign is the
        # opposite of the supply source's.
        measures.append(f".meas tran {block}_uw param='{block}_charge*vdd/window*1e6'")
    deck = deck[:start] + top + deck[stop:]
    deck = deck.replace(".save i(vsupply)", ".save " + " ".join(f"i(v.xdut.vsense_{block})" for block in BLOCKS) + " i(vsupply)")
    end = deck.rindex(".end")
    return deck[:end] + "\n".join(measures) + "\n" + deck[end:]


def tightened(deck):
    """The convergence study's tighter settings: a quarter of the maximum step, reltol / 10."""
    deck, steps = re.subn(r"^(\.tran \S+ \S+ 0) 1n uic$", r"\1 0.25n uic", deck, flags=re.MULTILINE)
    deck, tolerances = re.subn(r"^\.options klu reltol=1e-4$", ".options klu reltol=1e-5", deck, flags=re.MULTILINE)
    if steps != 1 or tolerances != 1:
        raise SystemExit("power_blocks: the deck's .tran or .options line is not the one expected")
    return deck


def main():
    folder = Path(sys.argv[1])
    deck = (folder / "run.sp").read_text()
    if "--tight" in sys.argv[2:]:
        deck = tightened(deck)
    out = folder / ("blocks_tight" if "--tight" in sys.argv[2:] else "blocks")
    out.mkdir(exist_ok=True)
    for name in ("cells.spice",):
        if (folder / name).exists():
            (out / name).write_text((folder / name).read_text())
    (out / "run.sp").write_text(sensed(deck))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^(\w+_uw)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    if result.returncode or "power_uw" not in found:
        print("power_blocks: the run failed, see", out / "run.log", file=sys.stderr)
        return 1
    # The top switches draw what is left of the analog supply. A fifth 0 V source, on
    # their branch, stopped ngspice at its first step (timestep too small at 2 ps).
    found["top_switches_uw"] = float(found["analog_uw"]) - sum(float(found[f"{block}_uw"]) for block in BLOCKS)
    for name, value in found.items():
        print(f"{name} = {float(value):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
