import re
import subprocess

import pytest

from fringetank import library
from fringetank.analysis import steps
from fringetank.tech import sky130

FIGURES = ["q_min", "c_unit_ff", "lsb_ff", "mid_sag_mv", "vgd_max_v", "vbd_max_v", "forward_max_v",
           "gate_ripple_mv"]
AMPLITUDE = 0.5   # the bench's swing on top, in V
SUPPLY = 1.8

# cap_mim_m3_1 in the combined library: c = ca (w + dw) (l + dw), with ca and dw at nominal
CA = 2e-15        # F/um2
DW = 0.15         # um


@pytest.fixture(scope="module")
def tt_run(bench_at_tt):
    """The bank bench deck on the schematic netlist of capbank_medium, at tt and 27 C."""
    return bench_at_tt("bank")


def read_table(path):
    lines = path.read_text().split("\n")
    assert lines[0].split() == ["code", "c_ff", "q", "mid_v"]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    assert [row[0] for row in rows] == list(range(8))
    return {name: [row[k] for row in rows] for k, name in enumerate(["code", "c_ff", "q", "mid_v"])}


def test_every_figure_printed(tt_run):
    figures, _ = tt_run
    assert set(FIGURES) <= set(figures)


def test_capacitance_rises_with_code(tt_run):
    _, folder = tt_run
    table = read_table(folder / "bank_table.txt")
    assert all(low < high for low, high in zip(table["c_ff"], table["c_ff"][1:]))
    assert min(table["q"]) > 0


def test_q_min_is_the_least_code(tt_run):
    figures, folder = tt_run
    table = read_table(folder / "bank_table.txt")
    assert figures["q_min"] == pytest.approx(min(table["q"]), rel=1e-5)
    assert figures["q_min"] >= 50


def test_dnl_from_the_table(tt_run):
    _, folder = tt_run
    table = read_table(folder / "bank_table.txt")
    assert steps.dnl_lsb(steps.read_table(folder / "bank_table.txt", "c_ff")) == \
        pytest.approx(steps.dnl_lsb(table["c_ff"]))
    assert steps.dnl_lsb(table["c_ff"]) < 0.5


# HAND CALCULATIONS
def test_kit_holds_the_mim_constants():
    continuous = sky130.model_library().parent / "continuous"
    text = (continuous / "models_capacitors.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__cap_mim_m3_1 ")
    body = text[start:text.index(".ends", start)]
    assert ".param  wc = {w+sw_cap_mim_dw*1e6}" in body
    assert "+ lc = {l+sw_cap_mim_dw*1e6}" in body
    assert "+ carea = {sw_cap_mim_ca*wc*lc*" in body
    nominal = (continuous / "parameters_cap_nom.spice").read_text()
    assert ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}" in nominal
    assert ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}" in nominal


def test_unit_against_area_and_perimeter(tt_run):
    figures, _ = tt_run
    side = library.build("capbank_medium").params["unit"]
    # (w + dw)(l + dw) = area + dw/2 on every um of perimeter + dw^2
    area = CA * side * side
    perimeter = CA * DW / 2 * 4 * side
    hand = (area + perimeter + CA * DW * DW) * 1e15
    assert hand == pytest.approx(658.8, abs=0.1)
    # with every switch on, the 7 units in series with a few ohms
    assert figures["c_unit_ff"] == pytest.approx(hand, rel=0.02)


def test_mid_rail_sag_against_the_divider(tt_run):
    figures, folder = tt_run
    table = read_table(folder / "bank_table.txt")
    cell = library.build("capbank_medium")
    # halves of 2 units in parallel, each pull-up n units to a drain near 0 V: at code 7
    # mid = 2 VDD / (4 + sum 1/n), since the unit resistance cancels
    hand = SUPPLY / 2 - 2 * SUPPLY / (4 + sum(1 / n for n in cell.params["pullup"]))
    assert hand * 1000 == pytest.approx(66.0, abs=0.1)
    assert table["mid_v"][7] == min(table["mid_v"])
    assert figures["mid_sag_mv"] == pytest.approx(hand * 1000, rel=0.1)


def test_off_drain_swing_against_the_coupling_ratio(tt_run):
    figures, folder = tt_run
    table = read_table(folder / "bank_table.txt")
    # an off bit passes Cm/(Cm + Cd) of the swing, which is 1 - C(0)/C(7) of the bank
    ratio = 1 - table["c_ff"][0] / table["c_ff"][7]
    assert 0.85 < ratio < 1
    mid = table["mid_v"][0]
    assert figures["vbd_max_v"] == pytest.approx(mid + AMPLITUDE * ratio, abs=0.03)
    assert figures["forward_max_v"] == pytest.approx(-(mid - AMPLITUDE * ratio), abs=0.03)
    # the off gates sit near 0 V, so |Vgd| is close to |Vbd|
    assert abs(figures["vgd_max_v"] - figures["vbd_max_v"]) < 0.06


def test_gate_ripple_against_an_ac_run(tt_run, tmp_path):
    figures, folder = tt_run
    deck = (folder / "bank.sp").read_text()
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc")
    ac = "\n".join([
        ".control",
        "set num_threads=1",
        "ac lin 1 200e6 200e6",
        "let ratio = abs(v(x1.g2))",
        "print ratio",
        ".endc",
    ])
    (tmp_path / "ac.sp").write_text(deck[:start] + ac + deck[end:])
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.search(r"^ratio = ([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:]
    # 1 V AC on top at code 0: the gate of bit 2 moves by this share; the bench's 0.5 V gives twice it peak to peak
    hand = 2 * AMPLITUDE * float(found.group(1)) * 1000
    assert figures["gate_ripple_mv"] == pytest.approx(hand, rel=0.1)
