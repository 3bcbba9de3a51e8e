"""The droop detector's model views: its bench in the characteriser, Liberty and Verilog."""

import re
from pathlib import Path

import pytest

from odds import cellbench, characterise, ngspice
from odds import liberty as lib
from odds import sequential as seq
from odds import verilog
from odds.cells import info
from test_verilog import simulate

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PORTS = ["CLK", "CAL", "DET", "VDD", "VSS", "VDDT"]


def bench():
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    return seq.DetectorBench("odds_detector_8", "build/extracted/odds_detector_8.spice", PORTS, corner,
                             supplies=("VDD", "VDDT"))


# bench
def test_power_up_state():
    line = bench().initial_conditions()[0]
    levels = dict(re.findall(r"v\(xdut\.(\w+)\)=(\S+)", line))
    # calibrate stores Q low (s1 high) and detect stores Q high (s1 low)
    assert levels == {"xcalibrate_s1": "1.2", "xcalibrate_s2": "0", "xcalibrate_sf": "1.2",
                      "xdetect_s1": "0", "xdetect_s2": "1.2", "xdetect_sf": "0"}


def test_grid_slots():
    slots = bench().grid_slots(0.3294, 0.0648)
    assert [state for *_, state in slots] == [(1, 1), (0, 1), (1, 1), (0, 1)]
    assert [pin for _, _, pin, _, _ in slots] == ["CLK"] * 4
    for (start, length, *_), (following, *_) in zip(slots, slots[1:]):
        assert following == pytest.approx(start + length)
    assert slots[0][1] - slots[2][1] == pytest.approx(40.0 * 0.0648)
    assert slots[2][1] == pytest.approx(seq.ramp(0.3294) + seq.DetectorBench.QUIET_NS)


def test_grid_deck_measures_every_slot():
    deck = bench().grid_deck(0.3294, 0.0648)
    lines = deck.splitlines()
    names = [line.split()[2] for line in lines if line.startswith(".meas")]
    assert sorted(names) == sorted(bench().grid_measures())
    assert "vvddt vddt 0 1.2" in lines and "cout cal 0 0.0648p" in lines and "coutn det 0 0.0648p" in lines
    assert sum(line.startswith(".ic ") for line in lines) == 1
    # the arcs are timed in the first slot, CAL rising and DET falling
    assert any(line.startswith(".meas tran cal_cell_rise trig v(clk)") and "rise=1" in line.split("targ")[1]
               for line in lines)
    assert any(line.startswith(".meas tran det_cell_fall trig v(clk)") and "fall=1" in line.split("targ")[1]
               for line in lines)


def test_missing_port_refused():
    detector = bench()
    detector.ports = ["CLK", "CAL", "VDD", "VSS", "VDDT"]
    with pytest.raises(seq.SequentialError, match="DET"):
        detector.grid_deck(0.3294, 0.0648)


GRID_VALUES = dict(cal_cell_rise=6.4e-10, cal_rise_transition=1.1e-10, det_cell_fall=5.5e-10,
                   det_fall_transition=0.9e-10)


def grid_values(**changes):
    values = dict(GRID_VALUES)
    for slot, (_, level, _) in enumerate(seq.DETECTOR_EVENTS):
        values[f"supply{slot}_vdd"] = -(slot + 1) * 1e-14
        values[f"supply{slot}_vddt"] = -(slot + 1) * 1e-15
        values[f"input{slot}"] = -8e-15 if level else 7e-15
    values.update(changes)
    return values


LEAKAGE = {(0, 0): 1e-9, (1, 1): 2e-9, (0, 1): 3e-9}


def test_grid_figures():
    detector, slew, load = bench(), 0.3294, 0.0648
    figures = detector.grid_figures(grid_values(), slew, load, LEAKAGE, "synthetic")
    slots = detector.grid_slots(slew, load)

    def energy(slot, rising_load=False):
        _, length, _, _, state = slots[slot]
        joules = (slot + 1) * 1.1e-14 * VDD - LEAKAGE[state] * length * 1e-9
        return (joules - (load * 1e-12 * VDD**2 if rising_load else 0)) * 1e12

    assert figures[("CAL", "cell_rise")] == pytest.approx(0.64)
    assert figures[("DET", "fall_transition")] == pytest.approx(0.09)
    assert ("CAL", "cell_fall") not in figures and ("DET", "cell_rise") not in figures
    # the first rising clock switches both outputs; each carries half, less CAL's load
    assert figures[("CAL", "rise_power")] == pytest.approx(energy(0, True) / 2)
    assert figures[("DET", "fall_power")] == pytest.approx(energy(0, True) / 2)
    assert figures[("CLK", "rise_power", "CAL&!DET")] == pytest.approx(energy(2))
    assert figures[("CLK", "fall_power", "CAL&!DET")] == pytest.approx((energy(1) + energy(3)) / 2)
    assert figures[("CLK", "rise_power", "!CAL&DET")] == 0
    assert figures[("CLK", "rise_capacitance")] == pytest.approx(8e-15 / VDD * 1e12)
    assert figures[("CLK", "fall_capacitance")] == pytest.approx(7e-15 / VDD * 1e12)


@pytest.mark.parametrize("name, value", [("cal_cell_rise", 0.0), ("det_fall_transition", -1e-12),
                                         ("input0", 1e-15), ("input1", -1e-15)])
def test_grid_figures_refuse(name, value):
    with pytest.raises(seq.SequentialError):
        bench().grid_figures(grid_values(**{name: value}), 0.3294, 0.0648, LEAKAGE, "synthetic")


def test_grid_figures_missing_measure():
    values = grid_values()
    del values["supply2_vddt"]
    with pytest.raises(KeyError):
        bench().grid_figures(values, 0.3294, 0.0648, LEAKAGE, "synthetic")


def test_states_and_whens():
    steps = seq.DetectorBench.state_steps()
    assert [state for *_, state in steps] == [(0, 0), (1, 1), (0, 1)]
    assert len({state for *_, state in steps}) == seq.DetectorBench.STATES
    assert bench().when((0, 0)) == "!CLK&!CAL&DET"
    assert bench().when((1, 1)) == "CLK&CAL&!DET"
    assert bench().passive_whens("CLK") == ["CAL&!DET", "!CAL&DET"]


def test_state_deck_starts_at_power_up():
    text, marks = bench().state_deck("states")
    assert [state for state, _ in marks] == [(0, 0), (1, 1), (0, 1)]
    assert sum(line.startswith(".ic ") for line in text.splitlines()) == 1
    # the clock stays low while the power-up state is held
    source = next(line for line in text.splitlines() if line.startswith("vclk "))
    times = [float(time[:-1]) for time in re.findall(r"(\S+n) \S+", source.split("pwl(")[1])]
    levels = [float(level) for level in re.findall(r"\S+n (\S+)", source.split("pwl(")[1].rstrip(")"))]
    assert all(level == 0 for time, level in zip(times, levels) if time <= marks[0][1])


# characteriser
def test_block_grid():
    assert characterise.grid_points(info("odds_detector_8")) == [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)]
    assert len(characterise.grid_points(info("odds_sample_1"))) == 49
    assert lib.BLOCK_SLEWS_NS == (lib.SLEWS_NS[0], lib.SLEWS_NS[3], lib.SLEWS_NS[6])
    assert lib.BLOCK_LOADS_PF[0] == lib.LOADS_PF[0] and lib.BLOCK_LOADS_PF[-1] == lib.LOADS_PF[-1]


def test_detector_bench_from_catalog():
    base = dict(cell=info("odds_detector_8"), netlist="x.spice", ports=PORTS, pdk_root=None)
    corner = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25}
    found = characterise.flipflop_bench(base, corner)
    assert isinstance(found, seq.DetectorBench)
    assert (found.output, found.inverted, found.supplies) == ("CAL", "DET", ("VDD", "VDDT"))


# Liberty
def three(value):
    return lib.Table(lib.BLOCK_SLEWS_NS, lib.BLOCK_LOADS_PF,
                     tuple(tuple(value + 0.1 * i + 0.01 * j for j in range(3)) for i in range(3)))


def passive(value):
    return lib.Table(lib.BLOCK_SLEWS_NS, None, ((value, value, value + 0.01),))


def detector_library(cal_tables=None, cal_power=None):
    clock = lib.Pin("CLK", "input", 0.007, 0.007, 0.007, clock=True,
                    passive=[lib.Power({"rise_power": passive(0.15), "fall_power": passive(0.16)}, "CAL&!DET")])
    cal = lib.Pin("CAL", "output", function="IQ", timings=[
        lib.Timing("CLK", "non_unate", cal_tables or {"cell_rise": three(0.6), "rise_transition": three(0.03)},
                   "rising_edge", edges=("rise",))],
        power={"CLK": cal_power or {"rise_power": three(0.1)}})
    det = lib.Pin("DET", "output", function="IQN", timings=[
        lib.Timing("CLK", "non_unate", {"cell_fall": three(0.5), "fall_transition": three(0.02)}, "rising_edge",
                   edges=("fall",))],
        power={"CLK": {"fall_power": three(0.1)}})
    cell = lib.Cell("odds_detector_8", 246.7584, pins=[clock, cal, det], leakage=[("!CLK&CAL&!DET", 2600.0)],
                    power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground"), ("VDDT", "primary_power")),
                    register=lib.Register("IQ", "IQN", "CLK", "1"))
    return lib.Library("odds_test", "tt", 1.2, 25, cells=[cell], generator="test")


def test_liberty_round_trip(tmp_path):
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(detector_library(), path)
    text = path.read_text()
    for template in lib.BLOCK_TEMPLATES.values():
        assert f"({template})" in text
    assert "voltage_map (VDDT, 1.2);" in text
    cell = lib.find_group(lib.read_liberty(path), "cell", "odds_detector_8")
    assert lib.register(cell) == lib.Register("IQ", "IQN", "CLK", "1")
    rise = lib.read_table(cell, "CAL", "CLK", "cell_rise", "rising_edge")
    assert rise.index_1 == lib.BLOCK_SLEWS_NS and rise.index_2 == lib.BLOCK_LOADS_PF
    assert rise.values[2][1] == pytest.approx(0.81)
    # each output has only the edge that it makes
    for pin, absent in (("CAL", "cell_fall"), ("DET", "cell_rise"), ("CAL", "fall_transition")):
        with pytest.raises(lib.LibertyError):
            lib.read_table(cell, pin, "CLK", absent, "rising_edge")
    cal = lib.find_group(cell, "pin", "CAL")
    assert lib.read_power(cal, "rise_power", "CLK").values[0][0] == pytest.approx(0.1)
    with pytest.raises(lib.LibertyError):
        lib.read_power(cal, "fall_power", "CLK")


def test_kit_grid_keeps_its_templates(tmp_path):
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(detector_library(), path)
    assert "TIMING_DELAY_7x7ds1" in path.read_text()
    assert lib.BLOCK_TEMPLATES[lib.DELAY_TEMPLATE] != lib.DELAY_TEMPLATE


@pytest.mark.parametrize("tables", [
    {"cell_rise": three(0.6)},
    {"cell_rise": three(0.6), "rise_transition": three(0.03), "cell_fall": three(0.5)},
    {"cell_fall": three(0.5), "fall_transition": three(0.02)},
], ids=["no_transition", "other_edge_too", "wrong_edge"])
def test_garbled_one_edge_arc_writes_nothing(tmp_path, tables):
    path = tmp_path / "odds_test.lib"
    with pytest.raises(lib.LibertyError):
        lib.write_liberty(detector_library(cal_tables=tables), path)
    assert not path.exists()


@pytest.mark.parametrize("power", [{"fall_power": three(0.1)}, {"rise_power": three(0.1), "fall_power": three(0.1)}],
                         ids=["wrong_edge", "both"])
def test_garbled_one_edge_power_writes_nothing(tmp_path, power):
    path = tmp_path / "odds_test.lib"
    with pytest.raises(lib.LibertyError):
        lib.write_liberty(detector_library(cal_power=power), path)
    assert not path.exists()


# Verilog
def test_model(tmp_path):
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(detector_library(), path)
    lines = verilog.model(lib.read_liberty(path), "odds_test.lib", "odds_detector_8").splitlines()
    assert "module odds_detector_8 (CAL, DET, CLK);" in lines
    assert "  initial IQ = 1'b0;" in lines and "  always @(posedge CLK) IQ <= 1'b1;" in lines
    assert "  assign CAL = IQ;" in lines and "  assign DET = ~IQ;" in lines
    slew, load = lib.SLEWS_NS[verilog.SPECIFY_SLEW_INDEX], lib.LOADS_PF[verilog.SPECIFY_LOAD_INDEX]
    rise, fall = three(0.6).at(slew, load), three(0.5).at(slew, load)
    assert f"    (posedge CLK => (CAL : 1'b1)) = {rise:.3f};" in lines
    assert f"    (posedge CLK => (DET : 1'b0)) = {fall:.3f};" in lines
    assert not any("$width" in line or "$setuphold" in line for line in lines)


def test_model_against_catalog(tmp_path):
    library = detector_library()
    library.cells[0].register = lib.Register("IQ", "IQN", "CLK", "0")
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(library, path)
    with pytest.raises(verilog.VerilogError, match="catalog"):
        verilog.model(lib.read_liberty(path), "odds_test.lib", "odds_detector_8")


def test_model_simulates(tmp_path):
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(detector_library(), path)
    (tmp_path / "odds_detector_8.v").write_text(verilog.model(lib.read_liberty(path), "odds_test.lib",
                                                              "odds_detector_8"))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg CLK = 0;",
        "  wire CAL, DET;",
        "  odds_detector_8 dut (.CAL(CAL), .DET(DET), .CLK(CLK));",
        "  initial begin",
        '    #1 $display("%b%b", CAL, DET);',
        '    CLK = 1; #2 $display("%b%b", CAL, DET);',
        '    CLK = 0; #2 $display("%b%b", CAL, DET);',
        '    CLK = 1; #2 $display("%b%b", CAL, DET);',
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n")
    run = simulate(tmp_path, "odds_detector_8")
    # power-up, then taken on the first rising clock and kept
    assert re.findall(r"^[01x]{2}$", run.stdout, re.MULTILINE) == ["01", "10", "10", "10"]


def test_block_area_keeps_its_digits(tmp_path):
    path = tmp_path / "odds_test.lib"
    lib.write_liberty(detector_library(), path)
    assert "    area : 246.7584;" in path.read_text().splitlines()


# The arcs check notes that it cannot show CAL's and DET's own energies, since no input sequence
# makes either output switch both ways. Their sum at the first grid point is held here to a
# deck of its own: the detector from power-up, one rising clock, a longer window than the grid's,
# ngspice's default integration, and the supplies' charge less leakage and CAL's CV^2.
ENERGY_AGREEMENT = 0.03


def first_edge_energy(tmp_path, corner_name="tt"):
    limits = {entry["name"]: entry for entry in characterise.corners(ROOT / "signoff" / "odds.limits.toml")}
    corner = limits[corner_name]
    vdd, slew_ns, load_pf = corner["vdd"], lib.BLOCK_SLEWS_NS[0], lib.BLOCK_LOADS_PF[0]
    netlist = ROOT / "build" / "extracted" / "odds_detector_8.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make first")
    header = cellbench.header(str(tmp_path / "header.spice"), corner["process"], corner["temp"])
    ngspice.prepare(str(tmp_path))
    start, window = 0.5e-9, 4.0e-9
    ramp = slew_ns / 0.6 * 1e-9
    stored = {"xcalibrate": {"s1": 1, "s2": 0, "sf": 1}, "xdetect": {"s1": 0, "s2": 1, "sf": 0}}
    deck = tmp_path / "first_edge.sp"
    deck.write_text("\n".join([
        "* odds_detector_8 from power-up, one rising clock",
        f".include '{header}'",
        f".include '{netlist}'",
        f"vdd vdd 0 {vdd}",
        f"vddt vddt 0 {vdd}",
        "vss vss 0 0",
        f"vclk clk 0 pwl(0 0 {start} 0 {start + ramp:.6g} {vdd})",
        "xdut clk cal det vdd vss vddt odds_detector_8",
        f"ccal cal 0 {load_pf}p",
        f"cdet det 0 {load_pf}p",
        ".ic " + " ".join(f"v(xdut.{sampler}_{net})={level * vdd}" for sampler, nets in stored.items()
                          for net, level in nets.items()),
        f".tran 1p {start + window + 10e-12:.6g}",
        f".meas tran charge integ i(vdd) from={start} to={start + window:.6g}",
        f".meas tran charge_test integ i(vddt) from={start} to={start + window:.6g}",
        f".meas tran cal_end find v(cal) at={start + window:.6g}",
        f".meas tran det_end find v(det) at={start + window:.6g}",
        ".end",
    ]) + "\n")
    values = ngspice.measures(ngspice.run(str(deck), str(tmp_path)), ("charge", "charge_test", "cal_end", "det_end"))
    assert values["cal_end"] > 0.9 * vdd and values["det_end"] < 0.1 * vdd, values

    group = lib.find_group(lib.read_liberty(ROOT / "lib" / f"{lib.corner_name(corner)}.lib"), "cell", "odds_detector_8")
    leakage = next(lib.number(entry, "value") for entry in group.get_groups("leakage_power")
                   if lib.attribute(entry, "when") == "CLK&CAL&!DET") * 1e-12
    joules = -(values["charge"] + values["charge_test"]) * vdd - leakage * window - load_pf * 1e-12 * vdd**2
    table = sum(lib.read_power(lib.find_group(group, "pin", pin), name, "CLK").values[0][0]
                for pin, name in (("CAL", "rise_power"), ("DET", "fall_power")))
    return joules * 1e12, table


def test_first_edge_energy_against_a_deck_of_its_own(tmp_path):
    deck, table = first_edge_energy(tmp_path)
    assert deck == pytest.approx(table, rel=ENERGY_AGREEMENT)

    # the clock's own rising energy with CAL high is about a fifth lower, and half or twice the sum is far off
    group = lib.find_group(lib.read_liberty(ROOT / "lib" / "odds_tt_1p20V_25C.lib"), "cell", "odds_detector_8")
    passive = lib.read_power(lib.find_group(group, "pin", "CLK"), "rise_power", when="CAL&!DET").values[0][0]
    for wrong in (passive, table / 2, table * 2):
        assert deck != pytest.approx(wrong, rel=ENERGY_AGREEMENT)
