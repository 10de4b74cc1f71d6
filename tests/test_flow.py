# ---------------------------------------------------------------------------
# test_flow.py: stored I-V, V-t and C_comp tables
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix import flow
from abrix.flow import FlowError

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
        flow.read_c_comp(tmp_path / "absent.ccomp.json")
