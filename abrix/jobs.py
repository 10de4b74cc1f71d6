# ---------------------------------------------------------------------------
# jobs.py: deck filling, process pool and cache lookup
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import functools
import multiprocessing
import os
import re
import sys
import threading
from pathlib import Path

from . import cells, kit
from .cache import Cache, job_key
from .netlist import ports
from .ngspice import SETTINGS
from .session import Result

DECKS = Path(__file__).resolve().parent.parent / "decks"
POINT_LIMIT = 200_000
SPICEINIT = "\n".join(SETTINGS) + "\n"

# The client stops retrying a scheduler that has not answered in this many seconds. It is the
# one limit in seconds, because it bounds only the connection. Every job is still bounded by its
# point count.
CONNECT_SECONDS = 5
_SCHEDULER = None


class JobError(RuntimeError):
    pass


@dataclasses.dataclass
class Job:
    template: str
    corner: kit.Corner
    configuration: cells.Configuration
    netlist: Path
    values: dict
    vectors: tuple
    label: str
    point_limit: int = POINT_LIMIT
    models: Path = None

    def filled(self):
        """(whole deck, circuit lines, control lines)."""
        path = DECKS / f"{self.template}.sp"
        if not path.exists():
            raise JobError(f"deck template {path} is missing")
        text = path.read_text()
        if "\n.control\n" not in text:
            raise JobError(f"deck template {path} has no .control section")
        circuit, control = text.split("\n.control\n", 1)
        config, corner = self.configuration, self.corner
        ports = _ports(self.netlist, config.cell)
        circuit_values = {
            "cell": config.cell, "corner": corner.name, "models": self.models or kit.models(),
            "section": corner.process, "netlist": self.netlist, "temp": f"{corner.temp:g}",
            "vccd": f"{corner.vccd:g}", "vddio": f"{corner.vddio:g}",
            "bias": cells.bias_lines(config.cell, config.dm, config.slow, corner, config.vtrip),
            "instance": cells.instance(config.cell, ports, config.dm),
        }
        values = {name: _number(value) for name, value in self.values.items()}
        try:
            circuit = circuit.format(**circuit_values, **values)
            control = control.format(**values)
        except KeyError as missing:
            raise JobError(f"deck {self.template}.sp needs a value for {missing}") from None
        return split_deck(circuit + "\n.control\n" + control, f"deck {self.template}.sp")

    def included(self):
        return [self.netlist, self.models or kit.models()]

    def key_text(self):
        """The deck with its included files named by role, so a copy of the project elsewhere keeps its cache."""
        text = self.filled()[0]
        for role, path in (("{netlist}", self.netlist), ("{models}", self.models or kit.models())):
            text = text.replace(str(path), role)
        return text


def split_deck(text, where):
    """(whole deck, circuit lines, control lines) of a filled deck whose control section ends it."""
    if "\n.control\n" not in text:
        raise JobError(f"{where} has no .control section")
    circuit, control = text.split("\n.control\n", 1)
    control_lines = [line.strip() for line in control.split("\n") if line.strip() and not line.strip().startswith("*")]
    if control_lines[-2:] != [".endc", ".end"]:
        raise JobError(f"{where} must end with .endc and .end")
    return text, circuit.split("\n") + [".end"], control_lines[:-2]


@dataclasses.dataclass
class DeckJob:
    """A job whose deck was filled by its own stage, for circuits that are not one pad on a fixture.

    files are the included files whose contents the cache key must follow.
    """
    text: str
    label: str
    vectors: tuple
    files: tuple = ()
    values: dict = dataclasses.field(default_factory=dict)
    point_limit: int = POINT_LIMIT

    def filled(self):
        return split_deck(self.text, f"deck of {self.label}")

    def included(self):
        return list(self.files)

    def key_text(self):
        text = self.text
        for number, path in enumerate(self.files):
            text = text.replace(str(path), f"{{file{number}}}")
        return text


def _number(value):
    if isinstance(value, float):
        return f"{value:.10g}"
    return value


@functools.lru_cache(maxsize=None)
def _ports(netlist, cell):
    return ports(netlist, cell)


def edge_window(delay, transition, step_fraction, scale=1.0):
    """Stop time and maximum step for an edge expected at delay with the given transition."""
    if delay <= 0 or transition <= 0 or scale <= 0 or not 0 < step_fraction < 1:
        raise JobError(f"no edge window from delay {delay}, transition {transition}, step fraction {step_fraction}")
    transition *= scale
    return delay * scale + 3.0 * transition, transition * step_fraction


# ---------------------------------------------------------------------------
# Worker side
# ---------------------------------------------------------------------------
# A worker is a process of the local pool or a dask worker. A dask worker must be started with
# --nthreads 1 (dask worker ADDRESS --nthreads 1), because libngspice holds one circuit a process
# and _worker_run keeps that session in a process global. Unlike a pool process, a dask worker
# lives on after its chunk, so its libngspice serves the next circuit after remcirc and the
# peak memory that a Result reports is that of the worker's whole life.
#
# The worker reads the netlist, the models and the run folder (build/run/workerPID) by the paths
# the client gives, unchanged. A relative build folder is taken from the worker's own working
# directory, and a worker on another host needs the same paths on a shared file system.

_SPICE = None
_BUSY = threading.Lock()


def _worker_run(group, run_root):
    """Run jobs that share one circuit in this worker's session."""
    if not _BUSY.acquire(blocking=False):
        return [Result(error="another chunk holds this worker's ngspice session; "
                             "start dask workers with --nthreads 1")] * len(group)
    try:
        return _run_group(group, run_root)
    finally:
        _BUSY.release()


def _run_group(group, run_root):
    global _SPICE
    from .ngspice import NgSpice, SpiceError
    from .session import Session

    folder = Path(run_root) / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if _SPICE is None:
        _SPICE = NgSpice()
    results = []
    first = group[0]
    _, circuit, _ = first.filled()
    try:
        session = Session(_SPICE, circuit)
    except SpiceError as error:
        return [Result(error=f"circuit load: {error}", log="\n".join(_SPICE.lines[-40:]))] * len(group)
    for job in group:
        deck, _, control = job.filled()
        name = re.sub(r"[^\w.-]", "_", job.label)
        (folder / f"{name}.sp").write_text(deck)
        result = session.run(control, job.vectors, job.point_limit)
        (folder / f"{name}.log").write_text(result.log + (f"\nERROR: {result.error}\n" if result.error else ""))
        results.append(result)
    _SPICE.command("remcirc")
    return results


def version():
    from .ngspice import NgSpice

    global _SPICE
    if _SPICE is None:
        _SPICE = NgSpice()
    return _SPICE.version


# ---------------------------------------------------------------------------
# Client side
# ---------------------------------------------------------------------------

def set_scheduler(address):
    """Send later runs to the dask.distributed scheduler at address, or to the local pool for None."""
    global _SCHEDULER
    _SCHEDULER = address


def ngspice_version(build, client=None):
    """The ngspice version string, asked of libngspice in a child process or of every dask worker, and kept in build/."""
    if client is None:
        with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
            found = {pool.submit(version).result()}
    else:
        found = set(client.run(version).values())
    if len(found) != 1:
        raise JobError(f"the dask workers run different ngspice versions ({', '.join(sorted(found))})")
    found = found.pop()
    stamp = Path(build) / "ngspice.version"
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.write_text(found + "\n")
    return found


def run(jobs, build="build", workers=None, progress=True, scheduler=None):
    """Results in the order of jobs: from the cache where the key is there, else simulated.

    With a scheduler address, or one given to set_scheduler, the chunks go to its dask workers.
    The chunks are cut for workers when it is given, else for the number of dask workers.
    """
    build = Path(build)
    address = scheduler or _SCHEDULER
    if not address:
        workers = workers or len(os.sched_getaffinity(0))
        return _run(jobs, build, ngspice_version(build), workers, progress, functools.partial(_local_pool, workers))
    client = _connect(address)
    try:
        count = _checked_workers(client, address)
        return _run(jobs, build, ngspice_version(build, client), workers or count, progress,
                    functools.partial(_cluster_pool, client))
    finally:
        client.close()


def _run(jobs, build, spice_version, workers, progress, execute):
    cache = Cache(build / "cache")
    keys = [job_key(job.key_text(), spice_version, job.included()) for job in jobs]
    results = [cache.get(key) for key in keys]
    todo = [index for index, found in enumerate(results) if found is None]
    groups = {}
    for index in todo:
        circuit = "\n".join(jobs[index].filled()[1])
        groups.setdefault(circuit, []).append(index)
    # longest first, so that no worker starts a long chunk while the others finish
    chunks = sorted(_chunks(groups.values(), workers), key=lambda chunk: -sum(expected_points(jobs[index]) for index in chunk))
    bar = _bar(len(jobs), len(jobs) - len(todo), progress)
    failed = 0
    for number, future in execute([[jobs[index] for index in chunk] for chunk in chunks], str(build / "run")):
        chunk = chunks[number]
        try:
            done = future.result()
        except Exception as error:
            done = [Result(error=f"worker crashed: {error}")] * len(chunk)
        for index, result in zip(chunk, done):
            results[index] = result
            cache.put(keys[index], result)
            failed += not result.ok
        bar.update(len(chunk), failed)
    bar.close()
    return results


# ---------------------------------------------------------------------------
# Executors
# ---------------------------------------------------------------------------

def _local_pool(workers, batches, run_root):
    """(batch number, future) for each batch as it finishes in the local process pool."""
    # a fresh process for each circuit, so one session never outlives its corner
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(_worker_run, batch, run_root): number for number, batch in enumerate(batches)}
        for future in concurrent.futures.as_completed(futures):
            yield futures[future], future


def _cluster_pool(client, batches, run_root):
    """(batch number, future) for each batch as it finishes on the dask workers."""
    import distributed

    futures = {client.submit(_worker_run, batch, run_root, pure=False): number for number, batch in enumerate(batches)}
    for future in distributed.as_completed(futures, loop=client.loop):
        yield futures[future], future


def _connect(address):
    """A client of the scheduler at address. Abrix starts no scheduler or server of its own."""
    import distributed

    try:
        return distributed.Client(address, timeout=CONNECT_SECONDS, set_as_default=False)
    except ValueError as error:
        raise JobError(f"{address!r} is not a dask scheduler address: {error}") from None
    except OSError as error:
        raise JobError(f"no dask scheduler answered at {address} within {CONNECT_SECONDS} s: {error}") from None


def _checked_workers(client, address):
    """Number of dask workers, each of which must run one thread."""
    threads = client.nthreads()
    if not threads:
        raise JobError(f"the dask scheduler at {address} has no workers")
    crowded = sorted(worker for worker, count in threads.items() if count != 1)
    if crowded:
        raise JobError(f"dask workers {', '.join(crowded)} run more than one thread; start them with --nthreads 1")
    return len(threads)


def expected_points(job):
    """Time points a job is expected to take at its maximum step; an analysis with no stop time counts one."""
    if "stop" in job.values and "max_step" in job.values:
        return float(job.values["stop"]) / float(job.values["max_step"])
    return 1.0


def _chunks(groups, workers):
    """Split each circuit's jobs so that every worker has work, keeping a circuit's jobs together."""
    groups = list(groups)
    total = sum(len(group) for group in groups)
    size = max(1, -(-total // workers))
    for group in groups:
        for start in range(0, len(group), size):
            yield group[start:start + size]


class _bar:
    def __init__(self, total, cached, show):
        self.show = show and sys.stderr.isatty() or os.environ.get("ABRIX_PROGRESS") == "1"
        self.total, self.cached, self.done, self.failed = total, cached, cached, 0
        self.tqdm = None
        if self.show:
            from tqdm import tqdm

            self.tqdm = tqdm(total=total, initial=cached, unit="job", file=sys.stderr)
            self._postfix()
        else:
            print(f"abrix: {total} jobs, {cached} cached", file=sys.stderr, flush=True)

    def _postfix(self):
        self.tqdm.set_postfix(cached=self.cached, failed=self.failed)

    def update(self, count, failed):
        self.done += count
        self.failed = failed
        if self.tqdm:
            self.tqdm.update(count)
            self._postfix()
        else:
            print(f"abrix: {self.done}/{self.total} jobs done, {self.cached} cached, {self.failed} failed",
                  file=sys.stderr, flush=True)

    def close(self):
        if self.tqdm:
            self.tqdm.close()
