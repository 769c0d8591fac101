#!/usr/bin/env python3
import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SIGNALS = (
    ["clk", "rst_n", "comp", "sample", "track", "enable", "strong"]
    + [f"dacp{bit}" for bit in range(9, -1, -1)]
    + [f"trim{bit}" for bit in range(5, -1, -1)]
    + [f"data{bit}" for bit in range(9, -1, -1)]
    + ["data_valid", "cal_done"]
)
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# The kit's cell netlists carry no junction areas, so each net also gets the drain
# junctions of its driver.
JUNCTION_FF_PER_DRIVE = 1.0

CAPACITANCE_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


class NetlistError(Exception):
    pass


def read_pin_orders(path):
    """Pin order of every .subckt in a SPICE library, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError(f"{path} defines no subcircuit")
    return orders


def drive_strength(cell_type):
    found = re.search(r"_(\d+)$", cell_type)
    if not found:
        raise NetlistError(f"{cell_type} has no drive strength in its name")
    return max(int(found.group(1)), 1)


def identifier(name):
    """A Verilog or SPEF name without its escapes."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


# ROUTED NETLIST

def read_verilog(path):
    """Ports in order, with their widths, and the instances of a flat structural netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    statements = [statement.strip() for statement in text.split(";")]
    if not statements or not statements[0].startswith("module"):
        raise NetlistError(f"{path} holds no module")
    widths = {}
    instances = []
    for statement in statements[1:]:
        if not statement or statement == "endmodule":
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            found = re.fullmatch(r"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*(\S+)", statement)
            if not found:
                raise NetlistError(f"{path}: cannot read the port declaration '{statement}'")
            high, low = int(found.group(2) or 0), int(found.group(3) or 0)
            widths[identifier(found.group(4))] = (found.group(1), high, low, found.group(2) is not None)
            continue
        if words[0] in ("wire", "endmodule"):
            continue
        if words[0] == "assign":
            raise NetlistError(f"{path}: '{statement}' is an assignment, which the flow should not write")
        found = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, flags=re.DOTALL)
        if not found:
            raise NetlistError(f"{path}: cannot read '{statement[:60]}'")
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", found.group(3)):
            if re.fullmatch(r"\d*'[bhd]\w+", net):
                raise NetlistError(f"pin {pin} of {identifier(found.group(2))} is tied to the constant {net}")
            if net:
                connections[pin] = identifier(net)
        instances.append((identifier(found.group(2)), found.group(1), connections))
    if not instances:
        raise NetlistError(f"{path} holds no cell")
    return widths, instances


def port_nodes(widths):
    """The bench's node name of every port bit: dacp[9] becomes dacp9."""
    nodes = {}
    for name, (_, high, low, bus) in widths.items():
        if not bus:
            nodes[name] = name
            continue
        step = 1 if high >= low else -1
        for bit in range(low, high + step, step):
            nodes[f"{name}[{bit}]"] = f"{name}{bit}"
    return nodes


# EXTRACTED PARASITICS

def read_spef(path):
    """Total capacitance in fF and the driving cells of every net in a SPEF file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    names = {}
    unit = None
    nets = {}
    net = None
    section = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]
        if keyword == "*C_UNIT":
            try:
                unit = float(words[1]) * CAPACITANCE_UNITS[words[2].upper()]
            except (IndexError, ValueError, KeyError):
                raise NetlistError(f"{path}:{number}: cannot read the capacitance unit") from None
        elif keyword in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES", "*INDUC"):
            section = keyword
        elif keyword == "*D_NET":
            if net is not None:
                raise NetlistError(f"{path}:{number}: net {net} has no *END")
            if unit is None:
                raise NetlistError(f"{path}: no *C_UNIT before the first net")
            try:
                net = identifier(names.get(words[1], words[1]))
                nets[net] = [float(words[2]) * unit, []]
            except (IndexError, ValueError):
                raise NetlistError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            section = None
        elif keyword == "*END":
            if net is None:
                raise NetlistError(f"{path}:{number}: *END outside a net")
            net = None
        elif section == "*NAME_MAP" and net is None and keyword.startswith("*"):
            if len(words) != 2:
                raise NetlistError(f"{path}:{number}: cannot read the name map entry '{line.strip()}'")
            names[keyword] = words[1]
        elif section == "*CONN" and keyword == "*I":
            if net is None or len(words) < 3:
                raise NetlistError(f"{path}:{number}: cannot read '{line.strip()}'")
            if words[2] == "O":
                if "*D" not in words[3:]:
                    raise NetlistError(f"{path}:{number}: the driver has no cell name")
                nets[net][1].append(words[words.index("*D") + 1])
    if net is not None:
        raise NetlistError(f"{path}: net {net} has no *END")
    if not nets:
        raise NetlistError(f"{path} holds no net")
    return {name: (capacitance, drivers) for name, (capacitance, drivers) in nets.items()}


# PHYSICAL CELLS

def read_def_masters(path):
    """Instance count of every master in the COMPONENTS section of a DEF file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = path.read_text()
    found = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise NetlistError(f"{path} has no COMPONENTS section")
    masters = Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", found.group(2), flags=re.MULTILINE))
    if sum(masters.values()) != int(found.group(1)):
        raise NetlistError(f"{path}: {sum(masters.values())} components read, {found.group(1)} declared")
    return masters


def device_counts(path):
    """Number of device lines in every subcircuit of a SPICE library."""
    counts = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            cell = words[1]
            counts[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell and keyword[0] in "xmcrdq":
            counts[cell] += 1
    return counts


# SUBCIRCUIT

def build(widths, instances, parasitics, masters, pin_orders, devices, signals=SIGNALS):
    ports = port_nodes(widths)
    if sorted(ports.values()) != sorted(signals):
        expected, found = set(signals), set(ports.values())
        raise NetlistError(
            f"ports differ: missing {sorted(expected - found)}, unexpected {sorted(found - expected)}"
        )
    nodes = dict(ports)
    taken = set(nodes.values()) | {"vdd", "vss"}

    def node(net):
        if net not in nodes:
            label = re.sub(r"\W", "_", net)
            if label in taken:
                raise NetlistError(f"nets {net} and another both become node {label}")
            nodes[net] = label
            taken.add(label)
        return nodes[net]

    lines = []
    used = set()
    spare = 0
    logical = Counter()
    for name, cell_type, connections in instances:
        if cell_type not in pin_orders:
            raise NetlistError(f"{cell_type} is not in the cell library")
        extra = set(connections) - set(pin_orders[cell_type])
        if extra:
            raise NetlistError(f"{cell_type} has no pins {', '.join(sorted(extra))}")
        logical[cell_type] += 1
        pins = []
        for pin in pin_orders[cell_type]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in connections:
                used.add(connections[pin])
                pins.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                spare += 1
                pins.append(f"open{spare}")
            else:
                raise NetlistError(f"input {pin} of {name} ({cell_type}) is not connected")
        label = re.sub(r"\W", "_", name)
        lines.append(f"x{label} {' '.join(pins)} {cell_type}")

    # Physical cells are not in the netlist. Those whose kit netlist holds devices (decap)
    # go on the supplies; the rest (tap, fill) are empty subcircuits and are left out.
    physical = masters - logical
    left_out = {}
    count = 0
    for master, number in sorted(physical.items()):
        if master not in pin_orders:
            raise NetlistError(f"{master} is not in the cell library")
        if not devices.get(master):
            left_out[master] = number
            continue
        if any(pin not in SUPPLIES for pin in pin_orders[master]):
            raise NetlistError(f"{master} is a physical cell with signal pins")
        for _ in range(number):
            count += 1
            lines.append(f"xphysical{count} {' '.join(SUPPLIES[pin] for pin in pin_orders[master])} {master}")

    loads = {}
    for net in sorted(used | set(ports)):
        if net not in parasitics:
            raise NetlistError(f"net {net} has no extracted capacitance")
        wire, drivers = parasitics[net]
        junction = sum(JUNCTION_FF_PER_DRIVE * drive_strength(driver) for driver in drivers)
        loads[node(net)] = (wire, junction)
    return lines, loads, left_out


def write_spice(lines, loads, left_out, top, signals=SIGNALS):
    text = [
        "* Generated by rtl/routed_loads.py from the routed netlist and its extraction. Do not edit.",
        "* Each net carries its extracted capacitance, coupling included and taken to vss, plus",
        f"* {JUNCTION_FF_PER_DRIVE:g} fF of drain junction per unit of driver strength, because the kit's",
        "* cell netlists have no junction areas.",
    ]
    if left_out:
        cells = ", ".join(f"{number} {master}" for master, number in left_out.items())
        text.append(f"* Left out, with no devices in the kit's netlist: {cells}.")
    text += ["", f".subckt {top} {' '.join(signals)} vdd vss", "", "* CELLS", *lines, "", "* NET LOADS"]
    for count, (node, (wire, junction)) in enumerate(loads.items(), start=1):
        text.append(f"c{count} {node} vss {wire + junction:.2f}f $ extracted {wire:.2f}f, junction {junction:g}f")
    text += ["", f".ends {top}", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the routed controller as a SPICE subcircuit with its extracted net loads.")
    parser.add_argument("results", help="the flow's results folder, with 6_final.v, 6_final.spef and 6_final.def")
    parser.add_argument("cells", help="SPICE library of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="wescal_controller")
    arguments = parser.parse_args(argv)
    results = Path(arguments.results)
    try:
        widths, instances = read_verilog(results / "6_final.v")
        parasitics = read_spef(results / "6_final.spef")
        masters = read_def_masters(results / "6_final.def")
        cells = Path(arguments.cells)
        lines, loads, left_out = build(widths, instances, parasitics, masters, read_pin_orders(cells), device_counts(cells))
    except NetlistError as error:
        print(f"routed_loads: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(write_spice(lines, loads, left_out, arguments.top))
    wire = sum(wire for wire, _ in loads.values())
    print(f"routed_loads: {len(lines)} cells, {len(loads)} nets, {wire:.1f} fF extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
