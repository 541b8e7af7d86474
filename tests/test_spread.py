import math

import numpy
import pytest

from conftest import printed, raw_bytes
from fringetank.analysis import spread
from fringetank.analysis.tuning import Point

DT = 20e-12
HOLD = 400e-9  # past the tuning bench's 250 ns start and 100 ns settling, with a window to spare


# SYNTHETIC RUNS


def run(levels, carriers, amplitude=0.5, drawn_ma=0.3):
    """A run holding each tune level for HOLD, a sine at each level's carrier and a steady supply."""
    count = round(HOLD / DT)
    source = numpy.concatenate([numpy.full(count, level) for level in levels])
    frequency = numpy.concatenate([numpy.full(count, carrier) for carrier in carriers])
    time = numpy.arange(len(source)) * DT
    phase = 2 * math.pi * numpy.concatenate(([0.0], numpy.cumsum(frequency[:-1] * DT)))
    return {"time": time, "v(tank)": 0.9 + amplitude * numpy.sin(phase), "v(x2.vtune_s)": source,
            "i(v.x2.vvdd)": numpy.full(len(time), -drawn_ma * 1e-3), "i(v.x2.vvref)": numpy.zeros(len(time))}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    def write(runs):
        for name, vectors in runs.items():
            (tmp_path / f"{name}.raw").write_bytes(raw_bytes(vectors))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        return tmp_path

    return write


def standard(**changes):
    runs = {"spread_c7": run((1.5,), (160e6,), amplitude=0.45, drawn_ma=0.35),
            "spread_c0": run((0.3,), (230e6,), amplitude=0.6, drawn_ma=0.28),
            "spread_c3": run((0.8, 1.0), (190.5e6, 190.0e6), amplitude=0.5, drawn_ma=0.31)}
    runs.update(changes)
    return runs


# FIGURES
def test_figures_of_hand_made_points():
    points = [Point(7, 1.5, 160e6, 0, 0.9, 0.35, (0, 1)), Point(0, 0.3, 230e6, 0, 1.2, 0.28, (0, 1)),
              Point(3, 0.8, 190.5e6, 0, 1.0, 0.31, (0, 1)), Point(3, 1.0, 190.0e6, 0, 1.1, 0.30, (0, 1))]
    found = spread.figures(points)
    # gain |190.0 - 190.5| MHz over 0.2 V is 2.5 MHz/V, and mid tune sits half way, 190.25 MHz
    assert found == pytest.approx({"f_low_mhz": 160.0, "f_high_mhz": 230.0, "gain_mid_mhz_v": 2.5,
                                   "f_mid_mhz": 190.25, "swing_vpp": 0.9, "supply_ma": 0.35}, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1], ids=["as run", "reversed"])
def test_least_swing_and_greatest_supply_in_either_order(order):
    points = [Point(7, 1.5, 160e6, 0, 1.3, 0.20, (0, 1)), Point(0, 0.3, 230e6, 0, 0.7, 0.45, (0, 1)),
              Point(3, 0.8, 190.5e6, 0, 1.0, 0.31, (0, 1)), Point(3, 1.0, 190.0e6, 0, 0.8, 0.30, (0, 1))][::order]
    found = spread.figures(points)
    assert found["swing_vpp"] == 0.7 and found["supply_ma"] == 0.45


def test_rising_carrier_gives_a_magnitude():
    points = [Point(7, 1.5, 160e6, 0, 1, 0.3, (0, 1)), Point(0, 0.3, 230e6, 0, 1, 0.3, (0, 1)),
              Point(3, 0.8, 190.0e6, 0, 1, 0.3, (0, 1)), Point(3, 1.0, 190.4e6, 0, 1, 0.3, (0, 1))]
    assert spread.figures(points)["gain_mid_mhz_v"] == pytest.approx(2.0, rel=1e-12)


def test_missing_point_refused():
    points = [Point(7, 1.5, 160e6, 0, 1, 0.3, (0, 1)), Point(0, 0.3, 230e6, 0, 1, 0.3, (0, 1)),
              Point(3, 0.8, 190.0e6, 0, 1, 0.3, (0, 1))]
    with pytest.raises(ValueError, match="no point of code 3 at 1 V"):
        spread.figures(points)


# COMMAND LINE
def test_main_prints_the_figures(bench, capsys):
    bench(standard())
    assert spread.main([]) == 0
    out, err = capsys.readouterr()
    found = printed(out)
    assert list(found) == ["f_low_mhz", "f_high_mhz", "gain_mid_mhz_v", "f_mid_mhz", "swing_vpp", "supply_ma"]
    assert found["f_low_mhz"] == pytest.approx(160.0, rel=1e-6)
    assert found["f_high_mhz"] == pytest.approx(230.0, rel=1e-6)
    assert found["gain_mid_mhz_v"] == pytest.approx(2.5, rel=1e-3)
    assert found["f_mid_mhz"] == pytest.approx(190.25, rel=1e-6)
    # the least swing is code 7's 0.9 Vpp, the greatest supply code 7's 0.35 mA
    assert found["swing_vpp"] == pytest.approx(0.9, rel=1e-3)
    assert found["supply_ma"] == pytest.approx(0.35, rel=1e-9)
    assert "largest difference of window halves" in err


def test_main_fails_on_a_missing_run(bench, capsys):
    runs = standard()
    del runs["spread_c0"]
    bench(runs)
    assert spread.main([]) == 1
    assert capsys.readouterr().err.startswith("FAIL: cannot read")


def test_main_fails_on_a_garbled_run(bench, capsys):
    folder = bench(standard())
    data = (folder / "spread_c3.raw").read_bytes()
    (folder / "spread_c3.raw").write_bytes(data[:-100])
    assert spread.main([]) == 1
    assert "truncated" in capsys.readouterr().err


def test_main_fails_where_code_3_holds_one_level(bench, capsys):
    bench(standard(spread_c3=run((0.8,), (190.5e6,))))
    assert spread.main([]) == 1
    assert "visits 0.8 V, not the steps 0.8, 1 V" in capsys.readouterr().err


def test_main_fails_on_a_dead_core(bench, capsys):
    runs = standard()
    runs["spread_c7"]["v(tank)"] = numpy.full(len(runs["spread_c7"]["time"]), 0.9)
    bench(runs)
    assert spread.main([]) == 1
    assert "code 7 at 1.5 V" in capsys.readouterr().err


def test_main_refuses_arguments(capsys):
    assert spread.main(["extra"]) == 1
    assert "usage" in capsys.readouterr().err


def test_main_refuses_an_empty_folder_setting(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert spread.main([]) == 1
    assert "SIGNOFF_DIR is set but empty" in capsys.readouterr().err
