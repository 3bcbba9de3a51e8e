"""signoff bench detector_points: odds_detector_8 held at 0.97 and then at 0.8 of VDD, one deck per sample."""

import sys

from benches import detector_equal as equal
from benches import detector_sweep as sweep
from odds import cellbench, ngspice, trips

DETECTOR = equal.DETECTOR
LOAD_FF = equal.LOAD_FF

HOLD_RATIO = 0.97
FLIP_RATIO = 0.8

# Each point holds three rising edges at 400 MHz. The first capture at each point is discarded and
# the other two are read at the 50 % point of the next rising edge, as in the sweep, so the last
# capture at 0.97 is read at the first rising edge after the step.
KEPT = sweep.KEPT
EDGES_PER_POINT = 1 + KEPT

# VDDT falls 1 ns after the last rising edge at 0.97, once that edge's capture has settled and
# before the falling clock edge enters the lines, so no edge is on its way while the supply moves.
STEP_AFTER_S = 1.0e-9
STEP_RAMP_S = 50e-12

POINTS = ("hold", "flip")
FIGURES = ("holds_at_097", "flips_by_080")
# each point's lag is taken on its last rising edge
LAGS = {"hold": "lag_097", "flip": "lag_080"}


def schedule():
    """Times in s: (rising edges, every clock edge, midpoint of the step, {point: [read times]},
    {point: its last rising edge})."""
    rises, clock = equal.rising_edges(2 * EDGES_PER_POINT + 1)
    hold, flip = rises[:EDGES_PER_POINT], rises[EDGES_PER_POINT:2 * EDGES_PER_POINT]
    step = hold[-1] + STEP_AFTER_S
    reads = {"hold": rises[EDGES_PER_POINT - KEPT + 1:EDGES_PER_POINT + 1], "flip": rises[-KEPT:]}
    return rises, clock, step, reads, {"hold": hold[-1], "flip": flip[-1]}


def supply(vdd, step):
    """The PWL of VDDT: HOLD_RATIO of VDD, then a straight ramp centred on step down to FLIP_RATIO."""
    return cellbench.pwl([(0.0, HOLD_RATIO * vdd), (step - STEP_RAMP_S / 2, HOLD_RATIO * vdd),
                          (step + STEP_RAMP_S / 2, FLIP_RATIO * vdd)])


def deck_lines(bench, nets):
    vdd, ramp = bench.vdd, bench.ramp
    _, clock, step, reads, lasts = schedule()
    middle = vdd * cellbench.MID

    # Both samplers start where the sweep starts them, at their levels at equal supplies.
    conditions = [f"v({nets[f'{sampler}.{net}']})={level * vdd:.6g}"
                  for sampler, state in sweep.EQUAL_STATES.items()
                  for net, level in equal.stored_levels(state).items()]
    lines = equal.harness(bench, HOLD_RATIO * vdd, clock, conditions)
    if not lines[0].startswith("vvddt vddt 0 "):
        raise cellbench.BenchError(f"the harness's first line is {lines[0]!r}, not the VDDT source")
    lines[0] = f"vvddt vddt 0 {supply(vdd, step)}"

    lines.append(f".tran {sweep.STEP_PS}p {reads['flip'][-1] + sweep.STEP_PS * 1e-12:.6g}")
    for point in POINTS:
        for number, read in enumerate(reads[point]):
            lines += [f".meas tran {point}_calibrate{number} find v(cal) at={read:.6g}",
                      f".meas tran {point}_detect{number} find v(det) at={read:.6g}"]
    for point, last in lasts.items():
        after = f"rise=1 td={last - ramp / 2:.6g}"
        lines += [f".meas tran {point}_control_edge when v({nets[equal.CONTROL_END]})={middle} {after}",
                  f".meas tran {point}_test_edge when v({nets[equal.TEST_END]})={middle} {after}"]
    return lines


def measure_names():
    reads = schedule()[3]
    names = [f"{point}_{output}{number}" for point in POINTS for number in range(len(reads[point]))
             for output in trips.OUTPUTS]
    return names + [f"{point}_{edge}" for point in POINTS for edge in equal.EDGES]


def figures(values, vdd):
    """{figure: value} from the measures of one run: the two 0/1 figures and the lag in s at each point."""
    reads = {}
    for point in POINTS:
        prefix = point + "_"
        reads[point] = {name[len(prefix):]: value for name, value in values.items()
                        if name.startswith(prefix) and name[len(prefix):].rstrip("0123456789") in trips.OUTPUTS}
    changed = {output: not level for output, level in trips.EQUAL_SUPPLIES.items()}

    # sweep.levels gives the reference level only when every read agrees with it
    found = {
        "holds_at_097": int(sweep.levels(reads["hold"], vdd) == trips.EQUAL_SUPPLIES),
        "flips_by_080": int(sweep.levels(reads["flip"], vdd, changed) == changed),
    }
    for point, name in LAGS.items():
        found[name] = values[f"{point}_test_edge"] - values[f"{point}_control_edge"]
    return found


def run(bench):
    nets = equal.inner_nets(bench.netlist)
    title = (f"{DETECTOR}, VDDT at {HOLD_RATIO:g} and then {FLIP_RATIO:g} of VDD, samplers at their "
             f"equal-supply levels, {LOAD_FF} fF on CAL and DET")
    deck, log = bench.simulate(f"{DETECTOR}_points", title, deck_lines(bench, nets))
    return figures(ngspice.measures(log, measure_names(), deck), bench.vdd)


def main():
    try:
        bench = cellbench.from_signoff()
        bench.tolerances = sweep.TOLERANCES
        found = run(bench)
    except (cellbench.BenchError, ngspice.SimulationError) as error:
        print(f"error: detector_points: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    for name in LAGS.values():
        print(f"{name}_ps = {found[name] * 1e12:.2f}")
    print(f"runs = {bench.transients}")
    print(f"core_minutes = {cellbench.core_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
