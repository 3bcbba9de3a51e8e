import re
import subprocess
from pathlib import Path

import pytest

from odds import liberty as lib
from odds import verilog

ROOT = Path(__file__).resolve().parent.parent
TT_LIB = "lib/odds_tt_1p20V_25C.lib"


@pytest.fixture(scope="module")
def tt_library():
    return lib.read_liberty(ROOT / TT_LIB)


@pytest.mark.parametrize("function, expected", [
    ("A", "A"),
    ("!A", "~A"),
    ("A&B", "(A & B)"),
    ("A B", "(A & B)"),
    ("A|B", "(A | B)"),
    ("A^!B", "(A ^ ~B)"),
    ("A (B+C)", "(A & (B | C))"),
    ("A^B&C", "((A ^ B) & C)"),
    ("A|B C", "(A | (B & C))"),
])
def test_expression(function, expected):
    assert verilog.expression(function) == expected


@pytest.mark.parametrize("function", [
    "A'",
    "(A+B)'",
    "A $ B",
    "",
    "A &",
    "(A",
    "A)",
    "A ^ | B",
    "A !",
])
def test_expression_refuses(function):
    with pytest.raises(verilog.VerilogError):
        verilog.expression(function)


def test_specify_delays(tt_library):
    cell = lib.find_group(tt_library, "cell", "odds_delay_1")
    rise = lib.read_table(cell, "Y", "A", "cell_rise").values[verilog.SPECIFY_SLEW_INDEX][verilog.SPECIFY_LOAD_INDEX]
    fall = lib.read_table(cell, "Y", "A", "cell_fall").values[verilog.SPECIFY_SLEW_INDEX][verilog.SPECIFY_LOAD_INDEX]
    assert round(rise, 3) != round(fall, 3)

    text = verilog.model(tt_library, TT_LIB, "odds_delay_1")
    found = re.findall(r"^\s*\(A \+=> Y\) = \(([\d.]+), ([\d.]+)\);$", text, re.MULTILINE)
    assert found == [(f"{rise:.3f}", f"{fall:.3f}")]


def test_committed_models(tt_library):
    models = sorted((ROOT / "verilog").glob("*.v"))
    assert models
    for path in models:
        assert path.read_text() == verilog.model(tt_library, TT_LIB, path.stem), path.name


@pytest.mark.parametrize("name", ["odds_delay_1", "odds_endtap"])
def test_cell_missing_from_liberty(tmp_path, name):
    path = tmp_path / "empty.lib"
    lib.write_liberty(lib.Library("odds_empty", "tt", 1.2, 25), path)
    with pytest.raises(lib.LibertyError):
        verilog.model(lib.read_liberty(path), str(path), name)


# flip-flop
SEVEN = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


def delays(offset):
    return lib.Table(SEVEN, LOADS, tuple(tuple(offset + 0.01 * i + 0.001 * j for j in range(7)) for i in range(7)))


def constraint(offset):
    index = lib.CONSTRAINT_SLEWS_NS
    return lib.Table(index, index, tuple(tuple(offset + 0.1 * i + 0.01 * j for j in range(4)) for i in range(4)))


def flipflop_liberty(path, register=lib.Register("IQ", "IQN", "CLK", "D")):
    clock = clock_pin()
    data = lib.Pin("D", "input", 0.005, 0.0049, 0.0051, timings=[
        lib.Timing("CLK", None, {"rise_constraint": constraint(0.03), "fall_constraint": constraint(0.004)},
                   "hold_rising"),
        lib.Timing("CLK", None, {"rise_constraint": constraint(0.001), "fall_constraint": constraint(0.021)},
                   "setup_rising")])
    outputs = []
    for pin, state, offset in (("Q", "IQ", 0.2), ("QN", "IQN", 0.25)):
        tables = {"cell_rise": delays(offset), "cell_fall": delays(offset + 0.02),
                  "rise_transition": delays(0.05), "fall_transition": delays(0.04)}
        timing = lib.Timing("CLK", "non_unate", tables, "rising_edge")
        outputs.append(lib.Pin(pin, "output", function=state, timings=[timing]))
    cell = lib.Cell("odds_sample_1", 54.432, pins=[clock, data, *outputs], register=register,
                    power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground")))
    lib.write_liberty(lib.Library("odds_test", "tt", 1.2, 25, cells=[cell]), path)
    return lib.read_liberty(path)


def test_flipflop_model(tmp_path):
    library = flipflop_liberty(tmp_path / "flop.lib")
    text = verilog.model(library, "flop.lib", "odds_sample_1")
    assert "module odds_sample_1 (Q, QN, CLK, D);" in text
    assert "  initial IQ = 1'b0;" in text.splitlines()
    assert "  always @(posedge CLK) IQ <= D;" in text.splitlines()
    assert "  assign QN = ~IQ;" in text.splitlines() and "  assign Q = IQ;" in text.splitlines()

    # the delays sit at the kit's second slew and load, rise and fall apart
    i, j = verilog.SPECIFY_SLEW_INDEX, verilog.SPECIFY_LOAD_INDEX
    q_rise, q_fall = 0.2 + 0.01 * i + 0.001 * j, 0.22 + 0.01 * i + 0.001 * j
    assert f"    (posedge CLK => (Q : D)) = ({q_rise:.3f}, {q_fall:.3f});" in text.splitlines()
    assert f"    (posedge CLK => (QN : D)) = ({q_rise + 0.05:.3f}, {q_fall + 0.05:.3f});" in text.splitlines()

    # the limits are read at that slew on both axes of the constraint tables
    slew = SEVEN[i]
    share = (slew - lib.CONSTRAINT_SLEWS_NS[0]) / (lib.CONSTRAINT_SLEWS_NS[1] - lib.CONSTRAINT_SLEWS_NS[0])
    step = 0.1 * share + 0.01 * share
    found = re.findall(r"^\s*\$setuphold\(posedge CLK, (posedge|negedge) D, ([-\d.]+), ([-\d.]+)\);$", text,
                       re.MULTILINE)
    assert found == [("posedge", f"{0.001 + step:.3f}", f"{0.03 + step:.3f}"),
                     ("negedge", f"{0.021 + step:.3f}", f"{0.004 + step:.3f}")]
    widths = re.findall(r"^\s*\$width\((posedge|negedge) CLK, ([\d.]+)\);$", text, re.MULTILINE)
    assert widths == [("posedge", f"{0.1 + 0.2 * share:.3f}"), ("negedge", f"{0.07 + 0.2 * share:.3f}")]


def simulate(folder, cell):
    """Compile bench.v with the cell's model in Icarus and run it; the run's result."""
    compiled = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", f"{cell}.v"], cwd=folder,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run


def test_flipflop_model_simulates(tmp_path):
    library = flipflop_liberty(tmp_path / "flop.lib")
    (tmp_path / "odds_sample_1.v").write_text(verilog.model(library, "flop.lib", "odds_sample_1"))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg CLK = 0, D = 0;",
        "  wire Q, QN;",
        "  odds_sample_1 dut (.Q(Q), .QN(QN), .CLK(CLK), .D(D));",
        "  initial begin",
        '    #1 $display("%b%b", Q, QN);',
        '    D = 1; #5 $display("%b%b", Q, QN);',
        '    CLK = 1; #5 $display("%b%b", Q, QN);',
        '    D = 0; #5 $display("%b%b", Q, QN);',
        '    CLK = 0; #5 $display("%b%b", Q, QN);',
        '    CLK = 1; #5 $display("%b%b", Q, QN);',
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n")
    run = simulate(tmp_path, "odds_sample_1")
    # power-up 0; D alone changes nothing; the rising clock takes D; the falling one nothing
    assert re.findall(r"^[01x]{2}$", run.stdout, re.MULTILINE) == ["01", "01", "10", "10", "10", "01"]


def test_flipflop_model_against_catalog(tmp_path):
    library = flipflop_liberty(tmp_path / "flop.lib", lib.Register("IQ", "IQN", "CLK", "!D"))
    with pytest.raises(verilog.VerilogError, match="next state"):
        verilog.model(library, "flop.lib", "odds_sample_1")


def test_flipflop_without_ff_group(tmp_path):
    library = flipflop_liberty(tmp_path / "flop.lib", None)
    with pytest.raises(lib.LibertyError):
        verilog.model(library, "flop.lib", "odds_sample_1")


# T flip-flop with an active-low clear
def clock_pin():
    """CLK of a flip-flop: its capacitances and its high and low pulse widths."""
    index = lib.CONSTRAINT_SLEWS_NS
    return lib.Pin("CLK", "input", 0.0037, 0.0036, 0.0038, clock=True, timings=[lib.Timing("CLK", None, {
        "rise_constraint": lib.Table(index, None, ((0.1, 0.3, 0.5, 0.7),)),
        "fall_constraint": lib.Table(index, None, ((0.07, 0.27, 0.47, 0.67),))}, "min_pulse_width")])


def clearing_outputs(clock_kind):
    """Q and QN of a flip-flop that RN clears: clock arcs of clock_kind, Q's clear and QN's preset."""
    outputs = []
    for pin, state, offset, sense, kind, edge in (("Q", "IQ", 0.2, "positive_unate", "clear", "fall"),
                                                  ("QN", "IQN", 0.25, "negative_unate", "preset", "rise")):
        tables = {"cell_rise": delays(offset), "cell_fall": delays(offset + 0.02),
                  "rise_transition": delays(0.05), "fall_transition": delays(0.04)}
        clear = {f"cell_{edge}": delays(offset + 0.1), f"{edge}_transition": delays(0.06)}
        outputs.append(lib.Pin(pin, "output", function=state, timings=[
            lib.Timing("CLK", "non_unate", tables, clock_kind), lib.Timing("RN", sense, clear, kind)]))
    return outputs


def toggle_liberty(path, register=lib.Register("IQ", "IQN", "CLK", "IQN", "!RN"), recovery=True):
    index = lib.CONSTRAINT_SLEWS_NS
    clock = clock_pin()
    timings = [lib.Timing("RN", None, {"fall_constraint": lib.Table(index, None, ((0.12, 0.32, 0.52, 0.72),))},
                          "min_pulse_width")]
    if recovery:
        timings = [lib.Timing("CLK", None, {"rise_constraint": constraint(0.03)}, "recovery_rising"),
                   lib.Timing("CLK", None, {"rise_constraint": constraint(-0.05)}, "removal_rising")] + timings
    reset = lib.Pin("RN", "input", 0.0054, 0.0053, 0.0055, timings=timings)
    outputs = clearing_outputs("rising_edge")
    cell = lib.Cell("odds_tff_1", 61.6896, pins=[clock, reset, *outputs], register=register,
                    power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground")))
    lib.write_liberty(lib.Library("odds_test", "tt", 1.2, 25, cells=[cell]), path)
    return lib.read_liberty(path)


def test_toggle_model(tmp_path):
    text = verilog.model(toggle_liberty(tmp_path / "tff.lib"), "tff.lib", "odds_tff_1")
    lines = text.splitlines()
    assert "module odds_tff_1 (Q, QN, CLK, RN);" in lines
    assert "  always @(posedge CLK or negedge RN)" in lines
    assert "    if (!RN) IQ <= 1'b0;" in lines and "    else IQ <= ~IQ;" in lines
    assert not any("initial" in line for line in lines)

    i, j = verilog.SPECIFY_SLEW_INDEX, verilog.SPECIFY_LOAD_INDEX
    point = 0.01 * i + 0.001 * j
    assert f"    (posedge CLK => (Q : QN)) = ({0.2 + point:.3f}, {0.22 + point:.3f});" in lines
    assert f"    (posedge CLK => (QN : Q)) = ({0.25 + point:.3f}, {0.27 + point:.3f});" in lines
    # the clear's falling delay on Q, the preset's rising one on QN
    assert f"    (negedge RN => (Q : 1'b0)) = {0.3 + point:.3f};" in lines
    assert f"    (negedge RN => (QN : 1'b1)) = {0.35 + point:.3f};" in lines

    slew = SEVEN[i]
    share = (slew - lib.CONSTRAINT_SLEWS_NS[0]) / (lib.CONSTRAINT_SLEWS_NS[1] - lib.CONSTRAINT_SLEWS_NS[0])
    step = 0.1 * share + 0.01 * share
    assert f"    $recrem(posedge RN, posedge CLK, {0.03 + step:.3f}, {-0.05 + step:.3f});" in lines
    assert f"    $width(negedge RN, {0.12 + 0.2 * share:.3f});" in lines
    assert f"    $width(posedge CLK, {0.1 + 0.2 * share:.3f});" in lines
    assert not any("$setuphold" in line for line in lines)


def test_toggle_model_simulates(tmp_path):
    library = toggle_liberty(tmp_path / "tff.lib")
    (tmp_path / "odds_tff_1.v").write_text(verilog.model(library, "tff.lib", "odds_tff_1"))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg CLK = 0, RN = 1;",
        "  wire Q, QN;",
        "  odds_tff_1 dut (.Q(Q), .QN(QN), .CLK(CLK), .RN(RN));",
        "  initial begin",
        '    #1 $display("%b%b", Q, QN);',
        '    RN = 0; #5 $display("%b%b", Q, QN);',
        '    CLK = 1; #5 $display("%b%b", Q, QN);',
        '    CLK = 0; #5 RN = 1; #5 $display("%b%b", Q, QN);',
        '    CLK = 1; #5 $display("%b%b", Q, QN);',
        '    CLK = 0; #5 $display("%b%b", Q, QN);',
        '    CLK = 1; #5 $display("%b%b", Q, QN);',
        '    CLK = 0; #5 CLK = 1; #5 $display("%b%b", Q, QN);',
        '    RN = 0; #5 $display("%b%b", Q, QN);',
        '    RN = 1; #5 CLK = 0; #5 CLK = 1; #5 $display("%b%b", Q, QN);',
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n")
    run = simulate(tmp_path, "odds_tff_1")
    # unknown until the reset; a clock in reset changes nothing; then a toggle on every rising clock
    # and none on a falling one; the reset clears with the clock high, and the next clock toggles again
    assert re.findall(r"^[01x]{2}$", run.stdout, re.MULTILINE) == ["xx", "01", "01", "01", "10", "10", "01", "10",
                                                                   "01", "10"]


@pytest.mark.parametrize("register", [lib.Register("IQ", "IQN", "CLK", "IQN", "RN"),
                                      lib.Register("IQ", "IQN", "CLK", "IQN"),
                                      lib.Register("IQ", "IQN", "CLK", "IQ", "!RN")], ids=["high", "none", "hold"])
def test_toggle_model_against_catalog(tmp_path, register):
    library = toggle_liberty(tmp_path / "tff.lib", register)
    with pytest.raises(verilog.VerilogError, match="catalog"):
        verilog.model(library, "tff.lib", "odds_tff_1")


def test_toggle_without_recovery(tmp_path):
    library = toggle_liberty(tmp_path / "tff.lib", recovery=False)
    with pytest.raises(lib.LibertyError, match="recovery_rising"):
        verilog.model(library, "tff.lib", "odds_tff_1")


# D flip-flop with an active-low clear, on the falling clock
def reset_liberty(path, clocked_on="!CLK"):
    index = lib.CONSTRAINT_SLEWS_NS
    clock = clock_pin()
    data = lib.Pin("D", "input", 0.002, 0.002, 0.002, nextstate_type="data", timings=[
        lib.Timing("CLK", None, {"rise_constraint": constraint(-0.02), "fall_constraint": constraint(-0.01)},
                   "hold_falling"),
        lib.Timing("CLK", None, {"rise_constraint": constraint(0.06), "fall_constraint": constraint(0.08)},
                   "setup_falling")])
    reset = lib.Pin("RN", "input", 0.0054, 0.0053, 0.0055, timings=[
        lib.Timing("CLK", None, {"rise_constraint": constraint(0.03)}, "recovery_falling"),
        lib.Timing("CLK", None, {"rise_constraint": constraint(-0.05)}, "removal_falling"),
        lib.Timing("RN", None, {"fall_constraint": lib.Table(index, None, ((0.12, 0.32, 0.52, 0.72),))},
                   "min_pulse_width")])
    outputs = clearing_outputs("falling_edge")
    cell = lib.Cell("odds_dffn_1", 70.0, pins=[clock, data, reset, *outputs],
                    register=lib.Register("IQ", "IQN", clocked_on, "D", "!RN"),
                    power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground")))
    lib.write_liberty(lib.Library("odds_test", "tt", 1.2, 25, cells=[cell]), path)
    return lib.read_liberty(path)


def test_falling_model(tmp_path):
    lines = verilog.model(reset_liberty(tmp_path / "dffn.lib"), "dffn.lib", "odds_dffn_1").splitlines()
    assert "module odds_dffn_1 (Q, QN, CLK, D, RN);" in lines
    assert "  always @(negedge CLK or negedge RN)" in lines and "    else IQ <= D;" in lines
    i, j = verilog.SPECIFY_SLEW_INDEX, verilog.SPECIFY_LOAD_INDEX
    point = 0.01 * i + 0.001 * j
    assert f"    (negedge CLK => (Q : D)) = ({0.2 + point:.3f}, {0.22 + point:.3f});" in lines
    assert f"    (negedge RN => (Q : 1'b0)) = {0.3 + point:.3f};" in lines
    slew = SEVEN[i]
    share = (slew - lib.CONSTRAINT_SLEWS_NS[0]) / (lib.CONSTRAINT_SLEWS_NS[1] - lib.CONSTRAINT_SLEWS_NS[0])
    step = 0.11 * share
    assert f"    $setuphold(negedge CLK, posedge D, {0.06 + step:.3f}, {-0.02 + step:.3f});" in lines
    assert f"    $setuphold(negedge CLK, negedge D, {0.08 + step:.3f}, {-0.01 + step:.3f});" in lines
    assert f"    $recrem(posedge RN, negedge CLK, {0.03 + step:.3f}, {-0.05 + step:.3f});" in lines
    # the pulse widths stay level for level: a high pulse starts at the rising clock
    assert f"    $width(posedge CLK, {0.1 + 0.2 * share:.3f});" in lines
    assert f"    $width(negedge CLK, {0.07 + 0.2 * share:.3f});" in lines
    assert f"    $width(negedge RN, {0.12 + 0.2 * share:.3f});" in lines


def test_falling_model_simulates(tmp_path):
    library = reset_liberty(tmp_path / "dffn.lib")
    (tmp_path / "odds_dffn_1.v").write_text(verilog.model(library, "dffn.lib", "odds_dffn_1"))
    (tmp_path / "bench.v").write_text("\n".join([
        "`timescale 1ns/1ps",
        "module bench;",
        "  reg CLK = 1, D = 1, RN = 1;",
        "  wire Q, QN;",
        "  odds_dffn_1 dut (.Q(Q), .QN(QN), .CLK(CLK), .D(D), .RN(RN));",
        "  initial begin",
        '    #1 $display("%b%b", Q, QN);',
        '    CLK = 0; #5 $display("%b%b", Q, QN);',
        '    D = 0; #5 CLK = 1; #5 $display("%b%b", Q, QN);',
        '    CLK = 0; #5 $display("%b%b", Q, QN);',
        '    D = 1; #5 CLK = 1; #5 CLK = 0; #5 $display("%b%b", Q, QN);',
        '    RN = 0; #5 $display("%b%b", Q, QN);',
        '    CLK = 1; #5 CLK = 0; #5 $display("%b%b", Q, QN);',
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n")
    run = simulate(tmp_path, "odds_dffn_1")
    # unknown until the first falling clock takes D; a rising clock changes nothing; the clear holds
    # through a falling clock
    assert re.findall(r"^[01x]{2}$", run.stdout, re.MULTILINE) == ["xx", "10", "10", "01", "10", "01", "01"]


@pytest.mark.parametrize("clocked_on", ["CLK", "!RN"])
def test_falling_model_against_catalog(tmp_path, clocked_on):
    library = reset_liberty(tmp_path / "dffn.lib", clocked_on)
    with pytest.raises((verilog.VerilogError, lib.LibertyError)):
        verilog.model(library, "dffn.lib", "odds_dffn_1")
