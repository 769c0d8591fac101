import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("net_loads", ROOT / "rtl" / "net_loads.py")
net_loads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_loads)

SIGNALS = ["a", "b", "y1", "y0"]


def tiny(edit=None):
    design = json.loads((CASES / "net_loads_design.json").read_text())
    if edit:
        edit(design["modules"]["tiny"])
    modules = design["modules"]
    directions = {
        name: {pin: info["direction"] for pin, info in module["ports"].items()}
        for name, module in modules.items()
    }
    pin_orders = net_loads.read_pin_orders(CASES / "net_loads_cells.spice")
    return net_loads.build(modules["tiny"], directions, pin_orders, SIGNALS)


def test_pins_follow_the_library_order_with_supplies():
    instances, _ = tiny()
    assert "x1 a b vss vss vdd vdd middle kit__nand2_2" in instances
    assert "x2 middle vss vss vdd vdd y0 kit__inv_1" in instances
    assert "x4 vss vss vdd vdd net7 open1 kit__conb_1" in instances


def test_loads_count_driver_strength_and_pins():
    _, loads = tiny()
    assert loads["middle"] == (pytest.approx(2 * 1.0 + 2 * 1.5), 2)
    assert loads["y1"] == (pytest.approx(1.0 + 1.5), 1)
    assert loads["a"] == (pytest.approx(2 * 1.5), 2)


def test_subcircuit_keeps_the_given_port_order(tmp_path):
    instances, loads = tiny()
    text = net_loads.write_spice(instances, loads, "tiny", SIGNALS)
    assert ".subckt tiny a b y1 y0 vdd vss" in text
    assert "vss 5.00f $ wire estimate, 2 pins" in text


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda module: module["cells"]["gate"].update(type="kit__nor2_1"), "not in the cell library"),
        (lambda module: module["cells"]["gate"]["connections"].pop("B"), "input B"),
        (lambda module: module["cells"]["gate"]["connections"].update(A=["0"]), "constant"),
        (lambda module: module["ports"]["y"].update(bits=[5, 5]), "share one net"),
        (lambda module: module["ports"].pop("b"), "missing ['b']"),
    ],
)
def test_broken_netlists_fail(edit, message):
    with pytest.raises(net_loads.NetlistError, match=message.replace("[", r"\[").replace("]", r"\]")):
        tiny(edit)


def test_missing_or_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"tiny": ')
    output = tmp_path / "out.spice"
    cells = CASES / "net_loads_cells.spice"
    assert net_loads.main([str(garbled), str(cells), str(output)]) == 1
    assert net_loads.main([str(tmp_path / "absent.json"), str(cells), str(output)]) == 1
    assert not output.exists()
    with pytest.raises(net_loads.NetlistError):
        net_loads.read_pin_orders(garbled)
