"""Stick diagrams: the small text format each slice is drawn from, and its parser."""

import os
import re
from dataclasses import dataclass, field

from . import template as t

RAILS = ("VDD", "VSS")
TEST_SUPPLY = "VDDT"
PCELL_WMIN = 0.15        # the PCell's Wmin
CONTACTED_WIDTH = 0.30   # below this the PCell contacts a finger only on a 10 nm raster
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
WIDTH = re.compile(r"^(\d+(\.\d+)?)u$")


class StickError(ValueError):
    def __init__(self, path, line, column, message):
        self.path, self.line, self.column = path, line, column
        super().__init__(f"{path}:{line}:{column}: {message}")


@dataclass
class Token:
    text: str
    line: int
    column: int


@dataclass
class Device:
    kind: str            # nmos or pmos
    column: str
    width: float         # um
    left: str
    gate: str
    right: str
    where: Token


@dataclass
class Contact:
    column: str
    net: str
    x: float
    y: float
    endcaps: str
    where: Token


@dataclass
class Strap:
    layer: str
    net: str
    box: tuple
    where: Token


@dataclass
class Via:
    level: int
    net: str
    x: float
    y: float
    where: Token


@dataclass
class Pin:
    name: str
    layer: str
    track: int
    x1: float
    x2: float
    where: Token


@dataclass
class Stick:
    path: str
    name: str = ""
    width: float = 0.0
    nets: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    vddt: bool = False
    taps: bool = True

    @property
    def sites(self):
        return t.sites_for_width(self.width)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)


def tokens(text, number):
    found = []
    for match in re.finditer(r"\S+", text.split("#", 1)[0]):
        found.append(Token(match.group(0), number, match.start() + 1))
    return found


class Parser:
    def __init__(self, path, text):
        self.path = path
        self.text = text
        self.stick = Stick(path)
        self.line_of = {}

    def fail(self, token, message):
        raise StickError(self.path, token.line, token.column, message)

    def number(self, token):
        if not NUMBER.match(token.text):
            self.fail(token, f"'{token.text}' is not a number in um")
        return float(token.text)

    def net(self, token, rails=True):
        if token.text in self.stick.nets or (rails and token.text in RAILS):
            return token.text
        self.fail(token, f"unknown net '{token.text}' (declare it on the nets line)")

    def column(self, token):
        if token.text not in self.stick.columns:
            self.fail(token, f"unknown column '{token.text}'")
        return token.text

    def layer(self, token, allowed=t.ROUTING_LAYERS):
        if token.text not in allowed:
            self.fail(token, f"unknown layer '{token.text}' (one of {', '.join(allowed)})")
        return token.text

    def width(self, token):
        match = WIDTH.match(token.text)
        if not match:
            self.fail(token, f"width '{token.text}' must be written as the PCell takes it, such as 0.74u")
        value = float(match.group(1))
        if value < PCELL_WMIN - 1e-9:
            self.fail(token, f"width {token.text} is under the PCell's Wmin of {PCELL_WMIN:g}u")
        if value < CONTACTED_WIDTH - 1e-9 and not t.on_grid(value, 0.01):
            self.fail(token, f"width {token.text} is under {CONTACTED_WIDTH:g}u and off the 10 nm raster, "
                             "so the PCell draws it without contacts")
        return value

    def expect(self, words, count, usage):
        if len(words) != count:
            self.fail(words[0], f"'{words[0].text}' takes {count - 1} values: {usage}")

    def parse(self):
        for number, text in enumerate(self.text.splitlines(), start=1):
            words = tokens(text, number)
            if words:
                self.statement(words)

        stick = self.stick
        if not stick.name:
            raise StickError(self.path, 1, 1, "no cell line")
        if not stick.width:
            raise StickError(self.path, 1, 1, "no sites or width line")
        return stick

    def test_supply(self, token):
        if token.text == TEST_SUPPLY and not self.stick.vddt:
            self.fail(token, f"{TEST_SUPPLY} needs the vddt line first, which draws its Metal3 strap")

    def statement(self, words):
        keyword = words[0].text
        handler = getattr(self, "do_" + keyword, None)
        if handler is None:
            self.fail(words[0], f"unknown statement '{keyword}'")
        handler(words)

    # header
    def do_cell(self, words):
        self.expect(words, 2, "cell NAME")
        self.stick.name = words[1].text

    def do_sites(self, words):
        self.expect(words, 2, "sites COUNT")
        if not words[1].text.isdigit() or int(words[1].text) < 1:
            self.fail(words[1], f"'{words[1].text}' is not a whole number of sites")
        self.stick.width = t.width_for_sites(int(words[1].text))

    def do_width(self, words):
        self.expect(words, 2, "width UM")
        width = self.number(words[1])
        try:
            t.sites_for_width(width)
        except t.TemplateError as error:
            self.fail(words[1], str(error))
        self.stick.width = width

    def do_nets(self, words):
        for word in words[1:]:
            if word.text in RAILS or word.text in self.stick.nets:
                self.fail(word, f"net '{word.text}' is declared twice or is a rail")
            if word.text == TEST_SUPPLY:
                self.fail(word, f"{TEST_SUPPLY} is declared by the vddt line, not on the nets line")
            self.stick.nets.append(word.text)

    def do_vddt(self, words):
        self.expect(words, 1, "vddt")
        if not self.stick.width:
            self.fail(words[0], "the vddt strap comes after the sites line")
        if self.stick.vddt:
            self.fail(words[0], "the vddt strap is drawn twice")
        self.stick.vddt = True
        self.stick.nets.append(TEST_SUPPLY)

    def do_notaps(self, words):
        self.expect(words, 1, "notaps")
        if self.stick.devices:
            self.fail(words[0], "a slice with devices needs its taps")
        self.stick.taps = False

    def do_column(self, words):
        self.expect(words, 3, "column NAME X")
        name = words[1].text
        if name in self.stick.columns:
            self.fail(words[1], f"column '{name}' is declared twice")
        x = self.number(words[2])
        if not t.on_grid(x):
            self.fail(words[2], f"column x {x:g} is off the {t.GRID * 1000:g} nm drawing grid")
        self.stick.columns[name] = x

    # devices
    def device(self, words):
        self.expect(words, 6, f"{words[0].text} COLUMN WIDTH LEFT GATE RIGHT")
        kind = words[0].text
        if not self.stick.taps:
            self.fail(words[0], "a slice with devices needs its taps, and this one has notaps")
        column = self.column(words[1])
        for device in self.stick.devices:
            if device.kind == kind and device.column == column:
                self.fail(words[1], f"column '{column}' already has an {kind}")
        rail = "VSS" if kind == "nmos" else "VDD"
        other = "VDD" if kind == "nmos" else "VSS"
        for word in (words[3], words[5]):
            if word.text == other:
                self.fail(word, f"an {kind} diffusion cannot reach the {other} rail, only {rail}")
            if word.text == TEST_SUPPLY and kind == "nmos":
                self.fail(word, f"only PMOS sources go to {TEST_SUPPLY}")
            self.test_supply(word)
        if words[4].text in RAILS or words[4].text == TEST_SUPPLY:
            self.fail(words[4], "a gate on a supply belongs in a tie cell, not in a slice")
        self.stick.devices.append(Device(
            kind, column, self.width(words[2]),
            self.net(words[3]), self.net(words[4]), self.net(words[5]), words[0]))

    do_nmos = device
    do_pmos = device

    # wiring
    def do_contact(self, words):
        endcaps = "v"
        if len(words) == 6:
            if words[5].text not in ("h", "v"):
                self.fail(words[5], f"endcaps '{words[5].text}' must be h (along x) or v (along y)")
            endcaps = words.pop().text
        self.expect(words, 5, "contact COLUMN NET X Y [h|v]")
        column = self.column(words[1])
        net = self.net(words[2], rails=False)
        gates = {device.gate for device in self.stick.devices if device.column == column}
        if not gates:
            self.fail(words[1], f"column '{column}' has no device yet, so no gate to contact")
        if net not in gates:
            self.fail(words[2], f"column '{column}' has gate {' and '.join(sorted(gates))}, not {net}")
        self.stick.contacts.append(Contact(column, net, self.number(words[3]), self.number(words[4]),
                                          endcaps, words[0]))

    def do_strap(self, words):
        self.expect(words, 7, "strap LAYER NET X1 Y1 X2 Y2")
        layer = self.layer(words[1])
        net = self.net(words[2])
        values = [self.number(word) for word in words[3:7]]
        for word, value in zip(words[3:7], values):
            if not t.on_grid(value):
                self.fail(word, f"{value:g} is off the {t.GRID * 1000:g} nm drawing grid")
        x1, y1, x2, y2 = values
        if x1 >= x2 or y1 >= y2:
            self.fail(words[3], "a strap needs X1 < X2 and Y1 < Y2")
        self.stick.straps.append(Strap(layer, net, (x1, y1, x2, y2), words[0]))

    def via(self, words, level):
        self.expect(words, 4, f"via{level} NET X Y")
        self.stick.vias.append(Via(level, self.net(words[1]), self.number(words[2]),
                                   self.number(words[3]), words[0]))

    def do_via1(self, words):
        self.via(words, 1)

    def do_via2(self, words):
        self.via(words, 2)

    def do_pin(self, words):
        self.expect(words, 6, "pin NAME LAYER TRACK X1 X2 (X as um, left, right)")
        name = self.net(words[1], rails=False)
        if name == TEST_SUPPLY:
            self.fail(words[1], f"the {TEST_SUPPLY} pin is its Metal3 strap, drawn by the vddt line")
        layer = self.layer(words[2], ("Metal2",))
        if not NUMBER.match(words[3].text):
            self.fail(words[3], f"track '{words[3].text}' is not a number")
        track = float(words[3].text)
        try:
            t.track_y(track)
        except t.TemplateError as error:
            self.fail(words[3], str(error))
        if not self.stick.width:
            self.fail(words[0], "pins come after the sites line")
        ends = []
        for word in words[4:6]:
            if word.text == "left":
                ends.append(0.0)
            elif word.text == "right":
                ends.append(self.stick.width)
            else:
                ends.append(self.number(word))
        x1, x2 = ends
        if x1 >= x2:
            self.fail(words[4], f"pin {name} needs X1 < X2")
        if x2 - x1 < t.PIN_MIN_LENGTH - 1e-9:
            self.fail(words[4], f"pin {name} is {x2 - x1:.3f} um long, under the template's {t.PIN_MIN_LENGTH:g} um")
        if x1 < 0 or x2 > self.stick.width + 1e-9:
            self.fail(words[4], f"pin {name} leaves the slice")
        for end, word in ((x1, words[4]), (x2, words[5])):
            side = min(end, self.stick.width - end)
            if 1e-9 < side < t.M2_SIDE_CLEARANCE - 1e-9:
                self.fail(word, f"Metal2 ends {side:.3f} um from a side: it must touch the side "
                                f"or stay {t.M2_SIDE_CLEARANCE:g} um from it")
        if any(pin.name == name for pin in self.stick.pins):
            self.fail(words[1], f"pin {name} is drawn twice")
        self.stick.pins.append(Pin(name, layer, int(track), x1, x2, words[0]))


def parse_text(text, path="<text>"):
    return Parser(path, text).parse()


def parse(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StickError(path, 0, 0, f"cannot read the stick diagram: {error.strerror}") from error
    return parse_text(text, os.path.relpath(path) if os.path.isabs(path) else path)
