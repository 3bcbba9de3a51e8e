"""ngspice characterisation of the extracted cells into Liberty, one library per corner."""

import argparse
import itertools
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from . import lef
from . import liberty as lib
from . import ngspice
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
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"{netlist}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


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


def transient_deck(job):
    cell, arc, corner = job["cell"], job["arc"], job["corner"]
    vdd, slew, load = corner["vdd"], job["slew"], job["load"]
    ramp = slew / (HIGH - LOW)
    window = window_ns(slew, load)
    rise, fall = START_NS, START_NS + window
    stop = START_NS + 2 * window
    # the input rises first; a positive-unate output rises with it, a negative-unate one falls
    follows = arc.sense == "positive_unate"
    out_rise_from, out_fall_from = (rise, fall) if follows else (fall, rise)
    input_edge = {"rise": "rise" if follows else "fall", "fall": "fall" if follows else "rise"}
    nodes = {port: port.lower() for port in job["ports"]}
    nodes.update(VDD="vdd", VSS="vss")
    a, y = nodes[arc.related], nodes[arc.pin]
    lines = [
        f"* {cell.name} {arc.related} to {arc.pin}, slew {slew} ns, load {load} pF, {corner['name']}",
        *ngspice.model_lines(corner["process"], job["pdk_root"]),
        f".include '{job['netlist']}'",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vin {a} 0 pwl(0 0 {rise}n 0 {rise + ramp:.6g}n {vdd} {fall}n {vdd} {fall + ramp:.6g}n 0)",
        f"xdut {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
        f"cload {y} 0 {load}p",
        f".tran {STEP_PS}p {stop:.6g}n",
        f".meas tran cell_rise trig v({a}) val={vdd * MID} {input_edge['rise']}=1 targ v({y}) val={vdd * MID} rise=1",
        f".meas tran cell_fall trig v({a}) val={vdd * MID} {input_edge['fall']}=1 targ v({y}) val={vdd * MID} fall=1",
        f".meas tran rise_transition trig v({y}) val={vdd * LOW} rise=1 targ v({y}) val={vdd * HIGH} rise=1",
        f".meas tran fall_transition trig v({y}) val={vdd * HIGH} fall=1 targ v({y}) val={vdd * LOW} fall=1",
        f".meas tran supply_rise integ i(vdd) from={out_rise_from}n to={out_rise_from + window:.6g}n",
        f".meas tran supply_fall integ i(vdd) from={out_fall_from}n to={out_fall_from + window:.6g}n",
        f".meas tran input_rise integ i(vin) from={rise}n to={fall}n",
        f".meas tran input_fall integ i(vin) from={fall}n to={stop:.6g}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TRANSIENT_MEASURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "supply_rise", "supply_fall", "input_rise", "input_fall")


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
        "vss vss 0 0",
        *(f"v{pin.lower()} {nodes[pin]} 0 {corner['vdd'] if level else 0}" for pin, level in state),
        f"xdut {' '.join(nodes[port] for port in job['ports'])} {cell.name}",
        ".op",
        ".control",
        "run",
        f"let leakage = -i(vdd) * {corner['vdd']}"
        + "".join(f" - i(v{pin.lower()}) * {corner['vdd']}" for pin, level in state if level),
        f"let supply = -i(vdd) * {corner['vdd']}",
        "print leakage supply",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    figures["rise_power"] = (-values["supply_rise"] * vdd - leak_out_rise * window - load * 1e-12 * vdd**2) * 1e12
    figures["fall_power"] = (-values["supply_fall"] * vdd - leak_out_fall * window) * 1e12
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
    """Deal the jobs out to one folder per worker; each worker runs its share in turn."""
    shares = [jobs[k::workers] for k in range(workers)]

    def worker(number, share):
        folder = os.path.join(work, f"worker{number}")
        ngspice.prepare(folder, share[0]["pdk_root"])
        results = []
        for job in share:
            deck = os.path.join(folder, job["deck"])
            with open(deck, "w") as handle:
                handle.write(job["text"])
            results.append((job, ngspice.run(deck, folder)))
        return results

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(worker, number, share) for number, share in enumerate(shares) if share]
        return [result for future in futures for result in future.result()]


def characterise(cells, corner_list, netlists, lefs, work, workers, pdk_root):
    prepared = {}
    for name in cells:
        cell = info(name)
        if len(cell.inputs) > 1:
            raise CharacteriseError(f"{name}: cells with more than one input are not characterised yet")
        netlist = os.path.abspath(os.path.join(netlists, name + ".spice"))
        prepared[name] = dict(cell=cell, netlist=netlist, ports=ports(netlist, name), pdk_root=pdk_root)

    # every run of every corner goes into one pool
    jobs = []
    for corner in corner_list:
        for name, base in prepared.items():
            for state in input_states(base["cell"]):
                levels = "".join(str(level) for _, level in state)
                job = dict(base, corner=corner, state=state, deck=f"{name}_{corner['name']}_leak_{levels}.sp")
                job["text"] = leakage_deck(job)
                jobs.append(job)
            for arc in base["cell"].arcs:
                for (i, slew), (j, load) in itertools.product(enumerate(lib.SLEWS_NS), enumerate(lib.LOADS_PF)):
                    job = dict(base, corner=corner, arc=arc, slew=slew, load=load, i=i, j=j,
                               deck=f"{name}_{corner['name']}_{arc.related}_{arc.pin}_{i}{j}.sp")
                    job["text"] = transient_deck(job)
                    jobs.append(job)

    leakage, measured = {}, []
    for job, text in run_jobs(jobs, workers, work):
        if "state" in job:
            leakage[(job["corner"]["name"], job["cell"].name, job["state"])] = leakage_figures(text, job["deck"])
        else:
            measured.append((job, ngspice.measures(text, TRANSIENT_MEASURES, job["deck"])))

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
            library.cells.append(liberty_cell(name, corner, lefs, leakage, points))
        libraries.append(library)
    return libraries


def liberty_cell(name, corner, lefs, leakage, points):
    cell = info(name)
    area = lef_area(os.path.join(lefs, name + ".lef"), name)
    if cell.endcap:
        return lib.Cell(name, area)
    result = lib.Cell(name, area, power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground")))
    for state in input_states(cell):
        result.leakage.append((state_when(state), leakage[(corner["name"], name, state)]["leakage"] * 1e12))
    grid = list(itertools.product(range(len(lib.SLEWS_NS)), range(len(lib.LOADS_PF))))
    for pin in cell.inputs:
        figures = [points[(corner["name"], name, arc, i, j)] for arc in cell.arcs if arc.related == pin for i, j in grid]
        rise = sum(f["rise_capacitance"] for f in figures) / len(figures)
        fall = sum(f["fall_capacitance"] for f in figures) / len(figures)
        result.pins.append(lib.Pin(pin, "input", (rise + fall) / 2, rise, fall, max_transition=lib.SLEWS_NS[-1]))
    for pin, function in cell.outputs.items():
        output = lib.Pin(pin, "output", function=function, max_capacitance=lib.LOADS_PF[-1])
        for arc in (arc for arc in cell.arcs if arc.pin == pin):
            def table(kind):
                values = tuple(tuple(points[(corner["name"], name, arc, i, j)][kind]
                                     for j in range(len(lib.LOADS_PF))) for i in range(len(lib.SLEWS_NS)))
                return lib.Table(lib.SLEWS_NS, lib.LOADS_PF, values)
            output.timings.append(lib.Timing(arc.related, arc.sense, {kind: table(kind) for kind in lib.TIMING_TABLES}))
            output.power[arc.related] = {kind: table(kind) for kind in lib.POWER_TABLES}
        result.pins.append(output)
    return result


def ngspice_version():
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\d+)", text)
    if not match:
        raise CharacteriseError("ngspice does not say its version")
    return f"ngspice-{match.group(1)}"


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
    try:
        libraries = characterise(args.cells, corners(args.limits), args.netlists, args.lef,
                                 os.path.abspath(args.work), max(1, args.jobs), args.pdk_root)
        os.makedirs(args.out, exist_ok=True)
        for library in libraries:
            path = os.path.join(args.out, library.name + ".lib")
            lib.write_liberty(library, path)
            print("wrote", path)
    except (CharacteriseError, ngspice.SimulationError, lib.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterised {len(args.cells)} cells in {time.monotonic() - start:.1f} s wall, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.2f} core-minutes of ngspice, {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
