"""Search for a flip-flop's timing limit, from runs that step an offset once per clock cycle."""

import math
from dataclasses import dataclass

PUSHOUT = 0.10
BRACKET_POINTS = 8
REFINE_POINTS = 6
ROUNDS = 3


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    value: float      # least offset that passed, with every offset above it passing
    failing: float    # greatest offset that failed
    reference: float  # delay at the safe end of the range
    delay: float      # delay at value
    runs: int


def _checked(key, offsets, results):
    if not isinstance(results, (list, tuple)) or len(results) != len(offsets):
        raise ConstraintError(f"{key}: {len(offsets)} offsets measured, and the run gave {results!r}")
    for offset, result in zip(offsets, results):
        if result is None:
            continue
        if isinstance(result, bool) or not isinstance(result, (int, float)) or not math.isfinite(result) or result <= 0:
            raise ConstraintError(f"{key}: at offset {offset:g} the run gave {result!r}, neither a delay nor a failure")
    return list(results)


def find_all(measure, ranges, pushout=PUSHOUT, bracket_points=BRACKET_POINTS, refine_points=REFINE_POINTS,
             rounds=ROUNDS, resolution=0.0):
    """Bracket and refine several limits, which share each run.

    An offset is any time where a larger value is safer: data before clock for setup,
    data after clock for hold, the width of a clock pulse. ranges is {key: (low, high)}.
    measure({key: [offset, ...]}) runs once and returns {key: [delay or None, ...]} in
    the same order, None where the flip-flop did not take the value. The first offset
    of the first run is high, and its delay is the reference. An offset passes when its
    delay is at most (1 + pushout) times the reference; with pushout None, any delay
    passes. Nothing here runs a simulator, so the same search serves our cells and the
    kit's.
    """
    if bracket_points < 2 or refine_points < 1 or rounds < 0:
        raise ConstraintError("the bracket needs two points and each refinement one")
    spans = {}
    for key, span in ranges.items():
        try:
            low, high = (float(end) for end in span)
        except (TypeError, ValueError) as error:
            raise ConstraintError(f"{key}: range {span!r} is not two numbers") from error
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise ConstraintError(f"{key}: range {span!r} is empty")
        spans[key] = low, high

    def run(asked):
        answer = measure(asked)
        if not isinstance(answer, dict) or set(answer) != set(asked):
            raise ConstraintError(f"a run for {sorted(map(str, asked))} gave {answer!r}")
        return {key: _checked(key, offsets, answer[key]) for key, offsets in asked.items()}

    # bracket
    asked = {}
    for key, (low, high) in spans.items():
        step = (high - low) / (bracket_points - 1)
        asked[key] = [high - k * step for k in range(bracket_points - 1)] + [low]
    seen = {key: list(zip(asked[key], results)) for key, results in run(asked).items()}
    runs = 1
    reference = {}
    for key, (low, high) in spans.items():
        first = seen[key][0][1]
        if first is None:
            raise ConstraintError(f"{key}: the flip-flop fails even at {high:g}, the safe end of the range")
        reference[key] = first

    def passes(key, delay):
        return delay is not None and (pushout is None or delay <= (1 + pushout) * reference[key])

    def bracket(key):
        failed = [offset for offset, delay in seen[key] if not passes(key, delay)]
        if not failed:
            low = min(offset for offset, _ in seen[key])
            raise ConstraintError(f"{key}: the flip-flop never fails down to {low:g}, the other end of the range")
        failing = max(failed)
        passed = [offset for offset, delay in seen[key] if offset > failing]
        return failing, min(passed)

    # A limit in the bracket's first step may have pushed out the reference itself.
    for key, (low, high) in spans.items():
        if pushout is not None and bracket(key)[1] == high:
            raise ConstraintError(f"{key}: the limit lies within one step of {high:g}, the safe end of the range, "
                                  "where the reference delay may already be pushed out")

    # refine, each bracket into equal parts, with no more points than the rounds left need
    for done in range(rounds):
        asked = {}
        for key in ranges:
            failing, passing = bracket(key)
            width = passing - failing
            if width > resolution:
                points = refine_points
                if resolution > 0:
                    needed = math.ceil((width / resolution) ** (1 / (rounds - done)) - 1e-9) - 1
                    points = min(refine_points, max(1, needed))
                step = width / (points + 1)
                asked[key] = [passing - k * step for k in range(1, points + 1)]
        if not asked:
            break
        for key, results in run(asked).items():
            seen[key] += zip(asked[key], results)
        runs += 1

    found = {}
    for key in ranges:
        failing, passing = bracket(key)
        delay = next(delay for offset, delay in seen[key] if offset == passing)
        found[key] = Limit(passing, failing, reference[key], delay, runs)
    return found


def find(measure, low, high, **options):
    """One limit: measure([offset, ...]) returns [delay or None, ...]."""
    return find_all(lambda asked: {key: measure(offsets) for key, offsets in asked.items()},
                    {"limit": (low, high)}, **options)["limit"]
