# ---------------------------------------------------------------------------
# iv.py: I-V sweeps and IBIS I-V tables
# ---------------------------------------------------------------------------

import dataclasses

import numpy
from scipy.interpolate import PchipInterpolator

from . import ibis, kit
from .rows import PlacementError, place, shared
from .jobs import Job

SEGMENT = 10e-3          # seconds a sample voltage is approached over
MAX_ROWS = 100

# sample grid, in millivolts so that every corner's VDDIO falls on it
TABLE_LOW_MV, TABLE_HIGH_MV = -5500, 11000
DENSE_STEP_MV = 10
DENSE_MARGIN_MV = 1500
COARSE_STEP_MV = 50

# row placement
FLOOR = 1e-3             # amperes; error is taken over max(|I|, FLOOR)
PLACEMENT_PCT = 1.0
TABLE_SHARE_PCT = 0.5    # first try for each table; a driven state adds a driver and a clamp
PLACEMENT_TRIES = 4

# rows the iv bench reads on the tables: its direct points and its recorded reference
PINNED = {
    "pulldown":    (1.0, 2.0, 2.2, 3.0, 3.3, 3.7, 5.5),
    "pullup":      (1.0, 2.0, 2.2, 3.0, 3.3, 3.7, 5.5),
    "gnd_clamp":   (-2.0, -1.0),
    "power_clamp": (-2.0, -1.0),
}
TABLES = tuple(PINNED)


def dense_spans_mv(corner):
    """Table-voltage spans sampled densely at one corner: within the margin of either rail."""
    rails = (0, round(corner.vddio * 1000))
    spans = [(rail - DENSE_MARGIN_MV, rail + DENSE_MARGIN_MV) for rail in rails]
    if spans[1][0] <= spans[0][1]:
        spans = [(spans[0][0], spans[1][1])]
    return spans


def table_voltages(corner):
    """Sample voltages of one corner, shared by its four tables: 10 mV near the rails, 50 mV elsewhere.

    [Pullup] and [POWER Clamp] are sampled at VDDIO less the table voltage, and the spans near the
    rails are symmetric about VDDIO / 2, so a PAD voltage near a rail is sampled densely in every
    sweep. Every corner's grid holds the 50 mV steps, which are the rows the corners can share.
    """
    coarse = set(range(TABLE_LOW_MV, TABLE_HIGH_MV + 1, COARSE_STEP_MV))
    dense = set()
    for low, high in dense_spans_mv(corner):
        dense.update(range(max(low, TABLE_LOW_MV), min(high, TABLE_HIGH_MV) + 1, DENSE_STEP_MV))
    return numpy.array(sorted(coarse | dense)) / 1000.0


# ---------------------------------------------------------------------------
# sweeps
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    name: str
    oe_n: float
    out: float
    pad: numpy.ndarray


def sweeps(corner, voltages, mode=None):
    """Pad voltages of the sweeps; [Pullup] and [POWER Clamp] rows sit at VDDIO less the table voltage.

    A mode that drives nothing needs the disabled sweep alone.
    """
    below = numpy.round(corner.vddio - voltages, 6)
    disabled = Sweep("disabled", corner.vccd, 0.0, numpy.unique(numpy.concatenate([voltages, below])))
    if mode is not None and not mode.output:
        return [disabled]
    return [
        Sweep("enabled_low", 0.0, 0.0, voltages),
        Sweep("enabled_high", 0.0, corner.vccd, numpy.sort(below)),
        disabled,
    ]


def written_tables(mode):
    """The I-V tables an IBIS model of the mode carries: each that its Model_type allows."""
    if mode.model_type not in ibis.MODEL_FORBIDDEN:
        raise ValueError(f"DM = {mode.dm} has no IBIS model, so it carries no I-V table")
    return tuple(name for name in TABLES if name not in ibis.MODEL_FORBIDDEN[mode.model_type])


def ramp(pad):
    """PWL corners of a slow ramp through the pad voltages, one segment a sample, and the sample times.

    The first segment holds the first voltage. Corners where the slope does not change are left
    out, because ngspice cuts its step to a tenth at every PWL corner.
    """
    times = SEGMENT * numpy.arange(1, len(pad) + 1)
    corners = numpy.concatenate([[0.0], times])
    volts = numpy.concatenate([[pad[0]], pad])
    slopes = numpy.diff(volts) / numpy.diff(corners)
    bends = [index for index in range(1, len(volts) - 1)
             if not numpy.isclose(slopes[index - 1], slopes[index], rtol=1e-6, atol=1e-9)]
    keep = [0] + bends + [len(volts) - 1]
    return " ".join(f"{corners[index]:.6g} {volts[index]:.6g}" for index in keep), times


def point_limit(samples):
    """Time points a ramp may take: one a sample at the maximum step, a few after each bend,
    and room for ngspice to cut its step where Newton needs it."""
    return 20 * samples + 100


def jobs(configuration, corner, netlist, voltages):
    made = []
    for sweep in sweeps(corner, voltages, configuration.mode):
        pwl, times = ramp(sweep.pad)
        values = {"oe_n": sweep.oe_n, "out": sweep.out, "pwl": pwl, "step": SEGMENT,
                  "stop": times[-1], "max_step": SEGMENT}
        made.append(Job("iv", corner, configuration, netlist, values, ("time", "i(vpad)", "v(pad)"),
                        f"iv_{configuration.name}_{corner.name}_{sweep.name}", point_limit=point_limit(len(sweep.pad))))
    return made


def currents(result, pad):
    """Current into the pad at each sample voltage; ngspice's i(vpad) flows out of the pad.

    ngspice's time points fall between the samples, so the current is taken from a monotone cubic
    (PCHIP) through the simulated points in PAD voltage. Against a run with a breakpoint at every
    sample it agreed within 0.09 % at each corner, which is ngspice's own reltol.
    """
    _, times = ramp(pad)
    time, current, volts = (result.vectors[name] for name in ("time", "i(vpad)", "v(pad)"))
    if time[-1] < times[-1] * (1 - 1e-9):
        raise ValueError(f"sweep ended at {time[-1]:g} s before its last voltage at {times[-1]:g} s")
    reached = numpy.interp(times, time, volts)
    worst = numpy.argmax(abs(reached - pad))
    if abs(reached[worst] - pad[worst]) > 1e-6:
        raise ValueError(f"PAD reached {reached[worst]:.6g} V where the ramp holds {pad[worst]:.6g} V")
    if len(pad) == 1:
        return -numpy.interp(times, time, current)

    ramping = (time >= times[0] * (1 - 1e-9)) & (time <= times[-1] * (1 + 1e-9))
    time, volts, into = time[ramping], volts[ramping], -current[ramping]
    if numpy.any(numpy.diff(time) > SEGMENT * (1 + 1e-6)):
        raise ValueError(f"ngspice stepped further than one {SEGMENT:g} s segment")
    rising = numpy.diff(volts) > 1e-9
    if numpy.any(numpy.diff(volts) < -1e-9):
        raise ValueError("PAD fell during a rising ramp")
    # repeated points at one voltage: the last is the settled one
    last = numpy.concatenate([rising, [True]])
    volts, into = volts[last], into[last]
    if len(volts) < 2:
        raise ValueError("the ramp has fewer than two time points")
    return PchipInterpolator(volts, into)(pad)


def measured(corner, voltages, results, mode=None):
    """Pad voltage and current into the pad of each sweep of one corner, by sweep name."""
    found = {}
    for sweep, result in zip(sweeps(corner, voltages, mode), results, strict=True):
        if not result.ok:
            raise ValueError(f"sweep {sweep.name} at {corner.name} failed: {result.error}")
        found[sweep.name] = (sweep.pad, currents(result, sweep.pad))
    return found


def tables(corner, voltages, results):
    """[Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] of one corner at every sample, current into the pad."""
    return tables_from(corner, voltages, measured(corner, voltages, results))


def tables_from(corner, voltages, found):
    lookup = {name: dict(zip(numpy.round(pad, 6), current)) for name, (pad, current) in found.items()}

    def at(name, pads):
        return numpy.array([lookup[name][pad] for pad in numpy.round(pads, 6)])

    below = corner.vddio - voltages
    disabled_low, disabled_high = at("disabled", voltages), at("disabled", below)
    split = corner.vddio / 2
    found_tables = {
        # the disabled current is shared at mid-rail, so clamps are never counted twice
        "gnd_clamp": numpy.where(voltages < split, disabled_low, 0.0),
        "power_clamp": numpy.where(below >= split, disabled_high, 0.0),
    }
    if "enabled_low" in lookup:
        found_tables["pulldown"] = at("enabled_low", voltages) - disabled_low
    if "enabled_high" in lookup:
        found_tables["pullup"] = at("enabled_high", below) - disabled_high
    return found_tables


# ---------------------------------------------------------------------------
# coarse spacing
# ---------------------------------------------------------------------------

def coarse_spacing_error_pct(found):
    """Worst error of each coarse sample against the line through its two neighbours.

    That line spans twice the coarse step, so between neighbouring samples a smooth curve is
    about four times closer to its chord than this.
    """
    worst = 0.0
    for pad, current in found.values():
        gaps = numpy.diff(pad)
        coarse = gaps > DENSE_STEP_MV / 1000 * 1.5
        middle = numpy.nonzero(coarse[:-1] & coarse[1:])[0] + 1
        if not len(middle):
            continue
        line = current[middle - 1] + (current[middle + 1] - current[middle - 1]) * \
            (pad[middle] - pad[middle - 1]) / (pad[middle + 1] - pad[middle - 1])
        error = abs(line - current[middle]) / numpy.maximum(abs(current[middle]), FLOOR)
        worst = max(worst, float(numpy.max(error)) * 100)
    return worst


# ---------------------------------------------------------------------------
# row placement
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Column:
    """One IBIS column: its corner, its sample voltages, its tables there and its three sweeps."""
    corner: kit.Corner
    voltages: numpy.ndarray
    tables: dict
    found: dict

    def at(self, name, volts):
        """The table at sample voltages of this column."""
        lookup = dict(zip(numpy.round(self.voltages, 6), self.tables[name]))
        try:
            return numpy.array([lookup[value] for value in numpy.round(volts, 6)])
        except KeyError as missing:
            raise PlacementError(f"{self.corner.name} has no sample at {missing.args[0]:g} V") from None


def formed(rows, corner, pad, state):
    """Current into the pad formed from written tables, as an IBIS simulator forms it."""
    def table(name, volts):
        voltage, current = rows[name]
        return numpy.interp(volts, voltage, current)

    # a driver with no table is off in that state, as in an open-drain or open-source model
    clamps = table("gnd_clamp", pad) + table("power_clamp", corner.vddio - pad)
    if state == "enabled_low" and "pulldown" in rows:
        return clamps + table("pulldown", pad)
    if state == "enabled_high" and "pullup" in rows:
        return clamps + table("pullup", corner.vddio - pad)
    return clamps


def judged(corner, pad):
    """Pad voltages at which every table is defined."""
    low, high = TABLE_LOW_MV / 1000, TABLE_HIGH_MV / 1000
    return (pad >= max(low, corner.vddio - high) - 1e-9) & (pad <= min(high, corner.vddio - low) + 1e-9)


def formed_error_pct(rows, column):
    """Worst error of the formed current against each sweep sample of one column, in percent."""
    worst = 0.0
    for state, (pad, current) in column.found.items():
        keep = judged(column.corner, pad)
        model = formed(rows, column.corner, pad[keep], state)
        error = abs(model - current[keep]) / numpy.maximum(abs(current[keep]), FLOOR)
        worst = max(worst, float(numpy.max(error)) * 100 if len(error) else 0.0)
    return worst


def _tolerance(name, column, share_pct):
    """Allowed error of one table at each sample: a share of the current of the sweep it comes from."""
    pad = column.voltages if name in ("pulldown", "gnd_clamp") else column.corner.vddio - column.voltages
    sweep = {"pulldown": "enabled_low", "pullup": "enabled_high"}.get(name, "disabled")
    sampled, current = column.found[sweep]
    lookup = dict(zip(numpy.round(sampled, 6), current))
    reference = numpy.array([lookup[volts] for volts in numpy.round(pad, 6)])
    return share_pct / 100 * numpy.maximum(abs(reference), FLOOR)


def place_rows(columns, names=TABLES):
    """Row voltages of each table, shared by the columns, and the worst formed error of each column.

    Each table is placed within a share of its sweep current; the share is halved until the
    current formed from all tables is within PLACEMENT_PCT of every sample in every column.
    """
    share = TABLE_SHARE_PCT
    for _ in range(PLACEMENT_TRIES):
        rows = {}
        for name in names:
            samples = [(column.voltages, column.tables[name], _tolerance(name, column, share)) for column in columns.values()]
            rows[name] = place(samples, PINNED[name])
            if len(rows[name]) > MAX_ROWS:
                raise PlacementError(f"[{name}] needs {len(rows[name])} rows at {share:g} % a table, more than the {MAX_ROWS} IBIS allows")
        errors = {key: formed_error_pct({name: (volts, column.at(name, volts)) for name, volts in rows.items()}, column)
                  for key, column in columns.items()}
        if max(errors.values()) <= PLACEMENT_PCT:
            return rows, errors
        share /= 2
    raise PlacementError(f"the formed current misses {PLACEMENT_PCT:g} % by {max(errors.values()):.3g} % after {PLACEMENT_TRIES} placements")
