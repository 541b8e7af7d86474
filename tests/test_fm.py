import math

import pytest

from fringetank.analysis.fm import carson_bandwidth_hz, figure_of_merit_dbc_hz, snr_overestimate_db


# PAPER FIGURES
def test_snr_overestimate_of_paper():
    assert round(snr_overestimate_db(small_signal_gain=34.64, large_signal_gain=1.65), 1) == 26.4


def test_figure_of_merit_of_paper():
    fom = figure_of_merit_dbc_hz(phase_noise_dbc_hz=-88.6, offset_hz=10e3, carrier_hz=95.1e6, power_w=1.48e-3)
    assert round(fom, 1) == -166.5


def test_carson_bandwidth_of_paper():
    # 50 mVpp is a 25 mV peak
    bandwidth = carson_bandwidth_hz(peak_v=0.025, gain_hz_per_v=1.21e6, modulation_hz=10e3)
    assert bandwidth == pytest.approx(100.5e3, rel=1e-9)


# EDGES
def test_equal_gains_give_no_overestimate():
    assert snr_overestimate_db(small_signal_gain=2.0, large_signal_gain=2.0) == 0.0


def test_large_signal_gain_just_above_small_signal_refused():
    with pytest.raises(ValueError, match="exceeds the small-signal gain"):
        snr_overestimate_db(small_signal_gain=2.0, large_signal_gain=2.0 * (1 + 1e-9))


def test_swapped_gains_refused():
    with pytest.raises(ValueError, match="look exchanged"):
        snr_overestimate_db(small_signal_gain=1.65, large_signal_gain=34.64)


def test_offset_just_below_carrier_accepted():
    fom = figure_of_merit_dbc_hz(phase_noise_dbc_hz=-10.0, offset_hz=0.999e6, carrier_hz=1e6, power_w=1e-3)
    assert fom == pytest.approx(-10.0 - 20 * math.log10(1 / 0.999))


def test_swapped_carrier_and_offset_refused():
    with pytest.raises(ValueError, match="look exchanged"):
        figure_of_merit_dbc_hz(phase_noise_dbc_hz=-88.6, offset_hz=95.1e6, carrier_hz=10e3, power_w=1.48e-3)


def test_offset_at_carrier_refused():
    with pytest.raises(ValueError, match="not below the carrier"):
        figure_of_merit_dbc_hz(phase_noise_dbc_hz=-88.6, offset_hz=1e6, carrier_hz=1e6, power_w=1.48e-3)


def test_phase_noise_at_carrier_level_refused():
    with pytest.raises(ValueError, match="not below the carrier"):
        figure_of_merit_dbc_hz(phase_noise_dbc_hz=0.0, offset_hz=10e3, carrier_hz=95.1e6, power_w=1.48e-3)


def test_power_refers_to_one_milliwatt():
    fom = figure_of_merit_dbc_hz(phase_noise_dbc_hz=-100.0, offset_hz=1e4, carrier_hz=1e8, power_w=1e-3)
    assert fom == pytest.approx(-180.0)


# NON-POSITIVE AND GARBLED INPUTS
@pytest.mark.parametrize("small, large", [(0.0, 1.0), (1.0, 0.0), (-34.64, -1.65), (1.0, -1.0)])
def test_non_positive_gain_refused(small, large):
    with pytest.raises(ValueError, match="must be positive"):
        snr_overestimate_db(small_signal_gain=small, large_signal_gain=large)


@pytest.mark.parametrize("key", ["offset_hz", "carrier_hz", "power_w"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_non_positive_figure_of_merit_input_refused(key, value):
    inputs = {"phase_noise_dbc_hz": -88.6, "offset_hz": 10e3, "carrier_hz": 95.1e6, "power_w": 1.48e-3}
    inputs[key] = value
    with pytest.raises(ValueError, match=f"{key} must be positive"):
        figure_of_merit_dbc_hz(**inputs)


@pytest.mark.parametrize("key", ["peak_v", "gain_hz_per_v", "modulation_hz"])
@pytest.mark.parametrize("value", [0.0, -0.025])
def test_non_positive_carson_input_refused(key, value):
    inputs = {"peak_v": 0.025, "gain_hz_per_v": 1.21e6, "modulation_hz": 10e3}
    inputs[key] = value
    with pytest.raises(ValueError, match=f"{key} must be positive"):
        carson_bandwidth_hz(**inputs)


@pytest.mark.parametrize("value", [None, "34.64", float("nan"), float("inf"), True])
def test_garbled_gain_refused(value):
    with pytest.raises(ValueError):
        snr_overestimate_db(small_signal_gain=value, large_signal_gain=1.65)


@pytest.mark.parametrize("value", [None, "-88.6", float("nan")])
def test_garbled_phase_noise_refused(value):
    with pytest.raises(ValueError):
        figure_of_merit_dbc_hz(phase_noise_dbc_hz=value, offset_hz=10e3, carrier_hz=95.1e6, power_w=1.48e-3)


def test_positional_arguments_refused():
    with pytest.raises(TypeError):
        carson_bandwidth_hz(0.025, 10e3, 1.21e6)


# EXTREME INPUTS: positive and in order, where a ratio taken first overflows
def test_overestimate_of_gains_1e400_apart():
    # the ratio 1e200 / 1e-200 is past the float range; 20 log10(1e400) is 8000 dB
    db = snr_overestimate_db(small_signal_gain=1e200, large_signal_gain=1e-200)
    assert db == pytest.approx(8000.0, rel=1e-12)


def test_overestimate_of_integer_gains_past_the_float_range():
    db = snr_overestimate_db(small_signal_gain=10**400, large_signal_gain=1)
    assert db == pytest.approx(8000.0, rel=1e-12)


def test_overestimate_of_subnormal_large_signal_gain():
    db = snr_overestimate_db(small_signal_gain=1e300, large_signal_gain=5e-324)
    assert db == pytest.approx(20 * (300 - math.log10(5e-324)), rel=1e-12)


def test_figure_of_merit_of_carrier_1e600_above_offset():
    # 20 log10(1e300 / 1e-300) = 12000 dB, and the power 1e300 W adds 10 log10(1e303)
    fom = figure_of_merit_dbc_hz(phase_noise_dbc_hz=-100.0, offset_hz=1e-300, carrier_hz=1e300, power_w=1e300)
    assert fom == pytest.approx(-100.0 - 12000.0 + 3030.0, rel=1e-12)
    assert math.isfinite(fom)


def test_figure_of_merit_of_subnormal_power():
    fom = figure_of_merit_dbc_hz(phase_noise_dbc_hz=-100.0, offset_hz=1e4, carrier_hz=1e8, power_w=5e-324)
    assert fom == pytest.approx(-180.0 + 10 * (math.log10(5e-324) + 3), rel=1e-12)


def test_carson_bandwidth_past_the_float_range_refused():
    # the deviation 1e200 V times 1e200 Hz/V overflows; a result of inf is never returned
    with pytest.raises(ValueError, match="overflows the float range"):
        carson_bandwidth_hz(peak_v=1e200, gain_hz_per_v=1e200, modulation_hz=10e3)


def test_carson_modulation_index_past_the_float_range_refused():
    # the deviation 1e300 Hz is finite, but the index beta = 1e300 / 1e-10 is not
    with pytest.raises(ValueError, match="overflows the float range"):
        carson_bandwidth_hz(peak_v=1e150, gain_hz_per_v=1e150, modulation_hz=1e-10)


def test_carson_bandwidth_of_large_finite_inputs():
    bandwidth = carson_bandwidth_hz(peak_v=1e100, gain_hz_per_v=1e100, modulation_hz=1e100)
    assert bandwidth == pytest.approx(2 * (1e100 + 2) * 1e100, rel=1e-12)


@pytest.mark.parametrize("key", ["peak_v", "gain_hz_per_v", "modulation_hz"])
def test_carson_integer_input_past_the_float_range_refused(key):
    inputs = {"peak_v": 0.025, "gain_hz_per_v": 1.21e6, "modulation_hz": 10e3}
    inputs[key] = 10**400
    with pytest.raises(ValueError, match="beyond the float range"):
        carson_bandwidth_hz(**inputs)


def test_figure_of_merit_integer_phase_noise_past_the_float_range_refused():
    with pytest.raises(ValueError, match="beyond the float range"):
        figure_of_merit_dbc_hz(phase_noise_dbc_hz=-10**400, offset_hz=10e3, carrier_hz=95.1e6, power_w=1e-3)


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
def test_non_finite_carson_input_refused(value):
    with pytest.raises(ValueError, match="positive and finite"):
        carson_bandwidth_hz(peak_v=value, gain_hz_per_v=1.21e6, modulation_hz=10e3)
