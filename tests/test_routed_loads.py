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

# A hand-written extraction of the tiny case, written into each test's results folder.
SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 middle
*2 spare\\[0\\]
*3 _1_
*4 _2_
*5 _3_
*6 _4_

*PORTS
a I
b I
y[0] O
y[1] O

*D_NET *1 0.0042
*CONN
*I *3:Y O *D kit__nand2_2
*I *4:A I *D kit__inv_1
*CAP
1 *3:Y 0.0012
2 *4:A 0.001
3 *1:2 0.002
*RES
1 *3:Y *1:2 10.0
2 *1:2 *4:A 12.0
*END

*D_NET *2 0.0011
*CONN
*I *6:LO O *D kit__conb_1
*I *5:A I *D kit__inv_1
*CAP
1 *6:LO 0.0011
*END

*D_NET a 0.0031
*CONN
*P a I
*I *3:A I *D kit__nand2_2
*CAP
1 a 0.0031
*END

*D_NET b 0.0007
*CONN
*P b I
*I *3:B I *D kit__nand2_2
*CAP
1 b 0.0007
*END

*D_NET y[0] 0.0052
*CONN
*P y[0] O
*I *4:Y O *D kit__inv_1
*CAP
1 y[0] 0.0052
*END

*D_NET y[1] 0.0009
*CONN
*P y[1] O
*I *5:Y O *D kit__inv_1
*CAP
1 y[1] 0.0009
*END
"""


@pytest.fixture
def case(tmp_path):
    results = tmp_path / "case"
    shutil.copytree(CASE, results)
    (results / "6_final.spef").write_text(SPEF)
    return results


def tiny(results):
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


def copy_case(case, name, edit):
    path = case / name
    path.write_text(edit(path.read_text()))
    return case


def test_spef_gives_a_known_net_in_femtofarads_with_its_driver(case):
    parasitics = routed_loads.read_spef(case / "6_final.spef")
    assert parasitics["middle"] == (pytest.approx(4.2), ["kit__nand2_2"])
    assert parasitics["spare[0]"] == (pytest.approx(1.1), ["kit__conb_1"])
    assert parasitics["a"] == (pytest.approx(3.1), [])


def test_loads_add_the_junction_estimate_per_unit_of_driver_strength(case):
    _, loads, _ = tiny(case)
    assert loads["middle"] == (pytest.approx(4.2), pytest.approx(2.0))
    assert loads["y0"] == (pytest.approx(5.2), pytest.approx(1.0))
    assert loads["a"] == (pytest.approx(3.1), 0)
    assert loads["y1"][0] < loads["y0"][0]


def test_cells_follow_the_library_pin_order_and_decaps_stay(case):
    lines, _, left_out = tiny(case)
    assert "x_1_ a b vss vss vdd vdd middle kit__nand2_2" in lines
    assert "x_3_ spare_0_ vss vss vdd vdd y1 kit__inv_1" in lines
    assert "x_4_ vss vss vdd vdd open1 spare_0_ kit__conb_1" in lines
    assert sum(line.endswith("kit__decap_3") for line in lines) == 2
    assert left_out == {"kit__fill_1": 2, "kit__tap_1": 1}


def test_subcircuit_text(case):
    text = routed_loads.write_spice(*tiny(case), "tiny", SIGNALS)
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
def test_broken_inputs_fail(case, name, edit, message):
    with pytest.raises(routed_loads.NetlistError, match=message):
        tiny(copy_case(case, name, edit))


def test_missing_files_fail(tmp_path, case):
    output = tmp_path / "out.spice"
    assert routed_loads.main([str(tmp_path / "absent"), str(CASE / "cells.spice"), str(output)]) == 1
    assert not output.exists()
    for name in ("6_final.v", "6_final.spef", "6_final.def"):
        results = tmp_path / name
        shutil.copytree(case, results)
        (results / name).unlink()
        assert routed_loads.main([str(results), str(CASE / "cells.spice"), str(output)]) == 1
    assert not output.exists()


def test_a_library_without_subcircuits_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(routed_loads.NetlistError, match="defines no subcircuit"):
        routed_loads.read_pin_orders(empty)
