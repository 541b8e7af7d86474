import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from conftest import printed, raw_bytes
from fringetank.analysis import tuning
from fringetank.analysis.steps import TableError
from fringetank.analysis.tuning import (MID, STEPS, TUNES, Point, figures, gain, label, main, measure, overlap,
                                        ratios, segments)
from fringetank.analysis.carriers import read_table as read_carriers

DT = 20e-12  # s between samples
RAMP = 50  # samples from one tune step to the next
OFFSET = 0.9
AMPLITUDE = 0.4
SETTLE = 10e-9
START = 10e-9
HOLD = 70e-9  # s each step is held in the short runs


# SYNTHETIC RUNS
def staircase(holds, levels=TUNES):
    """Tune source held at each level for its count of samples, with a ramp between levels."""
    pieces, spans, at = [], [], 0
    for number, (level, hold) in enumerate(zip(levels, holds)):
        if number:
            pieces.append(numpy.linspace(levels[number - 1], level, RAMP + 2)[1:-1])
            at += RAMP
        pieces.append(numpy.full(hold + 1, float(level)))
        spans.append((at, at + hold))
        at += hold + 1
    return numpy.concatenate(pieces), spans


def carrier(tune):
    return 200e6 - 3e6 * (tune - 0.3)


def drawn_ma(tune):
    # i(v.x2.vvdd) draws 1.5 mA plus 1 mA/V of tune, i(v.x2.vvref) a steady 0.25 mA
    return 1.75 + tune


def run(holds, curve=carrier, drift=None):
    """Vectors of one tuning run as ngspice names them; drift = (step, relative rate in 1/s)."""
    source, spans = staircase([round(hold / DT) for hold in holds])
    time = numpy.arange(len(source)) * DT
    frequency = curve(source)
    if drift is not None:
        step, rate = drift
        first, last = spans[step]
        frequency[first:last + 1] *= 1 + rate * (time[first:last + 1] - time[first])
    phase = 2 * math.pi * numpy.concatenate(([0.0], numpy.cumsum(frequency[:-1] * DT)))
    return {
        "time": time,
        "v(tank)": OFFSET + AMPLITUDE * numpy.sin(phase),
        "v(x2.vtune_s)": source,
        "i(v.x2.vvdd)": -(1.5e-3 + 1e-3 * source),
        "i(v.x2.vvref)": numpy.full(len(time), -0.25e-3),
    }


def short_run(**options):
    return measure(run([HOLD] * len(TUNES), **options), 3, settle=SETTLE, start=START)


# SEGMENTS
def test_staircase_gives_each_step_in_order():
    source, spans = staircase([600] * len(TUNES))
    time = numpy.arange(len(source)) * DT
    found = segments(time, source)
    assert len(found) == 9
    assert found == [(time[first], time[last]) for first, last in spans]
    assert found == sorted(found)


def test_level_just_inside_tolerance_found():
    levels = list(TUNES)
    levels[5] += 0.9e-6
    source, _ = staircase([600] * len(TUNES), levels)
    assert len(segments(numpy.arange(len(source)) * DT, source)) == 9


@pytest.mark.parametrize("levels, message", [
    ((0.3, 0.5, 0.7, 0.8, 0.9, 1.0 + 1.1e-6, 1.1, 1.3, 1.5), "visits 0.3, 0.5, 0.7, 0.8, 0.9, 1.1, 1.3, 1.5 V"),
    ((0.3, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5), "visits 0.3, 0.7, 0.8"),
    ((0.3, 0.7, 0.5, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5), "visits 0.3, 0.7, 0.5"),
    ((0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5, 0.3), "visits .*, 1.3, 1.5, .*0.3 V, not"),
    ((0.0, 0.3, 0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5), "starts at .*0.0.* V, not 0.3 V"),
    ((0.5, 0.3, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5), "visits 0.5, 0.3, 0.7"),
    ((0.0, 0.2), "visits none"),
], ids=["just past tolerance", "skipped step", "out of order", "visited again", "starts at 0 V",
        "starts at 0.5 V", "no step"])
def test_bad_staircase_refused(levels, message):
    source, _ = staircase([600] * len(levels), levels)
    with pytest.raises(TableError, match=message):
        segments(numpy.arange(len(source)) * DT, source)


# A skipped level that a ramp sample lands on: 0.5 + 0.3 * 34 / 51 is 0.7
def test_ramp_through_a_skipped_level_refused():
    source, _ = staircase([600] * 8, (0.3, 0.5, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5))
    with pytest.raises(TableError, match="visits 0.3, 0.5, 0.8"):
        segments(numpy.arange(len(source)) * DT, source)


def test_ramp_through_a_skipped_level_fails_the_measurement():
    levels = (0.3, 0.5, 0.8, 0.9, 1.0, 1.1, 1.3, 1.5)
    source, _ = staircase([round(HOLD / DT)] * 8, levels)
    vectors = run([HOLD] * len(TUNES))
    size = len(source)
    vectors = {name: value[:size] for name, value in vectors.items()}
    vectors["v(x2.vtune_s)"] = source
    with pytest.raises(TableError, match="visits 0.3, 0.5, 0.8"):
        measure(vectors, 3, settle=SETTLE, start=START)


def test_start_message_names_the_level():
    source, _ = staircase([600] * 10, (0.0, *TUNES))
    with pytest.raises(TableError, match=r"starts at 0\.0 V, not 0\.3 V"):
        segments(numpy.arange(len(source)) * DT, source)


# MEASURE
def test_each_step_measured():
    points = short_run()
    assert [point.tune for point in points] == list(TUNES)
    _, spans = staircase([round(HOLD / DT)] * len(TUNES))
    for point, (first, last) in zip(points, spans):
        assert point.code == 3
        assert point.frequency_hz == pytest.approx(carrier(point.tune), rel=1e-6)
        assert point.settle_ppm < 1
        assert point.swing_vpp == pytest.approx(2 * AMPLITUDE, rel=1e-3)
        assert point.supply_ma == pytest.approx(drawn_ma(point.tune), rel=1e-9)
        begin = START if first == 0 else first * DT + SETTLE
        assert begin <= point.window[0] < point.window[1] <= last * DT
        assert point.window[1] - point.window[0] == pytest.approx(8 / carrier(point.tune), rel=1e-6)


@pytest.mark.parametrize("cycles, refused", [(9.2, False), (7.8, True)], ids=["just enough", "just short"])
def test_step_held_too_short_for_the_window(cycles, refused):
    holds = [HOLD] * len(TUNES)
    holds[4] = SETTLE + cycles / carrier(0.9)
    vectors = run(holds)
    if refused:
        with pytest.raises(TableError, match=r"code 3 at 0.9 V \(held from .*rising crossings"):
            measure(vectors, 3, settle=SETTLE, start=START)
    else:
        point = measure(vectors, 3, settle=SETTLE, start=START)[4]
        assert point.frequency_hz == pytest.approx(carrier(0.9), rel=1e-6)


def test_first_step_waits_for_start():
    holds = [HOLD] * len(TUNES)
    holds[0] = 40e-9 + 7.8 / carrier(0.3)
    with pytest.raises(TableError, match="code 3 at 0.3 V"):
        measure(run(holds), 3, settle=SETTLE, start=40e-9)


@pytest.mark.parametrize("rate, ppm", [(550.0, 11.0), (450.0, 9.0)], ids=["just past 10 ppm", "just inside"])
def test_drift_within_a_window(rate, ppm):
    # the halves sit four cycles (20 ns) apart, so the rate gives rate * 20e-9 * 1e6 ppm
    if ppm > 10:
        with pytest.raises(TableError, match="code 3 at 1.1 V .*has not settled"):
            short_run(drift=(6, rate))
    else:
        point = short_run(drift=(6, rate))[6]
        assert point.settle_ppm == pytest.approx(ppm, rel=0.02)


def test_missing_vector_refused():
    vectors = run([HOLD] * len(TUNES))
    del vectors["i(v.x2.vvref)"]
    with pytest.raises(TableError, match=r"no current vector i\(v.x2.vvref\)"):
        measure(vectors, 3, path="tuning_c3.raw", settle=SETTLE, start=START)


def test_flat_tank_refused():
    vectors = run([HOLD] * len(TUNES))
    vectors["v(tank)"] = numpy.full(len(vectors["time"]), OFFSET)
    with pytest.raises(TableError, match="code 3 at 0.3 V .*flat"):
        measure(vectors, 3, settle=SETTLE, start=START)


# HAND-MADE CURVES (MHz at each of TUNES)
CURVES = {
    "steep": (250.0, 246.0, 242.4, 240.8, 239.3, 237.9, 236.6, 234.2, 232.0),
    "flat": (236.0, 232.5, 229.2, 227.6, 226.1, 224.9, 223.4, 221.0, 218.8),
}
# 0.2 V step gains in MHz/V: steep 20, 18, 15.5, 13.5, 12, 11, flat 17.5, 16.5, 15.5, 13.5, 12, 11
# mid gains |f(1.0) - f(0.8)| / 0.2: steep 2.9 / 0.2 = 14.5, flat 2.7 / 0.2 = 13.5
RATIO = {"steep": 20 / 11, "flat": 17.5 / 11}
MID_GAIN = {"steep": 14.5e6, "flat": 13.5e6}


def point(code, tune, frequency_hz):
    return Point(code, tune, frequency_hz, 0.0, 0.8, 2.0, (0.0, 1.0))


def curve(code, values_mhz):
    return [point(code, tune, value * 1e6) for tune, value in zip(TUNES, values_mhz)]


def pair(first, second):
    return curve(0, CURVES[first]) + curve(1, CURVES[second])


@pytest.mark.parametrize("reverse", [False, True], ids=["as built", "reversed"])
def test_lowest_and_highest_carrier(reverse):
    points = pair("steep", "flat")
    if reverse:
        points.reverse()
    result = figures(points, codes=(0, 1))
    assert result.f_low == (218.8e6, 1, 1.5)
    assert result.f_high == (250e6, 0, 0.3)


@pytest.mark.parametrize("first, second", [("steep", "flat"), ("flat", "steep")])
def test_mid_gain_of_each_code(first, second):
    points = pair(first, second)
    assert gain(points, 0, *MID) == pytest.approx(MID_GAIN[first], rel=1e-9)
    assert gain(points, 1, *MID) == pytest.approx(MID_GAIN[second], rel=1e-9)
    result = figures(points, codes=(0, 1))
    low, high = (0, 1) if first == "flat" else (1, 0)
    assert result.gain_mid_min[1] == low and result.gain_mid_max[1] == high
    assert result.gain_mid_min[0] == pytest.approx(13.5e6, rel=1e-9)
    assert result.gain_mid_max[0] == pytest.approx(14.5e6, rel=1e-9)


def test_mid_gain_rising_curve():
    points = curve(0, CURVES["steep"][::-1])
    # f(0.8) = 237.9 and f(1.0) = 240.8 MHz
    assert gain(points, 0, *MID) == pytest.approx(abs(240.8 - 237.9) / 0.2 * 1e6, rel=1e-9)


def test_equal_mid_gains_pick_the_first_code():
    result = figures(pair("steep", "steep"), codes=(0, 1))
    assert result.gain_mid_min[1] == 0 and result.gain_mid_max[1] == 0


@pytest.mark.parametrize("first, second", [("steep", "flat"), ("flat", "steep")])
def test_gain_ratio_of_the_worst_code(first, second):
    points = pair(first, second)
    found = ratios(points, (0, 1))
    assert [code for _, code in found] == [0, 1]
    assert [ratio for ratio, _ in found] == pytest.approx([RATIO[first], RATIO[second]], rel=1e-9)
    worst = figures(points, codes=(0, 1)).gain_ratio
    assert worst[1] == (0 if first == "steep" else 1)
    assert worst[0] == pytest.approx(20 / 11, rel=1e-9)


def test_step_gains_of_the_ratio():
    points = curve(0, CURVES["steep"])
    gains = [gain(points, 0, low, high) / 1e6 for low, high in STEPS]
    assert gains == pytest.approx([20, 18, 15.5, 13.5, 12, 11], rel=1e-9)


def test_unchanged_step_gives_infinite_ratio():
    values = list(CURVES["flat"])
    values[2] = values[1]  # 0.7 V reads as 0.5 V
    points = curve(0, CURVES["steep"]) + curve(1, values)
    assert ratios(points, (0, 1))[1] == (math.inf, 1)
    assert figures(points, codes=(0, 1)).gain_ratio == (math.inf, 1)


# OVERLAP
SHAPE = tuple(value - 250.0 for value in CURVES["steep"])  # 0 down to -18 MHz


def shifted(tops):
    return [item for code, top in enumerate(tops) for item in curve(code, [top + step for step in SHAPE])]


@pytest.mark.parametrize("tops, expected", [
    ((250.0, 236.0), 4e6),  # 236 - (250 - 18)
    ((236.0, 250.0), 4e6),
    ((250.0, 226.0), -6e6),  # 226 - (250 - 18), a gap
    ((250.0, 232.0), 0.0),
], ids=["overlap", "overlap other way", "gap", "touching"])
def test_overlap_of_two_codes(tops, expected):
    assert overlap(shifted(tops), 0, 1) == pytest.approx(expected, abs=1)
    assert overlap(shifted(tops), 1, 0) == pytest.approx(expected, abs=1)


@pytest.mark.parametrize("tops, worst", [
    ((250.0, 236.0, 212.0), (-6e6, 1, 2)),
    ((250.0, 226.0, 212.0), (-6e6, 0, 1)),
], ids=["gap last", "gap first"])
def test_least_overlap_over_the_codes(tops, worst):
    found = figures(shifted(tops), codes=(0, 1, 2)).overlap_min
    assert found[1:] == worst[1:]
    assert found[0] == pytest.approx(worst[0], abs=1)


# MISSING POINTS
def test_missing_point_refused():
    points = [item for item in pair("steep", "flat") if not (item.code == 1 and item.tune == 1.0)]
    with pytest.raises(ValueError, match="no point of code 1 at 1 V"):
        figures(points, codes=(0, 1))


def test_missing_code_refused():
    with pytest.raises(ValueError, match="no point of code 1"):
        overlap(curve(0, CURVES["steep"]), 0, 1)
    with pytest.raises(ValueError, match="no point of code 2"):
        figures(pair("steep", "flat"), codes=(0, 1, 2))


@pytest.mark.parametrize("where", ["f_low", "mid", "f_high"])
@pytest.mark.parametrize("reverse", [False, True], ids=["as built", "reversed"])
def test_repeated_point_refused(where, reverse):
    # a second point of one code and tune voltage: a lower carrier at code 1 and 1.5 V would be
    # taken as f_low, one at code 1 and 1.0 V would change the mid gain, a higher one at code 0
    # and 0.3 V would be taken as f_high; each is refused, in either order
    code, tune, carrier = {"f_low": (1, 1.5, 149.69e6), "mid": (1, 1.0, 222.0e6),
                           "f_high": (0, 0.3, 260.0e6)}[where]
    points = pair("steep", "flat") + [point(code, tune, carrier)]
    if reverse:
        points.reverse()
    with pytest.raises(ValueError, match=f"code {code} at {tune:g} V is given twice"):
        figures(points, codes=(0, 1))


def test_repeated_point_refused_by_at():
    points = curve(0, CURVES["steep"]) + [point(0, 0.8, 240e6)]
    with pytest.raises(ValueError, match="2 points of code 0 at 0.8 V, one is needed"):
        gain(points, 0, 0.8, 1.0)


def test_no_points_refused():
    with pytest.raises(ValueError, match="no point"):
        figures([], codes=(0, 1))


# MAIN
ROOT = Path(__file__).resolve().parent.parent
BASE = {0: 250e6, 7: 180e6}  # Hz at 0.3 V
SLOPE = {0: 20e6, 7: 10e6}  # Hz/V at 0.3 V
BEND = 4e6  # Hz/V^2 that the gain falls by


def main_curve(code):
    return lambda tune: BASE[code] - SLOPE[code] * (tune - 0.3) + BEND * (tune - 0.3) ** 2


def main_run(code):
    # the bench's own schedule and settling
    hold = tuning.HOLDS[code]
    return run([tuning.START + hold] + [tuning.SETTLE_TAUS * tuning.TAU + hold] * (len(TUNES) - 1), main_curve(code))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tuning")
    for code in (0, 7):
        (folder / f"tuning_c{code}.raw").write_bytes(raw_bytes(main_run(code)))
    return folder


@pytest.fixture
def bench(monkeypatch, capsys):
    def call(folder, *arguments):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        status = main(list(arguments))
        out, err = capsys.readouterr()
        return status, out, err

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_L_TOL", "0")
    monkeypatch.setenv("SIGNOFF_Q_L", "32")
    return call


def test_main_prints_the_figures(runs, bench):
    status, out, err = bench(runs, "--codes", "0,7")
    assert status == 0, err
    found = printed(out)
    # codes 0 and 7 are not neighbours, so no overlap is printed
    names = ["f_low_mhz", "f_high_mhz", "gain_mid_min_mhz_v", "gain_mid_max_mhz_v", "gain_ratio"]
    for code in (0, 7):
        names += [f"gain_mid_c{code}_mhz_v", f"gain_ratio_c{code}"]
    for code in (0, 7):
        for tune in TUNES:
            names += [f"{kind}_c{code}_t{label(tune)}{unit}" for kind, unit in
                      (("f", "_mhz"), ("swing", "_vpp"), ("supply", "_ma"), ("q", ""))]
    assert sorted(found) == sorted(names)

    # carriers, swing and supply of each point
    for code in (0, 7):
        for tune in TUNES:
            name = f"c{code}_t{label(tune)}"
            assert found[f"f_{name}_mhz"] * 1e6 == pytest.approx(main_curve(code)(tune), rel=1e-6)
            assert found[f"swing_{name}_vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)
            assert found[f"supply_{name}_ma"] == pytest.approx(drawn_ma(tune), rel=1e-9)

    # a hand calculation of the figures from the curves
    # mid gain 20 - 4 * (0.5 + 0.7) = 15.2 MHz/V for code 0 and 10 - 4.8 = 5.2 MHz/V for code 7
    # step gains fall from slope - 4 * 0.2 to slope - 4 * 2.2, so code 7 has 9.2 / 1.2
    assert found["f_high_mhz"] == pytest.approx(250.0, rel=1e-6)
    assert found["f_low_mhz"] == pytest.approx(180 - 12 + 5.76, rel=1e-6)
    assert found["gain_mid_c0_mhz_v"] == pytest.approx(15.2, rel=1e-4)
    assert found["gain_mid_c7_mhz_v"] == pytest.approx(5.2, rel=1e-4)
    assert found["gain_mid_min_mhz_v"] == found["gain_mid_c7_mhz_v"]
    assert found["gain_mid_max_mhz_v"] == found["gain_mid_c0_mhz_v"]
    assert found["gain_ratio_c0"] == pytest.approx(19.2 / 11.2, rel=1e-4)
    assert found["gain_ratio_c7"] == pytest.approx(9.2 / 1.2, rel=1e-4)
    assert found["gain_ratio"] == found["gain_ratio_c7"]


def test_main_realised_q_from_the_table(runs, bench):
    status, out, err = bench(runs, "--codes", "0,7")
    assert status == 0, err
    found = printed(out)
    table = read_carriers()
    for code in (0, 7):
        for tune in TUNES:
            name = f"c{code}_t{label(tune)}"
            expected = 32 * found[f"f_{name}_mhz"] * 1e6 / table[("tt", 0.0, code)]
            assert found[f"q_{name}"] == pytest.approx(expected, rel=1e-12)
    # code 0 at 0.3 V runs at 250 MHz, so its Q is 32 * 250 MHz over the table's carrier
    assert found["q_c0_t0p3"] == pytest.approx(32 * 250e6 / table[("tt", 0.0, 0)], rel=1e-6)


def test_main_codes_in_any_order(runs, bench):
    assert printed(bench(runs, "--codes", "7,0")[1]) == printed(bench(runs, "--codes", "0,7")[1])


def test_main_single_code_has_no_overlap(runs, bench):
    status, out, err = bench(runs, "--codes", "7")
    assert status == 0, err
    found = printed(out)
    assert "overlap_min_mhz" not in found
    assert found["f_low_mhz"] == pytest.approx((180 - 12 + 5.76), rel=1e-6)


@pytest.mark.parametrize("arguments, message", [
    (("--codes", "0,6"), "cannot read .*tuning_c6.raw"),
    (("--codes", "8"), "--codes '8' is not a list of distinct codes 0 to 7"),
    (("--codes", "1,1"), "--codes '1,1' is not a list"),
    (("--codes", "x"), "--codes 'x' is not a list"),
    (("--codes", ""), "--codes '' is not a list"),
    (("--codes",), "usage"),
    (("--codes", "0", "--codes", "7"), "usage"),
    (("--runs", "0"), "usage"),
    ((), "cannot read .*tuning_c1.raw"),
], ids=["missing raw", "code 8", "repeated code", "not a code", "empty", "no value", "twice", "other option",
        "every code by default"])
def test_main_refused(runs, bench, arguments, message):
    status, out, err = bench(runs, *arguments)
    assert status == 1
    assert out == ""
    assert err.startswith("FAIL: ")
    assert len(err.splitlines()) == 1
    assert re.search(message, err), err


def command(folder, *arguments):
    """The post script as signoff runs it: python3 -m with the run folder and the inductor in the environment."""
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_L_TOL": "0", "SIGNOFF_Q_L": "32",
                   "PATH": ""}
    return subprocess.run([sys.executable, "-m", "fringetank.analysis.tuning", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_prints_the_figures(runs):
    result = command(runs, "--codes", "0,7")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["f_low_mhz"] == pytest.approx((180 - 12 + 5.76), rel=1e-6)


@pytest.mark.parametrize("arguments", [("--codes",), ("--codes", "0,7", "stray"), ("stray",)],
                         ids=["no value", "stray after", "stray"])
def test_command_with_a_bad_argument_refused(runs, arguments):
    result = command(runs, *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("FAIL: usage:")


def test_main_garbled_raw_refused(runs, bench, tmp_path):
    (tmp_path / "tuning_c0.raw").write_bytes((runs / "tuning_c0.raw").read_bytes())
    (tmp_path / "tuning_c7.raw").write_bytes((runs / "tuning_c7.raw").read_bytes()[:-12])
    status, out, err = bench(tmp_path, "--codes", "0,7")
    assert (status, out) == (1, "")
    assert err.startswith("FAIL: ") and "tuning_c7.raw is truncated" in err


def test_main_raw_without_tune_source_refused(bench, tmp_path):
    for code in (0, 7):
        vectors = main_run(code)
        if code == 7:
            del vectors["v(x2.vtune_s)"]
        (tmp_path / f"tuning_c{code}.raw").write_bytes(raw_bytes(vectors))
    status, out, err = bench(tmp_path, "--codes", "0,7")
    assert (status, out) == (1, "")
    assert err.startswith("FAIL: ") and r"has no vector v(x2.vtune_s)" in err


@pytest.mark.parametrize("variable", ["SIGNOFF_CORNER", "SIGNOFF_Q_L"])
def test_main_without_the_inductor_refused(runs, bench, monkeypatch, variable):
    monkeypatch.delenv(variable)
    status, out, err = bench(runs, "--codes", "0,7")
    assert (status, out) == (1, "")
    assert err.startswith("FAIL: ") and "SIGNOFF_CORNER and SIGNOFF_Q_L are needed" in err


def test_main_corner_missing_from_the_table_refused(runs, bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "xx")
    status, out, err = bench(runs, "--codes", "0,7")
    assert (status, out) == (1, "")
    assert "has no carrier for ('xx', 0.0, 0)" in err


def test_main_empty_signoff_dir_refused(bench):
    status, out, err = bench("", "--codes", "0,7")
    assert (status, out) == (1, "")
    assert "SIGNOFF_DIR is set but empty" in err
