# ---------------------------------------------------------------------------
# test_left_out.py: models that miss a check, stage stamps and the step check
# ---------------------------------------------------------------------------

import numpy
import pytest

import pair_tables
from abrix import cells, flow, ibis, kit, vt
from abrix.flow import FlowError
from abrix.session import Result

from test_extrapolated import CELL, synthetic_build

CORNERS = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
THREE = [cells.Configuration(CELL, "110", 0), cells.Configuration(CELL, "110", 1), cells.Configuration(CELL, "111", 0)]


def plant_miss(build, configuration, passed=False):
    stem = flow.tables_folder(build, vt.STEP_CHECK_CORNER, CELL) / configuration.name
    record = {"step_scale": 1.0, "refinements": vt.STEP_REFINEMENTS, "dt_err_pct": 2.32, "t50_err_pct": 3.85,
              "second": {"dt": 1e-9, "delay": 2e-9}, "passed": passed}
    flow._write_json(stem.with_suffix(".steps.json"), {"50ohm_vddio_fall": record})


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
    assert flow.read_json(flow.left_out_path(three, CELL), "left out") == {THREE[0].name: flow.step_misses(three, CELL, THREE[0])}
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
    stem = flow.tables_folder(three, vt.STEP_CHECK_CORNER, CELL) / THREE[0].name
    flow._write_json(stem.with_suffix(".steps.json"), {"50ohm_vddio_fall": {"passed": False}})
    with pytest.raises(FlowError, match="unreadable record"):
        flow.write_ibis(three, CELL, THREE, CORNERS, "test run")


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
    (edge(1e-9, 2.0399e-9), True), (edge(1e-9, 2.0401e-9), False), (edge(1e-9, 1.9601e-9), True), (edge(1e-9, 1.9599e-9), False),
])
def test_step_record_just_either_side_of_two_percent(final, passed):
    record = vt.step_record(final, edge(1e-9, 2e-9), 1.0, 0)
    assert record["passed"] == passed


def test_step_record_of_a_run_with_no_edge_fails():
    with pytest.raises(ValueError, match="no transition"):
        vt.step_record(edge(1e-9, 2e-9), edge(0.0, 2e-9), 1.0, 0)


def test_step_checked_names_one_configuration_of_each_kind_at_one_corner():
    rise, fall = vt.ramp_fixtures(cells.FIRST.mode)
    assert vt.step_checked(cells.FIRST, kit.corner("tt"), rise) and vt.step_checked(cells.FIRST, kit.corner("tt"), fall)
    assert not vt.step_checked(cells.FIRST, kit.corner("ss"), rise)
    assert not vt.step_checked(cells.Configuration(CELL, "110", 1), kit.corner("tt"), rise)
    assert not vt.step_checked(cells.FIRST, kit.corner("tt"), next(fixture for fixture in vt.FIXTURES if fixture.r_load > 50))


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
