import math
import re

import pytest

from fringetank.analysis.agree import (KINDS, PLAIN_LIMIT, PLAIN_POINT, POINTS, against_osc, against_plain,
                                       figures, gap, main)

RUNS = ("ss_cold_l_tol_-0.05", "tt")
NOMINAL = {"swing": 1.6, "supply": 2.4, "carrier": 400.0}
CHATTER = ["Note: no compatibility mode selected!", "Circuit: tuning bench", ""]
VERDICT = re.compile(r"(PASS|FAIL): (\w+) of tuning against osc, worst gap \S+ % "
                     r"at (\S+) (\S+) \((\S+) against (\S+)\)")


def write_log(path, found, extra=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [*CHATTER, *(f"{name} = {value!r}" for name, value in found.items()), *extra]
    path.write_text("\n".join(lines) + "\n")
    return path


def benches(tmp_path, tuning=(), runs=RUNS, plain=400.0):
    """Osc and tuning run folders at the nominal figures; tuning maps (run, point, kind) to a tuning factor."""
    tuning = dict(tuning)
    folders = tmp_path / "osc", tmp_path / "tuning"
    for run in runs:
        for bench, folder in enumerate(folders):
            found = {}
            for point in POINTS:
                for kind, names in KINDS.items():
                    factor = tuning.get((run, point, kind), 1.0) if bench else 1.0
                    found[names[bench].format(point=point)] = NOMINAL[kind] * factor
            if bench:
                found[f"f_{PLAIN_POINT}_mhz"] = plain
            write_log(folder / run / "post.log", found)
    return folders


def plain_logs(tmp_path, plain=400.0, tuning=400.0):
    plain_log = write_log(tmp_path / "carrier" / "run.log", {"carrier_mhz": plain})
    tuning_log = write_log(tmp_path / "tuning_tt" / "post.log", {f"f_{PLAIN_POINT}_mhz": tuning})
    return plain_log, tuning_log


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def verdicts(out):
    """Verdict, run, point and both figures of each kind's line."""
    found = {}
    for match in VERDICT.finditer(out):
        verdict, kind, run_name, point, first, second = match.groups()
        found[kind] = (verdict, run_name, point, float(first), float(second))
    return found


# EQUAL FIGURES
def test_equal_figures_pass(tmp_path, capsys):
    osc, tuning = benches(tmp_path)
    rows = against_osc(osc, tuning)
    assert len(rows) == len(RUNS) * len(POINTS) * len(KINDS)
    assert {row[5] for row in rows} == {0.0}

    code, out, err = run(capsys, "--osc", osc, tuning)
    assert (code, err) == (0, "")
    assert [line.split(":")[0] for line in out.splitlines()] == ["PASS"] * 3
    assert set(verdicts(out)) == set(KINDS)
    assert "over 8 points" in out


def test_equal_plain_carrier_passes(tmp_path, capsys):
    plain_log, tuning_log = plain_logs(tmp_path)
    assert against_plain(plain_log, tuning_log) == (400.0, 400.0, 0.0)
    code, out, err = run(capsys, "--plain", plain_log, tuning_log)
    assert (code, err) == (0, "")
    assert out.startswith("PASS: carrier of code 3 at 0.9 V") and len(out.splitlines()) == 1


# LIMITS
LIMIT_CASES = [
    ("swing", 1.0099, True), ("swing", 1.0101, False), ("swing", 0.9901, True), ("swing", 0.9899, False),
    ("supply", 1.0099, True), ("supply", 1.0101, False), ("supply", 0.9901, True), ("supply", 0.9899, False),
    ("carrier", 1.0019, True), ("carrier", 1.0021, False), ("carrier", 0.9981, True), ("carrier", 0.9979, False),
]


@pytest.mark.parametrize("kind, factor, passes", LIMIT_CASES,
                         ids=[f"{kind} {factor}" for kind, factor, _ in LIMIT_CASES])
def test_limit_of_each_kind(tmp_path, capsys, kind, factor, passes):
    osc, tuning = benches(tmp_path, {("tt", "c7_t0p3", kind): factor})
    worst = max((row for row in against_osc(osc, tuning) if row[2] == kind), key=lambda row: row[5])
    assert worst[:3] == ("tt", "c7_t0p3", kind)
    assert worst[5] == pytest.approx(abs(factor - 1), rel=1e-9)
    assert worst[6] == KINDS[kind][2]

    code, out, err = run(capsys, "--osc", osc, tuning)
    assert (code, err) == (0 if passes else 1, "")
    found = verdicts(out)
    assert found[kind][:3] == ("PASS" if passes else "FAIL", "tt", "c7_t0p3")
    assert all(found[other][0] == "PASS" for other in KINDS if other != kind)


@pytest.mark.parametrize("ppm, passes", [(19.9, True), (20.1, False), (-19.9, True), (-20.1, False)])
def test_plain_limit(tmp_path, capsys, ppm, passes):
    plain_log, tuning_log = plain_logs(tmp_path, tuning=400.0 * (1 + ppm * 1e-6))
    assert against_plain(plain_log, tuning_log)[2] == pytest.approx(abs(ppm) * 1e-6, rel=1e-6)
    code, out, err = run(capsys, "--plain", plain_log, tuning_log)
    assert (code, err) == (0 if passes else 1, "")
    assert out.startswith("PASS:" if passes else "FAIL:")
    assert f"limit {PLAIN_LIMIT * 1e6:g} ppm" in out


# WORST GAP IN EITHER ORDER
FIRST, LAST = (RUNS[0], POINTS[0]), (RUNS[-1], POINTS[-1])
SHARES = [(0.3, 0.6), (0.6, 0.3), (0.3, 1.2), (1.2, 0.3)]  # of the limit, at the first and last run and point
ORDER_CASES = [(kind, first, last) for kind in KINDS for first, last in SHARES]


@pytest.mark.parametrize("kind, first, last", ORDER_CASES,
                         ids=[f"{kind} {first} then {last} of limit" for kind, first, last in ORDER_CASES])
def test_worst_gap_in_either_order(tmp_path, capsys, kind, first, last):
    limit = KINDS[kind][2]
    osc, tuning = benches(tmp_path, {(*FIRST, kind): 1 + first * limit, (*LAST, kind): 1 - last * limit})
    where, share = (FIRST, first) if first > last else (LAST, last)

    code, out, _ = run(capsys, "--osc", osc, tuning)
    verdict, run_name, point, osc_figure, tuning_figure = verdicts(out)[kind]
    assert (run_name, point) == where
    assert verdict == ("FAIL" if share > 1 else "PASS")
    assert code == (1 if share > 1 else 0)
    assert osc_figure == NOMINAL[kind]
    assert gap(osc_figure, tuning_figure) == pytest.approx(share * limit, rel=1e-9)


def test_worst_gap_of_each_kind_found_apart(tmp_path, capsys):
    osc, tuning = benches(tmp_path, {
        (*FIRST, "swing"): 1.008, (*LAST, "swing"): 1.002,
        (*LAST, "supply"): 0.992, (*FIRST, "supply"): 0.998,
        ("tt", "c0_t1p5", "carrier"): 1.0015, (RUNS[0], "c7_t0p3", "carrier"): 0.9995,
    })
    found = verdicts(run(capsys, "--osc", osc, tuning)[1])
    assert found["swing"][1:3] == FIRST
    assert found["supply"][1:3] == LAST
    assert found["carrier"][1:3] == ("tt", "c0_t1p5")


# GAP
def test_gap_hand_values():
    assert gap(200, 201) == 0.005
    assert gap(200, 199) == 0.005
    assert gap(-200, -201) == 0.005
    assert gap(201, 200) == pytest.approx(1 / 201, rel=1e-15)
    assert gap(100, 101) <= 0.01


def test_gap_against_zero():
    assert gap(0, 0) == 0.0
    assert gap(0, 1e-12) == math.inf
    assert gap(0, -1) == math.inf
    assert gap(1e-12, 0) == 1.0


def test_zero_osc_figure_fails(tmp_path, capsys):
    osc, tuning = benches(tmp_path)
    log = osc / "tt" / "post.log"
    log.write_text(log.read_text().replace("supply_c7_t1p5_ma = 2.4", "supply_c7_t1p5_ma = 0.0"))
    code, out, _ = run(capsys, "--osc", osc, tuning)
    assert code == 1
    assert verdicts(out)["supply"][:3] == ("FAIL", "tt", "c7_t1p5")


# FIGURES OF A LOG
def test_lines_that_are_not_figures_are_ignored(tmp_path):
    log = write_log(tmp_path / "run.log", {"carrier_mhz": 401.5}, extra=[
        "carrier_mhz=3",
        "carrier_mhz =3",
        "Note: no compatibility mode selected!",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Total analysis time (seconds) = 0.052",
        "tperiod             =  2.500000e-09 targ=  3.1e-08 trig=  2.85e-08",
        "the carrier settles within 2 us",
    ])
    assert figures(log) == {"carrier_mhz": 401.5}


def test_figures_in_every_form(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("a = 1\nb = -2.5e+02\nc = .5\nd = +7.\n")
    assert figures(log) == {"a": 1.0, "b": -250.0, "c": 0.5, "d": 7.0}


# BROKEN INPUTS
def no_log(osc, tuning):
    (osc / "tt" / "post.log").unlink()


def no_tuning_log(osc, tuning):
    (tuning / RUNS[0] / "post.log").unlink()


def osc_run_only(osc, tuning):
    write_log(osc / "ff_hot" / "post.log", {})


def tuning_run_only(osc, tuning):
    (tuning / "sf").mkdir()


def empty_osc(osc, tuning):
    for run_name in RUNS:
        (osc / run_name / "post.log").unlink()
        (osc / run_name).rmdir()


def empty_both(osc, tuning):
    empty_osc(osc, tuning)
    for run_name in RUNS:
        (tuning / run_name / "post.log").unlink()
        (tuning / run_name).rmdir()


def no_folder(osc, tuning):
    empty_osc(osc, tuning)
    osc.rmdir()


def empty_log(osc, tuning):
    (tuning / "tt" / "post.log").write_text("")


def edit(bench, old, new):
    def change(osc, tuning):
        log = (osc, tuning)[bench] / "tt" / "post.log"
        text = log.read_text()
        assert old in text
        log.write_text(text.replace(old, new, 1))
    return change


BROKEN_BENCHES = {
    "missing osc log": (no_log, "cannot read"),
    "missing tuning log": (no_tuning_log, "cannot read"),
    "run in osc only": (osc_run_only, "different corners \\(ff_hot\\)"),
    "run in tuning only": (tuning_run_only, "different corners \\(sf\\)"),
    "empty osc folder": (empty_osc, "no osc run"),
    "both folders empty": (empty_both, "no osc run"),
    "missing osc folder": (no_folder, "not a folder"),
    "empty tuning log": (empty_log, "gives no swing_c0_t0p3_vpp"),
    "missing osc carrier": (edit(0, "carrier_c7_t1p5_mhz", "carrier_c7_t1p5_ghz"), "gives no carrier_c7_t1p5_mhz"),
    "missing tuning carrier": (edit(1, "f_c7_t1p5_mhz", "fc_c7_t1p5_mhz"), "gives no f_c7_t1p5_mhz"),
    "missing supply": (edit(1, "supply_c0_t1p5_ma = 2.4", "supply_c0_t1p5_ma = 2.4 mA"), "gives no supply"),
    "repeated figure": (edit(0, "swing_c0_t0p3_vpp = 1.6", "swing_c0_t0p3_vpp = 1.6\nswing_c0_t0p3_vpp = 1.6"),
                        "line 5 gives swing_c0_t0p3_vpp again"),
    "two dots": (edit(1, "= 400.0", "= 400.0.0"), "not a finite number"),
    "nan": (edit(1, "= 400.0", "= nan"), "not a finite number"),
    "inf": (edit(0, "= 400.0", "= inf"), "not a finite number"),
    "underscore": (edit(0, "= 2.4", "= 2_4"), "not a finite number"),
    "overflow": (edit(1, "= 1.6", "= 1.6e999"), "not a finite number"),
    "comma": (edit(1, "= 1.6", "= 1,6"), "not a finite number"),
    "word": (edit(0, "= 1.6", "= high"), "not a finite number"),
}


@pytest.mark.parametrize("name", BROKEN_BENCHES)
def test_broken_benches_fail(tmp_path, capsys, name):
    breaking, reason = BROKEN_BENCHES[name]
    osc, tuning = benches(tmp_path)
    breaking(osc, tuning)
    with pytest.raises(ValueError, match=reason):
        against_osc(osc, tuning)

    code, out, err = run(capsys, "--osc", osc, tuning)
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and len(err.splitlines()) == 1


BROKEN_PLAIN = {
    "missing run.log": (lambda plain, tuning: plain.unlink(), "cannot read"),
    "missing tuning log": (lambda plain, tuning: tuning.unlink(), "cannot read"),
    "no carrier": (lambda plain, tuning: plain.write_text("carrier_mhz=400.0\n"), "gives no carrier_mhz"),
    "no tuning carrier": (lambda plain, tuning: tuning.write_text("f_c3_t1p5_mhz = 400.0\n"),
                          f"gives no f_{PLAIN_POINT}_mhz"),
    "repeated carrier": (lambda plain, tuning: plain.write_text("carrier_mhz = 400.0\ncarrier_mhz = 401.0\n"),
                         "line 2 gives carrier_mhz again"),
    "two dots": (lambda plain, tuning: plain.write_text("carrier_mhz = 1.2.3\n"), "not a finite number"),
    "nan": (lambda plain, tuning: tuning.write_text(f"f_{PLAIN_POINT}_mhz = nan\n"), "not a finite number"),
    "underscore": (lambda plain, tuning: plain.write_text("carrier_mhz = 1_0\n"), "not a finite number"),
}


@pytest.mark.parametrize("name", BROKEN_PLAIN)
def test_broken_plain_logs_fail(tmp_path, capsys, name):
    breaking, reason = BROKEN_PLAIN[name]
    plain_log, tuning_log = plain_logs(tmp_path)
    breaking(plain_log, tuning_log)
    with pytest.raises(ValueError, match=reason):
        against_plain(plain_log, tuning_log)

    code, out, err = run(capsys, "--plain", plain_log, tuning_log)
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:") and len(err.splitlines()) == 1


def test_broken_plain_log_fails_after_osc_lines(tmp_path, capsys):
    osc, tuning = benches(tmp_path)
    plain_log, tuning_log = plain_logs(tmp_path)
    plain_log.write_text("carrier_mhz = nan\n")
    code, out, err = run(capsys, "--osc", osc, tuning, "--plain", plain_log, tuning_log)
    assert code == 1
    assert err.startswith("FAIL:")


def test_binary_log_names_the_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"carrier_mhz = 400.0\n\xff\xfe\n")
    with pytest.raises(ValueError, match="run.log"):
        figures(log)


def test_binary_log_fails_main(tmp_path, capsys):
    plain_log, tuning_log = plain_logs(tmp_path)
    plain_log.write_bytes(b"carrier_mhz = 400.0\n\xff\xfe\n")
    code, out, err = run(capsys, "--plain", plain_log, tuning_log)
    assert (code, out) == (1, "")
    assert err.startswith("FAIL:")


# COMMAND LINE
def test_no_option_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code == 2
    assert "give --osc, --plain or both" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [["--osc", "osc"], ["--plain", "run.log"], ["--carrier", "a", "b"]],
                         ids=["one osc folder", "one plain log", "unknown option"])
def test_garbled_options_are_usage_errors(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code == 2


@pytest.mark.parametrize("options, lines", [(("osc",), 3), (("plain",), 1), (("osc", "plain"), 4)],
                         ids=["osc only", "plain only", "both"])
def test_options(tmp_path, capsys, options, lines):
    osc, tuning = benches(tmp_path)
    plain_log, tuning_log = plain_logs(tmp_path)
    arguments = {"osc": ["--osc", osc, tuning], "plain": ["--plain", plain_log, tuning_log]}
    code, out, err = run(capsys, *(argument for option in options for argument in arguments[option]))
    assert (code, err) == (0, "")
    assert len(out.splitlines()) == lines and all(line.startswith("PASS: ") for line in out.splitlines())
    assert bool(verdicts(out)) == ("osc" in options)
    assert ("plain transient" in out) == ("plain" in options)


def test_failing_kind_fails_both(tmp_path, capsys):
    osc, tuning = benches(tmp_path, {("tt", "c0_t0p3", "swing"): 1.02})
    plain_log, tuning_log = plain_logs(tmp_path)
    code, out, _ = run(capsys, "--osc", osc, tuning, "--plain", plain_log, tuning_log)
    assert code == 1
    assert [line.split(":")[0] for line in out.splitlines()] == ["FAIL", "PASS", "PASS", "PASS"]
