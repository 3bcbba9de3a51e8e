"""Verilog models of the cells, with specify delays from the typical Liberty."""

import argparse
import os
import re
import sys

from . import liberty as lib
from .cells import info

GENERATOR = "odds/verilog.py"

# the grid point whose delays go into specify blocks: the kit's second slew and
# second load, a short on-chip wire and a few gate inputs
SPECIFY_SLEW_INDEX = 1
SPECIFY_LOAD_INDEX = 1

_FUNCTION_TOKEN = re.compile(r"([A-Za-z_]\w*|[!&|^()'*+])")


class VerilogError(Exception):
    pass


def expression(function):
    """A Liberty function in Verilog, fully bracketed.

    Liberty binds ! first, then ^, then & (or two operands side by side), then |,
    where Verilog binds & before ^, so every operation of the result is bracketed.
    """
    tokens, position = [], 0
    while position < len(function):
        if function[position].isspace():
            position += 1
            continue
        match = _FUNCTION_TOKEN.match(function, position)
        if not match:
            raise VerilogError(f"cannot read function {function!r} at {function[position:]!r}")
        if match.group(1) == "'":
            raise VerilogError(f"function {function!r}: write the complement as !, not as a postfix '")
        tokens.append(match.group(1))
        position = match.end()

    def fail(what):
        raise VerilogError(f"function {function!r}: {what}")

    def peek():
        return tokens[0] if tokens else None

    def operand():
        token = peek()
        if token is None:
            fail("ends where an operand is expected")
        tokens.pop(0)
        if token == "!":
            return f"~{operand()}"
        if token == "(":
            inner = either()
            if peek() != ")":
                fail("a bracket is not closed")
            tokens.pop(0)
            return inner
        if token[0].isalpha() or token[0] == "_":
            return token
        fail(f"{token!r} where an operand is expected")

    def chain(operators, lower):
        terms = [lower()]
        while peek() in operators:
            tokens.pop(0)
            terms.append(lower())
        return terms

    def exclusive():
        terms = chain(("^",), operand)
        return terms[0] if len(terms) == 1 else "(" + " ^ ".join(terms) + ")"

    def both():
        terms = [exclusive()]
        while peek() is not None and (peek() in ("&", "*") or peek() in ("(", "!") or peek()[0].isalpha()
                                      or peek()[0] == "_"):
            if peek() in ("&", "*"):
                tokens.pop(0)
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else "(" + " & ".join(terms) + ")"

    def either():
        terms = chain(("|", "+"), both)
        return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"

    result = either()
    if tokens:
        fail(f"{tokens[0]!r} is left over")
    return result


def delays(cell_group, arc):
    rise = lib.read_table(cell_group, arc.pin, arc.related, "cell_rise")
    fall = lib.read_table(cell_group, arc.pin, arc.related, "cell_fall")
    return (rise.values[SPECIFY_SLEW_INDEX][SPECIFY_LOAD_INDEX], fall.values[SPECIFY_SLEW_INDEX][SPECIFY_LOAD_INDEX])


def limits(cell_group, data, clock, suffix="rising"):
    """{data edge: (setup, hold)}, read at the specify slew on both axes.

    The constraint tables have an index of their own, so the slew of the delays is
    interpolated there rather than taken by position. The same holds in the two
    functions below.
    """
    slew = lib.SLEWS_NS[SPECIFY_SLEW_INDEX]
    checks = {}
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        checks[edge] = tuple(lib.read_table(cell_group, data, clock, table, kind).at(slew, slew)
                             for kind in (f"setup_{suffix}", f"hold_{suffix}"))
    return checks


def widths(cell_group, clock):
    """{clock level: width} at the specify slew."""
    slew = lib.SLEWS_NS[SPECIFY_SLEW_INDEX]
    return {edge: lib.read_table(cell_group, clock, clock, table, "min_pulse_width").at(slew)
            for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint"))}


def recovery(cell_group, reset, clock, suffix="rising"):
    """(recovery, removal) of the reset against the clock, and the width of a reset pulse, at the specify slew."""
    slew = lib.SLEWS_NS[SPECIFY_SLEW_INDEX]
    limits = tuple(lib.read_table(cell_group, reset, clock, "rise_constraint", kind).at(slew, slew)
                   for kind in (f"recovery_{suffix}", f"removal_{suffix}"))
    return limits, lib.read_table(cell_group, reset, reset, "fall_constraint", "min_pulse_width").at(slew)


def flipflop_body(cell, cell_group):
    """The register, its outputs and its timing, from the Liberty ff group."""
    register, flipflop = lib.register(cell_group), cell.flipflop
    falling = flipflop.edge == "falling"
    expected = ("!" * falling + flipflop.clock, flipflop.next_state or flipflop.data,
                "!" + flipflop.clear if flipflop.clear else None)
    if (register.clocked_on, register.next_state, register.clear) != expected:
        raise VerilogError(f"{cell.name}: the ff group is clocked on {register.clocked_on} with next state "
                           f"{register.next_state} and clear {register.clear}, where the catalog has "
                           f"{expected[0]}, {expected[1]} and {expected[2]}")
    state, clock = register.state, flipflop.clock
    edge, suffix = ("negedge", "falling") if falling else ("posedge", "rising")
    constant = register.next_state in ("0", "1")

    def own(function):
        if function in ("0", "1"):
            return f"1'b{function}"
        return re.sub(rf"\b{re.escape(register.inverted)}\b", f"~{state}", expression(function))

    lines = [f"  reg {state};", ""]
    if flipflop.clear:
        lines += [f"  always @({edge} {clock} or negedge {flipflop.clear})",
                  f"    if (!{flipflop.clear}) {state} <= 1'b0;",
                  f"    else {state} <= {own(register.next_state)};", ""]
    else:
        lines += ["  // power-up state, since there is no reset", f"  initial {state} = 1'b{flipflop.power_up};", "",
                  f"  always @({edge} {clock}) {state} <= {own(register.next_state)};", ""]
    functions = {pin: lib.attribute(lib.find_group(cell_group, "pin", pin), "function") for pin in cell.outputs}
    for pin, function in functions.items():
        lines.append(f"  assign {pin} = {own(function)};")

    # each path's data source: the data pin, or for a toggle the other output, whose level it takes
    outputs = sorted(functions.values()) == sorted((state, register.inverted))
    if not flipflop.data and (register.next_state not in (register.inverted, "1") or not outputs):
        raise VerilogError(f"{cell.name}: without a data pin the outputs must be {state} and {register.inverted}, "
                           f"and the next state {register.inverted} or 1")
    lines += ["", "  specify"]
    if constant:
        # each output makes the one edge that takes it to its level after the clock
        point = (lib.SLEWS_NS[SPECIFY_SLEW_INDEX], lib.LOADS_PF[SPECIFY_LOAD_INDEX])
        for arc in cell.arcs:
            level = int(register.next_state) if functions[arc.pin] == state else 1 - int(register.next_state)
            delay = lib.read_table(cell_group, arc.pin, arc.related, "cell_rise" if level else "cell_fall", arc.kind)
            lines.append(f"    ({edge} {arc.related} => ({arc.pin} : 1'b{level})) = {delay.at(*point):.3f};")
        return lines
    for arc in cell.arcs:
        if arc.kind in lib.ASYNC_TABLES:
            delay = lib.read_table(cell_group, arc.pin, arc.related, lib.ASYNC_TABLES[arc.kind][0], arc.kind)
            level = int(arc.kind == "preset")
            lines.append(f"    (negedge {arc.related} => ({arc.pin} : 1'b{level})) = "
                         f"{delay.values[SPECIFY_SLEW_INDEX][SPECIFY_LOAD_INDEX]:.3f};")
            continue
        source = flipflop.data or next(pin for pin in functions if pin != arc.pin)
        rise, fall = delays(cell_group, arc)
        lines.append(f"    ({edge} {arc.related} => ({arc.pin} : {source})) = ({rise:.3f}, {fall:.3f});")
    if flipflop.data:
        for data_edge, (setup, hold) in limits(cell_group, flipflop.data, clock, suffix).items():
            lines.append(f"    $setuphold({edge} {clock}, {data_edge} {flipflop.data}, {setup:.3f}, {hold:.3f});")
    if flipflop.clear:
        (recover, remove), reset_width = recovery(cell_group, flipflop.clear, clock, suffix)
        lines.append(f"    $recrem(posedge {flipflop.clear}, {edge} {clock}, {recover:.3f}, {remove:.3f});")
    for pulse_edge, width in widths(cell_group, clock).items():
        lines.append(f"    $width({pulse_edge} {clock}, {width:.3f});")
    if flipflop.clear:
        lines.append(f"    $width(negedge {flipflop.clear}, {reset_width:.3f});")
    return lines


def model(library, liberty_path, name):
    cell = info(name)
    header = [f"// Generated by {GENERATOR} from {liberty_path}; do not edit.",
              "`timescale 1ns/1ps", "`celldefine"]
    cell_group = lib.find_group(library, "cell", name)
    if not cell.signals:
        return "\n".join(header + [f"module {name} ();", "endmodule", "`endcelldefine"]) + "\n"

    ports = list(cell.outputs) + list(cell.inputs)
    lines = header + [f"module {name} ({', '.join(ports)});"]
    lines += [f"  output {pin};" for pin in cell.outputs] + [f"  input {pin};" for pin in cell.inputs]
    lines.append("")
    if cell.flipflop:
        lines += flipflop_body(cell, cell_group)
        lines += ["  endspecify", "endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"
    for pin in cell.outputs:
        function = lib.attribute(lib.find_group(cell_group, "pin", pin), "function")
        lines.append(f"  assign {pin} = {expression(function)};")
    lines += ["", "  specify"]
    for arc in cell.arcs:
        rise, fall = delays(cell_group, arc)
        polarity = "+" if arc.sense == "positive_unate" else "-" if arc.sense == "negative_unate" else ""
        lines.append(f"    ({arc.related} {polarity}=> {arc.pin}) = ({rise:.3f}, {fall:.3f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty", default="lib/odds_tt_1p20V_25C.lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)

    try:
        library = lib.read_liberty(args.liberty)
        os.makedirs(args.out, exist_ok=True)
        for name in args.cells:
            path = os.path.join(args.out, name + ".v")
            text = model(library, args.liberty, name)
            with open(path, "w") as handle:
                handle.write(text)
            print("wrote", path)
    except (lib.LibertyError, VerilogError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
