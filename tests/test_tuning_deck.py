import re
from pathlib import Path

import pytest

from fringetank.analysis import tuning
from fringetank.analysis.carriers import read_table

ROOT = Path(__file__).resolve().parent.parent
SPREAD = 0.02  # a code's carriers lie within 2 % of its table entries over the tune range
POINTS_PER_CYCLE = 40
STEP_LIMIT = 100e-12  # s, which keeps the carrier clear of the bond wires' shifted mode
SPARE_CYCLES = 1  # the window starts at the first rising crossing after the settling time


def blocks(text):
    """Each code's block of the tuning bench's control text, by code."""
    found = {}
    for part in re.split(r"^\* CODE ", text, flags=re.MULTILINE)[1:]:
        code = int(part.split("\n", 1)[0])
        assert code not in found
        found[code] = part
    return found


@pytest.fixture(scope="module")
def deck():
    return blocks((ROOT / "benches" / "tuning.sch").read_text())


def schedule(block):
    pwl = re.search(r"^alter @v\.x2\.vvtune\[pwl\] = \[ (.*) \]$", block, re.MULTILINE).group(1).split()
    pairs = [(float(time), float(level)) for time, level in zip(pwl[::2], pwl[1::2])]
    tran = re.search(r"^tran 100p (\d+)n 0 (\d+)p$", block, re.MULTILINE)
    return pairs, float(tran.group(1)) * 1e-9, float(tran.group(2)) * 1e-12


def holds(pairs, stop):
    """(level, start, end) of each flat stretch of a PWL list whose last level lasts to stop."""
    points = pairs + [(stop, pairs[-1][1])]
    stretches = []
    for (start, level), (end, next_level) in zip(points, points[1:]):
        if level != next_level or end <= start:
            continue
        if stretches and stretches[-1][0] == level and stretches[-1][2] == start:
            stretches[-1] = (level, stretches[-1][1], end)
        else:
            stretches.append((level, start, end))
    return stretches


def test_every_code_once(deck):
    assert sorted(deck) == list(tuning.CODES)


@pytest.mark.parametrize("code", tuning.CODES)
def test_code_block_sets_its_bank_bits(deck, code):
    block = deck[code]
    assert f"alterparam code={code}\n" in block
    for bit in range(3):
        assert f"alterparam bank{bit}={(code >> bit) & 1}\n" in block
    assert f"write tuning_c{code}.raw" in block
    assert block.index("reset") < block.index("alter @v.x2.vvtune") < block.index("save ") < block.index("tran ")


def lowest_period(code):
    table = [value for (corner, l_tol, entry), value in read_table().items() if entry == code]
    return 1 / (min(table) * (1 - SPREAD))


def short_holds(pairs, stop, period):
    """(level, held, needed) of each stretch too short for its settling and window."""
    short = []
    for number, (level, start, end) in enumerate(holds(pairs, stop)):
        settle = tuning.START if number == 0 else tuning.SETTLE_TAUS * tuning.TAU
        needed = settle + (tuning.BENCH_WINDOW_CYCLES + SPARE_CYCLES) * period
        if end - start < needed:
            short.append((level, end - start, needed))
    return short


@pytest.mark.parametrize("code", tuning.CODES)
def test_steps_hold_for_settling_and_window(deck, code):
    pairs, stop, step = schedule(deck[code])
    assert [level for level, _, _ in holds(pairs, stop)] == list(tuning.TUNES)
    assert short_holds(pairs, stop, lowest_period(code)) == []
    assert pairs[0] == (0.0, tuning.TUNES[0])


@pytest.mark.parametrize("code", tuning.CODES)
def test_deck_follows_the_schedule(deck, code):
    for line in tuning.control(code):
        assert deck[code].count(line + "\n") == 1, f"code {code} has no line {line!r}"


@pytest.mark.parametrize("code", tuning.CODES)
def test_schedule_holds(code):
    corners, stop = tuning.schedule(code)
    stretches = holds(corners, stop)
    assert [level for level, _, _ in stretches] == list(tuning.TUNES)
    lengths = [end - start for _, start, end in stretches]
    assert lengths[0] == pytest.approx(tuning.START + tuning.HOLDS[code], abs=1e-15)
    for length in lengths[1:]:
        assert length == pytest.approx(tuning.SETTLE_TAUS * tuning.TAU + tuning.HOLDS[code], abs=1e-15)
    ramps = [(start, end) for (_, _, start), (_, end, _) in zip(stretches, stretches[1:])]
    assert all(end - start == pytest.approx(tuning.RAMP, abs=1e-15) for start, end in ramps)


@pytest.mark.parametrize("shortfall, short", [(-1e-12, False), (1e-12, True)], ids=["just enough", "just short"])
def test_step_just_short_of_its_window_found(shortfall, short):
    period = 1 / 200e6
    settle = tuning.SETTLE_TAUS * tuning.TAU
    needed = settle + (tuning.BENCH_WINDOW_CYCLES + SPARE_CYCLES) * period
    first = tuning.START + (tuning.BENCH_WINDOW_CYCLES + SPARE_CYCLES) * period
    pairs = [(0.0, 0.3), (first, 0.3), (first + 1e-9, 0.5)]
    stop = first + 1e-9 + needed - shortfall
    found = short_holds(pairs, stop, period)
    assert bool(found) == short
    if short:
        assert found[0][0] == 0.5


@pytest.mark.parametrize("code", [-1, 8, 1.5, "3"])
def test_schedule_of_no_code_refused(code):
    with pytest.raises(ValueError, match="no bank code"):
        tuning.schedule(code)


@pytest.mark.parametrize("code", tuning.CODES)
def test_step_limit_gives_40_points_a_cycle(deck, code):
    _, _, step = schedule(deck[code])
    table = [value for (corner, l_tol, entry), value in read_table().items() if entry == code]
    assert step * max(table) * (1 + SPREAD) * POINTS_PER_CYCLE <= 1 + 1e-9
    assert step <= STEP_LIMIT


def test_holds_of_a_hand_schedule():
    pairs = [(0.0, 0.3), (10e-9, 0.3), (11e-9, 0.5), (30e-9, 0.5), (31e-9, 0.7)]
    assert holds(pairs, 50e-9) == [(0.3, 0.0, 10e-9), (0.5, 11e-9, 30e-9), (0.7, 31e-9, 50e-9)]


def test_deck_source_resistance_is_the_time_constant_one():
    text = (ROOT / "benches" / "tuning.sch").read_text()
    assert f"r_source={tuning.R_SOURCE:g}" in text
