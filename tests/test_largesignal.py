import math

import numpy as np
import pytest

from fringetank.analysis.largesignal import (CvTable, Section, average, overestimate_db, predict, read_cv_table,
                                             section_capacitance, tank_loading)
from fringetank.analysis.steps import TableError

PF = 1e-12
L_TANK = 100e-9
LARGE = 1e-3  # a coupling capacitor that leaves the varactor as it is


def step(voltage, centre, width=0.01, low=0.2 * PF, high=1.0 * PF):
    return low + (high - low) * (1 + np.tanh((voltage - centre) / width)) / 2


def flat_table(values, channel=(-1.0, 2.0)):
    """C independent of the channel voltage, one value per tune voltage 0, 0.2, 0.4, ..."""
    tunes = tuple(round(0.2 * k, 9) for k in range(len(values)))
    return CvTable("flat", tunes, np.array(channel), [[value] * len(channel) for value in values])


def write_table(path, tunes, channels, capacitance, extra=True):
    header = "index vtune vch c" if extra else "vtune vch c"
    rows = [header]
    for tune in tunes:
        for channel in channels:
            fields = [repr(tune), repr(channel), repr(capacitance(tune, channel))]
            rows.append(" ".join([str(len(rows) - 1), *fields] if extra else fields))
    path.write_text("\n".join(rows) + "\n")
    return path


# AVERAGE OF HAND CURVES
@pytest.mark.parametrize("amplitude", [0.0, 0.05, 0.37, 1.0])
def test_constant_comes_back(amplitude):
    channel = np.linspace(-1, 1, 11)
    assert average(channel, np.full(11, 0.7 * PF), 0.0, amplitude) == pytest.approx(0.7 * PF, rel=1e-12, abs=0)


def test_constant_comes_back_on_fewest_phases():
    assert average([0, 1], [PF, PF], 0.5, 0.4, phases=64) == pytest.approx(PF, rel=1e-12, abs=0)


@pytest.mark.parametrize("bias, amplitude", [(0.5, 0.3), (0.5, 1.5), (-0.2, 0.7)])
def test_linear_gives_value_at_bias(bias, amplitude):
    channel = np.array([-1.0, 0.4, 2.0])
    capacitance = 1.0 * PF + 0.25 * PF * channel
    assert average(channel, capacitance, bias, amplitude) == pytest.approx((1.0 + 0.25 * bias) * PF, rel=1e-12, abs=0)


@pytest.mark.parametrize("amplitude", [0.2, 0.6, 0.8])
def test_quadratic_adds_quarter_of_amplitude_squared(amplitude):
    # C = c0 + c2 (b + A sin)^2, and (1/pi) times the integral of cos^2 is 1, of sin cos^2 is 0,
    # and of sin^2 cos^2 is 2 pi / 8 / pi = 1/4, so C_avg = c0 + c2 (b^2 + A^2 / 4)
    c0, c2, bias = 1.0 * PF, 0.5 * PF, 0.2
    channel = np.linspace(-1, 1, 2001)
    hand = c0 + c2 * (bias ** 2 + amplitude ** 2 / 4)
    assert average(channel, c0 + c2 * channel ** 2, bias, amplitude) == pytest.approx(hand, rel=1e-6, abs=0)


@pytest.mark.parametrize("amplitude", [0.05, 0.2, 0.5])
def test_step_centred_gives_mid_value(amplitude):
    channel = np.linspace(-0.5, 1.5, 2001)
    result = average(channel, step(channel, 0.5), 0.5, amplitude)
    assert result == pytest.approx(0.6 * PF, rel=1e-9, abs=0)


def test_step_below_rises_with_amplitude():
    channel = np.linspace(-0.5, 1.5, 2001)
    results = [average(channel, step(channel, 0.5), 0.3, amplitude) for amplitude in (0.0, 0.1, 0.25, 0.5, 0.8)]
    assert results[0] == pytest.approx(0.2 * PF, rel=1e-6, abs=0)
    assert all(high > low for low, high in zip(results, results[1:]))
    assert results[-1] < 0.6 * PF


# SWING AGAINST THE TABLE SPAN
def test_swing_to_both_ends_accepted():
    assert average([0.0, 1.0], [PF, 2 * PF], 0.5, 0.5) == pytest.approx(1.5 * PF, rel=1e-12, abs=0)


@pytest.mark.parametrize("bias, amplitude", [(0.5 - 1e-9, 0.5), (0.5 + 1e-9, 0.5), (0.5, 0.5 + 1e-9)],
                         ids=["past low end", "past high end", "past both ends"])
def test_swing_past_table_refused(bias, amplitude):
    with pytest.raises(ValueError, match=r"spans 0\.0 to 1\.0 V, the swing needs"):
        average([0.0, 1.0], [PF, 2 * PF], bias, amplitude)


def test_bias_outside_table_refused_at_zero_amplitude():
    with pytest.raises(ValueError, match="spans"):
        average([0.0, 1.0], [PF, 2 * PF], 1.0 + 1e-9, 0.0)


@pytest.mark.parametrize("arguments", [
    ([0, 1], [PF, PF], 0.5, -1e-9, 4096),
    ([0, 1], [PF, PF], math.nan, 0.1, 4096),
    ([0, 1], [PF, PF], 0.5, math.inf, 4096),
    ([0, 1], [PF, PF], 0.5, 0.1, 63),
    ([0, 1], [PF, PF], 0.5, 0.1, True),
    ([0, 1], [PF, PF], 0.5, 0.1, 64.0),
    ([0, 1], [PF, math.nan], 0.5, 0.1, 4096),
    ([0, math.inf], [PF, PF], 0.5, 0.1, 4096),
    ([1, 0], [PF, PF], 0.5, 0.1, 4096),
    ([0, 0.5, 1], [PF, PF], 0.5, 0.1, 4096),
    ([0], [PF], 0.0, 0.0, 4096),
    ([0, 1], [PF, PF], "0.5", 0.1, 4096),
], ids=["negative amplitude", "nan bias", "inf amplitude", "63 phases", "bool phases", "float phases",
        "nan capacitance", "inf channel", "falling channel", "unequal lengths", "one point", "text bias"])
def test_average_refused(arguments):
    with pytest.raises(ValueError):
        average(*arguments)


# TABLE
def test_table_round_trip(tmp_path):
    # 0.1 + 0.2 is the 0.30000000000000004 that ngspice can write for a 0.3 V step
    tunes = [0.6, 0.1 + 0.2, 0.0]
    channels = [0.5, -0.2, 0.1 + 0.1 + 0.1, 1.0]
    path = write_table(tmp_path / "cv_table.txt", tunes, channels, lambda t, v: (1 + t + 2 * v * v) * PF)
    table = read_cv_table(path)
    assert table.tunes == (0.0, 0.3, 0.6)
    assert list(table.channel) == [-0.2, 0.3, 0.5, 1.0]
    assert table.capacitance.shape == (3, 4)
    assert table.capacitance[1][2] == pytest.approx((1 + 0.3 + 0.5) * PF, rel=1e-12, abs=0)
    assert table.row(0.3)[0] == pytest.approx((1 + 0.3 + 0.08) * PF, rel=1e-12, abs=0)
    assert table.row(0.3 + 0.9e-9)[0] == table.row(0.3)[0]


def test_table_other_column_names(tmp_path):
    path = tmp_path / "cv_table.txt"
    path.write_text("vgate vchannel cchannel\n0 0 1e-12\n0 1 2e-12\n")
    table = read_cv_table(path, tune="vgate", channel="vchannel", value="cchannel")
    assert table.tunes == (0.0,) and list(table.capacitance[0]) == [1e-12, 2e-12]


def test_tune_off_the_rows_refused():
    with pytest.raises(ValueError, match="not a row"):
        flat_table([PF, PF]).row(0.2 + 2e-9)


GOOD = "index vtune vch c\n0 0.0 0.0 1e-12\n1 0.0 0.5 2e-12\n2 0.4 0.0 1.5e-12\n3 0.4 0.5 2.5e-12\n"
BAD_TABLES = {
    "missing point": (GOOD.replace("3 0.4 0.5 2.5e-12\n", ""), r"missing point vtune=0\.4, vch=0\.5"),
    "missing point other row": (GOOD.replace("1 0.0 0.5", "1 0.0 0.7"), r"missing point vtune=0\.0, vch=0\.5"),
    "repeated point": (GOOD + "4 0.4 0.5 2.6e-12\n", r"line 6 repeats the point vtune=0\.4, vch=0\.5 of line 5"),
    "repeated within noise": (GOOD + "4 0.4000000000000001 0.5 2.6e-12\n", "line 6 repeats"),
    "garbled field": (GOOD.replace("1.5e-12", "1.5o-12"), "line 4 field '1.5o-12' is not a finite number"),
    "nan": (GOOD.replace("2.5e-12", "nan"), "line 5 field 'nan' is not a finite number"),
    "nan in other column": (GOOD.replace("2 0.4", "nan 0.4"), "line 4 field 'nan'"),
    "zero capacitance": (GOOD.replace("2.5e-12", "0.0"), "line 5 capacitance 0.0 is not positive"),
    "negative capacitance": (GOOD.replace("2.5e-12", "-2.5e-12"), "line 5 capacitance -2.5e-12 is not positive"),
    "missing column": (GOOD.replace(" c\n", " cc\n", 1), "no 'c' column"),
    "column twice": (GOOD.replace("index", "vch", 1), "'vch' more than once"),
    "short line": (GOOD.replace("2 0.4 0.0", "2 0.4"), "line 4 has 3 fields"),
    "one channel point": ("vtune vch c\n0 0 1e-12\n0.4 0 1e-12\n", "1 channel point"),
    "header only": ("vtune vch c\n", "0 rows"),
    "empty": ("", "is empty"),
    "no header": (GOOD.split("\n", 1)[1], "no header"),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_table_refused(tmp_path, name):
    text, reason = BAD_TABLES[name]
    path = tmp_path / "cv_table.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=reason) as caught:
        read_cv_table(path)
    assert "cv_table.txt" in str(caught.value)


def test_good_table_of_refusals_reads(tmp_path):
    (tmp_path / "cv_table.txt").write_text(GOOD)
    assert read_cv_table(tmp_path / "cv_table.txt").tunes == (0.0, 0.4)


def test_missing_file_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read .*cv_table.txt"):
        read_cv_table(tmp_path / "cv_table.txt")


# SECTION
def test_large_coupling_presents_the_varactor():
    result = section_capacitance(flat_table([0.8 * PF]), Section(0.0, LARGE, 0.0), 0.0, 0.5)
    assert result.capacitance == pytest.approx(0.8 * PF, rel=1e-8, abs=0)
    assert result.amplitude == pytest.approx(0.5, rel=1e-8, abs=0)


def test_large_coupling_presents_the_average():
    channel = np.linspace(-1, 1, 2001)
    table = CvTable("quadratic", (0.0,), channel, [PF + 0.5 * PF * channel ** 2])
    result = section_capacitance(table, Section(0.2, LARGE, 0.0), 0.0, 0.6)
    hand = PF + 0.5 * PF * (0.2 ** 2 + 0.6 ** 2 / 4)
    assert result.capacitance == pytest.approx(hand, rel=1e-6, abs=0)
    assert result.varactor == pytest.approx(hand, rel=1e-6, abs=0)


def test_constant_varactor_in_series():
    # Cc 2 pF, Cf 0.5 pF, Cv 1 pF: C_tank = 2 * 1.5 / 3.5 = 0.857142857 pF, k = 2 / 3.5 = 0.571428571
    result = section_capacitance(flat_table([1.0 * PF]), Section(0.4, 2 * PF, 0.5 * PF), 0.0, 0.7)
    assert result.capacitance == pytest.approx(0.857142857 * PF, rel=1e-8, abs=0)
    assert result.coupling_ratio == pytest.approx(0.571428571, rel=1e-8, abs=0)
    assert result.amplitude == pytest.approx(0.7 * 0.571428571, rel=1e-8, abs=0)
    assert result.varactor == pytest.approx(PF, rel=1e-12, abs=0)


def test_coupling_ratio_falls_as_varactor_rises():
    ratios = [section_capacitance(flat_table([value * PF]), Section(0.0, 2 * PF, 0.5 * PF), 0.0, 0.5).coupling_ratio
              for value in (0.5, 1.0, 2.0)]
    assert ratios[0] > ratios[1] > ratios[2]


def test_small_signal_takes_value_at_tap():
    channel = np.linspace(-1, 1, 2001)
    table = CvTable("quadratic", (0.0,), channel, [PF + 0.5 * PF * channel ** 2])
    small = section_capacitance(table, Section(0.2, LARGE, 0.0), 0.0, 0.6, small_signal=True)
    large = section_capacitance(table, Section(0.2, LARGE, 0.0), 0.0, 0.6)
    assert small.varactor == pytest.approx(PF * (1 + 0.5 * 0.04), rel=1e-6, abs=0)
    assert large.varactor > small.varactor


def test_swing_settles_on_a_steep_curve():
    # with the swing centred below the step, the average grows with the swing and the swing
    # shrinks with the average, and the result must satisfy both
    channel = np.linspace(-1, 1.5, 2501)
    table = CvTable("step", (0.0,), channel, [step(channel, 0.5, width=0.05)])
    section = Section(0.3, 1 * PF, 0.2 * PF)
    result = section_capacitance(table, section, 0.0, 0.8)
    ratio = 1 * PF / (1.2 * PF + result.varactor)
    assert result.coupling_ratio == pytest.approx(ratio, rel=1e-12, abs=0)
    assert result.varactor == pytest.approx(average(channel, table.row(0.0), 0.3, 0.8 * ratio), rel=1e-10, abs=0)
    assert result.varactor > section_capacitance(table, section, 0.0, 0.8, small_signal=True).varactor


def test_swing_that_never_settles_refused():
    # 0.1 pF gives a swing of 0.91 V that crosses the 10 pF step, which gives 0.36 V that does not
    channel = np.linspace(-2, 2, 4001)
    table = CvTable("cliff", (0.0,), channel, [step(channel, 0.5, width=0.002, low=0.1 * PF, high=10 * PF)])
    with pytest.raises(ValueError, match="did not settle in 100 iterations"):
        section_capacitance(table, Section(0.0, 1 * PF, 0.0), 0.0, 1.0)


def test_section_tune_must_be_a_row():
    table = flat_table([PF, PF])
    section_capacitance(table, Section(0.0, PF, 0.0), 0.2 + 0.9e-9, 0.1)
    with pytest.raises(ValueError, match="not a row"):
        section_capacitance(table, Section(0.0, PF, 0.0), 0.1, 0.1)


def test_section_swing_past_table_refused():
    table = flat_table([PF], channel=(-0.5, 1.0))
    with pytest.raises(ValueError, match="section at tap 0.0 V, tune 0.0 V: table spans"):
        section_capacitance(table, Section(0.0, LARGE, 0.0), 0.0, 0.5 + 1e-6)


@pytest.mark.parametrize("arguments", [(0.0, 0.0, 0.0), (0.0, -PF, 0.0), (0.0, PF, -1e-18), (math.nan, PF, 0.0),
                                       (0.0, math.inf, 0.0), (0.0, PF, 0.0, 0.0), (0.0, PF, 0.0, -1.0),
                                       (0.0, PF, 0.0, -1e-18), (0.0, PF, 0.0, math.nan), (0.0, PF, 0.0, math.inf),
                                       (0.0, PF, 0.0, True)],
                         ids=["no coupling", "negative coupling", "negative fixed", "nan tap", "inf coupling",
                              "no scale", "negative scale", "scale just below 0", "nan scale", "inf scale",
                              "bool scale"])
def test_section_refused(arguments):
    with pytest.raises(ValueError):
        Section(*arguments)


# SECTION SCALE
def test_scale_defaults_to_the_table():
    assert Section(0.0, PF, 0.0).scale == 1.0
    assert Section(0.0, PF, 0.0, 1e-18).scale == 1e-18


@pytest.mark.parametrize("small_signal", [False, True], ids=["large signal", "small signal"])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_scaled_section_scales_the_tank_capacitance(scale, small_signal):
    # the varactor, coupling and fixed capacitors all scale by a power of two, which is exact in
    # floating point, so the coupling ratio and the swing must not move by a single bit
    channel = np.linspace(-1, 1.5, 2501)
    table = CvTable("step", (0.0,), channel, [step(channel, 0.5, width=0.05)])
    one = section_capacitance(table, Section(0.3, 1 * PF, 0.2 * PF), 0.0, 0.8, small_signal)
    scaled = section_capacitance(table, Section(0.3, scale * PF, scale * 0.2 * PF, scale), 0.0, 0.8, small_signal)
    assert scaled.capacitance == scale * one.capacitance
    assert scaled.varactor == scale * one.varactor
    assert scaled.amplitude == one.amplitude
    assert scaled.coupling_ratio == one.coupling_ratio


def test_scaled_section_in_the_tuning_curve():
    # one section of scale 2 and two equal sections of scale 1 present the same tank
    channel = np.linspace(-1, 1.5, 2501)
    table = CvTable("step", (0.0, 0.2), channel, [step(channel, 0.5, width=0.05), step(channel, 0.3, width=0.05)])
    keywords = dict(tank_amplitude=0.8, fixed_capacitance=5 * PF, inductance=L_TANK)
    double = predict(table, [Section(0.3, 2 * PF, 0.4 * PF, 2.0)], [0.0, 0.2], **keywords)
    pair = predict(table, [Section(0.3, PF, 0.2 * PF)] * 2, [0.0, 0.2], **keywords)
    assert double.capacitances == pytest.approx(pair.capacitances, rel=1e-15, abs=0)
    assert double.amplitudes[0] == pair.amplitudes[0] == pair.amplitudes[1]


def test_negative_tank_amplitude_refused():
    with pytest.raises(ValueError, match="negative"):
        section_capacitance(flat_table([PF]), Section(0.0, PF, 0.0), 0.0, -1e-9)


# TUNING CURVE
def test_frequency_of_fixed_capacitance():
    # 0.3 pF at tune 0 on 6.0 pF gives 6.3 pF: 1 / (2 pi sqrt(100e-9 * 6.3e-12)) = 200.5 MHz
    table = flat_table([0.3 * PF, 0.35 * PF, 0.4 * PF])
    curve = predict(table, [Section(0.0, LARGE, 0.0)], [0.0, 0.2, 0.4], tank_amplitude=0.5,
                    fixed_capacitance=6.0 * PF, inductance=L_TANK)
    hands = [1 / (2 * math.pi * math.sqrt(L_TANK * total)) for total in (6.3 * PF, 6.35 * PF, 6.4 * PF)]
    assert hands[0] == pytest.approx(200.5e6, abs=0.05e6)
    assert curve.frequencies == pytest.approx(hands, rel=1e-8, abs=0)
    assert curve.capacitances == pytest.approx([6.3 * PF, 6.35 * PF, 6.4 * PF], rel=1e-8, abs=0)
    assert curve.tunes == (0.0, 0.2, 0.4)


def test_linear_capacitance_on_large_fixed_gives_even_gains():
    table = flat_table([PF + 0.1 * PF * 0.2 * k for k in range(7)])
    curve = predict(table, [Section(0.0, LARGE, 0.0)], [0.2 * k for k in range(7)], tank_amplitude=0.3,
                    fixed_capacitance=100 * PF, inductance=L_TANK)
    assert len(curve.gains) == 6
    assert 1 <= curve.gain_ratio < 1.01


@pytest.mark.parametrize("drops_mhz", [(1, 2, 4), (4, 2, 1), (2, 4, 1)],
                         ids=["rising gain", "falling gain", "largest in the middle"])
def test_gain_ratio_is_largest_over_smallest(drops_mhz):
    # frequencies are set, and the capacitance is taken from them, so the steps of 0.2 V give
    # gains of 5, 10 and 20 MHz/V in the order of the drops, and a ratio of 4
    frequencies = [200e6]
    for drop in drops_mhz:
        frequencies.append(frequencies[-1] - drop * 1e6)
    fixed = 5 * PF
    totals = [1 / (L_TANK * (2 * math.pi * frequency) ** 2) for frequency in frequencies]
    table = flat_table([total - fixed for total in totals])
    curve = predict(table, [Section(0.0, LARGE, 0.0)], [0.0, 0.2, 0.4, 0.6], tank_amplitude=0.2,
                    fixed_capacitance=fixed, inductance=L_TANK)
    assert curve.gains == pytest.approx([drop * 5e6 for drop in drops_mhz], rel=1e-6, abs=0)
    assert curve.gain_ratio == pytest.approx(4.0, rel=1e-6, abs=0)


def test_flat_step_refused():
    table = flat_table([PF, PF, 2 * PF])
    with pytest.raises(ValueError, match="step 1 has no gain"):
        predict(table, [Section(0.0, LARGE, 0.0)], [0.0, 0.2, 0.4], tank_amplitude=0.2,
                fixed_capacitance=5 * PF, inductance=L_TANK)


@pytest.mark.parametrize("tunes", [[0.0, 0.2, 0.2], [0.4, 0.2, 0.0], [0.0, 0.4, 0.2], [0.2], []],
                         ids=["repeated", "falling", "out of order", "one tune", "no tune"])
def test_tunes_that_do_not_rise_refused(tunes):
    with pytest.raises(ValueError):
        predict(flat_table([PF, 2 * PF, 3 * PF]), [Section(0.0, LARGE, 0.0)], tunes, tank_amplitude=0.2,
                fixed_capacitance=5 * PF, inductance=L_TANK)


def test_predict_refuses_tune_off_the_rows():
    with pytest.raises(ValueError, match="not a row"):
        predict(flat_table([PF, 2 * PF, 3 * PF]), [Section(0.0, LARGE, 0.0)], [0.0, 0.3], tank_amplitude=0.2,
                fixed_capacitance=5 * PF, inductance=L_TANK)


def test_predict_refuses_no_sections_and_bad_inductance():
    arguments = dict(tank_amplitude=0.2, fixed_capacitance=5 * PF)
    with pytest.raises(ValueError, match="no sections"):
        predict(flat_table([PF, 2 * PF]), [], [0.0, 0.2], inductance=L_TANK, **arguments)
    with pytest.raises(ValueError, match="inductance"):
        predict(flat_table([PF, 2 * PF]), [Section(0.0, PF, 0.0)], [0.0, 0.2], inductance=0.0, **arguments)


def test_amplitudes_per_section_and_tune():
    # Cc 2 pF and 1 pF, Cf 0.5 pF, Cv 1 pF then 2 pF: k = 2 / 3.5, 2 / 4.5 and 1 / 2.5, 1 / 3.5
    sections = [Section(0.0, 2 * PF, 0.5 * PF), Section(0.4, 1 * PF, 0.5 * PF)]
    curve = predict(flat_table([PF, 2 * PF]), sections, [0.0, 0.2], tank_amplitude=0.7,
                    fixed_capacitance=5 * PF, inductance=L_TANK)
    assert curve.amplitudes[0] == pytest.approx([0.7 * 2 / 3.5, 0.7 * 2 / 4.5], rel=1e-12, abs=0)
    assert curve.amplitudes[1] == pytest.approx([0.7 / 2.5, 0.7 / 3.5], rel=1e-12, abs=0)
    assert curve.capacitances[0] == pytest.approx(5 * PF + 2 * 1.5 / 3.5 * PF + 1.5 / 2.5 * PF, rel=1e-12, abs=0)


# LOADING
def test_bias_resistor_loading():
    assert tank_loading(10e3, 0.5) == pytest.approx(40e3)
    assert tank_loading(10e3, 1.0) == 10e3


@pytest.mark.parametrize("resistance, ratio", [(10e3, 0.0), (10e3, 1 + 1e-9), (10e3, -0.5), (0.0, 0.5),
                                               (-10e3, 0.5), (math.nan, 0.5), (10e3, math.inf)],
                         ids=["k zero", "k just above 1", "k negative", "no resistance", "negative resistance",
                              "nan resistance", "inf k"])
def test_loading_refused(resistance, ratio):
    with pytest.raises(ValueError):
        tank_loading(resistance, ratio)


# SNR OVERESTIMATE
def gate_table():
    """Channel C switching on the gate-to-channel voltage, 0.55 V above a tap."""
    tunes = np.round(np.arange(0, 19) * 0.1, 9)
    channel = np.linspace(-0.6, 1.5, 421)
    rows = [step(tune - channel, 0.55, width=0.05) for tune in tunes]
    return CvTable("gate", tuple(tunes), channel, rows)


KEYWORDS = dict(tank_amplitude=1.0, fixed_capacitance=5 * PF, inductance=L_TANK)


def test_overestimate_over_switching_step():
    sections = [Section(0.4, 2 * PF, 0.5 * PF)]
    small, large, decibels = overestimate_db(gate_table(), sections, 0.9, 1.0, **KEYWORDS)
    assert small > large > 0
    assert small == pytest.approx(predict(gate_table(), sections, [0.9, 1.0], small_signal=True, **KEYWORDS).gains[0])
    assert large == pytest.approx(predict(gate_table(), sections, [0.9, 1.0], **KEYWORDS).gains[0])
    assert decibels == pytest.approx(20 * math.log10(small / large), rel=1e-12, abs=0)


def test_overestimate_refuses_large_signal_gain_above_small():
    # far below the switch point the small-signal curve is flat, and only the swing reaches the step
    with pytest.raises(ValueError, match="look exchanged"):
        overestimate_db(gate_table(), [Section(0.4, 2 * PF, 0.5 * PF)], 0.4, 0.5, **KEYWORDS)
