"""Equations 3 to 5 of A 1.48-mW Low-Phase-Noise Analog Frequency Modulator for Wireless Biotelemetry."""
import math


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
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
        raise ValueError(f"large-signal gain {large:g} exceeds the small-signal gain {small:g}; "
                         "the arguments look exchanged")
    return 20 * math.log10(small / large)


def figure_of_merit_dbc_hz(*, phase_noise_dbc_hz, offset_hz, carrier_hz, power_w):
    """VCO figure of merit of equation 4, with the DC power referred to 1 mW."""
    if isinstance(phase_noise_dbc_hz, bool) or not isinstance(phase_noise_dbc_hz, (int, float)) \
            or not math.isfinite(phase_noise_dbc_hz):
        raise ValueError(f"phase_noise_dbc_hz must be a finite number, not {phase_noise_dbc_hz!r}")
    if phase_noise_dbc_hz >= 0:
        raise ValueError(f"phase noise {phase_noise_dbc_hz} dBc/Hz is not below the carrier")
    offset = positive("offset_hz", offset_hz)
    carrier = positive("carrier_hz", carrier_hz)
    power = positive("power_w", power_w)
    if offset >= carrier:
        raise ValueError(f"offset {offset:g} Hz is not below the carrier {carrier:g} Hz; "
                         "the arguments look exchanged")
    return phase_noise_dbc_hz - 20 * math.log10(carrier / offset) + 10 * math.log10(power / 1e-3)


def carson_bandwidth_hz(*, peak_v, gain_hz_per_v, modulation_hz):
    """Carson bandwidth of equation 5 for a single tone of peak amplitude peak_v."""
    peak = positive("peak_v", peak_v)
    gain = positive("gain_hz_per_v", gain_hz_per_v)
    tone = positive("modulation_hz", modulation_hz)
    deviation = peak * gain
    return 2 * (deviation / tone + 2) * tone
