import os
from dataclasses import dataclass
from pathlib import Path

from fringetank.errors import ParameterError

KIT = "sky130A"


@dataclass(frozen=True)
class Rule:
    value_um: float
    magic: str  # rule name in the Magic tech file's message, "" where only the KLayout deck has it
    klayout: str = ""  # rule name in the KLayout deck, where it has the rule

    @property
    def nm(self):
        return round(self.value_um * 1000)


# DESIGN RULES
RULES = {
    # wells
    "dnwell_width": Rule(3.0, "dnwell.2", "dnwell.1"),
    "dnwell_space": Rule(6.3, "dnwell.3", "dnwell.2"),
    "nwell_width": Rule(0.84, "nwell.1", "nwell.1"),
    "nwell_space": Rule(1.27, "nwell.2a", "nwell.2a"),
    "nwell_over_dnwell_outside": Rule(0.4, "nwell.5a"),
    "nwell_hole_in_dnwell": Rule(1.03, "nwell.5a", "nwell.6"),
    "dnwell_to_nwell": Rule(4.5, "nwell.7"),
    # diffusion and tap
    "diff_width": Rule(0.15, "diff/tap.1", "difftap.1_a"),
    "tap_width": Rule(0.15, "diff/tap.1", "difftap.1_c"),
    "diff_space": Rule(0.27, "diff/tap.3", "difftap.3"),
    "ndiff_to_nwell": Rule(0.34, "diff/tap.9"),
    "ptap_to_nwell": Rule(0.13, "diff/tap.11"),
    "nwell_over_ntap": Rule(0.18, "diff/tap.10"),
    "tap_area": Rule(0.07011, "nsd.10b"),
    # poly
    "poly_width": Rule(0.15, "poly.1a", "poly.1a"),
    "poly_space": Rule(0.21, "poly.2", "poly.2"),
    "poly_to_diff": Rule(0.075, "poly.4"),
    "poly_to_tap": Rule(0.055, "poly.5"),
    "diff_over_gate": Rule(0.25, "poly.7"),
    "poly_endcap": Rule(0.13, "poly.8"),
    # contacts to diffusion, tap and poly
    "licon_size": Rule(0.17, "licon.1", "licon.3"),
    "licon_space": Rule(0.17, "licon.2", "licon.2"),
    "diff_over_licon": Rule(0.04, "licon.5a"),
    "diff_over_licon_one_way": Rule(0.06, "licon.5c"),
    "tap_over_licon_one_way": Rule(0.12, "licon.7"),
    "poly_over_licon": Rule(0.05, "licon.8"),
    "poly_over_licon_one_way": Rule(0.08, "licon.8a"),
    "licon_to_gate": Rule(0.055, "licon.11"),
    "polycont_to_diff": Rule(0.19, "licon.14"),
    # local interconnect
    "li_width": Rule(0.17, "li.1", "li.1"),
    "li_space": Rule(0.17, "li.3", "li.3"),
    "li_over_licon_one_way": Rule(0.08, "li.5", "li.5"),
    "li_area": Rule(0.0561, "li.6", "li.6"),
    # mcon and metal1
    "mcon_size": Rule(0.17, "mcon.1", "ct.1_a"),
    "mcon_space": Rule(0.19, "mcon.2", "ct.2"),
    "m1_width": Rule(0.14, "met1.1", "m1.1"),
    "m1_space": Rule(0.14, "met1.2", "m1.2"),
    "m1_over_mcon": Rule(0.03, "met1.4", "791_m1.4"),
    "m1_over_mcon_one_way": Rule(0.06, "met1.5", "m1.5"),
    "m1_area": Rule(0.083, "met1.6", "m1.6"),
    # via1 as Magic draws it (cut plus its metal1 enclosure), and metal2
    "via1_size": Rule(0.26, "via.1a"),
    "m1_over_via1_one_way": Rule(0.03, "via.5a"),
    "m2_over_via1_one_way": Rule(0.03, "met2.5"),
    "m2_width": Rule(0.14, "met2.1", "m2.1"),
    "m2_space": Rule(0.14, "met2.2", "m2.2"),
    "m2_area": Rule(0.0676, "met2.6", "m2.6"),
    # via2 as Magic draws it, metal3 and metal4
    "via2_size": Rule(0.28, "via2.1a"),
    "m2_over_via2_one_way": Rule(0.045, "via2.4a"),
    "m3_over_via2": Rule(0.025, "met3.4"),
    "m3_width": Rule(0.3, "met3.1", "m3.1"),
    "m3_space": Rule(0.3, "met3.2", "m3.2"),
    "m3_wide_space": Rule(0.4, "met3.3d", "m3.3cd"),
    "via3_size": Rule(0.32, "via3.1"),
    "m3_over_via3_one_way": Rule(0.03, "via3.5"),
    "m4_over_via3": Rule(0.005, "met4.3"),
    "m4_width": Rule(0.3, "met4.1"),
    "m4_space": Rule(0.3, "met4.2"),
    # MIM capacitor: capm on metal3, its contact up to metal4
    "mimcap_width": Rule(1.0, "capm.1", "capm.1"),
    "mimcap_space": Rule(0.84, "capm.2a", "capm.2a"),
    "bottom_plate_space": Rule(1.2, "", "capm.2b"),
    "m3_over_mimcap": Rule(0.14, "capm.3", "capm.3"),
    "mimcap_over_mimcc": Rule(0.08, "capm.4"),
    "mimcc_size": Rule(0.32, "via3.1"),
    "mimcap_to_via2": Rule(0.1, "capm.8"),
    "mimcap_to_m3": Rule(1.34, "capm.11"),
    # precision poly resistor and its contact heads
    "xres_width": Rule(0.35, "P+ poly.1a"),
    "xres_space": Rule(0.21, "poly.2"),
    "xres_to_diff": Rule(0.48, "poly.9"),
    "xres_to_poly": Rule(0.48, "poly.9"),
    "xpc_width": Rule(0.35, "licon.1b"),
    "xpc_length": Rule(2.16, "licon.1c"),
}

# Magic layer names used by the drawers
LAYERS = {
    "dnwell", "nwell", "pwell",
    "ndiff", "pdiff", "psd", "nsd",
    "ndc", "pdc", "psc", "nsc",
    "poly", "pc",
    "li", "mcon", "m1",
    "xres", "xpc", "via1", "m2",
    "via2", "m3", "via3", "m4", "mimcap", "mimcc", "via4", "m5", "mimcap2", "mim2cc",
}

# MODEL LIMITS
FETS = {
    "nfet_01v8": {"l_min": 0.15, "w_min": 0.42, "diff": "ndiff", "contact": "ndc"},
    "pfet_01v8": {"l_min": 0.15, "w_min": 0.42, "diff": "pdiff", "contact": "pdc"},
}


def rule(name):
    return RULES[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ParameterError("kit", "PDK_ROOT is not set")
    return Path(root)


def check_kit(kit):
    if kit != KIT:
        raise ParameterError("kit", f"unknown kit {kit!r}; this table is for {KIT}")
    root = pdk_root() / KIT
    if not root.is_dir():
        raise ParameterError("kit", f"{KIT} is not installed under {root.parent}")
    return root


def magic_tech_file():
    return pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.tech"


def klayout_deck():
    return pdk_root() / KIT / "libs.tech" / "klayout" / "drc" / f"{KIT}_mr.drc"


def model_library():
    return pdk_root() / KIT / "libs.tech" / "combined" / "sky130.lib.spice"
