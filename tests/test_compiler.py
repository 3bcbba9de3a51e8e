from pathlib import Path

import klayout.db as db
import pytest

from odds import compiler, stick, template
from odds.stick import StickError
from odds.template import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "stick"
WIDTH = template.width_for_sites(5)
LINE_Y = (1.79, 1.99)


def layer(layout, name):
    spec = LAYERS[name]
    return layout.layer(spec.layer, spec.datatype)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


def labels(layout, cell, name):
    return list(db.Texts(cell.begin_shapes_rec(layer(layout, name))).each())


def area(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(template.DBU))


def dbox(box):
    return box.to_dtype(template.DBU)


def boxes(shapes):
    return [dbox(polygon.bbox()) for polygon in shapes.merged().each()]


def covers(shapes, x1, y1, x2, y2):
    return (area(x1, y1, x2, y2) - shapes).is_empty()


@pytest.fixture(scope="module")
def delay():
    return compiler.compile_stick(str(CELLS / "odds_delay_1.stick"))


@pytest.fixture(scope="module")
def endtap():
    return compiler.compile_stick(str(CELLS / "odds_endtap.stick"))


def test_rails(delay):
    metal1 = region(*delay, "Metal1")
    assert covers(metal1, 0, -0.22, WIDTH, 0.22)
    assert covers(metal1, 0, 3.56, WIDTH, 4.00)


def test_wells_and_implants(delay):
    assert dbox(region(*delay, "NWell").bbox()) == db.DBox(-0.24, 1.75, WIDTH + 0.24, 4.17)
    psd = region(*delay, "pSD")
    assert covers(psd, 0, -0.18, WIDTH, 0.18)
    assert covers(psd, 0, 1.76, WIDTH, 3.60)


def test_boundary(delay):
    boundary = region(*delay, "prBoundary").merged()
    assert boundary.is_box()
    assert dbox(boundary.bbox()) == db.DBox(0, 0, WIDTH, 3.78)


def test_substrate_tap(delay):
    tap = region(*delay, "Activ").merged().interacting(area(0, -0.01, WIDTH, 0.01))
    assert boxes(tap) == [db.DBox(0, -0.15, WIDTH, 0.15)]
    contacts = region(*delay, "Cont").interacting(tap)
    assert sorted(box.left for box in boxes(contacts)) == pytest.approx(
        [0.16 + 0.48 * k for k in range(5)])


def test_device_rows(delay):
    activ = boxes(region(*delay, "Activ"))
    pmos = [box for box in activ if box.bottom >= 1.75 and box.top < 3.63]
    nmos = [box for box in activ if box.bottom > 0.15 and box.top < 1.75]
    assert len(pmos) == len(nmos) == 2
    assert all(box.top <= 3.30 + 1e-9 for box in pmos)
    assert all(box.bottom == pytest.approx(0.50) for box in nmos)


def test_pins_have_labels(delay):
    pins = list(region(*delay, "Metal2.pin").merged().each())
    found = {text.string: text.position() for text in labels(*delay, "Metal2.text")}
    assert sorted(found) == ["A", "Y"]
    for pin in pins:
        assert any(pin.inside(point) for point in found.values())
    line_in = next(dbox(pin.bbox()) for pin in pins if pin.inside(found["A"]))
    line_out = next(dbox(pin.bbox()) for pin in pins if pin.inside(found["Y"]))
    assert (line_in.bottom, line_in.top) == pytest.approx(LINE_Y)
    assert (line_out.bottom, line_out.top) == pytest.approx(LINE_Y)
    assert line_in.left == 0
    assert line_out.right == pytest.approx(WIDTH)


def test_via1_on_grid(delay):
    vias = list(region(*delay, "Via1").each())
    assert vias
    for via in vias:
        box = via.bbox()
        assert (box.left + box.right) % 10 == 0
        assert (box.bottom + box.top) % 10 == 0


def test_mirrored_keeps_line_track(delay):
    layout, cell = delay
    top = layout.create_cell("mirrored")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, 3780)))
    pins = boxes(region(layout, top, "Metal2.pin"))
    assert len(pins) == 2
    for pin in pins:
        assert (pin.bottom, pin.top) == pytest.approx(LINE_Y)


def test_abutted_copies_join_line(delay):
    layout, cell = delay
    top = layout.create_cell("pair")
    for x in (0, 2400):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    metal2 = region(layout, top, "Metal2").merged()
    found = labels(layout, top, "Metal2.text")
    second_in = next(text.position() for text in found if text.string == "A" and text.position().x > 2400)
    first_out = next(text.position() for text in found if text.string == "Y" and text.position().x < 2400)
    line = next(polygon for polygon in metal2.each() if polygon.inside(second_in))
    assert line.inside(first_out)

    wiring = region(*delay, "Metal2") - region(*delay, "Metal2.pin")
    for x in (0, WIDTH):
        assert wiring.interacting(area(x - 0.001, -1, x + 0.001, 5)).is_empty()


@pytest.mark.parametrize("case, words", [("unknown_net", "unknown net"), ("nmos_too_wide", "above the NMOS row")])
def test_failed_cell_writes_nothing(tmp_path, case, words):
    out = tmp_path / "odds_case.gds"
    with pytest.raises(StickError, match=words):
        compiler.write_gds(str(CASES / f"{case}.stick"), str(out))
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


class MissingLibrary:
    def name(self):
        return "nokit_dev"


def test_library_not_loaded(monkeypatch):
    monkeypatch.setattr("odds.compiler.kit.load_pcells", MissingLibrary)
    with pytest.raises(StickError, match=r"odds_delay_1\.stick:9:1: create_cell returned None"):
        compiler.compile_stick(str(CELLS / "odds_delay_1.stick"))


def test_device_too_wide_for_row():
    with pytest.raises(StickError, match=r"nmos_too_wide\.stick:5:1: nmos Activ .* above the NMOS row"):
        compiler.compile_stick(str(CASES / "nmos_too_wide.stick"))


def test_endtap(endtap):
    layout, cell = endtap
    width = template.width_for_sites(2)
    assert cell.child_instances() == 0
    metal1 = region(layout, cell, "Metal1")
    assert covers(metal1, 0, -0.22, width, 0.22)
    assert covers(metal1, 0, 3.56, width, 4.00)
    assert boxes(region(layout, cell, "Activ")) == [db.DBox(0, -0.15, width, 0.15),
                                                   db.DBox(0, 3.63, width, 3.93)]
    assert dbox(region(layout, cell, "NWell").bbox()) == db.DBox(-0.24, 1.75, width + 0.24, 4.17)
    assert covers(region(layout, cell, "pSD"), 0, -0.18, width, 0.18)


def test_fill_has_no_tap_and_no_device():
    layout, cell = compiler.compile_stick(str(CELLS / "odds_fill_1.stick"))
    width = template.width_for_sites(1)
    assert cell.child_instances() == 0
    for name in ("Activ", "Cont", "GatPoly", "Metal2", "Metal3"):
        assert region(layout, cell, name).is_empty(), name
    metal1 = region(layout, cell, "Metal1")
    assert covers(metal1, 0, -0.22, width, 0.22)
    assert covers(metal1, 0, 3.56, width, 4.00)
    assert dbox(region(layout, cell, "NWell").bbox()) == db.DBox(-0.24, 1.75, width + 0.24, 4.17)
    assert covers(region(layout, cell, "pSD"), 0, -0.18, width, 0.18)
    assert covers(region(layout, cell, "pSD"), 0, 1.76, width, 3.60)


def test_pcell_without_contacts_is_refused():
    # past the parser's own width rule, so that the compiler's look at the PCell is what fails
    uncontacted = stick.parse_text("cell odds_case\nsites 3\nnets A Y\ncolumn first 0.72\n"
                                   "nmos first 0.30u VSS A Y\n", "odds_case.stick")
    uncontacted.devices[0].width = 0.295
    with pytest.raises(StickError, match=r"odds_case\.stick:5:1: the PCell drew nmos 0.295u without contacts"):
        compiler.compile_stick(uncontacted)


def test_test_supply_strap():
    layout, cell = compiler.compile_stick(str(CELLS / "odds_tdelay_1.stick"))
    assert boxes(region(layout, cell, "Metal3")) == [db.DBox(0, 2.51, WIDTH, 2.95)]
    assert boxes(region(layout, cell, "Metal3.pin")) == [db.DBox(0, 2.51, WIDTH, 2.95)]
    assert [text.string for text in labels(layout, cell, "Metal3.text")] == ["VDDT"]

    # the PMOS sources reach the strap, never the VDD rail
    metal1 = region(layout, cell, "Metal1").merged()
    rail = [polygon for polygon in metal1.each() if polygon.bbox().top == 4000]
    assert len(rail) == 1
    assert dbox(rail[0].bbox()).bottom >= 3.56 - 1e-9

def row_activ(layout, cell, bottom, top):
    activ = region(layout, cell, "Activ").merged()
    return [box for box in boxes(activ) if box.bottom >= bottom and box.top <= top]


def test_neighbours_share_a_diffusion():
    layout, cell = compiler.compile_stick(str(CASES / "shared.stick"))
    nmos = row_activ(layout, cell, 0.30, 1.75)
    pmos = row_activ(layout, cell, 1.75, 3.60)
    assert nmos == [db.DBox(0.215, 0.50, 1.535, 1.24)]
    assert pmos == [db.DBox(0.215, 2.18, 1.535, 3.30)]
    # the shared strip carries one column of contacts, drawn by both PCells on the same spot
    strip = region(layout, cell, "Cont").merged() & area(0.80, 0.50, 0.96, 1.24)
    assert len(boxes(strip)) == 2


@pytest.mark.parametrize("case, words", [
    ("shared_narrower", r"nmos on column second meets the one on column first, but 0.5u and 0.74u cannot share"),
    ("shared_wider", r"nmos on column second meets the one on column first, but 0.74u and 0.5u cannot share"),
    ("shared_other_net", r"shares its left diffusion with column first, which is on VSS, not Y"),
    ("shared_offset", r"meets the one on column first without sharing a diffusion"),
    ("activ_touching", r"meets the one on column first without sharing a diffusion"),
])
def test_bad_share_names_the_device(case, words):
    with pytest.raises(StickError, match=rf"{case}\.stick:7:1: .*{words}"):
        compiler.compile_stick(str(CASES / f"{case}.stick"))


def test_activ_just_apart_is_left_to_drc():
    layout, cell = compiler.compile_stick(str(CASES / "activ_apart.stick"))
    assert len(row_activ(layout, cell, 0.30, 1.75)) == 2


@pytest.fixture(scope="module")
def sample():
    return compiler.compile_stick(str(CELLS / "odds_sample_1.stick"))


def track_band(track):
    y = template.track_y(track)
    return y - template.TRACK_WIDTH / 2, y + template.TRACK_WIDTH / 2


def test_sample_pins(sample):
    layout, cell = sample
    width = template.width_for_sites(24)
    pins = {text.string: text.position() for text in labels(layout, cell, "Metal2.text")}
    assert sorted(pins) == ["CLK", "D", "Q", "QN"]
    shapes = [dbox(polygon.bbox()) for polygon in region(layout, cell, "Metal2.pin").merged().each()]
    found = {}
    for name, point in pins.items():
        found[name] = next(box for box in shapes if box.contains(point.to_dtype(template.DBU)))
    for name, track in (("CLK", 4), ("Q", 4), ("D", 2), ("QN", 3)):
        assert (found[name].bottom, found[name].top) == pytest.approx(track_band(track))
        assert found[name].width() >= template.PIN_MIN_LENGTH - 1e-9
    assert found["CLK"].left == 0
    assert found["Q"].right == pytest.approx(width)
    for name in ("D", "QN"):
        assert found[name].left >= template.M2_SIDE_CLEARANCE - 1e-9
        assert found[name].right <= width - template.M2_SIDE_CLEARANCE + 1e-9


def assert_metal2_on_tracks(layout, cell, width):
    """Every Metal2 shape inside a track band, and wiring other than pins off both sides."""
    tracks = db.Region()
    for track in template.TRACKS:
        bottom, top = track_band(track)
        tracks.insert(area(0, bottom, width, top))
    metal2 = region(layout, cell, "Metal2").merged()
    assert (metal2 - tracks).is_empty()
    wiring = metal2 - region(layout, cell, "Metal2.pin")
    clearance = template.M2_SIDE_CLEARANCE - 0.001
    assert wiring.interacting(area(-1, -1, clearance, 5)).is_empty()
    assert wiring.interacting(area(width - clearance, -1, width + 1, 5)).is_empty()


def assert_metal1_off_the_sides(layout, cell, width):
    """Metal1 other than the rails keeps its clearance from both sides."""
    inner = region(layout, cell, "Metal1") - area(-1, -0.22, width + 1, 0.22) - area(-1, 3.56, width + 1, 4.00)
    clearance = template.M1_SIDE_CLEARANCE - 0.001
    assert inner.interacting(area(-1, -1, clearance, 5)).is_empty()
    assert inner.interacting(area(width - clearance, -1, width + 1, 5)).is_empty()


def test_sample_keeps_metal3_free_and_metal2_on_tracks(sample):
    layout, cell = sample
    width = template.width_for_sites(24)
    assert region(layout, cell, "Metal3").is_empty()
    assert region(layout, cell, "Via2").is_empty()
    assert_metal2_on_tracks(layout, cell, width)


def test_sample_metal1_keeps_off_the_sides(sample):
    layout, cell = sample
    width = template.width_for_sites(24)
    assert_metal1_off_the_sides(layout, cell, width)


def test_sample_shares_two_diffusions_per_row(sample):
    layout, cell = sample
    # twelve gates in ten islands: mk with sk and s with q share their rail diffusions
    assert len(row_activ(*sample, 0.30, 1.75)) == 10
    assert len(row_activ(*sample, 1.75, 3.60)) == 10
    assert cell.child_instances() == 24


@pytest.fixture(scope="module")
def tff():
    return compiler.compile_stick(str(CELLS / "odds_tff_1.stick"))


def pin_boxes(layout, cell):
    pins = {text.string: text.position() for text in labels(layout, cell, "Metal2.text")}
    shapes = [dbox(polygon.bbox()) for polygon in region(layout, cell, "Metal2.pin").merged().each()]
    return {name: next(box for box in shapes if box.contains(point.to_dtype(template.DBU)))
            for name, point in pins.items()}


def test_tff_pins(tff):
    width = template.width_for_sites(27)
    found = pin_boxes(*tff)
    assert sorted(found) == ["CLK", "Q", "QN", "RN"]
    for name, track in (("CLK", 5), ("RN", 7), ("Q", 2), ("QN", 3)):
        assert (found[name].bottom, found[name].top) == pytest.approx(track_band(track))
        assert found[name].width() >= template.PIN_MIN_LENGTH - 1e-9
    for name in ("CLK", "RN"):
        assert (found[name].left, found[name].right) == pytest.approx((0, width))
    for name in ("Q", "QN"):
        assert found[name].left >= template.M2_SIDE_CLEARANCE - 1e-9
        assert found[name].right <= width - template.M2_SIDE_CLEARANCE + 1e-9


def test_tff_keeps_metal2_on_tracks(tff):
    layout, cell = tff
    width = template.width_for_sites(27)
    assert_metal2_on_tracks(layout, cell, width)


def test_tff_metal1_keeps_off_the_sides(tff):
    layout, cell = tff
    width = template.width_for_sites(27)
    assert_metal1_off_the_sides(layout, cell, width)


def test_tff_metal3_only_joins_the_buses(tff):
    layout, cell = tff
    # one Metal3 piece for CLK (tracks 4 to 5) and one for RN (tracks 3 to 7), each with a Via2 at both ends
    pieces = boxes(region(layout, cell, "Metal3"))
    assert len(pieces) == 2
    assert len(boxes(region(layout, cell, "Via2"))) == 4
    spans = sorted((round(box.bottom, 3), round(box.top, 3)) for box in pieces)
    assert spans == [(1.37, 3.25), (1.79, 2.41)]


def test_tff_stacks_share_their_series_diffusions(tff):
    layout, cell = tff
    # fourteen gates in eleven islands: the two NAND stacks and the s, q pair share diffusions
    assert len(row_activ(layout, cell, 0.30, 1.75)) == 11
    assert len(row_activ(layout, cell, 1.75, 3.60)) == 11
    assert cell.child_instances() == 28


@pytest.fixture(scope="module")
def dffn():
    return compiler.compile_stick(str(CELLS / "odds_dffn_1.stick"))


def test_dffn_pins(dffn):
    width = template.width_for_sites(27)
    found = pin_boxes(*dffn)
    assert sorted(found) == ["CLK", "D", "Q", "QN", "RN"]
    for name, track in (("CLK", 5), ("RN", 7), ("D", 1), ("Q", 2), ("QN", 3)):
        assert (found[name].bottom, found[name].top) == pytest.approx(track_band(track))
        assert found[name].width() >= template.PIN_MIN_LENGTH - 1e-9
    for name in ("CLK", "RN"):
        assert (found[name].left, found[name].right) == pytest.approx((0, width))
    for name in ("D", "Q", "QN"):
        assert found[name].left >= template.M2_SIDE_CLEARANCE - 1e-9
        assert found[name].right <= width - template.M2_SIDE_CLEARANCE + 1e-9


def test_dffn_keeps_metal2_on_tracks(dffn):
    layout, cell = dffn
    assert_metal2_on_tracks(layout, cell, template.width_for_sites(27))


def test_dffn_metal1_keeps_off_the_sides(dffn):
    layout, cell = dffn
    assert_metal1_off_the_sides(layout, cell, template.width_for_sites(27))


def test_dffn_metal3_only_joins_the_buses(dffn):
    layout, cell = dffn
    pieces = boxes(region(layout, cell, "Metal3"))
    assert len(boxes(region(layout, cell, "Via2"))) == 4
    spans = sorted((round(box.bottom, 3), round(box.top, 3)) for box in pieces)
    assert spans == [(1.37, 3.25), (1.79, 2.41)]


def test_dffn_stacks_share_their_series_diffusions(dffn):
    layout, cell = dffn
    assert len(row_activ(layout, cell, 0.30, 1.75)) == 11
    assert len(row_activ(layout, cell, 1.75, 3.60)) == 11
    assert cell.child_instances() == 28
