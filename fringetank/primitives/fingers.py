from fringetank.cell import Cell, Device, nm
from fringetank.errors import ParameterError
from fringetank.tech import probes
from fringetank.tech.sky130 import FETS, RULES, check_kit

PAD = 270        # poly pad under a dummy's contact: licon plus licon.8 on both sides
PAD_DROP = 250   # from diffusion to the dummy's poly contact, above licon.14
BAR_GAP = 150    # from diffusion to the gate bar, above poly.4 and leaving licon.14 to its contact
PFET_BAR_GAP = 190  # 0.235 um from pdiff to the bar's contact (licon.9 with psdm.5a)


def check_fingers(model, w, l, nf, dummies, kit):
    check_kit(kit)
    if model not in FETS:
        raise ParameterError("model", f"no finger drawer for {model!r}; known: {sorted(FETS)}")
    for key, value in (("w", w), ("l", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(key, f"{key} must be a number, not {value!r}")
    for key, value in (("nf", nf), ("dummies", dummies)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ParameterError(key, f"{key} must be a whole number, not {value!r}")
    limits = FETS[model]
    if l < limits["l_min"]:
        raise ParameterError("poly.1a", f"{model} length {l} um is under {limits['l_min']} um")
    if w < limits["w_min"]:
        raise ParameterError("model", f"{model} width {w} um is under the model's {limits['w_min']} um")
    if nf < 1:
        raise ParameterError("nf", f"a finger row needs at least one finger, not {nf}")
    if dummies < 1:
        raise ParameterError("dummies", f"a finger row needs a dummy at each end, not {dummies}")
    try:
        nm(w), nm(l)
    except ValueError as err:
        raise ParameterError("grid", str(err)) from None
    probes.check_size(model, w, l)


def finger_row(name, model="nfet_01v8", w=5.0, l=1.0, nf=4, dummies=1, gate="gate",
               channel="channel", body="body", kit="sky130A"):
    """A row of fingers on shared diffusion, every source and drain on channel."""
    check_fingers(model, w, l, nf, dummies, kit)
    return device_row(name, model, w, l, [(channel, "down")] * (nf + 1), gate=gate, body=body,
                      dummies=dummies, kit=kit)


ROUTES = ("down", "gate", "up")


def device_row(name, model="nfet_01v8", w=5.0, l=1.0, columns=(("s", "down"), ("d", "up"), ("s", "down")),
               gate="gate", body="body", dummies=1, kit="sky130A"):
    """A row of fingers on shared diffusion whose columns carry their own nets.

    Each diffusion column is routed one of three ways: "down" to a metal1 bar below the
    row, "gate" into the metal1 gate bar above the row (a diode), or "up" through via1 to a
    metal2 bar above the gate bar. Every "down" column carries one net, as does every "up"
    column. The end dummies sit between the outer columns and the first and last active
    columns, and have every terminal on the bottom net.
    """
    columns = [tuple(column) for column in columns]
    check_fingers(model, w, l, len(columns) - 1, dummies, kit)
    bad = [route for _, route in columns if route not in ROUTES]
    if bad:
        raise ParameterError("columns", f"unknown column routes {bad}; known: {list(ROUTES)}")
    if columns[0][1] != "down" or columns[-1][1] != "down":
        raise ParameterError("columns", "the first and last columns must go down, beside the dummies")
    bottoms = {net for net, route in columns if route == "down"}
    tops = {net for net, route in columns if route == "up"}
    gates = {net for net, route in columns if route == "gate"}
    if len(bottoms) != 1 or len(tops) > 1:
        raise ParameterError("columns", f"one net goes down and at most one up, not {sorted(bottoms)} "
                             f"and {sorted(tops)}")
    if gates - {gate}:
        raise ParameterError("columns", f"a column tied to the gate bar must carry {gate!r}, not {sorted(gates)}")
    bottom = bottoms.pop()
    top = tops.pop() if tops else None
    bars = [gate, bottom] + ([top] if top else [])
    if len(set(bars)) != len(bars):
        raise ParameterError("columns", f"the gate, bottom and top bars are not joined, so they need three "
                             f"nets, not {bars}")

    w_nm, l_nm = nm(w), nm(l)
    diff, contact = FETS[model]["diff"], FETS[model]["contact"]
    licon = RULES["licon_size"].nm
    gap = RULES["diff_over_licon_one_way"].nm
    sd = licon + 2 * gap
    endcap = RULES["poly_endcap"].nm
    li_over = RULES["li_over_licon_one_way"].nm
    m1_edge = RULES["m1_over_mcon"].nm
    m1_over = RULES["m1_over_mcon_one_way"].nm
    via = RULES["via1_size"].nm
    via_over = RULES["m1_over_via1_one_way"].nm
    pitch = sd + l_nm
    nf = len(columns) - 1
    total = nf + 2 * dummies
    nets = [bottom] * dummies + [net for net, _ in columns] + [bottom] * dummies
    routes = ["down"] * dummies + [route for _, route in columns] + ["down"] * dummies

    ports = [gate, bottom] + ([top] if top else []) + ([body] if body not in (gate, bottom, top) else [])
    cell = Cell(name, ports=ports, params={"model": model, "w": w, "l": l, "nf": nf, "dummies": dummies})
    cell.add(diff, 0, 0, total * pitch + sd, w_nm)
    bar_y0 = w_nm + (PFET_BAR_GAP if diff == "pdiff" else BAR_GAP)
    bar_y1 = bar_y0 + licon + 2 * RULES["poly_over_licon"].nm
    top_y0 = bar_y1 + 60
    top_y1 = top_y0 + 300

    # DIFFUSION COLUMNS
    for column in range(total + 1):
        x = column * pitch + gap
        cell.add(contact, x, gap, x + licon, w_nm - gap)
        cell.add("li", x, gap - li_over, x + licon, w_nm - gap + li_over)
        cell.add("mcon", x, gap, x + licon, w_nm - gap)
        if routes[column] == "down":
            cell.add("m1", x - m1_edge, -PAD_DROP - m1_over, x + licon + m1_edge, w_nm)
        elif routes[column] == "gate":
            cell.add("m1", x - m1_edge, 0, x + licon + m1_edge, bar_y1 - RULES["poly_over_licon"].nm + m1_edge)
        else:
            vx0 = x + licon // 2 - via // 2
            vx0 -= vx0 % 5
            cell.add("m1", vx0, 0, vx0 + via, w_nm)
            cell.add("via1", vx0, w_nm - via_over - via, vx0 + via, w_nm - via_over)
            cell.add("m2", vx0, w_nm - 2 * via_over - via, vx0 + via, top_y1)

    # GATES
    active = []
    for finger in range(total):
        x0 = sd + finger * pitch
        x1 = x0 + l_nm
        if dummies <= finger < total - dummies:
            cell.add("poly", x0, -endcap, x1, bar_y0)
            active.append((x0, x1))
            continue
        pad = max(l_nm, PAD)
        px0 = (x0 + x1 - pad) // 2
        px0 -= px0 % 5
        pc_y1 = -PAD_DROP
        pc_y0 = pc_y1 - licon
        cell.add("poly", x0, pc_y1, x1, w_nm + endcap)
        pad_top = pc_y1 + (RULES["poly_over_licon_one_way"].nm if l_nm < licon + 2 * RULES["poly_over_licon"].nm else 0)
        cell.add("poly", px0, pc_y0 - RULES["poly_over_licon_one_way"].nm, px0 + pad, pad_top)
        cx = (x0 + x1 - licon) // 2
        cx -= cx % 5
        cell.add("pc", cx, pc_y0, cx + licon, pc_y1)
        cell.add("li", cx - li_over, pc_y0 - 30, cx + licon + li_over, pc_y1 + 30)
        cell.add("mcon", cx, pc_y0, cx + licon, pc_y1)

    # GATE BAR
    gx0, gx1 = active[0][0], active[-1][1]
    short = licon + 2 * RULES["poly_over_licon_one_way"].nm - (gx1 - gx0)
    if short > 0:
        gx0 -= (short + 9) // 10 * 5
        gx1 += (short + 9) // 10 * 5
    cell.add("poly", gx0, bar_y0, gx1, bar_y1)
    px0, px1 = gx0 + RULES["poly_over_licon_one_way"].nm, gx1 - RULES["poly_over_licon_one_way"].nm
    py0, py1 = bar_y0 + RULES["poly_over_licon"].nm, bar_y1 - RULES["poly_over_licon"].nm
    cell.add("pc", px0, py0, px1, py1)
    cell.add("li", px0 - li_over, py0, px1 + li_over, py1)
    cell.add("mcon", px0, py0, px1, py1)
    gate_bar = (px0 - m1_over, py0 - m1_edge, px1 + m1_over, py1 + m1_edge)
    cell.add("m1", *gate_bar)
    cell.label(gate, "m1", px0, py0, px1, py1)

    # BOTTOM AND TOP BARS
    bottom_bar = (gap - m1_edge, -PAD_DROP - licon - m1_over, total * pitch + gap + licon + m1_edge,
                  -PAD_DROP + m1_over)
    cell.add("m1", *bottom_bar)
    cell.label(bottom, "m1", gap, bottom_bar[1] + m1_over, gap + licon, -PAD_DROP)
    bars = {"gate": gate_bar, "bottom": bottom_bar}
    ups = [column for column in range(total + 1) if routes[column] == "up"]
    if ups:
        first = ups[0] * pitch + gap + licon // 2 - via // 2
        last = ups[-1] * pitch + gap + licon // 2 + via // 2
        first -= first % 5
        last += -last % 5
        bars["top"] = (first, top_y0, last, top_y1)
        cell.add("m2", *bars["top"])
        cell.label(top, "m2", first, top_y0, last, top_y1)
    cell.params["bars"] = bars

    # DEVICES
    groups = {}
    for finger in range(total):
        left, right = nets[finger], nets[finger + 1]
        active_finger = dummies <= finger < total - dummies
        key = (tuple(sorted((left, right))), gate if active_finger else bottom)
        groups[key] = groups.get(key, 0) + 1
    for index, ((pair, gate_net), count) in enumerate(groups.items(), start=1):
        drain, source = (pair[0], pair[1]) if pair[1] == bottom else (pair[1], pair[0])
        cell.devices.append(Device(f"M{index}", model, {"D": drain, "G": gate_net, "S": source, "B": body},
                                   {"W": w, "L": l, "nf": 1, "mult": count}))
    return cell
