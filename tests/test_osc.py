import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
from scipy.integrate import trapezoid

from conftest import printed, raw_bytes
from fringetank.analysis.osc import (Device, TableError, carrier, forward, judge, main, read_netlist, read_raw,
                                     realised_q, stress, supply_ma, swing)
from fringetank.analysis.steps import read_columns
from fringetank.analysis.carriers import read_table as read_carriers
from fringetank.tech import sky130

ROOT = Path(__file__).resolve().parent.parent
RUNS = ("osc_c0_t0p3", "osc_c0_t1p5", "osc_c7_t0p3", "osc_c7_t1p5")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PERIOD = 5e-9
STEPS = 64  # samples a period


def per_run(runs):
    """Names of the swing and supply figures that the post prints for each run, in its order."""
    return [name for run in runs for name in (f"swing_{run[4:]}_vpp", f"supply_{run[4:]}_ma")]


def grid(periods=5):
    return numpy.arange(periods * STEPS + 1) * (PERIOD / STEPS)


def sine(time, offset, amplitude):
    return offset + amplitude * numpy.sin(2 * math.pi * time / PERIOD)


def vectors(**overrides):
    """One run of the standard bench, as ngspice names its vectors."""
    time = overrides.pop("time", grid())
    base = {
        "time": time,
        "v(tank)": sine(time, 1.0, 0.4),
        "v(vdd)": numpy.full(len(time), 1.8),
        "v(vss)": numpy.zeros(len(time)),
        "v(xcore.bias)": numpy.full(len(time), 0.6),
        "i(vvdd)": numpy.full(len(time), -0.5e-3),
        "i(vvref)": numpy.full(len(time), -0.1e-3),
    }
    for name, value in overrides.items():
        base[name] = numpy.broadcast_to(numpy.asarray(value, dtype=float), time.shape).copy()
    return base


# NETLIST WRITER
CELLS = """\
* core cells
.subckt core tank vdd vss
XM1 tank bias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
XM2 tank bias vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
Rbias bias vss 20k
.ends
"""
CORE = "Xcore tank vdd vss core"


def deck(*lines):
    return "\n".join(["* osc bench", ".lib sky130.lib.spice tt", ".include cells.spice",
                      "Vvdd vdd 0 1.8", "Vvref vref 0 0.9", "Rvss vss 0 1", *lines,
                      ".tran 0.1n 2u", ".control", "run", "set filetype=binary", "write osc.raw", ".endc",
                      ".end"]) + "\n"


def bench(folder, runs, top=(CORE,), cells=CELLS):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(deck(*top))
    (folder / "cells.spice").write_text(cells)
    for run, data in runs.items():
        (folder / f"{run}.raw").write_bytes(raw_bytes(data))
    return folder


def standard(folder, **overrides):
    return bench(folder, {run: vectors(**overrides) for run in RUNS})


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(arguments))
    out, err = capsys.readouterr()
    return code, out, err


# READER
def test_raw_round_trip(tmp_path):
    data = vectors()
    (tmp_path / "osc.raw").write_bytes(raw_bytes(data))
    read = read_raw(tmp_path / "osc.raw")
    assert list(read) == list(data)
    for name in data:
        assert numpy.array_equal(read[name], data[name])


def test_unpadded_flag_read(tmp_path):
    (tmp_path / "osc.raw").write_bytes(raw_bytes(vectors(), flags="real unpadded"))
    assert len(read_raw(tmp_path / "osc.raw")["time"]) == 5 * STEPS + 1


GOOD = raw_bytes(vectors())
HEADER, DATA = GOOD.split(b"Binary:\n")
HEADER += b"Binary:\n"
NAN_AT = vectors()
NAN_AT["v(tank)"][40] = math.nan
INF_AT = vectors()
INF_AT["i(vvdd)"][3] = -math.inf
REPEAT = vectors()
REPEAT["time"][7] = REPEAT["time"][6]
SHORT = {name: value[:1] for name, value in vectors().items()}
BAD_RAWS = {
    "truncated": (GOOD[:-5], "is truncated: 17971 bytes of data, 7 variables of 321 points need 17976"),
    "header only": (HEADER, "is truncated: 0 bytes"),
    "runs on": (GOOD + bytes(8), "runs on past its data"),
    "empty": (b"", "header ends without a Binary: line"),
    "no binary line": (HEADER.replace(b"Binary:\n", b""), "header ends without a Binary: line"),
    "ascii": (HEADER.replace(b"Binary:", b"Values:"), "is not binary"),
    "garbled points": (GOOD.replace(b"No. Points: 321", b"No. Points: 3x1"), "'3x1' is not a count"),
    "no points": (GOOD.replace(b"No. Points: 321\n", b""), "no No. Points: line"),
    "no variables count": (GOOD.replace(b"No. Variables: 7\n", b""), "no No. Variables: line"),
    "too many listed": (GOOD.replace(b"No. Variables: 7", b"No. Variables: 6"), "lists 7 variables"),
    "too few listed": (GOOD.replace(b"No. Variables: 7", b"No. Variables: 8"), "lists 7 variables"),
    "no flags": (GOOD.replace(b"Flags: real\n", b""), "no Flags: line"),
    "complex": (GOOD.replace(b"Flags: real", b"Flags: complex"), "complex data"),
    "strange flag": (GOOD.replace(b"Flags: real", b"Flags: real odd"), "are not real data"),
    "no variables line": (GOOD.replace(b"Variables:\n", b""), "is not a header field"),
    "garbled line": (GOOD.replace(b"Plotname: Transient Analysis", b"Plotname Transient Analysis"),
                     "is not a header field"),
    "unknown field": (GOOD.replace(b"Plotname:", b"Dimensions:"), "not a header field of a raw file"),
    "repeated field": (GOOD.replace(b"Command: ngspice-45", b"Flags: real"), "repeats the 'flags' field"),
    "index out of order": (GOOD.replace(b"\t2\tv(vdd)", b"\t3\tv(vdd)"), "is not variable 2 of 7"),
    "name twice": (GOOD.replace(b"v(vss)", b"v(vdd)"), "names variable 'v\\(vdd\\)' again"),
    "time not first": (GOOD.replace(b"\t0\ttime\ttime", b"\t0\tv(x)\tvoltage"), "time is needed"),
    "nan": (raw_bytes(NAN_AT), "point 40 of 'v\\(tank\\)' is nan, not finite"),
    "inf": (raw_bytes(INF_AT), "point 3 of 'i\\(vvdd\\)' is -inf, not finite"),
    "time repeats": (raw_bytes(REPEAT), "time does not rise at point 7"),
    "time falls": (raw_bytes({**vectors(), "time": grid()[::-1]}), "time does not rise at point 1"),
    "one point": (raw_bytes(SHORT), "has 1 points, the window needs at least 2"),
}


@pytest.mark.parametrize("name", BAD_RAWS)
def test_raw_refused(tmp_path, name):
    data, reason = BAD_RAWS[name]
    (tmp_path / "osc.raw").write_bytes(data)
    with pytest.raises(TableError, match=reason):
        read_raw(tmp_path / "osc.raw")


def test_missing_raw_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_raw(tmp_path / "osc.raw")


# NGSPICE OUTPUT
REAL_CELLS = """\
* cells
.subckt inner d g
XM1 mid g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
R1 d mid 2k
.ends
.subckt outer d g
Xinner d g inner
.ends
"""
REAL_VECTORS = ("v(tank)", "v(vdd)", "v(xouter.xinner.mid)", "i(vvdd)", "i(vvref)")


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """A 20 ns run of one kit nfet two subcircuits down, written as the osc bench writes."""
    folder = tmp_path_factory.mktemp("real")
    (folder / "cells.spice").write_text(REAL_CELLS)
    (folder / "run.sp").write_text("\n".join([
        "* hierarchical node names", f".lib {sky130.model_library()} tt", ".include cells.spice",
        "Vvdd vdd 0 1.8", "Vvref tank 0 sin(0.9 0.5 100meg)", "Xouter vdd tank outer", ".tran 0.1n 20n",
        ".control", "run", "set filetype=binary", "write osc_real.raw", "set wr_vecnames", "set wr_singlescale",
        f"wrdata osc_real.txt {' '.join(REAL_VECTORS)}", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def test_ngspice_names_nodes_with_v_and_currents_with_i(real):
    names = list(read_raw(real / "osc_real.raw"))
    assert names[0] == "time"
    assert {"v(tank)", "v(vdd)", "v(xouter.xinner.mid)", "i(vvdd)", "i(vvref)"} <= set(names)
    assert not {"tank", "xouter.xinner.mid", "vvdd#branch"} & set(names)
    # the kit's subcircuit adds nodes of its own, which are not terminals
    assert "v(m.xouter.xinner.xm1.msky130_fd_pr__nfet_01v8#body)" in names


def test_reader_matches_ngspice_table(real):
    vectors = read_raw(real / "osc_real.raw")
    rows = read_columns(real / "osc_real.txt", ("time", *REAL_VECTORS))
    table = numpy.array([row for _, row in rows])
    assert len(table) == len(vectors["time"])
    # wrdata prints nine digits
    for column, name in enumerate(("time", *REAL_VECTORS)):
        assert vectors[name] == pytest.approx(table[:, column], rel=1e-8, abs=1e-18), name


def test_real_device_found_on_ngspice_nets(real):
    assert [(device.name, device.drain, device.gate, device.source, device.body)
            for device in read_netlist(real)] == [("xouter.xinner.xm1", "xouter.xinner.mid", "tank", "0", "0")]


def test_real_run_figures(real, monkeypatch, capsys):
    code, out, err = run(real, monkeypatch, capsys, "--runs", "osc_real")
    assert code == 0, err
    figures = printed(out)
    assert list(figures) == ["swing_min_vpp", "supply_max_ma", "stress_max_v", "forward_max_v"] + per_run(["osc_real"])
    assert figures["swing_real_vpp"] == figures["swing_min_vpp"]
    assert figures["supply_real_ma"] == figures["supply_max_ma"]

    vectors = read_raw(real / "osc_real.raw")
    tank, mid = vectors["v(tank)"], vectors["v(xouter.xinner.mid)"]
    assert figures["swing_min_vpp"] == tank.max() - tank.min()
    assert figures["swing_min_vpp"] == pytest.approx(1.0, abs=1e-3)
    expected = max(numpy.abs(tank).max(), numpy.abs(tank - mid).max(), numpy.abs(mid).max())
    assert figures["stress_max_v"] == expected
    assert figures["forward_max_v"] == 0.0
    drawn = -(vectors["i(vvdd)"] + vectors["i(vvref)"])
    time = vectors["time"]
    assert figures["supply_max_ma"] == pytest.approx(trapezoid(drawn, time) / (time[-1] - time[0]) * 1e3, rel=1e-12)
    assert "xouter.xinner.xm1" in err


# FLATTENER
TWO_LEVEL_CELLS = """\
* two levels
.subckt pair out in vss
XM1 out in mid vss sky130_fd_pr__nfet_01v8 L=0.15
* a comment inside the card
+ W=2 nf=2 ad='0.29 * 2' m=4
XM2 mid in vss vss sky130_fd_pr__nfet_01v8_lvt l = 0.35 w = 1 $ spaces around the signs
.ends

.subckt stage out in vdd vss params: gain=2
Xpair out in vss pair
XM3 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W={4 * gain} sa="0.5 0.5"
R1 out tap 1k ; a resistor is no device of this check
Ccouple tap GND 1p
.ends
"""
TWO_LEVEL_TOP = ("Xa tank gate vdd vss stage gain=3", "Xb tank2 gate vdd gnd stage",
                 "XM9 vss GND Vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10")


def test_two_levels_flattened(tmp_path):
    bench(tmp_path, {}, TWO_LEVEL_TOP, TWO_LEVEL_CELLS)
    found = {device.name: (device.model, device.drain, device.gate, device.source, device.body)
             for device in read_netlist(tmp_path)}
    assert found == {
        "xa.xpair.xm1": (NFET, "tank", "gate", "xa.xpair.mid", "vss"),
        "xa.xpair.xm2": ("sky130_fd_pr__nfet_01v8_lvt", "xa.xpair.mid", "gate", "vss", "vss"),
        "xa.xm3": ("sky130_fd_pr__pfet_01v8_hvt", "tank", "gate", "vdd", "vdd"),
        "xb.xpair.xm1": (NFET, "tank2", "gate", "xb.xpair.mid", "0"),
        "xb.xpair.xm2": ("sky130_fd_pr__nfet_01v8_lvt", "xb.xpair.mid", "gate", "0", "0"),
        "xb.xm3": ("sky130_fd_pr__pfet_01v8_hvt", "tank2", "gate", "vdd", "vdd"),
        "xm9": ("sky130_fd_pr__nfet_g5v0d10v5", "vss", "0", "vss", "vss"),
    }
    assert len(read_netlist(tmp_path)) == 7


def test_polarity_from_name():
    def device(model):
        return Device("xm1", model, "d", "g", "s", "b", "here")

    assert device(NFET).nfet and device("sky130_fd_pr__nfet_g5v0d10v5").nfet
    assert not device(PFET).nfet and not device("sky130_fd_pr__pfet_g5v0d10v5").nfet


def test_global_net_not_prefixed(tmp_path):
    cells = ".global vpwr\n.subckt tap a\nXM1 a a vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1\n.ends\n"
    bench(tmp_path, {}, ("Xtap tank tap",), cells)
    assert [(device.source, device.body) for device in read_netlist(tmp_path)] == [("vpwr", "vpwr")]


def test_control_block_and_kit_leaves_skipped(tmp_path):
    top = (CORE, "Xres tank vss vss sky130_fd_pr__res_xhigh_po_0p35 L=10", ".control", "xfake a b c d e", ".endc")
    bench(tmp_path, {}, top)
    assert [device.name for device in read_netlist(tmp_path)] == ["xcore.xm1", "xcore.xm2"]


def test_title_line_is_not_a_card(tmp_path):
    bench(tmp_path, {})
    text = (tmp_path / "run.sp").read_text().replace("* osc bench", "Xtitle a b c d sky130_fd_pr__nfet_01v8", 1)
    (tmp_path / "run.sp").write_text(text)
    assert [device.name for device in read_netlist(tmp_path)] == ["xcore.xm1", "xcore.xm2"]


def test_include_outside_folder_skipped(tmp_path):
    (tmp_path / "kit.spice").write_text(".subckt other a\n.ends\n")
    bench(tmp_path / "run", {}, (CORE, ".include ../kit.spice"))
    assert len(read_netlist(tmp_path / "run")) == 2


BAD_NETLISTS = {
    "unknown subcircuit": ((CORE, "Xbad a b mystery"), CELLS, "'mystery' has no .subckt definition"),
    "port count": (("Xcore tank vdd core",), CELLS, "has 2 nodes, subcircuit 'core' has 3 ports"),
    "mos nodes": (("XM1 a b c sky130_fd_pr__nfet_01v8 L=0.15 W=1",), CELLS, "has 3 nodes, d g s b"),
    "m element": (("M1 a b c d nmos",), CELLS, "MOS element 'M1' is not an instance"),
    "unknown fet": (("XM1 a b c d sky130_fd_pr__nfet_03v3_nvt",), CELLS, "not a MOS kind this check knows"),
    "no devices": (("Rload tank 0 1k",), CELLS, "hold no MOS device"),
    "nested": ((CORE,), CELLS.replace("Rbias", ".subckt inner a\n.ends\nRbias"), "nested definitions"),
    "unclosed": ((CORE,), CELLS.replace(".ends", ""), "'core' has no .ends"),
    "stray ends": ((CORE,), CELLS + ".ends\n", ".ends closes no subcircuit"),
    "defined twice": ((CORE,), CELLS + CELLS, "defines subcircuit 'core' again"),
    "same instance twice": ((CORE,), CELLS.replace("XM2", "XM1"), "repeats instance 'xcore.xm1'"),
    "recursive": (("Xloop a loop",), ".subckt loop a\nXin a loop\n.ends\n", "holds an instance of itself"),
    "open quote": ((CORE,), CELLS.replace("nf=2\nXM2", "ad='0.29\nXM2"), "unclosed '"),
    "open brace": ((CORE,), CELLS.replace("nf=2\nXM2", "w={2\nXM2"), "unclosed \\{"),
    "missing include": ((CORE, ".include absent.spice"), CELLS, "includes 'absent.spice', which is not a file"),
    "include loop": ((CORE,), CELLS + ".include cells.spice\n", "inside itself"),
    "leading continuation": ((CORE,), "+ W=1\n" + CELLS, "continues no card"),
    "open control": ((CORE,), CELLS, "without its .endc"),
}


@pytest.mark.parametrize("name", BAD_NETLISTS)
def test_netlist_refused(tmp_path, name):
    top, cells, reason = BAD_NETLISTS[name]
    bench(tmp_path, {}, top, cells)
    if name == "open control":
        (tmp_path / "run.sp").write_text(deck(*top).replace(".endc\n", ""))
    with pytest.raises(TableError, match=reason):
        read_netlist(tmp_path)


def test_missing_deck_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read .*run.sp"):
        read_netlist(tmp_path)


# STRESS
def device_bench(folder, specs, runs=None):
    """Top-level nfets named in order, each on four nets of its own held at the given levels."""
    top = [f"X{name} {name}_d {name}_g {name}_s {name}_b {model} L=0.15 W=1"
           for name, (model, _) in specs.items()]
    runs = runs or {"osc_c0_t0p3": {name: levels for name, (_, levels) in specs.items()}}
    data = {}
    for run_name, levels in runs.items():
        overrides = {f"v({name.lower()}_{letter})": level
                     for name, terminals in levels.items() for letter, level in terminals.items()}
        data[run_name] = vectors(**overrides)
    return bench(folder, data, top)


GATE_DRAIN = dict(d=-0.7, g=1.0, s=0.0, b=0.2)  # |Vgd| 1.7 the largest
BODY_SOURCE = dict(d=1.0, g=0.9, s=1.8, b=0.0)  # |Vbs| 1.8 the largest
DRAIN_SOURCE = dict(d=1.8, g=0.9, s=0.0, b=0.3)  # |Vds| 1.8 the largest
GATE_SOURCE = dict(d=0.8, g=1.7, s=0.0, b=0.5)  # |Vgs| 1.7 the largest


@pytest.mark.parametrize("first, second, winner, pair", [
    (GATE_DRAIN, BODY_SOURCE, "xmb", "bs"),
    (BODY_SOURCE, GATE_DRAIN, "xma", "bs"),
    (GATE_SOURCE, DRAIN_SOURCE, "xmb", "ds"),
    (DRAIN_SOURCE, GATE_SOURCE, "xma", "ds"),
], ids=["greater second", "greater first", "other pairs second", "other pairs first"])
def test_greater_stress_wins_in_either_order(tmp_path, first, second, winner, pair):
    device_bench(tmp_path, {"MA": (NFET, first), "MB": (NFET, second)})
    result = judge(tmp_path, runs=["osc_c0_t0p3"])
    assert (result.stress.device, result.stress.pair) == (winner, pair)
    assert result.stress.value == pytest.approx(1.8, abs=1e-12)


def test_each_stress_pair_read():
    time = grid(1)
    for pair, levels in {"gs": GATE_SOURCE, "gd": GATE_DRAIN, "ds": DRAIN_SOURCE, "bs": BODY_SOURCE}.items():
        data = {"time": time, **{f"v({letter})": numpy.full(len(time), level) for letter, level in levels.items()}}
        value, found = stress(data, Device("xm1", NFET, "d", "g", "s", "b", "here"))
        assert found == pair
        assert value == pytest.approx(1.7 if pair in ("gs", "gd") else 1.8, abs=1e-12)


@pytest.mark.parametrize("order", [RUNS, RUNS[::-1]], ids=["worst last", "worst first"])
def test_greatest_stress_over_runs(tmp_path, order):
    runs = {name: {"MA": dict(d=0.0, g=1.5, s=0.0, b=0.0)} for name in order}
    runs[order[-1]] = {"MA": dict(d=0.0, g=1.9, s=0.0, b=0.0)}
    device_bench(tmp_path, {"MA": (NFET, None)}, runs)
    result = judge(tmp_path, runs=order)
    assert (result.stress.value, result.stress.run) == (1.9, order[-1])


@pytest.mark.parametrize("level", [1.951, 1.949], ids=["just past", "just under"])
def test_stress_at_the_limit(tmp_path, monkeypatch, capsys, level):
    device_bench(tmp_path, {"MA": (NFET, dict(d=0.0, g=level, s=0.0, b=0.0))})
    code, out, _ = run(tmp_path, monkeypatch, capsys, "--runs", "osc_c0_t0p3")
    assert code == 0
    figure = printed(out)["stress_max_v"]
    assert figure == level
    assert (figure > 1.95) == (level > 1.95)


def test_source_pin_riding_on_the_supply(tmp_path, monkeypatch, capsys):
    # vdd at the ff supply of 1.95 V with 4 mV of ripple. The source of the switch follows the rail
    # up from vss, while its drain sits on vdd and its gate and body on vss.
    cells = ".subckt tap vdd vss\nXM5 vdd vss src vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\nRsrc src vss 100k\n.ends\n"
    time = grid()
    rail = sine(time, 1.95, 0.004)
    source = rail * numpy.clip(time / (2 * PERIOD), 0, 1)
    data = vectors(time=time, **{"v(vdd)": rail, "v(xtap.src)": source})
    bench(tmp_path, {"osc_c7_t1p5": data}, (CORE, "Xtap vdd vss tap"), CELLS + cells)
    code, out, err = run(tmp_path, monkeypatch, capsys, "--runs", "osc_c7_t1p5")
    assert code == 0
    figure = printed(out)["stress_max_v"]
    assert figure > 1.95
    assert figure == pytest.approx(1.954, abs=1e-6)
    assert "xtap.xm5" in err


# FORWARD
@pytest.mark.parametrize("body, past", [(0.31, True), (0.29, False)], ids=["just past", "just under"])
def test_nfet_body_above_source(tmp_path, monkeypatch, capsys, body, past):
    device_bench(tmp_path, {"MA": (NFET, dict(d=0.9, g=0.0, s=0.0, b=body))})
    code, out, err = run(tmp_path, monkeypatch, capsys, "--runs", "osc_c0_t0p3")
    assert code == 0
    figure = printed(out)["forward_max_v"]
    assert figure == body
    assert (figure > 0.3) == past
    assert "Vbs of xma" in err


@pytest.mark.parametrize("body, past", [(1.49, True), (1.51, False)], ids=["just past", "just under"])
def test_pfet_drain_above_body(tmp_path, body, past):
    # the p+ drain is forward biased once the n-well body sits 0.3 V below it, so Vdb = 1.8 - 1.49
    device_bench(tmp_path, {"MA": (PFET, dict(d=1.8, g=0.0, s=0.9, b=body))})
    result = judge(tmp_path, runs=["osc_c0_t0p3"])
    assert (result.forward.value, result.forward.pair) == (1.8 - body, "db")
    assert (result.forward.value > 0.3) == past


@pytest.mark.parametrize("first, second, winner", [
    ((NFET, dict(d=0.9, g=0.0, s=0.0, b=0.2)), (PFET, dict(d=0.9, g=0.0, s=1.8, b=1.49)), "xmb"),
    ((PFET, dict(d=0.9, g=0.0, s=1.8, b=1.49)), (NFET, dict(d=0.9, g=0.0, s=0.0, b=0.2)), "xma"),
    ((NFET, dict(d=-0.31, g=0.0, s=0.0, b=0.0)), (NFET, dict(d=0.0, g=0.0, s=-0.2, b=0.0)), "xma"),
    ((NFET, dict(d=0.0, g=0.0, s=-0.2, b=0.0)), (NFET, dict(d=-0.31, g=0.0, s=0.0, b=0.0)), "xmb"),
], ids=["pfet second", "pfet first", "drain first", "drain second"])
def test_greater_forward_wins_in_either_order(tmp_path, first, second, winner):
    device_bench(tmp_path, {"MA": first, "MB": second})
    result = judge(tmp_path, runs=["osc_c0_t0p3"])
    assert result.forward.device == winner
    assert result.forward.value == pytest.approx(0.31, abs=1e-12)


def test_pfet_polarity_not_taken_as_nfet():
    # an nfet reading of these levels would give Vbs = +0.5 V
    time = grid(1)
    data = {"time": time, "v(d)": numpy.full(len(time), 0.5), "v(s)": numpy.full(len(time), 1.3),
            "v(b)": numpy.full(len(time), 1.8)}
    device = Device("xm1", PFET, "d", "0", "s", "b", "here")
    assert forward(data, device) == (pytest.approx(-0.5), "sb")


def test_reverse_bias_printed_negative(tmp_path, monkeypatch, capsys):
    device_bench(tmp_path, {"MA": (NFET, dict(d=0.9, g=0.5, s=0.25, b=0.0))})
    code, out, _ = run(tmp_path, monkeypatch, capsys, "--runs", "osc_c0_t0p3")
    assert code == 0
    assert printed(out)["forward_max_v"] == -0.25


# SWING
def test_known_sine_swing():
    # 64 samples a period put samples on both crests, where sin is exactly 1 and -1
    data = vectors(**{"v(tank)": sine(grid(), 0.9, 0.35)})
    assert swing(data, "tank") == (0.9 + 0.35) - (0.9 - 0.35)
    assert swing(data, "tank") == pytest.approx(0.7, abs=1e-15)


def test_flat_trace_gives_zero(tmp_path, monkeypatch, capsys):
    standard(tmp_path, **{"v(tank)": 0.9})
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0 and "FAIL" not in err
    assert printed(out)["swing_min_vpp"] == 0.0


@pytest.mark.parametrize("order", [RUNS, RUNS[::-1]], ids=["least last", "least first"])
def test_least_swing_over_runs(tmp_path, order):
    runs = {name: vectors(**{"v(tank)": sine(grid(), 0.9, 0.4)}) for name in order}
    runs[order[-1]] = vectors(**{"v(tank)": sine(grid(), 0.9, 0.3)})
    bench(tmp_path, runs)
    result = judge(tmp_path, runs=order)
    assert result.swing.run == order[-1]
    assert result.swing.value == pytest.approx(0.6, abs=1e-15)


def test_other_tank_net(tmp_path, monkeypatch, capsys):
    standard(tmp_path, **{"v(xcore.bias)": sine(grid(), 0.6, 0.1)})
    code, out, _ = run(tmp_path, monkeypatch, capsys, "--tank", "xcore.bias")
    assert code == 0
    assert printed(out)["swing_min_vpp"] == pytest.approx(0.2, abs=1e-15)


# SUPPLY
def test_constant_supply():
    data = vectors(**{"i(vvdd)": -0.7e-3, "i(vvref)": 0.0})
    assert supply_ma(data, ["vvdd"]) == pytest.approx(0.7, rel=1e-14)


def test_sine_on_top_averages_out():
    # The trapezoid sum over whole periods of a sampled sine is zero, so the mean is the constant.
    data = vectors(**{"i(vvdd)": -sine(grid(), 0.6e-3, 0.2e-3)})
    assert supply_ma(data, ["vvdd"]) == pytest.approx(0.6, rel=1e-12)


def test_uneven_steps_integrated_over_time():
    # A ramp is exact under the trapezoid rule on any steps, so the mean is the mid level.
    time = numpy.cumsum(numpy.r_[0.0, numpy.tile([1e-12, 9e-12, 3e-12], 50)])
    current = -(0.2e-3 + 0.6e-3 * time / time[-1])
    data = {"time": time, "i(vvdd)": current}
    assert supply_ma(data, ["vvdd"]) == pytest.approx(0.5, rel=1e-12)
    assert float(numpy.mean(-current)) * 1e3 != pytest.approx(0.5, rel=1e-3)


def test_sources_summed(tmp_path, monkeypatch, capsys):
    standard(tmp_path, **{"i(vvdd)": -0.4e-3, "i(vvref)": -0.1e-3})
    code, out, _ = run(tmp_path, monkeypatch, capsys)
    assert printed(out)["supply_max_ma"] == pytest.approx(0.5, rel=1e-14)
    code, out, _ = run(tmp_path, monkeypatch, capsys, "--supply", "vvdd")
    assert printed(out)["supply_max_ma"] == pytest.approx(0.4, rel=1e-14)


def test_current_into_plus_node_is_negative_draw():
    data = vectors(**{"i(vvdd)": 0.3e-3})
    assert supply_ma(data, ["vvdd"]) == pytest.approx(-0.3, rel=1e-14)


def test_keep_branch_name_read():
    data = vectors()
    data["vvdd#branch"] = data.pop("i(vvdd)")
    assert supply_ma(data, ["vvdd"]) == pytest.approx(0.5, rel=1e-14)


@pytest.mark.parametrize("order", [RUNS, RUNS[::-1]], ids=["greatest last", "greatest first"])
def test_greatest_supply_over_runs(tmp_path, order):
    runs = {name: vectors(**{"i(vvdd)": -0.5e-3}) for name in order}
    runs[order[-1]] = vectors(**{"i(vvdd)": -0.7e-3})
    bench(tmp_path, runs)
    result = judge(tmp_path, runs=order)
    assert result.supply.run == order[-1]
    assert result.supply.value == pytest.approx(0.8, rel=1e-14)


# CARRIER
def oscillating(**periods):
    """Runs of the standard bench over 10 periods of 5 ns, each tank at a period of its own."""
    time = grid(10)
    return {run: vectors(time=time, **{"v(tank)": 1.0 + 0.4 * numpy.sin(2 * math.pi * time / period)})
            for run, period in periods.items()}


@pytest.mark.parametrize("periods", [10, 20])
def test_carrier_of_tank_sine(tmp_path, periods):
    (tmp_path / "osc.raw").write_bytes(raw_bytes(vectors(time=grid(periods))))
    assert carrier(tmp_path / "osc.raw", "tank") == pytest.approx(1 / PERIOD, rel=1e-6)


@pytest.mark.parametrize("period", [4.4e-9, 6.25e-9])
def test_carrier_of_other_period(tmp_path, period):
    # 6.25 ns gives 8 cycles in the 50 ns window, one more than the 6 of the carrier need
    data = oscillating(osc_c0_t0p3=period)["osc_c0_t0p3"]
    (tmp_path / "osc.raw").write_bytes(raw_bytes(data))
    assert carrier(tmp_path / "osc.raw", "tank") == pytest.approx(1 / period, rel=1e-6)


def test_five_periods_give_no_carrier(tmp_path):
    (tmp_path / "osc.raw").write_bytes(raw_bytes(vectors()))
    with pytest.raises(ValueError, match="need 7"):
        carrier(tmp_path / "osc.raw", "tank")


# REALISED Q
TABLE = {("ss_cold", -0.05, 0): 2.0e8, ("ss_cold", -0.05, 7): 1.6e8, ("tt", 0.0, 0): 2.1e8, ("tt", 0.0, 7): 1.6e8}
MEASURED = {"osc_c0_t0p3": 2.02e8, "osc_c0_t1p5": 1.98e8, "osc_c7_t0p3": 1.58e8, "osc_c7_t1p5": 1.62e8}


def environment(monkeypatch, corner="ss_cold", l_tol="-0.05", q_l="32", table=TABLE):
    for name, value in (("SIGNOFF_CORNER", corner), ("SIGNOFF_L_TOL", l_tol), ("SIGNOFF_Q_L", q_l)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    monkeypatch.setattr("fringetank.analysis.osc.read_carriers", lambda: dict(table))


def test_realised_q_of_both_codes(monkeypatch):
    environment(monkeypatch)
    # 32 * 202 / 200 = 32.32, 32 * 198 / 200 = 31.68, 32 * 158 / 160 = 31.6, 32 * 162 / 160 = 32.4
    assert realised_q(MEASURED) == {
        "osc_c0_t0p3": pytest.approx(32.32, rel=1e-14),
        "osc_c0_t1p5": pytest.approx(31.68, rel=1e-14),
        "osc_c7_t0p3": pytest.approx(31.6, rel=1e-14),
        "osc_c7_t1p5": pytest.approx(32.4, rel=1e-14),
    }


def test_realised_q_of_nominal_inductor(monkeypatch):
    environment(monkeypatch, corner="tt", l_tol=None)
    # 32 * 200 / 210 and 32 * 168 / 160
    quality = realised_q({"osc_c0_t0p3": 2.0e8, "osc_c7_t1p5": 1.68e8})
    assert quality == {"osc_c0_t0p3": pytest.approx(30.476190476190476, rel=1e-14),
                       "osc_c7_t1p5": pytest.approx(33.6, rel=1e-14)}


def test_realised_q_from_committed_table(monkeypatch):
    environment(monkeypatch, corner="ff_cold", l_tol="0.05", q_l="32")
    monkeypatch.setattr("fringetank.analysis.osc.read_carriers", read_carriers)
    table = read_carriers()
    assert realised_q({"osc_c7_t0p3": table[("ff_cold", 0.05, 7)]}) == {"osc_c7_t0p3": 32.0}


def test_no_carrier_needs_no_environment(monkeypatch):
    environment(monkeypatch, corner=None, l_tol=None, q_l=None)
    assert realised_q({}) == {}


@pytest.mark.parametrize("settings, reason", [
    (dict(corner="tt", l_tol="-0.05"), "has no carrier for \\('tt', -0.05, 0\\)"),
    (dict(corner="ss_hot"), "has no carrier for \\('ss_hot', -0.05, 0\\)"),
    (dict(l_tol="0.05"), "has no carrier for \\('ss_cold', 0.05, 0\\)"),
    (dict(q_l=None), "SIGNOFF_Q_L are needed"),
    (dict(corner=None), "SIGNOFF_CORNER and SIGNOFF_Q_L are needed"),
    (dict(q_l="thirty-two"), "SIGNOFF_Q_L 'thirty-two' is not a number"),
    (dict(l_tol="-5%"), "SIGNOFF_L_TOL '-5%' or"),
], ids=["corner missing from table", "other corner", "other inductor", "q_l unset", "corner unset", "garbled q_l",
        "garbled l_tol"])
def test_realised_q_refused(monkeypatch, settings, reason):
    environment(monkeypatch, **settings)
    with pytest.raises(ValueError, match=reason):
        realised_q(MEASURED)


def test_code_missing_from_table_refused(monkeypatch):
    environment(monkeypatch, table={("ss_cold", -0.05, 0): 2.0e8})
    with pytest.raises(ValueError, match="has no carrier for \\('ss_cold', -0.05, 7\\)"):
        realised_q(MEASURED)


def test_nan_q_l_refused(monkeypatch):
    environment(monkeypatch, q_l="nan")
    with pytest.raises(ValueError):
        realised_q(MEASURED)


# COMMAND LINE
def test_standard_bench_figures(tmp_path, monkeypatch, capsys):
    standard(tmp_path)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    figures = printed(out)
    assert list(figures) == ["swing_min_vpp", "supply_max_ma", "stress_max_v", "forward_max_v"] + per_run(RUNS)
    assert min(figures[f"swing_{run[4:]}_vpp"] for run in RUNS) == figures["swing_min_vpp"]
    assert max(figures[f"supply_{run[4:]}_ma"] for run in RUNS) == figures["supply_max_ma"]
    # the tank swings 0.6 to 1.4 V, which puts 1.4 V across the nfet and 1.2 V across the pfet
    assert figures["swing_min_vpp"] == pytest.approx(0.8, abs=1e-15)
    assert figures["supply_max_ma"] == pytest.approx(0.6, rel=1e-14)
    assert figures["stress_max_v"] == pytest.approx(1.4, abs=1e-15)
    assert figures["forward_max_v"] == 0.0
    assert len([line for line in err.splitlines() if line.startswith("stress ")]) == 1
    assert "|Vds| of xcore.xm1 in osc_c0_t0p3" in err and "least swing" in err and "greatest supply" in err


def test_reads_cwd_without_signoff_dir(tmp_path, monkeypatch, capsys):
    standard(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert main([]) == 0
    assert printed(capsys.readouterr().out)["supply_max_ma"] == pytest.approx(0.6, rel=1e-14)


def test_module_runs_as_script(tmp_path):
    standard(tmp_path)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "fringetank.analysis.osc"], cwd=tmp_path, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["stress_max_v"] == pytest.approx(1.4, abs=1e-15)


def broken(folder, name):
    standard(folder)
    path = folder / "osc_c7_t0p3.raw"
    if name == "missing raw":
        path.unlink()
    elif name == "truncated raw":
        path.write_bytes(path.read_bytes()[:-8])
    elif name == "garbled header":
        path.write_bytes(path.read_bytes().replace(b"No. Points: 321", b"No. Points: many"))
    elif name == "missing vector":
        data = vectors()
        del data["v(xcore.bias)"]
        path.write_bytes(raw_bytes(data))
    elif name == "non-finite":
        path.write_bytes(raw_bytes(vectors(**{"v(tank)": math.nan})))
    elif name == "missing deck":
        (folder / "run.sp").unlink()
    elif name == "missing cells":
        (folder / "cells.spice").unlink()


CLI_FAILURES = {
    "missing raw": ([], "cannot read"),
    "truncated raw": ([], "is truncated"),
    "garbled header": ([], "'many' is not a count"),
    "missing vector": ([], "no vector v(xcore.bias), the g terminal of xcore.xm1"),
    "non-finite": ([], "is nan, not finite"),
    "unknown supply": (["--supply", "vvdd,vvbias"], "no current vector i(vvbias)"),
    "missing deck": ([], "cannot read"),
    "missing cells": ([], "includes 'cells.spice', which is not a file"),
    "missing tank": (["--tank", "out"], "no vector v(out)"),
    "no such run": (["--runs", "osc_c3_t0p9"], "osc_c3_t0p9.raw"),
    "usage": (["--swing"], "usage"),
    "option twice": (["--tank", "tank", "--tank", "tank"], "usage"),
    "option without value": (["--tank"], "usage"),
    "ground tank": (["--tank", "0"], "not a net name"),
    "empty supply": (["--supply", ""], "not a comma-separated list"),
    "supply not a source": (["--supply", "vvdd,r1"], "'r1' is not a voltage source"),
    "supply twice": (["--supply", "vvdd,VVDD"], "repeats a name"),
    "run twice": (["--runs", "osc_c0_t0p3,osc_c0_t0p3"], "repeats a name"),
    "run with a path": (["--runs", "../osc_c0_t0p3"], "not a comma-separated list"),
}


@pytest.mark.parametrize("name", CLI_FAILURES)
def test_cli_fails_without_figures(tmp_path, monkeypatch, capsys, name):
    arguments, reason = CLI_FAILURES[name]
    broken(tmp_path, name)
    code, out, err = run(tmp_path, monkeypatch, capsys, *arguments)
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:") and reason in err and len(err.splitlines()) == 1


def test_empty_signoff_dir_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR is set but empty" in err


# CARRIERS AND REALISED Q ON THE COMMAND LINE
PERIODS = {"osc_c0_t0p3": 5.0e-9, "osc_c0_t1p5": 4.4e-9, "osc_c7_t0p3": 6.25e-9, "osc_c7_t1p5": 6.0e-9}


def test_carriers_and_q_printed(tmp_path, monkeypatch, capsys):
    bench(tmp_path, oscillating(**PERIODS))
    environment(monkeypatch, corner="tt", l_tol="0")
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = printed(out)
    assert list(figures)[:4] == ["swing_min_vpp", "supply_max_ma", "stress_max_v", "forward_max_v"]
    assert list(figures)[4:] == per_run(RUNS) + [f"carrier_{run[4:]}_mhz" for run in RUNS] + \
        [f"q_{run[4:]}" for run in RUNS]

    # carriers 1 / 5 ns, 1 / 4.4 ns, 1 / 6.25 ns and 1 / 6 ns against 210 MHz for code 0 and 160 MHz for code 7
    hand = {"c0_t0p3": (200.0, 32 * 200 / 210), "c0_t1p5": (1e3 / 4.4, 32 * (1e3 / 4.4) / 210),
            "c7_t0p3": (160.0, 32.0), "c7_t1p5": (1e3 / 6, 32 * (1e3 / 6) / 160)}
    for suffix, (mhz, quality) in hand.items():
        assert figures[f"carrier_{suffix}_mhz"] == pytest.approx(mhz, rel=1e-6)
        assert figures[f"q_{suffix}"] == pytest.approx(quality, rel=1e-6)

    # the printed text reads back as the very floats measured
    for name in RUNS:
        measured = carrier(tmp_path / f"{name}.raw", "tank")
        assert figures[f"carrier_{name[4:]}_mhz"] == measured / 1e6
        assert figures[f"q_{name[4:]}"] == 32 * measured / TABLE[("tt", 0.0, int(name[5]))]
    assert "no carrier" not in err


def test_q_l_unset_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, oscillating(**PERIODS))
    environment(monkeypatch, corner="tt", l_tol="0", q_l=None)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:") and "SIGNOFF_Q_L are needed" in err and len(err.splitlines()) == 1


@pytest.mark.parametrize("q_l", ["32", None], ids=["environment set", "environment unset"])
def test_dead_core_prints_its_figures(tmp_path, monkeypatch, capsys, q_l):
    standard(tmp_path)
    environment(monkeypatch, corner="tt" if q_l else None, l_tol="0" if q_l else None, q_l=q_l)
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    assert list(printed(out)) == ["swing_min_vpp", "supply_max_ma", "stress_max_v", "forward_max_v"] + per_run(RUNS)
    notes = [line for line in err.splitlines() if "no carrier, so no realised Q" in line]
    assert [note.split(":")[0] for note in notes] == list(RUNS)
    assert "FAIL" not in err


def test_carriers_of_the_live_runs_only(tmp_path, monkeypatch, capsys):
    runs = oscillating(osc_c0_t1p5=5.0e-9, osc_c7_t0p3=6.25e-9)
    runs.update({run: vectors(time=grid(10), **{"v(tank)": 1.0}) for run in ("osc_c0_t0p3", "osc_c7_t1p5")})
    bench(tmp_path, runs)
    environment(monkeypatch, corner="tt", l_tol="0")
    code, out, err = run(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    figures = printed(out)
    assert [name for name in figures if name.startswith(("carrier_", "q_"))] == [
        "carrier_c0_t1p5_mhz", "carrier_c7_t0p3_mhz", "q_c0_t1p5", "q_c7_t0p3"]
    assert figures["q_c7_t0p3"] == pytest.approx(32.0, rel=1e-6)
    assert figures["swing_min_vpp"] == 0.0
    assert [line.split(":")[0] for line in err.splitlines() if "no carrier" in line] == ["osc_c0_t0p3", "osc_c7_t1p5"]


def test_run_without_code_in_its_name_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, oscillating(osc_main=5.0e-9))
    environment(monkeypatch, corner="tt", l_tol="0")
    code, out, err = run(tmp_path, monkeypatch, capsys, "--runs", "osc_main")
    assert code == 1
    assert out == "" and err.startswith("FAIL:")


# SUPPLY OVER WHOLE CYCLES
def test_supply_over_whole_cycles_drops_the_carrier():
    # 0.5 mA drawn with 8 mA of carrier on top, over 5.5 periods: the plain window mean is off by
    # 8 mA / (2 pi 5.5) * (1 - cos(pi)) = 0.463 mA, and the mean over whole cycles is exact
    time = numpy.linspace(0, 5.5 * PERIOD, 5501)
    current = -(0.5e-3 + 8e-3 * numpy.sin(2 * math.pi * time / PERIOD))
    data = {"time": time, "i(vvdd)": current}
    plain = supply_ma(data, ["vvdd"])
    assert plain == pytest.approx(0.5 + 8 / (2 * math.pi * 5.5) * 2, rel=1e-4)
    assert supply_ma(data, ["vvdd"], span=(0.0, 5 * PERIOD)) == pytest.approx(0.5, rel=1e-6)
    assert supply_ma(data, ["vvdd"], span=(0.25 * PERIOD, 4.25 * PERIOD)) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("span", [(-PERIOD, PERIOD), (0.0, 6 * PERIOD), (PERIOD, PERIOD)])
def test_supply_span_outside_the_window_refused(span):
    time = numpy.linspace(0, 5.5 * PERIOD, 5501)
    with pytest.raises(TableError, match="outside the window"):
        supply_ma({"time": time, "i(vvdd)": -numpy.ones(len(time))}, ["vvdd"], span=span)


def test_bench_supply_taken_over_whole_cycles(tmp_path, monkeypatch, capsys):
    # a tank of 10 periods and a supply with a carrier ripple: the printed supply is the DC part
    time = grid(10)
    ripple = -(0.5e-3 + 4e-3 * numpy.sin(2 * math.pi * time / PERIOD + 0.3))
    folder = standard(tmp_path / "run", time=time, **{"i(vvdd)": ripple})
    monkeypatch.setattr("fringetank.analysis.osc.read_carriers", lambda: {("tt", 0.0, 0): 1 / PERIOD,
                                                                          ("tt", 0.0, 7): 1 / PERIOD})
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_L_TOL", "0.0"), ("SIGNOFF_Q_L", "32")):
        monkeypatch.setenv(name, value)
    code, out, err = run(folder, monkeypatch, capsys)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["supply_max_ma"]) == pytest.approx(0.5 + 0.1, rel=1e-4)
