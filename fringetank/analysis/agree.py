"""Agreement of the tuning bench with the osc bench, and with a plain transient of one point."""
import argparse
import math
import re
import sys
from pathlib import Path

from fringetank.analysis.steps import number

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.ASCII)
POINTS = ("c0_t0p3", "c0_t1p5", "c7_t0p3", "c7_t1p5")  # the osc bench's runs, which the tuning bench also holds
KINDS = {  # figure names in the osc and tuning logs, and the largest relative gap between them
    "swing": ("swing_{point}_vpp", "swing_{point}_vpp", 0.01),
    "supply": ("supply_{point}_ma", "supply_{point}_ma", 0.01),
    "carrier": ("carrier_{point}_mhz", "f_{point}_mhz", 0.002),
}
PLAIN_POINT = "c3_t0p9"
PLAIN_FIGURE = "carrier_mhz"
PLAIN_LIMIT = 2e-5  # relative; the next tune step is some 1000 ppm away


def figures(path):
    """Every 'name = number' line of a log; a repeated or unreadable figure fails."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path} is not a text log") from None
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{path} line {line_number} gives {name} again")
        if number(value) is None:
            raise ValueError(f"{path} line {line_number} {name} {value!r} is not a finite number")
        found[name] = number(value)
    return found


def figure(found, name, path):
    if name not in found:
        raise ValueError(f"{path} gives no {name}")
    return found[name]


def gap(first, second):
    """Relative gap of two figures, against the first."""
    if first == 0:
        return 0.0 if second == 0 else math.inf
    return abs(second - first) / abs(first)


def against_osc(osc_folder, tuning_folder, points=POINTS):
    """Gaps of swing, supply and carrier at each point that both benches ran, for every run folder.

    Returns (run, point, kind, osc figure, tuning figure, gap, limit) rows in a fixed order.
    """
    runs = {}
    for label, folder in (("osc", osc_folder), ("tuning", tuning_folder)):
        folder = Path(folder)
        if not folder.is_dir():
            raise ValueError(f"{folder} is not a folder of {label} runs")
        runs[label] = sorted(path.name for path in folder.iterdir() if path.is_dir())
        if not runs[label]:
            raise ValueError(f"{folder} holds no {label} run")
    if runs["osc"] != runs["tuning"]:
        missing = sorted(set(runs["osc"]) ^ set(runs["tuning"]))
        raise ValueError(f"the osc and tuning benches ran different corners ({', '.join(missing)})")
    rows = []
    for run in runs["osc"]:
        logs = [Path(osc_folder) / run / "post.log", Path(tuning_folder) / run / "post.log"]
        osc, tuning = (figures(log) for log in logs)
        for point in points:
            for kind, (osc_name, tuning_name, limit) in KINDS.items():
                first = figure(osc, osc_name.format(point=point), logs[0])
                second = figure(tuning, tuning_name.format(point=point), logs[1])
                rows.append((run, point, kind, first, second, gap(first, second), limit))
    return rows


def against_plain(plain_log, tuning_log, point=PLAIN_POINT):
    """The plain transient's carrier, the tuning bench's at the same point, and their gap."""
    plain = figure(figures(plain_log), PLAIN_FIGURE, plain_log)
    tuning = figure(figures(tuning_log), f"f_{point}_mhz", tuning_log)
    return plain, tuning, gap(plain, tuning)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osc", nargs=2, metavar=("OSC_RUNS", "TUNING_RUNS"),
                        help="signoff's osc and tuning run folders (spec/osc and spec/tuning)")
    parser.add_argument("--plain", nargs=2, metavar=("CARRIER_LOG", "TUNING_LOG"),
                        help="the carrier bench's run.log and the tuning post.log of the same corner")
    args = parser.parse_args(argv)
    if not args.osc and not args.plain:
        parser.error("give --osc, --plain or both")
    failed = False
    try:
        if args.osc:
            rows = against_osc(*args.osc)
            for kind in KINDS:
                worst = max((row for row in rows if row[2] == kind), key=lambda row: row[5])
                run, point, _, first, second, difference, limit = worst
                verdict = "PASS" if difference <= limit else "FAIL"
                failed |= verdict == "FAIL"
                print(f"{verdict}: {kind} of tuning against osc, worst gap {difference * 100:.4g} % at {run} "
                      f"{point} ({first!r} against {second!r}), limit {limit * 100:g} % over {len(rows) // 3} points")
        if args.plain:
            plain, tuning, difference = against_plain(*args.plain)
            verdict = "PASS" if difference <= PLAIN_LIMIT else "FAIL"
            failed |= verdict == "FAIL"
            print(f"{verdict}: carrier of code 3 at 0.9 V, plain transient {plain!r} MHz against tuning bench "
                  f"{tuning!r} MHz, gap {difference * 1e6:.4g} ppm, limit {PLAIN_LIMIT * 1e6:g} ppm")
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
