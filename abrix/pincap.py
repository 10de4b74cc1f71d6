# ---------------------------------------------------------------------------
# pincap.py: input pin capacitance by charge over swing
# ---------------------------------------------------------------------------
#
# Each input of the written library is measured with the pad in the configuration of the
# library's first when group (DM = 110, SLOW = 0), enabled and driving PAD low (OE_N and OUT
# low). PAD is pulled to VDDIO through PULL_OHMS until the driven start is confirmed, then to
# VSSIO, where the driver already holds it. An OE_N edge or a mode pin edge therefore moves no PAD
# charge and leaves the receiver at IN low. OUT is measured with the driver enabled, as a gate
# drives it in use, so PAD follows OUT against the weak pull to VSSIO.

import math

import numpy

from . import cells, tristate
from .jobs import Job

# written inputs, each with the key of its source and series resistor in decks/pincap.sp
PINS = {"OE_N": "oe_n", "OUT": "out", "DM[2]": "dm2", "DM[1]": "dm1", "DM[0]": "dm0", "SLOW": "slow"}
CONFIGURATION = cells.FIRST
DRIVEN = {"OE_N": 0, "OUT": 0}

# run timing
PULL_OHMS   = 50e3
SWITCH_AT   = 10e-9      # the driven start is confirmed here, then the pull moves to VSSIO
SWITCH_TIME = 0.1e-9
EDGE_AT     = 20e-9      # first edge of the measured pin
RAMP        = 0.2e-9     # 0 % to 100 % of the swing
HOLD        = 20e-9      # after each edge, to the next edge or the end of the run
MAX_STEP    = 10e-12
SERIES_OFF  = 1e-3       # ohm, the series resistor outside the RC check

# reduction
TAIL_SHARE  = 0.25       # the standing current is the mean over this last share of a hold
SETTLED_PCT = 1.0        # charge at half the hold, and the standing current's drift, against the charge
SWING_PCT   = 1.0        # the pin's swing against its related supply
START_PCT   = 10.0       # PAD from VSSIO at the driven start, in % of VDDIO
SPLIT_PCT   = 5.0        # rise and fall written apart above this difference, of the smaller

# RC check: the pin steps through R_SERIES, and C is the area above its charging curve over R
CHECK_PIN    = "OE_N"
CHECK_CORNER = "tt"
R_SERIES     = 100e3
STEP_TIME    = 10e-12
CHECK_PCT    = 5.0


class NoCapacitance(ValueError):
    pass


# ---------------------------------------------------------------------------
# levels and runs
# ---------------------------------------------------------------------------

def node(pin):
    """The fixture node of an input pin (cells.instance)."""
    return f"b_{PINS[pin]}" if pin.startswith("DM[") else PINS[pin]


def levels(configuration=CONFIGURATION):
    """Logic level of every input at rest: DM and SLOW of the configuration, OE_N and OUT low."""
    found = {f"DM[{bit}]": int(configuration.dm[2 - bit]) for bit in (2, 1, 0)}
    found["SLOW"] = int(configuration.slow)
    found.update(DRIVEN)
    return found


def swing(header, corner, pin):
    """A pin's swing: the voltage of its related power pin in the kit header, which must be the
    level the deck gives that supply (VCCD and VCCHIB both sit at the corner's VCCD)."""
    power = header.pin_supplies.get(pin, (None, None))[0]
    if not power:
        raise NoCapacitance(f"{header.path}: pin {pin} has no related power pin")
    mapped = dict(header.voltage_map)
    deck = {"VCCD": corner.vccd, "VCCHIB": corner.vccd}
    if power not in mapped or power not in deck:
        raise NoCapacitance(f"{header.path}: {pin}'s related power pin {power} is not a core supply of the deck")
    if abs(mapped[power] - deck[power]) > 1e-3:
        raise NoCapacitance(f"{header.path}: {power} is {mapped[power]:g} V in the voltage_map, but the deck gives "
                            f"{deck[power]:g} V at corner {corner.name}")
    return deck[power]


def times():
    """(first edge, second edge, end of the run) in seconds."""
    second = EDGE_AT + RAMP + HOLD
    return EDGE_AT, second, second + RAMP + HOLD


def _pwl(points):
    return " ".join(f"{moment:.10g} {volts:.10g}" for moment, volts in points)


def job(corner, netlist, pin, volts, configuration=CONFIGURATION, series=None):
    """The run of one pin at a corner with both edges, the other inputs held. With series (ohm)
    the pin steps through that resistor instead of ramping: the RC check."""
    if pin not in PINS:
        raise NoCapacitance(f"{pin!r} is not an input of the written library ({', '.join(PINS)})")
    first, second, stop = times()
    edge = RAMP if series is None else STEP_TIME
    values = {"controls": cells.bias_lines(configuration.cell, configuration.dm, configuration.slow, corner,
                                           configuration.vtrip, mode_pins=False),
              "vpull": corner.vddio, "r_pull": PULL_OHMS, "switch_at": SWITCH_AT, "switch_end": SWITCH_AT + SWITCH_TIME,
              "step": MAX_STEP, "stop": stop, "max_step": MAX_STEP}
    for name, level in levels(configuration).items():
        key = PINS[name]
        rest = corner.vccd * level
        points = [(0.0, rest)]
        if name == pin:
            rest = volts * level
            away = volts - rest
            points = [(0.0, rest), (first, rest), (first + edge, away), (second, away), (second + edge, rest)]
        values[key] = _pwl(points + [(stop, rest)])
        values[f"r_{key}"] = series if name == pin and series is not None else SERIES_OFF
    key = PINS[pin]
    label = f"pincap_{configuration.cell}_{corner.name}_{key}{'_rc' if series is not None else ''}"
    return Job("pincap", corner, configuration, netlist, values, ("time", "v(pad)", f"v({node(pin)})", f"i(v{key})"), label)


def edges(pin, configuration=CONFIGURATION):
    """(start, rising) of the two edges of a pin's run: away from its rest level and back."""
    first, second, _ = times()
    rising = not levels(configuration)[pin]
    return (first, rising), (second, not rising)


# ---------------------------------------------------------------------------
# reduction
# ---------------------------------------------------------------------------

def _vectors(*vectors):
    try:
        found = [numpy.asarray(vector, dtype=float) for vector in vectors]
    except (TypeError, ValueError):
        raise NoCapacitance("a waveform is not a list of numbers") from None
    if (any(vector.ndim != 1 or vector.shape != found[0].shape for vector in found) or len(found[0]) < 3
            or not all(numpy.all(numpy.isfinite(vector)) for vector in found)):
        raise NoCapacitance("a waveform is empty, ragged or not finite")
    if numpy.any(numpy.diff(found[0]) <= 0):
        raise NoCapacitance("the time vector does not rise")
    return found


def integral(time, values, start, end):
    """Trapezoidal integral of values over time between start and end, interpolated at both."""
    if not time[0] <= start < end <= time[-1] * (1 + 1e-12):
        raise NoCapacitance(f"the run does not cover {start * 1e9:.4g} ns to {end * 1e9:.4g} ns")
    inside = (time > start) & (time < end)
    moments = numpy.concatenate([[start], time[inside], [end]])
    samples = numpy.interp(moments, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(moments)))


def mean(time, current, start, end):
    return integral(time, current, start, end) / (end - start)


def edge_charge(time, current, start, end, ramp=RAMP):
    """(charge delivered by the source over an edge, the same to the middle of its hold, the
    charge on which the two halves of the last quarter's standing current disagree).

    The edge starts at start and its hold ends at end. The standing current is the mean over the
    last TAIL_SHARE of the hold, and the charge is taken up to there. ngspice's source current
    flows into its positive node, so the charge delivered to the pin is the negative integral.
    The standing current before the edge is taken off up to the middle of the ramp and the one
    after it from there, so leakage is not counted."""
    tail = TAIL_SHARE * (end - start - ramp)
    before = mean(time, current, start - tail, start)
    after = mean(time, current, end - tail, end)
    middle = start + ramp / 2

    def delivered(until):
        return -(integral(time, current, start, until) - before * (middle - start) - after * (until - middle))

    halves = mean(time, current, end - tail, end - tail / 2) - mean(time, current, end - tail / 2, end)
    return delivered(end - tail), delivered(start + ramp + (end - start - ramp) / 2), abs(halves) * (end - tail - middle)


def _capacitance(pin, rising, charge, early, drift, swing_volts):
    """C of one edge from edge_charge's figures. The charge to the middle of the hold and the
    charge of the standing current's drift must each lie within SETTLED_PCT of the charge, and a
    rise must deliver charge and a fall take it back."""
    edge = "rise" if rising else "fall"
    if not (charge > 0 if rising else charge < 0):
        raise NoCapacitance(f"the source of {pin} delivered {charge:.4g} C on its {edge}, the wrong sense")
    for what, moved in (("after the middle of its hold", abs(charge - early)), ("in its standing current's drift", drift)):
        if moved > SETTLED_PCT / 100 * abs(charge):
            raise NoCapacitance(f"{pin}'s {edge} charge moved {moved / abs(charge) * 100:.3g} % {what}, over "
                                f"{SETTLED_PCT:g} %: the current has not settled")
    return abs(charge) / swing_volts


def _checked_swing(swing_volts, vddio=1.0):
    if not (swing_volts > 0 and vddio > 0):
        raise NoCapacitance(f"a swing of {swing_volts!r} V with VDDIO at {vddio!r} V gives no capacitance")


def measure(pin, time, volts, current, pad, swing_volts, vddio, configuration=CONFIGURATION):
    """(rise, fall) capacitance in farads of one pin's run: the charge of each edge over the swing."""
    time, volts, current, pad = _vectors(time, volts, current, pad)
    _checked_swing(swing_volts, vddio)
    start = float(numpy.interp(SWITCH_AT, time, pad))
    if abs(start) > START_PCT / 100 * vddio:
        raise NoCapacitance(f"the driven start left PAD at {start:.4g} V, not within {START_PCT:g} % of VSSIO, "
                            "so the pad was not in its configuration")
    _, second, stop = times()
    found = {}
    for (begin, rising), end in zip(edges(pin, configuration), (second, stop)):
        moved = float(numpy.interp(end, time, volts) - numpy.interp(begin, time, volts))
        if abs(moved - (swing_volts if rising else -swing_volts)) > SWING_PCT / 100 * swing_volts:
            raise NoCapacitance(f"{pin} moved {moved:+.4g} V on its {'rise' if rising else 'fall'}, "
                                f"not {'+' if rising else '-'}{swing_volts:g} V")
        found[rising] = _capacitance(pin, rising, *edge_charge(time, current, begin, end), swing_volts)
    return found[True], found[False]


def written(rise, fall):
    """The Liberty attributes of a pin in farads: capacitance, the mean, and rise_capacitance and
    fall_capacitance where the two differ by more than SPLIT_PCT of the smaller."""
    for name, value in (("rise", rise), ("fall", fall)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoCapacitance(f"a {name} capacitance of {value!r} F cannot be written")
    found = {"capacitance": (rise + fall) / 2}
    if abs(rise - fall) > SPLIT_PCT / 100 * min(rise, fall):
        found.update(rise_capacitance=rise, fall_capacitance=fall)
    return found


# ---------------------------------------------------------------------------
# RC check
# ---------------------------------------------------------------------------

def rc_measure(pin, time, volts, swing_volts, series, configuration=CONFIGURATION):
    """(rise, fall) capacitance in farads from a run of job(..., series=R). The charge of each
    edge is the area between the step and the pin's voltage over R, which for a linear C is the
    charging time constant R C times the swing. The source current is not read."""
    time, volts = _vectors(time, volts)
    _checked_swing(swing_volts)
    if not series > 0:
        raise NoCapacitance(f"a series resistor of {series!r} ohm gives no charging time")
    rest = swing_volts * levels(configuration)[pin]
    first, second, stop = times()
    step = numpy.interp(time, [first, first + STEP_TIME, second, second + STEP_TIME],
                        [rest, swing_volts - rest, swing_volts - rest, rest])
    found = {}
    for (begin, rising), end in zip(edges(pin, configuration), (second, stop)):
        final = swing_volts if rising else 0.0
        reached = float(numpy.interp(end, time, volts))
        if abs(reached - final) > SWING_PCT / 100 * swing_volts:
            raise NoCapacitance(f"{pin} ended its {'rise' if rising else 'fall'} at {reached:.4g} V in the RC check, "
                                f"not within {SWING_PCT:g} % of {final:g} V")
        charge = edge_charge(time, (volts - step) / series, begin, end, STEP_TIME)
        found[rising] = _capacitance(pin, rising, *charge, swing_volts)
    return found[True], found[False]


def check_record(charge, rc, pin=CHECK_PIN, corner=CHECK_CORNER, series=R_SERIES):
    """The RC check of charge = (rise, fall) against rc = (rise, fall) in farads, errors in percent
    of the RC figure; it passes within CHECK_PCT on both edges."""
    try:
        pairs = [(float(mine), float(other)) for mine, other in zip(charge, rc, strict=True)]
    except (TypeError, ValueError):
        raise NoCapacitance(f"the RC check needs a rise and a fall of each method, not {charge!r} and {rc!r}") from None
    if len(pairs) != 2 or not all(math.isfinite(value) and value > 0 for pair in pairs for value in pair):
        raise NoCapacitance(f"the RC check needs a rise and a fall above zero of each method, not {charge!r} and {rc!r}")
    errors = [(mine - other) / other * 100 for mine, other in pairs]
    return {"pin": pin, "corner": corner, "r_series": series, "charge": [pair[0] for pair in pairs],
            "rc": [pair[1] for pair in pairs], "err_pct": errors,
            "passed": bool(max(abs(error) for error in errors) <= CHECK_PCT)}


def method(configuration=CONFIGURATION):
    """The measurement in one sentence, for the library's notes."""
    return (f"An input's capacitance is the charge that its source delivers over a {RAMP * 1e9:g} ns ramp across the "
            f"swing of its related power pin, less the source's standing current, over that swing, rising and falling, "
            f"with DM = {configuration.dm} and SLOW = {configuration.slow}, OE_N and OUT low and PAD held low; "
            f"rise_capacitance and fall_capacitance are written where the two differ by more than {SPLIT_PCT:g} % "
            f"of the smaller.")
