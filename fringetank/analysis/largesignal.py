"""Large-signal capacitance of the varactor sections and the tuning curve it predicts."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fringetank.analysis.fm import snr_overestimate_db
from fringetank.analysis.steps import TableError, read_columns

DIGITS = 9  # tune and channel values are grouped at 1e-9 V
MATCH = 1e-9
SETTLED = 1e-12
ITERATIONS = 100


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def grid(value):
    return round(value, DIGITS) + 0.0  # the sum turns -0.0 into 0.0


# TABLE
@dataclass(frozen=True)
class CvTable:
    """Capacitance seen from the channel node, one row of channel points per tune voltage."""
    source: str
    tunes: tuple
    channel: np.ndarray
    capacitance: np.ndarray  # farads, one row per tune voltage

    def __post_init__(self):
        tunes = tuple(finite("tune voltage", tune) for tune in self.tunes)
        channel = np.array(self.channel, dtype=float)
        capacitance = np.array(self.capacitance, dtype=float)
        if not tunes:
            raise ValueError(f"{self.source} has no tune voltage")
        if any(high <= low for low, high in zip(tunes, tunes[1:])):
            raise ValueError(f"{self.source} tune voltages do not strictly rise")
        if channel.ndim != 1 or len(channel) < 2:
            raise ValueError(f"{self.source} needs at least 2 channel points")
        if not np.all(np.isfinite(channel)) or np.any(np.diff(channel) <= 0):
            raise ValueError(f"{self.source} channel voltages are not finite and strictly rising")
        if capacitance.shape != (len(tunes), len(channel)):
            raise ValueError(f"{self.source} capacitance is {capacitance.shape}, "
                             f"the grid is {(len(tunes), len(channel))}")
        if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
            raise ValueError(f"{self.source} has a capacitance that is not positive and finite")
        channel.setflags(write=False)
        capacitance.setflags(write=False)
        object.__setattr__(self, "tunes", tunes)
        object.__setattr__(self, "channel", channel)
        object.__setattr__(self, "capacitance", capacitance)

    def row(self, tune):
        """Capacitances of the tune row at tune, which must be a row of the table."""
        tune = finite("tune voltage", tune)
        distances = [abs(tune - row) for row in self.tunes]
        index = distances.index(min(distances))
        if distances[index] > MATCH:
            raise ValueError(f"tune voltage {tune!r} V is not a row of {self.source} "
                             f"(rows {', '.join(repr(row) for row in self.tunes)})")
        return self.capacitance[index]


def read_cv_table(path, tune="vtune", channel="vch", value="c"):
    """C(tune, channel) from a long wrdata table, one line per point."""
    path = Path(path)
    columns = (tune, channel, value)
    if len(set(columns)) != 3:
        raise TableError(f"columns {columns!r} must be three different names")

    # POINTS
    points = {}
    for line_number, (tune_read, channel_read, capacitance) in read_columns(path, columns):
        where = f"{path} line {line_number}"
        tune_value, channel_value = grid(tune_read), grid(channel_read)
        if capacitance <= 0:
            raise TableError(f"{where} capacitance {capacitance!r} is not positive")
        row = points.setdefault(tune_value, {})
        if channel_value in row:
            raise TableError(f"{where} repeats the point {tune}={tune_value!r}, {channel}={channel_value!r} "
                             f"of line {row[channel_value][1]}")
        row[channel_value] = (capacitance, line_number)

    # GRID
    channels = sorted(set().union(*points.values()))
    tunes = sorted(points)
    for tune_value in tunes:
        missing = [point for point in channels if point not in points[tune_value]]
        if missing:
            raise TableError(f"{path} missing point {tune}={tune_value!r}, {channel}={missing[0]!r}, "
                             "every tune row must have the same channel points")
    if len(channels) < 2:
        raise TableError(f"{path} has {len(channels)} channel point per tune row, at least 2 are needed")
    capacitance = [[points[tune_value][point][0] for point in channels] for tune_value in tunes]
    return CvTable(str(path), tuple(tunes), np.array(channels), np.array(capacitance))


# AVERAGE
def average(channel, capacitance, bias, amplitude, phases=4096):
    """Large-signal capacitance under bias + amplitude sin(theta).

    This is equation 2 of A 1.48-mW Low-Phase-Noise Analog Frequency Modulator for Wireless
    Biotelemetry. The integral (1/pi) of C cos^2 over one period is taken on a midpoint phase
    grid, with the table interpolated linearly. A swing past either end of the table is refused.
    """
    channel = np.asarray(channel, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if channel.ndim != 1 or channel.shape != capacitance.shape or len(channel) < 2:
        raise ValueError(f"channel and capacitance must be matching lists of at least 2 points, "
                         f"not {channel.shape} and {capacitance.shape}")
    if not (np.all(np.isfinite(channel)) and np.all(np.isfinite(capacitance))):
        raise ValueError("channel or capacitance holds a value that is not finite")
    if np.any(np.diff(channel) <= 0):
        raise ValueError("channel voltages must strictly rise")
    bias = finite("bias", bias)
    amplitude = finite("amplitude", amplitude)
    if amplitude < 0:
        raise ValueError(f"amplitude {amplitude!r} V is negative")
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 64:
        raise ValueError(f"phases must be a whole number of at least 64, not {phases!r}")

    # SPAN
    low, high = bias - amplitude, bias + amplitude
    if low < channel[0] or high > channel[-1]:
        raise ValueError(f"table spans {float(channel[0])!r} to {float(channel[-1])!r} V, "
                         f"the swing needs {low!r} to {high!r} V")
    if amplitude == 0:
        return float(np.interp(bias, channel, capacitance))

    # PHASE GRID
    theta = (np.arange(phases) + 0.5) * (2 * math.pi / phases)
    samples = np.interp(bias + amplitude * np.sin(theta), channel, capacitance)
    return float(2.0 / phases * np.sum(samples * np.cos(theta) ** 2))


# SECTION
@dataclass(frozen=True)
class Section:
    tap: float  # volts, DC level of the channel
    coupling: float  # farads, channel node to the tank
    fixed: float  # farads, channel node to ground
    scale: float = 1.0  # the section's varactor over the table's, in fingers

    def __post_init__(self):
        object.__setattr__(self, "tap", finite("tap", self.tap))
        object.__setattr__(self, "coupling", positive("coupling", self.coupling))
        object.__setattr__(self, "fixed", finite("fixed", self.fixed))
        object.__setattr__(self, "scale", positive("scale", self.scale))
        if self.fixed < 0:
            raise ValueError(f"fixed capacitance {self.fixed!r} F is negative")


@dataclass(frozen=True)
class SectionResult:
    capacitance: float  # farads, seen from the tank
    varactor: float  # farads, seen from the channel node
    amplitude: float  # volts, peak swing at the channel node
    coupling_ratio: float


def section_capacitance(table, section, tune, tank_amplitude, small_signal=False, phases=4096):
    """Fundamental capacitance a section presents to the tank at one tune voltage."""
    tune = finite("tune voltage", tune)
    tank_amplitude = finite("tank_amplitude", tank_amplitude)
    if tank_amplitude < 0:
        raise ValueError(f"tank amplitude {tank_amplitude!r} V is negative")
    row = table.row(tune) * section.scale
    coupling, fixed = section.coupling, section.fixed
    where = f"section at tap {section.tap!r} V, tune {tune!r} V"

    def ratio(varactor):
        return coupling / (coupling + fixed + varactor)

    # FIXED POINT
    # The channel swing depends on the varactor through the coupling ratio, so the average is
    # iterated from the small-signal value. A steep C-V can make it oscillate, which is refused.
    try:
        varactor = average(table.channel, row, section.tap, 0.0)
        if not small_signal:
            for _ in range(ITERATIONS):
                updated = average(table.channel, row, section.tap, tank_amplitude * ratio(varactor), phases)
                settled = abs(updated - varactor) <= SETTLED * updated
                varactor = updated
                if settled:
                    break
            else:
                raise ValueError(f"the swing at the channel did not settle in {ITERATIONS} iterations")
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None

    # TANK SIDE
    share = ratio(varactor)
    return SectionResult(capacitance=coupling * (fixed + varactor) / (coupling + fixed + varactor),
                         varactor=varactor, amplitude=tank_amplitude * share, coupling_ratio=share)


# TUNING CURVE
@dataclass(frozen=True)
class Prediction:
    tunes: tuple  # volts
    frequencies: tuple  # hertz
    capacitances: tuple  # farads, whole tank
    gains: tuple  # hertz per volt, one per step between neighbouring tunes
    gain_ratio: float
    amplitudes: tuple  # volts, one tuple per section, one value per tune


def predict(table, sections, tunes, *, tank_amplitude, fixed_capacitance, inductance, small_signal=False,
            phases=4096):
    """Tuning curve, step gains and channel swings of the sections over the tune voltages."""
    tunes = tuple(finite("tune voltage", tune) for tune in tunes)
    sections = tuple(sections)
    if len(tunes) < 2:
        raise ValueError(f"{len(tunes)} tune voltages, at least 2 are needed for a gain")
    if any(high <= low for low, high in zip(tunes, tunes[1:])):
        raise ValueError(f"tune voltages {tunes!r} do not strictly rise")
    if not sections:
        raise ValueError("no sections")
    fixed_capacitance = finite("fixed_capacitance", fixed_capacitance)
    if fixed_capacitance < 0:
        raise ValueError(f"fixed capacitance {fixed_capacitance!r} F is negative")
    inductance = positive("inductance", inductance)

    # SECTIONS
    results = [[section_capacitance(table, section, tune, tank_amplitude, small_signal, phases) for tune in tunes]
               for section in sections]
    capacitances = [fixed_capacitance + sum(column[k].capacitance for column in results)
                    for k in range(len(tunes))]
    for tune, total in zip(tunes, capacitances):
        positive(f"tank capacitance at tune {tune!r} V", total)

    # CURVE
    frequencies = [1 / (2 * math.pi * math.sqrt(inductance * total)) for total in capacitances]
    gains = [abs(frequencies[k] - frequencies[k - 1]) / (tunes[k] - tunes[k - 1]) for k in range(1, len(tunes))]
    if min(gains) == 0:
        raise ValueError(f"step {gains.index(0) + 1} has no gain, so the gain ratio is undefined")
    ratio = max(gains) / min(gains)
    if not math.isfinite(ratio):
        raise ValueError("gain ratio is not finite")
    return Prediction(tunes=tunes, frequencies=tuple(frequencies), capacitances=tuple(capacitances),
                      gains=tuple(gains), gain_ratio=ratio,
                      amplitudes=tuple(tuple(result.amplitude for result in column) for column in results))


# LOADING
def tank_loading(resistance, coupling_ratio):
    """Parallel resistance at the tank of a bias resistor on a channel node, about R / k^2."""
    resistance = positive("resistance", resistance)
    share = finite("coupling_ratio", coupling_ratio)
    if not 0 < share <= 1:
        raise ValueError(f"coupling ratio {share!r} is outside (0, 1]")
    return resistance / share ** 2


# SNR OVERESTIMATE
def overestimate_db(table, sections, tune_low, tune_high, *, tank_amplitude, fixed_capacitance, inductance):
    """Small-signal gain, large-signal gain and the overestimate in dB, over one tune step."""
    gains = []
    for small_signal in (True, False):
        curve = predict(table, sections, (tune_low, tune_high), tank_amplitude=tank_amplitude,
                        fixed_capacitance=fixed_capacitance, inductance=inductance, small_signal=small_signal)
        gains.append(curve.gains[0])
    small, large = gains
    return small, large, snr_overestimate_db(small_signal_gain=small, large_signal_gain=large)
