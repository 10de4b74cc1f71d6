# ---------------------------------------------------------------------------
# ibis.py: IBIS 5.1 writer and reader
# ---------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import re
import textwrap

import numpy
from ibis_parser import (CommentStrNode, DictNode, EqSignStrNode, IBISError, IBISParser,
                         MultiLineParamBlock, SingleLineParamBlock, SpaceSignStrNode, StrNode,
                         TableNode, TitledMultiLineParamBlock)

COLUMNS = ("typ", "min", "max")

IBIS_VERSION = "5.1"
LINE_LIMIT = 80
ROW_LIMIT = 100
NAME_LIMIT = 40
PIN_LIMIT = 5
POINT_LIMIT = 1000
WAVEFORM_LIMIT = 100
DESCRIPTION_LIMIT = 60

# Six significant digits keep the longest [Ramp] line within 80 characters
SIGNIFICANT = 6

# Tables each model type must carry
MODEL_TABLES = {
    "Input":           (),
    "I/O":             ("pulldown", "pullup"),
    "I/O_open_drain":  ("pulldown",),
    "I/O_open_source": ("pullup",),
    "Series":          (),
}

# Tables each model type must not carry
MODEL_FORBIDDEN = {
    "Input":           ("pulldown", "pullup"),
    "I/O":             (),
    "I/O_open_drain":  ("pullup",),
    "I/O_open_source": ("pulldown",),
    "Series":          ("pulldown", "pullup", "gnd_clamp", "power_clamp"),
}

# Elements of a Series model, each a keyword of its own (IBIS [R Series], [L Series], [C Series])
SERIES_KEYWORDS = {"R": "R Series", "L": "L Series", "C": "C Series"}

# IV tables, in the order they are written
TABLE_KEYWORDS = {
    "pulldown":    "Pulldown",
    "pullup":      "Pullup",
    "gnd_clamp":   "GND Clamp",
    "power_clamp": "POWER Clamp",
}

# Waveform keywords by edge
EDGES = {
    "rise": "Rising Waveform",
    "fall": "Falling Waveform",
}

# Driver table of each state
STATE_DRIVERS = {"low": "pulldown", "high": "pullup"}
CLAMPS = ("gnd_clamp", "power_clamp")

# Tables whose voltage is VDDIO less the PAD voltage
MIRRORED = ("pullup", "power_clamp")

ENABLES = ("Active-High", "Active-Low")
POLARITIES = ("Non-Inverting", "Inverting")
SUPPLY_MODELS = ("POWER", "GND", "NC")

_NAME = re.compile(r"[!-~]+")
_FILE_NAME = re.compile(r"[a-z0-9_\-]+\.ibs")

# eda-ibis-parser stores each [Model Selector] line as an attribute named after the model, so a
# model named like one of its own attributes (name, title, blocks, comment1) would be misread.
_SELECTOR_ATTRIBUTES = frozenset(dir(TitledMultiLineParamBlock("Model Selector", None, [0, 0])))
_PARSER_NODE = re.compile(r"(comment|emptyline)\d+")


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
class Waveform:
    edge: str
    r_fixture: float
    v_fixture: dict
    c_fixture: float
    time: numpy.ndarray
    voltage: dict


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
    waveforms: list = ()
    vinl: dict | None = None
    vinh: dict | None = None
    series: dict | None = None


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
    selector: tuple | None = None
    # (pin, pin_2, model) of each [Series Pin Mapping] row; the model must be of Model_type Series
    series_pins: list = ()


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
                raise ValueError(f"{where}, row {row + 1} (V = {float(voltage[row])!r}), "
                                 f"{column}: {float(value)!r} is not a finite number")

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


def _kind(model, name):
    """Model_type against the tables and [Ramp] the model carries."""
    model_type = model.model_type
    if model_type not in MODEL_TABLES:
        raise ValueError(f"model {name}: Model_type {model_type!r} is not one of "
                         f"{', '.join(MODEL_TABLES)}")
    for field in MODEL_TABLES[model_type]:
        if getattr(model, field) is None:
            raise ValueError(f"model {name}: Model_type {model_type} needs "
                             f"[{TABLE_KEYWORDS[field]}]")
    for field in MODEL_FORBIDDEN[model_type]:
        if getattr(model, field) is not None:
            raise ValueError(f"model {name}: Model_type {model_type} must not carry "
                             f"[{TABLE_KEYWORDS[field]}]")
    if model_type == "Series":
        _series(model, name)
        return
    if model.series is not None:
        raise ValueError(f"model {name}: only Model_type Series carries series elements")
    if model_type == "Input" and model.ramp is not None:
        raise ValueError(f"model {name}: Model_type Input must not carry [Ramp]")
    if model_type != "Input" and model.ramp is None:
        raise ValueError(f"model {name}: Model_type {model_type} needs [Ramp]")


def _series(model, name):
    """The elements of a Series model by kind, each with typ, min and max above zero."""
    if model.ramp is not None or model.waveforms or model.vinl is not None or model.vinh is not None:
        raise ValueError(f"model {name}: Model_type Series carries no [Ramp], waveforms, Vinl or Vinh")
    if not isinstance(model.series, dict) or not model.series:
        raise ValueError(f"model {name}: Model_type Series needs [R Series], [L Series] or [C Series]")
    unknown = sorted(set(model.series) - set(SERIES_KEYWORDS))
    if unknown:
        raise ValueError(f"model {name}: series element {', '.join(map(str, unknown))} is not one of "
                         f"{', '.join(SERIES_KEYWORDS)}")
    found = {}
    for kind in SERIES_KEYWORDS:
        if kind in model.series:
            values = _columns(model.series[kind], f"[{SERIES_KEYWORDS[kind]}] of {name}")
            if any(value <= 0 for value in values.values()):
                raise ValueError(f"model {name}: [{SERIES_KEYWORDS[kind]}] must be above zero in every column")
            found[kind] = values
    return found


def _thresholds(model, name):
    """Vinl and Vinh by column, or None when the model gives neither."""
    if model.vinl is None and model.vinh is None:
        if model.model_type == "Input":
            raise ValueError(f"model {name}: Model_type Input needs Vinl and Vinh")
        return None
    if model.vinl is None or model.vinh is None:
        raise ValueError(f"model {name}: Vinl and Vinh must be given together")
    vinl = _columns(model.vinl, f"Vinl of {name}")
    vinh = _columns(model.vinh, f"Vinh of {name}")
    for column in COLUMNS:
        if float(_number(vinl[column])) >= float(_number(vinh[column])):
            raise ValueError(f"model {name}, {column}: Vinl {vinl[column]!r} must be below "
                             f"Vinh {vinh[column]!r} as printed")
    return vinl, vinh


def _waveform(waveform, where):
    if not isinstance(waveform, Waveform):
        raise ValueError(f"{where}: expected a Waveform, got {type(waveform).__name__}")
    if not isinstance(waveform.edge, str) or waveform.edge not in EDGES:
        raise ValueError(f"{where}: edge {waveform.edge!r} is not one of {', '.join(EDGES)}")
    r_fixture = _finite(waveform.r_fixture, f"{where}, R_fixture")
    if r_fixture <= 0:
        raise ValueError(f"{where}: R_fixture {r_fixture!r} must be positive")
    c_fixture = _finite(waveform.c_fixture, f"{where}, C_fixture")
    if c_fixture < 0:
        raise ValueError(f"{where}: C_fixture {c_fixture!r} must not be negative")
    v_fixture = _columns(waveform.v_fixture, f"{where}, V_fixture")

    # Shape
    if not isinstance(waveform.voltage, dict):
        raise ValueError(f"{where}: voltage must be a dict of {', '.join(COLUMNS)}")
    missing = [column for column in COLUMNS if column not in waveform.voltage]
    if missing:
        raise ValueError(f"{where}: column {', '.join(missing)} is missing")
    extra = sorted(set(waveform.voltage) - set(COLUMNS))
    if extra:
        raise ValueError(f"{where}: unknown column {', '.join(map(str, extra))}")
    try:
        time = numpy.asarray(waveform.time, dtype=float)
        voltage = {column: numpy.asarray(waveform.voltage[column], dtype=float)
                   for column in COLUMNS}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{where}: {error}") from None
    if time.ndim != 1 or len(time) < 2:
        raise ValueError(f"{where}: the time column needs at least two points")
    if len(time) > POINT_LIMIT:
        raise ValueError(f"{where} has {len(time)} points, more than the IBIS limit of "
                         f"{POINT_LIMIT}")
    for column, values in voltage.items():
        if values.shape != time.shape:
            raise ValueError(f"{where}: column {column} has {values.size} points, "
                             f"the time column {time.size}")

    # Every cell
    for row in range(len(time)):
        cells = [("time", time[row])] + [(column, voltage[column][row]) for column in COLUMNS]
        for column, value in cells:
            if not math.isfinite(value):
                raise ValueError(f"{where}, point {row + 1} (t = {float(time[row])!r}), "
                                 f"{column}: {float(value)!r} is not a finite number")

    # Times closer than the printed precision would be written as duplicates
    if time[0] != 0:
        raise ValueError(f"{where}: time starts at {float(time[0])!r} s, not at 0")
    printed = numpy.array([float(_number(value)) for value in time])
    if numpy.any(numpy.diff(printed) <= 0):
        row = int(numpy.argmax(numpy.diff(printed) <= 0)) + 2
        raise ValueError(f"{where}, point {row}: times must ascend by more than the printed "
                         f"precision of {SIGNIFICANT} digits")
    return r_fixture, v_fixture, c_fixture, time, voltage


def _waveforms(model, name):
    waveforms = model.waveforms if model.waveforms is not None else ()
    if not isinstance(waveforms, (list, tuple)):
        raise ValueError(f"model {name}: waveforms must be a list, got {type(waveforms).__name__}")
    if waveforms and model.model_type == "Input":
        raise ValueError(f"model {name}: Model_type Input must not carry waveforms")
    if len(waveforms) > WAVEFORM_LIMIT:
        raise ValueError(f"model {name} has {len(waveforms)} waveforms, more than the limit "
                         f"of {WAVEFORM_LIMIT}")
    checked = []
    for number, waveform in enumerate(waveforms, 1):
        fields = _waveform(waveform, _label(waveform, number, name))
        checked.append((waveform.edge, *fields))
    return checked


def _label(waveform, number, name):
    edge = getattr(waveform, "edge", None)
    if isinstance(edge, str) and edge in EDGES:
        return f"waveform {number} ([{EDGES[edge]}]) of {name}"
    return f"waveform {number} of {name}"


def _description(value, where):
    if not isinstance(value, str) or value != " ".join(value.split()) or not value:
        raise ValueError(f"{where}: {value!r} must be words separated by single blanks")
    if any(not " " <= character <= "~" for character in value) or "|" in value:
        raise ValueError(f"{where}: {value!r} must be printable ASCII without '|'")
    if len(value) > DESCRIPTION_LIMIT:
        raise ValueError(f"{where}: {value!r} is {len(value)} characters, more than "
                         f"{DESCRIPTION_LIMIT}")
    return value


def _selector(selector, models):
    """Name and entries of [Model Selector], checked against the models."""
    if not isinstance(selector, (list, tuple)) or len(selector) != 2:
        raise ValueError(f"[Model Selector] {selector!r} must be (name, [(model, description)])")
    name, entries = selector
    name = _name(name, "[Model Selector] name")
    if name in models:
        raise ValueError(f"[Model Selector] {name} has the name of a model")
    if isinstance(entries, (str, bytes)) or not entries:
        raise ValueError(f"[Model Selector] {name} lists no models")
    checked = []
    for entry in entries:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ValueError(f"[Model Selector] {name}: entry {entry!r} must be "
                             f"(model, description)")
        model = _name(entry[0], f"[Model Selector] {name} model")
        if model in _SELECTOR_ATTRIBUTES or _PARSER_NODE.fullmatch(model):
            raise ValueError(f"[Model Selector] {name}: model name {model} would be read by "
                             f"eda-ibis-parser as one of its own attributes")
        if model not in models:
            raise ValueError(f"[Model Selector] {name} lists model {model}, which is not defined")
        if model in [found for found, _ in checked]:
            raise ValueError(f"[Model Selector] {name} lists model {model} more than once")
        checked.append((model, _description(entry[1], f"[Model Selector] {name}, {model}")))
    return name, checked


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

def _row(label, values, width, align="<"):
    return f"{label:{align}{width}}  " + "  ".join(f"{value:>12}" for value in values)


def _model_lines(model):
    name = _name(model.name, "model name")
    _kind(model, name)
    if model.enable not in ENABLES:
        raise ValueError(f"model {name}: Enable {model.enable!r} is not one of {', '.join(ENABLES)}")
    if model.polarity not in POLARITIES:
        raise ValueError(f"model {name}: Polarity {model.polarity!r} is not one of "
                         f"{', '.join(POLARITIES)}")
    thresholds = _thresholds(model, name)
    waveforms = _waveforms(model, name)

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
    if thresholds:
        lines += [f"{label:<16}= {_number(values['typ'])}"
                  for label, values in zip(("Vinl", "Vinh"), thresholds)]
    lines += [
        _row("| variable", COLUMNS, 14),
        _row("C_comp", map(_number, c_comp.values()), 14),
    ]

    # Thresholds at every corner
    if thresholds:
        lines += ["", "[Model Spec]", _row("| variable", COLUMNS, 14)]
        lines += [_row(label, map(_number, values.values()), 14)
                  for label, values in zip(("Vinl", "Vinh"), thresholds)]
    lines += [
        "",
        _row("|", COLUMNS, 19),
        _row("[Voltage Range]", map(_number, voltage_range.values()), 19),
        _row("[Temperature Range]", map(_number, temperature_range.values()), 19),
    ]

    # Series elements
    if model.model_type == "Series":
        for kind, values in _series(model, name).items():
            lines += ["", _row(f"|", [f"{kind}({column})" for column in COLUMNS], 13),
                      _row(f"[{SERIES_KEYWORDS[kind]}]", map(_number, values.values()), 13)]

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

    # Waveforms
    for edge, r_fixture, v_fixture, c_fixture, time, voltage in waveforms:
        lines += ["", f"[{EDGES[edge]}]", f"{'R_fixture':<13} = {_number(r_fixture)}"]
        lines += [f"{label:<13} = {_number(v_fixture[column])}" for label, column in
                  (("V_fixture", "typ"), ("V_fixture_min", "min"), ("V_fixture_max", "max"))]
        if c_fixture:
            lines.append(f"{'C_fixture':<13} = {_number(c_fixture)}")
        lines.append("|" + _row("time", [f"V({column})" for column in COLUMNS], 11, ">"))
        for row, seconds in enumerate(time):
            cells = [_number(voltage[column][row]) for column in COLUMNS]
            lines.append(_row(_number(seconds), cells, 12, ">"))
    return lines


def _series_pin_lines(component, pins):
    """[Series Pin Mapping] rows, each between two listed pins through a Series model."""
    if not component.series_pins:
        return []
    kinds = {model.name: model.model_type for model in component.models}
    lines = ["", f"{'[Series Pin Mapping]':<22}{'pin_2':<8}model_name"]
    seen = set()
    for entry in component.series_pins:
        if len(entry) != 3:
            raise ValueError(f"[Series Pin Mapping] entry {entry!r} must be (pin, pin_2, model_name)")
        pin, pin_2, model = (str(item) for item in entry)
        for each in (pin, pin_2):
            if each not in pins:
                raise ValueError(f"[Series Pin Mapping] names pin {each}, which is not in [Pin]")
        if pin == pin_2:
            raise ValueError(f"[Series Pin Mapping] joins pin {pin} to itself")
        if kinds.get(model) != "Series":
            raise ValueError(f"[Series Pin Mapping] {pin} {pin_2} names {model}, which is no model of Model_type Series")
        if (pin, pin_2, model) in seen:
            raise ValueError(f"[Series Pin Mapping] lists {pin} {pin_2} {model} more than once")
        seen.add((pin, pin_2, model))
        lines.append(f"{pin:<22}{pin_2:<8}{model}")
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
    selector = None
    if component.selector is not None:
        selector = _selector(component.selector, models)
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
        if model not in models and model not in SUPPLY_MODELS \
                and (selector is None or model != selector[0]):
            raise ValueError(f"[Pin] pin {pin} uses model {model}, which is not defined")
        lines.append(f"{pin:<8}{signal:<24}{model}")
    lines += _series_pin_lines(component, seen)

    # Model selector
    if selector is not None:
        selector_name, entries = selector
        width = max(len(model) for model, _ in entries) + 2
        lines += ["", f"[Model Selector] {selector_name}"]
        lines += [f"{model:<{width}}{description}" for model, description in entries]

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


class Parser(IBISParser):
    """eda-ibis-parser that also reads [Model Spec], [L Series] and [C Series] as blocks of their [Model]."""

    # The parser's keyword table has none of these and refuses the whole file, so each block is
    # built here with the parser's own line rules for typ, min and max rows ([R Series] is its own).
    EXTRA = {"Model Spec": MultiLineParamBlock, "L Series": SingleLineParamBlock, "C Series": SingleLineParamBlock}

    def _flush_block(self, line_number_range):
        name = self._cur_block_name
        if name not in self.EXTRA:
            return super()._flush_block(line_number_range)
        model = self._parent_blocks.get("Model")
        if model is None:
            raise IBISError(f"[{name}] at lines {line_number_range} is outside a [Model]")
        block = self.EXTRA[name](name, model, line_number_range)
        model.blocks.append(block)
        for offset, line in enumerate(self._cur_block_content):
            block._current_line_number = line_number_range[0] + offset
            if not block._process_line(line):
                raise IBISError(f"Unexpected line '{line}' in [{name}] at line "
                                f"{block._current_line_number}")
        return block


def _parse(path):
    parser = Parser(str(path))
    parser.reader()
    return parser


def _layout(node):
    """Comment and blank lines, which carry no data."""
    return isinstance(node, CommentStrNode) or type(node) is StrNode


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


def _read_thresholds(block, model):
    """Vinl and Vinh by column, from [Model Spec] when it is present."""
    spec = _single(block, "Model Spec")
    found = {}
    for keyword in ("Vinl", "Vinh"):
        node = block.get_node(keyword)
        if node is not None and not isinstance(node, EqSignStrNode):
            raise ValueError(f"model {model}: {keyword} is not written as '{keyword} = value'")
        typ = None if node is None else IBISParser.string2float(node.get(), True)
        row = None if spec is None else spec.get_node(keyword)
        if row is None:
            found[keyword.lower()] = None if typ is None else dict.fromkeys(COLUMNS, typ)
            continue
        if not isinstance(row, DictNode):
            raise ValueError(f"[Model Spec] of {model}: {keyword} needs typ, min and max")
        values = row.get(as_number=True, die_on_error=True)
        if typ is not None and typ != values["typ"]:
            raise ValueError(f"model {model}: {keyword} = {typ!r} differs from its [Model Spec] "
                             f"typ {values['typ']!r}")
        found[keyword.lower()] = values
    return found


def _subparameter(block, keyword, where, default=None):
    node = block.get_node(keyword)
    if node is None:
        if default is None:
            raise ValueError(f"{where} has no {keyword}")
        return default
    return IBISParser.string2float(node.get(), True)


def _read_waveforms(block, model):
    known = ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max", "C_fixture")
    waveforms = []
    for number, wave in enumerate(block.get_blocks("(Rising|Falling) Waveform", quiet=True), 1):
        where = f"waveform {number} ([{wave.name}]) of {model}"

        # Any other fixture or DUT subparameter would change the load the table was taken into
        unknown = [node.name for node in wave.nodes if not _layout(node)
                   and node.name not in known and not isinstance(node, TableNode)]
        if unknown:
            raise ValueError(f"{where} holds {', '.join(unknown)}, which this reader does not use")
        if not isinstance(getattr(wave, "table", None), TableNode):
            raise ValueError(f"{where} has no points")

        v_fixture = _subparameter(wave, "V_fixture", where)
        values = wave.table.get(as_number=True, die_on_error=True)
        waveforms.append({
            "edge": "rise" if wave.name == "Rising Waveform" else "fall",
            "r_fixture": _subparameter(wave, "R_fixture", where),
            "v_fixture": {
                "typ": v_fixture,
                "min": _subparameter(wave, "V_fixture_min", where, v_fixture),
                "max": _subparameter(wave, "V_fixture_max", where, v_fixture),
            },
            "c_fixture": _subparameter(wave, "C_fixture", where, 0.0),
            "time": numpy.array(values["Time"]),
            "voltage": {column: numpy.array(values[f"V{column}"]) for column in COLUMNS},
        })
    return waveforms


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
    found.update(_read_thresholds(block, model))
    found["waveforms"] = _read_waveforms(block, model)
    found["series"] = _read_series(block, model)
    return found


def _read_series(block, model):
    """Series elements by kind, or None for a model with none."""
    found = {}
    for kind, keyword in SERIES_KEYWORDS.items():
        element = _single(block, keyword)
        if element is None:
            continue
        if not isinstance(getattr(element, "value", None), DictNode):
            raise ValueError(f"[{keyword}] of {model} needs typ, min and max")
        found[kind] = element.value.get(as_number=True, die_on_error=True)
    return found or None


def read_series_pins(path):
    """[Series Pin Mapping] rows of a written file as (pin, pin_2, model), each checked against
    [Pin] and a Series [Model]."""
    path = pathlib.Path(path)
    try:
        parser = _parse(path)
        kinds = {block.title: _read_model(block)["model_type"] for block in parser.get_blocks("Model", quiet=True)}
        pins = _single(parser.get_block("Component"), "Pin")
        listed = set(pins.table.get()["[Pin]"]) if pins is not None else set()
        mapping = _single(parser.get_block("Component"), "Series Pin Mapping")
        if mapping is None:
            return []
        rows = mapping.table.get()
        names = list(rows)
        found = list(zip(rows[names[0]], rows[names[1]], rows[names[2]]))
    except IBISError as error:
        raise ValueError(f"{path}: {error.message}") from error
    for pin, pin_2, model in found:
        if pin not in listed or pin_2 not in listed:
            raise ValueError(f"{path}: [Series Pin Mapping] {pin} {pin_2} names a pin not in [Pin]")
        if kinds.get(model) != "Series":
            raise ValueError(f"{path}: [Series Pin Mapping] {pin} {pin_2} names {model}, which is no Series model")
    return found


def read(path):
    """Models of a written file, as read by the independent eda-ibis-parser."""
    path = pathlib.Path(path)
    try:
        parser = _parse(path)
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


def _read_description(node, where):
    if isinstance(node, SpaceSignStrNode):
        description = node.get()
    elif isinstance(node, DictNode):
        description = " ".join(node.get().values())
    elif isinstance(node, EqSignStrNode):
        description = "= " + node.get()
    else:
        raise ValueError(f"{where}: line {node.line_number} is not a model and its description")
    if "\n" in description:
        raise ValueError(f"{where}: model {node.name} is listed more than once")
    return " ".join(description.split())


def read_selector(path):
    """[Model Selector] of a written file as (name, [(model, description)]), or None."""
    path = pathlib.Path(path)
    try:
        parser = _parse(path)
        blocks = parser.get_blocks(re.escape("Model Selector"), quiet=True)
        if not blocks:
            return None
        if len(blocks) > 1:
            raise ValueError(f"{path}: [Model Selector] appears {len(blocks)} times")
        block = blocks[0]
        if not block.title:
            raise ValueError(f"{path}: [Model Selector] has no name")
        where = f"{path}: [Model Selector] {block.title}"
        models = {model.title for model in parser.get_blocks("Model", quiet=True)}
        entries = []
        for node in block.nodes:
            if _layout(node):
                continue
            if node.name not in models:
                raise ValueError(f"{where} lists model {node.name}, which is not defined")
            entries.append((node.name, _read_description(node, where)))
        if not entries:
            raise ValueError(f"{where} lists no models")
    except IBISError as error:
        raise ValueError(f"{path}: {error.message}") from error
    return block.title, entries


# ---------------------------------------------------------------------------
# Waveform levels
# ---------------------------------------------------------------------------

def _state_tables(model, name, state):
    """The tables that carry the pad current while driving low or high, as checked."""
    if state not in STATE_DRIVERS:
        raise ValueError(f"state {state!r} is not one of {', '.join(STATE_DRIVERS)}")
    _kind(model, name)

    # Without its driver table the type leaves the pad released in that state
    fields = list(CLAMPS)
    if STATE_DRIVERS[state] in MODEL_TABLES[model.model_type]:
        fields.insert(0, STATE_DRIVERS[state])
    tables = []
    for field in fields:
        keyword = TABLE_KEYWORDS[field]
        table = getattr(model, field)
        if table is None:
            raise ValueError(f"model {name}: the DC levels need [{keyword}], which is missing")
        voltage, current = _table(table, keyword, name)
        tables.append((field in MIRRORED, voltage, current))
    return tables


def _span(tables, vddio, where):
    """PAD voltages that every table covers."""
    low = max(vddio - voltage[-1] if mirrored else voltage[0] for mirrored, voltage, _ in tables)
    high = min(vddio - voltage[0] if mirrored else voltage[-1] for mirrored, voltage, _ in tables)
    if not low < high:
        raise ValueError(f"{where}: the tables share no span of PAD voltage")
    return low, high


def _formed(tables, column, vddio, pad):
    total = numpy.zeros_like(pad)
    for mirrored, voltage, current in tables:
        total = total + numpy.interp(vddio - pad if mirrored else pad, voltage, current[column])
    return total


def _settle(tables, column, vddio, r_fixture, v_fixture, where):
    low, high = _span(tables, vddio, where)
    points = [low, high]
    for mirrored, voltage, _ in tables:
        points.extend(vddio - voltage if mirrored else voltage)
    grid = numpy.unique(numpy.clip(points, low, high))
    balance = _formed(tables, column, vddio, grid) - (v_fixture - grid) / r_fixture

    # The balance is linear between breakpoints, so false position on a bracket is exact
    roots = []
    for index in range(len(grid) - 1):
        left, right = balance[index], balance[index + 1]
        if left == 0 and right == 0:
            raise ValueError(f"{where}: the tables balance the fixture all along "
                             f"{grid[index]:.6g} V to {grid[index + 1]:.6g} V")
        if left == 0:
            roots.append(grid[index])
        elif left * right < 0:
            roots.append(grid[index] - left * (grid[index + 1] - grid[index]) / (right - left))
    if balance[-1] == 0:
        roots.append(grid[-1])
    if len(roots) != 1:
        raise ValueError(f"{where}: the tables balance the fixture at {len(roots)} PAD voltages "
                         f"between {low:.6g} V and {high:.6g} V, not at exactly one")
    return float(roots[0])


def _vddio(model, name, column):
    if column not in COLUMNS:
        raise ValueError(f"column {column!r} is not one of {', '.join(COLUMNS)}")
    return _columns(model.voltage_range, f"[Voltage Range] of {name}")[column]


def pad_current(model, column, state, pad):
    """Current into the pad that the I-V tables form at PAD voltage pad, driving low or high."""
    name = _name(model.name, "model name")
    vddio = _vddio(model, name, column)
    tables = _state_tables(model, name, state)
    pad = numpy.asarray(pad, dtype=float)
    low, high = _span(tables, vddio, f"model {name}, {column}")
    if numpy.any(~numpy.isfinite(pad)) or numpy.any((pad < low) | (pad > high)):
        raise ValueError(f"model {name}, {column}: PAD voltage {pad!r} is outside the tables' "
                         f"span of {low:.6g} V to {high:.6g} V")
    return _formed(tables, column, vddio, pad)


def dc_level(model, column, state, r_fixture, v_fixture):
    """PAD voltage at which the I-V tables balance R_fixture to V_fixture, driving low or high."""
    name = _name(model.name, "model name")
    vddio = _vddio(model, name, column)
    where = f"model {name}, {column}, driving {state}"
    r_fixture = _finite(r_fixture, f"{where}, R_fixture")
    if r_fixture <= 0:
        raise ValueError(f"{where}: R_fixture {r_fixture!r} must be positive")
    v_fixture = _finite(v_fixture, f"{where}, V_fixture")
    return _settle(_state_tables(model, name, state), column, vddio, r_fixture, v_fixture, where)


def record_current(record, column, vddio, pad, driving):
    """Current into the pad that the tables of a model as read() gives it form at PAD voltage pad,
    driving "low", "high" or "off". A type without the driver's table is released in that state."""
    tables = _record_tables(record, driving)
    pad = numpy.asarray(pad, dtype=float)
    low, high = _span(tables, vddio, f"{column}, driving {driving}")
    if numpy.any(~numpy.isfinite(pad)) or numpy.any((pad < low) | (pad > high)):
        raise ValueError(f"{column}: PAD voltage {pad!r} is outside the tables' span of {low:.6g} V to {high:.6g} V")
    return _formed(tables, column, vddio, pad)


def record_level(record, column, vddio, driving, v_fixture, r_fixture=50.0):
    """PAD voltage at which the tables of a model as read() gives it balance R_fixture to V_fixture."""
    where = f"{column}, driving {driving}"
    if not r_fixture > 0:
        raise ValueError(f"{where}: R_fixture {r_fixture!r} must be positive")
    return _settle(_record_tables(record, driving), column, vddio, r_fixture, _finite(v_fixture, f"{where}, V_fixture"),
                   where)


def _record_tables(record, driving):
    if driving not in (*STATE_DRIVERS, "off"):
        raise ValueError(f"driving must be {', '.join(STATE_DRIVERS)} or off, not {driving!r}")
    fields = list(CLAMPS)
    if driving != "off" and record.get(STATE_DRIVERS[driving]) is not None:
        fields.insert(0, STATE_DRIVERS[driving])
    tables = []
    for field in fields:
        if record.get(field) is None:
            raise ValueError(f"the model has no [{TABLE_KEYWORDS[field]}]")
        voltage, current = record[field]
        tables.append((field in MIRRORED, numpy.asarray(voltage, dtype=float), current))
    return tables


def waveform_level_errors(model):
    """First and last point of every waveform column against the DC levels of the tables.

    A rising waveform starts driving low and ends driving high, a falling one the reverse.
    Each error is a percentage of the column's swing between its first and last points.
    """
    name = _name(model.name, "model name")
    _kind(model, name)
    waveforms = _waveforms(model, name)
    if not waveforms:
        raise ValueError(f"model {name} has no waveforms, so no levels can be checked")
    vddio = _columns(model.voltage_range, f"[Voltage Range] of {name}")
    states = {state: _state_tables(model, name, state) for state in STATE_DRIVERS}

    errors = []
    for number, (edge, r_fixture, v_fixture, _, _, voltage) in enumerate(waveforms, 1):
        label = _label(model.waveforms[number - 1], number, name)
        ends = (("start", 0), ("end", -1))
        order = ("low", "high") if edge == "rise" else ("high", "low")
        for column in COLUMNS:
            swing = float(abs(voltage[column][-1] - voltage[column][0]))
            if swing == 0:
                raise ValueError(f"{label}, {column}: the waveform does not swing, so its "
                                 f"errors have no scale")
            for (end, index), state in zip(ends, order):
                level = _settle(states[state], column, vddio[column], r_fixture,
                                v_fixture[column], f"{label}, {column}, {end}")
                value = float(voltage[column][index])
                errors.append({"waveform": number, "edge": edge, "column": column, "end": end,
                               "state": state, "level": level, "value": value,
                               "error_pct": 100.0 * abs(value - level) / swing})
    return errors


def check_waveform_levels(model, bound_pct=2.0):
    """The worst waveform level error of a model; raises when it exceeds bound_pct."""
    bound = _finite(bound_pct, "bound_pct")
    if bound < 0:
        raise ValueError(f"bound_pct {bound_pct!r} must not be negative")
    errors = waveform_level_errors(model)
    worst = max(errors, key=lambda error: error["error_pct"])
    if worst["error_pct"] > bound:
        over = sum(error["error_pct"] > bound for error in errors)
        raise ValueError(
            f"model {model.name}, waveform {worst['waveform']} ([{EDGES[worst['edge']]}]), "
            f"{worst['column']}, {worst['end']}: {worst['value']:.6g} V against the DC level "
            f"{worst['level']:.6g} V of the I-V tables, an error of {worst['error_pct']:.3f} % "
            f"of the swing, more than {bound:g} % ({over} of {len(errors)} ends exceed it)")
    return worst
