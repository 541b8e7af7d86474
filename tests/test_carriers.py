import subprocess
from pathlib import Path

import pytest

from fringetank.analysis import carriers
from fringetank.analysis.steps import read_columns
from fringetank.analysis.tuning import TUNES, label
from fringetank.analysis.carriers import (CODES, CORNERS, INDUCTORS, check, deck_parameter, main, measured, parse_run,
                                 read_table, write_table)

ROOT = Path(__file__).resolve().parent.parent
KEYS = [(corner, l_tol, code) for corner in CORNERS for l_tol in INDUCTORS for code in CODES]
HEADER = "corner,l_tol,code,carrier_hz"
Q_NAMES = {
    "osc": [f"q_c{code}_t{end}" for code in (0, 7) for end in ("0p3", "1p5")],
    "tuning": [f"q_c{code}_t{label(tune)}" for code in CODES for tune in TUNES],
}


def distinct_table():
    # steps of 1.0001 MHz from 100 MHz stay below 270 MHz and within the seven figures the file keeps
    return {key: float(100_000_000 + 1_000_100 * index) for index, key in enumerate(KEYS)}


def table_text(rows, header=HEADER):
    return "\n".join([header, *rows]) + "\n"


def full_rows(table=None):
    table = table or distinct_table()
    return [f"{corner},{l_tol:g},{code},{table[(corner, l_tol, code)]:.6e}" for corner, l_tol, code in KEYS]


def post_log(folder, run, lines):
    (folder / run).mkdir(parents=True, exist_ok=True)
    path = folder / run / "post.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(offset=0.0):
    """Carrier in MHz of every code and tune step; the middle steps dip below the line between the ends."""
    return {(code, tune): 250.0 + offset - 9.5 * code + 20.0 * (tune - 0.9) - 40.0 * (tune - 0.3) * (1.5 - tune)
            for code in CODES for tune in TUNES}


def ends_mean(offset=0.0):
    # the ends sit 12 MHz either side of the line's middle, so their mean is 250 + offset - 9.5 code
    return {code: (250.0 + offset - 9.5 * code) * 1e6 for code in CODES}


def tuning_output(frequencies=None, quality=None, extra=()):
    """Lines of a tuning post log in the order main() prints them, carriers in MHz."""
    frequencies = sweep() if frequencies is None else frequencies
    quality = quality or {}
    lines = ["lowest carrier 160 MHz at code 7 and 0.3 V, highest 262 MHz at code 0 and 1.5 V",
             "f_low_mhz = 171.5", "f_high_mhz = 262.0", "gain_mid_min_mhz_v = 20.0", "gain_mid_max_mhz_v = 20.0",
             "gain_ratio = 1.8", "overlap_min_mhz = 14.5"]
    for code in CODES:
        lines += [f"gain_mid_c{code}_mhz_v = 20.0", f"gain_ratio_c{code} = 1.8"]
    for code in CODES:
        for tune in TUNES:
            name = f"c{code}_t{label(tune)}"
            if (code, tune) in frequencies:
                lines.append(f"f_{name}_mhz = {frequencies[(code, tune)]}")
            lines += [f"swing_{name}_vpp = 0.8", f"supply_{name}_ma = 0.6"]
            if f"q_{name}" in quality:
                lines.append(f"q_{name} = {quality[f'q_{name}']}")
    return lines + list(extra)


def osc_output(frequencies=None, quality=None):
    """Lines of an osc post log, with carriers in MHz by run suffix and realised Q by name."""
    lines = ["stress 1.4 V as |Vds| of xcore.xm1 in osc_c0_t0p3, forward 0 V as Vbs of xcore.xm1 in osc_c0_t0p3",
             "swing_min_vpp = 0.8", "supply_max_ma = 0.6", "stress_max_v = 1.4", "forward_max_v = 0.0"]
    lines += [f"carrier_{run}_mhz = {value}" for run, value in (frequencies or {}).items()]
    lines += [f"{name} = {value}" for name, value in (quality or {}).items()]
    return lines


def q_log(bench, changes=None, names=None):
    """A post log of bench with every realised Q at 32 but for changes, a dict of name to value."""
    names = Q_NAMES[bench] if names is None else names
    quality = {name: 32.0 for name in names} | (changes or {})
    return osc_output(quality=quality) if bench == "osc" else tuning_output(quality=quality)


# READ AND WRITE
def test_round_trip(tmp_path):
    table = distinct_table()
    write_table(table, tmp_path / "carriers.csv")
    assert read_table(tmp_path / "carriers.csv") == table
    assert len(set(table.values())) == len(KEYS) == 168


def test_round_trip_keeps_seven_figures(tmp_path):
    table = {key: 163.123456789e6 for key in KEYS}
    write_table(table, tmp_path / "carriers.csv")
    for value in read_table(tmp_path / "carriers.csv").values():
        assert value == 163.1235e6


def test_committed_table_read():
    table = read_table()
    assert set(table) == set(KEYS) and len(table) == 168


def test_comments_and_blank_lines_skipped(tmp_path):
    path = tmp_path / "carriers.csv"
    path.write_text("# generated\n\n" + table_text(full_rows()).replace("\ntt,", "\n\n# note\ntt,", 1))
    assert read_table(path) == distinct_table()


@pytest.mark.parametrize("value", ["50.00001e6", "499.99999e6"], ids=["just above 50 MHz", "just under 500 MHz"])
def test_carrier_just_inside_band_read(tmp_path, value):
    rows = full_rows()
    rows[0] = f"tt,-0.05,0,{value}"
    (tmp_path / "carriers.csv").write_text(table_text(rows))
    assert read_table(tmp_path / "carriers.csv")[("tt", -0.05, 0)] == float(value)


def replace_row(key, row):
    rows = full_rows()
    rows[KEYS.index(key)] = row
    return table_text(rows)


BAD_TABLES = {
    "missing entry": (table_text(full_rows()[:-1]), "has no carrier for \\('ff_hot', 0.05, 7\\)"),
    "missing middle code": (replace_row(("ss_hot", 0.0, 4), "# gone"), "has no carrier for \\('ss_hot', 0.0, 4\\)"),
    "repeated entry": (table_text(full_rows() + [full_rows()[5]]), "repeats \\('tt', -0.05, 5\\)"),
    "garbled value": (replace_row(("tt", 0.0, 0), "tt,0,0,2.25e8MHz"), "is garbled"),
    "garbled code": (replace_row(("tt", 0.0, 7), "tt,0,seven,1.65e8"), "is garbled"),
    "fractional code": (replace_row(("tt", 0.0, 3), "tt,0,3.5,1.65e8"), "is garbled"),
    "short row": (replace_row(("tt", 0.0, 7), "tt,0,7"), "is garbled"),
    "nan carrier": (replace_row(("tt", 0.0, 0), "tt,0,0,nan"), "is garbled|not a carrier of the core"),
    "just under 50 MHz": (replace_row(("tt", 0.0, 0), "tt,0,0,49.99999e6"), "not a carrier of the core"),
    "just over 500 MHz": (replace_row(("tt", 0.0, 0), "tt,0,0,500.00001e6"), "not a carrier of the core"),
    "unknown corner": (replace_row(("tt", 0.0, 0), "sf_hot,0,0,2.25e8"), "names no corner"),
    "unknown inductor": (replace_row(("tt", 0.0, 0), "tt,0.1,0,2.25e8"), "names no corner"),
    "unknown code": (replace_row(("tt", 0.0, 7), "tt,0,8,2.25e8"), "names no corner"),
    "negative code": (replace_row(("tt", 0.0, 0), "tt,0,-1,2.25e8"), "names no corner"),
    "wrong header": (table_text(full_rows(), "corner,l_tol,code,carrier_mhz"), "is not corner,l_tol,code"),
    "header in another order": (table_text(full_rows(), "corner,code,l_tol,carrier_hz"), "is not corner"),
    "empty": ("", "header None"),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_table_refused(tmp_path, name):
    text, reason = BAD_TABLES[name]
    (tmp_path / "carriers.csv").write_text(text)
    with pytest.raises(ValueError, match=reason):
        read_table(tmp_path / "carriers.csv")


def test_underscore_in_field_refused(tmp_path):
    (tmp_path / "carriers.csv").write_text(replace_row(("tt", 0.0, 0), "tt,0_0,0,2.25e8"))
    with pytest.raises(ValueError):
        read_table(tmp_path / "carriers.csv")


def test_field_past_the_header_refused(tmp_path):
    (tmp_path / "carriers.csv").write_text(replace_row(("tt", 0.0, 0), "tt,0,0,2.25e8,9"))
    with pytest.raises(ValueError):
        read_table(tmp_path / "carriers.csv")


def test_missing_table_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_table(tmp_path / "carriers.csv")


# DECK PARAMETER
DECK = """\
* carrier parameter
.include carriers.spice
.temp {temperature}
.param vdd={vdd} l_tol={l_tol} code={code}
Vone one 0 1
Rcarrier one 0 {{f_carrier/1e6}}
.op
.control
run
set wr_vecnames
set wr_singlescale
wrdata current.txt i(vone)
.endc
.end
"""


@pytest.fixture(scope="module")
def parameter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("carriers")
    (folder / "carriers.spice").write_text(deck_parameter(distinct_table()))
    return folder


def ngspice_carrier(folder, vdd, temperature, l_tol, code):
    """The carrier ngspice takes from the parameter, as 1 V across a resistor of f_carrier / 1e6 ohms."""
    (folder / "run.sp").write_text(DECK.format(temperature=temperature, vdd=vdd, l_tol=l_tol, code=code))
    (folder / "current.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    [(_, (current,))] = read_columns(folder / "current.txt", ("i(vone)",))
    return -1e6 / current


# Every key is run, so a branch that hands back the wrong corner, inductor or code is caught.
@pytest.mark.parametrize("key", KEYS, ids=[f"{corner}_{l_tol:+g}_c{code}" for corner, l_tol, code in KEYS])
def test_ngspice_picks_the_table_carrier(parameter, key):
    corner, l_tol, code = key
    # wrdata prints nine digits
    assert ngspice_carrier(parameter, *CORNERS[corner], l_tol, code) == pytest.approx(distinct_table()[key], rel=1e-8)


# codes just either side of each split, at corners taken in turn
CODE_SPLITS = [(corner, l_tol, split + side, split + (side > 0.5))
               for split, (corner, l_tol) in zip(range(7), [("tt", 0.0), ("ss_cold", -0.05), ("ff_hot", 0.05),
                                                            ("tt_hot", -0.05), ("ss_hot", 0.0), ("ff_cold", 0.05),
                                                            ("tt_cold", 0.0)])
               for side in (0.499, 0.501)]


@pytest.mark.parametrize("corner, l_tol, code, expected", CODE_SPLITS,
                         ids=[f"{corner}_{l_tol:+g}_code_{code:g}" for corner, l_tol, code, _ in CODE_SPLITS])
def test_ngspice_code_either_side_of_a_split(parameter, corner, l_tol, code, expected):
    key = (corner, l_tol, expected)
    assert ngspice_carrier(parameter, *CORNERS[corner], l_tol, code) == pytest.approx(distinct_table()[key], rel=1e-8)


# supply splits at 1.7 and 1.9 V, temperature splits at 0 and 50 C, inductor splits at -0.01 and 0.01
OTHER_SPLITS = [
    (1.69, -20, 0.0, 2, ("ss_cold", 0.0, 2)), (1.71, -20, 0.0, 2, ("tt_cold", 0.0, 2)),
    (1.89, 85, 0.0, 5, ("tt_hot", 0.0, 5)), (1.91, 85, 0.0, 5, ("ff_hot", 0.0, 5)),
    (1.8, -0.5, 0.05, 6, ("tt_cold", 0.05, 6)), (1.8, 0.5, 0.05, 6, ("tt", 0.05, 6)),
    (1.8, 49.5, -0.05, 1, ("tt", -0.05, 1)), (1.8, 50.5, -0.05, 1, ("tt_hot", -0.05, 1)),
    (1.95, -20, -0.011, 3, ("ff_cold", -0.05, 3)), (1.95, -20, -0.009, 3, ("ff_cold", 0.0, 3)),
    (1.62, 85, 0.009, 4, ("ss_hot", 0.0, 4)), (1.62, 85, 0.011, 4, ("ss_hot", 0.05, 4)),
]


@pytest.mark.parametrize("vdd, temperature, l_tol, code, key", OTHER_SPLITS,
                         ids=[f"vdd_{vdd:g}_{temperature:g}C_l_tol_{l_tol:+g}" for vdd, temperature, l_tol, *_ in
                              OTHER_SPLITS])
def test_ngspice_either_side_of_the_other_splits(parameter, vdd, temperature, l_tol, code, key):
    assert ngspice_carrier(parameter, vdd, temperature, l_tol, code) == pytest.approx(distinct_table()[key], rel=1e-8)


def test_parameter_text():
    text = deck_parameter(distinct_table())
    assert text.startswith("* generated")
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[1].startswith(".param f_carrier = {(code < 0.5 ? (l_tol < -0.01 ? (vdd < 1.7 ? (temper < 0 ? ")
    places = [lines[1].index(f"(code < {split}.5 ? ") for split in range(7)]
    assert places == sorted(places) and "code < 7.5" not in text
    assert all(lines[1].count(f"(code < {split}.5 ? ") == 1 for split in range(7))
    assert all(f"{value:.6e}" in text for value in distinct_table().values())


# RUN FOLDERS
@pytest.mark.parametrize("run, expected", [
    ("tt", ("tt", 0.0)),
    ("tt_cold", ("tt_cold", 0.0)),
    ("ss_cold_l_tol_-0.05", ("ss_cold", -0.05)),
    ("ff_hot_l_tol_0.05", ("ff_hot", 0.05)),
    ("tt_l_tol_0.0", ("tt", 0.0)),
])
def test_run_folder_read(run, expected):
    assert parse_run(run) == expected


@pytest.mark.parametrize("run", ["nokit_l_tol_0.0", "nokit", "", "tt_l_tol_", "TT", "tt_l_tol_0.05_b"])
def test_run_folder_without_corner_refused(run):
    with pytest.raises(ValueError):
        parse_run(run)


def test_run_folder_of_other_inductor_refused():
    with pytest.raises(ValueError):
        parse_run("tt_l_tol_0.07")


# MEASURED CARRIERS
def expected_carriers(run_offsets):
    return {(*parse_run(run), code): pytest.approx(value, rel=1e-12)
            for run, offset in run_offsets.items() for code, value in ends_mean(offset).items()}


def test_mean_of_the_two_tune_ends(tmp_path):
    frequencies = sweep() | {(0, 0.3): 231.25, (0, 1.5): 233.75}
    post_log(tmp_path, "tt", tuning_output(frequencies, {name: 32.0 for name in Q_NAMES["tuning"]}))
    post_log(tmp_path, "ss_cold_l_tol_-0.05", tuning_output(sweep(-30.0)))
    expected = expected_carriers({"tt": 0.0, "ss_cold_l_tol_-0.05": -30.0})
    # (231.25 + 233.75) / 2 = 232.5
    expected[("tt", 0.0, 0)] = pytest.approx(232.5e6, rel=1e-14)
    assert measured([tmp_path]) == expected
    assert len(expected) == 16


def test_middle_tune_steps_ignored(tmp_path):
    frequencies = sweep() | {(3, tune): 999.0 for tune in TUNES[1:-1]}
    post_log(tmp_path, "tt", tuning_output(frequencies))
    assert measured([tmp_path])[("tt", 0.0, 3)] == pytest.approx(ends_mean()[3], rel=1e-12)


def test_lines_in_any_order(tmp_path):
    post_log(tmp_path, "ff_cold", list(reversed(tuning_output(sweep(5.0)))))
    assert measured([tmp_path]) == expected_carriers({"ff_cold": 5.0})


def test_runs_of_two_folders(tmp_path):
    post_log(tmp_path / "low" / "tuning", "ff_hot_l_tol_0.05", tuning_output(sweep(10.0)))
    post_log(tmp_path / "high" / "tuning", "tt_cold", tuning_output(sweep(-10.0)))
    found = measured([tmp_path / "low" / "tuning", tmp_path / "high" / "tuning"])
    assert found == expected_carriers({"ff_hot_l_tol_0.05": 10.0, "tt_cold": -10.0})


def without(*points):
    return {key: value for key, value in sweep().items() if key not in points}


BAD_LOGS = {
    "no upper end of code 7": (tuning_output(without((7, 1.5))), "has 1 carriers of code 7 at the tune ends"),
    "no lower end of code 0": (tuning_output(without((0, 0.3))), "has 1 carriers of code 0 at the tune ends"),
    "no lower end of code 4": (tuning_output(without((4, 0.3))), "has 1 carriers of code 4 at the tune ends"),
    "no code 3": (tuning_output(without(*((3, tune) for tune in TUNES))), "has 0 carriers of code 3"),
    "no code 7": (tuning_output(without(*((7, tune) for tune in TUNES))), "has 0 carriers of code 7"),
    "only the middle steps": (tuning_output({key: value for key, value in sweep().items() if key[1] not in (0.3, 1.5)}),
                              "has 0 carriers of code 0"),
    "no carrier": (tuning_output({}), "has 0 carriers of code 0"),
    "repeated end": (tuning_output(extra=["f_c2_t1p5_mhz = 231.0"]), "gives the carrier of code 2 at t1p5 twice"),
    "garbled value": (tuning_output(sweep() | {(5, 0.3): "203.0MHz"}), "carrier '203.0MHz' of code 5 is not a finite"),
    "nan value": (tuning_output(sweep() | {(1, 1.5): float("nan")}), "carrier 'nan' of code 1 is not a finite"),
    "underscore in value": (tuning_output(sweep() | {(6, 1.5): "20_0.5"}), "of code 6 is not a finite"),
    "osc log": (osc_output({"c0_t0p3": 231.25, "c0_t1p5": 233.75, "c7_t0p3": 168.5, "c7_t1p5": 170.25}),
                "has 0 carriers of code 0"),
}


@pytest.mark.parametrize("name", BAD_LOGS)
def test_log_refused(tmp_path, name):
    lines, reason = BAD_LOGS[name]
    post_log(tmp_path, "tt", lines)
    with pytest.raises(ValueError, match=reason):
        measured([tmp_path])


def test_repeated_end_for_a_missing_one_refused(tmp_path):
    post_log(tmp_path, "tt", tuning_output(without((2, 1.5)), extra=["f_c2_t0p3_mhz = 231.0"]))
    with pytest.raises(ValueError):
        measured([tmp_path])


def test_log_of_unknown_run_refused(tmp_path):
    post_log(tmp_path, "nokit_l_tol_0.0", tuning_output())
    with pytest.raises(ValueError, match="names no corner"):
        measured([tmp_path])


def test_folder_without_logs_refused(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(ValueError, match="holds no run's post.log"):
        measured([tmp_path])


def test_missing_folder_refused(tmp_path):
    with pytest.raises(ValueError, match="holds no run's post.log"):
        measured([tmp_path / "tuning"])


def test_run_without_post_log_refused(tmp_path):
    post_log(tmp_path, "tt", tuning_output())
    (tmp_path / "ss_cold").mkdir()
    with pytest.raises(ValueError):
        measured([tmp_path])


# REALISED Q CHECK
BENCHES = ["osc", "tuning"]


def q_folder(tmp_path, bench, run="tt", changes=None, names=None):
    post_log(tmp_path / bench, run, q_log(bench, changes, names))
    return tmp_path / bench


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("first, last", [(31.0, 33.0), (33.0, 31.0), (31.000001, 32.999999), (32.999999, 31.000001)],
                         ids=["at 31 then 33", "at 33 then 31", "just inside 31 then 33", "just inside 33 then 31"])
def test_q_within_the_limits_passes(tmp_path, bench, first, last):
    names = Q_NAMES[bench]
    folder = q_folder(tmp_path, bench, changes={names[0]: first, names[-1]: last})
    assert check([folder]) == len(names)


def test_every_run_counted(tmp_path):
    for run in ("tt", "ss_cold_l_tol_-0.05", "ff_hot_l_tol_0.05"):
        q_folder(tmp_path, "osc", run, {"q_c0_t1p5": 31.5, "q_c7_t0p3": 32.5})
    for run in ("tt", "ss_hot"):
        q_folder(tmp_path, "tuning", run, {"q_c4_t0p9": 31.5})
    assert check([tmp_path / "osc"]) == 12
    assert check([tmp_path / "tuning"]) == 144
    assert check([tmp_path / "osc", tmp_path / "tuning"]) == 156


@pytest.mark.parametrize("bench, name", [("osc", "q_c0_t1p5"), ("tuning", "q_c5_t1p1")])
@pytest.mark.parametrize("value", [30.999999, 33.000001], ids=["just under 31", "just over 33"])
def test_q_just_past_a_limit_fails(tmp_path, bench, name, value):
    folder = q_folder(tmp_path, bench, changes={name: value})
    with pytest.raises(ValueError, match=f"{name} is {value!r}, outside 31 to 33"):
        check([folder])


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("first, last", [(33.5, 32.0), (32.0, 33.5), (30.5, 32.0), (32.0, 30.5), (33.5, 30.5),
                                         (30.5, 33.5)],
                         ids=["high first", "high last", "low first", "low last", "high then low", "low then high"])
def test_q_out_of_range_in_either_order(tmp_path, bench, first, last):
    names = Q_NAMES[bench]
    folder = q_folder(tmp_path, bench, changes={names[0]: first, names[-1]: last})
    name, value = (names[0], first) if first != 32.0 else (names[-1], last)
    with pytest.raises(ValueError, match=f"{name} is {value!r}, outside"):
        check([folder])


# the logs are read in sorted order of their run folders
@pytest.mark.parametrize("bench, name", [("osc", "q_c7_t0p3"), ("tuning", "q_c6_t0p5")])
@pytest.mark.parametrize("bad, good", [("ff_cold", "tt"), ("tt", "ff_cold")], ids=["bad run first", "bad run last"])
def test_q_out_of_range_in_either_run(tmp_path, bench, name, bad, good):
    folder = q_folder(tmp_path, bench, bad, {name: 30.9})
    q_folder(tmp_path, bench, good)
    with pytest.raises(ValueError, match=f"{bad}.post.log: {name} is 30.9, outside"):
        check([folder])


@pytest.mark.parametrize("bad, name", [("osc", "q_c0_t0p3"), ("tuning", "q_c3_t1p3")])
@pytest.mark.parametrize("order", [1, -1], ids=["osc folder first", "tuning folder first"])
def test_q_out_of_range_in_either_bench(tmp_path, bad, name, order):
    for bench in BENCHES:
        q_folder(tmp_path, bench, changes={name: 33.1} if bench == bad else None)
    with pytest.raises(ValueError, match=f"{bad}.tt.post.log: {name} is 33.1, outside"):
        check([tmp_path / bench for bench in BENCHES[::order]])


WRONG_COUNTS = {
    "osc three": ("osc", Q_NAMES["osc"][:3], (), "gives 3 realised Q figures, 4 are needed"),
    "osc five": ("osc", Q_NAMES["osc"], ["q_c3_t0p9 = 32.0"], "gives 5 realised Q figures, 4 are needed"),
    "osc none": ("osc", [], (), "gives 0 realised Q figures, 4 are needed"),
    "osc with tuning figures": ("osc", Q_NAMES["tuning"], (), "gives 72 realised Q figures, 4 are needed"),
    "tuning 71": ("tuning", Q_NAMES["tuning"][1:], (), "gives 71 realised Q figures, 72 are needed"),
    "tuning 73": ("tuning", Q_NAMES["tuning"], ["q_c7_t1p7 = 32.0"], "gives 73 realised Q figures, 72 are needed"),
    "tuning none": ("tuning", [], (), "gives 0 realised Q figures, 72 are needed"),
    "tuning with osc figures": ("tuning", Q_NAMES["osc"], (), "gives 4 realised Q figures, 72 are needed"),
}


@pytest.mark.parametrize("name", WRONG_COUNTS)
def test_wrong_count_of_q_fails(tmp_path, name):
    bench, names, extra, reason = WRONG_COUNTS[name]
    post_log(tmp_path / bench, "tt", osc_output(quality={figure: 32.0 for figure in names}) + list(extra))
    with pytest.raises(ValueError, match=reason):
        check([tmp_path / bench])


@pytest.mark.parametrize("bench", BENCHES)
def test_repeated_q_for_a_missing_one_fails(tmp_path, bench):
    names = Q_NAMES[bench]
    lines = osc_output(quality={figure: 32.0 for figure in names[:-1]}) + [f"{names[0]} = 32.0"]
    post_log(tmp_path / bench, "tt", lines)
    with pytest.raises(ValueError):
        check([tmp_path / bench])


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("value, reason", [("32.0x", "not a finite number|gives"), ("nan", "not a finite number"),
                                           ("inf", "not a finite number"), ("3_2", "not a finite number")],
                         ids=["garbled", "nan", "inf", "underscore"])
def test_unparsed_q_fails(tmp_path, bench, value, reason):
    folder = q_folder(tmp_path, bench, changes={Q_NAMES[bench][-1]: value})
    with pytest.raises(ValueError, match=reason):
        check([folder])


@pytest.mark.parametrize("name", ["bank", "osc_old", "Tuning", "spec", "tt"])
def test_folder_of_another_bench_fails(tmp_path, name):
    post_log(tmp_path / name, "tt", q_log("osc"))
    with pytest.raises(ValueError, match="is not the run folder of a bench with realised Q figures"):
        check([tmp_path / name])


def test_folder_of_another_bench_after_a_good_one_fails(tmp_path):
    good = q_folder(tmp_path, "osc")
    post_log(tmp_path / "cv", "tt", q_log("osc"))
    with pytest.raises(ValueError, match="cv is not the run folder"):
        check([good, tmp_path / "cv"])


@pytest.mark.parametrize("bench", BENCHES)
def test_folder_without_post_log_fails(tmp_path, bench):
    (tmp_path / bench / "tt").mkdir(parents=True)
    (tmp_path / bench / "tt" / "run.log").write_text("q_c0_t0p3 = 32.0\n")
    with pytest.raises(ValueError, match="holds no run's post.log"):
        check([tmp_path / bench])


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_folder_fails(tmp_path, bench):
    with pytest.raises(ValueError, match="holds no run's post.log"):
        check([tmp_path / bench])


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("missing", ["ss_cold", "tt_hot"], ids=["first run", "last run"])
def test_run_without_post_log_fails(tmp_path, bench, missing):
    folder = q_folder(tmp_path, bench, "tt")
    (folder / missing).mkdir()
    with pytest.raises(ValueError, match=f"{missing} holds no post.log"):
        check([folder])


def test_no_folder_fails():
    with pytest.raises(ValueError, match="no run folder"):
        check([])


# COMMAND LINE CHECK
def test_main_check_passes(tmp_path, capsys):
    folders = [q_folder(tmp_path, bench) for bench in BENCHES]
    assert main(["--check", *map(str, folders)]) == 0
    assert capsys.readouterr().out == "PASS: 76 realised Q figures within 31 to 33\n"


def test_main_check_past_a_limit_fails(tmp_path, capsys):
    folders = [q_folder(tmp_path, "osc"), q_folder(tmp_path, "tuning", changes={"q_c7_t1p5": 33.000001})]
    assert main(["--check", *map(str, folders)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("FAIL: ") and "q_c7_t1p5 is 33.000001" in err


def test_main_check_without_folders_fails(capsys):
    assert main(["--check"]) == 1
    assert capsys.readouterr().err.startswith("FAIL: --check needs")


# MAKE TARGETS
def carrier_commands():
    return [line.split() for line in (ROOT / "Makefile").read_text().splitlines() if "-m fringetank.analysis.carriers" in line]


def test_make_carriers_reads_the_tuning_runs():
    [command] = [words for words in carrier_commands() if "--check" not in words]
    assert command[-1].endswith("spec/tuning")


def test_make_check_covers_both_benches():
    [command] = [words for words in carrier_commands() if "--check" in words]
    assert {word.rsplit("/", 1)[-1] for word in command if "/" in word} == {"osc", "tuning"}


# CORNERS FROM THE LOCKED LIMITS
def test_grid_from_the_limits():
    corners, inductors = carriers.bench_grid()
    assert corners["ss_cold"] == (1.62, -20) and corners["ff_hot"] == (1.95, 85) and len(corners) == 7
    assert inductors == (-0.05, 0.0, 0.05)


def test_grid_of_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        carriers.bench_grid(tmp_path / "nokit.limits.toml")
