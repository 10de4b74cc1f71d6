# ---------------------------------------------------------------------------
# vt.py: V-t waveforms into R_load and the IBIS [Ramp]
# ---------------------------------------------------------------------------

import dataclasses

import numpy

from . import rows
from .jobs import Job, edge_window

EDGE_AT = 1e-9           # OUT edge, after the operating point settles
OUT_SLEW = 10e-12        # OUT 0 to 100 %
PILOT_STOP = 80e-9
PILOT_STEP = 400e-12
STEP_SLACK = 1.5         # a final run's step may exceed its own edge's step by this before it runs again
# A few final runs of DM = 011 stop with "timestep too small" on nets of the analog mux logic
# just after the OUT edge, while the pilot passes. Such a run is tried once more at a finer step.
RETRY_STEP_SCALE = 0.7
# A final run's maximum step is 1/100 of its transition, and never more than MAX_STEP. The strong
# driver's gate is pulled by the predriver's bias pulse in the first few ns after the OUT edge,
# and a coarser step misplaces the end of that pulse, which sets the level of the slow tail on
# which some 80 % points lie (step ladder study in reports/review_runs.md).
STEP_FRACTION = 0.01
MAX_STEP = 25e-12


# Load fixtures: R to the terminal, C from PAD to VSSIO
LOADS = {
    "50ohm": (50.0, 0.0),
    "1k10pf": (1000.0, 10e-12),
}
SETTLED_SHARE = 0.01     # of the swing, from the level the edge ends at
SETTLE_MARGIN = 1.1      # on the time the pilot took to come within half of SETTLED_SHARE
STRETCHES = (1, 2, 4, 8)  # stop times tried in turn while PAD has not settled

# Step check: every final run is run again at half its step. Where dt or the 20, 50 or 80 % time
# moves by more than STEP_CHECK_PCT, the finer run is kept and checked in turn, at most
# STEP_REFINEMENTS times, and a model still missing is left out.
STEP_CHECK_PCT = 2.0
STEP_REFINEMENTS = 2


@dataclasses.dataclass(frozen=True)
class Fixture:
    terminal: str        # "vssio" or "vddio"
    edge: str            # "rise" or "fall"
    load: str = "50ohm"

    @property
    def name(self):
        return f"{self.load}_{self.terminal}_{self.edge}"

    @property
    def r_load(self):
        return LOADS[self.load][0]

    @property
    def c_load(self):
        return LOADS[self.load][1]

    def other(self):
        return Fixture(self.terminal, "fall" if self.edge == "rise" else "rise", self.load)


FIXTURES = tuple(Fixture(terminal, edge, load) for load in LOADS for terminal in ("vssio", "vddio")
                 for edge in ("rise", "fall"))


def applicable(mode, fixture):
    """A fixture's two edges exist where a driver pulls PAD away from the fixture's terminal."""
    return (mode.pullup if fixture.terminal == "vssio" else mode.pulldown) != "off"


def fixtures(mode):
    return tuple(fixture for fixture in FIXTURES if applicable(mode, fixture))


def ramp_fixtures(mode):
    """Fixtures of [Ramp]: the rise into 50 ohm to VSSIO and the fall into 50 ohm to VDDIO, or
    both edges into the one load an open-drain or open-source mode can move."""
    rise, fall = Fixture("vssio", "rise"), Fixture("vddio", "fall")
    if not applicable(mode, rise):
        rise = Fixture("vddio", "rise")
    if not applicable(mode, fall):
        fall = Fixture("vssio", "fall")
    return rise, fall


@dataclasses.dataclass(frozen=True)
class Edge:
    start: float         # settled PAD level before the edge
    end: float           # settled PAD level after it
    t20: float
    t50: float
    t80: float

    @property
    def swing(self):
        return self.end - self.start

    @property
    def dv(self):
        return 0.6 * abs(self.swing)

    @property
    def dt(self):
        return self.t80 - self.t20

    @property
    def delay(self):
        return self.t50 - EDGE_AT


class NoEdge(ValueError):
    pass


class StepTooCoarse(NoEdge):
    """A final run whose maximum step was set from a pilot that overstated the transition."""

    def __init__(self, message, edge):
        super().__init__(message)
        self.edge = edge


def job(configuration, corner, netlist, fixture, stop, max_step, label_tail=""):
    rising = fixture.edge == "rise"
    values = {"oe_n": 0.0, "r_load": fixture.r_load, "c_load": fixture.c_load, "v_term": 0.0 if fixture.terminal == "vssio" else corner.vddio,
              "out_from": 0.0 if rising else corner.vccd, "out_to": corner.vccd if rising else 0.0,
              "edge_at": EDGE_AT, "out_slew": OUT_SLEW, "step": max_step, "stop": stop, "max_step": max_step}
    return Job("vt", corner, configuration, netlist, values, ("time", "v(pad)"),
               f"vt_{configuration.name}_{corner.name}_{fixture.name}{label_tail}")


def pilot_job(configuration, corner, netlist, fixture, stretch=1):
    # SLOW = 1 edges at ss do not reach 80 % within the SLOW = 0 pilot's 80 ns
    scale = 2 if configuration.slow else 1
    return job(configuration, corner, netlist, fixture, PILOT_STOP * scale * stretch, PILOT_STEP * scale,
               "_pilot" + (f"_x{stretch}" if stretch > 1 else ""))


def pilot_jobs(configuration, corner, netlist):
    return [pilot_job(configuration, corner, netlist, fixture) for fixture in fixtures(configuration.mode)]


def final_step(transition):
    """Maximum step of a final run for an edge of the given transition (20 % to 80 % time / 0.6)."""
    return min(STEP_FRACTION * transition, MAX_STEP)


def final_job(configuration, corner, netlist, fixture, pilot_edge, scale=1.0, stretch=1, settle=0.0):
    """The run kept for the tables: it stops three transitions after the pilot's 50 % point, or
    later where the pilot settled later, at final_step of the transition times scale a step."""
    transition = pilot_edge.dt / 0.6
    stop, _ = edge_window(pilot_edge.t50, transition, STEP_FRACTION)
    stop = max(stop, settle * SETTLE_MARGIN)
    return job(configuration, corner, netlist, fixture, stop * stretch, final_step(transition) * scale,
               f"_final{'_x' + str(stretch) if stretch > 1 else ''}")


def check_settled(time, wave, edge):
    """A run must end within SETTLED_SHARE of the swing of the level its edge ends at."""
    off = unsettled(time, wave, edge)
    if off > SETTLED_SHARE:
        raise NoEdge(f"PAD ends {off * 100:.2g} % of the swing from its level, more than {SETTLED_SHARE * 100:g} %")


def check_step(time, edge):
    """The longest step of a final run must stay within STEP_SLACK of the step its own edge gives."""
    own = final_step(edge.dt / 0.6)
    longest = float(numpy.max(numpy.diff(time)))
    if longest > own * STEP_SLACK:
        raise StepTooCoarse(f"its longest step {longest * 1e12:.3g} ps is over {STEP_SLACK:g} times the step of its own "
                            f"edge ({own * 1e12:.3g} ps)", edge)


def settle_time(time, wave, edge, share=SETTLED_SHARE / 2):
    """Time after which PAD stays within a share of the swing of the level its edge ends at, or
    the end of the run where it never does."""
    away = numpy.nonzero(abs(wave - edge.end) > share * abs(edge.swing))[0]
    if not len(away):
        return float(time[0])
    return float(time[min(away[-1] + 1, len(time) - 1)])


def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` that the wave crosses level in the given sense, linearly interpolated."""
    mask = time >= after
    time, wave = time[mask], wave[mask]
    above = wave >= level if rising else wave <= level
    hits = numpy.nonzero(above[1:] & ~above[:-1])[0]
    if not len(hits):
        raise NoEdge(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    index = hits[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def measure(time, wave, edge, start, end):
    """20, 50 and 80 % crossings of one PAD edge between the settled levels start and end."""
    if len(time) < 3 or len(time) != len(wave) or numpy.any(~numpy.isfinite(wave)):
        raise ValueError("waveform is empty, ragged or not finite")
    rising = edge == "rise"
    if (end - start > 0) != rising or abs(end - start) < 1e-3:
        raise NoEdge(f"levels {start:.4g} V to {end:.4g} V make no {edge} edge")
    points = [crossing(time, wave, start + share * (end - start), rising, EDGE_AT) for share in (0.2, 0.5, 0.8)]
    return Edge(start, end, *points)


def levels(results_by_fixture):
    """Settled PAD levels of each fixture: the operating point before each of its two edges."""
    found = {}
    for fixture, result in results_by_fixture.items():
        if fixture.edge != "rise":
            continue
        fall = results_by_fixture[fixture.other()]
        low = float(numpy.interp(EDGE_AT, result.vectors["time"], result.vectors["v(pad)"]))
        high = float(numpy.interp(EDGE_AT, fall.vectors["time"], fall.vectors["v(pad)"]))
        found[fixture], found[fixture.other()] = (low, high), (high, low)
    return found


def unsettled(time, wave, edge):
    """How far the end of a run is from the level its edge ends at, as a share of the swing."""
    return abs(wave[-1] - edge.end) / abs(edge.swing)


def step_record(final, second, scale, refinements):
    """A final run's edge against a run at half its step: dt and the 20, 50 and 80 % times (from the
    OUT edge) in percent, the step scale of the final run kept and whether all lie within
    STEP_CHECK_PCT."""
    finals, seconds = {"dt": final.dt, **edge_times(final)}, {"dt": second.dt, **edge_times(second)}
    if not all(value > 0 for value in seconds.values()):
        raise ValueError("the run at half the step has no transition or no time after the OUT edge ("
                         + ", ".join(f"{name} {value:g} s" for name, value in seconds.items()) + ")")
    errors = {f"{name}_err_pct": abs(finals[name] - seconds[name]) / seconds[name] * 100 for name in seconds}
    return {"step_scale": scale, "refinements": refinements, **errors, "second": seconds,
            "passed": bool(max(errors.values()) <= STEP_CHECK_PCT)}


def ramp(edges, mode):
    """[Ramp] of one corner from the edges of ramp_fixtures."""
    rise, fall = (edges[fixture] for fixture in ramp_fixtures(mode))
    return {"dv_rise": rise.dv, "dt_rise": rise.dt, "dv_fall": fall.dv, "dt_fall": fall.dt}


# ---------------------------------------------------------------------------
# waveform tables
# ---------------------------------------------------------------------------

WAVEFORM_POINTS = 1000
WAVEFORM_SHARE = 0.002   # of each column's swing, first try; doubled until the points fit


def from_edge(time, wave):
    """The waveform from the OUT edge on, with time counted from it."""
    keep = time > EDGE_AT
    start = float(numpy.interp(EDGE_AT, time, wave))
    return numpy.concatenate([[0.0], time[keep] - EDGE_AT]), numpy.concatenate([[start], wave[keep]])


def waveform_table(columns, limit=WAVEFORM_POINTS, share=WAVEFORM_SHARE, tries=6):
    """One time axis for the typ, min and max waveforms of a fixture and the PAD voltage of each on it.

    columns holds (time, wave) of each column from the OUT edge on. A column that ends before the
    others holds its last, settled value. Times are placed where the line between them stays within
    a share of every column's swing, and the share is doubled until at most limit points remain.
    Returns (time, {column: volts}, share used).
    """
    # in picoseconds, so that rows.place keeps femtosecond steps apart
    candidates = numpy.unique(numpy.round(numpy.concatenate([time for time, _ in columns.values()]) * 1e12, 3))
    values = {column: numpy.interp(candidates, time * 1e12, wave) for column, (time, wave) in columns.items()}
    for _ in range(tries):
        tolerance = {column: share * max(abs(wave[-1] - wave[0]), 1e-6) for column, wave in values.items()}
        chosen = rows.place([(candidates, values[column], numpy.full(len(candidates), tolerance[column]))
                             for column in values], fast=True)
        if len(chosen) <= limit:
            index = numpy.searchsorted(candidates, chosen)
            return chosen * 1e-12, {column: wave[index] for column, wave in values.items()}, share
        share *= 2
    raise ValueError(f"a waveform needs {len(chosen)} points at {share / 2 * 100:g} % of its swing, "
                     f"more than the {limit} IBIS allows")


# ---------------------------------------------------------------------------
# written edges against direct runs
# ---------------------------------------------------------------------------

# The ramp bench runs each 50 ohm edge at these maximum steps in turn, independent of the stage's
# step, until the finer of two runs moves no figure by more than DIRECT_CONVERGED of its bound.
DIRECT_STEPS = (20e-12, 10e-12, 5e-12)
DIRECT_CONVERGED = 0.2
DIRECT_STOP_MARGIN = 1.5     # on the written table's 80 % time
FIGURES = (("t20", 0.2), ("t50", 0.5), ("t80", 0.8))


def ramp_bench_fixtures(mode):
    """The 50 ohm fixtures of a mode: those of [Ramp] and of its 50 ohm waveform tables."""
    return tuple(fixture for fixture in fixtures(mode) if fixture.load == "50ohm")


def written_table(model, column, fixture, vddio):
    """(time from the OUT edge, volts) of a written waveform table of fixture in one column."""
    terminal = 0.0 if fixture.terminal == "vssio" else vddio
    found = [wave for wave in model["waveforms"]
             if wave["edge"] == fixture.edge and wave["r_fixture"] == fixture.r_load and wave["c_fixture"] == fixture.c_load
             and abs(wave["v_fixture"][column] - terminal) < 1e-6]
    if len(found) != 1:
        raise ValueError(f"the written model has {len(found)} waveform tables of {fixture.name} in its {column} column, not one")
    time, volts = numpy.asarray(found[0]["time"], float), numpy.asarray(found[0]["voltage"][column], float)
    if len(time) < 3 or len(time) != len(volts) or time[0] != 0 or numpy.any(numpy.diff(time) <= 0) \
            or not numpy.all(numpy.isfinite(volts)):
        raise ValueError(f"the written {fixture.name} table of the {column} column is not a waveform from the OUT edge")
    return time, volts


def written_edge(model, column, fixture, vddio):
    """The edge of a written table between the first values of its own table and of the other edge's."""
    time, volts = written_table(model, column, fixture, vddio)
    end = written_table(model, column, fixture.other(), vddio)[1][0]
    return measure(time + EDGE_AT, volts, fixture.edge, volts[0], end)


def direct_job(configuration, corner, netlist, fixture, written, max_step, stretch=1):
    """A direct run of one edge for the ramp bench, long enough to pass the written 80 % time."""
    stop = EDGE_AT + (written.t80 - EDGE_AT) * DIRECT_STOP_MARGIN * stretch
    return job(configuration, corner, netlist, fixture, stop, max_step, f"_direct_{max_step * 1e12:g}ps")


def edge_times(edge):
    """The 20, 50 and 80 % times of an edge, from the OUT edge."""
    return {name: getattr(edge, name) - EDGE_AT for name, _ in FIGURES}


def ramp_figures(model, column, mode, vddio, direct):
    """(figure, written, direct) of [Ramp] dt_r and dt_f and of the 20, 50 and 80 % times of every
    50 ohm waveform table, against the direct edges of each fixture."""
    found = []
    for fixture, name in zip(ramp_fixtures(mode), ("dt_r", "dt_f")):
        written = model["ramp"][f"dt_{fixture.edge}"][column] if model.get("ramp") else None
        if written is None or not numpy.isfinite(written):
            raise ValueError(f"the written model has no [Ramp] {name} in its {column} column")
        found.append((f"[Ramp] {name} ({fixture.name})", float(written), direct[fixture].dt))
    for fixture in ramp_bench_fixtures(mode):
        written = edge_times(written_edge(model, column, fixture, vddio))
        for name, share in FIGURES:
            found.append((f"{fixture.name} time to {share * 100:g} %", written[name], edge_times(direct[fixture])[name]))
    return found


def step_moved(coarse, fine):
    """Largest move of dt or of the 20, 50 and 80 % times between direct edges at two steps, over
    max(5 %, 2 ps) of the finer run's value, and the figure where it lies."""
    from .tristate import error_ratio

    if set(coarse) != set(fine) or not fine:
        raise ValueError("the direct runs at two steps hold different edges")
    worst, where = -1.0, ""
    for fixture in sorted(fine, key=lambda item: item.name):
        pairs = {"dt": (coarse[fixture].dt, fine[fixture].dt),
                 **{name: (edge_times(coarse[fixture])[name], edge_times(fine[fixture])[name]) for name, _ in FIGURES}}
        for name, (one, other) in pairs.items():
            ratio = error_ratio(one, other)
            if ratio > worst:
                worst, where = ratio, f"{fixture.name} {name}"
    return worst, where
