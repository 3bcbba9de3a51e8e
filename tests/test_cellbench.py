import os
import subprocess
import sys
from pathlib import Path

import pytest

from odds import cellbench
from odds import characterise as char
from odds import liberty as lib
from odds import ngspice
from odds.cellbench import BenchError, Buffer, FlipFlop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cellbench"
EXTRACTED = ROOT / "build" / "extracted"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SAMPLER = FlipFlop("odds_sample_1", others={"QN": "open"})


def corner(name):
    return next(entry for entry in char.corners(ROOT / "signoff" / "odds.limits.toml") if entry["name"] == name)


def bench(tmp_path, netlist, corner_name="tt"):
    netlist = Path(netlist)
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make first")
    chosen = corner(corner_name)
    header = cellbench.header(str(tmp_path / "header.spice"), chosen["process"], chosen["temp"], PDK_ROOT)
    return cellbench.Bench(header, str(netlist), chosen["vdd"], str(tmp_path / "run"), PDK_ROOT)


def table_point(path, cell, pin, related, name):
    table = lib.read_table(lib.find_group(lib.read_liberty(path), "cell", cell), pin, related, name)
    return table.at(cellbench.SLEW_NS, cellbench.LOAD_PF)


# delays against Liberty at the same grid point
def test_delay_matches_our_liberty(tmp_path):
    rise, fall = cellbench.delay(bench(tmp_path, EXTRACTED / "odds_delay_1.spice"), Buffer("odds_delay_1"))
    liberty = ROOT / "lib" / "odds_tt_1p20V_25C.lib"
    assert rise * 1e9 == pytest.approx(table_point(liberty, "odds_delay_1", "Y", "A", "cell_rise"), rel=0.01)
    assert fall * 1e9 == pytest.approx(table_point(liberty, "odds_delay_1", "Y", "A", "cell_fall"), rel=0.01)


def test_kit_buffer_near_kit_liberty(tmp_path):
    # The kit's tables were made with its own extraction and input waveform; ours read about 5 % faster.
    rise, fall = cellbench.delay(bench(tmp_path, EXTRACTED / "sg13g2_buf_1.spice"), Buffer("sg13g2_buf_1", "A", "X"))
    liberty = Path(ngspice.kit_root(PDK_ROOT)) / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert rise * 1e9 == pytest.approx(table_point(liberty, "sg13g2_buf_1", "X", "A", "cell_rise"), rel=0.1)
    assert fall * 1e9 == pytest.approx(table_point(liberty, "sg13g2_buf_1", "X", "A", "cell_fall"), rel=0.1)


# tau against a second estimate
def test_tau_against_small_signal_pole(tmp_path):
    """The unstable pole of the schematic linearised at the master latch's metastable point gave
    66.5 ps at tt against 63.9 ps from the fit, so a factor of 2 on either side fails by far."""
    run = bench(tmp_path, ROOT / "cells" / "odds_sample_1.spice")
    metastable, fit = cellbench.metastability(run, SAMPLER)
    pole = cellbench.small_signal_tau(run, SAMPLER, ("m1", "m2"))
    assert -100e-12 < metastable < 100e-12
    assert fit.tau == pytest.approx(pole, rel=0.2)


# decks that are refused before ngspice runs
def test_data_edge_before_the_clock_falls(tmp_path):
    run = bench(tmp_path, ROOT / "cells" / "odds_sample_1.spice")
    with pytest.raises(BenchError, match="while the clock still falls"):
        cellbench.offset_run(run, SAMPLER, 0.7e-9, 1.0, False, "early")
    assert not list((tmp_path / "run").glob("early*"))


def test_subcircuits():
    found = cellbench.subcircuits(CASES / "two_cells.spice")
    assert found == {"odds_delay_1": ["A", "Y", "VDD", "VSS"], "sg13g2_dfrbp_1": ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]}
    with pytest.raises(BenchError, match="no .subckt"):
        cellbench.subcircuits(CASES / "no_subckt.spice")
    with pytest.raises(BenchError):
        cellbench.subcircuits(CASES / "absent.spice")


def test_instance(tmp_path):
    header = cellbench.header(str(tmp_path / "header.spice"), "tt", 25, PDK_ROOT)
    run = cellbench.Bench(header, str(CASES / "two_cells.spice"), 1.2, str(tmp_path / "run"), PDK_ROOT)
    flipflop = FlipFlop("sg13g2_dfrbp_1", others={"Q_N": "open", "RESET_B": "vdd"})
    assert run.instance(flipflop.name, run.flipflop_nodes(flipflop)) == "xdut q open_q_n clk d vdd vdd vss sg13g2_dfrbp_1"
    with pytest.raises(BenchError, match="port RESET_B of sg13g2_dfrbp_1 is not connected"):
        run.instance(flipflop.name, run.flipflop_nodes(FlipFlop("sg13g2_dfrbp_1", others={"Q_N": "open"})))
    with pytest.raises(BenchError, match="has no port QN"):
        run.instance(flipflop.name, run.flipflop_nodes(FlipFlop("sg13g2_dfrbp_1", others={"QN": "open", "Q_N": "open"})))
    with pytest.raises(BenchError, match="not vdd, vss or open"):
        run.flipflop_nodes(FlipFlop("sg13g2_dfrbp_1", others={"RESET_B": "high"}))
    with pytest.raises(BenchError, match="no .subckt odds_sample_1"):
        run.instance("odds_sample_1", {})


def test_from_signoff(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_DIR, "
                                         "SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_TEMP not set"):
        cellbench.from_signoff({})
    header = cellbench.header(str(tmp_path / "header.spice"), "tt", 25, PDK_ROOT)
    given = dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=str(CASES / "two_cells.spice"), SIGNOFF_VDD="1.2 V",
                 SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="ss", SIGNOFF_PROCESS="ss", SIGNOFF_TEMP="125")
    with pytest.raises(BenchError, match="SIGNOFF_VDD is '1.2 V'"):
        cellbench.from_signoff(given)
    bench = cellbench.from_signoff(dict(given, SIGNOFF_VDD="1.08"))
    assert bench.vdd == 1.08
    assert bench.corner == {"name": "ss", "process": "ss", "temp": 125.0, "vdd": 1.08}
    with pytest.raises(BenchError, match="SIGNOFF_TEMP is 'hot'"):
        cellbench.from_signoff(dict(given, SIGNOFF_VDD="1.08", SIGNOFF_TEMP="hot"))
    with pytest.raises(BenchError, match="no model header"):
        cellbench.from_signoff(dict(given, SIGNOFF_VDD="1.08", SIGNOFF_HEADER=str(tmp_path / "absent.spice")))


@pytest.mark.parametrize("bench_name", ["sample_tau", "kit_compare"])
def test_bench_outside_signoff_fails(bench_name):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", f"benches.{bench_name}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not done.stdout
    assert f"error: {bench_name}: SIGNOFF_HEADER" in done.stderr


def test_worst_ratio_takes_the_larger_in_both_orders():
    from benches.kit_compare import worst_ratio
    assert worst_ratio({"rise": 120.0, "fall": 90.0}, {"rise": 100.0, "fall": 100.0}) == pytest.approx(1.2)
    assert worst_ratio({"rise": 90.0, "fall": 120.0}, {"rise": 100.0, "fall": 100.0}) == pytest.approx(1.2)
    assert worst_ratio({"rise": 99.0, "fall": 101.0}, {"rise": 100.0, "fall": 100.0}) > 1
    with pytest.raises(BenchError, match="do not match"):
        worst_ratio({"rise": 1.0}, {"fall": 1.0})
    with pytest.raises(BenchError, match="do not match"):
        worst_ratio({}, {})
    with pytest.raises(BenchError, match="not positive"):
        worst_ratio({"rise": 1.0}, {"rise": 0.0})
