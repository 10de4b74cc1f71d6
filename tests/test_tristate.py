# ---------------------------------------------------------------------------
# test_tristate.py: three-state arc runs, measurement and checks
# ---------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy
import pytest

from abrix import cells, kit, liberty, netlist, tristate
from abrix.cells import DriveMode
from abrix.tristate import DISABLE, ENABLE, Arc, NoArc

TT = kit.corner("tt")
NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"

ENABLE_RISE = Arc(ENABLE, "rise")
ENABLE_FALL = Arc(ENABLE, "fall")
DISABLE_RISE = Arc(DISABLE, "rise")
DISABLE_FALL = Arc(DISABLE, "fall")

NS = 1e-9
PS = 1e-12
PF = 1e-12


@pytest.fixture(scope="module")
def header():
    return liberty.read_header(kit.liberty(cells.GPIOV2, "tt"), cells.GPIOV2)


@pytest.fixture(scope="module")
def split_header(header):
    """The tt header with the pull-down at 2 kohm, so that the two pulls can be told apart."""
    return dataclasses.replace(header, attributes={**header.attributes, "three_state_pulldn_res": "2"})


@pytest.fixture(scope="module")
def pad_netlist():
    path = NETLISTS / f"{cells.GPIOV2}.sp"
    if not path.exists():
        netlist.write(cells.GPIOV2, NETLISTS)
    return path


# ---------------------------------------------------------------------------
# arcs of a drive mode
# ---------------------------------------------------------------------------

def test_arcs_of_both_drivers():
    mode = DriveMode("110", "strong", "strong", True)

    assert [arc.name for arc in tristate.arcs(mode)] == ["enable_rise", "enable_fall", "disable_rise", "disable_fall"]
    assert tristate.timing_type(mode, ENABLE) == "three_state_enable"
    assert tristate.timing_type(mode, DISABLE) == "three_state_disable"


@pytest.mark.parametrize("mode, names, enable_type, disable_type", [
    (DriveMode("100", "off", "strong", True), ["enable_fall", "disable_rise"],
     "three_state_enable_fall", "three_state_disable_rise"),
    (DriveMode("101", "strong", "off", True), ["enable_rise", "disable_fall"],
     "three_state_enable_rise", "three_state_disable_fall"),
])
def test_arcs_of_one_driver(mode, names, enable_type, disable_type):
    assert [arc.name for arc in tristate.arcs(mode)] == names
    assert tristate.timing_type(mode, ENABLE) == enable_type
    assert tristate.timing_type(mode, DISABLE) == disable_type


def test_mode_without_driver_has_no_group():
    mode = DriveMode("001", "off", "off", True)

    assert tristate.arcs(mode) == ()
    with pytest.raises(NoArc, match="makes no enable arc"):
        tristate.timing_type(mode, ENABLE)


# ---------------------------------------------------------------------------
# PAD capacitance
# ---------------------------------------------------------------------------

STATES = {"low": {"c": 1.1e-12}, "high": {"c": 1.3e-12}}


@pytest.mark.parametrize("arc, expected", [
    (ENABLE_RISE, 1.1e-12), (DISABLE_RISE, 1.1e-12), (ENABLE_FALL, 1.3e-12), (DISABLE_FALL, 1.3e-12),
])
def test_pad_capacitance_of_starting_state(arc, expected):
    assert tristate.pad_capacitance(STATES, arc) == expected


def test_pad_capacitance_with_one_state():
    low_only = {"low": STATES["low"]}

    assert tristate.pad_capacitance(low_only, ENABLE_RISE) == 1.1e-12
    with pytest.raises(NoArc, match="no receiver state IN high"):
        tristate.pad_capacitance(low_only, ENABLE_FALL)


# ---------------------------------------------------------------------------
# ramp, window and job
# ---------------------------------------------------------------------------

def test_ramp_time_from_header(header):
    lower, upper = (float(header.attributes[f"slew_{side}_threshold_pct_rise"]) / 100 for side in ("lower", "upper"))
    derate = float(header.attributes["slew_derate_from_library"])

    assert (lower, upper, derate) == (0.2, 0.8, 1.0)
    assert tristate.ramp_time(0.5, header) == pytest.approx(0.5 * NS * derate / (upper - lower), rel=1e-12)


def test_ramp_time_follows_derate(header):
    derated = dataclasses.replace(header, attributes={**header.attributes, "slew_derate_from_library": "0.5"})

    # 20 % to 80 % of the ramp is the slew times the derate
    assert 0.6 * tristate.ramp_time(0.5, derated) == pytest.approx(0.25 * NS, rel=1e-12)


def test_enable_window(header):
    start = tristate.EDGE_AT + 0.5 * NS / 0.6
    length = 6 * NS + 0.16 * NS * 12

    stop, step = tristate.window(ENABLE_RISE, 0.5, 12.0, header)
    assert stop == pytest.approx(start + length, rel=1e-12)
    assert step == pytest.approx(0.01 * length, rel=1e-12)

    stop, _ = tristate.window(ENABLE_RISE, 0.5, 12.0, header, stretch=2)
    assert stop == pytest.approx(start + 2 * length, rel=1e-12)

    _, step = tristate.window(ENABLE_RISE, 0.5, 1000.0, header)
    assert step == tristate.ENABLE_STEP_BOUNDS[1]


@pytest.mark.parametrize("arc, rc", [(DISABLE_RISE, 1e3 * 12 * PF), (DISABLE_FALL, 2e3 * 12 * PF)])
def test_disable_window_of_each_pull(split_header, arc, rc):
    start = tristate.EDGE_AT + 0.5 * NS / 0.6

    stop, step = tristate.window(arc, 0.5, 12.0, split_header, part="transition")
    assert stop == pytest.approx(start + 4 * NS + 1.8 * rc, rel=1e-12)
    assert step == pytest.approx(0.04 * rc, rel=1e-12)


@pytest.mark.parametrize("load, step", [(0.4, 20 * PS), (200.0, 4 * NS)])
def test_disable_step_bounds(header, load, step):
    assert tristate.window(DISABLE_RISE, 0.01, load, header, part="transition")[1] == step


# enable runs hold PAD at the rail it leaves; disable runs pull it towards the opposite rail
JOB_VALUES = {
    "enable_rise":  dict(oe_from=1.8, oe_to=0.0, out=1.8, r_pull=1e12, v_pull=0.0, v_hold=0.0, hold=1.0),
    "enable_fall":  dict(oe_from=1.8, oe_to=0.0, out=0.0, r_pull=1e12, v_pull=0.0, v_hold=3.3, hold=1.0),
    "disable_rise": dict(oe_from=0.0, oe_to=1.8, out=0.0, r_pull=1e3,  v_pull=3.3, v_hold=0.0, hold=0.0),
    "disable_fall": dict(oe_from=0.0, oe_to=1.8, out=1.8, r_pull=2e3,  v_pull=0.0, v_hold=0.0, hold=0.0),
}


@pytest.mark.parametrize("arc", [ENABLE_RISE, ENABLE_FALL, DISABLE_RISE, DISABLE_FALL], ids=lambda arc: arc.name)
def test_job_values(split_header, pad_netlist, arc):
    part = tristate.parts(arc)[-1]
    job = tristate.job(cells.FIRST, TT, pad_netlist, arc, 0.5, 12.0, 1.1 * PF, split_header, part=part)

    for name, value in JOB_VALUES[arc.name].items():
        assert job.values[name] == pytest.approx(value, rel=1e-12), name
    assert job.values["edge_at"] == tristate.EDGE_AT
    assert job.values["edge_end"] - job.values["edge_at"] == pytest.approx(0.5 * NS / 0.6, rel=1e-9, abs=0)
    assert job.values["c_deck"] == pytest.approx(12 * PF - 1.1 * PF, rel=1e-12, abs=0)
    assert job.label == f"arc_{cells.FIRST.name}_tt_{arc.name}_s0.5_c12" + (f"_{part}" if part else "")


def test_job_deck_text(split_header, pad_netlist):
    job = tristate.job(cells.FIRST, TT, pad_netlist, DISABLE_FALL, 0.5, 12.0, 1.1 * PF, split_header, part="delay")
    control = job.filled()[2]

    assert "alter @voe_n[pwl] = [ 0 0 1e-09 0 1.833333333e-09 1.8 ]" in control
    assert "alter vout dc=1.8" in control
    assert "alter rpull 2000" in control
    assert "alter vpull dc=0" in control
    assert "alter cload 1.09e-11" in control
    assert "alter @vhold_on[pwl] = [ 0 0 1e-09 0 1.01e-09 0 ]" in control


def test_job_load_above_pad_capacitance(header, pad_netlist):
    job = tristate.job(cells.FIRST, TT, pad_netlist, ENABLE_RISE, 0.01, 2.0, 1.999 * PF, header)
    assert job.values["c_deck"] == pytest.approx(0.001 * PF, rel=1e-6)

    with pytest.raises(NoArc, match="not above the PAD's own capacitance"):
        tristate.job(cells.FIRST, TT, pad_netlist, ENABLE_RISE, 0.01, 2.0, 2.0 * PF, header)


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------

TIME = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
GLITCHY = numpy.array([0.0, 0.0, 2.0, 0.0, 1.0, 3.0])


def test_crossing_first_in_each_sense():
    assert tristate.crossing(TIME, GLITCHY, 1.5, True, 0.0) == pytest.approx(1.75)
    assert tristate.crossing(TIME, GLITCHY, 1.5, False, 2.0) == pytest.approx(2.25)
    assert tristate.crossing(TIME, GLITCHY, 1.5, True, 3.0) == pytest.approx(4.25)


def test_crossing_failures():
    with pytest.raises(NoArc, match="already past"):
        tristate.crossing(TIME, GLITCHY, 1.5, True, 2.0)
    with pytest.raises(NoArc, match="no rising crossing"):
        tristate.crossing(TIME, GLITCHY, 3.5, True, 0.0)


def test_departure_skips_glitch():
    assert tristate.departure(TIME, GLITCHY, 1.5, True, 0.0, 5.0) == pytest.approx(4.25)


def test_departure_failures():
    with pytest.raises(NoArc, match="not past"):
        tristate.departure(TIME, GLITCHY, 1.5, True, 0.0, 4.0)
    with pytest.raises(NoArc, match="no rising crossing"):
        tristate.departure(TIME, GLITCHY, 1.5, True, 2.0, 2.0)


# ---------------------------------------------------------------------------
# measurement on synthetic runs
# ---------------------------------------------------------------------------

# OE_N moves between 1.0 ns and 1.2 ns, so it crosses 50 % of VCCD (0.9 V) at 1.1 ns
T_IN = 1.1 * NS
GRID = numpy.arange(0.0, 20 * NS, 1 * PS)


def pwl(points, time=GRID):
    times, volts = zip(*points)
    return numpy.interp(time, numpy.array(times) * NS, volts)


def oe_n(falling):
    return pwl([(0, 1.8), (1.0, 1.8), (1.2, 0.0)] if falling else [(0, 0.0), (1.0, 0.0), (1.2, 1.8)])


def released(points, release, rail, rc):
    """PAD on points up to release (ns), then an exponential towards rail with time constant rc."""
    start = numpy.interp(release, *zip(*points))
    decay = rail + (start - rail) * numpy.exp(-(GRID - release * NS) / rc)
    return numpy.where(GRID < release * NS, pwl(points), decay)


def test_measure_enable_rise(header):
    pad = pwl([(0, 0.0), (1.3, 0.0), (1.7, 2.0), (2.7, 3.3)])

    # 50 %: 1.65 V on the first segment; 20 % (0.66 V) on the first, 80 % (2.64 V) on the second
    delay = 1.3 * NS + 0.4 * NS * 1.65 / 2.0 - T_IN
    transition = (1.7 * NS + 1.0 * NS * 0.64 / 1.3) - (1.3 * NS + 0.4 * NS * 0.66 / 2.0)

    found = tristate.measure(ENABLE_RISE, TT, header, GRID, pad, oe_n(True))
    assert found == pytest.approx((delay, transition), rel=1e-6)
    assert found == pytest.approx((0.53 * NS, 0.760308 * NS), rel=1e-5)


def test_measure_enable_fall(header):
    pad = pwl([(0, 3.3), (1.4, 3.3), (1.6, 2.3), (3.0, 0.0)])

    # 80 % (2.64 V) on the first falling segment, 50 % and 20 % on the second
    delay = 1.6 * NS + 1.4 * NS * 0.65 / 2.3 - T_IN
    transition = (1.6 * NS + 1.4 * NS * 1.64 / 2.3) - (1.4 * NS + 0.2 * NS * 0.66 / 1.0)

    found = tristate.measure(ENABLE_FALL, TT, header, GRID, pad, oe_n(True))
    assert found == pytest.approx((delay, transition), rel=1e-6)
    assert found == pytest.approx((0.895652 * NS, 1.066261 * NS), rel=1e-5)


def test_measure_disable_rise(header):
    # driven at 50 mV, a glitch through the 3.3 mV departure level, a slow 5 mV creep, then
    # release towards VDDIO with RC = 1 ns
    points = [(0, 0.05), (1.2, 0.05), (1.25, 0.06), (1.3, 0.05), (1.4, 0.05), (2.4, 0.055)]
    pad = released(points, 2.4, 3.3, 1 * NS)

    # departure at 53.3 mV on the creep; 20 % to 80 % of an exponential to the rail is RC ln 4
    delay = 1.4 * NS + 1.0 * NS * 3.3 / 5.0 - T_IN
    transition = 1 * NS * math.log(4)

    found = disable_measured(DISABLE_RISE, header, pad)
    assert found == pytest.approx((delay, transition), rel=1e-4)
    assert found == pytest.approx((0.96 * NS, 1.386294 * NS), rel=1e-4)


def test_measure_disable_fall(header):
    # driven at 3.25 V, a glitch to 3.24 V and back, a 4 mV creep, then release towards VSSIO
    # with RC = 2 ns
    points = [(0, 3.25), (1.2, 3.25), (1.25, 3.24), (1.3, 3.25), (1.5, 3.25), (2.5, 3.246)]
    pad = released(points, 2.5, 0.0, 2 * NS)

    delay = 1.5 * NS + 1.0 * NS * 3.3 / 4.0 - T_IN
    transition = 2 * NS * math.log(4)

    found = disable_measured(DISABLE_FALL, header, pad)
    assert found == pytest.approx((delay, transition), rel=1e-4)
    assert found == pytest.approx((1.225 * NS, 2.772589 * NS), rel=1e-4)


def test_measure_disable_without_departure(header):
    # PAD creeps by 3 mV only, then jumps past 20 %: the departure falls on the jump
    points = [(0, 0.05), (1.4, 0.05), (2.4, 0.053), (2.5, 1.0), (3.0, 3.3)]
    pad = pwl(points)

    delay = 2.4 * NS + 0.1 * NS * 0.0003 / 0.947 - T_IN
    found = tristate.measure(DISABLE_RISE, TT, header, GRID, pad, oe_n(False), "delay")
    assert found[0] == pytest.approx(delay, rel=1e-6) and found[1] is None


def disable_measured(arc, header, pad):
    """(delay, transition) of a disable point from its delay run and its transition run, here
    the same wave."""
    delay, none = tristate.measure(arc, TT, header, GRID, pad, oe_n(False), "delay")
    other, transition = tristate.measure(arc, TT, header, GRID, pad, oe_n(False), "transition")
    assert none is None and other is None
    return delay, transition


@pytest.mark.parametrize("moved, short", [(0.0065, True), (0.0067, False)])
def test_delay_run_must_end_two_thresholds_away(header, moved, short):
    # 2 z-state thresholds at tt are 6.6 mV
    pad = pwl([(0, 0.05), (1.4, 0.05), (2.4, 0.05 + moved), (9.0, 0.05 + moved)])
    assert tristate.short_of_last_threshold(DISABLE_RISE, TT, header, GRID, pad, "delay") is short
    if short:
        with pytest.raises(NoArc, match="z-state thresholds"):
            tristate.measure(DISABLE_RISE, TT, header, GRID, pad, oe_n(False), "delay")
    else:
        delay, _ = tristate.measure(DISABLE_RISE, TT, header, GRID, pad, oe_n(False), "delay")
        assert delay == pytest.approx(1.4 * NS + 1.0 * NS * 3.3 / (moved * 1e3) - T_IN, rel=1e-6)


def test_a_disable_point_has_a_delay_and_a_transition_run(header):
    assert tristate.parts(DISABLE_RISE) == ("delay", "transition") and tristate.parts(ENABLE_RISE) == ("",)
    stop, step = tristate.window(DISABLE_RISE, 0.5, 100.0, header, part="delay")
    assert (stop, step) == pytest.approx((tristate.EDGE_AT + 0.5 * NS / 0.6 + 3 * NS, 40 * PS), rel=1e-12)
    with pytest.raises(NoArc):
        tristate.window(DISABLE_RISE, 0.5, 100.0, header)
    with pytest.raises(NoArc):
        tristate.measure(DISABLE_RISE, TT, header, GRID, pwl([(0, 0.05), (9.0, 0.05)]), oe_n(False))


def test_measure_driven_past_first_threshold(header):
    pad = released([(0, 0.7), (2.0, 0.7)], 2.0, 3.3, 1 * NS)

    for part in ("delay", "transition"):
        with pytest.raises(NoArc, match="driven level"):
            tristate.measure(DISABLE_RISE, TT, header, GRID, pad, oe_n(False), part)


def test_measure_pad_before_oe_n(header):
    pad = pwl([(0, 0.0), (1.0, 0.0), (1.05, 3.3)])

    with pytest.raises(NoArc, match="before OE_N"):
        tristate.measure(ENABLE_RISE, TT, header, GRID, pad, oe_n(True))


def test_measure_ragged(header):
    pad = pwl([(0, 0.0), (1.3, 0.0), (2.3, 3.3)])

    with pytest.raises(NoArc, match="ragged"):
        tristate.measure(ENABLE_RISE, TT, header, GRID, pad[:-1], oe_n(True))
    with pytest.raises(NoArc, match="ragged"):
        tristate.measure(ENABLE_RISE, TT, header, GRID[:2], pad[:2], oe_n(True)[:2])


@pytest.mark.parametrize("vector", [
    "pad",
    "oe_n",
    "time",
])
def test_measure_not_finite(header, vector):
    waves = {"time": GRID.copy(), "pad": pwl([(0, 0.0), (1.3, 0.0), (2.3, 3.3)]), "oe_n": oe_n(True)}
    waves[vector][GRID > 3 * NS] = numpy.nan

    with pytest.raises(NoArc, match="not finite"):
        tristate.measure(ENABLE_RISE, TT, header, waves["time"], waves["pad"], waves["oe_n"])


# ---------------------------------------------------------------------------
# last threshold reached
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arc, reached, short", [
    (ENABLE_RISE, 2.641, False), (ENABLE_RISE, 2.639, True),
    (DISABLE_FALL, 0.659, False), (DISABLE_FALL, 0.661, True),
])
def test_short_of_last_threshold(header, arc, reached, short):
    start = 0.0 if arc.rising else 3.3
    pad = pwl([(0, start), (1.5, start), (3.0, reached)])

    assert tristate.short_of_last_threshold(arc, TT, header, GRID, pad) is short


def test_short_ignores_pad_before_edge(header):
    pad = pwl([(0, 3.3), (0.9, 3.3), (0.95, 0.0)])

    assert tristate.short_of_last_threshold(ENABLE_RISE, TT, header, GRID, pad) is True


# ---------------------------------------------------------------------------
# tables and interpolation
# ---------------------------------------------------------------------------

SLEWS = (0.1, 0.5, 1.5)
LOADS = (2.0, 10.0, 50.0)
VALUES = [[1.0, 2.0, 6.0],
          [1.5, 3.0, 8.0],
          [2.5, 4.5, 12.0]]


def test_interpolate_inside():
    # slew 0.2 is a quarter of the first interval, load 8 three quarters
    expected = 1.0 * 0.75 * 0.25 + 1.5 * 0.25 * 0.25 + 2.0 * 0.75 * 0.75 + 3.0 * 0.25 * 0.75

    assert tristate.interpolate(SLEWS, LOADS, VALUES, 0.2, 8.0) == pytest.approx(expected, rel=1e-12)
    assert expected == 1.96875


def test_interpolate_past_last_index():
    # along the load at each slew of the last interval, then along the slew
    at_slow = 8.0 + (8.0 - 3.0) * (70.0 - 50.0) / 40.0
    at_fast = 12.0 + (12.0 - 4.5) * (70.0 - 50.0) / 40.0
    expected = at_fast + (at_fast - at_slow) * (2.0 - 1.5) / 1.0

    assert tristate.interpolate(SLEWS, LOADS, VALUES, 2.0, 70.0) == pytest.approx(expected, rel=1e-12)
    assert expected == 18.375


def test_interpolate_on_node():
    assert tristate.interpolate(SLEWS, LOADS, VALUES, 0.5, 50.0) == pytest.approx(8.0)


@pytest.mark.parametrize("slews, loads, values", [
    ((0.1, 1.5, 0.5), LOADS, VALUES),
    (SLEWS, (2.0, 50.0, 10.0), VALUES),
    (SLEWS, (2.0, 2.0, 50.0), VALUES),
    (SLEWS, LOADS, [row[:2] for row in VALUES]),
    (SLEWS[:2], LOADS, VALUES),
], ids=["slews out of order", "loads out of order", "repeated load", "short rows", "extra row"])
def test_interpolate_refuses_bad_table(slews, loads, values):
    with pytest.raises(ValueError):
        tristate.interpolate(slews, loads, values, 0.2, 8.0)


def table_record():
    return {"slews": list(SLEWS), "loads": list(LOADS),
            "delay": [[value * NS for value in row] for row in VALUES],
            "transition": [[value * 0.5 * NS for value in row] for row in VALUES]}


def test_table_round_trip():
    table = tristate.Table.from_record(table_record())

    assert table.slews == SLEWS and table.loads == LOADS
    assert table.delay[2, 1] == 4.5 * NS
    assert table.record() == table_record()


@pytest.mark.parametrize("change", [
    lambda record: record.pop("transition"),
    lambda record: record.update(slews=["0.1", "fast", "1.5"]),
    lambda record: record["delay"][1].__setitem__(2, "fast"),
    lambda record: record["delay"][1].pop(),
    lambda record: record["transition"].pop(),
    lambda record: record["delay"][0].__setitem__(0, 0.0),
    lambda record: record["transition"][2].__setitem__(2, float("nan")),
], ids=["no transition", "slews text", "word", "ragged row", "missing row", "zero", "nan"])
def test_table_garbled(change):
    record = table_record()
    change(record)

    with pytest.raises(NoArc, match="arc table"):
        tristate.Table.from_record(record)


# ---------------------------------------------------------------------------
# table error against a direct run
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table_value, direct, ratio", [
    (1.049 * NS, 1 * NS, 0.98),        # 5 % of 1 ns governs
    (1.051 * NS, 1 * NS, 1.02),
    (0.949 * NS, 1 * NS, 1.02),
    (21.9 * PS, 20 * PS, 0.95),        # 2 ps governs below 40 ps
    (22.1 * PS, 20 * PS, 1.05),
    (18.1 * PS, 20 * PS, 0.95),
])
def test_error_ratio(table_value, direct, ratio):
    assert tristate.error_ratio(table_value, direct) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("direct", [0.0, -1 * NS, float("nan")])
def test_error_ratio_refuses_direct(direct):
    with pytest.raises(ValueError, match="cannot be judged"):
        tristate.error_ratio(1 * NS, direct)


# ---------------------------------------------------------------------------
# points of the enable bench
# ---------------------------------------------------------------------------

def test_check_points_of_the_full_grid():
    points = tristate.check_points(tristate.FULL_SLEWS, tristate.FULL_LOADS)
    loads = tristate.FULL_LOADS
    assert points[:8] == [(0.01, load) for load in loads]
    assert points[8:16] == [(0.6, load) for load in loads]
    assert points[16:23] == [(0.055, (low + high) / 2) for low, high in zip(loads[:-1], loads[1:])]
    # below the middle slew and in the last load interval but one
    assert len(points) == 24 and points[23] == pytest.approx((0.45, 160.0), rel=1e-12)


def test_check_points_of_the_least_grid():
    # two slews and three loads: the point below the middle slew is the first point between
    points = tristate.check_points((0.1, 0.3), (4.0, 10.0, 40.0))
    assert points == [(0.1, 4.0), (0.1, 10.0), (0.1, 40.0), (0.3, 4.0), (0.3, 10.0), (0.3, 40.0),
                      (0.2, 7.0), (0.2, 25.0)]


@pytest.mark.parametrize("slews, loads", [((0.1,), (4.0, 10.0, 40.0)), ((0.1, 0.3), (4.0, 10.0)), ((), ())])
def test_check_points_refuse_a_small_grid(slews, loads):
    with pytest.raises(NoArc, match="fewer than two slews or three loads"):
        tristate.check_points(slews, loads)


# ---------------------------------------------------------------------------
# disable definition
# ---------------------------------------------------------------------------

KIT_LOADS = (1.12721, 1.17888, 1.49751, 3.46242, 15.5797, 90.3044, 551.117)


@pytest.mark.parametrize("loads", [KIT_LOADS, KIT_LOADS[::-1]], ids=["rising", "falling"])
def test_definition_loads_of_kit(loads):
    assert tristate.definition_loads(loads) == (90.3044, 551.117)


@pytest.mark.parametrize("loads, expected", [
    ((10.0, 80.0, 95.0, 500.0), (95.0, 500.0)),
    ((500.0, 95.0, 80.0, 10.0), (95.0, 500.0)),
    ((10.0, 81.0, 100.0), (81.0, 100.0)),
])
def test_definition_loads_nearest(loads, expected):
    assert tristate.definition_loads(loads) == expected


@pytest.mark.parametrize("loads, message", [
    ((10.0, 79.0, 100.0), "is the one nearest"),
    ((100.0, 79.0, 10.0), "is the one nearest"),
    ((90.0,), "fewer than two"),
])
def test_definition_loads_refused(loads, message):
    with pytest.raises(NoArc, match=message):
        tristate.definition_loads(loads)


NEAR, LAST = 90.3044, 551.117
KIT = {NEAR: 2.0 * NS, LAST: 2.1 * NS}


def ours(factor, ratio):
    """Our delays at factor times the kit's at the near load, rising by ratio to the last."""
    return {LAST: factor * ratio * 2.0 * NS, NEAR: factor * 2.0 * NS}


@pytest.mark.parametrize("factor, ratio, passed", [
    (1.99, 1.05, True), (2.01, 1.05, False),
    (0.51, 1.05, True), (0.49, 1.05, False),
    (1.0, 1.54, True), (1.0, 1.56, False),
    (1.0, 0.56, True), (1.0, 0.54, False),
])
def test_definition_record_limits(factor, ratio, passed):
    assert tristate.definition_record(ours(factor, ratio), KIT)["passed"] is passed


def test_definition_record_figures():
    record = tristate.definition_record(ours(0.8, 1.2), {LAST: 2.1 * NS, NEAR: 2.0 * NS})

    assert record["loads_pf"] == [NEAR, LAST]
    assert record["delay"] == pytest.approx([1.6 * NS, 1.92 * NS])
    assert record["kit_delay"] == [2.0 * NS, 2.1 * NS]
    assert record["err_pct"] == pytest.approx([-20.0, (1.92 - 2.1) / 2.1 * 100])
    assert record["ratio"] == pytest.approx(1.2) and record["kit_ratio"] == pytest.approx(1.05)


def test_definition_record_refused():
    with pytest.raises(NoArc, match="not at the kit's two loads"):
        tristate.definition_record({NEAR: 1 * NS, 500.0: 1 * NS}, KIT)
    with pytest.raises(NoArc, match="not above zero"):
        tristate.definition_record({NEAR: 0.0, LAST: 1 * NS}, KIT)


# ---------------------------------------------------------------------------
# step check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slews, loads", [
    ((0.5, 0.01, 1.5), (5.0, 2.0, 12.0)),
    ((1.5, 0.5, 0.01), (12.0, 5.0, 2.0)),
])
def test_step_point_fastest_least(slews, loads):
    assert tristate.step_point(slews, loads) == (0.01, 2.0)


def test_step_record_against_half_step():
    # the half-step run is the reference: 0.02 / 0.98 is over 2 %, 0.02 / 1.0 would not be
    record = tristate.step_record((1.0 * NS, 0.5 * NS), (0.98 * NS, 0.5 * NS))

    assert record["delay_err_pct"] == pytest.approx(2 / 0.98, rel=1e-9)
    assert record["transition_err_pct"] == 0.0
    assert record["second"] == [0.98 * NS, 0.5 * NS]
    assert record["passed"] is False


@pytest.mark.parametrize("delay_pct, transition_pct, passed", [
    (1.99, 0.5, True), (0.5, 1.99, True),
    (2.01, 0.5, False), (0.5, 2.01, False),
    (-2.01, 0.5, False), (0.5, -1.99, True),
])
def test_step_record_limit(delay_pct, transition_pct, passed):
    second = (2.0 * NS, 0.6 * NS)
    final = (second[0] * (1 + delay_pct / 100), second[1] * (1 + transition_pct / 100))

    assert tristate.step_record(final, second)["passed"] is passed
