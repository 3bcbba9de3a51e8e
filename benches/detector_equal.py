"""signoff bench detector_equal: odds_detector_8 with VDDT at VDD, at one corner."""

import re
import sys
from dataclasses import dataclass

from odds import cellbench, ngspice, sequential
from odds import liberty as lib

DETECTOR = "odds_detector_8"
CONTROL_STAGES = 8
TEST_STAGES = 6

# clock at the test chip's 400 MHz; the first rising edge is not read
PERIOD_S = 2.5e-9
FIRST_EDGE_S = 0.5e-9
RISING_EDGES = 4

# on CAL and on DET alike
LOAD_FF = 5.0

# one run against the other, in s
LAG_AGREEMENT_S = 1e-12

# probed nets of the detector, labelled in its top cell by odds/detector.py
CONTROL_END = "control_end"
TEST_END = "test_end"
SAMPLERS = ("xcalibrate", "xdetect")
SAMPLER = "odds_sample_1"
# the sampler's slave latch holding Q high, as the characteriser sets it; all three nets are
# set so that the latch starts at rest
STORED_HIGH = sequential.SAMPLER_STORED_HIGH

# the first run gives lag_ps
STATES = ("low", "high")

# line ends, each crossing VDD/2 on the last clock edge
EDGES = ("control_edge", "test_edge")


@dataclass(frozen=True)
class Reading:
    """One run: each output in shares of VDD at the last sampling point, and the lag in s, which is
    None when a line's last edge never came."""

    calibrate: float
    detect: float
    lag: float = None


# inner nets
def _subcircuit_tokens(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not found:
        return None
    return set(re.split(r"[\s=()]+", found.group(1).lower()))


def inner_nets(netlist, detector=DETECTOR):
    """{schematic name: ngspice path} of the line ends and of each sampler's storage nets.

    signoff's extracted netlist is flat and names a net n of instance x1 as x1_n, while a
    schematic netlist keeps the hierarchy (x1.n). Anything else is refused.
    """
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise cellbench.BenchError(f"{netlist}: {error}") from None
    tokens = _subcircuit_tokens(text, detector)
    if tokens is None:
        raise cellbench.BenchError(f"{netlist} has no .subckt {detector}")
    missing = [net for net in (CONTROL_END, TEST_END) if net not in tokens]
    if missing:
        raise cellbench.BenchError(f"{detector} in {netlist} has no net {', '.join(missing)}")
    nets = {net: f"xdut.{net}" for net in (CONTROL_END, TEST_END)}

    flat = {f"{sampler}.{net}": f"{sampler}_{net}" for sampler in SAMPLERS for net in STORED_HIGH}
    if all(name in tokens for name in flat.values()):
        return {**nets, **{name: f"xdut.{flat_name}" for name, flat_name in flat.items()}}

    sampler_tokens = _subcircuit_tokens(text, SAMPLER)
    if all(sampler in tokens for sampler in SAMPLERS) and sampler_tokens is not None \
            and all(net in sampler_tokens for net in STORED_HIGH):
        return {**nets, **{name: f"xdut.{name}" for name in flat}}
    raise cellbench.BenchError(f"{netlist}: found neither flat nets {', '.join(flat.values())} "
                               f"nor instances {', '.join(SAMPLERS)} of {SAMPLER}")


# deck
def stored_levels(state):
    """{net: share of VDD} of a slave latch that stores Q state, "low" or "high"."""
    return {net: level if state == "high" else 1 - level for net, level in STORED_HIGH.items()}


def rising_edges(count=RISING_EDGES):
    """(midpoints of the rising clock edges, every edge as (midpoint, rising)) of a 400 MHz clock
    that stays high after its last rise."""
    rises = [FIRST_EDGE_S + number * PERIOD_S for number in range(count)]
    return rises, sorted([(rise, True) for rise in rises] + [(rise + PERIOD_S / 2, False) for rise in rises[:-1]])


def harness(bench, vddt, clock, conditions, detector=DETECTOR):
    """The detector with its test supply, clock, loads on CAL and DET, and the samplers' stored levels."""
    return [
        f"vvddt vddt 0 {vddt:.7g}",
        f"vclk clk 0 {cellbench.edges(clock, bench.vdd, bench.ramp)}",
        bench.instance(detector, {"CLK": "clk", "CAL": "cal", "DET": "det", "VDDT": "vddt"}),
        f"ccal cal 0 {LOAD_FF}f",
        f"cdet det 0 {LOAD_FF}f",
        ".ic " + " ".join(conditions),
    ]


def deck_lines(bench, nets, state):
    """The deck below the supplies, with the samplers storing Q `state` ("low" or "high").

    Both outputs are read at the last sampling point, the 50 % crossing of the last rising edge at
    the block's CLK pin. Both lines are some hundreds of ps long, so each output still holds what
    the edge before captured.
    """
    vdd, ramp = bench.vdd, bench.ramp
    rises, clock = rising_edges()
    last = rises[-1]
    stop = last + PERIOD_S / 2
    after = f"rise=1 td={last - ramp / 2:.6g}"
    middle = vdd * cellbench.MID

    conditions = [f"v({nets[f'{sampler}.{net}']})={level * vdd:.6g}" for sampler in SAMPLERS
                  for net, level in stored_levels(state).items()]
    return harness(bench, vdd, clock, conditions) + [
        f".tran {cellbench.STEP_PS}p {stop:.6g}",
        f".meas tran calibrate find v(cal) at={last:.6g}",
        f".meas tran detect find v(det) at={last:.6g}",
        f".meas tran control_edge when v({nets[CONTROL_END]})={middle} {after}",
        f".meas tran test_edge when v({nets[TEST_END]})={middle} {after}",
    ]


def stopped_edges(log):
    """The log without ngspice's report of each line-end edge that never came, and those edges.

    ngspice reports such a measure with an error line and a failed line. Both must be there for
    an edge to count as never reached; anything else stays in the log and fails the reading.
    """
    lines = log.splitlines()
    stopped = []
    for name in EDGES:
        error = [k for k, line in enumerate(lines) if re.match(rf"^error: measure\s+{name}\s", line, re.IGNORECASE)]
        failed = [k for k, line in enumerate(lines)
                  if re.match(rf"^\s*\.meas\w*\s+tran\s+{name}\s+when\b.*\bfailed!\s*$", line, re.IGNORECASE)]
        if len(error) == 1 and len(failed) == 1:
            stopped.append(name)
            lines = [line for k, line in enumerate(lines) if k not in (error[0], failed[0])]
    return "\n".join(lines), stopped


def reading(log, vdd, source="log"):
    log, stopped = stopped_edges(log)
    values = ngspice.measures(log, ("calibrate", "detect") + tuple(name for name in EDGES if name not in stopped),
                              source)
    lag = None if stopped else values["test_edge"] - values["control_edge"]
    return Reading(values["calibrate"] / vdd, values["detect"] / vdd, lag)


def run(bench, nets, state):
    title = f"{DETECTOR}, VDDT at VDD, samplers storing Q {state}, slew {bench.slew_ns} ns, {LOAD_FF} fF on CAL and DET"
    deck, log = bench.simulate(f"{DETECTOR}_stored_{state}", title, deck_lines(bench, nets, state))
    return reading(log, bench.vdd, deck)


# worse of the runs
def worst(readings):
    """(lowest calibrate level, highest detect level, the first run's lag in s, or None when a
    line's last edge never came in some run)."""
    if not readings:
        raise cellbench.BenchError("no run to read")
    levels = min(entry.calibrate for entry in readings), max(entry.detect for entry in readings)
    lags = [entry.lag for entry in readings]
    if None in lags:
        return (*levels, None)
    if max(lags) - min(lags) > LAG_AGREEMENT_S:
        spread = ", ".join(f"{lag * 1e12:.4g}" for lag in lags)
        raise cellbench.BenchError(f"the runs' lags differ by more than {LAG_AGREEMENT_S * 1e12:g} ps: {spread} ps")
    return (*levels, lags[0])


def figures(bench):
    nets = inner_nets(bench.netlist)
    calibrate, detect, lag = worst([run(bench, nets, state) for state in STATES])
    found = {"calibrate_level": calibrate, "detect_level": detect}
    if lag is not None:
        found["lag_ps"] = lag * 1e12
    return found


# hand estimate from the Liberty
def line_delay(cell, loads, slew_ns, edge):
    """Sum of the stage delays in ns along a line of one cell, each stage read at the slew the
    previous one gives and at its own load in pF."""
    delay = lib.read_table(cell, "Y", "A", f"cell_{edge}")
    transition = lib.read_table(cell, "Y", "A", f"{edge}_transition")
    total = 0.0
    for load in loads:
        total += delay.at(slew_ns, load)
        slew_ns = transition.at(slew_ns, load)
    return total


def hand_lag(liberty, edge="rise", slew_ns=cellbench.SLEW_NS):
    """The lag in s at equal supplies from the tables of a Liberty file, without wires.

    Both lines start at the clock's slew. Every stage but the last drives the next stage's A,
    and each last stage drives one sampler's CLK and the other's D.
    """
    library = lib.read_liberty(liberty)
    control, test = (lib.find_group(library, "cell", name) for name in ("odds_delay_1", "odds_tdelay_1"))
    sampler = lib.find_group(library, "cell", SAMPLER)

    def load(cell, pin):
        return lib.number(lib.find_group(cell, "pin", pin), f"{edge}_capacitance")

    last = load(sampler, "CLK") + load(sampler, "D")
    control_delay = line_delay(control, [load(control, "A")] * (CONTROL_STAGES - 1) + [last], slew_ns, edge)
    test_delay = line_delay(test, [load(test, "A")] * (TEST_STAGES - 1) + [last], slew_ns, edge)
    return (test_delay - control_delay) * 1e-9


def main():
    try:
        bench = cellbench.from_signoff()
        found = figures(bench)
    except (cellbench.BenchError, ngspice.SimulationError) as error:
        print(f"error: detector_equal: {error}", file=sys.stderr)
        return 1
    print(f"calibrate_level = {found['calibrate_level']:.4g}")
    print(f"detect_level = {found['detect_level']:.4g}")
    if "lag_ps" in found:
        print(f"lag_ps = {found['lag_ps']:.5g}")
    else:
        # a stopped line is a result of the detector, so the levels still stand
        print("detector_equal: a line's last rising edge never reached its sampler, so lag_ps is not printed",
              file=sys.stderr)
    print(f"load_ff = {LOAD_FF:g}")
    print(f"runs = {bench.transients}")
    print(f"core_minutes = {cellbench.core_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
