"""Varactor section study on the cvmap tables, for both arrangements of gate and channel."""
import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path

from fringetank.analysis import largesignal

CORNERS = ("tt", "ss_cold", "ff_hot")
TUNES = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
INDUCTANCE = 100e-9
STRESS_LIMIT = 1.95
FORWARD_LIMIT = 0.3
TAP_LIMIT = 1.6
TABLE_FINGERS = 12  # varactor_medium, the cell the cvmap bench measures

# Whole-tank capacitance at mid tune for the two ends of the bank, from the plan's first-cut
# sizing, and the tank's peak swing. The first cut gives 0.66 Vpp at code 7 and ss_cold. The
# reference current is about 1.9 times higher at ff_hot, and a tail slice switched with each bank
# bit holds code 0 near code 7, so the core must keep its swing between 0.66 and 1.5 Vpp.
TANKS = {"code 0": 4.9e-12, "code 7": 9.7e-12}
SWINGS = {"code 7": 0.33, "code 0": 0.75}
BODY = 0.0

# The sections' small-signal share of the tank at tt and 0.9 V of tune. At code 0 the tank holds
# 4.9 pF, of which C1 and C2 in series take 3.1 pF (6.2 pF each), the bank 0.60 pF (C(0) of the
# bank bench at tt), the tank pad 0.3 pF and M1 about 0.15 pF, which leaves about 0.75 pF.
TANK_BUDGET = 0.6e-12

COLUMNS = {"vtune": "cchannel", "tank": "cgate"}


@dataclass(frozen=True)
class Design:
    arrangement: str  # "vtune": gates on vtune, channels coupled; "tank": gates coupled, channels on vtune
    taps: tuple  # volts, one a section
    coupling: object  # farads, one for every section or a tuple of one a section
    fixed: object  # farads at the swinging node, likewise
    fingers: object = TABLE_FINGERS  # likewise

    def __post_init__(self):
        if self.arrangement not in COLUMNS:
            raise ValueError(f"arrangement {self.arrangement!r} is not one of {', '.join(map(repr, COLUMNS))}")

    def each(self, name):
        value = getattr(self, name)
        values = tuple(value) if isinstance(value, (tuple, list)) else (value,) * len(self.taps)
        if len(values) != len(self.taps):
            raise ValueError(f"{len(values)} values of {name} for {len(self.taps)} sections")
        return values


@dataclass(frozen=True)
class Case:
    corner: str
    code: str
    amplitude: float  # volts peak at the tank
    prediction: largesignal.Prediction
    small_signal: largesignal.Prediction
    stress: float
    forward: float


# TABLES
def read_tables(folder, arrangement):
    """The cvmap table of each study corner, from FOLDER/CORNER/cvmap_table.txt."""
    folder = Path(folder)
    if arrangement not in COLUMNS:
        raise ValueError(f"arrangement {arrangement!r} is not one of {', '.join(map(repr, COLUMNS))}")
    return {corner: largesignal.read_cv_table(folder / corner / "cvmap_table.txt", tune="vtune",
                                              channel="vnode", value=COLUMNS[arrangement])
            for corner in CORNERS}


def sections_of(design):
    return [largesignal.Section(tap, coupling, fixed, fingers / TABLE_FINGERS)
            for tap, coupling, fixed, fingers in zip(design.taps, design.each("coupling"), design.each("fixed"),
                                                     design.each("fingers"))]


# BOUNDS
def matched(design, amplitudes, tunes):
    if len(amplitudes) != len(design.taps):
        raise ValueError(f"{len(amplitudes)} rows of swings for {len(design.taps)} taps")
    for tap, swings in zip(design.taps, amplitudes):
        if len(swings) != len(tunes):
            raise ValueError(f"section at tap {tap!r} V has {len(swings)} swings for {len(tunes)} tune voltages")


def stress(design, amplitudes, tunes=TUNES):
    """Largest gate to channel voltage over the tune range and the swing's phase."""
    matched(design, amplitudes, tunes)
    worst = 0.0
    for tap, swings in zip(design.taps, amplitudes):
        for tune, swing in zip(tunes, swings):
            worst = max(worst, abs(tune - tap) + swing)
    return worst


def forward(design, amplitudes, tunes=TUNES):
    """Largest forward bias of a channel junction against the body (negative while reverse)."""
    matched(design, amplitudes, tunes)
    if design.arrangement == "tank":
        return BODY - min(tunes)
    return max(BODY - (tap - max(swings)) for tap, swings in zip(design.taps, amplitudes))


def step_point(table, tap):
    """Tune voltage at which a section on this tap is at its small-signal step, or None outside.

    The table is the channel's view (gates on vtune). Each tune row falls along the channel
    voltage where the channel leaves inversion. The steepest fall gives that edge, and the
    section's step is the tune voltage whose edge lies at the tap, interpolated between rows.
    A tap past the edge of the top row steps above the tune range, which a one-axis sweep at
    the body's level hides.
    """
    if len(table.tunes) < 2:
        raise ValueError(f"{table.source}: {len(table.tunes)} tune row, at least 2 are needed to place a step")
    edges = []
    for tune in table.tunes:
        row = table.row(tune)
        falls = [(row[k - 1] - row[k]) / (table.channel[k] - table.channel[k - 1]) for k in range(1, len(row))]
        if max(falls) <= 0:
            raise ValueError(f"{table.source}: tune row {tune!r} V does not fall along the channel")
        k = falls.index(max(falls)) + 1
        edges.append(float(table.channel[k] + table.channel[k - 1]) / 2)
    if any(high < low for low, high in zip(edges, edges[1:])):
        raise ValueError(f"{table.source}: the inversion edge does not rise with tune ({edges!r})")
    if not edges[0] <= tap <= edges[-1]:
        return None
    for k in range(1, len(edges)):
        if tap <= edges[k]:
            if edges[k] == edges[k - 1]:
                return table.tunes[k]
            share = (tap - edges[k - 1]) / (edges[k] - edges[k - 1])
            return table.tunes[k - 1] + share * (table.tunes[k] - table.tunes[k - 1])


def top_step(design, tables):
    """Step of the highest section at ss_cold, where the threshold is highest; None above the range."""
    return step_point(tables["ss_cold"], max(design.taps))


def tank_share(design, tables):
    """Small-signal capacitance the sections present to the tank at tt and 0.9 V of tune."""
    return sum(largesignal.section_capacitance(tables["tt"], section, 0.9, 0.0, True).capacitance
               for section in sections_of(design))


# CASES
def rest_of_tank(sections, tables, total):
    """Tank capacitance besides the sections, so that tt at 0.9 V and small signal gives total."""
    share = sum(largesignal.section_capacitance(tables["tt"], section, 0.9, 0.0, True).capacitance
                for section in sections)
    return total - share


def evaluate(design, tables, phases=4096):
    """Predicted curves and bounds at every study corner, bank end and swing."""
    cases = []
    sections = sections_of(design)
    for corner in CORNERS:
        table = tables[corner]
        for code, total in TANKS.items():
            rest = rest_of_tank(sections, tables, total)
            for amplitude in sorted(set(SWINGS.values())):
                keywords = dict(tank_amplitude=amplitude, fixed_capacitance=rest, inductance=INDUCTANCE)
                large = largesignal.predict(table, sections, TUNES, phases=phases, **keywords)
                small = largesignal.predict(table, sections, TUNES, small_signal=True, **keywords)
                cases.append(Case(corner, code, amplitude, large, small,
                                  stress(design, large.amplitudes), forward(design, large.amplitudes)))
    return cases


def worst(cases):
    ratio = max(cases, key=lambda case: case.prediction.gain_ratio)
    return ratio, max(case.stress for case in cases), max(case.forward for case in cases)


def feasible(design, cases):
    _, stress_max, forward_max = worst(cases)
    return stress_max <= STRESS_LIMIT and forward_max < FORWARD_LIMIT and max(design.taps) <= TAP_LIMIT


# SEARCH
def score(design, tables, phases=512, budget=None):
    """Worst gain ratio of a design inside every bound, or inf; budget None is TANK_BUDGET."""
    budget = TANK_BUDGET if budget is None else budget
    try:
        cases = evaluate(design, tables, phases)
    except ValueError:
        return math.inf, None
    ratio = worst(cases)[0].prediction.gain_ratio
    inside = design.arrangement != "vtune" or top_step(design, tables) is not None
    fits = tank_share(design, tables) <= budget
    return (ratio if feasible(design, cases) and inside and fits else math.inf), cases


def search(design, tables, steps=(0.1, 0.05), rounds=20, budget=None):
    """Coordinate descent on the taps, on a grid of 50 mV, from the given start."""
    best, _ = score(design, tables, budget=budget)
    for step in steps:
        for _ in range(rounds):
            moved = False
            for index, delta in itertools.product(range(len(design.taps)), (-step, step)):
                taps = list(design.taps)
                taps[index] = round(taps[index] + delta, 3)
                if taps[index] < 0 or taps != sorted(taps) or len(set(taps)) != len(taps):
                    continue
                trial = replace(design, taps=tuple(taps))
                value, _ = score(trial, tables, budget=budget)
                if value < best:
                    best, design, moved = value, trial, True
            if not moved:
                break
    return design, best


def even_taps(count, low, high):
    return tuple(round(low + (high - low) * k / (count - 1), 2) for k in range(count))


# CHOSEN DESIGN
PICO = 1e-12
CHOSEN = Design("vtune", (0.0, 0.35, 0.8), (0.35 * PICO, 0.3 * PICO, 0.3 * PICO), (0.4 * PICO, 0.1 * PICO, 0.1 * PICO),
                (12, 10, 10))
VREF = 0.8
LADDER_UNITS = 16  # 50 mV a unit from vss to vref
LADDER_UNIT_OHM = 1000.0
SETTLE_TARGET = 10e-9
MIM_F_PER_UM2 = 2.03e-15  # cap_mim_m3_1 at tt, from an ngspice AC run of a 20 by 20 um unit
FINGER_GATE_F = 503e-15 / TABLE_FINGERS  # cv.c_max_ff of varactor_medium at tt
DECOUPLING_RATIO = 10

STARTS = {
    "vtune": {3: (0.0, 0.4, 0.8), 4: (0.0, 0.25, 0.55, 0.8), 5: (0.0, 0.2, 0.4, 0.6, 0.8)},
    "tank": {3: (0.6, 1.1, 1.6), 4: (0.6, 0.95, 1.25, 1.6), 5: (0.6, 0.85, 1.1, 1.35, 1.6)},
}


def mid_gain(design, tables):
    """Least and greatest |f(1.0 V) - f(0.8 V)| / 0.2 V over the study's cases, in Hz/V."""
    gains = []
    sections = sections_of(design)
    for corner in CORNERS:
        for code, total in TANKS.items():
            rest = rest_of_tank(sections, tables, total)
            for amplitude in sorted(set(SWINGS.values())):
                curve = largesignal.predict(tables[corner], sections, (0.8, 1.0), tank_amplitude=amplitude,
                                            fixed_capacitance=rest, inductance=INDUCTANCE)
                gains.append((curve.gains[0], corner, code, amplitude))
    return min(gains), max(gains)


def ladder_resistance(tap):
    """Thevenin resistance of a ladder tap, in ohms."""
    below = round(tap / VREF * LADDER_UNITS)
    if not 0 <= below <= LADDER_UNITS or abs(below * VREF / LADDER_UNITS - tap) > 1e-9:
        raise ValueError(f"tap {tap!r} V is not on the ladder's {VREF / LADDER_UNITS!r} V grid")
    above = LADDER_UNITS - below
    return LADDER_UNIT_OHM * below * above / LADDER_UNITS


def bias_network(design, tables):
    """Bias resistor, time constant and tank loading of every section at tt."""
    rows = []
    for section, fingers in zip(sections_of(design), design.each("fingers")):
        small = largesignal.section_capacitance(tables["tt"], section, 0.9, 0.0, True)
        node = section.coupling + section.fixed + small.varactor
        source = ladder_resistance(section.tap)
        resistor = max(SETTLE_TARGET / node - source, 0.0)
        total = resistor + source
        rows.append({"tap": section.tap, "fingers": fingers, "coupling": section.coupling, "fixed": section.fixed,
                     "ratio": small.coupling_ratio, "resistor": resistor, "source": source,
                     "tau": total * node, "loading": largesignal.tank_loading(total, small.coupling_ratio)})
    return rows


def area(design):
    """MIM area and device count that the varactor adds, from the sizes of its parts."""
    fingers = sum(design.each("fingers"))
    channel = sum(design.each("coupling")) + sum(design.each("fixed"))
    decoupling = DECOUPLING_RATIO * fingers * FINGER_GATE_F
    return {"fingers": fingers, "channel_mim_um2": channel / MIM_F_PER_UM2,
            "decoupling_f": decoupling, "decoupling_mim_um2": 2 * decoupling / MIM_F_PER_UM2,
            "devices": fingers + 2 * len(design.taps)}


# REPORT
def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def comparison(tables):
    rows = []
    for arrangement, starts in STARTS.items():
        for count, taps in starts.items():
            start = Design(arrangement, taps, 0.3 * PICO, 0.1 * PICO, 10)
            design, value = search(start, tables[arrangement], budget=math.inf)
            cases = evaluate(design, tables[arrangement])
            case, stress_max, forward_max = worst(cases)
            rows.append((arrangement, count, ", ".join(f"{tap:.2f}" for tap in design.taps),
                         f"{case.prediction.gain_ratio:.2f}", f"{case.corner}, {case.code}, {case.amplitude:g} V",
                         f"{stress_max:.3f}", f"{forward_max:.3f}",
                         f"{tank_share(design, tables[arrangement]) / PICO:.3f}"))
    return rows


def plots(tables, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # C-V CURVES
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6))
    table_tt = tables["vtune"]["tt"]
    for tap, colour in zip(CHOSEN.taps[1:3], ("tab:blue", "tab:red")):
        small = [largesignal.average(table_tt.channel, table_tt.row(tune), tap, 0.0) * 1e15 for tune in table_tt.tunes]
        axes[0].plot(table_tt.tunes, small, color=colour, label=f"tap {tap:g} V, small signal")
        for amplitude, style in ((0.1, "--"), (0.3, ":")):
            large = [largesignal.average(table_tt.channel, table_tt.row(tune), tap, amplitude) * 1e15
                     for tune in table_tt.tunes]
            axes[0].plot(table_tt.tunes, large, style, color=colour, label=f"tap {tap:g} V, {amplitude:g} V peak")
    axes[0].set_xlabel("vtune (V)")
    axes[0].set_ylabel("channel capacitance, 12 fingers (fF)")
    axes[0].legend(fontsize=6)
    for corner, colour in zip(CORNERS, ("black", "tab:blue", "tab:red")):
        for code, style in (("code 0", "-"), ("code 7", "--")):
            sections = sections_of(CHOSEN)
            curve = largesignal.predict(tables["vtune"][corner], sections, TUNES, tank_amplitude=SWINGS[code],
                                        fixed_capacitance=rest_of_tank(sections, tables["vtune"], TANKS[code]),
                                        inductance=INDUCTANCE)
            axes[1].plot(TUNES, [f / 1e6 - curve.frequencies[0] / 1e6 for f in curve.frequencies], style,
                         color=colour, label=f"{corner}, {code}")
    axes[1].set_xlabel("vtune (V)")
    axes[1].set_ylabel("predicted carrier less its value at 0.3 V (MHz)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output / "varactor_sections.png", dpi=110)
    pyplot.close(figure)


def main(argv=None):
    import sys
    arguments = list(sys.argv[1:] if argv is None else argv)
    if len(arguments) != 2:
        print("usage: python3 -m fringetank.analysis.sections TABLES OUTPUT", file=sys.stderr)
        return 1
    folder, output = Path(arguments[0]), Path(arguments[1])
    try:
        tables = {arrangement: read_tables(folder, arrangement) for arrangement in COLUMNS}
        output.mkdir(parents=True, exist_ok=True)
        lines = [".. Generated by python3 -m fringetank.analysis.sections; do not edit.", ""]

        # ARRANGEMENTS
        lines += ["Arrangements", "------------", ""]
        lines += table(("gates on", "sections", "taps (V)", "worst ratio", "where", "stress (V)", "forward (V)",
                        "tank share (pF)"), comparison(tables))

        # CHOSEN CASES
        cases = evaluate(CHOSEN, tables["vtune"])
        rows = []
        for case in cases:
            rows.append((case.corner, case.code, f"{case.amplitude:g}",
                         " ".join(f"{gain / 1e6:.2f}" for gain in case.prediction.gains),
                         f"{case.prediction.gain_ratio:.3f}", f"{case.small_signal.gain_ratio:.3f}",
                         f"{case.stress:.3f}", f"{case.forward:.3f}",
                         " ".join(f"{max(swings):.3f}" for swings in case.prediction.amplitudes)))
        lines += ["Chosen design", "-------------", ""]
        lines += table(("corner", "tank", "swing (V)", "step gains (MHz/V)", "ratio", "small-signal ratio",
                        "stress (V)", "forward (V)", "channel swing (V)"), rows)
        (low, *where_low), (high, *where_high) = mid_gain(CHOSEN, tables["vtune"])
        lines += [f"Mid-tune gain: {low / 1e6:.3f} MHz/V ({where_low[0]}, {where_low[1]}, {where_low[2]:g} V) "
                  f"to {high / 1e6:.3f} MHz/V ({where_high[0]}, {where_high[1]}, {where_high[2]:g} V).", ""]

        # SECTIONS
        rows = []
        for row in bias_network(CHOSEN, tables["vtune"]):
            steps = [step_point(tables["vtune"][corner], row["tap"]) for corner in CORNERS]
            rows.append((f"{row['tap']:.2f}", row["fingers"], f"{row['coupling'] / PICO:.2f}",
                         f"{row['fixed'] / PICO:.2f}", f"{row['ratio']:.3f}",
                         " ".join("above" if step is None else f"{step:.3f}" for step in steps),
                         f"{row['resistor'] / 1e3:.2f}", f"{row['source'] / 1e3:.2f}", f"{row['tau'] * 1e9:.1f}",
                         f"{row['loading'] / 1e3:.1f}"))
        lines += ["Sections", "--------", ""]
        lines += table(("tap (V)", "fingers", "Cc (pF)", "Cf (pF)", "k at 0.9 V", "step, tt ss_cold ff_hot (V)",
                        "R (kOhm)", "tap source (kOhm)", "tau (ns)", "tank load (kOhm)"), rows)
        loads = [row["loading"] for row in bias_network(CHOSEN, tables["vtune"])]
        parts = area(CHOSEN)
        lines += [f"The bias paths together load the tank with {1 / sum(1 / load for load in loads) / 1e3:.1f} kOhm.",
                  f"The sections present {tank_share(CHOSEN, tables['vtune']) / PICO:.3f} pF to the tank at tt and "
                  f"0.9 V of tune, against a budget of {TANK_BUDGET / PICO:.2f} pF.",
                  f"The varactor has {parts['fingers']} fingers and {parts['devices']} MOS devices with the end "
                  f"dummies, {parts['channel_mim_um2']:.0f} um2 of coupling and fixed MIM, and "
                  f"{parts['decoupling_f'] / PICO:.1f} pF of decoupling on each of vtune and vbody "
                  f"({parts['decoupling_mim_um2']:.0f} um2 for both).", ""]
        (output / "varactor_sections_tables.rst").write_text("\n".join(lines))
        plots(tables, output)
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
