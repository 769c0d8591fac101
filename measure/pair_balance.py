import argparse
import math
import re
import sys
from pathlib import Path

NETLIST = "build/signoff/comparator/netlists/comparator.spice"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Matched pairs, the net drawn on outp's side first. Nets inside a block carry the
# block's instance name, as the extraction names them.
PAIRS = [("sourcep/sourcen", "xpreamp_sourcep", "xpreamp_sourcen"),
         ("dp/dn", "xpreamp_dp", "xpreamp_dn"),
         ("outp/outn", "outp", "outn"),
         ("latchp/latchn", "latchp", "latchn"),
         ("sp/sn (StrongARM)", "xlatch_sp", "xlatch_sn"),
         ("stackp1/stackn1", "xpreamp_stackp1", "xpreamp_stackn1"),
         ("stackp2/stackn2", "xpreamp_stackp2", "xpreamp_stackn2"),
         ("set/reset", "xsr_set", "xsr_reset"),
         ("qb/qi", "xsr_qb", "xsr_qi")]
PAIRS += [(f"sp{bit}/sn{bit}", f"xtrim_sp{bit}", f"xtrim_sn{bit}") for bit in range(5, -1, -1)]
JUNCTIONS = ("sourcep/sourcen", "dp/dn")
LATCH = "latchp/latchn"
# Each trim group's net couples to the output whose units it drives, and that coupling
# adds to the group's weight.
OUTPUTS = {f"sp{bit}/sn{bit}": ("outp", "outn") for bit in range(6)}
CLOCKS = ("clkc", "xpreamp_clkb", "xlatch_clk", "xlatch_clkb")
SUPPLIES = ("vdd", "vss")


class BalanceError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise BalanceError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BalanceError(f"{where}: {text!r} is not finite")
    return value


def read_netlist(text):
    """Junction area and perimeter of each net (um2, um) and each pair of nets' wiring
    capacitance (F) from a netlist extracted by Magic."""
    junctions = {}
    wiring = {}
    devices = 0
    for number_line, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        where = f"line {number_line}"
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise BalanceError(f"{where}: a capacitor needs two nets and a value")
            key = tuple(sorted(words[1:3]))
            wiring[key] = wiring.get(key, 0.0) + number(words[3], where)
        elif words[0][0] in "Xx" and len(words) > 5 and MOSFET.fullmatch(words[5]):
            parameters = {}
            for word in words[6:]:
                name, _, value = word.partition("=")
                parameters[name.lower()] = number(value, where)
            for side, net in (("d", words[1]), ("s", words[3])):
                if f"a{side}" not in parameters or f"p{side}" not in parameters:
                    raise BalanceError(f"{where}: a MOSFET without a{side} and p{side}")
                area, perimeter = junctions.get(net, (0.0, 0.0))
                junctions[net] = (area + parameters[f"a{side}"], perimeter + parameters[f"p{side}"])
            devices += 1
    if not devices or not wiring:
        raise BalanceError("no MOSFET or no wiring capacitance in the netlist")
    return junctions, wiring


def wiring_to(wiring, net, others=None):
    """Wiring capacitance (fF) of net, to every other net or to those listed."""
    total = 0.0
    for (first, second), value in wiring.items():
        if net in (first, second):
            other = second if first == net else first
            if others is None or other in others:
                total += value
    return total * 1e15


def table(junctions, wiring):
    """Rows of (pair, quantity, left, right, unit)."""
    nets = {net for key in wiring for net in key} | set(junctions)
    rows = []
    for pair, left, right in PAIRS:
        for net in (left, right):
            if net not in nets:
                raise BalanceError(f"net {net} is not in the netlist")
        if pair in JUNCTIONS:
            for index, (quantity, unit) in enumerate((("junction area", "um2"), ("junction perimeter", "um"))):
                rows.append((pair, quantity, junctions.get(left, (0.0, 0.0))[index],
                             junctions.get(right, (0.0, 0.0))[index], unit))
        rows.append((pair, "wiring", wiring_to(wiring, left), wiring_to(wiring, right), "fF"))
        for supply in SUPPLIES:
            rows.append((pair, f"wiring to {supply}", wiring_to(wiring, left, {supply}),
                         wiring_to(wiring, right, {supply}), "fF"))
        if pair in OUTPUTS:
            own_left, own_right = OUTPUTS[pair]
            rows.append((pair, f"coupling to {own_left}/{own_right}", wiring_to(wiring, left, {own_left}),
                         wiring_to(wiring, right, {own_right}), "fF"))
        if pair == LATCH:
            for clock in CLOCKS:
                rows.append((pair, f"coupling to {clock}", wiring_to(wiring, left, {clock}),
                             wiring_to(wiring, right, {clock}), "fF"))
    return rows


def imbalance(left, right):
    """Difference in percent of the larger value; zero for two zeros."""
    larger = max(abs(left), abs(right))
    return 0.0 if larger == 0 else (left - right) / larger * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pair_balance")
    parser.add_argument("netlist", nargs="?", default=NETLIST,
                        help="the comparator extracted by signoff run signoff/comparator.toml")
    arguments = parser.parse_args(argv)
    try:
        junctions, wiring = read_netlist(Path(arguments.netlist).read_text())
        rows = table(junctions, wiring)
    except (OSError, BalanceError) as error:
        print(f"measure.pair_balance: {error}", file=sys.stderr)
        return 1
    print(f"{'pair':<18} {'quantity':<24} {'left':>9} {'right':>9} {'unit':<4} {'difference':>10}")
    for pair, quantity, left, right, unit in rows:
        print(f"{pair:<18} {quantity:<24} {left:9.3f} {right:9.3f} {unit:<4} {imbalance(left, right):9.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
