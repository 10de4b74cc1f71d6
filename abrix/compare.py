# ---------------------------------------------------------------------------
# compare.py: written figures against hand and second runs
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy
from scipy.optimize import brentq

from . import cells, flow, ibis, jobs, vin, vt, zfit

TOLERANCE_PCT = 2.0
CHECK_CORNER = "tt"
SECOND_RUNS = (cells.FIRST, cells.Configuration(cells.GPIOV2, "100", 0))


@dataclasses.dataclass
class Check:
    figure: str
    written: float
    reference: float
    method: str
    tolerance_pct: float = TOLERANCE_PCT

    @property
    def error_pct(self):
        if self.reference == 0 or not numpy.isfinite(self.reference) or not numpy.isfinite(self.written):
            return numpy.inf
        return abs(self.written - self.reference) / abs(self.reference) * 100

    @property
    def passed(self):
        return self.error_pct <= self.tolerance_pct


def _interp(table, column, volts):
    voltage, current = table
    if volts < voltage[0] or volts > voltage[-1]:
        raise ValueError(f"{volts:g} V lies outside the table ({voltage[0]:g} V to {voltage[-1]:g} V)")
    return float(numpy.interp(volts, voltage, current[column]))


def pad_current(model, column, vddio, volts, driving):
    """Current into the pad of an IBIS model driving high, low or off, summed as a simulator sums the tables.

    A model with no [Pullup] (open-drain) or no [Pulldown] (open-source) is released in that state.
    """
    if driving not in ("high", "low", "off"):
        raise ValueError(f"driving must be high, low or off, not {driving!r}")
    driver = 0.0
    if driving == "high" and model["pullup"] is not None:
        driver = _interp(model["pullup"], column, vddio - volts)
    elif driving == "low" and model["pulldown"] is not None:
        driver = _interp(model["pulldown"], column, volts)
    return driver + _interp(model["gnd_clamp"], column, volts) + _interp(model["power_clamp"], column, vddio - volts)


def load_line_level(model, column, vddio, driving, terminal_volts, r_load=50.0):
    """Pad level where the IBIS tables meet R_load to a terminal: I_into(V) + (V - V_term) / R = 0."""
    def balance(volts):
        return pad_current(model, column, vddio, volts, driving) + (volts - terminal_volts) / r_load

    return brentq(balance, -0.5, vddio + 0.5, xtol=1e-9)


def ramp_dv_by_hand(model, column, vddio, mode):
    """dV of [Ramp] from the I-V tables: 60 % of each edge's swing between its load-line levels."""
    found = []
    for fixture in vt.ramp_fixtures(mode):
        terminal = 0.0 if fixture.terminal == "vssio" else vddio
        swing = load_line_level(model, column, vddio, "high", terminal) - load_line_level(model, column, vddio, "low", terminal)
        found.append(0.6 * abs(swing))
    return tuple(found)


def waveform_t50(time, volts):
    """Time at which a waveform table first crosses halfway between its first and last values."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    middle = (volts[0] + volts[-1]) / 2
    rising = volts[-1] > volts[0]
    return vt.crossing(time, volts, middle, rising)


def c_comp_ramp_job(configuration, corner, netlist, slope=2e7, span=0.2):
    """Second run for C_comp: the disabled pad ramped slowly through mid-rail."""
    middle = corner.vddio / 2
    low, high = middle - span / 2, middle + span / 2
    duration = span / slope
    pwl = f"0 {low:.6g} {duration:.6g} {low:.6g} {2 * duration:.6g} {high:.6g}"
    values = {"oe_n": corner.vccd, "out": 0.0, "pwl": pwl, "step": duration / 200, "stop": 2 * duration,
              "max_step": duration / 200}
    return jobs.Job("iv", corner, configuration, netlist, values, ("time", "i(vpad)"),
                    f"check_ccomp_ramp_{configuration.name}_{corner.name}"), slope, 1.5 * duration


def c_comp_from_ramp(result, slope, at_time):
    if not result.ok:
        raise ValueError(f"C_comp ramp run failed: {result.error}")
    return -float(numpy.interp(at_time, result.vectors["time"], result.vectors["i(vpad)"])) / slope


def run(build, cell, configurations, corners, reports, scope="sample"):
    """Compare the written IBIS with hand calculations and second runs at the tt corner."""
    chosen = {corner.name: corner for corner in corners}
    if CHECK_CORNER not in chosen:
        return [f"the checks run at corner {CHECK_CORNER}, which was not characterised"]
    corner = chosen[CHECK_CORNER]
    checks, failures = [], []
    models = ibis.read(flow.ibis_path(build, cell))
    netlist = flow.netlist_path(build, cell)
    column = corner.column

    # [Ramp] dV of every model against the load line of its written I-V tables
    for configuration in configurations:
        if configuration.mode.output:
            model = models[configuration.name]
            rise, fall = ramp_dv_by_hand(model, column, corner.vddio, configuration.mode)
            checks.append(Check(f"{configuration.name} [Ramp] dV_r", model["ramp"]["dv_rise"][column], rise, "load line of the written I-V tables"))
            checks.append(Check(f"{configuration.name} [Ramp] dV_f", model["ramp"]["dv_fall"][column], fall, "load line of the written I-V tables"))

    # [R Series] of the pad pair against its termination, by hand
    pair = ibis.read(flow.pair_ibis_path(build, cell))
    for name in [name for name, model in pair.items() if model["model_type"] == "Series" and model["series"]]:
        for kind, values in pair[name]["series"].items():
            if kind == "R":
                checks.append(Check(f"{name} [R Series]", values[column], zfit.TERMINATION,
                                    "the termination across the pads, by hand", tolerance_pct=1.0))

    # second runs at one point of each kind: the first configuration, and the open-drain release edge
    second, ramps = [], []
    for configuration in [item for item in configurations if item in SECOND_RUNS]:
        stem = flow.tables_folder(build, corner.name, cell) / configuration.name
        edges = flow.read_edges(stem.with_suffix(".vt.csv"))
        for fixture in vt.ramp_fixtures(configuration.mode):
            second.append((configuration, fixture, edges[fixture], vt.final_job(configuration, corner, netlist, fixture, edges[fixture],
                                                                                step_fraction=vt.STEP_FRACTION / 2)))
        ramps.append((configuration, *c_comp_ramp_job(configuration, corner, netlist)))
    checked = sorted({configuration.vtrip for configuration in configurations if configuration in SECOND_RUNS})
    coarse = [(vtrip, vin.coarse_job(corner, netlist, vtrip)) for vtrip in checked]
    results = jobs.run([job for *_, job in second] + [job for _, job, _, _ in ramps] + [job for _, job in coarse], build)
    for (configuration, fixture, edge, _), result in zip(second, results):
        label = f"{configuration.name} [Ramp] " + ("dt_r" if fixture.edge == "rise" else "dt_f")
        if not result.ok:
            failures.append(f"second run for {label} failed: {result.error}")
            continue
        again = vt.measure(result.vectors["time"], result.vectors["v(pad)"], fixture.edge, edge.start, edge.end)
        model = models[configuration.name]
        checks.append(Check(label, model["ramp"][f"dt_{fixture.edge}"][column], again.dt, "second run at half the maximum step"))
        table = model["waveforms"][vt.fixtures(configuration.mode).index(fixture)]
        checks.append(Check(f"{configuration.name} waveform {fixture.name}, time to 50 %",
                            waveform_t50(table["time"], table["voltage"][column]), again.t50 - vt.EDGE_AT,
                            "second run at half the maximum step"))
    for (configuration, _, slope, at_time), result in zip(ramps, results[len(second):]):
        try:
            checks.append(Check(f"{configuration.name} C_comp", models[configuration.name]["c_comp"][column],
                                c_comp_from_ramp(result, slope, at_time),
                                "second run: I / (dV/dt) of a slow ramp at mid-rail", tolerance_pct=3.0))
        except ValueError as error:
            failures.append(f"{configuration.name}: {error}")
    for (vtrip, _), result in zip(coarse, results[len(second) + len(ramps):]):
        model = models[next(item.name for item in configurations if item in SECOND_RUNS and item.vtrip == vtrip)]
        try:
            found = vin.thresholds(result, corner, segment=vin.COARSE_SEGMENT)
            for name, value in (("Vinl", found.vinl), ("Vinh", found.vinh)):
                checks.append(Check(f"VTRIP_SEL = {vtrip} {name}", model[name.lower()][column], value,
                                    f"second run: a {vin.COARSE_SEGMENT * 1e6:g} us ramp each way"))
        except ValueError as error:
            failures.append(f"VTRIP_SEL = {vtrip}: {error}")
    failures += [f"{check.figure} is {check.error_pct:.2f} % from the {check.method}, over {check.tolerance_pct:g} %"
                 for check in checks if not check.passed]
    name = "gpiov2_checks.md" if scope == "sample" else f"gpiov2_checks_{scope}.md"
    write_report(Path(reports) / name, corner, checks, failures)
    return failures


def write_report(path, corner, checks, failures):
    lines = ["# gpiov2 figures checked by hand and by second runs", "",
             f"Generated by 'abrix compare' (abrix/compare.py) at corner {corner.name}, typ column of the written IBIS. "
             "Each figure that signoff does not simulate again is compared here with a hand calculation or a second ngspice run.", "",
             "| Figure | Written | Reference | Error (%) | Bound (%) | Reference from |", "|---|---|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check.figure} | {check.written:.5g} | {check.reference:.5g} | {check.error_pct:.3f} | "
                     f"{check.tolerance_pct:g} | {check.method} |")
    lines += ["", "Misses: " + ("; ".join(failures) if failures else "none.")]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
