"""The startup and spread decks against the plan: what they drive, how long they hold, their step limits."""
import re
from pathlib import Path

import pytest

from fringetank.analysis import spread, startup, tuning
from fringetank.analysis.carriers import read_table
from test_tuning_deck import POINTS_PER_CYCLE, SPARE_CYCLES, SPREAD, STEP_LIMIT, holds

ROOT = Path(__file__).resolve().parent.parent
STARTUP = (ROOT / "benches" / "startup.sch").read_text()
SPREAD_DECK = (ROOT / "benches" / "spread.sch").read_text()
RAMPED = ("vvdd", "vvtank", "vvref", "vbank0", "vbank1", "vbank2", "vtrim2")
RAMP = 1e-6  # s, the specification's supply ramp
RUN = 14e-6  # s
STARTUP_STEP = 300e-12  # s; the deck text gives its check against a 200 ps run


def parameter(text, name):
    found = re.findall(rf"(?<![\w.]){name}=(\S+)", text)
    assert len(found) == 1, f"{name} is set {len(found)} times"
    return found[0]


def lowest_carrier(code):
    return min(value for (corner, l_tol, entry), value in read_table().items() if entry == code)


def highest_carrier(code):
    return max(value for (corner, l_tol, entry), value in read_table().items() if entry == code)


# STARTUP DECK
def test_startup_has_no_kick_and_the_largest_tank_capacitance():
    assert parameter(STARTUP, "i_kick") == "0"
    assert parameter(STARTUP, "code") == "7"
    assert [parameter(STARTUP, f"bank{bit}") for bit in range(3)] == ["1", "1", "1"]
    assert parameter(STARTUP, "v_tune") == "1.5"


def test_startup_drives_vtune_and_vbody_through_the_largest_source_resistance():
    assert parameter(STARTUP, "r_source") == f"{tuning.R_SOURCE:g}"


@pytest.mark.parametrize("source", RAMPED)
def test_startup_ramps_each_supply_from_zero_over_a_microsecond(source):
    ramp = re.search(rf"^alter @v\.x2\.{source}\[pwl\] = \[ 0 0 (\S+) \$&(\w+) \]$", STARTUP, re.MULTILINE)
    assert ramp, f"{source} has no ramp from 0 V"
    assert float(ramp.group(1)) == RAMP
    # each level is read from the operating point before the ramps
    assert STARTUP.index(f"let {ramp.group(2)} = ") < STARTUP.index("* RAMPS")
    assert STARTUP.index("\nop\n") < STARTUP.index(f"let {ramp.group(2)} = ")


def test_startup_runs_14_us_at_its_step_limit():
    tran = re.search(r"^tran (\d+)p (\d+)u 0 (\d+)p$", STARTUP, re.MULTILINE)
    assert float(tran.group(2)) * 1e-6 == RUN
    assert float(tran.group(1)) * 1e-12 == float(tran.group(3)) * 1e-12 == STARTUP_STEP
    # each envelope window holds a whole cycle of the lowest code 7 carrier and a step on each side
    assert startup.ENVELOPE_WINDOW >= 1 / (lowest_carrier(7) * (1 - SPREAD)) + 2 * STARTUP_STEP
    assert startup.FINAL == 2e-6 and startup.FINAL < RUN - RAMP


def test_startup_writes_what_its_post_script_reads():
    assert f"write {startup.RUN}" in STARTUP
    assert re.search(rf"^save v\({startup.TANK}\)", STARTUP, re.MULTILINE)


# SPREAD DECK
def spread_blocks():
    found = {}
    for part in re.split(r"^\* CODE ", SPREAD_DECK, flags=re.MULTILINE)[1:]:
        code = int(part.split(",", 1)[0])
        assert code not in found
        found[code] = part.split(".endc", 1)[0]
    return found


def test_spread_runs_the_post_scripts_three_runs():
    blocks = spread_blocks()
    assert sorted(blocks) == sorted(code for _, code, _ in spread.RUNS)
    for name, code, tunes in spread.RUNS:
        block = blocks[code]
        assert f"write {name}.raw" in block
        assert f"alterparam code={code}\n" in block
        for bit in range(3):
            assert f"alterparam bank{bit}={(code >> bit) & 1}\n" in block
        assert f"alterparam v_tune={tunes[0]:g}\n" in block
        assert block.index("reset") < block.index("tran ")


def test_spread_takes_the_nominal_inductor_and_the_largest_source_resistance():
    assert parameter(SPREAD_DECK, "l_tol") == "0"
    assert parameter(SPREAD_DECK, "r_source") == f"{tuning.R_SOURCE:g}"


@pytest.mark.parametrize("name, code, tunes", spread.RUNS)
def test_spread_holds_each_level_for_settling_and_window(name, code, tunes):
    block = spread_blocks()[code]
    tran = re.search(r"^tran 100p (\d+)n 0 (\d+)p$", block, re.MULTILINE)
    stop, step = float(tran.group(1)) * 1e-9, float(tran.group(2)) * 1e-12
    pwl = re.search(r"^alter @v\.x2\.vvtune\[pwl\] = \[ (.*) \]$", block, re.MULTILINE)
    if pwl:
        values = pwl.group(1).split()
        pairs = [(float(time), float(level)) for time, level in zip(values[::2], values[1::2])]
    else:
        pairs = [(0.0, tunes[0])]
    stretches = holds(pairs, stop)
    assert [level for level, _, _ in stretches] == list(tunes)
    period = 1 / (lowest_carrier(code) * (1 - SPREAD))
    for number, (level, start, end) in enumerate(stretches):
        settle = tuning.START if number == 0 else tuning.SETTLE_TAUS * tuning.TAU
        needed = settle + (tuning.WINDOW_CYCLES + SPARE_CYCLES) * period
        assert end - start >= needed, f"code {code} at {level} V holds {end - start:.3g} s, {needed:.3g} s needed"
    assert step <= STEP_LIMIT
    assert step * highest_carrier(code) * (1 + SPREAD) * POINTS_PER_CYCLE <= 1 + 1e-9


def test_spread_deck_sets_the_kick_of_the_tuning_bench():
    tuning_deck = (ROOT / "benches" / "tuning.sch").read_text()
    for _, code, _ in spread.RUNS:
        kick = re.search(r"^alterparam i_kick=(\S+)$", spread_blocks()[code], re.MULTILINE).group(1)
        block = re.split(r"^\* CODE ", tuning_deck, flags=re.MULTILINE)[1:][code]
        assert f"alterparam i_kick={kick}\n" in block
