import collections
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from odds import detector, floorplan, kit, library, template

ROOT = Path(__file__).resolve().parent.parent
HDL21 = ROOT / "build" / "hdl21" / "bin" / "python"
BOUNDARY = template.LAYERS["prBoundary"]


def schematic_counts(stages, folder):
    """Slices of the hdl21 schematic by cell name, written in hdl21's own venv."""
    result = subprocess.run([str(HDL21), "-m", "odds.netlists", "--detector", str(stages), "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (folder / f"odds_detector_{stages}.spice").read_text()
    cells = re.findall(r"^x\S+\s.*\s(odds_\w+)\s*$", text, re.MULTILINE)
    return collections.Counter(cells)


def layout_rows(stages):
    """Slices of the assembled layout by row and cell name, and each row's width in um."""
    layout, cell = detector.assemble(stages)
    rows = {"control": collections.Counter(), "experimental": collections.Counter()}
    widths = collections.Counter()
    boundary = layout.layer(BOUNDARY.layer, BOUNDARY.datatype)
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        row = "experimental" if instance.trans.is_mirror() else "control"
        rows[row][child.name] += 1
        widths[row] += child.bbox_per_layer(boundary).width() * template.DBU
    return rows, widths, cell.bbox_per_layer(boundary)


@pytest.mark.parametrize("stages", [4, 6, 12, 24])
def test_layout_and_schematic_agree(stages, tmp_path):
    rows, widths, boundary = layout_rows(stages)
    assert rows["control"][floorplan.DELAY] == stages
    assert rows["experimental"][floorplan.TEST_DELAY] == stages - 2
    assert rows["control"][floorplan.SAMPLER] == rows["experimental"][floorplan.SAMPLER] == 1
    assert widths["control"] == pytest.approx(widths["experimental"])
    assert boundary.width() * template.DBU == pytest.approx(widths["control"])
    assert boundary.height() * template.DBU == pytest.approx(2 * template.HEIGHT)

    drawn = rows["control"] + rows["experimental"]
    assert schematic_counts(stages, tmp_path) == drawn


@pytest.mark.parametrize("stages", [3, 5, 26, "eight", 2.5, "", True])
def test_line_length_is_refused(stages):
    with pytest.raises(floorplan.FloorplanError, match="even whole number from 4 to 24"):
        floorplan.detector(stages)


@pytest.mark.parametrize("stages", ["3", "5", "26", "eight"])
def test_both_generators_refuse_a_bad_length(stages, tmp_path):
    layout = subprocess.run([sys.executable, "-m", "odds.detector", stages, "--gds", str(tmp_path),
                             "--lef", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    schematic = subprocess.run([str(HDL21), "-m", "odds.netlists", "--detector", stages, "--out", str(tmp_path)],
                               cwd=ROOT, capture_output=True, text=True)
    for result in (layout, schematic):
        assert result.returncode == 1
        assert "even whole number from 4 to 24, not" in result.stderr
        assert stages in result.stderr
    assert not list(tmp_path.iterdir())


def test_sites_line_must_be_there(tmp_path):
    (tmp_path / "odds_delay_1.stick").write_text("cell odds_delay_1\n")
    with pytest.raises(floorplan.FloorplanError, match="one sites line"):
        floorplan.sites("odds_delay_1", tmp_path)
    with pytest.raises(floorplan.FloorplanError, match="odds_fill_1"):
        floorplan.sites("odds_fill_1", tmp_path)


def test_pcell_draws_the_assembled_block(tmp_path):
    kit.load_pcells()
    library.load()
    layout = db.Layout()
    placed = layout.create_cell("odds_detector", "ODDS", {"stages": 12})
    assert placed is not None
    built, cell = detector.assemble(12)
    for name in ("Metal1", "Metal2", "Metal3", "Via2", "GatPoly", "prBoundary"):
        spec = template.LAYERS[name]
        ours = db.Region(placed.begin_shapes_rec(layout.layer(spec.layer, spec.datatype))).merged()
        theirs = db.Region(cell.begin_shapes_rec(built.layer(spec.layer, spec.datatype))).merged()
        assert (ours ^ theirs).is_empty(), name


def test_probe_labels_sit_on_their_metal():
    layout, cell = detector.assemble(floorplan.SIGNED_OFF)
    found = {}
    for layer in ("Metal1", "Metal2"):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(template.LAYERS[layer].layer,
                                                             template.LAYERS[layer].datatype)))
        text = template.LAYERS[layer + ".text"]
        for shape in cell.shapes(layout.layer(text.layer, text.datatype)).each(db.Shapes.STexts):
            point = db.Point(shape.text_pos)
            found[shape.text_string] = any(polygon.inside(point) for polygon in metal.merged().each())
    assert {name: found.get(name) for name in detector.PROBES} == {name: True for name in detector.PROBES}
