import re
import subprocess

import pytest

from fringetank.analysis import largesignal, prediction, zerocross
from fringetank.tech import sky130
from conftest import printed


@pytest.fixture(scope="module")
def cvmap_run(bench_at_tt):
    """The cvmap deck on the schematic netlist of varactor_medium, at tt and 27 C."""
    figures, folder = bench_at_tt("cvmap")
    return figures, folder / "cvmap_table.txt"


@pytest.fixture(scope="module")
def lc_run(bench_at_tt):
    """The lc_varactor deck on the schematic netlist, at tt and 27 C."""
    _, folder = bench_at_tt("lc_varactor")
    return folder


def ramp_capacitance(built, tmp_path, swept, held, level, bias):
    """Capacitance at one node of varactor_medium from the current of a slow voltage ramp."""
    # the bench deck's copy of the cell carries the diffusion areas, which the LVS netlist does not
    deck = (built / "benches" / "cvmap.spice").read_text()
    start = deck.index(".subckt varactor_medium")
    subckt = deck[start:deck.index(".ends", start) + len(".ends")]
    nodes = {"gate": "vg", "channel": "vc"}
    deck = f"""ramp capacitance of varactor_medium
.lib {sky130.model_library()} tt
.temp 27
{subckt}
x1 vg vc 0 vdd 0 varactor_medium
vdd vdd 0 1.8
v{swept} {nodes[swept]} 0 pwl(0 {level - 0.01} 100n {level + 0.01})
v{held} {nodes[held]} 0 {bias}
.control
set num_threads=1
set numdgt=17
tran 0.1n 100n
let current = -i(v{swept})
meas tran middle find current at=50n
.endc
.end
"""
    (tmp_path / "ramp.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.search(r"^middle\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert found, result.stdout[-2000:]
    return float(found.group(1)) / (0.02 / 100e-9)


# CVMAP
def test_cvmap_table_holds_the_grid(cvmap_run):
    _, path = cvmap_run
    table = largesignal.read_cv_table(path, tune="vtune", channel="vnode", value="cchannel")
    assert len(table.tunes) == 13 and len(table.channel) == 51
    assert table.tunes[0] == pytest.approx(0.3) and table.tunes[-1] == pytest.approx(1.5)
    assert table.channel[0] == pytest.approx(-0.5) and table.channel[-1] == pytest.approx(2.0)


def test_cvmap_figures_are_the_table_extremes(cvmap_run):
    figures, path = cvmap_run
    for view in ("cchannel", "cgate"):
        table = largesignal.read_cv_table(path, tune="vtune", channel="vnode", value=view)
        assert figures[f"{view}_max_ff"] == pytest.approx(table.capacitance.max() * 1e15, rel=1e-9)
        assert figures[f"{view}_min_ff"] == pytest.approx(table.capacitance.min() * 1e15, rel=1e-9)


@pytest.mark.parametrize("view, swept, held, tune, node", [
    ("cchannel", "channel", "gate", 1.0, 0.3),     # inverted, channel swinging
    ("cchannel", "channel", "gate", 0.5, 1.0),     # depleted, channel swinging
    ("cgate", "gate", "channel", 0.5, 1.5),        # inverted, gate swinging
], ids=["channel on", "channel off", "gate on"])
def test_cvmap_against_a_ramp(cvmap_run, built, tmp_path, view, swept, held, tune, node):
    # the ramp's current over its slope is the same capacitance at a slow rate, and the
    # point is far enough from an edge that 20 mV of ramp does not blur it
    _, path = cvmap_run
    table = largesignal.read_cv_table(path, tune="vtune", channel="vnode", value=view)
    mapped = float(largesignal.average(table.channel, table.row(tune), node, 0.0))
    ramped = ramp_capacitance(built, tmp_path, swept, held, node, tune)
    assert ramped == pytest.approx(mapped, rel=0.05, abs=0)


# LC_VARACTOR
def test_lc_prediction_within_the_prediction_row(lc_run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(lc_run))
    assert prediction.main([]) == 0
    figures = printed(capsys.readouterr().out)
    # 25 % is the specification's limit for the core's prediction row
    assert figures["error_max_pct"] < 25
    assert figures["gain_small_0p9_mhz_v"] > figures["gain_large_0p9_mhz_v"]
    assert 0.3 < figures["swing_tank_min_v"] < 1.0


def test_lc_transient_carrier_near_the_small_signal_resonance(lc_run):
    # a second figure of the same tank: the AC admittance's resonance, which the large swing
    # and the limiter's harmonics move by well under 0.1 percent
    results = prediction.predict(lc_run)
    for tune, result in results.items():
        assert result["transient"] == pytest.approx(result["small"], rel=1e-3), tune


def test_lc_windows_settle(lc_run):
    for tune in (0.5, 0.6, 0.9, 1.0, 1.3, 1.4):
        time, tank = zerocross.read_trace(lc_run / f"lc_tran_{tune:.1f}.txt", "v(tank)")
        result = zerocross.frequency(time, tank, settle_cycles=prediction.SETTLE_CYCLES,
                                     window_cycles=prediction.WINDOW_CYCLES)
        assert result.settle_ppm <= 10
