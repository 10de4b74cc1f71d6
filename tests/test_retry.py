# ---------------------------------------------------------------------------
# test_retry.py: one retry at twice the stop time, then failure
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from abrix import cells, flow, jobs, kit, vt
from abrix.session import Result

CONFIGURATION = cells.FIRST
CORNER = kit.corner("tt")
FIXTURE = vt.Fixture("vssio", "rise")
PILOT = vt.Edge(start=0.0, end=1.5, t20=2e-9, t50=2.5e-9, t80=3e-9)


def wave(rises):
    time = numpy.linspace(0, 10e-9, 201)
    level = 1.5 * numpy.clip((time - 2e-9) / 1e-9, 0, 1) if rises else numpy.zeros_like(time)
    return Result(vectors={"time": time, "v(pad)": level})


def run_with(monkeypatch, answers):
    seen = []

    def fake_run(batch, build, workers=None, progress=True):
        seen.append([job.values["stop"] for job in batch])
        return [answers.pop(0) for _ in batch]

    monkeypatch.setattr(jobs, "run", fake_run)
    job = vt.final_job(CONFIGURATION, CORNER, Path("netlist.sp"), FIXTURE, PILOT)
    outcome, _ = flow._with_retry("build", [((CONFIGURATION, CORNER, FIXTURE, PILOT), job)], None, False)
    return outcome[(CONFIGURATION, CORNER, FIXTURE, PILOT)], seen


def test_edge_found_first_time_runs_once(monkeypatch):
    (edge, error), seen = run_with(monkeypatch, [wave(True)])
    assert not error and edge.t50 > 0
    assert len(seen) == 1


def test_no_crossing_retries_at_twice_the_stop(monkeypatch):
    (edge, error), seen = run_with(monkeypatch, [wave(False), wave(True)])
    assert not error
    assert len(seen) == 2
    assert seen[1][0] == 2 * seen[0][0]


def test_no_crossing_twice_fails(monkeypatch):
    (edge, error), seen = run_with(monkeypatch, [wave(False), wave(False)])
    assert edge is None
    assert "retry" in error
    assert len(seen) == 2


def test_failed_run_is_not_retried(monkeypatch):
    (edge, error), seen = run_with(monkeypatch, [Result(error="Error: timestep too small")])
    assert edge is None and "timestep" in error
    assert len(seen) == 1


def test_pilot_without_crossing_runs_once_more(monkeypatch):
    seen = []

    def fake_run(batch, build, workers=None, progress=True):
        seen.append(batch[0].values["stop"])
        return [wave(True)]

    monkeypatch.setattr(jobs, "run", fake_run)
    edge = flow._pilot_edge("build", CONFIGURATION, CORNER, Path("netlist.sp"), FIXTURE, wave(False), (0.0, 1.5), None)
    assert edge.t50 > 0
    assert seen == [2 * vt.PILOT_STOP]


def test_pilot_without_crossing_twice_fails(monkeypatch):
    monkeypatch.setattr(jobs, "run", lambda batch, *args, **kwargs: [wave(False)])
    with pytest.raises(vt.NoEdge, match="retry"):
        flow._pilot_edge("build", CONFIGURATION, CORNER, Path("netlist.sp"), FIXTURE, wave(False), (0.0, 1.5), None)
