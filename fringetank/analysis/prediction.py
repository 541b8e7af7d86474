"""Large-signal prediction of the lc_varactor bench's tuning gain, set against its transient."""
import math
import os
import sys
from pathlib import Path

from fringetank.analysis import fm, largesignal, zerocross
from fringetank.analysis.steps import read_columns

TAP = 0.35
PAIRS = ((0.5, 0.6), (0.9, 1.0), (1.3, 1.4))
SETTLE_CYCLES = 20  # after the 0.3 us the deck does not save
WINDOW_CYCLES = 80
FREQUENCY = 200e6  # of the AC runs


def resonance(inductance, resistance, capacitance):
    """Frequency where a series R-L in parallel with C has no susceptance."""
    if not inductance * capacitance > 0:
        raise ValueError(f"no resonance for L {inductance!r} H, R {resistance!r} Ohm, C {capacitance!r} F")
    value = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if not 0 < value < math.inf:
        raise ValueError(f"no resonance for L {inductance!r} H, R {resistance!r} Ohm, C {capacitance!r} F")
    return math.sqrt(value) / (2 * math.pi)


def series(coupling, shunt):
    return coupling * shunt / (coupling + shunt)


def swing(time, value, start, end):
    """Half the peak to peak of a trace between two times."""
    inside = [v for t, v in zip(time, value) if start <= t <= end]
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} samples between {start!r} and {end!r} s")
    return (max(inside) - min(inside)) / 2


# POINTS
def read_points(path):
    names = ("vtune", "btank", "ccouple", "cfixed", "inductance", "resistance")
    rows = read_columns(path, names)
    points = {}
    for line, values in rows:
        point = dict(zip(names, values))
        tune = round(point["vtune"], 9)
        if tune in points:
            raise ValueError(f"{path} line {line} repeats tune {tune!r} V")
        for name in ("ccouple", "cfixed", "inductance", "resistance"):
            if not point[name] > 0:
                raise ValueError(f"{path} line {line} {name} {point[name]!r} is not positive")
        points[tune] = point
    return points


def measure(folder, tune):
    path = Path(folder) / f"lc_tran_{tune:.1f}.txt"
    time, tank = zerocross.read_trace(path, "v(tank)")
    _, channel = zerocross.read_trace(path, "v(chan)")
    result = zerocross.frequency(time, tank, settle_cycles=SETTLE_CYCLES, window_cycles=WINDOW_CYCLES)
    return (result.frequency_hz, swing(time, tank, result.window_start, result.window_end),
            swing(time, channel, result.window_start, result.window_end))


def predict(folder):
    """Transient, large-signal and small-signal frequencies at each tune point of the bench."""
    folder = Path(folder)
    table = largesignal.read_cv_table(folder / "lc_cv.txt", tune="vtune", channel="vnode", value="cchannel")
    points = read_points(folder / "lc_points.txt")
    tunes = sorted({tune for pair in PAIRS for tune in pair})
    missing = [tune for tune in tunes if tune not in points]
    if missing:
        raise ValueError(f"{folder / 'lc_points.txt'} has no row at tune {missing[0]!r} V")
    results = {}
    omega = 2 * math.pi * FREQUENCY
    for tune in tunes:
        point = points[tune]
        inductance, resistance = point["inductance"], point["resistance"]
        coupling, fixed = point["ccouple"], point["cfixed"]

        # small-signal tank capacitance from the admittance, less the inductor's branch
        inductor = -omega * inductance / (resistance ** 2 + (omega * inductance) ** 2)
        total = (point["btank"] - inductor) / omega
        row = table.row(tune)
        small = largesignal.average(table.channel, row, TAP, 0.0)
        rest = total - series(coupling, fixed + small)

        frequency, tank_swing, channel_swing = measure(folder, tune)
        large = largesignal.average(table.channel, row, TAP, channel_swing)
        results[tune] = {
            "transient": frequency,
            "large": resonance(inductance, resistance, rest + series(coupling, fixed + large)),
            "small": resonance(inductance, resistance, total),
            "tank_swing": tank_swing,
            "channel_swing": channel_swing,
        }
    return results


def gains(results):
    """Magnitude of each pair's gain, in Hz/V, for the transient and both predictions."""
    figures = {}
    for low, high in PAIRS:
        steps = {kind: (results[high][kind] - results[low][kind]) / (high - low)
                 for kind in ("transient", "large", "small")}
        if steps["transient"] * steps["large"] < 0:
            raise ValueError(f"from {low!r} to {high!r} V the transient tunes the other way from the prediction")
        figures[low] = {kind: abs(step) for kind, step in steps.items()}
    return figures


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    try:
        if arguments:
            raise ValueError("usage: python3 -m fringetank.analysis.prediction")
        folder = os.environ.get("SIGNOFF_DIR", ".")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        results = predict(folder)
        pairs = gains(results)
        figures = {}
        for low, gain in pairs.items():
            label = f"{low:.1f}".replace(".", "p")
            if not gain["transient"] > 0:
                raise ValueError(f"the transient gives no gain from {low!r} V")
            figures[f"gain_tran_{label}_mhz_v"] = gain["transient"] / 1e6
            figures[f"gain_large_{label}_mhz_v"] = gain["large"] / 1e6
            figures[f"gain_small_{label}_mhz_v"] = gain["small"] / 1e6
            figures[f"error_{label}_pct"] = 100 * (gain["large"] - gain["transient"]) / gain["transient"]
        figures["error_max_pct"] = max(abs(figures[f"error_{f'{low:.1f}'.replace('.', 'p')}_pct"]) for low in pairs)
        middle = pairs[PAIRS[1][0]]
        figures["snr_overestimate_db"] = fm.snr_overestimate_db(small_signal_gain=middle["small"],
                                                                large_signal_gain=middle["large"])
        figures["swing_tank_min_v"] = min(result["tank_swing"] for result in results.values())
        figures["swing_channel_max_v"] = max(result["channel_swing"] for result in results.values())
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # REPORT
    for tune, result in sorted(results.items()):
        print(f"tune {tune:g} V: transient {result['transient'] / 1e6:.6f} MHz, large-signal "
              f"{result['large'] / 1e6:.6f} MHz, small-signal {result['small'] / 1e6:.6f} MHz, "
              f"swing {result['tank_swing']:.4f} V at the tank and {result['channel_swing']:.4f} V "
              "at the channel", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
