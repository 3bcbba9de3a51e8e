"""The flip-flops' batched Liberty against one-point runs: a grid point in a deck of its own, and each
kind of constraint searched again at one pair of slews."""

import os
from pathlib import Path

import pytest

from odds import characterise as char
from odds import constraint, sequential
from odds import liberty as lib
from odds import ngspice
from odds.cells import info

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "lib" / "odds_tt_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
# within 1 % or 1 ps of the one-point runs
RELATIVE, ABSOLUTE_NS = 0.01, 0.001


def close(batched, alone):
    return abs(batched - alone) <= max(RELATIVE * abs(alone), ABSOLUTE_NS)


def test_close_is_one_percent_or_one_ps():
    assert close(0.2019, 0.2) and not close(0.2021, 0.2)
    assert close(0.0309, 0.03) and not close(0.0311, 0.03)
    assert not close(-0.0311, -0.03) and close(-0.0309, -0.03)


def built_cell(name):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing, run make first")
    return lib.find_group(lib.read_liberty(BUILT), "cell", name)


def bench(name, folder):
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make first")
    corner = next(corner for corner in char.corners(ROOT / "signoff" / "odds.limits.toml") if corner["name"] == "tt")
    base = dict(cell=info(name), netlist=str(netlist), ports=char.ports(str(netlist), name), pdk_root=PDK_ROOT)
    ngspice.prepare(str(folder), PDK_ROOT)
    return char.flipflop_bench(base, corner)


# delay, slew and energy: a grid point of the falling-edge flip-flop, which the characteriser runs
# in one row with the other loads of its slew
def test_grid_point_alone(tmp_path):
    flop, i, j = bench("odds_dffn_1", tmp_path), 3, 4
    slew, load = lib.SLEWS_NS[i], lib.LOADS_PF[j]
    supply = {state: figures["supply"] for state, figures in flop.leakage(str(tmp_path), "leak").items()}
    log = flop.run(str(tmp_path), "point", flop.grid_deck(slew, load))
    alone = flop.grid_figures(ngspice.measures(log, flop.grid_measures(), "point"), slew, load, supply, "point")

    cell = built_cell("odds_dffn_1")
    for pin, table in (("Q", "cell_rise"), ("QN", "cell_fall"), ("Q", "rise_transition"), ("QN", "fall_transition")):
        batched = lib.read_table(cell, pin, "CLK", table).values[i][j]
        assert close(batched, alone[(pin, table)]), (pin, table, batched, alone[(pin, table)])
    for pin, table in (("Q", "rise_power"), ("Q", "fall_power")):
        batched = lib.read_power(lib.find_group(cell, "pin", pin), table, related="CLK").values[i][j]
        assert abs(batched - alone[(pin, table)]) <= RELATIVE * abs(alone[(pin, table)]), (pin, table)


def search(flop, folder, name, first, clock, ranges, pushout):
    measure = flop.measure(str(folder), name, first, clock, lib.LOADS_PF[0])
    return constraint.find_all(measure, ranges, pushout=pushout, resolution=char.RESOLUTION_NS)


# setup and hold at one pair of slews
def test_setup_and_hold_alone(tmp_path):
    flop, i, j = bench("odds_sample_1", tmp_path), 1, 2
    first, clock = lib.CONSTRAINT_SLEWS_NS[i], lib.CONSTRAINT_SLEWS_NS[j]
    found = search(flop, tmp_path, "setup", first, clock, sequential.setup_ranges(first, clock), constraint.PUSHOUT)
    cell = built_cell("odds_sample_1")
    for kind, edge in sequential.SETUP_KEYS:
        batched = lib.read_table(cell, "D", "CLK", f"{edge}_constraint", f"{kind}_rising").values[i][j]
        assert close(batched, found[(kind, edge)].value), (kind, edge, batched, found[(kind, edge)].value)


# recovery and removal
@pytest.mark.parametrize("name, suffix", [("odds_tff_1", "rising"), ("odds_dffn_1", "falling")])
def test_recovery_and_removal_alone(tmp_path, name, suffix):
    flop, i, j = bench(name, tmp_path), 2, 1
    first, clock = lib.CONSTRAINT_SLEWS_NS[i], lib.CONSTRAINT_SLEWS_NS[j]
    ranges = sequential.recovery_ranges(first, clock)
    cell = built_cell(name)
    for key, kind in ((sequential.RECOVERY_KEY, "recovery"), (sequential.REMOVAL_KEY, "removal")):
        pushout = constraint.PUSHOUT if key == sequential.RECOVERY_KEY else None
        found = search(flop, tmp_path, kind, first, clock, {key: ranges[key]}, pushout)
        batched = lib.read_table(cell, "RN", "CLK", "rise_constraint", f"{kind}_{suffix}").values[i][j]
        assert close(batched, found[key].value), (kind, batched, found[key].value)


# pulse widths at one slew
def test_pulse_widths_alone(tmp_path):
    flop, j = bench("odds_sample_1", tmp_path), 3
    clock = lib.CONSTRAINT_SLEWS_NS[j]
    found = search(flop, tmp_path, "pulse", lib.CONSTRAINT_SLEWS_NS[0], clock, sequential.pulse_ranges(clock), None)
    cell = built_cell("odds_sample_1")
    for table, kind in (("rise_constraint", "high"), ("fall_constraint", "low")):
        batched = lib.read_table(cell, "CLK", "CLK", table, "min_pulse_width").values[0][j]
        assert close(batched, char.pulse_width(found, kind)), (kind, batched)
