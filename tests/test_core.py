import pytest

from fringetank import core
from fringetank.analysis import sections


# MIM SIZES
@pytest.mark.parametrize("capacitance, side", [(0.35e-12, 13.0), (0.4e-12, 14.0), (0.3e-12, 12.0), (0.1e-12, 7.0)])
def test_mim_side_from_the_model(capacitance, side):
    # the kit's model gives 2 fF/um2 over the side grown by 0.15 um: 13.0 um is 2 * 13.15^2 = 346 fF
    assert core.mim_side(capacitance) == side
    assert 2e-15 * (side + 0.15) ** 2 == pytest.approx(capacitance, rel=0.04)


# SECTIONS
def test_sections_follow_the_study():
    rows = core.study_sections(core.PARAMETERS["bias_lengths"])
    unit = sections.VREF / sections.LADDER_UNITS
    assert [row[0] * unit for row in rows] == pytest.approx(list(sections.CHOSEN.taps), abs=1e-12)
    assert [row[1] for row in rows] == list(sections.CHOSEN.each("fingers"))
    assert [row[4] for row in rows] == list(core.PARAMETERS["bias_lengths"])


def test_wrong_count_of_bias_lengths_refused():
    with pytest.raises(ValueError, match="2 bias lengths for 3 sections"):
        core.study_sections((2.85, 4.95))


def test_unknown_parameter_refused():
    with pytest.raises(ValueError, match="unknown core parameters"):
        core.vco_core(m1_width=5.0)
