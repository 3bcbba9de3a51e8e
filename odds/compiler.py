"""Stick compiler: kit PCells for the transistors, our own primitives for the rest."""

import os
import tempfile
from dataclasses import dataclass

import klayout.db as db

from . import kit
from . import primitives as p
from . import stick as s
from . import template as t


class CompileError(s.StickError):
    pass


@dataclass
class Footprint:
    """A PCell variant measured in its own coordinates (um)."""
    cell_index: int
    activ: tuple
    gate: tuple
    poly: tuple
    left: tuple
    right: tuple


def _bbox(region):
    box = region.bbox()
    return (box.left * t.DBU, box.bottom * t.DBU, box.right * t.DBU, box.top * t.DBU)


def measure(layout, cell):
    def region(name):
        spec = t.LAYERS[name]
        return db.Region(cell.begin_shapes_rec(layout.layer(spec.layer, spec.datatype))).merged()

    activ, poly, metal, cont = region("Activ"), region("GatPoly"), region("Metal1"), region("Cont")
    gate = activ & poly
    if activ.is_empty() or gate.is_empty() or cont.is_empty():
        return None
    gate_box = _bbox(gate)
    strips = sorted((_bbox(db.Region(polygon)) for polygon in metal.each()), key=lambda b: b[0])
    left = [b for b in strips if b[2] <= gate_box[0]]
    right = [b for b in strips if b[0] >= gate_box[2]]
    if not left or not right:
        return None
    return Footprint(cell.cell_index(), _bbox(activ), gate_box, _bbox(poly), left[-1], right[0])


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


class Compiler:
    def __init__(self, stick, layout=None, cell=None):
        self.stick = stick
        self.layout = layout or db.Layout()
        self.layout.dbu = t.DBU
        self.cell = cell or self.layout.create_cell(stick.name)
        self.canvas = p.Canvas(self.layout, self.cell)
        self.placed = {}

    def fail(self, token, message):
        raise CompileError(self.stick.path, token.line, token.column, message)

    def pcell(self, device):
        try:
            library = kit.load_pcells()
        except kit.KitError as error:
            self.fail(device.where, f"the kit's PCell library did not load: {error}")
        parameters = {"w": f"{device.width:g}u", "l": "0.13u", "ng": "1"}
        variant = self.layout.create_cell(device.kind, library.name(), parameters)
        if variant is None:
            self.fail(device.where, f"create_cell returned None for {device.kind} from {library.name()}: "
                                    "the PCell library did not load")
        footprint = measure(self.layout, variant)
        if footprint is None:
            self.fail(device.where, f"the PCell drew {device.kind} {device.width:g}u without contacts "
                                    "or without a gate")
        return footprint

    # transistors
    def place(self):
        for device in self.stick.devices:
            footprint = self.pcell(device)
            x = self.stick.columns[device.column] - (footprint.gate[0] + footprint.gate[2]) / 2
            if device.kind == "nmos":
                y = t.NMOS_ACTIV_BOTTOM - footprint.activ[1]
            else:
                y = t.PMOS_ACTIV_TOP - footprint.activ[3]
            x, y = t.snap(x), t.snap(y)
            activ = shift(footprint.activ, x, y)
            if device.kind == "nmos" and activ[3] > t.NMOS_ACTIV_TOP_MAX + 1e-9:
                self.fail(device.where, f"nmos Activ reaches y = {activ[3]:.3f}, above the NMOS row "
                                        f"(top {t.NMOS_ACTIV_TOP_MAX:g} um)")
            if device.kind == "pmos" and activ[1] < t.PMOS_ACTIV_BOTTOM_MIN - 1e-9:
                self.fail(device.where, f"pmos Activ reaches down to y = {activ[1]:.3f}, below the PMOS row "
                                        f"(bottom {t.PMOS_ACTIV_BOTTOM_MIN:g} um)")
            if activ[0] < -1e-9 or activ[2] > self.stick.width + 1e-9:
                self.fail(device.where, f"{device.kind} on column {device.column} leaves the slice")
            trans = db.Trans(p.um(x), p.um(y))
            self.cell.insert(db.CellInstArray(footprint.cell_index, trans))
            self.placed[(device.column, device.kind)] = (device, {
                "activ": activ,
                "gate": shift(footprint.gate, x, y),
                "poly": shift(footprint.poly, x, y),
                "left": shift(footprint.left, x, y),
                "right": shift(footprint.right, x, y),
            })

    # shared diffusions
    def check_rows(self):
        """Neighbours in a row whose Activ meets must share one diffusion: one contact strip, one width, one net."""
        for kind in ("nmos", "pmos"):
            row = sorted((placed for (_, placed_kind), placed in self.placed.items() if placed_kind == kind),
                         key=lambda placed: placed[1]["activ"][0])
            for (left, before), (right, after) in zip(row, row[1:]):
                if after["activ"][0] > before["activ"][2] + 1e-9:
                    continue
                where = f"{kind} on column {right.column}"
                if abs(left.width - right.width) > 1e-9:
                    self.fail(right.where, f"{where} meets the one on column {left.column}, but {right.width:g}u "
                                           f"and {left.width:g}u cannot share a diffusion")
                if any(abs(a - b) > 1e-9 for a, b in zip(before["right"], after["left"])):
                    self.fail(right.where, f"{where} meets the one on column {left.column} without sharing "
                                           "a diffusion: their contacts do not line up")
                if left.right != right.left:
                    self.fail(right.where, f"{where} shares its left diffusion with column {left.column}, "
                                           f"which is on {left.right}, not {right.left}")

    # rails, diffusion straps and gate joins
    def wire_columns(self):
        for (column, kind), (device, shapes) in self.placed.items():
            for side, net in (("left", device.left), ("right", device.right)):
                strip = shapes[side]
                if kind == "nmos" and net == "VSS":
                    self.canvas.rect("Metal1", strip[0], 0, strip[2], strip[1])
                if kind == "pmos" and net == "VDD":
                    self.canvas.rect("Metal1", strip[0], strip[3], strip[2], t.HEIGHT)

        for column in self.stick.columns:
            if (column, "nmos") not in self.placed or (column, "pmos") not in self.placed:
                continue
            nmos, lower = self.placed[(column, "nmos")]
            pmos, upper = self.placed[(column, "pmos")]
            for side in ("left", "right"):
                if getattr(nmos, side) == getattr(pmos, side) and getattr(nmos, side) not in s.RAILS:
                    bottom, top = lower[side], upper[side]
                    self.canvas.rect("Metal1", max(bottom[0], top[0]), bottom[3],
                                     min(bottom[2], top[2]), top[1])
            if nmos.gate == pmos.gate:
                gate = lower["gate"]
                self.canvas.rect("GatPoly", gate[0], lower["poly"][3], gate[2], upper["poly"][1])

    def contacts(self):
        for item in self.stick.contacts:
            shapes = [shapes for (column, kind), (device, shapes) in self.placed.items()
                      if column == item.column and device.gate == item.net]
            gate = shapes[0]["gate"]
            x, y = t.snap(item.x), t.snap(item.y)
            for placed in shapes:
                if placed["activ"][1] - 1e-9 < y < placed["activ"][3] + 1e-9:
                    self.fail(item.where, "a contact on poly may not sit over Activ")
            p.contact(self.canvas, x, y, endcaps=item.endcaps)
            half = t.CONT / 2 + p.CONT_POLY_ENCLOSURE
            self.canvas.rect("GatPoly", min(x - half, gate[0]), y - half, max(x + half, gate[2]), y + half)
            span = [min(placed["poly"][1] for placed in shapes), max(placed["poly"][3] for placed in shapes)]
            if y + half > span[1]:
                self.canvas.rect("GatPoly", gate[0], span[1], gate[2], y + half)
            if y - half < span[0]:
                self.canvas.rect("GatPoly", gate[0], y - half, gate[2], span[0])

    def straps(self):
        for strap in self.stick.straps:
            self.canvas.rect(strap.layer, *strap.box)
        for via in self.stick.vias:
            p.via(self.canvas, via.level, via.x, via.y)

    def pins(self):
        for pin in self.stick.pins:
            y = t.track_y(pin.track)
            half = t.TRACK_WIDTH / 2
            p.pin(self.canvas, pin.name, pin.layer, pin.x1, y - half, pin.x2, y + half)

    # rails, taps, wells, implants, boundary
    def frame(self):
        width = self.stick.width
        p.pin(self.canvas, "VSS", "Metal1", 0, t.VSS_RAIL[0], width, t.VSS_RAIL[1])
        p.pin(self.canvas, "VDD", "Metal1", 0, t.VDD_RAIL[0], width, t.VDD_RAIL[1])
        if self.stick.taps:
            p.ptap1(self.canvas, width)
            p.ntap1(self.canvas, width)
        if self.stick.vddt:
            p.pin(self.canvas, s.TEST_SUPPLY, "Metal3", 0, t.VDDT_STRAP_Y[0], width, t.VDDT_STRAP_Y[1])
        self.canvas.rect("NWell", -t.NWELL_OVERHANG, t.NWELL_Y[0], width + t.NWELL_OVERHANG, t.NWELL_Y[1])
        for band in (t.PSD_TAP_Y, t.PSD_PMOS_Y):
            self.canvas.rect("pSD", -t.PSD_OVERHANG, band[0], width + t.PSD_OVERHANG, band[1])
        self.canvas.rect("prBoundary", 0, 0, width, t.HEIGHT)

    def build(self):
        self.place()
        self.check_rows()
        self.wire_columns()
        self.contacts()
        self.straps()
        self.pins()
        self.frame()
        return self.cell


def make_static(layout, cell):
    """Turn the PCell variants into plain cells named after the slice, so that slices share a GDS safely."""
    statics = {}
    for instance in list(cell.each_inst()):
        child = layout.cell(instance.cell_index)
        if child.cell_index() not in statics:
            if not child.is_proxy():
                continue
            width = str(child.pcell_parameters_by_name().get("w", "")).replace(".", "p")
            static = layout.convert_cell_to_static(child.cell_index())
            layout.cell(static).name = f"{cell.name}_{child.basic_name()}_{width}"
            statics[child.cell_index()] = static
        instance.cell_index = statics[child.cell_index()]
    layout.cleanup()


def compile_stick(source, layout=None, cell=None):
    """Parse and draw a stick diagram; returns the layout and the top cell."""
    stick = source if isinstance(source, s.Stick) else s.parse(source)
    compiler = Compiler(stick, layout, cell)
    compiler.build()
    return compiler.layout, compiler.cell


def save_gds(layout, cell, out_path):
    """Write one top cell and its children; a failed write leaves no file behind."""
    directory = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(directory, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=directory)
    os.close(handle)
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        layout.write(temporary, options)
        os.replace(temporary, out_path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    return cell.name


def write_gds(source, out_path):
    """Draw a stick diagram into a GDS; nothing is written when the diagram fails."""
    layout, cell = compile_stick(source)
    make_static(layout, cell)
    return save_gds(layout, cell, out_path)
