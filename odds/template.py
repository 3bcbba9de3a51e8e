"""Slice template of Release 1: every drawer, LEF writer and placer reads these numbers."""

from dataclasses import dataclass

# drawing grid and database unit
DBU = 0.001
GRID = 0.005

# site and slice
SITE_NAME = "CoreSite"
SITE_WIDTH = 0.48
HEIGHT = 3.78

# rails on Metal1
VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (3.56, 4.00)

# wells and implants; x ranges are given as overhang past the slice's sides
NWELL_Y = (1.75, 4.17)
NWELL_OVERHANG = 0.24
PSD_TAP_Y = (-0.18, 0.18)
PSD_PMOS_Y = (1.76, 3.60)
PSD_OVERHANG = 0.07

# taps: Activ under the rails, contacts at x = TAP_CONT_X0 + k * SITE_WIDTH
SUB_TAP_Y = (-0.15, 0.15)
WELL_TAP_Y = (3.63, 3.93)
TAP_CONT_X0 = 0.16
CONT = 0.16

# device rows: NMOS Activ grows up from its bottom edge, PMOS Activ down from its top edge
NMOS_ACTIV_BOTTOM = 0.50
NMOS_ACTIV_TOP_MAX = 1.44
PMOS_ACTIV_TOP = 3.30
PMOS_ACTIV_BOTTOM_MIN = 2.06

# Metal2 tracks
TRACK_PITCH = 0.42
TRACK_OFFSET = 0.21
TRACK_WIDTH = 0.20
TRACKS = range(1, 8)
LINE_TRACK = 4
CLOCK_TRACK = 5
TAP_BUS_TRACK = 6
RESET_TRACK = 7

# sides
M2_SIDE_CLEARANCE = 0.21
M1_SIDE_CLEARANCE = 0.09

# pins
PIN_MIN_LENGTH = 0.72

# test supply strap on Metal3
VDDT_STRAP_Y = (2.51, 2.95)


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


# layer numbers of the kit (its layer properties, sg13g2.lyp)
LAYERS = {
    "Activ": Layer("Activ", 1, 0),
    "GatPoly": Layer("GatPoly", 5, 0),
    "Cont": Layer("Cont", 6, 0),
    "Metal1": Layer("Metal1", 8, 0),
    "Metal1.pin": Layer("Metal1.pin", 8, 2),
    "Metal1.text": Layer("Metal1.text", 8, 25),
    "pSD": Layer("pSD", 14, 0),
    "Via1": Layer("Via1", 19, 0),
    "Metal2": Layer("Metal2", 10, 0),
    "Metal2.pin": Layer("Metal2.pin", 10, 2),
    "Metal2.text": Layer("Metal2.text", 10, 25),
    "Via2": Layer("Via2", 29, 0),
    "Metal3": Layer("Metal3", 30, 0),
    "Metal3.pin": Layer("Metal3.pin", 30, 2),
    "Metal3.text": Layer("Metal3.text", 30, 25),
    "NWell": Layer("NWell", 31, 0),
    "prBoundary": Layer("prBoundary", 189, 4),
}

# layers a stick diagram may name for straps
ROUTING_LAYERS = ("GatPoly", "Metal1", "Metal2", "Metal3")


class TemplateError(ValueError):
    pass


def on_grid(value, grid=GRID):
    return abs(value / grid - round(value / grid)) < 1e-6


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def sites_for_width(width):
    """Number of sites in a slice of this width; a width off the site raster is an error."""
    count = width / SITE_WIDTH
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise TemplateError(
            f"width {width:g} um is not a whole number of {SITE_WIDTH:g} um sites")
    return int(round(count))


def width_for_sites(sites):
    if int(sites) != sites or sites < 1:
        raise TemplateError(f"{sites} is not a whole number of sites")
    return round(int(sites) * SITE_WIDTH, 6)


def track_y(track):
    """Centre of Metal2 track k."""
    if int(track) != track or track not in TRACKS:
        raise TemplateError(
            f"track {track} is off the track grid (whole numbers {TRACKS.start} to {TRACKS.stop - 1})")
    return round(TRACK_OFFSET + TRACK_PITCH * int(track), 6)


def mirrored_y(y):
    """Where a point lands when the slice is flipped about its own middle, as in a mirrored row."""
    return round(HEIGHT - y, 6)


def tap_contact_xs(width):
    sites = sites_for_width(width)
    return [round(TAP_CONT_X0 + SITE_WIDTH * k, 6) for k in range(sites)]
