import subprocess

import pytest

from fringetank import carriers
from fringetank.analysis.steps import read_columns
from fringetank.carriers import (CODES, CORNERS, INDUCTORS, check, deck_parameter, measured, parse_run, read_table,
                                 write_table)

KEYS = [(corner, l_tol, code) for corner in CORNERS for l_tol in INDUCTORS for code in CODES]
HEADER = "corner,l_tol,code,carrier_hz"
Q_NAMES = ("q_c0_t0p3", "q_c0_t1p5", "q_c7_t0p3", "q_c7_t1p5")


def distinct_table():
    # whole hertz of seven significant figures, so the six-digit mantissa of the file holds them exactly
    return {key: float(100_000_000 + 7_001_100 * index) for index, key in enumerate(KEYS)}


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


def osc_output(carriers=None, quality=None):
    """Lines of an osc post log, with carriers in MHz and realised Q by run suffix."""
    lines = ["stress 1.4 V as |Vds| of xcore.xm1 in osc_c0_t0p3, forward 0 V as Vbs of xcore.xm1 in osc_c0_t0p3",
             "swing_min_vpp = 0.8", "supply_max_ma = 0.6", "stress_max_v = 1.4", "forward_max_v = 0.0"]
    lines += [f"carrier_{run}_mhz = {value}" for run, value in (carriers or {}).items()]
    lines += [f"{name} = {value}" for name, value in (quality or {}).items()]
    return lines


def q_log(*values):
    return osc_output(quality=dict(zip(Q_NAMES, values)))


# READ AND WRITE
def test_round_trip(tmp_path):
    table = distinct_table()
    write_table(table, tmp_path / "carriers.csv")
    assert read_table(tmp_path / "carriers.csv") == table
    assert len(set(table.values())) == len(KEYS) == 42


def test_round_trip_keeps_seven_figures(tmp_path):
    table = {key: 163.123456789e6 for key in KEYS}
    write_table(table, tmp_path / "carriers.csv")
    for value in read_table(tmp_path / "carriers.csv").values():
        assert value == 163.1235e6


def test_committed_table_read():
    assert set(read_table()) == set(KEYS)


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
    "repeated entry": (table_text(full_rows() + [full_rows()[5]]), "repeats \\('tt', 0.05, 7\\)"),
    "garbled value": (replace_row(("tt", 0.0, 0), "tt,0,0,2.25e8MHz"), "is garbled"),
    "garbled code": (replace_row(("tt", 0.0, 7), "tt,0,seven,1.65e8"), "is garbled"),
    "short row": (replace_row(("tt", 0.0, 7), "tt,0,7"), "is garbled"),
    "nan carrier": (replace_row(("tt", 0.0, 0), "tt,0,0,nan"), "is garbled|not a carrier of the core"),
    "just under 50 MHz": (replace_row(("tt", 0.0, 0), "tt,0,0,49.99999e6"), "not a carrier of the core"),
    "just over 500 MHz": (replace_row(("tt", 0.0, 0), "tt,0,0,500.00001e6"), "not a carrier of the core"),
    "unknown corner": (replace_row(("tt", 0.0, 0), "sf_hot,0,0,2.25e8"), "names no corner"),
    "unknown inductor": (replace_row(("tt", 0.0, 0), "tt,0.1,0,2.25e8"), "names no corner"),
    "unknown code": (replace_row(("tt", 0.0, 0), "tt,0,3,2.25e8"), "names no corner"),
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


def ngspice_carrier(folder, corner, l_tol, code):
    """The carrier ngspice takes from the parameter, as 1 V across a resistor of f_carrier / 1e6 ohms."""
    vdd, temperature = CORNERS[corner]
    (folder / "run.sp").write_text(DECK.format(temperature=temperature, vdd=vdd, l_tol=l_tol, code=code))
    (folder / "current.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    [(_, (current,))] = read_columns(folder / "current.txt", ("i(vone)",))
    return -1e6 / current


# Every key is run, so a branch that hands back the wrong corner, inductor or code is caught.
@pytest.mark.parametrize("key", KEYS, ids=[f"{corner}_{l_tol:+g}_c{code}" for corner, l_tol, code in KEYS])
def test_ngspice_picks_the_table_carrier(parameter, key):
    # wrdata prints nine digits
    assert ngspice_carrier(parameter, *key) == pytest.approx(distinct_table()[key], rel=1e-8)


def test_parameter_text():
    text = deck_parameter(distinct_table())
    assert text.startswith("* generated")
    lines = text.splitlines()
    assert len(lines) == 2 and lines[1].startswith(".param f_carrier = {code < 3.5 ? ")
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
FOUR = {"c0_t0p3": 231.25, "c0_t1p5": 233.75, "c7_t0p3": 168.5, "c7_t1p5": 170.25}


def test_mean_of_the_two_tunes(tmp_path):
    post_log(tmp_path, "tt", osc_output(FOUR, dict(zip(Q_NAMES, (32.0,) * 4))))
    post_log(tmp_path, "ss_cold_l_tol_-0.05", osc_output({"c7_t1p5": 150.0, "c0_t0p3": 201.0,
                                                          "c7_t0p3": 151.0, "c0_t1p5": 202.5}))
    # (231.25 + 233.75) / 2 = 232.5, (168.5 + 170.25) / 2 = 169.375, (201 + 202.5) / 2 = 201.75
    assert measured([tmp_path]) == {
        ("tt", 0.0, 0): pytest.approx(232.5e6, rel=1e-14),
        ("tt", 0.0, 7): pytest.approx(169.375e6, rel=1e-14),
        ("ss_cold", -0.05, 0): pytest.approx(201.75e6, rel=1e-14),
        ("ss_cold", -0.05, 7): pytest.approx(150.5e6, rel=1e-14),
    }


def test_runs_of_two_folders(tmp_path):
    post_log(tmp_path / "low", "ff_hot_l_tol_0.05", osc_output(FOUR))
    post_log(tmp_path / "high", "tt_cold", osc_output(FOUR))
    assert set(measured([tmp_path / "low", tmp_path / "high"])) == {
        ("ff_hot", 0.05, 0), ("ff_hot", 0.05, 7), ("tt_cold", 0.0, 0), ("tt_cold", 0.0, 7)}


BAD_LOGS = {
    "one carrier of code 7": ({key: value for key, value in FOUR.items() if key != "c7_t1p5"}, "1 carriers of code 7"),
    "one carrier of code 0": ({key: value for key, value in FOUR.items() if key != "c0_t0p3"}, "1 carriers of code 0"),
    "no carrier": ({}, "0 carriers of code 0"),
    "three carriers of code 0": ({**FOUR, "c0_t0p9": 232.0}, "3 carriers of code 0"),
}


@pytest.mark.parametrize("name", BAD_LOGS)
def test_log_without_two_carriers_refused(tmp_path, name):
    carriers, reason = BAD_LOGS[name]
    post_log(tmp_path, "tt", osc_output(carriers))
    with pytest.raises(ValueError, match=reason):
        measured([tmp_path])


def test_log_of_unknown_run_refused(tmp_path):
    post_log(tmp_path, "nokit_l_tol_0.0", osc_output(FOUR))
    with pytest.raises(ValueError, match="names no corner"):
        measured([tmp_path])


def test_garbled_carrier_refused(tmp_path):
    post_log(tmp_path, "tt", osc_output({**FOUR, "c0_t0p3": float("nan")}))
    with pytest.raises(ValueError):
        measured([tmp_path])


def test_folder_without_logs_refused(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(ValueError):
        measured([tmp_path])


# REALISED Q CHECK
@pytest.mark.parametrize("values", [(31.0, 33.0, 32.0, 32.0), (33.0, 31.0, 31.0, 33.0)], ids=["low first", "high first"])
def test_q_at_the_limits_passes(tmp_path, values):
    post_log(tmp_path, "tt", q_log(*values))
    assert check([tmp_path]) == 4


def test_every_run_counted(tmp_path):
    for run in ("tt", "ss_cold_l_tol_-0.05", "ff_hot_l_tol_0.05"):
        post_log(tmp_path, run, q_log(32.0, 31.5, 32.5, 32.0))
    assert check([tmp_path]) == 12


@pytest.mark.parametrize("value", [30.999999, 33.000001], ids=["just under 31", "just over 33"])
def test_q_just_past_a_limit_fails(tmp_path, value):
    post_log(tmp_path, "tt", q_log(32.0, value, 32.0, 32.0))
    with pytest.raises(ValueError, match=f"q_c0_t1p5 is {value!r}, outside 31 to 33"):
        check([tmp_path])


@pytest.mark.parametrize("values, name", [
    ((33.5, 32.0, 32.0, 32.0), "q_c0_t0p3"),
    ((32.0, 32.0, 32.0, 33.5), "q_c7_t1p5"),
    ((30.5, 32.0, 32.0, 32.0), "q_c0_t0p3"),
    ((32.0, 32.0, 32.0, 30.5), "q_c7_t1p5"),
], ids=["high first", "high last", "low first", "low last"])
def test_q_out_of_range_in_either_order(tmp_path, values, name):
    post_log(tmp_path, "tt", q_log(*values))
    with pytest.raises(ValueError, match=f"{name} is"):
        check([tmp_path])


# the logs are read in sorted order of their run folders
@pytest.mark.parametrize("bad, good", [("ff_cold", "tt"), ("tt", "ff_cold")], ids=["bad run first", "bad run last"])
def test_q_out_of_range_in_either_run(tmp_path, bad, good):
    post_log(tmp_path, bad, q_log(32.0, 32.0, 30.9, 32.0))
    post_log(tmp_path, good, q_log(32.0, 32.0, 32.0, 32.0))
    with pytest.raises(ValueError, match=f"{bad}.post.log: q_c7_t0p3 is 30.9, outside"):
        check([tmp_path])


@pytest.mark.parametrize("lines, reason", [
    (q_log(32.0, 32.0, 32.0), "gives 3 realised Q figures, 4 are needed"),
    (q_log(32.0, 32.0, 32.0, 32.0) + ["q_c7_t1p5 = 32.0"], "gives 5 realised Q figures"),
    (osc_output(FOUR), "gives 0 realised Q figures"),
    (q_log(32.0, 32.0, 32.0, "32.0x"), None),
    (q_log(32.0, 32.0, 32.0, "nan"), "q_c7_t1p5 is nan|not a finite number"),
], ids=["three", "five", "none", "garbled", "nan"])
def test_log_without_four_q_fails(tmp_path, lines, reason):
    post_log(tmp_path, "tt", lines)
    with pytest.raises(ValueError, match=reason):
        check([tmp_path])


def test_folder_without_post_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("q_c0_t0p3 = 32.0\n")
    with pytest.raises(ValueError, match="holds no run's post.log"):
        check([tmp_path])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="holds no run's post.log"):
        check([tmp_path / "osc"])


def test_run_without_post_log_fails(tmp_path):
    post_log(tmp_path, "tt", q_log(32.0, 32.0, 32.0, 32.0))
    (tmp_path / "ss_cold").mkdir()
    with pytest.raises(ValueError):
        check([tmp_path])


def test_underscore_q_fails(tmp_path):
    post_log(tmp_path, "tt", q_log(32.0, 32.0, 32.0, "3_2"))
    with pytest.raises(ValueError):
        check([tmp_path])


def test_no_folder_fails():
    with pytest.raises(ValueError):
        check([])


# CORNERS FROM THE LOCKED LIMITS
def test_grid_from_the_limits():
    corners, inductors = carriers.bench_grid()
    assert corners["ss_cold"] == (1.62, -20) and corners["ff_hot"] == (1.95, 85) and len(corners) == 7
    assert inductors == (-0.05, 0.0, 0.05)


def test_grid_of_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        carriers.bench_grid(tmp_path / "nokit.limits.toml")
