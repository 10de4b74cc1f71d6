# ---------------------------------------------------------------------------
# zstate.py: does PAD float or drive as the written Liberty says?
# ---------------------------------------------------------------------------
#
# The float check stands in for signoff's logic check of PAD (signoff/pending), z and driven steps
# alike, so it runs every input vector of the written inputs at the scope's SLOW levels. Each run
# starts with the pad driving PAD low (OE_N low, DM = 110, OUT low) against the pull to VDDIO, so
# that its level shifters take their state through a transition and not from the operating point;
# the start is confirmed before the vector is judged. The inputs then step to the vector, and PAD
# is pulled through PULL_OHMS to VDDIO for one window and to VSSIO for the next. Where the written
# three_state is true, the figure is PAD's distance from the pull's rail at the end of each window.
# Elsewhere it is PAD's distance from the level that the written function gives, at the end of
# each window. Both are in % of the VDDIO swing, against signoff's logic band of 10 %.
#
# A driven vector runs the same deck as a z vector, with the pull to each rail in turn, so one of
# its two windows pulls against the driven level whatever that level is. That window decides: a
# PAD that floats follows the pull away from the level, and a wrong level is pushed further away.
# The window that pulls toward the level finds nothing more for a steady driver, but it costs no
# extra run and keeps one deck, so a mislabelled vector is judged on the run that it would get
# under the other label.
#
# The pull is weaker than the one signoff's logic check puts on PAD at any corner (about 22 to
# 49 kohm), so a leak that it would see is seen here too. A window is WINDOW_RC times the pull
# resistance and the larger of PAD's written rise and fall capacitance: a PAD whose own
# capacitance is as written ends e**-WINDOW_RC (1.8 %) from the rail, and one with more than
# WINDOW_RC / ln(10) = 1.74 times the written capacitance misses the band. A driver of resistance
# R against the pull holds PAD R / (R + PULL_OHMS) of the swing from its level, so a weak driver
# above 5.56 kohm misses the band.

import itertools
import math
import re

import numpy

from . import cells
from .jobs import Job

PULL_OHMS = 50e3
WINDOW_RC = 4.0
BAND_PCT = 10.0
SWITCH_AT = 20e-9          # the driven start, long enough for PAD to settle low
SWITCH_TIME = 0.1e-9       # the inputs and the pull move over this time
STEP_SHARE = 0.02          # maximum step, in windows
START_DM = "110"           # the driven start's mode, which drives both ways
INPUTS = ("OE_N", "OUT", "SLOW", "DM[2]", "DM[1]", "DM[0]")


class ZStateError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Liberty boolean expressions
# ---------------------------------------------------------------------------

_EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w]*(?:\[\d+\])?)|([01])|(.))")


def _tokens(text):
    found = []
    for name, constant, other in _EXPRESSION_TOKEN.findall(text):
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", constant == "1"))
        elif other in "!'&*|+^()":
            found.append((other, other))
        elif other.strip():
            raise ZStateError(f"expression {text!r}: {other!r} is no Liberty operator")
    return found


def evaluate(text, values):
    """Truth of a Liberty boolean expression (! and ' invert, & * and a space AND, ^ XOR, | +
    OR, in that order of binding) for the pin values given as booleans."""
    tokens = _tokens(text)
    if not tokens:
        raise ZStateError(f"expression {text!r} is empty")
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind = peek()
        if kind == "!":
            take()
            value = not primary()
        elif kind == "(":
            take()
            value = either()
            if peek() != ")":
                raise ZStateError(f"expression {text!r}: a parenthesis is not closed")
            take()
        elif kind == "name":
            name = take()[1]
            if name not in values:
                raise ZStateError(f"expression {text!r} names {name}, which is not an input here")
            value = bool(values[name])
        elif kind == "const":
            value = take()[1]
        else:
            raise ZStateError(f"expression {text!r}: an operand is missing")
        while peek() == "'":
            take()
            value = not value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*", "!", "(", "name", "const"):
            if peek() in ("&", "*"):
                take()
            value = primary() and value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = value != both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    value = either()
    if position != len(tokens):
        raise ZStateError(f"expression {text!r}: {tokens[position][1]!r} is left over")
    return value


def vectors():
    """Every input vector of the pad's written inputs, as {pin: bool}."""
    return [dict(zip(INPUTS, bits)) for bits in itertools.product((False, True), repeat=len(INPUTS))]


def _at_slows(slows):
    if not slows or not set(slows) <= {0, 1}:
        raise ZStateError(f"SLOW levels {slows!r} are not 0 and 1")
    return [vector for vector in vectors() if int(vector["SLOW"]) in slows]


def z_vectors(three_state, slows=(0, 1)):
    """The input vectors for which three_state is true, at the given SLOW levels."""
    found = [vector for vector in _at_slows(slows) if evaluate(three_state, vector)]
    if not found:
        raise ZStateError(f"three_state {three_state!r} is true for no input vector at SLOW {slows}")
    return found


def plan(three_state, function, slows=(0, 1)):
    """(vector, level) of every input vector at the given SLOW levels: level is None where
    three_state is true, and otherwise the level that function gives (True for VDDIO)."""
    return [(vector, None if evaluate(three_state, vector) else evaluate(function, vector))
            for vector in _at_slows(slows)]


def vector_name(vector):
    return " ".join(f"{pin}={int(vector[pin])}" for pin in INPUTS)


# ---------------------------------------------------------------------------
# runs and their reduction
# ---------------------------------------------------------------------------

def window(c_pad):
    """One pull window in seconds for the written PAD capacitance in farads."""
    if not c_pad > 0:
        raise ZStateError(f"PAD capacitance {c_pad!r} F gives no window")
    return WINDOW_RC * PULL_OHMS * c_pad


def times(c_pad):
    """(start confirmed at, end of the pull to VDDIO, end of the pull to VSSIO) in seconds."""
    length = window(c_pad)
    switched = SWITCH_AT + SWITCH_TIME
    return SWITCH_AT, switched + length, switched + 2 * length + SWITCH_TIME


def job(corner, configuration, netlist, vector, c_pad):
    """The run of one input vector at a corner. configuration names the cell; DM, OUT, OE_N and
    SLOW come from the vector."""
    high = corner.vccd
    start, up_end, stop = times(c_pad)
    controls = cells.bias_lines(configuration.cell, START_DM, 0, corner, configuration.vtrip, mode_pins=False)
    values = {"controls": controls, "switch_at": SWITCH_AT, "switch_end": SWITCH_AT + SWITCH_TIME,
              "oe_n": high * vector["OE_N"], "out": high * vector["OUT"], "slow": high * vector["SLOW"],
              "dm2": high * vector["DM[2]"], "dm1": high * vector["DM[1]"], "dm0": high * vector["DM[0]"],
              "start_dm2": high * (START_DM[0] == "1"), "start_dm1": high * (START_DM[1] == "1"),
              "start_dm0": high * (START_DM[2] == "1"), "vpull": corner.vddio, "r_pull": PULL_OHMS,
              "up_end": up_end, "down_at": up_end + SWITCH_TIME, "stop": stop,
              "step": STEP_SHARE * window(c_pad) / 2, "max_step": STEP_SHARE * window(c_pad)}
    bits = "".join(str(int(vector[pin])) for pin in INPUTS)
    label = f"float_{configuration.cell}_{corner.name}_{bits}"
    return Job("float", corner, configuration, netlist, values, ("time", "v(pad)"), label)


def _at(time, wave, when):
    if len(time) < 2 or time[0] > when or time[-1] < when - 1e-15:
        raise ZStateError(f"the run does not reach {when * 1e9:.4g} ns")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise ZStateError("the run has a value that is not finite")
    return float(numpy.interp(when, time, wave))


def measure(time, wave, vddio, c_pad, level=None):
    """(% of the swing at the end of the pull up, % at the end of the pull down) of one run. For a
    z vector (level None) each is PAD's distance from the pull's rail; for a driven one, from the
    level given (True for VDDIO, False for VSSIO). The driven start must hold PAD within the band
    of VSSIO against the pull to VDDIO: if it does not, the pad's state was not set, and nothing
    is judged."""
    if not vddio > 0:
        raise ZStateError(f"VDDIO {vddio!r} V gives no swing")
    if level is not None and not isinstance(level, bool):
        raise ZStateError(f"level {level!r} is neither z nor a logic level")
    start, up_end, down_end = times(c_pad)
    time, wave = numpy.asarray(time, float), numpy.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1:
        raise ZStateError(f"the run's time and PAD vectors differ in shape ({time.shape} and {wave.shape})")
    low = _at(time, wave, start)
    if abs(low) / vddio * 100 > BAND_PCT:
        raise ZStateError(f"the driven start left PAD at {low:.4g} V, not within {BAND_PCT:g} % of VSSIO, "
                          "so the pad's state was not set")
    up_rail, down_rail = (vddio, 0.0) if level is None else (vddio * level,) * 2
    up = abs(up_rail - _at(time, wave, up_end)) / vddio * 100
    down = abs(_at(time, wave, down_end) - down_rail) / vddio * 100
    return up, down


def judge(planned, runs, vddio, c_pad):
    """({name: figure} of the z vectors, {name: figure} of the driven ones) from the runs, given
    as {vector name: (time, PAD)}. Each vector gives a figure for each window."""
    found = ({}, {})
    for vector, level in planned:
        name = vector_name(vector)
        if name not in runs:
            raise ZStateError(f"{name} has no run")
        try:
            up, down = measure(*runs[name], vddio, c_pad, level)
        except ZStateError as error:
            raise ZStateError(f"{name}: {error}") from None
        figures = found[level is not None]
        figures[f"{name} pulled up"] = up
        figures[f"{name} pulled down"] = down
    return found


def effective_capacitance(pct, c_pad, start_pct=100.0):
    """The capacitance in farads that a pure RC through PULL_OHMS would need to move PAD from
    start_pct to pct % of the swing from the pull's rail in one window: a second estimate of PAD's
    own capacitance. The pull down starts where the pull up ended, 100 less its figure."""
    if not 0 < pct < start_pct <= 100:
        return float("nan")
    return window(c_pad) / (PULL_OHMS * math.log(start_pct / pct))


def driver_resistance(pct):
    """The resistance in ohms of a driver that holds PAD pct % of the swing from its level against
    PULL_OHMS: a second estimate of the driver behind a driven figure."""
    if not 0 < pct < 100:
        return float("nan")
    return PULL_OHMS * pct / (100 - pct)


def worst(figures):
    """(largest figure, its name) of {name: figure}; a figure that is not finite is the worst."""
    if not figures:
        raise ZStateError("no vector was judged")
    name = max(figures, key=lambda key: (not math.isfinite(figures[key]), figures[key]))
    return figures[name], name
