from pathlib import Path

import pytest

from odds import build, stick
from odds.stick import StickError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "stick"


def test_catalog_gives_directions():
    sample = stick.parse(CELLS / "odds_sample_1.stick")
    # D reaches the transmission gate's diffusion, yet it is an input
    assert build.directions(sample) == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT"}
    delay = stick.parse(CELLS / "odds_delay_1.stick")
    assert build.directions(delay) == {"A": "INPUT", "Y": "OUTPUT"}
    dffn = stick.parse(CELLS / "odds_dffn_1.stick")
    assert build.directions(dffn) == {"CLK": "INPUT", "D": "INPUT", "RN": "INPUT", "Q": "OUTPUT", "QN": "OUTPUT"}


def test_slice_outside_the_catalog_counts_diffusions():
    text = (CASES / "minimal.stick").read_text() + "pin Y Metal2 4 1.68 right\n"
    minimal = stick.parse_text(text, "minimal.stick")
    assert build.directions(minimal) == {"A": "INPUT", "Y": "OUTPUT"}


def test_pin_missing_from_the_catalog_is_refused():
    text = (CELLS / "odds_delay_1.stick").read_text().replace("pin Y Metal2 4", "pin mid Metal2 4")
    lines = text.splitlines()
    number = next(k for k, line in enumerate(lines, start=1) if line.startswith("pin mid"))
    with pytest.raises(StickError, match=rf"odds_delay_1\.stick:{number}:1: pin mid is neither an input nor an output"):
        build.directions(stick.parse_text(text, "odds_delay_1.stick"))
