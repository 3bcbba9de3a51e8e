import math
import re
from pathlib import Path

import pytest

from odds import liberty as lib
from odds.characterise import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
KIT_LIB = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

SLEWS = (0.05, 0.2, 0.8)
LOADS = (0.01, 0.1)


def grid(offset):
    # a 3x2 table with distinct values, so that a transposed table cannot read back equal
    return lib.Table(SLEWS, LOADS, tuple(tuple(offset + 0.1234567 * (i + 1) + 0.0111111 * j for j in range(2))
                                          for i in range(3)))


def buffer_library(tables=None):
    tables = tables or {name: grid(k) for k, name in enumerate(lib.TIMING_TABLES)}
    output = lib.Pin("Y", "output", function="A", max_capacitance=0.1,
                     timings=[lib.Timing("A", "positive_unate", tables)],
                     power={"A": {name: grid(10 + k) for k, name in enumerate(lib.POWER_TABLES)}})
    cell = lib.Cell("odds_delay_1", 9.072, leakage=[("!A", 116.0), ("A", 91.5)],
                    power_pins=(("VDD", "primary_power"), ("VSS", "primary_ground")),
                    pins=[lib.Pin("A", "input", 0.0032439, 0.00324345, 0.00324434, max_transition=0.8), output])
    return lib.Library("odds_test", "tt", 1.2, 25, cells=[cell], generator="test")


def written(value):
    return float(f"{value:.6g}")


# round trip
def test_table_round_trip(tmp_path):
    path = tmp_path / "odds_test.lib"
    library = buffer_library()
    lib.write_liberty(library, path)

    parsed = lib.read_liberty(path)
    assert lib.cells(parsed) == ["odds_delay_1"]
    cell = lib.find_group(parsed, "cell", "odds_delay_1")
    assert lib.number(cell, "area") == 9.072
    assert lib.number(cell, "cell_leakage_power") == written((116.0 + 91.5) / 2)
    pin_a = lib.find_group(cell, "pin", "A")
    assert lib.attribute(pin_a, "direction") == "input"
    assert lib.number(pin_a, "rise_capacitance") == written(0.00324345)
    assert lib.attribute(lib.find_group(cell, "pin", "Y"), "function") == "A"

    timing = library.cells[0].pins[1].timings[0]
    for name in lib.TIMING_TABLES:
        table = lib.read_table(cell, "Y", "A", name)
        assert table.index_1 == SLEWS and table.index_2 == LOADS
        assert table.values == tuple(tuple(written(v) for v in row) for row in timing.tables[name].values)


def test_missing_table_writes_nothing(tmp_path):
    tables = {name: grid(0) for name in lib.TIMING_TABLES if name != "cell_fall"}
    path = tmp_path / "odds_test.lib"
    with pytest.raises(lib.LibertyError, match="cell_fall"):
        lib.write_liberty(buffer_library(tables), path)
    assert not path.exists()


@pytest.mark.parametrize("table", [
    lib.Table(SLEWS, LOADS, ((1.0, 2.0), (3.0,), (5.0, 6.0))),
    lib.Table(SLEWS, LOADS, ((1.0, 2.0), (3.0, math.nan), (5.0, 6.0))),
    lib.Table(SLEWS, LOADS, ((1.0, 2.0), (3.0, math.inf), (5.0, 6.0))),
    lib.Table((0.05, 0.8, 0.2), LOADS, ((1.0, 2.0), (3.0, 4.0), (5.0, 6.0))),
    lib.Table(SLEWS, (0.1, 0.1), ((1.0, 2.0), (3.0, 4.0), (5.0, 6.0))),
    lib.Table(SLEWS, LOADS, ((1.0, 2.0), (3.0, 4.0))),
], ids=["short_row", "nan", "inf", "slews_not_rising", "loads_equal", "row_missing"])
def test_garbled_table_writes_nothing(tmp_path, table):
    tables = {name: grid(0) for name in lib.TIMING_TABLES}
    tables["cell_rise"] = table
    path = tmp_path / "odds_test.lib"
    with pytest.raises(lib.LibertyError):
        lib.write_liberty(buffer_library(tables), path)
    assert not path.exists()


# interpolation
def test_table_at():
    table = lib.Table((0.1, 0.3), (0.01, 0.05, 0.09), ((1.0, 2.0, 4.0), (3.0, 5.0, 9.0)))
    assert table.at(0.3, 0.05) == 5.0
    assert table.at(0.1, 0.09) == 4.0
    assert table.at(0.2, 0.03) == pytest.approx((1 + 3 + 2 + 5) / 4)
    assert table.at(0.15, 0.07) == pytest.approx(0.75 * 0.5 * 2 + 0.25 * 0.5 * 5 + 0.75 * 0.5 * 4 + 0.25 * 0.5 * 9)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.05), (0.3001, 0.05), (0.2, 0.0099), (0.2, 0.0901)])
def test_table_at_outside(slew, load):
    table = lib.Table((0.1, 0.3), (0.01, 0.05, 0.09), ((1.0, 2.0, 4.0), (3.0, 5.0, 9.0)))
    with pytest.raises(lib.LibertyError):
        table.at(slew, load)


# reading
def test_read_missing_file(tmp_path):
    with pytest.raises(lib.LibertyError):
        lib.read_liberty(tmp_path / "absent.lib")


def test_read_garbled_file():
    with pytest.raises(lib.LibertyError):
        lib.read_liberty(CASES / "truncated.lib")


def test_read_short_row():
    cell = lib.find_group(lib.read_liberty(CASES / "short_row.lib"), "cell", "odds_delay_1")
    with pytest.raises(lib.LibertyError):
        lib.read_table(cell, "Y", "A", "cell_rise")
    with pytest.raises(lib.LibertyError):
        lib.read_table(cell, "Y", "A", "cell_fall")


# kit grid and naming
def test_grid_matches_kit():
    text = KIT_LIB.read_text()
    template = re.search(r"lu_table_template\s*\(\s*TIMING_DELAY_7x7ds1\s*\)\s*\{(.*?)\}", text, re.DOTALL)
    assert template, f"no TIMING_DELAY_7x7ds1 in {KIT_LIB}"

    def index(name):
        found = re.search(rf"{name}\s*\(\s*\"([^\"]*)\"\s*\)", template.group(1))
        return tuple(float(value) for value in found.group(1).split(","))

    assert lib.SLEWS_NS == index("index_1")
    assert lib.LOADS_PF == index("index_2")
    for name, value in [("input_threshold_pct", lib.DELAY_THRESHOLD_PCT),
                        ("output_threshold_pct", lib.DELAY_THRESHOLD_PCT),
                        ("slew_lower_threshold_pct", lib.SLEW_LOWER_PCT),
                        ("slew_upper_threshold_pct", lib.SLEW_UPPER_PCT)]:
        for edge in ("rise", "fall"):
            found = re.search(rf"^\s*{name}_{edge}\s*:\s*([\d.]+)\s*;", text, re.MULTILINE)
            assert found and float(found.group(1)) == value, f"{name}_{edge}"


def test_corner_names():
    names = [lib.corner_name(corner) for corner in corners(ROOT / "signoff" / "odds.limits.toml")]
    assert names == ["odds_tt_1p20V_25C", "odds_ss_1p08V_125C"]
    assert lib.corner_name({"name": "ff", "vdd": 1.32, "temp": -40}) == "odds_ff_1p32V_m40C"
