"""Liberty views: the tables we characterise, written out and read back."""

import math
from dataclasses import dataclass, field

# index grids and thresholds of the kit's sg13g2_stdcell libraries, so that
# our tables and the kit's can be compared point by point
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
# constraints: the constrained pin's slew, then the clock's, as in the kit
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"
PASSIVE_TEMPLATE = "passive_POWER_7x1ds1"
# blocks of slices sit at known places with known loads, so they take three slews by three loads
BLOCK_POINTS = (0, 3, 6)
BLOCK_SLEWS_NS = tuple(SLEWS_NS[i] for i in BLOCK_POINTS)
BLOCK_LOADS_PF = tuple(LOADS_PF[i] for i in BLOCK_POINTS)
BLOCK_TEMPLATES = {DELAY_TEMPLATE: "TIMING_DELAY_3x3ds1", POWER_TEMPLATE: "POWER_3x3ds1",
                   PASSIVE_TEMPLATE: "passive_POWER_3x1ds1"}
CONSTRAINT_KINDS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                    "setup_falling", "hold_falling", "recovery_falling", "removal_falling", "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_THRESHOLD_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# an asynchronous clear only ever makes its output fall, and a preset makes it rise
ASYNC_TABLES = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(Exception):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what}: {value!r} is not a finite number")
    return float(value)


@dataclass
class Table:
    """A two-index table, or with index_2 None a one-index table whose values are a single row."""

    index_1: tuple
    index_2: tuple
    values: tuple

    def check(self, what):
        if not self.index_1 or (self.index_2 is not None and not self.index_2):
            raise LibertyError(f"{what}: empty index")
        for index in (self.index_1, self.index_2 or ()):
            numbers = [_number(value, what) for value in index]
            if numbers != sorted(set(numbers)):
                raise LibertyError(f"{what}: index {index} does not rise strictly")
        rows, columns = (1, len(self.index_1)) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        if len(self.values) != rows:
            raise LibertyError(f"{what}: {len(self.values)} rows where {rows} are due")
        for row in self.values:
            if len(row) != columns:
                raise LibertyError(f"{what}: a row of {len(row)} values where {columns} are due")
            for value in row:
                _number(value, what)

    def at(self, slew, load=None):
        """Bilinear interpolation inside the grid, as an STA tool reads the table."""
        if self.index_2 is None:
            if not self.index_1[0] <= slew <= self.index_1[-1]:
                raise LibertyError(f"{slew} lies outside the table")
            i = _segment(self.index_1, slew)
            x = (slew - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i])
            return (1 - x) * self.values[0][i] + x * self.values[0][i + 1]
        if not (self.index_1[0] <= slew <= self.index_1[-1] and self.index_2[0] <= load <= self.index_2[-1]):
            raise LibertyError(f"({slew}, {load}) lies outside the table")
        i = _segment(self.index_1, slew)
        j = _segment(self.index_2, load)
        x = (slew - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i])
        y = (load - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j])
        v = self.values
        return ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
                + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])


def _segment(index, value):
    for k in range(len(index) - 1):
        if value <= index[k + 1]:
            return k
    return len(index) - 2


@dataclass
class Timing:
    related_pin: str
    sense: str
    tables: dict
    kind: str = "combinational"
    # output edges that the arc can make; a register with a constant next state makes one
    edges: tuple = ("rise", "fall")


@dataclass
class Power:
    """internal_power of an input that switches no output, by slew alone."""

    tables: dict
    when: str = None


@dataclass
class Register:
    state: str
    inverted: str
    clocked_on: str
    next_state: str
    clear: str = None


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None
    max_capacitance: float = None
    max_transition: float = None
    related_power: str = "VDD"
    related_ground: str = "VSS"
    timings: list = field(default_factory=list)
    power: dict = field(default_factory=dict)
    passive: list = field(default_factory=list)
    clock: bool = False
    nextstate_type: str = None


@dataclass
class Cell:
    name: str
    area: float
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    power_pins: tuple = ()
    register: Register = None


@dataclass
class Library:
    name: str
    process: str
    voltage: float
    temperature: float
    cells: list = field(default_factory=list)
    generator: str = ""


def corner_name(corner):
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temp = f"{corner['temp']:g}".replace("-", "m")
    return f"odds_{corner['name']}_{volts}V_{temp}C"


# writing
def _format(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_format(v) for v in values) + '"'


def _table(lines, indent, name, template, table, what):
    table.check(what)
    pad = " " * indent
    lines.append(f"{pad}{name} ({_template(template, table)}) {{")
    lines.append(f"{pad}  index_1 ({_index(table.index_1)});")
    if table.index_2 is not None:
        lines.append(f"{pad}  index_2 ({_index(table.index_2)});")
    rows = [f'{pad}    {_index(row)}' for row in table.values]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


def _header(library):
    lines = [
        f"library ({library.name}) {{",
        f'  comment : "{library.generator}";' if library.generator else None,
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1,pf);",
        f"  input_threshold_pct_rise : {DELAY_THRESHOLD_PCT};",
        f"  input_threshold_pct_fall : {DELAY_THRESHOLD_PCT};",
        f"  output_threshold_pct_rise : {DELAY_THRESHOLD_PCT};",
        f"  output_threshold_pct_fall : {DELAY_THRESHOLD_PCT};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER_PCT};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER_PCT};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER_PCT};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER_PCT};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_voltage : {_format(library.voltage)};",
        f"  nom_temperature : {_format(library.temperature)};",
        f"  default_max_transition : {_format(SLEWS_NS[-1])};",
        f"  default_max_capacitance : {_format(LOADS_PF[-1])};",
        f"  operating_conditions ({library.name}) {{",
        "    process : 1;",
        f"    voltage : {_format(library.voltage)};",
        f"    temperature : {_format(library.temperature)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
        f"  voltage_map (VDD, {_format(library.voltage)});",
        "  voltage_map (VSS, 0);",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(SLEWS_NS)});",
        f"    index_2 ({_index(LOADS_PF)});",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(SLEWS_NS)});",
        f"    index_2 ({_index(LOADS_PF)});",
        "  }",
    ]
    for name in _extra_supplies(library):
        lines.insert(lines.index("  voltage_map (VSS, 0);") + 1, f"  voltage_map ({name}, {_format(library.voltage)});")
    kinds = {timing.kind for cell in library.cells for pin in cell.pins for timing in pin.timings}
    if kinds & (set(CONSTRAINT_KINDS) - {"min_pulse_width"}):
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f"    index_1 ({_index(CONSTRAINT_SLEWS_NS)});",
            f"    index_2 ({_index(CONSTRAINT_SLEWS_NS)});",
            "  }",
        ]
    if "min_pulse_width" in kinds:
        lines += [
            f"  lu_table_template ({PULSE_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            f"    index_1 ({_index(CONSTRAINT_SLEWS_NS)});",
            "  }",
        ]
    if any(pin.passive for cell in library.cells for pin in cell.pins):
        lines += [
            f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
            "    variable_1 : input_transition_time;",
            f"    index_1 ({_index(SLEWS_NS)});",
            "  }",
        ]
    if any(_on_block_grid(table) for table in _tables(library)):
        delay, power, passive = (BLOCK_TEMPLATES[name] for name in (DELAY_TEMPLATE, POWER_TEMPLATE, PASSIVE_TEMPLATE))
        lines += [
            f"  lu_table_template ({delay}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_index(BLOCK_SLEWS_NS)});",
            f"    index_2 ({_index(BLOCK_LOADS_PF)});",
            "  }",
            f"  power_lut_template ({power}) {{",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({_index(BLOCK_SLEWS_NS)});",
            f"    index_2 ({_index(BLOCK_LOADS_PF)});",
            "  }",
            f"  power_lut_template ({passive}) {{",
            "    variable_1 : input_transition_time;",
            f"    index_1 ({_index(BLOCK_SLEWS_NS)});",
            "  }",
        ]
    return [line for line in lines if line is not None]


def _tables(library):
    for cell in library.cells:
        for pin in cell.pins:
            for timing in pin.timings:
                yield from timing.tables.values()
            for tables in pin.power.values():
                yield from tables.values()
            for power in pin.passive:
                yield from power.tables.values()


def _on_block_grid(table):
    return tuple(table.index_1) == BLOCK_SLEWS_NS


def _template(name, table):
    """The template of a table: the kit's grid, or the blocks' reduced one."""
    return BLOCK_TEMPLATES.get(name, name) if _on_block_grid(table) else name


def _extra_supplies(library):
    """Power pins other than VDD, each at the library's voltage, in the order the cells give them."""
    names = [name for cell in library.cells for name, kind in cell.power_pins
             if kind == "primary_power" and name != "VDD"]
    return list(dict.fromkeys(names))


def _cell(lines, cell):
    what = cell.name
    lines.append(f"  cell ({cell.name}) {{")
    # a block's area needs more than six digits
    lines.append(f"    area : {_number(cell.area, what + ' area'):.10g};")
    if cell.leakage:
        values = [_number(value, f"{what} leakage {when}") for when, value in cell.leakage]
        lines.append(f"    cell_leakage_power : {_format(sum(values) / len(values))};")
        for when, value in cell.leakage:
            lines.append("    leakage_power () {")
            lines.append(f"      value : {_format(value)};")
            lines.append(f'      when : "{when}";')
            lines.append("    }")
    for name, kind in cell.power_pins:
        lines.append(f"    pg_pin ({name}) {{")
        lines.append(f"      voltage_name : {name};")
        lines.append(f"      pg_type : {kind};")
        lines.append("    }")
    for pin in cell.pins:
        _pin(lines, cell, pin)
    if cell.register:
        register = cell.register
        lines.append(f"    ff ({register.state},{register.inverted}) {{")
        lines.append(f'      clocked_on : "{register.clocked_on}";')
        lines.append(f'      next_state : "{register.next_state}";')
        if register.clear:
            lines.append(f'      clear : "{register.clear}";')
        lines.append("    }")
    lines.append("  }")


def _pin(lines, cell, pin):
    what = f"{cell.name}/{pin.name}"
    lines.append(f"    pin ({pin.name}) {{")
    if pin.clock:
        lines.append("      clock : true;")
    lines.append(f'      direction : "{pin.direction}";')
    if pin.nextstate_type:
        lines.append(f'      nextstate_type : "{pin.nextstate_type}";')
    if cell.power_pins:
        lines.append(f'      related_power_pin : "{pin.related_power}";')
        lines.append(f'      related_ground_pin : "{pin.related_ground}";')
    if pin.direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, key)
            if value is None:
                raise LibertyError(f"{what}: input without {key}")
            lines.append(f"      {key} : {_format(_number(value, f'{what} {key}'))};")
        if pin.max_transition is not None:
            lines.append(f"      max_transition : {_format(pin.max_transition)};")
    if pin.function is not None:
        lines.append(f'      function : "{pin.function}";')
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {_format(pin.max_capacitance)};")
    for timing in pin.timings:
        if timing.kind in CONSTRAINT_KINDS:
            _constraint(lines, what, timing)
            continue
        lines.append("      timing () {")
        lines.append(f'        related_pin : "{timing.related_pin}";')
        lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.kind};")
        names = ASYNC_TABLES.get(timing.kind, tuple(name for name in TIMING_TABLES
                                                     if any(edge in name for edge in timing.edges)))
        extra = set(timing.tables) - set(names)
        if extra:
            raise LibertyError(f"{what}: a {timing.kind} arc from {timing.related_pin} has {', '.join(sorted(extra))}")
        for name in names:
            if name not in timing.tables:
                raise LibertyError(f"{what}: arc from {timing.related_pin} has no {name} table")
            _table(lines, 8, name, DELAY_TEMPLATE, timing.tables[name], f"{what} {name}")
        lines.append("      }")
    for related, tables in pin.power.items():
        edges = {edge for timing in pin.timings if timing.related_pin == related for edge in timing.edges}
        _power(lines, [f'related_pin : "{related}";'], POWER_TEMPLATE, tables,
               f"{what}: internal power from {related}", edges or {"rise", "fall"})
    for power in pin.passive:
        _power(lines, [f'when : "{power.when}";'] if power.when else [], PASSIVE_TEMPLATE, power.tables,
               f"{what}: internal power when {power.when or 'always'}")
    lines.append("    }")


def _power(lines, attributes, template, tables, what, edges=("rise", "fall")):
    """One internal_power group; an output takes the tables of the edges that its arcs make."""
    names = [name for name in POWER_TABLES if name.split("_")[0] in edges]
    extra = set(tables) - set(names)
    if extra:
        raise LibertyError(f"{what} has {', '.join(sorted(extra))}, an edge that its arcs never make")
    lines.append("      internal_power () {")
    lines += [f"        {attribute}" for attribute in attributes]
    for name in names:
        if name not in tables:
            raise LibertyError(f"{what} has no {name} table")
        _table(lines, 8, name, template, tables[name], f"{what.split(':')[0]} {name}")
    lines.append("      }")


def _constraint(lines, what, timing):
    template = PULSE_TEMPLATE if timing.kind == "min_pulse_width" else CONSTRAINT_TEMPLATE
    lines.append("      timing () {")
    lines.append(f'        related_pin : "{timing.related_pin}";')
    lines.append(f"        timing_type : {timing.kind};")
    if not timing.tables:
        raise LibertyError(f"{what}: {timing.kind} from {timing.related_pin} has no table")
    for name in CONSTRAINT_TABLES:
        if name in timing.tables:
            _table(lines, 8, name, template, timing.tables[name], f"{what} {timing.kind} {name}")
    lines.append("      }")


def write_liberty(library, path):
    """Write the whole library, or nothing if any part of it is incomplete."""
    lines = _header(library)
    for cell in library.cells:
        _cell(lines, cell)
    lines.append("}")
    text = "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)


# reading
def parse(text, source):
    """Parse Liberty text with liberty-parser; text it cannot read is an error."""
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{source}: not a Liberty file ({error})") from error


def read_liberty(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from error
    return parse(text, path)


def group_name(group):
    return str(group.args[0]).strip('"') if group.args else ""


def find_group(group, kind, name=None):
    found = [g for g in group.get_groups(kind) if name is None or group_name(g) == name]
    if not found:
        raise LibertyError(f"no {kind}({name or ''}) in {group.group_name}({', '.join(map(str, group.args))})")
    return found[0]


def cells(library):
    return [group_name(group) for group in library.get_groups("cell")]


_REQUIRED = object()


def attribute(group, name, default=_REQUIRED):
    """A simple attribute, unquoted; default where the group has none, else an error."""
    if name not in group:
        if default is not _REQUIRED:
            return default
        raise LibertyError(f"{group.group_name}({', '.join(map(str, group.args))}) has no {name}")
    value = group[name]
    return str(value).strip('"') if not isinstance(value, (int, float)) else value


def number(group, name):
    value = attribute(group, name)
    try:
        return _number(float(value), name)
    except ValueError as error:
        raise LibertyError(f"{name}: {value!r} is not a number") from error


def read_table(cell, pin, related, name, kind=None):
    """One table of an arc, as a Table, from a parsed library's cell group.

    kind picks the arc by its timing_type, where a pin has more than one from related.
    """
    pin_group = find_group(cell, "pin", pin)
    arcs = [g for g in pin_group.get_groups("timing") if attribute(g, "related_pin") == related
            and (kind is None or attribute(g, "timing_type") == kind)]
    groups = [arcs[0].get_groups(name)] if arcs else []
    if not groups or not groups[0]:
        raise LibertyError(f"{pin} has no {name} from {related}" + (f" in its {kind}" if kind else ""))
    return _read_values(groups[0][0], f"{pin} {name} from {related}")


def read_power(pin_group, name, related=None, when=None):
    """One table of the internal_power group of a pin with this related_pin and when."""
    for group in pin_group.get_groups("internal_power"):
        mine = (attribute(group, "related_pin", None), attribute(group, "when", None))
        if mine == (related, when) and group.get_groups(name):
            return _read_values(group.get_groups(name)[0], f"{name} from {related} when {when}")
    raise LibertyError(f"no {name} from {related} when {when}")


def register(cell):
    """The ff group of a cell, as a Register."""
    group = find_group(cell, "ff")
    if len(group.args) != 2:
        raise LibertyError(f"ff ({', '.join(map(str, group.args))}) does not name two variables")
    state, inverted = (str(arg).strip('"') for arg in group.args)
    clear = attribute(group, "clear") if "clear" in group else None
    return Register(state, inverted, attribute(group, "clocked_on"), attribute(group, "next_state"), clear)


def _read_values(group, what):
    try:
        index_1 = tuple(float(v) for v in group.get_array("index_1")[0])
        index_2 = tuple(float(v) for v in group.get_array("index_2")[0]) if "index_2" in group else None
        values = tuple(tuple(float(v) for v in row) for row in group.get_array("values"))
    except (KeyError, ValueError, TypeError, IndexError) as error:
        raise LibertyError(f"{what}: unreadable table ({error})") from error
    table = Table(index_1, index_2, values)
    table.check(what)
    return table


# comparing two libraries
TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
               "rise_power": "energy", "fall_power": "energy"}
CONSTRAINT_KIND_NAMES = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
                         "min_pulse_width": "pulse width"}
TIME_KINDS = ("delay", "slew", "setup", "hold", "recovery", "removal", "pulse width")


@dataclass(frozen=True)
class Difference:
    """The largest differences of one kind of figure in one cell, each with where it lies.

    worst is the largest difference over its allowance (the relative bound, or the
    absolute floor of a time where that is larger), so a value above 1 is out of bounds.
    """

    cell: str
    kind: str
    values: int
    relative: float
    relative_at: str
    absolute: float
    absolute_at: str
    worst: float
    worst_at: str


def _constraint_kind(timing_type, where):
    for prefix, kind in CONSTRAINT_KIND_NAMES.items():
        if timing_type.startswith(prefix):
            return kind
    raise LibertyError(f"{where}: constraint tables under timing_type {timing_type}")


def figures(cell):
    """{place: (kind, index, value)} of every figure of a parsed cell that characterisation gives."""
    found = {}
    name = group_name(cell)

    def add(place, kind, value, index=()):
        if place in found:
            raise LibertyError(f"{name}: {place} is given twice")
        found[place] = (kind, index, value)

    def add_table(where, kind, group):
        table = _read_values(group, where)
        rows = table.index_2 if table.index_2 is not None else (None,)
        for i, row in enumerate(table.values):
            for j, value in enumerate(row):
                point = (table.index_1[i], rows[j]) if table.index_2 is not None else (table.index_1[j],)
                add(f"{where} at {', '.join(f'{x:g}' for x in point)}", kind, value, (table.index_1, table.index_2))

    for group in cell.get_groups("leakage_power"):
        add(f"leakage when {attribute(group, 'when', 'always')}", "leakage", number(group, "value"))
    if "cell_leakage_power" in cell:
        add("cell_leakage_power", "leakage", number(cell, "cell_leakage_power"))
    for pin in cell.get_groups("pin"):
        pin_name = group_name(pin)
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if attr in pin:
                add(f"{pin_name} {attr}", "capacitance", number(pin, attr))
        for timing in pin.get_groups("timing"):
            timing_type = attribute(timing, "timing_type", "combinational")
            arc = f"{pin_name} from {attribute(timing, 'related_pin')} {timing_type}"
            if "when" in timing:
                arc += f" when {attribute(timing, 'when')}"
            for table_name in TIMING_TABLES:
                for group in timing.get_groups(table_name):
                    add_table(f"{arc} {table_name}", TABLE_KINDS[table_name], group)
            for table_name in CONSTRAINT_TABLES:
                for group in timing.get_groups(table_name):
                    add_table(f"{arc} {table_name}", _constraint_kind(timing_type, arc), group)
        for power in pin.get_groups("internal_power"):
            arc = f"{pin_name} power from {attribute(power, 'related_pin', 'itself')}"
            if "when" in power:
                arc += f" when {attribute(power, 'when')}"
            for table_name in POWER_TABLES:
                for group in power.get_groups(table_name):
                    add_table(f"{arc} {table_name}", "energy", group)
    return found


def compare(old, new, cells=None, relative=0.01, floor_ns=0.001):
    """[Difference] per cell and kind of figure between two libraries (paths or parsed).

    cells names the cells to compare, which both must hold; by default both must hold
    the same cells. A cell, pin, table or value that only one side has, and tables over
    different indices, are errors.
    """
    old, new = (read_liberty(side) if isinstance(side, (str, bytes)) or hasattr(side, "__fspath__") else side
                for side in (old, new))
    old_cells = {group_name(group): group for group in old.get_groups("cell")}
    new_cells = {group_name(group): group for group in new.get_groups("cell")}
    if cells is None:
        if old_cells.keys() != new_cells.keys():
            raise LibertyError(f"cells only in the old library: {sorted(old_cells.keys() - new_cells.keys())}, "
                               f"only in the new: {sorted(new_cells.keys() - old_cells.keys())}")
        cells = sorted(old_cells)
    differences = []
    for name in cells:
        for side, found in (("old", old_cells), ("new", new_cells)):
            if name not in found:
                raise LibertyError(f"the {side} library has no cell {name}")
        before, after = figures(old_cells[name]), figures(new_cells[name])
        if before.keys() != after.keys():
            only = sorted(before.keys() - after.keys())[:3], sorted(after.keys() - before.keys())[:3]
            raise LibertyError(f"{name}: figures only in the old library {only[0]}, only in the new {only[1]}")
        kinds = {}
        for place, (kind, index, value) in before.items():
            if after[place][1] != index:
                raise LibertyError(f"{name}: {place} lies on other indices in the new library")
            difference = abs(after[place][2] - value)
            ratio = difference / abs(value) if value else (0.0 if not difference else math.inf)
            allowance = max(relative * abs(value), floor_ns if kind in TIME_KINDS else 0.0)
            over = difference / allowance if allowance else (0.0 if not difference else math.inf)
            kinds.setdefault(kind, []).append((ratio, difference, over, place))
        for kind, rows in sorted(kinds.items()):
            by_ratio = max(rows, key=lambda row: row[0])
            by_size = max(rows, key=lambda row: row[1])
            by_over = max(rows, key=lambda row: row[2])
            differences.append(Difference(name, kind, len(rows), by_ratio[0], by_ratio[3], by_size[1], by_size[3],
                                          by_over[2], by_over[3]))
    return differences


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Compare two Liberty files figure by figure.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("compare", help="largest differences per cell and kind of figure")
    command.add_argument("old")
    command.add_argument("new")
    command.add_argument("--cell", action="append", help="compare only this cell (again for more)")
    command.add_argument("--relative", type=float, default=0.01)
    command.add_argument("--floor-ps", type=float, default=1.0, help="absolute allowance of times")
    args = parser.parse_args(argv)
    try:
        differences = compare(args.old, args.new, args.cell, args.relative, args.floor_ps / 1000)
    except LibertyError as error:
        print(f"error: {error}")
        return 1
    print(f"{'cell':<16} {'kind':<12} {'values':>6} {'relative':>9} {'absolute':>10}  worst over allowance")
    for found in differences:
        print(f"{found.cell:<16} {found.kind:<12} {found.values:>6} {found.relative * 100:>8.3f}% "
              f"{found.absolute:>10.3g}  {found.worst:.2f} at {found.worst_at}")
        print(f"{'':<36} largest relative at {found.relative_at}; largest absolute at {found.absolute_at}")
    beyond = [found for found in differences if found.worst > 1]
    print(f"{len(beyond)} of {len(differences)} kinds beyond {args.relative * 100:g} % "
          f"(times: or {args.floor_ps:g} ps)")
    return 1 if beyond else 0


if __name__ == "__main__":
    import sys

    sys.exit(main())
