"""Oscillation frequency of a transient trace from its rising crossings of the local mean."""
import math
import numbers
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from fringetank.analysis.steps import TableError, number, read_columns

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*", re.ASCII)
COUNT = re.compile(r"[0-9]+", re.ASCII)
PASSES = 8


@dataclass(frozen=True)
class Measurement:
    frequency_hz: float
    first_half_hz: float
    second_half_hz: float
    settle_ppm: float  # measured difference of the halves
    level: float
    crossings: int
    window_start: float
    window_end: float


def read_trace(path, column, time_column="time"):
    """Time and value lists of column, from a wrdata table with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if column == time_column:
        raise TableError(f"column {column!r} is the time column")
    times, values = [], []
    for line_number, (time, value) in read_columns(path, (time_column, column)):
        if times and time <= times[-1]:
            raise TableError(f"{path} line {line_number} time {time!r} does not rise from {times[-1]!r}")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise TableError(f"{path} has {len(times)} rows, at least 2 are needed")
    return times, values


def samples(name, values):
    if isinstance(values, numpy.ndarray):
        if values.ndim != 1 or values.dtype.kind not in "iuf":
            raise ValueError(f"{name} must be a flat array of numbers, not {values.ndim}-D {values.dtype}")
    else:
        values = list(values)
        for value in values:
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"{name} sample {value!r} is not a number")
    array = numpy.asarray(values, dtype=float)
    if not numpy.isfinite(array).all():
        bad = array[~numpy.isfinite(array)][0]
        raise ValueError(f"{name} sample {bad!r} is not finite")
    return array


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer number of cycles, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return int(value)


def real(name, value, least=-math.inf):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value!r}")
    return float(value)


def rising(time, value, level, start):
    """Times at which value rises through level, at or after start.

    Each crossing is found on the cubic through the two samples on either side of it, or on the
    straight line between its two samples at the ends of the trace. A straight line puts a
    crossing of a distorted sine off by up to (h^2 / 8) v'' / v', which at 30 to 40 samples a
    carrier cycle wanders by some tens of ppm from cycle to cycle as the samples slide along it.
    """
    below = value[:-1] < level
    above = value[1:] >= level
    index = numpy.flatnonzero(below & above)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    inner = (index >= 1) & (index + 2 < len(value))
    if inner.any():
        crossings[inner] = cubic_roots(time, value - level, index[inner])
    return crossings[crossings >= start]


def cubic(points, values, at):
    """The cubic through four points (rows of points and values) at times at."""
    total = numpy.zeros(numpy.shape(at))
    for j in range(4):
        term = values[j].copy()
        for m in range(4):
            if m != j:
                term *= (at - points[m]) / (points[j] - points[m])
        total += term
    return total


def cubic_roots(time, value, index, steps=60):
    """Root between samples index and index + 1 of the cubic through samples index - 1 to index + 2."""
    points = numpy.stack([time[index + k] for k in (-1, 0, 1, 2)])
    values = numpy.stack([value[index + k] for k in (-1, 0, 1, 2)])

    # the cubic passes through both samples, which lie on either side of the level
    low, high = points[1].copy(), points[2].copy()
    for _ in range(steps):
        middle = (low + high) / 2
        up = cubic(points, values, middle) >= 0
        high = numpy.where(up, middle, high)
        low = numpy.where(up, low, middle)
    return (low + high) / 2


def average(time, value, begin, end):
    """Time-weighted mean of the linearly interpolated trace from begin to end."""
    inside = (time > begin) & (time < end)
    points = numpy.concatenate(([begin], time[inside], [end]))
    levels = numpy.concatenate(([numpy.interp(begin, time, value)], value[inside],
                                [numpy.interp(end, time, value)]))
    area = numpy.sum((levels[1:] + levels[:-1]) * numpy.diff(points)) / 2
    return float(area / (end - begin))


def cubic_at(time, value, at):
    """The trace at times at, each on the cubic through the two samples on either side of it."""
    index = numpy.clip(numpy.searchsorted(time, at) - 1, 1, len(time) - 3)
    rows = (index - 1, index, index + 1, index + 2)
    return cubic(numpy.stack([time[row] for row in rows]), numpy.stack([value[row] for row in rows]), at)


def local_mean(time, value, edges):
    """The trace's local mean at each sample: a straight line fitted to the window's cycle means.

    Each cycle runs from a quarter period after one rising crossing (edges) to a quarter period
    after the next, near crest to crest for a sine, and its mean is put at its middle. A cycle
    from one rising crossing to the next would read a growing or decaying sine's mean off by the
    amplitude's slope over 2 pi f, a level that moves as the slope does, while a crest-to-crest
    cycle does not. Straight lines from one cycle's mean to the next doubled the window halves'
    difference on some tuning runs, so one line is fitted over the window.
    """
    quarters = edges[:-1] + numpy.diff(edges) / 4
    if len(quarters) < 3 or len(time) < 4:
        return numpy.full(len(time), average(time, value, edges[0], edges[-1]))
    middles = (quarters[:-1] + quarters[1:]) / 2
    # Each mean is the difference of the trace's running integral, read on a cubic between samples.
    # A crest is where the trace bends most, so a straight line between the samples on either side
    # of a cycle's end would misread its mean by up to A (2 pi)^2 / (12 n^3) at n samples a cycle,
    # some 1e-5 of a cycle in the crossing at 37 samples.
    running = numpy.concatenate(([0.0], numpy.cumsum((value[1:] + value[:-1]) / 2 * numpy.diff(time))))
    ends = cubic_at(time, running, quarters)
    means = numpy.diff(ends) / numpy.diff(quarters)
    if not numpy.isfinite(means).all():
        raise ValueError("mean over a cycle of the window is not finite")
    slope, offset = numpy.polyfit(middles - middles[0], means, 1)
    return offset + slope * (time - middles[0])


def frequency(time, value, *, settle_cycles, window_cycles, start=0.0, settle_ppm=10.0):
    """Frequency in Hz of the rising crossings of the trace about its local mean, over a settled window."""
    time = samples("time", time)
    value = samples("value", value)
    if len(time) != len(value):
        raise ValueError(f"{len(time)} time samples but {len(value)} value samples")
    if len(time) < 2:
        raise ValueError(f"{len(time)} samples, at least 2 are needed")
    if not (numpy.diff(time) > 0).all():
        at = int(numpy.flatnonzero(numpy.diff(time) <= 0)[0]) + 1
        raise ValueError(f"time does not rise at sample {at} ({time[at]!r} after {time[at - 1]!r})")
    settle = count("settle_cycles", settle_cycles, 0)
    window = count("window_cycles", window_cycles, 2)
    if window % 2:
        raise ValueError(f"window_cycles must be even to split into halves, not {window}")
    start = real("start", start)
    limit = real("settle_ppm", settle_ppm, 0.0)

    # LEVEL
    after = value[time >= start]
    if len(after) < 2:
        raise ValueError(f"{len(after)} samples at or after start {start!r}, at least 2 are needed")
    if not after.max() > after.min():
        raise ValueError(f"trace is flat at {after[0]!r} after start {start!r}")
    needed = settle + window + 1

    # The window is placed by counting crossings of the plain mean of the samples. Each crossing is
    # then taken about the local mean (local_mean), with the window's crossings followed in time
    # from pass to pass. A fixed level would move each crossing by the baseline's drift over
    # 2 pi f A, a frequency error of the drift's slope over 2 pi f A that both halves of the window
    # share, so the settling test cannot see it. Counting afresh at each level would let a crossing
    # near start, or a small hump, move the window by a whole cycle.
    level = float(numpy.mean(after))
    if not math.isfinite(level):
        raise ValueError("mean of the samples after start is not finite")
    crossings = rising(time, value, level, start)
    if len(crossings) < needed:
        raise ValueError(f"found {len(crossings)} rising crossings of {level:.6g} after start {start!r}, "
                         f"settle {settle} and window {window} cycles need {needed}")
    edges = crossings[settle:needed]
    for _ in range(PASSES):
        local = local_mean(time, value, edges)
        crossings = rising(time, value - local, 0.0, -math.inf)
        anchor = int(numpy.argmin(numpy.abs(crossings - edges[0])))
        moved = crossings[anchor:anchor + window + 1]
        if len(moved) < window + 1:
            raise ValueError(f"window from {edges[0]!r} s has {len(moved)} rising crossings of the local mean "
                             f"before the trace ends, {window + 1} are needed")
        shift = float(numpy.max(numpy.abs(moved - edges)))
        edges = moved
        if shift <= 1e-9 * (edges[-1] - edges[0]):
            break
    else:
        raise ValueError(f"window crossings still move by {shift:.3g} s after {PASSES} passes of the local mean")
    level = average(time, value, edges[0], edges[-1])
    if not math.isfinite(level):
        raise ValueError("mean over the window is not finite")

    # FIGURES
    half = window // 2
    begin, middle, end = (float(edges[at]) for at in (0, half, -1))
    figure = window / (end - begin)
    first = half / (middle - begin)
    second = half / (end - middle)
    difference = abs(first - second) / figure * 1e6
    if not all(math.isfinite(item) and item > 0 for item in (figure, first, second)):
        raise ValueError(f"window from {begin!r} s to {end!r} s gives no finite frequency")
    if not difference <= limit:
        raise ValueError(f"window has not settled: halves at {first:.9g} Hz and {second:.9g} Hz differ by "
                         f"{difference!r} ppm, the limit is {limit!r} ppm")
    return Measurement(frequency_hz=figure, first_half_hz=first, second_half_hz=second, settle_ppm=difference,
                       level=level, crossings=len(edges), window_start=begin, window_end=end)


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    usage = ("usage: python3 -m fringetank.analysis.zerocross TABLE COLUMN --settle N --window M "
             "[--start SECONDS] [--name NAME]")
    try:
        # ARGUMENTS
        options, names = {}, []
        while arguments:
            argument = arguments.pop(0)
            if argument in ("--settle", "--window", "--start", "--name"):
                if argument in options or not arguments:
                    raise ValueError(usage)
                options[argument] = arguments.pop(0)
            elif argument.startswith("-"):
                raise ValueError(usage)
            else:
                names.append(argument)
        if len(names) != 2 or "--settle" not in options or "--window" not in options:
            raise ValueError(usage)
        if not all(COUNT.fullmatch(options[option]) for option in ("--settle", "--window")):
            raise ValueError(usage)
        start = number(options.get("--start", "0"))
        if start is None:
            raise ValueError(f"start {options['--start']!r} is not a finite number")
        name = options.get("--name", "freq_mhz")
        if not NAME.fullmatch(name):
            raise ValueError(f"figure name {name!r} is not a plain identifier")
        table, column = names
        folder = os.environ.get("SIGNOFF_DIR")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        path = Path(folder) / table if folder is not None else Path(table)

        # FIGURES
        time, value = read_trace(path, column)
        result = frequency(time, value, settle_cycles=int(options["--settle"]),
                           window_cycles=int(options["--window"]), start=start)
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # REPORT
    print(f"{path} {column} level {result.level:.6g}, {result.crossings} crossings from "
          f"{result.window_start:.6g} s to {result.window_end:.6g} s", file=sys.stderr)
    print(f"{name} = {result.frequency_hz / 1e6!r}")
    print(f"{name}_settle_ppm = {result.settle_ppm!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
