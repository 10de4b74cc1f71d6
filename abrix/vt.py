# ---------------------------------------------------------------------------
# vt.py: V-t waveforms into R_load and the IBIS [Ramp]
# ---------------------------------------------------------------------------

import dataclasses

import numpy

from .jobs import Job, edge_window

R_LOAD = 50.0
EDGE_AT = 1e-9           # OUT edge, after the operating point settles
OUT_SLEW = 10e-12        # OUT 0 to 100 %
PILOT_STOP = 80e-9
PILOT_STEP = 200e-12
# 1/100 of the transition: in the step study at tt (reports/review_runs.md) the rising dt
# moved by 0.4 % from its value at 1/500, at a fifth of the time points
STEP_FRACTION = 0.01


@dataclasses.dataclass(frozen=True)
class Fixture:
    terminal: str        # "vssio" or "vddio"
    edge: str            # "rise" or "fall"

    @property
    def name(self):
        return f"50ohm_{self.terminal}_{self.edge}"


FIXTURES = (Fixture("vssio", "rise"), Fixture("vssio", "fall"), Fixture("vddio", "rise"), Fixture("vddio", "fall"))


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


def job(configuration, corner, netlist, fixture, stop, max_step, label_tail=""):
    rising = fixture.edge == "rise"
    values = {"oe_n": 0.0, "r_load": R_LOAD, "v_term": 0.0 if fixture.terminal == "vssio" else corner.vddio,
              "out_from": 0.0 if rising else corner.vccd, "out_to": corner.vccd if rising else 0.0,
              "edge_at": EDGE_AT, "out_slew": OUT_SLEW, "step": max_step, "stop": stop, "max_step": max_step}
    return Job("vt", corner, configuration, netlist, values, ("time", "v(pad)"),
               f"vt_{configuration.name}_{corner.name}_{fixture.name}{label_tail}")


def pilot_job(configuration, corner, netlist, fixture, stretch=1):
    return job(configuration, corner, netlist, fixture, PILOT_STOP * stretch, PILOT_STEP,
               "_pilot" + (f"_x{stretch}" if stretch > 1 else ""))


def pilot_jobs(configuration, corner, netlist):
    return [pilot_job(configuration, corner, netlist, fixture) for fixture in FIXTURES]


def final_job(configuration, corner, netlist, fixture, pilot_edge, step_fraction=STEP_FRACTION, stretch=1):
    stop, max_step = edge_window(pilot_edge.t50, pilot_edge.dt / 0.6, step_fraction)
    return job(configuration, corner, netlist, fixture, stop * stretch, max_step,
               f"_final{'_x' + str(stretch) if stretch > 1 else ''}")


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
    for terminal in ("vssio", "vddio"):
        rise, fall = (results_by_fixture[Fixture(terminal, edge)] for edge in ("rise", "fall"))
        low = float(numpy.interp(EDGE_AT, rise.vectors["time"], rise.vectors["v(pad)"]))
        high = float(numpy.interp(EDGE_AT, fall.vectors["time"], fall.vectors["v(pad)"]))
        found[Fixture(terminal, "rise")], found[Fixture(terminal, "fall")] = (low, high), (high, low)
    return found


def ramp(edges):
    """[Ramp] of one corner: rising from 50 ohm to VSSIO, falling from 50 ohm to VDDIO."""
    rise, fall = edges[Fixture("vssio", "rise")], edges[Fixture("vddio", "fall")]
    return {"dv_rise": rise.dv, "dt_rise": rise.dt, "dv_fall": fall.dv, "dt_fall": fall.dt}
