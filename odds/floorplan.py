"""Floorplan of the droop detector for a line length N, shared by the layout and the schematic.

Nothing here imports KLayout or hdl21, so both venvs read the same plan.
"""

import re
from dataclasses import dataclass
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

SHORTEST, LONGEST = 4, 24
SIGNED_OFF = 8

# the experimental line is this many stages shorter than the control line
LEAD = 2

DELAY, TEST_DELAY, SAMPLER, ENDTAP, FILL = "odds_delay_1", "odds_tdelay_1", "odds_sample_1", "odds_endtap", "odds_fill_1"


class FloorplanError(ValueError):
    pass


def line_length(value):
    """N as a whole number; anything but an even number from 4 to 24 is refused."""
    text = str(value).strip()
    if isinstance(value, bool) or not re.fullmatch(r"\+?\d+", text):
        raise FloorplanError(f"line length N must be an even whole number from {SHORTEST} to {LONGEST}, "
                             f"not {value!r}")
    stages = int(text)
    if stages % 2 or not SHORTEST <= stages <= LONGEST:
        raise FloorplanError(f"line length N must be an even whole number from {SHORTEST} to {LONGEST}, "
                             f"not {stages}")
    return stages


def sites(cell, folder=CELLS):
    """Width of a slice in sites, from the sites line of its stick diagram."""
    path = Path(folder) / f"{cell}.stick"
    try:
        text = path.read_text()
    except OSError as error:
        raise FloorplanError(f"{path}: {error}") from error
    found = re.findall(r"^\s*sites\s+(\d+)\s*(?:#.*)?$", text, re.MULTILINE)
    if len(found) != 1:
        raise FloorplanError(f"{path}: expected one sites line, found {len(found)}")
    return int(found[0])


@dataclass(frozen=True)
class Detector:
    """Slices of both rows, left to right; the experimental row is drawn mirrored under the control row."""
    stages: int
    control: tuple
    experimental: tuple

    @property
    def name(self):
        return f"odds_detector_{self.stages}"

    @property
    def test_stages(self):
        return self.experimental.count(TEST_DELAY)


def detector(stages, folder=CELLS):
    stages = line_length(stages)
    test_stages = stages - LEAD
    fill = LEAD * sites(DELAY, folder) // sites(FILL, folder)
    if fill * sites(FILL, folder) != LEAD * sites(DELAY, folder):
        raise FloorplanError(f"{LEAD} stages of {DELAY} are no whole number of {FILL}")
    control = (ENDTAP,) + (DELAY,) * stages + (SAMPLER, ENDTAP)
    experimental = (ENDTAP,) + (TEST_DELAY,) * test_stages + (FILL,) * fill + (SAMPLER, ENDTAP)
    plan = Detector(stages, control, experimental)
    widths = [sum(sites(cell, folder) for cell in row) for row in (control, experimental)]
    if widths[0] != widths[1]:
        raise FloorplanError(f"rows of {plan.name} are {widths[0]} and {widths[1]} sites wide")
    if sites(DELAY, folder) != sites(TEST_DELAY, folder):
        raise FloorplanError(f"{DELAY} and {TEST_DELAY} differ in width, so the samplers would not line up")
    return plan
