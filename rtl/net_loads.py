#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SIGNALS = (
    ["clk", "rst_n", "comp", "sample", "track", "enable", "strong"]
    + [f"dacp{bit}" for bit in range(9, -1, -1)]
    + [f"trim{bit}" for bit in range(5, -1, -1)]
    + [f"data{bit}" for bit in range(9, -1, -1)]
    + ["data_valid", "cal_done"]
)
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# LOAD ESTIMATE
# The kit's cell netlists carry no junction areas, so each net gets the drain junctions
# of its driver and a local route of about 10 um at 0.15 fF/um for every pin it reaches.
JUNCTION_FF_PER_DRIVE = 1.0
WIRE_FF_PER_PIN = 1.5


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


def bus_bit_name(port, index, width):
    return port if width == 1 else f"{port}{index}"


def read_design(path, top):
    """The top module and the pin directions of every cell type, from a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    try:
        modules = json.loads(path.read_text())["modules"]
        directions = {
            name: {pin: info["direction"] for pin, info in module["ports"].items()}
            for name, module in modules.items()
        }
        return modules[top], directions
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: no module {top} ({error})") from None


def name_nets(module, signals):
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = bus_bit_name(port, index, len(bits))
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            names[bit] = name
    taken = set(names.values()) | {"vdd", "vss"}
    for name, info in module.get("netnames", {}).items():
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            label = re.sub(r"\W", "_", bus_bit_name(name, index, len(bits)))
            if isinstance(bit, int) and bit not in names and label not in taken:
                names[bit] = label
                taken.add(label)
    ports = [names[bit] for info in module["ports"].values() for bit in info["bits"]]
    if sorted(ports) != sorted(signals):
        expected, found = set(signals), set(ports)
        raise NetlistError(
            f"ports differ: missing {sorted(expected - found)}, unexpected {sorted(found - expected)}"
        )
    return names


def net_name(names, bit):
    if not isinstance(bit, int):
        raise NetlistError(f"a cell pin is tied to the constant {bit}; map constants to tie cells")
    return names.setdefault(bit, f"net{bit}")


def drive_strength(cell_type):
    found = re.search(r"_(\d+)$", cell_type)
    if not found:
        raise NetlistError(f"{cell_type} has no drive strength in its name")
    return max(int(found.group(1)), 1)


def build(module, directions, pin_orders, signals=SIGNALS):
    names = name_nets(module, signals)
    instances = []
    pins = {}
    junction = {}
    spare = 0
    for index, cell in enumerate(module["cells"].values(), start=1):
        cell_type = cell["type"]
        if cell_type not in pin_orders:
            raise NetlistError(f"{cell_type} is not in the cell library")
        connections = cell["connections"]
        pin_directions = {**directions.get(cell_type, {}), **cell.get("port_directions", {})}
        nodes = []
        for pin in pin_orders[cell_type]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                if pin_directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of {cell_type} is not connected")
                spare += 1
                nodes.append(f"open{spare}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_type} has {len(bits)} bits")
            node = net_name(names, bits[0])
            nodes.append(node)
            if pin_directions.get(pin) == "output":
                junction[node] = junction.get(node, 0.0) + JUNCTION_FF_PER_DRIVE * drive_strength(cell_type)
            else:
                pins[node] = pins.get(node, 0) + 1
        extra = set(connections) - set(pin_orders[cell_type])
        if extra:
            raise NetlistError(f"{cell_type} has no pins {', '.join(sorted(extra))}")
        instances.append(f"x{index} {' '.join(nodes)} {cell_type}")
    for port in signals:
        pins[port] = pins.get(port, 0) + 1
    loads = {}
    for node in sorted(set(pins) | set(junction)):
        loads[node] = (junction.get(node, 0.0) + WIRE_FF_PER_PIN * pins.get(node, 0), pins.get(node, 0))
    return instances, loads


def write_spice(instances, loads, top, signals=SIGNALS):
    lines = [
        "* Generated by rtl/net_loads.py from the Yosys netlist. Do not edit.",
        f"* Load estimate per net: {JUNCTION_FF_PER_DRIVE:g} fF of drain junction per unit of driver",
        f"* strength, and {WIRE_FF_PER_PIN:g} fF of wire per pin, a block port counting as one pin.",
        "",
        f".subckt {top} {' '.join(signals)} vdd vss",
        "",
        "* CELLS",
        *instances,
        "",
        "* NET LOADS",
    ]
    for count, (node, (load, pin_count)) in enumerate(loads.items(), start=1):
        pins = f"{pin_count} pin" if pin_count == 1 else f"{pin_count} pins"
        lines.append(f"c{count} {node} vss {load:.2f}f $ wire estimate, {pins} and driver junction")
    lines += ["", f".ends {top}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the synthesised controller as a SPICE subcircuit with net loads.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="SPICE library of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="wescal_controller")
    arguments = parser.parse_args(argv)
    try:
        module, directions = read_design(arguments.netlist, arguments.top)
        instances, loads = build(module, directions, read_pin_orders(arguments.cells))
    except NetlistError as error:
        print(f"net_loads: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(write_spice(instances, loads, arguments.top))
    print(f"net_loads: {len(instances)} cells, {len(loads)} nets, {sum(load for load, _ in loads.values()):.1f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
