import re
import subprocess

import pytest

from fringetank.tech import sky130

RATIO = 8
INPUT_UA = 30.0


@pytest.fixture(scope="module")
def tt_run(built, tmp_path_factory):
    """The mirror bench deck on the schematic netlist of mirror_medium, at tt and 27 C."""
    folder = tmp_path_factory.mktemp("mirror")
    bench = (built / "benches" / "mirror.spice").read_text().splitlines()
    deck = [bench[0], f".lib {sky130.model_library()} tt", ".temp 27", ".param vdd=1.8", *bench[1:]]
    (folder / "mirror.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.MULTILINE))


def test_bench_prints_every_figure(tt_run):
    assert {"error_pct", "error_low_pct", "error_high_pct", "vgs", "out_ua"} <= set(tt_run)


def test_output_current_at_mid_rail(tt_run):
    assert tt_run["out_ua"] == pytest.approx(RATIO * INPUT_UA, rel=0.05)


def test_error_is_the_largest_over_the_sweep(tt_run):
    ends = max(abs(tt_run["error_low_pct"]), abs(tt_run["error_high_pct"]))
    assert tt_run["error_pct"] >= ends * (1 - 1e-6)


# SENSE OF THE ERROR
def test_output_falls_short_at_the_low_end(tt_run):
    assert tt_run["error_low_pct"] < 0


def test_output_runs_over_at_the_high_end(tt_run):
    assert tt_run["error_high_pct"] > 0


# DIODE VOLTAGE
def test_diode_voltage_in_window(tt_run):
    # threshold near 0.55 V at L 2 um, plus about 0.15 V of overdrive for 30 uA in W/L 20/2
    assert 0.55 < tt_run["vgs"] < 0.85
