import subprocess
import sys
from pathlib import Path

import pytest

from fringetank.analysis.steps import TableError, dnl_lsb, main, read_table, span_ratio, step_errors
from conftest import printed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "steps"


def ramp(steps, start=10.0):
    values = [start]
    for step in steps:
        values.append(values[-1] + step)
    return values


def table(values, codes=None):
    codes = range(len(values)) if codes is None else codes
    rows = [f" {code:.7e}  {value:.7e}  {0.9 / value:.7e} " for code, value in zip(codes, values)]
    return "\n".join([" code           r_ohm          iref          ", *rows]) + "\n"


def run(folder, monkeypatch, capsys, *arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(arguments))
    out, err = capsys.readouterr()
    return code, out, err


# HAND-WORKED TABLE
def test_hand_worked_table():
    # LSB = (17 - 10) / 7 = 1 kohm
    # steps 1, 1.2, 0.8, 1, 1.5, 0.5, 1 give DNL 0, +0.2, -0.2, 0, +0.5, -0.5, 0, so 0.5 LSB
    # ratio 17 / 10 = 1.7
    values = read_table(CASES / "trim_table.txt", "r_ohm")
    assert values == [10e3, 11e3, 12.2e3, 13e3, 14e3, 15.5e3, 16e3, 17e3]
    assert step_errors(values) == pytest.approx([0, 0.2, -0.2, 0, 0.5, -0.5, 0], abs=1e-12)
    assert dnl_lsb(values) == pytest.approx(0.5, abs=1e-12)
    assert span_ratio(values) == pytest.approx(1.7, abs=1e-12)


def test_other_column_of_same_table():
    values = read_table(CASES / "trim_table.txt", "iref")
    assert values[0] == 9e-5 and values[7] == 5.2941176e-05


# LIMIT OF 0.5 LSB
def test_just_past_limit():
    figure = dnl_lsb(ramp([1.51, 0.69, 0.8, 1, 1, 1, 1]))
    assert figure == pytest.approx(0.51, abs=1e-9)
    assert figure > 0.5


def test_just_inside_limit():
    figure = dnl_lsb(ramp([1.49, 0.71, 0.8, 1, 1, 1, 1]))
    assert figure == pytest.approx(0.49, abs=1e-9)
    assert figure < 0.5


# WORST STEP IN EITHER ORDER
@pytest.mark.parametrize("steps, worst", [
    ([1.51, 0.69, 0.8, 1, 1, 1, 1], 0.51),
    ([1, 1, 1, 1, 0.8, 0.69, 1.51], 0.51),
    ([0.49, 1.31, 1.2, 1, 1, 1, 1], -0.51),
    ([1, 1, 1, 1, 1.2, 1.31, 0.49], -0.51),
], ids=["long first", "long last", "short first", "short last"])
def test_worst_step_in_either_order(steps, worst):
    errors = step_errors(ramp(steps))
    assert max(errors, key=abs) == pytest.approx(worst, abs=1e-9)
    assert dnl_lsb(ramp(steps)) == pytest.approx(0.51, abs=1e-9)


def test_step_backwards_is_judged_not_refused():
    # LSB 1, steps 2, -1, 2 give DNL +1, -2, +1
    assert dnl_lsb([0, 2, 1, 3]) == pytest.approx(2)


@pytest.mark.parametrize("values", [[8, 3, 4, 2], [2, 3, 4, 8], [3, 8, 2, 4], [4, 2, 8, 3]],
                         ids=["largest first", "largest last", "smallest middle", "both middle"])
def test_span_ratio_in_either_order(values):
    assert span_ratio(values) == 4


# REFUSED VALUES
@pytest.mark.parametrize("values", [[17, 16, 10], [10, 12, 10], [5, 5], [10], [], [0, float("nan"), 2],
                                    [0, 1, float("inf")], [0, True, 2], [0, "1", 2], [-1e308, 0, 1e308],
                                    [0, 1e308, -1e308, 1], [0, 0, 0, 5e-324]],
                         ids=["falling", "flat ends", "flat", "one value", "no value", "nan", "inf", "bool",
                              "text", "full scale overflows", "step overflows", "lsb underflows"])
def test_dnl_refused(values):
    with pytest.raises(ValueError):
        dnl_lsb(values)


@pytest.mark.parametrize("values", [[1, 0, 2], [2, -1, 3], [1, float("nan")], [1, float("inf")], [1],
                                    [5e-324, 1e308]],
                         ids=["zero", "negative", "nan", "inf", "one value", "overflow"])
def test_span_ratio_refused(values):
    with pytest.raises(ValueError):
        span_ratio(values)


# REFUSED TABLES
GOOD = table(ramp([1] * 7))
BAD_TABLES = {
    "empty": ("", "is empty"),
    "blank": ("\n  \n", "is empty"),
    "no header": (GOOD.split("\n", 1)[1], "no header"),
    "garbled header": (GOOD.replace(" code ", " cod  ", 1), "no 'code' column"),
    "no column": (GOOD.replace("r_ohm", "r_ref", 1), "no 'r_ohm' column"),
    "column twice": (GOOD.replace("iref ", "r_ohm", 1), "'r_ohm' more than once"),
    "header only": (GOOD.split("\n", 1)[0] + "\n", "0 rows"),
    "one row": ("\n".join(GOOD.split("\n")[:2]), "1 rows"),
    "short row": (GOOD.replace("  1.1000000e+01", "", 1), "2 fields"),
    "text value": (GOOD.replace("1.1000000e+01", "1.10000ooe+01", 1), "not a finite number"),
    "nan value": (GOOD.replace("1.1000000e+01", "nan", 1), "not a finite number"),
    "minus nan value": (GOOD.replace("1.1000000e+01", "-nan", 1), "not a finite number"),
    "inf value": (GOOD.replace("1.1000000e+01", "inf", 1), "not a finite number"),
    "overflowing value": (GOOD.replace("1.1000000e+01", "1.1000000e+999", 1), "not a finite number"),
    "underscored value": (GOOD.replace("1.1000000e+01", "1_1.000000e+00", 1), "not a finite number"),
    "nan in other column": (GOOD.replace("8.1818182e-02", "nan", 1), "not a finite number"),
    "half code": (table(ramp([1] * 7), [0, 1, 2, 3, 3.5, 5, 6, 7]), "not a whole number"),
    "negative code": (table(ramp([1] * 7), [0, 1, 2, 3, -4, 5, 6, 7]), "out of range"),
    "missing code": (table(ramp([1] * 6), [0, 1, 2, 3, 4, 6, 7]), "5 is missing"),
    "code 8 of 8": (table(ramp([1] * 7), [0, 1, 2, 3, 4, 5, 6, 8]), "code 8 is out of range"),
    "repeated code": (table(ramp([1] * 8), [0, 1, 2, 3, 3, 4, 5, 6, 7]), "repeats code 3"),
    "six codes": (table(ramp([1] * 5)), "not a power of two"),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_table_refused(tmp_path, name):
    text, reason = BAD_TABLES[name]
    (tmp_path / "trim_table.txt").write_text(text)
    with pytest.raises(TableError, match=reason):
        read_table(tmp_path / "trim_table.txt", "r_ohm")


def test_missing_file_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_table(tmp_path / "trim_table.txt", "r_ohm")


def test_code_column_as_value_refused():
    with pytest.raises(TableError, match="is the code column"):
        read_table(CASES / "trim_table.txt", "code")


def test_rows_out_of_order_accepted(tmp_path):
    lines = GOOD.splitlines()
    (tmp_path / "trim_table.txt").write_text("\n".join([lines[0], *reversed(lines[1:])]))
    assert read_table(tmp_path / "trim_table.txt", "r_ohm") == ramp([1] * 7)


# COMMAND LINE
def test_cli_prints_figures_only(monkeypatch, capsys):
    code, out, err = run(CASES, monkeypatch, capsys, "trim_table.txt", "r_ohm", "--ratio")
    assert code == 0
    assert out.splitlines() == ["dnl_lsb = 0.5", "ratio = 1.7"]
    assert "5:+0.5 6:-0.5" in err and "FAIL" not in err


def test_cli_judges_short_step(tmp_path, monkeypatch, capsys):
    (tmp_path / "trim_table.txt").write_text(table(ramp([1, 1, 1, 1, 1.2, 1.31, 0.49])))
    code, out, err = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm")
    assert code == 0
    assert printed(out) == {"dnl_lsb": dnl_lsb(read_table(tmp_path / "trim_table.txt", "r_ohm"))}
    assert printed(out)["dnl_lsb"] == pytest.approx(0.51, abs=1e-9)
    assert "7:-0.51" in err


# PRINTED DIGITS
def full_table(values):
    rows = [f"{code} {value!r}" for code, value in enumerate(values)]
    return "\n".join(["code r_ohm", *rows]) + "\n"


@pytest.mark.parametrize("step, fails", [(1500.0004, True), (1499.9996, False)],
                         ids=["0.5000004 LSB", "0.4999996 LSB"])
def test_cli_prints_the_limit_margin(tmp_path, monkeypatch, capsys, step, fails):
    # LSB 1 kohm, so the first two steps are off by 0.5000004 or 0.4999996 LSB,
    # which six significant digits would both print as 0.5
    values = ramp([step, 2000 - step, 1000, 1000, 1000, 1000, 1000], start=10e3)
    (tmp_path / "trim_table.txt").write_text(full_table(values))
    code, out, _ = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm", "--ratio")
    assert code == 0
    figures = printed(out)
    assert figures == {"dnl_lsb": dnl_lsb(values), "ratio": span_ratio(values)}
    assert figures["dnl_lsb"] == pytest.approx(0.5 + 4e-7 if fails else 0.5 - 4e-7, abs=1e-12)
    assert (figures["dnl_lsb"] > 0.5) == fails


@pytest.mark.parametrize("values", [[1e-300, 1.5e-300, 2e-300, 4e-300], [1e300, 1.5e300, 2e300, 4e300],
                                    [0, 1.0000000000000002, 2, 3], [0, 1 / 3, 2 / 3, 1]],
                         ids=["tiny", "huge", "one ulp", "thirds"])
def test_cli_figures_read_back_exactly(tmp_path, monkeypatch, capsys, values):
    (tmp_path / "trim_table.txt").write_text(full_table(values))
    code, out, _ = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm")
    assert code == 0
    assert printed(out) == {"dnl_lsb": dnl_lsb(values)}


def test_cli_without_ratio(monkeypatch, capsys):
    code, out, _ = run(CASES, monkeypatch, capsys, "trim_table.txt", "r_ohm")
    assert code == 0
    assert out.splitlines() == ["dnl_lsb = 0.5"]


def test_cli_reads_relative_to_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "trim_table.txt").write_text(table(ramp([1.51, 0.69, 0.8, 1, 1, 1, 1])))
    (tmp_path / "trim_table.txt").write_text(GOOD)
    monkeypatch.chdir(tmp_path)
    out = run(tmp_path / "run", monkeypatch, capsys, "trim_table.txt", "r_ohm")[1]
    assert printed(out)["dnl_lsb"] == pytest.approx(0.51, abs=1e-9)

    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(["trim_table.txt", "r_ohm"]) == 0
    assert printed(capsys.readouterr().out)["dnl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name", ["missing code", "text value", "garbled header", "empty", "repeated code",
                                  "code 8 of 8", "six codes"])
def test_cli_fails_on_bad_table(tmp_path, monkeypatch, capsys, name):
    (tmp_path / "trim_table.txt").write_text(BAD_TABLES[name][0])
    code, out, err = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm", "--ratio")
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:") and len(err.splitlines()) == 1


@pytest.mark.parametrize("arguments, reason", [
    (["missing_table.txt", "r_ohm"], "cannot read"),
    (["trim_table.txt", "c_farad"], "no 'c_farad' column"),
    (["trim_table.txt"], "usage"),
    (["trim_table.txt", "r_ohm", "extra"], "usage"),
    (["trim_table.txt", "--ration"], "usage"),
], ids=["missing file", "missing column", "one argument", "three arguments", "unknown option"])
def test_cli_fails_on_bad_arguments(monkeypatch, capsys, arguments, reason):
    code, out, err = run(CASES, monkeypatch, capsys, *arguments)
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:") and reason in err


def test_cli_fails_on_empty_signoff_dir(monkeypatch, capsys):
    monkeypatch.chdir(CASES)
    code, out, err = run("", monkeypatch, capsys, "trim_table.txt", "r_ohm")
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and "SIGNOFF_DIR" in err


def test_cli_prints_no_figure_when_ratio_fails(tmp_path, monkeypatch, capsys):
    # code 0 at -1 still leaves a rising full scale, but no span ratio
    (tmp_path / "trim_table.txt").write_text(GOOD.replace("1.0000000e+01 ", "-1.000000e+00 ", 1))
    code, out, _ = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm")
    assert code == 0 and out.startswith("dnl_lsb = ")
    code, out, err = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm", "--ratio")
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL:")


def test_cli_falling_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "trim_table.txt").write_text(table(list(reversed(ramp([1] * 7)))))
    code, out, err = run(tmp_path, monkeypatch, capsys, "trim_table.txt", "r_ohm")
    assert (code, out) == (1, "")
    assert "not positive" in err


def test_module_exit_status(tmp_path):
    (tmp_path / "trim_table.txt").write_text(BAD_TABLES["missing code"][0])
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": ""}
    result = subprocess.run([sys.executable, "-m", "fringetank.analysis.steps", "trim_table.txt", "r_ohm"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("FAIL:")


# CODE COUNT
def test_cli_codes_agree(monkeypatch, capsys):
    code, out, _ = run(CASES, monkeypatch, capsys, "trim_table.txt", "r_ohm", "--ratio", "--codes", "8")
    assert code == 0
    assert out.splitlines() == ["dnl_lsb = 0.5", "ratio = 1.7"]


@pytest.mark.parametrize("codes", ["4", "16"])
def test_cli_codes_differ_fails(monkeypatch, capsys, codes):
    code, out, err = run(CASES, monkeypatch, capsys, "trim_table.txt", "r_ohm", "--codes", codes)
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and "8 codes, the bench has" in err


@pytest.mark.parametrize("arguments", [["--codes"], ["--codes", "eight"], ["--codes", "-8"]],
                         ids=["no count", "text count", "negative count"])
def test_cli_codes_garbled_fails(monkeypatch, capsys, arguments):
    code, out, err = run(CASES, monkeypatch, capsys, "trim_table.txt", "r_ohm", *arguments)
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and "usage" in err
