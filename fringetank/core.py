"""The VCO core's schematic, built from the library's primitives with the core's own parameters."""
import math

from fringetank.cell import Cell, Device
from fringetank.primitives.capbank import capbank
from fringetank.primitives.mirror import mirror
from fringetank.primitives.trim import trim
from fringetank.primitives.varactor import varactor

PORTS = ["vdd", "vss", "tank", "source", "vtune", "vref", "vbody",
         "bank[0]", "bank[1]", "bank[2]", "trim[0]", "trim[1]", "trim[2]"]

PARAMETERS = {
    # M1 and the cascode, nfet_01v8 fingers, each in its own deep n-well with its body on its source
    "m1_w": 5.0, "m1_l": 0.15, "m1_fingers": 20,
    # res_xhigh_po_5p73 in series with M1's gate, about 250 Ohm: it damps the oscillation of the
    # die supply's bond wire with the well and wire capacitance on vdd near 4 GHz
    "gate_stopper_l": 0.62,
    "cascode_w": 5.0, "cascode_l": 0.15, "cascode_fingers": 4,
    "cascode_divider": (3, 5),  # res_xhigh_po_0p35 units of L 35 um, vdd to the gate to vss

    # reference and tail
    "mirror_w": 6.0, "mirror_l": 5.0, "tail_ratio": 8,
    "slices": (1, 1, 2),  # mirror units (four fingers each) that bank[0], bank[1] and bank[2] add
    "slice_switch_fingers": 2,
    # the core's trim string draws each segment as one body; its top segment is the fixed unit between
    # vdd and the string joined with the string's own top unit
    "trim_l": 2.5, "trim_switch_fingers": 8, "trim_top_units": 2,

    # coarse bank
    "bank_unit": 18.5, "bank_switch_fingers": 24,

    # varactor sections, one entry a section: the design that the section study chose
    # (doc/varactor_sections.rst; tests/test_core.py holds these equal to the study's result)
    "section_taps": (0, 7, 16),  # ladder units under each section's tap: 0, 0.35 and 0.8 V
    "section_fingers": (12, 10, 10),
    "coupling_sides": (13.0, 12.0, 12.0),  # um of the square cap_mim_m3_1 from the tank to each channel
    "fixed_sides": (14.0, 7.0, 7.0),  # um of the square cap_mim_m3_1 from each channel to vss
    # res_xhigh_po_0p35 lengths in um of the bias resistors that doc/varactor_sections.rst gives
    # (7.0, 9.5 and 20.0 kOhm)
    "bias_lengths": (0.97, 1.315, 2.74),
    "ladder_units": 16,  # from vss to vref, 50 mV a unit at the 0.8 V reference
    "ladder_unit_l": 0.7,  # um of res_xhigh_po_1p41 for each ladder unit (about 1 kOhm)
    # MIM units on each of vtune and vbody, half of them cap_mim_m3_2 stacked over the other half
    "decoupling_unit": 30.0, "decoupling_units": 8,
}


MIM_F_PER_UM2 = 2e-15  # cap_mim_m3_1's area capacitance in the kit's model
MIM_GROWTH = 0.15  # um the model adds to each side


def mim_side(capacitance):
    """Side in um, on a 0.5 um grid, of a square cap_mim_m3_1 of about the given capacitance."""
    return round(2 * (math.sqrt(capacitance / MIM_F_PER_UM2) - MIM_GROWTH)) / 2


def sections(p):
    """Ladder tap, fingers, MIM sides and bias length of each varactor section, from the core's parameters."""
    names = ("section_taps", "section_fingers", "coupling_sides", "fixed_sides", "bias_lengths")
    counts = {name: len(p[name]) for name in names}
    if len(set(counts.values())) != 1:
        raise ValueError("the varactor sections' parameters give unequal counts: "
                         + ", ".join(f"{count} {name}" for name, count in counts.items()))
    for tap in p["section_taps"]:
        if not 0 <= tap <= p["ladder_units"]:
            raise ValueError(f"section tap {tap} is not on the ladder's {p['ladder_units']} units")
    return list(zip(*(p[name] for name in names)))


def nfet(name, drain, gate, source, body, w, l, fingers):
    return Device(name, "nfet_01v8", {"D": drain, "G": gate, "S": source, "B": body},
                  {"W": w, "L": l, "nf": 1, "mult": fingers})


def resistor(name, model, top, bottom, body, length):
    return Device(name, model, {"P": top, "M": bottom, "B": body}, {"L": length, "mult": 1})


def mim(name, top, bottom, side, units=1):
    return Device(name, "cap_mim_m3_1", {"c0": top, "c1": bottom}, {"W": side, "L": side, "MF": units})


def parameters(changes):
    """The core's parameters with the changes given, which must all be known."""
    unknown = sorted(set(changes) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"unknown core parameters {unknown}")
    return dict(PARAMETERS, **changes)


def vco_core(name="vco_core", **changes):
    """The Colpitts core: M1, cascode tail with bank slices, trim reference, bank and varactor."""
    p = parameters(changes)
    cell = Cell(name, ports=list(PORTS), params=p)

    # M1 behind its gate stopper
    cell.devices.append(resistor("RGATE", "res_xhigh_po_5p73", "tank", "gate", "vss", p["gate_stopper_l"]))
    cell.devices.append(nfet("M1", "vdd", "gate", "source", "source", p["m1_w"], p["m1_l"], p["m1_fingers"]))

    # REFERENCE
    string = trim(f"{name}_trim", l=p["trim_l"], switch_nf=p["trim_switch_fingers"], top=p["trim_top_units"],
                  joined=True)
    cell.place(string, "xtrim", 0, 0, {"a": "vdd", "b": "iref", "vdd": "vdd",
                                       **{f"trim[{bit}]": f"trim[{bit}]" for bit in range(3)}})

    # TAIL
    tail = mirror(f"{name}_mirror", w=p["mirror_w"], l=p["mirror_l"], ratio=p["tail_ratio"])
    cell.place(tail, "xmirror", 0, 0, {"in": "iref", "out": "tail", "vss": "vss"})
    for bit, units in enumerate(p["slices"]):
        cell.devices.append(nfet(f"MSLICE{bit}", f"slice{bit}", "iref", "vss", "vss",
                                 p["mirror_w"], p["mirror_l"], 4 * units))
        cell.devices.append(nfet(f"MSWITCH{bit}", "tail", f"bank[{bit}]", f"slice{bit}", "vss",
                                 5.0, 0.15, p["slice_switch_fingers"]))
    cell.devices.append(nfet("MCASCODE", "source", "vcasc", "tail", "tail",
                             p["cascode_w"], p["cascode_l"], p["cascode_fingers"]))
    upper, lower = p["cascode_divider"]
    chain = ["vdd"] + [f"casc_u{k}" for k in range(1, upper)] + ["vcasc"] + \
        [f"casc_l{k}" for k in range(1, lower)] + ["vss"]
    for index, (top, bottom) in enumerate(zip(chain, chain[1:])):
        cell.devices.append(resistor(f"RCASC{index}", "res_xhigh_po_0p35", top, bottom, "vss", 35.0))
    cell.devices.append(mim("CCASC", "vcasc", "vss", 10.0))

    # BANK
    bank = capbank(f"{name}_bank", unit=p["bank_unit"], switch_nf=p["bank_switch_fingers"])
    cell.place(bank, "xbank", 0, 0, {"top": "tank", "vdd": "vdd", "vss": "vss",
                                     **{f"bank[{bit}]": f"bank[{bit}]" for bit in range(3)}})

    # VARACTOR LADDER: one resistor from each tap to the next, its length the units between them
    units = p["ladder_units"]
    rows = sections(p)
    stops = sorted({0, units, *(row[0] for row in rows)})
    ladder = {index: "vss" if index == 0 else "vref" if index == units else f"tap{index}" for index in stops}
    for number, (bottom, top) in enumerate(zip(stops, stops[1:])):
        cell.devices.append(resistor(f"RLADDER{number}", "res_xhigh_po_1p41", ladder[top], ladder[bottom], "vss",
                                     round((top - bottom) * p["ladder_unit_l"], 6)))

    # VARACTOR SECTIONS
    for index, (tap, fingers, coupling, fixed, bias) in enumerate(rows, start=1):
        channel = f"channel{index}"
        section = varactor(f"{name}_var{index}", nf=fingers)
        cell.place(section, f"xvar{index}", 0, 0, {"gate": "vtune", "channel": channel, "body": "vbody",
                                                   "vdd": "vdd", "vss": "vss"})
        cell.devices.append(mim(f"CCOUPLE{index}", "tank", channel, coupling))
        cell.devices.append(mim(f"CFIXED{index}", channel, "vss", fixed))
        cell.devices.append(resistor(f"RBIAS{index}", "res_xhigh_po_0p35", ladder[tap], channel, "vss", bias))

    # DECOUPLING
    if p["decoupling_units"] % 2:
        raise ValueError(f"{p['decoupling_units']} decoupling units do not stack in pairs")
    for net in ("vtune", "vbody"):
        side, units = p["decoupling_unit"], p["decoupling_units"] // 2
        cell.devices.append(mim(f"CDEC_{net.upper()}", net, "vss", side, units))
        cell.devices.append(Device(f"CDEC2_{net.upper()}", "cap_mim_m3_2", {"c0": "vss", "c1": net},
                                   {"W": side, "L": side, "MF": units}))

    # The schematic joins each chain of res_xhigh_po_0p35 units (the cascode divider, the bank's
    # pull-ups and the lower legs of its gate dividers) into one device, and keeps apart the unit on
    # each bank drain, whose own capacitance the off drain sees. Each unit costs ngspice a nonlinear
    # resistor at every step; the joined chains read within 0.1 % of the units' resistance.
    cell.joined.append(("res_xhigh_po_0p35", tuple(f"xbank_d{bit}" for bit in range(3))))
    return cell
