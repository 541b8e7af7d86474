import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from fringetank.tech import sky130

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every library cell and bench deck, built once into a folder of the session's own."""
    folder = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "fringetank.build", "--build", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def bench_at_tt(built, tmp_path_factory):
    """Run a bench deck on the schematic netlists at tt and 27 C; give its figures and folder."""

    def run(name):
        folder = tmp_path_factory.mktemp(name)
        bench = (built / "benches" / f"{name}.spice").read_text().splitlines()
        deck = [bench[0], f".lib {sky130.model_library()} tt", ".temp 27", ".param vdd=1.8", *bench[1:]]
        (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        (folder / f"{name}.out").write_text(result.stdout)
        figures = dict((figure, float(value)) for figure, value in
                       re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
        return figures, folder

    return run


def printed(out):
    """Figures as the sign-off tool reads them, one "name = number" line each."""
    lines = out.splitlines()
    figures = dict(re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line).groups() for line in lines)
    assert len(figures) == len(lines)
    return {name: float(value) for name, value in figures.items()}


def vector_kind(name):
    """The type ngspice gives a vector of a raw file."""
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") or name.endswith("#branch") else "voltage"


def raw_bytes(vectors, flags="real", title="bench"):
    """A binary ngspice raw file of a transient holding vectors, time first."""
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    lines = [f"Title: * {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(table)}", "Variables:",
             *(f"\t{index}\t{name}\t{vector_kind(name)}" for index, name in enumerate(names)), "Binary:"]
    return ("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes()
