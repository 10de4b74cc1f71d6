# ---------------------------------------------------------------------------
# test_scheduler.py: jobs on a dask.distributed cluster
# ---------------------------------------------------------------------------

import dataclasses
import re
import socket
from pathlib import Path

import distributed
import numpy
import pytest

from abrix import cells, jobs, kit
from abrix.jobs import Job, JobError

CASES = Path(__file__).resolve().parent / "cases"
WORKERS = 2

# Netlist with the pad's name, so that the fixture can place its ports
NETLIST = """\
.subckt sky130_fd_io__top_gpiov2 PAD VSSIO
r1 pad vssio 1k
.ends sky130_fd_io__top_gpiov2
"""

TRANSIENT = "tran {step} {stop} 0 {step}"
DELAY = "meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val={level} rise=1"

# case deck, control lines, values of each job
PLAN = [
    ("rc_step",   [TRANSIENT, DELAY], [{"step": 10e-12, "stop": 6e-9, "level": 0.5},
                                       {"step": 5e-12,  "stop": 6e-9, "level": 0.5},
                                       {"step": 10e-12, "stop": 6e-9, "level": 1.5}]),
    ("rc_ladder", [TRANSIENT],        [{"step": 20e-12, "stop": 4e-9},
                                       {"step": 10e-12, "stop": 4e-9}]),
    ("rc_tref",   [TRANSIENT],        [{"step": 50e-12, "stop": 2e-9},
                                       {"step": 20e-12, "stop": 2e-9}]),
]
FAILING = "rc_step_2"

# ngspice prints its progress by the wall clock, in practice only in the first analysis of a
# process, and a dask worker runs many chunks in one process
PROGRESS = re.compile(r"^\s*Reference value\s*:")


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    netlist = folder / "pad.sp"
    netlist.write_text(NETLIST)
    models = folder / "models.lib"
    models.write_text("* no devices\n")
    found = []
    for case, control, values in PLAN:
        text = (CASES / f"{case}.sp").read_text()
        assert text.endswith("\n.end\n"), f"{case}.sp must end with .end"
        template = folder / case
        template.with_suffix(".sp").write_text(text[:-len(".end\n")] + ".control\n" + "\n".join(control)
                                               + "\n.endc\n.end\n")
        for number, job_values in enumerate(values):
            # an absolute template name takes the place of decks/, so every worker process finds it
            found.append(Job(template=str(template), corner=kit.corner("tt"), configuration=cells.FIRST,
                             netlist=netlist, values=job_values, vectors=("time", "v(out)"),
                             label=f"{case}_{number}", models=models))
    return found


@pytest.fixture(scope="module")
def cluster():
    with distributed.LocalCluster(n_workers=WORKERS, threads_per_worker=1, processes=True,
                                  dashboard_address=None) as running:
        yield running


@pytest.fixture(scope="module")
def local_results(batch, tmp_path_factory):
    return jobs.run(batch, tmp_path_factory.mktemp("local"), workers=WORKERS, progress=False)


@pytest.fixture(scope="module")
def cluster_build(tmp_path_factory):
    return tmp_path_factory.mktemp("cluster")


@pytest.fixture(scope="module")
def cluster_results(batch, cluster, cluster_build):
    return jobs.run(batch, cluster_build, progress=False, scheduler=cluster.scheduler_address)


def steady_log(result):
    return [line for line in result.log.split("\n") if not PROGRESS.match(line)]


def assert_same(first, second):
    # peak memory and core time belong to the process that ran the job, so they are left out
    assert first.error == second.error
    assert first.measures == second.measures
    assert first.points == second.points
    assert steady_log(first) == steady_log(second)
    assert first.vectors.keys() == second.vectors.keys()
    for name, values in first.vectors.items():
        assert values.dtype == second.vectors[name].dtype
        assert numpy.array_equal(values, second.vectors[name]), name


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def test_cluster_results_equal_local_pool(batch, local_results, cluster_results, cluster_build):
    assert len(cluster_results) == len(local_results) == len(batch)
    for job, local, remote in zip(batch, local_results, cluster_results):
        if job.label != FAILING:
            assert local.ok, f"{job.label}: {local.error}"
            assert len(local.vectors["v(out)"]) == local.points > 10
        assert_same(local, remote)
    assert len(list((cluster_build / "run").glob("worker*"))) == WORKERS


def test_failed_job_fails_alike(batch, local_results, cluster_results):
    index = [job.label for job in batch].index(FAILING)
    local, remote = local_results[index], cluster_results[index]

    assert not local.ok and not remote.ok
    assert "tpd" in local.error
    assert_same(local, remote)


def test_second_run_is_cached_and_submits_nothing(batch, cluster, cluster_results, cluster_build,
                                                  monkeypatch, capsys):
    good = [job for job in batch if job.label != FAILING]
    first = [result for job, result in zip(batch, cluster_results) if job.label != FAILING]
    submitted = []
    submit = distributed.Client.submit

    def counted(client, *args, **kwargs):
        submitted.append(args)
        return submit(client, *args, **kwargs)

    monkeypatch.setattr(distributed.Client, "submit", counted)
    jobs.set_scheduler(cluster.scheduler_address)
    try:
        again = jobs.run(good, cluster_build, progress=False)
    finally:
        jobs.set_scheduler(None)

    assert submitted == []
    assert f"{len(good)} jobs, {len(good)} cached" in capsys.readouterr().err
    assert len(list((cluster_build / "cache").glob("*.npz"))) == len(good)
    for simulated, cached in zip(first, again):
        assert cached.ok
        assert_same(simulated, cached)


def test_worker_that_raises_fails_its_chunk_alike(batch, cluster, tmp_path):
    netlist = tmp_path / "vanishing.sp"
    netlist.write_text(NETLIST)
    broken = [dataclasses.replace(job, netlist=netlist, label=f"vanishing_{number}")
              for number, job in enumerate(batch[:3])]
    broken[0].filled()

    # the client keeps the ports it has read, so only the workers read the netlist without the pad
    netlist.write_text("* no pad here\n")
    local = jobs.run(broken, tmp_path / "local", workers=WORKERS, progress=False)
    remote = jobs.run(broken, tmp_path / "cluster", progress=False, scheduler=cluster.scheduler_address)

    for first, second in zip(local, remote):
        assert first.error.startswith("worker crashed:") and "no .subckt" in first.error
        assert_same(first, second)


# ---------------------------------------------------------------------------
# Connection
# ---------------------------------------------------------------------------

def test_no_scheduler_fails_clearly(batch, tmp_path):
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        port = probe.getsockname()[1]
    address = f"tcp://127.0.0.1:{port}"

    # the client retries the connection until jobs.CONNECT_SECONDS have passed; that bounds only
    # the connection, and a job on a cluster that answered is bounded by its point count
    with pytest.raises(JobError, match=re.escape(f"no dask scheduler answered at {address}")):
        jobs.run(batch, tmp_path / "build", progress=False, scheduler=address)


def test_worker_with_two_threads_refused(batch, tmp_path):
    with distributed.LocalCluster(n_workers=1, threads_per_worker=2, processes=True,
                                  dashboard_address=None) as crowded:
        with pytest.raises(JobError, match="--nthreads 1"):
            jobs.run(batch, tmp_path / "build", progress=False, scheduler=crowded.scheduler_address)
