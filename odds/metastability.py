"""Metastable point and regeneration time constant of a flip-flop, from transient records."""

import math
import re
from dataclasses import dataclass

# Q at the end of a run, as a share of VDD, that counts as settled
SETTLED_LOW = 0.1
SETTLED_HIGH = 0.9
# While the master latch hangs, Q can already sit near a rail (odds_sample_1's did, 0.3 ns after
# the edge); the crossbar current of the latch gives it away, tens of uA against nA of leakage.
QUIET_A = 1e-6

# distances from the metastable offset for the fit, in s: half-decade steps from 0.1 fs to 100 fs
SWEEP_DELTAS = tuple(1e-16 * 10 ** (step / 2) for step in range(7))
MIN_POINTS = 5
MIN_DECADES = 1.0
# a point further than this share of tau from the fitted line means the sweep left the exponential region
RESIDUAL_SHARE = 0.1


class MetastabilityError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    """One transient: D rises `offset` seconds before the clock edge (50 % to 50 %)."""

    offset: float
    final: float                # Q at the end of the run, as a share of VDD
    current: float              # supply current at the end of the run, A
    clock_to_q: float = None    # s from the clock edge to Q at half VDD, None where not measured


@dataclass(frozen=True)
class Fit:
    tau: float
    intercept: float        # clock-to-Q at a distance of 1 s, the line's constant
    decades: float
    worst_residual: float
    points: int


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def captured(record):
    """True where Q took the new data, False where it kept the old; an unsettled or garbled record is refused."""
    if not isinstance(record, Record) or not all(map(_finite, (record.offset, record.final, record.current))):
        raise MetastabilityError(f"garbled record {record!r}")
    if not -0.5 <= record.final <= 1.5:
        raise MetastabilityError(f"record at offset {record.offset:.6g} s: Q ends at {record.final:.6g} of VDD")
    if not settled(record):
        raise MetastabilityError(f"record at offset {record.offset:.6g} s never resolves: Q ends at "
                                 f"{record.final:.3f} of VDD, drawing {abs(record.current) * 1e6:.3g} uA")
    return record.final >= SETTLED_HIGH


def settled(record):
    quiet = abs(record.current) <= QUIET_A
    return quiet and (record.final <= SETTLED_LOW or record.final >= SETTLED_HIGH)


def bracket(records):
    """(greatest offset that missed, least offset that captured), which must lie in that order."""
    if not records:
        raise MetastabilityError("no records")
    missed = [record.offset for record in records if not captured(record)]
    taken = [record.offset for record in records if captured(record)]
    if not taken:
        raise MetastabilityError(f"no offset captured, up to {max(missed):.6g} s")
    if not missed:
        raise MetastabilityError(f"every offset captured, down to {min(taken):.6g} s")
    low, high = max(missed), min(taken)
    if low >= high:
        raise MetastabilityError(f"captured at {high:.6g} s but missed at {low:.6g} s, a later data edge")
    return low, high


def rounds(low, high, resolution):
    if not (_finite(low) and _finite(high) and _finite(resolution)) or low >= high or resolution <= 0:
        raise MetastabilityError(f"no search from {low!r} to {high!r} s at a resolution of {resolution!r} s")
    return max(0, math.ceil(math.log2((high - low) / resolution)))


def bisect(measure, low, high, resolution):
    """Halve [low, high] until it is no wider than resolution; measure(offset, width) returns a Record,
    width being that of the bracket the offset halves.

    The ends are never run: a bracket that does not close on both sides is refused at the end.
    """
    records = []
    left, right = low, high
    for _ in range(rounds(low, high, resolution)):
        middle = (left + right) / 2
        record = measure(middle, right - left)
        records.append(record)
        if captured(record):
            right = middle
        else:
            left = middle
    return bracket(records), records


def sweep_offsets(metastable, deltas=SWEEP_DELTAS):
    return [metastable + delta for delta in deltas]


def fit_tau(records, metastable, min_points=MIN_POINTS, min_decades=MIN_DECADES):
    """Least-squares line of clock-to-Q against ln(offset - metastable); tau is minus its slope."""
    if not _finite(metastable):
        raise MetastabilityError(f"metastable offset {metastable!r} is no number")
    xs, ys = [], []
    for record in records:
        if not captured(record):
            raise MetastabilityError(f"offset {record.offset:.6g} s of the sweep missed the data")
        if not _finite(record.clock_to_q) or record.clock_to_q <= 0:
            raise MetastabilityError(f"offset {record.offset:.6g} s has clock-to-Q {record.clock_to_q!r}")
        delta = record.offset - metastable
        if delta <= 0:
            raise MetastabilityError(f"offset {record.offset:.6g} s is not above the metastable offset {metastable:.6g} s")
        xs.append(math.log(delta))
        ys.append(record.clock_to_q)
    if len(xs) < min_points:
        raise MetastabilityError(f"{len(xs)} points, and the fit needs {min_points}")
    decades = (max(xs) - min(xs)) / math.log(10)
    if decades < min_decades:
        raise MetastabilityError(f"the points span {decades:.2f} decades, and the fit needs {min_decades}")

    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    intercept = mean_y - slope * mean_x
    tau = -slope
    if tau <= 0:
        raise MetastabilityError(f"clock-to-Q does not fall as the offset grows (slope {slope:.4g} s)")
    worst = max(abs(y - (intercept + slope * x)) for x, y in zip(xs, ys))
    if worst > RESIDUAL_SHARE * tau:
        raise MetastabilityError(f"a point lies {worst * 1e12:.3g} ps off the line, more than "
                                 f"{RESIDUAL_SHARE:g} of tau ({tau * 1e12:.3g} ps)")
    return Fit(tau, intercept, decades, worst, count)


def check_metastable_point(voltages, vdd):
    """Refuse latch node voltages ({net: V}) of which one lies more than a quarter of VDD from VDD/2,
    which is a stable state and not the metastable point."""
    if not voltages:
        raise MetastabilityError("no latch node voltages")
    for net, volts in voltages.items():
        if not _finite(volts):
            raise MetastabilityError(f"latch node {net} reads {volts!r}")
        if abs(volts - vdd / 2) > vdd / 4:
            raise MetastabilityError(f"latch node {net} settled at {volts:.4g} V, a stable state and not the "
                                     f"metastable point")


_POLE = re.compile(r"^\s*pole\(\d+\)\s*=\s*(\S+?),\s*(\S+)\s*$")


def regeneration_pole(text, source="log"):
    """The one pole with a positive real part in a pole-zero listing, which must be real: 1/tau in rad/s."""
    poles = []
    for line in text.splitlines():
        if "pole-zero iteration limit" in line.lower():
            raise MetastabilityError(f"{source}: {line.strip()}")
        if not line.lstrip().lower().startswith("pole("):
            continue
        match = _POLE.match(line)
        try:
            real, imaginary = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise MetastabilityError(f"{source}: unreadable pole line {line.strip()!r}") from None
        if not (math.isfinite(real) and math.isfinite(imaginary)):
            raise MetastabilityError(f"{source}: {line.strip()}")
        poles.append((real, imaginary))
    if not poles:
        raise MetastabilityError(f"{source}: no poles")
    unstable = [pole for pole in poles if pole[0] > 0]
    if len(unstable) != 1:
        raise MetastabilityError(f"{source}: {len(unstable)} poles in the right half-plane, and a latch at its "
                                 f"metastable point has one")
    real, imaginary = unstable[0]
    if imaginary != 0:
        raise MetastabilityError(f"{source}: the right half-plane pole {real:.4g}{imaginary:+.4g}j is not real")
    return real
