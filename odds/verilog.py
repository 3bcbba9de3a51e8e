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


def limits(cell_group, data, clock):
    """{data edge: (setup, hold)} and {clock level: width}, read at the specify slew on every axis.

    The constraint tables have an index of their own, so the slew of the delays is
    interpolated there rather than taken by position.
    """
    slew = lib.SLEWS_NS[SPECIFY_SLEW_INDEX]
    checks = {}
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        checks[edge] = tuple(lib.read_table(cell_group, data, clock, table, kind).at(slew, slew)
                             for kind in ("setup_rising", "hold_rising"))
    widths = {edge: lib.read_table(cell_group, clock, clock, table, "min_pulse_width").at(slew)
              for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint"))}
    return checks, widths


def flipflop_body(cell, cell_group):
    """The register, its outputs and its timing, from the Liberty ff group."""
    register = lib.register(cell_group)
    if (register.clocked_on, register.next_state) != (cell.flipflop.clock, cell.flipflop.data):
        raise VerilogError(f"{cell.name}: the ff group is clocked on {register.clocked_on} with next state "
                           f"{register.next_state}, where the catalog has {cell.flipflop.clock} and "
                           f"{cell.flipflop.data}")
    state = register.state
    lines = [f"  reg {state};", "", "  // power-up state, since there is no reset",
             f"  initial {state} = 1'b{cell.flipflop.power_up};", "",
             f"  always @(posedge {register.clocked_on}) {state} <= {expression(register.next_state)};", ""]
    for pin in cell.outputs:
        function = expression(lib.attribute(lib.find_group(cell_group, "pin", pin), "function"))
        function = re.sub(rf"\b{re.escape(register.inverted)}\b", f"~{state}", function)
        lines.append(f"  assign {pin} = {function};")
    lines += ["", "  specify"]
    for arc in cell.arcs:
        rise, fall = delays(cell_group, arc)
        lines.append(f"    (posedge {arc.related} => ({arc.pin} : {register.next_state})) = ({rise:.3f}, {fall:.3f});")
    checks, widths = limits(cell_group, register.next_state, register.clocked_on)
    for edge, (setup, hold) in checks.items():
        lines.append(f"    $setuphold(posedge {register.clocked_on}, {edge} {register.next_state}, "
                     f"{setup:.3f}, {hold:.3f});")
    for edge, width in widths.items():
        lines.append(f"    $width({edge} {register.clocked_on}, {width:.3f});")
    return lines


def model(library, liberty_path, name):
    cell = info(name)
    header = [f"// Generated by {GENERATOR} from {liberty_path}; do not edit.",
              "`timescale 1ns/1ps", "`celldefine"]
    cell_group = lib.find_group(library, "cell", name)
    if cell.endcap:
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
