# ==============================================================================
# test_corner.py  Corner header of the plain ngspice runner
# ==============================================================================

from pathlib import Path

import pytest

from habit import corner

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "habit.limits.toml"


def test_every_corner_of_the_limits_has_a_header():
    for values in corner.corners(LIMITS).values():
        text = corner.header(values, "/pdk")
        assert f".temp {values['temp']}" in text
        assert sum(line.startswith(".lib ") for line in text.split("\n")) == 6


def test_slow_hot_takes_the_slow_and_worst_case_sections():
    text = corner.header(corner.corners(LIMITS)["ss_hot"], "/pdk")
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert "cornerDIO.lib dio_ss" in text


def test_parameters_follow_the_corner():
    text = corner.params(corner.corners(LIMITS)["ff_hot"])
    assert ".param vdd=1.32" in text
    assert ".param vdd18=1.89" in text
    assert ".param vbb=-0.3" in text


def test_an_unknown_corner_fails():
    with pytest.raises(KeyError):
        corner.run("pattern", "nokit_hot", Path("/tmp"), 1)
