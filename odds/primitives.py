"""Our own contacts, vias, taps and pins, drawn straight into klayout.db cells."""

import klayout.db as db

from . import template as t

# rule values of the kit used by the primitives
CONT_POLY_ENCLOSURE = 0.07      # Cnt.d
M1_CONT_ENDCAP = 0.05           # M1.c1
VIA = 0.19                      # V1.a, V2.a
VIA_M1_ENCLOSURE = 0.01         # V1.c
VIA_ENDCAP = 0.05               # V1.c1, M2.c1
VIA2_ENCLOSURE = 0.005          # V2.c


def um(value):
    return int(round(value / t.DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Canvas:
    """A cell and its layers, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            spec = t.LAYERS[name]
            self._index[name] = self.layout.layer(spec.layer, spec.datatype)
        return self._index[name]

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        half = size / 2
        self.rect(name, x - half, y - half, x + half, y + half)

    def text(self, name, label, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(label, db.Trans(um(x), um(y))))


def contact(canvas, x, y, endcaps="v"):
    """Cont on a poly pad with the Metal1 over it, its endcaps along x (h) or y (v)."""
    x, y = t.snap(x), t.snap(y)
    canvas.square("Cont", x, y, t.CONT)
    canvas.square("GatPoly", x, y, t.CONT + 2 * CONT_POLY_ENCLOSURE)
    half_x = half_y = t.CONT / 2
    if endcaps == "h":
        half_x += M1_CONT_ENDCAP
    else:
        half_y += M1_CONT_ENDCAP
    canvas.rect("Metal1", x - half_x, y - half_y, x + half_x, y + half_y)


# cut, lower metal and its side enclosure, upper metal and its side enclosure
VIAS = {
    1: ("Via1", "Metal1", VIA_M1_ENCLOSURE, "Metal2", VIA2_ENCLOSURE),
    2: ("Via2", "Metal2", VIA2_ENCLOSURE, "Metal3", VIA2_ENCLOSURE),
}


def via(canvas, level, x, y):
    """A via with endcaps along x; the centre is snapped to the drawing grid (V1.a and the off-grid rule)."""
    cut, below, below_side, above, above_side = VIAS[level]
    x, y = t.snap(x), t.snap(y)
    canvas.square(cut, x, y, VIA)
    half = VIA / 2
    for metal, side in ((below, below_side), (above, above_side)):
        canvas.rect(metal, x - half - VIA_ENDCAP, y - half - side, x + half + VIA_ENDCAP, y + half + side)
    return x, y


def _tap(canvas, width, activ_y, contact_xs):
    canvas.rect("Activ", 0, activ_y[0], width, activ_y[1])
    middle = (activ_y[0] + activ_y[1]) / 2
    for x in contact_xs:
        canvas.rect("Cont", x, middle - t.CONT / 2, x + t.CONT, middle + t.CONT / 2)


def ptap1(canvas, width):
    """Substrate tie under the VSS rail: P+ Activ across the slice."""
    _tap(canvas, width, t.SUB_TAP_Y, t.tap_contact_xs(width))


def ntap1(canvas, width):
    """Well tie under the VDD rail: N+ Activ in the NWell, outside pSD."""
    _tap(canvas, width, t.WELL_TAP_Y, t.tap_contact_xs(width))


def pin(canvas, name, layer, x1, y1, x2, y2):
    """A pin: drawn metal, the same rectangle on the pin datatype, and its label inside."""
    canvas.rect(layer, x1, y1, x2, y2)
    canvas.rect(layer + ".pin", x1, y1, x2, y2)
    canvas.text(layer + ".text", name, (x1 + x2) / 2, (y1 + y2) / 2)
