import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import detector_equal as equal
from benches import detector_points as bench_module
from benches import detector_sweep as sweep
from odds import cellbench, ngspice, trips
from odds.cellbench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "detector_points"
FLAT = ROOT / "tests" / "cases" / "detector_equal" / "flat.spice"
EXTRACTED = ROOT / "build" / "extracted" / "odds_detector_8.spice"
SWEPT = ROOT / "tests" / "cases" / "detector_sweep" / "tt.out"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.2


def make_bench(folder, netlist):
    header = cellbench.header(str(folder / "header.spice"), "tt", 25, PDK_ROOT)
    return cellbench.Bench(header, str(netlist), VDD, str(folder / "run"), PDK_ROOT, tolerances=sweep.TOLERANCES)


@pytest.fixture
def bench(tmp_path):
    return make_bench(tmp_path, FLAT)


def environment(tmp_path, netlist=FLAT):
    header = cellbench.header(str(tmp_path / "header.spice"), "tt", 25, PDK_ROOT)
    return dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25",
                SIGNOFF_SEED="1")


# deck
def test_schedule_of_the_step_and_the_reads():
    rises, clock, step, reads, lasts = bench_module.schedule()
    assert rises == pytest.approx([0.5e-9 + number * 2.5e-9 for number in range(7)])
    assert reads["hold"] == pytest.approx([5.5e-9, 8.0e-9])
    assert reads["flip"] == pytest.approx([13.0e-9, 15.5e-9])
    assert lasts == pytest.approx({"hold": 5.5e-9, "flip": 13.0e-9})
    assert step == pytest.approx(6.5e-9)

    # The step falls after the last capture at 0.97 has settled (the control line takes about
    # 430 ps and the sampler's clock-to-Q about 250 ps at tt) and before the next falling clock edge.
    falling = next(middle for middle, rising in clock if not rising and middle > lasts["hold"])
    ramp = cellbench.ramp_ns(cellbench.SLEW_NS) * 1e-9
    assert step - bench_module.STEP_RAMP_S / 2 > lasts["hold"] + 0.7e-9
    assert step + bench_module.STEP_RAMP_S / 2 < falling - ramp / 2


def test_deck_holds_the_supply_step_and_the_reads(bench):
    lines = bench_module.deck_lines(bench, equal.inner_nets(bench.netlist))
    assert lines[0] == ("vvddt vddt 0 pwl(0 1.1639999999999999 6.4750000000000001e-09 1.1639999999999999 "
                        "6.5250000000000005e-09 0.95999999999999996)")
    conditions = next(line for line in lines if line.startswith(".ic"))
    assert "v(xdut.xcalibrate_s1)=0 v(xdut.xcalibrate_s2)=1.2" in conditions
    assert "v(xdut.xdetect_s1)=1.2 v(xdut.xdetect_s2)=0" in conditions
    reads = [line for line in lines if line.startswith(".meas") and " find " in line]
    assert reads == [".meas tran hold_calibrate0 find v(cal) at=5.5e-09", ".meas tran hold_detect0 find v(det) at=5.5e-09",
                     ".meas tran hold_calibrate1 find v(cal) at=8e-09", ".meas tran hold_detect1 find v(det) at=8e-09",
                     ".meas tran flip_calibrate0 find v(cal) at=1.3e-08", ".meas tran flip_detect0 find v(det) at=1.3e-08",
                     ".meas tran flip_calibrate1 find v(cal) at=1.55e-08",
                     ".meas tran flip_detect1 find v(det) at=1.55e-08"]
    assert ".meas tran hold_test_edge when v(xdut.test_end)=0.6 rise=1 td=5.4195e-09" in lines
    assert ".meas tran flip_control_edge when v(xdut.control_end)=0.6 rise=1 td=1.29195e-08" in lines
    assert ".tran 20p 1.552e-08" in lines


def test_a_harness_without_the_supply_first_fails(bench, monkeypatch):
    monkeypatch.setattr(equal, "harness", lambda *arguments: ["vclk clk 0 0"])
    with pytest.raises(BenchError, match="not the VDDT source"):
        bench_module.deck_lines(bench, equal.inner_nets(bench.netlist))


# reading the levels
def values(hold, flip):
    """Measures of one run from each point's reads, given as {output: [level in V, ...]}."""
    found = {"hold_control_edge": 5.936e-9, "hold_test_edge": 5.870e-9,
             "flip_control_edge": 13.444e-9, "flip_test_edge": 13.578e-9}
    for point, reads in (("hold", hold), ("flip", flip)):
        for output, levels in reads.items():
            for number, level in enumerate(levels):
                found[f"{point}_{output}{number}"] = level
    return found


HELD = {"calibrate": [1.2, 1.2], "detect": [0.0, 0.0]}
FLIPPED = {"calibrate": [0.0, 0.0], "detect": [1.2, 1.2]}


def test_held_then_flipped():
    found = bench_module.figures(values(HELD, FLIPPED), VDD)
    assert found["holds_at_097"] == 1
    assert found["flips_by_080"] == 1
    assert found["lag_097"] == pytest.approx(-66e-12)
    assert found["lag_080"] == pytest.approx(134e-12)


@pytest.mark.parametrize("hold, holds", [
    ({"calibrate": [0.601, 0.601], "detect": [0.599, 0.599]}, 1),
    ({"calibrate": [0.601, 0.599], "detect": [0.0, 0.0]}, 0),
    ({"calibrate": [0.599, 1.2], "detect": [0.0, 0.0]}, 0),
    ({"calibrate": [1.2, 1.2], "detect": [0.0, 0.601]}, 0),
    ({"calibrate": [1.2, 1.2], "detect": [0.601, 0.0]}, 0),
])
def test_reads_just_past_half_vdd_at_097(hold, holds):
    assert bench_module.figures(values(hold, FLIPPED), VDD)["holds_at_097"] == holds


@pytest.mark.parametrize("flip, flips", [
    ({"calibrate": [0.599, 0.599], "detect": [0.601, 0.601]}, 1),
    ({"calibrate": [0.599, 0.601], "detect": [1.2, 1.2]}, 0),
    ({"calibrate": [0.601, 0.0], "detect": [1.2, 1.2]}, 0),
    ({"calibrate": [0.0, 0.0], "detect": [1.2, 0.599]}, 0),
    ({"calibrate": [0.0, 0.0], "detect": [0.599, 1.2]}, 0),
])
def test_reads_just_past_half_vdd_at_080(flip, flips):
    assert bench_module.figures(values(HELD, flip), VDD)["flips_by_080"] == flips


def test_one_output_changed_is_neither_held_nor_flipped_in_both_orders():
    calibrate_only = {"calibrate": [0.0, 0.0], "detect": [0.0, 0.0]}
    detect_only = {"calibrate": [1.2, 1.2], "detect": [1.2, 1.2]}
    for reads in (calibrate_only, detect_only):
        found = bench_module.figures(values(reads, reads), VDD)
        assert (found["holds_at_097"], found["flips_by_080"]) == (0, 0)


def test_levels_swapped_between_the_points_read_zero_twice():
    found = bench_module.figures(values(FLIPPED, HELD), VDD)
    assert (found["holds_at_097"], found["flips_by_080"]) == (0, 0)


def test_lag_is_test_edge_minus_control_edge():
    found = values(HELD, FLIPPED)
    found["hold_control_edge"], found["hold_test_edge"] = found["hold_test_edge"], found["hold_control_edge"]
    assert bench_module.figures(found, VDD)["lag_097"] == pytest.approx(66e-12)


# logs
def test_run_of_a_log(bench, monkeypatch):
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / "points.log").read_text())
    found = bench_module.run(bench)
    assert (found["holds_at_097"], found["flips_by_080"]) == (1, 1)
    assert found["lag_097"] == pytest.approx(5.86951e-09 - 5.93606e-09)
    assert found["lag_080"] == pytest.approx(1.35780e-08 - 1.34442e-08)
    assert bench.transients == 1


@pytest.mark.parametrize("log", ["points_missing.log", "points_garbled.log", "points_failed.log"])
def test_missing_garbled_or_failed_measure_fails(bench, monkeypatch, log):
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / log).read_text())
    with pytest.raises(ngspice.SimulationError):
        bench_module.run(bench)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench_module.ngspice, "run", lambda deck, folder: (CASES / "points.log").read_text())
    assert bench_module.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["holds_at_097"] == "1"
    assert lines["flips_by_080"] == "1"
    assert lines["lag_097_ps"] == "-66.55"
    assert lines["lag_080_ps"] == "133.80"
    assert lines["runs"] == "1"
    assert set(lines) == {"holds_at_097", "flips_by_080", "lag_097_ps", "lag_080_ps", "runs", "core_minutes"}


@pytest.mark.parametrize("log", ["points_missing.log", "points_garbled.log", "points_failed.log", None])
def test_main_prints_nothing_from_a_bad_log_or_a_failed_run(tmp_path, monkeypatch, capsys, log):
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)

    def run(deck, folder):
        if log is None:
            raise ngspice.SimulationError(f"{deck}: ngspice exited with 1")
        return (CASES / log).read_text()

    monkeypatch.setattr(bench_module.ngspice, "run", run)
    assert bench_module.main() == 1
    printed = capsys.readouterr()
    assert not printed.out
    assert "error: detector_points:" in printed.err


def test_bench_outside_signoff_fails():
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.detector_points"], cwd=ROOT, env=clean,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not done.stdout
    assert "error: detector_points: SIGNOFF_HEADER" in done.stderr


# the extracted detector at tt, without mismatch
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing, extract odds_detector_8 first")
    return make_bench(tmp_path_factory.mktemp("detector_points"), EXTRACTED)


@pytest.fixture(scope="module")
def nominal(extracted):
    return bench_module.run(extracted)


def test_nominal_detector_holds_and_flips(nominal):
    assert nominal["holds_at_097"] == 1
    assert nominal["flips_by_080"] == 1


# The two decks put the rising lag within 0.1 ps of each other, and the falling edge before it
# 1.1 ps (0.97) and 0.5 ps (0.8) away from it.
LAG_TOLERANCE_S = 0.3e-12


def sweep_point(bench, ratio):
    """(levels as detector_sweep reads them, {edge: lag in s}) of a sweep point, the lag taken on the
    last complete rising edge and on the falling edge before it."""
    vddt = ratio * bench.vdd
    lines = sweep.Sweep(bench, "extracted").lines(vddt)
    nets = equal.inner_nets(bench.netlist)
    rise = equal.rising_edges(sweep.RISING_EDGES)[0][-2]
    middle = bench.vdd * cellbench.MID
    for edge, start in (("rise", rise), ("fall", rise - equal.PERIOD_S / 2)):
        after = f"{edge}=1 td={start - bench.ramp / 2:.6g}"
        lines += [f".meas tran control_{edge} when v({nets[equal.CONTROL_END]})={middle} {after}",
                  f".meas tran test_{edge} when v({nets[equal.TEST_END]})={middle} {after}"]
    edges = [f"{line}_{edge}" for line in ("control", "test") for edge in ("rise", "fall")]
    names = [f"{output}{number}" for output in trips.OUTPUTS for number in range(sweep.KEPT)]
    deck, log = bench.simulate(f"sweep_{ratio:g}", f"{equal.DETECTOR} at VDDT = {vddt:.7g} V", lines)
    found = ngspice.measures(log, names + edges, deck)
    levels = sweep.levels({name: found[name] for name in names}, bench.vdd)
    return levels, {edge: found[f"test_{edge}"] - found[f"control_{edge}"] for edge in ("rise", "fall")}


def lags_agree(points, swept):
    return abs(points - swept) <= LAG_TOLERANCE_S


def test_nominal_figures_agree_with_the_sweep(extracted, nominal):
    recorded = dict(line.split(" = ") for line in SWEPT.read_text().splitlines())
    for output in trips.OUTPUTS:
        assert bench_module.FLIP_RATIO < float(recorded[f"{output}_trip_ratio"]) < bench_module.HOLD_RATIO

    changed = {output: not level for output, level in trips.EQUAL_SUPPLIES.items()}
    for ratio, figure, expected, lag in ((bench_module.HOLD_RATIO, "holds_at_097", trips.EQUAL_SUPPLIES, "lag_097"),
                                         (bench_module.FLIP_RATIO, "flips_by_080", changed, "lag_080")):
        levels, swept = sweep_point(extracted, ratio)
        assert levels == expected
        assert nominal[figure] == int(levels == expected)
        assert lags_agree(nominal[lag], swept["rise"])

        # the comparison tells a falling edge, a swapped sign and a factor of two apart
        assert not lags_agree(nominal[lag], swept["fall"])
        assert not lags_agree(nominal[lag], -swept["rise"])
        assert not lags_agree(nominal[lag], 2 * swept["rise"])
