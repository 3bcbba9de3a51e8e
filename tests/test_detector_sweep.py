import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import detector_sweep as bench_module
from odds import cellbench, ngspice, trips
from odds.cellbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "detector_sweep"
FLAT = ROOT / "tests" / "cases" / "detector_equal" / "flat.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = {"tt": 1.2, "ss": 1.08}


@pytest.fixture
def bench(tmp_path):
    header = cellbench.header(str(tmp_path / "header.spice"), "tt", 25, PDK_ROOT)
    return cellbench.Bench(header, str(FLAT), 1.2, str(tmp_path / "run"), PDK_ROOT,
                           tolerances=bench_module.TOLERANCES)


def printed(corner):
    return dict(line.split(" = ") for line in (CASES / f"{corner}.out").read_text().splitlines())


# one point of the sweep
def test_point_deck_starts_from_equal_supplies_and_reads_the_last_two_edges(bench):
    lines = bench_module.Sweep(bench, "extracted").lines(1.0794)
    assert lines[0] == "vvddt vddt 0 1.0794"
    conditions = next(line for line in lines if line.startswith(".ic"))
    assert "v(xdut.xcalibrate_s1)=0 v(xdut.xcalibrate_s2)=1.2" in conditions
    assert "v(xdut.xdetect_s1)=1.2 v(xdut.xdetect_s2)=0" in conditions
    reads = [line for line in lines if line.startswith(".meas")]
    assert reads == [".meas tran calibrate0 find v(cal) at=5.5e-09", ".meas tran detect0 find v(det) at=5.5e-09",
                     ".meas tran calibrate1 find v(cal) at=8e-09", ".meas tran detect1 find v(det) at=8e-09"]
    assert ".tran 20p 8.02e-09" in lines


def test_point_deck_of_another_length(tmp_path):
    netlist = tmp_path / "flat12.spice"
    netlist.write_text(FLAT.read_text().replace("odds_detector_8", "odds_detector_12"))
    header = cellbench.header(str(tmp_path / "header.spice"), "tt", 25, PDK_ROOT)
    other = cellbench.Bench(header, str(netlist), 1.2, str(tmp_path / "run"), PDK_ROOT)
    lines = bench_module.Sweep(other, "extracted", "odds_detector_12").lines(1.1)
    assert any(line.startswith("xdut ") and line.endswith(" odds_detector_12") for line in lines)
    eight = cellbench.Bench(header, str(FLAT), 1.2, str(tmp_path / "run8"), PDK_ROOT)
    with pytest.raises(BenchError, match="no .subckt odds_detector_12"):
        bench_module.Sweep(eight, "extracted", "odds_detector_12")


def test_probe_of_a_log(bench, monkeypatch):
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / "point.log").read_text())
    assert bench_module.Sweep(bench, "extracted").probe(1.08) == {"calibrate": True, "detect": True}


@pytest.mark.parametrize("log", ["point_garbled.log", "point_missing.log"])
def test_probe_of_a_garbled_or_short_log_fails(bench, monkeypatch, log):
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / log).read_text())
    with pytest.raises(ngspice.SimulationError):
        bench_module.Sweep(bench, "extracted").probe(1.08)


def test_reads_that_disagree_count_as_changed():
    values = {"calibrate0": 0.0, "calibrate1": 1.2, "detect0": 0.0, "detect1": 0.0}
    assert bench_module.levels(values, 1.2) == {"calibrate": False, "detect": False}
    values = {"calibrate0": 1.2, "calibrate1": 1.2, "detect0": 0.0, "detect1": 0.61}
    assert bench_module.levels(values, 1.2) == {"calibrate": True, "detect": True}
    values = {"calibrate0": 1.2, "calibrate1": 0.59, "detect0": 0.0, "detect1": 0.59}
    assert bench_module.levels(values, 1.2) == {"calibrate": False, "detect": False}
    with pytest.raises(BenchError, match="no read of detect"):
        bench_module.levels({"calibrate0": 1.2}, 1.2)


# schematic run
def test_schematic_netlist_holds_every_slice(tmp_path):
    netlist = bench_module.schematic_netlist(str(tmp_path))
    found = ngspice.subcircuits(netlist)
    assert set(bench_module.SCHEMATICS) <= set(found)
    nets = bench_module.equal.inner_nets(netlist)
    assert nets["xcalibrate.s1"] == "xdut.xcalibrate.s1"


def test_schematic_netlist_of_another_length_takes_the_slices_from_cells(tmp_path):
    detector = tmp_path / "odds_detector_12.spice"
    detector.write_text((ROOT / "cells" / "odds_detector_8.spice").read_text().replace("odds_detector_8", "odds_detector_12"))
    netlist = bench_module.schematic_netlist(str(tmp_path / "out"), detector=str(detector))
    assert open(netlist).readline().startswith("* schematics of odds_detector_12, odds_delay_1,")
    found = ngspice.subcircuits(netlist)
    assert "odds_detector_12" in found and "odds_detector_8" not in found
    assert set(bench_module.SLICES) <= set(found)


def test_schematic_netlist_without_a_slice_fails(tmp_path):
    with pytest.raises(BenchError, match="odds_detector_8.spice"):
        bench_module.schematic_netlist(str(tmp_path / "out"), str(tmp_path))


# hand estimate
def test_stage_table_of_a_log():
    voltages = trips.coarse_points(1.2)
    values = ngspice.measures((CASES / "stages.log").read_text(), bench_module.stage_names(voltages))
    table, control_slew, test_slews = bench_module.stage_table(values, voltages)
    assert table[0].control == pytest.approx(3.73318e-10 - 3.23758e-10)
    assert table[0].control_first == pytest.approx(2.74086e-10 - 0.2e-9)
    assert table[0].test == pytest.approx(3.74647e-10 - 3.24626e-10)
    assert table[0].test_first == pytest.approx(2.74490e-10 - 0.2e-9)
    assert control_slew == pytest.approx(2.075498e-11)
    assert test_slews[0] == pytest.approx(2.091574e-11)
    assert [entry.test for entry in table] == sorted(entry.test for entry in table)


def test_stage_table_refuses_a_negative_delay():
    voltages = [1.2]
    values = {"c1": 2.7e-10, "c2": 3.2e-10, "c3": 3.1e-10, "cslew": 2e-11,
              "t0_1": 2.7e-10, "t0_2": 3.2e-10, "t0_3": 3.7e-10, "t0_slew": 2e-11}
    with pytest.raises(BenchError, match="not positive"):
        bench_module.stage_table(values, voltages)


class FakeStandIn:
    """Each output changes once the test edge is later than its threshold."""

    def __init__(self, thresholds):
        self.thresholds, self.vddt, self.runs = thresholds, 1.1, 0

    def changed(self, pairs):
        self.runs += 1
        return {(output, offset): offset >= self.thresholds[output] for output, offset in pairs}


def test_offsets_are_bisected_to_a_picosecond():
    standin = FakeStandIn({"calibrate": -11.3e-12, "detect": -18.9e-12})
    found = bench_module.offsets(standin, {"calibrate": -9e-12, "detect": -20e-12}, 6e-12)
    assert found["calibrate"] == pytest.approx(-11.3e-12, abs=1e-12)
    assert found["detect"] == pytest.approx(-18.9e-12, abs=1e-12)


@pytest.mark.parametrize("thresholds", [{"calibrate": 85e-12, "detect": -130e-12},
                                        {"calibrate": -130e-12, "detect": 85e-12}])
def test_offsets_far_from_the_guess_widen_the_bracket(thresholds):
    found = bench_module.offsets(FakeStandIn(thresholds), {"calibrate": 0.0, "detect": 0.0}, 6e-12)
    for output, threshold in thresholds.items():
        assert found[output] == pytest.approx(threshold, abs=1e-12)


def test_an_offset_out_of_reach_fails():
    with pytest.raises(BenchError, match="calibrate of the stand-in at VDDT = 1.1 V never changes"):
        bench_module.offsets(FakeStandIn({"calibrate": 1e-9, "detect": 0.0}), {"calibrate": 0.0, "detect": 0.0}, 6e-12)
    with pytest.raises(BenchError, match="detect of the stand-in at VDDT = 1.1 V has changed"):
        bench_module.offsets(FakeStandIn({"calibrate": 0.0, "detect": -1e-9}), {"calibrate": 0.0, "detect": 0.0}, 6e-12)


@pytest.mark.parametrize("offsets", [[-0.55e-9, 0.0], [0.0, 0.55e-9], [-0.12e-9, 0.02e-9]])
def test_standin_ramps_start_after_zero_and_are_read_after_the_later_edge(bench, offsets):
    lines = bench_module.standin_lines(bench, 1.1, (20e-12, 23e-12), offsets)
    times = []
    for line in lines:
        if " pwl(" in line:
            values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
            times += [values[2], values[4]]
    control = bench_module.STANDIN_EDGE_S + max(0.0, -min(offsets))
    assert min(times) > 0.25e-9
    read = float(next(line for line in lines if line.startswith(".meas")).split("at=")[1])
    assert read == pytest.approx(control + max(0.0, max(offsets)) + bench_module.STANDIN_SETTLE_S, abs=1e-15)
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
    assert stop > read


def test_standin_reads_both_samplers_of_a_log(bench, monkeypatch):
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / "standin.log").read_text())
    standin = bench_module.StandIn(bench, 1.12, (20.75e-12, 23.76e-12))
    found = standin.changed([("calibrate", -10.8125e-12), ("detect", -18.6875e-12)])
    # the deck holds the two offsets in that order: calibrate has changed at the first, detect not at the second
    assert found == {("calibrate", -10.8125e-12): True, ("detect", -18.6875e-12): False}
    assert standin.runs == 1


# report
def found_figures():
    stage = trips.Stages(1.2, 74e-12, 49.5e-12, 74.5e-12, 50e-12)
    offset = trips.Offsets(1.2, 16.6e-12, 10.9e-12)
    return {"extracted": {"calibrate": 1.0794, "detect": 1.0844},
            "schematic": {"calibrate": 1.0525, "detect": 1.0969},
            "hand": {6: "never changes", 8: {"calibrate": 1.0782, "detect": 1.0835},
                     12: {"calibrate": 1.115, "detect": 1.119}, 16: {"calibrate": 1.135, "detect": 1.139}},
            "stages": [stage], "offsets": [offset], "points_extracted": 18, "points_schematic": 19,
            "core_minutes_extracted": 1.4, "core_minutes_schematic": 1.8, "core_minutes_estimate": 2.0}


def test_report_of_the_figures():
    lines, messages = bench_module.report(found_figures(), 1.2)
    values = dict(lines)
    assert values["calibrate_trip_ratio"] == "0.89950"
    assert values["detect_trip_ratio_schematic"] == "0.91408"
    assert values["trip_shift_mv"] == "26.9"
    assert values["detect_shift_mv"] == "-12.5"
    assert values["detect_first"] == "1"
    assert values["hand_error_mv"] == "1.2"
    assert values["hand_order_agrees"] == "1"
    assert "calibrate_hand_ratio_n6" not in values
    assert values["calibrate_hand_ratio_n12"] == "0.92917"
    assert messages == ["detector_sweep: hand estimate for N = 6: never changes"]


def test_report_picks_the_larger_shift_in_both_orders():
    found = found_figures()
    found["schematic"] = {"calibrate": 1.0794 - 0.003, "detect": 1.0844 + 0.0201}
    assert dict(bench_module.report(found, 1.2)[0])["trip_shift_mv"] == "20.1"
    found["schematic"] = {"calibrate": 1.0794 - 0.0201, "detect": 1.0844 + 0.003}
    assert dict(bench_module.report(found, 1.2)[0])["trip_shift_mv"] == "20.1"


def test_report_without_the_estimate_prints_the_sweeps_only():
    found = {key: value for key, value in found_figures().items()
             if key not in ("hand", "stages", "offsets", "core_minutes_estimate")}
    lines, messages = bench_module.report(found, 1.2, 12)
    names = [name for name, _ in lines]
    assert names == ["calibrate_trip_ratio", "detect_trip_ratio", "calibrate_trip_ratio_schematic",
                     "detect_trip_ratio_schematic", "trip_shift_mv", "calibrate_shift_mv", "detect_shift_mv",
                     "detect_first", "points_extracted", "points_schematic", "core_minutes_extracted",
                     "core_minutes_schematic"]
    assert not messages


def test_report_compares_the_estimate_at_the_bench_length():
    found = found_figures()
    found["extracted"] = {"calibrate": 1.115 + 0.002, "detect": 1.119 - 0.001}
    values = dict(bench_module.report(found, 1.2, 12)[0])
    assert values["hand_error_mv"] == "2.0"
    # the lag of 12 and 10 stages: 74.5 + 8 x 50 - 74 - 10 x 49.5 ps
    assert values["equal_lag_ps"] == "-94.5"


def test_report_without_the_own_estimate_fails():
    found = found_figures()
    found["hand"][8] = "calibrate of 8 stages never changes down to VDDT = 0.96 V"
    with pytest.raises(BenchError, match="hand estimate for N = 8"):
        bench_module.report(found, 1.2)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.detector_sweep"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not done.stdout
    assert "error: detector_sweep: SIGNOFF_HEADER" in done.stderr


# the hand estimate against a recorded run of the bench, N = 8
def trips_of(values, corner, kind):
    vdd = VDD[corner]
    suffix = {"extracted": "_trip_ratio", "schematic": "_trip_ratio_schematic", "hand": "_hand_ratio_n8"}[kind]
    return {output: float(values[output + suffix]) * vdd for output in trips.OUTPUTS}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_recorded_run_agrees_with_its_hand_estimate(corner):
    values = printed(corner)
    error, agrees = trips.compare(trips_of(values, corner, "hand"), trips_of(values, corner, "extracted"))
    assert agrees
    assert float(values["hand_error_mv"]) == pytest.approx(error * 1e3, abs=0.1)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swapped_order_fails_the_comparison(corner):
    values = printed(corner)
    measured = trips_of(values, corner, "extracted")
    swapped = {"calibrate": measured["detect"], "detect": measured["calibrate"]}
    assert not trips.compare(trips_of(values, corner, "hand"), swapped)[1]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_inverted_ratio_fails_the_comparison(corner):
    values = printed(corner)
    vdd = VDD[corner]
    inverted = {output: vdd / float(values[output + "_trip_ratio"]) * vdd for output in trips.OUTPUTS}
    assert not trips.compare(trips_of(values, corner, "hand"), inverted)[1]
