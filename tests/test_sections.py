import math

import numpy as np
import pytest

from fringetank.analysis.largesignal import CvTable, Prediction, Section
from fringetank.analysis import sections
from fringetank.analysis.sections import (BODY, SWINGS, CORNERS, FORWARD_LIMIT, INDUCTANCE, STRESS_LIMIT, TANKS, TAP_LIMIT,
                                          TUNES, Case, Design, area, bias_network, evaluate, feasible, forward,
                                          ladder_resistance, main, read_tables, score, search, sections_of, step_point,
                                          stress, top_step, worst)
from fringetank.analysis.steps import TableError

PF = 1e-12
SLOPE = 0.2  # of the smooth table, per volt of vtune - vnode
SCALES = {"tt": 1.0, "ss_cold": 0.9, "ff_hot": 1.1}
TABLE_TUNES = tuple(round(0.3 + 0.1 * k, 9) for k in range(13))
TABLE_CHANNEL = tuple(round(-0.5 + 0.05 * k, 9) for k in range(51))

# The edge table adds a rise of EDGE_HEIGHT to the smooth table where vtune - vnode passes the
# corner's threshold, which is highest at ss_cold. Every edge lies on a midpoint of the channel
# grid, so the steepest fall of a row is one interval.
EDGE_HEIGHT = 0.2
EDGE_WIDTH = 0.06
THRESHOLDS = {"tt": 0.475, "ss_cold": 0.525, "ff_hot": 0.425}
LARGEST = max(SWINGS.values())  # peak tank swing of the study


def design(taps, arrangement="vtune", coupling=PF, fixed=0.2 * PF, fingers=12):
    return Design(arrangement, tuple(taps), coupling, fixed, fingers)


def flat(swing, count=len(TUNES)):
    return (swing,) * count


def case(ratio=1.2, stress_figure=1.0, forward_figure=-0.5, corner="tt"):
    curve = Prediction(TUNES, (), (), (), ratio, ())
    return Case(corner, "code 0", 0.9, curve, curve, stress_figure, forward_figure)


def bounded(taps, amplitudes, arrangement="vtune"):
    """A case carrying the bounds of the design on the given swings."""
    candidate = design(taps, arrangement)
    return candidate, case(stress_figure=stress(candidate, amplitudes), forward_figure=forward(candidate, amplitudes))


def write_table(path, tunes, channels, cchannel, cgate, names=("index", "vtune", "vnode", "cchannel", "cgate")):
    rows = [" ".join(names)]
    for tune in tunes:
        for channel in channels:
            fields = {"index": repr(len(rows) - 1), "vtune": repr(tune), "vnode": repr(channel),
                      "cchannel": repr(cchannel(tune, channel)), "cgate": repr(cgate(tune, channel))}
            rows.append(" ".join(fields[name] for name in names))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
    return path


def write_corners(folder, tunes, channels, corners=CORNERS, **keywords):
    for corner in corners:
        scale = SCALES[corner]
        write_table(folder / corner / "cvmap_table.txt", tunes, channels,
                    lambda t, v: scale * PF * (1 + SLOPE * (t - v)),
                    lambda t, v: 2 * scale * PF * (1 + SLOPE * (t - v)), **keywords)
    return folder


def write_edge_corners(folder):
    for corner in CORNERS:
        scale, threshold = SCALES[corner], THRESHOLDS[corner]

        def cchannel(t, v):
            return scale * PF * (1 + SLOPE * (t - v) + EDGE_HEIGHT / (1 + math.exp(-(t - v - threshold) / EDGE_WIDTH)))

        write_table(folder / corner / "cvmap_table.txt", TABLE_TUNES, TABLE_CHANNEL, cchannel,
                    lambda t, v: 2 * cchannel(t, v))
    return folder


@pytest.fixture
def no_budget(monkeypatch):
    """Lift the tank budget for cases about the other bounds, whose tables are of 1 pF a section."""
    monkeypatch.setattr(sections, "TANK_BUDGET", 1.0)


@pytest.fixture(scope="module")
def smooth(tmp_path_factory):
    folder = write_corners(tmp_path_factory.mktemp("smooth"), TABLE_TUNES, TABLE_CHANNEL)
    return read_tables(folder, "vtune")


@pytest.fixture(scope="module")
def edge(tmp_path_factory):
    return read_tables(write_edge_corners(tmp_path_factory.mktemp("edge")), "vtune")


# STRESS
def test_stress_hand_case():
    # |tune - 0.9| is 0.6, 0.4, 0.2, 0, 0.2, 0.4, 0.6 over the tunes, so with these swings the
    # sums are 0.7, 0.6, 0.5, 0.4, 0.7, 1.0, 0.65 and the largest is at 1.3 V
    swings = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.05)
    assert stress(design([0.9]), [swings]) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("swing, passes", [(0.75 + 1e-9, False), (0.75 - 1e-9, True)],
                         ids=["just past", "just under"])
def test_stress_limit(swing, passes):
    # tap 1.5 V is 1.2 V from the 0.3 V tune, and its swing of 0.75 V sits on the limit
    candidate, figures = bounded([1.5], [(swing, *flat(0.1, 6))])
    assert figures.stress == pytest.approx(1.95, abs=2e-9)
    assert (figures.stress > STRESS_LIMIT) != passes
    assert figures.forward < FORWARD_LIMIT and max(candidate.taps) <= TAP_LIMIT
    assert feasible(candidate, [figures]) is passes


def test_stress_on_the_limit_passes():
    assert feasible(design([1.0]), [case(stress_figure=STRESS_LIMIT)])


@pytest.mark.parametrize("low_swing, greatest", [(0.2, 1.5), (0.6, 1.6)], ids=["upper section", "lower section"])
@pytest.mark.parametrize("reverse", [False, True], ids=["taps rising", "taps falling"])
def test_stress_greatest_section(low_swing, greatest, reverse):
    # tap 0.5 V is at most 1.0 V from a tune and tap 1.5 V at most 1.2 V, with a 0.3 V swing
    taps, amplitudes = [0.5, 1.5], [flat(low_swing), flat(0.3)]
    if reverse:
        taps, amplitudes = taps[::-1], amplitudes[::-1]
    assert stress(design(taps), amplitudes) == pytest.approx(greatest, abs=1e-12)


# FORWARD BIAS
def test_forward_hand_case():
    # 0 - (0.25 - 0.35) = 0.1, from the largest swing of the section
    swings = (0.1, 0.35, 0.2, 0.05, 0.1, 0.1, 0.1)
    assert forward(design([0.25]), [swings]) == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("swing, passes", [(0.3 + 1e-9, False), (0.3, False), (0.3 - 1e-9, True)],
                         ids=["just past", "on the limit", "just under"])
def test_forward_limit(swing, passes):
    # the large swing is at the 0.3 V tune, so stress stays at 1.5 + 0.1 V
    candidate, figures = bounded([0.0], [(swing, *flat(0.1, 6))])
    assert figures.forward == pytest.approx(0.3, abs=2e-9)
    assert figures.stress < STRESS_LIMIT and max(candidate.taps) <= TAP_LIMIT
    assert feasible(candidate, [figures]) is passes


@pytest.mark.parametrize("sections, greatest", [
    ([(0.2, 0.35), (0.6, 0.5)], 0.15),
    ([(0.2, 0.1), (0.6, 0.8)], 0.2),
], ids=["lowest tap decides", "largest swing decides"])
@pytest.mark.parametrize("reverse", [False, True], ids=["taps rising", "taps falling"])
def test_forward_greatest_section(sections, greatest, reverse):
    if reverse:
        sections = sections[::-1]
    taps = [tap for tap, _ in sections]
    amplitudes = [(0.05, swing, 0.05, 0.05, 0.05, 0.05, 0.05) for _, swing in sections]
    assert forward(design(taps), amplitudes) == pytest.approx(greatest, abs=1e-12)


def test_forward_of_tank_arrangement_is_the_lowest_tune():
    candidate = design([0.2, 0.9], arrangement="tank")
    assert forward(candidate, [flat(0.9), flat(0.9)]) == BODY - 0.3 < 0
    assert forward(candidate, [flat(0.9, 3)] * 2, tunes=(0.9, 0.2, 0.5)) == BODY - 0.2


# TAP LIMIT
@pytest.mark.parametrize("high, passes", [(1.6, True), (1.6 + 1e-9, False)], ids=["on the limit", "just past"])
@pytest.mark.parametrize("reverse", [False, True], ids=["taps rising", "taps falling"])
def test_tap_limit(high, passes, reverse):
    taps = [0.8, high][::-1] if reverse else [0.8, high]
    candidate, figures = bounded(taps, [flat(0.1), flat(0.1)])
    assert figures.stress < STRESS_LIMIT and figures.forward < FORWARD_LIMIT
    assert feasible(candidate, [figures]) is passes


# WORST CASE
FIGURES = [(3.0, 1.0, -0.5), (1.5, 1.8, -0.6), (1.2, 1.1, 0.1)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0), (0, 2, 1)])
def test_worst_picks_each_greatest(order):
    cases = [case(*FIGURES[index], corner=str(index)) for index in order]
    ratio, stress_max, forward_max = worst(cases)
    assert ratio.corner == "0" and ratio.prediction.gain_ratio == 3.0
    assert stress_max == 1.8
    assert forward_max == 0.1


@pytest.mark.parametrize("forwards", [(-0.5, -0.2), (-0.2, -0.5)])
def test_worst_forward_while_reverse(forwards):
    assert worst([case(forward_figure=figure) for figure in forwards])[2] == -0.2


def test_feasible_judges_the_worst_case():
    candidate = design([0.5, 1.0])
    assert feasible(candidate, [case(), case()])
    assert not feasible(candidate, [case(), case(stress_figure=STRESS_LIMIT + 1e-9)])
    assert not feasible(candidate, [case(forward_figure=FORWARD_LIMIT + 1e-9), case()])


# STEP POINT
# The grids are binary fractions, so every edge below is an exact midpoint of the channel grid and
# the interpolated tunes compare exactly.
STEP_TUNES = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5)
STEP_CHANNEL = tuple(-0.53125 + 0.0625 * k for k in range(34))
UNEVEN_EDGES = (-0.25, 0.0, 0.125, 0.5, 0.5625, 1.0)


def step_table(edges=None, falls=((0.0, 0.4),), tunes=STEP_TUNES, channel=STEP_CHANNEL, base=1.0, slope=0.0):
    """Rows falling by 2 * height along vnode at edge + offset, for each (offset, height) of falls.

    The edge of each row is vtune - 0.5 V unless edges gives one a row.
    """
    edges = [tune - 0.5 for tune in tunes] if edges is None else edges
    voltages = np.array(channel)
    rows = [PF * (base - slope * (voltages - voltages[0])
                  - sum(height * np.tanh((voltages - row_edge - offset) / 0.02) for offset, height in falls))
            for row_edge in edges]
    return CvTable("steps", tunes, voltages, rows)


def test_step_table_edges():
    # the edge of each row is where its capacitance crosses the middle of the fall
    table = step_table(UNEVEN_EDGES)
    for tune, row_edge in zip(STEP_TUNES, UNEVEN_EDGES):
        assert np.interp(row_edge, STEP_CHANNEL, table.row(tune)) == pytest.approx(PF, rel=1e-12, abs=0)


@pytest.mark.parametrize("edges, tap, point", [
    (None, 0.3, 0.8),
    (None, 0.5625, 1.0625),
    (UNEVEN_EDGES, 0.25, 0.75 + 0.25 / 3),
    (UNEVEN_EDGES, 0.5625, 1.25),
    (UNEVEN_EDGES, 0.8, 1.25 + 0.25 * 0.2375 / 0.4375),
    (UNEVEN_EDGES, -0.125, 0.375),
], ids=["even edges", "even edges other tap", "uneven edges", "on a row's edge", "uneven top pair",
        "uneven first pair"])
def test_step_point_between_rows(edges, tap, point):
    # even edges are vtune - 0.5, so tap 0.3 lies 0.2 of the way from 0.25 V (row 0.75 V) to
    # 0.5 V (row 1.0 V), giving 0.75 + 0.2 * 0.25 = 0.8 V
    # uneven edges: tap 0.25 lies a third of the way from 0.125 V (row 0.75 V) to 0.5 V (row
    # 1.0 V), tap 0.8 lies 0.2375 / 0.4375 of the way from 0.5625 V (row 1.25 V) to 1.0 V, and
    # tap -0.125 lies half way from -0.25 V (row 0.25 V) to 0 V (row 0.5 V)
    assert step_point(step_table(edges), tap) == pytest.approx(point, rel=1e-12, abs=0)


@pytest.mark.parametrize("edges", [None, UNEVEN_EDGES], ids=["even edges", "uneven edges"])
def test_step_point_at_the_end_edges(edges):
    assert step_point(step_table(edges), -0.25) == 0.25
    assert step_point(step_table(edges), 1.0) == 1.5


@pytest.mark.parametrize("tap", [-0.25 - 1e-9, 1.0 + 1e-9, -1.0, 1.6], ids=["just below the first edge",
                                                                          "just above the last edge",
                                                                          "far below", "far above"])
def test_step_point_outside_the_edges(tap):
    assert step_point(step_table(UNEVEN_EDGES), tap) is None


@pytest.mark.parametrize("heights, point", [((0.4, 0.1), 0.8), ((0.1, 0.4), 0.3)],
                         ids=["larger fall below", "larger fall above"])
def test_step_point_takes_the_steepest_fall(heights, point):
    # a second fall 0.5 V above the edge moves the edges to vtune, where tap 0.3 lies 0.2 of
    # the way from row 0.25 V to row 0.5 V, giving 0.3 V
    falls = ((0.0, heights[0]), (0.5, heights[1]))
    assert step_point(step_table(falls=falls), 0.3) == pytest.approx(point, rel=1e-12, abs=0)


@pytest.mark.parametrize("edges", [
    (-0.25, 0.0, 0.25, 0.1875, 0.5, 0.75),
    (-0.25, 0.0, 0.25, 0.5, 0.75, 0.6875),
    (0.0, -0.0625, 0.25, 0.5, 0.75, 1.0),
], ids=["middle pair", "top pair", "first pair"])
def test_step_point_of_edges_falling_with_tune_refused(edges):
    with pytest.raises(ValueError, match="steps: the inversion edge does not rise with tune"):
        step_point(step_table(edges), 0.3)


def test_step_point_of_edges_holding_between_rows():
    # tap 0.375 lies half way from 0.25 V (rows 0.75 and 1.0 V) to 0.5 V (row 1.25 V)
    assert step_point(step_table((-0.25, 0.0, 0.25, 0.25, 0.5, 0.75)), 0.375) == 1.125


def test_step_point_of_rising_rows_refused():
    # the gate's view rises along the channel, so its rows have no fall to find
    with pytest.raises(ValueError):
        step_point(step_table(falls=((0.0, -0.4),)), 0.3)


def test_step_point_of_flat_rows_refused():
    table = CvTable("flat", STEP_TUNES, np.array(STEP_CHANNEL), [[PF * (1 + tune)] * len(STEP_CHANNEL)
                                                                 for tune in STEP_TUNES])
    with pytest.raises(ValueError):
        step_point(table, 0.3)


@pytest.mark.parametrize("table, tap", [
    (CvTable("one", (0.9,), np.array([0.0, 1.0]), [[PF, PF]]), 0.5),
    (step_table((0.25,), tunes=(0.75,)), 0.25),
], ids=["flat row", "row with an edge"])
def test_step_point_of_one_row_refused(table, tap):
    with pytest.raises(ValueError):
        step_point(table, tap)


def test_step_point_on_uneven_channel_grid():
    # a last point 2 V past the grid, over which the 0.4 pF/V slope falls 0.8 pF, against
    # about 0.76 pF over the 62.5 mV interval of the edge
    table = step_table(channel=(*STEP_CHANNEL, STEP_CHANNEL[-1] + 2.0), base=2.5, slope=0.4)
    assert step_point(table, 0.3) == pytest.approx(0.8, rel=1e-12, abs=0)


# TABLES
def test_tables_read_back(tmp_path):
    write_corners(tmp_path, (0.3, 0.5), (0.0, 0.5))
    for arrangement, factor in (("vtune", 1), ("tank", 2)):
        tables = read_tables(tmp_path, arrangement)
        assert sorted(tables) == sorted(CORNERS)
        for corner, table in tables.items():
            assert table.source.endswith(f"{corner}/cvmap_table.txt")
            assert table.tunes == (0.3, 0.5) and list(table.channel) == [0.0, 0.5]
            hand = [factor * SCALES[corner] * PF * (1 + SLOPE * (t - v)) for t in (0.3, 0.5) for v in (0.0, 0.5)]
            assert table.capacitance.ravel().tolist() == pytest.approx(hand, rel=1e-12, abs=0)


@pytest.mark.parametrize("missing", CORNERS)
def test_missing_corner_refused(tmp_path, missing):
    write_corners(tmp_path, (0.3, 0.5), (0.0, 0.5), corners=[corner for corner in CORNERS if corner != missing])
    with pytest.raises(TableError, match=f"cannot read .*{missing}"):
        read_tables(tmp_path, "vtune")


def test_garbled_field_refused(tmp_path):
    write_corners(tmp_path, (0.3, 0.5), (0.0, 0.5))
    path = tmp_path / "ss_cold" / "cvmap_table.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-13", "o-13")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"ss_cold.cvmap_table\.txt line 4 field .* is not a finite number"):
        read_tables(tmp_path, "vtune")


@pytest.mark.parametrize("arrangement, column", [("vtune", "cchannel"), ("tank", "cgate")])
def test_missing_column_refused(tmp_path, arrangement, column):
    names = [name for name in ("index", "vtune", "vnode", "cchannel", "cgate") if name != column]
    write_corners(tmp_path, (0.3, 0.5), (0.0, 0.5), names=names)
    with pytest.raises(TableError, match=f"no '{column}' column"):
        read_tables(tmp_path, arrangement)


# CASES
def per_section(value, count):
    return tuple(value) if isinstance(value, tuple) else (value,) * count


def hand_ratio(candidate):
    """Largest gain ratio over corners and bank ends, from the series sum of each section."""
    count = len(candidate.taps)
    sections = list(zip(candidate.taps, per_section(candidate.coupling, count), per_section(candidate.fixed, count),
                        per_section(candidate.fingers, count)))

    def section(scale, tap, coupling, fixed, fingers, tune):
        varactor = fingers / 12 * scale * PF * (1 + SLOPE * (tune - tap))
        return coupling * (fixed + varactor) / (coupling + fixed + varactor)

    ratios = []
    for scale in SCALES.values():
        for total in TANKS.values():
            rest = total - sum(section(1.0, *one, 0.9) for one in sections)
            capacitances = [rest + sum(section(scale, *one, tune) for one in sections) for tune in TUNES]
            frequencies = [1 / (2 * math.pi * math.sqrt(INDUCTANCE * value)) for value in capacitances]
            gains = [abs(high - low) for low, high in zip(frequencies, frequencies[1:])]
            ratios.append(max(gains) / min(gains))
    return max(ratios)


def test_evaluate_of_design_inside_bounds(smooth):
    candidate = design([0.4, 0.8, 1.2])
    cases = evaluate(candidate, smooth, 512)
    assert len(cases) == 12
    assert {(one.corner, one.code) for one in cases} == {(corner, code) for corner in CORNERS for code in TANKS}
    assert feasible(candidate, cases)
    ratio = max(one.prediction.gain_ratio for one in cases)
    assert 1 < ratio < 1.5
    assert ratio == pytest.approx(hand_ratio(candidate), rel=1e-9, abs=0)
    for one in cases:
        assert one.prediction.gain_ratio == pytest.approx(one.small_signal.gain_ratio, rel=1e-9, abs=0)

    # worst bounds at ss_cold and 0.9 V, where the varactor is smallest and the coupling ratio largest
    _, stress_max, forward_max = worst(cases)
    assert stress_max == pytest.approx(1.1 + LARGEST / (1.2 + 0.9 * (1 + SLOPE * 1.1)), rel=1e-9, abs=0)
    assert forward_max == pytest.approx(LARGEST / (1.2 + 0.9 * (1 + SLOPE * -0.1)) - 0.4, rel=1e-9, abs=0)


def test_evaluate_past_forward_limit(smooth):
    # tap 0 at ss_cold and 0.3 V: the coupling ratio is 1 / (1.2 + 0.954), so the largest swing of
    # 0.75 V gives 0.348 V at the channel
    candidate = design([0.0, 0.6, 1.2])
    cases = evaluate(candidate, smooth, 512)
    assert not feasible(candidate, cases)
    ratio, stress_max, forward_max = worst(cases)
    assert math.isfinite(ratio.prediction.gain_ratio)
    assert forward_max == pytest.approx(LARGEST / (1.2 + 0.9 * (1 + SLOPE * 0.3)), rel=1e-9, abs=0)
    assert forward_max > FORWARD_LIMIT and stress_max < STRESS_LIMIT


# SECTION VALUES
def test_sections_of_each_value():
    candidate = Design("vtune", (0.4, 0.8), (PF, 2 * PF), 0.2 * PF, (6, 24))
    assert sections_of(candidate) == [Section(0.4, PF, 0.2 * PF, 0.5), Section(0.8, 2 * PF, 0.2 * PF, 2.0)]
    assert sections_of(design([0.4, 0.8])) == [Section(0.4, PF, 0.2 * PF, 1.0), Section(0.8, PF, 0.2 * PF, 1.0)]


def test_values_a_section_equal_to_the_scalars(smooth):
    scalar = design([0.4, 0.8, 1.2])
    each = design([0.4, 0.8, 1.2], coupling=(PF,) * 3, fixed=(0.2 * PF,) * 3, fingers=(12,) * 3)
    assert evaluate(each, smooth, 512) == evaluate(scalar, smooth, 512)


def test_values_a_section_that_differ(smooth):
    candidate = design([0.4, 0.8, 1.2], coupling=(PF, 0.5 * PF, 2 * PF), fixed=(0.2 * PF, 0.1 * PF, 0.3 * PF),
                       fingers=(6, 12, 24))
    ratio = max(one.prediction.gain_ratio for one in evaluate(candidate, smooth, 512))
    assert ratio == pytest.approx(hand_ratio(candidate), rel=1e-9, abs=0)

    # the values a section move the ratio far past the tolerance above
    assert abs(ratio / hand_ratio(design([0.4, 0.8, 1.2])) - 1) > 1e-3


@pytest.mark.parametrize("count", [2, 4], ids=["one short", "one over"])
@pytest.mark.parametrize("name", ["coupling", "fixed", "fingers"])
def test_values_a_section_of_wrong_length_refused(smooth, name, count):
    values = dict(coupling=PF, fixed=0.2 * PF, fingers=12)
    values[name] = (values[name],) * count
    candidate = design([0.4, 0.8, 1.2], **values)
    with pytest.raises(ValueError, match=f"{count} values of {name} for 3 sections"):
        sections_of(candidate)
    with pytest.raises(ValueError, match=f"{count} values of {name} for 3 sections"):
        evaluate(candidate, smooth, 512)


# SCORE
def test_score_of_design_inside_bounds(no_budget, edge):
    candidate = design([0.4, 0.7, 0.95])
    value, cases = score(candidate, edge)
    assert len(cases) == 12
    assert cases == evaluate(candidate, edge, 512)
    assert feasible(candidate, cases)
    assert math.isfinite(value) and value > 1
    assert value == max(one.prediction.gain_ratio for one in cases)

    # the ss_cold edges are vtune - 0.525 V, so tap 0.95 V steps at 1.475 V
    assert top_step(candidate, edge) == pytest.approx(1.475, rel=1e-9, abs=0)


def test_score_of_top_tap_above_the_range_is_infinite(no_budget, edge):
    # the top row of 1.5 V has its edge at 0.975 V at ss_cold and 1.025 V at tt, so tap 1.0 V
    # steps inside the range at tt and above it at ss_cold
    lower, higher = design([0.4, 0.7, 0.95]), design([0.4, 0.7, 1.0])
    assert step_point(edge["tt"], 1.0) == pytest.approx(1.475, rel=1e-9, abs=0)
    assert top_step(higher, edge) is None
    value, cases = score(higher, edge)
    assert value == math.inf
    assert feasible(higher, cases)
    assert math.isfinite(score(lower, edge)[0])


@pytest.mark.parametrize("taps, point", [((0.4, 1.0), None), ((1.0, 0.4), None), ((0.4, 0.95), 1.475),
                                         ((0.95, 0.4), 1.475)],
                         ids=["high tap last", "high tap first", "inside, high tap last", "inside, high tap first"])
def test_top_step_takes_the_highest_tap(edge, taps, point):
    found = top_step(design(taps), edge)
    assert found == (None if point is None else pytest.approx(point, rel=1e-9, abs=0))


def test_score_past_forward_limit_is_infinite(no_budget, edge):
    candidate = design([0.0, 0.6, 0.9])
    value, cases = score(candidate, edge)
    assert value == math.inf
    assert top_step(candidate, edge) is not None
    ratio, stress_max, forward_max = worst(cases)
    assert math.isfinite(ratio.prediction.gain_ratio)
    assert forward_max > FORWARD_LIMIT and stress_max < STRESS_LIMIT


def test_score_of_swing_past_table_is_infinite(smooth):
    assert score(design([1.9]), smooth) == (math.inf, None)


def test_score_of_table_without_edge_raises(smooth):
    # the smooth table has no inversion edge, and score looks for the step outside its try
    assert feasible(design([0.4, 0.8, 1.2]), evaluate(design([0.4, 0.8, 1.2]), smooth, 512))
    with pytest.raises(ValueError, match="ss_cold.cvmap_table.txt"):
        score(design([0.4, 0.8, 1.2]), smooth)


def test_score_of_tank_arrangement_needs_no_step(no_budget, smooth):
    candidate = design([0.4, 0.8, 1.2], arrangement="tank")
    value, cases = score(candidate, smooth)
    assert math.isfinite(value)
    assert value == max(one.prediction.gain_ratio for one in cases)


# SEARCH
@pytest.mark.parametrize("taps", [(0.3, 0.8), (0.05, 0.1)], ids=["spread", "lowest two close to 0"])
def test_search_keeps_or_lowers_the_score(no_budget, edge, taps):
    # from 0.05 and 0.1 V the second tap can step 0.1 V below the first, which must stay refused
    # two rounds a step keep the search short, because each score iterates the swings on the edge table
    start = design(taps, coupling=0.3 * PF)
    start_value, _ = score(start, edge)
    assert math.isfinite(start_value)
    found, value = search(start, edge, rounds=2)
    assert value <= start_value
    assert value == score(found, edge)[0]
    assert top_step(found, edge) is not None
    assert list(found.taps) == sorted(set(found.taps)) and min(found.taps) >= 0
    assert all(abs(tap * 20 - round(tap * 20)) < 1e-9 for tap in found.taps)
    assert (found.arrangement, found.coupling, found.fixed, found.fingers) == ("vtune", 0.3 * PF, 0.2 * PF, 12)


# REFUSED INPUTS
@pytest.mark.parametrize("bound, amplitudes, reason", [
    (stress, [flat(0.2)], "1 rows of swings for 2 taps"),
    (stress, [flat(0.2)] * 3, "3 rows of swings for 2 taps"),
    (stress, [flat(0.2, 3), flat(0.2, 3)], "tap 0.5 V has 3 swings for 7 tune voltages"),
    (stress, [flat(0.2), flat(0.2, 8)], "tap 1.5 V has 8 swings for 7 tune voltages"),
    (forward, [flat(0.2)], "1 rows of swings for 2 taps"),
    (forward, [flat(0.2), flat(0.2, 6)], "tap 1.5 V has 6 swings for 7 tune voltages"),
], ids=["stress one row for two taps", "stress three rows for two taps", "stress three swings for seven tunes",
        "stress eight swings for seven tunes", "forward one row for two taps", "forward six swings for seven tunes"])
@pytest.mark.parametrize("arrangement", ["vtune", "tank"])
def test_swings_that_do_not_match_refused(bound, amplitudes, reason, arrangement):
    with pytest.raises(ValueError, match=reason):
        bound(design([0.5, 1.5], arrangement), amplitudes)


def test_unknown_arrangement_refused():
    with pytest.raises(ValueError, match="arrangement 'gate' is not one of 'vtune', 'tank'"):
        design([0.5], arrangement="gate")


def test_tables_of_unknown_arrangement_refused(tmp_path):
    write_corners(tmp_path, (0.3, 0.5), (0.0, 0.5))
    with pytest.raises(ValueError, match="arrangement 'gate' is not one of 'vtune', 'tank'"):
        read_tables(tmp_path, "gate")


# BIAS NETWORK AND AREA
@pytest.mark.parametrize("tap, ohms", [(0.0, 0.0), (0.25, 1000.0 * 5 * 11 / 16), (0.55, 1000.0 * 11 * 5 / 16),
                                       (0.8, 0.0)])
def test_ladder_tap_resistance(tap, ohms):
    assert ladder_resistance(tap) == pytest.approx(ohms, rel=1e-12)


@pytest.mark.parametrize("tap", [0.26, -0.05, 0.85])
def test_ladder_tap_off_the_grid_refused(tap):
    with pytest.raises(ValueError, match="not on the ladder"):
        ladder_resistance(tap)


def test_bias_resistors_settle_in_10_ns(edge):
    chosen = Design("vtune", (0.0, 0.25, 0.55, 0.8), (1.6 * PF, 0.9 * PF, 0.9 * PF, 0.9 * PF),
                    (4.0 * PF, 1.6 * PF, 1.6 * PF, 1.6 * PF), (24, 12, 12, 12))
    rows = bias_network(chosen, edge)
    for row in rows:
        # a tap whose own source resistance is already slower than the target gets no resistor
        if row["resistor"] > 0:
            assert row["tau"] == pytest.approx(10e-9, rel=1e-9)
        else:
            assert row["tau"] > 10e-9
        assert row["loading"] == pytest.approx((row["resistor"] + row["source"]) / row["ratio"] ** 2, rel=1e-12)
    assert [row["resistor"] > 0 for row in rows] == [True, False, False, True]
    assert [row["source"] for row in rows] == pytest.approx([0.0, 3437.5, 3437.5, 0.0], rel=1e-12)


def test_area_hand_figures():
    chosen = Design("vtune", (0.0, 0.25, 0.55, 0.8), (1.6 * PF, 0.9 * PF, 0.9 * PF, 0.9 * PF),
                    (4.0 * PF, 1.6 * PF, 1.6 * PF, 1.6 * PF), (24, 12, 12, 12))
    parts = area(chosen)
    # 60 fingers of 503/12 fF gate each, ten times over, on each of vtune and vbody
    assert parts["fingers"] == 60
    assert parts["devices"] == 68
    assert parts["decoupling_f"] == pytest.approx(10 * 60 * 503e-15 / 12, rel=1e-12)
    assert parts["channel_mim_um2"] == pytest.approx((1.6 + 4.0 + 3 * 2.5) * 1e-12 / 2.03e-15, rel=1e-12)


# REPORT
def test_report_refuses_a_missing_folder(tmp_path, capsys):
    assert main([str(tmp_path / "none"), str(tmp_path / "out")]) == 1
    assert "FAIL" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_report_refuses_wrong_arguments(capsys):
    assert main(["only-one"]) == 1
    assert "usage" in capsys.readouterr().err


# TANK BUDGET
@pytest.mark.parametrize("factor, finite", [(1 + 1e-9, True), (1 - 1e-9, False)], ids=["under", "just past"])
def test_tank_budget(edge, monkeypatch, factor, finite):
    candidate = design([0.4, 0.7, 0.95])
    share = sections.tank_share(candidate, edge)
    # three sections of Cc 1 pF in series with 0.2 pF and the table's value at tt, 0.9 V and each tap
    hand = sum(PF * (0.2 + value) / (1 + 0.2 + value) for value in
               (1 + SLOPE * (0.9 - tap) + EDGE_HEIGHT / (1 + math.exp(-(0.9 - tap - THRESHOLDS["tt"]) / EDGE_WIDTH))
                for tap in (0.4, 0.7, 0.95)))
    assert share == pytest.approx(hand, rel=1e-3, abs=0)
    monkeypatch.setattr(sections, "TANK_BUDGET", share * factor)
    assert math.isfinite(score(candidate, edge)[0]) == finite
