import subprocess
import sys
from pathlib import Path

import pytest

from fringetank import core
from fringetank.analysis import sections

ROOT = Path(__file__).resolve().parent.parent


# MIM SIZES
@pytest.mark.parametrize("capacitance, side", [(0.35e-12, 13.0), (0.4e-12, 14.0), (0.3e-12, 12.0), (0.1e-12, 7.0)])
def test_mim_side_from_the_model(capacitance, side):
    # the kit's model gives 2 fF/um2 over the side grown by 0.15 um: 13.0 um is 2 * 13.15^2 = 346 fF
    assert core.mim_side(capacitance) == side
    assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(capacitance, rel=0.04)


# SECTIONS
def test_sections_equal_the_study_result():
    # the core holds the chosen design in its own parameters; the study's result must equal them
    rows = core.sections(core.PARAMETERS)
    design = sections.CHOSEN
    assert core.PARAMETERS["ladder_units"] == sections.LADDER_UNITS
    unit = sections.VREF / sections.LADDER_UNITS
    assert [row[0] * unit for row in rows] == pytest.approx(list(design.taps), abs=1e-12)
    assert [row[1] for row in rows] == list(design.each("fingers"))
    assert [row[2] for row in rows] == [core.mim_side(value) for value in design.each("coupling")]
    assert [row[3] for row in rows] == [core.mim_side(value) for value in design.each("fixed")]
    assert [row[4] for row in rows] == list(core.PARAMETERS["bias_lengths"])


def test_sections_rows():
    assert core.sections(core.PARAMETERS) == [(0, 12, 13.0, 14.0, 0.97), (7, 10, 12.0, 7.0, 1.315),
                                              (16, 10, 12.0, 7.0, 2.74)]


@pytest.mark.parametrize("name", ["section_taps", "section_fingers", "coupling_sides", "fixed_sides",
                                  "bias_lengths"])
def test_unequal_section_counts_refused(name):
    changed = dict(core.PARAMETERS, **{name: core.PARAMETERS[name][:2]})
    with pytest.raises(ValueError, match=f"unequal counts: .*2 {name}"):
        core.sections(changed)


@pytest.mark.parametrize("taps, bad", [((0, 7, 17), 17), ((-1, 7, 16), -1)])
def test_tap_off_the_ladder_refused(taps, bad):
    with pytest.raises(ValueError, match=f"section tap {bad} is not on the ladder's 16 units"):
        core.sections(dict(core.PARAMETERS, section_taps=taps))


def test_core_imports_no_analysis():
    # the layers run one way: the analysis reads the core, the core reads no analysis
    result = subprocess.run([sys.executable, "-c", "import sys, fringetank.core, fringetank.build; "
                             "print(sorted(name for name in sys.modules if name.startswith('fringetank.analysis')))"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


def test_unknown_parameter_refused():
    with pytest.raises(ValueError, match="unknown core parameters"):
        core.vco_core(m1_width=5.0)
