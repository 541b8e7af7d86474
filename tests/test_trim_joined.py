import subprocess

import pytest

from fringetank.errors import ParameterError
from fringetank.primitives.trim import joined_length, trim
from fringetank.tech import sky130


def test_joined_length_by_hand():
    # four 2.5 um units of 1.41 um: 4 (2.5 - 0.0592) + 0.0592 + 3 * 2 * 68.09 * 1.354 / 2000
    assert joined_length(1.41, 2.5, 4) == pytest.approx(10.1, abs=0.0025)
    assert joined_length(1.41, 2.5, 1) == 2.5


def test_joined_segments_keep_the_string():
    units = trim("units", l=2.5, top=2)
    joined = trim("joined", l=2.5, top=2, joined=True)
    bodies = [device for device in joined.devices if device.model.startswith("res")]
    assert [(d.terminals["P"], d.terminals["M"]) for d in bodies] == [
        ("a", "n3"), ("n3", "n2"), ("n2", "n1"), ("n1", "n0"), ("n0", "b")]
    assert len([device for device in units.devices if device.model.startswith("res")]) == 14
    assert [d.params["L"] for d in bodies] == [5.035, 10.1, 5.035, 2.5, 12.63]


def test_joined_trim_refuses_odd_switch():
    with pytest.raises(ParameterError):
        trim("bad", switch_nf=7, joined=True)


def test_joined_body_against_the_units_in_ngspice(tmp_path):
    # the kit's model of four units in series against one body of the joined length, at tt
    deck = [
        "joined body against units",
        f".lib {sky130.model_library()} tt",
        "v1 a 0 1.0",
        "vsub sub 0 1.8",
        "x1 a m1 sub sky130_fd_pr__res_xhigh_po_1p41 l=2.5",
        "x2 m1 m2 sub sky130_fd_pr__res_xhigh_po_1p41 l=2.5",
        "x3 m2 m3 sub sky130_fd_pr__res_xhigh_po_1p41 l=2.5",
        "x4 m3 0 sub sky130_fd_pr__res_xhigh_po_1p41 l=2.5",
        "v2 b 0 1.0",
        f"x5 b 0 sub sky130_fd_pr__res_xhigh_po_1p41 l={joined_length(1.41, 2.5, 4)}",
        ".control", "set num_threads=1", "op", "print i(v1)", "print i(v2)", ".endc", ".end", ""]
    (tmp_path / "r.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("i(v1)", "i(v2)"):
            values[words[0]] = float(words[1])
    assert set(values) == {"i(v1)", "i(v2)"}, result.stdout[-2000:]
    # equal currents from equal voltages: the joined body holds the four units' resistance
    assert values["i(v2)"] == pytest.approx(values["i(v1)"], rel=1e-3)
