"""Assembler of the droop detector: two mirrored rows of slices, the clock fork, the cross jumpers and the pins."""

import argparse
import os
import sys

import klayout.db as db

from . import compiler, floorplan, lef
from . import primitives as p
from . import stick as s
from . import template as t

CELLS = floorplan.CELLS

# jumpers, in um from a sampler's left side
JUMPER_X = 0.55          # on the sampler's CLK pin, clear of its Via1
D_VIA_X = 5.87           # on the sampler's D pin, clear of its Via1
DETECT_RISER_X = 6.40    # where the control line comes down to the detect sampler

# clock fork, in um from the block's left side
CLOCK_X = 0.48

# the join of the two VDD rails, inside the rails so that no metal leaves the boundary
RAIL_VIA_INSET = 0.105

DIRECTIONS = {"CLK": "INPUT", "CAL": "OUTPUT", "DET": "OUTPUT"}

# Inner nets that the benches probe, labelled in the top cell under their names in the flat
# extracted netlist. Under a layout fault the extraction no longer matches the schematic, and
# then only nets labelled in the top cell keep their names. Places are a sampler's own, in um.
SAMPLER_PROBES = {"s1": ("Metal2", 7.0, 1.89), "sf": ("Metal2", 6.0, 0.63), "s2": ("Metal1", 9.89, 1.60)}
LINE_ENDS = ("control_end", "test_end")
SAMPLERS = ("xcalibrate", "xdetect")
PROBES = LINE_ENDS + tuple(f"{sampler}_{net}" for sampler in SAMPLERS for net in SAMPLER_PROBES)


class AssemblyError(ValueError):
    pass


def compiled_slices(layout, names, folder=CELLS):
    """Each slice drawn once into the layout from its stick diagram, as plain cells."""
    found = {}
    for name in dict.fromkeys(names):
        cell = compiler.compile_stick(s.parse(os.path.join(folder, name + ".stick")), layout)[1]
        compiler.make_static(layout, cell)
        found[name] = cell
    return found


class Assembler:
    def __init__(self, plan, layout, cell, slice_cell):
        self.plan = plan
        self.layout = layout
        self.cell = cell
        self.slice_cell = slice_cell
        self.canvas = p.Canvas(layout, cell)
        self.boundary = layout.layer(t.LAYERS["prBoundary"].layer, t.LAYERS["prBoundary"].datatype)

    def width_of(self, name):
        box = self.slice_cell(name).bbox_per_layer(self.boundary)
        if box.empty():
            raise AssemblyError(f"{name} has no boundary")
        return round(box.width() * t.DBU, 6)

    def row(self, names, mirrored):
        """Abut one row; returns the left side of each slice in um."""
        x, sides = 0.0, []
        for name in names:
            sides.append(x)
            if mirrored:
                trans = db.Trans(db.Trans.M0, p.um(x), p.um(t.HEIGHT))
            else:
                trans = db.Trans(p.um(x), p.um(t.HEIGHT))
            self.cell.insert(db.CellInstArray(self.slice_cell(name).cell_index(), trans))
            x = round(x + self.width_of(name), 6)
        return sides, x

    def build(self):
        plan = self.plan
        control, control_width = self.row(plan.control, mirrored=False)
        test, test_width = self.row(plan.experimental, mirrored=True)
        if abs(control_width - test_width) > 1e-6:
            raise AssemblyError(f"rows are {control_width:g} and {test_width:g} um wide")
        width = control_width

        # track 4 of each row; the experimental row is flipped about its own middle
        line_y = t.track_y(t.LINE_TRACK)
        test_line, control_line = line_y, t.HEIGHT + line_y
        half = t.TRACK_WIDTH / 2

        # clock fork: one CLK pin on the left side, a Metal3 riser to track 4 of both rows
        first_stage = control[1]
        self.canvas.rect("Metal3", CLOCK_X - half, test_line, CLOCK_X + half, control_line)
        for y in (test_line, control_line):
            x, _ = p.via(self.canvas, 2, CLOCK_X, y)
            self.canvas.rect("Metal2", x - p.VIA / 2 - p.VIA_ENDCAP, y - half, first_stage, y + half)
        p.pin(self.canvas, "CLK", "Metal2", 0, t.HEIGHT - half, t.PIN_MIN_LENGTH, t.HEIGHT + half)
        p.via(self.canvas, 2, CLOCK_X, t.HEIGHT)

        # experimental line over the fill on track 4
        samplers = [index for index, name in enumerate(plan.experimental) if name == floorplan.SAMPLER]
        sampler = test[samplers[0]]
        if sampler != control[plan.control.index(floorplan.SAMPLER)]:
            raise AssemblyError("the samplers do not stand one above the other")
        fills = [test[k] for k, name in enumerate(plan.experimental) if name == floorplan.FILL]
        if fills:
            self.canvas.rect("Metal2", fills[0], test_line - half, sampler, test_line + half)

        # cross jumpers: calibrate samples the experimental line, detect the control line
        d_track = t.track_y(2)
        calibrate_d, detect_d = t.HEIGHT + d_track, t.mirrored_y(d_track)
        start = sampler + JUMPER_X
        end = sampler + D_VIA_X
        riser = sampler + DETECT_RISER_X
        for y in (test_line, control_line):
            p.via(self.canvas, 2, start, y)
        p.via(self.canvas, 2, end, calibrate_d)
        p.via(self.canvas, 2, end, detect_d)
        self.canvas.rect("Metal3", start - half, test_line, start + half, calibrate_d + half)
        self.canvas.rect("Metal3", start - half, calibrate_d - half, end, calibrate_d + half)
        self.canvas.rect("Metal3", start, control_line - half, riser + half, control_line + half)
        self.canvas.rect("Metal3", riser - half, detect_d - half, riser + half, control_line + half)
        self.canvas.rect("Metal3", end, detect_d - half, riser, detect_d + half)

        # probe labels, which are no pins
        self.canvas.text("Metal2.text", "control_end", start, control_line)
        self.canvas.text("Metal2.text", "test_end", start, test_line)
        for sampler_name, row in zip(SAMPLERS, ("control", "experimental")):
            for net, (layer, x, y) in SAMPLER_PROBES.items():
                y = t.HEIGHT + y if row == "control" else t.mirrored_y(y)
                self.canvas.text(layer + ".text", f"{sampler_name}_{net}", sampler + x, y)

        # outputs over the right end slices
        right_end = control[-1]
        for name, y in (("CAL", control_line), ("DET", test_line)):
            p.pin(self.canvas, name, "Metal2", right_end, y - half, width, y + half)

        # the test stages' straps abut into one; the block's VDDT pin carries it over the left end slice
        strap = sorted(t.mirrored_y(y) for y in t.VDDT_STRAP_Y)
        p.pin(self.canvas, s.TEST_SUPPLY, "Metal3", 0, strap[0], test[1], strap[1])

        # VDD rails of both rows joined in the right end column on Metal3
        x = right_end + self.width_of(floorplan.ENDTAP) / 2
        top = 2 * t.HEIGHT
        pad = t.PIN_MIN_LENGTH / 2
        for y in (RAIL_VIA_INSET, top - RAIL_VIA_INSET):
            p.via(self.canvas, 1, x, y)
            p.via(self.canvas, 2, x, y)
            # a lone via pad is under the Metal2 minimum area (M2.d)
            self.canvas.rect("Metal2", x - pad, y - half, x + pad, y + half)
        self.canvas.rect("Metal3", x - half, RAIL_VIA_INSET - half, x + half, top - RAIL_VIA_INSET + half)

        # supply pins on the rails: VDD at the bottom and top, the shared VSS in the middle
        for name, middle in (("VDD", 0.0), ("VSS", t.HEIGHT), ("VDD", top)):
            rail = (t.VSS_RAIL[1] - t.VSS_RAIL[0]) / 2
            p.pin(self.canvas, name, "Metal1", 0, middle - rail, width, middle + rail)
        self.canvas.rect("prBoundary", 0, 0, width, top)
        return self.cell


def assemble(stages, layout=None, folder=CELLS):
    """Layout and top cell of the detector for line length N, its slices drawn from their stick diagrams."""
    plan = floorplan.detector(stages, folder)
    layout = layout or db.Layout()
    layout.dbu = t.DBU
    slices = compiled_slices(layout, plan.control + plan.experimental, folder)
    cell = layout.create_cell(plan.name)
    Assembler(plan, layout, cell, slices.__getitem__).build()
    return layout, cell


def write_gds(stages, out_path, folder=CELLS):
    layout, cell = assemble(stages, folder=folder)
    return compiler.save_gds(layout, cell, out_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odds.detector",
                                     description="Draw the droop detector for line length N and write its LEF.")
    parser.add_argument("stages", help=f"line length N, even, {floorplan.SHORTEST} to {floorplan.LONGEST}")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    try:
        plan = floorplan.detector(args.stages)
        gds = os.path.join(args.gds, plan.name + ".gds")
        write_gds(plan.stages, gds)
        os.makedirs(args.lef, exist_ok=True)
        lef.write_lef(gds, plan.name, os.path.join(args.lef, plan.name + ".lef"), DIRECTIONS, "BLOCK",
                      net_labels=PROBES)
    except (floorplan.FloorplanError, AssemblyError, s.StickError, lef.LefError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("drew", plan.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
