from collections import Counter

import pytest

from fringetank import ParameterError, library
from fringetank.primitives.fingers import device_row
from fringetank.primitives.mirror import mirror, pairs
from fringetank.primitives.trim import trim

MIRRORS = ["mirror_small", "mirror_medium", "mirror_large"]
TRIMS = ["trim_small", "trim_medium", "trim_large"]
ROW = [("s", "down"), ("d", "up"), ("s", "down"), ("gate", "gate"), ("s", "down")]


def fingers(cell):
    """Finger count per (D, G, S, B) over the flattened cell."""
    count = Counter()
    for device in cell.flat_devices():
        pins = device.terminals
        count[pins["D"], pins["G"], pins["S"], pins["B"]] += device.params["mult"]
    return count


def string_order(cell):
    """Nodes of the resistor string from a to b; fails unless the units form one chain."""
    links = {}
    resistors = [device for device in cell.flat_devices() if device.model.startswith("res_")]
    for resistor in resistors:
        plus, minus = resistor.terminals["P"], resistor.terminals["M"]
        links.setdefault(plus, []).append(minus)
        links.setdefault(minus, []).append(plus)
    for node, neighbours in links.items():
        assert len(neighbours) == (1 if node in ("a", "b") else 2), node

    order = ["a"]
    while order[-1] != "b":
        following = [node for node in links[order[-1]] if node not in order]
        assert len(following) == 1, order
        order.append(following[0])
    assert len(order) == len(links) == len(resistors) + 1
    return order


# DEVICE ROW
@pytest.mark.parametrize("columns, message", [
    ([("s", "down"), ("d", "sideways"), ("s", "down")], "unknown column routes"),
    ([("d", "up"), ("s", "down")], "must go down"),
    ([("s", "down"), ("d", "up")], "must go down"),
    ([("s", "down"), ("d", "up"), ("t", "down")], "one net goes down"),
    ([("s", "down"), ("d", "up"), ("s", "down"), ("e", "up"), ("s", "down")], "one net goes down"),
    ([("s", "down"), ("d", "gate"), ("s", "down")], "gate bar"),
], ids=["route", "first", "last", "two_down", "two_up", "gate_net"])
def test_row_columns_refused(columns, message):
    with pytest.raises(ParameterError, match=message) as err:
        device_row("bad", columns=columns)
    assert err.value.rule == "columns"


@pytest.mark.parametrize("sizes, rule", [
    ({"w": 4.0, "l": 2.0}, "model"),
    ({"w": "5"}, "w"),
], ids=["unprobed", "garbled"])
def test_row_size_refused(sizes, rule):
    with pytest.raises(ParameterError) as err:
        device_row("bad", **sizes)
    assert err.value.rule == rule


def test_row_devices_and_ports():
    cell = device_row("row", columns=ROW)
    assert cell.ports == ["gate", "s", "d", "body"]
    assert {device.params["mult"] for device in cell.devices} == {2}
    assert fingers(cell) == {
        ("s", "s", "s", "body"): 2,
        ("d", "gate", "s", "body"): 2,
        ("gate", "gate", "s", "body"): 2,
    }


def test_row_dummies_grouped():
    cell = device_row("row", columns=ROW, dummies=2)
    assert fingers(cell)["s", "s", "s", "body"] == 4


def test_row_bars():
    bars = device_row("row", columns=ROW).params["bars"]
    assert set(bars) == {"gate", "bottom", "top"}
    assert bars["top"][1] > bars["gate"][3]
    assert bars["bottom"][3] < 0


# A net that goes both down and up, or that shares the gate bar's name, ends on two metal
# bars with nothing joining them.
@pytest.mark.parametrize("columns", [
    [("s", "down"), ("s", "up"), ("s", "down")],
    [("s", "down"), ("gate", "up"), ("s", "down")],
    [("gate", "down"), ("d", "up"), ("gate", "down")],
], ids=["down_and_up", "up_on_gate", "down_on_gate"])
def test_row_net_on_two_bars_refused(columns):
    with pytest.raises(ParameterError, match="not joined") as err:
        device_row("twice", columns=columns)
    assert err.value.rule == "columns"


# MIRROR
@pytest.mark.parametrize("ratio", range(1, 12))
def test_mirror_common_centroid(ratio):
    rows = [pairs(ratio, True), pairs(ratio, False)]
    assert [len(row) for row in rows] == [ratio + 1, ratio + 1]
    for drain in ("in", "out"):
        places = [index for row in rows for index, net in enumerate(row) if net == drain]
        assert sum(places) / len(places) == ratio / 2


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_fingers(name):
    cell = library.build(name)
    ratio = cell.params["ratio"]
    for device in cell.flat_devices():
        assert device.model == "nfet_01v8"
        assert (device.params["W"], device.params["L"]) == (cell.params["w"], cell.params["l"])
    assert fingers(cell) == {
        ("in", "in", "vss", "vss"): 4,
        ("out", "in", "vss", "vss"): 4 * ratio,
        ("vss", "vss", "vss", "vss"): 4,
    }


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_labels(name):
    cell = library.build(name)
    layers = {label.net: label.layer for label in cell.labels}
    assert set(layers) == set(cell.ports)
    assert layers == {"in": "m1", "out": "m2", "vss": "m1"}


@pytest.mark.parametrize("params, rule", [
    ({"ratio": 0}, "ratio"),
    ({"ratio": 2.5}, "ratio"),
    ({"ratio": True}, "ratio"),
    ({"ring": 0.405}, "licon.7"),
    ({"ring": 0.412}, "grid"),
    ({"l": 2.5}, "model"),
], ids=["ratio_zero", "ratio_fraction", "ratio_bool", "ring_thin", "ring_grid", "unprobed"])
def test_mirror_refused(params, rule):
    with pytest.raises(ParameterError) as err:
        mirror("bad", **params)
    assert err.value.rule == rule


# TRIM
@pytest.mark.parametrize("name", TRIMS)
def test_trim_units(name):
    cell = library.build(name)
    resistors = [device for device in cell.flat_devices() if device.model.startswith("res_")]
    assert len(resistors) == cell.params["top"] + 7 + cell.params["bottom"]
    for resistor in resistors:
        assert resistor.model == "res_xhigh_po_1p41"
        assert resistor.params["L"] == cell.params["l"]
        assert resistor.terminals["B"] == "vdd"
    assert len(string_order(cell)) == len(resistors) + 1


@pytest.mark.parametrize("name", TRIMS)
def test_trim_switches_bypass_their_bits(name):
    cell = library.build(name)
    top = cell.params["top"]
    place = {node: index for index, node in enumerate(string_order(cell))}
    bypassed = {}
    for device in cell.flat_devices():
        gate = device.terminals.get("G", "")
        if gate.startswith("trim["):
            ends = tuple(sorted((place[device.terminals["D"]], place[device.terminals["S"]])))
            bypassed.setdefault(gate, set()).add(ends)
    assert bypassed == {
        "trim[2]": {(top, top + 4)},
        "trim[1]": {(top + 4, top + 6)},
        "trim[0]": {(top + 6, top + 7)},
    }
    assert len(place) - 1 - (top + 7) == cell.params["bottom"]


@pytest.mark.parametrize("name", TRIMS)
def test_trim_switch_terminals(name):
    cell = library.build(name)
    switches = [device for device in cell.flat_devices() if device.model == "pfet_01v8"]
    for switch in switches:
        assert switch.terminals["B"] == "vdd"
        assert (switch.params["W"], switch.params["L"]) == (cell.params["switch_w"], cell.params["switch_l"])
    assert any(len({switch.terminals[pin] for pin in "DGS"}) == 1 for switch in switches)
    for bit in range(3):
        assert sum(switch.params["mult"] for switch in switches
                   if switch.terminals["G"] == f"trim[{bit}]") == cell.params["switch_nf"]


@pytest.mark.parametrize("name", TRIMS)
def test_trim_keeps_switches_off_supply(name):
    cell = library.build(name)
    for device in cell.flat_devices():
        for pin, net in device.terminals.items():
            if pin != "B":
                assert net != "vdd", (device.name, pin)
        if device.model == "pfet_01v8":
            assert "a" not in (device.terminals["D"], device.terminals["S"]), device.name


@pytest.mark.parametrize("name", TRIMS)
def test_trim_labels(name):
    cell = library.build(name)
    layers = {label.net: label.layer for label in cell.labels}
    assert layers["a"] == layers["b"] == "m1"
    assert {"trim[0]", "trim[1]", "trim[2]"} <= set(layers)


@pytest.mark.parametrize("params, rule", [
    ({"w": 0.69}, "w"),
    ({"switch_nf": 5}, "switch_nf"),
    ({"top": 0}, "top"),
    ({"l": 0.16}, "l"),
    ({"l": "2"}, "l"),
    ({"l": 2.502}, "grid"),
    ({"ring": 0.405}, "licon.7"),
], ids=["width", "odd_switch", "no_top", "no_body", "garbled", "off_grid", "ring_thin"])
def test_trim_refused(params, rule):
    with pytest.raises(ParameterError) as err:
        trim("bad", **params)
    assert err.value.rule == rule


# KIT
@pytest.mark.parametrize("generator", [mirror, trim])
def test_wrong_kit_refused(generator):
    with pytest.raises(ParameterError) as err:
        generator("elsewhere", kit="nokit")
    assert err.value.rule == "kit"
