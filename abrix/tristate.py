# ---------------------------------------------------------------------------
# tristate.py: OE_N to PAD three-state arcs, enable and disable
# ---------------------------------------------------------------------------
#
# Enable arcs (OE_N falling) start with PAD held at the other rail until the OE_N edge and are
# measured from OE_N at the input threshold to PAD at the output threshold, the transition
# between the slew thresholds. Disable arcs (OE_N rising) follow the kit header's definition:
# the pull resistor to the opposite rail, and the delay to PAD moving the z-state threshold's
# share of the swing away from its driven level. Their transition is taken between the slew
# thresholds of the move towards the pull's rail. Thresholds, derate, pull resistance and its
# unit come from the kit header (liberty.KitHeader).

import dataclasses

import numpy

from .jobs import Job

EDGE_AT = 1e-9            # OE_N edge starts here, after the operating point
HOLD_RELEASE = 10e-12     # the enable hold switch opens over this time from the OE_N edge

# CI sample grid, fixed in advance (design review W2): input slews in ns, total PAD-net loads in pF.
# The load columns sit where the full grid bends: closely at small loads, where the intrinsic
# delay and the PAD capacitance weigh most, and wider where delay and transition are near linear.
# The column at 20 pF was added because the enable fall transition bends between 12 and 30 pF, and
# the enable bench's point between at 21 pF missed there by 1.51 and 1.60 of the bound at tt and ss.
SAMPLE_SLEWS = (0.01, 0.5, 1.5)
SAMPLE_LOADS = (2.0, 5.0, 12.0, 20.0, 30.0, 60.0, 100.0)
# Full grid of the architecture, section "Three-state arcs": six slews by eight loads
FULL_SLEWS = (0.01, 0.1, 0.3, 0.6, 1.0, 1.5)
FULL_LOADS = (2.0, 5.0, 12.0, 30.0, 60.0, 100.0, 220.0, 500.0)
GRIDS = {"sample": (SAMPLE_SLEWS, SAMPLE_LOADS), "full": (FULL_SLEWS, FULL_LOADS)}

# time step rules. An enable run stops a while after its expected 80 % point and is stretched
# where PAD has not reached it; its maximum step is a share of its length within fixed bounds.
# A disable point takes two runs. The delay run stops soon after the release at a fine step,
# because PAD leaves its driven level by only the z-state threshold, and a coarse step there
# moved the delay by up to 7 % at tt. The transition run follows PAD through the pull resistor
# to its last slew threshold, about 1.6 RC after the release, at a step of a share of that RC.
ENABLE_STOP_BASE = 6e-9          # after the end of the OE_N ramp, before the load's share
ENABLE_STOP_PER_PF = 0.16e-9     # stop time added for each pF of total load
ENABLE_STEP_SHARE = 0.01
ENABLE_STEP_BOUNDS = (20e-12, 200e-12)
DISABLE_STOP_BASE = 4e-9         # to the z-state threshold, after the end of the OE_N ramp
DISABLE_STOP_RC = 1.8            # RC of the pull resistor and the total load, to the last slew threshold
DISABLE_STEP_RC = 0.04
DISABLE_STEP_BOUNDS = (20e-12, 4e-9)
DELAY_WINDOW = 3e-9              # a disable delay run, after the end of the OE_N ramp
DELAY_STEP = 40e-12
DEPARTED = 2.0                   # PAD at the end of a delay run, in z-state thresholds from its driven level
STRETCHES = (1, 2, 4, 8)         # stop times tried in turn while PAD has not reached its last threshold

ENABLE, DISABLE = "enable", "disable"


class NoArc(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    """One table pair of a timing group: kind enable or disable, edge rise or fall of PAD.

    For an enable arc the edge is the PAD's: rise from VSSIO to its driven high level. For a
    disable arc it is Liberty's: rise is 0 to Z (PAD driven low, released towards VDDIO
    through the pull resistor), fall is 1 to Z.
    """
    kind: str
    edge: str

    @property
    def name(self):
        return f"{self.kind}_{self.edge}"

    @property
    def rising(self):
        return self.edge == "rise"


def arcs(mode):
    """Arcs that a drive mode makes: an enable or disable edge needs the driver that holds PAD at
    the level the edge starts from (disable) or goes to (enable)."""
    found = []
    for kind in (ENABLE, DISABLE):
        for edge in ("rise", "fall"):
            # enable rise and disable fall need the pull-up; enable fall and disable rise the pull-down
            driver = mode.pullup if (kind == ENABLE) == (edge == "rise") else mode.pulldown
            if driver != "off":
                found.append(Arc(kind, edge))
    return tuple(found)


def timing_type(mode, kind):
    """Liberty timing_type of a drive mode's enable or disable group (architecture section 2.2)."""
    edges = {arc.edge for arc in arcs(mode) if arc.kind == kind}
    if not edges:
        raise NoArc(f"drive mode {mode.dm} makes no {kind} arc")
    base = f"three_state_{kind}"
    return base if len(edges) == 2 else f"{base}_{edges.pop()}"


def pad_capacitance(states, arc):
    """The PAD's own capacitance for an arc: that of the receiver state from which PAD moves,
    IN low for a rise and IN high for a fall (architecture section 4.5), in farads."""
    state = "low" if arc.rising else "high"
    if state not in states:
        raise NoArc(f"no receiver state IN {state} to take the PAD capacitance of {arc.name} from")
    return float(states[state]["c"])


def ramp_time(slew, header):
    """Full OE_N ramp in seconds of a table's input slew in ns: the slew is a library value, which
    times the derate spans the slew thresholds."""
    return slew * header.time_scale * header.slew_derate / header.slew_span


def parts(arc):
    """The runs of one point: one for an enable arc, a delay run and a transition run for a
    disable arc."""
    return ("",) if arc.kind == ENABLE else ("delay", "transition")


def window(arc, slew, load, header, stretch=1, part=""):
    """(stop time, maximum step) of a run, from the edge and the load in pF."""
    start = EDGE_AT + ramp_time(slew, header)
    if arc.kind == ENABLE:
        length = ENABLE_STOP_BASE + ENABLE_STOP_PER_PF * load
        low, high = ENABLE_STEP_BOUNDS
        return start + length * stretch, min(high, max(low, ENABLE_STEP_SHARE * length))
    if part not in parts(arc):
        raise NoArc(f"a disable point has no {part!r} run")
    if part == "delay":
        return start + DELAY_WINDOW * stretch, DELAY_STEP
    rc = header.pull_resistance(arc.rising) * load * header.capacitance_scale
    low, high = DISABLE_STEP_BOUNDS
    return start + (DISABLE_STOP_BASE + DISABLE_STOP_RC * rc) * stretch, min(high, max(low, DISABLE_STEP_RC * rc))


def job(configuration, corner, netlist, arc, slew, load, c_pad, header, stretch=1, step_scale=1.0, tag="", part=""):
    """One transistor-level run of an arc at input slew (ns) and total load (pF)."""
    if load * header.capacitance_scale <= c_pad:
        raise NoArc(f"the total load {load:g} pF is not above the PAD's own capacitance {c_pad * 1e12:.4g} pF")
    high_in, high_pad = corner.vccd, corner.vddio
    ramp = ramp_time(slew, header)
    stop, step = window(arc, slew, load, header, stretch, part)
    step *= step_scale
    if arc.kind == ENABLE:
        values = {"oe_from": high_in, "oe_to": 0.0, "out": high_in if arc.rising else 0.0,
                  "r_pull": 1e12, "v_pull": 0.0, "v_hold": 0.0 if arc.rising else high_pad, "hold": 1.0}
    else:
        values = {"oe_from": 0.0, "oe_to": high_in, "out": 0.0 if arc.rising else high_in,
                  "r_pull": header.pull_resistance(arc.rising), "v_pull": high_pad if arc.rising else 0.0,
                  "v_hold": 0.0, "hold": 0.0}
    values.update({"edge_at": EDGE_AT, "edge_end": EDGE_AT + ramp, "hold_end": EDGE_AT + HOLD_RELEASE,
                   "c_deck": load * header.capacitance_scale - c_pad, "step": step, "stop": stop, "max_step": step})
    label = f"arc_{configuration.name}_{corner.name}_{arc.name}_s{slew:g}_c{load:g}{'_' + part if part else ''}{tag}"
    return Job("tristate", corner, configuration, netlist, values, ("time", "v(pad)", "v(oe_n)"), label)


def spice_job(job, spice_header):
    """A job's deck with the models and temperature lines put in place by another header (the
    one that signoff gives a bench), as a DeckJob whose cache key follows its netlist."""
    from .jobs import DeckJob

    kept = [line for line in job.filled()[0].split("\n") if not line.startswith((".lib ", ".temp "))]
    text = "\n".join(kept[:1] + spice_header.strip().split("\n") + kept[1:])
    return DeckJob(text, job.label, job.vectors, (job.netlist,), dict(job.values))


def crossing(time, wave, level, rising, after):
    """First crossing of level in the given sense after `after`, linearly interpolated."""
    mask = time >= after
    time, wave = time[mask], wave[mask]
    above = wave >= level if rising else wave <= level
    if len(above) and above[0]:
        raise NoArc(f"the wave is already past {level:.4g} V when the measurement starts")
    hits = numpy.nonzero(above[1:] & ~above[:-1])[0]
    if not len(hits):
        raise NoArc(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    index = hits[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def departure(time, wave, level, rising, after, before):
    """The last crossing of level in the given sense between after and before: the time after
    which the wave stays past level until before. A glitch that crosses and comes back is not
    a departure."""
    mask = (time >= after) & (time <= before)
    time, wave = time[mask], wave[mask]
    above = wave >= level if rising else wave <= level
    if not len(above) or not above[-1]:
        raise NoArc(f"the wave is not past {level:.4g} V by the first slew threshold")
    hits = numpy.nonzero(above[1:] & ~above[:-1])[0]
    if not len(hits):
        raise NoArc(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    index = hits[-1]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def _vectors(time, pad, oe_n):
    try:
        time, pad, oe_n = (numpy.asarray(vector, dtype=float) for vector in (time, pad, oe_n))
    except (TypeError, ValueError):
        raise NoArc("a waveform is not a list of numbers") from None
    if (any(vector.ndim != 1 for vector in (time, pad, oe_n)) or len(time) < 3 or not len(time) == len(pad) == len(oe_n)
            or not all(numpy.all(numpy.isfinite(vector)) for vector in (time, pad, oe_n))):
        raise NoArc("waveform is empty, ragged or not finite")
    return time, pad, oe_n


def _driven(arc, corner, header, time, pad):
    """PAD's driven level before a disable edge, which must lie short of the first slew threshold."""
    driven = float(numpy.interp(EDGE_AT, time, pad))
    lower, upper = header.slew_thresholds(arc.rising)
    if arc.rising and driven > lower * corner.vddio or not arc.rising and driven < upper * corner.vddio:
        raise NoArc(f"the driven level {driven:.4g} V lies past the first slew threshold")
    return driven


def measure(arc, corner, header, time, pad, oe_n, part=""):
    """(delay, transition) in seconds of one run by the header's thresholds; a disable delay run
    gives (delay, None) and a disable transition run (None, transition)."""
    time, pad, oe_n = _vectors(time, pad, oe_n)
    swing = corner.vddio
    lower, upper = header.slew_thresholds(arc.rising)
    if arc.kind == ENABLE or part == "transition":
        if arc.kind == DISABLE:
            _driven(arc, corner, header, time, pad)
        low, high = (crossing(time, pad, share * swing, arc.rising, EDGE_AT) for share in (lower, upper))
        transition = abs(high - low) / header.slew_derate
        if arc.kind == DISABLE:
            return None, transition
    oe_rising = arc.kind == DISABLE
    t_in = crossing(time, oe_n, header.input_threshold(oe_rising) * corner.vccd, oe_rising, 0.0)
    if arc.kind == ENABLE:
        t_out = crossing(time, pad, header.output_threshold(arc.rising) * swing, arc.rising, EDGE_AT)
    elif part == "delay":
        # the move away from the driven level towards the pull's rail, from which PAD goes on to
        # DEPARTED thresholds by the end of the run without coming back
        driven = _driven(arc, corner, header, time, pad)
        step = header.zstate_share * swing
        if not (pad[-1] - driven if arc.rising else driven - pad[-1]) >= DEPARTED * step:
            raise NoArc(f"PAD is not {DEPARTED:g} z-state thresholds from its driven level by the end of the run")
        t_out = departure(time, pad, driven + step if arc.rising else driven - step, arc.rising, EDGE_AT, time[-1])
    else:
        raise NoArc(f"a disable point has no {part!r} run")
    delay = t_out - t_in
    if not delay > 0:
        raise NoArc(f"PAD crossed before OE_N did ({delay * 1e12:.3g} ps)")
    return (delay, transition) if arc.kind == ENABLE else (delay, None)


def short_of_last_threshold(arc, corner, header, time, pad, part=""):
    """Whether a run stopped before PAD reached the last level that the measurement needs."""
    pad = numpy.asarray(pad, dtype=float)
    time = numpy.asarray(time, dtype=float)
    if part == "delay":
        driven = float(numpy.interp(EDGE_AT, time, pad))
        step = DEPARTED * header.zstate_share * corner.vddio
        return not (pad[-1] - driven >= step if arc.rising else driven - pad[-1] >= step)
    lower, upper = header.slew_thresholds(arc.rising)
    last = (upper if arc.rising else lower) * corner.vddio
    after = time > EDGE_AT
    return not numpy.any(pad[after] >= last) if arc.rising else not numpy.any(pad[after] <= last)


@dataclasses.dataclass
class Table:
    """Delay and transition of one arc over slews (ns) by loads (pF), in seconds."""
    slews: tuple
    loads: tuple
    delay: numpy.ndarray
    transition: numpy.ndarray

    def record(self):
        return {"slews": list(self.slews), "loads": list(self.loads),
                "delay": self.delay.tolist(), "transition": self.transition.tolist()}

    @classmethod
    def from_record(cls, record):
        try:
            slews, loads = tuple(map(float, record["slews"])), tuple(map(float, record["loads"]))
            delay = numpy.array(record["delay"], dtype=float)
            transition = numpy.array(record["transition"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise NoArc(f"an arc table is garbled: {error}") from None
        for name, values in (("delay", delay), ("transition", transition)):
            if values.shape != (len(slews), len(loads)) or not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
                raise NoArc(f"an arc table's {name} is not {len(slews)} by {len(loads)} positive numbers")
        return cls(slews, loads, delay, transition)


def interpolate(table_slews, table_loads, values, slew, load):
    """Bilinear interpolation of a table at (slew, load), extrapolated linearly past the last
    interval, as Liberty's table lookup does."""
    slews, loads = numpy.asarray(table_slews, dtype=float), numpy.asarray(table_loads, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)) or len(slews) < 2 or len(loads) < 2:
        raise ValueError(f"a {values.shape} table does not fit {len(slews)} slews by {len(loads)} loads")
    if numpy.any(numpy.diff(slews) <= 0) or numpy.any(numpy.diff(loads) <= 0):
        raise ValueError("table indices must increase")
    i = int(numpy.clip(numpy.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(numpy.clip(numpy.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float(values[i, j] * (1 - x) * (1 - y) + values[i + 1, j] * x * (1 - y)
                 + values[i, j + 1] * (1 - x) * y + values[i + 1, j + 1] * x * y)


def error_ratio(table_value, direct, bound_pct=5.0, floor=2e-12):
    """Error of a table value against a direct run over max(bound_pct of the direct value, floor)."""
    if not direct > 0:
        raise ValueError(f"a direct value of {direct:g} s cannot be judged")
    return abs(table_value - direct) / max(bound_pct / 100 * direct, floor)


# ---------------------------------------------------------------------------
# the disable definition, checked at one point against the kit (design review R1)
# ---------------------------------------------------------------------------

DEFINITION_LOAD = 90.0            # pF: the kit's load index nearest this, and its last load
# The plain netlist has no wiring or pad metal and runs 20 % to 46 % faster than the kit's tables
# (architecture section 11), so the definition is held to the kit's delay within a factor of
# DEFINITION_FACTOR at the nearer load, and its rise from there to the last load within
# DEFINITION_RISE_SLACK of the kit's. A move of 10 % of the swing through the pull resistor
# misses both by far (+390 % at 90 pF, and 0.1 RC more a pF).
DEFINITION_FACTOR = 2.0
DEFINITION_RISE_SLACK = 0.5


def definition_loads(kit_loads):
    """(the kit load nearest DEFINITION_LOAD, the kit's last load) in pF."""
    loads = sorted(float(load) for load in kit_loads)
    if len(loads) < 2:
        raise NoArc("the kit's disable table has fewer than two loads")
    near = min(loads, key=lambda load: abs(load - DEFINITION_LOAD))
    if near == loads[-1]:
        raise NoArc(f"the kit's last load {loads[-1]:g} pF is the one nearest {DEFINITION_LOAD:g} pF")
    return near, loads[-1]


def definition_record(ours, kit):
    """The disable definition at two loads of one slew: ours and kit map each load in pF to a
    delay in seconds. The kit's disable delay is nearly flat with load. Ours must lie within a
    factor of DEFINITION_FACTOR of the kit's at the nearer load, and its rise to the last load
    (a ratio) within DEFINITION_RISE_SLACK of the kit's rise."""
    near, last = sorted(kit)
    if sorted(ours) != [near, last]:
        raise NoArc("the disable definition runs are not at the kit's two loads")
    for name, found in (("ours", ours), ("kit", kit)):
        if not all(value > 0 for value in found.values()):
            raise NoArc(f"a disable delay of {name} is not above zero")
    ratio, kit_ratio = ours[last] / ours[near], kit[last] / kit[near]
    factor = ours[near] / kit[near]
    passed = 1 / DEFINITION_FACTOR <= factor <= DEFINITION_FACTOR and abs(ratio - kit_ratio) <= DEFINITION_RISE_SLACK
    return {"loads_pf": [near, last], "delay": [ours[near], ours[last]], "kit_delay": [kit[near], kit[last]],
            "err_pct": [(ours[load] - kit[load]) / kit[load] * 100 for load in (near, last)],
            "ratio": ratio, "kit_ratio": kit_ratio, "passed": bool(passed)}


# ---------------------------------------------------------------------------
# step check: one point of each arc again at half the step
# ---------------------------------------------------------------------------

STEP_CHECK_PCT = 2.0


def step_point(slews, loads):
    """The grid point that the step check runs again: the fastest slew into the least load, where
    a fixed step is coarsest against the edge."""
    return min(slews), min(loads)


def step_points(slews, loads):
    """The grid points that the step check runs again: step_point, and the slowest slew into the
    middle load, where the OE_N ramp is longest."""
    ordered = sorted(loads)
    return [step_point(slews, loads), (max(slews), ordered[len(ordered) // 2])]


def step_record(final, second):
    """(delay, transition) of a grid run against a run at half the step, errors in percent."""
    errors = [abs(a - b) / b * 100 for a, b in zip(final, second)]
    return {"delay_err_pct": errors[0], "transition_err_pct": errors[1], "second": list(second),
            "passed": bool(max(errors) <= STEP_CHECK_PCT)}


# ---------------------------------------------------------------------------
# points no table used
# ---------------------------------------------------------------------------

def unseen_points(slews, loads):
    """Points off the grid in both axes: the middle of the first slew interval with the middle of
    a middle load interval, and the middle of the last interval in both."""
    if len(slews) < 2 or len(loads) < 2:
        raise NoArc("a grid of fewer than two slews or loads has no point between them")
    middle = (len(loads) - 1) // 2
    return [((slews[0] + slews[1]) / 2, (loads[middle] + loads[middle + 1]) / 2),
            ((slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2)]


def check_points(slews, loads):
    """The points that signoff's arcs check tries, for the project's own re-simulation: the
    fastest slew at every load column (its bends), the middle slew at every load column (its grid
    point, whose load differs by corner), and points between grid points in both axes. These are
    the middle of the first slew interval with the middle of every load interval, and the middle
    of the slew interval below the middle slew with the middle of the last load interval but one."""
    if len(slews) < 2 or len(loads) < 3:
        raise NoArc("a grid of fewer than two slews or three loads has no bend or point between")
    middle = len(slews) // 2
    points = [(slews[0], load) for load in loads]
    points += [(slews[middle], load) for load in loads]
    fastest = (slews[0] + slews[1]) / 2
    points += [(fastest, (low + high) / 2) for low, high in zip(loads[:-1], loads[1:])]
    inner = ((slews[middle - 1] + slews[middle]) / 2, (loads[-3] + loads[-2]) / 2)
    if inner not in points:
        points.append(inner)
    return points


# ---------------------------------------------------------------------------
# grid runs and their reduction
# ---------------------------------------------------------------------------

HALF = "half"


def grid_points(arcs, slews, loads):
    """(arc, slew, load, step scale, tag) of every grid run, and of each arc's run at half the
    step at step_point."""
    points = [(arc, slew, load, 1.0, "") for arc in arcs for slew in slews for load in loads]
    return points + [(arc, slew, load, 0.5, HALF) for arc in arcs for slew, load in step_points(slews, loads)]


def reduce(arcs, slews, loads, measured):
    """(tables, step checks, arcs that missed the step check) from measured, which maps
    (arc, slew, load, tag) to (delay, transition) in seconds. Each arc's step check is a list of
    one record for each of step_points."""
    tables, steps = {}, {}
    for arc in arcs:
        delay = numpy.array([[measured[(arc, slew, load, "")][0] for load in loads] for slew in slews])
        transition = numpy.array([[measured[(arc, slew, load, "")][1] for load in loads] for slew in slews])
        tables[arc.name] = Table(tuple(slews), tuple(loads), delay, transition).record()
        steps[arc.name] = []
        for point in step_points(slews, loads):
            record = step_record(measured[(arc, *point, "")], measured[(arc, *point, HALF)])
            record["point"] = list(point)
            steps[arc.name].append(record)
    missed = {name: max(max(record["delay_err_pct"], record["transition_err_pct"]) for record in records)
              for name, records in steps.items() if not all(record["passed"] for record in records)}
    return tables, steps, missed


def kit_definition(kit_table, time_scale):
    """(slew, {load: kit delay in seconds}) of the definition check from the kit's disable table
    (slews, loads, values in the library's units): its fastest slew at definition_loads."""
    slews, loads, values = kit_table
    row = int(numpy.argmin(slews))
    return float(slews[row]), {load: float(values[row][list(loads).index(load)]) * time_scale
                               for load in definition_loads(loads)}
