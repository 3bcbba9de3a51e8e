import os
from pathlib import Path

import pytest

from odds import characterise as char
from odds import liberty as lib
from odds import ngspice
from odds.cells import Arc, info

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "tests" / "cases" / "ngspice"
CASES = ROOT / "tests" / "cases" / "characterise"
NETLIST = ROOT / "build" / "extracted" / "odds_delay_1.spice"
TT_LIB = ROOT / "lib" / "odds_tt_1p20V_25C.lib"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make first")
    return str(NETLIST)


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
