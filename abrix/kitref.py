# ---------------------------------------------------------------------------
# kitref.py: written three-state arcs against the kit's tables
# ---------------------------------------------------------------------------
#
# signoff's reference check searches only the standard-cell libraries, so it finds no gpiov2
# table (signoff/pending). This comparison is built as that check is built, so that its median
# means the same: each written arc is paired with the kit's arc of the same related pin, timing
# type (the _rise and _fall forms counted as one) and DM and SLOW levels of its `when`, never by
# timing_sense, which is left to signoff's liberty check. Every written entry whose slew and
# total load lie inside the kit's index range is set against the kit's table, interpolated
# bilinearly there, and a corner's median is the median of the absolute relative errors of its
# enable entries. Disable entries are compared and printed apart, and gate nothing.

import dataclasses
import math
from pathlib import Path

import numpy

from . import liberty, tristate
from .kit import KitError

BOUND_PCT = {"schematic": 25.0, "extracted": 10.0}
NETLIST = "schematic"
KINDS = ("enable", "disable")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RELATED = "OE_N"
PIN = "PAD"
BIN_PCT = 5.0
SPAN_PCT = 50.0
# an index read back from a printed library differs from the kit's by its rounding
INDEX_SLACK = 1e-6


class KitrefError(ValueError):
    pass


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def parse(text, where):
    """The library group of a Liberty text, read by liberty-parser."""
    from liberty.parser import parse_liberty

    try:
        top = parse_liberty(text)
    except Exception as error:
        raise KitrefError(f"{where} cannot be read as Liberty: {type(error).__name__}: {error}") from None
    if top.group_name != "library":
        raise KitrefError(f"{where}: the top group is {top.group_name}, not a library")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise KitrefError(f"{path} is missing")
    return parse(path.read_text(), path)


def _text(value):
    return str(value).strip().strip('"')


def _scales(top, where):
    """(seconds, farads) of one time and one capacitance unit of a library."""
    try:
        time = top["time_unit"]
        size, unit = top["capacitive_load_unit"]
    except (KeyError, TypeError, ValueError):
        raise KitrefError(f"{where}: time_unit or capacitive_load_unit is missing or garbled") from None
    if time is None:
        raise KitrefError(f"{where}: time_unit is missing")
    try:
        return (liberty._scale(_text(time), f"{where}: time_unit", "s"),
                liberty._capacitance(float(size), _text(unit), where))
    except (liberty.LibertyError, ValueError) as error:
        raise KitrefError(str(error)) from None


def family(timing_type):
    """'enable' or 'disable' of a three-state timing type, its _rise and _fall forms included."""
    name = _text(timing_type)
    for kind in KINDS:
        if name in (f"three_state_{kind}", f"three_state_{kind}_rise", f"three_state_{kind}_fall"):
            return kind
    return None


def mode(when):
    """The DM and SLOW literals of a `when`, the key that pairs a written arc with the kit's."""
    try:
        found = liberty.literals(_text(when))
    except liberty.LibertyError as error:
        raise KitrefError(str(error)) from None
    return frozenset(literal for literal in found if literal.lstrip("!").startswith(("DM[", "SLOW")))


@dataclasses.dataclass
class Arc:
    kind: str
    timing_type: str
    when: str
    tables: dict          # name -> (slews in s, loads in F, values in s), or None where the table is scalar


def _table(top, group, where, scales):
    template = _text(group.args[0]) if group.args else ""
    try:
        values = numpy.atleast_2d(numpy.array(group.get_array("values"), dtype=float))
    except Exception:
        raise KitrefError(f"{where}: its values cannot be read") from None
    if template == "scalar":
        return None
    templates = [found for found in top.get_groups("lu_table_template") if found.args and _text(found.args[0]) == template]
    if len(templates) != 1:
        raise KitrefError(f"{where}: template {template!r} is defined {len(templates)} times, not once")
    variables = (_text(templates[0]["variable_1"]), _text(templates[0]["variable_2"]))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise KitrefError(f"{where}: template {template} indexes {variables}, not input_net_transition by "
                          "total_output_net_capacitance")
    try:
        slews = numpy.array(group.get_array("index_1") if group["index_1"] is not None else templates[0].get_array("index_1"),
                            dtype=float).ravel()
        loads = numpy.array(group.get_array("index_2") if group["index_2"] is not None else templates[0].get_array("index_2"),
                            dtype=float).ravel()
    except Exception:
        raise KitrefError(f"{where}: its indices cannot be read") from None
    if values.shape != (len(slews), len(loads)) or not numpy.all(numpy.isfinite(values)):
        raise KitrefError(f"{where}: {values.shape} values for {len(slews)} slews by {len(loads)} loads, or a value "
                          "that is not a number")
    if numpy.any(numpy.diff(slews) <= 0) or numpy.any(numpy.diff(loads) <= 0):
        raise KitrefError(f"{where}: its indices do not increase")
    time, capacitance = scales
    return slews * time, loads * capacitance, values * time


def arcs(top, cell, where):
    """The three-state arcs of a cell's PAD from OE_N, or None where the library holds no such cell."""
    found = [group for group in top.get_groups("cell") if group.args and _text(group.args[0]) == cell]
    if not found:
        return None
    if len(found) > 1:
        raise KitrefError(f"{where} holds cell {cell} {len(found)} times")
    pads = [pin for pin in found[0].get_groups("pin") if pin.args and _text(pin.args[0]) == PIN]
    if len(pads) != 1:
        raise KitrefError(f"{where}: cell {cell} has {len(pads)} pins {PIN}, not one")
    scales = _scales(top, where)
    result = []
    for group in pads[0].get_groups("timing"):
        if _text(group["related_pin"]) != RELATED:
            continue
        kind = family(group["timing_type"])
        if kind is None:
            continue
        when = _text(group["when"]) if group["when"] is not None else ""
        tables = {}
        for table in group.groups:
            if table.group_name in TABLES:
                tables[table.group_name] = _table(top, table, f"{where}: {cell} {_text(group['timing_type'])} {when} "
                                                               f"{table.group_name}", scales)
        result.append(Arc(kind, _text(group["timing_type"]), when, tables))
    return result


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Entry:
    kind: str
    when: str
    table: str
    slew: float           # s
    load: float           # F, total
    written: float        # s
    kit: float            # s

    @property
    def error_pct(self):
        return (self.written - self.kit) / self.kit * 100


@dataclasses.dataclass
class Comparison:
    """One corner of one cell. cell_absent: the written library holds no such cell (left out);
    kit_absent: the kit ships no library there; unpaired names what was not compared."""
    cell_absent: bool = False
    kit_absent: bool = False
    entries: list = dataclasses.field(default_factory=list)
    unpaired: list = dataclasses.field(default_factory=list)

    def errors(self, kind):
        return [entry.error_pct for entry in self.entries if entry.kind == kind]

    def median(self, kind="enable"):
        """Median of the absolute relative errors in percent, or None where nothing was compared."""
        found = self.errors(kind)
        return float(numpy.median(numpy.abs(found))) if found else None

    def record(self):
        return {"cell_absent": self.cell_absent, "kit_absent": self.kit_absent, "unpaired": list(self.unpaired),
                "entries": [dataclasses.asdict(entry) for entry in self.entries]}

    @classmethod
    def from_record(cls, record, where):
        try:
            return cls(bool(record["cell_absent"]), bool(record["kit_absent"]),
                       [Entry(**entry) for entry in record["entries"]], list(record["unpaired"]))
        except (KeyError, TypeError) as error:
            raise KitrefError(f"{where} is garbled: {error}") from None


def _inside(value, index):
    return index[0] * (1 - INDEX_SLACK) <= value <= index[-1] * (1 + INDEX_SLACK)


def compare(written, kit, cell, where="the written library", kit_where="the kit library"):
    """Comparison of a parsed written library with the parsed kit library (None where the kit
    ships none) for one cell."""
    written_arcs = arcs(written, cell, where)
    if written_arcs is None:
        return Comparison(cell_absent=True)
    if kit is None:
        return Comparison(kit_absent=True, unpaired=[f"{cell}: the kit ships no library at this corner"])
    kit_arcs = arcs(kit, cell, kit_where)
    if kit_arcs is None:
        return Comparison(kit_absent=True, unpaired=[f"{cell}: the kit library holds no such cell"])
    found = Comparison()
    for arc in written_arcs:
        key = (arc.kind, mode(arc.when))
        twins = [other for other in kit_arcs if (other.kind, mode(other.when)) == key]
        label = f"{arc.timing_type} when {arc.when}"
        if len(twins) > 1:
            raise KitrefError(f"{kit_where} has {len(twins)} {arc.kind} arcs for {arc.when}, so the twin is not one")
        if not twins:
            found.unpaired.append(f"{label}: the kit has no {arc.kind} arc from {RELATED} at these DM and SLOW levels")
            continue
        twin = twins[0]
        for name, table in arc.tables.items():
            kit_table = twin.tables.get(name)
            if table is None or kit_table is None:
                found.unpaired.append(f"{label} {name}: {'the kit' if kit_table is None else 'the written library'} "
                                      "has no table of it, or a scalar")
                continue
            kit_slews, kit_loads, kit_values = kit_table
            slews, loads, values = table
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    if _inside(slew, kit_slews) and _inside(load, kit_loads):
                        reference = tristate.interpolate(kit_slews, kit_loads, kit_values, slew, load)
                        if not reference > 0:
                            raise KitrefError(f"{kit_where}: {label} {name} is {reference:g} s at slew {slew:g} s, load "
                                              f"{load:g} F, so no relative error can be formed")
                        found.entries.append(Entry(arc.kind, arc.when, name, float(slew), float(load),
                                                   float(values[i, j]), reference))
    return found


def compare_files(written_path, kit_path, cell):
    """Comparison of a written library file with the kit's. A kit path that is None or names no
    file means the kit ships no library there; a kit file that cannot be read fails."""
    written = read(written_path)
    kit = None
    if kit_path is not None and Path(kit_path).is_file():
        kit = read(kit_path)
    return compare(written, kit, cell, str(written_path), str(kit_path))


def passes(median, netlist=NETLIST):
    """True where a corner's kit median lies within the bound of its netlist kind."""
    if netlist not in BOUND_PCT:
        raise KitrefError(f"no kit median bound is set for a {netlist} netlist")
    if median is None or not math.isfinite(median):
        raise KitrefError(f"kit median {median!r} cannot be judged")
    return median <= BOUND_PCT[netlist]


def worst(medians):
    """(median, corner) of the largest of {corner: median}."""
    if not medians:
        raise KitrefError("no corner holds a kit median")
    corner = max(medians, key=lambda name: medians[name])
    return medians[corner], corner


# ---------------------------------------------------------------------------
# histogram
# ---------------------------------------------------------------------------

def bin_labels():
    edges = numpy.arange(-SPAN_PCT, SPAN_PCT + BIN_PCT / 2, BIN_PCT)
    return ([f"below {-SPAN_PCT:g}"] + [f"{low:+g} to {high:+g}" for low, high in zip(edges[:-1], edges[1:])]
            + [f"above {SPAN_PCT:+g}"])


def histogram(errors):
    """Counts of signed errors in percent: below -50, 5 % bins from -50 to +50 (each holding its
    lower edge, the last its upper one too), above +50."""
    errors = numpy.asarray(errors, dtype=float)
    if not numpy.all(numpy.isfinite(errors)):
        raise KitrefError("an error that is not a number cannot be binned")
    edges = numpy.arange(-SPAN_PCT, SPAN_PCT + BIN_PCT / 2, BIN_PCT)
    inner, _ = numpy.histogram(errors[(errors >= -SPAN_PCT) & (errors <= SPAN_PCT)], bins=edges)
    return [int(numpy.sum(errors < -SPAN_PCT))] + [int(count) for count in inner] + [int(numpy.sum(errors > SPAN_PCT))]


# ---------------------------------------------------------------------------
# corners of a build
# ---------------------------------------------------------------------------

def record_path(build, cell):
    from . import cells

    return Path(build) / "lib" / f"{cells.short_name(cell)}.kitref.json"


def corner_results(build, cell, corner_names, kit_path):
    """{corner: (Comparison, read afresh)} for every corner. A written library that holds the
    cell is compared afresh with the kit's; one that holds none takes the comparison that the
    writer recorded before it left the cell out, or stays cell_absent where the writer left it
    out before any comparison. kit_path(corner) gives the kit's file or raises."""
    import json

    path = record_path(build, cell)
    recorded = {}
    if path.exists():
        try:
            recorded = json.loads(path.read_text())
        except ValueError:
            raise KitrefError(f"{path} is not JSON") from None
    found = {}
    for corner in corner_names:
        written = liberty.library_path(build, cell, corner)
        try:
            kit = kit_path(corner)
        except KitError:
            kit = None
        comparison = compare_files(written, kit, cell)
        fresh = not comparison.cell_absent
        if comparison.cell_absent:
            # a corner left out for want of tables was never compared, and says so
            if corner in recorded:
                comparison = Comparison.from_record(recorded[corner], f"{path} at {corner}")
            else:
                comparison.unpaired.append(f"{written} holds no {cell} and no comparison was made there, because the "
                                           "writer left the cell out before it")
        found[corner] = (comparison, fresh)
    return found
