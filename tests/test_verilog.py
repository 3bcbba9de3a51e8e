import re
from pathlib import Path

import pytest

from odds import liberty as lib
from odds import verilog

ROOT = Path(__file__).resolve().parent.parent
TT_LIB = "lib/odds_tt_1p20V_25C.lib"


@pytest.fixture(scope="module")
def tt_library():
    return lib.read_liberty(ROOT / TT_LIB)


@pytest.mark.parametrize("function, expected", [
    ("A", "A"),
    ("!A", "~A"),
    ("A&B", "(A & B)"),
    ("A B", "(A & B)"),
    ("A|B", "(A | B)"),
    ("A^!B", "(A ^ ~B)"),
    ("A (B+C)", "(A & (B | C))"),
    ("A^B&C", "((A ^ B) & C)"),
    ("A|B C", "(A | (B & C))"),
])
def test_expression(function, expected):
    assert verilog.expression(function) == expected


@pytest.mark.parametrize("function", [
    "A'",
    "(A+B)'",
    "A $ B",
    "",
    "A &",
    "(A",
    "A)",
    "A ^ | B",
    "A !",
])
def test_expression_refuses(function):
    with pytest.raises(verilog.VerilogError):
        verilog.expression(function)


def test_specify_delays(tt_library):
    cell = lib.find_group(tt_library, "cell", "odds_delay_1")
    rise = lib.read_table(cell, "Y", "A", "cell_rise").values[verilog.SPECIFY_SLEW_INDEX][verilog.SPECIFY_LOAD_INDEX]
    fall = lib.read_table(cell, "Y", "A", "cell_fall").values[verilog.SPECIFY_SLEW_INDEX][verilog.SPECIFY_LOAD_INDEX]
    assert round(rise, 3) != round(fall, 3)

    text = verilog.model(tt_library, TT_LIB, "odds_delay_1")
    found = re.findall(r"^\s*\(A \+=> Y\) = \(([\d.]+), ([\d.]+)\);$", text, re.MULTILINE)
    assert found == [(f"{rise:.3f}", f"{fall:.3f}")]


def test_committed_models(tt_library):
    models = sorted((ROOT / "verilog").glob("*.v"))
    assert models
    for path in models:
        assert path.read_text() == verilog.model(tt_library, TT_LIB, path.stem), path.name


@pytest.mark.parametrize("name", ["odds_delay_1", "odds_endtap"])
def test_cell_missing_from_liberty(tmp_path, name):
    path = tmp_path / "empty.lib"
    lib.write_liberty(lib.Library("odds_empty", "tt", 1.2, 25), path)
    with pytest.raises(lib.LibertyError):
        verilog.model(lib.read_liberty(path), str(path), name)
