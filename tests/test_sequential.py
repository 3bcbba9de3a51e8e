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
