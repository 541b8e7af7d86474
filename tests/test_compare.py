import pytest

from fringetank.analysis import compare
from fringetank.extraction import eliminate_quick


def figures(c0, c7):
    return {"c0": c0, "c7": c7}


DRAINS = {"xbank_d0": 10.0, "xbank_d1": 20.0, "xbank_d2": 40.0}


def test_equal_netlists_pass():
    same = figures((220e6, 1.1), (160e6, 1.2))
    lines, good = compare.judge(same, same, same, DRAINS, DRAINS)
    assert good and len(lines) == 7


@pytest.mark.parametrize("factor, good", [(1.00099, True), (1.00101, False), (0.99899, False)])
def test_carrier_just_past_the_limit(factor, good):
    ours = figures((220e6 * factor, 1.1), (160e6, 1.2))
    theirs = figures((220e6, 1.1), (160e6, 1.2))
    assert compare.judge(ours, theirs, theirs, DRAINS, DRAINS)[1] is good


@pytest.mark.parametrize("factor, good", [(1.0199, True), (1.0201, False), (0.9799, False)])
def test_swing_just_past_the_limit(factor, good):
    # the swing is held to the rc reference, not to the c one
    ours = figures((220e6, 1.1), (160e6, 1.2 * factor))
    c_ref = figures((220e6, 5.0), (160e6, 5.0))
    rc_ref = figures((220e6, 1.1), (160e6, 1.2))
    assert compare.judge(ours, c_ref, rc_ref, DRAINS, DRAINS)[1] is good


@pytest.mark.parametrize("gap, good", [(2.9, True), (3.1, False), (-3.1, False)])
def test_drain_capacitance_just_past_the_limit(gap, good):
    ours = dict(DRAINS, xbank_d1=DRAINS["xbank_d1"] + gap)
    same = figures((220e6, 1.1), (160e6, 1.2))
    assert compare.judge(same, same, same, ours, DRAINS)[1] is good


def test_net_capacitance_counts_pieces(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt x a\nC1 xbank_d0 vss 2f\nC2 xbank_d0_2 tank 1.5f\nC3 xbank_d0_1 xbank_d0_2 9f\n"
                       "C4 xbank_d1 vss 1e-15\nC5 xbank_d2 vss 0.004p\n.ends\n")
    assert compare.net_capacitance(netlist, compare.DRAINS) == pytest.approx(
        {"xbank_d0": 3.5, "xbank_d1": 1.0, "xbank_d2": 4.0})


def test_net_capacitance_missing_net_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("C1 xbank_d0 vss 2f\nC2 xbank_d1 vss 2f\n")
    with pytest.raises(compare.CompareError, match="no capacitance on xbank_d2"):
        compare.net_capacitance(netlist, compare.DRAINS)


def test_net_capacitance_garbled_value_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text("C1 xbank_d0 vss 2ff\n")
    with pytest.raises(compare.CompareError, match="is not a number"):
        compare.net_capacitance(netlist, compare.DRAINS)


def test_missing_netlist_fails(tmp_path, capsys):
    assert compare.main(["--own", str(tmp_path / "none.spice")]) == 1
    assert "is missing" in capsys.readouterr().out


def test_deck_swaps_the_core(tmp_path):
    bench = tmp_path / "osc.spice"
    bench.write_text("* title\nx1 a b vco_core\n.subckt vco_core a b\nR1 a b 1\n.ends\n.control\ntran 1n 2n\n.endc\n.end\n")
    text = compare.deck(bench, tmp_path / "own.spice", klu=True)
    assert "R1 a b 1" not in text and "tran 1n 2n" not in text
    assert ".options klu" in text and f".include {(tmp_path / 'own.spice').resolve()}" in text
    assert text.count("tran 100p 0.35u 0.3u 100p") == 2


def test_deck_without_core_fails(tmp_path):
    bench = tmp_path / "osc.spice"
    bench.write_text("* title\nx1 a b other\n.end\n")
    with pytest.raises(compare.CompareError, match="no instance of vco_core"):
        compare.deck(bench, tmp_path / "own.spice", klu=False)


# QUICK NODES
def test_quick_node_leaves_dc_resistance():
    # a chain a - m - b of 1 and 3 ohm with 1 fF on m: m goes, and 4 ohm stays between a and b
    resistors, caps, count = eliminate_quick([("a", "m", 1.0), ("m", "b", 3.0)], {("m", "vss"): 1e-15},
                                             {"a", "b", "vss"}, 1e-12)
    assert count == 1
    assert resistors == [("a", "b", pytest.approx(4.0))]
    # the capacitance goes to the ends as their conductance to m: 3/4 to a, 1/4 to b
    assert caps == {("a", "vss"): pytest.approx(0.75e-15), ("b", "vss"): pytest.approx(0.25e-15)}


def test_slow_node_stays():
    # 2 pF on two arms of 1 ohm is 1 ps, not under it
    resistors, caps, count = eliminate_quick([("a", "m", 1.0), ("m", "b", 1.0)], {("m", "vss"): 2e-12},
                                             {"a", "b", "vss"}, 1e-12)
    assert count == 0 and len(resistors) == 2


def test_star_becomes_mesh():
    # a star of three 1 ohm arms becomes a triangle of 3 ohm sides
    arms = [("c", net, 1.0) for net in ("a", "b", "d")]
    resistors, caps, count = eliminate_quick(arms, {}, {"a", "b", "d"}, 1e-12)
    assert count == 1
    assert sorted(resistors) == [("a", "b", pytest.approx(3.0)), ("a", "d", pytest.approx(3.0)),
                                 ("b", "d", pytest.approx(3.0))]
