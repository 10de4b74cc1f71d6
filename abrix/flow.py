# ---------------------------------------------------------------------------
# flow.py: characterisation stages from netlist to IBIS
# ---------------------------------------------------------------------------

import csv
import json
import re
import subprocess
from pathlib import Path

import numpy

from . import cells, ibis, iv, jobs, kit, netlist, vt, zfit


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
# netlist
# ---------------------------------------------------------------------------

def prepare_netlist(build, cell, kit_name="sky130"):
    cells.check_cell(cell)
    path, applied = netlist.write(cell, Path(build) / "netlist", kit_name)
    return path, applied


# ---------------------------------------------------------------------------
# sweep and measure
# ---------------------------------------------------------------------------

def sweep(build, configurations, corners, workers=None, progress=True):
    """Simulate and reduce every measurement; failed jobs are returned, never given a value."""
    plan, failures = [], []
    for configuration in configurations:
        path = netlist_path(build, configuration.cell)
        if not path.exists():
            raise FlowError(f"{path} is missing: run 'abrix netlist' first")
        for corner in corners:
            plan += [("iv", configuration, corner, job) for job in iv.jobs(configuration, corner, path, iv.table_voltages(corner))]
            plan += [("pilot", configuration, corner, job) for job in vt.pilot_jobs(configuration, corner, path)]
            plan.append(("ac", configuration, corner, zfit.c_comp_job(configuration, corner, path)))
    results = jobs.run([job for *_, job in plan], build, workers, progress)

    # pilots set each final run's window
    finals = []
    for configuration in configurations:
        path = netlist_path(build, configuration.cell)
        for corner in corners:
            pilots = dict(zip(vt.FIXTURES, _select(plan, results, "pilot", configuration, corner)))
            bad = [(fixture, result) for fixture, result in pilots.items() if not result.ok]
            if bad:
                failures += [(f"vt pilot {configuration.name} {corner.name} {fixture.name}", result.error) for fixture, result in bad]
                continue
            found = vt.levels(pilots)
            for fixture in vt.FIXTURES:
                try:
                    edge = _pilot_edge(build, configuration, corner, path, fixture, pilots[fixture], found[fixture], workers)
                except vt.NoEdge as error:
                    failures.append((f"vt pilot {configuration.name} {corner.name} {fixture.name}", str(error)))
                    continue
                finals.append(((configuration, corner, fixture, edge), vt.final_job(configuration, corner, path, fixture, edge)))
    final_results, waves = _with_retry(build, finals, workers, progress)

    # reduce to tables
    for configuration in configurations:
        for corner in corners:
            folder = tables_folder(build, corner.name, configuration.cell)
            folder.mkdir(parents=True, exist_ok=True)
            stem = folder / configuration.name
            # a stale table from an earlier run must never stand in for a failed one
            for old in folder.glob(f"{configuration.name}.*"):
                old.unlink()
            try:
                voltages = iv.table_voltages(corner)
                found = iv.measured(corner, voltages, _select(plan, results, "iv", configuration, corner))
                coarse = iv.coarse_spacing_error_pct(found)
                if coarse > iv.PLACEMENT_PCT:
                    raise ValueError(f"a coarse sample is {coarse:.3g} % off the line through its neighbours, "
                                     f"over the {iv.PLACEMENT_PCT:g} % that the coarse spacing may cost")
                _write_sweeps(stem.with_suffix(".sweeps.csv"), found)
                _write_iv(stem.with_suffix(".iv.csv"), voltages, iv.tables_from(corner, voltages, found))
            except ValueError as error:
                failures.append((f"iv {configuration.name} {corner.name}", str(error)))
            try:
                capacitance, resistance = zfit.c_comp(_select(plan, results, "ac", configuration, corner)[0])
                _write_json(stem.with_suffix(".ccomp.json"), {"c_comp": capacitance, "r_comm": resistance,
                                                             "frequency": configuration.frequency, "temp": corner.temp})
            except ValueError as error:
                failures.append((f"c_comp {configuration.name} {corner.name}", str(error)))
            edges, plotted = {}, {}
            for key, (result, error) in final_results.items():
                cfg, crn, fixture, _ = key
                if cfg == configuration and crn == corner:
                    if error:
                        failures.append((f"vt {configuration.name} {corner.name} {fixture.name}", error))
                    else:
                        edges[fixture] = result
                        plotted[f"{fixture.name}:time"], plotted[f"{fixture.name}:v"] = waves[key]
            if edges:
                _write_edges(stem.with_suffix(".vt.csv"), edges)
                # waveforms stay in build/ for the report's plots, never in the repository
                numpy.savez_compressed(stem.with_suffix(".waves.npz"), **plotted)
    return failures


def _select(plan, results, kind, configuration, corner):
    return [result for item, result in zip(plan, results)
            if item[0] == kind and item[1] == configuration and item[2] == corner]


def _pilot_edge(build, configuration, corner, path, fixture, result, levels, workers):
    """The pilot's edge; a pilot with no crossing is run once more at twice the stop time."""
    try:
        return vt.measure(result.vectors["time"], result.vectors["v(pad)"], fixture.edge, *levels)
    except vt.NoEdge:
        again = jobs.run([vt.pilot_job(configuration, corner, path, fixture, stretch=2)], build, workers, False)[0]
        if not again.ok:
            raise vt.NoEdge(f"pilot retry failed: {again.error}") from None
        try:
            return vt.measure(again.vectors["time"], again.vectors["v(pad)"], fixture.edge, *levels)
        except vt.NoEdge as error:
            raise vt.NoEdge(f"{error} after a retry at twice the stop time") from None


def _with_retry(build, finals, workers, progress):
    """Final V-t runs; a run with no crossing is run once more at twice the stop time, then fails."""
    outcome, waves = {}, {}
    todo = [(key, job, 1) for key, job in finals]
    while todo:
        results = jobs.run([job for _, job, _ in todo], build, workers, progress)
        again = []
        for (key, job, stretch), result in zip(todo, results):
            configuration, corner, fixture, pilot = key
            if not result.ok:
                outcome[key] = (None, result.error)
                continue
            try:
                start, end = pilot.start, pilot.end
                edge = vt.measure(result.vectors["time"], result.vectors["v(pad)"], fixture.edge, start, end)
                outcome[key] = (edge, "")
                waves[key] = (result.vectors["time"], result.vectors["v(pad)"])
            except vt.NoEdge as error:
                if stretch == 1:
                    again.append((key, vt.final_job(configuration, corner, job.netlist, fixture, pilot, stretch=2), 2))
                else:
                    outcome[key] = (None, f"{error} after a retry at twice the stop time")
        todo = again
    return outcome, waves


# ---------------------------------------------------------------------------
# table files
# ---------------------------------------------------------------------------

IV_COLUMNS = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
EDGE_COLUMNS = ("start", "end", "t20", "t50", "t80")


def _write_iv(path, voltages, tables):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["voltage", *IV_COLUMNS])
        for row, volts in enumerate(voltages):
            writer.writerow([f"{volts:.6g}", *(f"{tables[name][row]:.9e}" for name in IV_COLUMNS)])


def read_iv(path):
    if not Path(path).exists():
        raise FlowError(f"I-V table {path} is missing (its sweep failed or was not run)")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["voltage", *IV_COLUMNS]:
        raise FlowError(f"{path} does not start with the I-V header")
    try:
        data = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise FlowError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 5 or not len(data):
        raise FlowError(f"{path} has no complete rows")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(IV_COLUMNS)}


SWEEP_NAMES = ("enabled_low", "enabled_high", "disabled")


def _write_sweeps(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sweep", "pad", "current"])
        for name, (pad, current) in found.items():
            writer.writerows([name, f"{volts:.6g}", f"{amps:.9e}"] for volts, amps in zip(pad, current))


def read_sweeps(path):
    """Pad voltage and current into the pad of each I-V sweep, by sweep name."""
    if not Path(path).exists():
        raise FlowError(f"I-V sweep samples {path} are missing (the sweep failed or was not run)")
    with open(path) as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["sweep", "pad", "current"]:
        raise FlowError(f"{path} does not start with the sweep header")
    found = {}
    for row in rows[1:]:
        try:
            if len(row) != 3 or row[0] not in SWEEP_NAMES:
                raise ValueError
            found.setdefault(row[0], []).append((float(row[1]), float(row[2])))
        except ValueError:
            raise FlowError(f"{path}: unreadable row {row}") from None
    missing = [name for name in SWEEP_NAMES if name not in found]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)} sweep")
    return {name: tuple(numpy.array(values).T) for name, values in found.items()}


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


def _write_json(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read_json(path, what):
    if not Path(path).exists():
        raise FlowError(f"{what} {path} is missing")
    return json.loads(Path(path).read_text())


def read_c_comp(path):
    return read_json(path, "C_comp result")


# ---------------------------------------------------------------------------
# IBIS
# ---------------------------------------------------------------------------

def ibis_path(build, cell):
    return Path(build) / "ibis" / f"{cells.short_name(cell)}.ibs"


def rows_path(build, configuration):
    """Row counts and formed errors of one model's I-V tables, beside the IBIS file."""
    return Path(build) / "ibis" / f"{configuration.name}.rows.json"


def write_ibis(build, cell, configurations, corners, run_name):
    """One .ibs per cell; each corner fills its IBIS column (typ, min, max)."""
    columns = {corner.column: corner for corner in corners}
    if sorted(columns) != sorted(ibis.COLUMNS):
        raise FlowError(f"IBIS needs the typ, min and max corners; given {', '.join(corner.name for corner in corners)}")
    ibis_path(build, cell).parent.mkdir(parents=True, exist_ok=True)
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
    for configuration in configurations:
        samples, ramps, c_comp = {}, {}, {}
        for column, corner in columns.items():
            stem = tables_folder(build, corner.name, cell) / configuration.name
            samples[column] = iv.Column(corner, *read_iv(stem.with_suffix(".iv.csv")), read_sweeps(stem.with_suffix(".sweeps.csv")))
            edges = read_edges(stem.with_suffix(".vt.csv"))
            missing = [fixture.name for fixture in (vt.Fixture("vssio", "rise"), vt.Fixture("vddio", "fall")) if fixture not in edges]
            if missing:
                raise FlowError(f"{configuration.name} at {corner.name} has no {', '.join(missing)} edge, so no [Ramp]")
            ramps[column] = vt.ramp(edges)
            c_comp[column] = read_c_comp(stem.with_suffix(".ccomp.json"))["c_comp"]

        try:
            rows, errors = iv.place_rows(samples)
            written = {name: ibis.IVTable(volts, {column: samples[column].at(name, volts) for column in columns})
                       for name, volts in rows.items()}
        except iv.PlacementError as error:
            raise FlowError(f"{configuration.name}: {error}") from None
        _write_json(rows_path(build, configuration), {
            "rows": {name: len(volts) for name, volts in rows.items()}, "formed_err_pct": errors,
            "samples": {column: len(sampled.voltages) for column, sampled in samples.items()}})

        ramp = ibis.Ramp(**{key: {column: ramps[column][key] for column in columns} for key in ramps["typ"]})
        models.append(ibis.Model(
            name=configuration.name, model_type=configuration.mode.model_type, c_comp=c_comp,
            voltage_range={column: corner.vddio for column, corner in columns.items()},
            temperature_range={column: corner.temp for column, corner in columns.items()},
            pullup=written["pullup"], pulldown=written["pulldown"], power_clamp=written["power_clamp"],
            gnd_clamp=written["gnd_clamp"], ramp=ramp,
            notes=[f"DM[2:0] = {configuration.dm}, SLOW = {configuration.slow}"]))
    component = ibis.Component(
        file_name=ibis_path(build, cell).name, name=cell, manufacturer="SkyWater sky130 PDK (characterised by Abrix)",
        source=f"Abrix transistor-level characterisation in ngspice ({run_name})", notes=notes,
        pins=[("1", "PAD", models[0].name), ("2", "VDDIO", "POWER"), ("3", "VSSIO", "GND")], models=models)
    return ibis.write(component, ibis_path(build, cell))
