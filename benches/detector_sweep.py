"""signoff bench detector_sweep: trips of odds_detector_8 along a falling VDDT, extracted and schematic, and the hand estimate."""

import argparse
import os
import sys

from benches import detector_equal as equal
from odds import cellbench, floorplan, ngspice, trips

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DETECTOR = equal.DETECTOR
CONTROL_STAGES = equal.CONTROL_STAGES

# the schematic run: the detector's own netlist and the schematics of its slices
SLICES = ("odds_delay_1", "odds_tdelay_1", "odds_sample_1", "odds_endtap", "odds_fill_1")
SCHEMATICS = (DETECTOR,) + SLICES

# Every point runs four rising edges at 400 MHz. The first edge's capture is discarded, and
# those of the second and third are read at the 50 % point of the next rising edge.
RISING_EDGES = 4
KEPT = 2
STEP_PS = 20
LOAD_FF = equal.LOAD_FF

# what each sampler stores at equal supplies
EQUAL_STATES = {f"x{output}": "high" if high else "low" for output, high in trips.EQUAL_SUPPLIES.items()}

# A point at reltol 1e-4 put the lag at equal supplies 1.6 ps off the 1e-6 run, and 1e-5 put it
# 0.3 ps off at two thirds of the cost of 1e-6.
TOLERANCES = "reltol=1e-5"

# line lengths of the hand estimate; the bench's own is compared
LENGTHS = (6, 8, 12, 16)

# two-stage stand-in: the earlier input ramp is centred at STANDIN_EDGE_S, the test input at the
# offset after the control input, and both outputs are read STANDIN_SETTLE_S after the later one
STANDIN_EDGE_S = 0.3e-9
STANDIN_SETTLE_S = 1.0e-9
OFFSET_SPAN_S = 600e-12
OFFSET_RESOLUTION_S = 1e-12
# The first search starts OFFSET_FIRST_S either side of zero. Each later one starts OFFSET_NEXT_S
# either side of the offset extrapolated from the two VDDT above, and any search widens its
# bracket until the bracket holds the change.
OFFSET_FIRST_S = 40e-12
OFFSET_NEXT_S = 6e-12

# stage table: a rising clock edge at STAGE_EDGE_S, chains of four stages of one kind
STAGE_EDGE_S = 0.2e-9
STAGE_STOP_S = 2.0e-9


class Sweep:
    """Points of one netlist: VDDT fixed, four clock edges, both outputs read twice."""

    def __init__(self, bench, label, detector=DETECTOR):
        self.bench = bench
        self.label = label
        self.detector = detector
        self.nets = equal.inner_nets(bench.netlist, detector)

    def lines(self, vddt):
        vdd = self.bench.vdd
        rises, clock = equal.rising_edges(RISING_EDGES)
        reads = rises[-KEPT:]

        # Both samplers start where a falling VDDT finds them, at their levels at equal supplies.
        # Near its trip a sampler's master resolves slowly, and the slave opening onto it pulls
        # it towards the level it held, so a sampler started changed keeps that level some tens
        # of ps of lag longer.
        conditions = [f"v({self.nets[f'{sampler}.{net}']})={level * vdd:.6g}" for sampler, state in EQUAL_STATES.items()
                      for net, level in equal.stored_levels(state).items()]

        lines = equal.harness(self.bench, vddt, clock, conditions, self.detector)
        lines.append(f".tran {STEP_PS}p {reads[-1] + STEP_PS * 1e-12:.6g}")
        for number, read in enumerate(reads):
            lines += [f".meas tran calibrate{number} find v(cal) at={read:.6g}",
                      f".meas tran detect{number} find v(det) at={read:.6g}"]
        return lines

    def probe(self, vddt):
        """{output: True when high}; an output whose reads disagree counts as changed."""
        bench = self.bench
        names = [f"{output}{number}" for output in trips.OUTPUTS for number in range(KEPT)]
        title = f"{self.detector} at VDDT = {vddt:.7g} V, {self.label}, {LOAD_FF} fF on CAL and DET"
        deck, log = bench.simulate(f"{self.label}_{vddt * 1e3:.4f}mV", title, self.lines(vddt))
        values = ngspice.measures(log, names, deck)
        return levels(values, bench.vdd)

    def trips(self):
        return trips.find_trips(self.probe, self.bench.vdd)


def levels(values, vdd, reference=trips.EQUAL_SUPPLIES):
    found = {}
    for output, equal_level in reference.items():
        reads = [value > vdd / 2 for name, value in sorted(values.items()) if name.rstrip("0123456789") == output]
        if not reads:
            raise cellbench.BenchError(f"no read of {output}")
        found[output] = equal_level if all(read == equal_level for read in reads) else not equal_level
    return found


def schematic_netlist(folder, cells_folder=None, detector=None):
    """One file with the detector's schematic and its slices' schematics, written into folder.

    detector is the path of another line length's schematic; the slices' always come from cells_folder.
    """
    cells_folder = cells_folder or os.path.join(ROOT, "cells")
    paths = [detector or os.path.join(cells_folder, DETECTOR + ".spice")]
    paths += [os.path.join(cells_folder, name + ".spice") for name in SLICES]
    names = [os.path.splitext(os.path.basename(path))[0] for path in paths]
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise cellbench.BenchError(f"schematic {path}: {error}") from None
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "schematic.spice")
    with open(netlist, "w") as handle:
        handle.write("* schematics of " + ", ".join(names) + ", joined by benches/detector_sweep.py\n")
        handle.write("\n".join(texts))
    return netlist


# hand estimate: single stages
def chain(prefix, cell, supplies, swing):
    """(instances, measures) of four stages in a chain from clk, each net named prefix and its
    number; the first three outputs are timed at half the swing and the second one's slew taken."""
    lines = [f"x{prefix}{number} {'clk' if number == 1 else f'{prefix}{number - 1}'} {prefix}{number} {supplies} {cell}"
             for number in range(1, 5)]
    measures = [f".meas tran {prefix}{number} when v({prefix}{number})={swing / 2:.6g} rise=1" for number in (1, 2, 3)]
    measures.append(f".meas tran {prefix}slew trig v({prefix}2) val={swing * cellbench.LOW:.6g} rise=1 "
                    f"targ v({prefix}2) val={swing * cellbench.HIGH:.6g} rise=1")
    return lines, measures


def stage_lines(bench, voltages):
    """Chains of four stages, one on VDD and one per VDDT, all driven by one clock edge.

    The first stage of each chain is driven by the clock as in the block, the third is measured
    as a stage in the middle of a line, and the fourth is the in-line load.
    """
    vdd, ramp = bench.vdd, bench.ramp
    lines, measures = chain("c", "odds_delay_1", "vdd vss", vdd)
    lines.insert(0, f"vclk clk 0 {cellbench.edges([(STAGE_EDGE_S, True)], vdd, ramp)}")
    for row, vddt in enumerate(voltages):
        instances, timed = chain(f"t{row}_", "odds_tdelay_1", f"vdd vss vt{row}", vddt)
        lines += [f"vt{row} vt{row} 0 {vddt:.7g}", *instances]
        measures += timed
    return lines + [f".tran 5p {STAGE_STOP_S:.6g}"] + measures


def stage_names(voltages):
    return [f"{prefix}{name}" for prefix in ["c"] + [f"t{row}_" for row in range(len(voltages))]
            for name in ("1", "2", "3", "slew")]


def stage_table(values, voltages, edge=STAGE_EDGE_S):
    """([trips.Stages], control slew, [test slew]) from the measures, each delay from 50 % to 50 % of
    its own net's swing; the clock crosses VDD/2 at edge."""
    rows, slews = [], []
    control_first, control = values["c1"] - edge, values["c3"] - values["c2"]
    for row, vddt in enumerate(voltages):
        first, middle = values[f"t{row}_1"] - edge, values[f"t{row}_3"] - values[f"t{row}_2"]
        rows.append(trips.Stages(vddt, control_first, control, first, middle))
        slews.append(values[f"t{row}_slew"])
    delays = [control_first, control] + [value for entry in rows for value in (entry.test_first, entry.test)]
    if min(delays) <= 0 or min(slews + [values["cslew"]]) <= 0:
        raise cellbench.BenchError("a stage delay or slew is not positive")
    return rows, values["cslew"], slews


def stages(bench, voltages):
    deck, log = bench.simulate("stages", f"odds_delay_1 and odds_tdelay_1 chains, VDDT from {voltages[0]:g} "
                               f"to {voltages[-1]:g} V", stage_lines(bench, voltages))
    return stage_table(ngspice.measures(log, stage_names(voltages), deck), voltages)


# hand estimate: samplers in place
def standin_lines(bench, vddt, slews, offsets):
    """One stand-in per offset: odds_delay_1 and odds_tdelay_1 driving calibrate's CLK and detect's D,
    and detect's CLK and calibrate's D, from ramps with the in-line slews of their lines."""
    vdd = bench.vdd
    control_ramp, test_ramp = (cellbench.ramp_ns(slew * 1e9) * 1e-9 for slew in slews)
    control = STANDIN_EDGE_S + max(0.0, -min(offsets))
    read = control + max(0.0, max(offsets)) + STANDIN_SETTLE_S
    lines = [f"vvddt vddt 0 {vddt:.7g}",
             f"vci ci 0 {cellbench.edges([(control, True)], vdd, control_ramp)}"]
    conditions = []
    for number, offset in enumerate(offsets):
        lines += [
            f"vti{number} ti{number} 0 {cellbench.edges([(control + offset, True)], vddt, test_ramp)}",
            f"xc{number} ci ce{number} vdd vss odds_delay_1",
            f"xt{number} ti{number} te{number} vdd vss vddt odds_tdelay_1",
            f"xcalibrate{number} ce{number} te{number} cal{number} calqn{number} vdd vss odds_sample_1",
            f"xdetect{number} te{number} ce{number} det{number} detqn{number} vdd vss odds_sample_1",
        ]
        conditions += [f"v({sampler}{number}.{net})={level * vdd:.6g}" for sampler, state in EQUAL_STATES.items()
                       for net, level in equal.stored_levels(state).items()]
    lines += [".ic " + " ".join(conditions), f".tran {STEP_PS}p {read + STEP_PS * 1e-12:.6g}"]
    for number in range(len(offsets)):
        lines += [f".meas tran calibrate{number} find v(cal{number}) at={read:.6g}",
                  f".meas tran detect{number} find v(det{number}) at={read:.6g}"]
    return lines


class StandIn:
    """Runs the stand-in at one VDDT, one or two offsets a deck, and keeps what each offset gave."""

    def __init__(self, bench, vddt, slews):
        self.bench, self.vddt, self.slews = bench, vddt, slews
        self.seen = {}
        self.runs = 0

    def changed(self, pairs):
        """{(output, offset): True when that output changed}, for (output, offset) pairs."""
        keys = {pair: (pair[0], round(pair[1] * 1e15)) for pair in pairs}
        offsets = list(dict.fromkeys(key[1] for key in keys.values() if key not in self.seen))
        if offsets:
            title = f"stand-in at VDDT = {self.vddt:.7g} V, offsets " + \
                ", ".join(f"{offset * 1e-3:.3f}" for offset in offsets) + " ps"
            self.runs += 1
            deck, log = self.bench.simulate(f"standin_{self.vddt * 1e3:.4f}mV_{self.runs}", title,
                                            standin_lines(self.bench, self.vddt, self.slews,
                                                          [offset * 1e-15 for offset in offsets]))
            names = [f"{output}{number}" for number in range(len(offsets)) for output in trips.OUTPUTS]
            values = ngspice.measures(log, names, deck)
            for number, offset in enumerate(offsets):
                found = levels({f"{output}0": values[f"{output}{number}"] for output in trips.OUTPUTS},
                               self.bench.vdd)
                for output in trips.OUTPUTS:
                    self.seen[(output, offset)] = found[output] != trips.EQUAL_SUPPLIES[output]
        return {pair: self.seen[key] for pair, key in keys.items()}


def offsets(standin, guesses, half_width):
    """{output: offset in s at which it changes}, bisected to OFFSET_RESOLUTION_S for both outputs at once.

    Each output's bracket starts half_width either side of its guess and is widened, up to
    OFFSET_SPAN_S either side of zero, until its early end is unchanged and its late end changed.
    """
    brackets = {output: [guess - half_width, guess + half_width] for output, guess in guesses.items()}
    while True:
        found = standin.changed([(output, end) for output, bracket in brackets.items() for end in bracket])
        settled = True
        for output, (early, late) in brackets.items():
            width = late - early
            if found[(output, early)]:
                if early - 2 * width < -OFFSET_SPAN_S:
                    raise cellbench.BenchError(f"{output} of the stand-in at VDDT = {standin.vddt:g} V has changed "
                                               f"with the test edge {-early * 1e12:.0f} ps early")
                brackets[output] = [early - 2 * width, early]
                settled = False
            elif not found[(output, late)]:
                if late + 2 * width > OFFSET_SPAN_S:
                    raise cellbench.BenchError(f"{output} of the stand-in at VDDT = {standin.vddt:g} V never changes "
                                               f"with the test edge up to {late * 1e12:.0f} ps late")
                brackets[output] = [late, late + 2 * width]
                settled = False
        if settled:
            break
    while any(late - early > OFFSET_RESOLUTION_S for early, late in brackets.values()):
        middles = {output: (early + late) / 2 for output, (early, late) in brackets.items()
                   if late - early > OFFSET_RESOLUTION_S}
        found = standin.changed(list(middles.items()))
        for output, middle in middles.items():
            brackets[output][1 if found[(output, middle)] else 0] = middle
    return {output: (early + late) / 2 for output, (early, late) in brackets.items()}


def estimate(bench, voltages=None):
    """(stage table, offset table) of the hand estimate at every point of the coarse scan."""
    voltages = voltages or trips.coarse_points(bench.vdd)
    table, control_slew, test_slews = stages(bench, voltages)
    found = []
    for vddt, test_slew in zip(voltages, test_slews):
        if not found:
            guesses, half_width = {output: 0.0 for output in trips.OUTPUTS}, OFFSET_FIRST_S
        else:
            before = found[-2] if len(found) > 1 else found[-1]
            guesses = {output: 2 * getattr(found[-1], output) - getattr(before, output) for output in trips.OUTPUTS}
            half_width = OFFSET_NEXT_S
        offset = offsets(StandIn(bench, vddt, (control_slew, test_slew)), guesses, half_width)
        found.append(trips.Offsets(vddt, offset["calibrate"], offset["detect"]))
    return table, found


# figures
def figures(bench, schematic_bench, detector=DETECTOR, stages=CONTROL_STAGES, hand=True):
    """Both sweeps, and the hand estimate unless hand is False; stages is the length the estimate is
    compared at."""
    found = {}
    spent = cellbench.core_minutes()
    for label, runner in (("extracted", bench), ("schematic", schematic_bench)):
        try:
            trip, points = Sweep(runner, label, detector).trips()
        except trips.TripError as error:
            raise cellbench.BenchError(f"{label}: {error}") from None
        found[label] = trip
        found[f"points_{label}"] = points
        found[f"core_minutes_{label}"] = cellbench.core_minutes() - spent
        spent = cellbench.core_minutes()
    if not hand:
        return found

    table, offset_table = estimate(bench)
    found["stages"], found["offsets"] = table, offset_table
    found["hand"] = {}
    for count in sorted({*LENGTHS, stages}):
        try:
            found["hand"][count] = trips.predict(table, offset_table, count)
        except trips.TripError as error:
            found["hand"][count] = str(error)
    found["core_minutes_estimate"] = cellbench.core_minutes() - spent
    return found


def report(found, vdd, stages=CONTROL_STAGES):
    """The printed lines, as (name, value) pairs, and the messages for stderr; the hand estimate's
    lines only when found holds it."""
    lines, messages = [], []
    extracted, schematic = found["extracted"], found["schematic"]
    for output in trips.OUTPUTS:
        lines.append((f"{output}_trip_ratio", f"{extracted[output] / vdd:.5f}"))
    for output in trips.OUTPUTS:
        lines.append((f"{output}_trip_ratio_schematic", f"{schematic[output] / vdd:.5f}"))
    shifts = {output: (extracted[output] - schematic[output]) * 1e3 for output in trips.OUTPUTS}
    lines.append(("trip_shift_mv", f"{max(abs(shift) for shift in shifts.values()):.1f}"))
    for output in trips.OUTPUTS:
        lines.append((f"{output}_shift_mv", f"{shifts[output]:.1f}"))
    lines.append(("detect_first", str(int(trips.order(extracted)[0] == "detect"))))
    parts = ["extracted", "schematic"]

    if "hand" in found:
        own = found["hand"][stages]
        if isinstance(own, str):
            raise cellbench.BenchError(f"hand estimate for N = {stages}: {own}")
        error, agrees = trips.compare(own, extracted)
        lines.append(("hand_error_mv", f"{error * 1e3:.1f}"))
        lines.append(("hand_order_agrees", str(int(trips.order(own) == trips.order(extracted)))))
        lines.append(("hand_agrees", str(int(agrees))))
        for count in sorted(found["hand"]):
            predicted = found["hand"][count]
            if isinstance(predicted, str):
                messages.append(f"detector_sweep: hand estimate for N = {count}: {predicted}")
                continue
            for output in trips.OUTPUTS:
                lines.append((f"{output}_hand_ratio_n{count}", f"{predicted[output] / vdd:.5f}"))

        top = found["offsets"][0]
        lag = trips.line_lag(found["stages"][0], stages)
        lines.append(("calibrate_offset_ps", f"{top.calibrate * 1e12:.1f}"))
        lines.append(("detect_offset_ps", f"{top.detect * 1e12:.1f}"))
        lines.append(("equal_lag_ps", f"{lag * 1e12:.1f}"))
        parts.append("estimate")

    for name in ("points_extracted", "points_schematic"):
        lines.append((name, str(found[name])))
    for part in parts:
        lines.append((f"core_minutes_{part}", f"{found[f'core_minutes_{part}']:.3f}"))
    return lines, messages


def tables(found):
    """The hand estimate's tables, for the run folder."""
    rows = ["vddt_v control_first_ps control_ps test_first_ps test_ps calibrate_offset_ps detect_offset_ps"]
    for stage, offset in zip(found["stages"], found["offsets"]):
        rows.append(" ".join(f"{value:.7g}" for value in (
            stage.vddt, stage.control_first * 1e12, stage.control * 1e12, stage.test_first * 1e12,
            stage.test * 1e12, offset.calibrate * 1e12, offset.detect * 1e12)))
    return "\n".join(rows) + "\n"


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.detector_sweep",
                                     description="Trips of the droop detector under a falling VDDT; runs under signoff.")
    parser.add_argument("--stages", default=str(CONTROL_STAGES),
                        help=f"line length N, even, {floorplan.SHORTEST} to {floorplan.LONGEST} (default {CONTROL_STAGES})")
    parser.add_argument("--schematic", help="the detector's schematic (default cells/odds_detector_N.spice)")
    parser.add_argument("--sweep-only", action="store_true",
                        help="leave out the hand estimate, which predicts every length from one run")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        plan = floorplan.detector(args.stages)
    except floorplan.FloorplanError as error:
        print(f"error: detector_sweep: {error}", file=sys.stderr)
        return 1
    schematic = args.schematic or os.path.join(ROOT, "cells", plan.name + ".spice")
    try:
        bench = cellbench.from_signoff()
        bench.tolerances = TOLERANCES
        folder = os.path.join(bench.folder, "schematic")
        schematic_bench = cellbench.Bench(bench.header, schematic_netlist(folder, detector=schematic), bench.vdd,
                                          folder, corner=bench.corner, tolerances=TOLERANCES)
        found = figures(bench, schematic_bench, plan.name, plan.stages, hand=not args.sweep_only)
        lines, messages = report(found, bench.vdd, plan.stages)
        if "hand" in found:
            with open(os.path.join(bench.folder, "hand_estimate.txt"), "w") as handle:
                handle.write(tables(found))
    except (cellbench.BenchError, ngspice.SimulationError, trips.TripError) as error:
        print(f"error: detector_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    print(f"core_minutes = {cellbench.core_minutes():.3f}")
    for message in messages:
        print(message, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
