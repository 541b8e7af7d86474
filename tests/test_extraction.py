import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy
import pytest

from fringetank import extraction, library
from fringetank.extraction import ExtractionError
from fringetank.tech import sky130

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extraction"
MOS = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = "sky130_fd_pr__res_xhigh_po_0p35"


def parsed(text):
    """Ports, devices, resistors and capacitors (in fF) of a written netlist."""
    devices, resistors, caps, ports = {}, [], defaultdict(float), None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0]] = (nodes[:-1], nodes[-1], {key: float(value) for key, value in params.items()})
        elif words[0][0] == "R":
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0][0] == "C":
            caps[tuple(sorted(words[1:3]))] += extraction.number(words[3], "test") * 1e15
    return ports, devices, resistors, caps


def reduced(name, ports, **options):
    rc = CASES / f"{name}.rc.spice"
    result = extraction.reduce(CASES / f"{name}.c.spice", ports, rc if rc.is_file() else None, **options)
    return result, parsed(result.text)


def bodies(devices):
    """Resistor bodies as (ends in name order, body net, length)."""
    return sorted((tuple(sorted(nodes[:2])), nodes[2], params["l"])
                  for nodes, model, params in devices.values() if model == UNIT)


def effective(resistors, first, second):
    """Resistance between two nodes of a resistor list, solved on its own."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        matrix[[i, j], [i, j]] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    current = numpy.zeros(len(nodes))
    current[index[first]], current[index[second]] = 1.0, -1.0
    keep = [position for position in range(len(nodes)) if position != index[second]]
    potential = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
    return potential[keep.index(index[first])]


# FINGERS
def test_fingers_merge_with_drain_and_source_exchanged():
    result, (_, devices, _, _) = reduced("fingers", ["d", "g", "s", "vss", "top"])
    nodes, model, params = devices["X0"]
    assert (nodes, model) == (["d", "g", "s", "vss"], MOS)
    assert params["m"] == params["mult"] == 3
    assert params["ad"] == pytest.approx(0.4) and params["as"] == pytest.approx(0.8)
    assert params["pd"] == pytest.approx(2.0) and params["ps"] == pytest.approx(4.0)
    assert params["w"] == 5 and params["l"] == 0.15


def test_finger_just_wider_or_on_another_gate_stays_apart():
    _, (_, devices, _, _) = reduced("fingers", ["d", "g", "s", "vss", "top"])
    assert devices["X3"][2]["w"] == pytest.approx(5.000001) and "m" not in devices["X3"][2]
    assert devices["X4"][0] == ["d", "top", "s", "vss"] and "m" not in devices["X4"][2]


def test_parallel_mims_merge_with_m_only():
    _, (_, devices, _, _) = reduced("fingers", ["d", "g", "s", "vss", "top"])
    assert devices["X5"][0] == ["top", "d"]
    assert devices["X5"][2]["m"] == 2 and "mult" not in devices["X5"][2]
    # plates the other way round, and a unit just wider, are no parallel units
    assert "m" not in devices["X7"][2] and "m" not in devices["X8"][2]
    assert len(devices) == 6


def test_substrate_is_written_as_vss():
    _, (_, _, _, caps) = reduced("fingers", ["d", "g", "s", "vss", "top"])
    assert caps[("g", "vss")] == pytest.approx(1)
    assert not any("SUB" in pair for pair in caps)


def test_reference_merges_nothing():
    result, (_, devices, _, caps) = reduced("fingers", ["d", "g", "s", "vss", "top"], reference=True)
    assert len(devices) == 9 and not any("m" in params for _, _, params in devices.values())
    assert result.capacitance == pytest.approx(3.5)


# CHAINS
def test_three_units_join_with_their_inner_capacitance_moved():
    result, (ports, devices, _, caps) = reduced("chain", ["a", "b", "vss"])
    assert ports == ["a", "b", "vss"]
    assert len(devices) == 1 and bodies(devices) == [(("a", "b"), "vss", 105.0)]
    # n1 sits a third of the way from a, n2 two thirds
    assert caps[("a", "vss")] == pytest.approx(5)
    assert caps[("b", "vss")] == pytest.approx(5)
    # the coupling inside the joined body goes whole between its ends
    assert caps[("a", "b")] == pytest.approx(0.5)
    assert result.capacitance == pytest.approx(10.5) and result.shorted == 0.0


def test_tap_on_an_inner_node_ends_the_chain():
    _, (_, devices, _, caps) = reduced("tapped", ["a", "b", "vss"])
    assert bodies(devices) == [(("a", "n2"), "vss", 70.0), (("b", "n2"), "vss", 35.0)]
    assert caps[("a", "vss")] == pytest.approx(1.5)
    assert caps[("n2", "vss")] == pytest.approx(7.5)


def test_unit_on_an_apart_net_stays_a_body_of_its_own():
    _, (_, devices, _, caps) = reduced("pullup", ["mid", "top", "vss"], apart=["d"])
    assert bodies(devices) == [(("d", "p2"), "vss", 35.0), (("mid", "p2"), "vss", 70.0)]
    assert caps[("mid", "vss")] == pytest.approx(1)
    assert caps[("p2", "vss")] == pytest.approx(5)
    assert caps[("d", "vss")] == pytest.approx(0.6)


def test_without_apart_the_whole_pullup_joins():
    _, (_, devices, _, caps) = reduced("pullup", ["mid", "top", "vss"])
    assert bodies(devices) == [(("d", "mid"), "vss", 105.0)]
    assert caps[("d", "vss")] == pytest.approx(0.6 + 2 / 3 + 8 / 3)


# KRON REDUCTION
LADDER = ["w", "u", "v", "q", "vss"]


def test_ladder_reduces_to_its_hand_computed_resistance():
    _, (_, devices, resistors, caps) = reduced("ladder", LADDER, keep=["w"])
    terminal = devices["X1"][0][0]
    assert [{a, b} for a, b, _ in resistors] == [{"w", terminal}]
    # 1 + (2 + 1) || 3
    assert resistors[0][2] == pytest.approx(2.5)
    # DC weights on the port: 0.6 at w.n0 and 0.2 at w.n1
    assert caps[("vss", "w")] == pytest.approx(2.8)
    assert caps[tuple(sorted((terminal, "vss")))] == pytest.approx(3.2)


def test_mesh_reduction_keeps_the_resistances_of_the_unreduced_network():
    result, (_, devices, resistors, caps) = reduced("ladder", LADDER, keep=["u", "w"])
    reference, (_, full_devices, full, full_caps) = reduced("ladder", LADDER, keep=["u", "w"], reference=True)
    assert len(full) == 12 and len(resistors) < len(full)
    resistors = [item for item in resistors if item[0].startswith("u")]
    full = [item for item in full if item[0].startswith("u")]
    pairs = [("X2", "X3"), ("X2", "X4"), ("X3", "X4")]
    assert len(resistors) == 6 and result.change == 0.0
    for first, second in pairs:
        ours = effective(resistors, devices[first][0][0], devices[second][0][0])
        theirs = effective(full, full_devices[first][0][0], full_devices[second][0][0])
        assert ours == pytest.approx(theirs, rel=1e-8)
    for name in ("X2", "X3", "X4"):
        ours = effective(resistors, "u", devices[name][0][0])
        assert ours == pytest.approx(effective(full, "u", full_devices[name][0][0]), rel=1e-8)
    assert result.capacitance == pytest.approx(reference.capacitance) == pytest.approx(19)
    assert sum(caps.values()) == pytest.approx(sum(full_caps.values()))


def test_resistor_just_over_the_pruning_limit_stays():
    _, (_, devices, resistors, _) = reduced("ladder", LADDER, keep=["v"])
    assert len(resistors) == 3
    assert min(ohms for _, _, ohms in resistors) == pytest.approx(1.0)


def test_resistor_just_under_the_pruning_limit_goes():
    result, (_, devices, resistors, _) = reduced("ladder", LADDER, keep=["q"])
    assert sorted(ohms for _, _, ohms in resistors) == pytest.approx([1.0, 1.0])
    # the dropped 2010 ohm side moved the far terminal's resistance by its own share
    assert result.change == pytest.approx(2 / 2010, rel=1e-3)


def test_other_nets_keep_no_resistor():
    _, (_, devices, resistors, _) = reduced("ladder", LADDER, keep=["w"])
    assert devices["X2"][0] == ["u", "vss"]
    assert all(a.startswith("w") and b.startswith("w") for a, b, _ in resistors)


# REFUSED INPUT
def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ExtractionError, match="no netlist file"):
        extraction.reduce(tmp_path / "absent.c.spice", ["a"])


def test_garbled_line_is_refused():
    with pytest.raises(ExtractionError, match=r"garbled.c.spice:4: cannot read 'Q0 a b vss npn'"):
        extraction.reduce(CASES / "garbled.c.spice", ["a", "b", "vss"])


@pytest.mark.parametrize("line, says", [
    ("C9 a vss 1.5ff", "is not a number"),
    ("X9 a vss nokit l=1", "nokit is not a kit device"),
    ("X9 a b vss sky130_fd_pr__nfet_01v8 w=1 l=1", "takes 4 nodes, not 3"),
    ("X9 a b l=1 vss sky130_fd_pr__res_xhigh_po_0p35", "a node after the parameters"),
])
def test_garbled_element_is_refused(tmp_path, line, says):
    text = (CASES / "chain.c.spice").read_text().replace(".ends", f"{line}\n.ends")
    (tmp_path / "bad.c.spice").write_text(text)
    with pytest.raises(ExtractionError, match=says):
        extraction.reduce(tmp_path / "bad.c.spice", ["a", "b", "vss"])


def test_netlist_without_ends_is_refused(tmp_path):
    (tmp_path / "open.c.spice").write_text((CASES / "chain.c.spice").read_text().replace(".ends", ""))
    with pytest.raises(ExtractionError, match="no .ends"):
        extraction.reduce(tmp_path / "open.c.spice", ["a", "b", "vss"])


def test_missing_port_is_refused():
    with pytest.raises(ExtractionError, match="port.s. c not found"):
        extraction.reduce(CASES / "chain.c.spice", ["a", "b", "c", "vss"])


def test_missing_keep_or_apart_net_is_refused():
    with pytest.raises(ExtractionError, match="keep net.s. x not found"):
        extraction.reduce(CASES / "ladder.c.spice", LADDER, CASES / "ladder.rc.spice", keep=["w", "x"])
    with pytest.raises(ExtractionError, match="apart net.s. y not found"):
        extraction.reduce(CASES / "pullup.c.spice", ["mid", "top", "vss"], apart=["y"])


def test_keep_without_rc_netlist_is_refused():
    with pytest.raises(ExtractionError, match="need the rc netlist"):
        extraction.reduce(CASES / "ladder.c.spice", LADDER, keep=["w"])


def test_ground_that_is_no_port_is_refused():
    with pytest.raises(ExtractionError, match="no port"):
        extraction.reduce(CASES / "chain.c.spice", ["a", "b"])


def test_broken_mesh_is_refused(tmp_path):
    text = (CASES / "ladder.rc.spice").read_text().replace("R2 w.n1 w.t0 1\n", "").replace("R3 w.n0 w.t0 3\n", "")
    (tmp_path / "ladder.rc.spice").write_text(text)
    with pytest.raises(ExtractionError, match="net w: its resistor mesh is in 2 pieces"):
        extraction.reduce(CASES / "ladder.c.spice", LADDER, tmp_path / "ladder.rc.spice", keep=["w"])


# COMMAND LINE
def test_command_line_writes_the_schematic_port_order(tmp_path):
    out = tmp_path / "pullup.spice"
    result = subprocess.run([sys.executable, "-m", "fringetank.extraction", "reduce", str(CASES / "pullup.c.spice"),
                             "--schematic", str(CASES / "pullup.schematic.spice"), "--apart", "d", "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("* pullup: generated by fringetank.extraction (reduced) from pullup.c.spice")
    assert ".subckt pullup vss top mid" in text.splitlines()


def test_command_line_fails_on_a_missing_port(tmp_path, capsys):
    schematic = tmp_path / "wide.spice"
    schematic.write_text(".subckt pullup vss top mid extra\n.ends\n")
    status = extraction.main(["reduce", str(CASES / "pullup.c.spice"), "--schematic", str(schematic),
                              "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert "port(s) extra not found" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# MAGIC SCRIPT
def test_script_modes():
    c = extraction.script("cell.gds", "cell", "c", {"c": "cell.c.spice"})
    rc = extraction.script("cell.gds", "cell", "rc", {"c": "cell.c.spice", "rc": "cell.rc.spice"},
                           labels=[("d0", "m2", 1.5, 2.0)])
    for text in (c, rc):
        assert "extract style ngspice()" in text and "ext2spice cthresh 0" in text
        assert "ext2spice -o {cell.c.spice} {cell}" in text
    assert "extresist" not in c.replace("ext2spice extresist off", "")
    assert "extresist all" in rc and "ext2spice extresist on" in rc
    assert "box 1.5um 2.0um 1.5um 2.0um\nlabel {d0} c m2" in rc
    with pytest.raises(ExtractionError, match="mode 'r'"):
        extraction.script("cell.gds", "cell", "r", {})
    with pytest.raises(ExtractionError, match="no net, layer and place"):
        extraction.script("cell.gds", "cell", "c", {"c": "cell.c.spice"}, labels=[("d0", "m2", "left", 2.0)])


def test_extract_refuses_a_missing_gds(tmp_path):
    with pytest.raises(ExtractionError, match="no GDS file"):
        extraction.extract(tmp_path / "absent.gds", "cell", "c", tmp_path)


def test_extract_refuses_a_cell_the_gds_lacks(built, tmp_path):
    with pytest.raises(ExtractionError, match="Magic failed"):
        extraction.extract(built / "gds" / "capbank_small.gds", "nokit_cell", "c", tmp_path)


# CAPBANK_MEDIUM
CELL = "capbank_medium"
DRAINS = ["d0", "d1", "d2"]
KEEP = ["top", "vss", *DRAINS]


def drain_labels():
    """A metal2 label at the middle of each switch row's drain bar, which the cell leaves unnamed."""
    cell = library.build(CELL)
    labels = []
    for bit, instance in enumerate(cell.instances):
        x0, y0, x1, y1 = instance.cell.params["bars"]["top"]
        labels.append((f"d{bit}", "m2", (instance.dx + (x0 + x1) / 2) / 1000, (instance.dy + (y0 + y1) / 2) / 1000))
    return labels


@pytest.fixture(scope="module")
def capbank(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extraction")
    paths = extraction.extract(built / "gds" / f"{CELL}.gds", CELL, "rc", folder, drain_labels())
    ports = extraction.schematic_ports(built / "spice" / f"{CELL}.spice", CELL)
    return paths, ports, built / "spice" / f"{CELL}.spice", folder


def raw_capacitance(path):
    netlist = extraction.read_netlist(path)
    return sum(item.value for item in netlist.elements if item.kind == "C") * 1e15


def net_capacitance(caps, net):
    return sum(value for pair, value in caps.items() if net in pair)


def lvs(netlist_text, schematic, folder, name):
    """netgen's verdict on a written netlist against the schematic, wire parasitics left out."""
    ports, devices, resistors, _ = parsed(netlist_text)
    joins = {}

    def root(node):
        while joins.get(node, node) != node:
            node = joins[node]
        return node

    for first, second, _ in resistors:
        if root(first) != root(second):
            joins[root(second)] = root(first)
    # a port names its whole class
    for port in ports:
        top = root(port)
        if top != port:
            joins[top] = port
            joins[port] = port
    lines = [f".subckt {CELL} {' '.join(ports)}"]
    for device, (nodes, model, params) in devices.items():
        values = " ".join(f"{key}={value:g}" for key, value in params.items())
        lines.append(f"{device} {' '.join(root(node) for node in nodes)} {model} {values}")
    lines.append(".ends")
    layout = folder / f"{name}.lvs.spice"
    layout.write_text("\n".join(lines) + "\n")
    setup = sky130.pdk_root() / sky130.KIT / "libs.tech" / "netgen" / f"{sky130.KIT}_setup.tcl"
    report = folder / f"{name}.lvs.out"
    result = subprocess.run(["netgen", "-batch", "lvs", f"{layout} {CELL}", f"{schematic} {CELL}", str(setup),
                             str(report)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return report.read_text()


def series_sums_agree(report):
    """Every property error of netgen is a series resistor network whose lengths add up alike."""
    blocks = re.findall(r"Circuit 1 instance (\S+) network:\n(.*?)Circuit 2 instance (\S+) network:\n(.*?)(?=\n\S|\Z)",
                        report, re.DOTALL)
    errors = report.count("does not match Circuit 1")
    sums = []
    for first, mine, second, theirs in blocks:
        if UNIT not in first or UNIT not in second:
            return False
        ours = sum(float(value) for value in re.findall(r"\bl = ([0-9.eE+-]+)", mine))
        other = sum(float(value) for value in re.findall(r"\bL = ([0-9.eE+-]+)", theirs))
        sums.append(abs(ours - other) <= 0.01 * other)
    return len(sums) == errors and all(sums)


def test_capbank_c_reduction_keeps_magic_capacitance(capbank):
    paths, ports, _, _ = capbank
    result = extraction.reduce(paths["c"], ports, apart=DRAINS)
    raw = raw_capacitance(paths["c"])
    assert result.capacitance + result.shorted == pytest.approx(raw, rel=1e-9)
    assert result.capacitance > 0.98 * raw


@pytest.mark.xfail(strict=True, reason="the joined chains short 8.9 fF of Magic's 747 fF (1.19 %): the vss share "
                   "of the gate dividers' inner capacitance to vss (5.7 fF) and the inner nodes' couplings to their "
                   "own chain's ends (3.2 fF) land on one node")
def test_capbank_c_reduction_within_one_percent_of_magic_capacitance(capbank):
    paths, ports, _, _ = capbank
    result = extraction.reduce(paths["c"], ports, apart=DRAINS)
    assert result.capacitance == pytest.approx(raw_capacitance(paths["c"]), rel=0.01)


def test_capbank_drains_keep_their_capacitance(capbank):
    paths, ports, _, _ = capbank
    _, _, _, ours = parsed(extraction.reduce(paths["c"], ports, apart=DRAINS).text)
    _, _, _, magic = parsed(extraction.reduce(paths["c"], ports, reference=True).text)
    for drain in DRAINS:
        assert net_capacitance(ours, drain) == pytest.approx(net_capacitance(magic, drain), abs=0.5)


def test_capbank_c_reduction_matches_the_schematic(capbank):
    paths, ports, schematic, folder = capbank
    joined = lvs(extraction.reduce(paths["c"], ports).text, schematic, folder, "joined")
    assert "Circuits match uniquely." in joined and "Property errors" not in joined
    reference = lvs(extraction.reduce(paths["c"], ports, reference=True).text, schematic, folder, "reference")
    assert "Circuits match uniquely." in reference and "Property errors" not in reference
    # netgen compares a chain cut at the drain unit by its parts, so only their sums are held
    apart = lvs(extraction.reduce(paths["c"], ports, apart=DRAINS).text, schematic, folder, "apart")
    assert "Circuits match uniquely." in apart and series_sums_agree(apart)


def test_capbank_merges_every_finger(capbank):
    paths, ports, _, _ = capbank
    _, devices, _, _ = parsed(extraction.reduce(paths["c"], ports, apart=DRAINS).text)
    switches = sorted(params["m"] for nodes, model, params in devices.values()
                      if model == MOS and nodes[0] != nodes[2])
    assert switches == [24, 48, 96]
    assert all(params.get("mult") == params.get("m") for _, model, params in devices.values() if model == MOS)
    mims = sorted(params.get("m", 1) for nodes, model, params in devices.values() if model == MIM and "top" in nodes)
    assert mims == [1, 2, 4]


def test_capbank_rc_reduction(capbank):
    paths, ports, schematic, folder = capbank
    c = extraction.reduce(paths["c"], ports, apart=DRAINS)
    result = extraction.reduce(paths["c"], ports, paths["rc"], keep=KEEP, apart=DRAINS)
    reference = extraction.reduce(paths["c"], ports, paths["rc"], keep=KEEP, reference=True)
    raw = raw_capacitance(paths["c"])
    assert result.capacitance + result.shorted == pytest.approx(raw, rel=1e-9)
    assert reference.capacitance == pytest.approx(raw, rel=1e-9)
    assert result.change < 0.01
    _, devices, resistors, caps = parsed(result.text)
    counts = defaultdict(int)
    for first, _, _ in resistors:
        counts[first.rsplit("_", 1)[0]] += 1
    assert all(counts[net] <= 6 for net in ["top", *DRAINS])
    assert len(resistors) < reference.resistors / 10
    plain = parsed(c.text)[3]
    for drain in DRAINS:
        on_drain = sum(value for pair, value in caps.items()
                       if any(node == drain or node.startswith(f"{drain}_") for node in pair))
        assert on_drain == pytest.approx(net_capacitance(plain, drain), abs=0.5)
    report = lvs(result.text, schematic, folder, "rc")
    assert "Circuits match uniquely." in report and series_sums_agree(report)


# SIZES FROM THE C NETLIST
def test_sizes_come_from_the_c_netlist():
    # the merged fingers carry the c netlist's total source area, 1.885 over two fingers
    result = extraction.reduce(CASES / "areas.c.spice", ["g", "ch", "b", "vss"], CASES / "areas.rc.spice",
                               keep=["ch"])
    line = next(line for line in result.text.splitlines() if line.startswith("X"))
    assert "as=0.9425" in line and "m=2 mult=2" in line


def test_device_without_twin_refused():
    with pytest.raises(extraction.ExtractionError, match="has no twin"):
        extraction.reduce(CASES / "areas.c.spice", ["g", "ch", "b", "vss"], CASES / "areas.wrong.rc.spice",
                          keep=["ch"])
