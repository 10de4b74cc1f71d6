# ---------------------------------------------------------------------------
# test_left_out.py: models that miss a check, stage stamps and the step check
# ---------------------------------------------------------------------------

import numpy
import pytest

import pair_tables
from abrix import cells, flow, ibis, kit, vt
from abrix.flow import FlowError
from abrix.session import Result

from test_extrapolated import CELL, step_check_record, synthetic_build

CORNERS = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
THREE = [cells.Configuration(CELL, "110", 0), cells.Configuration(CELL, "110", 1), cells.Configuration(CELL, "111", 0)]


def plant_miss(build, configuration, passed=False, corner="tt", fixture="50ohm_vddio_fall"):
    """The step check record of one final run replaced by a miss (or a pass) with dt moved 2.32 %
    and the 80 % time 3.85 %."""
    path = (flow.tables_folder(build, corner, CELL) / configuration.name).with_suffix(".steps.json")
    records = flow.read_json(path, "step check")
    records[fixture] = step_check_record(passed, (2.32, 0.5, 0.7, 3.85))
    flow._write_json(path, records)


@pytest.fixture()
def three(tmp_path):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS, THREE)
    return build


def selector_of(path):
    """[Model Selector] entries of a written file as (model, description)."""
    lines = path.read_text().split("\n")
    start = lines.index(next(line for line in lines if line.startswith("[Model Selector]")))
    entries = []
    for line in lines[start + 1:]:
        if not line.strip() or line.startswith("["):
            break
        if not line.startswith("|"):
            name, description = line.split(None, 1)
            entries.append((name, description.strip()))
    return entries


def pin_model(path):
    lines = path.read_text().split("\n")
    start = lines.index(next(line for line in lines if line.startswith("[Pin]")))
    return next(line.split()[2] for line in lines[start + 1:] if line.split() and line.split()[0] == "1")


def test_a_miss_at_the_first_model_leaves_it_out_and_keeps_every_description(three):
    plant_miss(three, THREE[0])
    path = flow.write_ibis(three, CELL, THREE, CORNERS, "test run")
    models = ibis.read(path)
    assert THREE[0].name not in models and {THREE[1].name, THREE[2].name} <= set(models)
    # each description is its own configuration's, not its neighbour's by position
    assert selector_of(path) == [(THREE[1].name, flow.describe(THREE[1])), (THREE[2].name, flow.describe(THREE[2]))]
    assert "SLOW 1" in selector_of(path)[0][1] and "DM 111" in selector_of(path)[1][1]
    assert pin_model(path) == "gpiov2"
    notes = " ".join(path.read_text().split())
    assert f"{THREE[0].name} is left out" in notes and "2.32 %" in notes and "3.85 %" in notes
    assert flow.read_json(flow.left_out_path(three, CELL), "left out") == {THREE[0].name: flow.step_misses(three, CELL, THREE[0], CORNERS)}
    # the pair file takes its pads and Series models from a written model, SLOW = 1 at 10 MHz
    pair = flow.pair_ibis_path(three, CELL)
    assert THREE[0].name not in ibis.read(pair) and pin_model(pair) == "gpiov2"
    pair_notes = " ".join(pair.read_text().split())
    assert "at 10 MHz with DM[2:0] = 110, SLOW = 1" in pair_notes and "SLOW = 0:" not in pair_notes


def test_a_passed_step_check_leaves_the_model_in(three):
    plant_miss(three, THREE[0], passed=True)
    models = ibis.read(flow.write_ibis(three, CELL, THREE, CORNERS, "test run"))
    assert THREE[0].name in models and not flow.left_out_path(three, CELL).exists()


def test_the_selector_stays_with_one_model_left(three):
    plant_miss(three, THREE[0])
    plant_miss(three, THREE[2])
    path = flow.write_ibis(three, CELL, THREE, CORNERS, "test run")
    assert selector_of(path) == [(THREE[1].name, flow.describe(THREE[1]))]
    assert pin_model(path) == "gpiov2"


def test_no_model_left_stops_the_writer_and_leaves_no_file(three):
    flow.write_ibis(three, CELL, THREE, CORNERS, "test run")
    for configuration in THREE:
        plant_miss(three, configuration)
    with pytest.raises(FlowError, match="every model misses a check"):
        flow.write_ibis(three, CELL, THREE, CORNERS, "test run")
    assert not flow.ibis_path(three, CELL).exists() and not flow.pair_ibis_path(three, CELL).exists()


def test_a_garbled_step_record_fails(three):
    stem = flow.tables_folder(three, "ss", CELL) / THREE[0].name
    records = flow.read_json(stem.with_suffix(".steps.json"), "step check")
    records["50ohm_vddio_fall"] = {"passed": False}
    flow._write_json(stem.with_suffix(".steps.json"), records)
    with pytest.raises(FlowError, match="unreadable record"):
        flow.write_ibis(three, CELL, THREE, CORNERS, "test run")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_a_miss_at_any_corner_leaves_the_model_out(three, corner):
    plant_miss(three, THREE[1], corner=corner, fixture="1k10pf_vssio_rise")
    models = ibis.read(flow.write_ibis(three, CELL, THREE, CORNERS, "test run"))
    assert THREE[1].name not in models and {THREE[0].name, THREE[2].name} <= set(models)
    assert flow.step_misses(three, CELL, THREE[1], CORNERS) == [
        f"1k10pf_vssio_rise at {corner}: dt 2.32 %, t20 0.50 %, t50 0.70 %, t80 3.85 % from a run at half the step, "
        f"after {vt.STEP_REFINEMENTS} finer runs (bound {vt.STEP_CHECK_PCT:g} %)"]


@pytest.mark.parametrize("how", ["record", "file"])
def test_an_edge_with_no_step_check_leaves_the_model_out(three, how):
    path = (flow.tables_folder(three, "ff", CELL) / THREE[2].name).with_suffix(".steps.json")
    if how == "file":
        path.unlink()
    else:
        records = flow.read_json(path, "step check")
        del records["50ohm_vssio_fall"]
        flow._write_json(path, records)
    models = ibis.read(flow.write_ibis(three, CELL, THREE, CORNERS, "test run"))
    assert THREE[2].name not in models
    misses = flow.step_misses(three, CELL, THREE[2], CORNERS)
    assert "50ohm_vssio_fall at ff: no step check" in misses
    assert len(misses) == (len(vt.fixtures(THREE[2].mode)) if how == "file" else 1)


# ---------------------------------------------------------------------------
# each stage names its netlist, and the writer refuses a mix
# ---------------------------------------------------------------------------

def test_the_writer_refuses_tables_of_another_netlist(three):
    flow.write_ibis(three, CELL, THREE, CORNERS, "test run")
    netlist = flow.netlist_path(three, CELL)
    netlist.write_text(netlist.read_text() + "* prepared again\n")
    # the I-V stage swept again on the new netlist, the rest left from the old one
    for corner in CORNERS:
        for configuration in THREE:
            flow.stamp_stage(flow.tables_folder(three, corner.name, CELL) / configuration.name, "iv", three, CELL)
    with pytest.raises(FlowError, match="the (vin|vt|ac) output .* came from another netlist"):
        flow.write_ibis(three, CELL, THREE, CORNERS, "test run")
    assert not flow.ibis_path(three, CELL).exists()


@pytest.mark.parametrize("stage", flow.IBIS_STAGES)
def test_the_writer_refuses_a_stage_that_names_no_netlist(three, stage):
    corner = CORNERS[1]
    stem = (flow.vin_stem(three, corner, CELL, 0) if stage == "vin"
            else flow.tables_folder(three, corner.name, CELL) / THREE[1].name)
    flow._stamp_path(stem, stage).unlink()
    with pytest.raises(FlowError, match=f"the {stage} output .* names no netlist"):
        flow.write_ibis(three, CELL, THREE, CORNERS, "test run")


def test_a_garbled_stamp_fails(three):
    stem = flow.tables_folder(three, "tt", CELL) / THREE[0].name
    flow._stamp_path(stem, "ac").write_text('{"stage": "iv", "sha256": "0"}\n')
    with pytest.raises(FlowError, match="the ac output"):
        flow.write_ibis(three, CELL, THREE, CORNERS, "test run")


def test_clearing_a_stage_removes_its_files_alone(three):
    stem = flow.tables_folder(three, "tt", CELL) / THREE[0].name
    flow.clear_stage(stem, "iv")
    assert not stem.with_suffix(".iv.csv").exists() and not stem.with_suffix(".sweeps.csv").exists()
    assert not flow._stamp_path(stem, "iv").exists()
    assert stem.with_suffix(".vt.csv").exists() and flow._stamp_path(stem, "vt").exists()


@pytest.mark.parametrize("stages, message", [(("iv", "dc"), "no stage dc"), ((), "no stage given"),
                                             (("ac",), "runs with vin")])
def test_sweep_refuses_unknown_stages_and_ac_without_vin(tmp_path, stages, message):
    with pytest.raises(FlowError, match=message):
        flow.sweep(tmp_path, [cells.FIRST], CORNERS, stages=stages)


# ---------------------------------------------------------------------------
# the step check and finer final runs
# ---------------------------------------------------------------------------

def edge(dt, delay):
    return vt.Edge(0.0, 1.0, vt.EDGE_AT + delay - dt / 2, vt.EDGE_AT + delay, vt.EDGE_AT + delay + dt / 2)


@pytest.mark.parametrize("final, passed", [
    (edge(1.0199e-9, 2e-9), True), (edge(1.0201e-9, 2e-9), False), (edge(0.9801e-9, 2e-9), True), (edge(0.9799e-9, 2e-9), False),
    # a 2 % move of the whole edge moves its 20 % time by 2.7 %, which the check also bounds
    (edge(1e-9, 2.0399e-9), False), (edge(1e-9, 2.0401e-9), False), (edge(1e-9, 1.9601e-9), False), (edge(1e-9, 1.9599e-9), False),
])
def test_step_record_just_either_side_of_two_percent(final, passed):
    record = vt.step_record(final, edge(1e-9, 2e-9), 1.0, 0)
    assert record["passed"] == passed


def test_step_record_of_a_run_with_no_edge_fails():
    with pytest.raises(ValueError, match="no transition"):
        vt.step_record(edge(1e-9, 2e-9), edge(0.0, 2e-9), 1.0, 0)


# 20 % at 10 ps after the OUT edge, 80 % at 10.01 ns: a move of the 20 or 80 % time hardly moves
# dt beyond its own share, so each figure can be taken to its bound alone
BASE = vt.Edge(0.0, 1.0, vt.EDGE_AT + 10e-12, vt.EDGE_AT + 5e-9, vt.EDGE_AT + 10.01e-9)


def moved_edge(name, share):
    """BASE with one time from the OUT edge, or dt (by its 80 % time), moved by share."""
    times = {key: getattr(BASE, key) for key in ("t20", "t50", "t80")}
    if name == "dt":
        times["t80"] += BASE.dt * share
    else:
        times[name] = vt.EDGE_AT + (times[name] - vt.EDGE_AT) * (1 + share)
    return vt.Edge(BASE.start, BASE.end, times["t20"], times["t50"], times["t80"])


@pytest.mark.parametrize("name", ["t20", "t50", "t80", "dt"])
@pytest.mark.parametrize("share, passed", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_each_figure_of_the_step_check_just_either_side_of_two_percent(name, share, passed):
    record = vt.step_record(moved_edge(name, share), BASE, 1.0, 0)
    assert record["passed"] == passed
    assert record[f"{name}_err_pct"] == pytest.approx(abs(share) * 100, rel=1e-6)


def test_step_checked_runs_every_final_run(monkeypatch):
    keys = [(configuration, corner, fixture) for configuration in (cells.FIRST, cells.Configuration(CELL, "100", 1))
            for corner in CORNERS for fixture in vt.fixtures(configuration.mode) if fixture.edge == "rise"]
    first = vt.measure(*fake_wave(1e-9, 2e-9).vectors.values(), "rise", 0.0, 1.0)
    final_runs = {key: (first, None, flow._Attempt(lambda stretch, expected, scale: FakeJob(scale))) for key in keys}
    monkeypatch.setattr(flow.jobs, "run", lambda batch, *args: [fake_wave(1e-9, 2e-9) for _ in batch])
    failures = []
    records = flow._step_checked("build", final_runs, {key: (0.0, 1.0) for key in keys}, 1, False, failures, [])
    assert not failures and set(records) == set(keys) and all(record["passed"] for record in records.values())


class FakeJob:
    def __init__(self, scale):
        self.scale = scale


def fake_wave(dt, delay, swing=1.0):
    time = numpy.linspace(0.0, 20e-9, 4001)
    wave = numpy.clip((time - (vt.EDGE_AT + delay - dt / 1.2)) / (dt / 0.6), 0.0, 1.0) * swing
    return Result(vectors={"time": time, "v(pad)": wave})


@pytest.mark.parametrize("dts, refinements, passed", [
    ({1.0: 1.0e-9, 0.5: 1.01e-9}, 0, True),                               # within 2 % at once
    ({1.0: 1.0e-9, 0.5: 1.1e-9, 0.25: 1.11e-9}, 1, True),                 # one finer final run
    ({1.0: 1.0e-9, 0.5: 1.1e-9, 0.25: 1.2e-9, 0.125: 1.3e-9}, 2, False),  # never settles on the step
])
def test_finer_final_runs_where_the_step_check_misses(monkeypatch, dts, refinements, passed):
    key = (cells.FIRST, kit.corner("tt"), vt.ramp_fixtures(cells.FIRST.mode)[0])
    attempt = flow._Attempt(lambda stretch, expected, scale: FakeJob(scale))
    first = vt.measure(*fake_wave(dts[1.0], 2e-9).vectors.values(), "rise", 0.0, 1.0)
    final_runs = {key: (first, None, attempt)}
    asked = []

    def run(batch, *args):
        asked.extend(job.scale for job in batch)
        return [fake_wave(dts[job.scale], 2e-9) for job in batch]

    monkeypatch.setattr(flow.jobs, "run", run)
    failures, costs = [], []
    records = flow._step_checked("build", final_runs, {key: (0.0, 1.0)}, 1, False, failures, costs)
    assert not failures
    assert records[key]["refinements"] == refinements and records[key]["passed"] == passed
    assert asked == [0.5 / 2 ** number for number in range(refinements + 1 if passed else vt.STEP_REFINEMENTS + 1)]
    # the final run kept is the finest that was checked against a finer one
    assert final_runs[key][2].scale == 1.0 / 2 ** min(refinements, vt.STEP_REFINEMENTS)
    assert final_runs[key][0].dt == pytest.approx(dts[final_runs[key][2].scale], rel=1e-3)


# ---------------------------------------------------------------------------
# Liberty: the cell is left out at a corner, never one configuration's groups
# ---------------------------------------------------------------------------

def test_every_corner_holds_every_configuration(three):
    from abrix import liberty

    written, left_out = flow.write_liberty(three, CELL, THREE, CORNERS, "test run", "full")
    assert not left_out and len(written) == 3
    for path in written:
        groups = liberty.timing_groups(liberty.read(path), CELL)
        assert {group.attributes["when"] for group in groups} == {liberty.when(configuration) for configuration in THREE}


def test_a_missing_table_leaves_the_cell_out_at_its_corner_alone(three):
    from abrix import liberty

    (flow.tables_folder(three, "ss", CELL) / f"{THREE[2].name}.arcs.json").unlink()
    written, left_out = flow.write_liberty(three, CELL, THREE, CORNERS, "test run", "full")
    assert list(left_out) == ["ss"] and THREE[2].name in left_out["ss"][0]
    assert flow.read_json(flow.liberty_left_out_path(three, CELL), "cells left out") == left_out
    for path in written:
        top = liberty.read(path)
        if "_ss" in path.name:
            # the header alone: no cell, so no configuration of DM = 110 stands without DM = 111
            assert not top.find("cell")
            assert "left out at ss" in path.read_text()
        else:
            assert len(liberty.timing_groups(top, CELL)) == 6


def test_tables_of_another_netlist_are_refused(three):
    stem = flow.tables_folder(three, "tt", CELL) / THREE[0].name
    flow._stamp_path(stem, "arcs").write_text('{"stage": "arcs", "sha256": "0"}\n')
    _, left_out = flow.write_liberty(three, CELL, THREE, CORNERS, "test run", "full")
    assert list(left_out) == ["tt"] and "another netlist" in left_out["tt"][0]


def test_a_garbled_arc_record_is_refused(three):
    stem = flow.tables_folder(three, "ff", CELL) / THREE[1].name
    record = flow.read_json(stem.with_suffix(".arcs.json"), "arcs")
    del record["arcs"]["enable_fall"]
    flow._write_json(stem.with_suffix(".arcs.json"), record)
    with pytest.raises(FlowError, match="not the arcs"):
        flow.read_arcs(three, CELL, THREE[1], CORNERS[2])
