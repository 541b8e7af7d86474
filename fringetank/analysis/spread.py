"""Band ends, mid-tune gain, swing and supply of one mismatch sample of the VCO core."""
import math
import os
import sys
from pathlib import Path

from fringetank.analysis import osc, tuning

# run file, bank code and the tune voltages it holds in turn
RUNS = (("spread_c7", 7, (1.5,)), ("spread_c0", 0, (0.3,)), ("spread_c3", 3, (0.8, 1.0)))
LOW, HIGH, MID = (7, 1.5), (0, 0.3), (3, (0.8, 1.0))


def figures(points):
    """The bench's figures from the points of its three runs."""
    low = tuning.at(points, *LOW).frequency_hz
    high = tuning.at(points, *HIGH).frequency_hz
    code, (first, second) = MID
    below, above = (tuning.at(points, code, tune).frequency_hz for tune in (first, second))
    return {
        "f_low_mhz": low / 1e6,
        "f_high_mhz": high / 1e6,
        "gain_mid_mhz_v": abs(above - below) / (second - first) / 1e6,
        "f_mid_mhz": (below + above) / 2 / 1e6,
        "swing_vpp": min(point.swing_vpp for point in points),
        "supply_ma": max(point.supply_ma for point in points),
    }


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments:
        print("usage: python3 -m fringetank.analysis.spread (reads spread_c*.raw in $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        folder = Path(folder) if folder is not None else Path.cwd()
        points = []
        for run, code, tunes in RUNS:
            path = folder / f"{run}.raw"
            points += tuning.measure(osc.read_raw(path), code, path, tunes=tunes)
        found = figures(points)
        if not all(math.isfinite(value) for value in found.values()):
            raise ValueError("a figure is not finite")
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    unsettled = max(points, key=lambda point: point.settle_ppm)
    print(f"largest difference of window halves {unsettled.settle_ppm:.3g} ppm at code {unsettled.code} and "
          f"{unsettled.tune:g} V", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
