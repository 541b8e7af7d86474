import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from conftest import printed, raw_bytes
from fringetank.analysis.startup import envelope, main, startup

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 6.25e-9  # 160 MHz carrier
STEP = PERIOD / 40  # every crest and trough falls on a sample, so a window's swing is exact
WINDOW = 10e-9
RUN = 14e-6
TIME = numpy.arange(round(RUN / STEP) + 1) * STEP


def carrier(amplitude, offset=0.0):
    return offset + amplitude * numpy.sin(2 * math.pi * TIME / PERIOD)


def switched_on(at, amplitude=0.4, offset=0.0):
    return carrier(numpy.where(TIME >= at, amplitude, 0.0), offset)


def two_halves(first, second):
    # the amplitude changes in the middle of the window that ends a microsecond before the run's end
    return carrier(numpy.where(TIME < RUN - 1e-6 + WINDOW / 2, 0.4 * first, 0.4 * second))


def write_run(folder, tank, time=TIME, node="v(tank)"):
    supply = 1.8 * numpy.minimum(time / 1e-6, 1.0)
    (folder / "startup.raw").write_bytes(raw_bytes({"time": time, node: tank, "v(vdd_board)": supply}))
    return folder


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(arguments))
    out, err = capsys.readouterr()
    return code, out, err


def figures(folder, monkeypatch, capsys):
    code, out, err = run(folder, monkeypatch, capsys)
    assert code == 0, err
    return printed(out)


# GROWING AND SWITCHED-ON SINES
def test_exponential_growth():
    # A(t) = A_f (1 - exp(-t/tau)) is 0.9 A_f at t = tau ln 10 = 2.3026 us for tau = 1 us
    # exp(-12) leaves the last 2 us at A_f to 6e-6, so the final swing is 2 A_f = 0.8 Vpp
    tau = 1e-6
    hand = tau * math.log(10)
    result = startup(TIME, carrier(0.4 * (1 - numpy.exp(-TIME / tau))))
    assert result.started
    assert result.final_vpp == pytest.approx(0.8, rel=1e-4)
    assert abs(result.t90 - hand) <= WINDOW + PERIOD


def test_switched_on_sine():
    result = startup(TIME, switched_on(3.0002e-6))
    assert result.started
    assert result.final_vpp == pytest.approx(0.8, rel=1e-9)
    assert 0 <= result.t90 - 3.0002e-6 <= WINDOW


# LIMIT OF 10 US
def test_just_inside_limit(tmp_path, monkeypatch, capsys):
    # on at 9.981 us, 9 ns before the end of the window that closes at 9.99 us, which is more than a period
    read = figures(write_run(tmp_path, switched_on(9.981e-6)), monkeypatch, capsys)
    assert read["t90_us"] == pytest.approx(9.99, abs=1e-6)
    assert read["t90_us"] < 10
    assert read["final_vpp"] == pytest.approx(0.8, rel=1e-9)


def test_just_past_limit(tmp_path, monkeypatch, capsys):
    read = figures(write_run(tmp_path, switched_on(10.001e-6)), monkeypatch, capsys)
    assert read["t90_us"] == pytest.approx(10.01, abs=1e-6)
    assert read["t90_us"] > 10


# NOT STARTED
def test_noise_never_starts():
    noise = 0.9 + 0.01 * numpy.random.default_rng(7).standard_normal(len(TIME))
    result = startup(TIME, noise)
    assert not result.started
    assert result.t90 == pytest.approx(RUN, rel=1e-12)
    assert result.final_vpp < 0.2


def test_small_sine_prints_run_length(tmp_path, monkeypatch, capsys):
    assert not startup(TIME, carrier(0.05)).started
    read = figures(write_run(tmp_path, carrier(0.05)), monkeypatch, capsys)
    assert read["t90_us"] == pytest.approx(14, rel=1e-12)
    assert read["final_vpp"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("vpp, started", [(0.19, False), (0.21, True)])
def test_least_swing(vpp, started):
    result = startup(TIME, carrier(vpp / 2))
    assert result.started is started
    assert result.final_vpp == pytest.approx(vpp, rel=1e-9)
    assert result.t90 == pytest.approx(WINDOW if started else RUN, rel=1e-9)


# STEADY FINAL STRETCH
@pytest.mark.parametrize("first, second, started", [
    (1.0, 1.03, False), (1.03, 1.0, False),
    (1.0, 1.022, False), (1.022, 1.0, False),
    (1.0, 1.018, True), (1.018, 1.0, True),
    (1.0, 1.01, True), (1.01, 1.0, True),
])
def test_unequal_halves(first, second, started):
    result = startup(TIME, two_halves(first, second))
    assert result.halves[0] == pytest.approx(0.8 * first, rel=1e-3)
    assert result.halves[1] == pytest.approx(0.8 * second, rel=1e-3)
    assert result.started is started
    assert result.t90 == pytest.approx(WINDOW if started else RUN, rel=1e-9)


# SUPPLY RAMP ON THE TANK
def test_ramp_before_sine():
    ramp = 1.8 * numpy.minimum(TIME / 1e-6, 1.0)
    result = startup(TIME, switched_on(3.0002e-6) + ramp)
    assert result.started
    assert 0 <= result.t90 - 3.0002e-6 <= WINDOW


@pytest.mark.xfail(strict=True, reason="the envelope is the raw peak to peak of each window, so a DC step on the "
                                       "tank reads as swing and sets t90 at the step (0.51 us)")
def test_step_before_sine():
    step = numpy.where(TIME >= 0.5005e-6, 1.8, 0.0)
    result = startup(TIME, switched_on(3.0002e-6) + step)
    assert result.started
    assert 0 <= result.t90 - 3.0002e-6 <= WINDOW


# ENVELOPE
def test_triangle_hand_values():
    # windows [0, 10), [10, 20) and [20, 30) ns hold 0 to 0.9, 1.2 to 1.5 and 0.3 to 0.9 V
    # the samples at 31 and 34 ns make no whole window
    time = numpy.array([0, 3, 6, 9, 12, 15, 18, 21, 24, 27, 31, 34]) * 1e-9
    value = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.2, 0.9, 0.6, 0.3, -0.1, -0.4]
    ends, swings = envelope(time, value, WINDOW)
    assert ends == pytest.approx([10e-9, 20e-9, 30e-9], rel=1e-12)
    assert swings == pytest.approx([0.9, 0.3, 0.6], abs=1e-12)


def test_whole_windows_counted():
    time = numpy.linspace(0, 1e-6, 1001)
    ends, swings = envelope(time, numpy.sin(2 * math.pi * time / PERIOD), WINDOW)
    assert len(ends) == 100
    assert ends[-1] == pytest.approx(1e-6, rel=1e-12)


def test_empty_window_refused():
    with pytest.raises(ValueError):
        envelope([0, 25e-9], [0.0, 1.0], WINDOW)


@pytest.mark.parametrize("time, value, message", [
    ([0, 1e-9, 1e-9, 30e-9], [0, 1, 0, 1], "does not rise"),
    ([0, 2e-9, 1e-9, 30e-9], [0, 1, 0, 1], "does not rise"),
    ([0, 1e-9, 2e-9, 30e-9], [0, math.nan, 0, 1], "not finite"),
    ([0, 1e-9, math.inf, 30e-9], [0, 1, 0, 1], "not finite"),
    ([0, 4e-9, 9e-9], [0, 1, 0], "shorter than one window"),
    ([0, 30e-9], [0, 1, 0], "at least 2"),
])
def test_envelope_refused(time, value, message):
    with pytest.raises(ValueError, match=message):
        envelope(time, value, WINDOW)


@pytest.mark.parametrize("window", [0.0, -1e-8, math.nan])
def test_bad_window_refused(window):
    with pytest.raises(ValueError, match="not positive"):
        envelope([0, 1e-9, 30e-9], [0, 1, 0], window)


# FINAL STRETCH
def test_final_stretch_longer_than_run_refused():
    time = TIME[TIME <= 1.5e-6]
    with pytest.raises(ValueError, match="does not fit"):
        startup(time, carrier(0.4)[:len(time)])


# COMMAND LINE
def test_good_run(tmp_path, monkeypatch, capsys):
    code, out, err = run(write_run(tmp_path, switched_on(3.0002e-6)), monkeypatch, capsys)
    assert code == 0, err
    read = printed(out)
    assert list(read) == ["t90_us", "final_vpp"]
    assert read["t90_us"] == pytest.approx(3.01, abs=1e-6)
    assert read["final_vpp"] == pytest.approx(0.8, rel=1e-9)


SHORT = TIME[TIME <= 3e-6]


def truncated(folder):
    good = raw_bytes({"time": SHORT, "v(tank)": carrier(0.4)[:len(SHORT)]})
    (folder / "startup.raw").write_bytes(good[:-8])


def without_tank(folder):
    write_run(folder, carrier(0.4)[:len(SHORT)], SHORT, node="v(out)")


def not_finite(folder):
    tank = carrier(0.4)[:len(SHORT)]
    tank[100] = math.nan
    write_run(folder, tank, SHORT)


@pytest.mark.parametrize("make, message", [
    (lambda folder: None, "cannot read"),
    (truncated, "truncated"),
    (without_tank, "v(tank)"),
    (not_finite, "not finite"),
])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, make, message):
    make(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:") and message in err


def test_argument_refused(tmp_path, monkeypatch, capsys):
    code, out, err = run(write_run(tmp_path, switched_on(3.0002e-6)), monkeypatch, capsys, "startup.raw")
    assert code == 1
    assert out == ""
    assert err.startswith("usage:")


def command(folder, *arguments):
    """The post script as signoff runs it: python3 -m with the run folder in SIGNOFF_DIR."""
    environment = {"SIGNOFF_DIR": str(folder), "PATH": ""}
    return subprocess.run([sys.executable, "-m", "fringetank.analysis.startup", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_command_without_arguments_prints_t90(tmp_path):
    result = command(write_run(tmp_path, switched_on(3.0002e-6)))
    assert result.returncode == 0, result.stderr
    assert set(printed(result.stdout)) == {"t90_us", "final_vpp"}


@pytest.mark.parametrize("arguments", [("stray",), ("--window", "10e-9"), ("",)], ids=["stray", "option", "empty"])
def test_command_with_an_argument_refused(tmp_path, arguments):
    # the same good run as above; only the argument differs
    result = command(write_run(tmp_path, switched_on(3.0002e-6)), *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("usage:")


def test_empty_signoff_dir_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, switched_on(3.0002e-6))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("FAIL:") and "SIGNOFF_DIR" in err
