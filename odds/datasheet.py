"""One datasheet page per cell, written from the committed Liberty and LEF only."""

import argparse
import functools
import os
import sys

from . import kit, lef
from . import liberty as lib
from . import template
from .cells import info

GENERATOR = "odds/datasheet.py"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C"}
CORNERS = ("tt", "ss")

# the slew and the three loads of the delay table: grid points of the kit's tables
SLEW_INDEX = 1
LOAD_INDICES = (1, 3, 5)

# the page links to this picture; make builds it from build/gds and never commits it
PICTURE = "build/pictures/{cell}.png"
PICTURE_LINK = "../../" + PICTURE

DELAY_COLUMNS = {"cell_rise": "Rise", "rise_transition": "Rise tr.",
                 "cell_fall": "Fall", "fall_transition": "Fall tr."}
DELAY_EDGES = {"cell_rise": "rising", "cell_fall": "falling"}
TRANSITIONS = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
ARC_KINDS = ("combinational", "rising_edge", "falling_edge", "clear", "preset")

# constraint timing types in page order, each with its name on the page
CONSTRAINTS = {
    "setup_rising": "Setup", "setup_falling": "Setup",
    "hold_rising": "Hold", "hold_falling": "Hold",
    "recovery_rising": "Recovery", "recovery_falling": "Recovery",
    "removal_rising": "Removal", "removal_falling": "Removal",
    "min_pulse_width": "Minimum pulse width",
}
CONSTRAINT_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
PULSES = {"rise_constraint": "high", "fall_constraint": "low"}


class DatasheetError(Exception):
    pass


def placement(rects, width, tracks=True):
    """Where a signal pin lies in the slice template: its track and the side it touches.

    A block of several rows has no one track grid, so without tracks only the side is found.
    """
    layer, (x1, y1, x2, y2) = rects[0]
    centre = (y1 + y2) / 2
    track = round((centre - template.TRACK_OFFSET) / template.TRACK_PITCH) if tracks else None
    if tracks and abs(template.track_y(track) - centre) > 1e-6:
        return layer, "off track", ""
    if x1 <= 1e-6 and x2 >= width - 1e-6:
        side = "across"
    elif x1 <= 1e-6:
        side = "left"
    elif x2 >= width - 1e-6:
        side = "right"
    else:
        side = "inside"
    return layer, str(track), side


# kit cells
@functools.lru_cache(maxsize=None)
def kit_cell(pdk_root, corner, cell):
    """One cell of the kit's Liberty, parsed on its own, because the whole file is slow to parse."""
    path = os.path.join(pdk_root, kit.KIT, KIT_LIBERTY.format(corner=KIT_CORNERS[corner]))
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise DatasheetError(f"{path}: no cell {cell}")
    depth, end = 0, None
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                end = position + 1
                break
    if end is None:
        raise DatasheetError(f"{path}: cell {cell} is not closed")
    return lib.find_group(lib.parse("library (kit) {\n" + text[start:end] + "\n}\n", path), "cell", cell)


def roles(group):
    """What each pin of a cell does, so that our pins can be matched with a kit cell's by role.

    A pin is the clock, the data pin, the clear (the related pin of a clear or preset arc),
    an output of one of the ff group's variables, or else simply an input or an output.
    """
    states = set()
    for ff in group.get_groups("ff"):
        states |= {str(arg).strip('"') for arg in ff.args}
    clears = {_related(timing) for pin in group.get_groups("pin") for timing in pin.get_groups("timing")
              if _timing_type(timing) in ("clear", "preset")}
    found = {}
    for pin in group.get_groups("pin"):
        name = lib.group_name(pin)
        function = lib.attribute(pin, "function", None)
        if lib.attribute(pin, "clock", "") == "true":
            found[name] = "clock"
        elif lib.attribute(pin, "nextstate_type", "") == "data":
            found[name] = "data"
        elif name in clears:
            found[name] = "clear"
        elif function in states:
            found[name] = f"state {function}"
        else:
            found[name] = lib.attribute(pin, "direction")
    return found


def kit_pin(group, role):
    """The one pin of a kit cell with this role."""
    pins = [name for name, found in roles(group).items() if found == role]
    if len(pins) != 1:
        raise DatasheetError(f"kit cell has {len(pins)} {role} pins")
    return pins[0]


# Liberty groups
def _related(timing):
    return lib.attribute(timing, "related_pin", "")


def _timing_type(timing):
    return lib.attribute(timing, "timing_type", "combinational")


def cell_group(libraries, corner, name):
    path, library = libraries[corner]
    found = [group for group in library.get_groups("cell") if lib.group_name(group) == name]
    if not found:
        raise DatasheetError(f"{path}: no cell {name}")
    return found[0]


def timing_group(group, pin, related, kind):
    """The one timing group of pin from related with this timing_type."""
    found = [timing for timing in lib.find_group(group, "pin", pin).get_groups("timing")
             if _related(timing) == related and _timing_type(timing) == kind]
    if len(found) != 1:
        raise DatasheetError(f"{lib.group_name(group)}: {len(found)} {kind} timing groups "
                             f"of {pin} from {related}, where one is due")
    return found[0]


def arc_tables(group, pin, related, kind, names):
    """The tables of one arc among names, by name; a timing group with none of them is an error."""
    timing = timing_group(group, pin, related, kind)
    present = [name for name in names if timing.get_groups(name)]
    if not present:
        raise DatasheetError(f"{lib.group_name(group)}: {kind} of {pin} from {related} has no table")
    return {name: lib.read_table(group, pin, related, name, kind) for name in present}


def constraints(group):
    """Every constraint of a cell: (timing type, pin, related pin), in page order."""
    found = []
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _timing_type(timing)
            if kind in CONSTRAINTS:
                found.append((kind, lib.group_name(pin), _related(timing)))
            elif kind not in ARC_KINDS:
                raise DatasheetError(f"{lib.group_name(group)}: timing_type {kind} of {lib.group_name(pin)} "
                                     "is not known to the datasheet writer")
    order = list(CONSTRAINTS)
    return sorted(found, key=lambda item: order.index(item[0]))


# worst figures
def slower_edge(tables, slew, load):
    """The slower of the rising and falling delay at one grid point: (delay, edge)."""
    delays = [(tables[name].at(slew, load), edge) for name, edge in DELAY_EDGES.items() if name in tables]
    if not delays:
        raise DatasheetError("no cell_rise or cell_fall table to pick the slower edge from")
    return max(delays, key=lambda delay: delay[0])


def largest(tables, first_point=False):
    """The largest value over constraint tables: (value, table name, index_1 value, index_2 value).

    With first_point, only the first entry of each table counts, where both pins have their fastest slew.
    """
    best = None
    for name, table in tables.items():
        rows = [(table.index_1[k], None, value) for k, value in enumerate(table.values[0])] \
            if table.index_2 is None else \
            [(table.index_1[i], table.index_2[j], value)
             for i, row in enumerate(table.values) for j, value in enumerate(row)]
        if first_point:
            rows = rows[:1]
        for first, second, value in rows:
            if best is None or value > best[0]:
                best = (value, name, first, second)
    if best is None:
        raise DatasheetError("no constraint table to pick the largest value from")
    return best


# page
def rst_table(header, rows):
    """A simple reStructuredText table, as lines."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def _ps(value):
    return f"{value * 1000:.1f}"


def _heading(title):
    return [title, "-" * len(title), ""]


def page(name, libraries, lef_path, pdk_root):
    cell = info(name)
    macro = lef.read_macro(lef_path, name)
    width, height = macro["size"]
    groups = {corner: cell_group(libraries, corner, name) for corner in CORNERS}
    area = lib.number(groups["tt"], "area")
    if abs(area - width * height) > 1e-4:
        raise DatasheetError(f"{name}: Liberty area {area} against LEF {width} x {height}")
    sources = [libraries[corner][0] for corner in CORNERS] + [lef_path]
    kits = {corner: kit_cell(pdk_root, corner, cell.kit_equivalent) for corner in CORNERS} \
        if cell.kit_equivalent else {}
    lines = [f".. Generated by {GENERATOR} from {', '.join(sources)}; do not edit.", "",
             name, "=" * len(name), "", cell.description, ""]

    lines += _function(cell, groups["tt"])
    lines += _pins(macro, groups, cell.block)

    # area
    sites = round(width / template.SITE_WIDTH)
    rows = round(height / template.HEIGHT)
    lines += _heading("Area")
    text = (f"{width:g} um by {height:g} um ({sites} site{'' if sites == 1 else 's'}"
            + (f" by {rows} rows" if rows > 1 else "") + f"), {area:.4f} um2.")
    if kits:
        kit_area = lib.number(kits["tt"], "area")
        text += (f" The kit's nearest cell, {cell.kit_equivalent}, is {kit_area:.4f} um2, "
                 f"so this slice is {area / kit_area:.2f} times its area.")
    lines += [text, ""]

    lines += _heading("Layout")
    lines += [f"A `picture of the layout <{PICTURE_LINK.format(cell=name)}>`_ is drawn by KLayout with the "
              f"kit's layer colours from build/gds/{name}.gds. ``make`` builds it as "
              f"{PICTURE.format(cell=name)}, and it is never committed.", ""]

    found = constraints(groups["tt"]) if cell.signals else []
    if cell.signals:
        _check_arcs(cell, groups)
        if cell.flipflop:
            lines += _summary(cell, groups, kits, found)
        lines += _delays(cell, groups, kits)
        if found:
            lines += _constraint_tables(groups, found)
        lines += _leakage(cell, groups)

    lines += _heading("Source of the figures")
    if not cell.signals:
        lines += ["Size and pins come from the committed LEF, and the area from the committed Liberty, "
                  "which ``python -m odds.characterise`` (run by ``make``) writes. "
                  "This page is written by ``python -m odds.datasheet``.", ""]
    else:
        figures = "Delays, constraints, capacitances and leakage" if found else "Delays, capacitances and leakage"
        lines += [f"{figures} come from the committed Liberty, which "
                  "``python -m odds.characterise`` (run by ``make``) writes from ngspice runs on the "
                  "netlist that ``signoff extract`` draws out of the layout. The first line of each "
                  "Liberty file names the generator, the ngspice version and the corner. Size and pins "
                  "come from the committed LEF. This page is written by ``python -m odds.datasheet``.", ""]
    return "\n".join(lines)


# what a slice without signals is for, and how signoff treats it
NO_SIGNAL_TEXT = {
    "endcap": "The slice has no logic and no signal pin. It carries the substrate and well taps "
              "and continues the NWell at the ends of a line, so the first and last stage of a line "
              "see the same wells as the ones in the middle.",
    "spacer": "The slice has no device, no tap and no signal pin. It continues the rails, the NWell and "
              "the implants across a gap in a row, and the detector places it where the experimental "
              "line is two stages shorter than the control line.",
}


def _function(cell, group):
    lines = _heading("Function")
    if not cell.signals:
        purpose = NO_SIGNAL_TEXT["endcap" if cell.endcap else "spacer"]
        return lines + [
            purpose + " Its Liberty cell holds only its area, and its Verilog module is empty.", "",
            "signoff's logic and arcs checks only note this cell, because it has no output to "
            "simulate and no arc to compare. It is still checked for DRC, LVS, abutment and LEF "
            "like every other slice.", ""]
    for pin in cell.outputs:
        function = lib.attribute(lib.find_group(group, "pin", pin), "function")
        lines += [f"``{pin} = {function}``", ""]
    if cell.flipflop:
        lines += [_register_text(cell, group), ""]
    return lines


def _register_text(cell, group):
    """The ff group in words, after checking it against the catalog."""
    flipflop = cell.flipflop
    register = lib.register(group)
    ff = lib.find_group(group, "ff")
    clear = lib.attribute(ff, "clear", "")
    expected = {"state": (flipflop.state, register.state), "complement": (flipflop.inverted, register.inverted),
                "clocked_on": (flipflop.clock, register.clocked_on.lstrip("!")),
                "next_state": (flipflop.next_state or flipflop.data, register.next_state),
                "clear": (f"!{flipflop.clear}" if flipflop.clear else "", clear)}
    for what, (catalog, liberty) in expected.items():
        if catalog != liberty:
            raise DatasheetError(f"{cell.name}: the catalog gives {what} {catalog or 'none'} "
                                 f"and the ff group {liberty or 'none'}")
    if roles(group).get(flipflop.clock) != "clock":
        raise DatasheetError(f"{cell.name}: {flipflop.clock} is not the clock in the Liberty (clock : true)")
    edge = "falling" if register.clocked_on.startswith("!") else "rising"
    if edge != flipflop.edge:
        raise DatasheetError(f"{cell.name}: the catalog stores on the {flipflop.edge} edge and the ff group "
                             f"on the {edge} edge")
    text = f"The state {register.state} takes ``{register.next_state}`` on each {edge} edge of {flipflop.clock}"
    if register.next_state == register.inverted:
        text += ", so the flip-flop toggles"
    text += f". {register.inverted} is its complement."
    if flipflop.clear:
        text += f" While {flipflop.clear} is low, {register.state} is cleared at once, whatever the clock does."
    return text


def _pins(macro, groups, block=False):
    """The pins table; a slice gives each signal pin's track, a block of rows its height in um."""
    width = macro["size"][0]
    rows = []
    for pin, data in macro["pins"].items():
        rails = all(x1 <= 1e-6 and x2 >= width - 1e-6 for _, (x1, _, x2, _) in data["rects"])
        if data["use"] in ("POWER", "GROUND") and (rails or not block):
            layer = data["rects"][0][0]
            rows.append([pin, data["use"].lower(), layer, "rails" if block else "rail", "across", "", ""])
            continue
        if block:
            layer, (_, y1, _, y2) = data["rects"][0]
            side = placement(data["rects"], width, tracks=False)[2]
            track = f"{y1:g} to {y2:g}"
        else:
            layer, track, side = placement(data["rects"], width)
        capacitance = ["", ""]
        if data["direction"] == "INPUT":
            capacitance = [f"{lib.number(lib.find_group(groups[corner], 'pin', pin), 'capacitance') * 1000:.2f}"
                           for corner in CORNERS]
        kind = data["use"].lower() if data["use"] in ("POWER", "GROUND") else data["direction"].lower()
        rows.append([pin, kind, layer, track, side] + capacitance)
    place = "y (um)" if block else "Track"
    return _heading("Pins") + rst_table(["Pin", "Direction", "Layer", place, "Side", "C tt (fF)", "C ss (fF)"],
                                     rows) + [""]


def _check_arcs(cell, groups):
    """Every delay arc of the Liberty is in the catalog with its sense, and the other way round."""
    for corner in CORNERS:
        found = set()
        for pin in groups[corner].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = _timing_type(timing)
                if kind in ARC_KINDS:
                    sense = lib.attribute(timing, "timing_sense", "")
                    found.add((_related(timing), lib.group_name(pin), sense, kind))
        listed = {(arc.related, arc.pin, arc.sense, arc.kind) for arc in cell.arcs}
        for related, pin, sense, kind in sorted(found ^ listed):
            where = "the catalog" if (related, pin, sense, kind) in listed else "the Liberty"
            raise DatasheetError(f"{cell.name} at {corner}: {kind} arc from {related} to {pin} ({sense}) "
                                 f"is only in {where}")


def kit_kind(kit, kind):
    """The timing type of the kit cell's arc that matches one of ours: a kit cell that stores on
    the rising edge stands beside our falling-edge arcs and constraints edge for edge."""
    if kind.startswith("falling") or kind.endswith("_falling"):
        if lib.register(kit).clocked_on.startswith("!"):
            return kind
        return kind.replace("falling", "rising")
    return kind


def _kit_arc(group, kit, arc):
    """Our arc's pins on the kit cell, matched by role."""
    ours = roles(group)
    return kit_pin(kit, ours[arc.pin]), kit_pin(kit, ours[arc.related])


def _arc_title(arc):
    if arc.kind == "combinational":
        return f"From {arc.related} to {arc.pin} ({arc.sense.replace('_', ' ')}):"
    if arc.kind.endswith("_edge"):
        return f"From the {arc.kind.split('_')[0]} edge of {arc.related} to {arc.pin}:"
    return f"From {arc.related} to {arc.pin} ({arc.kind}):"


def _delays(cell, groups, kits):
    slew = lib.SLEWS_NS[SLEW_INDEX]
    lines = _heading("Delay") + [
        f"Delays at 50 % and transitions from 20 % to 80 %, in ps, for an input slew of {_ps(slew)} ps.", ""]
    for arc in cell.arcs:
        tables = {corner: arc_tables(groups[corner], arc.pin, arc.related, arc.kind, lib.TIMING_TABLES)
                  for corner in CORNERS}
        names = list(tables["tt"])
        if list(tables["ss"]) != names:
            raise DatasheetError(f"{cell.name}: arc from {arc.related} to {arc.pin} has tables {names} at tt "
                                 f"and {list(tables['ss'])} at ss")
        for name in DELAY_EDGES:
            if (name in names) != (TRANSITIONS[name] in names):
                raise DatasheetError(f"{cell.name}: arc from {arc.related} to {arc.pin} has one of {name} "
                                     f"and {TRANSITIONS[name]} without the other")
        kit_tables = {}
        for corner, kit in kits.items():
            pin, related = _kit_arc(groups[corner], kit, arc)
            kit_tables[corner] = arc_tables(kit, pin, related, kit_kind(kit, arc.kind), DELAY_EDGES)
        rows = []
        for corner in CORNERS:
            for j in LOAD_INDICES:
                load = lib.LOADS_PF[j]
                row = [corner, f"{load * 1000:g}"] + [_ps(tables[corner][name].at(slew, load)) for name in names]
                if kits:
                    row += [_ps(table.at(slew, load)) for table in kit_tables[corner].values()]
                rows.append(row)
        header = ["Corner", "Load (fF)"] + [DELAY_COLUMNS[name] for name in names]
        if kits:
            header += [f"{cell.kit_equivalent} {DELAY_COLUMNS[name].lower()}" for name in kit_tables["tt"]]
        lines += [_arc_title(arc), ""]
        lines += rst_table(header, rows) + [""]
    return lines


def _summary(cell, groups, kits, found):
    slew, load = lib.SLEWS_NS[SLEW_INDEX], lib.LOADS_PF[LOAD_INDICES[0]]
    rows = []
    for arc in cell.arcs:
        figure = "Clock to output" if arc.kind.endswith("_edge") else arc.kind.capitalize()
        for corner in CORNERS:
            delay, edge = slower_edge(arc_tables(groups[corner], arc.pin, arc.related, arc.kind, DELAY_EDGES),
                                      slew, load)
            row = [figure, f"{arc.related} to {arc.pin}", corner, _ps(delay)]
            if kits:
                pin, related = _kit_arc(groups[corner], kits[corner], arc)
                row.append(_ps(slower_edge(arc_tables(kits[corner], pin, related, kit_kind(kits[corner], arc.kind),
                                                      DELAY_EDGES),
                                           slew, load)[0]))
            rows.append(row + [f"{arc.pin} {edge}"])
    for kind, pin, related in found:
        pins = pin if kind == "min_pulse_width" else f"{pin} against {related}"
        for corner in CORNERS:
            value, name, first, second = largest(
                arc_tables(groups[corner], pin, related, kind, lib.CONSTRAINT_TABLES), first_point=True)
            row = [CONSTRAINTS[kind], pins, corner, _ps(value)]
            if kits:
                ours = roles(groups[corner])
                kit_tables = arc_tables(kits[corner], kit_pin(kits[corner], ours[pin]),
                                        kit_pin(kits[corner], ours[related]), kit_kind(kits[corner], kind),
                                        lib.CONSTRAINT_TABLES)
                row.append(_ps(largest(kit_tables, first_point=True)[0]))
            if second is None:
                where = f"{PULSES[name]} pulse, {pin} at {_ps(first)} ps"
            else:
                where = f"{pin} {CONSTRAINT_EDGES[name]} at {_ps(first)} ps, {related} at {_ps(second)} ps"
            rows.append(row + [where])
    header = ["Figure", "Pins", "Corner", "Value (ps)"] + ([f"{cell.kit_equivalent} (ps)"] if kits else []) + ["Worst at"]
    one_edge = any(arc.kind in ("clear", "preset") for arc in cell.arcs)
    text = ("Each figure is the worst of its Liberty table. A delay is the slower of the rising and falling "
            f"output at an input slew of {_ps(slew)} ps and a load of {load * 1000:g} fF"
            + (", where a clear or preset arc has one edge only. " if one_edge else ". ")
            + ("A constraint or pulse width is the larger of its two edges at the first point of its table, where "
               "both pins have their fastest slew, and the full tables follow. " if found else "")
            + "The last column says where the worst value was found")
    text += ", and the kit's figure is picked in the same way from its own table." if kits else "."
    if kits and lib.register(groups["tt"]).clocked_on.startswith("!") \
            and not lib.register(kits["tt"]).clocked_on.startswith("!"):
        text += (f" {cell.kit_equivalent} stores on the rising edge of its clock, so each of its figures stands "
                 "beside ours for the edge that stores, and the pulse widths stand level for level.")
    return _heading("Timing summary") + [text, ""] + rst_table(header, rows) + [""]


def _constraint_tables(groups, found):
    lines = _heading("Constraints") + [
        "Constraints are in ps. A row gives the edge and slew of the constrained pin, and a column the slew "
        "of the clock. A pulse width row gives the level of the pulse, and a column the slew of the pin.", ""]
    for kind, pin, related in found:
        tables = {corner: arc_tables(groups[corner], pin, related, kind, lib.CONSTRAINT_TABLES) for corner in CORNERS}
        if list(tables["ss"]) != list(tables["tt"]):
            raise DatasheetError(f"{kind} of {pin} from {related} has tables {list(tables['tt'])} at tt "
                                 f"and {list(tables['ss'])} at ss")
        pulse = kind == "min_pulse_width"
        every = [table.index_1 if pulse else table.index_2 for corner in CORNERS for table in tables[corner].values()]
        columns = every[0]
        if any(index != columns for index in every):
            raise DatasheetError(f"{kind} of {pin} from {related}: the tables' column indices differ")
        rows = []
        for corner in CORNERS:
            for name, table in tables[corner].items():
                if pulse:
                    rows.append([corner, PULSES[name]] + [_ps(value) for value in table.values[0]])
                    continue
                for first, values in zip(table.index_1, table.values):
                    rows.append([corner, CONSTRAINT_EDGES[name], _ps(first)] + [_ps(value) for value in values])
        if pulse:
            title = f"{CONSTRAINTS[kind]} of {pin}:"
            header = ["Corner", "Pulse"]
        else:
            title = f"{CONSTRAINTS[kind]} of {pin} against the {kind.split('_')[1]} edge of {related}:"
            header = ["Corner", f"{pin} edge", f"{pin} slew"]
        header += [_ps(value) for value in columns]
        lines += [title, ""] + rst_table(header, rows) + [""]
    return lines


def _leakage(cell, groups):
    rows = {}
    for corner in CORNERS:
        for group in groups[corner].get_groups("leakage_power"):
            when = lib.attribute(group, "when")
            rows.setdefault(when, {})[corner] = lib.number(group, "value")
    if not rows:
        raise DatasheetError(f"{cell.name}: no leakage states in the Liberty")
    table = []
    for when, values in rows.items():
        if set(values) != set(CORNERS):
            raise DatasheetError(f"{cell.name}: leakage state {when} is missing at a corner")
        table.append([when, f"{values['tt']:.1f}", f"{values['ss']:.1f}"])
    return _heading("Leakage") + rst_table(["Inputs", "tt (pW)", "ss (pW)"], table) + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--tt", default="lib/odds_tt_1p20V_25C.lib")
    parser.add_argument("--ss", default="lib/odds_ss_1p08V_125C.lib")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/datasheets")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    try:
        libraries = {corner: (path, lib.read_liberty(path)) for corner, path in (("tt", args.tt), ("ss", args.ss))}
        os.makedirs(args.out, exist_ok=True)
        for name in args.cells:
            text = page(name, libraries, os.path.join(args.lef, name + ".lef"), args.pdk_root)
            path = os.path.join(args.out, name + ".rst")
            with open(path, "w") as handle:
                handle.write(text)
            print("wrote", path)
    except (DatasheetError, lef.LefError, lib.LibertyError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
