import math
import subprocess
import sys
from pathlib import Path
from unittest.mock import patch

import numpy
import pytest

from fringetank.analysis import zerocross
from fringetank.analysis.steps import TableError
from fringetank.analysis.zerocross import frequency, main, read_trace

ROOT = Path(__file__).resolve().parent.parent
F0 = 200e6
PHASE = 0.7
OFFSET = 0.9


def sine(points_per_cycle, cycles, *, frequency_hz=F0, phase=PHASE, amplitude=0.5, settling=0.0):
    time = numpy.arange(int(points_per_cycle * cycles)) / (frequency_hz * points_per_cycle)
    envelope = amplitude * (1 - settling * numpy.exp(-time * frequency_hz / 8))
    return time, OFFSET + envelope * numpy.sin(2 * math.pi * frequency_hz * time + phase)


def chirp(points_per_cycle, cycles, rate):
    # instantaneous frequency F0 + rate * t
    time = numpy.arange(int(points_per_cycle * cycles)) / (F0 * points_per_cycle)
    return time, OFFSET + 0.5 * numpy.sin(2 * math.pi * (F0 * time + rate * time ** 2 / 2) + PHASE)


def table(time, value, names=("time", "v(out)", "v(tank)")):
    rows = [f" {t:.16e}  {v:.16e}  {1.8 - v:.16e} " for t, v in zip(time, value)]
    return "\n".join([" " + "  ".join(names), *rows]) + "\n"


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(arguments))
    out, err = capsys.readouterr()
    return code, out, err


# SINE
@pytest.mark.parametrize("points_per_cycle", [50.3, 61.37, 97.1])
def test_sine_within_1_ppm(points_per_cycle):
    result = frequency(*sine(points_per_cycle, 48), settle_cycles=4, window_cycles=40)
    assert result.frequency_hz == pytest.approx(F0, rel=1e-6)
    assert result.first_half_hz == pytest.approx(F0, rel=1e-6)
    assert result.second_half_hz == pytest.approx(F0, rel=1e-6)
    assert result.settle_ppm < 1
    assert result.level == pytest.approx(OFFSET, abs=1e-6)
    assert result.crossings == 41

    # rising crossings of the mean fall at (n - PHASE / 2 pi) / F0 for n = 1, 2, ...
    first = (1 + 4 - PHASE / (2 * math.pi)) / F0
    assert result.window_start == pytest.approx(first, abs=2e-14)
    assert result.window_end == pytest.approx(first + 40 / F0, abs=2e-14)


def test_settling_amplitude_within_1_ppm():
    time, value = sine(61.37, 48, settling=0.05)
    result = frequency(time, value, settle_cycles=4, window_cycles=40)
    assert result.frequency_hz == pytest.approx(F0, rel=1e-6)
    assert result.settle_ppm < 1
    assert numpy.ptp(value[:60]) < 0.97 * numpy.ptp(value[-60:])


def test_start_skips_early_cycles():
    result = frequency(*sine(61.37, 60), settle_cycles=2, window_cycles=40, start=12 / F0)
    assert result.window_start > 14 / F0
    assert result.frequency_hz == pytest.approx(F0, rel=1e-6)


def test_first_sample_on_the_mean():
    # whether the rising first sample counts as a crossing depends on which side of it the level falls
    for settle in (0, 1):
        result = frequency(*sine(61.37, 48, phase=0.0), settle_cycles=settle, window_cycles=40)
        assert result.frequency_hz == pytest.approx(F0, rel=1e-6)


def test_numpy_counts_accepted():
    result = frequency(*sine(61.37, 48), settle_cycles=numpy.int64(4), window_cycles=numpy.int32(40))
    assert result.crossings == 41


def test_result_holds_plain_floats():
    result = frequency(*sine(61.37, 48), settle_cycles=4, window_cycles=40)
    for name in ("frequency_hz", "first_half_hz", "second_half_hz", "settle_ppm", "level",
                 "window_start", "window_end"):
        assert type(getattr(result, name)) is float
    assert type(result.crossings) is int


# INTERPOLATION
@pytest.mark.parametrize("phase", [0.0, 0.7, 2.9, 4.4])
def test_coarse_sampling_within_chord_bound(phase):
    # At 7.3 points a cycle one step is h = 2 pi / 7.3 = 0.861 rad. The chord through sin(-a) and
    # sin(h - a) crosses zero at a sin(h) / (sin(a) + sin(h - a)) - a from the true crossing, which is
    # under 0.01062 rad for every a. Two ends over 42 cycles give at most 2 * 0.01062 / (2 pi 42),
    # about 80.5 ppm.
    step = 2 * math.pi / 7.3
    offsets = numpy.linspace(0, step, 20001)
    chord = numpy.max(numpy.abs(numpy.sin(offsets) * step / (numpy.sin(offsets) + numpy.sin(step - offsets))
                                - offsets))
    assert chord == pytest.approx(0.01062, abs=1e-5)
    bound = 2 * chord / (2 * math.pi * 42)
    assert bound == pytest.approx(80.5e-6, abs=0.1e-6)

    time, value = sine(7.3, 52, phase=phase)
    # each half has two ends of its own over 21 cycles, so its error can reach twice the bound
    result = frequency(time, value, settle_cycles=4, window_cycles=42, settle_ppm=4e6 * bound)
    assert abs(result.frequency_hz / F0 - 1) <= bound

    # 42 cycles are 306.6 steps, so crossings on the sample grid span 306 or 307 steps and miss by
    # at least 0.4 / 306.6, about 1300 ppm
    grid = time[1:][(value[:-1] < result.level) & (value[1:] >= result.level)]
    grid = grid[4:4 + 43]
    assert abs(42 / (grid[-1] - grid[0]) / F0 - 1) > 1300e-6


# SETTLE LIMIT
def chirp_case(target_ppm, sign):
    # Average frequency over a whole-cycle interval is F0 + rate * (its midpoint), so the halves
    # differ by rate * T / 2 for a window of T = 200 / f, and rate = 2 ppm f^2 / 200 nearly.
    window = 200
    rate = sign * 2 * target_ppm * 1e-6 * F0 ** 2 / window

    # exact crossing times, from F0 t + rate t^2 / 2 = n - PHASE / 2 pi for n = 5 to 205
    turns = numpy.arange(5, 5 + window + 1) - PHASE / (2 * math.pi)
    crossings = 2 * turns / (F0 + numpy.sqrt(F0 ** 2 + 2 * rate * turns))
    middle = window // 2
    first = middle / (crossings[middle] - crossings[0])
    second = middle / (crossings[-1] - crossings[middle])
    whole = window / (crossings[-1] - crossings[0])
    expected = abs(first - second) / whole * 1e6
    assert expected == pytest.approx(target_ppm, abs=0.001)
    return chirp(97.3, window + 7, rate), whole, expected


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_chirp_just_inside_settle_limit(sign):
    trace, whole, expected = chirp_case(9.9, sign)
    result = frequency(*trace, settle_cycles=4, window_cycles=200)
    assert result.settle_ppm == pytest.approx(expected, abs=0.01)
    assert result.frequency_hz == pytest.approx(whole, rel=1e-8)
    assert (result.first_half_hz < result.second_half_hz) == (sign > 0)


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_chirp_just_past_settle_limit(sign):
    trace, _, expected = chirp_case(10.1, sign)
    with pytest.raises(ValueError, match=r"has not settled.* differ by 10\.\d+ ppm"):
        frequency(*trace, settle_cycles=4, window_cycles=200)
    assert frequency(*trace, settle_cycles=4, window_cycles=200, settle_ppm=10.2).settle_ppm \
        == pytest.approx(expected, abs=0.01)


def test_settle_limit_exactly_met_passes():
    trace, _, _ = chirp_case(9.9, 1)
    measured = frequency(*trace, settle_cycles=4, window_cycles=200).settle_ppm
    assert frequency(*trace, settle_cycles=4, window_cycles=200, settle_ppm=measured).settle_ppm == measured
    with pytest.raises(ValueError, match="has not settled"):
        frequency(*trace, settle_cycles=4, window_cycles=200, settle_ppm=math.nextafter(measured, 0))


# SETTLE CYCLES
def test_settle_cycles_skip_start_up():
    # 10 cycles at 180 MHz, then 200 MHz with the phase carried on
    early = 10 / 180e6
    time = numpy.arange(int(61.37 * 60)) / (F0 * 61.37)
    turns = numpy.where(time < early, 180e6 * time, 10 + F0 * (time - early))
    value = OFFSET + 0.5 * numpy.sin(2 * math.pi * turns + PHASE)

    result = frequency(time, value, settle_cycles=12, window_cycles=40)
    assert result.window_start > early
    assert result.frequency_hz == pytest.approx(F0, rel=1e-6)
    with pytest.raises(ValueError, match="has not settled"):
        frequency(time, value, settle_cycles=0, window_cycles=40)


def test_exactly_enough_crossings():
    # 12 cycles of samples hold rising crossings at (n - PHASE / 2 pi) / F0 for n = 1 to 12
    time, value = sine(61.37, 12)
    assert frequency(time, value, settle_cycles=1, window_cycles=10).crossings == 11
    assert frequency(time, value, settle_cycles=9, window_cycles=2).crossings == 3
    with pytest.raises(ValueError, match="found 12 rising crossings.* need 13"):
        frequency(time, value, settle_cycles=2, window_cycles=10)
    with pytest.raises(ValueError, match="found 12 rising crossings.* need 13"):
        frequency(time, value, settle_cycles=0, window_cycles=12)


def test_undecided_level_refused():
    # The mean falls by 10 mV a cycle and a pulse to 0.702 V sits at the trough of cycle 20. A
    # window that leaves the pulse out ends at cycle 44.25 and puts the fitted mean at 0.7010 V
    # there, under the pulse, so the next pass counts it; counted, it ends the window a cycle early
    # at 43.25, where the fitted mean at the pulse is 0.7024 V, over it. Each pass flips the window.
    time = numpy.arange(int(61.37 * 60)) / (F0 * 61.37)
    cycles = time * F0
    value = OFFSET - 1e-2 * cycles - 0.5 * numpy.cos(2 * math.pi * cycles)
    value[numpy.abs(cycles - 20) < 0.03] = 0.702
    with pytest.raises(ValueError, match="still move"):
        frequency(time, value, settle_cycles=4, window_cycles=40)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: a pulse that crosses no level still tilts "
                   "the mean fitted over the window")
def test_pulse_under_the_local_mean_not_counted():
    # The same falling mean with a pulse to 0.66 V, some 40 mV under the mean at cycle 20's trough.
    # It is no crossing, but it raises cycle 20's mean by about 30 mV, which tilts the line fitted
    # over the 40 cycles and reads the carrier 7.7 ppm high with the halves 0.001 ppm apart.
    time = numpy.arange(int(61.37 * 60)) / (F0 * 61.37)
    cycles = time * F0
    value = OFFSET - 1e-2 * cycles - 0.5 * numpy.cos(2 * math.pi * cycles)
    value[numpy.abs(cycles - 20) < 0.03] = 0.66
    result = frequency(time, value, settle_cycles=4, window_cycles=40)
    assert result.crossings == 41
    assert result.frequency_hz == pytest.approx(F0, rel=1e-6)


@pytest.mark.parametrize("slope", [-11.2e3, 11.2e3])
def test_drifting_baseline_within_1_ppm(slope):
    # 210.14 MHz at 0.53 V peak on a baseline that moves 11.2 mV/us either way. A fixed level moves
    # each rising crossing by the drift over the sine's slope there, 2 pi f A = 6.998e8 V/s, so the
    # period by slope / (2 pi f A) of itself: 16.0 ppm, long for a falling baseline and short for a
    # rising one. The window's halves share it, so the 10 ppm test cannot see it.
    carrier, amplitude = 210.14e6, 0.53
    assert abs(slope) / (2 * math.pi * carrier * amplitude) == pytest.approx(16.0e-6, abs=0.05e-6)
    time = numpy.arange(int(37.3 * 30)) / (carrier * 37.3)
    value = OFFSET + amplitude * numpy.sin(2 * math.pi * carrier * time + PHASE)
    result = frequency(time, value + slope * time, settle_cycles=2, window_cycles=8)
    assert result.frequency_hz == pytest.approx(carrier, rel=1e-6)
    # against the same sine without the drift; cycle means read on straight lines between samples
    # at the crests put that one 0.20 ppm low
    steady = frequency(time, value, settle_cycles=2, window_cycles=8)
    assert steady.frequency_hz == pytest.approx(carrier, rel=0.1e-6)
    assert result.frequency_hz == pytest.approx(steady.frequency_hz, rel=0.1e-6)


def test_drift_needs_passes():
    # The drifting case moves its window's crossings on the first pass of the local mean, so a single
    # pass is an undecided level and is refused.
    carrier = 210.14e6
    time = numpy.arange(int(37.3 * 30)) / (carrier * 37.3)
    value = OFFSET + 0.53 * numpy.sin(2 * math.pi * carrier * time + PHASE) - 11.2e3 * time
    with patch.object(zerocross, "PASSES", 1), pytest.raises(ValueError, match="still move .* after 1 passes"):
        frequency(time, value, settle_cycles=2, window_cycles=8)


def test_window_running_out_refused():
    # Three flat cycles at 0.4 V pull the plain mean to about 0.8 V. The trace then ends at cycle
    # 15.234, where the cosine has risen to 0.85 V, so the last crossing of the plain mean is there
    # and the local mean of 0.9 V has no crossing in cycle 15.
    cycles = numpy.append(numpy.arange(int(61.37 * 15.234)) / 61.37, 15.234)
    value = numpy.where(cycles < 3, 0.4, OFFSET - 0.5 * numpy.cos(2 * math.pi * cycles))
    assert value[-1] == pytest.approx(0.85, abs=1e-3)
    with pytest.raises(ValueError, match="has 10 rising crossings of the local mean .* 11 are needed"):
        frequency(cycles / F0, value, settle_cycles=2, window_cycles=10)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_overflowing_mean_refused():
    time, value = sine(61.37, 48)
    with pytest.raises(ValueError, match="mean of the samples after start is not finite"):
        frequency(time, value * 1e308, settle_cycles=4, window_cycles=40)


# REFUSED TRACES
TIME, VALUE = sine(61.37, 48)
TAIL = OFFSET + 0.5 * numpy.exp(-numpy.arange(len(VALUE) - 1000) / 500)
FALLING_TAIL = numpy.concatenate((VALUE[:1000], TAIL))
REFUSED = {
    "too few crossings": ((TIME, VALUE), {"window_cycles": 48}, "found 48 rising crossings.* need 53"),
    "flat": ((TIME, numpy.full(len(TIME), OFFSET)), {}, "flat"),
    "flat after start": ((TIME, numpy.where(TIME < 5 / F0, VALUE, OFFSET)), {"start": 6 / F0}, "flat"),
    "no crossing after start": ((TIME, FALLING_TAIL), {"start": TIME[1000]}, "found 0 rising crossings"),
    "start past the trace": ((TIME, VALUE), {"start": 1.0}, "0 samples at or after start"),
    "odd window": ((TIME, VALUE), {"window_cycles": 41}, "must be even"),
    "window of 1": ((TIME, VALUE), {"window_cycles": 1}, "at least 2"),
    "window of 0": ((TIME, VALUE), {"window_cycles": 0}, "at least 2"),
    "negative settle": ((TIME, VALUE), {"settle_cycles": -1}, "at least 0"),
    "fractional settle": ((TIME, VALUE), {"settle_cycles": 4.5}, "integer"),
    "float window": ((TIME, VALUE), {"window_cycles": 40.0}, "integer"),
    "bool settle": ((TIME, VALUE), {"settle_cycles": True}, "integer"),
    "bool window": ((TIME, VALUE), {"window_cycles": True}, "integer"),
    "negative settle limit": ((TIME, VALUE), {"settle_ppm": -1.0}, "at least 0"),
    "nan settle limit": ((TIME, VALUE), {"settle_ppm": math.nan}, "finite number"),
    "nan start": ((TIME, VALUE), {"start": math.nan}, "finite number"),
    "nan sample": ((TIME, numpy.where(numpy.arange(len(TIME)) == 700, math.nan, VALUE)), {}, "not finite"),
    "inf sample": ((TIME, numpy.where(numpy.arange(len(TIME)) == 70, math.inf, VALUE)), {}, "not finite"),
    "inf time": ((numpy.append(TIME[:-1], math.inf), VALUE), {}, "not finite"),
    "bool sample": ((list(TIME), [True, *VALUE[1:]]), {}, "not a number"),
    "text sample": ((list(TIME), ["0.9", *VALUE[1:]]), {}, "not a number"),
    "bool array": ((TIME, VALUE > OFFSET), {}, "array of numbers"),
    "short value": ((TIME, VALUE[:-1]), {}, "samples but"),
    "short time": ((TIME[:-1], VALUE), {}, "samples but"),
    "one sample": ((TIME[:1], VALUE[:1]), {}, "at least 2"),
    "time repeats": ((numpy.where(numpy.arange(len(TIME)) == 300, TIME[299], TIME), VALUE), {}, "does not rise"),
    "time falls": ((TIME[::-1], VALUE), {}, "does not rise"),
}


@pytest.mark.parametrize("name", REFUSED)
def test_trace_refused(name):
    trace, options, reason = REFUSED[name]
    counts = {"settle_cycles": 4, "window_cycles": 40, **options}
    with pytest.raises(ValueError, match=reason):
        frequency(*trace, **counts)


# READ TRACE
GOOD = table(*sine(61.37, 48))


def test_table_round_trip(tmp_path):
    time, value = sine(61.37, 48)
    (tmp_path / "osc.txt").write_text(table(time, value))
    read_time, read_value = read_trace(tmp_path / "osc.txt", "v(out)")
    assert read_time == list(time) and read_value == list(value)
    assert read_trace(tmp_path / "osc.txt", "v(tank)")[1][0] == 1.8 - value[0]
    assert frequency(read_time, read_value, settle_cycles=4, window_cycles=40).frequency_hz \
        == frequency(time, value, settle_cycles=4, window_cycles=40).frequency_hz


def test_other_time_column(tmp_path):
    (tmp_path / "osc.txt").write_text(table([0, 1e-9, 2e-9], [0.1, 0.2, 0.3], ("t", "v(out)", "v(tank)")))
    assert read_trace(tmp_path / "osc.txt", "v(out)", time_column="t") == ([0, 1e-9, 2e-9], [0.1, 0.2, 0.3])


SECOND_TIME = GOOD.splitlines()[2].split()[0]
BAD_TABLES = {
    "empty": ("", "is empty"),
    "blank": ("\n \n", "is empty"),
    "no header": (GOOD.split("\n", 1)[1], "no header"),
    "no column": (GOOD.replace("v(out)", "v(in)", 1), "no 'v\\(out\\)' column"),
    "no time column": (GOOD.replace("time", "tim", 1), "no 'time' column"),
    "column twice": (GOOD.replace("v(tank)", "v(out)", 1), "'v\\(out\\)' more than once"),
    "header only": (GOOD.split("\n", 1)[0] + "\n", "0 rows"),
    "one row": ("\n".join(GOOD.split("\n")[:2]), "1 rows"),
    "short row": (GOOD.replace(f"{SECOND_TIME}  ", "", 1), "line 3 has 2 fields"),
    "long row": (GOOD.replace(f"{SECOND_TIME}  ", f"{SECOND_TIME}  0.0  ", 1), "line 3 has 4 fields"),
    "garbled field": (GOOD.replace(SECOND_TIME, "1.0e-9x", 1), "'1.0e-9x' is not a finite number"),
    "nan": (GOOD.replace(SECOND_TIME, "nan", 1), "'nan' is not a finite number"),
    "minus nan": (GOOD.replace(SECOND_TIME, "-nan", 1), "not a finite number"),
    "inf": (GOOD.replace(SECOND_TIME, "inf", 1), "not a finite number"),
    "overflow": (GOOD.replace(SECOND_TIME, "1e999", 1), "not a finite number"),
    "underscore": (GOOD.replace(SECOND_TIME, "1_0", 1), "not a finite number"),
    "time falls": (GOOD.replace(SECOND_TIME, "-1e-12", 1), "line 3 time -1e-12 does not rise"),
    "time repeats": (GOOD.replace(SECOND_TIME, "0", 1), "line 3 time 0.0 does not rise"),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_table_refused(tmp_path, name):
    text, reason = BAD_TABLES[name]
    (tmp_path / "osc.txt").write_text(text)
    with pytest.raises(TableError, match=reason):
        read_trace(tmp_path / "osc.txt", "v(out)")


def test_missing_file_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_trace(tmp_path / "osc.txt", "v(out)")


def test_binary_file_refused(tmp_path):
    (tmp_path / "osc.txt").write_bytes(b"time v(out)\n\xff\xfe 1\n")
    with pytest.raises(TableError, match="not a text table"):
        read_trace(tmp_path / "osc.txt", "v(out)")


def test_time_as_value_refused(tmp_path):
    (tmp_path / "osc.txt").write_text(GOOD)
    with pytest.raises(TableError, match="is the time column"):
        read_trace(tmp_path / "osc.txt", "time")


# COMMAND LINE
def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_cli_prints_figures(tmp_path, monkeypatch, capsys):
    time, value = sine(61.37, 48)
    (tmp_path / "osc.txt").write_text(table(time, value))
    code, out, err = run(tmp_path, monkeypatch, capsys, "osc.txt", "v(out)", "--settle", "4", "--window", "40")
    assert code == 0 and "FAIL" not in err
    assert list(figures(out)) == ["freq_mhz", "freq_mhz_settle_ppm"]
    result = frequency(time, value, settle_cycles=4, window_cycles=40)
    assert figures(out)["freq_mhz"] == result.frequency_hz / 1e6
    assert figures(out)["freq_mhz"] == pytest.approx(200, rel=1e-6)
    assert figures(out)["freq_mhz_settle_ppm"] == result.settle_ppm


def test_cli_name_and_start(tmp_path, monkeypatch, capsys):
    (tmp_path / "osc.txt").write_text(GOOD)
    code, out, _ = run(tmp_path, monkeypatch, capsys, "osc.txt", "v(tank)", "--window", "20", "--start", "1e-8",
                       "--name", "osc_mhz", "--settle", "2")
    assert code == 0
    assert list(figures(out)) == ["osc_mhz", "osc_mhz_settle_ppm"]
    assert figures(out)["osc_mhz"] == pytest.approx(200, rel=1e-6)


def test_cli_reads_relative_to_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "osc.txt").write_text(table(*sine(61.37, 48, frequency_hz=180e6)))
    (tmp_path / "osc.txt").write_text(GOOD)
    monkeypatch.chdir(tmp_path)
    arguments = ["osc.txt", "v(out)", "--settle", "4", "--window", "40"]
    assert figures(run(tmp_path / "run", monkeypatch, capsys, *arguments)[1])["freq_mhz"] \
        == pytest.approx(180, rel=1e-6)

    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(arguments) == 0
    assert figures(capsys.readouterr().out)["freq_mhz"] == pytest.approx(200, rel=1e-6)


COUNTS = ["--settle", "4", "--window", "40"]
CLI_FAILURES = {
    "missing file": (None, ["absent.txt", "v(out)", *COUNTS], "cannot read"),
    "flat trace": (table(TIME, numpy.full(len(TIME), OFFSET)), ["osc.txt", "v(out)", *COUNTS], "flat"),
    "garbled table": (BAD_TABLES["garbled field"][0], ["osc.txt", "v(out)", *COUNTS], "not a finite number"),
    "missing column": (GOOD, ["osc.txt", "v(in)", *COUNTS], "no 'v(in)' column"),
    "too few crossings": (GOOD, ["osc.txt", "v(out)", *COUNTS, "--start", "3e-8"], "need 45"),
    "not settled": (table(*chirp_case(10.1, 1)[0]), ["osc.txt", "v(out)", "--settle", "4", "--window", "200"],
                    "not settled"),
}


@pytest.mark.parametrize("name", CLI_FAILURES)
def test_cli_fails_without_figure(tmp_path, monkeypatch, capsys, name):
    text, arguments, reason = CLI_FAILURES[name]
    if text is not None:
        (tmp_path / "osc.txt").write_text(text)
    code, out, err = run(tmp_path, monkeypatch, capsys, *arguments)
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:") and reason in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("arguments, reason", [
    (["osc.txt", "v(out)", "--window", "40"], "usage"),
    (["osc.txt", "v(out)", "--settle", "4"], "usage"),
    (["osc.txt", "--settle", "4", "--window", "40"], "usage"),
    (["osc.txt", "v(out)", "extra", "--settle", "4", "--window", "40"], "usage"),
    (["osc.txt", "v(out)", "--settle", "four", "--window", "40"], "usage"),
    (["osc.txt", "v(out)", "--settle", "-4", "--window", "40"], "usage"),
    (["osc.txt", "v(out)", "--settle", "4", "--window", "40", "--settle", "5"], "usage"),
    (["osc.txt", "v(out)", "--settle", "4", "--window"], "usage"),
    (["osc.txt", "v(out)", "--settle", "4", "--window", "40", "--stop", "1e-6"], "usage"),
    (["osc.txt", "v(out)", "--settle", "4", "--window", "41"], "must be even"),
    (["osc.txt", "v(out)", "--settle", "4", "--window", "40", "--start", "nan"], "not a finite number"),
    (["osc.txt", "v(out)", "--settle", "4", "--window", "40", "--name", "freq mhz"], "not a plain identifier"),
    (["osc.txt", "v(out)", "--settle", "4", "--window", "40", "--name", ""], "not a plain identifier"),
], ids=["no settle", "no window", "no column", "extra argument", "text count", "negative count", "repeated option",
        "option without value", "unknown option", "odd window", "nan start", "spaced name", "empty name"])
def test_cli_fails_on_bad_arguments(tmp_path, monkeypatch, capsys, arguments, reason):
    (tmp_path / "osc.txt").write_text(GOOD)
    code, out, err = run(tmp_path, monkeypatch, capsys, *arguments)
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and reason in err


def test_cli_fails_on_empty_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "osc.txt").write_text(GOOD)
    monkeypatch.chdir(tmp_path)
    code, out, err = run("", monkeypatch, capsys, "osc.txt", "v(out)", "--settle", "4", "--window", "40")
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and "SIGNOFF_DIR" in err


def test_module_exit_status(tmp_path):
    (tmp_path / "osc.txt").write_text(table(TIME, numpy.full(len(TIME), OFFSET)))
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": ""}
    result = subprocess.run([sys.executable, "-m", "fringetank.analysis.zerocross", "osc.txt", "v(out)",
                             "--settle", "4", "--window", "40"], cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("FAIL:")
