# ---------------------------------------------------------------------------
# paths.py: flip-flop to PAD paths, OpenSTA and ngspice
# ---------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from . import liberty, tristate
from .jobs import Job
from .tristate import ENABLE

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "pad_path.tcl"
CONSTRAINTS = ROOT / "sta" / "pad_path.sdc"

# Board capacitances in pF, each placed on PAD beside the pad's own capacitance. Two lie between
# the sample grid's loads (8.6 and 80.6 pF total, in its second and last intervals) and one past
# its last load, where OpenSTA extrapolates.
BOARD_LOADS = (8.0, 80.0, 150.0)

# deck timing
FIRST_AT = 1e-9                  # clock edge that loads the starting level
CLOCK_HIGH = 2e-9
DATA_AT = 4e-9                   # data moves to the measured level
ENABLE_EDGE_AT = 10e-9           # measured edge of an enable run
HOLD_AFTER_FIRST = 8e-9          # a disable run's hold opens this long after the first edge
HOLD_RELEASE = tristate.HOLD_RELEASE
PATH_LEAD = 1e-9                 # clock to OE_N, added to the arc windows

# A disable run must find PAD settled at its driven level before the measured edge, because the
# delay ends where PAD moves 0.1 % of the swing from there. After the hold opens, PAD moves from
# the rail to the level that the driver holds against the pull, with the driver's resistance
# and the whole PAD-net capacitance.
SETTLE_BASE = 5e-9
SETTLE_PER_PF = 0.3e-9
DRIFT_WINDOW = 2e-9              # PAD's drift is read over this time before the measured edge
DRIFT_SHARE = 0.1                # of the z-state threshold
STATE_SHARE = 0.1                # Q and OE_N within this share of VCCD from their rail

VECTORS = ("time", "v(pad)", "v(oe_n)", "v(q)", "v(clock)")
STA_SECONDS = 300
SDF_PCT = 1.0


class PathError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# standard cell header
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CellThresholds:
    """Thresholds of the standard cell library's header, in shares of VCCD, and its time unit."""
    input_threshold: float
    slew_lower: float
    slew_upper: float
    slew_derate: float
    time_scale: float


_ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*\"?([^\";]+?)\"?\s*;", re.M)


def cell_thresholds(path):
    """The rising thresholds of a standard cell Liberty, read from the text ahead of its first cell."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"standard cell Liberty {path} is missing")
    with open(path) as handle:
        text = ""
        for line in handle:
            if re.match(r"^\s*cell\s*\(", line):
                break
            text += line
    found = dict(_ATTRIBUTE.findall(text))
    names = ("input_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_derate_from_library", "time_unit")
    missing = [name for name in names if name not in found]
    if missing:
        raise PathError(f"{path}: the header has no {', '.join(missing)}")
    try:
        shares = [float(found[name]) / 100 for name in names[:3]]
        derate = float(found["slew_derate_from_library"])
    except ValueError:
        raise PathError(f"{path}: a threshold or the slew derate is not a number") from None
    units = {"1ns": 1e-9, "1ps": 1e-12}
    if found["time_unit"] not in units:
        raise PathError(f"{path}: time_unit {found['time_unit']!r} is not 1ns or 1ps")
    thresholds = CellThresholds(*shares, derate, units[found["time_unit"]])
    if not (0 < thresholds.slew_lower < thresholds.input_threshold < thresholds.slew_upper < 1 and 0 < derate <= 1):
        raise PathError(f"{path}: thresholds {shares} and derate {derate:g} are out of order")
    return thresholds


def clock_slew(path=CONSTRAINTS):
    """The clock transition of the constraints, in the library's time unit."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"constraints {path} are missing")
    found = re.findall(r"^\s*set_clock_transition\s+(\S+)\s+\[get_clocks clock\]\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise PathError(f"{path} sets the clock transition {len(found)} times, not once")
    try:
        slew = float(found[0])
    except ValueError:
        raise PathError(f"{path}: clock transition {found[0]!r} is not a number") from None
    if not slew > 0:
        raise PathError(f"{path}: clock transition {slew:g} is not above zero")
    return slew


def clock_ramp(slew, thresholds):
    """Full clock ramp in seconds of a transition in library units."""
    return slew * thresholds.time_scale * thresholds.slew_derate / (thresholds.slew_upper - thresholds.slew_lower)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def edge_at(arc, board):
    """Time of the measured clock edge, after the starting level is set and PAD has settled."""
    if arc.kind == ENABLE:
        return ENABLE_EDGE_AT
    return FIRST_AT + HOLD_AFTER_FIRST + SETTLE_BASE + SETTLE_PER_PF * board


def job(configuration, corner, netlist, arc, board, header, thresholds, cell_spice, slew):
    """One run of the path at a board capacitance in pF, the clock transition slew in the
    standard cell library's unit."""
    if not board > 0:
        raise PathError(f"a board capacitance of {board:g} pF is not above zero")
    high = corner.vccd
    ramp = clock_ramp(slew, thresholds)
    start = edge_at(arc, board)
    values = {"cell_spice": str(cell_spice), "vccd_level": high,
              "first_at": FIRST_AT, "first_end": FIRST_AT + ramp,
              "fall_at": FIRST_AT + CLOCK_HIGH, "fall_end": FIRST_AT + CLOCK_HIGH + ramp,
              "edge_at": start, "edge_end": start + ramp,
              "data_at": DATA_AT, "data_end": DATA_AT + ramp,
              "c_board": board * header.capacitance_scale}
    if arc.kind == ENABLE:
        length = tristate.ENABLE_STOP_BASE + tristate.ENABLE_STOP_PER_PF * board
        low, top = tristate.ENABLE_STEP_BOUNDS
        step = min(top, max(low, tristate.ENABLE_STEP_SHARE * length))
        values.update({"data_from": high, "data_to": 0.0, "out": high if arc.rising else 0.0,
                       "r_pull": 1e12, "v_pull": 0.0, "v_hold": 0.0 if arc.rising else corner.vddio,
                       "hold_end": start, "hold_off": start + HOLD_RELEASE,
                       "stop": start + ramp + PATH_LEAD + 1.5 * length})
    else:
        step = tristate.DELAY_STEP
        values.update({"data_from": 0.0, "data_to": high, "out": 0.0 if arc.rising else high,
                       "r_pull": header.pull_resistance(arc.rising), "v_pull": corner.vddio if arc.rising else 0.0,
                       "v_hold": 0.0 if arc.rising else corner.vddio,
                       "hold_end": FIRST_AT + HOLD_AFTER_FIRST, "hold_off": FIRST_AT + HOLD_AFTER_FIRST + HOLD_RELEASE,
                       "stop": start + ramp + PATH_LEAD + tristate.DELAY_WINDOW})
    values.update({"step": step / 2, "max_step": step})
    label = f"path_{configuration.name}_{corner.name}_{arc.name}_c{board:g}"
    return Job("path", corner, configuration, netlist, values, VECTORS, label)


def _vectors(vectors):
    try:
        found = [numpy.asarray(vectors[name], dtype=float) for name in VECTORS]
    except KeyError as missing:
        raise PathError(f"the run saved no {missing}") from None
    except (TypeError, ValueError):
        raise PathError("a waveform is not a list of numbers") from None
    time = found[0]
    if (any(vector.ndim != 1 or len(vector) != len(time) for vector in found) or len(time) < 3
            or not all(numpy.all(numpy.isfinite(vector)) for vector in found)):
        raise PathError("a waveform is empty, ragged or not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise PathError("the time vector does not increase")
    return found


def _at_level(name, wave, time, when, level, swing, where):
    value = float(numpy.interp(when, time, wave))
    if abs(value - level) > STATE_SHARE * swing:
        raise PathError(f"{name} is at {value:.4g} V {where}, not within {STATE_SHARE * 100:g} % of VCCD from "
                        f"{level:.4g} V")
    return value


def measure(arc, corner, header, thresholds, start, vectors):
    """(clock to PAD, clock to OE_N) in seconds of one run whose measured clock edge starts at
    start. The flip-flop must hold the starting level before the edge and the other level at the
    end. The arrival ends at the library's output threshold for an enable edge and at the
    departure from the driven level for a disable edge."""
    time, pad, oe_n, q, clock = _vectors(vectors)
    if not time[0] <= start < time[-1]:
        raise PathError(f"the run does not reach the measured edge at {start * 1e9:.4g} ns")
    high = corner.vccd
    enable = arc.kind == ENABLE
    before, after = (high, 0.0) if enable else (0.0, high)
    for name, wave in (("Q", q), ("OE_N", oe_n)):
        _at_level(name, wave, time, start, before, high, "before the measured edge")
        _at_level(name, wave, time, time[-1], after, high, "at the end of the run")

    try:
        t_clock = tristate.crossing(time, clock, thresholds.input_threshold * high, True, start)
        t_oe = tristate.crossing(time, oe_n, header.input_threshold(not enable) * high, not enable, start)
        swing = corner.vddio
        if enable:
            t_pad = tristate.crossing(time, pad, header.output_threshold(arc.rising) * swing, arc.rising, start)
        else:
            t_pad = _departure(arc, header, swing, start, time, pad)
    except tristate.NoArc as error:
        raise PathError(str(error)) from None
    if not t_pad > t_oe > t_clock:
        raise PathError(f"the crossings are out of order: clock {t_clock * 1e9:.4g} ns, OE_N {t_oe * 1e9:.4g} ns, "
                        f"PAD {t_pad * 1e9:.4g} ns")
    return t_pad - t_clock, t_oe - t_clock


def _departure(arc, header, swing, start, time, pad):
    """The time after which PAD stays a z-state threshold away from its level at start."""
    driven = float(numpy.interp(start, time, pad))
    lower, upper = header.slew_thresholds(arc.rising)
    if arc.rising and driven > lower * swing or not arc.rising and driven < upper * swing:
        raise PathError(f"the driven level {driven:.4g} V lies past the first slew threshold")
    step = header.zstate_share * swing
    drift = driven - float(numpy.interp(start - DRIFT_WINDOW, time, pad))
    if abs(drift) > DRIFT_SHARE * step:
        raise PathError(f"PAD moved {drift * 1e3:.4g} mV in the {DRIFT_WINDOW * 1e9:g} ns before the measured edge, "
                        f"more than {DRIFT_SHARE * 100:g} % of the z-state threshold, so it had not settled")
    if not (pad[-1] - driven if arc.rising else driven - pad[-1]) >= tristate.DEPARTED * step:
        raise PathError(f"PAD is not {tristate.DEPARTED:g} z-state thresholds from its driven level by the end of the run")
    return tristate.departure(time, pad, driven + step if arc.rising else driven - step, arc.rising, start, time[-1])


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Timed:
    """OpenSTA's view of the path at each board capacitance in pF. arrivals[(board, arc name)] is
    (clock to PAD, clock to OE_N, OE_N slew) in OpenSTA's time unit, time_scale seconds, or None
    where OpenSTA times no path; annotated holds the same after the SDF is read back."""
    time_scale: float
    nets: dict
    arrivals: dict
    annotated: dict
    sdf: dict
    unannotated: dict


_LINE = re.compile(r"^(units|net|arrival|annotated|sdf|unannotated)\s+(.*)$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"OpenSTA printed {text!r} for {what}, not a number") from None
    if not math.isfinite(value):
        raise PathError(f"OpenSTA printed {text!r} for {what}")
    return value


def parse_sta(text, loads, arcs):
    """Timed from the lines that sta/pad_path.tcl prints. Every arc of arcs must be timed at every
    load, and no other arc may be."""
    nets, arrivals, annotated, sdf, unannotated, units = {}, {}, {}, {}, {}, []
    loads = [float(load) for load in loads]
    for line in text.splitlines():
        found = _LINE.match(line.strip())
        if not found:
            continue
        kind, words = found[1], found[2].split()
        try:
            if kind == "units":
                units.append((_number(words[0], "the time unit"), _number(words[1], "the capacitance unit")))
                continue
            board = _number(words[0], f"a board capacitance in {line!r}")
            if kind == "net":
                nets[board] = (_number(words[1], "the PAD net"), _number(words[2], "the PAD net"))
            elif kind == "sdf":
                sdf[board] = Path(words[1])
            elif kind == "unannotated":
                unannotated.setdefault(board, []).append((words[1], words[2]))
            else:
                out, name = int(words[1]), f"{words[2]}_{words[3]}"
                values = None if words[4] == "none" else (_number(words[4], line), _number(words[5], line),
                                                          _number(words[6], line))
                if words[4] == "none" and len(words) != 5 or words[4] != "none" and len(words) != 7:
                    raise PathError(f"OpenSTA printed a garbled line {line!r}")
                (arrivals if kind == "arrival" else annotated)[(board, name)] = values
                if out not in (0, 1):
                    raise PathError(f"OUT is tied to {out} in {line!r}")
        except (IndexError, ValueError):
            raise PathError(f"OpenSTA printed a garbled line {line!r}") from None
    if len(units) != 1:
        raise PathError(f"OpenSTA printed its units {len(units)} times, not once")
    time_scale, capacitance_scale = (float(f"{value:.6g}") for value in units[0])
    if capacitance_scale != 1e-12 or time_scale not in (1e-9, 1e-12):
        raise PathError(f"OpenSTA's units are {time_scale:g} s and {capacitance_scale:g} F, not 1 ns or 1 ps and 1 pF, "
                        f"so the board capacitances would be misread")
    names = {arc.name for arc in arcs}
    for board in loads:
        if board not in nets or board not in sdf:
            raise PathError(f"OpenSTA printed no PAD net or SDF at {board:g} pF")
        for table in (arrivals, annotated):
            for name in ("enable_rise", "enable_fall", "disable_rise", "disable_fall"):
                if (board, name) not in table:
                    raise PathError(f"OpenSTA printed no {name} at {board:g} pF")
                if (table[(board, name)] is None) == (name in names):
                    raise PathError(f"OpenSTA {'times no' if name in names else 'times a'} {name} path at {board:g} pF, "
                                    f"which the drive mode {'makes' if name in names else 'does not make'}")
    if set(nets) != set(loads):
        raise PathError(f"OpenSTA timed the loads {sorted(nets)}, not {loads}")
    return Timed(time_scale, nets, arrivals, annotated, sdf, unannotated)


def sta_tool():
    found = shutil.which("sta")
    if found is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    return found


def run_sta(library, cell_library, configuration, loads, folder, script=SCRIPT):
    """Timed of the path, from OpenSTA reading the pad library and the standard cell library, with
    the SDF of each load written to folder and read back."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"ABRIX_LIBERTY": str(Path(library).resolve()), "ABRIX_CELL_LIBERTY": str(Path(cell_library).resolve()),
                "ABRIX_LOADS": " ".join(f"{load:g}" for load in loads), "ABRIX_SDF_DIR": str(folder),
                "ABRIX_DM": configuration.dm, "ABRIX_SLOW": str(configuration.slow)}
    command = [sta_tool(), "-no_init", "-no_splash", "-exit", str(script)]
    try:
        done = subprocess.run(command, env={**os.environ, **settings}, capture_output=True, text=True,
                              timeout=STA_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA did not finish {script.name} within {STA_SECONDS} s") from None
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    messages = re.findall(r"^(?:Warning|Error)\b.*$", log, re.M)
    if done.returncode != 0 or messages:
        raise PathError(f"OpenSTA on {library} exited {done.returncode}: {(messages or [log[-300:]])[0]}")
    return parse_sta(done.stdout, loads, tristate.arcs(configuration.mode))


# ---------------------------------------------------------------------------
# SDF
# ---------------------------------------------------------------------------

_CELL = re.compile(r"\(CELL\s+\(CELLTYPE\s+\"([^\"]+)\"\)\s+\(INSTANCE\s*([^)\s]*)\s*\)(.*?)(?=\(CELL\s|\Z)", re.S)
_IOPATH = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)")


def _triple(text):
    """(min, typ, max) of an SDF value, each None where left empty."""
    text = text.strip()
    if not text:
        return None
    parts = text.split(":")
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3:
        raise PathError(f"SDF value ({text}) is not one number or a triple")
    try:
        return tuple(float(part) if part.strip() else None for part in parts)
    except ValueError:
        raise PathError(f"SDF value ({text}) holds a word that is not a number") from None


def read_sdf(path):
    """{instance: {(from, to): [triple, ...]}} of the IOPATH entries of an SDF file, and its time
    scale in seconds."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"SDF {path} is missing")
    text = path.read_text()
    if not text.lstrip().startswith("(DELAYFILE") or text.count("(") != text.count(")"):
        raise PathError(f"{path} is not a whole SDF file")
    scale = re.search(r"\(TIMESCALE\s+(1|10|100)\s*(ns|ps)\s*\)", text)
    if not scale:
        raise PathError(f"{path} has no TIMESCALE of ns or ps")
    found = {}
    for _, instance, body in _CELL.findall(text):
        for source, sink, values in _IOPATH.findall(body):
            found.setdefault(instance, {})[(source, sink)] = [_triple(value) for value in re.findall(r"\(([^()]*)\)", values)]
    seconds = float(scale[1]) * {"ns": 1e-9, "ps": 1e-12}[scale[2]]
    return found, seconds


def pad_entries(path, instance="pad"):
    """{"rise": seconds or None, "fall": ...} of the pad's OE_N to PAD IOPATH, the largest value of
    each triple. An edge that OpenSTA leaves empty, as in "() (fall)", is None."""
    found, seconds = read_sdf(path)
    entry = found.get(instance, {}).get(("OE_N", "PAD"))
    if entry is None:
        raise PathError(f"{path} has no IOPATH OE_N PAD for instance {instance}")
    if len(entry) == 1:
        entry = entry * 2
    if len(entry) != 2:
        raise PathError(f"{path}: the pad's IOPATH holds {len(entry)} values, not a rise and a fall")
    values = {}
    for edge, value in zip(("rise", "fall"), entry):
        if value is not None and value[2] is None:
            raise PathError(f"{path}: the pad's IOPATH {edge} has no largest value")
        values[edge] = None if value is None else value[2] * seconds
    return values


def sdf_errors(path, top, cell, configuration, board, slew):
    """{edge: error in percent} of the pad's SDF entries against the written enable tables
    interpolated at the OE_N slew (library units) and the board capacitance (pF) plus PAD's own.
    Every enable edge of the drive mode must have its entry, and no other edge may."""
    unit = liberty.capacitance_unit(top)
    time_unit = liberty.time_unit(top)
    pin = top.one("cell", cell).one("pin", "PAD")
    timing_type = tristate.timing_type(configuration.mode, ENABLE)
    edges = {arc.edge for arc in tristate.arcs(configuration.mode) if arc.kind == ENABLE}
    errors = {}
    for edge, value in pad_entries(path).items():
        if (value is None) == (edge in edges):
            raise PathError(f"{path}: the pad's IOPATH {'lacks' if edge in edges else 'holds'} the enable {edge} "
                            f"of DM = {configuration.dm}")
        if value is None:
            continue
        table = liberty.arc_table(top, cell, configuration, timing_type, f"cell_{edge}")
        total = board * 1e-12 / unit + pin.number(f"{edge}_capacitance")
        expected = tristate.interpolate(*table, slew, total) * time_unit
        errors[edge] = (value - expected) / expected * 100
    return errors


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def error_pct(sta, spice):
    """OpenSTA's arrival against ngspice's, in percent of ngspice's."""
    if not spice > 0 or not math.isfinite(sta):
        raise PathError(f"an arrival of {spice:g} s from ngspice or {sta:g} s from OpenSTA cannot be judged")
    return (sta - spice) / spice * 100


def worst(errors):
    """(error in percent, key) of the largest magnitude over a mapping of keys to signed errors."""
    if not errors:
        raise PathError("no path was judged")
    key = max(errors, key=lambda name: abs(errors[name]))
    return errors[key], key
