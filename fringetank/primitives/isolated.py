from fringetank.cell import Cell
from fringetank.errors import ParameterError
from fringetank.primitives.fingers import device_row
from fringetank.primitives.guardring import ring_width
from fringetank.primitives.wells import isolated_well
from fringetank.tech.sky130 import check_kit

BAR_REACH = 100  # source bar into the body ring's metal1


def isolated_fet(name, w=5.0, l=0.15, nf=20, ring=0.41, kit="sky130A"):
    """nfet_01v8 fingers in an isolated p-well inside deep n-well, the body tied to the source.

    Source columns drop to the metal1 bar below the row and drain columns rise to the metal2
    bar above it, with a source column at each end, so nf must be even.
    """
    check_kit(kit)
    if not isinstance(nf, int) or isinstance(nf, bool):
        raise ParameterError("nf", f"nf must be a whole number, not {nf!r}")
    if nf < 2 or nf % 2:
        raise ParameterError("nf", f"source columns at both ends need an even finger count of at least 2, "
                             f"not {nf}")
    ring_nm = ring_width(ring)
    columns = [("source", "down")] + [("drain", "up"), ("source", "down")] * (nf // 2)
    row = device_row(f"{name}_row", "nfet_01v8", w, l, columns, gate="gate", body="source", kit=kit)

    cell = Cell(name, ports=["drain", "gate", "source", "vdd", "vss"],
                params={"w": w, "l": l, "nf": nf, "ring": ring})
    cell.place(row, "row", 0, 0, {"drain": "drain", "gate": "gate", "source": "source"})
    for label in row.labels:
        if label.net != "gate":
            cell.labels.append(label)

    # GATE LABEL
    # The row labels its whole gate bar, under the drains' metal2. The bar is carried left over
    # the dummy instead, and labelled there, so that a via1 can land on it clear of the drains.
    bars = row.params["bars"]
    gx0, gy0, gx1, gy1 = bars["gate"]
    left = bars["bottom"][0]
    cell.add("m1", left, gy0, gx0 + 5, gy1)
    cell.label("gate", "m1", left, gy0, gx0, gy1)

    # WELLS AND RINGS
    ox0, _, ox1, _ = isolated_well(cell, row.bbox(), ring_nm, "source", label_body=False)

    # SOURCE BAR TO THE BODY RING
    _, by0, _, by1 = bars["bottom"]
    cell.add("m1", ox0 - BAR_REACH, by0, ox1 + BAR_REACH, by1)
    return cell
