"""Batching methods for one arc's grid, set against the one-point decks."""

import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from odds import characterise as char
from odds import liberty as lib
from odds import ngspice
from odds.cells import info

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")
CAPACITANCES = ("rise_capacitance", "fall_capacitance")


def instances_deck(job, max_step_ps=None, options=""):
    """Every grid point as its own instance with its own input, load and supplies, all edges at the same times.

    Every input rises at START_NS and falls one largest window later, so the instances
    share their busy stretches and the timestep union stays close to that of the slowest point.
    """
    cell, arc, corner = job["cell"], job["arc"], job["corner"]
    vdd = corner["vdd"]
    longest = max(char.window_ns(lib.SLEWS_NS[i], lib.LOADS_PF[j]) for i, j in job["points"])
    rise, fall, stop = char.START_NS, char.START_NS + longest, char.START_NS + 2 * longest
    follows = arc.sense == "positive_unate"
    lines = [
        f"* {cell.name} {arc.related} to {arc.pin}, {len(job['points'])} grid points as instances, {corner['name']}",
        *ngspice.model_lines(corner["process"], job["pdk_root"]),
        f".include '{job['netlist']}'",
        f".temp {corner['temp']}",
        "vss vss 0 0",
    ]
    measures = []
    for i, j in job["points"]:
        slew, load = lib.SLEWS_NS[i], lib.LOADS_PF[j]
        ramp, window = slew / (char.HIGH - char.LOW), char.window_ns(slew, load)
        tag = f"{i}{j}"
        nodes = {port: f"{port.lower()}_{tag}" for port in job["ports"]}
        nodes["VSS"] = "vss"
        supplies = ("VDD",) + tuple(cell.supplies[1:])
        a, y = nodes[arc.related], nodes[arc.pin]
        lines += [f"v{name.lower()}_{tag} {nodes[name]} 0 {vdd}" for name in supplies]
        lines += [
            f"vin_{tag} {a} 0 pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {vdd} {fall}n {vdd} {fall + ramp:.6g}n 0)",
            f"xdut_{tag} {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
            f"cload_{tag} {y} 0 {load}p",
        ]
        out_rise_from, out_fall_from = (rise, fall) if follows else (fall, rise)
        edge = {"rise": "rise" if follows else "fall", "fall": "fall" if follows else "rise"}
        mid, low, high, prefix = vdd * char.MID, vdd * char.LOW, vdd * char.HIGH, char.point_prefix(i, j)
        measures += [
            f".meas tran {prefix}cell_rise trig v({a}) val={mid} {edge['rise']}=1 targ v({y}) val={mid} rise=1",
            f".meas tran {prefix}cell_fall trig v({a}) val={mid} {edge['fall']}=1 targ v({y}) val={mid} fall=1",
            f".meas tran {prefix}rise_transition trig v({y}) val={low} rise=1 targ v({y}) val={high} rise=1",
            f".meas tran {prefix}fall_transition trig v({y}) val={high} fall=1 targ v({y}) val={low} fall=1",
            f".meas tran {prefix}supply_rise integ i(vvdd_{tag}) from={out_rise_from}n "
            f"to={out_rise_from + window:.6g}n",
            f".meas tran {prefix}supply_fall integ i(vvdd_{tag}) from={out_fall_from}n "
            f"to={out_fall_from + window:.6g}n",
            *(f".meas tran {prefix}supply_{edge}_{supply.lower()} integ i(v{supply.lower()}_{tag}) from={start}n "
              f"to={start + window:.6g}n"
              for supply in cell.supplies[1:] for edge, start in (("rise", out_rise_from), ("fall", out_fall_from))),
            f".meas tran {prefix}input_rise integ i(vin_{tag}) from={rise}n to={rise + window:.6g}n",
            f".meas tran {prefix}input_fall integ i(vin_{tag}) from={fall}n to={fall + window:.6g}n",
        ]
    tran = f".tran {char.STEP_PS}p {stop:.6g}n" + (f" 0 {max_step_ps}p" if max_step_ps else "")
    lines += [f".option {options}"] if options else []
    return "\n".join(lines + [tran] + measures + [".end"]) + "\n"


def figures(values, job, supply):
    found = {}
    for (i, j), point in values.items():
        found[(i, j)] = char.transient_figures(point, dict(job, slew=lib.SLEWS_NS[i], load=lib.LOADS_PF[j],
                                                           deck=job["deck"], leak_after_rise=supply[1],
                                                           leak_after_fall=supply[0]))
    return found


def run(folder, name, text, key, cycles):
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write(text)
    with ngspice.account(key):
        return ngspice.run(deck, folder, cycles)


def worst(reference, trial):
    """Per kind of figure: the largest difference beyond the allowance, and where it lies."""
    found = {}
    for kind, names, floor in (("delay and slew", DELAYS, 1e-3), ("energy", ENERGIES, 0.0),
                               ("capacitance", CAPACITANCES, 0.0)):
        rows = []
        for point, name in itertools.product(sorted(reference), names):
            old, new = reference[point][name], trial[point][name]
            difference = abs(new - old)
            rows.append((difference / abs(old), difference, difference / max(0.01 * abs(old), floor), point, name))
        found[kind] = max(rows, key=lambda row: row[2])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="odds_delay_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--limits", default="signoff/odds.limits.toml")
    parser.add_argument("--work", default="build/methods")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--max-step", type=float, action="append", default=[],
                        help="also run both batched decks with this maximum step in ps")
    parser.add_argument("--options", default="", help="ngspice options of the runs with a --max-step")
    parser.add_argument("--loop-only", action="store_true", help="leave out the deck of instances")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    cell = info(args.cell)
    corner = next(corner for corner in char.corners(args.limits) if corner["name"] == args.corner)
    netlist = os.path.abspath(os.path.join(args.netlists, cell.name + ".spice"))
    base = dict(cell=cell, corner=corner, arc=cell.arcs[0], netlist=netlist, ports=char.ports(netlist, cell.name),
                pdk_root=args.pdk_root)
    points = list(itertools.product(range(len(lib.SLEWS_NS)), range(len(lib.LOADS_PF))))
    folders = [os.path.abspath(os.path.join(args.work, f"worker{number}")) for number in range(args.jobs)]
    for folder in folders:
        ngspice.prepare(folder, args.pdk_root)
    ngspice.reset_usage()

    leakage_job = dict(base, states=char.input_states(cell), deck="leakage.sp")
    leakage = char.leakage_states_figures(run(folders[0], "leakage.sp", char.leakage_states_deck(leakage_job),
                                              "leakage", 0), leakage_job)
    supply = {level: leakage[((base["arc"].related, level),)]["supply"] for level in (0, 1)}

    def reference_point(number, point):
        i, j = point
        job = dict(base, slew=lib.SLEWS_NS[i], load=lib.LOADS_PF[j], deck=f"point_{i}{j}.sp")
        text = run(folders[number % args.jobs], job["deck"], char.transient_deck(job), "one-point decks", 1)
        return point, ngspice.measures(text, char.transient_measures(cell), job["deck"])

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        values = dict(pool.map(reference_point, range(len(points)), points))
    grid = dict(base, points=points, deck="grid")
    reference = figures(values, grid, supply)

    # first with the one-point deck's step and options, then with the characteriser's, then any asked for
    settings = [(None, ""), (char.GRID_MAX_STEP_PS, char.GRID_OPTIONS)]
    settings += [(step, args.options) for step in args.max_step]
    trials = []
    for step, options in settings:
        label = "" if step is None else f", {step:g} ps" + (f", {options}" if options else "")
        trials.append((f"control loop{label}", "loop", char.grid_deck(grid, step, options)))
        if not args.loop_only:
            trials.append((f"instances{label}", "instances", instances_deck(grid, step, options)))

    def trial(entry):
        number, (label, kind, text) = entry
        deck = f"{kind}_{number}.sp"
        log = run(folders[number % args.jobs], deck, text, label, len(points))
        return label, figures(char.grid_values(log, dict(grid, deck=deck)), grid, supply)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(trial, enumerate(trials)))

    usage = ngspice.usage()
    print(f"{cell.name} {base['arc'].related} to {base['arc'].pin}, {corner['name']}, {len(points)} points, "
          f"{args.jobs} workers")
    print(f"{'run':<32} {'processes':>9} {'CPU s':>8}  largest difference (relative, absolute, point)")
    print(f"{'one-point decks':<32} {usage['one-point decks'].processes:>9} {usage['one-point decks'].seconds:>8.1f}")
    for label, found in results:
        parts = []
        for kind, (relative, absolute, _, point, name) in worst(reference, found).items():
            unit = {"delay and slew": ("ps", 1e3), "energy": ("fJ", 1e3), "capacitance": ("fF", 1e3)}[kind]
            parts.append(f"{name} {relative * 100:.3f} % {absolute * unit[1]:.3g} {unit[0]} at {point}")
        print(f"{label:<32} {usage[label].processes:>9} {usage[label].seconds:>8.1f}  {'; '.join(parts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
