# ---------------------------------------------------------------------------
# liberty.py: the kit header, and the Liberty of the three-state arcs
# ---------------------------------------------------------------------------
#
# One library per corner, named after the cell and corner (architecture section 5.2). The header
# takes its units, thresholds, slew derate, voltage_map, operating conditions, pull resistances
# and z-state threshold from the kit's Liberty for the same cell and corner, read here by code.

import dataclasses
import re
from pathlib import Path

import numpy

from . import cells, kit, pincap, tristate


class LibertyError(ValueError):
    pass


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\\n]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)   # name -> value string
    complex: dict = dataclasses.field(default_factory=dict)      # name -> list of argument lists
    groups: list = dataclasses.field(default_factory=list)

    def find(self, kind, *args):
        return [group for group in self.groups if group.kind == kind and (not args or list(args) == group.args)]

    def one(self, kind, *args):
        found = self.find(kind, *args)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has {len(found)} {kind} groups {' '.join(args)}, not one")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.args)} has no {name}")
        return self.attributes[name]

    def number(self, name):
        text = self.attribute(name)
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"{name} of {self.kind} {' '.join(self.args)} is {text!r}, not a number") from None


def _tokens(text):
    position, line = 0, 1
    for match in _TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        token = match.group()
        if not (token.isspace() or token.startswith(("/*", "//")) or token == "\\\n"):
            yield token, line
        line += token.count("\n")
    if position != len(text):
        raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text. Anything not in Liberty's syntax fails with its line."""
    tokens = list(_tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError(f"the text ends where {expected or 'more'} was expected")
        token, line = tokens[index]
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: {expected!r} expected, {token!r} found")
        index += 1
        return token, line

    def group_body(group):
        nonlocal index
        while True:
            token, line = take()
            if token == "}":
                return group
            name = token
            following, line = take()
            if following == ":":
                value, line = take()
                parts = [value]
                while index < len(tokens) and tokens[index][0] not in (";", "}") and tokens[index][1] == line:
                    parts.append(take()[0])
                if index < len(tokens) and tokens[index][0] == ";":
                    take(";")
                group.attributes[name] = " ".join(_unquote(part) for part in parts)
            elif following == "(":
                args = []
                while True:
                    token, line = take()
                    if token == ")":
                        break
                    if token != ",":
                        args.append(_unquote(token))
                token, line = take()
                if token == "{":
                    group.groups.append(group_body(Group(name, args)))
                elif token == ";":
                    group.complex.setdefault(name, []).append(args)
                elif token == "}":
                    group.complex.setdefault(name, []).append(args)
                    return group
                else:
                    # a complex attribute with no semicolon before the next statement
                    group.complex.setdefault(name, []).append(args)
                    index -= 1
            else:
                raise LibertyError(f"line {line}: ':' or '(' expected after {name!r}, {following!r} found")

    kind, _ = take()
    take("(")
    args = []
    while True:
        token, _ = take()
        if token == ")":
            break
        if token != ",":
            args.append(_unquote(token))
    take("{")
    top = group_body(Group(kind, args))
    if index != len(tokens):
        raise LibertyError(f"line {tokens[index][1]}: text after the library's closing brace")
    return top


def read(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path} is missing")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def numbers(text):
    """The numbers of an index or values string."""
    try:
        return [float(part) for part in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{text!r} is not a list of numbers") from None


def table(group):
    """(index_1, index_2, values) of a two-index lookup table group."""
    try:
        index_1 = numbers(group.complex["index_1"][0][0])
        index_2 = numbers(group.complex["index_2"][0][0])
        rows = [numbers(row) for row in group.complex["values"][0]]
    except (KeyError, IndexError):
        raise LibertyError(f"table {group.kind} lacks index_1, index_2 or values") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"table {group.kind} holds rows of {[len(row) for row in rows]} values for {len(index_1)} by "
                           f"{len(index_2)} indices")
    values = numpy.array(rows, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"table {group.kind} holds {values.shape} values for {len(index_1)} by {len(index_2)} indices")
    return numpy.array(index_1), numpy.array(index_2), values


# ---------------------------------------------------------------------------
# kit header
# ---------------------------------------------------------------------------

_UNIT = re.compile(r"^\s*1\s*([a-zA-Z]+)\s*$")
_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "ohm": 1.0, "kohm": 1e3, "mohm": 1e6,
          "f": 1.0, "pf": 1e-12, "ff": 1e-15, "nf": 1e-9, "v": 1.0, "mv": 1e-3, "a": 1.0, "ma": 1e-3, "ua": 1e-6,
          "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0, "pw": 1e-12}
_KIND = {"s": "s", "ms": "s", "us": "s", "ns": "s", "ps": "s", "ohm": "ohm", "kohm": "ohm", "mohm": "ohm",
         "f": "f", "pf": "f", "ff": "f", "nf": "f"}

# header attributes copied from the kit, in its order
COPIED = ("voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
          "resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
          "output_threshold_pct_fall", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
          "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library",
          "three_state_pullup_res", "three_state_pulldn_res", "zstate_leak_threshold_pct", "nom_process",
          "nom_temperature", "nom_voltage", "default_max_transition")
DEFINED = ("three_state_pullup_res", "three_state_pulldn_res", "zstate_leak_threshold_pct")


def _scale(text, what, kind):
    found = _UNIT.match(text)
    if not found or _KIND.get(found[1].lower()) != kind:
        raise LibertyError(f"{what} {text!r} is not a unit of {kind} that this writer knows")
    return _SCALE[found[1].lower()]


def _capacitance(size, unit, where):
    if _KIND.get(str(unit).lower()) != "f":
        raise LibertyError(f"{where}: capacitive_load_unit {unit!r} is not a unit of capacitance this writer knows")
    return size * _SCALE[unit.lower()]


def _load_unit(top, where):
    """(size, unit) of a library's capacitive_load_unit."""
    try:
        size, unit = top.complex["capacitive_load_unit"][0]
        return float(size), unit
    except (KeyError, ValueError, IndexError):
        raise LibertyError(f"{where}: capacitive_load_unit is missing or garbled") from None


def capacitance_unit(top, where="the library"):
    """Farads of one capacitance unit of a parsed library."""
    return _capacitance(*_load_unit(top, where), where)


def time_unit(top, where="the library"):
    """Seconds of one time unit of a parsed library."""
    if "time_unit" not in top.attributes:
        raise LibertyError(f"{where}: time_unit is missing")
    return _scale(top.attributes["time_unit"], f"{where}: time_unit", "s")


@dataclasses.dataclass
class KitHeader:
    """The header of the kit's Liberty for one cell and corner."""
    path: Path
    library: str
    attributes: dict          # COPIED name -> text as the kit writes it
    capacitive_load_unit: tuple
    voltage_map: list          # (supply, volts)
    operating_conditions: Group
    voltage_groups: list       # output_voltage and input_voltage groups
    pin_voltages: dict         # pin -> (input_voltage, output_voltage) group names
    pin_supplies: dict         # pin -> (related_power_pin, related_ground_pin)
    pg_pins: list              # (name, voltage_name, pg_type)
    area: float
    pad_capacitance: float     # the kit's PAD capacitance, in the library's unit

    def value(self, name):
        try:
            return float(self.attributes[name])
        except (KeyError, ValueError):
            raise LibertyError(f"{self.path}: {name} is {self.attributes.get(name)!r}, not a number") from None

    def percent(self, name):
        found = self.value(name)
        if not 0 < found < 100:
            raise LibertyError(f"{self.path}: {name} is {found:g}, not a percentage between 0 and 100")
        return found / 100

    @property
    def time_scale(self):
        return _scale(self.attributes["time_unit"], "time_unit", "s")

    @property
    def capacitance_scale(self):
        return _capacitance(*self.capacitive_load_unit, self.path)

    def pull_resistance(self, rising):
        """The disable run's pull resistor in ohms: to VDDIO for a 0 to Z edge, to VSSIO for 1 to Z."""
        name = "three_state_pullup_res" if rising else "three_state_pulldn_res"
        found = self.value(name) * _scale(self.attributes["pulling_resistance_unit"], "pulling_resistance_unit", "ohm")
        if not found > 0:
            raise LibertyError(f"{self.path}: {name} gives {found:g} ohm")
        return found

    @property
    def zstate_share(self):
        return self.percent("zstate_leak_threshold_pct")

    def input_threshold(self, rising):
        return self.percent(f"input_threshold_pct_{'rise' if rising else 'fall'}")

    def output_threshold(self, rising):
        return self.percent(f"output_threshold_pct_{'rise' if rising else 'fall'}")

    def slew_thresholds(self, rising):
        edge = "rise" if rising else "fall"
        lower, upper = self.percent(f"slew_lower_threshold_pct_{edge}"), self.percent(f"slew_upper_threshold_pct_{edge}")
        if not lower < upper:
            raise LibertyError(f"{self.path}: slew thresholds {lower * 100:g} % and {upper * 100:g} % are not in order")
        return lower, upper

    @property
    def slew_span(self):
        """Share of the swing between the slew thresholds, which an input slew of the table spans."""
        spans = {round(upper - lower, 9) for lower, upper in (self.slew_thresholds(True), self.slew_thresholds(False))}
        if len(spans) != 1:
            raise LibertyError(f"{self.path}: rising and falling slew thresholds span different shares")
        return spans.pop()

    @property
    def slew_derate(self):
        found = self.value("slew_derate_from_library")
        if not 0 < found <= 1:
            raise LibertyError(f"{self.path}: slew_derate_from_library is {found:g}, not in (0, 1]")
        return found


def cell_pins(cell_group):
    """{name: pin group} of a cell, the bits of its buses included."""
    found = {}
    for pin in cell_group.find("pin") + [pin for bus in cell_group.find("bus") for pin in bus.find("pin")]:
        found[pin.args[0]] = pin
    return found


def kit_liberty(cell, corner_name, kit_name="sky130"):
    return kit.liberty(cell, corner_name, kit_name)


def read_header(path, cell):
    """The kit header of a library that holds cell. Every attribute the writer copies must be
    there and readable."""
    top = read(path)
    if top.kind != "library" or len(top.args) != 1:
        raise LibertyError(f"{path}: the top group is {top.kind}, not one library")
    missing = [name for name in COPIED if name not in top.attributes]
    if missing:
        raise LibertyError(f"{path}: the header has no {', '.join(missing)}")
    defined = {args[0] for args in top.complex.get("define", [])}
    undefined = [name for name in DEFINED if name not in defined]
    if undefined:
        raise LibertyError(f"{path}: {', '.join(undefined)} is used but not defined")
    capacitive_load_unit = _load_unit(top, path)
    voltage_map = []
    for args in top.complex.get("voltage_map", []):
        try:
            voltage_map.append((args[0], float(args[1])))
        except (IndexError, ValueError):
            raise LibertyError(f"{path}: voltage_map {args} is garbled") from None
    if not voltage_map:
        raise LibertyError(f"{path}: the header has no voltage_map")
    conditions = top.find("operating_conditions")
    if len(conditions) != 1:
        raise LibertyError(f"{path}: {len(conditions)} operating_conditions groups, not one")
    for name in ("process", "temperature", "voltage"):
        conditions[0].number(name)
    cell_group = top.one("cell", cell)
    pins = cell_pins(cell_group)
    for needed in ("PAD", "OE_N", "OUT", "SLOW", "DM[2]"):
        if needed not in pins:
            raise LibertyError(f"{path}: cell {cell} has no pin {needed}")
    pg_pins = [(group.args[0], group.attribute("voltage_name"), group.attribute("pg_type")) for group in cell_group.find("pg_pin")]
    if not pg_pins:
        raise LibertyError(f"{path}: cell {cell} has no pg_pin")
    pin_voltages = {name: (pin.attributes.get("input_voltage"), pin.attributes.get("output_voltage")) for name, pin in pins.items()}
    pin_supplies = {name: (pin.attributes.get("related_power_pin"), pin.attributes.get("related_ground_pin"))
                    for name, pin in pins.items()}
    header = KitHeader(Path(path), top.args[0], {name: top.attributes[name] for name in COPIED}, capacitive_load_unit,
                       voltage_map, conditions[0], top.find("output_voltage") + top.find("input_voltage"),
                       pin_voltages, pin_supplies, pg_pins, cell_group.number("area"), pins["PAD"].number("capacitance"))
    # every figure that the runs use must read
    header.pull_resistance(True), header.pull_resistance(False), header.zstate_share, header.slew_span
    header.slew_derate, header.time_scale, header.capacitance_scale
    for rising in (True, False):
        header.input_threshold(rising), header.output_threshold(rising)
    return header


# ---------------------------------------------------------------------------
# conditions and kit tables
# ---------------------------------------------------------------------------

def when(configuration):
    """`when` of a configuration's groups over DM and SLOW, in the kit's spelling."""
    bits = [f"{'' if configuration.dm[2 - bit] == '1' else '!'}DM[{bit}]" for bit in (2, 1, 0)]
    return f"(  {' & '.join(bits + [('' if configuration.slow else '!') + 'SLOW'])} )"


def literals(condition):
    """The set of literals of a conjunction such as `when`; anything else fails."""
    text = condition.strip()
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1].strip()
    found = set()
    for part in text.split("&"):
        part = part.strip()
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*(\[\d+\])?", part):
            raise LibertyError(f"{condition!r} is not a conjunction of pins")
        found.add(part)
    return frozenset(found)


def timing_groups(top, cell, pin="PAD", related="OE_N"):
    """Timing groups of a cell's pin with the given related pin."""
    groups = top.one("cell", cell).one("pin", pin).find("timing")
    return [group for group in groups if group.attributes.get("related_pin") == related]


def arc_table(top, cell, configuration, timing_type, table_name):
    """(slews, loads, values) of one table of the OE_N to PAD group of a configuration, in the
    library's units."""
    wanted = literals(when(configuration))
    found = [group for group in timing_groups(top, cell)
             if group.attributes.get("timing_type") == timing_type and literals(group.attributes.get("when", "")) == wanted]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} {timing_type} groups from OE_N for {when(configuration)}, not one")
    return table(found[0].one(table_name))


# ---------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------

# signal pins written, with their direction; the other ports are biased (cells.CELLS)
INPUTS = ("OE_N", "OUT", "SLOW")
DM_BITS = ("DM[2]", "DM[1]", "DM[0]")
TEMPLATE = "abrix_delay"


def library_name(cell, corner_name):
    return f"abrix_{cell}_{corner_name}"


def library_path(build, cell, corner_name):
    return Path(build) / "lib" / corner_name / f"{cell}_{corner_name}.lib"


def _number(value):
    return f"{value:.7g}"


def _quoted(text):
    return f'"{text}"'


def _table_lines(kind, slews, loads, values, indent):
    pad = "\t" * indent
    rows = ", \\\n".join(f'{pad}\t  "{", ".join(_number(value) for value in row)}"' for row in values)
    return [f"{pad}{kind} ({TEMPLATE}) {{",
            f'{pad}\tindex_1 ("{", ".join(_number(slew) for slew in slews)}");',
            f'{pad}\tindex_2 ("{", ".join(_number(load) for load in loads)}");',
            f"{pad}\tvalues ( \\\n{rows});",
            f"{pad}}}"]


@dataclasses.dataclass
class CellArcs:
    """The measured arcs of one configuration at one corner, in seconds over library slews and
    loads, and the PAD capacitance of its receiver states in farads."""
    configuration: object
    slews: tuple
    loads: tuple
    tables: dict               # arc name -> tristate.Table
    c_rise: float
    c_fall: float


def _timing_groups(arcs, header):
    """Lines of the OE_N to PAD timing groups of one configuration."""
    mode = arcs.configuration.mode
    lines = []
    for kind, sense in ((tristate.ENABLE, "negative_unate"), (tristate.DISABLE, "positive_unate")):
        present = [arc for arc in tristate.arcs(mode) if arc.kind == kind]
        if not present:
            continue
        lines += ["\t\t\ttiming () {",
                  '\t\t\t\trelated_pin : "OE_N";',
                  f'\t\t\t\ttiming_type : "{tristate.timing_type(mode, kind)}";',
                  f'\t\t\t\ttiming_sense : "{sense}";',
                  f'\t\t\t\twhen : "{when(arcs.configuration)}";']
        for arc in present:
            table = arcs.tables[arc.name]
            edge = "rise" if arc.rising else "fall"
            scale = header.time_scale
            lines += _table_lines(f"cell_{edge}", arcs.slews, arcs.loads, table.delay / scale, 4)
            lines += _table_lines(f"{edge}_transition", arcs.slews, arcs.loads, table.transition / scale, 4)
        lines.append("\t\t\t}")
    return lines


def text(cell, corner, header, cell_arcs, notes, pins=None):
    """The library of one corner. cell_arcs holds every configuration written, and pins maps each
    input to its (rise, fall) capacitance in farads; with no cell_arcs, the library holds its
    header alone and notes say why the cell is left out."""
    kit_text = header.path.name
    lines = ["/*", f" * {library_name(cell, corner.name)}: Liberty of {cell} at corner {corner.name}.",
             " * Generated by abrix/liberty.py ('abrix liberty'); do not edit. The header's units, thresholds,",
             f" * slew derate, voltage_map, operating conditions, pull resistances and z-state threshold are read",
             f" * from the kit's {kit_text}.", " *"]
    lines += [f" * {line}" if line else " *" for line in notes]
    lines += [" */", f'library ("{library_name(cell, corner.name)}") {{']
    lines += [f"\tdefine({name},library,string);" for name in DEFINED]
    lines += ['\ttechnology ("cmos");', '\tdelay_model : "table_lookup";']
    for name in COPIED:
        value = header.attributes[name]
        lines.append(f"\t{name} : {_quoted(value) if name.endswith('_unit') or name in DEFINED else value};")
    size, unit = header.capacitive_load_unit
    lines.append(f"\tcapacitive_load_unit ({size:g}, {unit});")
    lines += [f'\tvoltage_map ("{name}", {_number(volts)});' for name, volts in header.voltage_map]
    conditions = header.operating_conditions
    lines += [f'\toperating_conditions ("{conditions.args[0]}") {{']
    lines += [f"\t\t{name} : {conditions.attributes[name]};" for name in ("process", "temperature", "voltage")]
    lines += ['\t\ttree_type : "balanced_tree";', "\t}", f'\tdefault_operating_conditions : "{conditions.args[0]}";']
    used = {name for voltages in header.pin_voltages.values() for name in voltages if name}
    for group in header.voltage_groups:
        if group.args[0] in used:
            lines.append(f"\t{group.kind} ({group.args[0]}) {{")
            lines += [f"\t\t{name} : {value};" for name, value in group.attributes.items()]
            lines.append("\t}")
    if cell_arcs:
        slews, loads = cell_arcs[0].slews, cell_arcs[0].loads
        scale = header.capacitance_scale / 1e-12
        index_loads = [load / scale for load in loads]
        lines += [f"\tlu_table_template ({TEMPLATE}) {{", '\t\tvariable_1 : "input_net_transition";',
                  '\t\tvariable_2 : "total_output_net_capacitance";',
                  f'\t\tindex_1 ("{", ".join(_number(slew) for slew in slews)}");',
                  f'\t\tindex_2 ("{", ".join(_number(load) for load in index_loads)}");', "\t}",
                  "\ttype (abrix_dm_bus) {", "\t\tbase_type : array;", "\t\tdata_type : bit;", "\t\tbit_width : 3;",
                  "\t\tbit_from : 2;", "\t\tbit_to : 0;", "\t\tdownto : true;", "\t}"]
        lines += _cell_lines(cell, header, cell_arcs, index_loads, pins)
    lines.append("}")
    return "\n".join(lines) + "\n"


def three_state(cell):
    """PAD's three_state from the cell's drive modes: OE_N, a mode with no driver, and a mode with
    one driver when OUT asks for the level that it cannot drive."""
    terms = ["OE_N"]
    for dm, mode in sorted(cells.kit_drive_modes(cell).items()):
        bits = " & ".join(f"{'' if dm[2 - bit] == '1' else '!'}DM[{bit}]" for bit in (2, 1, 0))
        if mode.pullup == "off" and mode.pulldown == "off":
            terms.append(f"({bits})")
        elif mode.pullup == "off":
            terms.append(f"({bits} & OUT)")
        elif mode.pulldown == "off":
            terms.append(f"({bits} & !OUT)")
    return " | ".join(terms)


def _pin_head(name, header, direction):
    power, ground = header.pin_supplies.get(name, (None, None))
    if not power or not ground:
        raise LibertyError(f"{header.path}: pin {name} has no related power or ground pin")
    input_voltage, output_voltage = header.pin_voltages.get(name, (None, None))
    lines = [f"\t\t\tdirection : {direction};", f'\t\t\trelated_power_pin : "{power}";',
             f'\t\t\trelated_ground_pin : "{ground}";']
    if input_voltage:
        lines.append(f"\t\t\tinput_voltage : {input_voltage};")
    if output_voltage and direction != "input":
        lines.append(f"\t\t\toutput_voltage : {output_voltage};")
    return lines


def pad_capacitance(cell_arcs):
    """(rise, fall, mean) PAD capacitance of the cell in farads: the largest of its
    configurations', each receiver state apart."""
    if not cell_arcs:
        raise LibertyError("no configuration gives a PAD capacitance")
    c_rise = max(arcs.c_rise for arcs in cell_arcs)
    c_fall = max(arcs.c_fall for arcs in cell_arcs)
    return c_rise, c_fall, (c_rise + c_fall) / 2


def kit_pad_capacitance(path, cell):
    """PAD's capacitance in farads in a kit library: (rise, fall, capacitance), where the kit
    gives no rise or fall capacitance its capacitance stands for both."""
    return kit_pin_capacitance(path, cell, "PAD")


def kit_pin_capacitance(path, cell, name):
    """A pin's capacitance in farads in a library, as kit_pad_capacitance gives PAD's."""
    top = read(path)
    pins = cell_pins(top.one("cell", cell))
    if name not in pins:
        raise LibertyError(f"{path}: cell {cell} has no pin {name}")
    pin = pins[name]
    unit = capacitance_unit(top, path)
    both = pin.number("capacitance") * unit
    rise = pin.number("rise_capacitance") * unit if "rise_capacitance" in pin.attributes else both
    fall = pin.number("fall_capacitance") * unit if "fall_capacitance" in pin.attributes else both
    return rise, fall, both


def _input_capacitance(name, pins, unit):
    """The capacitance lines of an input pin from pins, {name: (rise, fall)} in farads."""
    if not pins or name not in pins:
        raise LibertyError(f"input pin {name} has no measured capacitance, and none is made up")
    try:
        attributes = pincap.written(*pins[name])
    except (TypeError, pincap.NoCapacitance) as error:
        raise LibertyError(f"input pin {name}: {error}") from None
    return [f"\t\t\t{attribute} : {_number(value / unit)};" for attribute, value in attributes.items()]


def _cell_lines(cell, header, cell_arcs, index_loads, pins):
    unit = header.capacitance_scale
    c_rise, c_fall, c_mean = pad_capacitance(cell_arcs)
    lines = [f'\tcell ("{cell}") {{', "\t\tpad_cell : true;", "\t\tdont_touch : true;", "\t\tdont_use : true;",
             f"\t\tarea : {_number(header.area)};"]
    for name, voltage, pg_type in header.pg_pins:
        lines += [f'\t\tpg_pin ("{name}") {{', f'\t\t\tvoltage_name : "{voltage}";', f"\t\t\tpg_type : {pg_type};", "\t\t}"]
    for name in INPUTS:
        lines += [f'\t\tpin ("{name}") {{'] + _pin_head(name, header, "input") + _input_capacitance(name, pins, unit)
        lines += ["\t\t}"]
    lines += ['\t\tbus ("DM") {', "\t\t\tbus_type : abrix_dm_bus;", "\t\t\tdirection : input;"]
    for name in DM_BITS:
        head = _pin_head(name, header, "input") + _input_capacitance(name, pins, unit)
        lines += [f'\t\t\tpin ("{name}") {{'] + ["\t" + line for line in head] + ["\t\t\t}"]
    lines.append("\t\t}")
    lines += ['\t\tpin ("PAD") {'] + _pin_head("PAD", header, "inout")
    lines += ['\t\t\tfunction : "OUT";', f'\t\t\tthree_state : "{three_state(cell)}";', "\t\t\tis_pad : true;",
              f"\t\t\tcapacitance : {_number(c_mean / unit)};",
              f"\t\t\trise_capacitance : {_number(c_rise / unit)};",
              f"\t\t\tfall_capacitance : {_number(c_fall / unit)};"]
    for arcs in cell_arcs:
        if (arcs.slews, arcs.loads) != (cell_arcs[0].slews, cell_arcs[0].loads):
            raise LibertyError(f"{arcs.configuration.name} was run on another grid than {cell_arcs[0].configuration.name}")
        lines += _timing_groups(arcs, header)
    lines += ["\t\t}", "\t}"]
    return lines


def disable_definition(header):
    """The disable definition in one sentence."""
    up, down = header.pull_resistance(True), header.pull_resistance(False)
    return (f"A disable arc is measured from OE_N crossing {header.input_threshold(True) * 100:g} % of VCCD to the time "
            f"after which PAD stays more than {header.zstate_share * 100:g} % of the VDDIO swing away from its driven "
            f"level, with {up / 1e3:g} kohm to VDDIO (0 to Z) or {down / 1e3:g} kohm to VSSIO (1 to Z) on PAD, as the "
            f"kit header's three_state_pullup_res, three_state_pulldn_res and zstate_leak_threshold_pct give; its "
            f"transition is the {header.slew_thresholds(True)[0] * 100:g} % to "
            f"{header.slew_thresholds(True)[1] * 100:g} % time of that move.")
