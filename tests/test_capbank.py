from collections import Counter

import pytest

from fringetank import ParameterError, library
from fringetank.primitives.capbank import BITS, capbank

BANKS = ["capbank_small", "capbank_medium", "capbank_large"]


def devices(cell, prefix):
    return [device for device in cell.flat_devices() if device.model.startswith(prefix)]


def resistor_graph(cell):
    """Each net's neighbours through one res_xhigh_po unit, and the unit count between each pair."""
    links = {}
    for resistor in devices(cell, "res_"):
        plus, minus = resistor.terminals["P"], resistor.terminals["M"]
        links.setdefault(plus, []).append(minus)
        links.setdefault(minus, []).append(plus)
    return links


def units_between(cell, start, end):
    """Units on the shortest path from start to end whose inner nodes each join two units only."""
    links = resistor_graph(cell)
    seen, frontier, count = {start}, [start], 0
    while frontier:
        count += 1
        following = []
        for node in frontier:
            for neighbour in links[node]:
                if neighbour == end:
                    return count
                if neighbour not in seen and len(links[neighbour]) == 2:
                    seen.add(neighbour)
                    following.append(neighbour)
        frontier = following
    raise AssertionError(f"no chain from {start} to {end}")


# CAPACITORS
@pytest.mark.parametrize("name", BANKS)
def test_bank_units(name):
    cell = library.build(name)
    unit = cell.params["unit"]
    bank = [d for d in devices(cell, "cap_mim") if d.terminals["c0"] == "top"]
    assert Counter(d.terminals["c1"] for d in bank) == {f"d{bit}": units for bit, units in enumerate(BITS)}
    assert all(d.params == {"W": unit, "L": unit, "MF": 1} for d in bank)


@pytest.mark.parametrize("name", BANKS)
def test_decaps_hold_mid_rail_and_gates_to_vss(name):
    cell = library.build(name)
    decaps = [d for d in devices(cell, "cap_mim") if d.terminals["c0"] != "top"]
    assert sorted(d.terminals["c1"] for d in decaps) == ["g0", "g1", "g2", "mid"]
    assert all(d.terminals["c0"] == "vss" for d in decaps)


def test_medium_unit_is_the_first_cut():
    # about 0.65 pF a unit from the area alone at 2 fF/um2, about 4.5 pF in all
    unit = library.build("capbank_medium").params["unit"]
    assert 0.6 < 2.0e-3 * unit**2 < 0.7
    assert 4.2 < 7 * 2.0e-3 * unit**2 < 4.8


# SWITCHES
@pytest.mark.parametrize("name", BANKS)
def test_switches_scale_with_their_bits(name):
    cell = library.build(name)
    count = Counter()
    for device in devices(cell, "nfet"):
        pins = device.terminals
        count[pins["D"], pins["G"], pins["S"], pins["B"]] += device.params["mult"]
    nf = cell.params["switch_nf"]
    for bit, units in enumerate(BITS):
        assert count[f"d{bit}", f"g{bit}", "vss", "vss"] == nf * units
    dummies = sum(n for (d, g, s, b), n in count.items() if d == g == s == b == "vss")
    assert dummies == 2 * len(BITS)
    assert sum(count.values()) == nf * sum(BITS) + dummies


@pytest.mark.parametrize("name", BANKS)
def test_no_mos_spans_the_rails(name):
    for device in devices(library.build(name), "nfet"):
        assert "vdd" not in device.terminals.values()


# RESISTORS
@pytest.mark.parametrize("name", BANKS)
def test_gate_dividers(name):
    cell = library.build(name)
    for bit in range(len(BITS)):
        assert units_between(cell, f"bank[{bit}]", f"g{bit}") == 1
        assert units_between(cell, f"g{bit}", "vss") == cell.params["divider"][1]


@pytest.mark.parametrize("name", BANKS)
def test_pull_ups_reach_mid_rail(name):
    cell = library.build(name)
    for bit, count in enumerate(cell.params["pullup"]):
        assert units_between(cell, f"d{bit}", "mid") == count
        # 200 kOhm at least, counting a unit as 2 kOhm a square over its drawn squares less 5 %
        # (the kit's model gives 258 kOhm at tt, since its effective width is 0.27 um)
        assert count * 2000 * cell.params["res_l"] / 0.35 * 0.95 >= 200e3


@pytest.mark.parametrize("name", BANKS)
def test_mid_rail_divider_is_two_equal_halves(name):
    links = resistor_graph(library.build(name))
    assert sorted(n for n in links["vdd"]) == ["mid", "mid"]
    halves = [n for n in links["mid"] if n in ("vdd", "vss")]
    assert Counter(halves) == {"vdd": 2, "vss": 2}


@pytest.mark.parametrize("name", BANKS)
def test_resistor_bodies_on_vss(name):
    cell = library.build(name)
    assert all(d.terminals["B"] == "vss" for d in devices(cell, "res_"))
    assert all(d.model == "res_xhigh_po_0p35" for d in devices(cell, "res_"))


# PORTS AND LABELS
@pytest.mark.parametrize("name", BANKS)
def test_ports_and_labels(name):
    cell = library.build(name)
    assert cell.ports == ["top", "bank[0]", "bank[1]", "bank[2]", "vdd", "vss"]
    layers = {label.net: label.layer for label in cell.labels}
    # vss is labelled on the metal4 plane that the bank's current returns through
    assert layers == {"top": "m4", "bank[0]": "m1", "bank[1]": "m1", "bank[2]": "m1", "vdd": "m1",
                      "vss": "m4"}
    assert len(cell.labels) == len(cell.ports)


@pytest.mark.parametrize("name", BANKS)
def test_bank_plates_keep_their_spacing(name):
    # capm.11: 1.34 um from a capm to another bit's metal3; units 2 um apart leave 1.86 um
    cell = library.build(name)
    caps = sorted((r for r in cell.flat_rects() if r.layer == "mimcap"), key=lambda r: (r.y0, r.x0))
    for a, b in zip(caps, caps[1:]):
        if a.y0 == b.y0:
            assert b.x0 - a.x1 >= 1480


# REFUSED PARAMETERS
@pytest.mark.parametrize("params, rule", [
    ({"unit": 0.995}, "capm.1"),
    ({"gap": 1.615}, "capm.11"),
    ({"unit": "18"}, "unit"),
    ({"unit": 18.001}, "grid"),
    ({"res_l": 0.16}, "res_l"),
    ({"switch_nf": 0}, "switch_nf"),
    ({"switch_nf": 7}, "switch_nf"),
    ({"switch_nf": True}, "switch_nf"),
    ({"pullup": (20, 10)}, "pullup"),
    ({"pullup": (20, 10, 5)}, "pullup"),
    ({"pullup": (20, 10, 0)}, "pullup"),
    ({"divider": (2, 11)}, "divider"),
    ({"divider": (1, 10)}, "divider"),
    ({"divider": (1,)}, "divider"),
    ({"ring": 0.3}, "licon.7"),
    ({"kit": "nokit"}, "kit"),
], ids=["unit_small", "gap_small", "unit_text", "unit_grid", "res_short", "nf_zero", "nf_odd", "nf_bool",
        "pullup_two", "pullup_odd", "pullup_zero", "divider_top", "divider_even", "divider_short",
        "ring_thin", "kit"])
def test_refused(params, rule):
    with pytest.raises(ParameterError) as err:
        capbank("bad", **params)
    assert err.value.rule == rule


def test_smallest_legal_sizes_build():
    # unit 1.0 um and gap 1.62 um, each just inside its rule
    cell = capbank("edge", unit=1.0, gap=1.62, switch_nf=2)
    assert len(devices(cell, "cap_mim")) == 11


@pytest.mark.parametrize("name", BANKS)
def test_every_switch_diffusion_near_a_p_tap(name):
    # LU.2: n-diffusion within 15 um of a p-tap; the strip under the switch rows serves them
    cell = library.build(name)
    taps = [r for r in cell.flat_rects() if r.layer == "psd"]
    for diff in (r for r in cell.flat_rects() if r.layer == "ndiff"):
        nearest = min(max(tap.y0 - diff.y1, diff.y0 - tap.y1, tap.x0 - diff.x1, diff.x0 - tap.x1, 0)
                      for tap in taps)
        assert nearest < 15000, diff
