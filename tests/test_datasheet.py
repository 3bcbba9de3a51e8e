import os
from pathlib import Path

import pytest

from odds import datasheet, lef
from odds import liberty as lib

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TT, SS = ROOT / "lib" / "odds_tt_1p20V_25C.lib", ROOT / "lib" / "odds_ss_1p08V_125C.lib"


@pytest.fixture(scope="module")
def libraries():
    return {"tt": (str(TT), lib.read_liberty(TT)), "ss": (str(SS), lib.read_liberty(SS))}


# LEF reading
def test_read_macro():
    macro = lef.read_macro(ROOT / "lef" / "odds_delay_1.lef", "odds_delay_1")
    assert macro["size"] == (2.4, 3.78)
    assert macro["pins"]["A"]["direction"] == "INPUT"
    assert macro["pins"]["Y"]["direction"] == "OUTPUT"
    assert macro["pins"]["VDD"]["use"] == "POWER"
    assert macro["pins"]["A"]["rects"] == [("Metal2", (0.0, 1.79, 0.72, 1.99))]


@pytest.mark.parametrize("case", ["absent.lef", "no_macro.lef", "garbled_rect.lef", "pin_without_shape.lef"])
def test_read_macro_refuses(case):
    with pytest.raises(lef.LefError):
        lef.read_macro(CASES / case, "odds_delay_1")


@pytest.mark.parametrize("box, expected", [
    ((0, 1.79, 0.72, 1.99), ("4", "left")),
    ((1.68, 1.79, 2.4, 1.99), ("4", "right")),
    ((0, 2.21, 2.4, 2.41), ("5", "across")),
    ((0.5, 0.53, 1.3, 0.73), ("1", "inside")),
    ((0, 1.80, 0.72, 2.00), ("off track", "")),
])
def test_placement(box, expected):
    assert datasheet.placement([("Metal2", box)], 2.4)[1:] == expected


# page
def test_delay_page_figures(libraries):
    text = datasheet.page("odds_delay_1", libraries, str(ROOT / "lef" / "odds_delay_1.lef"), PDK_ROOT)

    # hand reading: tt cell_rise of the committed Liberty at the second slew and load, and
    # sg13g2_buf_1's cell_rise at the same point in the kit's typical library (149.228 ps)
    group = lib.find_group(libraries["tt"][1], "cell", "odds_delay_1")
    rise = lib.read_table(group, "Y", "A", "cell_rise").values[1][1]
    row = next(line for line in text.splitlines() if line.startswith("tt      23.4"))
    assert row.split()[2] == f"{rise * 1000:.1f}"
    assert row.split()[6] == "149.2"
    assert "9.0720 um2" in text and "sg13g2_buf_1, is 7.2576 um2" in text
    assert "A    input      Metal2  4      left" in text


def test_endcap_page(libraries):
    text = datasheet.page("odds_endtap", libraries, str(ROOT / "lef" / "odds_endtap.lef"), PDK_ROOT)
    assert "no logic" in text and "Delay" not in text


def test_page_refuses_missing_leakage_state(tmp_path, libraries):
    stripped = tmp_path / "ss.lib"
    text = SS.read_text()
    start = text.index("    leakage_power () {")
    end = text.index("}", start) + 2
    stripped.write_text(text[:start] + text[end:])
    broken = dict(libraries, ss=(str(stripped), lib.read_liberty(stripped)))
    with pytest.raises(datasheet.DatasheetError, match="leakage"):
        datasheet.page("odds_delay_1", broken, str(ROOT / "lef" / "odds_delay_1.lef"), PDK_ROOT)


def test_page_refuses_area_mismatch(libraries):
    with pytest.raises(datasheet.DatasheetError, match="area"):
        datasheet.page("odds_delay_1", libraries, str(CASES / "wide_delay.lef"), PDK_ROOT)


def test_kit_cell_refuses():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.kit_cell(PDK_ROOT, "tt", "sg13g2_nocell_1")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.kit_cell(str(ROOT / "tests" / "cases" / "nokit"), "tt", "sg13g2_buf_1")


def test_committed_datasheets(libraries, monkeypatch):
    monkeypatch.chdir(ROOT)
    libraries = {corner: (os.path.relpath(path, ROOT), library) for corner, (path, library) in libraries.items()}
    for name in ("odds_delay_1", "odds_endtap"):
        text = datasheet.page(name, libraries, f"lef/{name}.lef", PDK_ROOT)
        assert (ROOT / "doc" / "datasheets" / f"{name}.rst").read_text() == text
