"""Hold the project's extraction of the core to Magic's own, on the osc bench at tt."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fringetank.analysis.osc import carrier, read_raw, swing
from fringetank.analysis.steps import TableError
from fringetank.tech import sky130

ROOT = Path(__file__).resolve().parents[2]
RUNS = {"c0": {"code": 0, "bank0": 0, "bank1": 0, "bank2": 0, "i_kick": "1.0m"},
        "c7": {"code": 7, "bank0": 1, "bank1": 1, "bank2": 1, "i_kick": "3.0m"}}
TUNE = 0.3
CARRIER_PCT = 0.1   # against Magic's c extraction
SWING_PCT = 2.0     # against Magic's extraction with rc on the kept nets
DRAIN_FF = 3.0      # wire capacitance on each bank drain, against Magic's c extraction
DRAINS = ("xbank_d0", "xbank_d1", "xbank_d2")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CompareError(Exception):
    pass


# DECK
def deck(bench, netlist, klu):
    """The osc bench's deck with the core's subcircuit taken from netlist and runs at codes 0 and 7."""
    lines = Path(bench).read_text().splitlines()
    body, inside, control = [], False, False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt" and line.split()[1] == "vco_core":
            inside = True
            continue
        if inside:
            inside = word != ".ends"
            continue
        if word == ".control":
            control = True
            continue
        if control:
            control = word != ".endc"
            continue
        if word == ".end":
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    if inside or control:
        raise CompareError(f"{bench}: unclosed .subckt or .control block")
    if not any(line.split()[:1] == ["x1"] and line.split()[-1] == "vco_core" for line in body if line.split()):
        raise CompareError(f"{bench}: no instance of vco_core")

    runs = []
    for name, values in RUNS.items():
        runs += [f"alterparam {key}={value}" for key, value in values.items()]
        runs += [f"alterparam v_tune={TUNE}", "reset", "tran 100p 0.35u 0.3u 100p", f"write {name}.raw", "destroy"]
    # Gear integration damps the bond wires' GHz resonances, which the trapezoidal rule leaves ringing
    # at a 100 ps step on a netlist with no wire resistance, and which move its zero crossings
    head = [lines[0], f".lib {sky130.model_library()} tt", ".temp 27", ".param vdd=1.8 q_l=32 l_tol=0.0",
            f".include {Path(netlist).resolve()}", ".options method=gear"] + ([".options klu"] if klu else [])
    return "\n".join(head + body + [".control", "set num_threads=1", "set filetype=binary", *runs, "quit",
                                    ".endc", ".end", ""])


def simulate(bench, netlist, folder, klu=False):
    """Run the deck in its own folder; return the carrier in Hz and swing in Vpp of each run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "compare.sp").write_text(deck(bench, netlist, klu))
    result = subprocess.run(["ngspice", "-b", "compare.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "compare.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompareError(f"ngspice failed on {netlist}; see {folder / 'compare.log'}")
    figures = {}
    for name in RUNS:
        path = folder / f"{name}.raw"
        figures[name] = (carrier(path, "tank"), swing(read_raw(path), "tank", path))
    return figures


# CAPACITANCE
def value(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise CompareError(f"{where}: capacitance {text!r} is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def net_capacitance(netlist, nets):
    """Wire capacitance in fF on each net, its pieces (NET_1, NET_2 ...) counted with it."""
    totals = {net: 0.0 for net in nets}
    piece = re.compile(r"(.+?)(?:_\d+)?$")
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC" or len(words) < 4:
            continue
        ends = {piece.fullmatch(word).group(1) if piece.fullmatch(word).group(1) in nets else word
                for word in words[1:3]}
        if len(ends) == 1:
            continue
        for net in ends & set(nets):
            totals[net] += value(words[3], f"{netlist}:{number}") * 1e15
    missing = [net for net, total in totals.items() if total == 0.0]
    if missing:
        raise CompareError(f"{netlist} has no capacitance on {', '.join(missing)}")
    return totals


# JUDGEMENT
def judge(own, c_ref, rc_ref, own_drains, c_drains):
    """Lines of the comparison and whether every figure is within its tolerance."""
    lines, good = [], True
    for name in RUNS:
        for label, ours, theirs, limit, index in (("carrier", own, c_ref, CARRIER_PCT, 0),
                                                  ("swing", own, rc_ref, SWING_PCT, 1)):
            gap = (ours[name][index] / theirs[name][index] - 1) * 100
            within = abs(gap) <= limit
            good &= within
            lines.append(f"{'PASS' if within else 'FAIL'} {name} {label}: {ours[name][index]:.6g} against "
                         f"{theirs[name][index]:.6g}, {gap:+.3f} % (limit {limit} %)")
    for net in DRAINS:
        gap = own_drains[net] - c_drains[net]
        within = abs(gap) <= DRAIN_FF
        good &= within
        lines.append(f"{'PASS' if within else 'FAIL'} {net} wire capacitance: {own_drains[net]:.2f} fF against "
                     f"{c_drains[net]:.2f} fF, {gap:+.2f} fF (limit {DRAIN_FF} fF)")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="build/benches/osc.spice")
    parser.add_argument("--own", default="build/pex/vco_core.spice")
    parser.add_argument("--c", default="build/pex/vco_core.reference_c.spice", help="Magic's c extraction")
    parser.add_argument("--rc", default="build/pex/vco_core.reference_rc.spice",
                        help="Magic's extraction with rc on the kept nets")
    parser.add_argument("--out", default="build/compare")
    args = parser.parse_args(argv)
    try:
        for path in (args.bench, args.own, args.c, args.rc):
            if not Path(path).is_file():
                raise CompareError(f"{path} is missing")
        jobs = {"own": (args.own, False), "c": (args.c, False), "rc": (args.rc, True)}
        with ThreadPoolExecutor(len(jobs)) as pool:
            futures = {key: pool.submit(simulate, args.bench, netlist, Path(args.out) / key, klu)
                       for key, (netlist, klu) in jobs.items()}
            figures = {key: future.result() for key, future in futures.items()}
        lines, good = judge(figures["own"], figures["c"], figures["rc"], net_capacitance(args.own, DRAINS),
                            net_capacitance(args.c, DRAINS))
    except (CompareError, TableError, ValueError) as err:
        print(f"FAIL comparison could not run: {err}")
        return 1
    print("\n".join(lines))
    print("COMPARISON PASS" if good else "COMPARISON FAIL")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
