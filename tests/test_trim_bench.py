import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fringetank import library
from fringetank.analysis import steps
from fringetank.tech import sky130

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# sky130_fd_pr__res_xhigh_po at tt, one 1p41 unit of trim_medium
RS = 2000.0
W, L = 1.41, 2.5
LENGTH_LOSS, WIDTH_LOSS = 0.0592, 0.056
HEAD_NUMERATOR, HEAD_WIDTH = 188.2, 1.41
BODY_TC1, BODY_TC2 = -1.47e-3 - 5e-7 * RS, 2.7e-6
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
TNOM, TEMPERATURE = 25.0, 27.0

# leff = 2.4408, weff = 1.354, no narrow-width term at w 1.41
# body 2000 * 2.4408 / 1.354 = 3605.3 ohm, times 0.99507 at 27 C
# head 188.2 / (1.354 + 1.41) = 68.09 ohm, times 0.99909 at 27 C
# unit = 3587.5 + 2 * 68.03 = 3723.6 ohm
LEFF = L - LENGTH_LOSS
WEFF = W - WIDTH_LOSS
DELTA = TEMPERATURE - TNOM
BODY = RS * LEFF / WEFF * (1 + BODY_TC1 * DELTA + BODY_TC2 * DELTA**2)
HEAD = HEAD_NUMERATOR / (WEFF + HEAD_WIDTH) * (1 + HEAD_TC1 * DELTA + HEAD_TC2 * DELTA**2)
UNIT = BODY + 2 * HEAD

UNITS, FIXED = 13, 6
MIRROR_RATIO = 8
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@pytest.fixture(scope="module")
def tt_run(bench_at_tt):
    """The trim bench deck on the schematic netlists of trim_medium and mirror_medium, at tt and 27 C."""
    return bench_at_tt("trim")


def read_table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    assert names == ["code", "r_ohm", "iref", "iout"]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    assert [row[0] for row in rows] == list(range(8))
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def spice_number(text):
    number, suffix = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower()).groups()
    return float(number) * SUFFIXES.get(suffix, 1)


# HAND CALCULATION
def test_kit_holds_the_hand_constants():
    continuous = sky130.model_library().parent / "continuous"
    text = (continuous / "models_resistors.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    body = text[start:text.index(".ends", start)]
    assert ".param  leff = {l-0.0592}" in body
    assert "+ weff = {w-0.056+2*sw_polycd}" in body
    assert "+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}" in body
    assert "+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}" in body
    assert "rend1 r0 t1 reshead r = {rhead}" in body and "rend2 t2 r1 reshead r = {rhead}" in body
    assert ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25" in body
    assert ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25" in body

    nominal = (continuous / "parameters_res_nom.spice").read_text()
    assert ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}" in nominal
    assert ".param sw_poly_head_res = {1.0+corner_factor*0.0}" in nominal
    assert ".param sw_polycd = {0.0+corner_factor*0.0}" in (continuous / "parameters_fet_tt.spice").read_text()


def test_full_string_against_the_hand_unit(tt_run):
    _, folder = tt_run
    resistance = read_table(folder / "trim_table.txt")["r_ohm"]
    assert UNIT == pytest.approx(3723.6, abs=0.5)

    # ngspice leaves an equation-valued r flat over temperature (skywater-pdk issue 169),
    # so the simulated body misses its tc1 and the string reads 0.5 % above the hand figure at 27 C.
    assert resistance[7] == pytest.approx(UNITS * UNIT, rel=0.03)


def test_bypassed_string_against_the_hand_unit(tt_run):
    _, folder = tt_run
    resistance = read_table(folder / "trim_table.txt")["r_ohm"]

    # three 40 um pfets in series, each on with 1.0 to 1.6 V of gate drive, add a few hundred ohms
    assert FIXED * UNIT < resistance[0] < FIXED * UNIT + 1500


# CODE ORDER
def test_resistance_rises_with_code(tt_run):
    _, folder = tt_run
    resistance = read_table(folder / "trim_table.txt")["r_ohm"]
    assert all(low < high for low, high in zip(resistance, resistance[1:]))


@pytest.mark.parametrize("bit", [0, 1, 2])
def test_each_bit_adds_its_weight(tt_run, bit):
    _, folder = tt_run
    resistance = read_table(folder / "trim_table.txt")["r_ohm"]
    added = (resistance[2**bit] - resistance[0]) / UNIT
    assert added == pytest.approx(2**bit, rel=0.15)


# PRINTED FIGURES
def test_printed_figures_follow_the_table(tt_run):
    figures, folder = tt_run
    table = read_table(folder / "trim_table.txt")
    assert figures["iref_ua"] == pytest.approx(table["iref"][4] * 1e6, rel=1e-4)
    assert figures["iout_ua"] == pytest.approx(table["iout"][4] * 1e6, rel=1e-4)
    assert figures["r_default_kohm"] == pytest.approx(table["r_ohm"][4] / 1000, rel=1e-4)


def test_post_script_agrees_with_the_steps_module(tt_run):
    _, folder = tt_run
    run = subprocess.run([sys.executable, "-m", "fringetank.analysis.steps", "trim_table.txt", "r_ohm", "--ratio"],
                         cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE))
    assert set(printed) == {"dnl_lsb", "ratio"}

    values = steps.read_table(folder / "trim_table.txt", "r_ohm")
    assert printed["dnl_lsb"] == pytest.approx(steps.dnl_lsb(values), rel=1e-5)
    assert printed["ratio"] == pytest.approx(steps.span_ratio(values), rel=1e-5)

    # R(0) carries the switch residue, so it comes from the table
    assert printed["ratio"] == pytest.approx(UNITS * UNIT / values[0], rel=0.05)


# REFERENCE CURRENT
def test_reference_current_in_window(tt_run):
    figures, _ = tt_run
    assert 20 < figures["iref_ua"] < 40


def test_output_is_the_mirror_ratio_of_the_reference(tt_run):
    figures, _ = tt_run
    assert figures["iout_ua"] == pytest.approx(MIRROR_RATIO * figures["iref_ua"], rel=0.05)


# BENCHES AND LIBRARY
def test_benches_instance_the_medium_cells():
    trim_cells = re.findall(r"^C \{(\w+)\.sym\}", (BENCHES / "trim.sch").read_text(), re.MULTILINE)
    mirror_cells = re.findall(r"^C \{(\w+)\.sym\}", (BENCHES / "mirror.sch").read_text(), re.MULTILINE)
    assert trim_cells.count("trim_medium") == 1 and trim_cells.count("mirror_medium") == 1
    assert mirror_cells.count("mirror_medium") == 1
    assert {"trim_medium", "mirror_medium"} <= set(library.SETS)


def test_mirror_bench_ratio_matches_the_library():
    text = (BENCHES / "mirror.sch").read_text()
    ratios = re.findall(r"^let ratio = (\d+)\s*$", text, re.MULTILINE)
    assert len(ratios) == 1
    assert int(ratios[0]) == library.SETS["mirror_medium"][1]["ratio"]


def test_mirror_bench_input_matches_its_source():
    text = (BENCHES / "mirror.sch").read_text()
    inputs = re.findall(r"^let input = (\S+)\s*$", text, re.MULTILINE)
    sources = re.findall(r"^C \{isource\.sym\}.*\bvalue=(\S+?)\}", text, re.MULTILINE)
    assert len(inputs) == 1 and len(sources) == 1
    assert spice_number(inputs[0]) == pytest.approx(spice_number(sources[0]), rel=1e-9)


# TEMPERATURE
@pytest.mark.xfail(strict=True, reason="ngspice applies no tc1 or tc2 to an equation-valued r "
                   "(google/skywater-pdk issue 169), so the unit reads flat over temperature")
def test_unit_follows_the_kit_temperature_coefficient(tmp_path):
    deck = [
        "one trim unit at 27 and 85 C",
        f".lib {sky130.model_library()} tt",
        "xunit top 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=2.5",
        "vtop top 0 1",
        ".control",
        "set num_threads=1",
        "option temp=27",
        "op",
        "let cool = -1/i(vtop)",
        "echo cool = $&cool",
        "option temp=85",
        "op",
        "let hot = -1/i(vtop)",
        "echo hot = $&hot",
        ".endc",
        ".end",
    ]
    (tmp_path / "unit.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE))

    def unit_at(temperature):
        delta = temperature - TNOM
        body = RS * LEFF / WEFF * (1 + BODY_TC1 * delta + BODY_TC2 * delta**2)
        head = HEAD_NUMERATOR / (WEFF + HEAD_WIDTH) * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta**2)
        return body + 2 * head

    # the hand figure falls 13.2 % from 27 to 85 C
    assert unit_at(85) / unit_at(27) == pytest.approx(0.868, abs=0.001)
    assert figures["hot"] / figures["cool"] == pytest.approx(unit_at(85) / unit_at(27), abs=0.01)
