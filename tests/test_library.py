import klayout.db as db
import pytest

from odds import compiler, kit, library, template
from odds.library import CELLS


@pytest.fixture(scope="module")
def odds():
    kit.load_pcells()
    return library.load()


def region(layout, cell, name):
    spec = template.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(spec.layer, spec.datatype))).merged()


def test_library_lists_every_stick(odds):
    names = set(odds.layout().pcell_names())
    assert {"odds_delay_1", "odds_endtap", "odds_line"} <= names
    assert {path.stem for path in CELLS.glob("*.stick")} <= names


@pytest.mark.parametrize("name", ["odds_delay_1", "odds_endtap"])
def test_library_cell_equals_compiled_slice(odds, name):
    layout = db.Layout()
    placed = layout.create_cell(name, "ODDS", {})
    assert placed is not None
    built, cell = compiler.compile_stick(str(CELLS / f"{name}.stick"))
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD", "prBoundary"):
        assert (region(layout, placed, layer) ^ region(built, cell, layer)).is_empty(), layer


def test_endtap_takes_its_width_in_sites(odds):
    layout = db.Layout()
    cell = layout.create_cell("odds_endtap", "ODDS", {"sites": 3})
    boundary = region(layout, cell, "prBoundary").bbox()
    assert boundary.width() * template.DBU == pytest.approx(3 * template.SITE_WIDTH)


def test_delay_stage_keeps_its_drawn_width(odds):
    layout = db.Layout()
    cell = layout.create_cell("odds_delay_1", "ODDS", {"sites": 9})
    assert region(layout, cell, "prBoundary").bbox().width() == 2400


def test_line_abuts_its_slices(odds):
    layout = db.Layout()
    cell = layout.create_cell("odds_line", "ODDS", {"stages": 3})
    boundary = region(layout, cell, "prBoundary")
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, 960 + 3 * 2400 + 960, 3780)
    line = region(layout, cell, "Metal2")
    for stage in range(2):
        left = 960 + stage * 2400
        output = db.Point(left + 2400 - 360, 1890)
        following = db.Point(left + 2400 + 360, 1890)
        assert any(polygon.inside(output) and polygon.inside(following) for polygon in line.each())
