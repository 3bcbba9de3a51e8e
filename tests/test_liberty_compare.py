import re

import pytest

from odds import liberty as lib

SLEWS = (0.05, 0.2, 0.8)
LOADS = (0.01, 0.1)


def grid(base, changes=None):
    values = [[base * (1 + 0.5 * i + 0.25 * j) for j in range(len(LOADS))] for i in range(len(SLEWS))]
    for (i, j), factor in (changes or {}).items():
        values[i][j] *= factor
    return lib.Table(SLEWS, LOADS, tuple(tuple(row) for row in values))


def library(delay=None, energy=None, capacitance=0.0032):
    """A one-cell library; delay and energy are {(i, j): factor} on the cell_rise and rise_power tables."""
    tables = {name: grid(0.05 + 0.01 * k) for k, name in enumerate(lib.TIMING_TABLES)}
    tables["cell_rise"] = grid(0.05, delay)
    power = {"rise_power": grid(0.004, energy), "fall_power": grid(0.002)}
    output = lib.Pin("Y", "output", function="A", max_capacitance=0.1,
                     timings=[lib.Timing("A", "positive_unate", tables)], power={"A": power})
    cell = lib.Cell("odds_delay_1", 9.072, leakage=[("!A", 116.0), ("A", 91.5)],
                    power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground")),
                    pins=[lib.Pin("A", "input", capacitance, capacitance, capacitance, max_transition=0.8), output])
    return lib.Library("odds_test", "tt", 1.2, 25, cells=[cell], generator="test")


def write(tmp_path, name, library_):
    path = tmp_path / f"{name}.lib"
    lib.write_liberty(library_, path)
    return path


def by_kind(differences):
    return {found.kind: found for found in differences}


def test_same_library(tmp_path):
    path = write(tmp_path, "old", library())
    found = by_kind(lib.compare(path, path))
    assert set(found) == {"capacitance", "delay", "slew", "energy", "leakage"}
    assert found["delay"].values == 12 and found["energy"].values == 12 and found["leakage"].values == 3
    assert all(difference.worst == 0 and difference.absolute == 0 for difference in found.values())


@pytest.mark.parametrize("factor, beyond", [(1.0101, True), (1.0099, False)])
def test_energy_just_past_one_percent(tmp_path, factor, beyond):
    old, new = write(tmp_path, "old", library()), write(tmp_path, "new", library(energy={(2, 1): factor}))
    found = by_kind(lib.compare(old, new))["energy"]
    assert found.relative == pytest.approx(factor - 1, rel=1e-3)
    assert (found.worst > 1) == beyond
    assert found.worst_at == "Y power from A rise_power at 0.8, 0.1"
    assert by_kind(lib.compare(old, new))["delay"].worst == 0


# cell_rise at (0, 0) is 50 ps, where 1 ps is 2 %; at (2, 1) it is 112.5 ps, where 1 % is 1.125 ps
@pytest.mark.parametrize("point, factor, beyond", [((0, 0), 1.019, False), ((0, 0), 1.021, True),
                                                   ((2, 1), 1.0099, False), ((2, 1), 1.0101, True)])
def test_delay_floor_and_relative(tmp_path, point, factor, beyond):
    old, new = write(tmp_path, "old", library()), write(tmp_path, "new", library(delay={point: factor}))
    assert (by_kind(lib.compare(old, new))["delay"].worst > 1) == beyond


@pytest.mark.parametrize("first, second", [(1.02, 1.03), (1.03, 1.02)])
def test_largest_picked_in_both_orders(tmp_path, first, second):
    old = write(tmp_path, "old", library())
    new = write(tmp_path, "new", library(energy={(0, 0): first, (1, 1): second}))
    found = by_kind(lib.compare(old, new))["energy"]
    at = "Y power from A rise_power at " + ("0.05, 0.01" if first > second else "0.2, 0.1")
    assert found.relative == pytest.approx(max(first, second) - 1, rel=1e-3)
    assert found.relative_at == at and found.worst_at == at
    # 7 fJ at (1, 1) against 4 fJ at (0, 0), so the largest absolute difference stays at (1, 1) in both orders
    assert found.absolute_at == "Y power from A rise_power at 0.2, 0.1"


@pytest.mark.parametrize("pattern, replacement", [
    (r"\n\s*cell_fall \(.*?\n\s*\}", ""),
    (r"\n\s*fall_power \(.*?\n\s*\}", ""),
    (r"\n\s*rise_capacitance : [^;]*;", ""),
    (r"\n\s*leakage_power \(\) \{.*?\}", ""),
    (r'index_2 \("0.01, 0.1"\)', 'index_2 ("0.01, 0.2")'),
    (r"cell \(odds_delay_1\)", "cell (odds_other_1)"),
])
def test_missing_on_one_side(tmp_path, pattern, replacement):
    old = write(tmp_path, "old", library())
    text = old.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.DOTALL)
    assert count == 1
    new = tmp_path / "new.lib"
    new.write_text(changed)
    for pair in ((old, new), (new, old)):
        with pytest.raises(lib.LibertyError):
            lib.compare(*pair)


def test_named_cell_must_be_on_both_sides(tmp_path):
    path = write(tmp_path, "old", library())
    assert lib.compare(path, path, cells=["odds_delay_1"])
    with pytest.raises(lib.LibertyError, match="odds_tdelay_1"):
        lib.compare(path, path, cells=["odds_tdelay_1"])


def test_garbled_and_missing_file(tmp_path):
    old = write(tmp_path, "old", library())
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(old.read_text()[:400])
    with pytest.raises(lib.LibertyError):
        lib.compare(old, garbled)
    with pytest.raises(lib.LibertyError):
        lib.compare(old, tmp_path / "none.lib")


def test_command(tmp_path, capsys):
    old = write(tmp_path, "old", library())
    assert lib.main(["compare", str(old), str(write(tmp_path, "near", library(energy={(0, 1): 1.005})))]) == 0
    assert "0 of 5 kinds beyond 1 %" in capsys.readouterr().out
    assert lib.main(["compare", str(old), str(write(tmp_path, "far", library(energy={(0, 1): 1.02})))]) == 1
    assert lib.main(["compare", str(old), str(tmp_path / "none.lib")]) == 1
