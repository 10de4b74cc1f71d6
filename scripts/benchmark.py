#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benchmark.py: sessions against one ngspice -b per point
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from abrix import cells, flow, jobs, kit, vt                # noqa: E402
from abrix.ngspice import problems                          # noqa: E402
from abrix.session import ANALYSIS                          # noqa: E402

REPORT = ROOT / "reports" / "performance.md"

# ---------------------------------------------------------------------------
# fixed table
# ---------------------------------------------------------------------------

CONFIGURATION = cells.FIRST
CORNER        = "tt"
R_LOADS       = (25.0, 50.0, 100.0, 200.0)     # ohm
STOP          = 20e-9
MAX_STEP      = 20e-12
GRID_POINTS   = 1001                           # common time grid for v(pad)
WAVE_LIMIT    = 1e-3                           # volts

# ngspice 45 prints nothing for "rusage totalanalysis", so the keyword is "time". The figure
# adds up over every analysis of a loaded circuit, so it is printed before and after the
# analysis and the job's own time is the difference.
ACCOUNTING    = "rusage time"
ACCOUNT_LINE  = re.compile(r"^\s*Total analysis time\b")
ACCOUNT_VALUE = re.compile(r"^\s*Total analysis time \(seconds\) = (\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
SOLVER        = re.compile(r"Using (.+?) as Direct Linear Solver")
ROWS          = re.compile(r"(?m)^\s*No\. of Data Rows : (\d+)\s*$")
VERSION       = re.compile(r"ngspice-\S+")


class BenchmarkError(RuntimeError):
    pass


@dataclasses.dataclass
class AccountedJob(jobs.Job):
    """A job whose analysis is bracketed by ngspice's own accounting."""

    def filled(self):
        deck, circuit, control = super().filled()
        control = accounted(control)
        head = deck.split("\n.control\n", 1)[0]
        return head + "\n.control\n" + "\n".join(control + [".endc", ".end"]) + "\n", circuit, control


def accounted(control):
    analyses = [index for index, line in enumerate(control) if ANALYSIS.match(line)]
    if len(analyses) != 1:
        raise BenchmarkError(f"a benchmark job must run one analysis, not {len(analyses)}")
    index = analyses[0]
    return control[:index] + [ACCOUNTING, control[index], ACCOUNTING] + control[index + 1:]


def fixtures():
    """The four 50 ohm V-t fixtures, whose R_load each point then sets."""
    found = [vt.Fixture(terminal, edge) for terminal in ("vssio", "vddio") for edge in ("rise", "fall")]
    if any(fixture not in vt.FIXTURES for fixture in found):
        raise BenchmarkError("abrix/vt.py no longer has the four 50 ohm fixtures")
    return found


def table(netlist):
    """(fixture, R_load, job) of every point, fixture by fixture."""
    corner = kit.corner(CORNER)
    found = []
    for fixture in fixtures():
        for r_load in R_LOADS:
            job = vt.job(CONFIGURATION, corner, netlist, fixture, STOP, MAX_STEP, f"_bench_r{r_load:g}")
            job.values["r_load"] = r_load
            fields = {field.name: getattr(job, field.name) for field in dataclasses.fields(job)}
            found.append((fixture, r_load, AccountedJob(**fields)))
    return found


# ---------------------------------------------------------------------------
# parsing and arithmetic
# ---------------------------------------------------------------------------

def analysis_times(log):
    """Every 'Total analysis time' figure of a log, in order."""
    found = []
    for line in log.split("\n"):
        if ACCOUNT_LINE.match(line):
            value = ACCOUNT_VALUE.match(line)
            if not value:
                raise BenchmarkError(f"unparsed accounting line {line.strip()!r}")
            found.append(float(value[1]))
    if not found:
        raise BenchmarkError("the log has no 'Total analysis time' line")
    return found


def analysis_time(log):
    """Seconds of the one analysis between the two accounting lines."""
    figures = analysis_times(log)
    if len(figures) != 2:
        raise BenchmarkError(f"expected 2 accounting lines around the analysis, found {len(figures)}")
    before, after = figures
    if after < before:
        raise BenchmarkError(f"analysis time went back from {before} s to {after} s")
    return after - before


def data_rows(log):
    found = ROWS.findall(log)
    if len(found) != 1:
        raise BenchmarkError(f"the log gives {len(found)} 'No. of Data Rows' lines, not one")
    return int(found[0])


def solver(log):
    found = set(SOLVER.findall(log))
    if len(found) != 1:
        raise BenchmarkError(f"the log names {len(found)} linear solvers, not one")
    return found.pop()


def ratio(batch, sessions):
    return batch / sessions


def efficiency(analysis, wall, workers):
    """Summed analysis time over the core time the run had."""
    return analysis / (wall * workers)


def overhead_percent(wall, workers, analysis):
    return 100.0 * (wall * workers / analysis - 1.0)


def overhead_per_job(wall, workers, analysis, count):
    return (wall * workers - analysis) / count


def difference(time_a, wave_a, time_b, wave_b, grid):
    for time_points, wave in ((time_a, wave_a), (time_b, wave_b)):
        if len(time_points) < 2 or len(time_points) != len(wave) or not numpy.all(numpy.isfinite(wave)):
            raise BenchmarkError("a v(pad) waveform is empty, ragged or not finite")
        if time_points[0] > grid[0] or time_points[-1] < grid[-1] * (1 - 1e-9):
            raise BenchmarkError(f"a v(pad) waveform covers {time_points[0]:g} s to {time_points[-1]:g} s, "
                                 f"not the grid's {grid[0]:g} s to {grid[-1]:g} s")
    return float(numpy.max(numpy.abs(numpy.interp(grid, time_a, wave_a) - numpy.interp(grid, time_b, wave_b))))


# ---------------------------------------------------------------------------
# one ngspice -b per point
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    analysis: float
    rows: int
    time: numpy.ndarray
    wave: numpy.ndarray
    log: str


def batch_deck(deck, name):
    """A job's deck with v(pad) written out for the comparison."""
    ending = "\n.endc\n.end\n"
    if not deck.endswith(ending):
        raise BenchmarkError(f"deck {name} does not end with .endc and .end")
    output = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"wrdata {name}.txt v(pad)"]
    return deck[:-len(ending)] + "\n" + "\n".join(output) + ending


def run_batch_point(folder, name):
    deck = folder / f"{name}.sp"
    log_path = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = problems(log.split("\n"))
    if done.returncode != 0 or bad:
        raise BenchmarkError(f"ngspice -b failed (exit {done.returncode}), log {log_path}: "
                             f"{bad[0] if bad else log[-200:].strip()}")
    try:
        before = analysis_times(log)[0]
        if before != 0.0:
            raise BenchmarkError(f"a fresh circuit reported {before} s of analysis")
        data = numpy.loadtxt(folder / f"{name}.txt", skiprows=1, ndmin=2)
        return Point(analysis_time(log), data_rows(log), data[:, 0], data[:, 1], log)
    except (BenchmarkError, OSError, ValueError, IndexError) as error:
        raise BenchmarkError(f"{error}, log {log_path}") from None


def run_batch(table_jobs, folder, workers):
    """Points in table order and the wall time of the whole table."""
    start = time.perf_counter()
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(jobs.SPICEINIT)
    names = []
    for job in table_jobs:
        name = re.sub(r"[^\w.-]", "_", job.label)
        (folder / f"{name}.sp").write_text(batch_deck(job.filled()[0], name))
        names.append(name)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(run_batch_point, folder, name) for name in names]
        try:
            points = [future.result() for future in futures]
        except BenchmarkError:
            for future in futures:
                future.cancel()
            raise
    return points, time.perf_counter() - start


# ---------------------------------------------------------------------------
# Abrix sessions
# ---------------------------------------------------------------------------

def run_sessions(table_jobs, build, workers, batch_folder):
    start = time.perf_counter()
    results = jobs.run(table_jobs, build, workers=workers, progress=False)
    wall = time.perf_counter() - start
    points = []
    for job, result in zip(table_jobs, results):
        name = re.sub(r"[^\w.-]", "_", job.label)
        logs = list((build / "run").glob(f"worker*/{name}.log"))
        if not result.ok:
            raise BenchmarkError(f"session job {job.label} failed, log {logs[0] if logs else build / 'run'}: "
                                 f"{result.error}")
        if len(logs) != 1:
            raise BenchmarkError(f"session job {job.label} left {len(logs)} logs under {build / 'run'}, not one")
        log_path = logs[0]
        # the template may be edited while the benchmark runs, so both ways must have run one deck
        batch = batch_folder / f"{name}.sp"
        if batch.read_text() != batch_deck(log_path.with_suffix(".sp").read_text(), name):
            raise BenchmarkError(f"{batch} is not the deck the session ran ({log_path.with_suffix('.sp')})")
        try:
            points.append(Point(analysis_time(result.log), data_rows(result.log), result.vectors["time"],
                                result.vectors["v(pad)"], result.log))
        except (BenchmarkError, KeyError) as error:
            raise BenchmarkError(f"session job {job.label}: {error}, log {log_path}") from None
    return points, wall


# ---------------------------------------------------------------------------
# machine and run
# ---------------------------------------------------------------------------

def cpu_model():
    text = Path("/proc/cpuinfo").read_text()
    found = re.search(r"(?m)^model name\s*:\s*(.+)$", text)
    if not found:
        raise BenchmarkError("/proc/cpuinfo names no CPU model")
    return found[1].strip()


def binary_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = VERSION.search(done.stdout + done.stderr)
    if done.returncode != 0 or not found:
        raise BenchmarkError("ngspice -v printed no version")
    return found[0]


def run_name():
    # as the characteriser names its runs, so a report written under reports/ does not mark the tree dirty
    found = flow.source_commit()
    if found == "unknown":
        raise BenchmarkError("git could not name the commit of this tree")
    return found


def relative(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def load_text(load):
    return " / ".join(f"{value:.2f}" for value in load)


def report(figures):
    f = figures
    count, workers = len(f["table"]), f["workers"]
    batch_analysis = sum(point.analysis for point in f["batch"])
    session_analysis = sum(point.analysis for point in f["sessions"])
    same_rows = all(batch.rows == session.rows for batch, session in zip(f["batch"], f["sessions"]))
    # the load at the end still holds the benchmark's own N processes
    busy = max(f["load_start"][0], f["load_end"][0] - workers) > f["cores"] - workers
    lines = [
        "# Abrix sessions against one ngspice process per point",
        "",
        "Written by scripts/benchmark.py.",
        "",
        f"Run: scripts/benchmark.py at commit {f['run']}",
        "",
        "## 1. Design",
        "",
        "Abrix loads a pad circuit once in a libngspice session and runs each job on it by altering "
        "sources, with one session a worker process (abrix/jobs.py, abrix/session.py). The usual "
        "alternative starts one `ngspice -b` process for every operating point, which parses the pad "
        "netlist and the device models again each time. Both ways run the same table here, "
        f"{count} V-t transients of {CONFIGURATION.name} at {CORNER} through decks/vt.sp. The four "
        f"50 ohm V-t fixtures are run at R_load = {', '.join(f'{value:g}' for value in R_LOADS)} ohm, "
        f"each to {STOP * 1e9:g} ns with a maximum step of {MAX_STEP * 1e12:g} ps.",
        "",
        f"Each way runs {workers} simulations at a time, one ngspice thread each. The batch decks are "
        "the jobs' own decks with a `wrdata` of v(pad) added, and they run with the project's "
        ".spiceinit settings. The sessions run through `jobs.run` on an empty build folder, so "
        f"nothing comes from the cache. Every deck prints ngspice's `{ACCOUNTING}` before and after its "
        "analysis, and the difference is the analysis time of that point. The figure adds up over "
        "every analysis of a loaded circuit, which is why the difference is taken. The overhead is "
        f"the core time (wall time × {workers}) not spent in analysis, and the efficiency is the summed "
        "analysis time over the core time. The v(pad) waveforms of the two ways are compared on a grid "
        f"of {GRID_POINTS} points from 0 to {STOP * 1e9:g} ns and must agree within "
        f"{WAVE_LIMIT * 1e3:g} mV.",
        "",
        "## 2. Machine",
        "",
        "The run had the machine below. Other simulations can share it, so the load average is "
        "given at the start and at the end.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Cores used (N) | {workers} |",
        f"| Cores present | {f['cores']} |",
        f"| CPU | {f['cpu']} |",
        f"| Load average at start (1 / 5 / 15 min) | {load_text(f['load_start'])} |",
        f"| Load average at end (1 / 5 / 15 min) | {load_text(f['load_end'])} |",
        f"| ngspice | {f['version']} (program and libngspice), {f['solver']} |",
        "",
    ]
    if busy:
        lines += ["Other work left fewer than N cores idle during the run, so both wall times are "
                  "longer than on an idle machine and the ratio is less certain.", ""]
    lines += [
        "## 3. Results",
        "",
        "The wall time is that of the whole table. Overhead and efficiency use the core time of the N "
        "cores used.",
        "",
        "| Figure | One process per point | Abrix sessions |",
        "|---|---|---|",
        f"| Wall time (s) | {f['batch_wall']:.1f} | {f['session_wall']:.1f} |",
        f"| Summed analysis time (s) | {batch_analysis:.1f} | {session_analysis:.1f} |",
        f"| Summed time points | {sum(point.rows for point in f['batch'])} | "
        f"{sum(point.rows for point in f['sessions'])} |",
        f"| Overhead over analysis time (%) | "
        f"{overhead_percent(f['batch_wall'], workers, batch_analysis):.1f} | "
        f"{overhead_percent(f['session_wall'], workers, session_analysis):.1f} |",
        f"| Overhead per job (s) | {overhead_per_job(f['batch_wall'], workers, batch_analysis, count):.2f} | "
        f"{overhead_per_job(f['session_wall'], workers, session_analysis, count):.2f} |",
        f"| Efficiency on N cores (%) | {100 * efficiency(batch_analysis, f['batch_wall'], workers):.1f} | "
        f"{100 * efficiency(session_analysis, f['session_wall'], workers):.1f} |",
        "",
        "The ratio of the wall times (one process per point over sessions) is "
        f"{ratio(f['batch_wall'], f['session_wall']):.2f}. The largest difference of v(pad) between "
        f"the two ways is {f['largest']:.2e} V.",
        "",
    ]
    analysis_ratio = ratio(batch_analysis, session_analysis)
    if abs(analysis_ratio - 1.0) > 0.1:
        lines += [
            f"The ngspice program spent {analysis_ratio:.2f} times as long in analysis as libngspice, "
            + ("with the same number of time points at every point. " if same_rows else
               "and the two ways took different numbers of time points. ")
            + "The ratio of the wall times therefore holds for these two builds of ngspice and does "
            "not come from the saved circuit loads alone. The overhead per job compares the loads, "
            "because it leaves the analysis out.",
            "",
        ]
    lines += [
        "## 4. Operating points",
        "",
        "The analysis time of each point and the largest v(pad) difference between the two ways are "
        "given below.",
        "",
        "| Fixture | R_load (ohm) | Time points | Analysis, one process (s) | Analysis, session (s) | "
        "Largest Δv(pad) (V) |",
        "|---|---|---|---|---|---|",
    ]
    for (fixture, r_load, _), batch, session, largest in zip(f["table"], f["batch"], f["sessions"], f["differences"]):
        points = str(batch.rows) if batch.rows == session.rows else f"{batch.rows} / {session.rows}"
        lines.append(f"| {fixture.edge} to {fixture.terminal.upper()} | {r_load:g} | {points} | "
                     f"{batch.analysis:.2f} | {session.analysis:.2f} | {largest:.2e} |")
    lines += ["", f"The decks and logs are in {relative(f['batch_folder'])} and {relative(f['session_folder'])}, "
              "which are not committed.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Time Abrix sessions against one ngspice -b per point.")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    build = Path(args.build).resolve()
    os.environ["OMP_NUM_THREADS"] = "1"

    figures = {"workers": args.workers, "cores": len(os.sched_getaffinity(0)), "cpu": cpu_model(),
               "run": run_name(), "load_start": os.getloadavg()}
    netlist = flow.netlist_path(build, CONFIGURATION.cell)
    if not netlist.exists():
        flow.prepare_netlist(build, CONFIGURATION.cell)
    figures["table"] = table(netlist)
    table_jobs = [job for _, _, job in figures["table"]]

    # fresh folders
    folder = build / "benchmark"
    if folder.exists():
        shutil.rmtree(folder)
    figures["batch_folder"], figures["session_folder"] = folder / "batch", folder / "sessions"

    print(f"benchmark: {len(table_jobs)} points, one ngspice -b each, {args.workers} at a time", file=sys.stderr)
    figures["batch"], figures["batch_wall"] = run_batch(table_jobs, figures["batch_folder"], args.workers)
    print(f"benchmark: one process per point took {figures['batch_wall']:.1f} s; now sessions", file=sys.stderr)
    figures["session_folder"].mkdir(parents=True)
    figures["sessions"], figures["session_wall"] = run_sessions(table_jobs, figures["session_folder"], args.workers,
                                                                 figures["batch_folder"])
    figures["load_end"] = os.getloadavg()

    # same ngspice, same solver
    library = (figures["session_folder"] / "ngspice.version").read_text().strip()
    program = binary_version()
    if VERSION.search(library) is None or VERSION.search(library)[0] != program:
        raise BenchmarkError(f"ngspice -b is {program} but libngspice is {library}")
    figures["version"] = program
    solvers = {solver(point.log) for point in figures["batch"] + figures["sessions"]}
    if len(solvers) != 1:
        raise BenchmarkError(f"the two ways used different linear solvers: {', '.join(sorted(solvers))}")
    figures["solver"] = solvers.pop()

    # same waveforms
    grid = numpy.linspace(0.0, STOP, GRID_POINTS)
    figures["differences"] = [difference(batch.time, batch.wave, session.time, session.wave, grid)
                              for batch, session in zip(figures["batch"], figures["sessions"])]
    figures["largest"] = max(figures["differences"])
    if figures["largest"] > WAVE_LIMIT:
        worst = table_jobs[figures["differences"].index(figures["largest"])].label
        raise BenchmarkError(f"v(pad) of {worst} differs by {figures['largest'] * 1e3:.3f} mV between the two ways")

    REPORT.write_text(report(figures))
    print(f"benchmark: wrote {relative(REPORT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchmarkError, jobs.JobError, kit.KitError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        sys.exit(1)
