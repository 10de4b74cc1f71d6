# ---------------------------------------------------------------------------
# flow.py: characterisation stages from netlist to IBIS
# ---------------------------------------------------------------------------

import csv
import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path

import numpy

from . import cache, cells, ibis, iv, jobs, kit, kitref, liberty, netlist, pincap, tristate, vin, vt, zfit


class FlowError(RuntimeError):
    pass


def source_commit():
    """git describe of the characteriser's own tree, naming the run in reports and headers.

    Changes under reports/ do not mark the tree dirty, because the generators write there.
    """
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, cwd=Path(__file__).parent).stdout.strip()

    try:
        found = git("describe", "--always")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ":/", ":(top,exclude)reports")
    except OSError:
        found, changed = "", ""
    return (found + "-dirty" * bool(changed)) if found else "unknown"


def sweep_run_name(build):
    """The run named in the run report of the last sweep, which made every table."""
    report = Path(build) / "run_report.md"
    found = re.search(r"(?m)^Run: (.+)\.$", report.read_text()) if report.exists() else None
    if not found:
        raise FlowError(f"{report} names no sweep run: run 'abrix sweep' first")
    return found[1]


def netlist_path(build, cell):
    return Path(build).resolve() / "netlist" / f"{cell}.sp"


def tables_folder(build, corner, cell):
    return Path(build) / "tables" / corner / cell


# ---------------------------------------------------------------------------
# stages and the netlist each output came from
# ---------------------------------------------------------------------------

STAGES = ("iv", "vin", "vt", "ac", "arcs", "pincap")
IBIS_STAGES = ("iv", "vin", "vt", "ac")
# stages that run after the others and read none of this sweep's outputs
LATE_STAGES = ("arcs", "pincap")
# files of each stage beside a configuration's stem (vin's stem is the cell and VTRIP_SEL, see vin_path)
STAGE_OUTPUTS = {
    "iv":  (".iv.csv", ".sweeps.csv"),
    "vt":  (".vt.csv", ".waveforms.csv", ".steps.json"),
    "ac":  (".zfit.json", ".zfit.csv", ".nodes.json"),
    "vin": (".vin.json",),
    "arcs": (".arcs.json",),
    "pincap": (".pincap.json",),
}


def netlist_digest(build, cell):
    """SHA-256 of the prepared netlist that every stage simulates."""
    path = netlist_path(build, cell)
    if not path.exists():
        raise FlowError(f"{path} is missing: run 'abrix netlist' first")
    return cache.file_hash(path)


def _stamp_path(stem, stage):
    return Path(f"{stem}.{stage}.source.json")


def clear_stage(stem, stage):
    """Remove a stage's old output and its stamp, so that a failed rebuild leaves nothing stale."""
    for suffix in STAGE_OUTPUTS[stage]:
        Path(f"{stem}{suffix}").unlink(missing_ok=True)
    _stamp_path(stem, stage).unlink(missing_ok=True)


def stamp_stage(stem, stage, build, cell):
    """Name the netlist that a stage's output at stem came from."""
    _write_json(_stamp_path(stem, stage), {"stage": stage, "netlist": netlist_path(build, cell).name,
                                           "sha256": netlist_digest(build, cell)})


def check_stage(stem, stage, digest):
    """FlowError unless the stage's output at stem came from the netlist of the given digest."""
    path = _stamp_path(stem, stage)
    if not path.exists():
        raise FlowError(f"the {stage} output at {stem} names no netlist ({path.name} is missing): run 'abrix sweep' "
                        f"for the {stage} stage")
    found = read_json(path, "stage stamp")
    if not isinstance(found, dict) or found.get("stage") != stage or found.get("sha256") != digest:
        raise FlowError(f"the {stage} output at {stem} came from another netlist than the one prepared now: "
                        f"run 'abrix sweep' for the {stage} stage, so that no model mixes the two")


def check_stages(build, cell, configurations, corners, stages=STAGES):
    """FlowError unless every output that a model of configurations needs came from the current netlist."""
    digest = netlist_digest(build, cell)
    for configuration in configurations:
        for corner in corners:
            stem = tables_folder(build, corner.name, cell) / configuration.name
            for stage in stages:
                if stage == "vin":
                    check_stage(vin_stem(build, corner, cell, configuration.vtrip), stage, digest)
                elif stage != "vt" or configuration.mode.output:
                    check_stage(stem, stage, digest)


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------

def prepare_netlist(build, cell, kit_name="sky130"):
    """The pad's netlist with its bin fixes, and the path cells extracted from the kit's layout."""
    cells.check_cell(cell)
    path, applied = netlist.write(cell, Path(build) / "netlist", kit_name)
    netlist.extract_cells(Path(build) / "netlist", kit_name)
    return path, applied


def path_cells_path(build):
    return Path(build).resolve() / "netlist" / netlist.PATH_CELLS_FILE


# ---------------------------------------------------------------------------
# sweep and measure
# ---------------------------------------------------------------------------

def sweep(build, configurations, corners, workers=None, progress=True, stages=STAGES, grid=None):
    """Simulate and reduce the measurements of the given stages; failed jobs are returned, never
    given a value. Each stage removes its old output before it writes, and names beside it the
    netlist that the output came from."""
    stages = tuple(stages)
    unknown = sorted(set(stages) - set(STAGES))
    if unknown or not stages:
        raise FlowError(f"no stage {', '.join(unknown) or 'given'}: the stages are {', '.join(STAGES)}")
    if "ac" in stages and "vin" not in stages:
        raise FlowError("the ac stage chooses the receiver states from the vin stage's thresholds, so it runs with vin")
    if not set(stages) - set(LATE_STAGES):
        failures = []
        _late_stages(build, configurations, corners, stages, grid, workers, progress, failures)
        return failures
    plan, failures = [], []
    for configuration in configurations:
        path = netlist_path(build, configuration.cell)
        if not path.exists():
            raise FlowError(f"{path} is missing: run 'abrix netlist' first")
        for corner in corners:
            if "iv" in stages:
                plan += [("iv", configuration, corner, job) for job in iv.jobs(configuration, corner, path, iv.table_voltages(corner))]
            if "ac" in stages:
                plan.append(("receiver", configuration, corner, zfit.path_job(configuration, corner, path)))
    if "ac" in stages:
        plan += [("network", network, None, zfit.network_job(network)) for network in zfit.NETWORKS]
    thresholds = sorted({(configuration.cell, configuration.vtrip) for configuration in configurations})
    if "vin" in stages:
        for cell, vtrip in thresholds:
            plan += [("vin", (cell, vtrip), corner, vin.coarse_job(corner, netlist_path(build, cell), vtrip)) for corner in corners]

    # pilots: each edge until PAD settles
    pilots = {}
    for configuration in configurations if "vt" in stages else ():
        path = netlist_path(build, configuration.cell)
        for corner in corners:
            for fixture in vt.fixtures(configuration.mode):
                pilots[(configuration, corner, fixture)] = lambda stretch, expected=None, scale=1.0, c=configuration, k=corner, \
                    p=path, f=fixture: vt.pilot_job(c, k, p, f, stretch)
    first = jobs.run([job for *_, job in plan] + [make(1) for make in pilots.values()], build, workers, progress)
    results, pilot_results = first[:len(plan)], dict(zip(pilots, first[len(plan):]))
    costs = [(kind, configuration, corner, job.label, result) for (kind, configuration, corner, job), result in zip(plan, results)]
    costs += [("vt pilot", configuration, corner, f"{fixture.name} x1", pilot_results[(configuration, corner, fixture)])
              for configuration, corner, fixture in pilots]

    levels = {}
    for configuration in configurations if "vt" in stages else ():
        for corner in corners:
            chosen = {fixture: pilot_results[(configuration, corner, fixture)] for fixture in vt.fixtures(configuration.mode)}
            bad = [(fixture, result) for fixture, result in chosen.items() if not result.ok]
            if bad:
                failures += [(f"vt pilot {configuration.name} {corner.name} {fixture.name}", result.error) for fixture, result in bad]
                continue
            levels.update({(configuration, corner, fixture): found for fixture, found in vt.levels(chosen).items()})
    settled = stretched(build, {key: (pilots[key], pilot_results[key]) for key in levels}, levels,
                         lambda key, edge, wave: vt.check_settled(*wave, edge), workers, progress, failures, "vt pilot", costs)

    # final runs: each edge at the fine step until PAD settles, as long as its pilot took
    finals = {}
    for key, (edge, wave, _) in settled.items():
        configuration, corner, fixture = key
        finals[key] = lambda stretch, expected=None, scale=1.0, c=configuration, k=corner, p=netlist_path(build, configuration.cell), \
            f=fixture, e=edge, s=vt.settle_time(*wave, edge): vt.final_job(c, k, p, f, expected or e, scale,
                                                                             stretch=stretch, settle=s)

    # input thresholds again, slowly across each coarse one, beside the first final runs
    windowed = {}
    for (kind, place, corner, _), result in zip(plan, results):
        if kind == "vin":
            try:
                coarse = vin.thresholds(result, corner, segment=vin.COARSE_SEGMENT)
                windowed[(place, corner)] = (coarse, vin.windowed_job(corner, netlist_path(build, place[0]), place[1], coarse))
            except ValueError as error:
                failures.append((f"vin {cells.short_name(place[0])} VTRIP_SEL = {place[1]} {corner.name}", f"coarse run: {error}"))

    # AC runs of the pad pair in each receiver state that the coarse thresholds leave at the bias
    ac_runs = {}
    for (kind, configuration, corner, _), result in zip(plan, results):
        if kind != "receiver":
            continue
        label = f"zfit {configuration.name} {corner.name}"
        place = ((configuration.cell, configuration.vtrip), corner)
        try:
            if place not in windowed:
                raise ValueError("no input thresholds to choose the receiver states from")
            coarse = windowed[place][0]
            states = zfit.receiver_states(coarse.vinl, coarse.vinh, corner.vddio / 2)
            nodes = zfit.node_sets(result, corner)
            for state in states:
                zfit.path_reached(nodes, state, corner)
        except ValueError as error:
            failures.append((label, str(error)))
            continue
        ac_runs[(configuration, corner)] = (states, nodes, zfit.jobs(configuration, corner, netlist_path(build, configuration.cell),
                                                                      states, nodes))
    ac_jobs = [job for _, _, listed in ac_runs.values() for job in listed]
    ran = jobs.run([make(1) for make in finals.values()] + [job for _, job in windowed.values()] + ac_jobs,
                   build, workers, progress)
    first_finals = dict(zip(finals, ran))
    thresholds_found = dict(zip(windowed, ran[len(finals):len(finals) + len(windowed)]))
    ac_results, done = {}, iter(ran[len(finals) + len(windowed):])
    for key, (states, _, listed) in ac_runs.items():
        ac_results[key] = [next(done) for _ in listed]
        costs += [("ac", key[0], key[1], job.label, result) for job, result in zip(listed, ac_results[key])]
    costs += [("vt", configuration, corner, f"{fixture.name} x1", result) for (configuration, corner, fixture), result in first_finals.items()]
    costs += [("vin", place, corner, "windowed", result) for (place, corner), result in thresholds_found.items()]

    def final_check(key, edge, wave):
        vt.check_step(wave[0], edge)
        vt.check_settled(*wave, edge)

    final_runs = stretched(build, {key: (make, first_finals[key]) for key, make in finals.items()}, levels,
                            final_check, workers, progress, failures, "vt", costs)
    steps = _step_checked(build, final_runs, levels, workers, progress, failures, costs)
    _write_job_costs(build, costs)

    # input thresholds
    measured_thresholds = {}
    for cell, vtrip in thresholds if "vin" in stages else ():
        for corner in corners:
            stem = vin_stem(build, corner, cell, vtrip)
            stem.parent.mkdir(parents=True, exist_ok=True)
            clear_stage(stem, "vin")
            if ((cell, vtrip), corner) not in windowed:
                continue
            coarse, _ = windowed[((cell, vtrip), corner)]
            try:
                found = vin.windowed_thresholds(thresholds_found[((cell, vtrip), corner)], corner, coarse)
                _write_json(vin_path(build, corner, cell, vtrip), {"vinl": found.vinl, "vinh": found.vinh})
                stamp_stage(stem, "vin", build, cell)
                measured_thresholds[((cell, vtrip), corner)] = found
            except ValueError as error:
                failures.append((f"vin {cells.short_name(cell)} VTRIP_SEL = {vtrip} {corner.name}", str(error)))

    # reduce to tables
    for configuration in configurations:
        for corner in corners:
            folder = tables_folder(build, corner.name, configuration.cell)
            folder.mkdir(parents=True, exist_ok=True)
            stem = folder / configuration.name
            # a stale table from an earlier run must never stand in for a failed one
            for stage in stages:
                if stage != "vin":
                    clear_stage(stem, stage)
            if "iv" in stages:
                try:
                    voltages = iv.table_voltages(corner)
                    found = iv.measured(corner, voltages, _select(plan, results, "iv", configuration, corner), configuration.mode)
                    coarse = iv.coarse_spacing_error_pct(found)
                    if coarse > iv.PLACEMENT_PCT:
                        raise ValueError(f"a coarse sample is {coarse:.3g} % off the line through its neighbours, "
                                         f"over the {iv.PLACEMENT_PCT:g} % that the coarse spacing may cost")
                    _write_sweeps(stem.with_suffix(".sweeps.csv"), found)
                    _write_iv(stem.with_suffix(".iv.csv"), voltages, iv.tables_from(corner, voltages, found))
                    stamp_stage(stem, "iv", build, configuration.cell)
                except ValueError as error:
                    failures.append((f"iv {configuration.name} {corner.name}", str(error)))
            if (configuration, corner) in ac_runs:
                states, nodes, _ = ac_runs[(configuration, corner)]
                try:
                    final = measured_thresholds.get(((configuration.cell, configuration.vtrip), corner))
                    if final is None:
                        raise ValueError("no input thresholds to hold the receiver states to")
                    if zfit.receiver_states(final.vinl, final.vinh, corner.vddio / 2) != states:
                        raise ValueError(f"the receiver states {', '.join(states)} chosen from the coarse thresholds are not "
                                         f"those that Vinl = {final.vinl:.4g} V and Vinh = {final.vinh:.4g} V leave at the bias")
                    record, found = zfit.reduce(configuration, corner, states, ac_results[(configuration, corner)])
                    _write_json(stem.with_suffix(".zfit.json"), record)
                    _write_json(stem.with_suffix(".nodes.json"), nodes)
                    write_zfit_sweep(stem.with_suffix(".zfit.csv"), found)
                    stamp_stage(stem, "ac", build, configuration.cell)
                except ValueError as error:
                    failures.append((f"zfit {configuration.name} {corner.name}", str(error)))
            measured = {fixture: run for (cfg, crn, fixture), run in final_runs.items() if cfg == configuration and crn == corner}
            if measured:
                _write_edges(stem.with_suffix(".vt.csv"), {fixture: edge for fixture, (edge, *_) in measured.items()})
                _write_waveforms(stem.with_suffix(".waveforms.csv"),
                                 {fixture: vt.from_edge(*wave) for fixture, (_, wave, _) in measured.items()})
                checked = {fixture.name: record for (cfg, crn, fixture), record in steps.items() if cfg == configuration and crn == corner}
                if checked:
                    _write_json(stem.with_suffix(".steps.json"), checked)
                stamp_stage(stem, "vt", build, configuration.cell)
    for (kind, network, _, _), result in zip(plan, results):
        if kind != "network":
            continue
        stem = zfit_folder(build) / network.name
        stem.parent.mkdir(parents=True, exist_ok=True)
        for old in stem.parent.glob(f"{network.name}.*"):
            old.unlink()
        try:
            found = zfit.network_reduce(network, result)
            errors, sign_rule = zfit.recovered(network, found)
            _write_json(stem.with_suffix(".zfit.json"), {"frequency": zfit.SYNTHETIC_FREQUENCY,
                                                          "series": zfit.element_record(found.series),
                                                          "common": zfit.element_record(found.common),
                                                          "err_pct": errors, "sign_rule_ok": sign_rule})
            write_zfit_sweep(stem.with_suffix(".zfit.csv"), found)
        except ValueError as error:
            failures.append((f"zfit network {network.name}", str(error)))
    _late_stages(build, configurations, corners, stages, grid, workers, progress, failures)
    return failures


def _late_stages(build, configurations, corners, stages, grid, workers, progress, failures):
    """The arcs and pin capacitance stages, each with its own job cost file."""
    if "arcs" in stages:
        costs = []
        _arcs(build, configurations, corners, grid, workers, progress, failures, costs)
        _write_job_costs(build, costs, "arcs")
    if "pincap" in stages:
        costs = []
        _pincap(build, configurations, corners, workers, progress, failures, costs)
        _write_job_costs(build, costs, "pincap")


def _arcs(build, configurations, corners, grid, workers, progress, failures, costs):
    """The arcs stage: the disable definition at one point against the kit, then the grid of
    every arc of each output configuration with one point of each arc again at half the step.
    A configuration and corner with any failed run or check writes no tables."""
    slews, loads = grid or tristate.GRIDS["sample"]
    digest = netlist_digest(build, configurations[0].cell) if configurations else None
    plans, checks = {}, {}
    for configuration in configurations:
        if not configuration.mode.output:
            continue
        for corner in corners:
            stem = tables_folder(build, corner.name, configuration.cell) / configuration.name
            stem.parent.mkdir(parents=True, exist_ok=True)
            clear_stage(stem, "arcs")
            label = f"arcs {configuration.name} {corner.name}"
            try:
                check_stage(stem, "ac", digest)
                states = read_json(stem.with_suffix(".zfit.json"), "impedance fit")["states"]
                header = liberty.read_header(kit.liberty(configuration.cell, corner.name), configuration.cell)
                arcs = tristate.arcs(configuration.mode)
                c_pad = {arc: tristate.pad_capacitance(states, arc) for arc in arcs}
            except (FlowError, KeyError, TypeError, liberty.LibertyError, kit.KitError, tristate.NoArc) as error:
                failures.append((label, f"{type(error).__name__ if isinstance(error, KeyError) else ''}{error}"))
                continue
            plans[(configuration, corner)] = (stem, header, arcs, c_pad)
            if corner not in {key[1] for key in checks}:
                # the definition at one point: the first configuration that makes disable arcs
                disables = [arc for arc in arcs if arc.kind == tristate.DISABLE]
                try:
                    top = liberty.read(header.path)
                    kit_tables = {arc: liberty.arc_table(top, configuration.cell, configuration,
                                                         tristate.timing_type(configuration.mode, tristate.DISABLE),
                                                         "cell_rise" if arc.rising else "cell_fall") for arc in disables}
                except (liberty.LibertyError, tristate.NoArc) as error:
                    failures.append((f"arcs disable definition {corner.name}", str(error)))
                    continue
                checks[(configuration, corner)] = kit_tables
    netlist = {configuration.cell: netlist_path(build, configuration.cell) for configuration in configurations}

    def maker(configuration, corner, arc, slew, load, scale=1.0, tag=""):
        stem, header, _, c_pad = plans[(configuration, corner)]
        return lambda stretch, part: tristate.job(configuration, corner, netlist[configuration.cell], arc, slew, load,
                                                  c_pad[arc], header, stretch, scale, tag, part)

    # the disable definition, before any grid
    definition_runs, kit_delays = {}, {}
    for (configuration, corner), kit_tables in checks.items():
        scale = plans[(configuration, corner)][1].time_scale
        for arc, kit_table in kit_tables.items():
            slew, kit_delays[(configuration, corner, arc)] = tristate.kit_definition(kit_table, scale)
            for load in kit_delays[(configuration, corner, arc)]:
                definition_runs[(configuration, corner, arc, slew, load)] = maker(configuration, corner, arc, slew, load)
    headers = {key: plan[1] for key, plan in plans.items()}
    measured = run_arcs(build, definition_runs, headers, workers, progress, failures, costs, "arcs definition")
    definitions, refused = {}, set()
    for (configuration, corner, arc), kit_delay in kit_delays.items():
        keys = [key for key in definition_runs if key[:3] == (configuration, corner, arc)]
        if not all(key in measured for key in keys):
            refused.add(corner)
            continue
        record = tristate.definition_record({key[4]: measured[key][0] for key in keys}, kit_delay)
        record.update({"configuration": configuration.name, "slew": keys[0][3]})
        definitions.setdefault(corner, {})[arc.name] = record
        if not record["passed"]:
            refused.add(corner)
            near, last = record["loads_pf"]
            failures.append((f"arcs disable definition {configuration.name} {corner.name} {arc.name}",
                             f"{record['delay'][0] * 1e9:.4g} ns at {near:g} pF against the kit's "
                             f"{record['kit_delay'][0] * 1e9:.4g} ns, rising {record['ratio']:.3f} times to "
                             f"{last:g} pF against the kit's {record['kit_ratio']:.3f}"))
    for corner in {key[1] for key in checks} - set(definitions):
        refused.add(corner)
    for key in [key for key in plans if key[1] in refused]:
        failures.append((f"arcs {key[0].name} {key[1].name}", "no grid is run where the disable definition was not confirmed"))
        del plans[key]
    for key in [key for key in plans if key[1] not in {corner for _, corner in checks}]:
        del plans[key]

    # the grid, and one point of each arc again at half the step
    grid_runs = {}
    for (configuration, corner), (stem, header, arcs, c_pad) in plans.items():
        for arc, slew, load, scale, tag in tristate.grid_points(arcs, slews, loads):
            grid_runs[(configuration, corner, arc, slew, load, tag)] = maker(configuration, corner, arc, slew, load,
                                                                            scale, f"_{tag}" if tag else "")
    measured = run_arcs(build, grid_runs, headers, workers, progress, failures, costs, "arcs")
    for (configuration, corner), (stem, header, arcs, c_pad) in plans.items():
        keys = [key for key in grid_runs if key[:2] == (configuration, corner)]
        if not all(key in measured for key in keys):
            continue
        tables, steps, missed = tristate.reduce(arcs, slews, loads, {key[2:]: measured[key] for key in keys})
        if missed:
            failures.append((f"arcs {configuration.name} {corner.name}",
                             "the step check moved " + ", ".join(f"{name} by {error:.2f} %" for name, error in missed.items())
                             + f", over {tristate.STEP_CHECK_PCT:g} %"))
            continue
        points = {kind: sum(1 for key in keys if key[2].kind == kind) for kind in (tristate.ENABLE, tristate.DISABLE)}
        _write_json(stem.with_suffix(".arcs.json"), {
            "corner": corner.name, "kit_header": str(header.path.name), "time_unit": header.attributes["time_unit"],
            "slews": list(slews), "loads": list(loads), "c_pad": {arc.name: c_pad[arc] for arc in arcs},
            "arcs": tables, "step_check": steps, "points": points, "definition": definitions.get(corner, {})})
        stamp_stage(stem, "arcs", build, configuration.cell)


def pincap_stem(build, cell, corner):
    """The input pin capacitances of a cell at a corner, beside the arc tables of the configuration
    they were measured in."""
    return tables_folder(build, corner.name, cell) / pincap.CONFIGURATION.name


def _pincap(build, configurations, corners, workers, progress, failures, costs):
    """The pin capacitance stage: one run of each written input at each corner of every cell with
    an output configuration, and the RC check at one pin and corner. A corner with any failed run
    or a missed check writes no figures."""
    plans, batch = {}, []
    for cell in sorted({configuration.cell for configuration in configurations if configuration.mode.output}):
        if pincap.CONFIGURATION.cell != cell:
            failures.append((f"pincap {cells.short_name(cell)}", f"the pin capacitance is measured in "
                                                                  f"{pincap.CONFIGURATION.name}, not a configuration of {cell}"))
            continue
        path = netlist_path(build, cell)
        for corner in corners:
            stem = pincap_stem(build, cell, corner)
            stem.parent.mkdir(parents=True, exist_ok=True)
            clear_stage(stem, "pincap")
            runs = [(pin, None) for pin in pincap.PINS]
            if corner.name == pincap.CHECK_CORNER:
                runs.append((pincap.CHECK_PIN, pincap.R_SERIES))
            try:
                header = liberty.read_header(kit.liberty(cell, corner.name), cell)
                swings = {pin: pincap.swing(header, corner, pin) for pin in pincap.PINS}
                made = [pincap.job(corner, path, pin, swings[pin], series=series) for pin, series in runs]
            except (liberty.LibertyError, kit.KitError, pincap.NoCapacitance) as error:
                failures.append((f"pincap {cells.short_name(cell)} {corner.name}", str(error)))
                continue
            plans[(cell, corner)] = (stem, header, swings, list(zip(runs, made)))
            batch += made
    results = dict(zip(map(id, batch), jobs.run(batch, build, workers, progress))) if batch else {}
    for (cell, corner), (stem, header, swings, runs) in plans.items():
        found, check, failed = {}, None, False
        for (pin, series), job in runs:
            result = results[id(job)]
            label = f"pincap {cells.short_name(cell)} {corner.name} {pin}" + (" RC check" if series else "")
            costs.append(("pincap check" if series else "pincap", pincap.CONFIGURATION, corner, job.label, result))
            try:
                if not result.ok:
                    raise pincap.NoCapacitance(result.error)
                time, pad, volts, current = (result.vectors[name] for name in job.vectors)
                if not series:
                    found[pin] = pincap.measure(pin, time, volts, current, pad, swings[pin], corner.vddio)
                    continue
                if pin not in found:
                    raise pincap.NoCapacitance(f"{pin} has no charge over swing to check")
                check = pincap.check_record(found[pin], pincap.rc_measure(pin, time, volts, swings[pin], series), pin,
                                            corner.name, series)
                if not check["passed"]:
                    raise pincap.NoCapacitance(
                        f"charge over swing {found[pin][0] * 1e15:.4g} and {found[pin][1] * 1e15:.4g} fF (rise, fall) "
                        f"against {check['rc'][0] * 1e15:.4g} and {check['rc'][1] * 1e15:.4g} fF through "
                        f"{series / 1e3:g} kohm, over {pincap.CHECK_PCT:g} %")
            except (pincap.NoCapacitance, KeyError) as error:
                failures.append((label, f"{type(error).__name__ if isinstance(error, KeyError) else ''}{error}"))
                failed = True
        if failed:
            continue
        _write_json(stem.with_suffix(".pincap.json"), {
            "corner": corner.name, "configuration": pincap.CONFIGURATION.name, "kit_header": header.path.name,
            "pins": {pin: {"rise": rise, "fall": fall, "swing": swings[pin], "related_power_pin": header.pin_supplies[pin][0]}
                     for pin, (rise, fall) in found.items()},
            "check": check})
        stamp_stage(stem, "pincap", build, cell)


def read_pin_capacitance(build, cell, corner):
    """{pin: (rise, fall)} in farads of every written input at a corner, stamp checked."""
    stem = pincap_stem(build, cell, corner)
    check_stage(stem, "pincap", netlist_digest(build, cell))
    record = read_json(stem.with_suffix(".pincap.json"), "input pin capacitances")
    try:
        if record["corner"] != corner.name:
            raise ValueError(f"it holds corner {record['corner']!r}")
        found = {pin: (record["pins"][pin]["rise"], record["pins"][pin]["fall"]) for pin in pincap.PINS}
        for rise, fall in found.values():
            pincap.written(rise, fall)
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{stem}.pincap.json is garbled: {type(error).__name__ if isinstance(error, KeyError) else ''}"
                        f"{error}") from None
    return found


def run_arcs(build, runs, headers, workers, progress, failures, costs, what):
    """(delay, transition) in seconds of each arc point, each run again at the next stretch of its
    stop time while PAD has not reached the last level it needs, and failed after the last.

    runs maps a key (configuration, corner, arc, slew, load, ...) to make_job(stretch, part), one
    job for each of tristate.parts(arc), and headers maps (configuration, corner) to the kit
    header whose thresholds measure it."""
    found, tried = {}, {}
    todo = [(key, part) for key in runs for part in tristate.parts(key[2])]
    for item in todo:
        tried[item] = 0
    while todo:
        batch = [runs[key](tristate.STRETCHES[tried[(key, part)]], part) for key, part in todo]
        results = jobs.run(batch, build, workers, progress)
        again = []
        for (key, part), job, result in zip(todo, batch, results):
            configuration, corner, arc = key[:3]
            header = headers[(configuration, corner)]
            costs.append((f"{what} {arc.kind}", configuration, corner, job.label, result))
            label = f"{what} {configuration.name} {corner.name} {arc.name} {part or 'run'} slew {key[3]:g} load {key[4]:g}"
            if not result.ok:
                failures.append((label, result.error))
                continue
            vectors = result.vectors
            if tristate.short_of_last_threshold(arc, corner, header, vectors["time"], vectors["v(pad)"], part):
                if tried[(key, part)] + 1 < len(tristate.STRETCHES):
                    tried[(key, part)] += 1
                    again.append((key, part))
                else:
                    failures.append((label, f"PAD did not reach the last level it needs at "
                                            f"{tristate.STRETCHES[tried[(key, part)]]} times the stop time"))
                continue
            try:
                found[(key, part)] = tristate.measure(arc, corner, header, vectors["time"], vectors["v(pad)"],
                                                      vectors["v(oe_n)"], part)
            except tristate.NoArc as error:
                failures.append((label, str(error)))
        todo = again
    measured = {}
    for key in runs:
        values = [found.get((key, part)) for part in tristate.parts(key[2])]
        if all(value is not None for value in values):
            delay = next(value[0] for value in values if value[0] is not None)
            transition = next(value[1] for value in values if value[1] is not None)
            measured[key] = (delay, transition)
    return measured


def _step_checked(build, final_runs, levels, workers, progress, failures, costs):
    """The step check: every final run against a run at half its step. Where the two differ by
    more than vt.STEP_CHECK_PCT, the finer run becomes the final and is checked in turn, at most
    vt.STEP_REFINEMENTS times. final_runs takes the finer runs, and the record of each checked run
    is returned."""
    records = {}
    todo = dict(final_runs)
    refinements = 0
    while todo:
        batch = {key: attempt.make(vt.STRETCHES[attempt.tried], attempt.expected, attempt.scale / 2)
                 for key, (_, _, attempt) in todo.items()}
        ran = dict(zip(batch, jobs.run(list(batch.values()), build, workers, progress)))
        again = {}
        for key, result in ran.items():
            edge, _, attempt = todo[key]
            configuration, corner, fixture = key
            label = f"vt step check {configuration.name} {corner.name} {fixture.name}"
            costs.append(("vt step", configuration, corner, f"{fixture.name} at {attempt.scale / 2:g} of the step", result))
            if not result.ok:
                failures.append((label, result.error))
                continue
            wave = (result.vectors["time"], result.vectors["v(pad)"])
            try:
                second = vt.measure(*wave, fixture.edge, *levels[key])
                vt.check_settled(*wave, second)
            except ValueError as error:
                failures.append((label, f"run at half the step: {error}"))
                continue
            records[key] = vt.step_record(edge, second, attempt.scale, refinements)
            if not records[key]["passed"] and refinements < vt.STEP_REFINEMENTS:
                final_runs[key] = again[key] = (second, wave, dataclasses.replace(attempt, result=None, scale=attempt.scale / 2))
        todo = again
        refinements += 1
    return records


def _select(plan, results, kind, configuration, corner):
    return [result for item, result in zip(plan, results)
            if item[0] == kind and item[1] == configuration and item[2] == corner]


def stretched(build, runs, levels, check, workers, progress, failures, what, costs):
    """Measured edges and waveforms of V-t runs, each run again at the next stretch of its stop
    time while it makes no crossing or its check asks for more, and failed after the last.

    runs maps a key to (make_job(stretch, expected edge, step scale), the result at the first
    stretch or None), levels maps it to the levels the edge runs between, and each key of the
    result to (edge, (time, wave), the _Attempt that made it). check(key, edge, (time, wave))
    raises vt.NoEdge for a run that is too short. A run whose step came out too coarse for its own
    edge (vt.StepTooCoarse) is run once more with the step that edge gives, and one that ngspice
    abandoned with "timestep too small" once more at vt.RETRY_STEP_SCALE of its step.
    """
    found = {}
    todo = {key: _Attempt(make, first) for key, (make, first) in runs.items()}
    while todo:
        fresh = [key for key, attempt in todo.items() if attempt.result is None]
        batch = [todo[key].job() for key in fresh]
        ran = dict(zip(fresh, jobs.run(batch, build, workers, progress))) if batch else {}
        costs += [(what, key[0], key[1], f"{key[2].name} x{vt.STRETCHES[todo[key].tried]}", result) for key, result in ran.items()]
        again = {}
        for key, attempt in todo.items():
            result = ran.get(key, attempt.result)
            configuration, corner, fixture = key
            label = f"{what} {configuration.name} {corner.name} {fixture.name}"
            if not result.ok:
                if "timestep too small" in result.error.lower() and attempt.scale == 1.0:
                    again[key] = dataclasses.replace(attempt, result=None, scale=vt.RETRY_STEP_SCALE)
                else:
                    failures.append((label, result.error + (" (also at the finer step)" if attempt.scale != 1.0 else "")))
                continue
            wave = (result.vectors["time"], result.vectors["v(pad)"])
            try:
                edge = vt.measure(*wave, fixture.edge, *levels[key])
                check(key, edge, wave)
            except vt.StepTooCoarse as error:
                if attempt.expected is None:
                    again[key] = dataclasses.replace(attempt, result=None, expected=error.edge)
                else:
                    failures.append((label, f"{error}, after a run at the step of its own edge"))
                continue
            except vt.NoEdge as error:
                if attempt.tried + 1 < len(vt.STRETCHES):
                    again[key] = dataclasses.replace(attempt, result=None, tried=attempt.tried + 1)
                else:
                    failures.append((label, f"{error} at {vt.STRETCHES[attempt.tried]} times the stop time"))
                continue
            found[key] = (edge, wave, attempt)
        todo = again
    return found


@dataclasses.dataclass(frozen=True)
class _Attempt:
    """One V-t run of _stretched: its job maker, its result (None until run), the index of its
    stretch, the edge its step comes from (None for its own pilot's) and its step scale."""
    make: object
    result: object = None
    tried: int = 0
    expected: object = None
    scale: float = 1.0

    def job(self):
        return self.make(vt.STRETCHES[self.tried], self.expected, self.scale)


def _write_job_costs(build, costs, part=None):
    """Time points, core time and peak memory of every job of the sweep, for the budgets, in
    job_costs.csv (the arcs stage in job_costs.arcs.csv).

    A job taken from the cache carries the figures of the run that made it.
    """
    with open(Path(build) / f"job_costs{'.' + part if part else ''}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "configuration", "corner", "job", "ok", "points", "core_seconds", "peak_mb"])
        for kind, configuration, corner, label, result in costs:
            name = configuration.name if hasattr(configuration, "name") else f"vtrip{configuration[1]}"
            writer.writerow([kind, name, corner.name if corner else "", label, int(result.ok), result.points,
                             f"{result.core_seconds:.2f}", f"{result.peak_kb / 1024:.0f}"])


# ---------------------------------------------------------------------------
# table files
# ---------------------------------------------------------------------------

IV_COLUMNS = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
EDGE_COLUMNS = ("start", "end", "t20", "t50", "t80")


def _write_iv(path, voltages, tables):
    names = [name for name in IV_COLUMNS if name in tables]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["voltage", *names])
        for row, volts in enumerate(voltages):
            writer.writerow([f"{volts:.6g}", *(f"{tables[name][row]:.9e}" for name in names)])


def read_iv(path):
    if not Path(path).exists():
        raise FlowError(f"I-V table {path} is missing (its sweep failed or was not run)")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    # the driver tables a mode has, then both clamps
    names = rows[0][1:] if rows else []
    if not rows or rows[0][:1] != ["voltage"] or names != [name for name in IV_COLUMNS if name in names] \
            or names[-2:] != ["gnd_clamp", "power_clamp"]:
        raise FlowError(f"{path} does not start with the I-V header")
    try:
        data = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise FlowError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not len(data):
        raise FlowError(f"{path} has no complete rows")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


SWEEP_NAMES = ("enabled_low", "enabled_high", "disabled")
SWEEP_COLUMNS = ("sweep", "pad", "current")


def _write_sweeps(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for name, (pad, current) in found.items():
            writer.writerows([name, f"{volts:.6g}", f"{amps:.9e}"] for volts, amps in zip(pad, current))


def _read_series(path, header, keys, what):
    """Rows of (key, x, y) grouped by key, as arrays of points, from a file with that header."""
    if not Path(path).exists():
        raise FlowError(f"{what} {path} are missing (the sweep failed or was not run)")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != list(header):
        raise FlowError(f"{path} does not start with the {header[0]} header ({', '.join(header)})")
    found = {}
    for row in rows[1:]:
        try:
            if len(row) != 3 or row[0] not in keys:
                raise ValueError
            found.setdefault(row[0], []).append((float(row[1]), float(row[2])))
        except ValueError:
            raise FlowError(f"{path}: unreadable row {row}") from None
    return {key: numpy.array(points) for key, points in found.items()}


def read_sweeps(path):
    """Pad voltage and current into the pad of each I-V sweep, by sweep name."""
    found = _read_series(path, SWEEP_COLUMNS, SWEEP_NAMES, "I-V sweep samples")
    if "disabled" not in found or ("enabled_low" in found) != ("enabled_high" in found):
        raise FlowError(f"{path} holds the sweeps {', '.join(found) or 'none'}, not the disabled one alone or all three")
    return {name: tuple(points.T) for name, points in found.items()}


def _write_edges(path, edges):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fixture", *EDGE_COLUMNS])
        for fixture, edge in edges.items():
            writer.writerow([fixture.name, *(f"{getattr(edge, name):.9e}" for name in EDGE_COLUMNS)])


def read_edges(path):
    if not Path(path).exists():
        raise FlowError(f"V-t table {path} is missing")
    found = {}
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["fixture", *EDGE_COLUMNS]:
        raise FlowError(f"{path} does not start with the V-t header")
    by_name = {fixture.name: fixture for fixture in vt.FIXTURES}
    for row in rows[1:]:
        if row[0] not in by_name or len(row) != 6:
            raise FlowError(f"{path}: unreadable row {row}")
        found[by_name[row[0]]] = vt.Edge(*(float(value) for value in row[1:]))
    return found


WAVEFORM_COLUMNS = ("fixture", "time", "pad")


def _write_waveforms(path, waves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(WAVEFORM_COLUMNS)
        for fixture, (time, wave) in waves.items():
            writer.writerows([fixture.name, f"{moment:.9e}", f"{volts:.9e}"] for moment, volts in zip(time, wave))


def read_waveforms(path):
    """PAD waveform of each fixture from the OUT edge on, as (time, volts), by fixture."""
    by_name = {fixture.name: fixture for fixture in vt.FIXTURES}
    waves = {}
    for name, points in _read_series(path, WAVEFORM_COLUMNS, by_name, "V-t waveforms").items():
        time, wave = points.T
        if len(time) < 2 or numpy.any(numpy.diff(time) <= 0) or not numpy.all(numpy.isfinite(wave)):
            raise FlowError(f"{path}: the {name} waveform is not a rising time series of numbers")
        waves[by_name[name]] = (time, wave)
    return waves


def vin_stem(build, corner, cell, vtrip):
    return tables_folder(build, corner.name, cell) / f"{cells.short_name(cell)}_vtrip{vtrip}"


def vin_path(build, corner, cell, vtrip):
    return Path(f"{vin_stem(build, corner, cell, vtrip)}.vin.json")


def read_vin(build, corner, cell, vtrip):
    found = read_json(vin_path(build, corner, cell, vtrip), "Vinl and Vinh")
    return found["vinl"], found["vinh"]


def _write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_json(path, what):
    if not Path(path).exists():
        raise FlowError(f"{what} {path} is missing")
    return json.loads(Path(path).read_text())


def read_c_comp(path):
    found = read_json(path, "C_comp result")
    if not isinstance(found, dict) or not isinstance(found.get("c_comp"), (int, float)) or not found["c_comp"] > 0:
        raise FlowError(f"{path} holds no C_comp above zero")
    return found


def zfit_folder(build):
    """Fits of the synthetic networks, which no corner bears on."""
    return Path(build) / "tables" / "zfit"


ZFIT_COLUMNS = ["frequency", "re_i_diff", "im_i_diff", "re_i_comm", "im_i_comm"]


def write_zfit_sweep(path, found):
    """The swept currents of a pair fit, with its operating frequency in the header."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# operating frequency {found.operating:.10g} Hz; currents for 1 V of AC on pad P, taken into the pads\n")
        writer = csv.writer(handle)
        writer.writerow(ZFIT_COLUMNS)
        for row in zip(found.frequency, found.i_diff.real, found.i_diff.imag, found.i_comm.real, found.i_comm.imag):
            writer.writerow([f"{value:.12g}" for value in row])


def read_zfit_sweep(path):
    """(operating frequency, frequency, I_Diff, I_Comm) of a written pair sweep."""
    if not Path(path).exists():
        raise FlowError(f"pair sweep {path} is missing")
    lines = Path(path).read_text().split("\n")
    found = re.match(r"# operating frequency (\S+) Hz", lines[0])
    rows = [row for row in csv.reader(line for line in lines[1:] if line.strip())]
    if not found or not rows or rows[0] != ZFIT_COLUMNS or len(rows) < 2:
        raise FlowError(f"{path} is not a pair sweep written by abrix")
    try:
        data = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise FlowError(f"{path} holds a value that is not a number") from None
    if data.shape[1] != len(ZFIT_COLUMNS) or not numpy.all(numpy.isfinite(data)):
        raise FlowError(f"{path} has rows that are not {len(ZFIT_COLUMNS)} finite numbers")
    return float(found[1]), data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


# ---------------------------------------------------------------------------
# IBIS
# ---------------------------------------------------------------------------

def ibis_path(build, cell):
    return Path(build) / "ibis" / f"{cells.short_name(cell)}.ibs"


def rows_path(build, configuration):
    """Row counts and formed errors of one model's I-V tables, beside the IBIS file."""
    return Path(build) / "ibis" / f"{configuration.name}.rows.json"


def describe(configuration):
    """One line for [Model Selector], at most 60 characters."""
    mode = configuration.mode
    if not mode.output:
        return f"DM {configuration.dm} input only, VTRIP_SEL = {configuration.vtrip}"
    drivers = f"pull-up {mode.pullup}, pull-down {mode.pulldown}"
    return f"DM {configuration.dm} SLOW {configuration.slow}: {drivers}"


def step_misses(build, cell, configuration, corners):
    """What the step check found missing in a configuration's final runs at the given corners, as
    sentences: an edge that moved too far, or one that has no record of the check."""
    misses = []
    for corner in corners if configuration.mode.output else ():
        path = tables_folder(build, corner.name, cell) / f"{configuration.name}.steps.json"
        found = read_json(path, "step check") if path.exists() else {}
        for fixture in vt.fixtures(configuration.mode):
            record = found.get(fixture.name)
            if record is None:
                misses.append(f"{fixture.name} at {corner.name}: no step check")
                continue
            try:
                if not record["passed"]:
                    moved = ", ".join(f"{name} {record[f'{name}_err_pct']:.2f} %" for name in ("dt", "t20", "t50", "t80"))
                    misses.append(f"{fixture.name} at {corner.name}: {moved} from a run at half the step, after "
                                  f"{record['refinements']} finer runs (bound {vt.STEP_CHECK_PCT:g} %)")
            except (KeyError, TypeError):
                raise FlowError(f"{path}: unreadable record of {fixture.name}") from None
    return misses


def left_out_path(build, cell):
    return Path(build) / "ibis" / f"{cells.short_name(cell)}.left_out.json"


def write_ibis(build, cell, configurations, corners, run_name):
    """One .ibs per cell; each corner fills its IBIS column (typ, min, max).

    A configuration whose model misses a check is left out and named in the file's notes and in
    left_out_path. The [Model Selector], the pad's [Pin] model and the pad pair's file are made
    from the models written.
    """
    columns = {corner.column: corner for corner in corners}
    if sorted(columns) != sorted(ibis.COLUMNS):
        raise FlowError(f"IBIS needs the typ, min and max corners; given {', '.join(corner.name for corner in corners)}")
    # the models of an earlier write must not outlive a failed one
    for old in (ibis_path(build, cell), pair_ibis_path(build, cell), left_out_path(build, cell)):
        old.unlink(missing_ok=True)
    ibis_path(build, cell).parent.mkdir(parents=True, exist_ok=True)
    check_stages(build, cell, configurations, corners, IBIS_STAGES)
    left_out = {configuration.name: misses for configuration in configurations
                if (misses := step_misses(build, cell, configuration, corners))}
    kept = [configuration for configuration in configurations if configuration.name not in left_out]
    if not kept:
        raise FlowError(f"every model misses a check, so no IBIS file is written: {json.dumps(left_out)}")
    models = []
    notes = [f"Every number was simulated by Abrix in ngspice: {run_name}.",
             "Netlist: kit schematic SPICE of the cell with the bin fixes listed in its header."]
    for corner in corners:
        notes.append(f"{corner.column}: kit corner {corner.name}, VCCD {corner.vccd:g} V, VDDIO {corner.vddio:g} V, "
                     f"{corner.temp:g} C" + (" (extrapolated: outside -40 C to 125 C)" if corner.extrapolated else ""))
    notes.append(f"I-V rows are placed from samples {iv.DENSE_STEP_MV} mV apart within {iv.DENSE_MARGIN_MV / 1000:g} V of "
                 f"either rail and {iv.COARSE_STEP_MV} mV apart elsewhere, so that the current formed from the tables "
                 f"is within {iv.PLACEMENT_PCT:g} % of every sampled current, or within {iv.PLACEMENT_PCT * iv.FLOOR * 1e4:g} uA "
                 f"where the current is below {iv.FLOOR * 1e3:g} mA.")
    notes.append(f"Waveform tables start at the OUT edge and end where PAD is within {vt.SETTLED_SHARE * 100:g} % of "
                 f"the swing of its level. Their times are placed so that the line between them is within "
                 f"{vt.WAVEFORM_SHARE * 100:g} % of each column's swing, a share doubled where {vt.WAVEFORM_POINTS} "
                 "points would not do.")
    notes.append(f"Vinl and Vinh are the PAD voltages at which IN crosses VCCHIB / 2, falling and rising, with the "
                 f"driver off and PAD ramped between 0 V and VDDIO in {vin.SEGMENT * 1e6:g} us each way, at the "
                 "VTRIP_SEL of each model. They are switching points of the simulated buffer, not guaranteed levels.")
    notes.append("C_comp is the mean of the C of Z_comm with the receiver holding IN low and IN high at VDDIO / 2, "
                 "each state set by node sets and confirmed from the operating point, or of the one state that the "
                 "corner's Vinl and Vinh leave there.")
    notes.append("DM[2:0] = 000 (analog mode, input buffer off) drives nothing and receives nothing, so it has no model.")
    for name, misses in left_out.items():
        notes.append(f"{name} is left out, because it misses the step check: {'; '.join(misses)}.")
    for configuration in kept:
        mode = configuration.mode
        stems = {column: tables_folder(build, corner.name, cell) / configuration.name for column, corner in columns.items()}
        samples = {column: iv.Column(corner, *read_iv(stems[column].with_suffix(".iv.csv")),
                                     read_sweeps(stems[column].with_suffix(".sweeps.csv")))
                   for column, corner in columns.items()}
        c_comp = {column: read_c_comp(stems[column].with_suffix(".zfit.json"))["c_comp"] for column in columns}
        thresholds = {column: read_vin(build, corner, cell, configuration.vtrip) for column, corner in columns.items()}
        ramp, waveforms, shares = None, [], {}
        if mode.output:
            ramps, waves = {}, {}
            for column, corner in columns.items():
                edges = read_edges(stems[column].with_suffix(".vt.csv"))
                missing = [fixture.name for fixture in vt.fixtures(mode) if fixture not in edges]
                if missing:
                    raise FlowError(f"{configuration.name} at {corner.name} has no {', '.join(missing)} edge")
                ramps[column] = vt.ramp(edges, mode)
                waves[column] = read_waveforms(stems[column].with_suffix(".waveforms.csv"))
            ramp = ibis.Ramp(**{key: {column: ramps[column][key] for column in columns} for key in ramps["typ"]})
            for fixture in vt.fixtures(mode):
                try:
                    time, volts, shares[fixture.name] = vt.waveform_table({column: waves[column][fixture] for column in columns})
                except (KeyError, ValueError) as error:
                    raise FlowError(f"{configuration.name} {fixture.name}: no waveform table ({error})") from None
                terminal = {column: 0.0 if fixture.terminal == "vssio" else corner.vddio for column, corner in columns.items()}
                waveforms.append(ibis.Waveform(fixture.edge, fixture.r_load, terminal, fixture.c_load, time, volts))

        names = iv.written_tables(mode)
        try:
            rows, errors = iv.place_rows(samples, names)
            written = {name: ibis.IVTable(volts, {column: samples[column].at(name, volts) for column in columns})
                       for name, volts in rows.items()}
        except iv.PlacementError as error:
            raise FlowError(f"{configuration.name}: {error}") from None

        model = ibis.Model(
            name=configuration.name, model_type=mode.model_type, c_comp=c_comp,
            voltage_range={column: corner.vddio for column, corner in columns.items()},
            temperature_range={column: corner.temp for column, corner in columns.items()},
            pullup=written.get("pullup"), pulldown=written.get("pulldown"), power_clamp=written["power_clamp"],
            gnd_clamp=written["gnd_clamp"], ramp=ramp, waveforms=waveforms,
            vinl={column: found[0] for column, found in thresholds.items()},
            vinh={column: found[1] for column, found in thresholds.items()},
            notes=[f"DM[2:0] = {configuration.dm}, SLOW = {configuration.slow}, VTRIP_SEL = {configuration.vtrip}"])
        levels = {}
        if mode.output:
            try:
                ibis.check_waveform_levels(model)
                for error in ibis.waveform_level_errors(model):
                    name = vt.fixtures(mode)[error["waveform"] - 1].name
                    levels[name] = max(levels.get(name, 0.0), error["error_pct"])
            except ValueError as error:
                raise FlowError(f"{configuration.name}: {error}") from None
        _write_json(rows_path(build, configuration), {
            "rows": {name: len(volts) for name, volts in rows.items()}, "formed_err_pct": errors,
            "samples": {column: len(sampled.voltages) for column, sampled in samples.items()},
            "waveform_share": shares, "waveform_level_err_pct": levels})
        models.append(model)

    # a scope of several configurations keeps its selector, even with one model left in it
    selector = None
    pad_model = models[0].name
    if len(configurations) > 1:
        pad_model = cells.short_name(cell)
        by_name = {configuration.name: configuration for configuration in kept}
        selector = (pad_model, [(model.name, describe(by_name[model.name])) for model in models])
    component = ibis.Component(
        file_name=ibis_path(build, cell).name, name=cell, manufacturer="SkyWater sky130 PDK (characterised by Abrix)",
        source=f"Abrix transistor-level characterisation in ngspice ({run_name})", notes=notes,
        pins=[("1", "PAD", pad_model), ("2", "VDDIO", "POWER"), ("3", "VSSIO", "GND")], models=models, selector=selector)
    path = ibis.write(component, ibis_path(build, cell))
    write_pair_ibis(build, cell, kept[0], columns, component)
    if left_out:
        _write_json(left_out_path(build, cell), left_out)
    return path


def pair_ibis_path(build, cell):
    return Path(build) / "ibis" / f"{cells.short_name(cell)}_pair.ibs"


def series_models(build, cell, configuration, columns):
    """Model_type Series models of the pad pair's Z_series, one for R and one for L or C as the
    reference's Rx example writes them, from the pair fit of configuration at each corner."""
    records = {column: read_c_comp(tables_folder(build, corner.name, cell) / f"{configuration.name}.zfit.json")
               for column, corner in columns.items()}
    elements = {column: zfit.element_from_record(record.get("series", {}), f"Z_series of {configuration.name} ({column})")
                for column, record in records.items()}
    kinds = {element[0] for element in elements.values()}
    if len(kinds) != 1 or kinds & {"open"}:
        raise FlowError(f"the pad pair of {configuration.name} fits {', '.join(sorted(kinds))} across the corners, "
                        "which no Series model can write")
    kind = kinds.pop()
    stem = f"{cells.short_name(cell)}_pair"
    common = dict(c_comp=dict.fromkeys(columns, 0.0), pullup=None, pulldown=None, power_clamp=None, gnd_clamp=None,
                  ramp=None, voltage_range={column: corner.vddio for column, corner in columns.items()},
                  temperature_range={column: corner.temp for column, corner in columns.items()})
    note = (f"Z_series of two pads in hi-Z across {zfit.TERMINATION:g} ohm, fitted by the true-differential method "
            f"at {configuration.frequency / 1e6:g} MHz with DM[2:0] = {configuration.dm}, SLOW = {configuration.slow}")
    models = []
    # a purely reactive series element has no parallel R to write (1 / Re(I_Diff) is infinite)
    if all(math.isfinite(element[1]) for element in elements.values()):
        models.append(ibis.Model(name=f"{stem}_r", model_type="Series", series={"R": {c: e[1] for c, e in elements.items()}},
                                 notes=[note + ": the effective parallel R."], **common))
    if kind in ("L", "C"):
        models.append(ibis.Model(name=f"{stem}_{kind.lower()}", model_type="Series",
                                 series={kind: {c: e[2] for c, e in elements.items()}},
                                 notes=[note + f": the effective parallel {kind}."], **common))
    return models


def write_pair_ibis(build, cell, configuration, columns, single):
    """The pad pair: two pads of the single file's models joined by [Series Pin Mapping]."""
    series = series_models(build, cell, configuration, columns)
    pad_model = single.pins[0][2]
    component = dataclasses.replace(
        single, file_name=pair_ibis_path(build, cell).name, name=f"{cell}_pair",
        notes=list(single.notes) + [f"Pins 1 and 2 are two pads in hi-Z across a {zfit.TERMINATION:g} ohm termination, "
                                    "which the Series models between them carry."],
        pins=[("1", "PADP", pad_model), ("2", "PADN", pad_model), ("3", "VDDIO", "POWER"), ("4", "VSSIO", "GND")],
        models=list(single.models) + series, series_pins=[("1", "2", model.name) for model in series])
    return ibis.write(component, pair_ibis_path(build, cell))


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def liberty_left_out_path(build, cell):
    return Path(build) / "lib" / f"{cells.short_name(cell)}.left_out.json"


def read_arcs(build, cell, configuration, corner):
    """liberty.CellArcs of a configuration at a corner from the arcs stage, stamp checked."""
    stem = tables_folder(build, corner.name, cell) / configuration.name
    check_stage(stem, "arcs", netlist_digest(build, cell))
    record = read_json(stem.with_suffix(".arcs.json"), "arc tables")
    try:
        tables = {name: tristate.Table.from_record(table) for name, table in record["arcs"].items()}
        c_pad = record["c_pad"]
        expected = {arc.name for arc in tristate.arcs(configuration.mode)}
        if set(tables) != expected:
            raise FlowError(f"{stem}.arcs.json holds {', '.join(sorted(tables))}, not the arcs {', '.join(sorted(expected))}")
        first = next(iter(tables.values()))
        c_rise = [value for name, value in c_pad.items() if name.endswith("_rise")]
        c_fall = [value for name, value in c_pad.items() if name.endswith("_fall")]
        return liberty.CellArcs(configuration, first.slews, first.loads, tables,
                                max(c_rise) if c_rise else max(c_fall), max(c_fall) if c_fall else max(c_rise))
    except (KeyError, TypeError, ValueError, tristate.NoArc) as error:
        raise FlowError(f"{stem}.arcs.json is garbled: {error}") from None


def write_liberty(build, cell, configurations, corners, run_name, scope):
    """One library per corner. A corner where any output configuration has no arc tables, or the
    inputs have no capacitance, or whose kit median misses its bound, keeps the header alone: the
    cell is left out there, never one configuration's groups or one pin's capacitance."""
    written, left_out = [], {}
    # the input pins are measured in pincap.CONFIGURATION, whose groups come first
    outputs = sorted((configuration for configuration in configurations if configuration.mode.output),
                     key=lambda configuration: configuration != pincap.CONFIGURATION)
    if not outputs:
        raise FlowError("no configuration of the scope drives PAD, so there is no three-state arc to write")
    liberty_left_out_path(build, cell).unlink(missing_ok=True)
    kitref.record_path(build, cell).unlink(missing_ok=True)
    compared = {}
    for corner in corners:
        path = liberty.library_path(build, cell, corner.name)
        path.unlink(missing_ok=True)
        path.parent.mkdir(parents=True, exist_ok=True)
        header = liberty.read_header(kit.liberty(cell, corner.name), cell)
        found, missing, pins = [], [], None
        for configuration in outputs:
            try:
                found.append(read_arcs(build, cell, configuration, corner))
            except FlowError as error:
                missing.append(f"{configuration.name}: {error}")
        try:
            pins = read_pin_capacitance(build, cell, corner)
        except FlowError as error:
            missing.append(f"input pin capacitance: {error}")
        held = ", ".join(f"DM = {configuration.dm} at SLOW = {configuration.slow}" for configuration in outputs)
        notes = [f"Run: {run_name}.", f"Scope: {scope}. It holds the configurations {held}"
                 + (" alone, the CI sample; the full scope holds every output configuration." if scope == "sample" else "."),
                 liberty.disable_definition(header),
                 "The load index is the total PAD-net capacitance, PAD's own included.",
                 pincap.method(pincap.CONFIGURATION)]
        if missing:
            left_out[corner.name] = missing
            notes += [f"The cell is left out at {corner.name}, because a configuration has no arc tables or the "
                      "inputs have no capacitance:"] + missing
            found, pins = [], None
        text = liberty.text(cell, corner, header, found, notes, pins)

        # the kit comparison, which leaves out the cell at a corner whose median misses
        if found:
            try:
                comparison = kitref.compare(kitref.parse(text, path), kitref.read(header.path), cell, str(path),
                                            str(header.path))
            except kitref.KitrefError as error:
                raise FlowError(f"kit comparison at {corner.name}: {error}") from None
            compared[corner.name] = comparison.record()
            median = comparison.median("enable")
            if median is not None and not kitref.passes(median):
                miss = (f"its kit median of enable delays and transitions is {median:.2f} %, over the "
                        f"{kitref.BOUND_PCT[kitref.NETLIST]:g} % bound of a {kitref.NETLIST} netlist")
                left_out[corner.name] = [miss]
                text = liberty.text(cell, corner, header, [], notes + [f"The cell is left out at {corner.name}, because {miss}."],
                                    None)
        path.write_text(text)
        written.append(path)
    if left_out:
        _write_json(liberty_left_out_path(build, cell), left_out)
    _write_json(kitref.record_path(build, cell), compared)
    return written, left_out
