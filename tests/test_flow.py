# ---------------------------------------------------------------------------
# test_flow.py: stored I-V, V-t and C_comp tables
# ---------------------------------------------------------------------------

import numpy
import pytest

import pair_tables

from abrix import flow
from abrix.flow import FlowError
from test_extrapolated import step_check_record

IV_HEADER = "voltage,pulldown,pullup,gnd_clamp,power_clamp\n"
EDGE_HEADER = "fixture,start,end,t20,t50,t80\n"


def written(tmp_path, text, name="table.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# I-V tables
# ---------------------------------------------------------------------------

def test_iv_read(tmp_path):
    path = written(tmp_path, IV_HEADER + "-1,-2e-3,3e-3,-4e-3,0\n2.5,5e-3,-6e-3,0,7e-4\n")
    voltages, tables = flow.read_iv(path)

    numpy.testing.assert_array_equal(voltages, [-1.0, 2.5])
    numpy.testing.assert_array_equal(tables["pullup"], [3e-3, -6e-3])
    numpy.testing.assert_array_equal(tables["power_clamp"], [0.0, 7e-4])


def test_iv_missing_raises(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_iv(tmp_path / "absent.iv.csv")


@pytest.mark.parametrize("text", [
    "voltage,pullup,pulldown,gnd_clamp,power_clamp\n-1,1,2,3,4\n",
    "-1,1,2,3,4\n",
    "",
], ids=["swapped", "no header", "empty"])
def test_iv_wrong_header_raises(tmp_path, text):
    with pytest.raises(FlowError, match="header"):
        flow.read_iv(written(tmp_path, text))


@pytest.mark.parametrize("text", [
    IV_HEADER + "-1,1e-3,x,0,0\n",
    IV_HEADER + "-1,1e-3,,0,0\n",
    IV_HEADER + "-1,1e-3,2e-3,0,0\n0,1e-3,2e-3,0\n",
    IV_HEADER,
], ids=["word", "blank cell", "short row", "no rows"])
def test_iv_garbled_rows_raise(tmp_path, text):
    with pytest.raises(FlowError):
        flow.read_iv(written(tmp_path, text))


# ---------------------------------------------------------------------------
# V-t edges
# ---------------------------------------------------------------------------

def test_edges_read(tmp_path):
    path = written(tmp_path, EDGE_HEADER + "50ohm_vddio_fall,3.3,0.6,1.1e-9,1.2e-9,1.4e-9\n")
    edges = flow.read_edges(path)

    edge = edges[flow.vt.Fixture("vddio", "fall")]
    assert list(edges) == [flow.vt.Fixture("vddio", "fall")]
    assert (edge.start, edge.end, edge.t20, edge.t80) == (3.3, 0.6, 1.1e-9, 1.4e-9)


def test_edges_unknown_fixture_raises(tmp_path):
    path = written(tmp_path, EDGE_HEADER + "50ohm_vccd_rise,0,1.8,1.1e-9,1.2e-9,1.4e-9\n")

    with pytest.raises(FlowError, match="50ohm_vccd_rise"):
        flow.read_edges(path)


@pytest.mark.parametrize("text", [
    EDGE_HEADER + "50ohm_vssio_rise,0,1.8,1.1e-9,1.2e-9\n",
    "fixture,start,end,t20,t80,t50\n50ohm_vssio_rise,0,1.8,1.1e-9,1.2e-9,1.4e-9\n",
], ids=["short row", "wrong header"])
def test_edges_garbled_raise(tmp_path, text):
    with pytest.raises(FlowError):
        flow.read_edges(written(tmp_path, text))


def test_edges_missing_raises(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_edges(tmp_path / "absent.vt.csv")


def test_c_comp_missing_raises(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_c_comp(tmp_path / "absent.zfit.json")


# ---------------------------------------------------------------------------
# I-V sweep samples
# ---------------------------------------------------------------------------

SWEEP_HEADER = "sweep,pad,current\n"
SWEEP_ROWS = "enabled_low,0,1e-3\nenabled_low,1,2e-3\nenabled_high,0,-1e-3\ndisabled,0,0\ndisabled,1,1e-9\n"


def test_sweeps_read(tmp_path):
    found = flow.read_sweeps(written(tmp_path, SWEEP_HEADER + SWEEP_ROWS))

    assert sorted(found) == sorted(flow.SWEEP_NAMES)
    numpy.testing.assert_array_equal(found["enabled_low"][0], [0.0, 1.0])
    numpy.testing.assert_array_equal(found["enabled_low"][1], [1e-3, 2e-3])


@pytest.mark.parametrize("text", [
    "",
    "sweep,current,pad\n" + SWEEP_ROWS,
    SWEEP_HEADER + SWEEP_ROWS + "enabled_low,2\n",
    SWEEP_HEADER + SWEEP_ROWS + "enabled_low,2,lots\n",
    SWEEP_HEADER + SWEEP_ROWS + "enabled_middle,2,1e-3\n",
    SWEEP_HEADER + "enabled_low,0,1e-3\ndisabled,0,0\n",
], ids=["empty", "wrong header", "short row", "word", "unknown sweep", "missing sweep"])
def test_sweeps_garbled_raise(tmp_path, text):
    with pytest.raises(FlowError):
        flow.read_sweeps(written(tmp_path, text))


def test_sweeps_missing_raises(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_sweeps(tmp_path / "absent.sweeps.csv")


# ---------------------------------------------------------------------------
# IBIS from stored tables
# ---------------------------------------------------------------------------

def stored_corners(build, edges):
    from abrix import cells, kit

    configuration = cells.FIRST
    for corner in kit.CORNERS.values():
        folder = flow.tables_folder(build, corner.name, configuration.cell)
        folder.mkdir(parents=True)
        stem = folder / configuration.name
        stem.with_suffix(".iv.csv").write_text(IV_HEADER + "-1,-2e-3,3e-3,-4e-3,0\n2.5,5e-3,-6e-3,0,7e-4\n")
        stem.with_suffix(".sweeps.csv").write_text(SWEEP_HEADER + SWEEP_ROWS)
        stem.with_suffix(".vt.csv").write_text(EDGE_HEADER + "".join(f"{name},0,3.3,1.1e-9,1.2e-9,1.4e-9\n" for name in edges))
        stem.with_suffix(".zfit.json").write_text('{"c_comp": 6e-13}\n')
        flow._write_json(stem.with_suffix(".steps.json"), {fixture.name: step_check_record() for fixture in flow.vt.FIXTURES})
        flow.vin_path(build, corner, configuration.cell, configuration.vtrip).write_text('{"vinl": 1.2, "vinh": 1.9}\n')
    pair_tables.stamp(build, [configuration], kit.CORNERS.values())
    return configuration, list(kit.CORNERS.values())


@pytest.mark.parametrize("missing", ["50ohm_vssio_rise", "50ohm_vddio_fall", "1k10pf_vddio_rise"])
def test_ibis_without_an_edge_raises(tmp_path, missing):
    edges = [fixture.name for fixture in flow.vt.FIXTURES if fixture.name != missing]
    configuration, corners = stored_corners(tmp_path, edges)

    with pytest.raises(FlowError, match=f"has no {missing} edge"):
        flow.write_ibis(tmp_path, configuration.cell, [configuration], corners, "test run")


# ---------------------------------------------------------------------------
# Tables of modes without a driver
# ---------------------------------------------------------------------------

def test_input_mode_tables_hold_the_clamps_alone(tmp_path):
    path = tmp_path / "input.iv.csv"
    flow._write_iv(path, numpy.array([-1.0, 0.0]), {"gnd_clamp": numpy.array([-2e-3, 0.0]),
                                                    "power_clamp": numpy.array([0.0, 0.0])})
    voltage, tables = flow.read_iv(path)
    assert sorted(tables) == ["gnd_clamp", "power_clamp"]
    assert tables["gnd_clamp"][0] == pytest.approx(-2e-3)


@pytest.mark.parametrize("header", ["voltage,pulldown,gnd_clamp\n", "voltage,gnd_clamp,pulldown,power_clamp\n",
                                    "voltage,pullup,pulldown,gnd_clamp,power_clamp\n"])
def test_iv_header_without_both_clamps_last_or_out_of_order_fails(tmp_path, header):
    with pytest.raises(FlowError, match="I-V header"):
        flow.read_iv(written(tmp_path, header + "0,1,2,3,4\n"))


def test_disabled_sweep_alone_reads(tmp_path):
    found = flow.read_sweeps(written(tmp_path, SWEEP_HEADER + "disabled,0,0\ndisabled,1,1e-9\n"))
    assert list(found) == ["disabled"]


def test_one_enabled_sweep_without_the_other_fails(tmp_path):
    with pytest.raises(FlowError, match="not the disabled one alone or all three"):
        flow.read_sweeps(written(tmp_path, SWEEP_HEADER + "enabled_low,0,1e-3\ndisabled,0,0\n"))
