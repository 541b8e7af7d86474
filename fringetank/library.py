from fringetank.primitives.capbank import capbank
from fringetank.primitives.guardring import guardring
from fringetank.primitives.mirror import mirror
from fringetank.primitives.trim import trim
from fringetank.primitives.varactor import varactor

SETS = {
    "guardring_small": (guardring, {"kind": "ptap", "inner_w": 5.0, "inner_h": 5.0, "width": 0.41}),
    "guardring_medium": (guardring, {"kind": "ntap", "inner_w": 12.0, "inner_h": 8.0, "width": 0.41}),
    "guardring_large": (guardring, {"kind": "ptap", "inner_w": 30.0, "inner_h": 20.0, "width": 0.83}),
    "varactor_small": (varactor, {"w": 5.0, "l": 1.0, "nf": 4}),
    "varactor_medium": (varactor, {"w": 5.0, "l": 1.0, "nf": 12}),
    "varactor_large": (varactor, {"w": 5.0, "l": 1.0, "nf": 24}),
    "mirror_small": (mirror, {"w": 6.0, "l": 5.0, "ratio": 4}),
    "mirror_medium": (mirror, {"w": 6.0, "l": 5.0, "ratio": 8}),
    "mirror_large": (mirror, {"w": 6.0, "l": 5.0, "ratio": 10}),
    "trim_small": (trim, {"l": 1.5, "switch_nf": 4}),
    "trim_medium": (trim, {"l": 2.5, "switch_nf": 8}),
    "trim_large": (trim, {"l": 4.0, "switch_nf": 8}),
    "capbank_small": (capbank, {"unit": 13.0, "switch_nf": 14}),
    "capbank_medium": (capbank, {"unit": 18.0, "switch_nf": 24}),
    "capbank_large": (capbank, {"unit": 24.0, "switch_nf": 42}),
}


def build(name):
    generator, params = SETS[name]
    return generator(name, **params)
