import pytest

from fringetank import core
from fringetank.cell import Cell
from fringetank.core_layout import vco_core_layout
from fringetank.primitives.wiring import path, resistor, resistor_across, wire


@pytest.fixture(scope="module")
def layout():
    return vco_core_layout()


def test_every_port_labelled_on_metal(layout):
    metals = {"m1", "m2", "m3", "m4"}
    for port in core.PORTS:
        labels = [label for label in layout.labels if label.net == port]
        assert labels, port
        assert all(label.layer in metals for label in labels), port


def test_each_label_lies_on_its_layer(layout):
    rects = layout.flat_rects()
    for label in layout.labels + layout.names:
        assert any(rect.layer == label.layer and rect.x0 <= label.x0 and rect.y0 <= label.y0
                   and label.x1 <= rect.x1 and label.y1 <= rect.y1 for rect in rects), label


def test_bank_drains_named(layout):
    assert sorted(label.net for label in layout.names) == ["xbank_d0", "xbank_d1", "xbank_d2"]


def test_five_deep_wells(layout):
    # M1, the cascode and one a varactor section
    wells = [rect for rect in layout.flat_rects() if rect.layer == "dnwell"]
    assert len(wells) == 5


def test_m1_from_the_core_parameters():
    wide = vco_core_layout(m1_fingers=24)
    narrow = vco_core_layout()
    count = lambda cell: sum(1 for inst in cell.instances if inst.name == "xm1"
                             for row in inst.cell.instances for rect in row.cell.rects if rect.layer == "poly"
                             and rect.y1 - rect.y0 > 4000)
    assert count(wide) - count(narrow) == 4


def test_unknown_parameter_refused():
    with pytest.raises(ValueError, match="unknown core parameters"):
        vco_core_layout(m1_width=5.0)


# WIRING
def test_bent_wire_refused():
    with pytest.raises(ValueError, match="is not straight"):
        wire(Cell("x"), "m2", 0, 0, 100, 100, 400)


def test_path_legs():
    cell = Cell("x")
    path(cell, "m3", [(0, 0), (0, 1000), (2000, 1000)], 400)
    assert [(r.x0, r.y0, r.x1, r.y1) for r in cell.rects] == [(-200, -200, 200, 1200), (-200, 800, 2200, 1200)]


@pytest.mark.parametrize("length", [2500, 35000])
def test_resistor_heads_either_way(length):
    # Magic reads the body as 0.16 um shorter than the length it reports
    upright, across = Cell("u"), Cell("a")
    (x0, y0), (x1, y1) = resistor(upright, 0, 0, 350, length, 90)
    (u0, v0), (u1, v1) = resistor_across(across, 0, 0, 350, length, 90)
    body = [r for r in upright.rects if r.layer == "xres"][0]
    assert body.y1 - body.y0 == length - 160
    assert (x0, x1) == (175, 175) and y1 - y0 == length - 160 + 2160
    assert (v0, v1) == (175, 175) and u1 - u0 == length - 160 + 2160
