# ---------------------------------------------------------------------------
# iv.py: I-V sweeps and IBIS I-V tables
# ---------------------------------------------------------------------------

import dataclasses

import numpy

from . import kit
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


class PlacementError(ValueError):
    pass


def dense_spans_mv(corners=None):
    """Table-voltage spans sampled densely: within the margin of either rail of any corner."""
    corners = list(corners or kit.CORNERS.values())
    rails = sorted({0} | {round(corner.vddio * 1000) for corner in corners})
    spans = []
    for rail in rails:
        low, high = rail - DENSE_MARGIN_MV, rail + DENSE_MARGIN_MV
        if spans and low <= spans[-1][1]:
            spans[-1] = (spans[-1][0], max(spans[-1][1], high))
        else:
            spans.append((low, high))
    return spans


def table_voltages(corners=None):
    """Sample voltages shared by every table and corner: 10 mV near the rails, 50 mV elsewhere.

    [Pullup] and [POWER Clamp] are sampled at VDDIO less the table voltage, and a PAD voltage
    near a rail is a table voltage near a rail of the same corner, so one grid serves all tables.
    """
    coarse = set(range(TABLE_LOW_MV, TABLE_HIGH_MV + 1, COARSE_STEP_MV))
    dense = set()
    for low, high in dense_spans_mv(corners):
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


def sweeps(corner, voltages):
    """Pad voltages of the three sweeps; [Pullup] and [POWER Clamp] rows sit at VDDIO less the table voltage."""
    below = numpy.round(corner.vddio - voltages, 6)
    return [
        Sweep("enabled_low", 0.0, 0.0, voltages),
        Sweep("enabled_high", 0.0, corner.vccd, numpy.sort(below)),
        Sweep("disabled", corner.vccd, 0.0, numpy.unique(numpy.concatenate([voltages, below]))),
    ]


def staircase(pad):
    """PWL pairs that hold each pad voltage at the end of its own segment."""
    times = SEGMENT * numpy.arange(1, len(pad) + 1)
    pairs = [(0.0, pad[0])] + list(zip(times, pad))
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs), times


def point_limit(samples):
    """Time points a staircase may take: ngspice cuts its step to a tenth after each breakpoint
    and needs four to five points a segment, so twenty a sample leave room for Newton retries."""
    return 20 * samples + 100


def jobs(configuration, corner, netlist, voltages):
    made = []
    for sweep in sweeps(corner, voltages):
        pwl, times = staircase(sweep.pad)
        values = {"oe_n": sweep.oe_n, "out": sweep.out, "pwl": pwl, "step": SEGMENT / 2,
                  "stop": times[-1], "max_step": SEGMENT}
        made.append(Job("iv", corner, configuration, netlist, values, ("time", "i(vpad)", "v(pad)"),
                        f"iv_{configuration.name}_{corner.name}_{sweep.name}", point_limit=point_limit(len(sweep.pad))))
    return made


def currents(result, pad):
    """Current into the pad at each staircase voltage; ngspice's i(vpad) flows out of the pad."""
    _, times = staircase(pad)
    time, current = result.vectors["time"], result.vectors["i(vpad)"]
    if time[-1] < times[-1] * (1 - 1e-9):
        raise ValueError(f"sweep ended at {time[-1]:g} s before its last voltage at {times[-1]:g} s")
    reached = numpy.interp(times, time, result.vectors["v(pad)"])
    worst = numpy.argmax(abs(reached - pad))
    if abs(reached[worst] - pad[worst]) > 1e-6:
        raise ValueError(f"PAD reached {reached[worst]:.6g} V where the staircase holds {pad[worst]:.6g} V")
    return -numpy.interp(times, time, current)


def measured(corner, voltages, results):
    """Pad voltage and current into the pad of each sweep of one corner, by sweep name."""
    found = {}
    for sweep, result in zip(sweeps(corner, voltages), results, strict=True):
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
    return {
        "pulldown": at("enabled_low", voltages) - disabled_low,
        "pullup": at("enabled_high", below) - disabled_high,
        # the disabled current is shared at mid-rail, so clamps are never counted twice
        "gnd_clamp": numpy.where(voltages < split, disabled_low, 0.0),
        "power_clamp": numpy.where(below >= split, disabled_high, 0.0),
    }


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
    """One IBIS column: its corner, its tables at every sample and its three sweeps."""
    corner: kit.Corner
    tables: dict
    found: dict


def formed(rows, corner, pad, state):
    """Current into the pad formed from written tables, as an IBIS simulator forms it."""
    def table(name, volts):
        voltage, current = rows[name]
        return numpy.interp(volts, voltage, current)

    clamps = table("gnd_clamp", pad) + table("power_clamp", corner.vddio - pad)
    if state == "enabled_low":
        return clamps + table("pulldown", pad)
    if state == "enabled_high":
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


def _tolerance(name, voltages, column, share_pct):
    """Allowed error of one table at each sample: a share of the current of the sweep it comes from."""
    pad = voltages if name in ("pulldown", "gnd_clamp") else column.corner.vddio - voltages
    sweep = {"pulldown": "enabled_low", "pullup": "enabled_high"}.get(name, "disabled")
    sampled, current = column.found[sweep]
    lookup = dict(zip(numpy.round(sampled, 6), current))
    reference = numpy.array([lookup[volts] for volts in numpy.round(pad, 6)])
    return share_pct / 100 * numpy.maximum(abs(reference), FLOOR)


def _fits(voltages, values, tolerance, start, end):
    """True when the line from row start to row end passes every sample between within tolerance."""
    if end - start < 2:
        return True
    inner = slice(start + 1, end)
    slope = (values[:, end] - values[:, start]) / (voltages[end] - voltages[start])
    line = values[:, start, None] + slope[:, None] * (voltages[inner] - voltages[start])
    return bool(numpy.all(abs(line - values[:, inner]) <= tolerance[:, inner]))


def place(voltages, values, tolerance, pinned=()):
    """Row indices, furthest reach first: each row is the last sample that the line from the
    previous row still fits; the ends and the pinned voltages are always rows."""
    fixed = {0, len(voltages) - 1}
    for volts in pinned:
        found = numpy.nonzero(numpy.isclose(voltages, volts, rtol=0, atol=1e-9))[0]
        if len(found) != 1:
            raise PlacementError(f"pinned row {volts:g} V is not a sample")
        fixed.add(int(found[0]))
    fixed = sorted(fixed)
    rows = [fixed[0]]
    for end in fixed[1:]:
        start = rows[-1]
        while start < end:
            reach = start + 1
            while reach < end and _fits(voltages, values, tolerance, start, reach + 1):
                reach += 1
            rows.append(reach)
            start = reach
    return rows


def place_rows(voltages, columns):
    """Sample indices of each table's rows, shared by the columns, and the worst formed error of each column.

    Each table is placed within a share of its sweep current; the share is halved until the
    current formed from all tables is within PLACEMENT_PCT of every sample in every column.
    """
    share = TABLE_SHARE_PCT
    for _ in range(PLACEMENT_TRIES):
        rows = {}
        for name in TABLES:
            values = numpy.array([column.tables[name] for column in columns.values()])
            tolerance = numpy.array([_tolerance(name, voltages, column, share) for column in columns.values()])
            chosen = place(voltages, values, tolerance, PINNED[name])
            if len(chosen) > MAX_ROWS:
                raise PlacementError(f"[{name}] needs {len(chosen)} rows at {share:g} % a table, more than the {MAX_ROWS} IBIS allows")
            rows[name] = chosen
        errors = {key: formed_error_pct({name: (voltages[index], column.tables[name][index]) for name, index in rows.items()}, column)
                  for key, column in columns.items()}
        if max(errors.values()) <= PLACEMENT_PCT:
            return {name: numpy.array(index) for name, index in rows.items()}, errors
        share /= 2
    raise PlacementError(f"the formed current misses {PLACEMENT_PCT:g} % by {max(errors.values()):.3g} % after {PLACEMENT_TRIES} placements")
