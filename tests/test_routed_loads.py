import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "routed"
SPEC = importlib.util.spec_from_file_location("routed_loads", ROOT / "rtl" / "routed_loads.py")
routed_loads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(routed_loads)

SIGNALS = ["a", "b", "y1", "y0"]


def tiny(results=CASE):
    widths, instances = routed_loads.read_verilog(results / "6_final.v")
    cells = CASE / "cells.spice"
    return routed_loads.build(
        widths,
        instances,
        routed_loads.read_spef(results / "6_final.spef"),
        routed_loads.read_def_masters(results / "6_final.def"),
        routed_loads.read_pin_orders(cells),
        routed_loads.device_counts(cells),
        SIGNALS,
    )


def copy_case(tmp_path, name, edit):
    results = tmp_path / "results"
    shutil.copytree(CASE, results)
    path = results / name
    path.write_text(edit(path.read_text()))
    return results


def test_spef_gives_a_known_net_in_femtofarads_with_its_driver():
    parasitics = routed_loads.read_spef(CASE / "6_final.spef")
    assert parasitics["middle"] == (pytest.approx(4.2), ["kit__nand2_2"])
    assert parasitics["spare[0]"] == (pytest.approx(1.1), ["kit__conb_1"])
    assert parasitics["a"] == (pytest.approx(3.1), [])


def test_loads_add_the_junction_estimate_per_unit_of_driver_strength():
    _, loads, _ = tiny()
    assert loads["middle"] == (pytest.approx(4.2), pytest.approx(2.0))
    assert loads["y0"] == (pytest.approx(5.2), pytest.approx(1.0))
    assert loads["a"] == (pytest.approx(3.1), 0)
    assert loads["y1"][0] < loads["y0"][0]


def test_cells_follow_the_library_pin_order_and_decaps_stay():
    lines, _, left_out = tiny()
    assert "x_1_ a b vss vss vdd vdd middle kit__nand2_2" in lines
    assert "x_3_ spare_0_ vss vss vdd vdd y1 kit__inv_1" in lines
    assert "x_4_ vss vss vdd vdd open1 spare_0_ kit__conb_1" in lines
    assert sum(line.endswith("kit__decap_3") for line in lines) == 2
    assert left_out == {"kit__fill_1": 2, "kit__tap_1": 1}


def test_subcircuit_text():
    text = routed_loads.write_spice(*tiny(), "tiny", SIGNALS)
    assert ".subckt tiny a b y1 y0 vdd vss" in text
    assert "middle vss 6.20f $ extracted 4.20f, junction 2f" in text
    assert "2 kit__fill_1, 1 kit__tap_1" in text


@pytest.mark.parametrize(
    "name, edit, message",
    [
        ("6_final.spef", lambda text: text.replace("*D_NET *1 0.0042", "*D_NET *1 lots"), "cannot read"),
        ("6_final.spef", lambda text: text.replace("*C_UNIT 1 PF\n", ""), "C_UNIT"),
        ("6_final.spef", lambda text: text.rsplit("*END", 1)[0], "no \\*END"),
        ("6_final.spef", lambda text: text.replace("*D_NET b 0.0007", "*D_NET c 0.0007"), "net b has no extracted"),
        ("6_final.spef", lambda text: text[: text.index("*D_NET")], "holds no net"),
        ("6_final.def", lambda text: text.replace("COMPONENTS 9", "COMPONENTS 10"), "declared"),
        ("6_final.v", lambda text: text.replace(".B(b),", ""), "input B"),
        ("6_final.v", lambda text: text.replace(".A(a)", ".A(1'b0)"), "constant"),
        ("6_final.v", lambda text: text.replace(" output [1:0] y;", " output y;"), "ports differ"),
    ],
)
def test_broken_inputs_fail(tmp_path, name, edit, message):
    with pytest.raises(routed_loads.NetlistError, match=message):
        tiny(copy_case(tmp_path, name, edit))


def test_missing_files_fail(tmp_path):
    output = tmp_path / "out.spice"
    assert routed_loads.main([str(tmp_path / "absent"), str(CASE / "cells.spice"), str(output)]) == 1
    assert not output.exists()
    for name in ("6_final.v", "6_final.spef", "6_final.def"):
        results = tmp_path / name
        shutil.copytree(CASE, results)
        (results / name).unlink()
        assert routed_loads.main([str(results), str(CASE / "cells.spice"), str(output)]) == 1
    assert not output.exists()
