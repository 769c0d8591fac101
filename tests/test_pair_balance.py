import pytest

from measure import pair_balance

NETS = [net for _, left, right in pair_balance.PAIRS for net in (left, right)]


def netlist(extra=""):
    """Every matched net with 1 fF to vss, two source junctions and some couplings."""
    lines = [".subckt comparator inp inn vdd vss",
             "X1 xpreamp_dp inn xpreamp_sourcep vdd sky130_fd_pr__pfet_01v8_lvt ad=1.9 pd=14 as=4.0 ps=28 w=13.7 l=0.35",
             "X2 xpreamp_sourcep inn xpreamp_dp vdd sky130_fd_pr__pfet_01v8_lvt ad=4.0 pd=28 as=1.9 ps=14 w=13.7 l=0.35",
             "X3 xpreamp_dn inp xpreamp_sourcen vdd sky130_fd_pr__pfet_01v8_lvt ad=1.9 pd=14 as=3.0 ps=20 w=13.7 l=0.35",
             "X4 xpreamp_sourcen xpreamp_tail vss sky130_fd_pr__res_high_po w=0.57 l=0.52"]
    lines += [f"Cw{index} {net} vss 1e-15" for index, net in enumerate(NETS)]
    lines += ["Ca latchp xlatch_clk 0.5e-15", "Cb latchn xlatch_clk 0.2e-15", "Cc vdd xpreamp_sourcep 2e-15"]
    lines += [extra, ".ends comparator"]
    return "\n".join(lines) + "\n"


def rows_by_key(text):
    junctions, wiring = pair_balance.read_netlist(text)
    return {(pair, quantity): (left, right) for pair, quantity, left, right, _ in pair_balance.table(junctions, wiring)}


def test_known_junctions_and_wiring():
    rows = rows_by_key(netlist())
    assert rows[("sourcep/sourcen", "junction area")] == pytest.approx((8.0, 3.0))
    assert rows[("sourcep/sourcen", "junction perimeter")] == pytest.approx((56.0, 20.0))
    assert rows[("dp/dn", "junction area")] == pytest.approx((3.8, 1.9))
    assert rows[("sourcep/sourcen", "wiring")] == pytest.approx((3.0, 1.0))
    assert rows[("sourcep/sourcen", "wiring to vdd")] == pytest.approx((2.0, 0.0))
    assert rows[("latchp/latchn", "coupling to xlatch_clk")] == pytest.approx((0.5, 0.2))
    assert rows[("latchp/latchn", "wiring")] == pytest.approx((1.5, 1.2))


def test_trim_group_couples_to_its_own_output():
    rows = rows_by_key(netlist("Cd xtrim_sp5 outp 1.3e-15\nCe xtrim_sn5 outn 1.1e-15\nCf xtrim_sn5 outp 0.4e-15"))
    assert rows[("sp5/sn5", "coupling to outp/outn")] == pytest.approx((1.3, 1.1))


def test_capacitors_between_the_same_nets_add():
    rows = rows_by_key(netlist("Cx outn vss 2e-15\nCy vss outn 1e-15"))
    assert rows[("outp/outn", "wiring to vss")] == pytest.approx((1.0, 4.0))


@pytest.mark.parametrize("left, right, expected", [(2.0, 1.0, 50.0), (1.0, 2.0, -50.0), (0.0, 0.0, 0.0)])
def test_imbalance_keeps_its_sign(left, right, expected):
    assert pair_balance.imbalance(left, right) == pytest.approx(expected)


def test_missing_net_fails():
    text = netlist().replace("xsr_qi vss", "xsr_other vss")
    with pytest.raises(pair_balance.BalanceError):
        rows_by_key(text)


def test_garbled_value_fails():
    with pytest.raises(pair_balance.BalanceError):
        rows_by_key(netlist("Cz outp vss 1e-15x"))


def test_mosfet_without_junctions_fails():
    with pytest.raises(pair_balance.BalanceError):
        rows_by_key(netlist("X9 outp clkc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"))


def test_empty_netlist_fails():
    with pytest.raises(pair_balance.BalanceError):
        pair_balance.read_netlist("* nothing\n")


def test_main_fails_without_a_netlist(tmp_path):
    assert pair_balance.main([str(tmp_path / "missing.spice")]) == 1


def test_main_prints_the_table(tmp_path, capsys):
    path = tmp_path / "comparator.spice"
    path.write_text(netlist())
    assert pair_balance.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "sourcep/sourcen" in printed and "junction area" in printed and "sp5/sn5" in printed
