import re
from pathlib import Path

import pytest

from odds import liberty as lib
from odds import ngspice
from odds import sequential as seq
from odds.sequential import Record, SequentialError

ROOT = Path(__file__).resolve().parent.parent
WAVES = ROOT / "tests" / "cases" / "ngspice"
VDD = 1.2


def crossing(points, share=0.5):
    """Times (ns) where a piecewise-linear waveform of shares crosses share, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share) * (v1 - share) < 0 or (v1 == share and v0 != share):
            found.append(t0 + (share - v0) / (v1 - v0) * (t1 - t0))
    return found


# stimulus
@pytest.mark.parametrize("width, ramp, peak", [(0.3, 0.1, 1.0), (0.05, 0.1, 0.75), (0.01, 0.1, 0.55)])
def test_pulse_keeps_its_slopes(width, ramp, peak):
    stimulus = seq.Stimulus(("CLK",))
    stimulus.pulse("CLK", 1.0, width, ramp, 1)
    points = stimulus.points["CLK"]
    assert max(value for _, value in points) == pytest.approx(peak)
    assert crossing(points) == pytest.approx([1.0, 1.0 + width])
    assert points[-1][1] == 0


def test_stimulus_refuses_going_back():
    stimulus = seq.Stimulus(("D",))
    stimulus.edge("D", 2.0, 0.1, 1)
    with pytest.raises(SequentialError):
        stimulus.edge("D", 1.0, 0.1, 0)
    with pytest.raises(SequentialError):
        stimulus.pulse("D", 5.0, 0.0, 0.1, 0)


@pytest.mark.parametrize("data_slew, clock_slew", [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074)])
def test_schedule_places_every_edge(data_slew, clock_slew):
    tests = [(("setup", "rise"), 0.3), (("setup", "fall"), -0.2), (("hold", "rise"), 0.1), (("hold", "fall"), -0.4),
             (("high", 0), 0.05), (("high", 1), 2.0), (("low", 1), 0.02), (("low", 0), 1.5), (("setup", "rise"), 0.0)]
    stimulus, records, end = seq.schedule(tests, data_slew, clock_slew)
    clock, data = stimulus.points["CLK"], stimulus.points["D"]
    for pin in (clock, data):
        times = [time for time, _ in pin]
        assert times == sorted(times) and len(set(times)) == len(times)
    assert clock[-1][1] == 0 and end >= max(clock[-1][0], data[-1][0])
    assert [record.key for record in records] == [key for key, _ in tests]

    clock_times, data_times = crossing(clock), crossing(data)
    for record, (key, offset) in zip(records, tests):
        kind, which = key
        assert record.watch < record.capture < record.judge
        # the capturing edge is a rising clock crossing half way at capture
        assert min(abs(t - record.capture) for t in clock_times) < 1e-9
        if kind == "setup":
            # the data reaches its new level, crossing half way offset before the clock
            assert min(abs(t - (record.capture - offset)) for t in data_times) < 1e-9
            assert record.level == (1 if which == "rise" else 0)
        elif kind == "hold":
            assert min(abs(t - (record.capture + offset)) for t in data_times) < 1e-9
            assert record.level == (0 if which == "rise" else 1)
        elif kind == "high":
            assert min(abs(t - (record.capture + offset)) for t in clock_times) < 1e-9
        else:
            assert min(abs(t - (record.capture - offset)) for t in clock_times) < 1e-9


def test_schedule_refuses_unknown_test():
    with pytest.raises(SequentialError):
        seq.schedule([(("recovery", "rise"), 0.1)], 0.1, 0.1)


# outcome of a test
def record(level=1):
    return Record(("setup", "rise"), 0.1, level, capture=2.0, watch=1.9, judge=4.0)


def wave(points):
    """Times in s and volts from (ns, share) points."""
    return [time * 1e-9 for time, _ in points], [share * VDD for _, share in points]


def test_outcome_delay():
    times, values = wave([(0, 0), (2.1, 0), (2.3, 1), (5, 1)])
    assert seq.outcome(times, values, record(), VDD) == pytest.approx(0.2)
    times, values = wave([(0, 1), (2.1, 1), (2.5, 0), (5, 0)])
    assert seq.outcome(times, values, record(0), VDD) == pytest.approx(0.3)


def test_outcome_takes_the_last_crossing():
    # up, back down past half way, and up again
    times, values = wave([(0, 0), (2.1, 0), (2.3, 1), (2.5, 0.2), (2.9, 1), (5, 1)])
    assert seq.outcome(times, values, record(), VDD) == pytest.approx(0.65)


def test_outcome_settling_bound():
    # within a tenth of the swing of the new rail counts as settled, just outside does not
    assert seq.outcome(*wave([(0, 0), (2.1, 0), (2.3, 0.91), (5, 0.91)]), record(), VDD) is not None
    assert seq.outcome(*wave([(0, 0), (2.1, 0), (2.3, 0.89), (5, 0.89)]), record(), VDD) is None
    # and the level before the edge is judged the same way
    assert seq.outcome(*wave([(0, 0.09), (2.1, 0.09), (2.3, 1), (5, 1)]), record(), VDD) is not None
    with pytest.raises(SequentialError):
        seq.outcome(*wave([(0, 0.11), (2.1, 0.11), (2.3, 1), (5, 1)]), record(), VDD)


def test_outcome_failure():
    # the output never arrives, or arrives and leaves again
    for points in ([(0, 0), (5, 0)], [(0, 0), (2.1, 0), (2.3, 1), (2.6, 0), (5, 0)],
                   [(0, 0), (2.1, 0), (2.3, 0.8), (5, 0.8)]):
        assert seq.outcome(*wave(points), record(), VDD) is None


def test_outcome_refuses():
    # already at the new level before the edge: the restoring cycle did not take
    with pytest.raises(SequentialError, match="restoring"):
        seq.outcome(*wave([(0, 1), (5, 1)]), record(), VDD)
    # a run that ends before the judging time
    with pytest.raises(SequentialError, match="ends"):
        seq.outcome(*wave([(0, 0), (3, 1)]), record(), VDD)


# grid points
def bench(**roles):
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    return seq.Bench("odds_sample_1", "cells/odds_sample_1.spice", ["CLK", "D", "Q", "QN", "VDD", "VSS"], corner,
                     **roles)


def test_grid_slots_visit_each_state():
    slots = bench().grid_slots(0.0966, 0.0234)
    states = [state for *_, state in slots]
    assert states[3] == (1, 1, 1) and states[6] == (1, 0, 0)
    assert states[10] == (1, 0, 0) and states[11] == (0, 0, 0)
    for (start, length, *_), (following, *_) in zip(slots, slots[1:]):
        assert following == pytest.approx(start + length)
    capture, quiet = slots[3][1], slots[4][1]
    assert capture - quiet == pytest.approx(40.0 * 0.0234)


GRID_VALUES = dict(q_cell_rise=2.3e-10, q_cell_fall=2.2e-10, qn_cell_rise=2.7e-10, qn_cell_fall=2.6e-10,
                   q_rise_transition=1.1e-10, q_fall_transition=0.9e-10, qn_rise_transition=1.0e-10,
                   qn_fall_transition=0.8e-10)


def grid_values(**changes):
    values = dict(GRID_VALUES)
    for slot in range(2, len(seq.GRID_EVENTS)):
        values[f"supply{slot}_vdd"] = -slot * 1e-15
        values[f"input{slot}"] = -4e-15 if seq.GRID_EVENTS[slot][1] else 3e-15
    values.update(changes)
    return values


def test_grid_figures():
    flop, slew, load = bench(), 0.0966, 0.0234
    leakage = {state: 1e-9 * (1 + sum(state)) for state in [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]}
    figures = flop.grid_figures(grid_values(), slew, load, leakage, "synthetic")
    slots = flop.grid_slots(slew, load)

    def energy(slot, rising_load=False):
        _, length, _, _, state = slots[slot]
        joules = slot * 1e-15 * VDD - leakage[state] * length * 1e-9 - (load * 1e-12 * VDD**2 if rising_load else 0)
        return joules * 1e12

    assert figures[("Q", "cell_rise")] == pytest.approx(0.23)
    assert figures[("QN", "fall_transition")] == pytest.approx(0.08)
    # slot 3 takes a 1, slot 6 a 0; each output carries half, and the rising one's load is left out
    assert figures[("Q", "rise_power")] == pytest.approx(energy(3, True) / 2)
    assert figures[("QN", "fall_power")] == pytest.approx(energy(3, True) / 2)
    assert figures[("Q", "fall_power")] == pytest.approx(energy(6, True) / 2)
    assert figures[("QN", "rise_power")] == pytest.approx(energy(6, True) / 2)
    same, differ = flop.clock_whens()
    assert figures[("CLK", "rise_power", same)] == pytest.approx(energy(10))
    assert figures[("CLK", "fall_power", same)] == pytest.approx(energy(11))
    assert figures[("CLK", "fall_power", differ)] == pytest.approx((energy(5) + energy(8)) / 2)
    assert figures[("CLK", "rise_power", differ)] == 0
    assert figures[("D", "rise_power", "!CLK")] == pytest.approx(energy(2))
    assert figures[("D", "fall_power", "CLK")] == pytest.approx(energy(4))
    assert figures[("CLK", "rise_capacitance")] == pytest.approx(4e-15 / VDD * 1e12)
    assert figures[("D", "fall_capacitance")] == pytest.approx(3e-15 / VDD * 1e12)


@pytest.mark.parametrize("name, value", [("q_cell_rise", 0.0), ("qn_fall_transition", -1e-12), ("input3", 1e-15),
                                         ("input9", -1e-15)])
def test_grid_figures_refuse(name, value):
    leakage = {(c, d, q): 1e-9 for c in (0, 1) for d in (0, 1) for q in (0, 1)}
    with pytest.raises(SequentialError):
        bench().grid_figures(grid_values(**{name: value}), 0.0966, 0.0234, leakage, "synthetic")


def test_grid_deck_measures_every_slot():
    flop = bench(supplies=("VDD", "VDDT"), output="Q", inverted="QN")
    flop.ports = ["CLK", "D", "Q", "QN", "VDD", "VSS", "VDDT"]
    deck = flop.grid_deck(0.0966, 0.0234)
    names = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas")]
    assert sorted(names) == sorted(flop.grid_measures())
    assert "vvddt vddt 0 1.2" in deck.splitlines()


def test_missing_port_refused():
    flop = bench(output="Q_N")
    with pytest.raises(SequentialError, match="Q_N"):
        flop.grid_deck(0.0966, 0.0234)


def test_states_and_whens():
    steps = seq.Bench.state_steps()
    assert {state for *_, state in steps} == {(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)}
    assert bench().when((0, 1, 0)) == "!CLK&D&!Q&QN"
    assert bench().when((1, 0, 1)) == "CLK&!D&Q&!QN"


def test_ranges_hold_both_ends():
    for slews in [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074)]:
        for low, high in seq.setup_ranges(*slews).values():
            assert low < -0.3 and high > 0.8
    for low, high in seq.pulse_ranges(lib.CONSTRAINT_SLEWS_NS[-1]).values():
        assert 0 < low < 0.01 and high > seq.ramp(lib.CONSTRAINT_SLEWS_NS[-1]) / 2


# waveform files
def test_waves_read():
    columns = ngspice.waves(WAVES / "waves.dat", ("time", "v(q)"))
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["v(q)"] == [1.2, 1.1, 0.1]


def test_waves_with_the_scale_twice():
    columns = ngspice.waves(WAVES / "waves_all.dat")
    assert set(columns) == {"time", "clk", "xdut.s1", "xdut.xnq.n#gp"}
    assert columns["xdut.s1"] == [0.0, 0.1]
    with pytest.raises(ngspice.SimulationError, match="more than one"):
        ngspice.waves(WAVES / "waves_all.dat", ("q",))


@pytest.mark.parametrize("name", ["waves_short_row", "waves_garbled", "waves_empty", "waves_nan", "absent"])
def test_waves_refused(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.waves(WAVES / f"{name}.dat", ("time", "v(q)"))


def test_waves_missing_column():
    with pytest.raises(ngspice.SimulationError, match="no column"):
        ngspice.waves(WAVES / "waves.dat", ("time", "v(qn)"))


# T flip-flop
def toggle(points_clock, points_reset):
    """The ideal T flip-flop's Q over time: [(ns, Q)], from the inputs' half-way crossings."""
    events = sorted([(time, "CLK") for time in crossing(points_clock)] +
                    [(time, "RN") for time in crossing(points_reset)])
    clock, reset, stored, history = 0, 0, 0, [(0.0, 0)]
    for time, pin in events:
        if pin == "CLK":
            clock = 1 - clock
            if clock and reset:
                stored = 1 - stored
        else:
            reset = 1 - reset
            if not reset:
                stored = 0
        history.append((time, stored))
    return history


def state_at(history, when):
    return [level for time, level in history if time <= when][-1]


TOGGLE_TESTS = [(seq.RECOVERY_KEY, 0.2), (seq.REMOVAL_KEY, 0.15), (seq.RECOVERY_KEY, 0.01), (seq.REMOVAL_KEY, 0.3),
                (("high", 0), 0.05), (("high", 1), 2.0), (("low", 1), 0.02), (("low", 0), 1.5),
                (("clear", 0), 0.1), (("clear", 1), 0.04), (("high", 1), 0.3), (("clear", 1), 3.0)]


@pytest.mark.parametrize("reset_slew, clock_slew", [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074)])
def test_toggle_schedule_places_every_edge(reset_slew, clock_slew):
    stimulus, records, end = seq.toggle_schedule(TOGGLE_TESTS, reset_slew, clock_slew)
    clock, reset = stimulus.points["CLK"], stimulus.points["RN"]
    for pin in (clock, reset):
        times = [time for time, _ in pin]
        assert times == sorted(times) and len(set(times)) == len(times)
    assert end >= max(clock[-1][0], reset[-1][0])
    assert [record.key for record in records] == [key for key, _ in TOGGLE_TESTS]

    clock_times, reset_times = crossing(clock), crossing(reset)
    history = toggle(clock, reset)
    for record, (key, offset) in zip(records, TOGGLE_TESTS):
        kind = key[0]
        assert record.watch < record.capture < record.judge
        assert record.steady == (kind == "removal")
        edges = reset_times if kind == "clear" else clock_times
        assert min(abs(t - record.capture) for t in edges) < 1e-9
        if kind == "recovery":
            assert min(abs(t - (record.capture - offset)) for t in reset_times) < 1e-9
        elif kind == "removal":
            assert min(abs(t - (record.capture + offset)) for t in reset_times) < 1e-9
        elif kind == "high":
            assert min(abs(t - (record.capture + offset)) for t in clock_times) < 1e-9
        elif kind == "low":
            assert min(abs(t - (record.capture - offset)) for t in clock_times) < 1e-9
        else:
            assert min(abs(t - (record.capture + offset)) for t in reset_times) < 1e-9
            # the clock stands at the level the test names
            assert state_at([(0.0, 0)] + [(t, k % 2 == 0) for k, t in enumerate(clock_times)], record.capture) \
                == key[1]
        # an ideal cell starts every test from the other level, or from its own where it must hold it
        before = record.level if record.steady else 1 - record.level
        assert state_at(history, record.watch) == before, (key, offset)
        assert state_at(history, record.judge) == record.level, (key, offset)


def test_toggle_schedule_refuses_unknown_test():
    with pytest.raises(SequentialError):
        seq.toggle_schedule([(("setup", "rise"), 0.1)], 0.1, 0.1)


def steady(level=0):
    return Record(seq.REMOVAL_KEY, 0.1, level, capture=2.0, watch=1.9, judge=4.0, steady=True)


def test_outcome_steady():
    assert seq.outcome(*wave([(0, 0), (5, 0)]), steady(), VDD) == pytest.approx(2.0)
    assert seq.outcome(*wave([(0, 1), (5, 1)]), steady(1), VDD) == pytest.approx(2.0)
    # a glitch within a tenth of the swing holds, just past it does not, and neither does a toggle
    assert seq.outcome(*wave([(0, 0), (2.2, 0), (2.3, 0.09), (2.4, 0), (5, 0)]), steady(), VDD) is not None
    assert seq.outcome(*wave([(0, 0), (2.2, 0), (2.3, 0.11), (2.4, 0), (5, 0)]), steady(), VDD) is None
    assert seq.outcome(*wave([(0, 1), (2.2, 1), (2.3, 0.89), (2.4, 1), (5, 1)]), steady(1), VDD) is None
    assert seq.outcome(*wave([(0, 0), (2.2, 0), (2.4, 1), (5, 1)]), steady(), VDD) is None
    # a glitch outside the watched span is not judged
    assert seq.outcome(*wave([(0, 0), (1.0, 0.5), (1.5, 0), (5, 0)]), steady(), VDD) is not None


def test_outcome_steady_refuses():
    with pytest.raises(SequentialError, match="restoring"):
        seq.outcome(*wave([(0, 1), (5, 1)]), steady(), VDD)
    with pytest.raises(SequentialError, match="ends"):
        seq.outcome(*wave([(0, 0), (3, 0)]), steady(), VDD)


def toggle_bench(**roles):
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    return seq.ToggleBench("odds_tff_1", "cells/odds_tff_1.spice", ["CLK", "RN", "Q", "QN", "VDD", "VSS"], corner,
                           **roles)


def test_toggle_slots():
    slots = toggle_bench().grid_slots(0.0966, 0.0234)
    states = [state for *_, state in slots]
    assert states[seq.TOGGLE_RISE] == (1, 1, 1) and states[seq.TOGGLE_FALL] == (1, 1, 0)
    # each clear starts from Q high, once with the clock high and once with it low
    assert [(states[slot - 1], states[slot]) for slot in seq.CLEAR_SLOTS] == [((1, 1, 1), (1, 0, 0)),
                                                                              ((0, 1, 1), (0, 0, 0))]
    for (pin, edge, when), numbers in seq.PASSIVE_SLOTS.items():
        for slot in numbers:
            _, _, moved, level, state = slots[slot]
            before = states[slot - 1] if slot else (0, 0, 0)
            assert moved == pin and level == (edge == "rise") and not seq.TOGGLE_EVENTS[slot][2]
            assert before[2] == state[2], slot
            names = {"CLK": state[0] if pin == "RN" else before[0], "RN": state[1] if pin == "CLK" else before[1],
                     "Q": state[2]}
            assert all(names[term.lstrip("!")] != term.startswith("!") for term in when.split("&")), (slot, when)
    for (start, length, *_), (following, *_) in zip(slots, slots[1:]):
        assert following == pytest.approx(start + length)


TOGGLE_STATES = [(0, 1, 0), (1, 1, 1), (0, 1, 1), (1, 1, 0), (1, 0, 0), (0, 0, 0)]


def toggle_values(**changes):
    values = {name: 2.5e-10 for name in toggle_bench().grid_measures() if not name.startswith(("supply", "input"))}
    values.update(q_cell_rise=2.6e-10, q_rise_transition=1.2e-10, qn_cell_fall=2.9e-10)
    for slot in range(len(seq.TOGGLE_EVENTS)):
        values[f"supply{slot}_vdd"] = -slot * 1e-15
        values[f"input{slot}"] = -4e-15 if seq.TOGGLE_EVENTS[slot][1] else 3e-15
    values.update(changes)
    return values


@pytest.mark.parametrize("slower", seq.CLEAR_SLOTS)
def test_toggle_figures_take_the_slower_clear(slower):
    other = next(slot for slot in seq.CLEAR_SLOTS if slot != slower)
    changes = {f"q_clear{slower}_cell_fall": 3.1e-10, f"q_clear{other}_cell_fall": 2.7e-10,
               f"q_clear{slower}_fall_transition": 1.3e-10, f"q_clear{other}_fall_transition": 1.7e-10,
               f"qn_clear{slower}_cell_rise": 3.4e-10, f"qn_clear{other}_cell_rise": 3.3e-10,
               f"qn_clear{slower}_rise_transition": 1.1e-10, f"qn_clear{other}_rise_transition": 0.9e-10}
    flop, slew, load = toggle_bench(), 0.0966, 0.0234
    leakage = {state: 1e-9 * (1 + sum(state)) for state in TOGGLE_STATES}
    figures = flop.grid_figures(toggle_values(**changes), slew, load, leakage, "synthetic")
    assert figures[("Q", "cell_fall", "RN")] == pytest.approx(0.31)
    assert figures[("Q", "fall_transition", "RN")] == pytest.approx(0.13)
    assert figures[("QN", "cell_rise", "RN")] == pytest.approx(0.34)
    assert figures[("QN", "rise_transition", "RN")] == pytest.approx(0.11)
    assert figures[("Q", "cell_rise")] == pytest.approx(0.26) and figures[("QN", "cell_fall")] == pytest.approx(0.29)

    slots = flop.grid_slots(slew, load)

    def energy(slot):
        _, length, _, _, state = slots[slot]
        joules = slot * 1e-15 * VDD - leakage[state] * length * 1e-9
        return (joules - (load * 1e-12 * VDD**2 if seq.TOGGLE_EVENTS[slot][2] else 0)) * 1e12

    assert figures[("Q", "rise_power")] == pytest.approx(energy(seq.TOGGLE_RISE) / 2)
    assert figures[("QN", "rise_power")] == pytest.approx(energy(seq.TOGGLE_FALL) / 2)
    clear = (energy(6) + energy(13)) / 4
    assert figures[("Q", "fall_power", "RN")] == pytest.approx(clear) == figures[("QN", "rise_power", "RN")]
    assert figures[("Q", "rise_power", "RN")] == 0 == figures[("QN", "fall_power", "RN")]
    assert figures[("CLK", "rise_power", "RN")] == 0
    assert figures[("CLK", "fall_power", "RN")] == pytest.approx((energy(2) + energy(4) + energy(12)) / 3)
    assert figures[("RN", "rise_power", "CLK&!Q")] == pytest.approx(energy(7))
    assert figures[("RN", "fall_power", "!CLK&!Q")] == pytest.approx(energy(17))
    assert figures[("RN", "rise_capacitance")] == pytest.approx(4e-15 / VDD * 1e12)
    assert figures[("CLK", "fall_capacitance")] == pytest.approx(3e-15 / VDD * 1e12)


@pytest.mark.parametrize("name, value", [("q_clear6_cell_fall", 0.0), ("qn_clear13_rise_transition", -1e-12),
                                         ("q_cell_rise", 0.0), ("input6", -1e-15), ("input0", 1e-15)])
def test_toggle_figures_refuse(name, value):
    leakage = {state: 1e-9 for state in TOGGLE_STATES}
    with pytest.raises(SequentialError):
        toggle_bench().grid_figures(toggle_values(**{name: value}), 0.0966, 0.0234, leakage, "synthetic")


def test_toggle_figures_missing_measure():
    values = toggle_values()
    del values["qn_clear6_cell_rise"]
    leakage = {state: 1e-9 for state in TOGGLE_STATES}
    with pytest.raises(KeyError):
        toggle_bench().grid_figures(values, 0.0966, 0.0234, leakage, "synthetic")


def test_toggle_deck_measures_every_slot():
    flop = toggle_bench()
    deck = flop.grid_deck(0.0966, 0.0234)
    names = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas")]
    assert sorted(names) == sorted(flop.grid_measures())
    assert any(line.startswith("vrn rn 0 pwl(") for line in deck.splitlines())
    assert not any(line.startswith("vd ") for line in deck.splitlines())
    clear = next(line for line in deck.splitlines() if " q_clear13_cell_fall " in line)
    assert "trig v(rn) val=0.6 fall=1" in clear and "targ v(q) val=0.6 fall=1" in clear


def test_toggle_states_and_whens():
    steps = seq.ToggleBench.state_steps()
    assert [state for *_, state in steps] == TOGGLE_STATES
    assert toggle_bench().when((1, 0, 0)) == "CLK&!RN&!Q&QN"
    with pytest.raises(SequentialError, match="RESET_B"):
        toggle_bench(reset="RESET_B").grid_deck(0.0966, 0.0234)


def test_toggle_ranges_hold_both_ends():
    for slews in [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074)]:
        for low, high in seq.recovery_ranges(*slews).values():
            assert low < -0.3 and high > 0.8
    for slew in lib.CONSTRAINT_SLEWS_NS:
        for low, high in seq.clear_ranges(slew).values():
            assert 0 < low < 0.01 and high > seq.ramp(slew)


# D flip-flop with reset, on the falling clock
def reset_bench(**roles):
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    roles.setdefault("falling", True)
    return seq.ResetBench("odds_dffn_1", "cells/odds_dffn_1.spice", ["CLK", "D", "RN", "Q", "QN", "VDD", "VSS"],
                          corner, **roles)


def test_reset_slots():
    slots = reset_bench().grid_slots(0.0966, 0.0234)
    states = [state for *_, state in slots]
    assert states[seq.RESET_RISE] == (1, 1, 1, 1) and states[seq.RESET_FALL] == (1, 0, 1, 0)
    # each clear starts from Q high, once after the stored edge and once after the other
    assert [(states[slot - 1][0], states[slot - 1][3], states[slot][3]) for slot in seq.RESET_CLEAR_SLOTS] == \
        [(1, 1, 0), (0, 1, 0)]
    for slot, (role, level, switching) in enumerate(seq.RESET_EVENTS):
        before = states[slot - 1] if slot else seq.ResetBench.POWER_UP
        assert (before[3] != states[slot][3]) == switching, slot
    for (role, edge, when), numbers in seq.RESET_PASSIVE_SLOTS.items():
        for slot in numbers:
            _, _, moved, level, state = slots[slot]
            before = states[slot - 1] if slot else seq.ResetBench.POWER_UP
            assert moved == reset_bench().role_pin(role) and level == (edge == "rise")
            assert not seq.RESET_EVENTS[slot][2] and before[3] == state[3], slot
            names = dict(zip(("CLK", "D", "RN", "Q"), before))
            assert holds(when, names), (slot, when)


def holds(when, names):
    """A Liberty when of & | ! and brackets, at these levels of its names."""
    expression = when.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    expression = re.sub(r"\b[A-Z]+\b", lambda match: str(bool(names[match.group(0)])), expression)
    return eval(expression)


def test_holds():
    assert holds("RN&((D&Q)|(!D&!Q))", {"RN": 1, "D": 0, "Q": 0})
    assert not holds("RN&((D&Q)|(!D&!Q))", {"RN": 1, "D": 1, "Q": 0})
    assert not holds("!CLK&!Q", {"CLK": 1, "Q": 0})


def test_reset_states_and_whens():
    steps = seq.ResetBench.state_steps()
    assert len({state for *_, state in steps}) == seq.ResetBench.STATES == 12
    assert all(state[3] == 0 for *_, state in steps if not state[2])
    # the stored level of a falling clock is low
    assert reset_bench().when((1, 0, 1, 1)) == "!CLK&!D&RN&Q&!QN"
    assert reset_bench(falling=False).when((1, 0, 1, 1)) == "CLK&!D&RN&Q&!QN"


def test_reset_passive_whens_in_pin_levels():
    falling, rising = reset_bench(), reset_bench(falling=False)
    assert falling.passive_when("RN&!CLK") == "RN&CLK" and rising.passive_when("RN&!CLK") == "RN&!CLK"
    assert falling.passive_when("CLK&!Q") == "!CLK&!Q"
    assert falling.passive_whens("RN") == ["CLK&!Q", "!CLK&!Q"]
    assert falling.passive_whens("CLK") == [seq.RESET_SAME, seq.RESET_DIFFER, "!RN"]


def reset_values(falling=True, **changes):
    """Made-up measurements of a grid point; each input draws 4 fC on its pin's rising edges and gives
    back 3 fC on its falling ones, at a falling clock too, whose stored edge is a fall."""
    values = {name: 2.5e-10 for name in reset_bench().grid_measures() if not name.startswith(("supply", "input"))}
    values.update(q_cell_rise=2.6e-10, qn_cell_fall=2.9e-10)
    for slot, (role, level, _) in enumerate(seq.RESET_EVENTS):
        values[f"supply{slot}_vdd"] = -slot * 1e-15
        rises = (1 - level) if falling and role == "CLK" else level
        values[f"input{slot}"] = -4e-15 if rises else 3e-15
    values.update(changes)
    return values


RESET_STATES = {state for *_, state in seq.ResetBench.state_steps()}


@pytest.mark.parametrize("falling", [True, False])
def test_reset_figures_turn_the_clock_edges(falling):
    flop, slew, load = reset_bench(falling=falling), 0.0966, 0.0234
    leakage = {state: 1e-9 for state in RESET_STATES}
    values = reset_values(falling)
    figures = flop.grid_figures(values, slew, load, leakage, "synthetic")
    slots = flop.grid_slots(slew, load)

    def energy(slot):
        _, length, _, _, state = slots[slot]
        joules = slot * 1e-15 * VDD - leakage[state] * length * 1e-9
        return (joules - (load * 1e-12 * VDD**2 if seq.RESET_EVENTS[slot][2] else 0)) * 1e12

    stored, idle = ("fall", "rise") if falling else ("rise", "fall")
    assert figures[("CLK", f"{stored}_power", seq.RESET_SAME)] == pytest.approx(energy(9))
    assert figures[("CLK", f"{idle}_power", seq.RESET_SAME)] == pytest.approx((energy(10) + energy(17)) / 2)
    assert figures[("CLK", f"{stored}_power", seq.RESET_DIFFER)] == 0
    assert figures[("CLK", "rise_capacitance")] == pytest.approx(4e-15 / VDD * 1e12)
    assert figures[("CLK", "fall_capacitance")] == pytest.approx(3e-15 / VDD * 1e12)
    data_high = "RN&!CLK" if falling else "RN&CLK"
    assert figures[("D", "rise_power", data_high)] == pytest.approx(energy(6))
    assert figures[("Q", "rise_power")] == pytest.approx(energy(seq.RESET_RISE) / 2)
    assert figures[("Q", "fall_power", "RN")] == pytest.approx((energy(13) + energy(18)) / 4)


@pytest.mark.parametrize("slower", seq.RESET_CLEAR_SLOTS)
def test_reset_figures_take_the_slower_clear(slower):
    other = next(slot for slot in seq.RESET_CLEAR_SLOTS if slot != slower)
    changes = {f"q_clear{slower}_cell_fall": 3.1e-10, f"q_clear{other}_cell_fall": 2.7e-10,
               f"q_clear{slower}_fall_transition": 1.3e-10, f"q_clear{other}_fall_transition": 1.7e-10}
    leakage = {state: 1e-9 for state in RESET_STATES}
    figures = reset_bench().grid_figures(reset_values(**changes), 0.0966, 0.0234, leakage, "synthetic")
    assert figures[("Q", "cell_fall", "RN")] == pytest.approx(0.31)
    assert figures[("Q", "fall_transition", "RN")] == pytest.approx(0.13)


@pytest.mark.parametrize("name, value", [("q_clear13_cell_fall", 0.0), ("q_cell_fall", -1e-12), ("input1", 1e-15)])
def test_reset_figures_refuse(name, value):
    leakage = {state: 1e-9 for state in RESET_STATES}
    with pytest.raises(SequentialError):
        reset_bench().grid_figures(reset_values(**{name: value}), 0.0966, 0.0234, leakage, "synthetic")


def test_reset_deck_inverts_the_clock_and_triggers_on_its_fall():
    flop = reset_bench()
    deck = flop.grid_deck(0.0966, 0.0234)
    clock = next(line for line in deck.splitlines() if line.startswith("vclk clk 0 pwl("))
    # power-up: the clock stands at its idle level, high
    assert clock.split("pwl(")[1].split()[:2] == ["0n", "1.2"]
    arc = next(line for line in deck.splitlines() if " q_cell_rise " in line)
    assert "trig v(clk) val=0.6 fall=1" in arc
    names = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas")]
    assert sorted(names) == sorted(flop.grid_measures())


def test_reset_schedules():
    flop = reset_bench()
    stimulus, records, _ = flop.schedule([(("setup", "rise"), 0.1), (("hold", "fall"), 0.05)], 0.0186, 0.0186)
    assert stimulus.points["RN"][-1] == (seq.START_NS / 2, 1.0) and [r.level for r in records] == [1, 1]
    stimulus, records, _ = flop.schedule([(seq.RECOVERY_KEY, 0.1), (("clear", 1), 0.2)], 0.0186, 0.0186)
    assert stimulus.points["D"][-1] == (seq.START_NS / 2, 1.0) and [r.level for r in records] == [1, 0]
    with pytest.raises(SequentialError, match="one schedule"):
        flop.schedule([(("setup", "rise"), 0.1), (seq.RECOVERY_KEY, 0.1)], 0.0186, 0.0186)


def test_row_deck_holds_each_point():
    flop, loads = reset_bench(), (0.001, 0.0234, 0.3)
    deck, cycles = flop.grid_row_deck(0.0966, loads)
    lines = deck.splitlines()
    assert cycles == 3 * sum(1 for role, level, _ in seq.RESET_EVENTS if role == "CLK" and level)
    assert [line for line in lines if line.startswith("tran ")] and not any(line.startswith(".tran") for line in lines)
    assert [line for line in lines if line.startswith("alter cout =")] == [f"alter cout = {load}p" for load in loads]
    for number, _ in enumerate(loads):
        names = {line.split()[2] for line in lines if line.startswith("meas ") and line.split()[2].endswith(f"_{number}")}
        assert names == {f"{name}_{number}" for name in flop.grid_measures()}
    # each point's stimulus is its own: the load lengthens the switching slots
    sources = [line for line in lines if line.startswith("alter @vclk[pwl]")]
    assert len(sources) == 3 and len(set(sources)) == 3
    values = {f"{name}_{number}": float(number) for number in range(3) for name in ("a", "b")}
    assert seq.Bench.row_values(values, ("a", "b"), 3)[2] == {"a": 2.0, "b": 2.0}
    del values["b_1"]
    with pytest.raises(KeyError):
        seq.Bench.row_values(values, ("a", "b"), 3)


def test_leakage_deck_holds_every_state_on_its_own_instance():
    flop = reset_bench()
    states = {state: 1.0 + number for number, (*_, state) in enumerate(seq.ResetBench.state_steps())}
    columns = {"time": [0.0, 20e-9], "xdut.m1": [0.0, 1.2], "xdut.s1": [1.2, 0.0], "q": [0.0, 1.2], "qn": [1.2, 0.0]}
    deck = flop.leakage_deck(states, columns).splitlines()
    instances = [line for line in deck if line.startswith("xstate")]
    assert len(instances) == len(states) == seq.ResetBench.STATES
    # each instance has its own supply and input sources, and its nodesets name its own nets
    assert instances[3].split()[1:8] == ["clk_3", "d_3", "rn_3", "q_3", "qn_3", "vdd_3", "vss"]
    nodeset = next(line for line in deck if line.startswith(".nodeset") and "xstate3." in line)
    assert "v(xstate3.m1)=" in nodeset and "v(q_3)=" in nodeset and "xdut" not in nodeset
    # the falling clock's stored level is low at the pin
    state = list(states)[3]
    assert f"vclk_3 clk_3 0 {0 if state[0] else VDD}" in deck
    assert deck[-3].startswith("print ") and len(deck[-3].split()) == 1 + 3 * len(states)
