# ---------------------------------------------------------------------------
# vin.py: Vinl and Vinh of the gpiov2 input buffer
# ---------------------------------------------------------------------------

import dataclasses

import numpy

from . import cells
from .jobs import Job

# ramp of each half and step, from runs at ff and ss with VTRIP_SEL 0 and 1
SEGMENT        = 20e-6   # doubling it moved Vinl by 0.75 mV at most (ss) and Vinh by 0.69 mV (ff)
MAX_STEP       = 5e-9    # halving it moved Vinh by 0.46 mV at most (ff) and Vinl by 0.38 mV (ss)
TURN_TOLERANCE = 1e-3    # volts, PAD against VDDIO at the top of the ramp

# coarse run, then the slope above only across a window around each coarse threshold
COARSE_SEGMENT = 2e-6
COARSE_STEP    = 10e-9
WINDOW         = 0.25    # volts either side of a coarse threshold
WINDOW_MARGIN  = 0.1     # volts; a threshold nearer a window's edge fails
FAST           = 0.2e-6  # seconds a whole VDDIO swing takes outside the windows
VECTORS        = ("time", "v(pad)", "v(open_in)")


@dataclasses.dataclass(frozen=True)
class Thresholds:
    vinl: float
    vinh: float


def configuration(vtrip):
    return cells.Configuration(cells.GPIOV2, "001", 0, vtrip)


def point_limit(segment=SEGMENT, max_step=MAX_STEP):
    """Three times the points of the two ramps at the maximum step; the runs added fewer than 60 to them."""
    return 3 * round(2 * segment / max_step) + 1000


def job(corner, netlist, vtrip, segment=SEGMENT, max_step=MAX_STEP, label_tail=""):
    """PAD ramped 0 V to VDDIO and back with the driver off; IN is read against it."""
    found = configuration(vtrip)
    pwl = f"0 0 {segment:.10g} {corner.vddio:g} {2 * segment:.10g} 0"
    values = {"oe_n": corner.vccd, "out": 0.0, "pwl": pwl, "step": max_step, "stop": 2 * segment,
              "max_step": max_step}
    return Job("vin", corner, found, netlist, values, VECTORS, f"vin_{found.name}_{corner.name}{label_tail}",
               point_limit=point_limit(segment, max_step))


def coarse_job(corner, netlist, vtrip):
    return job(corner, netlist, vtrip, COARSE_SEGMENT, COARSE_STEP, "_coarse")


def windows(corner, coarse):
    """PWL corners that cross each coarse threshold at the slope of SEGMENT and move fast elsewhere,
    and the time of the turn at VDDIO."""
    slow, fast = corner.vddio / SEGMENT, corner.vddio / FAST
    volts = [0.0, max(0.0, coarse.vinh - WINDOW), min(corner.vddio, coarse.vinh + WINDOW), corner.vddio,
             min(corner.vddio, coarse.vinl + WINDOW), max(0.0, coarse.vinl - WINDOW), 0.0]
    rates = [fast, slow, fast, fast, slow, fast]
    times = [0.0]
    for start, end, rate in zip(volts[:-1], volts[1:], rates):
        times.append(times[-1] + abs(end - start) / rate)
    return " ".join(f"{moment:.10g} {value:.6g}" for moment, value in zip(times, volts)), times[3], times[-1]


def windowed_job(corner, netlist, vtrip, coarse):
    """PAD crossing each threshold of a coarse run at the slope of the full ramp, and fast elsewhere."""
    found = configuration(vtrip)
    pwl, turn, stop = windows(corner, coarse)
    values = {"oe_n": corner.vccd, "out": 0.0, "pwl": pwl, "step": MAX_STEP, "stop": stop, "max_step": MAX_STEP}
    return Job("vin", corner, found, netlist, values, VECTORS, f"vin_{found.name}_{corner.name}",
               point_limit=3 * round(stop / MAX_STEP) + 1000)


def windowed_thresholds(result, corner, coarse):
    """Thresholds of a windowed run, each of which must lie well inside its slow window."""
    _, turn, stop = windows(corner, coarse)
    found = thresholds(result, corner, turn=turn, stop=stop)
    for name, value, center in (("Vinh", found.vinh, coarse.vinh), ("Vinl", found.vinl, coarse.vinl)):
        if abs(value - center) > WINDOW - WINDOW_MARGIN:
            raise ValueError(f"{name} {value:.4f} V at {corner.name} lies {abs(value - center) * 1000:.0f} mV from the "
                             f"coarse run's, past the {(WINDOW - WINDOW_MARGIN) * 1000:.0f} mV its slow window allows")
    return found


# ---------------------------------------------------------------------------
# reduction
# ---------------------------------------------------------------------------

def thresholds(result, corner, segment=SEGMENT, turn=None, stop=None):
    """Vinh and Vinl: PAD where IN crosses VCCHIB / 2 rising on the up-ramp and falling on the down-ramp.

    Both are the switching points of this one netlist at this corner, not levels that the
    buffer guarantees. The ramp turns at VDDIO at turn and ends at stop (by default segment and
    twice segment).
    """
    turn = segment if turn is None else turn
    stop = 2 * segment if stop is None else stop
    if not result.ok:
        raise ValueError(f"input threshold run at {corner.name} failed: {result.error}")
    missing = [name for name in VECTORS if name not in result.vectors]
    if missing:
        raise ValueError(f"input threshold run at {corner.name} has no {', '.join(missing)}")
    time, pad, wave = (numpy.asarray(result.vectors[name], dtype=float) for name in VECTORS)
    if not len(time) == len(pad) == len(wave) or len(time) < 3:
        raise ValueError(f"input threshold run at {corner.name}: time, PAD and IN hold "
                         f"{len(time)}, {len(pad)} and {len(wave)} points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(pad)) and numpy.all(numpy.isfinite(wave))):
        raise ValueError(f"input threshold run at {corner.name} holds values that are not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError(f"input threshold run at {corner.name}: time does not increase")
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"input threshold run at {corner.name} spans {time[0]:g} s to {time[-1]:g} s, "
                         f"not the ramps' 0 s to {stop:g} s")
    top = float(numpy.interp(turn, time, pad))
    if abs(top - corner.vddio) > TURN_TOLERANCE:
        raise ValueError(f"PAD is {top:.4f} V at the turn of the ramp, not VDDIO {corner.vddio:g} V")

    # the deck holds VCCHIB at VCCD
    level = corner.vccd / 2
    high = wave >= level
    index = numpy.nonzero(high[1:] != high[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    at = time[index] + share * (time[index + 1] - time[index])
    crossed = pad[index] + share * (pad[index + 1] - pad[index])
    rising = high[index + 1]

    found = {}
    for name, inside, sense in (("up", at <= turn, True), ("down", (at > turn) & (at <= stop), False)):
        count = int(numpy.count_nonzero(inside))
        edge = "rising" if sense else "falling"
        if count == 0:
            raise ValueError(f"IN makes no {edge} crossing of {level:.4g} V during the {name}-ramp at {corner.name}")
        if count > 1:
            raise ValueError(f"IN crosses {level:.4g} V {count} times during the {name}-ramp at {corner.name}")
        if rising[inside][0] != sense:
            raise ValueError(f"IN crosses {level:.4g} V {'falling' if sense else 'rising'} during the {name}-ramp "
                             f"at {corner.name}")
        found[name] = float(crossed[inside][0])

    if found["down"] > found["up"]:
        raise ValueError(f"Vinl {found['down']:.4f} V is above Vinh {found['up']:.4f} V at {corner.name}")
    return Thresholds(vinl=found["down"], vinh=found["up"])
