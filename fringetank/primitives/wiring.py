from fringetank.primitives.resistor import poly_unit
from fringetank.tech.sky130 import RULES

# cut as Magic draws it, pad below, pad above
VIAS = {
    "via1": ("m1", "m2", 260, 320, 320),
    "via2": ("m2", "m3", 280, 370, 500),
    "via3": ("m3", "m4", 320, 500, 500),
}
STACK = ["m1", "m2", "m3", "m4"]
LENGTH_OFFSET = 160  # Magic reports a resistor's length as its drawn body plus 0.16 um


def snap(value):
    return value - value % 5


def square(cell, layer, x, y, size):
    half = snap(size // 2)
    cell.add(layer, x - half, y - half, x - half + size, y - half + size)


def via(cell, kind, x, y):
    """One via centred near (x, y) with its pads; x and y are snapped to the grid."""
    below, above, cut, pad_below, pad_above = VIAS[kind]
    x, y = snap(x), snap(y)
    square(cell, below, x, y, pad_below)
    square(cell, kind, x, y, cut)
    square(cell, above, x, y, pad_above)


def stack(cell, x, y, low, high):
    """Vias from layer low up to layer high at one point."""
    first, last = STACK.index(low), STACK.index(high)
    if first > last:
        first, last = last, first
    for index in range(first, last):
        via(cell, f"via{index + 1}", x, y)


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire of the given width between two points on one axis."""
    half = snap(width // 2)
    if y0 == y1:
        cell.add(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 - half + width)
    elif x0 == x1:
        cell.add(layer, x0 - half, min(y0, y1) - half, x0 - half + width, max(y0, y1) + half)
    else:
        raise ValueError(f"a {layer} wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")


def path(cell, layer, points, width):
    """Straight wires through a list of points, each leg on one axis."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        wire(cell, layer, x0, y0, x1, y1, width)


def mim(cell, x0, y0, side):
    """A capm square with its contact, the bottom plate on metal3 and the top plate on metal4.

    Returns the bottom plate's box.
    """
    margin = RULES["m3_over_mimcap"].nm
    inset = 200
    cell.add("mimcap", x0, y0, x0 + side, y0 + side)
    cell.add("mimcc", x0 + inset, y0 + inset, x0 + side - inset, y0 + side - inset)
    cell.add("m4", x0, y0, x0 + side, y0 + side)
    plate = (x0 - margin, y0 - margin, x0 + side + margin, y0 + side + margin)
    cell.add("m3", *plate)
    return plate


def resistor(cell, x, y, width, length, mcon_inset):
    """A vertical res_xhigh_po body of the extracted length, heads at y and above.

    Returns the centres of the bottom and top heads' metal1.
    """
    head = RULES["xpc_length"].nm
    body = length - LENGTH_OFFSET
    poly_unit(cell, x, width, body, mcon_inset, RULES["m1_over_mcon"].nm, bottom=y)
    centre = x + width // 2
    return (centre, y + head // 2), (centre, y + head + body + head // 2)


def resistor_across(cell, x, y, width, length, mcon_inset):
    """A horizontal res_xhigh_po body of the extracted length, heads at x and to the right.

    Returns the centres of the left and right heads' metal1.
    """
    head = RULES["xpc_length"].nm
    body = length - LENGTH_OFFSET
    over = RULES["m1_over_mcon_one_way"].nm
    side = RULES["m1_over_mcon"].nm
    cell.add("xres", x + head, y, x + head + body, y + width)
    for x0 in (x, x + head + body):
        cell.add("xpc", x0, y, x0 + head, y + width)
        cell.add("li", x0, y, x0 + head, y + width)
        cell.add("mcon", x0 + 200, y + mcon_inset, x0 + head - 200, y + width - mcon_inset)
        cell.add("m1", x0 + 200 - over, y + mcon_inset - side, x0 + head - 200 + over, y + width - mcon_inset + side)
    middle = y + width // 2
    return (x + head // 2, middle), (x + head + body + head // 2, middle)
