"""Write every view of the library cells and run Magic and xschem on them."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from fringetank import library
from fringetank.core import vco_core
from fringetank.core_layout import vco_core_layout
from fringetank.tech import sky130
from fringetank.writers import magic, xschem

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


def xschem_rc():
    return sky130.pdk_root() / sky130.KIT / "libs.tech" / "xschem" / "xschemrc"


def write_xschem(cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell.name}.sym").write_text(xschem.symbol(cell))
    (folder / f"{cell.name}.sch").write_text(xschem.schematic(cell))


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(map(str, command))} failed; see {log}")


def netlist(name, schematic_dir, spice_dir, log_dir, settings="set top_subckt 1; set lvs_netlist 1"):
    # xschem runs started together need $HOME/.xschem and an undo buffer in memory
    (Path(os.environ.get("HOME", "/tmp")) / ".xschem").mkdir(parents=True, exist_ok=True)
    target = spice_dir / f"{name}.spice"
    target.unlink(missing_ok=True)
    run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschem_rc()),
         "--tcl", f"{settings}; set undo_type memory",
         "--netlist_path", str(spice_dir), "--netlist_filename", f"{name}.spice",
         str(schematic_dir / f"{name}.sch")], log_dir / f"{name}.xschem.log")
    if not target.is_file():
        raise SystemExit(f"xschem wrote no netlist for {name}")
    # xschem netlists an unknown symbol as a comment and still exits 0
    missing = [line for line in target.read_text().splitlines() if "IS MISSING" in line]
    if missing:
        raise SystemExit(f"{name}: xschem found no symbol for {missing[0].lstrip('* ')}")


def bench_decks(cells_dir, build):
    """Netlist every bench schematic into an ngspice deck, with the committed cell symbols."""
    for schematic in sorted(BENCHES.glob("*.sch")):
        netlist(schematic.stem, BENCHES, build / "benches", build / "log",
                f"append XSCHEM_LIBRARY_PATH :{cells_dir}:{BENCHES / 'board'}")
        print(f"{schematic.stem}: bench deck written", flush=True)


def layout(cell, build):
    tcl = build / "tcl" / f"{cell.name}.tcl"
    tcl.write_text(magic.script(cell, os.path.relpath(build / "mag", ROOT), os.path.relpath(build / "gds", ROOT)))
    run(["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null", str(tcl)],
        build / "log" / f"{cell.name}.magic.log")
    for path in (build / "mag" / f"{cell.name}.mag", build / "gds" / f"{cell.name}.gds"):
        if not path.is_file():
            raise SystemExit(f"Magic wrote no {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="output folder")
    parser.add_argument("--cells", default="cells", help="folder of the committed xschem views")
    parser.add_argument("--commit", action="store_true",
                        help="also rewrite the committed xschem views from the generators")
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    names = args.names or list(library.SETS)
    unknown = [name for name in names if name not in library.SETS]
    if unknown:
        parser.error(f"unknown cells {unknown}; known: {list(library.SETS)}")
    cells = [library.build(name) for name in names]
    build = ROOT / args.build
    cells_dir = ROOT / args.cells
    for folder in ("tcl", "mag", "gds", "log", "xschem", "spice", "benches"):
        (build / folder).mkdir(parents=True, exist_ok=True)

    for cell in cells:
        name = cell.name
        write_xschem(cell, build / "xschem")
        if args.commit:
            write_xschem(cell, cells_dir)
        layout(cell, build)
        netlist(name, cells_dir, build / "spice", build / "log")
        print(f"{name}: layout, schematic and netlist written", flush=True)
    if not args.names:
        core = vco_core()
        write_xschem(core, build / "xschem")
        if args.commit:
            write_xschem(core, cells_dir)
        netlist(core.name, cells_dir, build / "spice", build / "log")
        layout(vco_core_layout(core.name), build)
        print(f"{core.name}: layout, schematic and netlist written", flush=True)
    bench_decks(cells_dir, build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
