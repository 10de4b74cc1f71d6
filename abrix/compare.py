# ---------------------------------------------------------------------------
# compare.py: written figures against hand and second runs
# ---------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import numpy

from . import cells, flow, ibis, jobs, vin, vt, zfit

TOLERANCE_PCT = 2.0
CHECK_CORNER = "tt"
# one configuration of each kind: push-pull, and the open-drain release edge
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


def ramp_dv_by_hand(model, column, vddio, mode):
    """dV of [Ramp] from the I-V tables: 60 % of each edge's swing between its load-line levels."""
    found = []
    for fixture in vt.ramp_fixtures(mode):
        terminal = 0.0 if fixture.terminal == "vssio" else vddio
        swing = ibis.record_level(model, column, vddio, "high", terminal) - ibis.record_level(model, column, vddio, "low", terminal)
        found.append(0.6 * abs(swing))
    return tuple(found)


def waveform_t50(time, volts):
    """Time at which a waveform table first crosses halfway between its first and last values."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    middle = (volts[0] + volts[-1]) / 2
    rising = volts[-1] > volts[0]
    return vt.crossing(time, volts, middle, rising)


RAMP_SLOPE = 2e7           # V/s through mid-rail
RAMP_SPAN = 0.2
RAMP_APPROACH = 20e-9      # from the state's own rail to the start of the slow ramp
RAMP_HOLD = 10e-9


def c_comp_ramp_job(configuration, corner, netlist, state):
    """Second run for C_comp in one receiver state: the disabled pad brought from the state's own
    rail to near mid-rail and ramped slowly through it, away from that rail's side no further."""
    middle = corner.vddio / 2
    start, rail, slope = ((middle - RAMP_SPAN / 2, 0.0, RAMP_SLOPE) if state == "low"
                          else (middle + RAMP_SPAN / 2, corner.vddio, -RAMP_SLOPE))
    duration = RAMP_SPAN / RAMP_SLOPE
    ramp_at = RAMP_APPROACH + RAMP_HOLD
    points = [(0.0, rail), (RAMP_APPROACH, start), (ramp_at, start), (ramp_at + duration, start + slope * duration)]
    pwl = " ".join(f"{moment:.10g} {volts:.6g}" for moment, volts in points)
    values = {"oe_n": corner.vccd, "out": 0.0, "pwl": pwl, "step": duration / 200, "stop": points[-1][0],
              "max_step": duration / 200}
    job = jobs.Job("receiver", corner, configuration, netlist, values, ("time", "vpad#branch", "open_in", "open_in_h"),
                   f"check_ccomp_ramp_{state}_{configuration.name}_{corner.name}")
    return job, slope, ramp_at + duration / 2


def c_comp_from_ramp(result, slope, at_time, state, corner):
    """I / (dV/dt) at at_time of a ramp run whose receiver must be in state there."""
    if not result.ok:
        raise ValueError(f"C_comp ramp run failed: {result.error}")
    time = result.vectors["time"]
    levels = {pin: float(numpy.interp(at_time, time, result.vectors[f"open_{pin}"])) for pin in ("in", "in_h")}
    zfit.check_levels(levels, state, corner, "the C_comp ramp run at mid-rail")
    return -float(numpy.interp(at_time, time, result.vectors["vpad#branch"])) / slope


def pseudo_checks(configuration, corner, record, results):
    """The pseudo-differential figures of the pair bench by hand from the written elements of one
    receiver state, against a second run of the pair in that state (method, differential, common).

    The impedances are compared as well as the errors, because every error is near 100 % where the
    termination dominates, and a factor of 2 in an impedance would hardly move it."""
    frequency = configuration.frequency
    state = record["measured_states"][0]
    series = zfit.element_from_record(record["series"], configuration.name)
    common = ("C", record["states"][state]["r"], record["states"][state]["c"])
    y_hand = zfit.single_ended_admittance(series, common, frequency)
    differential_hand = zfit.true_differential(series, common, frequency)
    common_hand = zfit.true_common(common, frequency)
    method, driven, both = results
    for result in results:
        zfit.confirm_state(result, state, corner, ("p", "n"))
    pad_p, _ = zfit.currents_at(method, frequency, "pair")
    differential = zfit.differential_impedance(driven, frequency)
    common_run = zfit.common_impedance(both, frequency)
    where = f"{configuration.name} pair, IN {state}, {frequency / 1e6:g} MHz"
    second = "second run of the pair"
    by_hand = "by hand from the written elements"
    return [
        Check(f"{where}: magnitude of 2 / Y_se (ohm), {by_hand}", abs(zfit.pseudo_differential(y_hand)), abs(2 / pad_p), second, 1.0),
        Check(f"{where}: magnitude of 1 / (2 Y_se) (ohm), {by_hand}", abs(zfit.pseudo_common(y_hand)), abs(1 / (2 * pad_p)), second, 1.0),
        Check(f"{where}: magnitude of Z_series across 2 Z_comm (ohm), {by_hand}", abs(differential_hand), abs(differential),
              "second run driven at +1/2 and -1/2", 1.0),
        Check(f"{where}: magnitude of Z_comm / 2 (ohm), {by_hand}", abs(common_hand), abs(common_run),
              "second run driving both pads in phase", 1.0),
        Check(f"{where}: pseudo_diff_err_pct, {by_hand}",
              zfit.error_pct(zfit.pseudo_differential(y_hand), differential_hand),
              zfit.error_pct(2 / pad_p, differential), "the bench's formula on the second runs", 1.0),
        Check(f"{where}: pseudo_comm_err_pct, {by_hand}",
              zfit.error_pct(zfit.pseudo_common(y_hand), common_hand),
              zfit.error_pct(1 / (2 * pad_p), common_run), "the bench's formula on the second runs", 1.0),
    ]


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
    left_out = flow.left_out_path(build, cell)
    left_out = flow.read_json(left_out, "models left out") if left_out.exists() else {}
    configurations = [configuration for configuration in configurations if configuration.name not in left_out]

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

    # second runs at one point of each kind: the first configuration, and the open-drain release edge;
    # the step check of the sweep made the runs at half the step
    ramps, pairs = [], []
    for configuration in [item for item in configurations if item in SECOND_RUNS]:
        stem = flow.tables_folder(build, corner.name, cell) / configuration.name
        steps = flow.read_json(stem.with_suffix(".steps.json"), "step check")
        model = models[configuration.name]
        for fixture in vt.ramp_fixtures(configuration.mode):
            if fixture.name not in steps:
                failures.append(f"{configuration.name} {fixture.name} has no step check")
                continue
            again = steps[fixture.name]
            method = (f"second run at {again['step_scale'] / 2:g} of the maximum step"
                      + (f", after {again['refinements']} finer final run{'s' * (again['refinements'] != 1)}"
                         if again["refinements"] else ""))
            checks.append(Check(f"{configuration.name} [Ramp] " + ("dt_r" if fixture.edge == "rise" else "dt_f"),
                                model["ramp"][f"dt_{fixture.edge}"][column], again["second"]["dt"], method))
            table = model["waveforms"][vt.fixtures(configuration.mode).index(fixture)]
            checks.append(Check(f"{configuration.name} waveform {fixture.name}, time to 50 %",
                                waveform_t50(table["time"], table["voltage"][column]), again["second"]["t50"], method))
        record = flow.read_c_comp(stem.with_suffix(".zfit.json"))
        for state in record["measured_states"]:
            ramps.append((configuration, state, record["states"][state]["c"], *c_comp_ramp_job(configuration, corner, netlist, state)))
        if configuration == cells.FIRST:
            nodes = flow.read_json(stem.with_suffix(".nodes.json"), "receiver node sets")
            pairs.append((configuration, record, [zfit.pair_job(configuration, corner, netlist, record["measured_states"][0],
                                                                nodes, drive=drive) for drive in ("single", "differential", "common")]))
    checked = sorted({configuration.vtrip for configuration in configurations if configuration in SECOND_RUNS})
    coarse = [(vtrip, vin.coarse_job(corner, netlist, vtrip)) for vtrip in checked]
    pair_jobs = [job for _, _, listed in pairs for job in listed]
    results = jobs.run([item[3] for item in ramps] + [job for _, job in coarse] + pair_jobs, build)
    ramped = {}
    for (configuration, state, written, _, slope, at_time), result in zip(ramps, results):
        try:
            ramped.setdefault(configuration, []).append(c_comp_from_ramp(result, slope, at_time, state, corner))
            checks.append(Check(f"{configuration.name} C_comp, IN {state}", written, ramped[configuration][-1],
                                f"second run: I / (dV/dt) of a slow ramp at mid-rail, reached from the IN-{state} side",
                                tolerance_pct=3.0))
        except ValueError as error:
            failures.append(f"{configuration.name} IN {state}: {error}")
    for configuration, values in ramped.items():
        if len(values) == len(flow.read_c_comp(flow.tables_folder(build, corner.name, cell) / f"{configuration.name}.zfit.json")
                              ["measured_states"]):
            checks.append(Check(f"{configuration.name} C_comp (mean of the states)", models[configuration.name]["c_comp"][column],
                                sum(values) / len(values), "the mean of the ramp runs of the states", tolerance_pct=3.0))
    for (vtrip, _), result in zip(coarse, results[len(ramps):]):
        model = models[next(item.name for item in configurations if item in SECOND_RUNS and item.vtrip == vtrip)]
        try:
            found = vin.thresholds(result, corner, segment=vin.COARSE_SEGMENT)
            for name, value in (("Vinl", found.vinl), ("Vinh", found.vinh)):
                checks.append(Check(f"VTRIP_SEL = {vtrip} {name}", model[name.lower()][column], value,
                                    f"second run: a {vin.COARSE_SEGMENT * 1e6:g} us ramp each way"))
        except ValueError as error:
            failures.append(f"VTRIP_SEL = {vtrip}: {error}")
    done = iter(results[len(ramps) + len(coarse):])
    for configuration, record, listed in pairs:
        try:
            checks += pseudo_checks(configuration, corner, record, [next(done) for _ in listed])
        except ValueError as error:
            failures.append(f"{configuration.name} pseudo-differential hand calculation: {error}")
    failures += [f"{check.figure} is {check.error_pct:.2f} % from the {check.method}, over {check.tolerance_pct:g} %"
                 for check in checks if not check.passed]
    name = "gpiov2_checks.md" if scope == "sample" else f"gpiov2_checks_{scope}.md"
    write_report(Path(reports) / name, corner, checks, failures, flow.sweep_run_name(build), flow.source_commit(), left_out)
    return failures


def write_report(path, corner, checks, failures, run_name, commit, left_out=None):
    lines = ["# gpiov2 figures checked by hand and by second runs", "",
             f"Generated by 'abrix compare' (abrix/compare.py) at commit {commit}, on the tables of the run {run_name}, "
             f"at corner {corner.name}, typ column of the written IBIS. "
             "Each figure that signoff does not simulate again is compared here with a hand calculation or a second ngspice run.", "",
             "| Figure | Written | Reference | Error (%) | Bound (%) | Reference from |", "|---|---|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check.figure} | {check.written:.5g} | {check.reference:.5g} | {check.error_pct:.3f} | "
                     f"{check.tolerance_pct:g} | {check.method} |")
    lines += ["", "Misses: " + ("; ".join(failures) if failures else "none.")]
    lines += ["", "Models left out of the IBIS file: " + ("; ".join(f"{name} ({'; '.join(misses)})"
                                                             for name, misses in (left_out or {}).items()) or "none.")]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
