"""Start-up time of the VCO core from a supply ramp: the first time the envelope reaches 90 percent."""
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from fringetank.analysis import osc

RUN = "startup.raw"
TANK = "tank"
ENVELOPE_WINDOW = 10e-9  # s, about one and a half cycles of the lowest code 7 carrier (153 MHz)
FINAL = 2e-6  # s at the end of the run whose mean envelope is the final amplitude
LEAST_SWING = 0.2  # Vpp; under it the core has not started
STEADY = 0.02  # largest relative difference of the last two microseconds' halves
SHARE = 0.9


@dataclass(frozen=True)
class Startup:
    t90: float  # s from the start of the run, or the run's length where it did not start
    started: bool
    final_vpp: float
    halves: tuple  # mean envelope of the two halves of the final stretch, Vpp
    reason: str


def envelope(time, value, window=ENVELOPE_WINDOW):
    """Peak to peak of value over consecutive windows: (window end times, Vpp)."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise ValueError(f"{len(time)} time samples and {len(value)} values, at least 2 of each are needed")
    if not (numpy.isfinite(time).all() and numpy.isfinite(value).all()):
        raise ValueError("a sample is not finite")
    if not (numpy.diff(time) > 0).all():
        raise ValueError("time does not rise")
    if not window > 0:
        raise ValueError(f"envelope window {window!r} s is not positive")
    # whole windows, with a tolerance so that 1e-6 over 1e-8 counts 100 and not 99
    count = int(math.floor((time[-1] - time[0]) / window * (1 + 1e-12)))
    if count < 1:
        raise ValueError(f"the trace of {time[-1] - time[0]!r} s is shorter than one window of {window!r} s")
    edges = time[0] + window * numpy.arange(count + 1)
    where = numpy.searchsorted(time, edges)
    ends, swings = [], []
    for k in range(count):
        part = value[where[k]:where[k + 1]]
        if not len(part):
            raise ValueError(f"the envelope window from {edges[k]!r} s to {edges[k + 1]!r} s holds no sample")
        ends.append(edges[k + 1])
        swings.append(float(part.max() - part.min()))
    return numpy.array(ends), numpy.array(swings)


def startup(time, value, window=ENVELOPE_WINDOW, final=FINAL, least=LEAST_SWING, steady=STEADY, share=SHARE):
    """t90 from the start of the trace, or the trace's length where the core has not started."""
    ends, swings = envelope(time, value, window)
    length = float(time[-1] - time[0])
    if final > length or final < 2 * window:
        raise ValueError(f"a final stretch of {final!r} s does not fit a run of {length!r} s in windows of "
                         f"{window!r} s")
    tail = ends > ends[-1] - final
    middle = ends[-1] - final / 2
    first, second = swings[tail & (ends <= middle)], swings[tail & (ends > middle)]
    if not len(first) or not len(second):
        raise ValueError("the final stretch holds no window in one of its halves")
    halves = (float(first.mean()), float(second.mean()))
    final_vpp = float(swings[tail].mean())

    # NOT STARTED: the run's length stands, which fails any start-up limit under it
    if final_vpp < least:
        return Startup(length, False, final_vpp, halves, f"final swing {final_vpp:.4g} Vpp is under {least:g} Vpp")
    if abs(halves[1] - halves[0]) > steady * halves[1]:
        return Startup(length, False, final_vpp, halves,
                       f"the last two microseconds' halves differ by more than {steady:.0%} "
                       f"({halves[0]:.4g} and {halves[1]:.4g} Vpp)")
    reached = numpy.flatnonzero(swings >= share * final_vpp)
    return Startup(float(ends[reached[0]] - time[0]), True, final_vpp, halves, "started")


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    if arguments:
        print("usage: python3 -m fringetank.analysis.startup (reads startup.raw in $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        path = (Path(folder) if folder is not None else Path.cwd()) / RUN
        vectors = osc.read_raw(path)
        result = startup(vectors["time"], osc.node_voltage(vectors, TANK, path))
        if not math.isfinite(result.t90):
            raise ValueError("t90 is not finite")
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {result.reason}; final swing {result.final_vpp:.4g} Vpp (halves {result.halves[0]:.4g} and "
          f"{result.halves[1]:.4g} Vpp)", file=sys.stderr)
    print(f"t90_us = {result.t90 * 1e6!r}")
    print(f"final_vpp = {result.final_vpp!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
