"""Swing, supply current, device stress and junction bias of the VCO core's osc bench runs."""
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from fringetank.analysis import zerocross
from fringetank.analysis.steps import TableError, number
from fringetank.analysis.carriers import read_table as read_carriers

RUNS = ("osc_c0_t0p3", "osc_c0_t1p5", "osc_c7_t0p3", "osc_c7_t1p5")
RUN_NAME_CODE = re.compile(r"osc_c(\d)_t\d+p\d+")
CARRIER_CYCLES = 6  # the 50 ns window holds at least 8 cycles at 160 MHz
SUPPLIES = ("vvdd", "vvref")
DECK = "run.sp"
KIT_MOS = frozenset((
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
))
KIT_PREFIX = "sky130_fd_pr__"
GROUND = frozenset(("0", "gnd"))
STRESS_PAIRS = ("gs", "gd", "ds", "bs", "bd")
RUN_NAME = re.compile(r"[A-Za-z0-9_]+", re.ASCII)
NET_NAME = re.compile(r"[^\s(),=#]+", re.ASCII)
HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags", "no. variables", "no. points")


# RAW FILE
def header_lines(path, data):
    """Header lines of a raw file with their places, up to its Binary: or Values: line, and where data starts."""
    lines, start = [], 0
    while True:
        end = data.find(b"\n", start)
        if end < 0:
            raise TableError(f"{path} header ends without a Binary: line")
        where = f"{path} line {len(lines) + 1}"
        try:
            line = data[start:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise TableError(f"{where} is not text") from None
        lines.append((where, line))
        start = end + 1
        if line.strip().lower() in ("binary:", "values:"):
            return lines, start


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name in file order, time first."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None
    lines, start = header_lines(path, data)
    if lines[-1][1].strip().lower() == "values:":
        raise TableError(f"{path} is not binary")

    # FIELDS
    fields, at = {}, 0
    while True:
        where, line = lines[at]
        at += 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise TableError(f"{where} {line!r} is not a header field")
        if key == "binary":
            raise TableError(f"{path} has no Variables: list before its data")
        if key == "variables":
            if value.strip():
                raise TableError(f"{where} {line!r} has text after Variables:")
            break
        if key not in HEADER_KEYS:
            raise TableError(f"{where} {line!r} is not a header field of a raw file")
        if key in fields and key not in ("command", "option"):
            raise TableError(f"{where} repeats the {key!r} field")
        fields[key] = value.strip()
    count = whole(path, fields, "no. variables")
    points = whole(path, fields, "no. points")
    if "flags" not in fields:
        raise TableError(f"{path} header has no Flags: line")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise TableError(f"{path} holds complex data, real is needed")
    if "real" not in flags or set(flags) - {"real", "padded", "unpadded"}:
        raise TableError(f"{path} flags {fields['flags']!r} are not real data")

    # VARIABLES
    if len(lines) - at != count + 1:
        raise TableError(f"{path} lists {len(lines) - at - 1} variables before Binary:, "
                         f"No. Variables is {count}")
    names, seen = [], set()
    for where, line in lines[at:-1]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise TableError(f"{where} {line!r} is not variable {len(names)} of {count}")
        if parts[1] in seen:
            raise TableError(f"{where} names variable {parts[1]!r} again")
        if not names and parts[1:3] != ["time", "time"]:
            raise TableError(f"{where} first variable is {parts[1]!r} of type {parts[2]!r}, time is needed")
        names.append(parts[1])
        seen.add(parts[1])
    if not names:
        raise TableError(f"{path} header lists no variable")

    # DATA
    needed = count * points * 8
    if len(data) - start != needed:
        state = "is truncated" if len(data) - start < needed else "runs on past its data"
        raise TableError(f"{path} {state}: {len(data) - start} bytes of data, {count} variables of "
                         f"{points} points need {needed}")
    if points < 2:
        raise TableError(f"{path} has {points} points, the window needs at least 2")
    table = numpy.frombuffer(data, dtype="<f8", offset=start).reshape(points, count)
    if not numpy.isfinite(table).all():
        row, column = (int(index[0]) for index in numpy.nonzero(~numpy.isfinite(table)))
        raise TableError(f"{path} point {row} of {names[column]!r} is {float(table[row, column])!r}, not finite")
    time = table[:, 0]
    if not (numpy.diff(time) > 0).all():
        at = int(numpy.flatnonzero(numpy.diff(time) <= 0)[0]) + 1
        raise TableError(f"{path} time does not rise at point {at} "
                         f"({float(time[at])!r} after {float(time[at - 1])!r})")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def whole(path, fields, key):
    label = {"no. variables": "No. Variables", "no. points": "No. Points"}[key]
    if key not in fields:
        raise TableError(f"{path} header has no {label}: line")
    if not re.fullmatch(r"[0-9]+", fields[key], re.ASCII):
        raise TableError(f"{path} header {label}: {fields[key]!r} is not a count")
    return int(fields[key])


def node_voltage(vectors, net, path="raw file"):
    """Voltage of a flattened net, with ground as zero."""
    if net in GROUND:
        return numpy.zeros_like(vectors["time"])

    # ngspice 45 writes a node as v(name) in a raw file, even where its own vector is the bare
    # name, and a node inside an instance as its lowercase instance path and net (v(x1.xvar1.n)).
    name = f"v({net})"
    if name not in vectors:
        raise TableError(f"{path} has no vector {name}")
    return vectors[name]


def branch_current(vectors, source, path="raw file"):
    # ngspice writes i(name), or name#branch when keep#branch is set
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return vectors[name]
    raise TableError(f"{path} has no current vector i({source}) of supply source {source!r}")


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str  # hierarchical instance path
    model: str
    drain: str
    gate: str
    source: str
    body: str
    where: str

    @property
    def nfet(self):
        return "nfet" in self.model


@dataclass(frozen=True)
class Card:
    tokens: tuple
    where: str


def uncomment(text):
    quote = None
    for index, char in enumerate(text):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == ";" or text.startswith("//", index) \
                or char == "$" and index and (text[index - 1].isspace() or text[index - 1] == ","):
            return text[:index]
    return text


def split(text, where):
    """Fields of a card, with quoted or braced values kept whole and key = value joined."""
    fields, current, quote, depth = [], "", None, 0
    for char in text:
        if quote:
            current += char
            quote = None if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            current += char
            depth += 1
        elif char == "}":
            if not depth:
                raise TableError(f"{where} has a '}}' without its '{{'")
            current += char
            depth -= 1
        elif char.isspace() and not depth:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise TableError(f"{where} has an unclosed {quote or '{'}")
    if current:
        fields.append(current)

    joined = []
    for field in fields:
        if joined and (field.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += field
        else:
            joined.append(field)
    return joined


def read_cards(path, folder, title, reading=()):
    """Cards of a netlist file and of the included files inside folder, continuation lines joined."""
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise TableError(f"{path} is not a text netlist") from None

    # LINES
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if title and line_number == 1:
            continue
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = uncomment(line).strip()
        if line.startswith("+"):
            if not lines:
                raise TableError(f"{path} line {line_number} continues no card")
            lines[-1][1] += " " + line[1:]
        elif line:
            lines.append([line_number, line])

    # CARDS
    cards, control = [], False
    for line_number, line in lines:
        where = f"{path} line {line_number}"
        fields = split(line, where)
        keyword = fields[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".end":
            break
        elif keyword.startswith(".inc"):
            cards += included(fields, path, folder, where, reading)
        else:
            cards.append(Card(tuple(fields), where))
    if control:
        raise TableError(f"{path} has a .control block without its .endc")
    return cards


def included(fields, path, folder, where, reading):
    if len(fields) != 2:
        raise TableError(f"{where} {' '.join(fields)!r} does not name one file")
    name = fields[1].strip("'\"")
    target = (path.parent / name).resolve()
    if not target.is_file():
        raise TableError(f"{where} includes {name!r}, which is not a file")

    # Files outside the run folder are the kit's own, and their devices are not the design's.
    if not target.is_relative_to(folder.resolve()):
        return []
    if target in reading:
        raise TableError(f"{where} includes {name!r} inside itself")
    return read_cards(target, folder, False, (*reading, target))


def ports_of(fields):
    ports = []
    for field in fields:
        if "=" in field or field.lower() == "params:":
            break
        ports.append(field.lower())
    return ports


def read_netlist(folder, deck=DECK):
    """Every kit MOS of the deck ngspice ran and its included netlists, flattened from the top level."""
    folder = Path(folder)
    cards = read_cards(folder / deck, folder, True, ((folder / deck).resolve(),))

    # SUBCIRCUITS
    top, definitions, global_nets, inside = [], {}, set(), None
    for card in cards:
        keyword = card.tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise TableError(f"{card.where} defines a subcircuit inside {inside[0]!r}, "
                                 "nested definitions are not read")
            if len(card.tokens) < 2:
                raise TableError(f"{card.where} .subckt has no name")
            name = card.tokens[1].lower()
            if name in definitions:
                raise TableError(f"{card.where} defines subcircuit {name!r} again, first at {definitions[name][2]}")
            ports = ports_of(card.tokens[2:])
            if len(set(ports)) != len(ports):
                raise TableError(f"{card.where} subcircuit {name!r} repeats a port")
            inside = (name, ports, card.where, [])
        elif keyword == ".ends":
            if inside is None:
                raise TableError(f"{card.where} .ends closes no subcircuit")
            definitions[inside[0]] = inside[1:]
            inside = None
        elif keyword == ".global":
            global_nets.update(net.lower() for net in card.tokens[1:])
        elif inside is not None:
            inside[3].append(card)
        else:
            top.append(card)
    if inside is not None:
        raise TableError(f"{inside[2]} subcircuit {inside[0]!r} has no .ends")

    # FLATTEN
    devices, seen = [], {}

    def expand(body, prefix, ports, stack):
        def net(name):
            name = name.lower()
            if name in GROUND:
                return "0"
            if name in ports:
                return ports[name]
            if name in global_nets or not prefix:
                return name
            return f"{prefix}.{name}"

        for card in body:
            letter = card.tokens[0][0].lower()
            if letter == "m":
                raise TableError(f"{card.where} MOS element {card.tokens[0]!r} is not an instance of a kit device")
            if letter != "x":
                continue
            instance = card.tokens[0].lower()
            path = f"{prefix}.{instance}" if prefix else instance
            fields = ports_of(card.tokens[1:])
            if not fields:
                raise TableError(f"{card.where} instance {instance!r} names no subcircuit")
            model, nodes = fields[-1], fields[:-1]
            if model in KIT_MOS:
                if len(nodes) != 4:
                    raise TableError(f"{card.where} {model} instance {instance!r} has {len(nodes)} nodes, "
                                     "d g s b are needed")
                if path in seen:
                    raise TableError(f"{card.where} repeats instance {path!r}, first at {seen[path]}")
                seen[path] = card.where
                devices.append(Device(path, model, *(net(node) for node in nodes), card.where))
            elif model in definitions:
                formal, _, inner = definitions[model]
                if len(nodes) != len(formal):
                    raise TableError(f"{card.where} instance {instance!r} has {len(nodes)} nodes, "
                                     f"subcircuit {model!r} has {len(formal)} ports")
                if model in stack:
                    raise TableError(f"{card.where} subcircuit {model!r} holds an instance of itself")
                expand(inner, path, dict(zip(formal, (net(node) for node in nodes))), (*stack, model))
            elif model.startswith(KIT_PREFIX) and "fet" in model:
                raise TableError(f"{card.where} {model} of instance {instance!r} is not a MOS kind this check knows")
            elif not model.startswith(KIT_PREFIX):
                raise TableError(f"{card.where} instance {instance!r} of {model!r} has no .subckt definition")

    expand(top, "", {}, ())
    if not devices:
        raise TableError(f"{folder / deck} and its included netlists hold no MOS device of the kit")
    return devices


# FIGURES
def swing(vectors, net, path="raw file"):
    """Peak to peak of a net's voltage over the window."""
    value = node_voltage(vectors, net, path)
    return float(value.max() - value.min())


def supply_ma(vectors, sources, path="raw file", span=None):
    """Mean current drawn from the sources together over the window, or over span, in mA.

    The supply current carries the carrier, so a span of whole carrier cycles keeps a part
    cycle at the window's ends out of the mean.
    """
    time = vectors["time"]
    drawn = -sum(branch_current(vectors, source, path) for source in sources)
    if span is not None:
        start, end = span
        if not time[0] <= start < end <= time[-1]:
            raise TableError(f"{path}: span {span!r} lies outside the window")
        inside = (time > start) & (time < end)
        ends = numpy.interp([start, end], time, drawn)
        time = numpy.concatenate(([start], time[inside], [end]))
        drawn = numpy.concatenate(([ends[0]], drawn[inside], [ends[1]]))
    area = numpy.sum((drawn[1:] + drawn[:-1]) * numpy.diff(time)) / 2
    return float(area / (time[-1] - time[0]) * 1e3)


def terminals(vectors, device, path="raw file"):
    voltages = {}
    for letter, net in zip("dgsb", (device.drain, device.gate, device.source, device.body)):
        try:
            voltages[letter] = node_voltage(vectors, net, path)
        except TableError as error:
            raise TableError(f"{error}, the {letter} terminal of {device.name} ({device.where})") from None
    return voltages


def stress(vectors, device, path="raw file"):
    """Largest terminal voltage magnitude of a device over the window, and its pair."""
    voltages = terminals(vectors, device, path)
    worst = None
    for pair in STRESS_PAIRS:
        value = float(numpy.max(numpy.abs(voltages[pair[0]] - voltages[pair[1]])))
        if worst is None or value > worst[0]:
            worst = (value, pair)
    return worst


def forward(vectors, device, path="raw file"):
    """Largest forward bias of a device's body junctions over the window, and its pair."""
    voltages = terminals(vectors, device, path)
    pairs = ("bs", "bd") if device.nfet else ("sb", "db")
    worst = None
    for pair in pairs:
        value = float(numpy.max(voltages[pair[0]] - voltages[pair[1]]))
        if worst is None or value > worst[0]:
            worst = (value, pair)
    return worst


@dataclass(frozen=True)
class Finding:
    value: float
    run: str
    device: str = ""
    pair: str = ""


@dataclass(frozen=True)
class Result:
    swing: Finding
    supply: Finding
    stress: Finding
    forward: Finding
    runs: dict  # run: (swing in Vpp, supply in mA)


def judge(folder, runs=RUNS, tank="tank", supplies=SUPPLIES):
    """Least swing, greatest supply current, stress and forward bias over the runs in folder."""
    folder = Path(folder)
    if not runs:
        raise ValueError("no run to judge")
    if not supplies:
        raise ValueError("no supply source named")
    devices = read_netlist(folder)

    least = most = stressed = biased = None
    each = {}
    for run in runs:
        path = folder / f"{run}.raw"
        vectors = read_raw(path)
        found = Finding(swing(vectors, tank.lower(), path), run)
        each[run] = (found.value,)
        if least is None or found.value < least.value:
            least = found
        try:
            cycles = whole_cycles(vectors, tank.lower(), path)
            span = (cycles.window_start, cycles.window_end)
        except ValueError:
            span = None  # no carrier, so no carrier in the supply current either
        found = Finding(supply_ma(vectors, [source.lower() for source in supplies], path, span), run)
        each[run] += (found.value,)
        if most is None or found.value > most.value:
            most = found
        for device in devices:
            value, pair = stress(vectors, device, path)
            if stressed is None or value > stressed.value:
                stressed = Finding(value, run, device.name, pair)
            value, pair = forward(vectors, device, path)
            if biased is None or value > biased.value:
                biased = Finding(value, run, device.name, pair)
    return Result(swing=least, supply=most, stress=stressed, forward=biased, runs=each)


def whole_cycles(vectors, tank, path="raw file"):
    """Zero-crossing measurement of the tank over CARRIER_CYCLES cycles, halves within 0.1 percent."""
    time, value = vectors["time"], node_voltage(vectors, tank, path)
    return zerocross.frequency(time, value, settle_cycles=0, window_cycles=CARRIER_CYCLES, settle_ppm=1000.0)


def carrier(path, tank):
    """Carrier of a run from its saved window."""
    return whole_cycles(read_raw(path), tank, path).frequency_hz


def bench_inductor():
    """Corner, inductor tolerance and Q of the run, from signoff's environment."""
    corner, l_tol, q_l = (os.environ.get(name) for name in ("SIGNOFF_CORNER", "SIGNOFF_L_TOL", "SIGNOFF_Q_L"))
    if corner is None or q_l is None:
        raise ValueError("SIGNOFF_CORNER and SIGNOFF_Q_L are needed for the realised Q")
    if number(l_tol or "0") is None or number(q_l) is None:
        raise ValueError(f"SIGNOFF_L_TOL {l_tol!r} or SIGNOFF_Q_L {q_l!r} is not a number")
    return corner, number(l_tol or "0"), number(q_l)


def realised_q(carriers):
    """Q of the inductor at each run's own carrier, from the series resistor the table set."""
    if not carriers:
        return {}
    corner, l_tol, q_l = bench_inductor()
    table = read_carriers()
    quality = {}
    for run, frequency in carriers.items():
        match = RUN_NAME_CODE.fullmatch(run)
        if not match:
            raise ValueError(f"run {run!r} names no bank code, so its carrier has no table entry")
        code = int(match.group(1))
        key = (corner, l_tol, code)
        if key not in table:
            raise ValueError(f"benches/carriers.csv has no carrier for {key}")
        quality[run] = q_l * frequency / table[key]
    return quality


def names(text, option, pattern):
    items = text.split(",")
    if not all(pattern.fullmatch(item) for item in items):
        raise ValueError(f"{option} {text!r} is not a comma-separated list of names")
    if len(set(item.lower() for item in items)) != len(items):
        raise ValueError(f"{option} {text!r} repeats a name")
    return items


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: python3 -m fringetank.analysis.osc [--tank NET] [--supply A,B] [--runs RUN,RUN]"
    try:
        # ARGUMENTS
        options = {}
        while arguments:
            argument = arguments.pop(0)
            if argument not in ("--tank", "--supply", "--runs") or argument in options or not arguments:
                raise ValueError(usage)
            options[argument] = arguments.pop(0)
        tank = options.get("--tank", "tank")
        if not NET_NAME.fullmatch(tank) or tank.lower() in GROUND:
            raise ValueError(f"tank net {tank!r} is not a net name")
        supplies = names(options.get("--supply", ",".join(SUPPLIES)), "--supply", NET_NAME)
        for source in supplies:
            if not source.lower().startswith("v"):
                raise ValueError(f"supply {source!r} is not a voltage source")
        runs = names(options.get("--runs", ",".join(RUNS)), "--runs", RUN_NAME)
        folder = os.environ.get("SIGNOFF_DIR")
        if folder == "":
            raise ValueError("SIGNOFF_DIR is set but empty")
        folder = Path(folder) if folder is not None else Path.cwd()

        # FIGURES
        result = judge(folder, runs, tank, supplies)
        figures = {
            "swing_min_vpp": result.swing.value,
            "supply_max_ma": result.supply.value,
            "stress_max_v": result.stress.value,
            "forward_max_v": result.forward.value,
        }
        if not all(math.isfinite(value) for value in figures.values()):
            raise ValueError("a figure is not finite")
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # CARRIERS AND REALISED Q
    carriers = {}
    for run in runs:
        try:
            carriers[run] = carrier(folder / f"{run}.raw", tank.lower())
        except ValueError as error:
            print(f"{run}: no carrier, so no realised Q: {error}", file=sys.stderr)
    try:
        quality = realised_q(carriers)
    except ValueError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # REPORT
    stressed, biased = result.stress, result.forward
    print(f"stress {stressed.value:.6g} V as |V{stressed.pair}| of {stressed.device} in {stressed.run}, "
          f"forward {biased.value:.6g} V as V{biased.pair} of {biased.device} in {biased.run}, "
          f"least swing {result.swing.value:.6g} Vpp in {result.swing.run}, "
          f"greatest supply {result.supply.value:.6g} mA in {result.supply.run}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    for run, (swing_vpp, supply) in result.runs.items():
        print(f"swing_{run[4:]}_vpp = {swing_vpp!r}")
        print(f"supply_{run[4:]}_ma = {supply!r}")
    for run, value in carriers.items():
        print(f"carrier_{run[4:]}_mhz = {value / 1e6!r}")
    for run, value in quality.items():
        print(f"q_{run[4:]} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
