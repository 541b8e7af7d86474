import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fringetank.checks import ring_net

ROOT = Path(__file__).resolve().parent.parent
RINGS = ["guardring_small", "guardring_medium", "guardring_large"]


@pytest.fixture(scope="session")
def built_rings(built):
    return built / "gds"


def run_check(capsys, path, cell, label="tie"):
    code = ring_net.main([str(path), cell, "--label", label])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    return code, lines[0]


# RING WRITER
def frame(outer, inner):
    return db.Region(outer) - db.Region(inner)


def write_ring(path, label="tie", label_at=(-205, -205), gap=False, mcon=True, island=None, stray=False):
    """A 2 um opening ring, 0.41 um wide, on tap, licon, li, mcon and met1, in cell ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    band = frame(db.Box(-410, -410, 2410, 2410), db.Box(0, 0, 2000, 2000))
    contacts = db.Region()
    for x in (-205, 1000, 2205):
        for y in (-205, 1000, 2205):
            if (x, y) != (1000, 1000):
                contacts.insert(db.Box(x - 85, y - 85, x + 85, y + 85))

    shapes = {(65, 44): band, (66, 44): contacts, (67, 20): band, (68, 20): band.dup()}
    if mcon:
        shapes[(67, 44)] = contacts
    if stray:
        shapes[(68, 20)].insert(db.Box(3000, 0, 3400, 400))
    if island:
        shapes[(68, 20)].insert(db.Box(3000, 3000, 3400, 3400))
    if gap:
        cut = db.Region(db.Box(1900, 400, 2500, 700))
        shapes = {layer: region - cut for layer, region in shapes.items()}
    for (number, datatype), region in shapes.items():
        cell.shapes(layout.layer(number, datatype)).insert(region)

    texts = cell.shapes(layout.layer(68, 5))
    if label:
        texts.insert(db.Text(label, db.Trans(db.Point(*label_at))))
    if island:
        texts.insert(db.Text(island, db.Trans(db.Point(3200, 3200))))
    layout.write(str(path))
    return path


# BUILT RINGS
@pytest.mark.parametrize("cell", RINGS)
def test_built_ring_passes(built_rings, capsys, cell):
    code, line = run_check(capsys, built_rings / f"{cell}.gds", cell)
    assert (code, line.split(":")[0]) == (0, f"PASS {cell}")


def test_command_line(built_rings):
    result = subprocess.run([sys.executable, "-m", "fringetank.checks.ring_net",
                             str(built_rings / "guardring_medium.gds"), "guardring_medium", "--label", "tie"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("PASS guardring_medium: ")


def test_built_ring_with_other_label_fails(built_rings, capsys):
    code, line = run_check(capsys, built_rings / "guardring_small.gds", "guardring_small", label="vss")
    assert code == 1 and line.startswith("FAIL guardring_small: no metal1 label 'vss'")


def test_command_line_fails_on_missing_cell(built_rings):
    result = subprocess.run([sys.executable, "-m", "fringetank.checks.ring_net",
                             str(built_rings / "guardring_small.gds"), "nocell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL nocell: no cell nocell")


# DRAWN RINGS
def test_drawn_ring_passes(tmp_path, capsys):
    code, line = run_check(capsys, write_ring(tmp_path / "ring.gds"), "ring")
    assert (code, line.split(":")[0]) == (0, "PASS ring")


@pytest.mark.parametrize("options, reason", [
    ({"gap": True}, "tap has 0 holes"),
    ({"label": None}, "no metal1 label 'tie'"),
    ({"label": "vss"}, "no metal1 label 'tie'; metal1 labels found: ['vss']"),
    ({"label": None, "island": "tie"}, "label 'tie' at 3200,3200 is on metal1 not joined to the ring"),
    ({"label_at": (-411, -205)}, "label 'tie' at -411,-205 is not on metal1"),
    ({"mcon": False}, "metal1 is not joined to the tap"),
    ({"stray": True}, "2 nets, not one"),
], ids=["gap", "no_label", "other_label", "label_on_island", "label_off_metal", "no_mcon", "stray_metal"])
def test_broken_ring_fails(tmp_path, capsys, options, reason):
    code, line = run_check(capsys, write_ring(tmp_path / "ring.gds", **options), "ring")
    assert code == 1
    assert line.startswith(f"FAIL ring: {reason}")


# FILES AND CELLS
def test_missing_file_fails(tmp_path, capsys):
    code, line = run_check(capsys, tmp_path / "none.gds", "ring")
    assert code == 1 and line.startswith("FAIL ring: no GDS file")


def test_garbage_file_fails(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, line = run_check(capsys, path, "ring")
    assert code == 1 and line.startswith("FAIL ring: ") and "is not GDS" in line


def test_truncated_file_fails(tmp_path, capsys):
    path = write_ring(tmp_path / "ring.gds")
    path.write_bytes(path.read_bytes()[:200])
    code, line = run_check(capsys, path, "ring")
    assert code == 1 and "is not readable GDS" in line


def test_missing_cell_fails(tmp_path, capsys):
    code, line = run_check(capsys, write_ring(tmp_path / "ring.gds"), "nocell")
    assert code == 1 and line.startswith("FAIL nocell: no cell nocell")
