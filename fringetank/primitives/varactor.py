from fringetank.cell import Cell
from fringetank.primitives.fingers import finger_row
from fringetank.primitives.guardring import ring_width
from fringetank.primitives.wells import isolated_well


def varactor(name, w=5.0, l=1.0, nf=12, ring=0.41, kit="sky130A"):
    """Inversion-mode varactor: nfet_01v8 fingers in an isolated p-well inside deep n-well.

    Gate to the gate port, every source and drain to channel, the isolated p-well to body
    through a p-tap ring, the deep n-well to vdd through an n-tap ring, and a p-tap guard
    ring on vss around the whole cell.
    """
    ring_nm = ring_width(ring)
    row = finger_row(f"{name}_row", "nfet_01v8", w, l, nf, 1, kit=kit)

    cell = Cell(name, ports=["gate", "channel", "body", "vdd", "vss"],
                params={"w": w, "l": l, "nf": nf, "ring": ring})
    cell.place(row, "row", 0, 0, {"gate": "gate", "channel": "channel", "body": "body"})
    for label in row.labels:
        cell.labels.append(label)
    isolated_well(cell, row.bbox(), ring_nm, "body")
    return cell
