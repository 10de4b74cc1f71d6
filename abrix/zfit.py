# ---------------------------------------------------------------------------
# zfit.py: pad admittance, C_comp and the true-differential impedance fit
# ---------------------------------------------------------------------------
# The method is that of "True Differential IBIS model for SerDes Analog Buffer", section
# "Flow used to create differential IBIS model": V_AC on pad P, V_DC on pad N, the series
# element from I_Diff and the common-mode element from I_Comm, each as an effective parallel
# pair at the operating frequency.

import dataclasses
import math

import numpy

from . import cells, kit
from .jobs import DECKS, DeckJob, Job, JobError
from .netlist import ports as netlist_ports

REACTANCE_FLOOR = 1e-4     # |Im(I_Diff)| below this share of |Re(I_Diff)|: a resistor alone
OPEN_SHARE = 1e-9          # |I_Diff| below this share of the current into pad P: no series element
PER_DECADE = 20
SPAN = 10.0                # the fit is swept from a tenth to ten times the operating frequency
FREQUENCY_MATCH = 1e-6     # relative distance of the swept point taken as the operating frequency
TERMINATION = 100.0        # ohms across the pad pair
SYNTHETIC_FREQUENCY = 5e9  # the 10 Gb/s link of the reference
VECTORS = ("frequency", "i(vac)", "i(vdc)")
INDUCTOR_DC_OHMS = 1e-6


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# single pad: C_comp by its own AC run (ac_pad.sp)
# ---------------------------------------------------------------------------

def c_comp_job(configuration, corner, netlist, frequency=None):
    """AC run of the disabled pad, biased at mid-rail."""
    frequency = frequency or configuration.frequency
    values = {"oe_n": corner.vccd, "out": 0.0, "v_bias": corner.vddio / 2, "frequency": frequency}
    return Job("ac_pad", corner, configuration, netlist, values, ("frequency", "i(vpad)"),
               f"ac_{configuration.name}_{corner.name}")


def pad_current(result):
    """Current into the pad for 1 V of AC; ngspice's i(vpad) flows into the source's positive node."""
    return -complex(result.vectors["i(vpad)"][0])


def parallel_elements(current, volts, frequency):
    """Effective parallel R and C of an admittance I / V."""
    admittance = current / volts
    if admittance.real == 0 and admittance.imag == 0:
        raise ValueError("zero admittance has no parallel elements")
    resistance = math.inf if admittance.real == 0 else 1.0 / admittance.real
    capacitance = admittance.imag / (2 * math.pi * frequency)
    return resistance, capacitance


def c_comp(result):
    if not result.ok:
        raise ValueError(f"AC run failed: {result.error}")
    frequency = float(result.vectors["frequency"][0].real)
    resistance, capacitance = parallel_elements(pad_current(result), 1.0, frequency)
    if capacitance <= 0:
        raise ValueError(f"disabled pad reads {capacitance:.4g} F at {frequency:g} Hz, which is no capacitance")
    return capacitance, resistance


# ---------------------------------------------------------------------------
# true-differential currents and elements
# ---------------------------------------------------------------------------

def pair_currents(i_ac, i_dc):
    """I_Diff and I_Comm, taken into the pads, from the two sources' ngspice currents.

    I_Diff leaves pad N into V_DC, which ngspice reports as i(V_DC); pad P takes -i(V_AC).
    """
    i_diff = complex(i_dc)
    return i_diff, -complex(i_ac) - i_diff


def series_element(i_diff, volts, frequency):
    """The series element by the sign of Im(I_Diff): ("R", R), ("L", R, L) or ("C", R, C).

    R = V_AC / Re(I_Diff) and X = V_AC / Im(I_Diff); a negative X is an inductance -X / w, a
    positive one the capacitance 1 / (w X). Below REACTANCE_FLOOR of Re(I_Diff) the element is a
    resistor alone.
    """
    if i_diff == 0:
        raise FitError("I_Diff is zero, so there is no series element to fit")
    if i_diff.real < 0:
        raise FitError(f"Re(I_Diff) = {i_diff.real:.4g} A gives a negative resistance: the current's sense is wrong")
    resistance = volts / i_diff.real if i_diff.real else math.inf
    if abs(i_diff.imag) < REACTANCE_FLOOR * abs(i_diff.real):
        return ("R", resistance)
    reactance = volts / i_diff.imag
    omega = 2 * math.pi * frequency
    if i_diff.imag < 0:
        return ("L", resistance, -reactance / omega)
    return ("C", resistance, 1.0 / (omega * reactance))


def pair_series(i_diff, i_pad_p, volts, frequency):
    """series_element, or ("open",) when I_Diff is below OPEN_SHARE of the current into pad P."""
    if abs(i_pad_p) == 0:
        raise FitError("no current enters pad P, so the pair was not driven")
    if abs(i_diff) <= OPEN_SHARE * abs(i_pad_p):
        return ("open",)
    return series_element(i_diff, volts, frequency)


def common_element(i_comm, volts, frequency):
    """("C", R, C) of Z_comm, which the method always takes as an effective parallel RC."""
    if i_comm == 0:
        raise FitError("I_Comm is zero, so there is no common-mode element to fit")
    if i_comm.real < 0:
        raise FitError(f"Re(I_Comm) = {i_comm.real:.4g} A gives a negative resistance: the current's sense is wrong")
    resistance, capacitance = parallel_elements(i_comm, volts, frequency)
    if capacitance <= 0:
        raise FitError(f"Z_comm reads {capacitance:.4g} F at {frequency:g} Hz, which is no parallel RC")
    return ("C", resistance, capacitance)


@dataclasses.dataclass
class PairFit:
    """A swept pair run reduced at its operating frequency."""
    operating: float
    frequency: numpy.ndarray
    i_diff: numpy.ndarray
    i_comm: numpy.ndarray
    series: tuple
    common: tuple

    def elements_at(self, index):
        """(series, common) at one swept point, for plots; an element that does not fit is None."""
        volts = 1.0
        found = []
        for fit, current in ((pair_series, (self.i_diff[index], self.i_diff[index] + self.i_comm[index])),
                             (common_element, (self.i_comm[index],))):
            try:
                found.append(fit(*current, volts, self.frequency[index]))
            except (FitError, ValueError):
                found.append(None)
        return tuple(found)


def fit_sweep(frequency, i_ac, i_dc, operating, volts=1.0):
    """The pair's elements at the operating frequency, which must be one of the swept points."""
    frequency = numpy.real(numpy.asarray(frequency)).astype(float)
    i_ac, i_dc = numpy.asarray(i_ac, complex), numpy.asarray(i_dc, complex)
    if not (len(frequency) == len(i_ac) == len(i_dc)) or not len(frequency):
        raise FitError("the swept frequencies and currents are missing or unequal in length")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(i_ac)) and numpy.all(numpy.isfinite(i_dc))):
        raise FitError("a swept frequency or current is not finite")
    index = int(numpy.argmin(abs(frequency - operating)))
    if abs(frequency[index] - operating) > FREQUENCY_MATCH * operating:
        raise FitError(f"the sweep has no point at the operating frequency {operating:g} Hz "
                       f"(nearest {frequency[index]:g} Hz)")
    i_diff = i_dc.copy()
    i_comm = -i_ac - i_dc
    series = pair_series(complex(i_diff[index]), complex(-i_ac[index]), volts, frequency[index])
    common = common_element(complex(i_comm[index]), volts, frequency[index])
    return PairFit(float(operating), frequency, i_diff, i_comm, series, common)


def fit(result, operating):
    if not result.ok:
        raise FitError(f"AC pair run failed: {result.error}")
    missing = [name for name in VECTORS if name not in result.vectors]
    if missing:
        raise FitError(f"AC pair run has no vector {', '.join(missing)}")
    return fit_sweep(result.vectors["frequency"], result.vectors["i(vac)"], result.vectors["i(vdc)"], operating)


def currents_at(result, operating, what):
    """Currents into pads P and N at the operating frequency of a driven pair run."""
    if not result.ok:
        raise FitError(f"{what} AC run failed: {result.error}")
    frequency = numpy.real(result.vectors["frequency"])
    index = int(numpy.argmin(abs(frequency - operating)))
    if abs(frequency[index] - operating) > FREQUENCY_MATCH * operating:
        raise FitError(f"the {what} sweep has no point at {operating:g} Hz")
    return -complex(result.vectors["i(vac)"][index]), -complex(result.vectors["i(vdc)"][index])


def differential_impedance(result, operating):
    """V(P) - V(N) over the current into pad P, from a run driven at +1/2 and -1/2."""
    current, _ = currents_at(result, operating, "differential")
    if current == 0:
        raise FitError("no current enters pad P in the differential run")
    return 1.0 / current


def common_impedance(result, operating):
    """V over the current into both pads, from a run that drives both at 1 V in phase."""
    pad_p, pad_n = currents_at(result, operating, "common-mode")
    if pad_p + pad_n == 0:
        raise FitError("no current enters the pads in the common-mode run")
    return 1.0 / (pad_p + pad_n)


def impedance(element, frequency):
    """Complex impedance of an effective parallel pair; an open element is None."""
    if element[0] == "open":
        return None
    admittance = 0j if element[1] == math.inf else 1.0 / element[1]
    omega = 2 * math.pi * frequency
    if element[0] == "L":
        admittance += 1.0 / (1j * omega * element[2])
    elif element[0] == "C":
        admittance += 1j * omega * element[2]
    return 1.0 / admittance


def true_differential(series, common, frequency):
    """Differential impedance of the true-differential model: Z_series across 2 Z_comm."""
    z_common = 2 * impedance(common, frequency)
    z_series = impedance(series, frequency)
    return z_common if z_series is None else 1.0 / (1.0 / z_series + 1.0 / z_common)


def single_ended_admittance(series, common, frequency):
    """Y_se of one pad as a single-ended flow extracts it, its partner present and held at its bias:
    1 / Z_series + 1 / Z_comm to ground."""
    z_series = impedance(series, frequency)
    return 1.0 / impedance(common, frequency) + (0j if z_series is None else 1.0 / z_series)


def pseudo_differential(y_single):
    """Differential impedance of two single-ended models, nothing between the pads: 2 / Y_se."""
    return 2.0 / y_single


def pseudo_common(y_single):
    """Common-mode impedance of the same two models, both pads driven together: 1 / (2 Y_se)."""
    return 1.0 / (2.0 * y_single)


def true_common(common, frequency):
    """Common-mode impedance of the true-differential model: Z_comm / 2."""
    return impedance(common, frequency) / 2


def error_pct(found, expected):
    """Relative error in percent of a recovered value, real or complex."""
    if expected == 0 or not numpy.isfinite(expected) or not numpy.isfinite(found):
        raise FitError(f"no relative error of {found!r} against {expected!r}")
    return float(abs(found - expected) / abs(expected) * 100)


# ---------------------------------------------------------------------------
# networks and decks
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Network:
    """A synthetic pair: series (R, "L" or "C", value) between the pads, or None, and a
    common-mode (R, C) from each pad to ground."""
    name: str
    series: tuple | None
    common: tuple


# Figures of the reference's test case, section "Flow used to create differential IBIS model"
NETWORKS = (
    Network("rx", (220.0, "L", 9.8e-9), (80.0, 0.223e-12)),
    Network("tx", None, (50.0, 0.500e-12)),
    Network("cap", (150.0, "C", 0.5e-12), (50.0, 0.500e-12)),
)


def network_lines(network):
    """The synthetic pair as SPICE elements between padp, padn and ground."""
    lines = [f"* synthetic network {network.name}"]
    if network.series is not None:
        resistance, kind, value = network.series
        lines.append(f"rseries  padp padn {resistance:.10g}")
        if kind == "L":
            # at the operating point an inductor between the two sources closes a loop of voltage
            # sources, which ngspice cannot solve; INDUCTOR_DC_OHMS in series opens it, and it
            # moves the fitted R by 2.3e-9 of its value and L by less at SYNTHETIC_FREQUENCY
            lines += [f"lseries  padp lmid {value:.10g}", f"rlseries lmid padn {INDUCTOR_DC_OHMS:g}"]
        else:
            lines.append(f"cseries  padp padn {value:.10g}")
    resistance, capacitance = network.common
    for pad in ("p", "n"):
        lines += [f"rcomm_{pad}  pad{pad} 0 {resistance:.10g}", f"ccomm_{pad}  pad{pad} 0 {capacitance:.10g}"]
    return lines


def pad_lines(header, netlist, configuration, corner, pads=("p", "n"), termination=TERMINATION):
    """gpiov2 pads in hi-Z (OE_N = 1) on padp and padn, across the termination when both are there."""
    ports = netlist_ports(netlist, configuration.cell)
    lines = [header, f'.include "{netlist}"', "", "* supplies", *cells.supply_lines(corner), "",
             "* mode and control pins",
             cells.bias_lines(configuration.cell, configuration.dm, configuration.slow, corner, configuration.vtrip,
                              suffixes=tuple(f"_{pad}" for pad in pads)),
             f"voe_n    oe_n     0 {corner.vccd:g}", "vout     out      0 0", "", "* pads"]
    lines += [cells.instance(configuration.cell, ports, configuration.dm, f"xpad{pad}", f"pad{pad}", f"_{pad}")
              for pad in pads]
    if len(pads) == 2:
        lines.append(f"rterm    padp     padn {termination:.10g}")
    return lines


def kit_header(corner):
    return f'.lib "{kit.models()}" {corner.process}\n.temp {corner.temp:g}'


DRIVES = {"single": (1.0, 0.0, 0.0), "differential": (0.5, 0.5, 180.0), "common": (1.0, 1.0, 0.0)}


def deck(network, title, operating, v_bias=0.0, drive="single", probes=()):
    """decks/ac_pair.sp filled: "single" is the method's excitation, "differential" drives
    pad P at +1/2 and pad N at -1/2, and "common" both pads at 1 V in phase.

    probes are node voltages saved in the AC run's own operating point (see OP_PLOT).
    """
    path = DECKS / "ac_pair.sp"
    if not path.exists():
        raise JobError(f"deck template {path} is missing")
    ac_p, ac_n, phase_n = DRIVES[drive]
    printed = " ".join(f"v({node})" for node in probes)
    values = {"title": title, "network": "\n".join(network), "v_bias": f"{v_bias:.10g}", "ac_p": f"{ac_p:g}",
              "ac_n": f"{ac_n:g}", "phase_n": f"{phase_n:g}", "per_decade": PER_DECADE,
              "start": f"{operating / SPAN:.10g}", "stop": f"{operating * SPAN:.10g}",
              "probes": printed}
    try:
        return path.read_text().format(**values)
    except KeyError as missing:
        raise JobError(f"deck ac_pair.sp needs a value for {missing}") from None


def network_job(network):
    text = deck(network_lines(network), f"synthetic network {network.name}", SYNTHETIC_FREQUENCY)
    return DeckJob(text, f"zfit_{network.name}", VECTORS)


def pair_job(configuration, corner, netlist, state, nodes, header=None, drive="single", pads=("p", "n")):
    """The pad pair (or, with one pad, the single pad) at the configuration's frequency and mid-rail,
    each pad's receiver in state by the node sets of nodes (see node_sets)."""
    header = header or kit_header(corner)
    files = (netlist,) if header != kit_header(corner) else (netlist, kit.models())
    what = "pair" if len(pads) == 2 else "single"
    lines = pad_lines(header, netlist, configuration, corner, pads) + ["", f"* receivers with IN {state}"]
    lines += nodeset_lines(nodes[state], pads)
    text = deck(lines, f"{configuration.name} {what} at {corner.name}, IN {state}", configuration.frequency,
                corner.vddio / 2, drive, probes=receiver_probes(pads))
    probes = tuple(f"{OP_PLOT}.{node}" for node in receiver_probes(pads))
    return DeckJob(text, f"zfit_{what}_{drive}_{state}_{configuration.name}_{corner.name}", VECTORS + probes, files,
                   values={"state": state, "pads": pads})


# ---------------------------------------------------------------------------
# receiver states
# ---------------------------------------------------------------------------
# The disabled pad's receiver has hysteresis, so at mid-rail it can hold IN low or IN high,
# and the admittance differs between the two. Each AC run sets its state with node sets taken
# from a transient that reaches the bias from the state's own side, and confirms IN and IN_H
# from an operating point solved with the same node sets, because ngspice solves the operating
# point afresh at the start of every ac and otherwise lands where its solver path leads.

STATES = ("low", "high")
PATH_RAMP = 20e-9          # each PAD move of the state path
PATH_HOLD = 40e-9          # each hold, at the bias and at VDDIO
PATH_STEP = 1e-9
LEVEL_SHARE = 0.1          # IN and IN_H within this share of their supply of the asked rail
# keepopinfo writes the operating point that an ac solved as a plot of its own, which is op1
# because the session destroys every plot after each job
OP_PLOT = "op1"
PATH_NODES = ("xdut.*", "open_*")


def receiver_states(vinl, vinh, bias):
    """The receiver states that exist at the bias: both inside the hysteresis, one outside it."""
    if not all(numpy.isfinite(value) for value in (vinl, vinh, bias)) or not vinl < vinh:
        raise FitError(f"Vinl = {vinl!r} V and Vinh = {vinh!r} V are no hysteresis band")
    if bias >= vinh:
        return ("high",)
    if bias <= vinl:
        return ("low",)
    return STATES


def path_points(corner):
    """(PWL text, time of the IN-low sample, time of the IN-high sample) of the state path."""
    bias = corner.vddio / 2
    points = [(0.0, 0.0), (PATH_RAMP, bias), (PATH_RAMP + PATH_HOLD, bias), (2 * PATH_RAMP + PATH_HOLD, corner.vddio),
              (2 * PATH_RAMP + 2 * PATH_HOLD, corner.vddio), (3 * PATH_RAMP + 2 * PATH_HOLD, bias),
              (3 * PATH_RAMP + 3 * PATH_HOLD, bias)]
    return " ".join(f"{moment:.10g} {volts:.10g}" for moment, volts in points), points[2][0], points[-1][0]


def path_job(configuration, corner, netlist):
    """The single pad, driver off, brought to the bias from below and from above (decks/receiver.sp)."""
    pwl, _, stop = path_points(corner)
    values = {"oe_n": corner.vccd, "out": 0.0, "pwl": pwl, "step": PATH_STEP, "stop": stop, "max_step": PATH_STEP}
    return Job("receiver", corner, configuration, netlist, values, ("time", *PATH_NODES),
               f"receiver_{configuration.name}_{corner.name}")


def node_sets(result, corner):
    """Node voltages of the single pad in each state, {"low": {node: volts}, "high": {...}},
    taken at the end of each hold of the state path."""
    if not result.ok:
        raise FitError(f"receiver state path failed: {result.error}")
    time = numpy.real(result.vectors.get("time", numpy.array([])))
    _, low, high = path_points(corner)
    if not len(time) or time[-1] < high * (1 - 1e-9):
        raise FitError("the receiver state path ended before its last hold")
    found = {}
    for state, moment in (("low", low), ("high", high)):
        found[state] = {name: float(numpy.interp(moment, time, numpy.real(values)))
                        for name, values in result.vectors.items() if name != "time"}
    for state in STATES:
        for node in ("open_in", "open_in_h"):
            if node not in found[state]:
                raise FitError(f"the receiver state path saved no {node}")
    return found


def path_reached(nodes, state, corner):
    """FitError unless the state path's sample of state shows IN and IN_H at that state's level."""
    check_levels({"in": nodes[state]["open_in"], "in_h": nodes[state]["open_in_h"]}, state, corner,
                 "the state path at the bias")


def check_levels(levels, state, corner, where):
    """FitError unless IN and IN_H lie within LEVEL_SHARE of their supply of state's rail."""
    if state not in STATES:
        raise FitError(f"{state!r} is no receiver state")
    for pin, supply in (("in", corner.vccd), ("in_h", corner.vddio)):
        value = levels.get(pin)
        if value is None or not numpy.isfinite(value):
            raise FitError(f"{where}: {pin.upper()} was not read")
        wanted = 0.0 if state == "low" else supply
        if abs(value - wanted) > LEVEL_SHARE * supply:
            raise FitError(f"{where}: {pin.upper()} is {value:.4g} V, not {state} as set")


def nodeset_lines(nodes, pads):
    """.nodeset lines of each pad of a pair deck from the single pad's node voltages."""
    lines = []
    for pad in pads:
        for name, volts in sorted(nodes.items()):
            if name.startswith("xdut."):
                node = f"xpad{pad}." + name[len("xdut."):]
            elif name.startswith("open_"):
                node = f"{name}_{pad}"
            else:
                raise FitError(f"node {name} belongs to no pad")
            lines.append(f".nodeset v({node})={volts:.6g}")
    return lines


def receiver_probes(pads):
    return [f"open_{pin}_{pad}" for pad in pads for pin in ("in", "in_h")]


def confirm_state(result, state, corner, pads):
    """FitError unless every pad's IN and IN_H, read from the AC run's own operating point, are in state."""
    if not result.ok:
        raise FitError(f"AC run with IN {state} failed: {result.error}")
    for pad in pads:
        levels = {}
        for pin in ("in", "in_h"):
            found = result.vectors.get(f"{OP_PLOT}.open_{pin}_{pad}")
            levels[pin] = float(numpy.real(found[0])) if found is not None and len(found) == 1 else None
        check_levels(levels, state, corner, f"pad {pad.upper()} at the operating point of the IN-{state} run")


# ---------------------------------------------------------------------------
# the flow's jobs and reduction
# ---------------------------------------------------------------------------

def jobs(configuration, corner, netlist, states, nodes):
    """The pad pair's run in each receiver state, for one configuration and corner.

    The single pad is not run here: the pair bench runs it beside the pair at every corner.
    """
    return [pair_job(configuration, corner, netlist, state, nodes) for state in states]


def element_record(element):
    """An element as JSON: kind, r, and l or c."""
    record = {"kind": element[0]}
    if element[0] != "open":
        record["r"] = float(element[1])
    if element[0] in ("L", "C"):
        record[element[0].lower()] = float(element[2])
    return record


def element_from_record(record, where):
    kind = record.get("kind")
    try:
        if kind == "open":
            return ("open",)
        if kind == "R":
            return ("R", float(record["r"]))
        if kind in ("L", "C"):
            return (kind, float(record["r"]), float(record[kind.lower()]))
    except (KeyError, TypeError, ValueError):
        pass
    raise FitError(f"{where}: {record!r} is not an element")


def reduce(configuration, corner, states, results):
    """(record, sweep) of one configuration and corner from the results of jobs() in states.

    Each run must show its receiver in the state it was set to. C_comp and the common-mode R
    written to IBIS are those of Z_comm fitted to the mean of the states' currents, so C_comp is
    the mean of the states' C. Where one state exists, it stands for both.
    """
    if len(states) != len(results) or not states:
        raise FitError(f"{len(results)} AC runs for the receiver states {', '.join(states) or 'none'}")
    fits = {}
    for state, result in zip(states, results):
        confirm_state(result, state, corner, ("p", "n"))
        fits[state] = fit(result, configuration.frequency)
    found = mean_fit(list(fits.values()))
    kept = {state: {"r": float(fits[state].common[1]), "c": float(fits[state].common[2])} for state in states}
    record = {"c_comp": float(found.common[2]), "r_comm": float(found.common[1]), "frequency": configuration.frequency,
              "temp": corner.temp, "series": element_record(found.series), "measured_states": list(states),
              "states": {state: kept.get(state, kept[states[0]]) for state in STATES}}
    return record, found


def mean_fit(fits):
    """The fit of the mean currents of several fits of one sweep."""
    first = fits[0]
    if any(len(found.frequency) != len(first.frequency) or numpy.any(found.frequency != first.frequency) for found in fits):
        raise FitError("the receiver states were swept at different frequencies")
    i_diff = numpy.mean([found.i_diff for found in fits], axis=0)
    i_comm = numpy.mean([found.i_comm for found in fits], axis=0)
    return fit_sweep(first.frequency, -(i_diff + i_comm), i_diff, first.operating)


def network_reduce(network, result):
    return fit(result, SYNTHETIC_FREQUENCY)


def recovered(network, found):
    """Errors in percent of each element of a synthetic network, and whether the sign rule held.

    The keys are the locked rows' figures without the "_err_pct": rx_series_r, rx_comm_c, ...
    """
    errors = {}
    resistance, capacitance = network.common
    errors[f"{network.name}_comm_r"] = error_pct(found.common[1], resistance)
    errors[f"{network.name}_comm_c"] = error_pct(found.common[2], capacitance)
    if network.series is None:
        return errors, found.series == ("open",)
    resistance, kind, value = network.series
    if found.series[0] in ("R", "L", "C"):
        errors[f"{network.name}_series_r"] = error_pct(found.series[1], resistance)
    if found.series[0] == kind:
        errors[f"{network.name}_series_{kind.lower()}"] = error_pct(found.series[2], value)
    return errors, found.series[0] == kind


# ---------------------------------------------------------------------------
# plot
# ---------------------------------------------------------------------------

def _scaled(axis):
    """A log axis for values over a decade apart, and a flat one shown within 1 % of its value."""
    values = numpy.concatenate([line.get_ydata() for line in axis.get_lines() if len(line.get_ydata()) > 2] or [[]])
    values = values[numpy.isfinite(values) & (values > 0)]
    axis.ticklabel_format(axis="y", useOffset=False, style="plain") if axis.get_yscale() == "linear" else None
    if not len(values):
        return
    low, high = values.min(), values.max()
    if high > 10 * low:
        axis.set_yscale("log")
    elif high - low < 1e-3 * high:
        middle = (high + low) / 2
        axis.set_ylim(middle * 0.99, middle * 1.01)


def plot(found, path, title):
    """R and L or C of Z_series and Z_comm from a tenth to ten times the operating frequency."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    series, common = zip(*(found.elements_at(index) for index in range(len(found.frequency))))
    figure, axes = plt.subplots(2, 2, figsize=(10, 6.5), sharex=True)
    for row, (name, elements, chosen) in enumerate((("Z_series", series, found.series), ("Z_comm", common, found.common))):
        resistance = [element[1] if element and element[0] != "open" else numpy.nan for element in elements]
        axes[row][0].semilogx(found.frequency, resistance, color="C0")
        axes[row][0].set_ylabel(f"{name} R (ohm)")
        for kind, scale, unit, color in (("L", 1e9, "nH", "C1"), ("C", 1e12, "pF", "C2")):
            values = [element[2] * scale if element and element[0] == kind else numpy.nan for element in elements]
            if not numpy.all(numpy.isnan(values)):
                axes[row][1].semilogx(found.frequency, values, color=color, label=f"{kind} ({unit})")
        if chosen[0] in ("open", "R"):
            axes[row][1].set_yticks([])
        if chosen[0] == "open":
            axes[row][1].text(0.5, 0.5, "no series element (I_Diff is zero)", transform=axes[row][1].transAxes, ha="center")
        elif chosen[0] == "R":
            axes[row][1].text(0.5, 0.5, "resistor alone: |Im(I_Diff)| below\n1e-4 of |Re(I_Diff)|",
                              transform=axes[row][1].transAxes, ha="center")
        else:
            axes[row][1].plot([found.operating], [chosen[2] * (1e9 if chosen[0] == "L" else 1e12)], "ko")
            axes[row][1].legend(fontsize=8)
        if chosen[0] != "open":
            axes[row][0].plot([found.operating], [chosen[1]], "ko")
        axes[row][1].set_ylabel(f"{name} L or C")
        for axis in axes[row]:
            axis.axvline(found.operating, color="k", linewidth=0.6, linestyle=":")
            axis.grid(True, alpha=0.3)
    for axis in axes.flat:
        _scaled(axis)
    for axis in axes[1]:
        axis.set_xlabel("frequency (Hz)")
    figure.suptitle(f"{title}: effective parallel elements, operating point {found.operating:g} Hz (dots)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path
