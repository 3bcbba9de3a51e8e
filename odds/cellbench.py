"""Transient benches on single cells: buffer delay, flip-flop clock-to-Q and the metastability search."""

import itertools
import math
import os
import resource
from dataclasses import dataclass, field

from . import liberty as lib
from . import metastability as meta
from . import ngspice

# one point of the kit's Liberty grid, so that figures can be read against its tables
SLEW_NS = lib.SLEWS_NS[1]
LOAD_PF = lib.LOADS_PF[1]
LOW = lib.SLEW_LOWER_PCT / 100
HIGH = lib.SLEW_UPPER_PCT / 100
MID = lib.DELAY_THRESHOLD_PCT / 100

STEP_PS = 5
TOLERANCES = "reltol=1e-6 abstol=1e-15 vntol=1e-9"

# flip-flop timeline: a first clock edge clears Q, the measured edge has its midpoint at CLOCK_NS
FIRST_EDGE_NS = 0.05
CLOCK_LOW_NS = 0.4
CLOCK_NS = 1.0

# metastability search; D's earliest edge must still come after the clock's falling edge
SEARCH_NS = (-0.3, 0.3)
# Where ngspice chose its own steps through the sampling, a step sequence that changed from one
# offset to the next showed up as a jump of 1e-16 to 1e-15 s in the data offset, and up to a
# third of tau in clock-to-Q. So below COARSE_S the data ramp stays put and D gets a small DC
# shift instead (offset times slope), and a grid of breakpoints 1 ps apart covers the clock edge
# and the latch closing after it. sg13g2_dfrbp_1 still jumped with them 2 ps apart.
COARSE_S = 1e-12
SHIFT_LEAD_S = 10e-12
GRID_S = 1e-12
GRID_LEAD_S = 30e-12
GRID_TRAIL_S = 100e-12
RESOLUTION_S = 1e-18
# A point near the metastable offset needs a long run to settle, and a narrow bracket brings
# the midpoint nearer, so the run after the clock edge grows by a step at every halving. A run
# that has not settled is run again three times as long, and then once more at LONG_WINDOW_NS.
WINDOW_NS = 0.8
WINDOW_STEP_NS = 0.1
RETRY_FACTOR = 3
LONG_WINDOW_NS = 12.0

# clock-to-Q: data settles this long before each of the two measured edges
SETUP_NS = 0.4
PERIOD_NS = 1.5


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Buffer:
    name: str
    input: str = "A"
    output: str = "Y"


@dataclass(frozen=True)
class FlipFlop:
    name: str
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    # other ports: "vdd", "vss", or "open" for an output left unloaded
    others: dict = field(default_factory=dict)


def subcircuits(netlist):
    try:
        return ngspice.subcircuits(netlist)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def ramp_ns(slew_ns):
    """The full swing of a straight ramp whose 20 % to 80 % time is the slew."""
    return slew_ns / (HIGH - LOW)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.17g} {level:.17g}" for time, level in points) + ")"


def edges(levels, vdd, ramp):
    """PWL points of a signal that starts low and switches at each (midpoint in s, rising)."""
    points = [(0.0, 0.0)]
    for middle, rising in levels:
        start, end = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(middle - ramp / 2, start), (middle + ramp / 2, end)]
    return pwl(points)


class Bench:
    """Runs decks in one folder, one at a time, on the given models and netlist, and counts them."""

    def __init__(self, header, netlist, vdd, folder, pdk_root=None, slew_ns=SLEW_NS, load_pf=LOAD_PF, corner=None,
                 tolerances=TOLERANCES):
        if not os.path.isfile(header):
            raise BenchError(f"no model header {header}")
        self.header, self.netlist = os.path.abspath(header), os.path.abspath(netlist)
        self.ports = subcircuits(netlist)
        self.vdd, self.folder = vdd, os.path.abspath(folder)
        self.slew_ns, self.load_pf = slew_ns, load_pf
        self.ramp = ramp_ns(slew_ns) * 1e-9
        self.transients = 0
        self.tolerances = tolerances
        self.pdk_root = pdk_root
        # name, process and temp of the corner, for decks that write their own model lines
        self.corner = dict(corner or {}, vdd=vdd)
        ngspice.prepare(self.folder, pdk_root)

    def instance(self, cell, nodes):
        """The xdut line; nodes maps the cell's signal ports to nets, and VDD and VSS go to the supplies."""
        try:
            order = self.ports[cell.lower()]
        except KeyError:
            raise BenchError(f"{self.netlist} has no .subckt {cell}") from None
        nodes = {port.upper(): net for port, net in nodes.items()}
        nodes.setdefault("VDD", "vdd")
        nodes.setdefault("VSS", "vss")
        unknown = sorted(set(nodes) - {port.upper() for port in order})
        if unknown:
            raise BenchError(f"{cell} has no port {', '.join(unknown)}")
        missing = [port for port in order if port.upper() not in nodes]
        if missing:
            raise BenchError(f"port {', '.join(missing)} of {cell} is not connected")
        return f"xdut {' '.join(nodes[port.upper()] for port in order)} {cell}"

    def simulate(self, name, title, lines, solver="klu"):
        """Run one deck and return (its path, the text of its log)."""
        deck = os.path.join(self.folder, name + ".sp")
        text = [f"* {title}", f".include '{self.header}'", f".include '{self.netlist}'",
                f".option {solver} {self.tolerances}", f"vdd vdd 0 {self.vdd}", "vss vss 0 0", *lines, ".end"]
        with open(deck, "w") as handle:
            handle.write("\n".join(text) + "\n")
        log = ngspice.run(deck, self.folder)
        if any(line.lower().startswith(".tran") for line in lines):
            self.transients += 1
        return deck, log

    def run(self, name, title, lines, names):
        deck, log = self.simulate(name, title, lines)
        return ngspice.measures(log, names, deck)

    def flipflop_nodes(self, flipflop):
        nodes = {flipflop.clock: "clk", flipflop.data: "d", flipflop.output: "q"}
        for port, level in flipflop.others.items():
            if level not in ("vdd", "vss", "open"):
                raise BenchError(f"{flipflop.name}: port {port} is set to {level!r}, not vdd, vss or open")
            nodes[port] = f"open_{port.lower()}" if level == "open" else level
        return nodes


def from_signoff(environment=None):
    """A Bench on what signoff hands a bench command: its header, netlist, corner and run folder."""
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR",
             "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; this command runs under signoff")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environment[name])
        except ValueError:
            raise BenchError(f"{name} is {environment[name]!r}") from None
    corner = {"name": environment["SIGNOFF_CORNER"], "process": environment["SIGNOFF_PROCESS"],
              "temp": numbers["SIGNOFF_TEMP"]}
    return Bench(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], numbers["SIGNOFF_VDD"],
                 environment["SIGNOFF_DIR"], corner=corner)


def core_minutes():
    """Processor time of every child process so far, ngspice's runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# buffer delay
def delay(bench, buffer):
    """(rise, fall) delay in s, input 50 % to output 50 %, of a non-inverting buffer."""
    vdd, ramp = bench.vdd, bench.ramp
    rise, fall = 0.2e-9 + ramp / 2, 1.2e-9 + ramp / 2
    stop = 2.2e-9 + ramp
    lines = [
        f"vin in 0 {edges([(rise, True), (fall, False)], vdd, ramp)}",
        bench.instance(buffer.name, {buffer.input: "in", buffer.output: "out"}),
        f"cload out 0 {bench.load_pf}p",
        f".tran {STEP_PS}p {stop:.6g}",
        f".meas tran out_rise when v(out)={vdd * MID} rise=1 td={rise - ramp / 2:.6g}",
        f".meas tran out_fall when v(out)={vdd * MID} fall=1 td={fall - ramp / 2:.6g}",
    ]
    values = bench.run(f"{buffer.name}_delay", f"{buffer.name} delay, slew {bench.slew_ns} ns, load {bench.load_pf} pF",
                       lines, ("out_rise", "out_fall"))
    return _positive(buffer.name, "delay", values["out_rise"] - rise, values["out_fall"] - fall)


# clock-to-Q
def clock_to_q(bench, flipflop):
    """(rise, fall) clock-to-Q in s, with data long settled: Q rises at one clock edge and falls at the next."""
    vdd, ramp = bench.vdd, bench.ramp
    first, second = CLOCK_NS * 1e-9, (CLOCK_NS + PERIOD_NS) * 1e-9
    clock = [(FIRST_EDGE_NS * 1e-9 + ramp / 2, True), (CLOCK_LOW_NS * 1e-9 + ramp / 2, False), (first, True),
             (first + PERIOD_NS * 1e-9 / 2, False), (second, True)]
    data = [(first - SETUP_NS * 1e-9, True), (second - SETUP_NS * 1e-9, False)]
    stop = second + PERIOD_NS * 1e-9 / 2
    lines = [
        f"vclk clk 0 {edges(clock, vdd, ramp)}",
        f"vd d 0 {edges(data, vdd, ramp)}",
        bench.instance(flipflop.name, bench.flipflop_nodes(flipflop)),
        f"cload q 0 {bench.load_pf}p",
        f".tran {STEP_PS}p {stop:.6g}",
        f".meas tran q_rise when v(q)={vdd * MID} rise=1 td={first - ramp / 2:.6g}",
        f".meas tran q_fall when v(q)={vdd * MID} fall=1 td={second - ramp / 2:.6g}",
    ]
    values = bench.run(f"{flipflop.name}_clock_to_q", f"{flipflop.name} clock-to-Q, slew {bench.slew_ns} ns, "
                       f"load {bench.load_pf} pF", lines, ("q_rise", "q_fall"))
    return _positive(flipflop.name, "clock-to-Q", values["q_rise"] - first, values["q_fall"] - second)


def _positive(name, what, rise, fall):
    for edge, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise BenchError(f"{name}: {what} {edge} is {value:.4g} s")
    return rise, fall


# metastability
def offset_run(bench, flipflop, offset, window_ns, timed, name, ramp_offset=None):
    """One clock edge with D rising `offset` s before it, as a Record.

    With ramp_offset, D's ramp sits at that offset and the rest of the offset is a DC shift of D,
    which moves its crossing of any level inside the ramp by exactly that much.
    """
    vdd, ramp = bench.vdd, bench.ramp
    edge = CLOCK_NS * 1e-9
    stop = edge + window_ns * 1e-9
    placed = offset if ramp_offset is None else ramp_offset
    shift = (offset - placed) * vdd / ramp
    start = edge - placed - ramp / 2
    if start - SHIFT_LEAD_S < (CLOCK_LOW_NS * 1e-9 + ramp):
        raise BenchError(f"{flipflop.name}: D would rise {offset:.4g} s before the clock, while the clock still falls")
    clock = [(FIRST_EDGE_NS * 1e-9 + ramp / 2, True), (CLOCK_LOW_NS * 1e-9 + ramp / 2, False), (edge, True)]
    lines = [
        f"vclk clk 0 {edges(clock, vdd, ramp)}",
        f"vramp ramp 0 {edges([(edge - placed, True)], vdd, ramp)}",
        f"vshift d ramp {pwl([(0.0, 0.0), (start - SHIFT_LEAD_S, 0.0), (start, shift)])}",
        *(grid_lines(edge - GRID_LEAD_S, edge + ramp / 2 + GRID_TRAIL_S) if ramp_offset is not None else []),
        bench.instance(flipflop.name, bench.flipflop_nodes(flipflop)),
        f"cload q 0 {bench.load_pf}p",
        f".tran {STEP_PS}p {stop:.6g}",
        f".meas tran final find v(q) at={stop - 1e-12:.6g}",
        f".meas tran supply find i(vdd) at={stop - 1e-12:.6g}",
    ]
    names = ["final", "supply"]
    if timed:
        lines.append(f".meas tran q_rise when v(q)={vdd * MID} rise=1 td={edge - ramp / 2:.6g}")
        names.append("q_rise")
    values = bench.run(name, f"{flipflop.name}, D rising {offset:.17g} s before CLK", lines, names)
    return meta.Record(offset, values["final"] / vdd, values["supply"], values["q_rise"] - edge if timed else None)


def grid_lines(start, end):
    """A dummy source whose corners put an ngspice timepoint every GRID_S from start to end."""
    count = math.ceil((end - start) / GRID_S)
    points = [(0.0, 0.0)] + [(start + number * GRID_S, 1e-3 * (number % 2)) for number in range(count + 1)]
    return [f"vgrid grid 0 {pwl(points)}", "rgrid grid 0 1k"]


def window_ns(width, search_ns=SEARCH_NS):
    halvings = max(0.0, math.log2((search_ns[1] - search_ns[0]) * 1e-9 / width))
    return WINDOW_NS + WINDOW_STEP_NS * halvings


def metastability(bench, flipflop, search_ns=SEARCH_NS, resolution=RESOLUTION_S):
    """(metastable offset in s, Fit): bisection of the data offset, then clock-to-Q over a sweep above it."""
    count = itertools.count()

    def searcher(ramp_offset):
        def measure(offset, width):
            name = f"{flipflop.name}_search_{next(count):02d}"
            window = window_ns(width, search_ns)
            for attempt, length in enumerate(dict.fromkeys((window, min(RETRY_FACTOR * window, LONG_WINDOW_NS),
                                                            LONG_WINDOW_NS))):
                record = offset_run(bench, flipflop, offset, length, False, name + "_long" * attempt, ramp_offset)
                if meta.settled(record):
                    break
            return record
        return measure

    # Ramp moved, then ramp fixed at the coarse estimate over twice the coarse bracket. The grid
    # and the shift move the metastable offset by more than 1e-14 s (a fine search over a coarse
    # bracket that narrow found no bracket), so the coarse search stops at 1 ps.
    low, high = search_ns[0] * 1e-9, search_ns[1] * 1e-9
    (missed, taken), _ = meta.bisect(searcher(None), low, high, COARSE_S)
    placed = (missed + taken) / 2
    (missed, taken), _ = meta.bisect(searcher(placed), placed - (taken - missed), placed + (taken - missed), resolution)
    metastable = (missed + taken) / 2

    window = window_ns(resolution, search_ns)
    sweep = [offset_run(bench, flipflop, offset, window, True, f"{flipflop.name}_sweep_{number}", placed)
             for number, offset in enumerate(meta.sweep_offsets(metastable))]
    return metastable, meta.fit_tau(sweep, metastable)


# small-signal cross-check
def small_signal_tau(bench, flipflop, latch):
    """1 / the unstable pole of the circuit linearised at the master latch's metastable point, in s.

    The clock is held high, so the master latch holds; latch names its two storage nets. Newton's
    method converges to the equilibrium nearest its start, so the nets start at half VDD, and the
    point it finds is refused unless both nets stay within a quarter of VDD of that.
    """
    vdd = bench.vdd
    nodes = bench.flipflop_nodes(flipflop)
    lines = [
        f"vclk clk 0 {vdd}",
        "vd d 0 0",
        bench.instance(flipflop.name, nodes),
        f"cload q 0 {bench.load_pf}p",
        ".nodeset " + " ".join(f"v(xdut.{net})={vdd / 2}" for net in latch),
        ".control",
        "op",
        *(f"let latch_{number} = v(xdut.{net})" for number, net in enumerate(latch)),
        "print " + " ".join(f"latch_{number}" for number in range(len(latch))),
        f"pz xdut.{latch[0]} 0 xdut.{latch[0]} 0 cur pol",
        "print all",
        ".endc",
    ]
    # ngspice's pole-zero analysis refuses KLU
    deck, log = bench.simulate(f"{flipflop.name}_pole", f"{flipflop.name} linearised at its metastable point", lines,
                               solver="sparse")
    values = ngspice.measures(log, [f"latch_{number}" for number in range(len(latch))], deck)
    meta.check_metastable_point({net: values[f"latch_{number}"] for number, net in enumerate(latch)}, vdd)
    return 1 / meta.regeneration_pole(log, deck)


def header(path, process, temp, pdk_root=None):
    """A model header like signoff's, for runs outside it (tests and runs from the shell)."""
    lines = [*ngspice.model_lines(process, pdk_root), f".temp {temp}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path
