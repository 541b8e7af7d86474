import pytest

from fringetank.analysis import curves
from fringetank.analysis.tuning import CODES, TUNES, label


# STEP GAINS
def test_step_gains_of_a_hand_curve():
    # falling 2 MHz/V up to 0.9 V and 4 MHz/V above it
    curve = {tune: 200e6 - 2e6 * min(tune, 0.9) - 4e6 * max(tune - 0.9, 0) for tune in TUNES}
    steps, mid = curves.step_gains(curve)
    assert steps == pytest.approx([2e6, 2e6, 2e6, 4e6, 4e6, 4e6], rel=1e-9)
    # 0.8 to 1.0 V spans 0.1 V at each slope
    assert mid == pytest.approx(3e6, rel=1e-9)


def test_step_gains_are_magnitudes():
    curve = {tune: 150e6 + 1e6 * tune for tune in TUNES}
    steps, mid = curves.step_gains(curve)
    assert steps == pytest.approx([1e6] * 6, rel=1e-9) and mid == pytest.approx(1e6, rel=1e-9)


# POST LOGS
def write_log(folder, corner, skip=None):
    run = folder / curves.RUN.format(corner=corner)
    run.mkdir(parents=True)
    lines = []
    for code in CODES:
        for tune in TUNES:
            name = f"c{code}_t{label(tune)}"
            if name != skip:
                lines += [f"f_{name}_mhz = {200 - 10 * code - tune!r}", f"swing_{name}_vpp = {1 + code / 10!r}"]
    (run / "post.log").write_text("\n".join(lines) + "\n")


def test_measured_reads_every_point(tmp_path):
    write_log(tmp_path, "tt")
    points = curves.measured(tmp_path, "tt")
    assert len(points) == len(CODES) * len(TUNES)
    assert points[(3, 0.9)] == pytest.approx((169.1e6, 1.3), rel=1e-12)


def test_measured_refuses_a_missing_point(tmp_path):
    write_log(tmp_path, "tt", skip="c7_t1p5")
    with pytest.raises(ValueError, match="gives no f_c7_t1p5_mhz"):
        curves.measured(tmp_path, "tt")


def test_measured_refuses_a_missing_run(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        curves.measured(tmp_path, "ss_cold")
