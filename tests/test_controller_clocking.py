import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    output = tmp_path_factory.mktemp("synth") / "controller.json"
    environment = dict(os.environ, RTL_LIBERTY=str(KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"), RTL_NETLIST=str(output))
    subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], cwd=ROOT, env=environment, check=True, capture_output=True)
    module = json.loads(output.read_text())["modules"]["wescal_controller"]
    return module["cells"], module["netnames"]["clk"]["bits"]


def test_every_register_is_a_falling_edge_flip_flop_behind_a_gate_on_clk(netlist):
    cells, clk = netlist
    gates = {name: cell for name, cell in cells.items() if cell["type"] == "sky130_fd_sc_hd__dlclkp_1"}
    gated_clocks = {tuple(cell["connections"]["GCLK"]) for cell in gates.values()}
    registers = [cell for cell in cells.values() if re.match(r"sky130_fd_sc_hd__(df|dl|sdf|edf)", cell["type"]) and cell not in gates.values()]
    assert len(gates) == 6
    assert all(cell["connections"]["CLK"] == clk for cell in gates.values())
    assert len(registers) == 48
    assert all(cell["type"] == "sky130_fd_sc_hd__dfrtn_1" for cell in registers)
    assert all(tuple(cell["connections"]["CLK_N"]) in gated_clocks for cell in registers)


def test_clk_drives_the_gates_and_nothing_else(netlist):
    cells, clk = netlist
    loads = [cell["type"] for cell in cells.values() for pin, bits in cell["connections"].items() if bits == clk]
    assert loads == ["sky130_fd_sc_hd__dlclkp_1"] * 6


def test_power_bench_runs_the_routed_netlist():
    deck = (ROOT / "benches" / "power.sp").read_text()
    rules = (ROOT / "rtl" / "rtl.mk").read_text()
    assert ".include ../build/rtl/wescal_controller.spice" in deck
    assert re.search(r"^build/rtl/wescal_controller\.spice: \$\(RTL_ROUTED\)/6_final\.v", rules, re.MULTILINE)
    assert "python3 rtl/routed_loads.py $(RTL_ROUTED)" in rules
