# ---------------------------------------------------------------------------
# test_retry.py: stop times stretched while an edge is missing or unsettled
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
KEY = (CONFIGURATION, CORNER, FIXTURE)


def wave(rises, end=1.5):
    time = numpy.linspace(0, 10e-9, 201)
    level = end * numpy.clip((time - 2e-9) / 1e-9, 0, 1) if rises else numpy.zeros_like(time)
    return Result(vectors={"time": time, "v(pad)": level})


def stretched(monkeypatch, answers, first=None, check=None):
    seen, failures, costs = [], [], []

    def fake_run(batch, build, workers=None, progress=True):
        seen.append([job.values["stop"] for job in batch])
        return [answers.pop(0) for _ in batch]

    monkeypatch.setattr(jobs, "run", fake_run)

    def make(stretch, expected=None, scale=1.0):
        return vt.final_job(CONFIGURATION, CORNER, Path("netlist.sp"), FIXTURE, expected or PILOT, scale,
                            stretch=stretch)

    check = check or (lambda key, edge, wave: vt.check_settled(*wave, edge))
    found = flow.stretched("build", {KEY: (make, first)}, {KEY: (PILOT.start, PILOT.end)}, check,
                            None, False, failures, "vt", costs)
    return found[KEY][0] if KEY in found else None, failures, seen, costs


def test_edge_found_first_time_runs_once(monkeypatch):
    edge, failures, seen, costs = stretched(monkeypatch, [wave(True)])
    assert not failures and edge.t50 > 0
    assert len(seen) == 1 and len(costs) == 1


def test_no_crossing_runs_at_twice_the_stop(monkeypatch):
    edge, failures, seen, _ = stretched(monkeypatch, [wave(False), wave(True)])
    assert not failures and edge is not None
    assert seen[1][0] == pytest.approx(2 * seen[0][0])


def test_no_crossing_at_every_stretch_fails(monkeypatch):
    edge, failures, seen, _ = stretched(monkeypatch, [wave(False)] * len(vt.STRETCHES))
    assert edge is None
    assert len(seen) == len(vt.STRETCHES)
    assert f"{vt.STRETCHES[-1]} times the stop time" in failures[0][1]


def test_unsettled_end_stretches(monkeypatch):
    # ends 2 % of the swing short of its level, then settles
    edge, failures, seen, _ = stretched(monkeypatch, [wave(True, end=1.47), wave(True)])
    assert not failures and len(seen) == 2


def test_first_result_given_runs_nothing(monkeypatch):
    edge, failures, seen, _ = stretched(monkeypatch, [], first=wave(True))
    assert not failures and seen == []


def test_check_that_never_passes_fails_after_the_last_stretch(monkeypatch):
    def never(key, edge, wave):
        raise vt.NoEdge("the final run ends 1 % of the swing from its pilot")

    edge, failures, seen, _ = stretched(monkeypatch, [wave(True)] * len(vt.STRETCHES), check=never)
    assert edge is None and "from its pilot" in failures[0][1]


def test_failed_run_is_not_retried(monkeypatch):
    edge, failures, seen, _ = stretched(monkeypatch, [Result(error="Error: singular matrix")])
    assert edge is None and "singular" in failures[0][1]
    assert len(seen) == 1


def seen_steps(monkeypatch, answers):
    steps, failures, costs = [], [], []

    def fake_run(batch, build, workers=None, progress=True):
        steps.append([job.values["max_step"] for job in batch])
        return [answers.pop(0) for _ in batch]

    monkeypatch.setattr(jobs, "run", fake_run)

    def make(stretch, expected=None, scale=1.0):
        return vt.final_job(CONFIGURATION, CORNER, Path("netlist.sp"), FIXTURE, expected or PILOT, scale,
                            stretch=stretch)

    found = flow.stretched("build", {KEY: (make, None)}, {KEY: (PILOT.start, PILOT.end)},
                            lambda key, edge, wave: vt.check_settled(*wave, edge), None, False, failures, "vt", costs)
    return found, failures, steps


def test_timestep_too_small_runs_once_more_at_a_finer_step(monkeypatch):
    stopped = Result(error="doAnalyses: TRAN:  Timestep too small; time = 1.01e-09")
    found, failures, steps = seen_steps(monkeypatch, [stopped, wave(True)])
    assert KEY in found and not failures
    assert steps[1][0] == pytest.approx(vt.RETRY_STEP_SCALE * steps[0][0])


def test_timestep_too_small_at_the_finer_step_fails(monkeypatch):
    stopped = Result(error="doAnalyses: TRAN:  Timestep too small; time = 1.01e-09")
    found, failures, steps = seen_steps(monkeypatch, [stopped, stopped])
    assert KEY not in found and "also at the finer step" in failures[0][1] and len(steps) == 2


def test_step_too_coarse_runs_once_more_at_the_step_of_its_own_edge(monkeypatch):
    own = vt.Edge(0.0, 1.5, 2.1e-9, 2.5e-9, 2.9e-9)
    calls = []

    def coarse_once(key, edge, wave):
        calls.append(edge)
        if len(calls) == 1:
            raise vt.StepTooCoarse("its longest step is over 1.5 times 1/100 of its own transition", own)

    edge, failures, seen, _ = stretched(monkeypatch, [wave(True), wave(True)], check=coarse_once)
    assert not failures and len(seen) == 2
    # the same stretch, with the stop and step that the run's own 0.8 ns 20 % to 80 % gives
    assert seen[1][0] == pytest.approx(vt.final_job(CONFIGURATION, CORNER, Path("netlist.sp"), FIXTURE, own).values["stop"])


def test_step_too_coarse_twice_fails(monkeypatch):
    def always(key, edge, wave):
        raise vt.StepTooCoarse("its longest step is over 1.5 times 1/100 of its own transition", PILOT)

    edge, failures, seen, _ = stretched(monkeypatch, [wave(True), wave(True)], check=always)
    assert edge is None and "own edge" in failures[0][1] and len(seen) == 2
