from fringetank.cell import Cell, Device, nm
from fringetank.errors import ParameterError
from fringetank.primitives.fingers import device_row
from fringetank.primitives.guardring import draw_ring, ring_width, tap_strip
from fringetank.primitives.resistor import poly_unit
from fringetank.tech.sky130 import RULES

BITS = (1, 2, 4)
RES_MODEL = "res_xhigh_po_0p35"
RES_W = 350          # the width Magic extracts as res_xhigh_po_0p35
RES_PITCH = 600      # poly.2 between heads, li.3 and met1.2 between their covers
LENGTH_OFFSET = 160  # Magic reports a resistor's length as its drawn body plus 0.16 um
CHAIN_INSET = 1000   # from a column's edge to its first and last resistor
STUB_PAD = 320       # metal1 pad under a via1 above a head
BUS_H = 600          # mid-rail bus on metal3
VIA2_PAD = 370       # metal2 pad under a via2: via2.4a on every side
PLATE_TAB = 550      # a decap plate's metal3 below its capm, for the via2 of its node
ROW_GAP = 1200       # from the decap row's top plate to the vss bus under the switch rows
BANK_GAP = 700       # from the drain bars to the bank capacitors: capm.8 with margin
TOP_BAR = 1500       # metal4 above the bank capacitors that joins their top plates
ISLAND = 3000        # column at the left for a second vss tie, from the decaps' metal4 down to the ring
VSS_BUS = 6000       # metal1 to metal4 under the switch rows, where the bank's current returns;
                     # its p-tap strip keeps the switches within 15 um of a tap (LU.2)
NECK = 400           # from the wide bus to the rows' source bars
CONTENT_TO_RING = 1000  # above 0.525 um from the resistors to the p+ tap


def check_capbank(unit, gap, switch_nf, res_l, pullup, divider, ring):
    ring_width(ring)
    for key, value in (("unit", unit), ("gap", gap), ("res_l", res_l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(key, f"{key} must be a number, not {value!r}")
    try:
        unit_nm, gap_nm, res_nm = nm(unit), nm(gap), nm(res_l)
    except ValueError as err:
        raise ParameterError("grid", str(err)) from None
    if unit_nm < RULES["mimcap_width"].nm:
        raise ParameterError("capm.1", f"a unit capacitor of {unit} um is under {RULES['mimcap_width'].value_um} um")
    least = 2 * RULES["m3_over_mimcap"].nm + RULES["mimcap_to_m3"].nm
    if gap_nm < least:
        raise ParameterError("capm.11", f"a gap of {gap} um between units leaves under "
                             f"{RULES['mimcap_to_m3'].value_um} um from a capacitor to the next bit's plate")
    if res_nm - LENGTH_OFFSET <= 0:
        raise ParameterError("res_l", f"a resistor of {res_l} um leaves no body between its heads")
    if not isinstance(switch_nf, int) or isinstance(switch_nf, bool) or switch_nf < 1:
        raise ParameterError("switch_nf", f"switch_nf must be a whole number of at least 1, not {switch_nf!r}")
    if not isinstance(pullup, (tuple, list)) or len(pullup) != len(BITS):
        raise ParameterError("pullup", f"pullup needs one unit count for each of the {len(BITS)} bits")
    for count in pullup:
        if not isinstance(count, int) or isinstance(count, bool) or count < 2 or count % 2:
            raise ParameterError("pullup", "a pull-up is an even number of units, so that both ends sit at "
                                 f"the top, not {count!r}")
    if (not isinstance(divider, (tuple, list)) or len(divider) != 2
            or any(not isinstance(n, int) or isinstance(n, bool) for n in divider)
            or divider[0] != 1 or divider[1] < 1 or divider[1] % 2 == 0):
        raise ParameterError("divider", "the gate divider is 1 unit from the input and an odd number to vss, "
                             f"not {divider!r}")


def resistor(cell, left, length, nets, index):
    """One res_xhigh_po_0p35 unit with its heads; nets = (bottom head, top head)."""
    poly_unit(cell, left, RES_W, length - LENGTH_OFFSET, 90, RULES["m1_over_mcon"].nm)
    cell.devices.append(Device(f"R{index}", RES_MODEL, {"P": nets[0], "M": nets[1], "B": "vss"},
                               {"L": length / 1000, "mult": 1}))


def chain(cell, x, length, nets, start, index):
    """Units in series from nets[0] to nets[-1], the first entered at start ('bottom' or 'top').

    Returns the x of each node's head centre and the side it is on.
    """
    head = RULES["xpc_length"].nm
    height = 2 * head + length - LENGTH_OFFSET
    places = []
    for unit in range(len(nets) - 1):
        left = x + unit * RES_PITCH
        entry = start if unit % 2 == 0 else ("top" if start == "bottom" else "bottom")
        low, high = (nets[unit], nets[unit + 1]) if entry == "bottom" else (nets[unit + 1], nets[unit])
        resistor(cell, left, length, (low, high), index + unit)
        if unit == 0:
            places.append((left + RES_W // 2, entry))
        exit_side = "top" if entry == "bottom" else "bottom"
        places.append((left + RES_W // 2, exit_side))
        if unit + 1 < len(nets) - 1:
            y0 = height - head if exit_side == "top" else 0
            cell.add("m1", left + 60, y0 + 140, left + RES_PITCH + RES_W - 60, y0 + head - 140)
    return places


def stub(cell, x, top, y_to, via2_at=None):
    """From a top head at x up: metal1 to a via1 pad, then metal2 to y_to (and a via2 there)."""
    cell.add("m1", x - 115, top - 300, x + 115, top + 200 + STUB_PAD)
    cell.add("m1", x - STUB_PAD // 2, top + 200, x + STUB_PAD // 2, top + 200 + STUB_PAD)
    cell.add("via1", x - 130, top + 230, x + 130, top + 490)
    cell.add("m2", x - 130, top + 200, x + 130, y_to)
    if via2_at is not None:
        via = RULES["via2_size"].nm
        cell.add("m2", x - VIA2_PAD // 2, via2_at - VIA2_PAD // 2, x + VIA2_PAD // 2, via2_at + VIA2_PAD // 2)
        cell.add("via2", x - via // 2, via2_at - via // 2, x + via // 2, via2_at + via // 2)


def mim(cell, x0, y0, size):
    """One capm square with its contact; metal3 and metal4 are drawn by the caller."""
    cell.add("mimcap", x0, y0, x0 + size, y0 + size)
    cell.add("mimcc", x0 + 200, y0 + 200, x0 + size - 200, y0 + size - 200)


def capbank(name, unit=18.0, gap=2.0, switch_nf=24, switch_w=5.0, switch_l=0.15, res_l=35.0,
            pullup=(20, 10, 6), divider=(1, 11), ring=0.41, kit="sky130A"):
    """Switched MIM coarse bank: 3 bits of 1, 2 and 4 unit capacitors from top to nfet switches.

    Each bit's bottom plates sit on its switch's drain, which a res_xhigh_po pull-up holds at
    the mid-rail node when the switch is off. Two res_xhigh_po dividers from vdd make the
    mid-rail node. Each bank input reaches its switch gate through a res_xhigh_po divider of
    1 unit over divider[1] units. The mid-rail node and each gate have a unit MIM to vss.
    """
    check_capbank(unit, gap, switch_nf, res_l, pullup, divider, ring)
    size, gap_nm, length = nm(unit), nm(gap), nm(res_l)
    pitch = size + gap_nm
    head = RULES["xpc_length"].nm
    height = 2 * head + length - LENGTH_OFFSET
    ports = ["top", "bank[0]", "bank[1]", "bank[2]", "vdd", "vss"]
    cell = Cell(name, ports=ports, params={"unit": unit, "gap": gap, "switch_nf": switch_nf,
                                           "switch_w": switch_w, "switch_l": switch_l, "res_l": res_l,
                                           "pullup": tuple(pullup), "divider": tuple(divider), "ring": ring})

    # COLUMNS: the mid-rail node's, then one a bit
    rows = []
    for bit, units in enumerate(BITS):
        columns = [("vss", "down")]
        for _ in range(switch_nf * units // 2):
            columns += [(f"d{bit}", "up"), ("vss", "down")]
        if switch_nf * units % 2:
            raise ParameterError("switch_nf", "a bit's switch needs an even finger count")
        rows.append(device_row(f"{name}_switch{bit}", "nfet_01v8", switch_w, switch_l, columns,
                               gate=f"g{bit}", body="vss", kit=kit))
    widths = [pitch]
    for bit, units in enumerate(BITS):
        chains = (1 + divider[1] + pullup[bit]) * RES_PITCH + 2 * CHAIN_INSET
        widths.append(max(units * pitch, chains + chains % 10))
    edges = [ISLAND]
    for width in widths:
        edges.append(edges[-1] + width)

    # RESISTORS (row D)
    index = 1
    mids = []
    x = edges[0] + CHAIN_INSET
    quarter = [("vss", "mid"), ("vdd", "mid"), ("vdd", "mid"), ("vss", "mid")]
    for offset, nets in enumerate(quarter):
        resistor(cell, x + offset * RES_PITCH, length, nets, index)
        index += 1
    cell.add("m1", x + 60, height - head + 140, x + 3 * RES_PITCH + RES_W - 60, height - 140)
    cell.add("m1", x + RES_PITCH + 60, 140, x + 2 * RES_PITCH + RES_W - 60, head - 140)
    cell.label("vdd", "m1", x + RES_PITCH + 60, 140, x + 2 * RES_PITCH + RES_W - 60, head - 140)
    mids.append(x + RES_W // 2)
    vss_heads = [x + RES_W // 2, x + 3 * RES_PITCH + RES_W // 2]
    taps = {}
    for bit in range(len(BITS)):
        x0, x1 = edges[bit + 1], edges[bit + 2]
        nets = [f"bank[{bit}]", f"g{bit}"] + [f"a{bit}_{k}" for k in range(1, divider[1])] + ["vss"]
        places = chain(cell, x0 + CHAIN_INSET, length, nets, "bottom", index)
        index += len(nets) - 1
        bx = places[0][0]
        cell.label(f"bank[{bit}]", "m1", bx - 115, 140, bx + 115, head - 140)
        vss_heads.append(places[-1][0])
        gate_x = places[1][0]
        count = pullup[bit]
        start = x1 - CHAIN_INSET - (count - 1) * RES_PITCH - RES_W
        start -= start % 5
        nets = ["mid"] + [f"p{bit}_{k}" for k in range(1, count)] + [f"d{bit}"]
        places = chain(cell, start, length, nets, "top", index)
        index += count
        mids.append(places[0][0])
        taps[bit] = (gate_x, places[-1][0])

    # MID-RAIL BUS (metal3) above the resistors
    bus_y0 = height + 900
    bus_mid = bus_y0 + BUS_H // 2
    for x in mids:
        stub(cell, x, height, bus_mid + VIA2_PAD // 2, via2_at=bus_mid)
    bus_x0, bus_x1 = mids[0] - 300, mids[-1] + 300
    cell.add("m3", bus_x0, bus_y0, bus_x1, bus_y0 + BUS_H)

    # DECAPS (row C): mid-rail node and each gate to vss
    y_c = bus_y0 + BUS_H + max(RULES["mimcap_to_m3"].nm, RULES["bottom_plate_space"].nm + PLATE_TAB) + 300
    margin = RULES["m3_over_mimcap"].nm
    decaps = []
    for column, net in enumerate(["mid", "g0", "g1", "g2"]):
        x0 = edges[column] + gap_nm // 2
        mim(cell, x0, y_c, size)
        plate_y0 = bus_y0 if net == "mid" else y_c - PLATE_TAB
        cell.add("m3", x0 - margin, plate_y0, x0 + size + margin, y_c + size + margin)
        cell.devices.append(Device(f"CD{column}", "cap_mim_m3_1", {"c0": "vss", "c1": net},
                                   {"W": unit, "L": unit, "MF": 1}))
        decaps.append((x0, x0 + size))
    ix = edges[0] - 2500
    cell.add("m4", ix, y_c, decaps[-1][1], y_c + size)

    # SECOND VSS TIE at the left: metal4 to a metal3 island, metal2 and metal1 to the ring
    via, via3 = RULES["via2_size"].nm, RULES["via3_size"].nm
    island_y = y_c + size // 2
    cell.add("m3", ix, island_y - 400, ix + 1500, island_y + 400)
    cell.add("via3", ix + 100, island_y - 160, ix + 100 + via3, island_y + 160)
    cell.add("via2", ix + 1000, island_y - via // 2, ix + 1000 + via, island_y + via // 2)
    cell.add("m2", ix + 900, island_y - 250, ix + 1100 + via, island_y + 250)
    cell.add("via1", ix + 1000, island_y - 130, ix + 1260, island_y + 130)
    cell.add("m1", ix + 970, island_y - 160, ix + 1290, island_y + 160)

    # SWITCHES (row B), each centred in its bit's column
    y_b = y_c + size + margin + ROW_GAP + VSS_BUS + 1000
    via1 = RULES["via1_size"].nm
    placed = {}
    for bit, row in enumerate(rows):
        x0, x1 = edges[bit + 1], edges[bit + 2]
        rx0, _, rx1, _ = row.bbox()
        rx = (x0 + x1 - (rx1 - rx0)) // 2 - rx0
        rx -= rx % 5
        cell.place(row, f"switch{bit}", rx, y_b, {f"g{bit}": f"g{bit}", "vss": "vss", f"d{bit}": f"d{bit}"})
        placed[bit] = (rx + rx0, rx + rx1)
        bars = row.params["bars"]
        gate_x, drain_x = taps[bit]
        gx0, gy0, gx1, gy1 = bars["gate"]
        middle = y_b + (gy0 + gy1) // 2
        middle -= middle % 5
        stub(cell, gate_x, height, middle + 160, via2_at=y_c - PLATE_TAB + 220)
        cell.add("m1", gate_x - 160, middle - 160, gate_x + 160, middle + 160)
        cell.add("via1", gate_x - via1 // 2, middle - via1 // 2, gate_x + via1 // 2, middle + via1 // 2)
        cell.add("m1", gate_x, y_b + gy0, rx + gx0 + 5, y_b + gy1)
        tx0, ty0, tx1, ty1 = bars["top"]
        stub(cell, drain_x, height, y_b + ty1)
        cell.add("m2", rx + tx1 - 5, y_b + ty0, drain_x + 130, y_b + ty1)
        cell.add("via2", rx + tx0 + 45, y_b + ty0 + 10, rx + tx1 - 45, y_b + ty1 - 10)

    # BANK CAPACITORS (row A), each bit's plate down over its switch's drain bar
    y_a = y_b + rows[0].params["bars"]["top"][3] + BANK_GAP
    first = last = None
    unit_index = 0
    for bit, units in enumerate(BITS):
        x0 = edges[bit + 1] + gap_nm // 2
        for k in range(units):
            mim(cell, x0 + k * pitch, y_a, size)
            cell.devices.append(Device(f"C{unit_index}", "cap_mim_m3_1", {"c0": "top", "c1": f"d{bit}"},
                                       {"W": unit, "L": unit, "MF": 1}))
            unit_index += 1
        bar_y0 = y_b + rows[bit].params["bars"]["top"][1]
        cell.add("m3", x0 - margin, bar_y0 - 90, x0 + (units - 1) * pitch + size + margin, y_a + size + margin)
        first = x0 if first is None else first
        last = x0 + (units - 1) * pitch + size
    cell.add("m4", first, y_a, last, y_a + size + TOP_BAR)
    cell.label("top", "m4", first, y_a + size + 200, last, y_a + size + TOP_BAR - 200)

    # GUARD RING on vss, with the switch sources, resistor ends and vss stack tied to it
    x0, y0, x1, y1 = cell.bbox()
    x0, y0, x1, y1 = x0 - CONTENT_TO_RING, y0 - CONTENT_TO_RING, x1 + CONTENT_TO_RING, y1 + CONTENT_TO_RING
    x0 -= x0 % 5
    y0 -= y0 % 5
    x1 += -x1 % 5
    y1 += -y1 % 5
    bx0, by0, bx1, by1 = rows[0].params["bars"]["bottom"]
    cell.add("m1", x0 - 100, y_b + by0, x1 + 100, y_b + by1)

    # VSS BUS under the switch rows: metal1 to metal4, joined to the decaps' metal4
    bus_top = y_b + by0 - NECK
    bus_low = bus_top - VSS_BUS
    cell.add("m1", x0 - 100, bus_low, x1 + 100, bus_top)
    cell.add("m3", x0, bus_low + 200, x1, bus_low + 5000)
    cell.add("via3", x0 + 200, bus_low + 3700, x1 - 200, bus_low + 4900)
    cell.add("m4", x0, y_c, x1, bus_low + 5000)
    for bit in range(len(BITS)):
        gate_x, drain_x = taps[bit]
        sx0, sx1 = gate_x + 600, drain_x - 600
        sx0 -= sx0 % 5
        sx1 -= sx1 % 5
        cell.add("m2", sx0, bus_low + 200, sx1, bus_low + 3400)
        cell.add("via1", sx0 + 100, bus_low + 300, sx1 - 100, bus_low + 1500)
        cell.add("via2", sx0 + 100, bus_low + 1900, sx1 - 100, bus_low + 3300)
        # necks from the bus to the row's source bar: met1.3a keeps wide metal 0.28 um from the rows
        rx0, rx1 = placed[bit]
        for x in range(rx0 + 200, rx1 - 700, 2500):
            cell.add("m1", x, bus_top - 100, x + 500, y_b + by0 + 100)
    middle = (first + last) // 2
    middle -= middle % 5
    cell.label("vss", "m4", middle - 500, bus_low + 3900, middle + 500, bus_low + 4700)
    strip = tap_strip(cell, "ptap", x0, x1, bus_top - 1200, ring_width(ring))
    edge = RULES["m1_over_mcon"].nm
    for x in (x0, x1):
        cell.add("li", x - 100, strip[1] + edge, x + 100, strip[3] - edge)
    for x in vss_heads:
        cell.add("m1", x - 115, y0 - 100, x + 115, 300)
    cell.add("m1", x0 - 100, island_y - 160, ix + 1290, island_y + 160)
    draw_ring(cell, "ptap", x0, y0, x1, y1, ring_width(ring), "vss", label=False)
    return cell
