import os
import sys
import threading
from pathlib import Path

import pytest

from odds import characterise as char
from odds import ngspice
from odds.cells import info

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "cost" / "fake_ngspice.py"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
# interpreter start and exit on top of the asked spin
SLACK_S = 0.1


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    # exec this interpreter directly: a version manager's shim on PATH would add its own CPU time
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    ngspice.reset_usage()
    yield
    ngspice.reset_usage()


def fake_run(folder, name, spin, cycles=0, code=0):
    deck = folder / name
    deck.write_text(f"* spin {spin}\n* exit {code}\n")
    return ngspice.run(str(deck), str(folder), cycles)


def test_two_runs_add_up(tmp_path, fake_ngspice):
    with ngspice.account(("odds_delay_1", "tt")):
        assert "spun" in fake_run(tmp_path, "a.sp", 0.2, cycles=1)
        fake_run(tmp_path, "b.sp", 0.1, cycles=3)
    figures = ngspice.usage()[("odds_delay_1", "tt")]
    assert (figures.processes, figures.cycles) == (2, 4)
    assert 0.3 <= figures.seconds < 0.3 + 2 * SLACK_S
    assert list(ngspice.usage()) == [("odds_delay_1", "tt")]


def test_run_outside_account(tmp_path, fake_ngspice):
    with ngspice.account("inner"):
        fake_run(tmp_path, "a.sp", 0.0, cycles=2)
    fake_run(tmp_path, "b.sp", 0.0, cycles=5)
    usage = ngspice.usage()
    assert usage["inner"].cycles == 2
    assert (usage[None].processes, usage[None].cycles) == (1, 5)


def test_failing_run_counts(tmp_path, fake_ngspice):
    with ngspice.account("failing"):
        with pytest.raises(ngspice.SimulationError):
            fake_run(tmp_path, "a.sp", 0.1, cycles=1, code=1)
    figures = ngspice.usage()["failing"]
    assert (figures.processes, figures.cycles) == (1, 1)
    assert figures.seconds >= 0.1


def test_missing_ngspice_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    ngspice.reset_usage()
    with pytest.raises(ngspice.SimulationError):
        fake_run(tmp_path, "a.sp", 0.0)
    assert ngspice.usage() == {}


@pytest.mark.parametrize("spins", [(0.4, 0.1), (0.1, 0.4)])
def test_threads_keep_their_own_time(tmp_path, fake_ngspice, spins):
    # both runs overlap, so a total over all children would give each account both spins
    def work(key, spin):
        folder = tmp_path / key
        folder.mkdir()
        with ngspice.account(key):
            fake_run(folder, "a.sp", spin)

    threads = [threading.Thread(target=work, args=(key, spin)) for key, spin in zip(("first", "second"), spins)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    usage = ngspice.usage()
    for key, spin in zip(("first", "second"), spins):
        assert spin <= usage[key].seconds < spin + SLACK_S, key


def test_run_jobs_charges_cell_and_corner(tmp_path, fake_ngspice):
    cell = info("odds_delay_1")
    jobs = [dict(cell=cell, corner={"name": corner}, deck=f"{corner}_{n}.sp", text="* spin 0\n", cycles=1,
                 pdk_root=PDK_ROOT) for corner in ("tt", "ss") for n in range(3)]
    jobs.append(dict(cell=cell, corner={"name": "tt"}, deck="leak.sp", text="* spin 0\n", pdk_root=PDK_ROOT))
    assert len(char.run_jobs(jobs, 2, str(tmp_path))) == 7
    usage = ngspice.usage()
    assert set(usage) == {("odds_delay_1", "tt", "grid"), ("odds_delay_1", "ss", "grid")}
    assert (usage[("odds_delay_1", "tt", "grid")].processes, usage[("odds_delay_1", "tt", "grid")].cycles) == (4, 3)
    assert (usage[("odds_delay_1", "ss", "grid")].processes, usage[("odds_delay_1", "ss", "grid")].cycles) == (3, 3)


def test_cost_file_round_trip(tmp_path):
    usage = {("odds_tdelay_1", "tt", "grid"): ngspice.Usage(2, 98, 24.0),
             ("odds_tdelay_1", "tt", "leakage"): ngspice.Usage(1, 0, 6.0),
             ("odds_delay_1", "ss", "grid"): ngspice.Usage(3, 98, 12.0), None: ngspice.Usage(1, 0, 0.6)}
    rows = char.cost_rows(usage)
    assert [row[:3] for row in rows] == [("odds_delay_1", "ss", "grid"), ("odds_tdelay_1", "tt", "grid"),
                                         ("odds_tdelay_1", "tt", "leakage"), ("(none)", "(none)", "(none)")]
    assert char.cell_totals(rows)[1] == ("odds_tdelay_1", "tt", 3, 98, pytest.approx(0.5))
    path = tmp_path / "cost.csv"
    char.write_cost(rows, str(path))
    assert path.read_text().startswith("# written by odds/characterise.py")
    found = char.read_cost(str(path))
    assert found[("odds_tdelay_1", "tt", "grid")] == (2, 98, 0.4)
    assert found[("odds_delay_1", "ss", "grid")] == (3, 98, 0.2)


@pytest.mark.parametrize("text", ["", "cell,corner,processes\n",
                                  "cell,corner,kind,processes,cycles,core_minutes\nodds_delay_1,tt,grid,three,98,0.5\n",
                                  "cell,corner,kind,processes,cycles,core_minutes\nodds_delay_1,tt,grid,3,98\n",
                                  "cell,corner,processes,cycles,core_minutes\nodds_delay_1,tt,3,98,0.5\n"])
def test_cost_file_refused(tmp_path, text):
    path = tmp_path / "cost.csv"
    path.write_text(text)
    with pytest.raises(char.CharacteriseError):
        char.read_cost(str(path))
    with pytest.raises(char.CharacteriseError):
        char.read_cost(str(tmp_path / "none.csv"))
