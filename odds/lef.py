"""LEF abstract of a slice, read back from its drawn layout."""

import argparse
import os
import re
import sys

import klayout.db as db

from odds import template
from odds.template import LAYERS, TemplateError

PIN_LAYERS = ("Metal1", "Metal2", "Metal3")

# supply pins: USE and SHAPE; their direction is always INOUT
SUPPLIES = {
    "VDD": ("POWER", "ABUTMENT"),
    "VSS": ("GROUND", "ABUTMENT"),
    "VDDT": ("POWER", None),
}
SUPPLY_ORDER = ("VDD", "VSS", "VDDT")

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")

MACRO_CLASSES = (
    "CORE",
    "CORE FEEDTHRU",
    "CORE TIEHIGH",
    "CORE TIELOW",
    "CORE SPACER",
    "CORE ANTENNACELL",
    "CORE WELLTAP",
    "BLOCK",
)
SUPPLY_ONLY_CLASSES = ("CORE SPACER", "CORE WELLTAP")


class LefError(ValueError):
    pass


class Pin:
    def __init__(self, name):
        self.name = name
        self.shapes = {layer: db.Region() for layer in PIN_LAYERS}


def format_um(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def _region(layout, cell, name, recursive=False):
    spec = LAYERS[name]
    index = layout.find_layer(spec.layer, spec.datatype)
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def _labels(layout, cell, name):
    spec = LAYERS[name + ".text"]
    index = layout.find_layer(spec.layer, spec.datatype)
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        labels.append((shape.text_string.strip(), db.Point(shape.text_pos)))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


class Abstract:
    """Reads one top cell and turns its pins, boundary and metal into LEF text."""

    def __init__(self, layout, cell, directions=None, macro_class="CORE", net_labels=()):
        self.layout = layout
        self.cell = cell
        # labels that only name an inner net, for probing; any other label must be on a pin shape
        self.net_labels = set(net_labels)
        self.dbu = layout.dbu
        self.directions = dict(directions or {})
        self.macro_class = " ".join(macro_class.upper().split())
        if self.macro_class not in MACRO_CLASSES:
            self.fail(f"macro class {macro_class!r} is not one of {', '.join(MACRO_CLASSES)}")

    def fail(self, message):
        raise LefError(f"{self.cell.name}: {message}")

    def um(self, value):
        return format_um(round(value * self.dbu, 6))

    def describe(self, box):
        return (f"({self.um(box.left)}, {self.um(box.bottom)}; "
                f"{self.um(box.right)}, {self.um(box.top)})")

    def size(self):
        boundary = _region(self.layout, self.cell, "prBoundary").merged()
        spec = LAYERS["prBoundary"]
        if boundary.is_empty():
            self.fail(f"no boundary drawn on {spec.layer}/{spec.datatype}")
        if not boundary.is_box():
            self.fail(f"boundary on {spec.layer}/{spec.datatype} is not a single rectangle")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            self.fail(f"boundary {self.describe(box)} does not start at the origin")
        width = round(box.width() * self.dbu, 6)
        height = round(box.height() * self.dbu, 6)
        try:
            template.sites_for_width(width)
        except TemplateError as error:
            self.fail(f"boundary {self.describe(box)}: {error}")
        rows = height / template.HEIGHT
        if self.macro_class == "BLOCK":
            if rows < 1 - 1e-6 or abs(rows - round(rows)) > 1e-6:
                self.fail(f"block height {format_um(height)} um is not a whole number of "
                          f"{format_um(template.HEIGHT)} um rows")
        elif abs(height - template.HEIGHT) > 1e-6:
            self.fail(f"boundary height {format_um(height)} um is not the slice height "
                      f"{format_um(template.HEIGHT)} um")
        return width, height

    def pins(self):
        pins = {}
        for layer in PIN_LAYERS:
            pin_spec = LAYERS[layer + ".pin"]
            text_spec = LAYERS[layer + ".text"]
            shapes = list(_region(self.layout, self.cell, layer + ".pin").merged().each())
            metal = _region(self.layout, self.cell, layer, recursive=True)
            owners = [set() for _ in shapes]

            for name, point in _labels(self.layout, self.cell, layer):
                if name in self.net_labels:
                    continue
                if not name:
                    self.fail(f"empty label on {text_spec.layer}/{text_spec.datatype} "
                              f"at ({self.um(point.x)}, {self.um(point.y)})")
                hits = [k for k, shape in enumerate(shapes) if shape.inside(point)]
                if not hits:
                    self.fail(f"label {name} at ({self.um(point.x)}, {self.um(point.y)}) has no "
                              f"{layer} pin shape ({pin_spec.layer}/{pin_spec.datatype}) under it")
                for k in hits:
                    owners[k].add(name)

            for shape, names in zip(shapes, owners):
                where = f"{layer} pin shape {self.describe(shape.bbox())}"
                if not names:
                    self.fail(f"{where} has no label on {text_spec.layer}/{text_spec.datatype}")
                if len(names) > 1:
                    self.fail(f"{where} carries several labels: {', '.join(sorted(names))}")
                name = names.pop()
                bare = db.Region(shape) - metal
                if not bare.is_empty():
                    self.fail(f"pin {name}: {where} is not on drawn {layer} "
                              f"({LAYERS[layer].layer}/{LAYERS[layer].datatype}) "
                              f"at {self.describe(bare.bbox())}")
                pins.setdefault(name, Pin(name)).shapes[layer].insert(shape)

        for name in self.directions:
            if name not in pins:
                self.fail(f"direction given for pin {name}, which is not drawn")
        return pins

    def rectangles(self, region, what, allow_slants=False):
        boxes = []
        for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            # a slanted piece of OBS is written as its bounding box, blocking a little more than drawn
            if not piece.is_box() and not allow_slants:
                self.fail(f"{what} has a slanted edge near {self.describe(piece.bbox())}")
            boxes.append(piece.bbox())
        return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))

    def rect_line(self, box, indent):
        return (f"{indent}RECT {self.um(box.left)} {self.um(box.bottom)} "
                f"{self.um(box.right)} {self.um(box.top)} ;")

    def pin_text(self, pin):
        if pin.name in SUPPLIES:
            use, shape = SUPPLIES[pin.name]
            direction = self.directions.get(pin.name, "INOUT")
            if direction != "INOUT":
                self.fail(f"supply pin {pin.name} must be INOUT, not {direction}")
        else:
            use, shape = "SIGNAL", None
            if pin.name not in self.directions:
                self.fail(f"signal pin {pin.name} has no direction")
            direction = " ".join(self.directions[pin.name].upper().split())
            if direction not in DIRECTIONS:
                self.fail(f"pin {pin.name}: direction {self.directions[pin.name]!r} "
                          f"is not one of {', '.join(DIRECTIONS)}")

        lines = [f"  PIN {pin.name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if shape:
            lines.append(f"    SHAPE {shape} ;")
        lines.append("    PORT")
        for layer in PIN_LAYERS:
            if pin.shapes[layer].is_empty():
                continue
            lines.append(f"      LAYER {layer} ;")
            for box in self.rectangles(pin.shapes[layer], f"pin {pin.name} on {layer}"):
                lines.append(self.rect_line(box, "        "))
        lines += ["    END", f"  END {pin.name}"]
        return lines

    def obstruction_text(self, pins):
        lines = []
        for layer in PIN_LAYERS:
            metal = _region(self.layout, self.cell, layer, recursive=True)
            for pin in pins.values():
                metal -= pin.shapes[layer]
            boxes = self.rectangles(metal, f"{layer} obstruction", allow_slants=True)
            if boxes:
                lines.append(f"    LAYER {layer} ;")
                lines += [self.rect_line(box, "      ") for box in boxes]
        if not lines:
            return []
        return ["  OBS"] + lines + ["  END"]

    def text(self, source=None):
        width, height = self.size()
        pins = self.pins()
        signals = sorted((name for name in pins if name not in SUPPLIES), key=natural_key)
        supplies = [name for name in SUPPLY_ORDER if name in pins]
        if signals and self.macro_class in SUPPLY_ONLY_CLASSES:
            self.fail(f"CLASS {self.macro_class} cell has signal pins: {', '.join(signals)}")

        name = self.cell.name
        lines = [
            f"# Generated by odds/lef.py from {source or name}; do not edit.",
            "",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            f"MACRO {name}",
            f"  CLASS {self.macro_class} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {name} 0 0 ;",
            f"  SIZE {format_um(width)} BY {format_um(height)} ;",
            "  SYMMETRY X Y ;",
        ]
        if self.macro_class != "BLOCK":
            lines.append(f"  SITE {template.SITE_NAME} ;")
        for pin in signals + supplies:
            lines += self.pin_text(pins[pin])
        lines += self.obstruction_text(pins)
        lines += [f"END {name}", "", "END LIBRARY", ""]
        return "\n".join(lines)


def lef_text(layout, cell, directions=None, macro_class="CORE", source=None, net_labels=()):
    return Abstract(layout, cell, directions, macro_class, net_labels).text(source)


def source_label(path):
    """How the GDS is named in the header: relative to the working directory when below it."""
    relative = os.path.relpath(os.path.abspath(path))
    if relative.startswith(os.pardir):
        return os.path.basename(path)
    return relative.replace(os.sep, "/")


def write_lef(gds_path, cell_name, out_path, directions=None, macro_class="CORE", net_labels=()):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{cell_name}: cannot read {source_label(gds_path)}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{cell_name}: no such cell in {source_label(gds_path)}")
    text = lef_text(layout, cell, directions, macro_class, source_label(gds_path), net_labels)
    with open(out_path, "w", newline="\n") as stream:
        stream.write(text)
    return text


def parse_pin(argument):
    name, separator, direction = argument.partition("=")
    if not separator or not name or not direction:
        raise argparse.ArgumentTypeError(f"expected NAME=DIRECTION, got {argument!r}")
    return name, direction



# reading back
def read_macro(path, cell):
    """Size and pins of one macro: {"size": (w, h), "pins": {name: {"direction", "use", "rects"}}}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LefError(f"{path}: {error}") from error
    match = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\b", text, re.DOTALL | re.MULTILINE)
    if not match:
        raise LefError(f"{path}: no MACRO {cell}")
    body = match.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    if not size:
        raise LefError(f"{path}: {cell} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", body, re.DOTALL | re.MULTILINE):
        fields = pin.group(2)
        direction = re.search(r"DIRECTION (\w+)", fields)
        use = re.search(r"USE (\w+)", fields)
        rects, layer = [], None
        for line in fields.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                try:
                    rects.append((layer, tuple(float(value) for value in words[1:5])))
                except ValueError:
                    raise LefError(f"{path}: unreadable RECT in pin {pin.group(1)}") from None
        if not direction or not rects:
            raise LefError(f"{path}: pin {pin.group(1)} has no direction or no shape")
        pins[pin.group(1)] = {"direction": direction.group(1), "use": use.group(1) if use else "SIGNAL",
                              "rects": rects}
    return {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odds.lef",
                                     description="Write the LEF abstract of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--pin", action="append", type=parse_pin, default=[], metavar="NAME=DIRECTION",
                        help="direction of a signal pin, e.g. A=INPUT; repeat for each pin")
    parser.add_argument("--class", dest="macro_class", default="CORE",
                        help='macro class, e.g. "CORE WELLTAP" (default CORE)')
    arguments = parser.parse_args(argv)

    directions = {}
    for name, direction in arguments.pin:
        if name in directions:
            parser.error(f"pin {name} given twice")
        directions[name] = direction

    try:
        write_lef(arguments.gds, arguments.cell, arguments.out, directions, arguments.macro_class)
    except (LefError, OSError, RuntimeError) as error:
        print(f"odds.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
