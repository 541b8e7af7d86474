from fringetank.cell import Cell, Device, nm
from fringetank.errors import ParameterError
from fringetank.primitives.fingers import device_row
from fringetank.primitives.guardring import draw_ring, ring_width
from fringetank.primitives.resistor import poly_unit
from fringetank.tech.sky130 import RULES

WIDTHS = {1.41: "res_xhigh_po_1p41"}   # widths Magic extracts by name
LENGTH_OFFSET = 160   # Magic reports a resistor's length as its drawn body plus 0.16 um
UNIT_SPACE = 500      # between units: poly.2 for the heads, met1.2 for their covers
STRAP = 260           # metal1 tap strap, one via1 wide
SIDE = 400            # from a tap strap to a switch row
ROWS_ABOVE = 1500     # from the top heads to the switch rows' lowest shapes: poly.9 and rpm spacing
CONTENT_TO_RING = 700  # above 0.525 um from the resistors to n+ tap
BITS = (1, 2, 4)


def check_trim(w, l, top, bottom, switch_w, switch_l, switch_nf, ring):
    if w not in WIDTHS:
        raise ParameterError("w", f"res_xhigh_po width {w!r} is not one of {sorted(WIDTHS)}")
    ring_width(ring)
    for key, value in (("l", l), ("switch_w", switch_w), ("switch_l", switch_l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(key, f"{key} must be a number, not {value!r}")
    for key, value in (("top", top), ("bottom", bottom), ("switch_nf", switch_nf)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ParameterError(key, f"{key} must be a whole number of at least 1, not {value!r}")
    if switch_nf % 2:
        raise ParameterError("switch_nf", "a switch needs an even finger count, so that both ends go down")
    try:
        body = nm(l) - LENGTH_OFFSET
    except ValueError as err:
        raise ParameterError("grid", str(err)) from None
    if body <= 0:
        raise ParameterError("l", f"a unit of length {l} um leaves no resistor body between its heads")


def joined_length(w, l, count):
    """Length in um of one res_xhigh_po body with the kit's resistance of count units of length l.

    The kit's model gives a body rsheet (leff - 0.0592) / weff and a head of 188.2 / (weff + 1.41)
    at each end (sky130_fd_pr__res_xhigh_po.model.spice), so a joined body adds back the heads of
    its inner ends as length.
    """
    weff = w - 0.056
    heads = 2 * 188.2 / (weff + 1.41) * weff / 2000.0
    length = 0.0592 + count * (l - 0.0592) + (count - 1) * heads
    return round(round(length / 0.005) * 0.005, 3)


def trim(name, w=1.41, l=2.5, top=1, bottom=5, switch_w=5.0, switch_l=0.15, switch_nf=8, ring=0.41,
         joined=False, kit="sky130A"):
    """Reference trim string: res_xhigh_po units from a down to b, 3 binary bits with pfet bypasses.

    From a: top fixed units, then the 4, 2 and 1 unit bits, then the bottom fixed units.
    A low trim bit turns its pfet on and bypasses its segment. Every unit and switch sits in
    one n-well on vdd. Joined, each segment is one body of the units' resistance, which ngspice
    evaluates once instead of once a unit.
    """
    check_trim(w, l, top, bottom, switch_w, switch_l, switch_nf, ring)
    width, head = nm(w), RULES["xpc_length"].nm
    cell = Cell(name, ports=["a", "b", "trim[0]", "trim[1]", "trim[2]", "vdd"],
                params={"w": w, "l": l, "top": top, "bottom": bottom, "switch_w": switch_w,
                        "switch_l": switch_l, "switch_nf": switch_nf, "ring": ring, "joined": joined})

    # NODES ALONG THE STRING, a body between each pair
    if joined:
        counts = [top, 4, 2, 1, bottom]
        lengths = [joined_length(w, l, count) for count in counts]
        taps = {1: "n3", 2: "n2", 3: "n1", 4: "n0"}
    else:
        lengths = [l] * (top + sum(BITS) + bottom)
        taps = {top: "n3", top + 4: "n2", top + 6: "n1", top + 7: "n0"}
    units = len(lengths)
    bodies = [nm(length) - LENGTH_OFFSET for length in lengths]
    height = 2 * head + max(bodies)
    position = {net: index for index, net in taps.items()}
    nodes = ["a"] + [taps.get(index, f"r{index}") for index in range(1, units)] + ["b"]

    # ROW OF UNITS, WIDENED AT THE TAPS
    template = device_row(f"{name}_switch", "pfet_01v8", switch_w, switch_l,
                          [("lo", "down"), ("hi", "up")] * (switch_nf // 2) + [("lo", "down")],
                          gate="g", body="vdd", kit=kit)
    footprint = template.bbox()[2] - template.bbox()[0]
    least = STRAP + 2 * SIDE + footprint
    x = 0
    lefts = []
    tap_x = {}
    for index in range(units):
        lefts.append(x)
        x += width
        if index + 1 in taps:
            space = UNIT_SPACE
            if tap_x:
                space = max(space, 2 * (least + max(tap_x.values()) + STRAP // 2 - x) + 10)
            strap = x + space // 2 - STRAP // 2
            tap_x[index + 1] = strap - strap % 5
            x += space
        else:
            x += UNIT_SPACE

    # UNITS, HEADS AND BRIDGES
    over = RULES["m1_over_mcon_one_way"].nm
    for index, left in enumerate(lefts):
        right = left + width
        body = bodies[index]
        poly_unit(cell, left, width, body, 200, over)
        cell.devices.append(Device(f"R{index + 1}", WIDTHS[w], {"P": nodes[index], "M": nodes[index + 1],
                                                                "B": "vdd"}, {"L": lengths[index], "mult": 1}))
        if index + 1 < units:
            y0 = head + body if index % 2 == 0 else 0
            y1 = head + bodies[index + 1] if index % 2 == 0 else 0
            if y0 == y1:
                cell.add("m1", right - 200 + over, y0 + 200 - over, lefts[index + 1] + 200, y0 + head - 200 + over)
            else:
                # heads at two heights: each runs to the tap strap between them
                strap = tap_x[index + 1]
                cell.add("m1", right - 200 + over, y0 + 200 - over, strap + STRAP, y0 + head - 200 + over)
                cell.add("m1", strap, y1 + 200 - over, lefts[index + 1] + 200, y1 + head - 200 + over)
    first, last = lefts[0], lefts[-1]
    ends = {"a": (first, 0), "b": (last, head + bodies[-1] if units % 2 else 0)}
    for port, (left, y0) in ends.items():
        cell.label(port, "m1", left + 200, y0 + 200, left + width - 200, y0 + head - 200)

    # SWITCH ROWS ABOVE THE STRING
    row_y = height + ROWS_ABOVE - template.bbox()[1]
    order = [(2, position["n3"], position["n2"]), (1, position["n2"], position["n1"]),
             (0, position["n1"], position["n0"])]
    strap_top = {}
    for bit, high, low in order:
        row = device_row(f"{name}_switch{bit}", "pfet_01v8", switch_w, switch_l,
                         [(taps[low], "down"), (taps[high], "up")] * (switch_nf // 2) + [(taps[low], "down")],
                         gate=f"trim[{bit}]", body="vdd", kit=kit)
        row_x = tap_x[high] + STRAP + SIDE
        row_x -= row_x % 5
        cell.place(row, f"switch{bit}", row_x, row_y,
                   {f"trim[{bit}]": f"trim[{bit}]", taps[low]: taps[low], taps[high]: taps[high], "vdd": "vdd"})
        bars = row.params["bars"]
        gx0, gy0, gx1, gy1 = bars["gate"]
        cell.label(f"trim[{bit}]", "m1", row_x + gx0, row_y + gy0, row_x + gx1, row_y + gy1)

        # high tap: metal2 top bar out to the left strap
        tx0, ty0, tx1, ty1 = bars["top"]
        strap = tap_x[high]
        cell.add("m2", strap - 30, row_y + ty0, row_x + tx0 + 5, row_y + ty1)
        middle = row_y + (ty0 + ty1) // 2
        middle -= middle % 5
        cell.add("via1", strap, middle - 130, strap + STRAP, middle + 130)
        strap_top[high] = max(strap_top.get(high, 0), middle + 160)

        # low tap: metal1 bottom bar out to the right strap
        bx0, by0, bx1, by1 = bars["bottom"]
        cell.add("m1", row_x + bx1 - 5, row_y + by0, tap_x[low] + 5, row_y + by1)
        strap_top[low] = max(strap_top.get(low, 0), row_y + by1)

    # TAP STRAPS
    for index, strap in tap_x.items():
        at_top = (index - 1) % 2 == 0
        y0 = head + min(bodies[index - 1:index + 1]) + 200 - over if at_top else 200 - over
        cell.add("m1", strap, y0, strap + STRAP, strap_top[index])

    # N-WELL AND N-TAP RING
    x0, y0, x1, y1 = cell.bbox()
    x0, y0, x1, y1 = x0 - CONTENT_TO_RING, y0 - CONTENT_TO_RING, x1 + CONTENT_TO_RING, y1 + CONTENT_TO_RING
    cell.add("nwell", x0, y0, x1, y1)
    draw_ring(cell, "ntap", x0, y0, x1, y1, nm(ring), "vdd")
    return cell
