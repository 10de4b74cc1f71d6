# ---------------------------------------------------------------------------
# iv.py: I-V sweeps and IBIS I-V tables
# ---------------------------------------------------------------------------

import dataclasses

import numpy

from .jobs import Job

SEGMENT = 10e-3          # seconds a table voltage is approached over
MAX_ROWS = 100


def table_voltages():
    """One list of table voltages for every corner: -5.5 V to 11 V, dense within 1 V of each rail."""
    coarse = numpy.arange(-5.5, 11.0001, 0.5)
    dense = [numpy.arange(-1.0, 1.0001, 0.1), numpy.arange(2.0, 4.3001, 0.1), numpy.arange(4.5, 6.5001, 0.1)]
    voltages = numpy.unique(numpy.round(numpy.concatenate([coarse, *dense]), 6))
    if len(voltages) > MAX_ROWS:
        raise ValueError(f"{len(voltages)} table voltages, more than the {MAX_ROWS} rows IBIS allows")
    return voltages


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


def jobs(configuration, corner, netlist, voltages):
    made = []
    for sweep in sweeps(corner, voltages):
        pwl, times = staircase(sweep.pad)
        values = {"oe_n": sweep.oe_n, "out": sweep.out, "pwl": pwl, "step": SEGMENT / 2,
                  "stop": times[-1], "max_step": SEGMENT / 2}
        made.append(Job("iv", corner, configuration, netlist, values, ("time", "i(vpad)", "v(pad)"),
                        f"iv_{configuration.name}_{corner.name}_{sweep.name}", point_limit=20 * len(sweep.pad) + 100))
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


def tables(corner, voltages, results):
    """[Pulldown], [Pullup], [GND Clamp] and [POWER Clamp] of one corner, current into the pad."""
    plan = sweeps(corner, voltages)
    measured = {}
    for sweep, result in zip(plan, results):
        if not result.ok:
            raise ValueError(f"sweep {sweep.name} at {corner.name} failed: {result.error}")
        measured[sweep.name] = dict(zip(numpy.round(sweep.pad, 6), currents(result, sweep.pad)))

    def at(name, pads):
        return numpy.array([measured[name][pad] for pad in numpy.round(pads, 6)])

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
