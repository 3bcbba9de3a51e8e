import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import detector_equal as bench_module
from benches.detector_equal import Reading, worst
from odds import cellbench, ngspice
from odds import characterise as char
from odds.cellbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "detector_equal"
EXTRACTED = ROOT / "build" / "extracted" / "odds_detector_8.spice"
LIBERTY = ROOT / "lib" / "odds_tt_1p20V_25C.lib"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TOLERANCE = 0.15


def signoff_environment(tmp_path, netlist, corner="tt"):
    chosen = next(entry for entry in char.corners(ROOT / "signoff" / "odds.limits.toml") if entry["name"] == corner)
    header = cellbench.header(str(tmp_path / "header.spice"), chosen["process"], chosen["temp"], PDK_ROOT)
    return dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                SIGNOFF_VDD=str(chosen["vdd"]), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=chosen["process"],
                SIGNOFF_TEMP=str(chosen["temp"]))


# worse level of the two runs
def test_worst_levels_in_both_orders():
    good = Reading(0.999, 0.001, -85.0e-12)
    bad = Reading(0.92, 0.08, -85.4e-12)
    assert worst([bad, good]) == (0.92, 0.08, -85.4e-12)
    assert worst([good, bad]) == (0.92, 0.08, -85.0e-12)
    mixed = [Reading(0.95, 0.001, -85.0e-12), Reading(0.999, 0.03, -85.0e-12)]
    assert worst(mixed)[:2] == (0.95, 0.03)
    assert worst(mixed[::-1])[:2] == (0.95, 0.03)


def test_a_stopped_line_leaves_the_levels_and_no_lag():
    stopped = Reading(0.0005, 1.0)
    good = Reading(0.999, 0.001, -85.0e-12)
    assert worst([stopped, good]) == (0.0005, 1.0, None)
    assert worst([good, stopped]) == (0.0005, 1.0, None)


def test_runs_whose_lags_differ_fail():
    with pytest.raises(BenchError, match="differ by more than 1 ps"):
        worst([Reading(1.0, 0.0, -85.0e-12), Reading(1.0, 0.0, -86.5e-12)])
    with pytest.raises(BenchError, match="no run"):
        worst([])


# logs
def test_reading_of_a_log():
    found = bench_module.reading((CASES / "levels.log").read_text(), 1.2)
    assert found.calibrate == pytest.approx(1.198894 / 1.2)
    assert found.detect == pytest.approx(-2.649038e-05 / 1.2)
    assert found.lag == pytest.approx(8.34259e-09 - 8.42796e-09)


def test_reading_of_a_stopped_line():
    found = bench_module.reading((CASES / "stopped.log").read_text(), 1.2)
    assert found.calibrate == pytest.approx(5.458891e-04 / 1.2)
    assert found.detect == pytest.approx(1.0004467)
    assert found.lag is None


def test_main_prints_the_levels_of_a_stopped_line(tmp_path, monkeypatch, capsys):
    for name, value in signoff_environment(tmp_path, CASES / "flat.spice").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / "stopped.log").read_text())
    assert bench_module.main() == 0
    printed = capsys.readouterr()
    lines = dict(line.split(" = ") for line in printed.out.splitlines())
    assert lines["calibrate_level"] == "0.0004549"
    assert "lag_ps" not in lines
    assert "lag_ps is not printed" in printed.err


def test_probes_are_the_ones_the_assembler_labels():
    from odds import detector
    labelled = {f"{sampler}.{net}" for sampler in bench_module.SAMPLERS for net in bench_module.STORED_HIGH}
    assert {name.replace("_", ".", 1) if name.startswith("x") else name for name in detector.PROBES} == \
        labelled | {bench_module.CONTROL_END, bench_module.TEST_END}


@pytest.mark.parametrize("log", ["missing.log", "garbled.log", "failed.log", "half_stopped.log"])
def test_missing_or_garbled_measure_fails(log):
    with pytest.raises(ngspice.SimulationError):
        bench_module.reading((CASES / log).read_text(), 1.2)


@pytest.mark.parametrize("log", ["missing.log", "garbled.log", "failed.log"])
def test_main_prints_nothing_from_a_bad_log(tmp_path, monkeypatch, capsys, log):
    for name, value in signoff_environment(tmp_path, CASES / "flat.spice").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / log).read_text())
    assert bench_module.main() == 1
    printed = capsys.readouterr()
    assert not printed.out
    assert "error: detector_equal:" in printed.err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    for name, value in signoff_environment(tmp_path, CASES / "flat.spice").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / "levels.log").read_text())
    assert bench_module.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["calibrate_level"] == "0.9991"
    assert lines["lag_ps"] == "-85.37"
    assert lines["runs"] == "2"
    assert set(lines) == {"calibrate_level", "detect_level", "lag_ps", "load_ff", "runs", "core_minutes"}


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.detector_equal"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not done.stdout
    assert "error: detector_equal: SIGNOFF_HEADER" in done.stderr


# inner nets and stored state
def test_inner_nets_flat_and_hierarchical():
    flat = bench_module.inner_nets(CASES / "flat.spice")
    assert flat["xcalibrate.s1"] == "xdut.xcalibrate_s1"
    assert flat["control_end"] == "xdut.control_end"
    hierarchical = bench_module.inner_nets(CASES / "hierarchical.spice")
    assert hierarchical["xdetect.sf"] == "xdut.xdetect.sf"
    with pytest.raises(BenchError, match="found neither flat nets"):
        bench_module.inner_nets(CASES / "unnamed.spice")
    with pytest.raises(BenchError, match="no .subckt odds_detector_8"):
        bench_module.inner_nets(ROOT / "tests" / "cases" / "cellbench" / "two_cells.spice")


def test_stored_state_sets_the_slave_latch(tmp_path):
    header = cellbench.header(str(tmp_path / "header.spice"), "tt", 25, PDK_ROOT)
    bench = cellbench.Bench(header, str(CASES / "flat.spice"), 1.2, str(tmp_path / "run"), PDK_ROOT)
    nets = bench_module.inner_nets(bench.netlist)
    high = next(line for line in bench_module.deck_lines(bench, nets, "high") if line.startswith(".ic"))
    low = next(line for line in bench_module.deck_lines(bench, nets, "low") if line.startswith(".ic"))
    assert "v(xdut.xcalibrate_s1)=0 v(xdut.xcalibrate_s2)=1.2 v(xdut.xcalibrate_sf)=0" in high
    assert "v(xdut.xdetect_s1)=1.2 v(xdut.xdetect_s2)=0 v(xdut.xdetect_sf)=1.2" in low


# lag against the hand calculation from our Liberty
@pytest.fixture(scope="module")
def extracted_lag(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing, extract odds_detector_8 first")
    bench = cellbench.from_signoff(signoff_environment(tmp_path_factory.mktemp("detector_equal"), EXTRACTED))
    return bench_module.run(bench, bench_module.inner_nets(bench.netlist), bench_module.STATES[0]).lag


def agrees(hand, simulated):
    return abs(hand - simulated) <= TOLERANCE * abs(simulated)


def test_lag_matches_hand_calculation(extracted_lag):
    assert extracted_lag < 0
    assert agrees(bench_module.hand_lag(LIBERTY), extracted_lag)


def test_factor_of_two_fails_the_comparison(extracted_lag):
    hand = bench_module.hand_lag(LIBERTY)
    assert not agrees(2 * hand, extracted_lag)
    assert not agrees(hand / 2, extracted_lag)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="odds_delay_1's rise and fall delays at the in-line load are 2 % apart, "
                          "so fall tables give nearly the same lag")
def test_swapped_edge_fails_the_comparison(extracted_lag):
    assert not agrees(bench_module.hand_lag(LIBERTY, edge="fall"), extracted_lag)
