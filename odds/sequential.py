"""ngspice benches of rising-edge flip-flops: clock-to-output grid points, constraint runs and leakage states."""

import itertools
import os
import re
from dataclasses import dataclass, field

from . import liberty as lib
from . import ngspice

LOW = lib.SLEW_LOWER_PCT / 100
HIGH = lib.SLEW_UPPER_PCT / 100
MID = lib.DELAY_THRESHOLD_PCT / 100

# quiet time after an edge before the next one starts
MARGIN_NS = 0.5
# data settled this long before a clock edge that must take it cleanly
SAFE_NS = 1.0
# clock level held past its ramp for the outputs to settle
SETTLE_NS = 1.5
# an output counts as settled within this share of the swing of its rail
SETTLED = 0.1
START_NS = 0.2

# A coarse maximum step with a tight reltol instead of a fine fixed step. Against runs
# with a 1 ps maximum step, the grid's options kept an output slew of about 25 ps at
# 1 fF within 0.2 ps (reltol=1e-4 was 20 ps off), and the runs' options moved a hold
# limit at the edge of failure by under 1 ps, where reltol=1e-4 moved it by 10 ps.
# The grids use gear because the quiet slots hold input energies of a few fJ whose rise and
# fall nearly cancel. With the trapezoidal rule at this step the sum came out 0.9 fJ off a
# 1 ps run for RN of the T flip-flop, and a quarter off for D of the sampler.
GRID_OPTIONS = ".option reltol=1e-6 method=gear"
RUN_OPTIONS = ".option reltol=1e-5"
PRINT_STEP_PS = 10
MAX_STEP_PS = 200

SETUP_KEYS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
PULSE_KEYS = (("high", 0), ("high", 1), ("low", 0), ("low", 1))
RECOVERY_KEY = ("recovery", "rise")
REMOVAL_KEY = ("removal", "rise")
# a low pulse on the reset, with the clock low and with it high
CLEAR_KEYS = (("clear", 0), ("clear", 1))


class SequentialError(Exception):
    pass


def ramp(slew):
    """The whole straight ramp whose 20 % to 80 % time is slew."""
    return slew / (HIGH - LOW)


# stimulus
class Stimulus:
    """Piecewise-linear waveforms of the inputs, as shares of VDD, built edge by edge in time order."""

    def __init__(self, pins):
        self.points = {pin: [(0.0, 0.0)] for pin in pins}

    def level(self, pin):
        return self.points[pin][-1][1]

    def _add(self, pin, time, value):
        last = self.points[pin][-1]
        if time < last[0] - 1e-9:
            raise SequentialError(f"{pin}: an edge at {time:.4f} ns comes before {last[0]:.4f} ns")
        if time > last[0] + 1e-9:
            self.points[pin].append((time, value))
        elif value != last[1]:
            raise SequentialError(f"{pin}: two levels at {time:.4f} ns")

    def edge(self, pin, start, length, level):
        old = self.level(pin)
        self._add(pin, start, old)
        self._add(pin, start + length, float(level))
        return start + length

    def pulse(self, pin, middle, width, length, level):
        """To level and back, crossing half way at middle and at middle + width.

        A pulse narrower than its ramps is a triangle whose sides keep the ramps' slope.
        """
        if width <= 0:
            raise SequentialError(f"{pin}: a pulse of {width} ns")
        old = self.level(pin)
        self._add(pin, middle - length / 2, old)
        if width >= length:
            self._add(pin, middle + length / 2, float(level))
            self._add(pin, middle + width - length / 2, float(level))
        else:
            share = (1 + width / length) / 2
            self._add(pin, middle + width / 2, old + (level - old) * share)
        self._add(pin, middle + width + length / 2, old)
        return middle + width + length / 2

    def pwl(self, pin, vdd, inverted=False):
        return "pwl(" + " ".join(self.pairs(pin, vdd, inverted)) + ")"

    def pairs(self, pin, vdd, inverted=False):
        """The waveform's points as "time value" terms; inverted turns it upside down."""
        return [f"{time:.6g}n {((1 - value) if inverted else value) * vdd:.6g}" for time, value in self.points[pin]]

    def rises(self, pin):
        """How many times the waveform crosses half way upwards."""
        values = [value for _, value in self.points[pin]]
        return sum(1 for low, high in zip(values, values[1:]) if low < 0.5 <= high)


@dataclass
class Record:
    key: tuple
    offset: float
    level: int       # the level the output must take at the capturing clock edge
    capture: float   # that edge's 50 % time, ns
    watch: float     # the output still stands at the other level here
    judge: float     # and has settled here
    steady: bool = False   # the output must hold level from watch to judge instead


def schedule(tests, data_slew, clock_slew, clock="CLK", data="D"):
    """(stimulus, records, end in ns) for tests, each (key, offset), in the order given.

    Every test starts with a restoring cycle that takes the level opposite to the
    tested one, with the data settled long before, so that a failed test leaves no
    trace in the next. A test ends with the clock low.
    """
    rise_d, rise_c = ramp(data_slew), ramp(clock_slew)
    stimulus = Stimulus((clock, data))
    records = []
    now = START_NS
    for key, offset in tests:
        kind, which = key
        if kind == "setup":
            level = 1 if which == "rise" else 0
        elif kind == "hold":
            level = 0 if which == "rise" else 1
        elif kind in ("high", "low"):
            level = which
        else:
            raise SequentialError(f"unknown test {key}")
        base = 1 - level

        # restoring cycle
        if stimulus.level(data) != base:
            now = stimulus.edge(data, now, rise_d, base)
        start = now + SAFE_NS
        stimulus.edge(clock, start, rise_c, 1)
        if kind == "low":
            settled = stimulus.edge(data, start + rise_c + MARGIN_NS, rise_d, level)
            first = settled + SAFE_NS + rise_c / 2
            capture = first + offset
            stimulus.pulse(clock, first, offset, rise_c, 0)
            now = stimulus.edge(clock, capture + rise_c / 2 + SETTLE_NS, rise_c, 0) + MARGIN_NS
            records.append(Record(key, offset, level, capture, first - rise_c / 2, now))
            continue
        fallen = stimulus.edge(clock, start + rise_c + SETTLE_NS, rise_c, 0)

        # tested cycle
        if kind == "setup":
            capture = max(fallen + MARGIN_NS + rise_d / 2 + offset, fallen + MARGIN_NS + rise_c / 2)
            stimulus.edge(data, capture - offset - rise_d / 2, rise_d, level)
            stimulus.edge(clock, capture - rise_c / 2, rise_c, 1)
            fall = max(capture + rise_c / 2 + SETTLE_NS, capture - offset + rise_d / 2 + MARGIN_NS)
        elif kind == "hold":
            settled = stimulus.edge(data, fallen + MARGIN_NS, rise_d, level)
            capture = settled + max(SAFE_NS + rise_c / 2, rise_d / 2 - offset)
            stimulus.edge(clock, capture - rise_c / 2, rise_c, 1)
            stimulus.edge(data, capture + offset - rise_d / 2, rise_d, base)
            fall = max(capture + rise_c / 2 + SETTLE_NS, capture + offset + rise_d / 2 + MARGIN_NS)
        else:
            settled = stimulus.edge(data, fallen + MARGIN_NS, rise_d, level)
            capture = settled + SAFE_NS + rise_c / 2
            fall = stimulus.pulse(clock, capture, offset, rise_c, 1) + SETTLE_NS
            records.append(Record(key, offset, level, capture, capture - rise_c / 2, fall))
            now = fall
            continue
        now = stimulus.edge(clock, fall, rise_c, 0) + MARGIN_NS
        records.append(Record(key, offset, level, capture, capture - rise_c / 2, now))
    return stimulus, records, now


def toggle_schedule(tests, reset_slew, clock_slew, clock="CLK", reset="RN"):
    """(stimulus, records, end in ns) for the tests of a T flip-flop with an active-low reset.

    A failed test can leave a toggling cell in either state, so every test starts from
    a reset held for SAFE_NS and then toggles cleanly to the state it needs. Recovery and
    removal release the reset offset before and offset after a rising clock, a clock
    pulse of width offset must toggle the output, and a reset pulse of width offset
    must clear it with the clock held low or high.
    """
    rise_r, rise_c = ramp(reset_slew), ramp(clock_slew)
    stimulus = Stimulus((clock, reset))
    records = []
    now = START_NS

    def toggle(now):
        stimulus.edge(clock, now, rise_c, 1)
        return stimulus.edge(clock, now + rise_c + SETTLE_NS, rise_c, 0) + MARGIN_NS

    for key, offset in tests:
        kind, which = key
        if kind not in ("recovery", "removal", "high", "low", "clear"):
            raise SequentialError(f"unknown test {key}")

        # reset, with the clock low
        if stimulus.level(reset):
            now = stimulus.edge(reset, now, rise_r, 0) + MARGIN_NS
        if stimulus.level(clock):
            now = stimulus.edge(clock, now, rise_c, 0) + MARGIN_NS
        now += SAFE_NS

        if kind in ("recovery", "removal"):
            before = offset if kind == "recovery" else -offset
            capture = now + max(rise_r / 2 + before, rise_c / 2)
            released = stimulus.edge(reset, capture - before - rise_r / 2, rise_r, 1)
            stimulus.edge(clock, capture - rise_c / 2, rise_c, 1)
            fall = max(capture + rise_c / 2, released) + SETTLE_NS
            now = stimulus.edge(clock, fall, rise_c, 0) + MARGIN_NS
            steady = kind == "removal"
            watch = min(capture - rise_c / 2, capture - before - rise_r / 2)
            records.append(Record(key, offset, 1 - steady, capture, watch, now, steady))
            continue

        # out of reset, then clean toggles to the state the test starts from
        now = stimulus.edge(reset, now, rise_r, 1) + SAFE_NS
        if kind == "high":
            toggles, high = 1 - which, False
        elif kind == "low":
            toggles, high = 1 + which, True
        else:
            toggles, high = 1, bool(which)
        for _ in range(toggles - high):
            now = toggle(now)
        if high:
            now = stimulus.edge(clock, now, rise_c, 1) + SETTLE_NS

        if kind == "high":
            capture = now + rise_c / 2
            now = stimulus.pulse(clock, capture, offset, rise_c, 1) + SETTLE_NS
            records.append(Record(key, offset, which, capture, capture - rise_c / 2, now))
        elif kind == "low":
            first = now + rise_c / 2
            capture = first + offset
            stimulus.pulse(clock, first, offset, rise_c, 0)
            now = stimulus.edge(clock, capture + rise_c / 2 + SETTLE_NS, rise_c, 0) + MARGIN_NS
            records.append(Record(key, offset, which, capture, first - rise_c / 2, now))
        else:
            capture = now + rise_r / 2
            now = stimulus.pulse(reset, capture, offset, rise_r, 0) + SETTLE_NS
            records.append(Record(key, offset, 0, capture, capture - rise_r / 2, now))
    return stimulus, records, now


def _at(times, values, when):
    for k in range(1, len(times)):
        if times[k] >= when:
            span = times[k] - times[k - 1]
            share = (when - times[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise SequentialError(f"the run ends at {times[-1] * 1e9:.4f} ns, before {when:.4f} ns")


def outcome(times, values, record, vdd):
    """The output's delay from the capturing edge in ns, to its last crossing of half
    way, or None where it has not settled at the new level. times in s, values in V.

    A steady record passes when the output stays within a tenth of the swing of its
    rail all through, and then gives the time from the edge to the judging time, since
    there is no delay to give.
    """
    start, finish = record.watch * 1e-9, record.judge * 1e-9
    before, after = _at(times, values, start), _at(times, values, finish)
    rail = vdd * record.level
    first = rail if record.steady else vdd - rail
    if abs(before - first) > SETTLED * vdd:
        raise SequentialError(f"{record.key} at offset {record.offset:g} ns: the output stands at {before:.3f} V "
                              f"before the edge, where the restoring cycle should have left it at {first:g} V")
    if record.steady:
        inside = [value for time, value in zip(times, values) if start <= time <= finish] + [after]
        if max(abs(value - rail) for value in inside) > SETTLED * vdd:
            return None
        return record.judge - record.capture
    if abs(after - rail) > SETTLED * vdd:
        return None
    middle, last = vdd * MID, None
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > finish:
            continue
        low, high = values[k - 1], values[k]
        crossed = low < middle <= high if record.level else low > middle >= high
        if crossed:
            last = times[k - 1] + (middle - low) / (high - low) * (times[k] - times[k - 1])
    return last * 1e9 - record.capture


def setup_ranges(data_slew, clock_slew):
    """Where setup and hold are sought.

    On the schematic every limit lay within 0.4 of the mean ramp from 0.3 ns, so the
    range reaches 0.6 of it, and a limit outside stops the search with an error.
    """
    edges = 0.6 * (ramp(data_slew) + ramp(clock_slew)) / 2
    span = (-edges - 0.3, edges + 0.8)
    return {key: span for key in SETUP_KEYS}


def pulse_ranges(clock_slew):
    return {key: (0.005, ramp(clock_slew) / 2 + 0.6) for key in PULSE_KEYS}


def recovery_ranges(reset_slew, clock_slew):
    """Where recovery and removal are sought: the setup range, with the reset as the data."""
    span = setup_ranges(reset_slew, clock_slew)[SETUP_KEYS[0]]
    return {RECOVERY_KEY: span, REMOVAL_KEY: span}


def clear_ranges(reset_slew):
    """Up to the whole ramp, since sg13g2_dfrbp_1 states a reset pulse of 4.14 ns at the
    largest slew, past the clock's range."""
    return {key: (0.005, ramp(reset_slew) + 0.6) for key in CLEAR_KEYS}


# benches
def arc_measures(prefix, trigger, node, start, edge_name, vdd):
    """Delay and transition of one output edge in the slot that starts at start (ns)."""
    at = f"td={start:.6g}n"
    first, second = (LOW, HIGH) if edge_name == "rise" else (HIGH, LOW)
    return [
        f".meas tran {prefix}cell_{edge_name} trig {trigger} {at} targ v({node}) val={vdd * MID} "
        f"{edge_name}=1 {at}",
        f".meas tran {prefix}{edge_name}_transition trig v({node}) val={vdd * first} {edge_name}=1 {at} "
        f"targ v({node}) val={vdd * second} {edge_name}=1 {at}",
    ]


@dataclass
class Bench:
    """One flip-flop at one corner, its ports named by clock, data, output and inverted.
    ties holds any other input at a level, 0 or 1 (a reset pin, say)."""

    cell: str
    netlist: str
    ports: list
    corner: dict
    pdk_root: str = None
    supplies: tuple = ("VDD",)
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    inverted: str = "QN"
    ties: dict = field(default_factory=dict)
    # a cell that stores on the falling clock sees every schedule's clock upside down
    falling: bool = False

    # leakage states that state_steps visits
    STATES = 8
    # the state before the first event of a grid point, and the quiet time of each of its slots
    POWER_UP = (0, 0, 0)
    QUIET_NS = 1.0

    @property
    def vdd(self):
        return self.corner["vdd"]

    @property
    def inputs(self):
        """The driven pins: the clock first."""
        return self.clock, self.data

    def schedule(self, tests, data_slew, clock_slew):
        return schedule(tests, data_slew, clock_slew, self.clock, self.data)

    def role_pin(self, role):
        """The pin of an event's role in the grid and state tables."""
        return self.clock if role == "CLK" else self.inputs[1]

    def physical(self, pin, level):
        """The level at the pin of a level in terms of the stored edge."""
        return 1 - level if self.falling and pin == self.clock else level

    def trigger(self):
        """The clock's stored edge as a measurement trigger."""
        return f"v({self.node(self.clock)}) val={self.vdd * MID} {'fall' if self.falling else 'rise'}=1"

    def cycles(self, stimulus):
        """Simulated cycles of a transient: the stored edges of its clock."""
        return stimulus.rises(self.clock)

    def node(self, port):
        return "vss" if port == "VSS" else port.lower()

    def header(self, title, sources=True):
        lines = [
            f"* {self.cell} {title}, {self.corner['name']}",
            *ngspice.model_lines(self.corner["process"], self.pdk_root),
            f".include '{self.netlist}'",
            f".temp {self.corner['temp']}",
        ]
        if sources:
            lines += [f"v{self.node(name)} {self.node(name)} 0 {self.vdd}" for name in self.supplies]
        lines.append("vss vss 0 0")
        if sources:
            lines += [f"v{self.node(port)} {self.node(port)} 0 {self.vdd if level else 0}"
                      for port, level in self.ties.items()]
        wanted = (*self.supplies, "VSS", *self.ties, *self.inputs, self.output, self.inverted)
        missing = [port for port in wanted if port not in self.ports]
        if missing:
            raise SequentialError(f"{self.netlist}: {self.cell} has no port {', '.join(missing)}")
        return lines

    def instance(self):
        return f"xdut {' '.join(self.node(port) for port in self.ports)} {self.cell}"

    def initial_conditions(self):
        """Lines that set the power-up state of a transient; a cell whose first events set it needs none."""
        return []

    def run(self, folder, stem, text, cycles=0):
        deck = os.path.join(folder, stem + ".sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = ngspice.run(deck, folder, cycles=cycles)
        ngspice.check(log, deck)
        return log

    # constraint runs
    def sources(self, stimulus):
        return [f"v{self.node(pin)} {self.node(pin)} 0 "
                f"{stimulus.pwl(pin, self.vdd, self.physical(pin, 1) == 0)}" for pin in self.inputs]

    def constraint_deck(self, title, stimulus, stop, load, stem):
        lines = self.header(title) + [
            RUN_OPTIONS,
            *self.sources(stimulus),
            self.instance(),
            f"cout {self.node(self.output)} 0 {load}p",
            f"coutn {self.node(self.inverted)} 0 {load}p",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {PRINT_STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p",
            f"wrdata {stem}.dat v({self.node(self.output)})",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def measure(self, folder, stem, data_slew, clock_slew, load):
        """A callable for constraint.find_all: each call is one run of every asked offset."""
        runs = itertools.count()

        def measure(asked):
            # the keys take turns, so that most tests find the data already at their base level
            rows = [[(key, offset) for offset in offsets] for key, offsets in asked.items()]
            tests = [test for turn in itertools.zip_longest(*rows) for test in turn if test]
            stimulus, records, stop = self.schedule(tests, data_slew, clock_slew)
            name = f"{stem}_{next(runs)}"
            title = f"constraint run, data slew {data_slew} ns, clock slew {clock_slew} ns, load {load} pF"
            self.run(folder, name, self.constraint_deck(title, stimulus, stop + MARGIN_NS, load, name),
                     self.cycles(stimulus))
            columns = ngspice.waves(os.path.join(folder, name + ".dat"), ("time", f"v({self.node(self.output)})"))
            times, values = columns["time"], columns[f"v({self.node(self.output)})"]
            found = {key: [] for key in asked}
            for record in records:
                found[record.key].append(outcome(times, values, record, self.vdd))
            return found

        return measure

    # clock-to-output grid points
    def grid_slots(self, slew, load):
        """[(start, length, pin, level, state after)] for one grid point, from grid_events."""
        edge = ramp(slew)
        slots, now, state = [], START_NS, self.POWER_UP
        for role, level, switching in self.grid_events():
            length = edge + self.QUIET_NS + (40.0 * load if switching else 0.0)
            state = self.next_state(state, role, level)
            slots.append((now, length, self.role_pin(role), level, state))
            now += length
        return slots

    @staticmethod
    def grid_events():
        return GRID_EVENTS

    @staticmethod
    def next_state(state, role, level):
        """(CLK, D, Q) after one event."""
        clock, data, stored = state
        if role == "CLK":
            return level, data, data if level and not clock else stored
        return clock, level, stored

    def grid_point(self, slew, load):
        """(stimulus, stop in ns, measurement lines) of one grid point."""
        edge = ramp(slew)
        slots = self.grid_slots(slew, load)
        stimulus = Stimulus(self.inputs)
        for start, _, pin, level, _ in slots:
            stimulus.edge(pin, start, edge, level)
        stop = slots[-1][0] + slots[-1][1]
        return stimulus, stop, self.arc_lines(slots) + self.charge_measures(slots, first=self.first_charged_slot)

    def grid_deck(self, slew, load, options=None, max_step_ps=MAX_STEP_PS):
        """One grid point's deck; options and max_step_ps replace the grid's own for a reference run."""
        stimulus, stop, measures = self.grid_point(slew, load)
        out, outn = self.node(self.output), self.node(self.inverted)
        lines = self.header(f"{self.grid_title}, slew {slew} ns, load {load} pF") + [
            options or GRID_OPTIONS,
            *self.sources(stimulus),
            self.instance(),
            *self.initial_conditions(),
            f"cout {out} 0 {load}p",
            f"coutn {outn} 0 {load}p",
            f".tran {PRINT_STEP_PS}p {stop:.6g}n 0 {max_step_ps}p",
        ]
        return "\n".join(lines + measures + [".end"]) + "\n"

    def grid_row_deck(self, slew, loads):
        """(deck, cycles) of one slew's grid points in one run of ngspice.

        A control loop sets the loads and the sources of each point in turn and reruns the
        transient, and each point's measurements carry the suffix _J of its place in loads.
        """
        out, outn = self.node(self.output), self.node(self.inverted)
        first, _, _ = self.grid_point(slew, loads[0])
        lines = self.header(f"{self.grid_title}, slew {slew} ns, loads {' '.join(map(str, loads))} pF") + [
            GRID_OPTIONS,
            *self.sources(first),
            self.instance(),
            *self.initial_conditions(),
            f"cout {out} 0 {loads[0]}p",
            f"coutn {outn} 0 {loads[0]}p",
            ".control",
        ]
        cycles = 0
        for number, load in enumerate(loads):
            stimulus, stop, measures = self.grid_point(slew, load)
            cycles += self.cycles(stimulus)
            lines += [f"alter cout = {load}p", f"alter coutn = {load}p"]
            lines += [f"alter @v{self.node(pin)}[pwl] = [ "
                      + " ".join(stimulus.pairs(pin, self.vdd, self.physical(pin, 1) == 0)) + " ]"
                      for pin in self.inputs]
            lines.append(f"tran {PRINT_STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p")
            for line in measures:
                command, analysis, name, rest = line.split(None, 3)
                if command != ".meas":
                    raise SequentialError(f"a grid measurement reads {line!r}")
                lines.append(f"meas {analysis} {name}_{number} {rest}")
        return "\n".join(lines + [".endc", ".end"]) + "\n", cycles

    @staticmethod
    def row_values(values, names, count):
        """A row run's measurements split into one dict per point, by the suffix of each name."""
        return [{name: values[f"{name}_{number}"] for name in names} for number in range(count)]

    # the first two slots set the state up, so their charge is not measured
    grid_title = "clock to output"
    first_charged_slot = 2

    def arc_lines(self, slots):
        out, outn, vdd = self.node(self.output), self.node(self.inverted), self.vdd
        lines = []
        for name, node, slot, edge_name in (("q", out, 3, "rise"), ("q", out, 6, "fall"),
                                            ("qn", outn, 3, "fall"), ("qn", outn, 6, "rise")):
            lines += arc_measures(f"{name}_", self.trigger(), node, slots[slot][0], edge_name, vdd)
        return lines

    def charge_measures(self, slots, first=0):
        """Charge drawn from every supply and from the switching input, slot by slot from the first."""
        lines = []
        for slot, (start, length, pin, _, _) in enumerate(slots):
            if slot < first:
                continue
            window = f"from={start:.6g}n to={start + length:.6g}n"
            lines += [f".meas tran supply{slot}_{self.node(name)} integ i(v{self.node(name)}) {window}"
                      for name in self.supplies]
            lines.append(f".meas tran input{slot} integ i(v{self.node(pin)}) {window}")
        return lines

    def grid_measures(self):
        names = [f"{name}_cell_{edge}" for name in ("q", "qn") for edge in ("rise", "fall")]
        names += [f"{name}_{edge}_transition" for name in ("q", "qn") for edge in ("rise", "fall")]
        for slot in range(2, len(GRID_EVENTS)):
            names += [f"supply{slot}_{self.node(name)}" for name in self.supplies] + [f"input{slot}"]
        return tuple(names)

    def grid_figures(self, values, slew, load, leakage, source):
        """Liberty figures of one grid point (ns, pF, pJ), keyed (pin, table) or (pin, table, when).

        leakage gives the supplies' static power in W for each state (CLK, D, Q).
        """
        slots = self.grid_slots(slew, load)
        figures = {}
        for role, pin in (("q", self.output), ("qn", self.inverted)):
            for table in lib.TIMING_TABLES:
                value = values[f"{role}_{table}"] * 1e9
                if value <= 0:
                    raise SequentialError(f"{source}: {pin} {table} is {value} ns")
                figures[(pin, table)] = value

        picojoules, capacitance = self.slot_figures(values, slots, load, leakage, source, first=2)
        figures.update(capacitance)

        # both outputs switch on a capturing edge, so each carries half of its energy
        figures[(self.output, "rise_power")] = picojoules[3] / 2
        figures[(self.output, "fall_power")] = picojoules[6] / 2
        figures[(self.inverted, "rise_power")] = picojoules[6] / 2
        figures[(self.inverted, "fall_power")] = picojoules[3] / 2
        same, differ = self.clock_whens()
        figures[(self.clock, "rise_power", same)] = picojoules[10]
        figures[(self.clock, "fall_power", same)] = picojoules[11]
        # a rising clock with D unlike Q always switches the outputs, whose tables hold its energy
        figures[(self.clock, "rise_power", differ)] = 0.0
        figures[(self.clock, "fall_power", differ)] = (picojoules[5] + picojoules[8]) / 2
        figures[(self.data, "rise_power", "!" + self.clock)] = picojoules[2]
        figures[(self.data, "fall_power", "!" + self.clock)] = picojoules[9]
        figures[(self.data, "rise_power", self.clock)] = picojoules[7]
        figures[(self.data, "fall_power", self.clock)] = picojoules[4]
        return figures

    def slot_figures(self, values, slots, load, leakage, source, first=0):
        """({slot: energy in pJ}, {(pin, capacitance table): pF}) of a grid point's slots from first on.

        A slot's energy is what the supplies gave beyond leakage, less the load's CV^2 where an
        output rose, and each input's capacitance is the mean charge over swing of its edges.
        """
        vdd, events = self.vdd, self.grid_events()
        energy, charges = {}, {}
        for slot, (_, length, pin, level, state) in enumerate(slots):
            if slot < first:
                continue
            charge = sum(values[f"supply{slot}_{self.node(name)}"] for name in self.supplies)
            energy[slot] = (-charge * vdd - leakage[state] * length * 1e-9) * 1e12
            if events[slot][2]:
                energy[slot] -= load * vdd**2
            moved, level = values[f"input{slot}"], self.physical(pin, level)
            key = (pin, "rise_capacitance" if level else "fall_capacitance")
            charges.setdefault(key, []).append((-moved if level else moved) / vdd * 1e12)
        for key, found in charges.items():
            if min(found) <= 0:
                raise SequentialError(f"{source}: {key[0]} {key[1]} is {min(found)} pF")
        return energy, {key: sum(found) / len(found) for key, found in charges.items()}

    def clear_figures(self, values, slew, load, leakage, source, stored, clears, passive):
        """Liberty figures of one grid point (ns, pF, pJ) of a flip-flop with an active-low clear.

        stored gives the slots of the stored edges that take Q up and down, clears the slots of
        the clears, and passive {(role, edge, when): slots} the inputs' own energy, with the
        clock's edge and level in terms of the stored edge. Keys are (pin, table) for the clock's
        arcs, (pin, table, reset) for the clear arcs, and (pin, table, when) for an input's own
        energy, with table and when in the pins' own levels. leakage gives the supplies' static
        power in W for each state.
        """
        slots = self.grid_slots(slew, load)
        figures = {}

        def delay(name):
            value = values[name] * 1e9
            if value <= 0:
                raise SequentialError(f"{source}: {name} is {value} ns")
            return value

        for role, pin in (("q", self.output), ("qn", self.inverted)):
            for table in lib.TIMING_TABLES:
                figures[(pin, table)] = delay(f"{role}_{table}")

        # the clear takes the slower of its two clock levels, slew and all
        for role, pin, edge in (("q", self.output, "fall"), ("qn", self.inverted, "rise")):
            tables = (f"cell_{edge}", f"{edge}_transition")
            found = {slot: [delay(f"{role}_clear{slot}_{table}") for table in tables] for slot in clears}
            slower = max(clears, key=lambda slot: found[slot][0])
            for table, value in zip(tables, found[slower]):
                figures[(pin, table, self.reset)] = value

        energy, capacitance = self.slot_figures(values, slots, load, leakage, source)
        figures.update(capacitance)

        def mean(numbers):
            return sum(energy[slot] for slot in numbers) / len(numbers)

        # both outputs switch on a stored edge and on a clear, so each carries half of its energy
        figures[(self.output, "rise_power")] = energy[stored[0]] / 2
        figures[(self.inverted, "fall_power")] = energy[stored[0]] / 2
        figures[(self.output, "fall_power")] = energy[stored[1]] / 2
        figures[(self.inverted, "rise_power")] = energy[stored[1]] / 2
        clear = mean(clears) / 2
        figures[(self.output, "fall_power", self.reset)] = clear
        figures[(self.output, "rise_power", self.reset)] = 0.0
        figures[(self.inverted, "rise_power", self.reset)] = clear
        figures[(self.inverted, "fall_power", self.reset)] = 0.0
        for (role, edge, when), numbers in passive.items():
            pin = self.role_pin(role)
            # a stored edge of the clock is the edge of the pin that the cell's sense gives
            if self.physical(pin, 1) == 0:
                edge = "fall" if edge == "rise" else "rise"
            figures[(pin, f"{edge}_power", self.passive_when(when))] = mean(numbers) if numbers else 0.0
        return figures

    def clock_whens(self):
        """When the clock's energy is its own, and when a falling clock also lets a changed D into the master."""
        data, output = self.data, self.output
        return f"({data}&{output})|(!{data}&!{output})", f"({data}&!{output})|(!{data}&{output})"

    # leakage
    def state_deck(self, stem):
        """One transient through every state of state_steps, each held HOLD_NS; every node is written."""
        edge = ramp(lib.SLEWS_NS[0])
        stimulus = Stimulus(self.inputs)
        now, marks = START_NS, []
        for pin, level, state in self.state_steps():
            stimulus.edge(self.role_pin(pin), now, edge, level)
            now += edge + HOLD_NS
            marks.append((state, now))
        lines = self.header("states for leakage") + [
            RUN_OPTIONS,
            *self.sources(stimulus),
            self.instance(),
            *self.initial_conditions(),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {PRINT_STEP_PS}p {now + 0.01:.6g}n 0 {MAX_STEP_PS}p",
            f"wrdata {stem}.dat all",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n", marks

    @staticmethod
    def state_steps():
        """[(pin, level, (CLK, D, Q) after it)], visiting all eight states."""
        steps, clock, data, stored = [], 0, 0, 0
        for pin, level in STATE_STEPS:
            if pin == "CLK":
                if level and not clock:
                    stored = data
                clock = level
            else:
                data = level
            steps.append((pin, level, (clock, data, stored)))
        return steps

    def nodesets(self, columns, when, instance="xdut", suffix=""):
        """Every net of the cell and its outputs at time when (ns) of the walk, as .nodeset terms
        for an instance of that name whose outputs carry the suffix."""
        times = columns["time"]
        nets = [name for name in columns if re.fullmatch(r"xdut\.[^.\s]+", name)]
        terms = [(instance + net[4:], net) for net in nets]
        terms += [(self.node(pin) + suffix, self.node(pin)) for pin in (self.output, self.inverted)]
        return " ".join(f"v({net})={_at(times, columns[column], when * 1e-9):.6g}" for net, column in terms)

    def leakage_deck(self, states, columns):
        """One operating point of every state of the walk, each on an instance with sources of its own.

        states is {state: time in ns of the walk at which the cell stands in it}.
        """
        vdd, lines = self.vdd, self.header("leakage of every state", sources=False)
        printed = []
        for number, (state, when) in enumerate(states.items()):
            suffix = f"_{number}"
            levels = {self.node(pin): self.physical(pin, level) for pin, level in zip(self.inputs, state)}
            levels.update({self.node(port): level for port, level in self.ties.items()})
            nodes = {self.node(port): self.node(port) + suffix for port in self.ports if port != "VSS"}
            nodes["vss"] = "vss"
            lines.append(f"* {self.when(state)}")
            lines += [f"v{nodes[self.node(name)]} {nodes[self.node(name)]} 0 {vdd}" for name in self.supplies]
            lines += [f"v{nodes[node]} {nodes[node]} 0 {vdd if level else 0}" for node, level in levels.items()]
            lines.append(f"xstate{number} {' '.join(nodes[self.node(port)] for port in self.ports)} {self.cell}")
            lines.append(f".nodeset {self.nodesets(columns, when, f'xstate{number}', suffix)}")
            supplies = [f"v{nodes[self.node(name)]}" for name in self.supplies]
            driven = [f"v{nodes[node]}" for node, level in levels.items() if level]
            printed.append((number, supplies, driven, nodes[self.node(self.output)]))
        lines += [".op", ".control", "run"]
        for number, supplies, driven, output in printed:
            lines.append(f"let leakage{number} = 0" + "".join(f" - i({source}) * {vdd}" for source in supplies + driven))
            lines.append(f"let supply{number} = 0" + "".join(f" - i({source}) * {vdd}" for source in supplies))
            lines.append(f"let level{number} = v({output})")
        lines.append("print " + " ".join(f"leakage{number} supply{number} level{number}" for number, *_ in printed))
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    def when(self, state):
        stored = state[-1]
        terms = [(pin, self.physical(pin, level)) for pin, level in zip(self.inputs, state)]
        terms += [(self.output, stored), (self.inverted, 1 - stored)]
        return "&".join(pin if level else "!" + pin for pin, level in terms)

    def leakage(self, folder, stem):
        """{(CLK, D, Q): {"leakage": W from every source, "supply": W from the supplies}}: a walk through
        the states, then one operating point of all of them, each started from its place in the walk."""
        text, marks = self.state_deck(stem)
        walk = sum(1 for pin, level, _ in self.state_steps() if pin == "CLK" and level)
        self.run(folder, stem, text, walk)
        columns = ngspice.waves(os.path.join(folder, stem + ".dat"))
        states = {}
        for state, when in marks:
            states.setdefault(state, when)
        if len(states) != self.STATES:
            raise SequentialError(f"{stem}: {len(states)} of the {self.STATES} states were visited")
        name = f"{stem}_op"
        log = self.run(folder, name, self.leakage_deck(states, columns))
        names = [f"{kind}{number}" for number in range(len(states)) for kind in ("leakage", "supply", "level")]
        values = ngspice.measures(log, names, name)
        found = {}
        for number, state in enumerate(states):
            level = values[f"level{number}"]
            if abs(level - self.vdd * state[-1]) > SETTLED * self.vdd:
                raise SequentialError(f"{name}: the operating point of {self.when(state)} lost the state, "
                                      f"{self.output} is at {level:.3f} V")
            found[state] = {"leakage": values[f"leakage{number}"], "supply": values[f"supply{number}"]}
        return found


@dataclass
class ToggleBench(Bench):
    """A T flip-flop whose output toggles on every rising clock, with an active-low reset
    that clears the output to 0. data is unused; the reset takes its place as a driven pin."""

    data: str = None
    reset: str = "RN"

    STATES = 6

    @property
    def inputs(self):
        return self.clock, self.reset

    def schedule(self, tests, reset_slew, clock_slew):
        return toggle_schedule(tests, reset_slew, clock_slew, self.clock, self.reset)

    # clock-to-output and clear grid points: the events, the slots of the stored edges that take
    # Q up and down, the slots of the clears, and the slots of each input's own energy
    @staticmethod
    def grid_events():
        return TOGGLE_EVENTS

    stored_slots = (1, 3)
    clear_slots = (6, 13)

    @property
    def passive_slots(self):
        return PASSIVE_SLOTS

    @staticmethod
    def next_state(state, role, level):
        """(CLK, RN, Q) after one event."""
        clock, reset, stored = state
        if role == "CLK":
            return level, reset, 1 - stored if level and not clock and reset else stored
        return clock, level, stored if level else 0

    grid_title = "clock to output and clear"
    first_charged_slot = 0

    def arc_lines(self, slots):
        out, outn, vdd = self.node(self.output), self.node(self.inverted), self.vdd
        falling_reset = f"v({self.node(self.reset)}) val={vdd * MID} fall=1"
        rise, fall = self.stored_slots
        lines = []
        for name, node, slot, edge_name in (("q", out, rise, "rise"), ("q", out, fall, "fall"),
                                            ("qn", outn, rise, "fall"), ("qn", outn, fall, "rise")):
            lines += arc_measures(f"{name}_", self.trigger(), node, slots[slot][0], edge_name, vdd)
        for slot in self.clear_slots:
            lines += arc_measures(f"q_clear{slot}_", falling_reset, out, slots[slot][0], "fall", vdd)
            lines += arc_measures(f"qn_clear{slot}_", falling_reset, outn, slots[slot][0], "rise", vdd)
        return lines

    def grid_measures(self):
        names = [f"{name}_cell_{edge}" for name in ("q", "qn") for edge in ("rise", "fall")]
        names += [f"{name}_{edge}_transition" for name in ("q", "qn") for edge in ("rise", "fall")]
        for slot in self.clear_slots:
            names += [f"q_clear{slot}_cell_fall", f"q_clear{slot}_fall_transition",
                      f"qn_clear{slot}_cell_rise", f"qn_clear{slot}_rise_transition"]
        for slot in range(len(self.grid_events())):
            names += [f"supply{slot}_{self.node(name)}" for name in self.supplies] + [f"input{slot}"]
        return tuple(names)

    def grid_figures(self, values, slew, load, leakage, source):
        """Liberty figures of one grid point (ns, pF, pJ), as clear_figures gives them; leakage
        is keyed by the state, (CLK, RN, Q) here."""
        return self.clear_figures(values, slew, load, leakage, source, self.stored_slots, self.clear_slots, self.passive_slots)

    def passive_when(self, when):
        """A when of PASSIVE_SLOTS in the cell's own pin names."""
        names = {"CLK": self.clock, "RN": self.reset, "Q": self.output}
        return re.sub(r"\b(CLK|RN|Q)\b", lambda match: names[match.group(1)], when)

    def passive_whens(self, pin):
        """The whens of a pin's own energy, in the order of PASSIVE."""
        return list(dict.fromkeys(self.passive_when(when) for role, _, when in self.passive_slots
                                  if self.role_pin(role) == pin))

    # leakage
    @staticmethod
    def state_steps():
        """[(pin, level, (CLK, RN, Q) after it)], visiting the six states that the reset allows."""
        steps, clock, reset, stored = [], 0, 0, 0
        for pin, level in TOGGLE_STATE_STEPS:
            if pin == "CLK":
                if level and not clock and reset:
                    stored = 1 - stored
                clock = level
            else:
                reset = level
                stored = stored if level else 0
            steps.append((pin, level, (clock, reset, stored)))
        return steps



@dataclass
class ResetBench(ToggleBench):
    """A D flip-flop with an active-low reset that clears the output to 0.

    Setup, hold and the clock's pulses run the D flip-flop's schedule with the reset held
    high, and recovery, removal and the reset's pulse run the toggle schedule with D held
    high, since one stored edge then takes the output to 1 as a toggle from reset does.
    """

    data: str = "D"

    STATES = 12

    @property
    def inputs(self):
        return self.clock, self.data, self.reset

    def role_pin(self, role):
        return {"CLK": self.clock, "D": self.data, "RN": self.reset}[role]

    def schedule(self, tests, first_slew, clock_slew):
        kinds = {key[0] for key, _ in tests}
        if kinds <= {"setup", "hold", "high", "low"}:
            stimulus, records, stop = schedule(tests, first_slew, clock_slew, self.clock, self.data)
            held = self.reset
        elif kinds <= {"recovery", "removal", "clear"}:
            stimulus, records, stop = toggle_schedule(tests, first_slew, clock_slew, self.clock, self.reset)
            held = self.data
        else:
            raise SequentialError(f"tests {sorted(kinds)} do not share one schedule")
        # the held pin rises once before the first edge of the schedule, at START_NS
        stimulus.points[held] = [(0.0, 0.0), (START_NS / 4, 0.0), (START_NS / 2, 1.0)]
        return stimulus, records, stop

    @staticmethod
    def next_state(state, role, level):
        """(CLK, D, RN, Q) after one event, the clock in terms of the stored edge."""
        clock, data, reset, stored = state
        if role == "CLK":
            return level, data, reset, data if level and not clock and reset else stored
        if role == "D":
            return clock, level, reset, stored
        return clock, data, level, stored if level else 0

    POWER_UP = (0, 0, 0, 0)

    @staticmethod
    def grid_events():
        return RESET_EVENTS

    stored_slots = (2, 5)
    clear_slots = (13, 18)

    @property
    def passive_slots(self):
        return RESET_PASSIVE_SLOTS

    def passive_when(self, when):
        """A when of RESET_PASSIVE_SLOTS, whose clock level is in terms of the stored edge, in the
        cell's own pin names and levels."""
        names = {"D": self.data, "RN": self.reset, "Q": self.output}
        inverted = self.physical(self.clock, 1) == 0

        def clock(match):
            negated = bool(match.group(1)) != inverted
            return ("!" if negated else "") + self.clock

        when = re.sub(r"(!?)\bCLK\b", clock, when)
        return re.sub(r"\b(D|RN|Q)\b", lambda match: names[match.group(1)], when)

    # leakage
    @staticmethod
    def state_steps():
        """[(pin, level, (CLK, D, RN, Q) after it)], visiting the twelve states that the reset allows."""
        steps, state = [], ResetBench.POWER_UP
        for role, level in RESET_STATE_STEPS:
            state = ResetBench.next_state(state, role, level)
            steps.append((role, level, state))
        return steps


@dataclass
class DetectorBench(Bench):
    """The droop detector at equal supplies, as a register whose next state is always 1.

    CAL is the state and DET its inverse. At power-up calibrate stores 0 and detect stores 1,
    so the first rising clock makes CAL rise and DET fall, and every later clock only burns
    energy in the lines and the samplers.
    """

    data: str = None
    output: str = "CAL"
    inverted: str = "DET"
    samplers: tuple = ("xcalibrate", "xdetect")

    STATES = 3
    POWER_UP = (0, 0)
    # the lines carry each clock edge for some hundreds of ps after it
    QUIET_NS = 2.5

    @property
    def inputs(self):
        return (self.clock,)

    def initial_conditions(self):
        """The samplers' slave latches at rest, calibrate storing Q low and detect storing Q high."""
        calibrate, detect = self.samplers
        levels = {calibrate: {net: 1 - level for net, level in SAMPLER_STORED_HIGH.items()},
                  detect: SAMPLER_STORED_HIGH}
        return [".ic " + " ".join(f"v(xdut.{sampler}_{net})={share * self.vdd:.6g}"
                                  for sampler, nets in levels.items() for net, share in nets.items())]

    @staticmethod
    def grid_events():
        return DETECTOR_EVENTS

    @staticmethod
    def next_state(state, role, level):
        """(CLK, CAL) after one clock event."""
        clock, stored = state
        return level, 1 if level and not clock else stored

    grid_title = "clock to CAL and DET"
    first_charged_slot = 0

    def arc_lines(self, slots):
        vdd = self.vdd
        rising_clock = self.trigger()
        return (arc_measures("cal_", rising_clock, self.node(self.output), slots[DETECTOR_SWITCH][0], "rise", vdd)
                + arc_measures("det_", rising_clock, self.node(self.inverted), slots[DETECTOR_SWITCH][0], "fall",
                               vdd))

    def grid_measures(self):
        names = ["cal_cell_rise", "cal_rise_transition", "det_cell_fall", "det_fall_transition"]
        for slot in range(len(DETECTOR_EVENTS)):
            names += [f"supply{slot}_{self.node(name)}" for name in self.supplies] + [f"input{slot}"]
        return tuple(names)

    def grid_figures(self, values, slew, load, leakage, source):
        """Liberty figures of one grid point (ns, pF, pJ), keyed (pin, table) or (pin, table, when).

        leakage gives the supplies' static power in W for each state (CLK, CAL).
        """
        slots = self.grid_slots(slew, load)
        figures = {}
        for role, pin, tables in (("cal", self.output, ("cell_rise", "rise_transition")),
                                  ("det", self.inverted, ("cell_fall", "fall_transition"))):
            for table in tables:
                value = values[f"{role}_{table}"] * 1e9
                if value <= 0:
                    raise SequentialError(f"{source}: {pin} {table} is {value} ns")
                figures[(pin, table)] = value

        # CAL rises and charges its load in the switching slot, and DET falls, which draws nothing
        energy, capacitance = self.slot_figures(values, slots, load, leakage, source)
        figures.update(capacitance)

        # both outputs switch on the first edge, so each carries half of its energy
        figures[(self.output, "rise_power")] = energy[DETECTOR_SWITCH] / 2
        figures[(self.inverted, "fall_power")] = energy[DETECTOR_SWITCH] / 2
        for (edge, when), numbers in DETECTOR_PASSIVE_SLOTS.items():
            value = sum(energy[slot] for slot in numbers) / len(numbers) if numbers else 0.0
            figures[(self.clock, f"{edge}_power", self.passive_when(when))] = value
        return figures

    def passive_when(self, when):
        names = {"CAL": self.output, "DET": self.inverted}
        return re.sub(r"\b(CAL|DET)\b", lambda match: names[match.group(1)], when)

    def passive_whens(self, pin):
        return list(dict.fromkeys(self.passive_when(when) for _, when in DETECTOR_PASSIVE_SLOTS))

    @staticmethod
    def state_steps():
        """[(pin, level, (CLK, CAL) after it)]: power-up, then one rising and one falling clock."""
        steps, clock, stored = [], 0, 0
        for level in DETECTOR_STATE_LEVELS:
            if level and not clock:
                stored = 1
            clock = level
            steps.append(("CLK", level, (clock, stored)))
        return steps

# the grid point's sequence: each event has a slot of its own; True where the outputs switch
GRID_EVENTS = (
    ("CLK", 1, True),   # takes D = 0, whatever power-up left
    ("CLK", 0, False),
    ("D", 1, False),    # data energy, clock low
    ("CLK", 1, True),   # Q rises, QN falls
    ("D", 0, False),    # data energy, clock high
    ("CLK", 0, False),  # falling clock, the master taking the changed D
    ("CLK", 1, True),   # Q falls, QN rises
    ("D", 1, False),    # data energy, clock high
    ("CLK", 0, False),  # falling clock, the master taking the changed D
    ("D", 0, False),    # data energy, clock low
    ("CLK", 1, False),  # clock energy alone, rising with Q already equal to D
    ("CLK", 0, False),  # clock energy alone, falling
)

STATE_STEPS = (("CLK", 1), ("D", 1), ("CLK", 0), ("D", 0), ("D", 1), ("CLK", 1), ("D", 0), ("CLK", 0), ("D", 1))
HOLD_NS = 2.0


# The toggle grid point's sequence, from reset with the clock low. Rising clocks toggle the
# outputs, the reset clears them once with the clock high and once with it low, and every
# other event is an input's own energy.
TOGGLE_EVENTS = (
    ("RN", 1, False),   # 0: out of reset, clock low
    ("CLK", 1, True),   # 1: Q rises, QN falls
    ("CLK", 0, False),  # 2: the master takes QN
    ("CLK", 1, True),   # 3: Q falls, QN rises
    ("CLK", 0, False),  # 4: the master takes QN
    ("CLK", 1, True),   # 5: Q rises
    ("RN", 0, True),    # 6: clear, clock high
    ("RN", 1, False),   # 7: out of reset, clock high
    ("RN", 0, False),   # 8: into reset with Q low, clock high
    ("CLK", 0, False),  # 9: clock falls in reset
    ("RN", 1, False),   # 10: out of reset, clock low
    ("CLK", 1, True),   # 11: Q rises
    ("CLK", 0, False),  # 12: the master takes QN
    ("RN", 0, True),    # 13: clear, clock low
    ("CLK", 1, False),  # 14: clock rises in reset
    ("CLK", 0, False),  # 15: clock falls in reset
    ("RN", 1, False),   # 16: out of reset, clock low
    ("RN", 0, False),   # 17: into reset with Q low, clock low
)
TOGGLE_RISE, TOGGLE_FALL = ToggleBench.stored_slots
CLEAR_SLOTS = ToggleBench.clear_slots
# an input's own energy: (pin, edge, when) and the slots that give it; a rising clock out
# of reset always toggles the outputs, whose tables hold its energy
PASSIVE_SLOTS = {
    ("CLK", "rise", "RN"): (),
    ("CLK", "fall", "RN"): (2, 4, 12),
    ("CLK", "rise", "!RN"): (14,),
    ("CLK", "fall", "!RN"): (9, 15),
    ("RN", "rise", "!CLK&!Q"): (0, 10, 16),
    ("RN", "fall", "!CLK&!Q"): (17,),
    ("RN", "rise", "CLK&!Q"): (7,),
    ("RN", "fall", "CLK&!Q"): (8,),
}
TOGGLE_STATE_STEPS = (("RN", 1), ("CLK", 1), ("CLK", 0), ("CLK", 1), ("RN", 0), ("CLK", 0))


# The detector's grid point: the first rising clock switches both outputs, and the rest is
# the clock's own energy with CAL high.
DETECTOR_EVENTS = (
    ("CLK", 1, True),   # 0: CAL rises, DET falls
    ("CLK", 0, False),  # 1
    ("CLK", 1, False),  # 2: clock energy alone, rising
    ("CLK", 0, False),  # 3: clock energy alone, falling
)
DETECTOR_SWITCH = 0
# A rising clock with CAL low always switches both outputs, whose tables hold its energy. A
# falling clock moves the same lines and the samplers' masters whatever they store.
DETECTOR_PASSIVE_SLOTS = {
    ("rise", "CAL&!DET"): (2,),
    ("fall", "CAL&!DET"): (1, 3),
    ("rise", "!CAL&DET"): (),
    ("fall", "!CAL&DET"): (1, 3),
}
# the first level holds the clock low, so that the power-up state is marked too
DETECTOR_STATE_LEVELS = (0, 1, 0)
# slave latch of odds_sample_1 holding Q high, in shares of VDD: Q is not s1, QN is not s2,
# and the keeper's node sf equals s1
SAMPLER_STORED_HIGH = {"s1": 0, "s2": 1, "sf": 0}


# The grid point of a D flip-flop with reset, from reset with the clock at its idle level. CLK
# levels are in terms of the stored edge: 1 after it, 0 after the other.
RESET_EVENTS = (
    ("RN", 1, False),   # 0: out of reset, clock idle
    ("D", 1, False),    # 1: data energy, clock idle
    ("CLK", 1, True),   # 2: Q rises, QN falls
    ("D", 0, False),    # 3: data energy, clock stored
    ("CLK", 0, False),  # 4: the master takes the changed D
    ("CLK", 1, True),   # 5: Q falls, QN rises
    ("D", 1, False),    # 6: data energy, clock stored
    ("CLK", 0, False),  # 7: the master takes the changed D
    ("D", 0, False),    # 8: data energy, clock idle
    ("CLK", 1, False),  # 9: stored edge alone, D = Q = 0
    ("CLK", 0, False),  # 10: idle edge alone, D = Q = 0
    ("D", 1, False),    # 11: data energy, clock idle
    ("CLK", 1, True),   # 12: Q rises
    ("RN", 0, True),    # 13: clear, clock stored
    ("RN", 1, False),   # 14: out of reset, clock stored
    ("CLK", 0, False),  # 15: the master takes D = 1 with Q low
    ("CLK", 1, True),   # 16: Q rises
    ("CLK", 0, False),  # 17: idle edge alone, D = Q = 1
    ("RN", 0, True),    # 18: clear, clock idle
    ("CLK", 1, False),  # 19: stored edge in reset
    ("CLK", 0, False),  # 20: idle edge in reset
    ("RN", 1, False),   # 21: out of reset, clock idle
    ("RN", 0, False),   # 22: into reset with Q low, clock idle
    ("CLK", 1, False),  # 23: stored edge in reset
    ("RN", 1, False),   # 24: out of reset, clock stored
    ("RN", 0, False),   # 25: into reset with Q low, clock stored
    ("CLK", 0, False),  # 26: idle edge in reset
)
RESET_RISE, RESET_FALL = ResetBench.stored_slots
RESET_CLEAR_SLOTS = ResetBench.clear_slots
# an input's own energy: (pin, edge, when) and the slots that give it, with the clock's edge and
# level in terms of the stored edge; a stored edge with D unlike Q always switches the outputs,
# whose tables hold its energy
RESET_SAME = "RN&((D&Q)|(!D&!Q))"
RESET_DIFFER = "RN&((D&!Q)|(!D&Q))"
RESET_PASSIVE_SLOTS = {
    ("CLK", "rise", RESET_SAME): (9,),
    ("CLK", "fall", RESET_SAME): (10, 17),
    ("CLK", "rise", RESET_DIFFER): (),
    ("CLK", "fall", RESET_DIFFER): (4, 7, 15),
    ("CLK", "rise", "!RN"): (19, 23),
    ("CLK", "fall", "!RN"): (20, 26),
    ("D", "rise", "RN&!CLK"): (1, 11),
    ("D", "fall", "RN&!CLK"): (8,),
    ("D", "rise", "RN&CLK"): (6,),
    ("D", "fall", "RN&CLK"): (3,),
    ("RN", "rise", "!CLK&!Q"): (0, 21),
    ("RN", "fall", "!CLK&!Q"): (22,),
    ("RN", "rise", "CLK&!Q"): (14, 24),
    ("RN", "fall", "CLK&!Q"): (25,),
}
RESET_STATE_STEPS = (("CLK", 0), ("D", 1), ("CLK", 1), ("D", 0), ("RN", 1), ("D", 1), ("CLK", 0), ("CLK", 1),
                     ("D", 0), ("CLK", 0), ("D", 1), ("D", 0), ("CLK", 1), ("CLK", 0))
