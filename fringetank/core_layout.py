"""The VCO core's layout, drawn from the library's primitives with the core's own parameters."""
from fringetank.cell import Cell, nm
from fringetank.core import PORTS, parameters, sections
from fringetank.primitives.capbank import capbank
from fringetank.primitives.fingers import device_row
from fringetank.primitives.guardring import draw_ring
from fringetank.primitives.isolated import isolated_fet
from fringetank.primitives.mirror import mirror
from fringetank.primitives.trim import trim
from fringetank.primitives.varactor import varactor
from fringetank.primitives.wiring import mim, path, resistor, resistor_across, snap, stack, via, wire

RING = 410
NARROW = 350     # res_xhigh_po_0p35
WIDE = 1410      # res_xhigh_po_1p41
STRAP = 400      # signal wires on metal2 and metal3
POWER = 1000     # vdd and vss straps
BUS = 10000      # the tank bus on metal4 above the bank
STOPPER = 5730   # res_xhigh_po_5p73
MIM_GAP = 5000   # between the coupling and fixed capacitors of a section
DECAP_GAP = 2000
ISLAND = 2400      # metal4 island under the via4 of the upper vss plate
ISLAND_GAP = 1500  # from the net's metal4 to the island, above cap2m.11


class Placed:
    """A cell placed in the core: its offset and its bounding box in the core's coordinates."""

    def __init__(self, core, cell, name, x, y, nets):
        x0, y0, _, _ = cell.bbox()
        self.cell, self.dx, self.dy = cell, snap(x - x0), snap(y - y0)
        core.place(cell, name, self.dx, self.dy, nets)
        bx0, by0, bx1, by1 = cell.bbox()
        self.box = (bx0 + self.dx, by0 + self.dy, bx1 + self.dx, by1 + self.dy)

    def at(self, x, y):
        return x + self.dx, y + self.dy

    def label(self, net):
        label = next(label for label in self.cell.labels if label.net == net)
        return label.x0 + self.dx, label.y0 + self.dy, label.x1 + self.dx, label.y1 + self.dy

    def ring(self, net):
        """The metal1 frame of a concentric ring whose corner carries the net's label."""
        x0, y0, _, _ = self.label(net)
        bx0, by0, bx1, by1 = self.box
        return x0, y0, bx1 - (x0 - bx0), by1 - (y0 - by0)

    def bar(self, name):
        x0, y0, x1, y1 = self.cell.params["bars"][name]
        return x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy


def row_cell(name, model, w, l, columns, gate, body):
    """A finger row with its gate bar run out to the left for a via stack."""
    row = device_row(name, model, w, l, columns, gate=gate, body=body)
    x0, y0, x1, y1 = row.params["bars"]["gate"]
    row.add("m1", -610, y0, x0 + 5, y1)
    row.params["gate_via"] = (-450, y0 + 160)
    return row


def drain_column(placed, length, fingers):
    """x of the middle drain column of an isolated device, where a via lands on its metal2 alone."""
    return placed.dx + min(fingers, max(4, 2 * (fingers // 4))) * (nm(length) + 290) + 145


def vco_core_layout(name="vco_core", **changes):
    p = parameters(changes)
    cell = Cell(name, ports=list(PORTS), params=p)

    # BANK
    bank = Placed(cell, capbank(f"{name}_bank", unit=p["bank_unit"], switch_nf=p["bank_switch_fingers"]), "xbank",
                  0, 0, {"top": "tank", "vdd": "vdd", "vss": "vss",
                         **{f"bank[{bit}]": f"bank[{bit}]" for bit in range(3)}})
    _, bank_y0, bank_x1, bank_y1 = bank.box
    inputs = {}
    for bit in range(3):
        x0, y0, x1, y1 = bank.label(f"bank[{bit}]")
        inputs[bit] = ((x0 + x1) // 2, (y0 + y1) // 2)

    # SWITCHES of the tail slices, under the bank's inputs
    switch_top = bank_y0 - 3600
    switches = []
    for bit in range(3):
        columns = [(f"slice{bit}", "down"), ("tail", "up")] * (p["slice_switch_fingers"] // 2)
        row = row_cell(f"{name}_slice_switch{bit}", "nfet_01v8", 5.0, 0.15,
                       columns + [(f"slice{bit}", "down")], f"bank[{bit}]", "vss")
        gx, gy = row.params["gate_via"]
        x = inputs[bit][0] - gx
        placed = Placed(cell, row, f"xswitch{bit}", x + row.bbox()[0], switch_top - (row.bbox()[3] - row.bbox()[1]),
                        {f"bank[{bit}]": f"bank[{bit}]", "tail": "tail", f"slice{bit}": f"slice{bit}", "vss": "vss"})
        switches.append(placed)
        vx, vy = placed.at(gx, gy)
        via(cell, "via1", vx, vy)
        via(cell, "via1", inputs[bit][0], inputs[bit][1])
        wire(cell, "m2", vx, vy, vx, inputs[bit][1], STRAP)

    # SLICES, under their switches
    slice_top = switch_top - 8000
    slices, x = [], 0
    for bit, units in enumerate(p["slices"]):
        columns = [("vss", "down")] + [(f"slice{bit}", "up"), ("vss", "down")] * (2 * units)
        row = row_cell(f"{name}_slice{bit}", "nfet_01v8", p["mirror_w"], p["mirror_l"], columns, "iref", "vss")
        height = row.bbox()[3] - row.bbox()[1]
        placed = Placed(cell, row, f"xslice{bit}", x, slice_top - height,
                        {"iref": "iref", "vss": "vss", f"slice{bit}": f"slice{bit}"})
        slices.append(placed)
        x = placed.box[2] + 2000

        # switch source down to the slice's drains
        sx0, sy0, sx1, sy1 = switches[bit].bar("bottom")
        tx0, ty0, tx1, ty1 = placed.bar("top")
        drop = snap((sx0 + sx1) // 2)
        via(cell, "via1", drop, sy1 - 160)
        mid = snap((switches[bit].box[1] + placed.box[3]) // 2)
        land = snap(min(max(drop, tx0 + 200), tx1 - 200))
        path(cell, "m2", [(drop, sy1 - 160), (drop, mid), (land, mid), (land, ty1 - 150)], STRAP)

    # RING around the slices and their switches, tied up to the bank's ring
    group = [placed.box for placed in switches + slices]
    rx0, ry0 = min(box[0] for box in group) - 1000, min(box[1] for box in group) - 1000
    rx1, ry1 = max(box[2] for box in group) + 1000, max(box[3] for box in group) + 1000
    for placed in slices:
        bx0, by0, bx1, by1 = placed.bar("bottom")
        cell.add("m1", rx0 - 100, by0, rx1 + 100, by1)
    outer = draw_ring(cell, "ptap", rx0, ry0, rx1, ry1, RING, "vss", label=False)
    slice_ring = outer
    for x in (outer[0] + 2000, (outer[0] + outer[2]) // 2, outer[2] - 2000):
        wire(cell, "m1", snap(x), outer[3] - 200, snap(x), bank_y0 + 200, POWER)

    # MIRROR AND TRIM under the slices, the trim at the left
    row_top = slice_ring[1] - 2500
    string = trim(f"{name}_trim", l=p["trim_l"], switch_nf=p["trim_switch_fingers"], top=p["trim_top_units"],
                  joined=True)
    height = string.bbox()[3] - string.bbox()[1]
    trimmer = Placed(cell, string, "xtrim", 3000, row_top - height,
                     {"a": "vdd", "b": "iref", "vdd": "vdd", **{f"trim[{bit}]": f"trim[{bit}]" for bit in range(3)}})
    tail_cell = mirror(f"{name}_mirror", w=p["mirror_w"], l=p["mirror_l"], ratio=p["tail_ratio"])
    height = tail_cell.bbox()[3] - tail_cell.bbox()[1]
    source_mirror = Placed(cell, tail_cell, "xmirror", trimmer.box[2] + 4000, row_top - height,
                           {"in": "iref", "out": "tail", "vss": "vss"})
    mx0, my0, mx1, my1 = source_mirror.ring("vss")
    for x in (mx0 + 3000, (mx0 + mx1) // 2, mx1 - 3000):
        wire(cell, "m1", snap(x), my1 - 150, snap(x), slice_ring[1] + 150, POWER)

    # the string's top end to its own n-well ring, both on vdd
    ax0, ay0, ax1, ay1 = trimmer.label("a")
    a_x, a_y = snap((ax0 + ax1) // 2), snap((ay0 + ay1) // 2)
    rx0, ry0, rx1, ry1 = trimmer.ring("vdd")
    via(cell, "via1", a_x, a_y)
    via(cell, "via1", rx0 + 145, a_y)
    wire(cell, "m2", rx0 + 145, a_y, a_x, a_y, STRAP)

    # IREF on metal3: trim's b, the mirror's left strap and every slice gate
    iref_y = snap((slice_ring[1] + source_mirror.box[3]) // 2)
    strap = next(r for r in tail_cell.rects if r.layer == "m2" and r.x1 < 0)
    strap_x, strap_y = source_mirror.at((strap.x0 + strap.x1) // 2, (strap.y0 + strap.y1) // 2)
    via(cell, "via2", strap_x, strap_y)
    wire(cell, "m3", strap_x, strap_y, strap_x, iref_y, STRAP)
    bx0, by0, bx1, by1 = trimmer.label("b")
    b_x, b_y = snap((bx0 + bx1) // 2), snap((by0 + by1) // 2)
    stack(cell, b_x, b_y, "m1", "m3")
    wire(cell, "m3", b_x, b_y, b_x, iref_y, STRAP)
    ends = [b_x, strap_x]
    for placed in slices:
        gx, gy = placed.at(*placed.cell.params["gate_via"])
        stack(cell, gx, gy, "m1", "m3")
        wire(cell, "m3", gx, gy, gx, iref_y, STRAP)
        ends.append(gx)
    wire(cell, "m3", min(ends), iref_y, max(ends), iref_y, STRAP)

    # TAIL on metal3: the switches' drains, the mirror's right strap
    tail_y = None
    ends = []
    for placed in switches:
        tx0, ty0, tx1, ty1 = placed.bar("top")
        x, y = snap((tx0 + tx1) // 2), snap((ty0 + ty1) // 2)
        via(cell, "via2", x, y)
        tail_y = y
        ends.append(x)
    strap = next(r for r in tail_cell.rects if r.layer == "m2" and r.x0 > tail_cell.bbox()[2] - 2000
                 and r.y1 - r.y0 > 2000)
    out_x, out_y = source_mirror.at((strap.x0 + strap.x1) // 2, (strap.y0 + strap.y1) // 2)
    via(cell, "via2", out_x, out_y)
    tail_x = out_x
    wire(cell, "m3", min(ends), tail_y, tail_x, tail_y, STRAP)
    wire(cell, "m3", tail_x, tail_y, tail_x, out_y, STRAP)

    # CASCODE DIVIDER: two straight bodies under the mirror, vdd and vcasc on the upper, vcasc and vss on the lower
    upper, lower = p["cascode_divider"]
    y_upper = min(trimmer.box[1], source_mirror.box[1]) - 3000
    y_lower = y_upper - 2500
    (vdd_x, vdd_y), (upper_x, upper_y) = resistor_across(cell, 0, y_upper, NARROW, nm(35.0) * upper, 90)
    (lower_x, lower_y), (vss_x, vss_y) = resistor_across(cell, 0, y_lower, NARROW, nm(35.0) * lower, 90)
    via(cell, "via1", upper_x, upper_y)
    via(cell, "via1", lower_x, lower_y)
    between = snap((y_upper + y_lower + NARROW) // 2)
    path(cell, "m2", [(upper_x, upper_y), (upper_x, between), (lower_x, between), (lower_x, lower_y)], STRAP)
    vcasc_at = (upper_x, upper_y)
    via(cell, "via1", vss_x, vss_y)
    mx0, my0, mx1, my1 = source_mirror.ring("vss")
    path(cell, "m2", [(vss_x, vss_y), (vss_x, my0 + 145), (mx1 - 1000, my0 + 145)], STRAP)
    via(cell, "via1", mx1 - 1000, my0 + 145)

    # TANK BUS on metal4, from the bank's top plates up
    tx0, ty0, tx1, ty1 = bank.label("top")
    bus = (tx0, ty0, tx1, bank_y1 + BUS)
    cell.add("m4", *bus)
    lines_y0 = bus[3] + 500
    tap_lines = {"vss": lines_y0 + 200, "vref": lines_y0 + 900, "tap7": lines_y0 + 1600}
    mim_y = lines_y0 + 2500

    # LADDER at the left: vss, the tap, vref
    units = p["ladder_units"]
    rows = sections(p)
    stops = sorted({0, units, *(row[0] for row in rows)})
    names = {index: "vss" if index == 0 else "vref" if index == units else f"tap{index}" for index in stops}
    if len(stops) != 3:
        raise ValueError(f"the layout draws a ladder of two bodies, not {len(stops) - 1}")
    tap_net = names[stops[1]]
    tap_lines[tap_net] = tap_lines.pop("tap7")
    x = 2000
    heads = []
    for bottom, top in zip(stops, stops[1:]):
        length = nm(round((top - bottom) * p["ladder_unit_l"], 6))
        heads.append(resistor(cell, x, mim_y, WIDE, length, 200))
        x += WIDE + 1500
    (low_x, low_y), (tap_a_x, tap_a_y) = heads[0]
    (ref_x, ref_y), (tap_b_x, tap_b_y) = heads[1]
    # lower body: vss at its foot; upper body turned so that vref is at its foot
    wire(cell, "m1", low_x, low_y, low_x, tap_lines["vss"], 300)
    via(cell, "via1", low_x, tap_lines["vss"])
    wire(cell, "m1", ref_x, ref_y, ref_x, tap_lines["vref"], 300)
    via(cell, "via1", ref_x, tap_lines["vref"])
    path(cell, "m1", [(tap_a_x, tap_a_y), (tap_a_x, tap_b_y), (tap_b_x, tap_b_y)], 600)
    middle = snap((tap_a_x + tap_b_x) // 2)
    via(cell, "via1", middle, tap_b_y)
    wire(cell, "m2", middle, tap_b_y, middle, tap_lines[tap_net], STRAP)
    line_x0 = low_x - 300
    ladder_right = x

    # VARACTOR SECTIONS: coupling and fixed capacitors on the bus, the section above them
    x = ladder_right + 1500
    columns = []
    for index, (tap, fingers, coupling, fixed, bias) in enumerate(rows, start=1):
        net = f"channel{index}"
        c, f = nm(coupling), nm(fixed)
        plate = mim(cell, x, mim_y, c)
        cell.add("m4", x, bus[3] - 500, x + c, mim_y)
        fx = x + c + MIM_GAP
        mim(cell, fx, mim_y, f)

        # channel: the coupling capacitor's plate run out to the right and up
        strip_x0 = x + c
        var_cell = varactor(f"{name}_var{index}", nf=fingers)
        var_y = mim_y + max(c, f) + 3000
        section = Placed(cell, var_cell, f"xvar{index}", x - 2000, var_y,
                         {"gate": "vtune", "channel": net, "body": "vbody", "vdd": "vdd", "vss": "vss"})
        bar = var_cell.instances[0].cell.params["bars"]["bottom"]
        bar_y0, bar_y1 = bar[1] + section.dy, bar[3] + section.dy
        wire_x = x + c + 2500
        pitch = nm(var_cell.params["l"]) + 290
        column = min(max(round((wire_x - section.dx - 145) / pitch), 1), fingers - 1)
        channel_x = section.dx + column * pitch + 145
        channel_y = snap((bar_y0 + bar_y1) // 2)
        path(cell, "m3", [(wire_x, mim_y + c // 2 - 1000), (wire_x, channel_y), (channel_x, channel_y)], 800)
        stack(cell, channel_x, channel_y, "m1", "m3")
        via(cell, "via3", x + c + 1200, mim_y + c // 2 - 600)
        wire(cell, "m4", x + c + 1200, mim_y + c // 2 - 600, fx + 500, mim_y + c // 2 - 600, 600)

        # bias resistor under the channel strip, its foot on the tap's line
        (foot_x, foot_y), (head_x, head_y) = resistor(cell, x + c + 700 - NARROW // 2, mim_y, NARROW, nm(bias), 90)
        stack(cell, head_x, head_y, "m1", "m3")
        cell.add("m3", strip_x0, mim_y - 140, x + c + 2900, max(mim_y + c // 2, head_y + 400))
        tap_name = names[tap]
        wire(cell, "m1", foot_x, foot_y, foot_x, tap_lines[tap_name], 300)
        via(cell, "via1", foot_x, tap_lines[tap_name])

        # fixed capacitor's plate down to the vss line
        wire(cell, "m3", fx + f // 2, mim_y, fx + f // 2, tap_lines["vss"], 600)
        via(cell, "via2", fx + f // 2, tap_lines["vss"])
        columns.append(section)
        x = max(fx + f + 140, section.box[2] + 2000) + 4000
    line_x1 = x - 4000
    first = columns[0].box[0] + 2000
    if first < bus[0]:
        cell.add("m4", first, bus[1], bus[0] + 5, bus[3])
    for net, y in tap_lines.items():
        wire(cell, "m2", line_x0, y, line_x1, y, STRAP)
    wire(cell, "m1", line_x0 + 200, tap_lines["vss"], line_x0 + 200, bank_y1 - 205, POWER)
    via(cell, "via1", line_x0 + 200, tap_lines["vss"])

    # RAILS above the sections on metal2, reached from each section on metal3
    rails_y0 = max(section.box[3] for section in columns) + 1000
    rails = {net: rails_y0 + 1000 * index for index, net in enumerate(("vss", "vdd", "vtune", "vbody"))}
    for section in columns:
        row = section.cell.instances[0].cell
        gx0, gy0, gx1, gy1 = row.params["bars"]["gate"]
        left = section.box[0]
        points = {"vtune": (left + 6000, section.at(0, gy0 + 160)[1])}
        for offset, net in ((9000, "vbody"), (12000, "vdd"), (15000, "vss")):
            rx0, ry0, rx1, ry1 = section.ring("body" if net == "vbody" else net)
            points[net] = (left + offset, ry1 - 145)
        for net, (px, py) in points.items():
            px, py = snap(px), snap(py)
            stack(cell, px, py, "m1", "m3")
            wire(cell, "m3", px, py, px, rails[net], STRAP)
            via(cell, "via2", px, rails[net])

        # guard ring down to the vss line under the capacitors
        rx0, ry0, rx1, ry1 = section.ring("vss")
        wire(cell, "m1", rx0 + 500, ry0 + 145, rx0 + 500, tap_lines["vss"], 600)
        via(cell, "via1", rx0 + 500, tap_lines["vss"])

    # DECOUPLING of vtune and vbody above the rails: a block of stacked units for each, the net on
    # metal4 between a vss plate on metal3 below and one on metal5 above
    unit = nm(p["decoupling_unit"])
    count = p["decoupling_units"] // 2
    across = 2
    pitch = unit + DECAP_GAP
    block_y = max(rails.values()) + 4000
    x = columns[0].box[0]
    first_x = x
    height = -(-count // across) * pitch - DECAP_GAP
    for net in ("vtune", "vbody"):
        for k in range(count):
            ux, uy = x + (k % across) * pitch, block_y + (k // across) * pitch
            mim(cell, ux, uy, unit)
            cell.add("mimcap2", ux, uy, ux + unit, uy + unit)
            cell.add("mim2cc", ux + 200, uy + 200, ux + unit - 200, uy + unit - 200)
        width = across * pitch - DECAP_GAP
        cell.add("m4", x - 140, block_y - 140, x + width + 140, block_y + height + 140)
        cell.add("m3", x - 140, block_y - 140, x + width + 140, block_y + height + 140)
        cell.label(net, "m4", x + 1000, block_y - 100, x + 2000, block_y)

        # top plate down to its rail, beside the plate
        drop_x = x + width // 2
        cell.add("m4", drop_x - 500, rails[net] - 300, drop_x + 500, block_y)
        stack(cell, drop_x, rails[net], "m2", "m4")
        # vss plate down to the vss rail
        plate_x = x + width // 2 + (3000 if net == "vtune" else -3000)
        wire(cell, "m3", plate_x, block_y, plate_x, rails["vss"], 1000)
        via(cell, "via2", plate_x, rails["vss"])
        x += width + 4000

    # the upper vss plate on metal5, down to the lower one at the right through a metal4 island
    island_x0 = x - 4000 + 140 + ISLAND_GAP
    island_x1 = island_x0 + ISLAND
    cell.add("m3", x - 4000, block_y - 140, island_x1 + 140, block_y + height + 140)
    cell.add("m4", island_x0, block_y, island_x1, block_y + height)
    cell.add("m5", first_x - 200, block_y - 200, island_x1 + 200, block_y + height + 200)
    for y in range(block_y + 1000, block_y + height - 2000, 3000):
        cell.add("via4", island_x0 + 400, y, island_x0 + 1580, y + 1180)
        for vx in range(island_x0 + 300, island_x1 - 600, 800):
            cell.add("via3", vx, y + 1500, vx + 320, y + 1820)
    for net, y in rails.items():
        wire(cell, "m2", columns[0].box[0], y, x, y, STRAP)

    # VDD TRUNK on metal3 at the left, from the bias side up to the rail
    trunk_x = snap(min(trimmer.box[0], bank.box[0], line_x0) - 3000)
    feeds = [(vdd_x, vdd_y, "m1")]
    rx0, ry0, rx1, ry1 = trimmer.ring("vdd")
    feeds.append((rx0 + 2000, ry1 - 145, "m1"))
    feeds.append((rx0 + 145, ry1 - 1000, "m1"))
    vx0, vy0, vx1, vy1 = bank.label("vdd")
    feeds.append(((vx0 + vx1) // 2, (vy0 + vy1) // 2, "m1"))
    low = min(y for _, y, _ in feeds)
    for fx, fy, layer in feeds:
        fx, fy = snap(fx), snap(fy)
        stack(cell, fx, fy, layer, "m2")
        jog = fy if fy != (vy0 + vy1) // 2 else bank_y0 - 1200
        path(cell, "m2", [(fx, fy), (fx, snap(jog)), (trunk_x, snap(jog))], STRAP)
        via(cell, "via2", trunk_x, snap(jog))
    wire(cell, "m3", trunk_x, low, trunk_x, rails["vdd"], POWER)
    via(cell, "via2", trunk_x, rails["vdd"])
    wire(cell, "m2", trunk_x, rails["vdd"], columns[0].box[0], rails["vdd"], STRAP)
    cell.label("vdd", "m3", trunk_x - 400, rails["vdd"] - 3000, trunk_x + 400, rails["vdd"] - 2000)

    # M1 beside the sections, over the bus
    source_x, right_vdd_x = snap(bank_x1 + 5000), snap(bank_x1 + 8000)
    follower = isolated_fet(f"{name}_m1", w=p["m1_w"], l=p["m1_l"], nf=p["m1_fingers"])
    last = columns[-1].box[2]
    stopper_x = max(last, line_x1) + 3000
    m1 = Placed(cell, follower, "xm1", stopper_x + STOPPER + 3000, bus[3] + 1500,
                {"drain": "vdd", "gate": "gate", "source": "source", "vdd": "vdd", "vss": "vss"})

    # gate stopper beside M1: its foot from the bus, its head over the rings to M1's gate on metal2
    gx0, gy0, gx1, gy1 = m1.label("gate")
    gate_x, gate_y = snap((gx0 + gx1) // 2), gy0 + 160
    (foot_x, foot_y), (head_x, head_y) = resistor(cell, stopper_x, bus[3] + 3000, STOPPER,
                                                  nm(p["gate_stopper_l"]), 300)
    stack(cell, foot_x, foot_y, "m1", "m4")
    wire(cell, "m4", foot_x, foot_y, foot_x, bus[3] - 500, POWER)
    via(cell, "via1", head_x, head_y)
    via(cell, "via1", gate_x, gate_y)
    path(cell, "m2", [(head_x, head_y), (head_x, gate_y), (gate_x, gate_y)], 300)
    dx0, dy0, dx1, dy1 = m1.label("drain")
    drain_x, drain_y = drain_column(m1, p["m1_l"], p["m1_fingers"]), snap((dy0 + dy1) // 2)
    via(cell, "via2", drain_x, drain_y)
    wire(cell, "m3", drain_x, drain_y, drain_x, rails["vdd"], POWER)
    via(cell, "via2", drain_x, rails["vdd"])
    pitch = nm(p["m1_l"]) + 290
    sx0, sy0, sx1, sy1 = m1.label("source")
    tap_x, tap_y = m1.dx + pitch + 145, snap((sy0 + sy1) // 2) - 15
    stack(cell, tap_x, tap_y, "m1", "m3")
    wire(cell, "m3", tap_x, tap_y, source_x, tap_y, POWER)
    cell.label("source", "m3", source_x - 400, tap_y - 400, source_x + 400, tap_y + 400)
    for net, offset in (("vdd", 3000), ("vss", 6000)):
        rx0, ry0, rx1, ry1 = m1.ring(net)
        px, py = snap(rx1 - offset), snap(ry1 - 145)
        stack(cell, px, py, "m1", "m3")
        wire(cell, "m3", px, py, px, rails[net], STRAP)
        via(cell, "via2", px, rails[net])
    for net, y in rails.items():
        wire(cell, "m2", x, y, right_vdd_x if net == "vdd" else m1.box[2], y, STRAP)

    # CASCODE at the right of the bias side, its capacitor under it
    device = isolated_fet(f"{name}_cascode", w=p["cascode_w"], l=p["cascode_l"], nf=p["cascode_fingers"])
    height = device.bbox()[3] - device.bbox()[1]
    cascode = Placed(cell, device, "xcascode", tail_x + 3000, bank_y0 - 2500 - height,
                     {"drain": "source", "gate": "vcasc", "source": "tail", "vdd": "vdd", "vss": "vss"})
    rx0, ry0, rx1, ry1 = cascode.ring("vss")
    for x in (rx0 + 1000, rx1 - 1000):
        wire(cell, "m1", x, ry1 - 145, x, bank_y0 + 200, POWER)
    # drain over to the source trunk on metal4
    dx0, dy0, dx1, dy1 = cascode.label("drain")
    drain_x, drain_y = drain_column(cascode, p["cascode_l"], p["cascode_fingers"]), snap((dy0 + dy1) // 2)
    stack(cell, drain_x, drain_y, "m2", "m4")
    wire(cell, "m4", drain_x, drain_y, source_x, drain_y, POWER)
    via(cell, "via3", source_x, drain_y)
    wire(cell, "m3", source_x, drain_y, source_x, tap_y, POWER)
    # source to the tail on metal2
    pitch = nm(p["cascode_l"]) + 290
    sx0, sy0, sx1, sy1 = cascode.label("source")
    tap_x, tap_y = cascode.dx + pitch + 145, snap((sy0 + sy1) // 2) - 15
    via(cell, "via1", tap_x, tap_y)
    wire(cell, "m2", tap_x, tap_y, tail_x, tap_y, STRAP)
    via(cell, "via2", tail_x, tap_y)
    # n-well ring to the vdd trunk at the right
    rx0, ry0, rx1, ry1 = cascode.ring("vdd")
    stack(cell, rx1 - 145, ry0 + 1500, "m1", "m2")
    wire(cell, "m2", rx1 - 145, ry0 + 1500, right_vdd_x, ry0 + 1500, STRAP)
    via(cell, "via2", right_vdd_x, ry0 + 1500)
    wire(cell, "m3", right_vdd_x, ry0 + 1500, right_vdd_x, rails["vdd"], POWER)
    via(cell, "via2", right_vdd_x, rails["vdd"])

    # VCASC: the divider's tap to the capacitor and the cascode's gate on metal3
    side = nm(10.0)
    ccasc_x, ccasc_y = cascode.box[0], min(source_mirror.box[1], cascode.box[1] - 4000 - side)
    plate = mim(cell, ccasc_x, ccasc_y, side)
    vcasc_x = snap(ccasc_x + side + 2500)
    ux, uy = vcasc_at
    via(cell, "via2", ux, uy)
    gx0, gy0, gx1, gy1 = cascode.label("gate")
    gate_x, gate_y = snap((gx0 + gx1) // 2), gy0 + 160
    stack(cell, gate_x, gate_y, "m1", "m3")
    path(cell, "m3", [(ux, uy), (vcasc_x, uy), (vcasc_x, cascode.box[3] + 1500), (gate_x, cascode.box[3] + 1500),
                      (gate_x, gate_y)], STRAP)
    via(cell, "via3", vcasc_x, ccasc_y + side // 2)
    wire(cell, "m4", ccasc_x + side // 2, ccasc_y + side // 2, vcasc_x, ccasc_y + side // 2, POWER)
    # capacitor's vss plate up to the cascode's guard ring
    rx0, ry0, rx1, ry1 = cascode.ring("vss")
    wire(cell, "m3", ccasc_x + side // 2, plate[3], ccasc_x + side // 2, ry0 + 145, 800)
    stack(cell, ccasc_x + side // 2, ry0 + 145, "m1", "m3")

    # INNER NET NAMES for the project's extraction: the bank's drains
    for bit in range(3):
        switch = next(inst for inst in bank.cell.instances if inst.name == f"switch{bit}")
        x0, y0, x1, y1 = switch.cell.params["bars"]["top"]
        cell.name_net(f"xbank_d{bit}", "m2", *bank.at(x0 + switch.dx, y0 + switch.dy), *bank.at(x1 + switch.dx, y1 + switch.dy))

    # VSS LABELS on every guard ring's metal1, for the ring check
    for placed in columns + [m1, cascode]:
        cell.label("vss", "m1", *placed.label("vss"))

    # PORTS on the blocks' own metal
    for bit in range(3):
        cell.label(f"bank[{bit}]", "m1", *bank.label(f"bank[{bit}]"))
        cell.label(f"trim[{bit}]", "m1", *trimmer.label(f"trim[{bit}]"))
    cell.label("vss", "m4", *bank.label("vss"))
    cell.label("vref", "m2", line_x0, tap_lines["vref"] - 150, line_x0 + 1000, tap_lines["vref"] + 150)
    middle = snap((bus[0] + bus[2]) // 2)
    cell.label("tank", "m4", middle - 1000, bus[3] - 3000, middle + 1000, bus[3] - 1000)
    return cell
