"""Search for a flip-flop's timing limit, from runs that step an offset once per clock cycle."""

import math
from dataclasses import dataclass

PUSHOUT = 0.10
BRACKET_POINTS = 8
REFINE_POINTS = 6
ROUNDS = 3
# refinements at most, on the lattice, before a search is given up
MAX_ROUNDS = 12
# lattice steps either side of a guess that the first run of a search from it tries
WARM_STEPS = (12, 4, -4, -12)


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
             rounds=ROUNDS, resolution=0.0, start=None):
    """Bracket and refine several limits, which share each run.

    An offset is any time where a larger value is safer: data before clock for setup,
    data after clock for hold, the width of a clock pulse. ranges is {key: (low, high)}.
    measure({key: [offset, ...]}) runs once and returns {key: [delay or None, ...]} in
    the same order, None where the flip-flop did not take the value. The first offset
    of the first run is high, and its delay is the reference. An offset passes when its
    delay is at most (1 + pushout) times the reference; with pushout None, any delay
    passes. pushout may also be {key: pushout or None}, one for each key of ranges.
    Nothing here runs a simulator, so the same search serves our cells and the kit's.

    With a resolution, every offset tried lies on a lattice of that step, and the search
    refines until the least passing offset has a failing one a step below it, so the
    limit does not depend on where the search began. start may give a guess for some
    keys, such as a neighbouring grid point's limit: their first run then tries high and
    the lattice points WARM_STEPS steps either side of the guess instead of the whole
    bracket.
    """
    if bracket_points < 2 or refine_points < 1 or rounds < 0:
        raise ConstraintError("the bracket needs two points and each refinement one")
    pushouts = pushout if isinstance(pushout, dict) else {key: pushout for key in ranges}
    if set(pushouts) != set(ranges):
        raise ConstraintError(f"pushouts for {sorted(map(str, pushouts))} where the ranges are "
                              f"{sorted(map(str, ranges))}")
    start = start or {}
    if not set(start) <= set(ranges):
        raise ConstraintError(f"guesses for {sorted(map(str, start))} where the ranges are {sorted(map(str, ranges))}")
    spans = {}
    for key, span in ranges.items():
        try:
            low, high = (float(end) for end in span)
        except (TypeError, ValueError) as error:
            raise ConstraintError(f"{key}: range {span!r} is not two numbers") from error
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise ConstraintError(f"{key}: range {span!r} is empty")
        spans[key] = low, high
    for key, guess in start.items():
        if not isinstance(guess, (int, float)) or isinstance(guess, bool) or not math.isfinite(guess):
            raise ConstraintError(f"{key}: the guess {guess!r} is no number")
    if start and resolution <= 0:
        raise ConstraintError("a search from a guess needs a resolution, whose lattice makes it end where a whole "
                              "bracket would")

    def snap(offset, rounding=round):
        if resolution <= 0:
            return offset
        return round(rounding(round(offset / resolution, 9)) * resolution, 12)

    # both ends go up onto the lattice, so that the reference stays at the safe end or beyond and no
    # offset goes under the range (a pulse of no width)
    ends = {key: (snap(low, math.ceil), snap(high, math.ceil)) for key, (low, high) in spans.items()}

    def run(asked):
        answer = measure(asked)
        if not isinstance(answer, dict) or set(answer) != set(asked):
            raise ConstraintError(f"a run for {sorted(map(str, asked))} gave {answer!r}")
        return {key: _checked(key, offsets, answer[key]) for key, offsets in asked.items()}

    # bracket, or the safe end and a few points about the guess
    asked = {}
    for key, (low, high) in spans.items():
        low, high = ends[key]
        if key in start:
            guess = snap(start[key])
            around = [guess + steps * resolution for steps in sorted(WARM_STEPS, reverse=True)]
            points = [high] + [offset for offset in around if low <= offset < high]
        else:
            step = (high - low) / (bracket_points - 1)
            points = [high - k * step for k in range(bracket_points - 1)] + [low]
        asked[key] = list(dict.fromkeys(snap(offset) for offset in points))
    seen = {key: list(zip(asked[key], results)) for key, results in run(asked).items()}
    runs = 1
    reference = {}
    for key, (low, high) in spans.items():
        first = seen[key][0][1]
        if first is None:
            raise ConstraintError(f"{key}: the flip-flop fails even at {high:g}, the safe end of the range")
        reference[key] = first

    def passes(key, delay):
        return delay is not None and (pushouts[key] is None or delay <= (1 + pushouts[key]) * reference[key])

    def failures(key):
        return [offset for offset, delay in seen[key] if not passes(key, delay)]

    # a guess too high: step down from the least offset tried, twice as far each time
    reach = {key: max(WARM_STEPS) for key in start}
    while True:
        asked = {}
        for key in start:
            if failures(key):
                continue
            low = ends[key][0]
            least = min(offset for offset, _ in seen[key])
            if least <= low:
                continue
            reach[key] *= 2
            asked[key] = [max(low, snap(least - reach[key] * resolution))]
        if not asked:
            break
        for key, results in run(asked).items():
            seen[key] += zip(asked[key], results)
        runs += 1

    def bracket(key):
        failed = failures(key)
        if not failed:
            low = min(offset for offset, _ in seen[key])
            raise ConstraintError(f"{key}: the flip-flop never fails down to {low:g}, the other end of the range")
        failing = max(failed)
        passed = [offset for offset, delay in seen[key] if offset > failing]
        return failing, min(passed)

    def steps(width):
        return round(width / resolution) if resolution > 0 else math.inf

    # refine, each bracket into equal parts, with no more points than the rounds left need; on the
    # lattice, until a step apart
    done = 0
    while True:
        asked = {}
        for key in ranges:
            failing, passing = bracket(key)
            width = passing - failing
            if resolution > 0 and steps(width) <= 1:
                continue
            if resolution <= 0 and (done >= rounds or width <= resolution):
                continue
            left = max(1, rounds - done)
            points = refine_points
            if resolution > 0:
                needed = math.ceil(steps(width) ** (1 / left) - 1e-9) - 1
                points = min(refine_points, max(1, needed), steps(width) - 1)
                offsets = [snap(failing + round(k * steps(width) / (points + 1)) * resolution)
                           for k in range(points, 0, -1)]
            else:
                step = width / (points + 1)
                offsets = [passing - k * step for k in range(1, points + 1)]
            asked[key] = [offset for offset in dict.fromkeys(offsets) if failing < offset < passing]
        if not asked:
            break
        if done >= MAX_ROUNDS:
            raise ConstraintError(f"{sorted(map(str, asked))}: still open after {MAX_ROUNDS} refinements")
        for key, results in run(asked).items():
            seen[key] += zip(asked[key], results)
        runs += 1
        done += 1

    found = {}
    for key, (low, high) in spans.items():
        failing, passing = bracket(key)
        # a limit within the bracket's first step may have pushed out the reference itself
        if pushouts[key] is not None and passing > high - (high - low) / (bracket_points - 1) + 1e-12:
            raise ConstraintError(f"{key}: the limit lies within one step of {high:g}, the safe end of the range, "
                                  "where the reference delay may already be pushed out")
        delay = next(delay for offset, delay in seen[key] if offset == passing)
        found[key] = Limit(passing, failing, reference[key], delay, runs)
    return found


def find(measure, low, high, **options):
    """One limit: measure([offset, ...]) returns [delay or None, ...]."""
    return find_all(lambda asked: {key: measure(offsets) for key, offsets in asked.items()},
                    {"limit": (low, high)}, **options)["limit"]
