from fringetank.tech import sky130

# paint order: wells first, so that device and contact types land on top
ORDER = [
    "dnwell", "nwell", "pwell",
    "ndiff", "pdiff", "psd", "nsd",
    "poly", "xres",
    "ndc", "pdc", "psc", "nsc", "pc", "xpc",
    "li", "mcon", "m1", "via1", "m2",
    "m3", "via2", "m4", "via3", "mimcap", "mimcc", "m5", "via4", "mimcap2", "mim2cc",
]


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


def box(x0, y0, x1, y1):
    return f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}"


def script(cell, mag_dir, gds_dir):
    """Return a Magic Tcl script that draws the cell flat and writes its .mag and GDS."""
    rects = cell.flat_rects()
    unknown = sorted({r.layer for r in rects} - set(ORDER))
    if unknown:
        raise ValueError(f"{cell.name}: no Magic layer for {unknown}")
    lines = [
        f"tech load $::env(PDK_ROOT)/{sky130.KIT}/libs.tech/magic/{sky130.KIT}.tech",
        "if {[lindex [tech lambda] 1] < 2} {scalegrid 1 2}",
        "snap internal",
        "drc euclidean on",
        "drc off",
        f"cellname rename (UNNAMED) {cell.name}",
        "",
    ]
    for layer in ORDER:
        group = [r for r in rects if r.layer == layer]
        if not group:
            continue
        lines.append(f"# {layer.upper()}")
        for r in group:
            lines.append(f"{box(r.x0, r.y0, r.x1, r.y1)}; paint {layer}")
        lines.append("")

    lines.append("# PORTS")
    for index, port in enumerate(cell.ports, start=1):
        labels = [label for label in cell.labels if label.net == port]
        if not labels:
            raise ValueError(f"{cell.name}: port {port} has no label")
        for label in labels:
            lines.append(box(label.x0, label.y0, label.x1, label.y1))
            lines.append(f"label {{{port}}} FreeSans 0.1um 0 0 0 c {label.layer}")
            lines.append(f"port make {index}")
            lines.append("port use signal")
            lines.append("port class inout")
    if cell.names:
        lines += ["", "# INNER NET NAMES"]
    for label in cell.names:
        lines.append(box(label.x0, label.y0, label.x1, label.y1))
        lines.append(f"label {{{label.net}}} FreeSans 0.1um 0 0 0 c {label.layer}")
    lines += [
        "",
        f"gds write {gds_dir}/{cell.name}.gds",
        f"cd {mag_dir}",
        f"save {cell.name}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)
