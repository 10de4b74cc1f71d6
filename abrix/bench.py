# ---------------------------------------------------------------------------
# bench.py: specification benches run by signoff
# ---------------------------------------------------------------------------

import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import cells, flow, ibis, iv, jobs, kit, liberty, paths, tristate, vt, zfit, zstate
from .jobs import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "gpiov2_pulldown_ref.csv"
SHARES = (1 / 3, 2 / 3, 1.0)
# clamp rows where the clamps conduct hard: PAD below VSSIO, or above VDDIO for [POWER Clamp]
CLAMP_VOLTAGES = numpy.array([-5.5, -2.0, -1.0])
PRINTED = re.compile(r"^\s*i\(vpad\)\s*=\s*(\S+)", re.M)

# between rows
FLOOR = 1e-3             # amperes; error is taken over max(|I|, FLOOR)
NEAR_RAIL = 1.5
# a midpoint of two samples can itself be a sample, so each point is moved off the sample grid
SHIFT = 0.003
MIN_FAR_POINTS = 10
STATES = ("enabled_low", "enabled_high", "disabled")
DRIVING = {"enabled_low": "low", "enabled_high": "high", "disabled": "off"}
STAIR = 1e-3             # seconds a direct point is approached over


class BenchError(RuntimeError):
    pass


def bench_voltages(corner, voltages):
    """Three table rows for each table: the ones nearest a third, two thirds and all of VDDIO."""
    voltages = numpy.asarray(voltages, float)
    return numpy.array(sorted({float(voltages[numpy.argmin(abs(voltages - share * corner.vddio))]) for share in SHARES}))


def fixture(header, netlist_path, configuration, corner, title, pad_source="dc 0"):
    """Supplies, bias and the pad, in lines that ngspice -b runs as they are."""
    ports = flow.netlist.ports(netlist_path, configuration.cell)
    return [f"* abrix iv bench: {title} of {configuration.name} at {corner.name}",
            header, f'.include "{netlist_path}"',
            *cells.supply_lines(corner),
            cells.bias_lines(configuration.cell, configuration.dm, configuration.slow, corner),
            "voe_n oe_n 0 0", "vout out 0 0", f"vpad pad 0 {pad_source}",
            cells.instance(configuration.cell, ports, configuration.dm)]


def direct_deck(header, netlist_path, configuration, corner, points):
    """DC operating points of the pad, one `op` a point."""
    lines = fixture(header, netlist_path, configuration, corner, "direct DC points") + [".control"]
    for oe_n, out, pad in points:
        lines += [f"alter voe_n dc={oe_n:g}", f"alter vout dc={out:g}", f"alter vpad dc={pad:.9g}", "op", "print i(vpad)"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_deck(folder, name, text):
    """ngspice -b on one deck in folder; its log, or BenchError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|could not find|singular|too small|aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck}: {(errors or [log[-300:]])[0]}")
    return log


def run_points(folder, header, netlist_path, configuration, corner, points):
    """Current into the pad at each (OE_N, OUT, PAD) point, from ngspice in batch mode."""
    log = run_deck(folder, f"iv_bench_{corner.name}", direct_deck(header, netlist_path, configuration, corner, points))
    found = [float(value) for value in PRINTED.findall(log)]
    if len(found) != len(points):
        raise BenchError(f"{folder}/iv_bench_{corner.name}.sp: {len(found)} currents printed for {len(points)} points")
    return -numpy.array(found)


# ---------------------------------------------------------------------------
# between rows
# ---------------------------------------------------------------------------

def _away_from_rails(low, high, corner):
    """Parts of the PAD span low to high that lie more than NEAR_RAIL from both rails."""
    parts = [(low, high)]
    for rail in (0.0, corner.vddio):
        cut = []
        for start, stop in parts:
            if start < rail - NEAR_RAIL:
                cut.append((start, min(stop, rail - NEAR_RAIL)))
            if stop > rail + NEAR_RAIL:
                cut.append((max(start, rail + NEAR_RAIL), stop))
        parts = [(start, stop) for start, stop in cut if stop > start]
    return parts


def _spread(segments, count):
    """count PAD voltages spread evenly along the union of segments, each moved off the 10 mV grid."""
    merged = []
    for start, stop in sorted(segments):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    segments = merged
    total = sum(stop - start for start, stop in segments)
    found = set()
    for index in range(count):
        target = (index + 0.5) * total / count
        for start, stop in segments:
            if target <= stop - start:
                point = round(numpy.floor((start + target) * 100) / 100 + SHIFT, 9)
                if start < point < stop:
                    found.add(point)
                break
            target -= stop - start
    return found


def between_points(model, corner):
    """PAD voltages, one inside each interval of the written tables, as (near a rail, far from both).

    [Pullup] and [POWER Clamp] intervals are taken at VDDIO less their table voltages. Points
    where some table is not defined are left out, because a simulator would extrapolate there.
    Where fewer than MIN_FAR_POINTS of them lie away from the rails, more are spread along the
    parts of the intervals that do.
    """
    present = [name for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp") if model[name] is not None]
    spans = [(model[name][0][0], model[name][0][-1]) for name in present if name in ("pulldown", "gnd_clamp")]
    spans += [(corner.vddio - model[name][0][-1], corner.vddio - model[name][0][0])
              for name in present if name in ("pullup", "power_clamp")]
    low, high = max(span[0] for span in spans), min(span[1] for span in spans)
    near, far, segments = set(), set(), []
    for name in present:
        voltage = numpy.asarray(model[name][0], float)
        middle = (voltage[:-1] + voltage[1:]) / 2 + SHIFT
        if numpy.any(middle >= voltage[1:]):
            raise BenchError(f"[{name}] has rows closer than {2 * SHIFT * 1000:g} mV, so no point fits between them")
        referred = name in ("pullup", "power_clamp")
        for left, right, point in zip(voltage[:-1], voltage[1:], middle):
            pad = round(float(corner.vddio - point if referred else point), 9)
            ends = sorted((corner.vddio - left, corner.vddio - right) if referred else (left, right))
            segments += _away_from_rails(max(ends[0], low), min(ends[1], high), corner)
            if low <= pad <= high:
                close = any(abs(pad - rail) <= NEAR_RAIL for rail in (0.0, corner.vddio))
                (near if close else far).add(pad)
    if len(far) < MIN_FAR_POINTS:
        far |= _spread(segments, MIN_FAR_POINTS)
    if len(far) < MIN_FAR_POINTS:
        raise BenchError(f"only {len(far)} points lie away from the rails, fewer than the {MIN_FAR_POINTS} judged")
    return numpy.array(sorted(near)), numpy.array(sorted(far))


def staircase_deck(header, netlist_path, configuration, corner, pads, state):
    """The pad stepped down through pads in one driver state, written out by wrdata."""
    times = STAIR * numpy.arange(1, len(pads) + 1)
    pwl = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in [(0.0, pads[0]), *zip(times, pads)])
    oe_n, out = {"enabled_low": (0.0, 0.0), "enabled_high": (0.0, corner.vccd), "disabled": (corner.vccd, 0.0)}[state]
    lines = fixture(header, netlist_path, configuration, corner, f"direct points between rows, {state}", f"pwl({pwl})")
    lines += [".save v(pad) i(vpad)", ".control", "set wr_singlescale", "set wr_vecnames",
              f"alter voe_n dc={oe_n:g}", f"alter vout dc={out:g}", f"tran {STAIR / 2:g} {times[-1]:.9g} 0 {STAIR:g}",
              f"wrdata between_{state}.txt v(pad) i(vpad)", ".endc", ".end", ""]
    return "\n".join(lines), times


def read_wrdata(path, times, pads):
    """Current into the pad at each staircase time of one wrdata file; ngspice's i(vpad) flows out of it."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["time", "v(pad)", "i(vpad)"]:
        raise BenchError(f"{path} does not start with the columns time, v(pad) and i(vpad)")
    if len(lines) < 3 or any(len(line) != 3 for line in lines[1:]):
        raise BenchError(f"{path} has no complete rows of three numbers")
    try:
        data = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    time, volts, current = data.T
    if time[-1] < times[-1] * (1 - 1e-9):
        raise BenchError(f"{path} ends at {time[-1]:g} s, before its last point at {times[-1]:g} s")
    reached = numpy.interp(times, time, volts)
    worst = int(numpy.argmax(abs(reached - pads)))
    if abs(reached[worst] - pads[worst]) > 1e-6:
        raise BenchError(f"{path}: PAD reached {reached[worst]:.6g} V where the staircase holds {pads[worst]:.6g} V")
    return -numpy.interp(times, time, current)


def between_errors(model, column, vddio, pads, direct):
    """Error of the formed current against each direct current, over max(|direct|, 1 mA), by state."""
    errors = {}
    for state in STATES:
        formed = numpy.array([ibis.record_current(model, column, vddio, volts, DRIVING[state]) for volts in pads])
        errors[state] = abs(formed - direct[state]) / numpy.maximum(abs(direct[state]), FLOOR) * 100
    return errors


def worst(errors, pads):
    """(error in percent, state, PAD voltage) of the largest error."""
    found = None
    for state, values in errors.items():
        values = numpy.asarray(values, float)
        if values.shape != pads.shape or not len(values) or not numpy.all(numpy.isfinite(values)):
            raise BenchError(f"{state}: errors are missing, unequal in number to the points or not finite")
        index = int(numpy.argmax(values))
        if found is None or values[index] > found[0]:
            found = (float(values[index]), state, float(pads[index]))
    if found is None:
        raise BenchError("no driver state was judged")
    return found


def between_rows(folder, header, netlist_path, configuration, corner, model):
    """Worst error of the written tables between their rows against direct runs, in percent."""
    near, far = between_points(model, corner)
    pads = numpy.concatenate([near, far])[::-1]

    # one ngspice a driver state, each in its own folder, so that a corner uses the cores that signoff leaves idle
    def direct_state(state):
        text, times = staircase_deck(header, netlist_path, configuration, corner, pads, state)
        run_deck(Path(folder) / state, f"between_rows_{corner.name}", text)
        return read_wrdata(Path(folder) / state / f"between_{state}.txt", times, pads)

    with ThreadPoolExecutor(len(STATES)) as pool:
        direct = dict(zip(STATES, pool.map(direct_state, STATES)))
    found = worst(between_errors(model, corner.column, corner.vddio, pads, direct), pads)
    print(f"abrix: between rows at {corner.name}: {len(near)} points within {NEAR_RAIL:g} V of a rail and {len(far)} away, worst "
          f"{found[0]:.3f} % ({found[1]} at PAD = {found[2]:.4f} V)", file=sys.stderr)
    return found[0]


def direct_tables(folder, header, netlist_path, configuration, corner, driver_at, clamp_at):
    """Each table's rows from direct DC points, formed as the sweep forms them."""
    below, clamp_below = corner.vddio - driver_at, corner.vddio - clamp_at
    groups = [(0.0, 0.0, driver_at), (corner.vccd, 0.0, driver_at), (0.0, corner.vccd, below), (corner.vccd, 0.0, below),
              (corner.vccd, 0.0, clamp_at), (corner.vccd, 0.0, clamp_below)]
    points = [(oe_n, out, volts) for oe_n, out, pads in groups for volts in pads]
    current = run_points(folder, header, netlist_path, configuration, corner, points)
    parts = numpy.split(current, numpy.cumsum([len(pads) for *_, pads in groups])[:-1])
    return {"pulldown": parts[0] - parts[1], "pullup": parts[2] - parts[3], "gnd_clamp": parts[4], "power_clamp": parts[5]}


def error_pct(table, direct):
    """Worst relative error of table values against direct ones, in percent."""
    table, direct = numpy.asarray(table, float), numpy.asarray(direct, float)
    if table.shape != direct.shape or not len(direct) or numpy.any(~numpy.isfinite(table)) or numpy.any(~numpy.isfinite(direct)):
        raise BenchError("table and direct values are missing, unequal in number or not finite")
    if numpy.any(direct == 0):
        raise BenchError("a direct value is exactly zero, so no relative error can be formed")
    return float(numpy.max(abs(table - direct) / abs(direct)) * 100)


def table_at(table, column, volts):
    voltage, current = table
    rows = [numpy.nonzero(numpy.isclose(voltage, value, atol=1e-6))[0] for value in volts]
    if any(len(row) != 1 for row in rows):
        raise BenchError(f"the written table has no row at each of {list(volts)} V")
    return numpy.array([current[column][row[0]] for row in rows])


def read_reference(path=REFERENCE):
    if not Path(path).exists():
        raise BenchError(f"recorded pulldown reference {path} is missing")
    found = {}
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or rows[0] != ["corner", "voltage", "pulldown"]:
        raise BenchError(f"{path} does not start with the header corner,voltage,pulldown")
    for row in rows[1:]:
        try:
            found.setdefault(row[0], []).append((float(row[1]), float(row[2])))
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable row {row}") from None
    if not found:
        raise BenchError(f"{path} holds no recorded rows")
    return {corner: numpy.array(values) for corner, values in found.items()}


# ---------------------------------------------------------------------------
# commands
# ---------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: this bench is run by signoff")
    return value


def _signoff_corner():
    """The corner, header, netlist and folder that signoff gives a bench command."""
    corner = kit.corner(_environment("SIGNOFF_CORNER"), float(_environment("SIGNOFF_TEMP")))
    if abs(float(_environment("SIGNOFF_VDD")) - corner.vccd) > 1e-6 or abs(float(_environment("SIGNOFF_VDDIO")) - corner.vddio) > 1e-6:
        raise BenchError(f"signoff's supplies for {corner.name} differ from the kit corner's")
    header = Path(_environment("SIGNOFF_HEADER")).read_text()
    return corner, header, Path(_environment("SIGNOFF_NETLIST")).resolve(), Path(_environment("SIGNOFF_DIR"))


def _models(build, scope, outputs=True):
    """The written models of every driving configuration of the scope, or of every configuration,
    less those that the writer left out and named."""
    left_out = flow.left_out_path(build, cells.FIRST.cell)
    left_out = flow.read_json(left_out, "models left out") if left_out.exists() else {}
    chosen = [configuration for configuration in cells.SCOPES[scope]
              if (configuration.mode.output or not outputs) and configuration.name not in left_out]
    for name in left_out:
        print(f"abrix: {name} was left out of the written IBIS, so it is not judged here", file=sys.stderr)
    models = ibis.read(flow.ibis_path(build, cells.FIRST.cell))
    missing = [configuration.name for configuration in chosen if configuration.name not in models]
    if missing:
        raise BenchError(f"the written IBIS has no model {', '.join(missing)} of the {scope} scope")
    return [(configuration, models[configuration.name]) for configuration in chosen]


def worst_model(values):
    """(figure, model) of the largest figure over the models."""
    if not values:
        raise BenchError("no model gave this figure")
    return max(values, key=lambda value: value[0])


def _print_worst(figures, names):
    for name in names:
        value, where = worst_model(figures.get(name, []))
        print(f"abrix: {name} worst in {where} of {len(figures[name])} models", file=sys.stderr)
        print(f"{name}_err_pct = {value:.4f}")


def iv_bench(build="build", scope="sample"):
    """Written tables on their rows against direct DC points of signoff's netlist."""
    corner, header, netlist_path, folder = _signoff_corner()
    at = bench_voltages(corner, iv.PINNED["pulldown"])
    figures = {}
    for configuration, model in _models(build, scope):
        direct = direct_tables(folder / configuration.name, header, netlist_path, configuration, corner, at, CLAMP_VOLTAGES)
        for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
            if model[name] is not None:
                volts = CLAMP_VOLTAGES if "clamp" in name else at
                figures.setdefault(name, []).append((error_pct(table_at(model[name], corner.column, volts), direct[name]),
                                                     configuration.name))
    _print_worst(figures, ("pulldown", "pullup", "gnd_clamp", "power_clamp"))


def pulldown_ref_figure(models, corner, reference):
    """Error of the first configuration's written [Pulldown] against the recorded pulldown, in percent."""
    if cells.FIRST.name not in models:
        raise BenchError(f"the written IBIS holds no {cells.FIRST.name}, whose pulldown is recorded")
    rows = reference.get(corner.name)
    if rows is None:
        raise BenchError(f"the recorded reference has no rows for corner {corner.name}")
    return error_pct(table_at(models[cells.FIRST.name]["pulldown"], corner.column, rows[:, 0]), rows[:, 1])


def ivref_bench(build="build"):
    """The written [Pulldown] of the first configuration, as the I-V stage wrote it, against the
    recorded pulldown of the cleanly prepared kit netlist, worst of the three corners.

    It simulates nothing: the reference was recorded once by 'abrix bench record-ref', so a fault
    in netlist preparation shows here while every simulating bench follows the faulty netlist. It
    reads the I-V stage's tables, from which the [Pulldown] rows are copied, and each must come
    from the netlist prepared now, so that a build of that stage alone is judged and no table of an
    earlier netlist stands in. signoff runs it once, and it judges every corner's column.
    """
    configuration = cells.FIRST
    digest = flow.netlist_digest(build, configuration.cell)
    reference = read_reference()
    figures = []
    for corner in kit.CORNERS.values():
        stem = flow.tables_folder(build, corner.name, configuration.cell) / configuration.name
        flow.check_stage(stem, "iv", digest)
        voltage, tables = flow.read_iv(stem.with_suffix(".iv.csv"))
        if "pulldown" not in tables:
            raise BenchError(f"{stem}.iv.csv holds no pulldown table")
        models = {configuration.name: {"pulldown": (voltage, {corner.column: tables["pulldown"]})}}
        figures.append((pulldown_ref_figure(models, corner, reference), corner.name))
    value, where = max(figures)
    print(f"abrix: pulldown_ref worst at {where}: " + ", ".join(f"{name} {figure:.4f} %" for figure, name in figures),
          file=sys.stderr)
    print(f"pulldown_ref_err_pct = {value:.4f}")


def between_bench(build="build", scope="sample"):
    """The current formed from the written tables between their rows against direct runs."""
    corner, header, netlist_path, folder = _signoff_corner()
    figures = {"between_rows": [(between_rows(folder / configuration.name, header, netlist_path, configuration, corner, model),
                                 configuration.name) for configuration, model in _models(build, scope)]}
    _print_worst(figures, ("between_rows",))


# ---------------------------------------------------------------------------
# impedance: synthetic networks and the pad pair
# ---------------------------------------------------------------------------

ZFIT_FIGURES = ("rx_series_r", "rx_series_l", "rx_comm_r", "rx_comm_c", "tx_comm_r", "tx_comm_c",
                "cap_series_r", "cap_series_c")
# two ngspice at once: signoff runs the corners of the other benches beside this one
BENCH_WORKERS = 2


def _simulated(job_list, folder):
    """Results of jobs simulated afresh in folder (its own cache, which signoff empties), or BenchError."""
    results = jobs.run(job_list, build=folder, workers=BENCH_WORKERS, progress=False)
    failed = [(job.label, result.error) for job, result in zip(job_list, results) if not result.ok]
    if failed:
        raise BenchError(f"{len(failed)} of {len(job_list)} AC runs failed, first {failed[0][0]}: {failed[0][1]}")
    return results


def zfit_figures(found_by_network):
    """Figures of the zfit rows from the fits of every synthetic network, and sign_rule_ok.

    A figure that a wrong element leaves unmeasured is not printed, so its row fails as missing.
    """
    figures, rule = {}, []
    names = {network.name for network in zfit.NETWORKS}
    if set(found_by_network) != names:
        raise BenchError(f"the synthetic networks {', '.join(sorted(names - set(found_by_network)))} were not fitted")
    for network in zfit.NETWORKS:
        errors, held = zfit.recovered(network, found_by_network[network.name])
        figures.update(errors)
        rule.append(held)
    return figures, int(all(rule))


def zfit_bench():
    """Each synthetic network of section 6.3 simulated whole through decks/ac_pair.sp and fitted."""
    folder = Path(_environment("SIGNOFF_DIR"))
    networks = list(zfit.NETWORKS)
    results = _simulated([zfit.network_job(network) for network in networks], folder / "zfit")
    found = {network.name: zfit.network_reduce(network, result) for network, result in zip(networks, results)}
    figures, rule = zfit_figures(found)
    for network in networks:
        element = found[network.name].series
        print(f"abrix: {network.name} at {zfit.SYNTHETIC_FREQUENCY / 1e9:g} GHz: series {zfit.element_record(element)}, "
              f"common {zfit.element_record(found[network.name].common)}", file=sys.stderr)
    for name in ZFIT_FIGURES:
        if name in figures:
            print(f"{name}_err_pct = {figures[name]:.6f}")
        else:
            print(f"abrix: {name} was not measured, because the fit chose another element", file=sys.stderr)
    print(f"sign_rule_ok = {rule}")


PAIR_RUNS = (("single", ("p", "n")), ("differential", ("p", "n")), ("common", ("p", "n")), ("single", ("p",)))


def pair_figures(configuration, c_comp_written, measured):
    """(z_series, z_comm, pseudo_diff, pseudo_comm, true_diff) errors in percent for one configuration.

    measured maps each receiver state to (pair, differential, common, single): the fit of the
    method's run, the impedances between the pads and of both pads together from runs driven at
    +1/2 and -1/2 and at 1 V in phase, and the fit of one pad alone. c_comp_written is the written
    IBIS C_comp of the configuration's column, which is the mean of the states' C.
    """
    if not measured:
        raise BenchError(f"{configuration.name}: no receiver state was measured")
    frequency = configuration.frequency
    z_series, z_comm, pseudo_diff, pseudo_comm, true = [], [], [], [], []
    for state, (pair, differential, common, single) in measured.items():
        if pair.series[0] == "open":
            raise BenchError(f"{configuration.name}, IN {state}: the pair shows no series element, so the termination was not seen")
        z_series.append(zfit.error_pct(zfit.impedance(pair.series, frequency), zfit.TERMINATION))
        z_comm += [zfit.error_pct(pair.common[2], single.common[2]), zfit.error_pct(pair.common[1], single.common[1])]
        y_single = zfit.single_ended_admittance(pair.series, pair.common, frequency)
        pseudo_diff.append(zfit.error_pct(zfit.pseudo_differential(y_single), differential))
        pseudo_comm.append(zfit.error_pct(zfit.pseudo_common(y_single), common))
        true.append(zfit.error_pct(zfit.true_differential(pair.series, pair.common, frequency), differential))
    mean = sum(pair.common[2] for pair, *_ in measured.values()) / len(measured)
    z_comm.append(zfit.error_pct(mean, c_comp_written))
    return max(z_series), max(z_comm), max(pseudo_diff), max(pseudo_comm), max(true)


def read_nodes(build, configuration, corner):
    """The node sets of each receiver state that the sweep wrote for a configuration and corner."""
    path = flow.tables_folder(build, corner.name, configuration.cell) / f"{configuration.name}.nodes.json"
    found = flow.read_json(path, "receiver node sets")
    if not isinstance(found, dict) or set(found) != set(zfit.STATES) or not all(
            isinstance(nodes, dict) and nodes and all(isinstance(value, (int, float)) for value in nodes.values())
            for nodes in found.values()):
        raise BenchError(f"{path} does not hold node voltages for IN low and IN high")
    return found


def pair_bench(build="build", scope="sample"):
    """Two pads in hi-Z across the termination, at signoff's corner, for every model of the scope,
    in each receiver state that the written Vinl and Vinh leave at the bias."""
    corner, header, netlist_path, folder = _signoff_corner()
    runs, plan = [], []
    for configuration, model in _models(build, scope, outputs=False):
        states = zfit.receiver_states(model["vinl"][corner.column], model["vinh"][corner.column], corner.vddio / 2)
        nodes = read_nodes(build, configuration, corner)
        for state in states:
            runs += [zfit.pair_job(configuration, corner, netlist_path, state, nodes, header, drive, pads)
                     for drive, pads in PAIR_RUNS]
        plan.append((configuration, model, states))
    results = iter(_simulated(runs, folder / "pair"))
    figures = {}
    for configuration, model, states in plan:
        frequency = configuration.frequency
        measured = {}
        for state in states:
            ran = [next(results) for _ in PAIR_RUNS]
            for result, (_, pads) in zip(ran, PAIR_RUNS):
                zfit.confirm_state(result, state, corner, pads)
            method, driven, common, alone = ran
            measured[state] = (zfit.fit(method, frequency), zfit.differential_impedance(driven, frequency),
                               zfit.common_impedance(common, frequency), zfit.fit(alone, frequency))
            print(f"abrix: {configuration.name} IN {state}: Z_comm {zfit.element_record(measured[state][0].common)}",
                  file=sys.stderr)
        found = pair_figures(configuration, model["c_comp"][corner.column], measured)
        for name, value in zip(("z_series", "z_comm", "pseudo_diff", "pseudo_comm", "true_diff"), found):
            figures.setdefault(name, []).append((value, configuration.name))
    value, where = worst_model(figures.pop("true_diff"))
    print(f"abrix: true-differential model against the direct differential run, worst {value:.4f} % in {where}",
          file=sys.stderr)
    _print_worst(figures, ("z_series", "z_comm", "pseudo_diff", "pseudo_comm"))


def arc_bench(kind, points, build="build", scope="sample"):
    """Delays and transitions of one kind of arc in the written Liberty, interpolated at the points
    that points(slews, loads) gives, against direct runs of signoff's netlist with the load index
    as the total PAD-net capacitance; error over max(5 %, 2 ps)."""
    corner, spice_header, netlist_path, folder = _signoff_corner()
    cell = cells.FIRST.cell
    top = liberty.read(liberty.library_path(build, cell, corner.name))
    kit_header = liberty.read_header(kit.liberty(cell, corner.name), cell)
    runs, headers, plan = {}, {}, []
    for configuration in cells.SCOPES[scope]:
        if not configuration.mode.output:
            continue
        arcs = flow.read_arcs(build, cell, configuration, corner)
        c_pad = {True: arcs.c_rise, False: arcs.c_fall}
        timing_type = tristate.timing_type(configuration.mode, kind)
        headers[(configuration, corner)] = kit_header
        for arc in tristate.arcs(configuration.mode):
            if arc.kind != kind:
                continue
            edge = "rise" if arc.rising else "fall"
            delay = liberty.arc_table(top, cell, configuration, timing_type, f"cell_{edge}")
            transition = liberty.arc_table(top, cell, configuration, timing_type, f"{edge}_transition")
            for slew, load in points(delay[0], delay[1]):
                key = (configuration, corner, arc, slew, load)
                runs[key] = lambda stretch, part, c=configuration, a=arc, s=slew, l=load: tristate.spice_job(
                    tristate.job(c, corner, netlist_path, a, s, l, c_pad[a.rising], kit_header, stretch, part=part),
                    spice_header)
                plan.append((key, delay, transition))
    if not plan:
        raise BenchError(f"the {scope} scope has no configuration with {kind} arcs")
    failures = []
    measured = flow.run_arcs(folder / kind, runs, headers, BENCH_WORKERS, False, failures, [], f"{kind} bench")
    if failures:
        raise BenchError(f"{len(failures)} of {len(runs)} {kind} runs failed, first {failures[0][0]}: {failures[0][1]}")
    worst, where = 0.0, ""
    for key, delay, transition in plan:
        configuration, _, arc, slew, load = key
        for name, table, direct in (("delay", delay, measured[key][0]), ("transition", transition, measured[key][1])):
            value = tristate.interpolate(*table, slew, load) * kit_header.time_scale
            ratio = tristate.error_ratio(value, direct)
            print(f"abrix: {configuration.name} {arc.name} {name} at slew {slew:g}, load {load:g}: table "
                  f"{value * 1e9:.4f} ns, direct {direct * 1e9:.4f} ns, ratio {ratio:.3f}", file=sys.stderr)
            if ratio > worst:
                worst, where = ratio, f"{configuration.name} {arc.name} {name} at slew {slew:g}, load {load:g}"
    print(f"abrix: worst in {where}", file=sys.stderr)
    print(f"worst_error_ratio = {worst:.4f}")


def direct_edges(folder, spice_header, netlist_path, corner, written, step):
    """Direct edges of every configuration's 50 ohm fixtures at one maximum step, each run stretched
    while it has not passed its 80 % level. written maps a configuration to its written edges."""
    runs = {}
    for configuration, edges in written.items():
        for fixture, edge in edges.items():
            runs[(configuration, corner, fixture)] = \
                lambda stretch, expected=None, scale=1.0, c=configuration, f=fixture, e=edge: tristate.spice_job(
                    vt.direct_job(c, corner, netlist_path, f, e, step * scale, stretch), spice_header)
    keys = list(runs)
    first = jobs.run([runs[key](1) for key in keys], folder, BENCH_WORKERS, False)
    failed = [(key, result) for key, result in zip(keys, first) if not result.ok]
    if failed:
        (configuration, _, fixture), result = failed[0]
        raise BenchError(f"{len(failed)} of {len(keys)} direct runs at {step * 1e12:g} ps failed, first "
                         f"{configuration.name} {fixture.name}: {result.error}")
    levels = {}
    for configuration, edges in written.items():
        found = vt.levels({fixture: result for (cfg, _, fixture), result in zip(keys, first) if cfg == configuration})
        levels.update({(configuration, corner, fixture): found[fixture] for fixture in edges})
    failures = []
    measured = flow.stretched(folder, {key: (runs[key], result) for key, result in zip(keys, first)}, levels,
                              lambda key, edge, wave: None, BENCH_WORKERS, False, failures, f"ramp direct {step * 1e12:g} ps", [])
    if failures:
        raise BenchError(f"{len(failures)} of {len(keys)} direct runs at {step * 1e12:g} ps missed, first {failures[0][0]}: "
                         f"{failures[0][1]}")
    return {configuration: {fixture: measured[(configuration, corner, fixture)][0] for fixture in edges}
            for configuration, edges in written.items()}


def ramp_bench(build="build", scope="sample"):
    """[Ramp] dt and the 20, 50 and 80 % times of every 50 ohm waveform table of the written IBIS at
    signoff's corner, against direct runs of the same edge into the same fixture on signoff's
    netlist, at the first of vt.DIRECT_STEPS that the next finer step no longer moves; error over
    max(5 %, 2 ps)."""
    corner, spice_header, netlist_path, folder = _signoff_corner()
    column = corner.column
    models = [(configuration, model) for configuration, model in _models(build, scope) if configuration.mode.output]
    if not models:
        raise BenchError(f"the written IBIS holds no output model of the {scope} scope")
    written = {configuration: {fixture: vt.written_edge(model, column, fixture, corner.vddio)
                               for fixture in vt.ramp_bench_fixtures(configuration.mode)}
               for configuration, model in models}

    # direct runs, finer until two steps agree
    open_ones, ladder, chosen = dict(written), {}, {}
    for step in vt.DIRECT_STEPS:
        if not open_ones:
            break
        for configuration, edges in direct_edges(folder / "ramp", spice_header, netlist_path, corner, open_ones, step).items():
            ladder.setdefault(configuration, []).append((step, edges))
        for configuration in list(open_ones):
            if len(ladder[configuration]) < 2:
                continue
            (coarse_step, coarse), (fine_step, fine) = ladder[configuration][-2:]
            moved, where = vt.step_moved(coarse, fine)
            print(f"abrix: {configuration.name} at {corner.name}: {fine_step * 1e12:g} ps moves {where} by {moved:.3f} of "
                  f"max(5 %, 2 ps) from {coarse_step * 1e12:g} ps", file=sys.stderr)
            if moved <= vt.DIRECT_CONVERGED:
                chosen[configuration] = (fine_step, fine)
                del open_ones[configuration]
    if open_ones:
        raise BenchError(f"the direct runs of {', '.join(item.name for item in open_ones)} still move by more than "
                         f"{vt.DIRECT_CONVERGED:g} of the bound at {vt.DIRECT_STEPS[-1] * 1e12:g} ps")

    # figures
    worst, where = -1.0, ""
    for configuration, model in models:
        step, direct = chosen[configuration]
        for figure, value, reference in vt.ramp_figures(model, column, configuration.mode, corner.vddio, direct):
            if not numpy.isfinite(value):
                raise BenchError(f"{configuration.name} {figure}: the written value is not a number")
            ratio = tristate.error_ratio(value, reference)
            print(f"abrix: {configuration.name} {figure}: written {value * 1e9:.4f} ns, direct {reference * 1e9:.4f} ns "
                  f"at {step * 1e12:g} ps, ratio {ratio:.3f}", file=sys.stderr)
            if ratio > worst:
                worst, where = ratio, f"{configuration.name} {figure}"
    print(f"abrix: worst in {where}", file=sys.stderr)
    print(f"worst_error_ratio = {worst:.4f}")


def float_bench(build="build", scope="sample"):
    """The float check of abrix/zstate.py at signoff's corner, over every input vector at the SLOW
    levels of the scope's driving configurations: where the written library's three_state calls
    PAD z, its distance from the rail of a pull to each supply at the end of the window; elsewhere
    its distance from the level that the written function gives. Both in % of the VDDIO swing."""
    corner, spice_header, netlist_path, folder = _signoff_corner()
    configuration = cells.FIRST
    cell = configuration.cell
    path = liberty.library_path(build, cell, corner.name)
    top = liberty.read(path)
    pad = top.one("cell", cell).one("pin", "PAD")
    three_state, function = pad.attribute("three_state"), pad.attribute("function")
    c_pad = max(pad.number("rise_capacitance"), pad.number("fall_capacitance")) * liberty.capacitance_unit(top, path)
    slows = sorted({configuration.slow for configuration in cells.SCOPES[scope] if configuration.mode.output})
    planned = zstate.plan(three_state, function, slows)
    driven = sum(level is not None for _, level in planned)
    print(f"abrix: {len(planned) - driven} z and {driven} driven input vectors in {path} at SLOW "
          f"{', '.join(map(str, slows))} (the {scope} scope's), function {function}; pull "
          f"{zstate.PULL_OHMS / 1e3:g} kohm, window {zstate.window(c_pad) * 1e9:.4g} ns "
          f"({zstate.WINDOW_RC:g} RC of the written {c_pad * 1e12:.4g} pF)", file=sys.stderr)

    # runs
    batch = [tristate.spice_job(zstate.job(corner, configuration, netlist_path, vector, c_pad), spice_header)
             for vector, _ in planned]
    results = jobs.run(batch, folder, BENCH_WORKERS, False)
    runs = {}
    for (vector, _), result in zip(planned, results):
        if not result.ok:
            raise BenchError(f"the float run of {zstate.vector_name(vector)} failed: {result.error}")
        runs[zstate.vector_name(vector)] = (result.vectors["time"], result.vectors["v(pad)"])

    # figures
    z_figures, driven_figures = zstate.judge(planned, runs, corner.vddio, c_pad)
    for vector, level in planned:
        name = zstate.vector_name(vector)
        figures = z_figures if level is None else driven_figures
        up, down = figures[f"{name} pulled up"], figures[f"{name} pulled down"]
        if level is None:
            print(f"abrix: {name} z: {up:.4f} % from VDDIO, {down:.4f} % from VSSIO; effective "
                  f"{zstate.effective_capacitance(up, c_pad) * 1e12:.4g} and "
                  f"{zstate.effective_capacitance(down, c_pad, 100 - up) * 1e12:.4g} pF", file=sys.stderr)
        else:
            rail = "VDDIO" if level else "VSSIO"
            print(f"abrix: {name} drives {rail}: {up:.4f} % from it pulled up, {down:.4f} % pulled down; "
                  f"driver {zstate.driver_resistance(down if level else up) / 1e3:.4g} kohm against the "
                  f"pull", file=sys.stderr)
    for kind, figures in (("z", z_figures), ("driven", driven_figures)):
        if figures:
            worst, name = zstate.worst(figures)
            print(f"abrix: {kind} worst {worst:.4f} % in {name}", file=sys.stderr)
        else:
            print(f"abrix: no {kind} vector", file=sys.stderr)
    value, where = zstate.worst({**z_figures, **driven_figures})
    print(f"abrix: worst in {where}", file=sys.stderr)
    print(f"worst_pct = {value:.4f}")


def paths_bench(build="build", scope="sample"):
    """Clock to PAD arrivals of sta/pad_path.v in OpenSTA, with the written Liberty and the kit's
    standard cell Liberty, against ngspice runs of the same path with the standard cells extracted
    from the kit's layout (abrix netlist) and signoff's netlist, at each board capacitance of paths.BOARD_LOADS; error in percent
    of ngspice's arrival. The SDF that OpenSTA writes is compared with the written tables."""
    corner, spice_header, netlist_path, folder = _signoff_corner()
    cell = cells.FIRST.cell
    library = liberty.library_path(build, cell, corner.name)
    top = liberty.read(library)
    if not top.find("cell", cell):
        raise BenchError(f"{library} holds no {cell}: the Liberty writer left the cell out at {corner.name}, "
                         f"as its notes say")
    kit_header = liberty.read_header(kit.liberty(cell, corner.name), cell)
    cell_library = kit.cell_liberty(corner.name)
    cell_spice = flow.path_cells_path(build)
    if not cell_spice.exists():
        raise BenchError(f"{cell_spice} is missing: 'abrix netlist' extracts the path cells")
    thresholds = paths.cell_thresholds(cell_library)
    slew = paths.clock_slew()
    time_unit = liberty.time_unit(top, library)

    # OpenSTA, and the runs of each path
    timed, batch, plan = {}, [], []
    for configuration in cells.SCOPES[scope]:
        if not configuration.mode.output:
            continue
        timed[configuration] = paths.run_sta(library, cell_library, configuration, paths.BOARD_LOADS,
                                             folder / "sta" / configuration.name)
        for arc in tristate.arcs(configuration.mode):
            for board in paths.BOARD_LOADS:
                job = paths.job(configuration, corner, netlist_path, arc, board, kit_header, thresholds,
                                cell_spice, slew)
                batch.append(tristate.spice_job(job, spice_header))
                plan.append((configuration, arc, board, job.values["edge_at"]))
    if not plan:
        raise BenchError(f"the {scope} scope has no driving configuration")
    results = jobs.run(batch, folder / "paths", BENCH_WORKERS, False)

    # arrivals
    errors = {}
    for (configuration, arc, board, start), result in zip(plan, results):
        where = f"{configuration.name} {arc.name} at {board:g} pF"
        if not result.ok:
            raise BenchError(f"the path run of {where} failed: {result.error}")
        try:
            spice, spice_oe_n = paths.measure(arc, corner, kit_header, thresholds, start, result.vectors)
        except paths.PathError as error:
            raise BenchError(f"{where}: {error}") from None
        found = timed[configuration]
        sta, sta_oe_n, _ = (value * found.time_scale for value in found.arrivals[(board, arc.name)])
        errors[where] = paths.error_pct(sta, spice)
        print(f"abrix: {where}: clock to PAD OpenSTA {sta * 1e9:.4f} ns, ngspice {spice * 1e9:.4f} ns "
              f"({errors[where]:+.2f} %); clock to OE_N OpenSTA {sta_oe_n * 1e9:.4f} ns, ngspice "
              f"{spice_oe_n * 1e9:.4f} ns", file=sys.stderr)

    # SDF
    sdf = {}
    for configuration, found in timed.items():
        enable = next(arc for arc in tristate.arcs(configuration.mode) if arc.kind == tristate.ENABLE)
        for board in paths.BOARD_LOADS:
            slew_at = found.arrivals[(board, enable.name)][2] * found.time_scale / time_unit
            for edge, error in paths.sdf_errors(found.sdf[board], top, cell, configuration, board, slew_at).items():
                sdf[f"{configuration.name} enable {edge} at {board:g} pF"] = error
                print(f"abrix: {configuration.name} SDF at {board:g} pF, OE_N slew {slew_at:.4g}: IOPATH OE_N PAD "
                      f"{edge} against the written enable table {error:+.4f} %", file=sys.stderr)
            print(f"abrix: {configuration.name} SDF at {board:g} pF read back, OE_N to PAD arc sets left unannotated: "
                  f"{len(found.unannotated.get(board, []))}", file=sys.stderr)
    value, where = paths.worst(sdf)
    print(f"abrix: SDF worst {value:+.4f} % in {where} (tests/test_paths.py holds it to {paths.SDF_PCT:g} %)",
          file=sys.stderr)

    value, where = paths.worst(errors)
    print(f"abrix: worst in {where}", file=sys.stderr)
    print(f"path_worst_err_pct = {abs(value):.4f}")


def kitref_bench(build="build", scope="sample", reports="reports"):
    """The worst enable kit median of the corners whose written library holds the cell, each read
    afresh with the kit's; the corners left out are listed with the median that left them out,
    and the arcs report is written again with the histogram."""
    from . import kitref, report

    cell = cells.FIRST.cell
    results = kitref.corner_results(build, cell, list(kit.CORNERS), lambda corner: kit.liberty(cell, corner))
    medians = {}
    for corner, (comparison, fresh) in results.items():
        if comparison.kit_absent or comparison.cell_absent:
            print(f"abrix: {corner}: not compared, {'; '.join(comparison.unpaired)}", file=sys.stderr)
            continue
        enable, disable = comparison.median("enable"), comparison.median("disable")
        if enable is None:
            raise BenchError(f"no written enable entry at {corner} lies inside the kit's index range")
        state = "written" if fresh else "left out (the writer's comparison)"
        print(f"abrix: {corner} {state}: enable median {enable:.2f} % of {len(comparison.errors('enable'))} entries, "
              f"disable median {'none' if disable is None else f'{disable:.2f} %'} of {len(comparison.errors('disable'))}",
              file=sys.stderr)
        for name in comparison.unpaired:
            print(f"abrix: {corner}: not compared, {name}", file=sys.stderr)
        if fresh:
            medians[corner] = enable
    if not medians:
        raise BenchError("no written library holds the cell, so no kit median is judged")
    # signoff runs this bench once a corner, side by side, so each run writes the report apart and
    # moves its files into place whole
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=reports, prefix=".kitref-") as folder:
        written = report.write_arcs(build, cell, cells.SCOPES[scope], list(kit.CORNERS.values()),
                                    flow.sweep_run_name(build), Path(folder), scope)
        for made in sorted(Path(folder).iterdir()):
            os.replace(made, reports / made.name)
    print(f"abrix: histogram written into {reports / written.name}", file=sys.stderr)
    value, where = kitref.worst(medians)
    print(f"abrix: worst kit median at {where} of the written corners {', '.join(medians)}", file=sys.stderr)
    print(f"kit_median_pct = {value:.4f}")


def record_reference(build="build", path=REFERENCE):
    """Record the pulldown of the cleanly prepared kit netlist at each corner's bench voltages."""
    configuration = cells.FIRST
    clean = Path(build) / "reference"
    netlist_path, _ = flow.netlist.write(configuration.cell, clean)

    def one(corner):
        header = f'.lib "{kit.models()}" {corner.process}\n.temp {corner.temp:g}'
        at = bench_voltages(corner, iv.PINNED["pulldown"])
        direct = direct_tables(clean / corner.name, header, netlist_path.resolve(), configuration, corner, at, at[:0])
        return corner, at, direct["pulldown"]

    with ThreadPoolExecutor(3) as pool:
        recorded = list(pool.map(one, kit.CORNERS.values()))
    lines = ["# Pulldown I-V of the cleanly prepared kit netlist, current into the pad less the disabled pad's (A).",
             f"# Generated by 'abrix bench record-ref' (abrix/bench.py) at commit {flow.source_commit()}: direct DC points in ngspice -b,",
             f"# DM = {configuration.dm}, SLOW = {configuration.slow}, netlist from abrix/netlist.py with its bin fixes only.",
             "corner,voltage,pulldown"]
    for corner, at, pulldown in recorded:
        lines += [f"{corner.name},{volts:.6g},{current:.9e}" for volts, current in zip(at, pulldown)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def main(args):
    try:
        if args.name == "iv":
            iv_bench(args.build, args.scope)
        elif args.name == "ivref":
            ivref_bench(args.build)
        elif args.name == "between":
            between_bench(args.build, args.scope)
        elif args.name == "zfit":
            zfit_bench()
        elif args.name == "pair":
            pair_bench(args.build, args.scope)
        elif args.name == "disable":
            arc_bench(tristate.DISABLE, tristate.unseen_points, args.build, args.scope)
        elif args.name == "float":
            float_bench(args.build, args.scope)
        elif args.name == "enable":
            arc_bench(tristate.ENABLE, tristate.check_points, args.build, args.scope)
        elif args.name == "paths":
            paths_bench(args.build, args.scope)
        elif args.name == "ramp":
            ramp_bench(args.build, args.scope)
        elif args.name == "kitref":
            kitref_bench(args.build, args.scope, args.reports)
        else:
            print(f"abrix: wrote {record_reference(args.build)}")
    except (BenchError, flow.FlowError, jobs.JobError, paths.PathError, zstate.ZStateError, ValueError, OSError, KeyError,
            liberty.LibertyError, kit.KitError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0
