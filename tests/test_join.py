import pytest

from fringetank.cell import Cell, Device, join_series
from fringetank.core import vco_core

MODEL = "res_xhigh_po_0p35"
OTHER = "res_xhigh_po_1p41"
BANK_DRAINS = ("xbank_d0", "xbank_d1", "xbank_d2")


def unit(name, top, bottom, length=35.0, body="vss", model=MODEL, mult=1):
    return Device(name, model, {"P": top, "M": bottom, "B": body}, {"L": length, "mult": mult})


def chain(nets, lengths=None, **options):
    lengths = lengths or [35.0] * (len(nets) - 1)
    return [unit(f"R{index}", top, bottom, length, **options)
            for index, (top, bottom, length) in enumerate(zip(nets, nets[1:], lengths))]


def resistors(devices, model=MODEL):
    return [device for device in devices if device.model == model]


def ends(device):
    return {device.terminals["P"], device.terminals["M"]}


# CHAIN
def test_three_units_join_into_one():
    joined = join_series(chain(["a", "n1", "n2", "b"]), MODEL, ["a", "b"])
    assert len(joined) == 1
    assert joined[0].model == MODEL
    assert joined[0].params["L"] == 105.0
    assert ends(joined[0]) == {"a", "b"}
    assert joined[0].terminals["B"] == "vss"


def test_units_in_any_order_and_direction_join():
    units = [unit("R0", "n1", "a"), unit("R1", "b", "n2"), unit("R2", "n1", "n2")]
    joined = join_series(units, MODEL, ["a", "b"])
    assert len(joined) == 1
    assert joined[0].params["L"] == 105.0
    assert ends(joined[0]) == {"a", "b"}


def test_other_devices_pass_through():
    mos = Device("M1", "nfet_01v8", {"D": "a", "G": "g", "S": "vss", "B": "vss"}, {"W": 5.0, "L": 0.15})
    joined = join_series([mos, *chain(["a", "n1", "b"])], MODEL, ["b"])
    assert joined[0] is mos
    assert len(joined) == 2 and joined[1].params["L"] == 70.0


@pytest.mark.parametrize("lengths, total", [
    ([2.5, 35.0], 37.5),
    ([35.0, 2.5], 37.5),
    ([0.1, 0.2], 0.3),
    ([0.2, 0.1], 0.3),
], ids=["short first", "long first", "tenths up", "tenths down"])
def test_joined_length_exact_in_either_order(lengths, total):
    joined = join_series(chain(["a", "n1", "b"], lengths), MODEL, ["a", "b"])
    assert len(joined) == 1
    assert joined[0].params["L"] == total


# STOPS
def test_port_stops_the_join():
    joined = join_series(chain(["a", "x", "b"]), MODEL, ["a", "x", "b"])
    assert len(joined) == 2
    assert [device.params["L"] for device in joined] == [35.0, 35.0]


@pytest.mark.parametrize("third, count", [
    (Device("C1", "cap_mim_m3_1", {"c0": "x", "c1": "vss"}, {"W": 10.0, "L": 10.0, "MF": 1}), 2),
    (Device("M1", "nfet_01v8", {"D": "x", "G": "g", "S": "vss", "B": "vss"}, {"W": 5.0, "L": 0.15}), 2),
    (unit("R9", "x", "c"), 3),
], ids=["mim", "mos", "resistor"])
def test_third_device_stops_the_join(third, count):
    joined = join_series([*chain(["a", "x", "b"]), third], MODEL, ["a", "b", "c"])
    assert third in joined
    assert [device.params["L"] for device in resistors(joined)] == [35.0] * count


def test_apart_unit_kept_while_the_rest_joins():
    units = chain(["a", "n1", "n2", "n3", "d"])
    joined = join_series(units, MODEL, ["a"], apart=["d"])
    assert len(joined) == 2
    alone = next(device for device in joined if "d" in ends(device))
    assert alone is units[3]
    rest = next(device for device in joined if device is not alone)
    assert rest.params["L"] == 105.0
    assert ends(rest) == {"a", "n3"}


def test_apart_net_inside_a_chain_keeps_both_neighbours():
    units = chain(["a", "n1", "n2", "d", "n3", "n4", "b"])
    joined = join_series(units, MODEL, ["a", "b"], apart=["d"])
    assert len(joined) == 4
    assert units[2] in joined and units[3] in joined
    assert sorted((device.params["L"], sorted(ends(device))) for device in joined) == [
        (35.0, ["d", "n2"]), (35.0, ["d", "n3"]), (70.0, ["a", "n2"]), (70.0, ["b", "n3"])]


# NOT JOINED
def test_different_bodies_not_joined():
    units = [unit("R0", "a", "n1", body="vss"), unit("R1", "n1", "b", body="vdd")]
    joined = join_series(units, MODEL, ["a", "b"])
    assert joined == units


@pytest.mark.parametrize("models", [(MODEL, OTHER), (OTHER, MODEL)], ids=["other last", "other first"])
def test_other_model_not_joined(models):
    units = [unit("R0", "a", "n1", model=models[0]), unit("R1", "n1", "b", model=models[1])]
    joined = join_series(units, MODEL, ["a", "b"])
    assert joined == units


def test_units_of_another_model_left_alone():
    units = chain(["a", "n1", "b"], model=OTHER)
    assert join_series(units, MODEL, ["a", "b"]) == units


def test_unequal_mult_not_joined():
    units = [unit("R0", "a", "n1", mult=2), unit("R1", "n1", "b", mult=1)]
    joined = join_series(units, MODEL, ["a", "b"])
    assert len(joined) == 2


# RING
@pytest.mark.parametrize("nets", [["n1", "n2", "n1"], ["n1", "n2", "n3", "n1"]], ids=["two units", "three units"])
def test_ring_refused(nets):
    with pytest.raises(ValueError, match=f"{MODEL} units around .* close a loop"):
        join_series(chain(nets), MODEL, ["a"])


# CELL
def test_cell_joins_across_an_instance():
    inner = Cell("leg", ports=["top", "bottom", "vss"], devices=chain(["top", "n1", "bottom"]))
    outer = Cell("pair", ports=["a", "b", "vss"], devices=[unit("RX", "a", "mid")])
    outer.place(inner, "xleg", 0, 0, {"top": "mid", "bottom": "b", "vss": "vss"})
    assert len(outer.flat_devices()) == 3
    outer.joined.append((MODEL, ()))
    joined = outer.flat_devices()
    assert len(joined) == 1
    assert joined[0].params["L"] == 105.0 and ends(joined[0]) == {"a", "b"}


# CORE
@pytest.fixture(scope="module")
def core_devices():
    cell = vco_core()
    joined = cell.flat_devices()
    cell.joined = []
    return joined, cell.flat_devices()


def test_core_resistor_counts(core_devices):
    joined, _ = core_devices
    assert len(resistors(joined, MODEL)) == 21
    # the trim string's five segment bodies and the ladder's two
    assert len(resistors(joined, OTHER)) == 7


def test_core_keeps_the_summed_length(core_devices):
    joined, units = core_devices
    assert len(resistors(units, MODEL)) > 21
    total = sum(device.params["L"] for device in resistors(joined, MODEL))
    assert total == pytest.approx(sum(device.params["L"] for device in resistors(units, MODEL)), abs=1e-9)


@pytest.mark.parametrize("drain", BANK_DRAINS)
def test_core_bank_drain_keeps_its_own_unit(core_devices, drain):
    joined, _ = core_devices
    touching = [device for device in joined if device.model.startswith("res_") and drain in ends(device)]
    assert len(touching) == 1
    assert touching[0].params["L"] == 35.0
