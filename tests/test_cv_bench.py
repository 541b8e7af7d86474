import re

import pytest

from fringetank.tech import sky130

EPSILON_0 = 8.8541878128e-12

# nshort_model.12 of sky130_fd_pr__nfet_01v8, the bin of W 5 um and L 1 um
TOXE = 4.148e-9
EPSROX = 3.9
CGSO = CGDO = 2.449068e-10
W, L, FINGERS = 5e-6, 1e-6, 12


@pytest.fixture(scope="module")
def tt_run(bench_at_tt):
    """The cv bench deck on the schematic netlist of varactor_medium, at tt and 27 C."""
    figures, folder = bench_at_tt("cv")
    return figures, folder / "cv_table.txt"


def read_table(path):
    lines = path.read_text().split("\n")
    assert lines[0].split() == ["vgc", "cgate", "cchannel"]
    return [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]


# HAND CALCULATION
def test_kit_bin_holds_the_hand_constants():
    text = (sky130.model_library().parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8 ")
    body = text[start:text.index(".ends", start)]
    card = body[body.index(".model nshort_model.12 "):]
    card = card[:card.index("\n.model")].replace("\n+", " ")
    assert re.search(r"lmin = 1E-6 lmax = 2E-6 wmin = 5E-6\s+wmax = 7E-6", card)
    assert f"toxe = {TOXE * 1e9:.3f}E-9" in card
    assert "cgso = {2.449068E-10/sw_func_tox_lv_ratio}" in card
    assert "cgdo = {2.449068E-10/sw_func_tox_lv_ratio}" in card


def test_inversion_capacitance_against_oxide_and_overlap(tt_run):
    figures, _ = tt_run
    oxide = EPSROX * EPSILON_0 / TOXE * W * L * FINGERS
    overlap = (CGSO + CGDO) * W * FINGERS
    hand_ff = (oxide + overlap) * 1e15
    assert hand_ff == pytest.approx(528.9, abs=0.5)
    assert figures["c_inversion_ff"] == pytest.approx(hand_ff, rel=0.15)


# TABLE
def test_table_spans_the_sweep(tt_run):
    _, path = tt_run
    rows = read_table(path)
    assert len(rows) == 47
    assert rows[0][0] == pytest.approx(-0.5) and rows[-1][0] == pytest.approx(1.8)
    assert all(gate > 0 and channel > 0 for _, gate, channel in rows)


def test_printed_figures_follow_the_table(tt_run):
    figures, path = tt_run
    gate = [row[1] for row in read_table(path)]
    channel = [row[2] for row in read_table(path)]
    assert figures["ratio"] == pytest.approx(max(gate) / min(gate), rel=1e-4)
    assert figures["ratio_channel"] == pytest.approx(max(channel) / min(channel), rel=1e-4)
    assert figures["c_inversion_ff"] == pytest.approx(gate[-1] * 1e15, rel=1e-4)


def test_capacitance_rises_into_inversion(tt_run):
    _, path = tt_run
    rows = read_table(path)
    lowest = min(rows, key=lambda row: row[1])
    assert -0.5 <= lowest[0] <= 0.5
    assert rows[-1][1] > 2 * lowest[1]
    assert rows[-1][2] > 2 * rows[0][2]
