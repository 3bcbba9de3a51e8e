from pathlib import Path

import pytest

from odds import stick
from odds.stick import StickError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stick"


def failure(name):
    with pytest.raises(StickError) as caught:
        stick.parse(CASES / f"{name}.stick")
    return caught.value


@pytest.mark.parametrize("name, line, column, words", [
    ("value_missing", 5, 1, "'pmos' takes 5 values"),
    ("unknown_statement", 5, 1, "unknown statement 'transistor'"),
    ("unknown_net", 5, 22, "unknown net 'B'"),
    ("unknown_layer", 5, 7, "unknown layer 'Metal9'"),
    ("under_wmin", 5, 12, "Wmin"),
    ("uncontacted", 5, 12, "without contacts"),
    ("pin_between_tracks", 5, 14, "off the track grid"),
    ("pin_above_tracks", 5, 14, "off the track grid"),
    ("width_off_sites", 2, 7, "not a whole number of 0.48 um sites"),
    ("pin_short", 5, 16, "under the template's 0.72 um"),
    ("pin_near_side", 5, 21, "must touch the side or stay 0.21 um"),
    ("vddt_nmos", 6, 18, "only PMOS sources go to VDDT"),
    ("vddt_without_strap", 5, 18, "VDDT needs the vddt line first"),
    ("vddt_twice", 5, 1, "the vddt strap is drawn twice"),
    ("vddt_pin", 5, 5, "the VDDT pin is its Metal3 strap"),
    ("vddt_on_nets", 3, 10, "declared by the vddt line"),
    ("vddt_before_sites", 2, 1, "comes after the sites line"),
    ("vddt_gate", 6, 22, "a gate on a supply"),
    ("notaps_with_device", 7, 1, "needs its taps, and this one has notaps"),
    ("notaps_after_device", 7, 1, "a slice with devices needs its taps"),
    ("notaps_with_value", 3, 1, "'notaps' takes"),
])
def test_failure_names_file_line_column(name, line, column, words):
    error = failure(name)
    assert (error.line, error.column) == (line, column)
    assert f"{name}.stick:{line}:{column}: " in str(error)
    assert words in str(error)


def test_missing_file():
    with pytest.raises(StickError, match="absent.stick.*cannot read"):
        stick.parse(CASES / "absent.stick")


def test_minimal():
    minimal = stick.parse(CASES / "minimal.stick")
    assert minimal.width == 2.40
    assert minimal.sites == 5
    assert minimal.devices[0].width == 0.30


def test_delay_1():
    delay = stick.parse(ROOT / "cells" / "odds_delay_1.stick")
    assert delay.sites == 5
    assert len(delay.devices) == 4
    line_in, line_out = delay.pin("A"), delay.pin("Y")
    assert line_in.track == line_out.track == 4
    assert line_in.x1 == 0
    assert line_out.x2 == delay.width


def test_tdelay_1():
    stage = stick.parse(ROOT / "cells" / "odds_tdelay_1.stick")
    assert stage.vddt
    sources = {(device.kind, device.left) for device in stage.devices}
    assert sources == {("pmos", "VDDT"), ("nmos", "VSS")}


def test_sample_1():
    sample = stick.parse(ROOT / "cells" / "odds_sample_1.stick")
    assert sample.sites == 24
    assert len(sample.devices) == 24
    assert {pin.name: pin.track for pin in sample.pins} == {"CLK": 4, "D": 2, "QN": 3, "Q": 4}
    assert sample.pin("CLK").x1 == 0
    assert sample.pin("Q").x2 == sample.width


def test_tff_1():
    tff = stick.parse(ROOT / "cells" / "odds_tff_1.stick")
    assert tff.sites == 27
    assert len(tff.devices) == 28
    assert {pin.name: pin.track for pin in tff.pins} == {"CLK": 5, "RN": 7, "QN": 3, "Q": 2}
    for bus in ("CLK", "RN"):
        assert (tff.pin(bus).x1, tff.pin(bus).x2) == (0, tff.width)


def test_dffn_1():
    dffn = stick.parse(ROOT / "cells" / "odds_dffn_1.stick")
    assert dffn.sites == 27
    assert len(dffn.devices) == 28
    assert {pin.name: pin.track for pin in dffn.pins} == {"CLK": 5, "RN": 7, "D": 1, "QN": 3, "Q": 2}
    for bus in ("CLK", "RN"):
        assert (dffn.pin(bus).x1, dffn.pin(bus).x2) == (0, dffn.width)


def test_dffn_1_gates_take_the_other_clock_phase():
    dffn = stick.parse(ROOT / "cells" / "odds_dffn_1.stick")
    tff = stick.parse(ROOT / "cells" / "odds_tff_1.stick")

    def gates(diagram):
        return {(device.column, device.kind): device.gate for device in diagram.devices}

    swapped = {"clkb": "clkp", "clkp": "clkb"}
    for key in ((column, kind) for column in ("mf", "si", "sf", "mi") for kind in ("nmos", "pmos")):
        assert gates(dffn)[key] == swapped[gates(tff)[key]]
    mi = [device for device in dffn.devices if device.column == "mi"]
    assert {device.left for device in mi} == {"D"}
