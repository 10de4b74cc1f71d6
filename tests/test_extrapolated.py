# ---------------------------------------------------------------------------
# test_extrapolated.py: temperatures outside -40 C to 125 C
# ---------------------------------------------------------------------------

import numpy
import pytest
from scipy.optimize import brentq

from abrix import cells, flow, ibis, iv, jobs, kit, netlist, report, tristate, vt, zfit

import pair_tables

CELL = "sky130_fd_io__top_gpiov2"
CONFIGURATION = cells.FIRST


def synthetic_build(build, corners, configurations=(CONFIGURATION,)):
    """Tables for each corner as the sweep writes them, with values that differ by corner, and
    the stamps of a sweep of every stage."""
    pair_tables.write_networks(build)
    for configuration in configurations:
        _synthetic_tables(build, corners, configuration)
    pair_tables.stamp(build, configurations, corners)


def _synthetic_tables(build, corners, configuration):
    for scale, corner in enumerate(corners, 1):
        voltages = iv.table_voltages(corner)
        stem = flow.tables_folder(build, corner.name, CELL) / configuration.name
        stem.parent.mkdir(parents=True, exist_ok=True)
        shapes = {"enabled_low": lambda pad: scale * 1e-2 * pad + 1e-3 * pad ** 2,
                  "enabled_high": lambda pad: -scale * 1e-2 * (corner.vddio - pad),
                  "disabled": lambda pad: 1e-6 * pad}
        found = {sweep.name: (sweep.pad, shapes[sweep.name](sweep.pad)) for sweep in iv.sweeps(corner, voltages)}
        flow._write_sweeps(stem.with_suffix(".sweeps.csv"), found)
        flow._write_iv(stem.with_suffix(".iv.csv"), voltages, iv.tables_from(corner, voltages, found))
        edges = {fixture: vt.Edge(0.0, 1.0, 1e-9, 1.5e-9, 2e-9 * scale) if fixture.edge == "rise"
                 else vt.Edge(1.0, 0.0, 1e-9, 1.5e-9, 3e-9 * scale) for fixture in vt.FIXTURES}
        flow._write_edges(stem.with_suffix(".vt.csv"), edges)
        pair_tables.write_pair(stem, scale * 1e-13, corner.temp, configuration.frequency)
        # each waveform runs between the levels its fixture gives on the sampled currents
        waves = {}
        for fixture in vt.FIXTURES:
            terminal = 0.0 if fixture.terminal == "vssio" else corner.vddio
            level = {state: brentq(lambda pad: shapes[state](pad) - (terminal - pad) / fixture.r_load, -1.0, corner.vddio + 1.0)
                     for state in ("enabled_low", "enabled_high")}
            start, end = (level["enabled_low"], level["enabled_high"])[::1 if fixture.edge == "rise" else -1]
            waves[fixture] = (numpy.linspace(0, 4e-9, 9), numpy.linspace(start, end, 9))
        flow._write_waveforms(stem.with_suffix(".waveforms.csv"), waves)
        if configuration.mode.output:
            flow._write_json(stem.with_suffix(".steps.json"),
                             {fixture.name: step_check_record() for fixture in vt.fixtures(configuration.mode)})
        flow._write_json(flow.vin_path(build, corner, CELL, configuration.vtrip), {"vinl": 1.2, "vinh": 1.9 + 0.1 * scale})
        if configuration.mode.output:
            flow._write_json(stem.with_suffix(".arcs.json"), synthetic_arcs(configuration, scale, corner.name))
            pair_tables.write_pincap(build, corner, scale)


def step_check_record(passed=True, moved=(0.5, 0.4, 0.3, 0.2)):
    """A step check record of one final run: dt and the 20, 50 and 80 % times moved by moved (%)."""
    errors = dict(zip(("dt_err_pct", "t20_err_pct", "t50_err_pct", "t80_err_pct"), moved))
    return {"step_scale": 1.0, "refinements": 0 if passed else vt.STEP_REFINEMENTS, **errors,
            "second": {"dt": 1e-9, "t20": 1e-9, "t50": 1.5e-9, "t80": 2e-9}, "passed": passed}


def kit_enable(configuration, corner_name, arc, slews, loads):
    """(delay, transition) in ns of the kit's enable tables of an arc at the grid's points."""
    from abrix import liberty

    top = liberty.read(kit.liberty(CELL, corner_name))
    kind = tristate.timing_type(configuration.mode, tristate.ENABLE)
    edge = "rise" if arc.rising else "fall"
    return [numpy.array([[tristate.interpolate(*liberty.arc_table(top, CELL, configuration, kind, name), slew, load)
                          for load in loads] for slew in slews]) for name in (f"cell_{edge}", f"{edge}_transition")]


def synthetic_arcs(configuration, scale, corner_name=None, slews=(0.01, 0.5, 1.5), loads=(2.0, 5.0, 12.0, 30.0, 60.0, 100.0),
                   kit_factor=None):
    """An arcs stage record whose every table value differs: delay and transition grow with slew,
    load, the arc's place and the corner's scale. With a corner, the enable tables are the kit's
    at that corner times kit_factor (by default 0.9 less a hundredth for each place of the arc),
    so that the writer's kit comparison keeps the cell."""
    grid_slews, grid_loads = numpy.meshgrid(slews, loads, indexing="ij")
    arcs = {}
    for place, arc in enumerate(tristate.arcs(configuration.mode), 1):
        delay = (1 + 0.1 * place + 0.2 * grid_slews + 0.08 * grid_loads + 0.001 * grid_loads ** 1.5) * scale * 1e-9
        transition = (0.3 + 0.05 * place + 0.01 * grid_slews + 0.09 * grid_loads) * scale * 1e-9
        if corner_name is not None and arc.kind == tristate.ENABLE:
            factor = kit_factor if kit_factor is not None else 0.9 - 0.01 * place
            delay, transition = (values * factor * 1e-9 for values in kit_enable(configuration, corner_name, arc, slews, loads))
        arcs[arc.name] = {"slews": list(slews), "loads": list(loads), "delay": delay.tolist(), "transition": transition.tolist()}
    c_pad = {arc.name: (0.55 if arc.rising else 0.6) * 1e-12 * (1 + 0.01 * scale) for arc in tristate.arcs(configuration.mode)}
    return {"slews": list(slews), "loads": list(loads), "arcs": arcs, "c_pad": c_pad, "step_check": {}, "definition": {},
            "points": {}}


@pytest.mark.parametrize("temp, marked", [(150, True), (-41, True), (125, False), (-40, False)])
def test_ibis_and_report_mark_extrapolated(tmp_path, temp, marked):
    corners = [kit.corner("tt", temp), kit.corner("ss"), kit.corner("ff")]
    build = tmp_path / "build"
    synthetic_build(build, corners)
    path = flow.write_ibis(build, CELL, [CONFIGURATION], corners, "test run")
    notes = [line for line in path.read_text().split("\n") if line.startswith("typ:")]
    assert len(notes) == 1
    assert ("extrapolated" in notes[0]) == marked
    assert ibis.read(path)[CONFIGURATION.name]["temperature_range"]["typ"] == pytest.approx(temp)
    text = report.write(build, CELL, [CONFIGURATION], corners, "test run", tmp_path / "reports").read_text()
    row = next(line for line in text.split("\n") if line.startswith("| tt |"))
    assert ("extrapolated" in row) == marked


def test_outside_temperatures_are_run(tmp_path):
    netlists = tmp_path / "netlist"
    path, _ = netlist.write(CELL, netlists)
    batch = [zfit.c_comp_job(CONFIGURATION, kit.corner("tt", 150), path.resolve()),
             zfit.c_comp_job(CONFIGURATION, kit.corner("ss", -41), path.resolve())]
    assert ".temp 150" in batch[0].filled()[0] and ".temp -41" in batch[1].filled()[0]
    results = jobs.run(batch, tmp_path / "build", workers=2, progress=False)
    for result in results:
        assert result.ok, result.error
        capacitance, _ = zfit.c_comp(result)
        assert 0.3e-12 < capacitance < 1.2e-12


# ---------------------------------------------------------------------------
# the pad pair's IBIS file
# ---------------------------------------------------------------------------

def test_pair_file_joins_two_pads_through_the_termination(tmp_path):
    corners = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
    build = tmp_path / "build"
    synthetic_build(build, corners)
    single = flow.write_ibis(build, CELL, [CONFIGURATION], corners, "test run")
    pair = flow.pair_ibis_path(build, CELL)
    models = ibis.read(pair)
    assert ibis.read_series_pins(pair) == [("1", "2", "gpiov2_pair_r")]
    assert models["gpiov2_pair_r"]["series"]["R"] == pytest.approx({"typ": 100.0, "min": 100.0, "max": 100.0})
    # the pads' own models are those of the single file, C_comp included (scale 1, 2, 3 by corner)
    assert models[CONFIGURATION.name]["c_comp"] == ibis.read(single)[CONFIGURATION.name]["c_comp"]
    assert models[CONFIGURATION.name]["c_comp"]["min"] == pytest.approx(2e-13, abs=0)


def test_series_kinds_that_differ_by_corner_raise(tmp_path):
    corners = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
    build = tmp_path / "build"
    synthetic_build(build, corners)
    stem = flow.tables_folder(build, "ss", CELL) / CONFIGURATION.name
    record = flow.read_c_comp(stem.with_suffix(".zfit.json"))
    record["series"] = {"kind": "C", "r": 100.0, "c": 1e-12}
    flow._write_json(stem.with_suffix(".zfit.json"), record)
    with pytest.raises(flow.FlowError, match="C, R across the corners"):
        flow.write_ibis(build, CELL, [CONFIGURATION], corners, "test run")


@pytest.mark.parametrize("element, models", [
    (("L", 220.0, 9.8e-9), ["gpiov2_pair_r", "gpiov2_pair_l"]),
    # a purely reactive element has no parallel R to write
    (("C", float("inf"), 0.5e-12), ["gpiov2_pair_c"]),
])
def test_reactive_series_writes_its_models(tmp_path, element, models):
    corners = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
    build = tmp_path / "build"
    synthetic_build(build, corners)
    for corner in corners:
        stem = flow.tables_folder(build, corner.name, CELL) / CONFIGURATION.name
        record = flow.read_c_comp(stem.with_suffix(".zfit.json"))
        record["series"] = zfit.element_record(element)
        flow._write_json(stem.with_suffix(".zfit.json"), record)
    flow.write_ibis(build, CELL, [CONFIGURATION], corners, "test run")
    pair = flow.pair_ibis_path(build, CELL)
    assert ibis.read_series_pins(pair) == [("1", "2", model) for model in models]
    kind = element[0]
    assert ibis.read(pair)[models[-1]]["series"][kind]["typ"] == pytest.approx(element[2])


def test_zfit_sweep_round_trips_and_refuses_garble(tmp_path):
    stem = tmp_path / "x"
    found = pair_tables.write_pair(stem, 0.6e-12, 25.0)
    operating, frequency, i_diff, i_comm = flow.read_zfit_sweep(stem.with_suffix(".zfit.csv"))
    assert operating == found.operating and numpy.allclose(i_diff, found.i_diff, rtol=1e-10)
    assert numpy.allclose(i_comm, found.i_comm, rtol=1e-10)
    text = stem.with_suffix(".zfit.csv").read_text()
    for garbled in (text.replace("# operating", "# other"), text.replace("re_i_diff", "re_i"),
                    text.replace(text.split("\n")[3].split(",")[1], "x", 1), text.split("\n", 1)[0]):
        stem.with_suffix(".zfit.csv").write_text(garbled)
        with pytest.raises(flow.FlowError):
            flow.read_zfit_sweep(stem.with_suffix(".zfit.csv"))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_zfit_sweep(tmp_path / "absent.zfit.csv")


@pytest.mark.parametrize("text", ['{"c_comp": 0}', '{"c_comp": -1e-12}', '{"r_comm": 1e5}', '[1]'])
def test_c_comp_record_without_a_positive_c_comp_raises(tmp_path, text):
    (tmp_path / "x.zfit.json").write_text(text)
    with pytest.raises(flow.FlowError, match="no C_comp above zero"):
        flow.read_c_comp(tmp_path / "x.zfit.json")
