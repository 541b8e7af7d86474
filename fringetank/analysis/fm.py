"""Equations 3 to 5 of A 1.48-mW Low-Phase-Noise Analog Frequency Modulator for Wireless Biotelemetry."""
import math
import sys


def shown(value):
    # format() refuses an integer past the float range, and repr() one of more than 4300 digits
    if isinstance(value, int) and abs(value) > sys.float_info.max:
        return f"{'-' if value < 0 else ''}10**{math.log10(abs(value)):.1f}"
    return repr(value)


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if isinstance(value, float) and not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {shown(value)}")
    return value


def within_float(name, value):
    if isinstance(value, int) and abs(value) > sys.float_info.max:
        raise ValueError(f"{name} {shown(value)} is beyond the float range")
    return float(value)


def snr_overestimate_db(*, small_signal_gain, large_signal_gain):
    """Destination-SNR overestimate of a small-signal design, from equation 3.

    Both gains are magnitudes in the same unit. The SNR goes as the square of the gain, so
    the overestimate is 20 log10 of their ratio. A large-signal gain above the small-signal
    one is refused, because it is almost always the two arguments exchanged.
    """
    small = positive("small_signal_gain", small_signal_gain)
    large = positive("large_signal_gain", large_signal_gain)
    if large > small:
        raise ValueError(f"large-signal gain {shown(large)} exceeds the small-signal gain {shown(small)}; "
                         "the arguments look exchanged")

    # difference of logarithms, because the ratio itself can overflow (1e300 over 1e-100)
    return 20 * (math.log10(small) - math.log10(large))


def figure_of_merit_dbc_hz(*, phase_noise_dbc_hz, offset_hz, carrier_hz, power_w):
    """VCO figure of merit of equation 4, with the DC power referred to 1 mW."""
    if isinstance(phase_noise_dbc_hz, bool) or not isinstance(phase_noise_dbc_hz, (int, float)) \
            or isinstance(phase_noise_dbc_hz, float) and not math.isfinite(phase_noise_dbc_hz):
        raise ValueError(f"phase_noise_dbc_hz must be a finite number, not {phase_noise_dbc_hz!r}")
    if phase_noise_dbc_hz >= 0:
        raise ValueError(f"phase noise {shown(phase_noise_dbc_hz)} dBc/Hz is not below the carrier")
    phase_noise = within_float("phase_noise_dbc_hz", phase_noise_dbc_hz)
    offset = positive("offset_hz", offset_hz)
    carrier = positive("carrier_hz", carrier_hz)
    power = positive("power_w", power_w)
    if offset >= carrier:
        raise ValueError(f"offset {shown(offset)} Hz is not below the carrier {shown(carrier)} Hz; "
                         "the arguments look exchanged")

    # logarithms of each operand, because carrier over offset or power over 1 mW can overflow
    return phase_noise - 20 * (math.log10(carrier) - math.log10(offset)) + 10 * (math.log10(power) + 3)


def carson_bandwidth_hz(*, peak_v, gain_hz_per_v, modulation_hz):
    """Carson bandwidth of equation 5 for a single tone of peak amplitude peak_v."""
    peak = within_float("peak_v", positive("peak_v", peak_v))
    gain = within_float("gain_hz_per_v", positive("gain_hz_per_v", gain_hz_per_v))
    tone = within_float("modulation_hz", positive("modulation_hz", modulation_hz))
    deviation = peak * gain
    bandwidth = 2 * (deviation / tone + 2) * tone
    if not math.isfinite(bandwidth):
        raise ValueError(f"Carson bandwidth of {peak!r} V at {gain!r} Hz/V and {tone!r} Hz "
                         "overflows the float range")
    return bandwidth
