# Row template numbers and parameter checks

import pytest

from slipflop import template
from slipflop.template import TemplateError


def test_height_is_whole_tracks():
    assert template.HEIGHT == pytest.approx(template.TRACKS * template.TRACK)
    assert template.HEIGHT == pytest.approx(20.58)


def test_bias_rails_sit_on_metal3_tracks():
    for y in (template.VBIAS_Y, template.VCAS_Y):
        assert (y / template.TRACK) == pytest.approx(round(y / template.TRACK))
    gap = template.VCAS_Y - template.VBIAS_Y - template.BIAS_RAIL_WIDTH
    assert gap >= 0.21


def test_rails():
    rails = template.rails()
    assert rails["VEE"] == ("Metal1", 0.0, 1.20)
    assert rails["VCC"] == ("Metal1", template.HEIGHT, 1.20)
    assert rails["VBIAS"][0] == "Metal3"


@pytest.mark.parametrize("width, count", [(0.48, 1), (14.4, 30), ("15.36", 32)])
def test_columns(width, count):
    assert template.columns(width) == count


@pytest.mark.parametrize("width", [14.41, 14.39, 0.0, -0.48, 0.24, "wide", None])
def test_columns_refuses_off_grid_or_garbled(width):
    with pytest.raises(TemplateError):
        template.columns(width)


@pytest.mark.parametrize("nx, value", [(1, 1), (10, 10), ("3", 3), (2.0, 2)])
def test_nx_in_range(nx, value):
    assert template.check_nx(nx) == value


@pytest.mark.parametrize("nx", [0, 11, 1.5, -1, "x", None, True])
def test_nx_out_of_range_or_garbled(nx):
    with pytest.raises(TemplateError):
        template.check_nx(nx)


def test_track_x():
    assert template.track_x(1) == pytest.approx(0.48)
    assert template.track_x(30) == pytest.approx(14.4)
    with pytest.raises(TemplateError):
        template.track_x(0)
