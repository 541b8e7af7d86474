import pytest

RATIO = 8
INPUT_UA = 30.0


@pytest.fixture(scope="module")
def tt_run(bench_at_tt):
    """The mirror bench deck on the schematic netlist of mirror_medium, at tt and 27 C."""
    return bench_at_tt("mirror")[0]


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
    # threshold near 0.55 V at L 5 um, plus about 0.2 V of overdrive for 30 uA in the
    # diode's four fingers of W 6 um (W/L 24/5)
    assert 0.55 < tt_run["vgs"] < 0.85
