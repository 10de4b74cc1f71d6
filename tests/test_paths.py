# ---------------------------------------------------------------------------
# test_paths.py: flip-flop to PAD paths, SDF and table lookup
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from abrix import bench, cells, flow, jobs, kit, liberty, netlist, paths, tristate
from abrix.bench import BenchError
from abrix.paths import PathError
from abrix.session import Result
from abrix.tristate import DISABLE, ENABLE, Arc

from test_sta import messages, sta, tool

import pair_tables

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
CELL = cells.GPIOV2
FIRST = cells.FIRST
CORNERS = ("tt", "ss", "ff")
TT = kit.corner("tt")

ENABLE_RISE = Arc(ENABLE, "rise")
ENABLE_FALL = Arc(ENABLE, "fall")
DISABLE_RISE = Arc(DISABLE, "rise")
DISABLE_FALL = Arc(DISABLE, "fall")
ARCS = (ENABLE_RISE, ENABLE_FALL, DISABLE_RISE, DISABLE_FALL)

NS = 1e-9
PF = 1e-12

# synthetic grid: the buffer's OE_N slew into OE_N's own capacitance (about 0.024 ns to 0.12 ns
# over the corners) falls well inside the first slew interval, and the board capacitances plus
# PAD's own fall between loads or past the last
SLEWS = (0.004, 0.15, 0.5, 1.5)                  # ns
LOADS = (2.0, 5.0, 12.0, 30.0, 60.0, 100.0)      # pF, total PAD-net load
C_RISE = 0.57e-12
C_FALL = 0.61e-12
CORNER_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.8}
ROW_PCT = 10.0                                   # signoff's path row


# ---------------------------------------------------------------------------
# synthetic library and fixtures
# ---------------------------------------------------------------------------

def synthetic_tables(corner_name):
    """Tables that grow with slew and load, bend in both, and differ at every entry."""
    slew = numpy.array(SLEWS)[:, None]
    load = numpy.array(LOADS)[None, :]
    scale = CORNER_SCALE[corner_name]
    tables = {}
    for index, arc in enumerate(tristate.arcs(FIRST.mode)):
        base = 1.3 + 0.17 * index
        delay = (base + 0.8 * numpy.sqrt(slew) + 0.05 * load + 0.1 * numpy.sqrt(load) + 0.003 * slew * load) * scale * NS
        transition = (0.4 + 0.1 * index + 0.3 * slew + 0.07 * load + 0.04 * numpy.sqrt(load)) * scale * NS
        assert len(numpy.unique(delay)) == delay.size and len(numpy.unique(transition)) == transition.size
        tables[arc.name] = tristate.Table(SLEWS, LOADS, delay, transition)
    return tables


def write_library(folder, corner_name, with_cell=True):
    corner = kit.corner(corner_name)
    header = liberty.read_header(kit.liberty(CELL, corner_name), CELL)
    cell_arcs = [liberty.CellArcs(FIRST, SLEWS, LOADS, synthetic_tables(corner_name), C_RISE, C_FALL)] if with_cell else []
    path = liberty.library_path(folder, CELL, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.text(CELL, corner, header, cell_arcs, ["Synthetic tables for the path checks."],
                                 pair_tables.pin_capacitances(CORNER_SCALE[corner_name])))
    return path


@pytest.fixture(scope="module")
def header():
    return liberty.read_header(kit.liberty(CELL, "tt"), CELL)


@pytest.fixture(scope="module")
def thresholds():
    return paths.cell_thresholds(kit.cell_liberty("tt"))


@pytest.fixture(scope="module")
def pad_netlist():
    path = NETLISTS / f"{CELL}.sp"
    if not path.exists():
        netlist.write(CELL, NETLISTS)
    return path


@pytest.fixture(scope="module", params=CORNERS)
def timed(request, tmp_path_factory):
    """(corner name, library path, Timed) of OpenSTA on the synthetic library at a corner."""
    tool("sta")
    folder = tmp_path_factory.mktemp(f"sta_{request.param}")
    library = write_library(folder, request.param)
    return request.param, library, paths.run_sta(library, kit.cell_liberty(request.param), FIRST, paths.BOARD_LOADS,
                                                 folder / "sdf")


# ---------------------------------------------------------------------------
# OpenSTA on the path
# ---------------------------------------------------------------------------

def test_every_edge_is_timed_at_every_load(timed):
    _, _, found = timed
    for board in paths.BOARD_LOADS:
        for arc in ARCS:
            at_pad, at_oe_n, slew = found.arrivals[(board, arc.name)]
            assert 0 < at_oe_n < at_pad and 0 < slew < 1
        assert found.nets[board] == pytest.approx((board + C_RISE / PF, board + C_FALL / PF), abs=1e-4)


def test_edges_follow_the_tables(timed):
    # PAD less OE_N is the written table at the OE_N slew and the edge's total load
    corner_name, _, found = timed
    tables = synthetic_tables(corner_name)
    for board in paths.BOARD_LOADS:
        for arc in ARCS:
            at_pad, at_oe_n, slew = found.arrivals[(board, arc.name)]
            total = board + (C_RISE if arc.rising else C_FALL) / PF
            expected = tristate.interpolate(SLEWS, LOADS, tables[arc.name].delay / NS, slew, total)
            assert at_pad - at_oe_n == pytest.approx(expected, rel=1e-4), f"{arc.name} at {board:g} pF"


def test_sdf_is_read_back_without_change(timed):
    _, _, found = timed
    for key, value in found.arrivals.items():
        assert found.annotated[key] == pytest.approx(value, rel=1e-5), key
    # OpenSTA's reader leaves both of the pad's three-state arc sets unannotated (the enable
    # entries carry two values where it looks for the Z1 and Z0 slots); its other arcs are read
    for board in paths.BOARD_LOADS:
        assert found.unannotated[board] == [("pad/OE_N", "pad/PAD")] * 2


def test_sdf_pad_entries_match_tables_off_grid(timed):
    corner_name, library, found = timed
    tables = synthetic_tables(corner_name)
    top = liberty.read(library)
    for board in paths.BOARD_LOADS:
        slew = found.arrivals[(board, "enable_rise")][2]
        # off the grid in both axes: the slew inside an interval, away from its ends
        interval = numpy.searchsorted(SLEWS, slew)
        low, high = SLEWS[interval - 1], SLEWS[interval]
        assert 0.1 < (slew - low) / (high - low) < 0.9, f"OE_N slew {slew} is near a grid slew"
        entries = paths.pad_entries(found.sdf[board])
        for edge, capacitance in (("rise", C_RISE), ("fall", C_FALL)):
            total = board + capacitance / PF
            assert min(abs(total - load) for load in LOADS) > 0.5
            expected = tristate.interpolate(SLEWS, LOADS, tables[f"enable_{edge}"].delay / NS, slew, total) * NS
            assert entries[edge] == pytest.approx(expected, rel=0.01), f"{edge} at {board:g} pF"
        errors = paths.sdf_errors(found.sdf[board], top, CELL, FIRST, board, slew)
        assert set(errors) == {"rise", "fall"} and max(map(abs, errors.values())) <= paths.SDF_PCT


def test_sdf_holds_no_disable_entry(timed):
    # the pad's IOPATH carries the enable delays alone; the disable arcs are not written
    corner_name, _, found = timed
    tables = synthetic_tables(corner_name)
    board = paths.BOARD_LOADS[0]
    slew = found.arrivals[(board, "disable_rise")][2]
    sdf, _ = paths.read_sdf(found.sdf[board])
    assert list(sdf["pad"]) == [("OE_N", "PAD")] and len(sdf["pad"][("OE_N", "PAD")]) == 2
    disable = tristate.interpolate(SLEWS, LOADS, tables["disable_rise"].delay, slew, board + C_RISE / PF)
    assert abs(paths.pad_entries(found.sdf[board])["rise"] / disable - 1) > 0.1


@pytest.mark.parametrize("dm, slow", [("011", 0), ("110", 1)])
def test_configuration_missing_from_library_fails(tmp_path, dm, slow):
    library = write_library(tmp_path, "tt")
    configuration = cells.Configuration(CELL, dm, slow)
    with pytest.raises(PathError, match="no timing group from OE_N to PAD"):
        paths.run_sta(library, kit.cell_liberty("tt"), configuration, paths.BOARD_LOADS, tmp_path / "sdf")


def test_missing_library_fails(tmp_path):
    with pytest.raises(PathError, match="exited"):
        paths.run_sta(tmp_path / "none.lib", kit.cell_liberty("tt"), FIRST, paths.BOARD_LOADS, tmp_path / "sdf")


def test_missing_cell_library_fails(tmp_path):
    library = write_library(tmp_path, "tt")
    with pytest.raises(PathError, match="exited"):
        paths.run_sta(library, tmp_path / "none.lib", FIRST, paths.BOARD_LOADS, tmp_path / "sdf")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="not on PATH"):
        paths.sta_tool()


def test_time_out_fails(tmp_path, monkeypatch):
    library = write_library(tmp_path, "tt")
    monkeypatch.setattr(paths, "STA_SECONDS", 0.01)
    with pytest.raises(PathError, match="did not finish"):
        paths.run_sta(library, kit.cell_liberty("tt"), FIRST, paths.BOARD_LOADS, tmp_path / "sdf")


def test_script_refuses_missing_setting(tmp_path):
    library = write_library(tmp_path, "tt")
    code, log = sta("pad_path.tcl", ABRIX_LIBERTY=library, ABRIX_CELL_LIBERTY=kit.cell_liberty("tt"),
                    ABRIX_SDF_DIR=tmp_path)
    assert code != 0 and "ABRIX_LOADS is not set" in log


# ---------------------------------------------------------------------------
# OpenSTA's output read
# ---------------------------------------------------------------------------

def sta_text(loads=(8.0,), drop=None, change=None):
    lines = ["units      1e-09 1e-12"]
    for load in loads:
        lines.append(f"net        {load:g} {load + 0.57:.6f} {load + 0.61:.6f}")
        for prefix in ("arrival", "annotated"):
            for kind, edge, out in (("enable", "rise", 1), ("disable", "fall", 1), ("enable", "fall", 0),
                                    ("disable", "rise", 0)):
                lines.append(f"{prefix:<10} {load:g} {out} {kind:<7} {edge} 3.1 0.3 0.016")
        lines.append(f"sdf        {load:g} /tmp/pad_path_0.sdf")
    text = "\n".join(line for line in lines if drop is None or drop not in line)
    return text.replace(*change) if change else text


def test_parse_reads_every_line():
    found = paths.parse_sta(sta_text(), (8.0,), ARCS)
    assert found.time_scale == 1e-9
    assert found.arrivals[(8.0, "disable_fall")] == (3.1, 0.3, 0.016)
    assert found.nets[8.0] == (8.57, 8.61)


@pytest.mark.parametrize("drop, change, expected", [
    ("units", None, "units 0 times"),
    ("arrival    8 0 enable  fall", None, "no enable_fall"),
    ("sdf", None, "no PAD net or SDF"),
    (None, ("units      1e-09 1e-12", "units      1e-09 1e-15"), "misread"),
    (None, ("arrival    8 1 enable  rise 3.1 0.3 0.016", "arrival    8 1 enable  rise 3.1x 0.3 0.016"), "not a number"),
    (None, ("arrival    8 1 enable  rise 3.1 0.3 0.016", "arrival    8 1 enable  rise 3.1 0.3"), "garbled"),
    (None, ("arrival    8 1 enable  rise 3.1 0.3 0.016", "arrival    8 1 enable  rise none"), "times no enable_rise"),
    (None, ("arrival    8 1 enable  rise 3.1 0.3 0.016", "arrival    8 1 enable  rise nan 0.3 0.016"), "printed 'nan'"),
], ids=["units", "edge", "sdf", "capacitance unit", "word", "short line", "untimed edge", "nan"])
def test_parse_fails_on_missing_or_garbled_line(drop, change, expected):
    with pytest.raises(PathError, match=expected):
        paths.parse_sta(sta_text(drop=drop, change=change), (8.0,), ARCS)


def test_parse_fails_on_another_load():
    with pytest.raises(PathError, match="no PAD net or SDF at 80 pF"):
        paths.parse_sta(sta_text(), (8.0, 80.0), ARCS)


def test_parse_refuses_edge_the_mode_does_not_make():
    # DM = 100 drives low alone: enable fall and disable rise
    with pytest.raises(PathError, match="times a enable_rise"):
        paths.parse_sta(sta_text(), (8.0,), tristate.arcs(cells.kit_drive_modes(CELL)["100"]))


# ---------------------------------------------------------------------------
# SDF read
# ---------------------------------------------------------------------------

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "pad_path")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_2")
  (INSTANCE oe_buffer)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.0732::0.0732) (0.0921::0.0921))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_io__top_gpiov2")
  (INSTANCE pad)
  (DELAY
   (ABSOLUTE
    (IOPATH OE_N PAD (3.9318::3.9318) (4.6470::4.6470))
   )
  )
 )
)
"""


def write_sdf(tmp_path, text=SDF):
    path = tmp_path / "pad_path.sdf"
    path.write_text(text)
    return path


def test_sdf_entries_read(tmp_path):
    path = write_sdf(tmp_path)
    assert paths.pad_entries(path) == pytest.approx({"rise": 3.9318 * NS, "fall": 4.647 * NS}, rel=1e-9)
    found, scale = paths.read_sdf(path)
    assert found["oe_buffer"][("A", "X")] == [(0.0732, None, 0.0732), (0.0921, None, 0.0921)] and scale == NS


def test_sdf_time_scale_in_ps(tmp_path):
    path = write_sdf(tmp_path, SDF.replace("1ns", "1ps").replace("3.9318", "3931.8").replace("4.6470", "4647.0"))
    assert paths.pad_entries(path) == pytest.approx({"rise": 3.9318 * NS, "fall": 4.647 * NS}, rel=1e-9)


def test_sdf_one_edge(tmp_path):
    path = write_sdf(tmp_path, SDF.replace("(3.9318::3.9318) (4.6470", "() (4.6470"))
    assert paths.pad_entries(path) == {"rise": None, "fall": pytest.approx(4.647 * NS)}


@pytest.mark.parametrize("old, new, expected", [
    ("(INSTANCE pad)", "(INSTANCE pad2)", "no IOPATH OE_N PAD"),
    (" (4.6470::4.6470))", ")", None),
    ("4.6470::4.6470", "4.6470:4.6470", "not one number or a triple"),
    ("3.9318::3.9318", "3.9318::x", "not a number"),
    ("(TIMESCALE 1ns)", "", "no TIMESCALE"),
    ("\n)\n", "\n", "not a whole SDF"),
    ("(DELAYFILE", "(DELAY", "not a whole SDF"),
], ids=["instance", "one value", "pair", "word", "timescale", "unbalanced", "header"])
def test_sdf_garbled_fails(tmp_path, old, new, expected):
    path = write_sdf(tmp_path, SDF.replace(old, new))
    if expected is None:
        # a single value stands for both edges, as SDF defines
        assert paths.pad_entries(path) == pytest.approx({"rise": 3.9318 * NS, "fall": 3.9318 * NS})
        return
    with pytest.raises(PathError, match=expected):
        paths.pad_entries(path)


def test_sdf_missing_fails(tmp_path):
    with pytest.raises(PathError, match="missing"):
        paths.pad_entries(tmp_path / "none.sdf")


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_sdf_error_just_inside_and_past_limit(tmp_path, scale, passes):
    library = write_library(tmp_path, "tt")
    top = liberty.read(library)
    board, slew = 20.0, 0.03
    expected = {edge: tristate.interpolate(SLEWS, LOADS, synthetic_tables("tt")[f"enable_{edge}"].delay / NS, slew,
                                           board + capacitance / PF)
                for edge, capacitance in (("rise", C_RISE), ("fall", C_FALL))}
    text = SDF.replace("3.9318::3.9318", f"{expected['rise'] * scale:.7f}::{expected['rise'] * scale:.7f}")
    text = text.replace("4.6470::4.6470", f"{expected['fall']:.7f}::{expected['fall']:.7f}")
    errors = paths.sdf_errors(write_sdf(tmp_path, text), top, CELL, FIRST, board, slew)
    assert errors["rise"] == pytest.approx((scale - 1) * 100, abs=1e-4)
    assert errors["fall"] == pytest.approx(0, abs=1e-4)
    assert (max(map(abs, errors.values())) <= paths.SDF_PCT) == passes


def test_sdf_error_refuses_missing_edge(tmp_path):
    library = write_library(tmp_path, "tt")
    path = write_sdf(tmp_path, SDF.replace("(3.9318::3.9318) (4.6470", "() (4.6470"))
    with pytest.raises(PathError, match="lacks the enable rise"):
        paths.sdf_errors(path, liberty.read(library), CELL, FIRST, 20.0, 0.03)


# ---------------------------------------------------------------------------
# table lookup off the grid
# ---------------------------------------------------------------------------

GRID_SLEWS = (0.1, 0.5, 1.5)
GRID_LOADS = (2.0, 10.0, 50.0)
# every entry differs, and no two intervals share a slope, so that a wrong cell, a swapped weight
# or a swapped axis each give another value
GRID = [[1.0, 2.2, 6.1],
        [1.6, 3.3, 8.4],
        [2.9, 4.7, 12.5]]


def test_interpolate_first_interval_off_grid():
    # slew 0.2 is a quarter of the first interval, load 8 three quarters of it
    expected = 1.0 * 0.75 * 0.25 + 1.6 * 0.25 * 0.25 + 2.2 * 0.75 * 0.75 + 3.3 * 0.25 * 0.75
    assert expected == pytest.approx(2.14375)
    assert tristate.interpolate(GRID_SLEWS, GRID_LOADS, GRID, 0.2, 8.0) == pytest.approx(expected, rel=1e-12)


def test_interpolate_last_interval_off_grid():
    # slew 1.3 is 0.8 of the last interval, load 20 a quarter of it
    expected = 3.3 * 0.2 * 0.75 + 4.7 * 0.8 * 0.75 + 8.4 * 0.2 * 0.25 + 12.5 * 0.8 * 0.25
    assert expected == pytest.approx(6.235)
    assert tristate.interpolate(GRID_SLEWS, GRID_LOADS, GRID, 1.3, 20.0) == pytest.approx(expected, rel=1e-12)

    # the weights swapped between the axes, or the first interval's entries, give other values
    swapped = 3.3 * 0.75 * 0.2 + 4.7 * 0.25 * 0.2 + 8.4 * 0.75 * 0.8 + 12.5 * 0.25 * 0.8
    first = 1.0 * 0.2 * 0.75 + 1.6 * 0.8 * 0.75 + 2.2 * 0.2 * 0.25 + 3.3 * 0.8 * 0.25
    assert abs(swapped - expected) > 1 and abs(first - expected) > 1


def test_interpolate_transposed_table_differs():
    assert abs(tristate.interpolate(GRID_SLEWS, GRID_LOADS, numpy.array(GRID).T, 1.3, 20.0) - 6.235) > 1


def test_interpolate_agrees_with_opensta_in_last_interval(tmp_path):
    # OpenSTA's own lookup of the written enable tables, through set_load and the OE_N slew
    library = write_library(tmp_path, "tt")
    tables = synthetic_tables("tt")
    load, slew = 80.0, 1.2
    code, log = sta("load_index.tcl", ABRIX_LIBERTY=library, ABRIX_LOAD=load, ABRIX_SLEW=slew)
    assert messages(log) == [] and code == 0, log
    delays = [float(word) for word in next(line for line in log.splitlines() if line.startswith("enable_delay")).split()[1:]]
    for delay, edge, capacitance in zip(delays, ("rise", "fall"), (C_RISE, C_FALL)):
        total = load + capacitance / PF
        assert 60.0 < total < 100.0 and 0.4 < slew < 1.5
        expected = tristate.interpolate(SLEWS, LOADS, tables[f"enable_{edge}"].delay / NS, slew, total)
        assert delay == pytest.approx(expected, rel=1e-4), edge


# ---------------------------------------------------------------------------
# standard cell thresholds and clock
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", CORNERS)
def test_cell_thresholds_of_kit(corner_name):
    found = paths.cell_thresholds(kit.cell_liberty(corner_name))
    assert found == paths.CellThresholds(0.5, 0.2, 0.8, 1.0, 1e-9)


@pytest.mark.parametrize("old, new, expected", [
    ("slew_upper_threshold_pct_rise : 80;", "", "has no slew_upper_threshold_pct_rise"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;", "not a number"),
    ("time_unit : \"1ns\";", "time_unit : \"1us\";", "not 1ns or 1ps"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 90;", "out of order"),
])
def test_cell_thresholds_garbled(tmp_path, old, new, expected):
    text = ('library (cells) {\n time_unit : "1ns";\n input_threshold_pct_rise : 50;\n'
            ' slew_lower_threshold_pct_rise : 20;\n slew_upper_threshold_pct_rise : 80;\n'
            ' slew_derate_from_library : 1;\n cell (one) {\n }\n}\n')
    assert old in text
    path = tmp_path / "cells.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(PathError, match=expected):
        paths.cell_thresholds(path)


def test_cell_thresholds_missing(tmp_path):
    with pytest.raises(PathError, match="missing"):
        paths.cell_thresholds(tmp_path / "none.lib")


def test_cell_library_of_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.cell_liberty("tt", "nokit")


def test_clock_slew_from_constraints():
    assert paths.clock_slew() == 0.1


@pytest.mark.parametrize("text, expected", [
    ("create_clock -name clock -period 100 [get_ports clock]\n", "0 times"),
    ("set_clock_transition 0.1 [get_clocks clock]\nset_clock_transition 0.2 [get_clocks clock]\n", "2 times"),
    ("set_clock_transition fast [get_clocks clock]\n", "not a number"),
    ("set_clock_transition 0 [get_clocks clock]\n", "not above zero"),
])
def test_clock_slew_garbled(tmp_path, text, expected):
    path = tmp_path / "pad_path.sdc"
    path.write_text(text)
    with pytest.raises(PathError, match=expected):
        paths.clock_slew(path)


def test_clock_ramp_spans_the_slew_thresholds(thresholds):
    # 0.1 ns between 20 % and 80 % is a full ramp of 0.1 / 0.6 ns
    assert paths.clock_ramp(0.1, thresholds) == pytest.approx(0.1 / 0.6 * NS, rel=1e-12, abs=0)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def make_job(arc, board, header, thresholds, pad_netlist):
    return paths.job(FIRST, TT, pad_netlist, arc, board, header, thresholds, kit.cell_spice(), 0.1)


@pytest.mark.parametrize("arc, out, hold, data", [
    (ENABLE_RISE, 1.8, 0.0, (1.8, 0.0)),
    (ENABLE_FALL, 0.0, 3.3, (1.8, 0.0)),
    (DISABLE_RISE, 0.0, 0.0, (0.0, 1.8)),
    (DISABLE_FALL, 1.8, 3.3, (0.0, 1.8)),
], ids=lambda value: value.name if isinstance(value, Arc) else None)
def test_job_values(header, thresholds, pad_netlist, arc, out, hold, data):
    job = make_job(arc, 80.0, header, thresholds, pad_netlist)
    values = job.values
    assert values["out"] == out and values["v_hold"] == hold and (values["data_from"], values["data_to"]) == data
    # the capacitor is the board capacitance, without PAD's own
    assert values["c_board"] == pytest.approx(80 * PF, rel=1e-12, abs=0)
    assert values["first_end"] - values["first_at"] == pytest.approx(0.1 / 0.6 * NS)
    assert values["edge_end"] - values["edge_at"] == pytest.approx(0.1 / 0.6 * NS)
    assert values["first_end"] < values["fall_at"] < values["data_at"] < values["edge_at"]
    if arc.kind == ENABLE:
        assert values["r_pull"] == 1e12 and values["hold_end"] == values["edge_at"] == paths.ENABLE_EDGE_AT
    else:
        assert values["r_pull"] == 1e3 and values["v_pull"] == (3.3 if arc.rising else 0.0)
        assert values["edge_at"] == pytest.approx((1 + 8 + 5 + 0.3 * 80) * NS)
        assert values["hold_end"] + paths.DRIFT_WINDOW < values["edge_at"]
        assert values["max_step"] == tristate.DELAY_STEP


def test_jobs_share_one_circuit(header, thresholds, pad_netlist):
    # every run of a corner alters its sources in the control section, so a worker loads the pad once
    circuits = {"\n".join(make_job(arc, board, header, thresholds, pad_netlist).filled()[1])
                for arc in ARCS for board in paths.BOARD_LOADS}
    assert len(circuits) == 1
    text = circuits.pop()
    assert f'.include "{kit.cell_spice()}"' in text and f'.include "{pad_netlist}"' in text
    assert "sky130_fd_sc_hd__dfxtp_1" in text and "xbuffer  q vssd vssd vccd vccd oe_n sky130_fd_sc_hd__buf_2" in text


def test_job_refuses_no_board(header, thresholds, pad_netlist):
    with pytest.raises(PathError, match="not above zero"):
        make_job(ENABLE_RISE, 0.0, header, thresholds, pad_netlist)


def test_spice_job_keeps_standard_cells(header, thresholds, pad_netlist):
    deck = tristate.spice_job(make_job(DISABLE_FALL, 8.0, header, thresholds, pad_netlist), ".include models.sp\n.temp 25")
    text = deck.filled()[0]
    assert f'.include "{kit.cell_spice()}"' in text and ".include models.sp" in text and ".lib " not in text


# ---------------------------------------------------------------------------
# reduction on synthetic waveforms
# ---------------------------------------------------------------------------

GRID_TIME = numpy.arange(0, 40001) * 1e-12           # 0 to 40 ns in 1 ps


def pwl(points):
    times, volts = zip(*points)
    return numpy.interp(GRID_TIME, numpy.array(times) * NS, volts)


def path_vectors(start, pad, first, second, q_at=0.3, oe_n_at=0.35):
    """Clock rising from start (ns) over 0.2 ns, Q and OE_N moving from first to second level over
    0.1 ns from start + q_at and start + oe_n_at, PAD from its points."""
    return {"time": GRID_TIME, "v(pad)": pwl(pad),
            "v(clock)": pwl([(0, 0.0), (start, 0.0), (start + 0.2, 1.8)]),
            "v(q)": pwl([(0, first), (start + q_at, first), (start + q_at + 0.1, second)]),
            "v(oe_n)": pwl([(0, first), (start + oe_n_at, first), (start + oe_n_at + 0.1, second)])}


def enable_vectors(rising, start=10.0, pad_at=2.0, pad_time=1.0):
    low, high = (0.0, 3.3) if rising else (3.3, 0.0)
    return path_vectors(start, [(0, low), (start + pad_at, low), (start + pad_at + pad_time, high)], 1.8, 0.0)


def disable_vectors(rising, start, driven=None, creep=0.005, drift=0.0, end=None):
    """Driven 50 mV from the rail, a glitch through the departure level and back, a creep, then a
    release towards the pull's rail with RC = 1 ns, or to end (V) where given."""
    sign = 1 if rising else -1
    driven = driven if driven is not None else (0.05 if rising else 3.25)
    points = [(0, driven - drift), (start - 2.0, driven - drift), (start, driven), (start + 0.6, driven),
              (start + 0.65, driven + sign * 0.004), (start + 0.7, driven), (start + 1.0, driven),
              (start + 2.0, driven + sign * creep)]
    if end is not None:
        points.append((start + 6.0, end))
        return path_vectors(start, points, 0.0, 1.8)
    vectors = path_vectors(start, points, 0.0, 1.8)
    rail = 3.3 if rising else 0.0
    release = (start + 2.0) * NS
    after = GRID_TIME > release
    level = driven + sign * creep
    vectors["v(pad)"][after] = rail + (level - rail) * numpy.exp(-(GRID_TIME[after] - release) / NS)
    return vectors


def test_measure_enable_rise(header, thresholds):
    # clock 50 % at 10.1 ns, OE_N 50 % at 10.4 ns, PAD 50 % at 12.5 ns
    found = paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, enable_vectors(True))
    assert found == pytest.approx((2.4 * NS, 0.3 * NS), rel=1e-6)


def test_measure_enable_fall(header, thresholds):
    found = paths.measure(ENABLE_FALL, TT, header, thresholds, 10 * NS, enable_vectors(False, pad_at=3.0))
    assert found == pytest.approx((3.4 * NS, 0.3 * NS), rel=1e-6)


@pytest.mark.parametrize("arc, rising", [(ENABLE_FALL, True), (ENABLE_RISE, False)])
def test_measure_swapped_edge_fails(header, thresholds, arc, rising):
    with pytest.raises(PathError):
        paths.measure(arc, TT, header, thresholds, 10 * NS, enable_vectors(rising))


def test_measure_disable_rise(header, thresholds):
    start = 16.0
    # departure at 53.3 mV on the creep from 50 mV to 55 mV over 1 ns: 0.66 ns into it
    found = paths.measure(DISABLE_RISE, TT, header, thresholds, start * NS, disable_vectors(True, start))
    assert found == pytest.approx(((1.0 + 0.66 - 0.1) * NS, 0.3 * NS), rel=1e-5)


def test_measure_disable_fall(header, thresholds):
    start = 16.0
    # from 3.25 V down a 4 mV creep, the departure at 3.2467 V: 0.825 ns into it
    found = paths.measure(DISABLE_FALL, TT, header, thresholds, start * NS, disable_vectors(False, start, creep=0.004))
    assert found == pytest.approx(((1.0 + 0.825 - 0.1) * NS, 0.3 * NS), rel=1e-5)


def test_measure_disable_as_the_other_edge_fails(header, thresholds):
    with pytest.raises(PathError):
        paths.measure(DISABLE_FALL, TT, header, thresholds, 16 * NS, disable_vectors(True, 16.0))


def swapped_levels(vectors, name, level):
    changed = dict(vectors)
    changed[name] = numpy.full_like(GRID_TIME, level)
    return changed


@pytest.mark.parametrize("name", ["v(q)", "v(oe_n)"])
@pytest.mark.parametrize("offset, passes", [(0.179, True), (0.181, False)])
def test_starting_level_just_inside_and_past(header, thresholds, name, offset, passes):
    # 10 % of VCCD from the level that the first clock edge loaded
    vectors = enable_vectors(True)
    first = dict(vectors)
    first[name] = numpy.where(GRID_TIME < 10.3 * NS, 1.8 - offset, vectors[name])
    if passes:
        paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, first)
    else:
        with pytest.raises(PathError, match="before the measured edge"):
            paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, first)


@pytest.mark.parametrize("name", ["v(q)", "v(oe_n)"])
def test_flip_flop_left_at_operating_point_fails(header, thresholds, name):
    # the measured edge finds Q or OE_N already at the level it should load
    with pytest.raises(PathError, match="before the measured edge"):
        paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, swapped_levels(enable_vectors(True), name, 0.0))


def test_flip_flop_that_does_not_take_the_level_fails(header, thresholds):
    vectors = enable_vectors(True)
    vectors["v(q)"] = numpy.full_like(GRID_TIME, 1.8)
    with pytest.raises(PathError, match="at the end of the run"):
        paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, vectors)


@pytest.mark.parametrize("drift, passes", [(0.000325, True), (0.000335, False)])
def test_settling_just_inside_and_past(header, thresholds, drift, passes):
    # PAD may move 10 % of the z-state threshold (0.33 mV at tt) in the 2 ns before the edge
    vectors = disable_vectors(True, 16.0, drift=drift)
    if passes:
        paths.measure(DISABLE_RISE, TT, header, thresholds, 16 * NS, vectors)
    else:
        with pytest.raises(PathError, match="had not settled"):
            paths.measure(DISABLE_RISE, TT, header, thresholds, 16 * NS, vectors)


@pytest.mark.parametrize("rising, arc", [(True, DISABLE_RISE), (False, DISABLE_FALL)])
def test_unsettled_drift_is_printed_in_millivolts(header, thresholds, rising, arc):
    # PAD 1.2 mV short of its driven level 2 ns before the edge, against a bound of 0.33 mV
    vectors = disable_vectors(rising, 16.0, drift=0.0012)
    with pytest.raises(PathError, match=r"PAD moved 1\.2 mV in the 2 ns before the measured edge"):
        paths.measure(arc, TT, header, thresholds, 16 * NS, vectors)


@pytest.mark.parametrize("end, passes", [(0.05 + 2 * 0.0033 + 1e-5, True), (0.05 + 2 * 0.0033 - 1e-5, False)])
def test_departure_end_just_inside_and_past(header, thresholds, end, passes):
    vectors = disable_vectors(True, 16.0, creep=0.005, end=end)
    if passes:
        paths.measure(DISABLE_RISE, TT, header, thresholds, 16 * NS, vectors)
    else:
        with pytest.raises(PathError, match="2 z-state thresholds"):
            paths.measure(DISABLE_RISE, TT, header, thresholds, 16 * NS, vectors)


@pytest.mark.parametrize("driven, passes", [(0.659, True), (0.661, False)])
def test_driven_level_just_inside_and_past_first_threshold(header, thresholds, driven, passes):
    # the first slew threshold of a rise is 20 % of 3.3 V
    vectors = disable_vectors(True, 16.0, driven=driven)
    if passes:
        paths.measure(DISABLE_RISE, TT, header, thresholds, 16 * NS, vectors)
    else:
        with pytest.raises(PathError, match="first slew threshold"):
            paths.measure(DISABLE_RISE, TT, header, thresholds, 16 * NS, vectors)


def test_run_ending_before_edge_fails(header, thresholds):
    with pytest.raises(PathError, match="does not reach"):
        paths.measure(ENABLE_RISE, TT, header, thresholds, 45 * NS, enable_vectors(True))


def test_pad_before_oe_n_fails(header, thresholds):
    # PAD at 50 % 0.15 ns after the clock edge, before OE_N
    vectors = enable_vectors(True, pad_at=0.05, pad_time=0.2)
    with pytest.raises(PathError, match="out of order"):
        paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, vectors)


@pytest.mark.parametrize("change", ["missing", "nan", "ragged", "text", "backwards"])
def test_measure_garbled_vectors(header, thresholds, change):
    vectors = enable_vectors(True)
    if change == "missing":
        del vectors["v(q)"]
    elif change == "nan":
        vectors["v(pad)"] = vectors["v(pad)"].copy()
        vectors["v(pad)"][5] = numpy.nan
    elif change == "ragged":
        vectors["v(oe_n)"] = vectors["v(oe_n)"][:-1]
    elif change == "text":
        vectors["v(clock)"] = ["low"] * len(GRID_TIME)
    else:
        vectors["time"] = GRID_TIME[::-1]
    with pytest.raises(PathError):
        paths.measure(ENABLE_RISE, TT, header, thresholds, 10 * NS, vectors)


# ---------------------------------------------------------------------------
# errors and the worst path
# ---------------------------------------------------------------------------

def test_error_pct_by_hand():
    assert paths.error_pct(1.1 * NS, 1.0 * NS) == pytest.approx(10.0)
    assert paths.error_pct(0.9 * NS, 1.2 * NS) == pytest.approx(-25.0)


@pytest.mark.parametrize("spice, sta", [(0.0, 1e-9), (-1e-9, 1e-9), (1e-9, float("nan"))])
def test_error_pct_refuses(spice, sta):
    with pytest.raises(PathError):
        paths.error_pct(sta, spice)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_either_order(order):
    items = [("a", 5.0), ("b", -8.0)][::1 if order else -1]
    assert paths.worst(dict(items)) == (-8.0, "b")
    items = [("a", 8.0), ("b", -5.0)][::1 if order else -1]
    assert paths.worst(dict(items)) == (8.0, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(PathError):
        paths.worst({})


# ---------------------------------------------------------------------------
# bench
# ---------------------------------------------------------------------------

@pytest.fixture()
def bench_build(tmp_path, monkeypatch, pad_netlist):
    tool("sta")
    build = tmp_path / "build"
    write_library(build, "tt")
    netlist.extract_cells(build / "netlist")
    folder = tmp_path / "signoff"
    folder.mkdir()
    model_header = tmp_path / "header.sp"
    model_header.write_text(f'.lib "{kit.models()}" tt\n.temp 25\n')
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDIO": "3.3",
                        "SIGNOFF_HEADER": str(model_header), "SIGNOFF_NETLIST": str(pad_netlist),
                        "SIGNOFF_DIR": str(folder)}.items():
        monkeypatch.setenv(name, value)
    return build


def fake_spice(monkeypatch, off, failed=None):
    """Runs that give each path OpenSTA's own arrival over off(arc name, board)."""
    seen = {}
    real_sta = paths.run_sta

    def run_sta(*args, **kwargs):
        seen["timed"] = real_sta(*args, **kwargs)
        return seen["timed"]

    def run(batch, build, workers, progress):
        assert workers == bench.BENCH_WORKERS
        return [Result(error="ngspice stopped" if job.label == failed else "", vectors={"label": job.label})
                for job in batch]

    def measure(arc, corner, header, thresholds, start, vectors):
        board = float(vectors["label"].rsplit("_c", 1)[1])
        at_pad, at_oe_n, _ = seen["timed"].arrivals[(board, arc.name)]
        scale = seen["timed"].time_scale
        return at_pad * scale / off(arc.name, board), at_oe_n * scale

    monkeypatch.setattr(paths, "run_sta", run_sta)
    monkeypatch.setattr(jobs, "run", run)
    monkeypatch.setattr(paths, "measure", measure)


def printed(capsys):
    output = capsys.readouterr()
    lines = [line for line in output.out.splitlines() if line.startswith("path_worst_err_pct =")]
    assert len(lines) == 1, output.out
    return float(lines[0].split("=")[1]), output.err


def test_bench_needs_the_path_cells(bench_build):
    flow.path_cells_path(bench_build).unlink()
    with pytest.raises(BenchError, match="path cells"):
        bench.paths_bench(bench_build)


def test_bench_exact_runs_give_zero(bench_build, monkeypatch, capsys):
    fake_spice(monkeypatch, lambda name, board: 1.0)
    bench.paths_bench(bench_build)
    value, told = printed(capsys)
    assert value == pytest.approx(0.0, abs=1e-6)
    assert told.count("clock to PAD OpenSTA") == 12 and "SDF worst" in told


@pytest.mark.parametrize("scale, passes", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_bench_just_inside_and_past_the_row(bench_build, monkeypatch, capsys, scale, passes):
    fake_spice(monkeypatch, lambda name, board: scale if (name, board) == ("disable_fall", 80.0) else 1.0)
    bench.paths_bench(bench_build)
    value, told = printed(capsys)
    assert value == pytest.approx(abs(scale - 1) * 100, abs=1e-3)
    assert (value <= ROW_PCT) == passes
    assert "worst in gpiov2_dm110_slow0 disable_fall at 80 pF" in told


@pytest.mark.parametrize("first", [True, False])
def test_bench_worst_in_either_order(bench_build, monkeypatch, capsys, first):
    # OpenSTA 8 % early at one path and 5 % late at another; the larger magnitude is the figure
    worse, other = (("enable_rise", 8.0), ("disable_rise", 150.0))[::1 if first else -1]
    fake_spice(monkeypatch, lambda name, board: 0.92 if (name, board) == worse else
               (1.05 if (name, board) == other else 1.0))
    bench.paths_bench(bench_build)
    value, told = printed(capsys)
    assert value == pytest.approx(8.0, abs=1e-3)
    assert f"worst in gpiov2_dm110_slow0 {worse[0]} at {worse[1]:g} pF" in told


def test_bench_failed_run_fails(bench_build, monkeypatch):
    fake_spice(monkeypatch, lambda name, board: 1.0, failed="path_gpiov2_dm110_slow0_tt_enable_fall_c80")
    with pytest.raises(bench.BenchError, match="enable_fall at 80 pF failed: ngspice stopped"):
        bench.paths_bench(bench_build)


def test_bench_unmeasured_run_fails(bench_build, monkeypatch):
    fake_spice(monkeypatch, lambda name, board: 1.0)

    def measure(*args):
        raise PathError("PAD is not 2 z-state thresholds from its driven level by the end of the run")

    monkeypatch.setattr(paths, "measure", measure)
    with pytest.raises(bench.BenchError, match="z-state thresholds"):
        bench.paths_bench(bench_build)


def test_bench_library_without_cell_fails(bench_build, monkeypatch):
    write_library(bench_build, "tt", with_cell=False)
    fake_spice(monkeypatch, lambda name, board: 1.0)
    with pytest.raises(bench.BenchError, match="left the cell out at tt"):
        bench.paths_bench(bench_build)


def test_bench_without_library_fails(bench_build, monkeypatch):
    liberty.library_path(bench_build, CELL, "tt").unlink()
    with pytest.raises(liberty.LibertyError, match="missing"):
        bench.paths_bench(bench_build)


def test_bench_command_reports_failure(bench_build, monkeypatch, capsys):
    fake_spice(monkeypatch, lambda name, board: 1.0, failed="path_gpiov2_dm110_slow0_tt_disable_rise_c8")
    args = type("Args", (), {"name": "paths", "build": str(bench_build), "scope": "sample"})
    assert bench.main(args) == 1
    output = capsys.readouterr()
    assert "path_worst_err_pct" not in output.out and "failed" in output.err
