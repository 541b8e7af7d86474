"""Tuning curves of the VCO core from the tuning bench: carriers, gains, gain ratio and band overlap.

Each bank code is one run. Its tune source steps through TUNES, and each step holds for a
settling time set from the tune network's slowest time constant, then a window counted in
carrier cycles. The post script finds the steps in the tune source's own trace.
"""
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from fringetank.analysis import osc, zerocross
from fringetank.analysis.sections import SETTLE_TARGET
from fringetank.analysis.steps import TableError
from fringetank.core import MIM_F_PER_UM2, MIM_GROWTH, PARAMETERS

TUNES = (0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5)
CODES = tuple(range(8))
MID = (0.8, 1.0)  # the mid-tune gain is taken over these two points
STEPS = ((0.3, 0.5), (0.5, 0.7), (0.7, 0.9), (0.9, 1.1), (1.1, 1.3), (1.3, 1.5))  # the six 0.2 V steps
TUNE_SOURCE = "x2.vtune_s"  # the board's ideal tune source, before its source resistance
TANK = "tank"
SUPPLIES = ("v.x2.vvdd", "v.x2.vvref")
LEVEL_TOLERANCE = 1e-6  # V between the source's trace and a tune step
MIN_HOLD = 10e-9  # s a stretch must hold to count as a step, so that a ramp sample is never one

# TIME CONSTANTS
R_SOURCE = 200.0  # ohm, the largest source resistance on vtune (r_source in the decks)
C_VTUNE = PARAMETERS["decoupling_units"] * MIM_F_PER_UM2 * (PARAMETERS["decoupling_unit"] + MIM_GROWTH) ** 2
TAU = max(SETTLE_TARGET, R_SOURCE * C_VTUNE)  # the varactor's bias network (the study's 10 ns) or vtune
SETTLE_TAUS = 8  # a step settles for this many TAU before its window
START = 250e-9  # s from the kick to the first window: the oscillation grows to its amplitude first
WINDOW_CYCLES = 8
# The tuning bench's own window. At ff the trapezoidal rule's image of the bond wires' GHz mode
# beats with the carrier every few cycles, by some 30 ppm a cycle; halves of 6 cycles average it
# under the 10 ppm test, where halves of 4 cycles read up to 11 ppm apart (ff_cold, 95 nH, code 0)
BENCH_WINDOW_CYCLES = 12
RUN_NAME = "tuning_c{code}"

# TUNE SCHEDULE
RAMP = 1e-9  # s from one tune level to the next
HOLDS = (70e-9, 75e-9, 80e-9, 85e-9, 85e-9, 90e-9, 95e-9, 100e-9)  # s after settling, by code
STEP_LIMIT = "100p"  # tran step limit, as the deck writes it


def label(tune):
    """0.3 -> '0p3', as the figure names spell a tune voltage."""
    text = f"{tune:.1f}"
    return text.replace(".", "p")


@dataclass(frozen=True)
class Point:
    code: int
    tune: float
    frequency_hz: float
    settle_ppm: float
    swing_vpp: float
    supply_ma: float
    window: tuple  # start and end of the window, s


def schedule(code):
    """Corners of the tune source's PWL and the run's stop time, s, for one code.

    Each hold after settling covers 14 cycles of the code's lowest carrier in the carrier table,
    less 2 %, rounded up to 5 ns: the 12-cycle window, the cycle to its first crossing and one spare.
    """
    if isinstance(code, bool) or code not in CODES:
        raise ValueError(f"no bank code {code!r}, the codes are 0 to 7")
    hold = HOLDS[code]
    corners = [(0.0, TUNES[0])]
    end = START + hold
    for previous, tune in zip(TUNES, TUNES[1:]):
        corners += [(end, previous), (end + RAMP, tune)]
        end += RAMP + SETTLE_TAUS * TAU + hold
    return corners, end


def control(code):
    """The PWL and tran lines of one code's run, as the tuning deck writes them."""
    corners, stop = schedule(code)
    text = " ".join(f"{round(time * 1e9)}e-9 {tune:.1f}" for time, tune in corners)
    return f"alter @v.x2.vvtune[pwl] = [ {text} ]", f"tran {STEP_LIMIT} {round(stop * 1e9)}n 0 {STEP_LIMIT}"


def segments(time, source, tunes=TUNES, tolerance=LEVEL_TOLERANCE, hold=MIN_HOLD):
    """Start and end time of each flat stretch of the tune source, which must visit tunes in order."""
    time = numpy.asarray(time, dtype=float)
    source = numpy.asarray(source, dtype=float)
    index = numpy.full(len(source), -1)
    for number_, tune in enumerate(tunes):
        index[numpy.abs(source - tune) <= tolerance] = number_
    runs = []
    for at, value in enumerate(index):
        if value < 0:
            continue
        if runs and runs[-1][0] == value and runs[-1][2] == at - 1:
            runs[-1][2] = at
        else:
            runs.append([int(value), at, at])
    runs = [run for run in runs if time[run[2]] - time[run[1]] >= hold]
    visited = [run[0] for run in runs]
    if visited != list(range(len(tunes))):
        seen = ", ".join(f"{tunes[value]:g}" for value in visited) or "none"
        raise TableError(f"the tune source visits {seen} V, not the steps {', '.join(f'{t:g}' for t in tunes)} V")
    if runs[0][1] != 0:
        raise TableError(f"the tune source starts at {float(source[0])!r} V, not {tunes[0]:g} V")
    return [(float(time[first]), float(time[last])) for _, first, last in runs]


def measure(vectors, code, path="raw file", tunes=TUNES, settle=SETTLE_TAUS * TAU, start=START,
            window=WINDOW_CYCLES, tank=TANK, supplies=SUPPLIES, tune_source=TUNE_SOURCE):
    """Carrier, swing and supply at each tune step of one run."""
    time = vectors["time"]
    source = osc.node_voltage(vectors, tune_source, path)
    value = osc.node_voltage(vectors, tank, path)
    points = []
    for step, (tune, (begin, end)) in enumerate(zip(tunes, segments(time, source, tunes))):
        after = begin + (start if step == 0 else settle)
        inside = (time >= begin) & (time <= end)
        try:
            found = zerocross.frequency(time[inside], value[inside], settle_cycles=0, window_cycles=window,
                                        start=after)
        except ValueError as error:
            raise TableError(f"{path} code {code} at {tune:g} V (held from {begin:.4g} to {end:.4g} s): "
                             f"{error}") from None
        span = (found.window_start, found.window_end)
        part = (time >= span[0]) & (time <= span[1])
        swing = float(value[part].max() - value[part].min())
        supply = osc.supply_ma(vectors, supplies, path, span)
        points.append(Point(code, tune, found.frequency_hz, found.settle_ppm, swing, supply, span))
    return points


def at(points, code, tune):
    found = [point for point in points if point.code == code and math.isclose(point.tune, tune, abs_tol=1e-9)]
    if not found:
        raise ValueError(f"no point of code {code} at {tune:g} V")
    if len(found) > 1:
        raise ValueError(f"{len(found)} points of code {code} at {tune:g} V, one is needed")
    return found[0]


def single(points):
    """Refuse a code and tune voltage given twice, whose second carrier the extremes would take in."""
    seen = {}
    for point in points:
        key = (point.code, round(point.tune, 6))
        if key in seen:
            raise ValueError(f"code {point.code} at {point.tune:g} V is given twice "
                             f"({seen[key].frequency_hz!r} and {point.frequency_hz!r} Hz)")
        seen[key] = point


def gain(points, code, low, high):
    """|f(high) - f(low)| / (high - low) in Hz/V."""
    return abs(at(points, code, high).frequency_hz - at(points, code, low).frequency_hz) / (high - low)


def overlap(points, lower, upper):
    """Overlap in Hz of the tune ranges of two codes, negative where a gap is left."""
    def span(code):
        values = [point.frequency_hz for point in points if point.code == code]
        if not values:
            raise ValueError(f"no point of code {code}")
        return min(values), max(values)

    low_a, high_a = span(lower)
    low_b, high_b = span(upper)
    return min(high_a, high_b) - max(low_a, low_b)


def ratios(points, codes=CODES, steps=STEPS):
    """Largest over smallest gain of the steps, for each code; infinite where a step gives no change."""
    found = []
    for code in codes:
        gains = [gain(points, code, low, high) for low, high in steps]
        found.append((max(gains) / min(gains) if min(gains) > 0 else math.inf, code))
    return found


@dataclass(frozen=True)
class Figures:
    f_low: tuple  # (Hz, code, tune)
    f_high: tuple
    gain_mid_min: tuple  # (Hz/V, code)
    gain_mid_max: tuple
    gain_ratio: tuple  # (ratio, code)
    overlap_min: tuple  # (Hz, lower code, upper code)


def figures(points, codes=CODES, mid=MID, steps=STEPS):
    """The bench's figures over every code; a worst is the first code that reaches it."""
    if not points:
        raise ValueError("no point to judge")
    single(points)
    lowest = min(points, key=lambda point: point.frequency_hz)
    highest = max(points, key=lambda point: point.frequency_hz)
    mids = [(gain(points, code, *mid), code) for code in codes]
    overlaps = [(overlap(points, lower, upper), lower, upper) for lower, upper in zip(codes, codes[1:])
                if upper == lower + 1]
    return Figures(f_low=(lowest.frequency_hz, lowest.code, lowest.tune),
                   f_high=(highest.frequency_hz, highest.code, highest.tune),
                   gain_mid_min=min(mids, key=lambda item: item[0]), gain_mid_max=max(mids, key=lambda item: item[0]),
                   gain_ratio=max(ratios(points, codes, steps), key=lambda item: item[0]),
                   overlap_min=min(overlaps, key=lambda item: item[0]) if overlaps else (math.nan, -1, -1))


def realised_q(points):
    """Q of the inductor at each point's carrier, from the series resistor that the carrier table set."""
    table = osc.read_carriers()
    corner, l_tol, q_l = osc.bench_inductor()
    quality = {}
    for point in points:
        key = (corner, l_tol, point.code)
        if key not in table:
            raise ValueError(f"benches/carriers.csv has no carrier for {key}")
        quality[(point.code, point.tune)] = q_l * point.frequency_hz / table[key]
    return quality


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: python3 -m fringetank.analysis.tuning [--codes 0,1,...]"
    try:
        # ARGUMENTS
        options = {}
        while arguments:
            argument = arguments.pop(0)
            if argument != "--codes" or argument in options or not arguments:
                raise ValueError(usage)
            options[argument] = arguments.pop(0)
        codes = CODES
        if "--codes" in options:
            items = options["--codes"].split(",")
            if not all(re.fullmatch(r"[0-7]", item) for item in items) or len(set(items)) != len(items):
                raise ValueError(f"--codes {options['--codes']!r} is not a list of distinct codes 0 to 7")
            codes = tuple(sorted(int(item) for item in items))
        folder = os.environ.get("SIGNOFF_DIR")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        folder = Path(folder) if folder is not None else Path.cwd()

        # POINTS
        points = []
        for code in codes:
            path = folder / f"{RUN_NAME.format(code=code)}.raw"
            points += measure(osc.read_raw(path), code, path, window=BENCH_WINDOW_CYCLES)
        result = figures(points, codes)
        quality = realised_q(points)
        values = [result.f_low[0], result.f_high[0], result.gain_mid_min[0], result.gain_mid_max[0],
                  result.gain_ratio[0]]
        if not all(math.isfinite(value) for value in values):
            raise ValueError("a figure is not finite: a code's tune steps gave no change of carrier")
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # REPORT
    print(f"lowest carrier {result.f_low[0] / 1e6:.6g} MHz at code {result.f_low[1]} and {result.f_low[2]:g} V, "
          f"highest {result.f_high[0] / 1e6:.6g} MHz at code {result.f_high[1]} and {result.f_high[2]:g} V, "
          f"mid gain {result.gain_mid_min[0] / 1e6:.4g} (code {result.gain_mid_min[1]}) to "
          f"{result.gain_mid_max[0] / 1e6:.4g} MHz/V (code {result.gain_mid_max[1]}), "
          f"worst gain ratio {result.gain_ratio[0]:.4g} at code {result.gain_ratio[1]}, "
          f"least overlap {result.overlap_min[0] / 1e6:.4g} MHz between codes {result.overlap_min[1]} and "
          f"{result.overlap_min[2]}", file=sys.stderr)
    unsettled = max(points, key=lambda point: point.settle_ppm)
    print(f"largest difference of window halves {unsettled.settle_ppm:.3g} ppm at code {unsettled.code} and "
          f"{unsettled.tune:g} V", file=sys.stderr)
    print(f"f_low_mhz = {result.f_low[0] / 1e6!r}")
    print(f"f_high_mhz = {result.f_high[0] / 1e6!r}")
    print(f"gain_mid_min_mhz_v = {result.gain_mid_min[0] / 1e6!r}")
    print(f"gain_mid_max_mhz_v = {result.gain_mid_max[0] / 1e6!r}")
    print(f"gain_ratio = {result.gain_ratio[0]!r}")
    if math.isfinite(result.overlap_min[0]):
        print(f"overlap_min_mhz = {result.overlap_min[0] / 1e6!r}")
    for code in codes:
        print(f"gain_mid_c{code}_mhz_v = {gain(points, code, *MID) / 1e6!r}")
        ratio = next(value for value, number_ in ratios(points, (code,)))
        print(f"gain_ratio_c{code} = {ratio!r}")
    for point in points:
        name = f"c{point.code}_t{label(point.tune)}"
        print(f"f_{name}_mhz = {point.frequency_hz / 1e6!r}")
        print(f"swing_{name}_vpp = {point.swing_vpp!r}")
        print(f"supply_{name}_ma = {point.supply_ma!r}")
        print(f"q_{name} = {quality[(point.code, point.tune)]!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
