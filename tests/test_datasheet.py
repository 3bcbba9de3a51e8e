import os
from pathlib import Path

import pytest

from odds import datasheet, lef, template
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
    for name in ("odds_delay_1", "odds_tdelay_1", "odds_sample_1", "odds_endtap"):
        text = datasheet.page(name, libraries, f"lef/{name}.lef", PDK_ROOT)
        assert (ROOT / "doc" / "datasheets" / f"{name}.rst").read_text() == text


# flip-flops
TFF = {"tt": CASES / "tff_tt.lib", "ss": CASES / "tff_ss.lib"}


@pytest.fixture(scope="module")
def tff_libraries():
    return {corner: (str(path), lib.read_liberty(path)) for corner, path in TFF.items()}


def _row(text, *start):
    """The one table row of a page whose first cells are start."""
    rows = [line.split("  ") for line in text.splitlines()]
    rows = [[cell.strip() for cell in row if cell.strip()] for row in rows]
    found = [row for row in rows if row[:len(start)] == list(start)]
    assert len(found) == 1, (start, found)
    return found[0]


def test_sample_page(libraries):
    text = datasheet.page("odds_sample_1", libraries, str(ROOT / "lef" / "odds_sample_1.lef"), PDK_ROOT)
    group = lib.find_group(libraries["tt"][1], "cell", "odds_sample_1")

    # clock to Q at the summary's point, read from the tt tables in the test
    slew, load = lib.SLEWS_NS[1], lib.LOADS_PF[1]
    rise = lib.read_table(group, "Q", "CLK", "cell_rise").at(slew, load)
    fall = lib.read_table(group, "Q", "CLK", "cell_fall").at(slew, load)
    row = _row(text, "Clock to output", "CLK to Q", "tt")
    assert row[3] == f"{max(rise, fall) * 1000:.1f}"
    assert row[5] == ("Q rising" if rise > fall else "Q falling")

    # setup: the larger edge at the first point of both tables, where D and CLK have their fastest slew
    rise = lib.read_table(group, "D", "CLK", "rise_constraint", "setup_rising").values[0][0]
    fall = lib.read_table(group, "D", "CLK", "fall_constraint", "setup_rising").values[0][0]
    row = _row(text, "Setup", "D against CLK", "tt")
    assert row[3] == f"{max(rise, fall) * 1000:.1f}"
    assert row[5] == f"D {'rise' if rise > fall else 'fall'} at 18.6 ps, CLK at 18.6 ps"

    for heading in ("Timing summary", "Setup of D against the rising edge of CLK:",
                    "Hold of D against the rising edge of CLK:", "Minimum pulse width of CLK:", "Leakage"):
        assert heading in text
    assert "Recovery" not in text and "(clear)" not in text


def test_tff_page_from_case(tff_libraries):
    text = datasheet.page("odds_tff_1", tff_libraries, str(CASES / "odds_tff_1.lef"), PDK_ROOT)

    # the case's delay tables are a + 0.1 x + 0.3 y (tt) and a + 0.15 x + 0.45 y (ss) in ns,
    # where x and y place slew 96.6 ps and load 23.4 fF in the 2 x 2 grid
    x, y = (0.0966 - 0.0186) / (0.174 - 0.0186), (0.0234 - 0.001) / (0.3 - 0.001)
    tt, ss = 0.1 * x + 0.3 * y, 0.15 * x + 0.45 * y
    expected = [("Clock to output", "CLK to Q", "tt", 0.20 + tt, "Q rising"),
                ("Clock to output", "CLK to Q", "ss", 0.31 + ss, "Q falling"),
                ("Clock to output", "CLK to QN", "tt", 0.22 + tt, "QN falling"),
                ("Clock to output", "CLK to QN", "ss", 0.33 + ss, "QN rising"),
                ("Clear", "RN to Q", "tt", 0.15 + tt, "Q falling"),
                ("Preset", "RN to QN", "ss", 0.24 + ss, "QN rising")]
    for figure, pins, corner, value, where in expected:
        row = _row(text, figure, pins, corner)
        assert row[3] == f"{value * 1000:.1f}" and row[5] == where

    # the summary's constraints sit at the first point of each table; the larger pulse is high at tt, low at ss
    assert _row(text, "Recovery", "RN against CLK", "tt")[3::2] == ["50.0", "RN rise at 18.6 ps, CLK at 18.6 ps"]
    assert _row(text, "Recovery", "RN against CLK", "ss")[3] == "80.0"
    assert _row(text, "Removal", "RN against CLK", "tt")[3] == "30.0"
    assert _row(text, "Removal", "RN against CLK", "ss")[3] == "50.0"
    assert _row(text, "Minimum pulse width", "CLK", "tt")[3::2] == ["100.0", "high pulse, CLK at 18.6 ps"]
    assert _row(text, "Minimum pulse width", "CLK", "ss")[3::2] == ["160.0", "low pulse, CLK at 18.6 ps"]
    assert _row(text, "Minimum pulse width", "RN", "ss")[3::2] == ["120.0", "low pulse, RN at 18.6 ps"]

    # kit figures from the kit's own Liberty: sg13g2_dfrbp_1's clear arc has a fall table only
    assert _row(text, "tt", "23.4", "222.7")[-1] == "336.5"
    assert "From RN to Q (clear):" in text and "From RN to QN (preset):" in text
    assert "so the flip-flop toggles" in text and "While RN is low" in text
    assert "Setup" not in text and "Hold" not in text
    assert "CLK  input      Metal2  5      across  3.20       3.10" in text


@pytest.mark.parametrize("rise, fall, expected", [(0.3, 0.2, (0.3, "rising")), (0.2, 0.3, (0.3, "falling"))])
def test_slower_edge(rise, fall, expected):
    tables = {"cell_rise": lib.Table((0.0, 1.0), (0.0, 1.0), ((rise, rise), (rise, rise))),
              "cell_fall": lib.Table((0.0, 1.0), (0.0, 1.0), ((fall, fall), (fall, fall)))}
    assert datasheet.slower_edge(tables, 0.5, 0.5) == expected


def test_slower_edge_of_one_edge_and_of_none():
    table = lib.Table((0.0, 1.0), (0.0, 1.0), ((0.1, 0.2), (0.3, 0.4)))
    assert datasheet.slower_edge({"cell_fall": table}, 0.0, 1.0) == (0.2, "falling")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.slower_edge({"rise_transition": table}, 0.0, 0.0)


@pytest.mark.parametrize("rise, fall, expected", [
    (((0.1, 0.5), (0.2, 0.3)), ((0.1, 0.2), (0.4, 0.3)), (0.5, "rise_constraint", 1.0, 2.0)),
    (((0.1, 0.2), (0.4, 0.3)), ((0.1, 0.5), (0.2, 0.3)), (0.5, "fall_constraint", 1.0, 2.0)),
    (((-0.3, -0.2), (-0.1, -0.4)), ((-0.5, -0.6), (-0.7, -0.8)), (-0.1, "rise_constraint", 3.0, 1.0)),
])
def test_largest(rise, fall, expected):
    tables = {"rise_constraint": lib.Table((1.0, 3.0), (1.0, 2.0), rise),
              "fall_constraint": lib.Table((1.0, 3.0), (1.0, 2.0), fall)}
    assert datasheet.largest(tables) == expected


@pytest.mark.parametrize("high, low, expected", [
    ((0.1, 0.4), (0.1, 0.3), (0.4, "rise_constraint", 2.0, None)),
    ((0.1, 0.3), (0.5, 0.3), (0.5, "fall_constraint", 1.0, None)),
])
def test_largest_pulse_width(high, low, expected):
    tables = {"rise_constraint": lib.Table((1.0, 2.0), None, (high,)),
              "fall_constraint": lib.Table((1.0, 2.0), None, (low,))}
    assert datasheet.largest(tables) == expected
    with pytest.raises(datasheet.DatasheetError):
        datasheet.largest({})


def _variant(tmp_path, corner, old, new):
    """A copy of the case Liberty at one corner with one piece of text replaced."""
    text = TFF[corner].read_text()
    assert old in text
    path = tmp_path / f"tff_{corner}.lib"
    path.write_text(text.replace(old, new, 1))
    return str(path), lib.read_liberty(path)


def test_page_refuses_missing_cell(tmp_path, tff_libraries):
    broken = dict(tff_libraries, ss=_variant(tmp_path, "ss", "cell (odds_tff_1)", "cell (odds_tff_2)"))
    with pytest.raises(datasheet.DatasheetError, match=r"tff_ss.lib: no cell odds_tff_1"):
        datasheet.page("odds_tff_1", broken, str(CASES / "odds_tff_1.lef"), PDK_ROOT)


@pytest.mark.parametrize("corner, old, new, message", [
    ("tt", '"0.05, 0.12"', '"0.05"', "RN rise_constraint from CLK: unreadable table"),
    ("tt", '"0.05, 0.12", \\\n            "0.09, 0.07"', '"0.05, 0.12"', "RN rise_constraint from CLK: 1 rows where 2"),
    ("ss", '"0.3, 0.75"', '"0.3, x0.75"', "Q cell_rise from CLK: unreadable table"),
])
def test_page_refuses_garbled_table(tmp_path, tff_libraries, corner, old, new, message):
    broken = dict(tff_libraries, **{corner: _variant(tmp_path, corner, old, new)})
    with pytest.raises(lib.LibertyError, match=message):
        datasheet.page("odds_tff_1", broken, str(CASES / "odds_tff_1.lef"), PDK_ROOT)


@pytest.mark.parametrize("old, new, message", [
    ('      clear : "!RN";\n', "", "clear !RN and the ff group none"),
    ('next_state : "IQN"', 'next_state : "D"', "next_state IQN and the ff group D"),
    ("timing_type : preset;", "timing_type : clear;", r"arc from RN to QN \(negative_unate\) is only in"),
    ("timing_type : removal_rising;", "timing_type : removal_sideways;", "removal_sideways"),
    ('      clock : true;\n', "", "CLK is not the clock"),
])
def test_page_refuses_what_the_catalog_does_not_say(tmp_path, tff_libraries, old, new, message):
    broken = dict(tff_libraries, tt=_variant(tmp_path, "tt", old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.page("odds_tff_1", broken, str(CASES / "odds_tff_1.lef"), PDK_ROOT)


def test_kit_pin_by_role():
    kit = datasheet.kit_cell(PDK_ROOT, "tt", "sg13g2_dfrbp_1")
    assert [datasheet.kit_pin(kit, role) for role in ("clock", "data", "clear", "state IQ", "state IQN")] == \
        ["CLK", "D", "RESET_B", "Q", "Q_N"]
    with pytest.raises(datasheet.DatasheetError, match="kit cell has 0 input pins"):
        datasheet.kit_pin(kit, "input")


@pytest.mark.parametrize("rise, fall, expected", [
    (((0.2, 0.9), (0.9, 0.9)), ((0.1, 0.9), (0.9, 0.9)), (0.2, "rise_constraint", 1.0, 1.0)),
    (((0.1, 0.9), (0.9, 0.9)), ((0.2, 0.9), (0.9, 0.9)), (0.2, "fall_constraint", 1.0, 1.0)),
])
def test_largest_at_first_point(rise, fall, expected):
    tables = {"rise_constraint": lib.Table((1.0, 3.0), (1.0, 2.0), rise),
              "fall_constraint": lib.Table((1.0, 3.0), (1.0, 2.0), fall)}
    assert datasheet.largest(tables, first_point=True) == expected


# a block of two rows
def test_detector_page(libraries):
    lef_path = ROOT / "lef" / "odds_detector_8.lef"
    text = datasheet.page("odds_detector_8", libraries, str(lef_path), PDK_ROOT)
    macro = lef.read_macro(lef_path, "odds_detector_8")
    lines = text.splitlines()

    # pins by height, as the LEF has them; VDDT is no rail but a pin at the left side
    for pin in ("CAL", "DET", "VDDT"):
        _, (_, y1, _, y2) = macro["pins"][pin]["rects"][0]
        assert any(line.split()[:1] == [pin] and f"{y1:g} to {y2:g}" in line for line in lines), pin
    assert next(line for line in lines if line.startswith("VDDT ")).split()[-1] == "left"
    assert next(line for line in lines if line.startswith("VSS ")).split()[3:5] == ["rails", "across"]
    clock = lib.find_group(lib.find_group(libraries["ss"][1], "cell", "odds_detector_8"), "pin", "CLK")
    assert next(line for line in lines if line.startswith("CLK ")).split()[-1] == \
        f"{lib.number(clock, 'capacitance') * 1000:.2f}"
    assert "(68 sites by 2 rows), 246.7584 um2" in text

    # one-edge arcs, and no constraint tables to speak of
    group = lib.find_group(libraries["tt"][1], "cell", "odds_detector_8")
    rise = lib.read_table(group, "CAL", "CLK", "cell_rise", "rising_edge").at(lib.SLEWS_NS[1], lib.LOADS_PF[1])
    assert f"Clock to output  CLK to CAL  tt      {rise * 1000:.1f}" in text
    assert "Rise tr." in text and "Fall tr." in text
    assert "constraint" not in text.lower()


def test_committed_detector_datasheet(libraries, monkeypatch):
    monkeypatch.chdir(ROOT)
    libraries = {corner: (os.path.relpath(path, ROOT), library) for corner, (path, library) in libraries.items()}
    text = datasheet.page("odds_detector_8", libraries, "lef/odds_detector_8.lef", PDK_ROOT)
    assert (ROOT / "doc" / "datasheets" / "odds_detector_8.rst").read_text() == text


def test_placement_without_tracks():
    # a pin of the upper row lies off the one-row grid, and only its side is found
    assert datasheet.placement([("Metal2", (31.92, 5.57, 32.64, 5.77))], 32.64, tracks=False)[2] == "right"
    with pytest.raises(template.TemplateError):
        datasheet.placement([("Metal2", (31.92, 5.57, 32.64, 5.77))], 32.64)
