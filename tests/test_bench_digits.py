"""Each figure that a row reads is printed with enough digits to read back the same float.

ngspice's `echo $&x` gives six significant digits whatever numdgt says, so 0.5000004 would
print as 0.5 and meet a limit of at most 0.5. The benches print their figures with `print`
under `set numdgt=17`, and the step code prints Python's shortest round-trip text.
"""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["cv", "mirror", "trim", "bank"]


def control(name):
    text = (ROOT / "benches" / f"{name}.sch").read_text()
    blocks = re.findall(r'value="\.control\n(.*?)\.endc', text, re.S)
    assert blocks, f"{name}.sch holds no control block"
    return "\n".join(blocks)


def row_figures():
    """Figures that the primitives' rows read from a bench's own print lines, by bench."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    posted = {}
    for bench in config["bench"]:
        post = bench.get("post", "")
        if "fringetank.analysis.steps" in post:
            posted[bench["name"]] = {"dnl_lsb", "ratio"} if "--ratio" in post.split() else {"dnl_lsb"}
    figures = {}
    for row in limits["spec"]:
        bench, figure = row["figure"].split(".")
        if figure not in posted.get(bench, set()):
            figures.setdefault(bench, set()).add(figure)
    return figures


def test_row_figures_as_read():
    # trim's two rows and bank_dnl read the step code's lines
    assert row_figures() == {"cv": {"ratio"}, "mirror": {"error_pct"}, "bank": {"q_min"}}


@pytest.mark.parametrize("name", BENCHES)
def test_bench_prints_with_seventeen_digits(name):
    lines = control(name).splitlines()
    assert "set numdgt=17" in lines
    first_print = min(k for k, line in enumerate(lines) if line.startswith("print "))
    assert lines.index("set numdgt=17") < first_print


@pytest.mark.parametrize("name", BENCHES)
def test_no_figure_goes_through_six_digit_text(name):
    block = control(name)
    assert not re.search(r"^echo .*\$&", block, re.M), "echo $&x prints six digits"
    # a vector turned into a variable and back keeps six digits; only the corner's supply,
    # which six digits hold exactly (1.62 to 1.98 V), goes that way
    rounded = re.findall(r"^\s*set (\w+) = \$&(\w+)", block, re.M)
    assert all(pair == ("supply", "supply") for pair in rounded), rounded


@pytest.mark.parametrize("name", BENCHES)
def test_row_figures_are_printed(name):
    printed = set(re.findall(r"^print (\w+)$", control(name), re.M))
    assert row_figures().get(name, set()) <= printed


def test_mirror_bench_prints_full_digits(bench_at_tt):
    figures, folder = bench_at_tt("mirror")
    text = (folder / "mirror.out").read_text()
    line = re.search(r"^error_pct = (\S+)\s*$", text, re.M)
    assert line, "no error_pct line"
    mantissa = re.sub(r"[eE].*", "", line.group(1)).replace("-", "").replace(".", "").lstrip("0")
    assert len(mantissa) >= 17
    assert figures["error_pct"] == float(line.group(1))
