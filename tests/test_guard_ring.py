import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fringetank.checks import guard_ring

ROOT = Path(__file__).resolve().parent.parent
VARACTORS = ["varactor_small", "varactor_medium", "varactor_large"]


@pytest.fixture(scope="session")
def built_varactors(built):
    return built / "gds"


def run_check(capsys, *args):
    code = guard_ring.main([str(arg) for arg in args])
    return code, capsys.readouterr().out.splitlines()


def run_one(capsys, *args):
    code, lines = run_check(capsys, *args)
    assert len(lines) == 1
    return code, lines[0]


# CELL WRITER
DNWELL = db.Box(0, 0, 3000, 3000)
AROUND = db.Box(-1000, -1000, 4000, 4000)
WIDTH = 410
CORNER = (-1205, -1205)


def band(opening):
    return db.Region(opening.enlarged(WIDTH, WIDTH)) - db.Region(opening)


def write_cell(path, dnwells=(DNWELL,), rings=((AROUND, "p"),), cut=None, labels=(("vss", CORNER),),
               islands=(), label_layer=(68, 5), nwells=()):
    """Deep n-well boxes, 0.41 um tap rings on tap, licon, li, mcon and met1, and met1 labels, in cell guard."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("guard")
    layers = ((65, 44), (94, 20), (93, 44), (66, 44), (67, 20), (67, 44), (68, 20))
    shapes = {layer: db.Region() for layer in layers}
    for opening, kind in rings:
        ring = band(opening)
        middle = opening.enlarged(WIDTH // 2, WIDTH // 2)
        contacts = db.Region()
        for x in (middle.left, middle.center().x, middle.right):
            for y in (middle.bottom, middle.center().y, middle.top):
                if (x, y) != (middle.center().x, middle.center().y):
                    contacts.insert(db.Box(x - 85, y - 85, x + 85, y + 85))
        for layer in ((65, 44), (67, 20), (68, 20)):
            shapes[layer] += ring
        implant = db.Region(opening.enlarged(WIDTH + 125, WIDTH + 125)) - db.Region(opening.enlarged(-125, -125))
        shapes[(94, 20) if kind == "p" else (93, 44)] += implant
        shapes[(66, 44)] += contacts
        shapes[(67, 44)] += contacts
    for box in islands:
        shapes[(68, 20)].insert(box)
    if cut:
        shapes = {layer: region - db.Region(cut) for layer, region in shapes.items()}

    for box in dnwells:
        cell.shapes(layout.layer(64, 18)).insert(box)
    for box in nwells:
        cell.shapes(layout.layer(64, 20)).insert(box)
    for (number, datatype), region in shapes.items():
        cell.shapes(layout.layer(number, datatype)).insert(region)
    for text, point in labels:
        cell.shapes(layout.layer(*label_layer)).insert(db.Text(text, db.Trans(db.Point(*point))))
    layout.write(str(path))
    return path


# BUILT VARACTORS
@pytest.mark.parametrize("cell", VARACTORS)
def test_built_varactor_passes(built_varactors, capsys, cell):
    code, line = run_one(capsys, built_varactors / f"{cell}.gds", "--net", "vss")
    assert code == 0
    assert line.startswith(f"PASS {cell}: deep n-well inside a closed p-tap ring on net 'vss', enclosure margin ")


def test_built_varactors_in_one_run(built_varactors, capsys):
    code, lines = run_check(capsys, "--net", "vss", *(built_varactors / f"{cell}.gds" for cell in VARACTORS))
    assert code == 0
    assert [line.split(":")[0] for line in lines] == [f"PASS {cell}" for cell in VARACTORS]


def test_command_line(built_varactors, tmp_path):
    result = subprocess.run([sys.executable, "-m", "fringetank.checks.guard_ring", "--net", "vss",
                             str(built_varactors / "varactor_medium.gds"), str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["PASS", "FAIL"]


# DRAWN CELLS
def test_drawn_cell_passes(tmp_path, capsys):
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds"), "--net", "vss")
    assert code == 0
    assert line == "PASS guard: deep n-well inside a closed p-tap ring on net 'vss', enclosure margin 1.000 um"


@pytest.mark.parametrize("opening, margin", [
    (db.Box(-500, -1000, 3700, 4000), "0.500"),
    (db.Box(-700, -1000, 3500, 4000), "0.500"),
    (db.Box(-1000, -1000, 4000, 3600), "0.600"),
    (db.Box(-1000, -600, 4000, 4000), "0.600"),
    (DNWELL, "0.000"),
], ids=["left_nearer", "right_nearer", "top_nearer", "bottom_nearer", "touching"])
def test_margin_is_the_smallest(tmp_path, capsys, opening, margin):
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds", rings=((opening, "p"),),
                                            labels=(("vss", (opening.left - 205, opening.bottom - 205)),)))
    assert code == 0
    assert line.endswith(f"enclosure margin {margin} um")


@pytest.mark.parametrize("rings, margin", [
    (((AROUND, "p"), (AROUND.enlarged(1000, 1000), "n")), "1.000"),
    (((AROUND, "n"), (AROUND.enlarged(1000, 1000), "p")), "2.000"),
], ids=["p_inside_n", "n_inside_p"])
def test_nested_rings_pass_on_the_p_tap(tmp_path, capsys, rings, margin):
    labels = [("vss", (opening.left - 205, opening.bottom - 205)) for opening, _ in rings]
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds", rings=rings, labels=labels))
    assert code == 0
    assert line.endswith(f"enclosure margin {margin} um")


def test_label_on_pin_layer_passes(tmp_path, capsys):
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds", label_layer=(68, 16)), "--net", "vss")
    assert (code, line.split(":")[0]) == (0, "PASS guard")


GUARD = "guard ring at (-1.41,-1.41;4.41,4.41)"
AROUND_DNWELL = "around the deep n-well at (0,0;3,3)"


@pytest.mark.parametrize("options, reason", [
    ({"rings": ()}, f"no guard ring {AROUND_DNWELL}: no tap outside it"),
    ({"rings": ((db.Box(1000, 1000, 2000, 2000), "p"),)}, f"no guard ring {AROUND_DNWELL}: no tap outside it"),
    ({"cut": db.Box(3900, 1500, 4500, 1910)}, f"tap {AROUND_DNWELL} has a gap at (4,1.5;4.41,1.91)"),
    ({"cut": db.Box(3900, 1500, 4500, 1505)}, f"tap {AROUND_DNWELL} has a gap at (4,1.5;4.41,1.505)"),
    ({"cut": db.Box(-2000, 1500, 6000, 1600)}, f"tap {AROUND_DNWELL} has a gap"),
    ({"rings": ((DNWELL.enlarged(-5, -5), "p"),)},
     "tap ring at (-0.405,-0.405;3.405,3.405) does not enclose the deep n-well at (0,0;3,3): the deep n-well"),
    ({"rings": ((db.Box(4000, 0, 7000, 3000), "p"),)},
     "tap ring at (3.59,-0.41;7.41,3.41) does not enclose the deep n-well at (0,0;3,3): it lies beside it"),
    ({"labels": ()}, f"{GUARD} is on no labelled net: the cell has no metal1 labels"),
    ({"labels": (("vss", (5200, 200)),), "islands": (db.Box(5000, 0, 5400, 400),)},
     f"{GUARD} is on no labelled net: 'vss' at 5.2,0.2 is on metal1 not joined to it"),
    ({"labels": (("vss", (-1411, -1205)),)},
     f"{GUARD} is on no labelled net: 'vss' at -1.411,-1.205 is not on metal1"),
    ({"labels": (("tie", CORNER),)}, f"{GUARD} net carries label 'tie', not 'vss'"),
    ({"labels": (("vss", CORNER), ("vdd", (4205, 4205)))},
     f"{GUARD} net carries labels ['vdd', 'vss'], which are shorted"),
    ({"rings": ((AROUND, "n"),)}, f"{GUARD} is not p-tap: psdm does not cover all of its tap"),
    ({"nwells": (db.Box(3500, 1000, 5000, 2000),)}, f"{GUARD} is not p-tap: part of its tap lies in n-well"),
    ({"rings": ((AROUND, "n"), (AROUND.enlarged(1000, 1000), "p"))}, f"{GUARD} is not p-tap"),
    ({"rings": ((AROUND, "p"), (AROUND.enlarged(1000, 1000), "n")), "labels": (("vss", (-2205, -2205)),)},
     f"{GUARD} is on no labelled net: 'vss' at -2.205,-2.205 is on metal1 not joined to it"),
    ({"dnwells": ()}, "no deep n-well on 64/18"),
], ids=["no_ring", "ring_inside", "gap", "gap_5nm", "gap_two_sides", "overlap_5nm", "beside", "no_label",
        "label_on_island", "label_off_metal", "other_label", "two_labels", "ntap", "ptap_in_nwell",
        "nearer_ntap_outer_unlabelled", "nearer_unlabelled_outer_ntap", "no_dnwell"])
def test_broken_cell_fails(tmp_path, capsys, options, reason):
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds", **options), "--net", "vss")
    assert code == 1
    assert line.startswith(f"FAIL guard: {reason}")


@pytest.mark.parametrize("second", [db.Box(6000, 0, 9000, 3000), db.Box(-9000, 0, -6000, 3000)],
                         ids=["right", "left"])
def test_unenclosed_second_dnwell_fails(tmp_path, capsys, second):
    path = write_cell(tmp_path / "guard.gds", dnwells=(DNWELL, second))
    code, line = run_one(capsys, path, "--net", "vss")
    assert code == 1
    assert line.startswith("FAIL guard: ")
    assert f"deep n-well at {second.to_dtype(0.001)} (" in line


def test_two_enclosed_dnwells_pass(tmp_path, capsys):
    path = write_cell(tmp_path / "guard.gds", dnwells=(DNWELL, db.Box(0, 3500, 3000, 6500)),
                      rings=((db.Box(-1000, -1000, 4000, 7500), "p"),))
    code, line = run_one(capsys, path, "--net", "vss")
    assert code == 0
    assert line.startswith("PASS guard: 2 deep n-well pieces inside a closed p-tap ring on net 'vss'")


def test_without_net_any_label_passes(tmp_path, capsys):
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds", labels=(("tie", CORNER),)))
    assert code == 0 and "on net 'tie'" in line


# FILES, CELLS AND ARGUMENTS
def test_missing_file_fails(tmp_path, capsys):
    code, line = run_one(capsys, tmp_path / "guard.gds")
    assert code == 1 and line.startswith("FAIL guard: no GDS file")


def test_garbage_file_fails(tmp_path, capsys):
    path = tmp_path / "guard.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, line = run_one(capsys, path)
    assert code == 1 and line.startswith("FAIL guard: ") and "is not GDS" in line


def test_truncated_file_fails(tmp_path, capsys):
    path = write_cell(tmp_path / "guard.gds")
    path.write_bytes(path.read_bytes()[:200])
    code, line = run_one(capsys, path)
    assert code == 1 and "is not readable GDS" in line


def test_missing_cell_fails(tmp_path, capsys):
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds"), "--cell", "nocell")
    assert code == 1 and line.startswith("FAIL nocell: no cell nocell")


def test_file_stem_names_the_cell(tmp_path, capsys):
    code, line = run_one(capsys, write_cell(tmp_path / "other.gds"))
    assert code == 1 and line.startswith("FAIL other: no cell other")


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def crash(*args):
        raise ValueError("no netlist")
    monkeypatch.setattr(guard_ring, "extract", crash)
    code, line = run_one(capsys, write_cell(tmp_path / "guard.gds"))
    assert (code, line) == (1, "FAIL guard: check could not run: ValueError: no netlist")


def test_one_failure_fails_the_run(tmp_path, capsys):
    good = write_cell(tmp_path / "guard.gds")
    (tmp_path / "bad").mkdir()
    bad = write_cell(tmp_path / "bad" / "guard.gds", rings=())
    code, lines = run_check(capsys, good, bad)
    assert code == 1
    assert [line.split(":")[0] for line in lines] == ["PASS guard", "FAIL guard"]


@pytest.mark.parametrize("args", [[], ["--cell", "guard", "one.gds", "two.gds"]], ids=["no_gds", "cell_with_two"])
def test_bad_arguments_are_an_error(args):
    with pytest.raises(SystemExit) as raised:
        guard_ring.main(args)
    assert raised.value.code == 2
