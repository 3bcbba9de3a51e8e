import os
from pathlib import Path
from xml.etree import ElementTree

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


def test_layer_numbers_follow_the_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    sources = {}
    for entry in ElementTree.parse(properties).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source
    for name, layer in template.LAYERS.items():
        kit_name = name if "." in name else f"{name}.boundary" if name == "prBoundary" else f"{name}.drawing"
        assert sources.get(kit_name) == f"{layer.layer}/{layer.datatype}", name
