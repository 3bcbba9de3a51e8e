import itertools
import os
from pathlib import Path

import pytest

from odds import characterise as char
from odds import constraint
from odds import liberty as lib
from odds import ngspice
from odds.cells import info

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "tests" / "cases" / "ngspice"
EXTRACTED = ROOT / "build" / "extracted"
COST = ROOT / "build" / "lib" / "cost.csv"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELATIVE, FLOOR_NS = 0.01, 0.001


def tt_corner():
    return next(corner for corner in char.corners(ROOT / "signoff" / "odds.limits.toml") if corner["name"] == "tt")


def delay_job(**extra):
    cell = info("odds_delay_1")
    netlist = EXTRACTED / f"{cell.name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run make first")
    return dict(cell=cell, arc=cell.arcs[0], corner=tt_corner(), netlist=str(netlist),
                ports=char.ports(str(netlist), cell.name), pdk_root=PDK_ROOT, **extra)


def run_deck(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    return ngspice.run(str(deck), str(folder))


# reading batched logs
def test_grid_values():
    job = dict(cell=info("odds_delay_1"), points=[(0, 0), (0, 1)], deck="grid.log")
    values = char.grid_values((LOGS / "grid.log").read_text(), job)
    assert set(values) == {(0, 0), (0, 1)}
    assert values[(0, 0)]["cell_rise"] == 3.99687e-11
    assert values[(0, 1)]["supply_rise"] == -3.1296e-14
    assert values[(0, 1)]["input_fall"] == 3.88366e-15
    assert all(set(point) == set(char.TRANSIENT_MEASURES) for point in values.values())


@pytest.mark.parametrize("log, points", [("grid_missing_point", [(0, 0), (0, 1)]),
                                         ("grid_failed_point", [(0, 0), (0, 1)]),
                                         ("grid_garbled_point", [(0, 0), (0, 1)]),
                                         ("grid", [(0, 0), (0, 1), (0, 2)])])
def test_grid_values_refuse(log, points):
    job = dict(cell=info("odds_delay_1"), points=points, deck=f"{log}.log")
    with pytest.raises(ngspice.SimulationError):
        char.grid_values((LOGS / f"{log}.log").read_text(), job)


def test_leakage_states_figures():
    states = char.input_states(info("odds_delay_1"))
    job = dict(states=states, deck="leak_states.log")
    figures = char.leakage_states_figures((LOGS / "leak_states.log").read_text(), job)
    assert figures[(("A", 0),)] == {"leakage": 1.159958e-10, "supply": 1.159958e-10}
    assert figures[(("A", 1),)] == {"leakage": 1.159956e-10, "supply": 9.15138e-11}
    with pytest.raises(ngspice.SimulationError):
        char.leakage_states_figures((LOGS / "leak_states_missing.log").read_text(), job)


# the batched decks against the one-point decks they replace
def test_batched_point_against_one_point_deck(tmp_path):
    folder = tmp_path / "run"
    ngspice.prepare(str(folder), PDK_ROOT)

    states = char.input_states(info("odds_delay_1"))
    job = delay_job(states=states, deck="states.sp")
    batched = char.leakage_states_figures(run_deck(folder, job["deck"], char.leakage_states_deck(job)), job)
    for state in states:
        single = delay_job(state=state, deck="state.sp")
        alone = char.leakage_figures(run_deck(folder, single["deck"], char.leakage_deck(single)), single["deck"])
        for name in ("leakage", "supply"):
            assert batched[state][name] == pytest.approx(alone[name], rel=1e-4), (state, name)
    supply = {level: batched[(("A", level),)]["supply"] for level in (0, 1)}

    # (3, 0) has the largest relative slew difference of the tt grid, under the 1 ps floor
    points = [(3, 0), (2, 3)]
    job = delay_job(points=points, deck="grid.sp", leak_after_rise=supply[1], leak_after_fall=supply[0])
    found = char.grid_values(run_deck(folder, job["deck"], char.grid_deck(job)), job)
    for i, j in points:
        point = dict(job, slew=lib.SLEWS_NS[i], load=lib.LOADS_PF[j], deck=f"point_{i}{j}.sp")
        text = run_deck(folder, point["deck"], char.transient_deck(point))
        reference = char.transient_figures(ngspice.measures(text, char.TRANSIENT_MEASURES, point["deck"]), point)
        figures = char.transient_figures(found[(i, j)], point)
        assert set(figures) == set(reference)
        for name, value in reference.items():
            allowance = max(RELATIVE * abs(value), FLOOR_NS if name in DELAYS else 0.0)
            assert abs(figures[name] - value) <= allowance, (i, j, name, figures[name], value)


def test_grid_deck_sets_every_point():
    points = list(itertools.product(range(len(lib.SLEWS_NS)), range(len(lib.LOADS_PF))))
    text = char.grid_deck(dict(cell=info("odds_tdelay_1"), arc=info("odds_tdelay_1").arcs[0], corner=tt_corner(),
                               netlist="cell.spice", ports=["A", "Y", "VDD", "VDDT", "VSS"], pdk_root=PDK_ROOT,
                               points=points))
    lines = text.splitlines()
    assert sum(line.startswith("tran ") for line in lines) == 49
    assert sum(line.startswith("alter @vin[pwl]") for line in lines) == 49
    assert sum(line.startswith("alter @cload[capacitance]") for line in lines) == 49
    assert "alter @cload[capacitance] = 3e-13" in lines
    assert any(line.startswith("meas tran p66_supply_fall_vddt integ i(vvddt)") for line in lines)
    # every measurement name is its point's own
    names = [line.split()[2] for line in lines if line.startswith("meas ")]
    assert len(names) == len(set(names)) == 49 * len(char.transient_measures(info("odds_tdelay_1")))


# cost by count
def cost_of(cost, name, corner):
    """{kind: (processes, cycles, core-minutes)} of one cell and corner."""
    return {kind: figures for (cell, at, kind), figures in cost.items() if (cell, at) == (name, corner)}


def test_process_count_per_cell_kind():
    if not COST.is_file():
        pytest.fail(f"{COST} is missing: the characteriser writes it, run make first")
    cost = char.read_cost(str(COST))
    corners = [corner["name"] for corner in char.corners(ROOT / "signoff" / "odds.limits.toml")]
    for name in ("odds_delay_1", "odds_tdelay_1", "odds_endtap", "odds_fill_1"):
        cell = info(name)
        for corner in corners:
            kinds = cost_of(cost, name, corner)
            if not cell.signals:
                assert not kinds, f"{name} has no signal but ran ngspice at {corner}"
                continue
            # one run per arc for its whole grid, and one for the leakage of every input state
            assert set(kinds) == {"grid", "leakage"}, (name, corner)
            assert kinds["grid"][:2] == (len(cell.arcs), len(cell.arcs) * len(lib.SLEWS_NS) * len(lib.LOADS_PF))
            assert kinds["leakage"][:2] == (1, 0), (name, corner)


# A flip-flop runs one deck per slew for its grid and two for its leakage (the walk and one operating
# point of every state). A search runs its offsets in one transient per round, a bracket and at most
# ROUNDS refinements, where a deck per offset would take eight for the bracket alone. Recovery and
# removal are two searches at each pair of slews.
SEARCHES = {"setup": 16, "recovery": 32, "pulse": 4, "clear": 4}
RUNS_PER_SEARCH = 1 + constraint.ROUNDS
FLIPFLOP_KINDS = {"odds_sample_1": {"setup", "pulse"}, "odds_tff_1": {"recovery", "pulse"},
                  "odds_dffn_1": {"setup", "pulse", "recovery", "clear"}, "odds_detector_8": set()}


@pytest.mark.parametrize("name", sorted(FLIPFLOP_KINDS))
def test_flipflop_process_count(name):
    if not COST.is_file():
        pytest.fail(f"{COST} is missing: the characteriser writes it, run make first")
    cost, cell = char.read_cost(str(COST)), info(name)
    for corner in [corner["name"] for corner in char.corners(ROOT / "signoff" / "odds.limits.toml")]:
        kinds = cost_of(cost, name, corner)
        assert set(kinds) == {"grid", "leakage"} | FLIPFLOP_KINDS[name], (name, corner, sorted(kinds))
        rows = len(lib.BLOCK_POINTS) if cell.block else len(lib.SLEWS_NS)
        assert kinds["grid"][0] == rows and kinds["leakage"][0] == 2
        for kind in FLIPFLOP_KINDS[name]:
            searches = SEARCHES[kind]
            assert searches <= kinds[kind][0] <= RUNS_PER_SEARCH * searches, (name, corner, kind, kinds[kind])
