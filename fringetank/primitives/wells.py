from fringetank.errors import ParameterError
from fringetank.primitives.guardring import draw_ring
from fringetank.tech.sky130 import RULES

ROW_TO_BODY = 600    # clears diff/tap.3, poly.5, li.3 and met1.2 with margin
BODY_TO_NWELL = 500  # above diff/tap.11 and diff/tap.9
NWELL_TO_GUARD = 500  # above diff/tap.11
HOLE_INSIDE_DNWELL = 1100  # above nwell.5a (1.03 um)
NWELL_OUTSIDE_DNWELL = 450  # above nwell.5a (0.4 um)


def isolated_well(cell, inner, ring_nm, body, label_body=True):
    """Wrap the box inner in an isolated p-well and return the body ring's opening.

    The p-well is tied to body through a p-tap ring, the deep n-well under it to vdd through
    an n-tap ring on the n-well ring, and a p-tap guard ring on vss encloses it all.
    """
    x0, y0, x1, y1 = inner

    # BODY RING
    x0, y0, x1, y1 = x0 - ROW_TO_BODY, y0 - ROW_TO_BODY, x1 + ROW_TO_BODY, y1 + ROW_TO_BODY
    opening = (x0, y0, x1, y1)
    x0, y0, x1, y1 = draw_ring(cell, "ptap", x0, y0, x1, y1, ring_nm, body, label=label_body)

    # ISOLATED P-WELL AND DEEP N-WELL
    hx0, hy0, hx1, hy1 = x0 - BODY_TO_NWELL, y0 - BODY_TO_NWELL, x1 + BODY_TO_NWELL, y1 + BODY_TO_NWELL
    cell.add("pwell", hx0, hy0, hx1, hy1)
    dx0, dy0, dx1, dy1 = (hx0 - HOLE_INSIDE_DNWELL, hy0 - HOLE_INSIDE_DNWELL,
                          hx1 + HOLE_INSIDE_DNWELL, hy1 + HOLE_INSIDE_DNWELL)
    if min(dx1 - dx0, dy1 - dy0) < RULES["dnwell_width"].nm:
        raise ParameterError("dnwell.2", "deep n-well narrower than 3 um")
    cell.add("dnwell", dx0, dy0, dx1, dy1)

    # N-TAP RING ON THE N-WELL RING
    nwell_width = HOLE_INSIDE_DNWELL + NWELL_OUTSIDE_DNWELL
    tap_inset = (nwell_width - ring_nm) // 2
    tap_inset -= tap_inset % 5
    if tap_inset < RULES["nwell_over_ntap"].nm:
        raise ParameterError("diff/tap.10", f"ring width {ring_nm / 1000} um leaves the n-tap too close to "
                             "the n-well edge")
    draw_ring(cell, "ntap", hx0 - tap_inset, hy0 - tap_inset, hx1 + tap_inset, hy1 + tap_inset,
              ring_nm, "vdd")
    nx0, ny0, nx1, ny1 = dx0 - NWELL_OUTSIDE_DNWELL, dy0 - NWELL_OUTSIDE_DNWELL, \
        dx1 + NWELL_OUTSIDE_DNWELL, dy1 + NWELL_OUTSIDE_DNWELL
    cell.add("nwell", nx0, ny0, nx1, hy0)
    cell.add("nwell", nx0, hy1, nx1, ny1)
    cell.add("nwell", nx0, hy0, hx0, hy1)
    cell.add("nwell", hx1, hy0, nx1, hy1)

    # GUARD RING
    gx0, gy0, gx1, gy1 = nx0 - NWELL_TO_GUARD, ny0 - NWELL_TO_GUARD, nx1 + NWELL_TO_GUARD, ny1 + NWELL_TO_GUARD
    draw_ring(cell, "ptap", gx0, gy0, gx1, gy1, ring_nm, "vss")
    return opening
