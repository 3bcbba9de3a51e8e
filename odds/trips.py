"""Trips of the droop detector: the search along a falling test supply, the hand estimate and their comparison."""

import math
from dataclasses import dataclass

# sweep of VDDT, from VDD down to LOWEST of VDD
LOWEST = 0.8
COARSE_STEP_V = 0.020
RESOLUTION_V = 0.001

OUTPUTS = ("calibrate", "detect")
# each output's level at equal supplies, True for high
EQUAL_SUPPLIES = {"calibrate": True, "detect": False}

# the hand estimate against the bench
AGREEMENT_V = 0.010

# digits kept of a VDDT, so that a point probed twice is looked up rather than run again
DIGITS = 7


class TripError(Exception):
    pass


def coarse_points(vdd, lowest=LOWEST, step=COARSE_STEP_V):
    """VDDT from VDD down to lowest of VDD in equal steps of at most step, both ends included."""
    if not vdd > 0 or not 0 < lowest < 1 or not step > 0:
        raise TripError(f"no sweep from VDD = {vdd} V down to {lowest} of it in steps of {step} V")
    span = vdd * (1 - lowest)
    count = math.ceil(round(span / step, 9))
    return [round(vdd - span * number / count, DIGITS) for number in range(count + 1)]


class Record:
    """The outputs' levels at each VDDT probed so far; probe(vddt) gives {output: True when high}."""

    def __init__(self, probe, reference=EQUAL_SUPPLIES):
        self.probe = probe
        self.reference = dict(reference)
        self.levels = {}

    def state(self, vddt):
        key = round(vddt, DIGITS)
        if key not in self.levels:
            found = self.probe(key)
            missing = [output for output in self.reference if output not in found]
            if missing:
                raise TripError(f"no level of {', '.join(missing)} at VDDT = {key:g} V")
            self.levels[key] = {output: bool(found[output]) for output in self.reference}
        return self.levels[key]

    def changed(self, vddt, output):
        return self.state(vddt)[output] != self.reference[output]


def scan(record, points):
    """{output: (last point unchanged, first point changed)} of a descending scan.

    The scan stops once every output has changed somewhere. The first point is the test
    supply at VDD, where every output must read its level at equal supplies.
    """
    first = points[0]
    wrong = [output for output in record.reference if record.changed(first, output)]
    if wrong:
        raise TripError(f"at VDDT = {first:g} V {', '.join(wrong)} already reads other than at equal supplies")
    brackets = {}
    for above, below in zip(points, points[1:]):
        for output in record.reference:
            if output not in brackets and record.changed(below, output):
                brackets[output] = (above, below)
        if len(brackets) == len(record.reference):
            break
    never = [output for output in record.reference if output not in brackets]
    if never:
        raise TripError(f"{', '.join(never)} never changes between VDDT = {points[0]:g} and {points[-1]:g} V")
    return brackets


def bisect(record, output, bracket, resolution=RESOLUTION_V):
    """The VDDT at the changed end of a bracket narrowed to resolution; the ends may come in either order."""
    ends = [round(end, DIGITS) for end in bracket]
    states = [record.changed(end, output) for end in ends]
    if states[0] == states[1]:
        raise TripError(f"{output} reads the same at VDDT = {ends[0]:g} and {ends[1]:g} V, so they hold no change")
    changed, unchanged = ends if states[0] else ends[::-1]
    while abs(changed - unchanged) > resolution:
        middle = round((changed + unchanged) / 2, DIGITS)
        if record.changed(middle, output):
            changed = middle
        else:
            unchanged = middle
    return changed


def find_trips(probe, vdd, lowest=LOWEST, step=COARSE_STEP_V, resolution=RESOLUTION_V, reference=EQUAL_SUPPLIES):
    """({output: VDDT at its first change}, number of points probed)."""
    record = Record(probe, reference)
    brackets = scan(record, coarse_points(vdd, lowest, step))
    trips = {output: bisect(record, output, brackets[output], resolution) for output in record.reference}
    return trips, len(record.levels)


# hand estimate
@dataclass(frozen=True)
class Stages:
    """Single-stage delays in s at one VDDT: the control stage on VDD and the test stage on VDDT,
    each first in its line (driven by the clock) and in the middle (driven by a stage of its kind)."""

    vddt: float
    control_first: float
    control: float
    test_first: float
    test: float


@dataclass(frozen=True)
class Offsets:
    """Test input minus control input, in s, at which each sampler of the two-stage stand-in changes."""

    vddt: float
    calibrate: float
    detect: float


def line_lag(stages, count):
    """Test edge minus control edge, in s, at the inputs of the last stages of lines of count and count - 2 stages."""
    control = stages.control_first + (count - 2) * stages.control
    test = stages.test_first + (count - 4) * stages.test
    return test - control


def predict(stages, offsets, count):
    """{output: VDDT at its first change} of a detector with count control stages.

    An output changes where the lag of the test line reaches its sampler's offset in place.
    Between the points of the tables the margin is taken as straight, and the first point
    from the top where an output has changed gives the trip.
    """
    if count < 4 or count % 2:
        raise TripError(f"no detector of {count} control stages")
    by_voltage = {round(entry.vddt, DIGITS): entry for entry in stages}
    rows = sorted((round(entry.vddt, DIGITS) for entry in offsets), reverse=True)
    missing = [vddt for vddt in rows if vddt not in by_voltage]
    if missing or len(rows) < 2:
        raise TripError(f"stage delays missing at VDDT = {', '.join(f'{vddt:g}' for vddt in missing) or 'all but one'} V")
    table = {round(entry.vddt, DIGITS): entry for entry in offsets}
    trips = {}
    for output in OUTPUTS:
        margins = [line_lag(by_voltage[vddt], count) - getattr(table[vddt], output) for vddt in rows]
        if margins[0] >= 0:
            raise TripError(f"{output} of {count} stages has already changed at VDDT = {rows[0]:g} V")
        for (upper, lower), (above, below) in zip(zip(rows, rows[1:]), zip(margins, margins[1:])):
            if below >= 0:
                trips[output] = upper - (upper - lower) * (-above) / (below - above)
                break
        else:
            raise TripError(f"{output} of {count} stages never changes down to VDDT = {rows[-1]:g} V")
    return trips


def order(trips):
    """The outputs from the first to change (highest VDDT) to the last; a tie keeps the outputs' order."""
    return tuple(sorted(OUTPUTS, key=lambda output: -trips[output]))


def compare(predicted, measured, tolerance=AGREEMENT_V):
    """(largest difference in V, True when the order agrees and every trip is within tolerance)."""
    worst = max(abs(predicted[output] - measured[output]) for output in OUTPUTS)
    return worst, worst <= tolerance and order(predicted) == order(measured)
