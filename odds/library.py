"""The KLayout PCell library ODDS: every stick diagram in cells/ as a PCell, plus a delay line."""

from dataclasses import replace
from pathlib import Path

import klayout.db as db

from . import compiler, detector, floorplan
from . import stick as s
from . import template as t

LIBRARY = "ODDS"
CELLS = Path(__file__).resolve().parent.parent / "cells"


class Slice(db.PCellDeclarationHelper):
    """One slice drawn from its stick diagram; sites can widen a slice without devices."""

    def __init__(self, path):
        super().__init__()
        self.path = path
        self.stick = s.parse(str(path))
        stretchable = not self.stick.devices
        self.param("sites", self.TypeInt, "Width in sites", default=self.stick.sites,
                   readonly=not stretchable)
        self.param("width", self.TypeDouble, "Width (um)", default=self.stick.width, readonly=True)
        self.param("height", self.TypeDouble, "Height (um)", default=t.HEIGHT, readonly=True)

    def display_text_impl(self):
        return f"{self.stick.name} ({self.sites} sites)"

    def coerce_parameters_impl(self):
        if self.stick.devices or self.sites < 1:
            self.sites = self.stick.sites
        self.width = t.width_for_sites(self.sites)

    def produce_impl(self):
        stick = replace(self.stick, width=t.width_for_sites(self.sites))
        compiler.Compiler(stick, self.layout, self.cell).build()


class Line(db.PCellDeclarationHelper):
    """A delay line: odds_endtap, N abutted odds_delay_1 and odds_endtap, in one row."""

    def __init__(self):
        super().__init__()
        self.param("stages", self.TypeInt, "Delay stages", default=8)

    def display_text_impl(self):
        return f"odds_line ({self.stages} stages)"

    def coerce_parameters_impl(self):
        self.stages = max(1, self.stages)

    def produce_impl(self):
        boundary = self.layout.layer(t.LAYERS["prBoundary"].layer, t.LAYERS["prBoundary"].datatype)
        x = 0
        for name in ["odds_endtap"] + ["odds_delay_1"] * self.stages + ["odds_endtap"]:
            slice_cell = self.layout.create_cell(name, {})
            self.cell.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(x, 0)))
            x += slice_cell.bbox_per_layer(boundary).width()


class Detector(db.PCellDeclarationHelper):
    """The droop detector for line length N, drawn by the same assembler as the signed-off block."""

    def __init__(self):
        super().__init__()
        self.param("stages", self.TypeInt, "Line length N (even, 4 to 24)", default=floorplan.SIGNED_OFF)

    def display_text_impl(self):
        return f"odds_detector ({self.stages} stages)"

    def produce_impl(self):
        plan = floorplan.detector(self.stages)
        slices = {}

        def slice_cell(name):
            if name not in slices:
                slices[name] = self.layout.create_cell(name, {})
            return slices[name]

        detector.Assembler(plan, self.layout, self.cell, slice_cell).build()


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "ODDS delay-line slices for IHP SG13G2"
        for path in sorted(CELLS.glob("*.stick")):
            self.layout().register_pcell(path.stem, Slice(path))
        self.layout().register_pcell("odds_line", Line())
        self.layout().register_pcell("odds_detector", Detector())
        self.register(LIBRARY)


def load():
    """Register ODDS once and return it."""
    library = db.Library.library_by_name(LIBRARY)
    return library if library is not None else Library()
