from fringetank.cell import Cell, nm
from fringetank.errors import ParameterError
from fringetank.primitives.fingers import device_row
from fringetank.primitives.guardring import draw_ring, ring_width

ROW_SPACE = 1300   # second row above the first one's gate bar: poly.2 to the dummy pads, met1.2 to its bar
STRAP = 260        # metal2 strap width, one via1
STRAP_SPACE = 340  # from the row's end to a side strap
ROW_TO_RING = 600  # clears diff/tap.3, poly.5, li.3 and met1.2 with margin


def pairs(ratio, first_row):
    """Drains of one row, left to right: the reference pair near the middle."""
    left = (ratio + 1) // 2 if first_row else ratio // 2
    return ["out"] * left + ["in"] + ["out"] * (ratio - left)


def mirror(name, w=6.0, l=5.0, ratio=8, dummies=1, ring=0.41, kit="sky130A"):
    """Common-centroid nfet_01v8 current mirror in two rows, 1 to ratio.

    Every unit is a pair of fingers on one drain column. The reference has one unit in each
    row, and the output has ratio units, split so that both centroids fall at the middle.
    """
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise ParameterError("ratio", f"ratio must be a whole number of at least 1, not {ratio!r}")
    ring_nm = ring_width(ring)

    cell = Cell(name, ports=["in", "out", "vss"],
                params={"w": w, "l": l, "ratio": ratio, "dummies": dummies, "ring": ring})
    rows = []
    for index, first_row in enumerate((True, False)):
        columns = [("vss", "down")]
        for drain in pairs(ratio, first_row):
            columns += [(drain, "gate" if drain == "in" else "up"), ("vss", "down")]
        rows.append(device_row(f"{name}_row{index + 1}", "nfet_01v8", w, l, columns, gate="in", body="vss",
                               dummies=dummies, kit=kit))
    dy = nm(w) + ROW_SPACE
    for index, row in enumerate(rows):
        cell.place(row, f"row{index + 1}", 0, index * dy, {"in": "in", "vss": "vss", "out": "out"})

    # GATE BARS TO THE LEFT STRAP
    left1 = -STRAP_SPACE - STRAP
    for index, row in enumerate(rows):
        x0, y0, x1, y1 = row.params["bars"]["gate"]
        y0, y1 = y0 + index * dy, y1 + index * dy
        middle = (y0 + y1) // 2
        middle -= middle % 5
        cell.add("m1", left1 - 30, y0, x0 + 5, y1)
        cell.add("m1", left1 - 30, middle - 130, left1 + STRAP + 30, middle + 130)
        cell.add("via1", left1, middle - 130, left1 + STRAP, middle + 130)
        if index == 0:
            low = middle - 160
            cell.label("in", "m1", x0, y0, x0 + 200, y1)
        else:
            high = middle + 160
    cell.add("m2", left1, low, left1 + STRAP, high)

    # OUTPUT BARS TO THE RIGHT STRAP
    right = max(row.bbox()[2] for row in rows)
    right0 = right + STRAP_SPACE
    for index, row in enumerate(rows):
        x0, y0, x1, y1 = row.params["bars"]["top"]
        cell.add("m2", x1 - 5, y0 + index * dy, right0 + STRAP, y1 + index * dy)
    bottom = rows[0].params["bars"]["top"][1]
    top = rows[1].params["bars"]["top"][3] + dy
    cell.add("m2", right0, bottom, right0 + STRAP, top)
    cell.label("out", "m2", right0, bottom, right0 + STRAP, top)

    # GUARD RING
    x0, y0, x1, y1 = cell.bbox()
    x0, y0, x1, y1 = x0 - ROW_TO_RING, y0 - ROW_TO_RING, x1 + ROW_TO_RING, y1 + ROW_TO_RING
    for index, row in enumerate(rows):
        bx0, by0, bx1, by1 = row.params["bars"]["bottom"]
        cell.add("m1", x0 - 100, by0 + index * dy, x1 + 100, by1 + index * dy)
    draw_ring(cell, "ptap", x0, y0, x1, y1, ring_nm, "vss")
    return cell
