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
