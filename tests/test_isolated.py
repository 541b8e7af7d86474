import pytest

from fringetank import ParameterError
from fringetank.checks import guard_ring
from fringetank.primitives.isolated import isolated_fet

SETS = {"isolated_m1": 20, "isolated_cascode": 4}
ABOVE = {"m1": "m2", "m2": "m3"}
UPPER = {"m3", "via2", "m4", "via3", "mimcap", "mimcc"}


def build(name):
    return isolated_fet(name, nf=SETS[name])


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def fingers(cell):
    return [device for device in cell.flat_devices() if device.terminals["G"] == "gate"]


def dummies(cell):
    return [device for device in cell.flat_devices() if device.terminals["G"] != "gate"]


# PORTS AND LABELS
@pytest.mark.parametrize("name", SETS)
def test_ports(name):
    cell = build(name)
    assert cell.ports == ["drain", "gate", "source", "vdd", "vss"]
    assert sorted(label.net for label in cell.labels) == sorted(cell.ports)


@pytest.mark.parametrize("name", SETS)
def test_labels_on_their_metal(name):
    cell = build(name)
    rects = cell.flat_rects()
    layers = {label.net: label.layer for label in cell.labels}
    assert layers == {"drain": "m2", "gate": "m1", "source": "m1", "vdd": "m1", "vss": "m1"}
    for label in cell.labels:
        assert any(rect.layer == label.layer and inside(label, rect) for rect in rects), label


@pytest.mark.parametrize("name", SETS)
def test_labels_reachable_from_above(name):
    cell = build(name)
    rects = cell.flat_rects()
    assert not [rect for rect in rects if rect.layer in UPPER]
    for label in cell.labels:
        blocking = [rect for rect in rects if rect.layer == ABOVE[label.layer] and overlaps(rect, label)]
        assert not blocking, (label, blocking)


# SCHEMATIC
@pytest.mark.parametrize("name, nf", SETS.items())
def test_devices_and_sizes(name, nf):
    cell = build(name)
    assert len(cell.flat_devices()) == 2
    [active], [dummy] = fingers(cell), dummies(cell)
    assert active.model == dummy.model == "nfet_01v8"
    assert active.terminals == {"D": "drain", "G": "gate", "S": "source", "B": "source"}
    assert active.params == {"W": 5.0, "L": 0.15, "nf": 1, "mult": nf}
    assert dummy.terminals == {"D": "source", "G": "source", "S": "source", "B": "source"}
    assert dummy.params == {"W": 5.0, "L": 0.15, "nf": 1, "mult": 2}


@pytest.mark.parametrize("name", SETS)
def test_body_on_source(name):
    cell = build(name)
    assert {device.terminals["B"] for device in cell.flat_devices()} == {"source"}
    assert "body" not in cell.nets()


# WELLS AND RINGS
def frame_around(rects, box):
    """The four rectangles of a closed frame that encloses box, or None."""
    outside = [rect for rect in rects if not overlaps(rect, box)]
    left = [rect for rect in outside if rect.x1 <= box.x0]
    right = [rect for rect in outside if rect.x0 >= box.x1]
    low = [rect for rect in outside if rect.y1 <= box.y0 and rect.x0 < box.x0 and rect.x1 > box.x1]
    high = [rect for rect in outside if rect.y0 >= box.y1 and rect.x0 < box.x0 and rect.x1 > box.x1]
    for bottom in low:
        for top in high:
            sides = [rect for rect in left + right if rect.y0 <= bottom.y1 and rect.y1 >= top.y0]
            joined = [rect for rect in sides if bottom.x0 <= rect.x0 and rect.x1 <= bottom.x1]
            if any(rect.x1 <= box.x0 for rect in joined) and any(rect.x0 >= box.x1 for rect in joined):
                return bottom, top
    return None


@pytest.mark.parametrize("name", SETS)
def test_deep_nwell_inside_vss_ring(name):
    cell = build(name)
    rects = cell.flat_rects()
    [dnwell] = [rect for rect in rects if rect.layer == "dnwell"]
    taps = [rect for rect in rects if rect.layer == "psd"]
    ring = frame_around(taps, dnwell)
    assert ring is not None
    bottom, top = ring
    [vss] = [label for label in cell.labels if label.net == "vss"]
    assert bottom.x0 <= vss.x0 and vss.x1 <= bottom.x1 and bottom.y0 <= vss.y0 < bottom.y1
    assert not overlaps(vss, dnwell)


@pytest.mark.parametrize("name", SETS)
def test_source_bar_reaches_body_ring(name):
    cell = build(name)
    rects = cell.flat_rects()
    [dnwell] = [rect for rect in rects if rect.layer == "dnwell"]
    body = [rect for rect in rects if rect.layer == "psd" and overlaps(rect, dnwell)]
    left = min(body, key=lambda rect: rect.x1)
    right = max(body, key=lambda rect: rect.x0)
    bar = cell.instances[0].cell.params["bars"]["bottom"]
    straps = [rect for rect in rects if rect.layer == "m1" and (rect.y0, rect.y1) == (bar[1], bar[3])
              and rect.x0 < left.x1 and rect.x1 > right.x0]
    assert straps


def test_core_gds_passes_ring_check(built):
    # M1, the cascode and the three varactor sections, each in its own ring
    summary = guard_ring.check_cell(built / "gds" / "vco_core.gds", "vco_core", "vss")
    assert summary.startswith("5 deep n-well pieces inside a closed p-tap ring on net 'vss'")


# LIMITS
def test_two_fingers_build():
    cell = isolated_fet("pair", nf=2)
    assert fingers(cell)[0].params["mult"] == 2


@pytest.mark.parametrize("nf", [0, 1, 3, 19, 21])
def test_odd_or_too_few_fingers_refused(nf):
    with pytest.raises(ParameterError) as err:
        isolated_fet("odd", nf=nf)
    assert err.value.rule == "nf"


@pytest.mark.parametrize("nf", [None, "20", 20.0, True])
def test_missing_or_garbled_finger_count_refused(nf):
    with pytest.raises(ParameterError) as err:
        isolated_fet("garbled", nf=nf)
    assert err.value.rule == "nf"


@pytest.mark.parametrize("key, value, rule", [
    ("w", None, "w"),
    ("l", "0.15u", "l"),
    ("ring", "0.41um", "ring"),
    ("w", 5.002, "grid"),
    ("l", 0.152, "grid"),
    ("ring", 0.412, "grid"),
    ("l", 0.145, "poly.1a"),
    ("w", 0.415, "model"),
    ("ring", 0.405, "licon.7"),
    ("ring", 1.195, "diff/tap.10"),
])
def test_bad_parameter_refused(key, value, rule):
    with pytest.raises(ParameterError) as err:
        isolated_fet("bad", **{key: value})
    assert err.value.rule == rule


def test_widest_ring_builds():
    cell = isolated_fet("wide", nf=4, ring=1.19)
    assert cell.params["ring"] == 1.19


def test_wrong_kit_refused():
    with pytest.raises(ParameterError) as err:
        isolated_fet("elsewhere", kit="nokit")
    assert err.value.rule == "kit"
