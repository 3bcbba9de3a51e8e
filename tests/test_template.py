import pytest

from odds import template
from odds.template import TemplateError


def test_width_of_whole_sites():
    assert template.sites_for_width(2.40) == 5


def test_width_past_whole_sites():
    with pytest.raises(TemplateError, match="not a whole number of 0.48 um sites"):
        template.sites_for_width(2.405)


def test_zero_sites():
    with pytest.raises(TemplateError, match="not a whole number"):
        template.sites_for_width(0)
    with pytest.raises(TemplateError, match="not a whole number of sites"):
        template.width_for_sites(0)


def test_line_track():
    assert template.track_y(4) == pytest.approx(1.89)


@pytest.mark.parametrize("track", [4.5, 8, 0])
def test_off_track_grid(track):
    with pytest.raises(TemplateError, match="off the track grid"):
        template.track_y(track)


def test_line_track_is_middle_of_slice():
    assert template.mirrored_y(template.track_y(4)) == pytest.approx(template.track_y(4))


def test_tap_contacts():
    assert template.tap_contact_xs(2.40) == pytest.approx([0.16, 0.64, 1.12, 1.60, 2.08])
