"""Check that a closed p-tap guard ring on a labelled net encloses every deep n-well of a cell."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from fringetank.checks.ring_net import MET1, TAP, RingFault, extract, load, metal1_texts, region

DNWELL = (64, 18)
NWELL = (64, 20)
PSDM = (94, 20)


def holes_of(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def encloses(hole, polygon):
    return (db.Region(polygon) - db.Region(hole)).is_empty()


def distance(inner, outer):
    """Smallest distance in dbu between the edges of two polygons whose edges do not cross."""
    return min(edge.euclidian_distance(point)
               for first, second in ((inner, outer), (outer, inner))
               for edge in first.each_edge() for point in second.each_point_hull())


class FlatCell:
    """A flattened cell with its merged tap, and its nets once a ring needs them."""

    def __init__(self, path, name):
        self.layout, self.cell = load(path, name)
        self.dbu = self.layout.dbu
        self.taps = region(self.layout, self.cell, TAP).merged()
        self.extraction = None

    def at(self, shape):
        return f"at {shape.bbox().to_dtype(self.dbu)}"

    def ring_net(self, ring):
        if self.extraction is None:
            self.extraction = extract(self.layout, self.cell)
        l2n, layers, circuit = self.extraction
        nets = [net for net in circuit.each_net()
                if not l2n.shapes_of_net(net, layers["tap"], True).interacting(db.Region(ring)).is_empty()]
        if len(nets) != 1:
            raise RingFault(f"guard ring {self.at(ring)} lies on {len(nets)} nets, not one")
        return l2n.shapes_of_net(nets[0], layers["met1"], True).merged()


# NO ENCLOSING RING
def opening(taps, dnwell):
    """Tap that a morphological closing adds to ring the deep n-well, or None if no closing does."""
    bbox = taps.bbox()
    step = 5
    while step < min(bbox.width(), bbox.height()) // 2:
        closed = taps.sized(step).sized(-step)
        if any(encloses(hole, dnwell) for polygon in closed.each() for hole in holes_of(polygon)):
            return closed - taps
        step *= 2
    return None


def explain_missing(cell, dnwell, name):
    outside = cell.taps.not_inside(db.Region(dnwell))
    if outside.is_empty():
        return f"no guard ring around the deep n-well {name}: no tap outside it"

    closed = db.Region([polygon for polygon in outside.each() if polygon.holes()])
    crossing = list(closed.interacting(db.Region(dnwell)).each())
    if crossing:
        return (f"tap ring {cell.at(crossing[0])} does not enclose the deep n-well {name}: "
                "the deep n-well reaches into the ring")

    open_taps = outside - closed
    if not open_taps.is_empty() and dnwell.bbox().inside(open_taps.bbox()):
        gap = opening(open_taps, dnwell)
        place = f" {cell.at(gap)}" if gap else ""
        return f"tap around the deep n-well {name} has a gap{place}"

    if not closed.is_empty():
        return (f"tap ring {cell.at(list(closed.each())[0])} does not enclose the deep n-well {name}: "
                "it lies beside it")
    return f"no guard ring around the deep n-well {name}: the tap outside it does not surround it"


# ENCLOSING RING
def judge(cell, ring, wanted):
    """Return the net label of a good guard ring; raise RingFault otherwise."""
    implant = region(cell.layout, cell.cell, PSDM)
    if not (db.Region(ring) - implant).is_empty():
        raise RingFault(f"guard ring {cell.at(ring)} is not p-tap: psdm does not cover all of its tap")
    if not (db.Region(ring) & region(cell.layout, cell.cell, NWELL)).is_empty():
        raise RingFault(f"guard ring {cell.at(ring)} is not p-tap: part of its tap lies in n-well")

    # probe_net also returns metal 1 dbu off the point, so each label is tested against the net's polygons
    metal = cell.ring_net(ring)
    all_metal = region(cell.layout, cell.cell, MET1).merged()
    texts = metal1_texts(cell.layout, cell.cell)
    names = sorted({text.string for text in texts
                    if any(polygon.inside(text.position()) for polygon in metal.each())})
    if not names:
        strays = []
        for text in texts:
            joined = any(polygon.inside(text.position()) for polygon in all_metal.each())
            strays.append(f"{text.string!r} at {text.position().to_dtype(cell.dbu)} is "
                          + ("on metal1 not joined to it" if joined else "not on metal1"))
        found = "; ".join(strays) if strays else "the cell has no metal1 labels"
        raise RingFault(f"guard ring {cell.at(ring)} is on no labelled net: {found}")
    if len(names) > 1:
        raise RingFault(f"guard ring {cell.at(ring)} net carries labels {names}, which are shorted by it")
    if wanted is not None and names[0] != wanted:
        raise RingFault(f"guard ring {cell.at(ring)} net carries label {names[0]!r}, not {wanted!r}")
    return names[0]


def check_cell(path, cell_name, wanted=None):
    """Return a one-line summary of a passing cell; raise RingFault otherwise."""
    cell = FlatCell(path, cell_name)
    dnwells = sorted(region(cell.layout, cell.cell, DNWELL).merged().each(),
                     key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not dnwells:
        raise RingFault(f"no deep n-well on {DNWELL[0]}/{DNWELL[1]}")

    nets, margins = set(), []
    for number, dnwell in enumerate(dnwells, 1):
        name = cell.at(dnwell) + (f" ({number} of {len(dnwells)})" if len(dnwells) > 1 else "")
        rings = sorted((distance(dnwell, hole), index, polygon)
                       for index, polygon in enumerate(cell.taps.each())
                       for hole in holes_of(polygon) if encloses(hole, dnwell))
        if not rings:
            raise RingFault(explain_missing(cell, dnwell, name))

        # the nearest good ring counts, and when no ring is good the nearest one's fault is reported
        faults = []
        for margin, _, ring in rings:
            try:
                nets.add(judge(cell, ring, wanted))
                margins.append(margin)
                break
            except RingFault as fault:
                faults.append(fault)
        else:
            raise faults[0]

    count = "deep n-well" if len(dnwells) == 1 else f"{len(dnwells)} deep n-well pieces"
    return (f"{count} inside a closed p-tap ring on net {', '.join(repr(net) for net in sorted(nets))}, "
            f"enclosure margin {min(margins) * cell.dbu:.3f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS file written by Magic")
    parser.add_argument("--cell", help="cell name, only with one GDS file (default: the file's stem)")
    parser.add_argument("--net", help="label the guard ring's net must carry")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell is allowed with one GDS file only")

    # an undecided check is a failure, so any error ends as FAIL
    failed = False
    for path in args.gds:
        cell_name = args.cell or Path(path).stem
        try:
            summary = check_cell(path, cell_name, args.net)
        except RingFault as fault:
            print(f"FAIL {cell_name}: {fault}")
            failed = True
            continue
        except Exception as err:
            print(f"FAIL {cell_name}: check could not run: {type(err).__name__}: {err}")
            failed = True
            continue
        print(f"PASS {cell_name}: {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
