import math
import shutil

import numpy as np
import pytest

from fringetank.analysis import prediction
from fringetank.analysis.prediction import gains, main, predict, read_points, resonance, series, swing
from fringetank.analysis.steps import TableError
from conftest import printed

TUNES = (0.5, 0.6, 0.9, 1.0, 1.3, 1.4)
PAIRS = ((0.5, 0.6), (0.9, 1.0), (1.3, 1.4))
LABELS = {0.5: "0p5", 0.9: "0p9", 1.3: "1p3"}
TAP = prediction.TAP  # the bench's tap
OMEGA = 2 * math.pi * 200e6  # AC runs of the deck

INDUCTANCE = 100e-9
RESISTANCE = 3.927
COUPLING = 0.98e-12
FIXED = 1.47e-12
REST = 4.2e-12
VARACTOR = 1.2e-12  # farads at 0 V tune
SLOPE = 0.5e-12  # farads per volt of tune

TANK_LEVEL = 1.2
TANK_AMPLITUDE = 0.8
CHANNEL_AMPLITUDE = 0.3
CYCLES = 104  # 20 settle and 80 window cycles need 101 rising crossings
SAMPLES = 50  # a cycle
START = 0.3e-6  # first saved time of the deck


# HAND FIGURES
def varactor(tune, slope=SLOPE):
    return VARACTOR - slope * tune


def tank(tune, slope=SLOPE):
    """Small-signal tank capacitance, the rest plus the coupling MIM in series with the channel node."""
    channel = FIXED + varactor(tune, slope)
    return REST + COUPLING * channel / (COUPLING + channel)


def natural(capacitance):
    return math.sqrt(1 / (INDUCTANCE * capacitance) - (RESISTANCE / INDUCTANCE) ** 2) / (2 * math.pi)


def inductor_susceptance():
    return -OMEGA * INDUCTANCE / (RESISTANCE ** 2 + (OMEGA * INDUCTANCE) ** 2)


def gain(frequencies, low, high):
    return abs(frequencies[high] - frequencies[low]) / (high - low)


def error_pct(predicted, transient):
    return 100 * (predicted - transient) / transient


# TABLES
def write(path, names, rows, digits=17):
    lines = ["".join(f" {name:<24}" for name in names)]
    lines += ["".join(f" {value:.{digits}e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def points_rows(slope=SLOPE):
    return [(index, tune, OMEGA * tank(tune, slope) + inductor_susceptance(), COUPLING, FIXED, INDUCTANCE,
             RESISTANCE) for index, tune in enumerate(TUNES)]


def write_points(path, rows):
    write(path, ("point", "vtune", "btank", "ccouple", "cfixed", "inductance", "resistance"), rows)


def write_cv(path, slope=SLOPE):
    nodes = [TAP - 0.5 + 0.02 * step for step in range(51)]
    rows = [(index, tune, node, varactor(tune, slope))
            for index, (tune, node) in enumerate((tune, node) for tune in TUNES for node in nodes)]
    write(path, ("index", "vtune", "vnode", "cchannel"), rows)


def write_trace(path, frequency, tank_amplitude=TANK_AMPLITUDE, channel_amplitude=CHANNEL_AMPLITUDE):
    # Every rising crossing falls midway between two samples, where the straight line through
    # them crosses exactly, and a sample lands on every peak.
    sample = np.arange(CYCLES * SAMPLES)
    time = START + sample / (frequency * SAMPLES)
    phase = 2 * np.pi * (sample - 0.5) / SAMPLES
    tank_trace = TANK_LEVEL + tank_amplitude * np.sin(phase)
    channel_trace = TAP + channel_amplitude * np.sin(phase)
    write(path, ("time", "v(tank)", "v(chan)"), zip(time, tank_trace, channel_trace), digits=12)


def trace_path(folder, tune):
    return folder / f"lc_tran_{tune:.1f}.txt"


def bench(folder, slope=SLOPE):
    """Tables of a run whose transients sit exactly at the small-signal frequencies."""
    folder.mkdir(parents=True, exist_ok=True)
    write_cv(folder / "lc_cv.txt", slope)
    write_points(folder / "lc_points.txt", points_rows(slope))
    for tune in TUNES:
        write_trace(trace_path(folder, tune), natural(tank(tune, slope)))
    return folder


@pytest.fixture(scope="module")
def baseline(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("lc_varactor"))


@pytest.fixture(scope="module")
def results(baseline):
    return predict(baseline)


@pytest.fixture
def copy(baseline, tmp_path):
    return shutil.copytree(baseline, tmp_path / "run")


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(arguments))
    out, err = capsys.readouterr()
    return code, out, err


# RESONANCE
def test_resonance_of_hand_calculation():
    # 1 / (L C) = 1 / (100e-9 * 6.3e-12) = 1.587302e18 and (R / L)^2 = (3.927 / 100e-9)^2 = 1.542133e15,
    # so f = sqrt(1.585759e18) / 2 pi = 200.419 MHz
    expected = math.sqrt(1 / (100e-9 * 6.3e-12) - (3.927 / 100e-9) ** 2) / (2 * math.pi)
    assert expected == pytest.approx(200.419e6, rel=1e-5)
    assert resonance(100e-9, 3.927, 6.3e-12) == pytest.approx(expected, rel=1e-12)


def test_resonance_without_resistance():
    assert resonance(100e-9, 0.0, 6.3e-12) == pytest.approx(1 / (2 * math.pi * math.sqrt(100e-9 * 6.3e-12)),
                                                            rel=1e-12)


def test_resonance_just_inside_damping_limit():
    # L / R^2 = 6.4845 nF is the largest capacitance that still resonates
    limit = 100e-9 / 3.927 ** 2
    expected = 3.927 / 100e-9 * math.sqrt(1 / 0.999 - 1) / (2 * math.pi)
    assert resonance(100e-9, 3.927, 0.999 * limit) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("scale", [1.001, 10.0], ids=["just past", "far past"])
def test_resonance_past_damping_limit_refused(scale):
    with pytest.raises(ValueError, match="no resonance"):
        resonance(100e-9, 3.927, scale * 100e-9 / 3.927 ** 2)


def test_resonance_of_no_capacitance_refused():
    with pytest.raises(ValueError, match="no resonance"):
        resonance(100e-9, 3.927, 0.0)


# SERIES
def test_series_of_equal_capacitors():
    assert series(1e-12, 1e-12) == pytest.approx(0.5e-12, rel=1e-15)


@pytest.mark.parametrize("coupling, shunt", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_series_of_unequal_capacitors(coupling, shunt):
    assert series(coupling, shunt) == pytest.approx(0.75e-12, rel=1e-15)


# SWING
def test_swing_of_sine_in_window():
    time = np.arange(1001) * 1e-11
    value = 0.9 + 0.35 * np.sin(2 * np.pi * 1e9 * time)
    assert swing(time, value, 2e-9, 8e-9) == pytest.approx(0.35, rel=1e-12)


def test_swing_ignores_samples_outside_window():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [5.0, 1.0, 2.0, 1.5, -5.0]
    assert swing(time, value, 1.0, 3.0) == 0.5


def test_swing_of_two_samples():
    assert swing([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 2.0) == 0.5


@pytest.mark.parametrize("start, end", [(0.5, 1.5), (1.2, 1.8), (3.0, 4.0)], ids=["one", "none", "after"])
def test_swing_of_fewer_than_two_samples_refused(start, end):
    with pytest.raises(ValueError, match="samples between"):
        swing([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], start, end)


# POINTS
def test_points_read(tmp_path):
    write_points(tmp_path / "lc_points.txt", points_rows())
    points = read_points(tmp_path / "lc_points.txt")
    assert sorted(points) == list(TUNES)
    assert points[0.9] == {"vtune": 0.9, "btank": OMEGA * tank(0.9) + inductor_susceptance(), "ccouple": COUPLING,
                           "cfixed": FIXED, "inductance": INDUCTANCE, "resistance": RESISTANCE}


def test_points_keyed_by_rounded_tune(tmp_path):
    rows = points_rows()
    rows[1] = (1, 0.6000000000000001, *rows[1][2:])
    write_points(tmp_path / "lc_points.txt", rows)
    assert 0.6 in read_points(tmp_path / "lc_points.txt")


@pytest.mark.parametrize("second, repeats", [(0.9 + 4e-10, True), (0.9 + 6e-10, False)],
                         ids=["0.4 nV above", "0.6 nV above"])
def test_points_repeated_tune(tmp_path, second, repeats):
    rows = points_rows()
    rows.append((6, second, *rows[2][2:]))
    write_points(tmp_path / "lc_points.txt", rows)
    if repeats:
        with pytest.raises(ValueError, match=r"lc_points.txt line 8 repeats tune 0.9 V"):
            read_points(tmp_path / "lc_points.txt")
    else:
        assert len(read_points(tmp_path / "lc_points.txt")) == 7


NAMES = ("ccouple", "cfixed", "inductance", "resistance")


@pytest.mark.parametrize("value", [0.0, -1e-12], ids=["zero", "negative"])
@pytest.mark.parametrize("name", NAMES)
def test_points_not_positive_refused(tmp_path, name, value):
    rows = [list(row) for row in points_rows()]
    rows[3][3 + NAMES.index(name)] = value
    write_points(tmp_path / "lc_points.txt", rows)
    with pytest.raises(ValueError, match=rf"lc_points.txt line 5 {name} .* is not positive"):
        read_points(tmp_path / "lc_points.txt")


@pytest.mark.parametrize("name", NAMES)
def test_points_tiny_but_positive_accepted(tmp_path, name):
    rows = [list(row) for row in points_rows()]
    rows[3][3 + NAMES.index(name)] = 1e-300
    write_points(tmp_path / "lc_points.txt", rows)
    assert read_points(tmp_path / "lc_points.txt")[1.0][name] == 1e-300


@pytest.mark.parametrize("field", ["9.8e-13pF", "nan", "inf", "9_8e-13", "--"])
def test_points_garbled_field_refused(tmp_path, field):
    write_points(tmp_path / "lc_points.txt", points_rows())
    lines = (tmp_path / "lc_points.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[3] = field
    lines[2] = " ".join(fields)
    (tmp_path / "lc_points.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="line 3 field .* is not a finite number"):
        read_points(tmp_path / "lc_points.txt")


def test_points_short_row_refused(tmp_path):
    write_points(tmp_path / "lc_points.txt", points_rows())
    lines = (tmp_path / "lc_points.txt").read_text().splitlines()
    lines[4] = lines[4].rsplit(None, 1)[0]
    (tmp_path / "lc_points.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="line 5 has 6 fields"):
        read_points(tmp_path / "lc_points.txt")


@pytest.mark.parametrize("name", ["vtune", "btank", *NAMES])
def test_points_missing_column_refused(tmp_path, name):
    write_points(tmp_path / "lc_points.txt", points_rows())
    text = (tmp_path / "lc_points.txt").read_text().replace(f" {name} ", " other ", 1)
    (tmp_path / "lc_points.txt").write_text(text)
    with pytest.raises(TableError, match=f"no '{name}' column"):
        read_points(tmp_path / "lc_points.txt")


def test_points_header_only_refused(tmp_path):
    write_points(tmp_path / "lc_points.txt", [])
    with pytest.raises(TableError, match="0 rows"):
        read_points(tmp_path / "lc_points.txt")


def test_points_missing_file_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_points(tmp_path / "lc_points.txt")


# GAINS
def test_gains_are_magnitudes_per_volt():
    frequencies = {0.5: 200e6, 0.6: 201e6, 0.9: 205e6, 1.0: 204.5e6, 1.3: 210e6, 1.4: 210.2e6}
    results = {tune: {"transient": value, "large": value + 1e3, "small": 2 * value}
               for tune, value in frequencies.items()}
    figures = gains(results)
    assert sorted(figures) == [0.5, 0.9, 1.3]
    assert figures[0.5]["transient"] == pytest.approx(10e6, rel=1e-9)
    assert figures[0.9]["large"] == pytest.approx(5e6, rel=1e-9)
    assert figures[1.3]["small"] == pytest.approx(4e6, rel=1e-9)


# SYNTHETIC RUN
def test_transient_and_large_signal_agree(results):
    assert sorted(results) == list(TUNES)
    for tune, result in results.items():
        expected = natural(tank(tune))
        assert result["transient"] == pytest.approx(result["large"], rel=1e-6)
        assert result["large"] == pytest.approx(expected, rel=1e-12)
        assert result["small"] == pytest.approx(expected, rel=1e-12)
        assert result["tank_swing"] == pytest.approx(TANK_AMPLITUDE, abs=1e-9)
        assert result["channel_swing"] == pytest.approx(CHANNEL_AMPLITUDE, abs=1e-9)


def test_gains_of_synthetic_run(results):
    frequencies = {tune: natural(tank(tune)) for tune in TUNES}
    figures = gains(results)
    for low, high in PAIRS:
        expected = gain(frequencies, low, high)
        assert figures[low]["large"] == pytest.approx(expected, rel=1e-9)
        assert figures[low]["small"] == pytest.approx(expected, rel=1e-9)
        assert figures[low]["transient"] == pytest.approx(expected, rel=1e-7)


def test_main_prints_figures(baseline, results, monkeypatch, capsys):
    code, out, err = run(baseline, monkeypatch, capsys)
    assert code == 0
    assert "FAIL" not in err
    figures = printed(out)
    frequencies = {tune: natural(tank(tune)) for tune in TUNES}
    names = {f"{kind}_{LABELS[low]}_{unit}" for low, _ in PAIRS
             for kind, unit in (("gain_tran", "mhz_v"), ("gain_large", "mhz_v"), ("gain_small", "mhz_v"),
                                ("error", "pct"))}
    assert set(figures) == names | {"error_max_pct", "snr_overestimate_db", "swing_tank_min_v",
                                    "swing_channel_max_v"}
    for low, high in PAIRS:
        label = LABELS[low]
        expected = gain(frequencies, low, high) / 1e6
        assert figures[f"gain_large_{label}_mhz_v"] == pytest.approx(expected, rel=1e-9)
        assert figures[f"gain_small_{label}_mhz_v"] == pytest.approx(expected, rel=1e-9)
        assert figures[f"gain_tran_{label}_mhz_v"] == pytest.approx(expected, rel=1e-7)
        assert figures[f"gain_tran_{label}_mhz_v"] == gains(results)[low]["transient"] / 1e6
        assert figures[f"error_{label}_pct"] == pytest.approx(0, abs=1e-5)
    assert figures["error_max_pct"] == pytest.approx(0, abs=1e-5)
    assert figures["snr_overestimate_db"] == pytest.approx(0, abs=1e-9)
    assert figures["swing_tank_min_v"] == pytest.approx(TANK_AMPLITUDE, abs=1e-9)
    assert figures["swing_channel_max_v"] == pytest.approx(CHANNEL_AMPLITUDE, abs=1e-9)


@pytest.mark.parametrize("tank_amplitudes, channel_amplitudes", [
    ((0.5, 0.8, 0.9, 0.7, 0.8, 0.85), (0.45, 0.3, 0.2, 0.35, 0.3, 0.25)),
    ((0.85, 0.8, 0.7, 0.9, 0.8, 0.5), (0.25, 0.3, 0.35, 0.2, 0.3, 0.45)),
    ((0.8, 0.85, 0.9, 0.5, 0.7, 0.8), (0.3, 0.25, 0.2, 0.45, 0.35, 0.3)),
], ids=["extremes first", "extremes last", "extremes inside"])
def test_main_picks_swings_in_any_order(copy, monkeypatch, capsys, tank_amplitudes, channel_amplitudes):
    for tune, tank_amplitude, channel_amplitude in zip(TUNES, tank_amplitudes, channel_amplitudes):
        write_trace(trace_path(copy, tune), natural(tank(tune)), tank_amplitude, channel_amplitude)
    code, out, _ = run(copy, monkeypatch, capsys)
    assert code == 0
    figures = printed(out)
    assert figures["swing_tank_min_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["swing_channel_max_v"] == pytest.approx(0.45, abs=1e-9)
    assert figures["error_max_pct"] == pytest.approx(0, abs=1e-5)


# SHIFTED TRANSIENT
# The pairs gain 0.98, 1.11 and 1.28 MHz/V, so a transient 13 kHz above the prediction at the
# high end of the first pair raises its gain by 130 kHz/V and the prediction reads 11.7 % low.
@pytest.mark.parametrize("shifts, worst", [
    ({0.6: 13e3}, 0.5),
    ({1.3: 13e3}, 1.3),
    ({0.6: 13e3, 1.3: 6.5e3}, 0.5),
    ({0.6: 6.5e3, 1.3: 13e3}, 1.3),
    ({0.5: 13e3, 1.4: 6.5e3}, 0.5),
    ({0.5: 6.5e3, 1.4: 13e3}, 1.3),
], ids=["gain raised", "gain lowered", "raised wins first", "lowered wins last", "lowered wins first",
        "raised wins last"])
def test_shifted_transient(copy, monkeypatch, capsys, shifts, worst):
    frequencies = {tune: natural(tank(tune)) for tune in TUNES}
    moved = {tune: frequency + shifts.get(tune, 0.0) for tune, frequency in frequencies.items()}
    for tune, shift in shifts.items():
        write_trace(trace_path(copy, tune), moved[tune])
    code, out, _ = run(copy, monkeypatch, capsys)
    assert code == 0
    figures = printed(out)
    errors = {low: error_pct(gain(frequencies, low, high), gain(moved, low, high)) for low, high in PAIRS}
    for low, high in PAIRS:
        raised = gain(moved, low, high) > gain(frequencies, low, high)
        assert figures[f"error_{LABELS[low]}_pct"] == pytest.approx(errors[low], rel=1e-6, abs=1e-5)
        assert figures[f"gain_tran_{LABELS[low]}_mhz_v"] == pytest.approx(gain(moved, low, high) / 1e6, rel=1e-7)
        if any(tune in shifts for tune in (low, high)):
            assert (figures[f"error_{LABELS[low]}_pct"] < 0) == raised
    assert figures["error_max_pct"] == pytest.approx(abs(errors[worst]), rel=1e-6)
    assert abs(errors[worst]) > 3


# REFUSED RUNS
def assert_fails(code, out, err, reason):
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and len(err.splitlines()) == 1
    assert reason in err


@pytest.mark.parametrize("tune", [0.5, 1.0, 1.4])
def test_main_missing_transient_fails(copy, monkeypatch, capsys, tune):
    trace_path(copy, tune).unlink()
    assert_fails(*run(copy, monkeypatch, capsys), f"cannot read {trace_path(copy, tune)}")


@pytest.mark.parametrize("tune", [0.5, 1.0, 1.4])
def test_main_missing_point_row_fails(copy, monkeypatch, capsys, tune):
    write_points(copy / "lc_points.txt", [row for row in points_rows() if row[1] != tune])
    assert_fails(*run(copy, monkeypatch, capsys), f"has no row at tune {tune!r} V")


def test_main_flat_transient_fails(copy, monkeypatch, capsys):
    write_trace(trace_path(copy, 0.9), natural(tank(0.9)), tank_amplitude=0.0)
    assert_fails(*run(copy, monkeypatch, capsys), "trace is flat")


def test_main_argument_fails(baseline, monkeypatch, capsys):
    assert_fails(*run(baseline, monkeypatch, capsys, "lc_points.txt"), "usage")


def test_main_empty_signoff_dir_fails(baseline, monkeypatch, capsys):
    monkeypatch.chdir(baseline)
    assert_fails(*run("", monkeypatch, capsys), "SIGNOFF_DIR is set but empty")


def test_main_swing_past_table_fails(copy, monkeypatch, capsys):
    write_trace(trace_path(copy, 1.3), natural(tank(1.3)), channel_amplitude=0.51)
    assert_fails(*run(copy, monkeypatch, capsys), "the swing needs")


def test_main_transient_tuning_the_other_way_fails(copy, monkeypatch, capsys):
    low, high = trace_path(copy, 0.9), trace_path(copy, 1.0)
    low.rename(copy / "swap.txt")
    high.rename(low)
    (copy / "swap.txt").rename(high)
    assert_fails(*run(copy, monkeypatch, capsys), "the other way")


def test_main_no_tank_capacitance_fails(copy, monkeypatch, capsys):
    rows = points_rows()
    rows[0] = (0, 0.5, inductor_susceptance(), *rows[0][3:])
    write_points(copy / "lc_points.txt", rows)
    assert_fails(*run(copy, monkeypatch, capsys), "no resonance")


# ROUNDING OF EQUAL GAINS
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the cos^2 average of a C-V flat in vnode rounds one ulp below the table value at "
                          "1.0 V, so the middle pair's large-signal gain lands about 2e-13 above its "
                          "small-signal gain and fm.snr_overestimate_db refuses it as exchanged arguments")
def test_main_equal_gains_up_to_rounding(tmp_path, monkeypatch, capsys):
    folder = bench(tmp_path / "run", slope=0.536e-12)
    code, out, err = run(folder, monkeypatch, capsys)
    assert code == 0, err
    assert printed(out)["snr_overestimate_db"] == pytest.approx(0, abs=1e-9)
