"""ngspice characterisation of the extracted cells into Liberty, one library per corner."""

import argparse
import itertools
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import constraint
from . import lef
from . import liberty as lib
from . import ngspice
from . import sequential
from .cells import info

GENERATOR = "odds/characterise.py"
LOW = lib.SLEW_LOWER_PCT / 100
HIGH = lib.SLEW_UPPER_PCT / 100
MID = lib.DELAY_THRESHOLD_PCT / 100
START_NS = 0.2
STEP_PS = 1


class CharacteriseError(Exception):
    pass


# inputs
def corners(limits):
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    found = data.get("corner", [])
    if not found:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CharacteriseError(f"{limits}: corner {corner.get('name', '?')} has no {key}")
    return found


def ports(netlist, cell):
    """The port order of the extracted subcircuit."""
    try:
        found = ngspice.subcircuits(netlist)
    except ngspice.SimulationError as error:
        raise CharacteriseError(str(error)) from None
    if cell.lower() not in found:
        raise CharacteriseError(f"{netlist}: no .subckt {cell}")
    return found[cell.lower()]


def lef_area(path, cell):
    try:
        width, height = lef.read_macro(path, cell)["size"]
    except lef.LefError as error:
        raise CharacteriseError(str(error)) from error
    return round(width * height, 6)


# decks
def window_ns(slew, load):
    """Time for one input edge and the output to settle: the ramp, then about seven output time constants."""
    return slew / (HIGH - LOW) + 1.0 + 40.0 * load


def point_times(slew, load):
    """Ramp, window, input rise, input fall and stop of one grid point, in ns."""
    window = window_ns(slew, load)
    return slew / (HIGH - LOW), window, START_NS, START_NS + window, START_NS + 2 * window


def point_measures(job, nodes, slew, load, prefix=""):
    """The measurements of one grid point, without their .meas or meas."""
    cell, arc, vdd = job["cell"], job["arc"], job["corner"]["vdd"]
    _, window, rise, fall, stop = point_times(slew, load)
    # the input rises first; a positive-unate output rises with it, a negative-unate one falls
    follows = arc.sense == "positive_unate"
    out_rise_from, out_fall_from = (rise, fall) if follows else (fall, rise)
    input_edge = {"rise": "rise" if follows else "fall", "fall": "fall" if follows else "rise"}
    a, y = nodes[arc.related], nodes[arc.pin]
    return [
        f"tran {prefix}cell_rise trig v({a}) val={vdd * MID} {input_edge['rise']}=1 targ v({y}) val={vdd * MID} rise=1",
        f"tran {prefix}cell_fall trig v({a}) val={vdd * MID} {input_edge['fall']}=1 targ v({y}) val={vdd * MID} fall=1",
        f"tran {prefix}rise_transition trig v({y}) val={vdd * LOW} rise=1 targ v({y}) val={vdd * HIGH} rise=1",
        f"tran {prefix}fall_transition trig v({y}) val={vdd * HIGH} fall=1 targ v({y}) val={vdd * LOW} fall=1",
        f"tran {prefix}supply_rise integ i(vdd) from={out_rise_from}n to={out_rise_from + window:.6g}n",
        f"tran {prefix}supply_fall integ i(vdd) from={out_fall_from}n to={out_fall_from + window:.6g}n",
        *(f"tran {prefix}supply_{edge}_{name.lower()} integ i(v{name.lower()}) from={start}n to={start + window:.6g}n"
          for name in cell.supplies[1:] for edge, start in (("rise", out_rise_from), ("fall", out_fall_from))),
        f"tran {prefix}input_rise integ i(vin) from={rise}n to={fall}n",
        f"tran {prefix}input_fall integ i(vin) from={fall}n to={stop:.6g}n",
    ]


def arc_header(job):
    """The cell's nodes by port, and a deck's models, netlist, temperature and supplies."""
    cell, corner = job["cell"], job["corner"]
    nodes = {port: port.lower() for port in job["ports"]}
    nodes.update(VDD="vdd", VSS="vss")
    lines = [
        *ngspice.model_lines(corner["process"], job["pdk_root"]),
        f".include '{job['netlist']}'",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {corner['vdd']}",
        *(f"v{name.lower()} {name.lower()} 0 {corner['vdd']}" for name in cell.supplies[1:]),
        "vss vss 0 0",
    ]
    return nodes, lines


def transient_deck(job):
    """One grid point of one arc: the reference that the batched grid is held to."""
    cell, arc, corner = job["cell"], job["arc"], job["corner"]
    vdd, slew, load = corner["vdd"], job["slew"], job["load"]
    ramp, _, rise, fall, stop = point_times(slew, load)
    nodes, header = arc_header(job)
    a, y = nodes[arc.related], nodes[arc.pin]
    lines = [
        f"* {cell.name} {arc.related} to {arc.pin}, slew {slew} ns, load {load} pF, {corner['name']}",
        *header,
        f"vin {a} 0 pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {vdd} {fall}n {vdd} {fall + ramp:.6g}n 0)",
        f"xdut {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
        f"cload {y} 0 {load}p",
        f".tran {STEP_PS}p {stop:.6g}n",
        *(f".meas {line}" for line in point_measures(job, nodes, slew, load)),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The one-point deck's 1 ps maximum step spends most of its steps on the settled tail of each
# window. A 10 ps step with reltol=1e-6 kept every figure of both cells at tt and ss within
# 1 % or 1 ps of the one-point decks, at about a tenth of their time.
GRID_MAX_STEP_PS = 10
GRID_OPTIONS = "reltol=1e-6"


def point_prefix(i, j):
    return f"p{i}{j}_"


def grid_deck(job, max_step_ps=GRID_MAX_STEP_PS, options=GRID_OPTIONS):
    """Every grid point of one arc in one run.

    A .control loop sets the input's ramp and the load, reruns tran and measures under
    names that carry the point. tools/batch_methods.py sets other steps and options.
    """
    cell, arc, corner = job["cell"], job["arc"], job["corner"]
    vdd = corner["vdd"]
    nodes, header = arc_header(job)
    a, y = nodes[arc.related], nodes[arc.pin]
    lines = [
        f"* {cell.name} {arc.related} to {arc.pin}, {len(job['points'])} grid points, {corner['name']}",
        *header,
        f"vin {a} 0 pwl(0 0 1n 0 2n {vdd} 3n {vdd} 4n 0)",
        f"xdut {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
        f"cload {y} 0 {lib.LOADS_PF[0]}p",
        *([f".option {options}"] if options else []),
        ".control",
    ]
    for i, j in job["points"]:
        slew, load = lib.SLEWS_NS[i], lib.LOADS_PF[j]
        ramp, _, rise, fall, stop = point_times(slew, load)
        # the corners in seconds, rounded as the one-point deck writes them in ns
        corners_ns = (0, rise, float(f"{rise + ramp:.6g}"), fall, float(f"{fall + ramp:.6g}"))
        pairs = zip(corners_ns, (0, 0, vdd, vdd, 0))
        lines += [
            f"alter @vin[pwl] = [ {' '.join(f'{time * 1e-9:.12g} {level}' for time, level in pairs)} ]",
            f"alter @cload[capacitance] = {load * 1e-12:.12g}",
            f"tran {STEP_PS}p {stop:.6g}n" + (f" 0 {max_step_ps}p" if max_step_ps else ""),
            *(f"meas {line}" for line in point_measures(job, nodes, slew, load, point_prefix(i, j))),
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid_values(text, job):
    """{(i, j): {measurement: value}} of a grid run; one missing or failed point refuses the whole run."""
    measures = transient_measures(job["cell"])
    names = tuple(point_prefix(i, j) + name for i, j in job["points"] for name in measures)
    found = ngspice.measures(text, names, job["deck"])
    return {(i, j): {name: found[point_prefix(i, j) + name] for name in measures} for i, j in job["points"]}


TRANSIENT_MEASURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "supply_rise", "supply_fall", "input_rise", "input_fall")


def transient_measures(cell):
    extra = tuple(f"supply_{edge}_{name.lower()}" for name in cell.supplies[1:] for edge in ("rise", "fall"))
    return TRANSIENT_MEASURES + extra


def leakage_deck(job):
    cell, corner, state = job["cell"], job["corner"], job["state"]
    nodes = {port: port.lower() for port in job["ports"]}
    nodes.update(VDD="vdd", VSS="vss")
    lines = [
        f"* {cell.name} leakage with {state_when(state)}, {corner['name']}",
        *ngspice.model_lines(corner["process"], job["pdk_root"]),
        f".include '{job['netlist']}'",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {corner['vdd']}",
        *(f"v{name.lower()} {name.lower()} 0 {corner['vdd']}" for name in cell.supplies[1:]),
        "vss vss 0 0",
        *(f"v{pin.lower()} {nodes[pin]} 0 {corner['vdd'] if level else 0}" for pin, level in state),
        f"xdut {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
        ".op",
        ".control",
        "run",
        f"let leakage = -i(vdd) * {corner['vdd']}"
        + "".join(f" - i(v{name.lower()}) * {corner['vdd']}" for name in cell.supplies[1:])
        + "".join(f" - i(v{pin.lower()}) * {corner['vdd']}" for pin, level in state if level),
        f"let supply = -i(vdd) * {corner['vdd']}"
        + "".join(f" - i(v{name.lower()}) * {corner['vdd']}" for name in cell.supplies[1:]),
        "print leakage supply",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def leakage_states_deck(job):
    """Every input state of a cell in one run: a .control loop that sets the inputs and runs .op."""
    cell, corner, states = job["cell"], job["corner"], job["states"]
    vdd = corner["vdd"]
    nodes, header = arc_header(job)
    lines = [
        f"* {cell.name} leakage in {len(states)} input states, {corner['name']}",
        *header,
        *(f"v{pin.lower()} {nodes[pin]} 0 0" for pin in cell.inputs),
        f"xdut {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
        ".control",
    ]
    supply = f"-i(vdd) * {vdd}" + "".join(f" - i(v{name.lower()}) * {vdd}" for name in cell.supplies[1:])
    for number, state in enumerate(states):
        lines += [
            *(f"alter v{pin.lower()} dc = {vdd if level else 0}" for pin, level in state),
            "op",
            f"let s{number}_leakage = {supply}"
            + "".join(f" - i(v{pin.lower()}) * {vdd}" for pin, level in state if level),
            f"let s{number}_supply = {supply}",
            f"print s{number}_leakage s{number}_supply",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states_figures(text, job):
    """{state: {"leakage": W, "supply": W}} of a leakage run; a state without both figures refuses the run."""
    names = tuple(f"s{number}_{name}" for number in range(len(job["states"])) for name in ("leakage", "supply"))
    found = ngspice.measures(text, names, job["deck"])
    return {state: {name: found[f"s{number}_{name}"] for name in ("leakage", "supply")}
            for number, state in enumerate(job["states"])}


def input_states(cell):
    """Every level of the inputs, as ((pin, level), ...)."""
    return [tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def state_when(state):
    return "&".join(pin if level else "!" + pin for pin, level in state)


# measuring
def transient_figures(values, job):
    """Turn one grid point's measurements into Liberty units (ns, pF, pJ)."""
    vdd, load = job["corner"]["vdd"], job["load"]
    window = window_ns(job["slew"], load) * 1e-9
    leak_high, leak_low = job["leak_after_rise"], job["leak_after_fall"]
    rising_out_after_input_rise = job["arc"].sense == "positive_unate"
    leak_out_rise = leak_high if rising_out_after_input_rise else leak_low
    leak_out_fall = leak_low if rising_out_after_input_rise else leak_high
    figures = {name: values[name] * 1e9 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for name in figures:
        if figures[name] <= 0:
            raise CharacteriseError(f"{job['deck']}: {name} is {figures[name]} ns")
    supply = {edge: sum(value for name, value in values.items() if name == f"supply_{edge}"
                        or name.startswith(f"supply_{edge}_")) for edge in ("rise", "fall")}
    figures["rise_power"] = (-supply["rise"] * vdd - leak_out_rise * window - load * 1e-12 * vdd**2) * 1e12
    figures["fall_power"] = (-supply["fall"] * vdd - leak_out_fall * window) * 1e12
    figures["rise_capacitance"] = -values["input_rise"] / vdd * 1e12
    figures["fall_capacitance"] = values["input_fall"] / vdd * 1e12
    for name in ("rise_capacitance", "fall_capacitance"):
        if figures[name] <= 0:
            raise CharacteriseError(f"{job['deck']}: {name} is {figures[name]} pF")
    return figures


def leakage_figures(text, source):
    """Static power in W: from every source, the inputs' drivers included, and from VDD alone."""
    return ngspice.measures(text, ("leakage", "supply"), source)


# running
def run_jobs(jobs, workers, work):
    """Run every job in one folder per worker.

    A worker takes the next job as soon as it is free, the heaviest first. A job is a
    deck (text), whose log comes back, or a task run in the worker's folder, whose
    result comes back. Every ngspice run of a job is charged to its cell and corner.
    """
    waiting = queue.SimpleQueue()
    for job in sorted(jobs, key=lambda job: -job.get("weight", 1)):
        waiting.put(job)
    stop = threading.Event()

    def worker(number):
        folder = os.path.join(work, f"worker{number}")
        ngspice.prepare(folder, jobs[0]["pdk_root"])
        results = []
        while not stop.is_set():
            try:
                job = waiting.get_nowait()
            except queue.Empty:
                break
            try:
                with ngspice.account((job["cell"].name, job["corner"]["name"], job_kind(job))):
                    if "task" in job:
                        results.append((job, job["task"](folder)))
                        continue
                    deck = os.path.join(folder, job["deck"])
                    with open(deck, "w") as handle:
                        handle.write(job["text"])
                    results.append((job, ngspice.run(deck, folder, job.get("cycles", 0))))
            except Exception:
                stop.set()
                raise
        return results

    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(worker, number) for number in range(min(workers, len(jobs)))]
        return [result for future in futures for result in future.result()]


def characterise(cells, corner_list, netlists, lefs, work, workers, pdk_root):
    prepared = {}
    for name in cells:
        cell = info(name)
        if len(cell.inputs) > 1 and not cell.flipflop:
            raise CharacteriseError(f"{name}: cells with more than one input are not characterised yet")
        netlist = os.path.abspath(os.path.join(netlists, name + ".spice"))
        prepared[name] = dict(cell=cell, netlist=netlist, ports=ports(netlist, name), pdk_root=pdk_root)

    # every run of every corner goes into one pool
    jobs = []
    for corner in corner_list:
        for name, base in prepared.items():
            if base["cell"].flipflop:
                jobs += flipflop_jobs(base, corner)
                continue
            if not base["cell"].signals:
                continue
            # one run for every input state, and one per arc for its whole grid
            stem = f"{name}_{corner['name']}"
            job = dict(base, corner=corner, states=input_states(base["cell"]), deck=f"{stem}_leak.sp")
            jobs.append(dict(job, text=leakage_states_deck(job)))
            grid = list(itertools.product(range(len(lib.SLEWS_NS)), range(len(lib.LOADS_PF))))
            for arc in base["cell"].arcs:
                job = dict(base, corner=corner, arc=arc, points=grid, cycles=len(grid), weight=10,
                           deck=f"{stem}_{arc.related}_{arc.pin}.sp")
                jobs.append(dict(job, text=grid_deck(job)))

    leakage, measured, flipflops = {}, [], {}
    for job, result in run_jobs(jobs, workers, work):
        name, corner = job["cell"].name, job["corner"]["name"]
        if "part" in job:
            flipflops[(corner, name, job["part"])] = (job, result)
        elif "states" in job:
            for state, figures in leakage_states_figures(result, job).items():
                leakage[(corner, name, state)] = figures
        else:
            for (i, j), values in grid_values(result, job).items():
                measured.append((dict(job, slew=lib.SLEWS_NS[i], load=lib.LOADS_PF[j], i=i, j=j), values))

    # energy needs the VDD leakage of the state each window ends in
    points = {}
    for job, values in measured:
        corner, name, arc = job["corner"]["name"], job["cell"].name, job["arc"]
        job.update(leak_after_rise=leakage[(corner, name, ((arc.related, 1),))]["supply"],
                   leak_after_fall=leakage[(corner, name, ((arc.related, 0),))]["supply"])
        points[(corner, name, arc, job["i"], job["j"])] = transient_figures(values, job)

    version = ngspice_version()
    libraries = []
    for corner in corner_list:
        library = lib.Library(lib.corner_name(corner), corner["process"], corner["vdd"], corner["temp"],
                              generator=f"Generated by {GENERATOR} with {version} on the extracted "
                                        f"netlists, corner {corner['name']}; do not edit.")
        for name in cells:
            if prepared[name]["cell"].flipflop:
                library.cells.append(flipflop_cell(name, corner, lefs, flipflops))
            else:
                library.cells.append(liberty_cell(name, corner, lefs, leakage, points))
        libraries.append(library)
    return libraries


def liberty_cell(name, corner, lefs, leakage, points):
    cell = info(name)
    area = lef_area(os.path.join(lefs, name + ".lef"), name)
    if not cell.signals:
        return lib.Cell(name, area)
    result = lib.Cell(name, area, power_pins=power_pins(cell))
    for state in input_states(cell):
        result.leakage.append((state_when(state), leakage[(corner["name"], name, state)]["leakage"] * 1e12))
    grid = list(itertools.product(range(len(lib.SLEWS_NS)), range(len(lib.LOADS_PF))))
    for pin in cell.inputs:
        figures = [points[(corner["name"], name, arc, i, j)] for arc in cell.arcs if arc.related == pin for i, j in grid]
        rise = sum(f["rise_capacitance"] for f in figures) / len(figures)
        fall = sum(f["fall_capacitance"] for f in figures) / len(figures)
        result.pins.append(lib.Pin(pin, "input", (rise + fall) / 2, rise, fall, max_transition=lib.SLEWS_NS[-1],
                                   related_power=cell.power_of(pin)))
    for pin, function in cell.outputs.items():
        output = lib.Pin(pin, "output", function=function, max_capacitance=lib.LOADS_PF[-1],
                         related_power=cell.power_of(pin))
        for arc in (arc for arc in cell.arcs if arc.pin == pin):
            def table(kind):
                values = tuple(tuple(points[(corner["name"], name, arc, i, j)][kind]
                                     for j in range(len(lib.LOADS_PF))) for i in range(len(lib.SLEWS_NS)))
                return lib.Table(lib.SLEWS_NS, lib.LOADS_PF, values)
            output.timings.append(lib.Timing(arc.related, arc.sense, {kind: table(kind) for kind in lib.TIMING_TABLES}))
            output.power[arc.related] = {kind: table(kind) for kind in lib.POWER_TABLES}
        result.pins.append(output)
    return result


def power_pins(cell):
    extra = tuple((name, "primary_power") for name in cell.supplies[1:])
    return (("VDD", "primary_power"), ("VSS", "primary_ground")) + extra


# flip-flops
# under the tenth of clock-to-Q by which signoff steps short of a limit, so that
# its step lands below the greatest offset that failed here
RESOLUTION_NS = 0.008


def flipflop_bench(base, corner):
    cell = base["cell"]
    register = cell.flipflop
    outputs = {function: pin for pin, function in cell.outputs.items()}
    if set(outputs) != {register.state, register.inverted}:
        raise CharacteriseError(f"{cell.name}: outputs {cell.outputs} are not {register.state} and {register.inverted}")
    ports = (cell.name, base["netlist"], base["ports"], corner, base["pdk_root"], cell.supplies, register.clock)
    if not register.data and register.next_state == "1" and not register.clear:
        return sequential.DetectorBench(*ports, None, outputs[register.state], outputs[register.inverted])
    if not register.data:
        if register.next_state != register.inverted or not register.clear:
            raise CharacteriseError(f"{cell.name}: a flip-flop without data must toggle ({register.next_state!r}) "
                                    f"and have a clear ({register.clear!r})")
        return sequential.ToggleBench(*ports, None, outputs[register.state], outputs[register.inverted],
                                      reset=register.clear)
    if register.next_state:
        raise CharacteriseError(f"{cell.name}: D flip-flops with a next state of their own are not characterised yet")
    if register.edge not in ("rising", "falling"):
        raise CharacteriseError(f"{cell.name}: a flip-flop stores on a rising or a falling edge, not {register.edge!r}")
    falling = register.edge == "falling"
    if register.clear:
        return sequential.ResetBench(*ports, register.data, outputs[register.state], outputs[register.inverted],
                                     falling=falling, reset=register.clear)
    return sequential.Bench(*ports, register.data, outputs[register.state], outputs[register.inverted],
                            falling=falling)


def flipflop_jobs(base, corner):
    """The jobs of one flip-flop at one corner, each with a part naming what it measures."""
    bench = flipflop_bench(base, corner)
    stem = f"{base['cell'].name}_{corner['name']}"
    common = dict(base, corner=corner, bench=bench)
    jobs = [dict(common, part=("leakage",), weight=3, task=lambda folder: bench.leakage(folder, f"{stem}_leak"))]
    for i, loads in grid_rows(base["cell"]):
        text, cycles = bench.grid_row_deck(lib.SLEWS_NS[i], [lib.LOADS_PF[j] for j in loads])
        jobs.append(dict(common, part=("grid", i), deck=f"{stem}_grid_{i}.sp", text=text, cycles=cycles,
                         weight=5 * len(loads)))
    if isinstance(bench, sequential.DetectorBench):
        return jobs
    if isinstance(bench, sequential.ResetBench):
        return jobs + setup_jobs(bench, common, stem) + reset_jobs(bench, common, stem)
    if isinstance(bench, sequential.ToggleBench):
        return jobs + toggle_jobs(bench, common, stem)
    return jobs + setup_jobs(bench, common, stem)


def search_job(common, part, weight, bench, name, first_slew, clock_slew, ranges, pushout):
    """One search at one pair of slews, at the lightest load, its offsets run a round at a time."""
    def task(folder):
        measure = bench.measure(folder, name, first_slew, clock_slew, lib.LOADS_PF[0])
        return constraint.find_all(measure, ranges, pushout=pushout, resolution=RESOLUTION_NS)
    return dict(common, part=part, weight=weight, task=task)


def grid_searches(bench, common, stem, kind, ranges, pushout):
    """A search for each pair of slews: the constrained pin's and the clock's."""
    return [search_job(common, (kind, i, j), 20, bench, f"{stem}_{kind}_{i}{j}", first, clock, ranges(first, clock),
                       pushout)
            for (i, first), (j, clock) in itertools.product(enumerate(lib.CONSTRAINT_SLEWS_NS), repeat=2)]


def recovery_searches(bench, common, stem):
    """Recovery and removal for each pair of slews. Removal has no delay to push out, since the
    output must hold its 0, so the two take runs of their own."""
    jobs = []
    for (i, first), (j, clock) in itertools.product(enumerate(lib.CONSTRAINT_SLEWS_NS), repeat=2):
        def task(folder, first=first, clock=clock, name=f"{stem}_recovery_{i}{j}"):
            ranges, found = sequential.recovery_ranges(first, clock), {}
            for key, pushout in ((sequential.RECOVERY_KEY, constraint.PUSHOUT), (sequential.REMOVAL_KEY, None)):
                measure = bench.measure(folder, f"{name}_{key[0]}", first, clock, lib.LOADS_PF[0])
                found.update(constraint.find_all(measure, {key: ranges[key]}, pushout=pushout,
                                                 resolution=RESOLUTION_NS))
            return found
        jobs.append(dict(common, part=("recovery", i, j), weight=20, task=task))
    return jobs


def pulse_searches(bench, common, stem, kind, ranges, first=None):
    """A pulse width search for each slew; the first pin takes the clock's slew unless first gives one."""
    return [search_job(common, (kind, j), 15, bench, f"{stem}_{kind}_{j}", first or slew, slew, ranges(slew), None)
            for j, slew in enumerate(lib.CONSTRAINT_SLEWS_NS)]


def setup_jobs(bench, common, stem):
    """Setup and hold for each pair of slews, and the clock's pulse widths for each slew."""
    return (grid_searches(bench, common, stem, "setup", sequential.setup_ranges, constraint.PUSHOUT)
            + pulse_searches(bench, common, stem, "pulse", sequential.pulse_ranges, lib.CONSTRAINT_SLEWS_NS[0]))


def toggle_jobs(bench, common, stem):
    """Recovery and removal for each pair of slews, and the pulse widths of clock and reset for each slew."""
    def pulses(slew):
        return {**sequential.pulse_ranges(slew), **sequential.clear_ranges(slew)}

    return recovery_searches(bench, common, stem) + pulse_searches(bench, common, stem, "pulse", pulses)


def reset_jobs(bench, common, stem):
    """Recovery and removal for each pair of slews, and the reset's pulse width for each slew."""
    return recovery_searches(bench, common, stem) + pulse_searches(bench, common, stem, "clear", sequential.clear_ranges)


def grid_points(cell):
    """(slew index, load index) of every grid point: the kit's grid, or the reduced one of a block."""
    points = lib.BLOCK_POINTS if cell.block else range(len(lib.SLEWS_NS))
    return list(itertools.product(points, points if cell.block else range(len(lib.LOADS_PF))))


def grid_rows(cell):
    """[(slew index, [load index, ...])]: the grid points by slew, each row one run of ngspice."""
    rows = {}
    for i, j in grid_points(cell):
        rows.setdefault(i, []).append(j)
    return list(rows.items())


def pulse_width(found, kind):
    """The width of a high or low clock pulse that stores either level, or of a reset
    pulse (kind "clear") that clears with the clock at either level."""
    return max(found[(kind, level)].value for level in (0, 1))


class Measured:
    """One flip-flop's results at one corner: its bench, leakage states and grid points, and
    the tables that they give."""

    def __init__(self, name, corner, results):
        self.name, self.corner, self.results = name, corner, results
        job, self.leakage = self.result("leakage")
        self.bench = bench = job["bench"]
        supply = {state: figures["supply"] for state, figures in self.leakage.items()}
        self.points = {}
        grid = grid_points(info(name))
        self.slews = sorted({i for i, _ in grid})
        self.loads = sorted({j for _, j in grid})
        names = bench.grid_measures()
        for i, loads in grid_rows(info(name)):
            job, text = self.result("grid", i)
            values = ngspice.measures(text, [f"{name}_{number}" for number in range(len(loads)) for name in names],
                                      job["deck"])
            for j, point in zip(loads, bench.row_values(values, names, len(loads))):
                self.points[(i, j)] = bench.grid_figures(point, lib.SLEWS_NS[i], lib.LOADS_PF[j], supply,
                                                         job["deck"])

    def result(self, *part):
        return self.results[(self.corner["name"], self.name, part)]

    def leakage_states(self):
        return [(self.bench.when(state), self.leakage[state]["leakage"] * 1e12) for state in sorted(self.leakage)]

    def grid(self, *key):
        values = tuple(tuple(self.points[(i, j)][key] for j in self.loads) for i in self.slews)
        return lib.Table(tuple(lib.SLEWS_NS[i] for i in self.slews), tuple(lib.LOADS_PF[j] for j in self.loads), values)

    def passive(self, *key):
        return lib.Table(tuple(lib.SLEWS_NS[i] for i in self.slews), None,
                         (tuple(self.points[(i, self.loads[0])][key] for i in self.slews),))

    def capacitance(self, pin):
        points = self.points
        rise = sum(figures[(pin, "rise_capacitance")] for figures in points.values()) / len(points)
        fall = sum(figures[(pin, "fall_capacitance")] for figures in points.values()) / len(points)
        return dict(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall)

    def widths(self, tables, part="pulse"):
        """min_pulse_width tables over the constraint index, from {table: kind of pulse}."""
        slews = range(len(lib.CONSTRAINT_SLEWS_NS))
        return {edge: lib.Table(lib.CONSTRAINT_SLEWS_NS, None,
                                (tuple(pulse_width(self.result(part, j)[1], kind) for j in slews),))
                for edge, kind in tables.items()}


def flipflop_cell(name, corner, lefs, results):
    cell = info(name)
    area = lef_area(os.path.join(lefs, name + ".lef"), name)
    register = cell.flipflop
    measured = Measured(name, corner, results)
    if isinstance(measured.bench, sequential.DetectorBench):
        return detector_cell(cell, area, measured)
    if isinstance(measured.bench, sequential.ResetBench):
        return reset_cell(cell, area, measured)
    if isinstance(measured.bench, sequential.ToggleBench):
        return toggle_cell(cell, area, measured)
    result, bench, grid, passive, capacitance = (measured.result, measured.bench, measured.grid, measured.passive,
                                                 measured.capacitance)

    output = lib.Cell(name, area, power_pins=power_pins(cell),
                      register=lib.Register(register.state, register.inverted, register.clock, register.data))
    output.leakage += measured.leakage_states()

    slews = range(len(lib.CONSTRAINT_SLEWS_NS))
    widths = measured.widths({"rise_constraint": "high", "fall_constraint": "low"})
    clock = lib.Pin(register.clock, "input", **capacitance(register.clock), max_transition=lib.SLEWS_NS[-1],
                    related_power=cell.power_of(register.clock), clock=True,
                    timings=[lib.Timing(register.clock, None, widths, "min_pulse_width")],
                    passive=[lib.Power({kind: passive(register.clock, kind, when) for kind in lib.POWER_TABLES}, when)
                             for when in bench.clock_whens()])

    def limits(kind):
        tables = {}
        for edge in ("rise", "fall"):
            values = tuple(tuple(result("setup", i, j)[1][(kind, edge)].value for j in slews) for i in slews)
            tables[f"{edge}_constraint"] = lib.Table(lib.CONSTRAINT_SLEWS_NS, lib.CONSTRAINT_SLEWS_NS, values)
        return tables

    data = lib.Pin(register.data, "input", **capacitance(register.data), max_transition=lib.SLEWS_NS[-1],
                   related_power=cell.power_of(register.data), nextstate_type="data",
                   timings=[lib.Timing(register.clock, None, limits("hold"), "hold_rising"),
                            lib.Timing(register.clock, None, limits("setup"), "setup_rising")],
                   passive=[lib.Power({kind: passive(register.data, kind, when) for kind in lib.POWER_TABLES}, when)
                            for when in (register.clock, "!" + register.clock)])
    output.pins += [clock, data]
    for pin in (bench.output, bench.inverted):
        out = lib.Pin(pin, "output", function=cell.outputs[pin], max_capacitance=lib.LOADS_PF[-1],
                      related_power=cell.power_of(pin))
        tables = {kind: grid(pin, kind) for kind in lib.TIMING_TABLES}
        out.timings.append(lib.Timing(register.clock, "non_unate", tables, "rising_edge"))
        out.power[register.clock] = {kind: grid(pin, kind) for kind in lib.POWER_TABLES}
        output.pins.append(out)
    return output


def toggle_cell(cell, area, measured):
    """The Liberty cell of a T flip-flop with an active-low reset."""
    register, bench, grid, passive = cell.flipflop, measured.bench, measured.grid, measured.passive
    clear = "!" + register.clear
    output = lib.Cell(cell.name, area, power_pins=power_pins(cell),
                      register=lib.Register(register.state, register.inverted, register.clock, register.next_state,
                                            clear))
    output.leakage += measured.leakage_states()

    def energy(pin):
        return [lib.Power({kind: passive(pin, kind, when) for kind in lib.POWER_TABLES}, when)
                for when in bench.passive_whens(pin)]

    clock = lib.Pin(register.clock, "input", **measured.capacitance(register.clock), max_transition=lib.SLEWS_NS[-1],
                    related_power=cell.power_of(register.clock), clock=True,
                    timings=[lib.Timing(register.clock, None, measured.widths({"rise_constraint": "high",
                                                                               "fall_constraint": "low"}),
                                        "min_pulse_width")],
                    passive=energy(register.clock))

    slews = range(len(lib.CONSTRAINT_SLEWS_NS))

    def limit(key):
        values = tuple(tuple(measured.result("recovery", i, j)[1][key].value for j in slews) for i in slews)
        return {"rise_constraint": lib.Table(lib.CONSTRAINT_SLEWS_NS, lib.CONSTRAINT_SLEWS_NS, values)}

    reset = lib.Pin(register.clear, "input", **measured.capacitance(register.clear), max_transition=lib.SLEWS_NS[-1],
                    related_power=cell.power_of(register.clear),
                    timings=[lib.Timing(register.clock, None, limit(sequential.RECOVERY_KEY), "recovery_rising"),
                             lib.Timing(register.clock, None, limit(sequential.REMOVAL_KEY), "removal_rising"),
                             lib.Timing(register.clear, None, measured.widths({"fall_constraint": "clear"}),
                                        "min_pulse_width")],
                    passive=energy(register.clear))
    output.pins += [clock, reset]

    # the reset clears Q (positive unate, falling) and presets QN (negative unate, rising)
    for pin, sense, kind, edge in ((bench.output, "positive_unate", "clear", "fall"),
                                   (bench.inverted, "negative_unate", "preset", "rise")):
        out = lib.Pin(pin, "output", function=cell.outputs[pin], max_capacitance=lib.LOADS_PF[-1],
                      related_power=cell.power_of(pin))
        out.timings.append(lib.Timing(register.clock, "non_unate", {kind: grid(pin, kind) for kind in lib.TIMING_TABLES},
                                      "rising_edge"))
        tables = {table: grid(pin, table, register.clear) for table in (f"cell_{edge}", f"{edge}_transition")}
        out.timings.append(lib.Timing(register.clear, sense, tables, kind))
        out.power[register.clock] = {kind: grid(pin, kind) for kind in lib.POWER_TABLES}
        out.power[register.clear] = {kind: grid(pin, kind, register.clear) for kind in lib.POWER_TABLES}
        output.pins.append(out)
    return output


def reset_cell(cell, area, measured):
    """The Liberty cell of a D flip-flop with an active-low reset, on either clock edge."""
    register, bench, grid, passive = cell.flipflop, measured.bench, measured.grid, measured.passive
    falling = register.edge == "falling"
    suffix, clocked_on = ("falling", "!" + register.clock) if falling else ("rising", register.clock)
    output = lib.Cell(cell.name, area, power_pins=power_pins(cell),
                      register=lib.Register(register.state, register.inverted, clocked_on, register.data,
                                            "!" + register.clear))
    output.leakage += measured.leakage_states()

    def energy(pin):
        return [lib.Power({kind: passive(pin, kind, when) for kind in lib.POWER_TABLES}, when)
                for when in bench.passive_whens(pin)]

    def pin(name, timings, **extra):
        return lib.Pin(name, "input", **measured.capacitance(name), max_transition=lib.SLEWS_NS[-1],
                       related_power=cell.power_of(name), timings=timings, passive=energy(name), **extra)

    slews = range(len(lib.CONSTRAINT_SLEWS_NS))

    def limit(part, key):
        return lib.Table(lib.CONSTRAINT_SLEWS_NS, lib.CONSTRAINT_SLEWS_NS,
                         tuple(tuple(measured.result(part, i, j)[1][key].value for j in slews) for i in slews))

    # the schedules' high pulse follows the stored edge, which is a low pulse at a falling clock
    pulses = {"rise_constraint": "low", "fall_constraint": "high"} if falling else \
        {"rise_constraint": "high", "fall_constraint": "low"}
    clock = pin(register.clock, [lib.Timing(register.clock, None, measured.widths(pulses), "min_pulse_width")],
                clock=True)
    data = pin(register.data, [lib.Timing(register.clock, None, {f"{edge}_constraint": limit("setup", (kind, edge))
                                                                 for edge in ("rise", "fall")}, f"{kind}_{suffix}")
                               for kind in ("hold", "setup")], nextstate_type="data")
    reset = pin(register.clear, [
        lib.Timing(register.clock, None, {"rise_constraint": limit("recovery", sequential.RECOVERY_KEY)},
                   f"recovery_{suffix}"),
        lib.Timing(register.clock, None, {"rise_constraint": limit("recovery", sequential.REMOVAL_KEY)},
                   f"removal_{suffix}"),
        lib.Timing(register.clear, None, measured.widths({"fall_constraint": "clear"}, "clear"), "min_pulse_width")])
    output.pins += [clock, data, reset]

    # the reset clears Q (positive unate, falling) and presets QN (negative unate, rising)
    for name, sense, kind, edge in ((bench.output, "positive_unate", "clear", "fall"),
                                    (bench.inverted, "negative_unate", "preset", "rise")):
        out = lib.Pin(name, "output", function=cell.outputs[name], max_capacitance=lib.LOADS_PF[-1],
                      related_power=cell.power_of(name))
        out.timings.append(lib.Timing(register.clock, "non_unate", {table: grid(name, table)
                                                                    for table in lib.TIMING_TABLES},
                                      f"{suffix}_edge"))
        tables = {table: grid(name, table, register.clear) for table in (f"cell_{edge}", f"{edge}_transition")}
        out.timings.append(lib.Timing(register.clear, sense, tables, kind))
        out.power[register.clock] = {kind: grid(name, kind) for kind in lib.POWER_TABLES}
        out.power[register.clear] = {kind: grid(name, kind, register.clear) for kind in lib.POWER_TABLES}
        output.pins.append(out)
    return output


def detector_cell(cell, area, measured):
    """The Liberty cell of the droop detector at equal supplies: a register whose next state is 1,
    with CAL as its state and DET as its inverse, so each output has the one edge that it makes."""
    register, bench, grid = cell.flipflop, measured.bench, measured.grid
    output = lib.Cell(cell.name, area, power_pins=power_pins(cell),
                      register=lib.Register(register.state, register.inverted, register.clock, register.next_state))
    output.leakage += measured.leakage_states()
    clock = lib.Pin(register.clock, "input", **measured.capacitance(register.clock), max_transition=lib.SLEWS_NS[-1],
                    related_power=cell.power_of(register.clock), clock=True,
                    passive=[lib.Power({kind: measured.passive(register.clock, kind, when)
                                        for kind in lib.POWER_TABLES}, when)
                             for when in bench.passive_whens(register.clock)])
    output.pins.append(clock)
    for pin, edge in ((bench.output, "rise"), (bench.inverted, "fall")):
        out = lib.Pin(pin, "output", function=cell.outputs[pin], max_capacitance=lib.LOADS_PF[-1],
                      related_power=cell.power_of(pin))
        tables = {kind: grid(pin, kind) for kind in (f"cell_{edge}", f"{edge}_transition")}
        out.timings.append(lib.Timing(register.clock, "non_unate", tables, "rising_edge", edges=(edge,)))
        out.power[register.clock] = {f"{edge}_power": grid(pin, f"{edge}_power")}
        output.pins.append(out)
    return output


def ngspice_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\d+)", text)
    if not match:
        raise CharacteriseError("ngspice does not say its version")
    return f"ngspice-{match.group(1)}"


COST_HEADER = ("cell", "corner", "kind", "processes", "cycles", "core_minutes")


def job_kind(job):
    """What a job measures, for the cost report: its part's first word, or the combinational
    cells' grid and leakage."""
    if "part" in job:
        return job["part"][0]
    return "leakage" if "states" in job or "state" in job else "grid"


def cost_rows(usage):
    """(cell, corner, kind, processes, cycles, core-minutes) per account, in order; runs outside any account last."""
    keyed = sorted(((key, figures) for key, figures in usage.items() if key is not None), key=lambda item: item[0])
    if None in usage:
        keyed.append((("(none)", "(none)", "(none)"), usage[None]))
    return [(cell, corner, kind, figures.processes, figures.cycles, figures.seconds / 60)
            for (cell, corner, kind), figures in keyed]


def cell_totals(rows):
    """The cost rows added up over the kinds of each cell and corner, in the same order."""
    totals = {}
    for cell, corner, _, processes, cycles, minutes in rows:
        old = totals.get((cell, corner), (0, 0, 0.0))
        totals[(cell, corner)] = (old[0] + processes, old[1] + cycles, old[2] + minutes)
    return [(cell, corner, *figures) for (cell, corner), figures in totals.items()]


def write_cost(rows, path):
    lines = [f"# written by {GENERATOR}: ngspice processes, simulated cycles and core-minutes per cell, corner "
             "and kind of run", ",".join(COST_HEADER)]
    lines += [f"{cell},{corner},{kind},{processes},{cycles},{minutes:.4f}"
              for cell, corner, kind, processes, cycles, minutes in rows]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_cost(path):
    """{(cell, corner, kind): (processes, cycles, core-minutes)} of a cost file."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise CharacteriseError(f"{path}: {error}") from error
    if not lines or tuple(lines[0].split(",")) != COST_HEADER:
        raise CharacteriseError(f"{path}: no header {','.join(COST_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            if len(fields) != len(COST_HEADER):
                raise ValueError
            found[tuple(fields[:3])] = (int(fields[3]), int(fields[4]), float(fields[5]))
        except ValueError:
            raise CharacteriseError(f"{path}: cannot read row {number}: {line!r}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--limits", default="signoff/odds.limits.toml")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    start = time.monotonic()
    ngspice.reset_usage()
    try:
        libraries = characterise(args.cells, corners(args.limits), args.netlists, args.lef,
                                 os.path.abspath(args.work), max(1, args.jobs), args.pdk_root)
        os.makedirs(args.out, exist_ok=True)
        for library in libraries:
            path = os.path.join(args.out, library.name + ".lib")
            lib.write_liberty(library, path)
            print("wrote", path)
    except (CharacteriseError, ngspice.SimulationError, lib.LibertyError, constraint.ConstraintError,
            sequential.SequentialError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = cost_rows(ngspice.usage())
    print(f"{'cell':<18} {'corner':<6} {'processes':>9} {'cycles':>7} {'core-min':>8}")
    for cell, corner, processes, cycles, minutes in cell_totals(rows):
        print(f"{cell:<18} {corner:<6} {processes:>9} {cycles:>7} {minutes:>8.3f}")
        for _, _, kind, *figures in (row for row in rows if row[:2] == (cell, corner)):
            print(f"  {kind:<22} {figures[0]:>9} {figures[1]:>7} {figures[2]:>8.3f}")
    path = os.path.join(args.out, "cost.csv")
    write_cost(rows, path)
    print("wrote", path)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterised {len(args.cells)} cells in {time.monotonic() - start:.1f} s wall, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.2f} core-minutes of ngspice, {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
