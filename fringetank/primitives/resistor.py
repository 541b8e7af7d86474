from fringetank.tech.sky130 import RULES


def poly_unit(cell, left, width, body, mcon_inset, m1_side, bottom=0):
    """One res_xhigh_po unit: the body and, at both ends, an xpc head under li, mcon and metal1.

    The mcon sits mcon_inset in from the head's sides and 0.2 um in from its ends; metal1
    covers it by m1_side at the sides and by met1.5's one-way overlap at the ends.
    """
    head = RULES["xpc_length"].nm
    over = RULES["m1_over_mcon_one_way"].nm
    right = left + width
    cell.add("xres", left, bottom + head, right, bottom + head + body)
    for y0 in (bottom, bottom + head + body):
        cell.add("xpc", left, y0, right, y0 + head)
        cell.add("li", left, y0, right, y0 + head)
        cell.add("mcon", left + mcon_inset, y0 + 200, right - mcon_inset, y0 + head - 200)
        cell.add("m1", left + mcon_inset - m1_side, y0 + 200 - over, right - mcon_inset + m1_side,
                 y0 + head - 200 + over)
