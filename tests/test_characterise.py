import dataclasses
import itertools
import os
from pathlib import Path

import pytest

from odds import characterise as char
from odds import constraint, sequential
from odds import liberty as lib
from odds import ngspice
from odds.cells import Arc, FlipFlop, info

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "tests" / "cases" / "ngspice"
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
TT_LIB = ROOT / "lib" / "odds_tt_1p20V_25C.lib"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def extracted(cell="odds_delay_1"):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make first")
    return str(netlist)


def tt_corner():
    return next(corner for corner in char.corners(ROOT / "signoff" / "odds.limits.toml") if corner["name"] == "tt")


def committed_table(name):
    cell = lib.find_group(lib.read_liberty(TT_LIB), "cell", "odds_delay_1")
    if name in lib.POWER_TABLES:
        power = lib.find_group(lib.find_group(cell, "pin", "Y"), "internal_power")
        group = power.get_groups(name)[0]
        values = tuple(tuple(float(v) for v in row) for row in group.get_array("values"))
        return lib.Table(lib.SLEWS_NS, lib.LOADS_PF, values)
    return lib.read_table(cell, "Y", "A", name)


def run_deck(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    return ngspice.run(str(deck), str(folder))


# measurement parsing
def test_measures_good_log():
    values = ngspice.measures((LOGS / "transient.log").read_text(), char.TRANSIENT_MEASURES)
    assert values["cell_rise"] == 1.337093e-10
    assert values["cell_fall"] == 1.258455e-10
    assert values["supply_rise"] == -3.10759e-14
    assert values["input_fall"] == 3.89244e-15
    assert all(isinstance(value, float) for value in values.values())


@pytest.mark.parametrize("log", ["measure_failed", "failed_line", "error_line", "missing", "garbled", "nan", "inf"])
def test_measures_refuse(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures((LOGS / f"{log}.log").read_text(), char.TRANSIENT_MEASURES, log)


def test_leakage_figures():
    figures = char.leakage_figures((LOGS / "leakage.log").read_text(), "leakage.log")
    assert figures == {"leakage": 1.159956e-10, "supply": 9.15138e-11}
    with pytest.raises(ngspice.SimulationError):
        char.leakage_figures((LOGS / "leakage_missing.log").read_text(), "leakage_missing.log")


# run environment
def test_missing_kit(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_root(str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.spiceinit(str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.prepare(str(tmp_path / "run"), str(tmp_path))


def test_spiceinit_paths(tmp_path):
    kit = ngspice.kit_root(PDK_ROOT)
    ngspice.prepare(str(tmp_path), PDK_ROOT)
    commands = [line.split(None, 1) for line in (tmp_path / ".spiceinit").read_text().splitlines()
                if line.strip() and not line.startswith("*")]
    paths = [rest.strip("'\"") for command, rest in commands if command == "osdi"]
    assert len(paths) == len(ngspice.OSDI)
    for path in paths:
        assert os.path.isabs(path) and path.startswith(kit + os.sep) and os.path.isfile(path), path
    assert not [command for command, _ in commands if command not in ("set", "osdi")]
    assert ["set", "num_threads=1"] in commands


def test_grid_point_matches_committed_lib(tmp_path, monkeypatch):
    netlist = extracted()
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK", "nokit")

    cell, corner = info("odds_delay_1"), tt_corner()
    arc = cell.arcs[0]
    cell_ports = char.ports(netlist, cell.name)
    folder = tmp_path / "run"
    ngspice.prepare(str(folder), PDK_ROOT)

    # leakage first, as characterise() does, for the power figures
    supply, leakage = {}, {}
    for level in (0, 1):
        job = dict(cell=cell, corner=corner, state=((arc.related, level),), netlist=netlist, ports=cell_ports,
                   pdk_root=PDK_ROOT, deck=f"leak_{level}.sp")
        text = run_deck(folder, job["deck"], char.leakage_deck(job))
        figures = char.leakage_figures(text, job["deck"])
        supply[level], leakage[char.state_when(job["state"])] = figures["supply"], figures["leakage"] * 1e12

    i, j = 2, 3
    job = dict(cell=cell, arc=arc, corner=corner, slew=lib.SLEWS_NS[i], load=lib.LOADS_PF[j], i=i, j=j,
               netlist=netlist, ports=cell_ports, pdk_root=PDK_ROOT,
               leak_after_rise=supply[1], leak_after_fall=supply[0], deck=f"tran_{i}{j}.sp")
    text = run_deck(folder, job["deck"], char.transient_deck(job))
    figures = char.transient_figures(ngspice.measures(text, char.TRANSIENT_MEASURES, job["deck"]), job)

    assert not list(home.iterdir())
    cell_group = lib.find_group(lib.read_liberty(TT_LIB), "cell", "odds_delay_1")
    committed = {lib.attribute(group, "when"): lib.number(group, "value")
                 for group in cell_group.get_groups("leakage_power")}
    assert committed.keys() == leakage.keys()
    for when in leakage:
        assert leakage[when] == pytest.approx(committed[when], rel=0.005), when
    for name in lib.TIMING_TABLES + lib.POWER_TABLES:
        assert figures[name] == pytest.approx(committed_table(name).values[i][j], rel=0.005), name


# an independent bench: two stages in series, the first shaping the second's input edge
STAGE_LOAD_PF = 0.18
TOLERANCE = 0.05


def test_delay_against_two_stage_bench(tmp_path):
    netlist = extracted()
    corner = tt_corner()
    vdd = corner["vdd"]
    table_rise, table_fall = committed_table("cell_rise"), committed_table("cell_fall")

    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit(PDK_ROOT))
    order = char.ports(netlist, "odds_delay_1")

    def stage(name, a, y):
        nodes = {"A": a, "Y": y, "VDD": "vdd", "VSS": "0"}
        return f"{name} {' '.join(nodes[port] for port in order)} odds_delay_1"

    deck = "\n".join([
        "* odds_delay_1 driving odds_delay_1, second stage loaded",
        *ngspice.model_lines(corner["process"], PDK_ROOT),
        f".include '{netlist}'",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 0.5n 0 0.52n {vdd} 4n {vdd} 4.02n 0)",
        stage("x1", "in", "mid"),
        "cwire mid 0 0.02p",
        stage("x2", "mid", "out"),
        f"cload out 0 {STAGE_LOAD_PF}p",
        ".tran 1p 8n",
        f".meas tran slew_rise trig v(mid) val={0.2 * vdd} rise=1 targ v(mid) val={0.8 * vdd} rise=1",
        f".meas tran slew_fall trig v(mid) val={0.8 * vdd} fall=1 targ v(mid) val={0.2 * vdd} fall=1",
        f".meas tran delay_rise trig v(mid) val={0.5 * vdd} rise=1 targ v(out) val={0.5 * vdd} rise=1",
        f".meas tran delay_fall trig v(mid) val={0.5 * vdd} fall=1 targ v(out) val={0.5 * vdd} fall=1",
        ".end",
    ]) + "\n"
    text = run_deck(folder, "two_stage.sp", deck)
    values = ngspice.measures(text, ("slew_rise", "slew_fall", "delay_rise", "delay_fall"), "two_stage.sp")

    expected_rise = table_rise.at(values["slew_rise"] * 1e9, STAGE_LOAD_PF)
    expected_fall = table_fall.at(values["slew_fall"] * 1e9, STAGE_LOAD_PF)
    assert abs(expected_rise - expected_fall) / expected_rise > 2 * TOLERANCE
    assert values["delay_rise"] * 1e9 == pytest.approx(expected_rise, rel=TOLERANCE)
    assert values["delay_fall"] * 1e9 == pytest.approx(expected_fall, rel=TOLERANCE)


# helpers
def test_lef_area():
    assert char.lef_area(ROOT / "lef" / "odds_delay_1.lef", "odds_delay_1") == 9.072
    with pytest.raises(char.CharacteriseError):
        char.lef_area(CASES / "no_macro.lef", "odds_delay_1")
    with pytest.raises(char.CharacteriseError):
        char.lef_area(CASES / "absent.lef", "odds_delay_1")


def test_lef_area_macro_without_size():
    with pytest.raises(char.CharacteriseError):
        char.lef_area(CASES / "macro_without_size.lef", "odds_delay_1")


def test_ports():
    assert char.ports(extracted(), "odds_delay_1") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(char.CharacteriseError):
        char.ports(CASES / "no_subckt.spice", "odds_delay_1")
    with pytest.raises(char.CharacteriseError):
        char.ports(CASES / "absent.spice", "odds_delay_1")


def test_corners():
    assert [corner["name"] for corner in char.corners(ROOT / "signoff" / "odds.limits.toml")] == ["tt", "ss"]
    with pytest.raises(char.CharacteriseError):
        char.corners(CASES / "no_corner.toml")
    with pytest.raises(char.CharacteriseError, match="vdd"):
        char.corners(CASES / "corner_without_vdd.toml")


VALUES = dict(cell_rise=1e-10, cell_fall=2e-10, rise_transition=3e-10, fall_transition=4e-10,
              supply_rise=-5e-14, supply_fall=-1e-14, input_rise=-4e-15, input_fall=3e-15)


def figure_job(sense):
    return dict(corner={"vdd": 1.2}, slew=0.0966, load=0.05, arc=Arc("A", "Y", sense),
                leak_after_rise=2e-9, leak_after_fall=1e-9, deck="synthetic")


@pytest.mark.parametrize("sense, leak_rise, leak_fall", [("positive_unate", 2e-9, 1e-9),
                                                          ("negative_unate", 1e-9, 2e-9)])
def test_transient_figures(sense, leak_rise, leak_fall):
    window = (0.0966 / 0.6 + 1.0 + 40.0 * 0.05) * 1e-9
    figures = char.transient_figures(VALUES, figure_job(sense))
    assert figures["cell_rise"] == pytest.approx(0.1)
    assert figures["fall_transition"] == pytest.approx(0.4)
    assert figures["rise_power"] == pytest.approx((5e-14 * 1.2 - leak_rise * window - 0.05e-12 * 1.44) * 1e12)
    assert figures["fall_power"] == pytest.approx((1e-14 * 1.2 - leak_fall * window) * 1e12)
    assert figures["rise_capacitance"] == pytest.approx(4e-15 / 1.2 * 1e12)
    assert figures["fall_capacitance"] == pytest.approx(3e-15 / 1.2 * 1e12)


@pytest.mark.parametrize("name, value", [("cell_rise", 0.0), ("cell_fall", -1e-12), ("rise_transition", 0.0),
                                         ("fall_transition", -1e-12), ("input_rise", 1e-15), ("input_fall", 0.0)])
def test_transient_figures_refuse(name, value):
    with pytest.raises(char.CharacteriseError):
        char.transient_figures(dict(VALUES, **{name: value}), figure_job("positive_unate"))


# the test-supply stage: VDDT is a supply of its own, in every deck and every sum
def tdelay_job(**extra):
    cell = info("odds_tdelay_1")
    return dict(cell=cell, arc=cell.arcs[0], corner=tt_corner(), netlist="cells/odds_tdelay_1.spice",
                ports=["A", "Y", "VDD", "VSS", "VDDT"], pdk_root=PDK_ROOT, slew=0.0966, load=0.0234, **extra)


def test_second_supply_in_decks():
    deck = char.transient_deck(tdelay_job()).splitlines()
    assert "vvddt vddt 0 1.2" in deck
    assert any(line.startswith("xdut a y vdd vss vddt ") for line in deck)
    measured = [line.split()[2] for line in deck if line.startswith(".meas")]
    assert sorted(measured) == sorted(char.transient_measures(info("odds_tdelay_1")))
    leakage = char.leakage_deck(tdelay_job(state=(("A", 1),))).splitlines()
    assert "vvddt vddt 0 1.2" in leakage
    assert next(line for line in leakage if line.startswith("let supply")) == \
        "let supply = -i(vdd) * 1.2 - i(vvddt) * 1.2"
    assert "i(vvddt)" in next(line for line in leakage if line.startswith("let leakage"))
    # a cell on VDD alone keeps its decks as they were
    plain = dict(tdelay_job(), cell=info("odds_delay_1"), ports=["A", "Y", "VDD", "VSS"])
    assert "vddt" not in char.transient_deck(plain) and char.transient_measures(info("odds_delay_1")) == \
        char.TRANSIENT_MEASURES


def test_second_supply_energy():
    both = dict(VALUES, supply_rise_vddt=-2e-14, supply_fall_vddt=-3e-14)
    alone = char.transient_figures(VALUES, figure_job("positive_unate"))
    figures = char.transient_figures(both, figure_job("positive_unate"))
    assert figures["rise_power"] - alone["rise_power"] == pytest.approx(2e-14 * 1.2 * 1e12)
    assert figures["fall_power"] - alone["fall_power"] == pytest.approx(3e-14 * 1.2 * 1e12)


def test_second_supply_liberty_pins():
    assert char.power_pins(info("odds_tdelay_1")) == (("VDD", "primary_power"), ("VSS", "primary_ground"),
                                                      ("VDDT", "primary_power"))
    assert char.power_pins(info("odds_delay_1")) == (("VDD", "primary_power"), ("VSS", "primary_ground"))
    assert [info("odds_tdelay_1").power_of(pin) for pin in ("A", "Y")] == ["VDDT", "VDDT"]


# flip-flops
@pytest.mark.parametrize("widths", [(0.08, 0.11), (0.11, 0.08)])
def test_pulse_width_stores_either_level(widths):
    found = {("high", level): constraint.Limit(width, width - 0.005, 0.13, 0.14, 3)
             for level, width in enumerate(widths)}
    found.update({("low", level): constraint.Limit(0.05, 0.045, 0.13, 0.14, 3) for level in (0, 1)})
    # a reset pulse must clear with the clock low and with it high
    found.update({("clear", level): constraint.Limit(width + 0.03, width, 0.13, 0.14, 3)
                  for level, width in enumerate(widths)})
    assert char.pulse_width(found, "high") == 0.11
    assert char.pulse_width(found, "low") == 0.05
    assert char.pulse_width(found, "clear") == pytest.approx(0.14)


def test_jobs_and_tasks(tmp_path):
    def fail(folder):
        raise char.CharacteriseError("a task that fails")

    common = dict(pdk_root=PDK_ROOT, cell=info("odds_delay_1"), corner={"name": "tt"})
    jobs = [dict(common, name=k, weight=k, task=lambda folder, k=k: (k, os.path.basename(folder)))
            for k in range(5)]
    results = char.run_jobs(jobs, 2, str(tmp_path))
    assert sorted(result[0] for _, result in results) == list(range(5))
    assert {result[1] for _, result in results} <= {"worker0", "worker1"}
    with pytest.raises(char.CharacteriseError, match="fails"):
        char.run_jobs(jobs + [dict(common, weight=9, task=fail)], 2, str(tmp_path))


def test_flipflop_bench_ports():
    base = dict(cell=info("odds_sample_1"), netlist=str(SAMPLE), ports=char.ports(SAMPLE, "odds_sample_1"),
                pdk_root=PDK_ROOT)
    bench = char.flipflop_bench(base, tt_corner())
    assert (bench.clock, bench.data, bench.output, bench.inverted) == ("CLK", "D", "Q", "QN")
    jobs = char.flipflop_jobs(base, tt_corner())
    parts = [job["part"][0] for job in jobs]
    assert parts.count("grid") == 7 and parts.count("setup") == 16 and parts.count("pulse") == 4
    assert parts.count("leakage") == 1


TFF = ROOT / "cells" / "odds_tff_1.spice"


def toggle_base(cell=None):
    return dict(cell=cell or info("odds_tff_1"), netlist=str(TFF), ports=char.ports(TFF, "odds_tff_1"),
                pdk_root=PDK_ROOT)


def test_toggle_bench_ports():
    bench = char.flipflop_bench(toggle_base(), tt_corner())
    assert isinstance(bench, sequential.ToggleBench)
    assert (bench.clock, bench.reset, bench.output, bench.inverted) == ("CLK", "RN", "Q", "QN")
    jobs = char.flipflop_jobs(toggle_base(), tt_corner())
    parts = [job["part"][0] for job in jobs]
    assert parts.count("grid") == 7 and parts.count("recovery") == 16 and parts.count("pulse") == 4
    assert parts.count("leakage") == 1 and "setup" not in parts


@pytest.mark.parametrize("flipflop", [FlipFlop(data="", next_state="IQN"), FlipFlop(data="", clear="RN"),
                                      FlipFlop(next_state="IQN"), FlipFlop(clear="RN", edge="double")],
                         ids=["no_clear", "holds", "data_and_next_state", "unknown_edge"])
def test_flipflop_bench_refuses(flipflop):
    cell = dataclasses.replace(info("odds_tff_1"), flipflop=flipflop)
    with pytest.raises(char.CharacteriseError):
        char.flipflop_bench(toggle_base(cell), tt_corner())


# One figure of each kind that signoff only checks roughly or not at all, against a bench of
# its own: clock-to-Q of a grid point, and setup at one pair of slews, each by a hand-written
# transient of the committed schematic.
SAMPLE = ROOT / "cells" / "odds_sample_1.spice"
HAND_TOLERANCE = 0.02
# every (CLK, D, Q) state of the sampler without leakage
NO_LEAKAGE = {(c, d, q): 0.0 for c in (0, 1) for d in (0, 1) for q in (0, 1)}


def hand_deck(corner, clock_edges, data_edges, load, clock_ramp, data_ramp, stop, step_ps, cell="odds_sample_1",
              data="D"):
    """CLK and the data pin (D, or RN of the T flip-flop) from lists of (50 % time in ns, new level),
    Q and QN both loaded."""
    vdd = corner["vdd"]
    netlist = ROOT / "cells" / f"{cell}.spice"

    def pwl(edges, ramp):
        points, level = ["0 0"], 0
        for time, new in edges:
            points += [f"{time - ramp / 2:.6g}n {level * vdd}", f"{time + ramp / 2:.6g}n {new * vdd}"]
            level = new
        return "pwl(" + " ".join(points) + ")"

    order = char.ports(netlist, cell)
    nodes = {"CLK": "clk", data: "d", "Q": "q", "QN": "qn", "VDD": "vdd", "VSS": "0"}
    return [
        f"* {cell}, written apart from the characteriser",
        *ngspice.model_lines(corner["process"], PDK_ROOT),
        f".include '{netlist}'",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 {pwl(clock_edges, clock_ramp)}",
        f"vd d 0 {pwl(data_edges, data_ramp)}",
        f"x1 {' '.join(nodes[port] for port in order)} {cell}",
        f"cq q 0 {load}p",
        f"cqn qn 0 {load}p",
        f".tran 1p {stop}n 0 {step_ps}p",
    ]


def hand_values(text, names):
    """name = value lines of a log, None for a measurement that failed."""
    found = {}
    for name in names:
        for line in text.splitlines():
            words = line.lower().split()
            if words[:1] == [name]:
                found[name] = float(line.split("=")[1].split()[0])
            elif words[:3] == [".meas", "tran", name] and words[-1] == "failed!":
                found[name] = None
    assert set(found) == set(names), text[-2000:]
    return found


def sample_bench(corner):
    base = dict(cell=info("odds_sample_1"), netlist=str(SAMPLE), ports=char.ports(SAMPLE, "odds_sample_1"),
                pdk_root=PDK_ROOT)
    return char.flipflop_bench(base, corner)


def test_clock_to_q_against_hand_transient(tmp_path):
    corner, i, j = tt_corner(), 6, 6
    slew, load = lib.SLEWS_NS[i], lib.LOADS_PF[j]
    bench = sample_bench(corner)
    folder = tmp_path / "run"
    ngspice.prepare(str(folder), PDK_ROOT)
    text = bench.run(str(folder), "grid", bench.grid_deck(slew, load))
    figures = bench.grid_figures(ngspice.measures(text, bench.grid_measures(), "grid"), slew, load, NO_LEAKAGE,
                                 "grid")

    # Q takes 0, then 1 on the second rising clock, then 0 on the third
    vdd, ramp = corner["vdd"], slew / 0.6
    lines = hand_deck(corner, [(5, 1), (12, 0), (19, 1), (26, 0), (33, 1)], [(14.5, 1), (28.5, 0)], load,
                      ramp, ramp, 39, 10)
    lines += [f".meas tran q_rise trig v(clk) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} rise=1 td=15n",
              f".meas tran q_fall trig v(clk) val={vdd / 2} rise=3 targ v(q) val={vdd / 2} fall=1 td=29n", ".end"]
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    values = hand_values(ngspice.run(str(folder / "hand.sp"), str(folder)), ("q_rise", "q_fall"))
    rise, fall = figures[("Q", "cell_rise")], figures[("Q", "cell_fall")]
    # the edges differ by more than the tolerance twice over, so an exchanged pair shows
    assert abs(rise - fall) / rise > 2 * HAND_TOLERANCE
    assert values["q_rise"] * 1e9 == pytest.approx(rise, rel=HAND_TOLERANCE)
    assert values["q_fall"] * 1e9 == pytest.approx(fall, rel=HAND_TOLERANCE)


# the grid deck's energies against the same deck with a 1 ps maximum step, at the first slew and load
FINE_OPTIONS = ".option reltol=1e-6 method=gear"
FINE_STEP_PS = 1
ENERGY_TOLERANCE_PJ = 5e-5
SUM_FACTOR = 1.1


def grid_energies(bench, text, slew, load):
    # leakage is subtracted alike from both runs, so it is left out
    figures = bench.grid_figures(ngspice.measures(text, bench.grid_measures(), "grid"), slew, load, NO_LEAKAGE, "grid")
    return {key: value for key, value in figures.items() if key[1] in lib.POWER_TABLES}


def rise_plus_fall(energies):
    sums = {}
    for (pin, _, *when), value in energies.items():
        sums[(pin, *when)] = sums.get((pin, *when), 0.0) + value
    return sums


def test_sampler_energies_against_fine_run(tmp_path):
    netlist = extracted("odds_sample_1")
    base = dict(cell=info("odds_sample_1"), netlist=netlist, ports=char.ports(netlist, "odds_sample_1"),
                pdk_root=PDK_ROOT)
    bench = char.flipflop_bench(base, tt_corner())
    slew, load = lib.SLEWS_NS[0], lib.LOADS_PF[0]
    folder = tmp_path / "run"
    ngspice.prepare(str(folder), PDK_ROOT)
    grid = grid_energies(bench, bench.run(str(folder), "grid", bench.grid_deck(slew, load)), slew, load)
    fine = grid_energies(bench, bench.run(str(folder), "fine", bench.grid_deck(slew, load, FINE_OPTIONS, FINE_STEP_PS)),
                         slew, load)

    assert grid.keys() == fine.keys() and len(fine) == 12
    for key in fine:
        assert grid[key] == pytest.approx(fine[key], abs=ENERGY_TOLERANCE_PJ), key
    # D's rise and fall with the clock high nearly cancel, which is where the trapezoidal rule was a quarter off
    grid_sums, fine_sums = rise_plus_fall(grid), rise_plus_fall(fine)
    smallest = min(fine_sums, key=lambda key: abs(fine_sums[key]))
    assert smallest == ("D", "CLK") and abs(fine_sums[smallest]) < 1e-3
    for key, value in fine_sums.items():
        ratio = grid_sums[key] / value
        assert 1 / SUM_FACTOR <= ratio <= SUM_FACTOR, (key, grid_sums[key], value)


def test_setup_against_hand_transient(tmp_path):
    corner, data_slew, clock_slew = tt_corner(), lib.CONSTRAINT_SLEWS_NS[1], lib.CONSTRAINT_SLEWS_NS[0]
    bench = sample_bench(corner)
    folder = tmp_path / "run"
    ngspice.prepare(str(folder), PDK_ROOT)
    key = ("setup", "rise")
    ranges = {key: sequential.setup_ranges(data_slew, clock_slew)[key]}
    measure = bench.measure(str(folder), "setup", data_slew, clock_slew, lib.LOADS_PF[0])
    setup = constraint.find_all(measure, ranges, resolution=char.RESOLUTION_NS)[key].value
    assert setup > 0.05

    # three times: a clock takes 0, D rises offset before the next clock, and falls after it
    margin, vdd = 0.012, corner["vdd"]
    clock, data = [], []
    for k, offset in enumerate((1.0, setup + margin, setup - margin)):
        start = 4 * k
        clock += [(start + 1, 1), (start + 1.5, 0), (start + 3, 1), (start + 3.5, 0)]
        data += [(start + 3 - offset, 1), (start + 3.8, 0)]
    lines = hand_deck(corner, clock, data, lib.LOADS_PF[0], clock_slew / 0.6, data_slew / 0.6, 13, 2)
    lines += [f".meas tran d{k} trig v(clk) val={vdd / 2} rise={2 * k + 2} "
              f"targ v(q) val={vdd / 2} rise=1 td={4 * k + 2}n" for k in range(3)]
    lines.append(".end")
    (folder / "hand.sp").write_text("\n".join(lines) + "\n")
    values = hand_values(ngspice.run(str(folder / "hand.sp"), str(folder)), ("d0", "d1", "d2"))
    assert values["d0"] and values["d1"] <= 1.1 * values["d0"]
    # short of setup, the flip-flop is pushed out by more than a tenth, or never takes the 1
    assert values["d2"] is None or values["d2"] > 1.1 * values["d0"]


def synthetic_results(corner):
    """Every job result of odds_sample_1 at one corner, made up, with a value for each place."""
    bench = sample_bench(corner)
    job = dict(bench=bench)
    states = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    results = {("leakage",): (job, {state: {"leakage": 5e-10 + 1e-11 * k, "supply": 4e-10} for k, state in
                                    enumerate(states)})}
    for i, j in itertools.product(range(7), repeat=2):
        values = {name: 1e-10 + 1e-11 * i + 1e-12 * j for name in bench.grid_measures() if "_" in name
                  and not name.startswith(("supply", "input"))}
        for slot in range(2, len(sequential.GRID_EVENTS)):
            values[f"supply{slot}_vdd"] = -1e-14 * slot
            values[f"input{slot}"] = -3e-15 if sequential.GRID_EVENTS[slot][1] else 3e-15
        row = results.setdefault(("grid", i), (dict(deck=f"grid_{i}"), ""))
        results[("grid", i)] = (row[0], row[1] + "".join(f"{k}_{j} = {v}\n" for k, v in values.items()))
    codes = {key: 0.001 * k for k, key in enumerate(sequential.SETUP_KEYS)}
    for i, j in itertools.product(range(4), repeat=2):
        results[("setup", i, j)] = (job, {key: constraint.Limit(0.1 * i + 0.01 * j + code, 0, 0.13, 0.14, 3)
                                          for key, code in codes.items()})
    for j in range(4):
        results[("pulse", j)] = (job, {(kind, level): constraint.Limit(0.1 + 0.01 * j + 0.003 * level + (kind == "low")
                                                                       * 0.05, 0, 0.13, 0.14, 3)
                                       for kind, level in sequential.PULSE_KEYS})
    return {(corner["name"], "odds_sample_1", part): result for part, result in results.items()}


def test_flipflop_cell_assembly(tmp_path):
    corner = tt_corner()
    cell = char.flipflop_cell("odds_sample_1", corner, CASES, synthetic_results(corner))
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(lib.Library("odds_test", "tt", 1.2, 25, cells=[cell]), path)
    group = lib.find_group(lib.read_liberty(path), "cell", "odds_sample_1")
    assert lib.number(group, "area") == 54.432
    assert lib.register(group) == lib.Register("IQ", "IQN", "CLK", "D")
    # the data's slew is index_1 and the clock's index_2, in every constraint table
    for kind, key in (("setup_rising", ("setup", "rise")), ("hold_rising", ("hold", "fall"))):
        code = 0.001 * sequential.SETUP_KEYS.index(key)
        table = lib.read_table(group, "D", "CLK", f"{key[1]}_constraint", kind)
        assert table.values[2][1] == pytest.approx(0.21 + code) and table.values[1][2] == pytest.approx(0.12 + code)
    high = lib.read_table(group, "CLK", "CLK", "rise_constraint", "min_pulse_width")
    low = lib.read_table(group, "CLK", "CLK", "fall_constraint", "min_pulse_width")
    assert high.values[0] == pytest.approx((0.103, 0.113, 0.123, 0.133))
    assert low.values[0] == pytest.approx((0.153, 0.163, 0.173, 0.183))
    q = lib.read_table(group, "Q", "CLK", "cell_rise")
    assert q.values[3][5] == pytest.approx(0.1 + 0.03 + 0.005)
    leakage = {lib.attribute(g, "when"): lib.number(g, "value") for g in group.get_groups("leakage_power")}
    assert leakage["!CLK&!D&!Q&QN"] == pytest.approx(500) and leakage["CLK&D&Q&!QN"] == pytest.approx(570)
    same, differ = sample_bench(corner).clock_whens()
    assert lib.read_power(lib.find_group(group, "pin", "CLK"), "rise_power", when=differ).values[0] == (0,) * 7
    assert lib.read_power(lib.find_group(group, "pin", "CLK"), "fall_power", when=same).values[0][0] > 0


@pytest.mark.parametrize("line", [" .meas tran never when v(a)=2 rise=1 failed!",
                                  " meas tran never when v(a)=2 rise=1 failed!"])
def test_failed_measure_in_deck_and_control_block(line):
    # a .control block echoes the measure without its dot
    with pytest.raises(ngspice.SimulationError, match="measurement never failed"):
        ngspice.check(f"Circuit: * case\n{line}\n")


# T flip-flop
def test_recovery_and_removal_against_hand_transient(tmp_path):
    corner, reset_slew, clock_slew = tt_corner(), lib.CONSTRAINT_SLEWS_NS[1], lib.CONSTRAINT_SLEWS_NS[0]
    bench = char.flipflop_bench(toggle_base(), corner)
    folder = tmp_path / "run"
    ngspice.prepare(str(folder), PDK_ROOT)
    ranges = sequential.recovery_ranges(reset_slew, clock_slew)
    found = {}
    for key, pushout in ((sequential.RECOVERY_KEY, constraint.PUSHOUT), (sequential.REMOVAL_KEY, None)):
        measure = bench.measure(str(folder), key[0], reset_slew, clock_slew, lib.LOADS_PF[0])
        found[key] = constraint.find_all(measure, {key: ranges[key]}, pushout=pushout,
                                         resolution=char.RESOLUTION_NS)[key].value
    recovery, removal = found[sequential.RECOVERY_KEY], found[sequential.REMOVAL_KEY]
    assert recovery > 0.05 and recovery + removal > 0

    # three times: reset, then RN rises offset before the clock (recovery) or offset after it (removal)
    margin, vdd, ramps = 0.012, corner["vdd"], (clock_slew / 0.6, reset_slew / 0.6)
    for name, offsets in (("recovery", (1.0, recovery + margin, recovery - margin)),
                          ("removal", (1.0, removal + margin, removal - margin))):
        clock, reset, lines = [], [], []
        for k, offset in enumerate(offsets):
            start = 5 * k
            clock += [(start + 3, 1), (start + 4.5, 0)]
            reset += [(start + 3 - offset if name == "recovery" else start + 3 + offset, 1), (start + 5, 0)]
        deck = hand_deck(corner, clock, reset, lib.LOADS_PF[0], *ramps, 15, 2, "odds_tff_1", "RN")
        if name == "recovery":
            deck += [f".meas tran d{k} trig v(clk) val={vdd / 2} rise={k + 1} "
                     f"targ v(q) val={vdd / 2} rise=1 td={5 * k + 2}n" for k in range(3)]
        else:
            deck += [f".meas tran d{k} max v(q) from={5 * k + 2}n to={5 * k + 4.5}n" for k in range(3)]
        (folder / f"{name}.sp").write_text("\n".join(deck + [".end"]) + "\n")
        values = hand_values(ngspice.run(str(folder / f"{name}.sp"), str(folder)), ("d0", "d1", "d2"))
        if name == "recovery":
            assert values["d0"] and values["d1"] <= 1.1 * values["d0"]
            # short of recovery, the toggle is pushed out by more than a tenth, or never comes
            assert values["d2"] is None or values["d2"] > 1.1 * values["d0"]
        else:
            # Q holds its 0 within a tenth of the swing, and short of removal it moves further
            assert values["d0"] < 0.1 * vdd and values["d1"] < 0.1 * vdd
            assert values["d2"] > 0.1 * vdd


def toggle_results(corner):
    """Every job result of odds_tff_1 at one corner, made up, with a value for each place."""
    bench = char.flipflop_bench(toggle_base(), corner)
    job = dict(bench=bench)
    states = [state for *_, state in bench.state_steps()]
    results = {("leakage",): (job, {state: {"leakage": 5e-10 + 1e-11 * k, "supply": 4e-10} for k, state in
                                    enumerate(states)})}
    for i, j in itertools.product(range(7), repeat=2):
        values = {name: 1e-10 + 1e-11 * i + 1e-12 * j for name in bench.grid_measures()
                  if not name.startswith(("supply", "input"))}
        # the clear with the clock low is the slower on Q, the one with it high on QN
        values["q_clear13_cell_fall"] += 5e-11
        values["qn_clear6_cell_rise"] += 7e-11
        for slot in range(len(sequential.TOGGLE_EVENTS)):
            values[f"supply{slot}_vdd"] = -1e-14 * slot
            values[f"input{slot}"] = -3e-15 if sequential.TOGGLE_EVENTS[slot][1] else 3e-15
        row = results.setdefault(("grid", i), (dict(deck=f"grid_{i}"), ""))
        results[("grid", i)] = (row[0], row[1] + "".join(f"{k}_{j} = {v}\n" for k, v in values.items()))
    for i, j in itertools.product(range(4), repeat=2):
        results[("recovery", i, j)] = (job, {
            sequential.RECOVERY_KEY: constraint.Limit(0.1 * i + 0.01 * j, 0, 0.13, 0.14, 3),
            sequential.REMOVAL_KEY: constraint.Limit(-0.1 * i + 0.02 * j, 0, 2.0, 2.0, 3)})
    for j in range(4):
        results[("pulse", j)] = (job, {(kind, level): constraint.Limit(0.1 + 0.01 * j + 0.003 * level
                                                                       + 0.05 * (kind == "low")
                                                                       + 0.2 * (kind == "clear"), 0, 0.13, 0.14, 3)
                                       for kind, level in sequential.PULSE_KEYS + sequential.CLEAR_KEYS})
    return {(corner["name"], "odds_tff_1", part): result for part, result in results.items()}


def test_toggle_cell_assembly(tmp_path):
    corner = tt_corner()
    (tmp_path / "odds_tff_1.lef").write_text((CASES / "odds_sample_1.lef").read_text().replace("odds_sample_1",
                                                                                                "odds_tff_1"))
    cell = char.flipflop_cell("odds_tff_1", corner, str(tmp_path), toggle_results(corner))
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(lib.Library("odds_test", "tt", 1.2, 25, cells=[cell]), path)
    group = lib.find_group(lib.read_liberty(path), "cell", "odds_tff_1")
    assert lib.register(group) == lib.Register("IQ", "IQN", "CLK", "IQN", "!RN")
    assert [lib.group_name(pin) for pin in group.get_groups("pin")] == ["CLK", "RN", "Q", "QN"]

    # RN's slew is index_1 and the clock's index_2
    recovery = lib.read_table(group, "RN", "CLK", "rise_constraint", "recovery_rising")
    removal = lib.read_table(group, "RN", "CLK", "rise_constraint", "removal_rising")
    assert recovery.values[2][1] == pytest.approx(0.21) and recovery.values[1][2] == pytest.approx(0.12)
    assert removal.values[2][1] == pytest.approx(-0.18) and removal.values[1][2] == pytest.approx(-0.06)
    reset = lib.read_table(group, "RN", "RN", "fall_constraint", "min_pulse_width")
    assert reset.values[0] == pytest.approx((0.303, 0.313, 0.323, 0.333))
    high = lib.read_table(group, "CLK", "CLK", "rise_constraint", "min_pulse_width")
    low = lib.read_table(group, "CLK", "CLK", "fall_constraint", "min_pulse_width")
    assert high.values[0] == pytest.approx((0.103, 0.113, 0.123, 0.133))
    assert low.values[0] == pytest.approx((0.153, 0.163, 0.173, 0.183))

    # each clear arc takes its slower clock level
    q = lib.read_table(group, "Q", "RN", "cell_fall", "clear")
    qn = lib.read_table(group, "QN", "RN", "cell_rise", "preset")
    assert q.values[3][5] == pytest.approx(0.135 + 0.05) and qn.values[3][5] == pytest.approx(0.135 + 0.07)
    assert lib.read_table(group, "Q", "CLK", "cell_rise", "rising_edge").values[3][5] == pytest.approx(0.135)
    leakage = {lib.attribute(g, "when"): lib.number(g, "value") for g in group.get_groups("leakage_power")}
    assert len(leakage) == 6 and leakage["!CLK&RN&!Q&QN"] == pytest.approx(500)
    assert leakage["!CLK&!RN&!Q&QN"] == pytest.approx(550)
    pin = lib.find_group(group, "pin", "Q")
    assert lib.read_power(pin, "rise_power", related="RN").values[3] == (0,) * 7
    assert lib.read_power(pin, "fall_power", related="RN").values[3][0] > 0
    clock = lib.find_group(group, "pin", "CLK")
    assert lib.read_power(clock, "rise_power", when="RN").values[0] == (0,) * 7
    assert lib.read_power(lib.find_group(group, "pin", "RN"), "fall_power", when="CLK&!Q").values[0][0] > 0
