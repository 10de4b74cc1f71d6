# ---------------------------------------------------------------------------
# ibis.py: IBIS 5.1 writer and reader
# ---------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re
import textwrap

import numpy
from ibis_parser import IBISError, IBISParser

COLUMNS = ("typ", "min", "max")

IBIS_VERSION = "5.1"
LINE_LIMIT = 80
ROW_LIMIT = 100
NAME_LIMIT = 40
PIN_LIMIT = 5

# Six significant digits keep the longest [Ramp] line within 80 characters
SIGNIFICANT = 6

# Tables each model type must carry
MODEL_TABLES = {
    "Input":           (),
    "I/O":             ("pulldown", "pullup"),
    "I/O_open_drain":  ("pulldown",),
    "I/O_open_source": ("pullup",),
}

# IV tables, in the order they are written
TABLE_KEYWORDS = {
    "pulldown":    "Pulldown",
    "pullup":      "Pullup",
    "gnd_clamp":   "GND Clamp",
    "power_clamp": "POWER Clamp",
}

ENABLES = ("Active-High", "Active-Low")
POLARITIES = ("Non-Inverting", "Inverting")
SUPPLY_MODELS = ("POWER", "GND", "NC")

_NAME = re.compile(r"[!-~]+")
_FILE_NAME = re.compile(r"[a-z0-9_\-]+\.ibs")


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class IVTable:
    voltage: numpy.ndarray
    current: dict


@dataclasses.dataclass
class Ramp:
    dv_rise: dict
    dt_rise: dict
    dv_fall: dict
    dt_fall: dict
    r_load: float = 50.0


@dataclasses.dataclass
class Model:
    name: str
    model_type: str
    c_comp: dict
    voltage_range: dict
    temperature_range: dict
    pullup: IVTable | None
    pulldown: IVTable | None
    power_clamp: IVTable | None
    gnd_clamp: IVTable | None
    ramp: Ramp | None
    enable: str = "Active-Low"
    polarity: str = "Non-Inverting"
    notes: list = ()


@dataclasses.dataclass
class Component:
    file_name: str
    name: str
    manufacturer: str
    source: str
    notes: list
    pins: list
    models: list
    date: str = ""
    # IBIS suggests 1.x for pre-silicon data taken from a simulation model
    file_rev: str = "1.0"


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def _number(value):
    return f"{value:.{SIGNIFICANT - 1}e}"


def _finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{where}: {value!r} is not a finite number")
    return number


def _columns(values, where):
    if not isinstance(values, dict):
        raise ValueError(f"{where}: expected a dict of {', '.join(COLUMNS)}, got {values!r}")
    missing = [column for column in COLUMNS if column not in values]
    if missing:
        raise ValueError(f"{where}: column {', '.join(missing)} is missing")
    extra = sorted(set(values) - set(COLUMNS))
    if extra:
        raise ValueError(f"{where}: unknown column {', '.join(map(str, extra))}")
    return {column: _finite(values[column], f"{where}, {column}") for column in COLUMNS}


def _name(value, where, limit=NAME_LIMIT):
    if not isinstance(value, str) or not _NAME.fullmatch(value) or "|" in value \
            or "[" in value or "]" in value:
        raise ValueError(f"{where}: {value!r} must be printable ASCII without blanks, '|', '[' or ']'")
    if len(value) > limit:
        raise ValueError(f"{where}: {value!r} is longer than {limit} characters")
    return value


def _text(value, where):
    """Free text as lines, refusing what IBIS would misread."""
    lines = [value] if isinstance(value, str) else list(value)
    checked = []
    for line in "\n".join(lines).split("\n"):
        if any(not " " <= character <= "~" for character in line):
            raise ValueError(f"{where}: {line!r} holds characters outside printable ASCII")
        if "|" in line:
            raise ValueError(f"{where}: {line!r} holds '|', which IBIS reads as a comment")
        if line.lstrip().startswith("["):
            raise ValueError(f"{where}: {line!r} would be read as a keyword")
        checked.append(line.rstrip())
    return checked


def _wrap(lines, prefix=""):
    wrapped = []
    for line in lines:
        pieces = textwrap.wrap(line, LINE_LIMIT - len(prefix), break_on_hyphens=False)
        wrapped.extend(prefix + piece for piece in pieces or [""])
    return [line.rstrip() for line in wrapped]


def _table(table, keyword, model):
    where = f"[{keyword}] of {model}"
    if not isinstance(table, IVTable):
        raise ValueError(f"{where}: expected an IVTable, got {type(table).__name__}")
    if not isinstance(table.current, dict):
        raise ValueError(f"{where}: current must be a dict of {', '.join(COLUMNS)}")
    try:
        voltage = numpy.asarray(table.voltage, dtype=float)
        current = {column: numpy.asarray(table.current[column], dtype=float)
                   for column in COLUMNS if column in table.current}
    except (TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"{where}: {error}") from None
    if voltage.ndim != 1 or len(voltage) < 2:
        raise ValueError(f"{where}: the voltage column needs at least two rows")
    if len(voltage) > ROW_LIMIT:
        raise ValueError(f"{where} has {len(voltage)} rows, more than the IBIS limit of {ROW_LIMIT}")
    missing = [column for column in COLUMNS if column not in table.current]
    if missing:
        raise ValueError(f"{where}: column {', '.join(missing)} is missing")
    for column, values in current.items():
        if values.shape != voltage.shape:
            raise ValueError(f"{where}: column {column} has {values.size} rows, "
                             f"the voltage column {voltage.size}")

    # Every cell, so a failed run cannot slip through
    for row in range(len(voltage)):
        cells = [("Voltage", voltage[row])] + [(column, current[column][row]) for column in COLUMNS]
        for column, value in cells:
            if not math.isfinite(value):
                raise ValueError(f"{where}, row {row + 1} (V = {voltage[row]!r}), "
                                 f"{column}: {value!r} is not a finite number")

    # Voltages closer than the printed precision would be written as duplicates
    printed = numpy.array([float(_number(value)) for value in voltage])
    if numpy.any(numpy.diff(printed) <= 0):
        row = int(numpy.argmax(numpy.diff(printed) <= 0)) + 2
        raise ValueError(f"{where}, row {row}: voltages must ascend by more than the printed "
                         f"precision of {SIGNIFICANT} digits")
    return voltage, current


def _ramp(ramp, model):
    where = f"[Ramp] of {model}"
    if not isinstance(ramp, Ramp):
        raise ValueError(f"{where}: expected a Ramp, got {type(ramp).__name__}")
    edges = {}
    for field in ("dv_rise", "dt_rise", "dv_fall", "dt_fall"):
        values = _columns(getattr(ramp, field), f"{where}, {field}")
        for column, value in values.items():
            if value <= 0:
                raise ValueError(f"{where}, {field}, {column}: {value!r} must be a positive magnitude")
        edges[field] = values
    r_load = _finite(ramp.r_load, f"{where}, R_load")
    if r_load <= 0:
        raise ValueError(f"{where}: R_load {r_load!r} must be positive")
    return edges, r_load


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def _row(label, values, width, align="<"):
    return f"{label:{align}{width}}  " + "  ".join(f"{value:>12}" for value in values)


def _model_lines(model):
    name = _name(model.name, "model name")
    if model.model_type not in MODEL_TABLES:
        raise ValueError(f"model {name}: Model_type {model.model_type!r} is not one of "
                         f"{', '.join(MODEL_TABLES)}")
    if model.enable not in ENABLES:
        raise ValueError(f"model {name}: Enable {model.enable!r} is not one of {', '.join(ENABLES)}")
    if model.polarity not in POLARITIES:
        raise ValueError(f"model {name}: Polarity {model.polarity!r} is not one of "
                         f"{', '.join(POLARITIES)}")
    for field in MODEL_TABLES[model.model_type]:
        if getattr(model, field) is None:
            raise ValueError(f"model {name}: Model_type {model.model_type} needs "
                             f"[{TABLE_KEYWORDS[field]}]")
    if model.model_type != "Input" and model.ramp is None:
        raise ValueError(f"model {name}: Model_type {model.model_type} needs [Ramp]")

    c_comp = _columns(model.c_comp, f"C_comp of {name}")
    voltage_range = _columns(model.voltage_range, f"[Voltage Range] of {name}")
    temperature_range = _columns(model.temperature_range, f"[Temperature Range] of {name}")

    lines = ["|"]
    if model.notes:
        lines += _wrap(_text(model.notes, f"notes of {name}"), "| ") + ["|"]

    # Model header
    lines += [f"{'[Model]':<16}{name}", f"{'Model_type':<16}{model.model_type}"]
    if model.model_type != "Input":
        lines += [f"{'Polarity':<16}{model.polarity}", f"{'Enable':<16}{model.enable}"]
    lines += [
        _row("| variable", COLUMNS, 14),
        _row("C_comp", map(_number, c_comp.values()), 14),
        "",
        _row("|", COLUMNS, 19),
        _row("[Voltage Range]", map(_number, voltage_range.values()), 19),
        _row("[Temperature Range]", map(_number, temperature_range.values()), 19),
    ]

    # IV tables
    for field, keyword in TABLE_KEYWORDS.items():
        table = getattr(model, field)
        if table is None:
            continue
        voltage, current = _table(table, keyword, name)
        heading = "|" + _row("Voltage", [f"I({column})" for column in COLUMNS], 11, ">")
        lines += ["", f"[{keyword}]", heading]
        for row, volts in enumerate(voltage):
            cells = [_number(current[column][row]) for column in COLUMNS]
            lines.append(_row(_number(volts), cells, 12, ">"))

    # Ramp
    if model.ramp is not None:
        edges, r_load = _ramp(model.ramp, name)
        lines += ["", "[Ramp]", f"{'|':<8}" + " ".join(f"{column:<23}" for column in COLUMNS).rstrip()]
        for label, edge in (("dV/dt_r", "rise"), ("dV/dt_f", "fall")):
            dv, dt = edges[f"dv_{edge}"], edges[f"dt_{edge}"]
            lines.append(f"{label:<8}" + " ".join(f"{_number(dv[c])}/{_number(dt[c])}" for c in COLUMNS))
        lines.append(f"R_load = {_number(r_load)}")
    return lines


def render(component):
    """The IBIS text of a component, checked before anything is written."""
    file_name = component.file_name
    if not isinstance(file_name, str) or not _FILE_NAME.fullmatch(file_name):
        raise ValueError(f"file name {file_name!r} must be lower case letters, digits, '_' or '-' "
                         f"ending in .ibs")
    if len(file_name) - len(".ibs") > NAME_LIMIT:
        raise ValueError(f"file name {file_name!r} has a base name longer than {NAME_LIMIT} characters")
    name = _name(component.name, "component name")
    source = _text(component.source, "[Source]")
    if not any(line.strip() for line in source):
        raise ValueError("[Source] is empty, so the file would not say what made its numbers")

    # Header
    lines = [
        f"{'[IBIS Ver]':<16}{IBIS_VERSION}",
        f"{'[File Name]':<16}{file_name}",
        f"{'[File Rev]':<16}{_name(component.file_rev, '[File Rev]')}",
    ]
    if component.date:
        date = _text(component.date, "[Date]")
        if len(date) != 1:
            raise ValueError(f"[Date] {component.date!r} must be one line")
        lines.append(f"{'[Date]':<16}{date[0].strip()}")
    lines += ["[Source]"] + _wrap(source)
    notes = _text(component.notes, "[Notes]") if component.notes else []
    if notes:
        lines += ["[Notes]"] + _wrap(notes)

    # Component and package
    manufacturer = _text(component.manufacturer, "[Manufacturer]")
    if len(manufacturer) != 1 or not manufacturer[0].strip():
        raise ValueError(f"[Manufacturer] {component.manufacturer!r} must be one line of text")
    lines += [
        "",
        f"{'[Component]':<16}{name}",
        f"{'[Manufacturer]':<16}{manufacturer[0].strip()}",
        "[Package]",
        "| The pad is characterised without a package, so every package",
        "| parasitic is written as zero.",
        _row("| variable", COLUMNS, 14),
    ]
    lines += [_row(parameter, [_number(0.0)] * 3, 14) for parameter in ("R_pkg", "L_pkg", "C_pkg")]

    # Pins
    models = [model.name for model in component.models]
    duplicated = sorted({model for model in models if models.count(model) > 1})
    if duplicated:
        raise ValueError(f"model {', '.join(duplicated)} is defined more than once")
    if not component.pins:
        raise ValueError(f"component {name} has no pins")
    lines += ["", f"{'[Pin]':<8}{'signal_name':<24}model_name"]
    seen = set()
    for entry in component.pins:
        if len(entry) != 3:
            raise ValueError(f"[Pin] entry {entry!r} must be (pin, signal_name, model_name)")
        pin, signal, model = (str(item) for item in entry)
        _name(pin, "[Pin] pin", PIN_LIMIT)
        _name(signal, f"signal_name of pin {pin}")
        _name(model, f"model_name of pin {pin}")
        if pin in seen:
            raise ValueError(f"[Pin] pin {pin} is listed more than once")
        seen.add(pin)
        if model not in models and model not in SUPPLY_MODELS:
            raise ValueError(f"[Pin] pin {pin} uses model {model}, which is not defined")
        lines.append(f"{pin:<8}{signal:<24}{model}")

    # Models
    if not component.models:
        raise ValueError(f"component {name} has no models")
    for model in component.models:
        lines += [""] + _model_lines(model)
    lines += ["", "[End]"]

    for number, line in enumerate(lines, 1):
        if len(line) > LINE_LIMIT:
            raise ValueError(f"line {number} is {len(line)} characters, more than {LINE_LIMIT}: {line!r}")
    return "\n".join(lines) + "\n"


def write(component, path):
    """Write the component to path (a directory or the file itself)."""
    path = pathlib.Path(path)
    if path.is_dir():
        path = path / component.file_name
    elif path.name != component.file_name:
        raise ValueError(f"{path}: [File Name] is {component.file_name}, so the file must be named so")
    text = render(component)
    path.write_text(text, encoding="ascii", newline="\n")
    return path


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def _single(block, keyword):
    found = block.get_blocks(re.escape(keyword), quiet=True)
    if len(found) > 1:
        raise ValueError(f"[{keyword}] appears {len(found)} times in {block.name} {block.title or ''}")
    return found[0] if found else None


def _read_table(block, model):
    if block is None:
        return None
    if not hasattr(block, "table"):
        raise ValueError(f"[{block.name}] of {model} has no rows")
    values = block.table.get(as_number=True, die_on_error=True)
    current = {column: numpy.array(values[f"I{column}"]) for column in COLUMNS}
    return numpy.array(values["Voltage"]), current


def _read_ramp(block, model):
    if block is None:
        return None
    ramp = {}
    for keyword, edge in (("dV/dt_r", "rise"), ("dV/dt_f", "fall")):
        node = block.get_node(keyword)
        if node is None:
            raise ValueError(f"[Ramp] of {model} has no {keyword}")

        # The parser splits the three columns but keeps each dV/dt pair as one word
        pairs = node.get()
        ramp[f"dv_{edge}"], ramp[f"dt_{edge}"] = {}, {}
        for column in COLUMNS:
            parts = pairs[column].split("/")
            if len(parts) != 2:
                raise ValueError(f"[Ramp] of {model}, {keyword} {column}: {pairs[column]!r} is not dV/dt")
            ramp[f"dv_{edge}"][column] = IBISParser.string2float(parts[0], True)
            ramp[f"dt_{edge}"][column] = IBISParser.string2float(parts[1], True)
    node = block.get_node("R_load")
    ramp["r_load"] = None if node is None else IBISParser.string2float(node.get(), True)
    return ramp


def _read_model(block):
    model = block.title

    def word(keyword):
        node = block.get_node(keyword)
        return None if node is None else node.get().strip()

    if word("Model_type") is None:
        raise ValueError(f"model {model} has no Model_type")
    c_comp = block.get_node("C_comp")
    if c_comp is None:
        raise ValueError(f"model {model} has no C_comp")
    voltage_range = _single(block, "Voltage Range")
    if voltage_range is None:
        raise ValueError(f"model {model} has no [Voltage Range]")
    temperature_range = _single(block, "Temperature Range")

    found = {
        "model_type": word("Model_type"),
        "polarity": word("Polarity"),
        "enable": word("Enable"),
        "c_comp": c_comp.get(as_number=True, die_on_error=True),
        "voltage_range": voltage_range.value.get(as_number=True, die_on_error=True),
        "temperature_range": None if temperature_range is None
        else temperature_range.value.get(as_number=True, die_on_error=True),
    }
    for field, keyword in TABLE_KEYWORDS.items():
        found[field] = _read_table(_single(block, keyword), model)
    found["ramp"] = _read_ramp(_single(block, "Ramp"), model)
    return found


def read(path):
    """Models of a written file, as read by the independent eda-ibis-parser."""
    path = pathlib.Path(path)
    parser = IBISParser(str(path))
    try:
        parser.reader()
        file_name = _single(parser, "File Name")
        if file_name is None or file_name.value.get().strip() != path.name:
            raise ValueError(f"{path}: [File Name] does not match the file's name")
        blocks = parser.get_blocks("Model", quiet=True)
        if not blocks:
            raise ValueError(f"{path}: no [Model] was found")
        models = {}
        for block in blocks:
            if block.title in models:
                raise ValueError(f"{path}: model {block.title} is defined more than once")
            models[block.title] = _read_model(block)
    except IBISError as error:
        raise ValueError(f"{path}: {error.message}") from error
    return models
