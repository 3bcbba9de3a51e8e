import math

import pytest

from odds import constraint
from odds.constraint import ConstraintError

REFERENCE = 0.2
RESOLUTION = 0.004


def flip_flop(limit, fail_below=None, reference=REFERENCE):
    """A made-up flip-flop: clock-to-Q grows as the offset nears the limit, where the
    push-out is exactly 10 %, and it fails below fail_below (or 20 ps under the limit)."""
    fail_below = limit - 0.02 if fail_below is None else fail_below

    def delay(offset):
        if offset < fail_below:
            return None
        return reference * (1 + 0.1 * math.exp(-(offset - limit) / 0.01))

    return delay


def counting(delays):
    """A measure for find_all over {key: delay function}, which counts its runs."""
    calls = []

    def measure(asked):
        calls.append({key: list(offsets) for key, offsets in asked.items()})
        return {key: [delays[key](offset) for offset in offsets] for key, offsets in asked.items()}

    return measure, calls


# bracketing
@pytest.mark.parametrize("limit", [-0.49, -0.2, 0.0, 0.31, 0.52])
def test_limit_inside_the_range(limit):
    found = constraint.find(lambda offsets: [flip_flop(limit)(o) for o in offsets], -0.5, 0.7,
                            resolution=RESOLUTION)
    assert found.failing < limit <= found.value
    assert found.value - found.failing <= RESOLUTION
    assert found.reference == pytest.approx(REFERENCE)
    assert found.delay <= 1.1 * found.reference


def test_limit_just_inside_the_low_end():
    low, high = -0.5, 0.7
    found = constraint.find(lambda offsets: [flip_flop(low + 0.001, fail_below=low + 0.0005)(o) for o in offsets],
                            low, high, resolution=RESOLUTION)
    assert found.failing == low and found.value - low <= RESOLUTION


def test_limit_just_inside_the_safe_end():
    low, high = -0.5, 0.7

    def width(offset):
        return None if offset < high - 0.001 else 5.0

    # a pulse width is judged by failure alone, so the search may end at the safe end
    found = constraint.find(lambda offsets: [width(o) for o in offsets], low, high, pushout=None, resolution=RESOLUTION)
    assert found.value == high
    # a push-out would be measured against a reference that is pushed out itself
    with pytest.raises(ConstraintError, match="within one step"):
        constraint.find(lambda offsets: [flip_flop(high - 0.001)(o) for o in offsets], low, high)


def test_limit_just_outside_each_end():
    low, high = -0.5, 0.7
    with pytest.raises(ConstraintError, match="never fails"):
        constraint.find(lambda offsets: [flip_flop(low - 0.001, fail_below=low - 0.0005)(o) for o in offsets],
                        low, high)
    with pytest.raises(ConstraintError, match="fails even at"):
        constraint.find(lambda offsets: [flip_flop(high + 0.001, fail_below=high + 0.0005)(o) for o in offsets],
                        low, high)


def test_runs_and_points():
    measure, calls = counting({"setup": flip_flop(0.1234)})
    found = constraint.find_all(measure, {"setup": (-0.5, 0.7)}, resolution=RESOLUTION)["setup"]
    assert len(calls) == found.runs <= 1 + constraint.ROUNDS
    first = calls[0]["setup"]
    assert first[0] == 0.7 and first[-1] == -0.5 and len(first) == constraint.BRACKET_POINTS
    assert all(len(call["setup"]) <= constraint.REFINE_POINTS for call in calls[1:])
    # every refining offset lies inside the bracket that the run before left
    assert all(-0.5 < offset < 0.7 for call in calls[1:] for offset in call["setup"])


def test_search_stops_at_the_resolution():
    measure, calls = counting({"hold": flip_flop(0.05)})
    # the bracket's step is 0.17, and one point halves it
    constraint.find_all(measure, {"hold": (-0.5, 0.7)}, resolution=0.1)
    assert len(calls) == 2 and len(calls[1]["hold"]) == 1


def test_failure_without_pushout():
    # a pulse width: any delay passes, however late
    def delay(offset):
        return None if offset < 0.1 else 5.0

    found = constraint.find(lambda offsets: [delay(o) for o in offsets], 0.0, 1.0, pushout=None, resolution=0.001)
    assert found.failing < 0.1 <= found.value <= 0.101


def test_passes_below_a_failure_are_not_trusted():
    # a window that fails at 0.3 and passes again below it: the limit is above 0.3
    def delay(offset):
        return None if 0.29 < offset < 0.31 else REFERENCE

    measure, _ = counting({"setup": delay})
    # the bracket's points are 0.7, 0.5, 0.3, 0.1, -0.1, -0.3
    found = constraint.find_all(measure, {"setup": (-0.3, 0.7)}, bracket_points=6, resolution=RESOLUTION)["setup"]
    assert 0.29 < found.failing < 0.31 <= found.value <= 0.31 + RESOLUTION


# several limits in one run, in both orders
@pytest.mark.parametrize("limits", [(0.12, -0.03), (-0.03, 0.12)])
def test_limits_sharing_runs(limits):
    delays = {("setup", "rise"): flip_flop(limits[0]), ("setup", "fall"): flip_flop(limits[1], reference=0.3)}
    measure, calls = counting(delays)
    found = constraint.find_all(measure, {key: (-0.5, 0.7) for key in delays}, resolution=RESOLUTION)
    for key, limit in zip(delays, limits):
        assert found[key].failing < limit <= found[key].value <= limit + RESOLUTION
    assert found[("setup", "fall")].reference == pytest.approx(0.3)
    assert all(set(call) <= set(delays) for call in calls)


# refused runs
@pytest.mark.parametrize("answer", [
    lambda asked: {key: offsets[1:] and [REFERENCE] * (len(offsets) - 1) for key, offsets in asked.items()},
    lambda asked: {key: [REFERENCE] * len(offsets) + [REFERENCE] for key, offsets in asked.items()},
    lambda asked: {key: [float("nan")] * len(offsets) for key, offsets in asked.items()},
    lambda asked: {key: [float("inf")] * len(offsets) for key, offsets in asked.items()},
    lambda asked: {key: [-REFERENCE] * len(offsets) for key, offsets in asked.items()},
    lambda asked: {key: [0.0] * len(offsets) for key, offsets in asked.items()},
    lambda asked: {key: ["0.2"] * len(offsets) for key, offsets in asked.items()},
    lambda asked: {key: [True] * len(offsets) for key, offsets in asked.items()},
    lambda asked: {"other": [REFERENCE] * len(offsets) for offsets in asked.values()},
    lambda asked: None,
    lambda asked: {key: None for key in asked},
])
def test_garbled_runs_refused(answer):
    with pytest.raises(ConstraintError):
        constraint.find_all(answer, {"setup": (-0.5, 0.7)})


@pytest.mark.parametrize("span", [(0.7, -0.5), (0.1, 0.1), (float("nan"), 0.5), ("low", 0.5), (0.1,)])
def test_bad_ranges_refused(span):
    with pytest.raises(ConstraintError, match="range"):
        constraint.find_all(lambda asked: {}, {"setup": span})


def test_one_bad_result_refused_late():
    # the bracket reads well; a refining run then returns garbage for one offset
    calls = []

    def measure(asked):
        calls.append(asked)
        results = {key: [flip_flop(0.1)(o) for o in offsets] for key, offsets in asked.items()}
        if len(calls) == 2:
            results["setup"][0] = float("nan")
        return results

    with pytest.raises(ConstraintError, match="neither a delay nor a failure"):
        constraint.find_all(measure, {"setup": (-0.5, 0.7)}, resolution=RESOLUTION)


def test_pushout_just_past_a_tenth():
    # a tenth of push-out passes, a little more fails, so the limit is where the step lies
    def delay(offset):
        return REFERENCE * (1.1 if offset >= 0.2 else 1.101) if offset < 0.6 else REFERENCE

    found = constraint.find(lambda offsets: [delay(o) for o in offsets], -0.5, 0.7, resolution=RESOLUTION)
    assert found.failing < 0.2 <= found.value <= 0.2 + RESOLUTION
