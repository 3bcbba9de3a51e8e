import math
import random
from pathlib import Path

import pytest

from odds import metastability as meta
from odds.metastability import MetastabilityError, Record

CASES = Path(__file__).resolve().parent / "cases" / "metastability"
QUIET = 1e-9


def latch(tau, metastable, base=150e-12):
    """A made-up flip-flop: clock-to-Q grows as tau times the log of the offset's distance from metastable."""
    def measure(offset, width=None):
        distance = offset - metastable
        if distance > 0:
            return Record(offset, 1.0, QUIET, base + tau * math.log(1e-11 / distance))
        return Record(offset, 0.0, QUIET)
    return measure


def line(tau, deltas, metastable=0.0, base=150e-12):
    return [Record(metastable + delta, 1.0, QUIET, base - tau * math.log(delta)) for delta in deltas]


def decades(count, span, start=1e-16):
    return [start * 10 ** (span * number / (count - 1)) for number in range(count)]


# search and fit on a clean exponential
@pytest.mark.parametrize("tau, metastable", [(60e-12, -15e-12), (120e-12, 120e-12)])
def test_synthetic_latch_gives_back_tau(tau, metastable):
    measure = latch(tau, metastable)
    (missed, taken), records = meta.bisect(measure, -300e-12, 300e-12, 1e-18)
    assert missed < metastable <= taken
    assert taken - missed <= 1e-18
    assert len(records) == meta.rounds(-300e-12, 300e-12, 1e-18) == 30
    found = (missed + taken) / 2
    fit = meta.fit_tau([measure(offset) for offset in meta.sweep_offsets(found)], found)
    assert fit.tau == pytest.approx(tau, rel=0.01)
    assert fit.points == 7
    assert fit.decades == pytest.approx(3.0)


def test_fit_exact_line():
    fit = meta.fit_tau(line(64e-12, meta.SWEEP_DELTAS), 0.0)
    assert fit.tau == pytest.approx(64e-12, rel=1e-9)
    assert fit.worst_residual < 1e-15


def test_fit_ignores_order():
    records = line(64e-12, decades(6, 2))
    records[2] = Record(records[2].offset, 1.0, QUIET, records[2].clock_to_q + 2e-12)
    shuffled = records[:]
    random.Random(4).shuffle(shuffled)
    forward, backward = meta.fit_tau(records, 0.0), meta.fit_tau(records[::-1], 0.0)
    assert forward.tau == pytest.approx(backward.tau, rel=1e-12)
    assert forward.tau == pytest.approx(meta.fit_tau(shuffled, 0.0).tau, rel=1e-12)


def test_sweep_offsets():
    offsets = meta.sweep_offsets(-15e-12)
    assert len(offsets) == 7
    assert offsets[0] - (-15e-12) == pytest.approx(1e-16, rel=1e-3)
    assert offsets[-1] - (-15e-12) == pytest.approx(1e-13, rel=1e-6)


# limits of the fit
def test_fit_points_limit():
    assert meta.fit_tau(line(64e-12, decades(5, 1.5)), 0.0).points == 5
    with pytest.raises(MetastabilityError, match="4 points, and the fit needs 5"):
        meta.fit_tau(line(64e-12, decades(4, 1.5)), 0.0)


def test_fit_span_limit():
    assert meta.fit_tau(line(64e-12, decades(5, 1.01)), 0.0).decades == pytest.approx(1.01)
    with pytest.raises(MetastabilityError, match="span 0.99 decades"):
        meta.fit_tau(line(64e-12, decades(5, 0.99)), 0.0)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_fit_residual_limit(share, passes):
    # five points evenly spaced in log; moving the middle one by s leaves it 0.8 s off the line
    tau = 64e-12
    records = line(tau, decades(5, 2))
    push = share * meta.RESIDUAL_SHARE * tau / 0.8
    records[2] = Record(records[2].offset, 1.0, QUIET, records[2].clock_to_q + push)
    if passes:
        assert meta.fit_tau(records, 0.0).worst_residual == pytest.approx(0.8 * push, rel=1e-6)
    else:
        with pytest.raises(MetastabilityError, match="off the line"):
            meta.fit_tau(records, 0.0)


def test_fit_refuses_rising_clock_to_q():
    with pytest.raises(MetastabilityError, match="does not fall"):
        meta.fit_tau(line(-64e-12, meta.SWEEP_DELTAS, base=3e-9), 0.0)


# records that never resolve
@pytest.mark.parametrize("final, current, result", [
    (0.1, QUIET, False), (0.9, QUIET, True), (1.0, 1e-6, True), (0.0, -1e-6, False),
])
def test_settled_at_the_limits(final, current, result):
    assert meta.captured(Record(0.0, final, current)) is result


@pytest.mark.parametrize("final, current", [(0.1001, QUIET), (0.8999, QUIET), (0.5, QUIET),
                                            (1.0, 1.001e-6), (0.0, -1.001e-6)])
def test_never_resolves(final, current):
    assert not meta.settled(Record(0.0, final, current))
    with pytest.raises(MetastabilityError, match="never resolves"):
        meta.captured(Record(0.0, final, current))


def test_bisect_refuses_a_latch_that_hangs():
    def measure(offset, width):
        return Record(offset, 0.5, 3e-5)
    with pytest.raises(MetastabilityError, match="never resolves"):
        meta.bisect(measure, -300e-12, 300e-12, 1e-12)


def test_fit_refuses_a_sweep_point_that_missed():
    records = line(64e-12, meta.SWEEP_DELTAS)
    records[3] = Record(records[3].offset, 0.0, QUIET)
    with pytest.raises(MetastabilityError, match="missed"):
        meta.fit_tau(records, 0.0)


# garbled records
@pytest.mark.parametrize("record", [
    Record(float("nan"), 1.0, QUIET), Record(0.0, "high", QUIET), Record(0.0, 1.0, None),
    Record(0.0, True, QUIET), (0.0, 1.0, QUIET),
])
def test_garbled_record(record):
    with pytest.raises(MetastabilityError, match="garbled"):
        meta.captured(record)


def test_final_out_of_range():
    with pytest.raises(MetastabilityError, match="Q ends at 2 of VDD"):
        meta.captured(Record(0.0, 2.0, QUIET))


@pytest.mark.parametrize("clock_to_q", [None, float("inf"), 0.0, -1e-12])
def test_fit_refuses_garbled_clock_to_q(clock_to_q):
    records = line(64e-12, meta.SWEEP_DELTAS)
    records[1] = Record(records[1].offset, 1.0, QUIET, clock_to_q)
    with pytest.raises(MetastabilityError, match="clock-to-Q"):
        meta.fit_tau(records, 0.0)


def test_fit_refuses_offset_below_metastable():
    with pytest.raises(MetastabilityError, match="not above the metastable offset"):
        meta.fit_tau(line(64e-12, meta.SWEEP_DELTAS), 1e-16)
    with pytest.raises(MetastabilityError, match="no number"):
        meta.fit_tau(line(64e-12, meta.SWEEP_DELTAS), float("nan"))


# the bracket
def test_bracket_in_either_order():
    records = [Record(offset * 1e-12, float(offset > -14), QUIET) for offset in (-40, -20, -15, -14, -13, 0, 30)]
    assert meta.bracket(records) == (-14e-12, -13e-12)
    assert meta.bracket(records[::-1]) == (-14e-12, -13e-12)


def test_bracket_refuses_capture_below_a_miss():
    records = [Record(-20e-12, 0.0, QUIET), Record(-15e-12, 1.0, QUIET), Record(-10e-12, 0.0, QUIET)]
    with pytest.raises(MetastabilityError, match="captured at -1.5e-11 s but missed at -1e-11 s"):
        meta.bracket(records)
    with pytest.raises(MetastabilityError, match="captured at -1.5e-11 s but missed at -1e-11 s"):
        meta.bracket(records[::-1])


@pytest.mark.parametrize("final, message", [(1.0, "every offset captured"), (0.0, "no offset captured")])
def test_bracket_needs_both_sides(final, message):
    with pytest.raises(MetastabilityError, match=message):
        meta.bracket([Record(offset * 1e-12, final, QUIET) for offset in (-10, 0, 10)])
    with pytest.raises(MetastabilityError, match="no records"):
        meta.bracket([])


def test_bisect_outside_the_range():
    with pytest.raises(MetastabilityError, match="every offset captured"):
        meta.bisect(latch(60e-12, -400e-12), -300e-12, 300e-12, 1e-12)
    with pytest.raises(MetastabilityError, match="no offset captured"):
        meta.bisect(latch(60e-12, 400e-12), -300e-12, 300e-12, 1e-12)


def test_rounds():
    assert meta.rounds(0.0, 1e-12, 1e-12) == 0
    assert meta.rounds(0.0, 1.001e-12, 1e-12) == 1
    assert meta.rounds(-300e-12, 300e-12, 1e-18) == 30
    for low, high, resolution in ((1e-12, 0.0, 1e-18), (0.0, 1e-12, 0.0), (0.0, float("inf"), 1e-18)):
        with pytest.raises(MetastabilityError):
            meta.rounds(low, high, resolution)


# the operating point of the pole-zero run
def test_metastable_point_limits():
    meta.check_metastable_point({"m1": 0.3001, "m2": 0.8999}, 1.2)
    for volts in (0.2999, 0.9001):
        with pytest.raises(MetastabilityError, match="a stable state"):
            meta.check_metastable_point({"m1": 0.6, "m2": volts}, 1.2)
        with pytest.raises(MetastabilityError, match="a stable state"):
            meta.check_metastable_point({"m2": volts, "m1": 0.6}, 1.2)
    with pytest.raises(MetastabilityError, match="reads nan"):
        meta.check_metastable_point({"m1": float("nan")}, 1.2)
    with pytest.raises(MetastabilityError, match="no latch node"):
        meta.check_metastable_point({}, 1.2)


# pole-zero listings
def test_regeneration_pole_in_either_place():
    for name in ("pole_one.txt", "pole_one_first.txt"):
        assert meta.regeneration_pole((CASES / name).read_text(), name) == 1.504729e10


@pytest.mark.parametrize("name, message", [
    ("pole_two.txt", "2 poles in the right half-plane"),
    ("pole_none.txt", "0 poles in the right half-plane"),
    ("pole_complex.txt", "is not real"),
    ("pole_garbled.txt", "unreadable pole line"),
    ("pole_nan.txt", "nan"),
    ("pole_empty.txt", "no poles"),
    ("pole_gave_up.txt", "iteration limit reached"),
])
def test_regeneration_pole_refuses(name, message):
    with pytest.raises(MetastabilityError, match=message):
        meta.regeneration_pole((CASES / name).read_text(), name)
