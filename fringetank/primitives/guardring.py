from fringetank.cell import Cell, nm, snap_up
from fringetank.errors import ParameterError
from fringetank.tech.sky130 import RULES, check_kit

KINDS = {"ptap": ("psd", "psc"), "ntap": ("nsd", "nsc")}


def ring_width_min():
    return RULES["licon_size"].nm + 2 * RULES["tap_over_licon_one_way"].nm


def ring_width(ring):
    """A cell's ring width parameter in nm, refused off the grid or under licon.7."""
    if not isinstance(ring, (int, float)) or isinstance(ring, bool):
        raise ParameterError("ring", f"ring must be a number, not {ring!r}")
    try:
        ring_nm = nm(ring)
    except ValueError as err:
        raise ParameterError("grid", str(err)) from None
    if ring_nm < ring_width_min():
        raise ParameterError("licon.7", f"ring width {ring} um is under {ring_width_min() / 1000:.3f} um")
    return ring_nm


def nwell_margin(width):
    """N-well enclosure of an n-tap ring, grown where the ring alone would be under nwell.1."""
    margin = RULES["nwell_over_ntap"].nm
    short = RULES["nwell_width"].nm - (width + 2 * margin)
    if short > 0:
        margin += snap_up(-(-short // 2))
    return margin


def check_ring(kind, inner_w, inner_h, width):
    if kind not in KINDS:
        raise ParameterError("kind", f"ring kind {kind!r} is not one of {sorted(KINDS)}")
    if width < ring_width_min():
        raise ParameterError("licon.7", f"ring width {width / 1000:.3f} um is under "
                             f"{ring_width_min() / 1000:.3f} um (contact plus tap overlap on both sides)")
    smallest = RULES["m1_space"].nm
    if min(inner_w, inner_h) < smallest:
        raise ParameterError("met1.2", f"ring opening {inner_w / 1000:.3f} x {inner_h / 1000:.3f} um "
                             f"is under the metal1 spacing {smallest / 1000:.3f} um")


def frame(cell, layer, x0, y0, x1, y1, width):
    """Four rectangles of one layer around the opening (x0, y0)-(x1, y1)."""
    cell.add(layer, x0 - width, y0 - width, x1 + width, y0)
    cell.add(layer, x0 - width, y1, x1 + width, y1 + width)
    cell.add(layer, x0 - width, y0, x0, y1)
    cell.add(layer, x1, y0, x1 + width, y1)


def tap_layers(kind, width):
    """Layers, contact size, overlaps and the contact's inset across a tap of this width."""
    tap, contact = KINDS[kind]
    licon = RULES["licon_size"].nm
    inset = (width - licon) // 2
    inset -= inset % 5
    return (tap, contact, licon, RULES["li_over_licon_one_way"].nm, RULES["m1_over_mcon_one_way"].nm,
            inset)


def draw_ring(cell, kind, x0, y0, x1, y1, width, net, label=True):
    """Draw a tap ring with contacts to metal1 around the opening; return its outer edge.

    The ring's corner carries the net's port label unless label is False (the cell labels the
    net where its current leaves).
    """
    check_ring(kind, x1 - x0, y1 - y0, width)
    tap, contact, licon, li_over, m1_over, inset = tap_layers(kind, width)

    frame(cell, tap, x0, y0, x1, y1, width)
    cx0, cy0, cx1, cy1 = x0 - width + inset, y0 - width + inset, x1 + width - inset, y1 + width - inset
    frame(cell, contact, cx0 + licon, cy0 + licon, cx1 - licon, cy1 - licon, licon)
    frame(cell, "li", cx0 + licon + li_over, cy0 + licon + li_over,
          cx1 - licon - li_over, cy1 - licon - li_over, licon + 2 * li_over)
    frame(cell, "mcon", cx0 + licon, cy0 + licon, cx1 - licon, cy1 - licon, licon)
    frame(cell, "m1", cx0 + licon + m1_over, cy0 + licon + m1_over,
          cx1 - licon - m1_over, cy1 - licon - m1_over, licon + 2 * m1_over)
    if kind == "ntap":
        margin = nwell_margin(width)
        frame(cell, "nwell", x0 + margin, y0 + margin, x1 - margin, y1 - margin, width + 2 * margin)
    if label and net in cell.ports:
        cell.label(net, "m1", cx0 - m1_over, cy0 - m1_over, cx0 + licon + m1_over, cy0 + licon + m1_over)
    outer = width + (nwell_margin(width) if kind == "ntap" else 0)
    return x0 - outer, y0 - outer, x1 + outer, y1 + outer


def tap_strip(cell, kind, x0, x1, y0, width):
    """A straight tap strip from x0 to x1 with contacts up to metal1; returns its metal1 box."""
    tap, contact, licon, li_over, m1_over, inset = tap_layers(kind, width)
    cy0, cy1 = y0 + inset, y0 + inset + licon
    cell.add(tap, x0, y0, x1, y0 + width)
    cell.add(contact, x0 + inset, cy0, x1 - inset, cy1)
    cell.add("li", x0 + inset - li_over, cy0, x1 - inset + li_over, cy1)
    cell.add("mcon", x0 + inset, cy0, x1 - inset, cy1)
    box = (x0 + inset - m1_over, cy0 - RULES["m1_over_mcon"].nm, x1 - inset + m1_over, cy1 + RULES["m1_over_mcon"].nm)
    cell.add("m1", *box)
    return box


def guardring(name, kind="ptap", inner_w=5.0, inner_h=5.0, width=0.41, kit="sky130A"):
    """A closed p-tap or n-tap ring with one tie pin."""
    check_kit(kit)
    for key, value in (("inner_w", inner_w), ("inner_h", inner_h), ("width", width)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(key, f"{key} must be a number, not {value!r}")
    try:
        inner_w_nm, inner_h_nm, width_nm = nm(inner_w), nm(inner_h), nm(width)
    except ValueError as err:
        raise ParameterError("grid", str(err)) from None
    check_ring(kind, inner_w_nm, inner_h_nm, width_nm)
    cell = Cell(name, ports=["tie"],
                params={"kind": kind, "inner_w": inner_w, "inner_h": inner_h, "width": width})
    draw_ring(cell, kind, 0, 0, inner_w_nm, inner_h_nm, width_nm, "tie")
    return cell
