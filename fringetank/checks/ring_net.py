"""Closed-ring and single-net check of a guard-ring cell in a GDS file."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layer and datatype
TAP = (65, 44)
DIFF = (65, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABELS = ((68, 5), (68, 16))

GDS_HEADER = bytes([0, 6, 0, 2])


class RingFault(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RingFault(f"no GDS file {path}")
    # KLayout reads any stream format it recognises, so the GDS header record is checked first
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as err:
        raise RingFault(f"cannot read {path}: {err}") from None
    if header != GDS_HEADER:
        raise RingFault(f"{path} is not GDS: no header record at its start")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RingFault(f"{path} is not readable GDS: {err}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(other.name for other in layout.each_cell())
        raise RingFault(f"no cell {cell_name} in {path}; cells: {names}")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check_closed(layout, cell):
    rings = list(region(layout, cell, TAP).merged().each())
    if not rings:
        raise RingFault(f"no tap on {TAP[0]}/{TAP[1]}")
    if len(rings) != 1:
        raise RingFault(f"tap is {len(rings)} separate pieces, not one ring")
    if rings[0].holes() != 1:
        raise RingFault(f"tap has {rings[0].holes()} holes, not one: the ring is not closed")


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, layer in (("tap", TAP), ("diff", DIFF), ("licon", LICON),
                        ("li", LI), ("mcon", MCON), ("met1", MET1)):
        layers[name] = l2n.make_layer(layout.layer(*layer), name)
        l2n.connect(layers[name])
    for lower, upper in (("tap", "licon"), ("diff", "licon"), ("licon", "li"),
                         ("li", "mcon"), ("mcon", "met1")):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_cell_index(cell.cell_index())
    if circuit is None:
        raise RingFault("extraction gave no circuit for the cell")
    return l2n, layers, circuit


def holds(l2n, net, layer):
    return not l2n.shapes_of_net(net, layer, True).is_empty()


def metal1_texts(layout, cell):
    texts = []
    for layer in MET1_LABELS:
        index = layout.find_layer(*layer)
        if index is not None:
            texts += list(db.Texts(cell.begin_shapes_rec(index)).each())
    return texts


def check_net(layout, cell, label):
    l2n, layers, circuit = extract(layout, cell)
    nets = [net for net in circuit.each_net()
            if any(holds(l2n, net, layer) for layer in layers.values())]
    tap_nets = [net for net in nets if holds(l2n, net, layers["tap"])]
    if len(tap_nets) != 1:
        raise RingFault(f"tap lies on {len(tap_nets)} nets, not one")
    ring = tap_nets[0]
    if not holds(l2n, ring, layers["met1"]):
        raise RingFault("metal1 is not joined to the tap through licon, li and mcon")

    texts = metal1_texts(layout, cell)
    wanted = [text for text in texts if text.string == label]
    others = sorted({text.string for text in texts if text.string != label})
    if not wanted:
        raise RingFault(f"no metal1 label {label!r}; metal1 labels found: {others}")
    if others:
        raise RingFault(f"metal1 labels {others} besides {label!r}")
    # LayoutToNetlist.probe_net also finds metal 1 dbu away, so the label point is tested on the polygons
    ring_metal = l2n.shapes_of_net(ring, layers["met1"], True).merged()
    all_metal = region(layout, cell, MET1).merged()
    for text in wanted:
        point = text.position()
        if not any(polygon.inside(point) for polygon in ring_metal.each()):
            where = "on metal1 not joined to the ring" if any(
                polygon.inside(point) for polygon in all_metal.each()) else "not on metal1"
            raise RingFault(f"label {label!r} at {point} is {where}")

    if len(nets) != 1:
        raise RingFault(f"{len(nets)} nets, not one: {len(nets) - 1} besides the ring")
    return f"closed tap ring, one net from tap to metal1, label {label!r} on it"


def check_ring(path, cell_name, label="tie"):
    """Return a one-line summary of a passing ring; raise RingFault otherwise."""
    layout, cell = load(path, cell_name)
    check_closed(layout, cell)
    return check_net(layout, cell, label)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="ring cell name")
    parser.add_argument("--label", default="tie", help="net label expected on the ring's metal1")
    args = parser.parse_args(argv)

    # an undecided check is a failure, so any error ends as FAIL
    try:
        summary = check_ring(args.gds, args.cell, args.label)
    except RingFault as fault:
        print(f"FAIL {args.cell}: {fault}")
        return 1
    except Exception as err:
        print(f"FAIL {args.cell}: check could not run: {type(err).__name__}: {err}")
        return 1
    print(f"PASS {args.cell}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
