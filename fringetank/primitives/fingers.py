from fringetank.cell import Cell, Device, nm
from fringetank.errors import ParameterError
from fringetank.tech import probes
from fringetank.tech.sky130 import FETS, RULES, check_kit

PAD = 270        # poly pad under a dummy's contact: licon plus licon.8 on both sides
PAD_DROP = 250   # from diffusion to the dummy's poly contact, above licon.14
BAR_GAP = 150    # from diffusion to the gate bar, above poly.4 and leaving licon.14 to its contact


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
    """A row of fingers on shared diffusion, every source and drain on one net.

    The active gates meet on a poly bar above the row and a metal1 gate bar over it.
    The diffusion columns drop to a metal1 bar below the row. Each end dummy has its
    gate on that bar too, so that it is shorted on every terminal.
    """
    check_fingers(model, w, l, nf, dummies, kit)
    w_nm, l_nm = nm(w), nm(l)
    diff, contact = FETS[model]["diff"], FETS[model]["contact"]
    licon = RULES["licon_size"].nm
    gap = RULES["diff_over_licon_one_way"].nm
    sd = licon + 2 * gap
    endcap = RULES["poly_endcap"].nm
    li_over = RULES["li_over_licon_one_way"].nm
    m1_edge = RULES["m1_over_mcon"].nm
    m1_over = RULES["m1_over_mcon_one_way"].nm
    pitch = sd + l_nm
    total = nf + 2 * dummies

    cell = Cell(name, ports=[gate, channel, body],
                params={"model": model, "w": w, "l": l, "nf": nf, "dummies": dummies})
    cell.add(diff, 0, 0, total * pitch + sd, w_nm)

    # DIFFUSION COLUMNS
    for column in range(total + 1):
        x = column * pitch + gap
        cell.add(contact, x, gap, x + licon, w_nm - gap)
        cell.add("li", x, gap - li_over, x + licon, w_nm - gap + li_over)
        cell.add("mcon", x, gap, x + licon, w_nm - gap)
        cell.add("m1", x - m1_edge, -PAD_DROP - m1_over, x + licon + m1_edge, w_nm)

    # GATES
    bar_y0 = w_nm + BAR_GAP
    bar_y1 = bar_y0 + licon + 2 * RULES["poly_over_licon"].nm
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
        cell.add("poly", px0, pc_y0 - RULES["poly_over_licon_one_way"].nm, px0 + pad, pc_y1)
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
    cell.add("m1", px0 - m1_over, py0 - m1_edge, px1 + m1_over, py1 + m1_edge)
    cell.label(gate, "m1", px0, py0, px1, py1)

    # CHANNEL BAR
    cy0 = -PAD_DROP - licon - m1_over
    cell.add("m1", gap - m1_edge, cy0, total * pitch + gap + licon + m1_edge, -PAD_DROP + m1_over)
    cell.label(channel, "m1", gap, cy0 + m1_over, gap + licon, -PAD_DROP)

    cell.devices.append(Device("M1", model, {"D": channel, "G": gate, "S": channel, "B": body},
                               {"W": w, "L": l, "nf": 1, "mult": nf}))
    cell.devices.append(Device("MD", model, {"D": channel, "G": channel, "S": channel, "B": body},
                               {"W": w, "L": l, "nf": 1, "mult": 2 * dummies}))
    return cell
