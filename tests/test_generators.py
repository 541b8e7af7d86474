import pytest

from fringetank import ParameterError, library
from fringetank.primitives.fingers import finger_row
from fringetank.primitives.guardring import guardring
from fringetank.primitives.varactor import varactor
from fringetank.writers import magic, xschem


@pytest.mark.parametrize("name", list(library.SETS))
def test_every_set_builds(name):
    cell = library.build(name)
    assert cell.name == name
    assert magic.script(cell, "mag", "gds").count("paint") > 10
    assert "iopin.sym" in xschem.schematic(cell)


def test_varactor_ports_and_devices():
    cell = library.build("varactor_medium")
    assert cell.ports == ["gate", "channel", "body", "vdd", "vss"]
    fingers = [d for d in cell.flat_devices() if d.terminals["G"] == "gate"]
    assert len(fingers) == 1 and fingers[0].params["mult"] == 12
    assert fingers[0].terminals == {"D": "channel", "G": "gate", "S": "channel", "B": "body"}
    assert {label.net for label in cell.labels} == set(cell.ports)


def test_varactor_sets_grow():
    widths = [library.build(f"varactor_{size}").bbox()[2] for size in ("small", "medium", "large")]
    assert widths == sorted(widths) and len(set(widths)) == 3


# RING LIMITS
def test_ring_width_at_limit_builds():
    guardring("edge", width=0.41)


def test_ring_width_just_under_limit_refused():
    with pytest.raises(ParameterError) as err:
        guardring("thin", width=0.405)
    assert err.value.rule == "licon.7"


def test_ring_opening_just_under_metal1_space_refused():
    with pytest.raises(ParameterError) as err:
        guardring("tight", inner_w=0.135, inner_h=5.0)
    assert err.value.rule == "met1.2"


def test_ring_kind_unknown_refused():
    with pytest.raises(ParameterError) as err:
        guardring("odd", kind="mtap")
    assert err.value.rule == "kind"


def test_ring_missing_parameter_refused():
    with pytest.raises(ParameterError) as err:
        guardring("none", inner_w=None)
    assert err.value.rule == "inner_w"


def test_ring_garbled_parameter_refused():
    with pytest.raises(ParameterError) as err:
        guardring("text", width="0.41um")
    assert err.value.rule == "width"


def test_ring_off_grid_refused():
    with pytest.raises(ParameterError) as err:
        guardring("grid", inner_w=5.002)
    assert err.value.rule == "grid"


# FINGER LIMITS
def test_finger_length_just_under_poly_width_refused():
    with pytest.raises(ParameterError) as err:
        finger_row("short", l=0.145)
    assert err.value.rule == "poly.1a"


def test_finger_width_just_under_model_refused():
    with pytest.raises(ParameterError) as err:
        finger_row("narrow", w=0.415)
    assert err.value.rule == "model"


def test_unprobed_finger_size_refused():
    with pytest.raises(ParameterError) as err:
        finger_row("unprobed", w=5.0, l=0.9)
    assert err.value.rule == "model"
    assert "not been probed" in str(err.value)


def test_no_fingers_refused():
    with pytest.raises(ParameterError) as err:
        finger_row("empty", nf=0)
    assert err.value.rule == "nf"


def test_no_dummies_refused():
    with pytest.raises(ParameterError) as err:
        finger_row("bare", dummies=0)
    assert err.value.rule == "dummies"


def test_fractional_finger_count_refused():
    with pytest.raises(ParameterError) as err:
        finger_row("half", nf=2.5)
    assert err.value.rule == "nf"


# VARACTOR LIMITS
def test_varactor_missing_width_refused():
    with pytest.raises(ParameterError) as err:
        varactor("none", w=None)
    assert err.value.rule == "w"


def test_varactor_garbled_length_refused():
    with pytest.raises(ParameterError) as err:
        varactor("text", l="1u")
    assert err.value.rule == "l"


def test_varactor_ring_just_under_limit_refused():
    with pytest.raises(ParameterError) as err:
        varactor("thin", ring=0.405)
    assert err.value.rule == "licon.7"


# KIT
@pytest.mark.parametrize("generator", [guardring, finger_row, varactor])
def test_wrong_kit_refused(generator):
    with pytest.raises(ParameterError) as err:
        generator("elsewhere", kit="nokit")
    assert err.value.rule == "kit"


def test_missing_kit_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ParameterError) as err:
        guardring("rootless")
    assert err.value.rule == "kit"
