# ---------------------------------------------------------------------------
# test_vt.py: edge crossings, measurement and [Ramp]
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from abrix import cells, kit, vt
from abrix.session import Result
from abrix.vt import Edge, Fixture, NoEdge

TAU = 200e-12
STEP = 0.5e-12


def exponential_edge(start, end, tau=TAU):
    time = numpy.arange(0.0, vt.EDGE_AT + 20 * tau, STEP)
    settled = numpy.clip(time - vt.EDGE_AT, 0.0, None)
    return time, start + (end - start) * (1.0 - numpy.exp(-settled / tau))


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_rising_crossing_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    wave = numpy.array([0.0, 0.2, 0.9, 1.0])

    assert vt.crossing(time, wave, 0.5, rising=True) == pytest.approx(1e-9 + 0.3 / 0.7 * 1e-9, rel=1e-12)


def test_falling_crossing_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    wave = numpy.array([1.0, 0.9, 0.3, 0.0])

    assert vt.crossing(time, wave, 0.5, rising=False) == pytest.approx(1e-9 + 0.4 / 0.6 * 1e-9, rel=1e-12)


def test_crossing_takes_asked_sense():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    wave = numpy.array([1.0, 0.0, 0.25, 0.75, 1.0])

    assert vt.crossing(time, wave, 0.5, rising=False) == pytest.approx(0.5e-9, rel=1e-12)
    assert vt.crossing(time, wave, 0.5, rising=True) == pytest.approx(2.5e-9, rel=1e-12)


def test_crossing_in_last_interval():
    time = numpy.array([0.0, 1.0, 2.0]) * 1e-9
    wave = numpy.array([0.0, 0.1, 0.9])

    assert vt.crossing(time, wave, 0.7, rising=True) == pytest.approx(1.75e-9, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_no_crossing_raises(rising):
    time = numpy.linspace(0.0, 3e-9, 4)
    wave = numpy.array([0.1, 0.2, 0.3, 0.4]) if rising else numpy.array([0.9, 0.8, 0.7, 0.6])

    with pytest.raises(NoEdge):
        vt.crossing(time, wave, 0.5, rising)


def test_wrong_sense_has_no_crossing():
    time = numpy.linspace(0.0, 3e-9, 4)

    with pytest.raises(NoEdge):
        vt.crossing(time, numpy.array([0.0, 0.3, 0.7, 1.0]), 0.5, rising=False)


# ---------------------------------------------------------------------------
# Edge measurement
# ---------------------------------------------------------------------------

def test_rising_edge_by_hand():
    time, wave = exponential_edge(0.1, 3.0)
    edge = vt.measure(time, wave, "rise", 0.1, 3.0)

    # 1 - exp(-t / tau) reaches 20 % at tau ln(5/4) and 80 % at tau ln(5)
    assert edge.t20 == pytest.approx(vt.EDGE_AT + TAU * math.log(5 / 4), rel=1e-5)
    assert edge.t80 == pytest.approx(vt.EDGE_AT + TAU * math.log(5), rel=1e-5)
    assert edge.dt == pytest.approx(TAU * math.log(4), rel=1e-5)
    assert edge.delay == pytest.approx(TAU * math.log(2), rel=1e-5)
    assert edge.dv == pytest.approx(0.6 * 2.9, rel=1e-12)


def test_falling_edge_by_hand():
    time, wave = exponential_edge(3.0, 0.1, tau=2 * TAU)
    edge = vt.measure(time, wave, "fall", 3.0, 0.1)

    assert edge.dt == pytest.approx(2 * TAU * math.log(4), rel=1e-5)
    assert edge.swing == pytest.approx(-2.9, rel=1e-12)
    assert edge.dv == pytest.approx(0.6 * 2.9, rel=1e-12)


def test_falling_edge_as_rise_raises():
    time, wave = exponential_edge(3.0, 0.1)

    with pytest.raises(NoEdge):
        vt.measure(time, wave, "rise", 3.0, 0.1)


def test_rising_edge_as_fall_raises():
    time, wave = exponential_edge(0.1, 3.0)

    with pytest.raises(NoEdge):
        vt.measure(time, wave, "fall", 0.1, 3.0)


def test_swing_just_past_floor_measured():
    time, wave = exponential_edge(0.0, 1.1e-3)

    assert vt.measure(time, wave, "rise", 0.0, 1.1e-3).dt == pytest.approx(TAU * math.log(4), rel=1e-5)


def test_swing_under_floor_raises():
    time, wave = exponential_edge(0.0, 0.9e-3)

    with pytest.raises(NoEdge):
        vt.measure(time, wave, "rise", 0.0, 0.9e-3)


def test_nan_waveform_raises():
    time, wave = exponential_edge(0.1, 3.0)
    wave[len(wave) // 2] = numpy.nan

    with pytest.raises(ValueError, match="not finite"):
        vt.measure(time, wave, "rise", 0.1, 3.0)


def test_ragged_waveform_raises():
    time, wave = exponential_edge(0.1, 3.0)

    with pytest.raises(ValueError, match="ragged"):
        vt.measure(time, wave[:-1], "rise", 0.1, 3.0)


def test_edge_stopping_short_raises():
    time, wave = exponential_edge(0.1, 3.0)
    # the run ends before the wave reaches 80 % of its swing
    shown = time < vt.EDGE_AT + TAU

    with pytest.raises(NoEdge):
        vt.measure(time[shown], wave[shown], "rise", 0.1, 3.0)


# ---------------------------------------------------------------------------
# [Ramp]
# ---------------------------------------------------------------------------

def test_ramp_takes_vssio_rise_and_vddio_fall():
    edges = {
        Fixture("vssio", "rise"): Edge(0.0, 2.0, 1.10e-9, 1.20e-9, 1.30e-9),
        Fixture("vssio", "fall"): Edge(2.0, 0.0, 1.10e-9, 1.25e-9, 1.40e-9),
        Fixture("vddio", "rise"): Edge(1.5, 3.3, 1.10e-9, 1.30e-9, 1.50e-9),
        Fixture("vddio", "fall"): Edge(3.3, 1.0, 1.10e-9, 1.35e-9, 1.60e-9),
    }
    ramp = vt.ramp(edges, cells.FIRST.mode)

    assert ramp["dv_rise"] == pytest.approx(0.6 * 2.0, rel=1e-12)
    assert ramp["dt_rise"] == pytest.approx(0.2e-9, rel=1e-9)
    assert ramp["dv_fall"] == pytest.approx(0.6 * 2.3, rel=1e-12)
    assert ramp["dt_fall"] == pytest.approx(0.5e-9, rel=1e-9)


def test_ramp_without_edge_raises():
    with pytest.raises(KeyError):
        vt.ramp({Fixture("vssio", "rise"): Edge(0.0, 2.0, 1.1e-9, 1.2e-9, 1.3e-9)}, cells.FIRST.mode)


@pytest.mark.parametrize("dm, rise, fall", [
    ("100", Fixture("vddio", "rise"), Fixture("vddio", "fall")),
    ("101", Fixture("vssio", "rise"), Fixture("vssio", "fall")),
    ("110", Fixture("vssio", "rise"), Fixture("vddio", "fall")),
    ("010", Fixture("vssio", "rise"), Fixture("vddio", "fall")),
])
def test_ramp_fixtures_follow_the_drivers(dm, rise, fall):
    assert vt.ramp_fixtures(cells.Configuration(cells.GPIOV2, dm, 0).mode) == (rise, fall)


@pytest.mark.parametrize("dm, terminals", [
    ("100", {"vddio"}),
    ("101", {"vssio"}),
    ("010", {"vssio", "vddio"}),
    ("011", {"vssio", "vddio"}),
    ("110", {"vssio", "vddio"}),
    ("111", {"vssio", "vddio"}),
    ("001", set()),
    ("000", set()),
])
def test_each_mode_gets_only_the_edges_its_drivers_make(dm, terminals):
    chosen = vt.fixtures(cells.Configuration(cells.GPIOV2, dm, 0).mode)
    assert {fixture.terminal for fixture in chosen} == terminals
    # both edges of every load into each terminal a driver can move PAD from
    assert len(chosen) == 4 * len(terminals)


def test_open_drain_and_source_pilots_only_their_edges():
    netlist = "unused.sp"
    drain = vt.pilot_jobs(cells.Configuration(cells.GPIOV2, "100", 0), kit.corner("tt"), netlist)
    source = vt.pilot_jobs(cells.Configuration(cells.GPIOV2, "101", 0), kit.corner("tt"), netlist)
    assert {job.values["v_term"] for job in drain} == {kit.corner("tt").vddio}
    assert {job.values["v_term"] for job in source} == {0.0}


# ---------------------------------------------------------------------------
# Final run window
# ---------------------------------------------------------------------------

def test_final_window_from_the_pilot_edge():
    # pilot: 20 % to 80 % in 1.2 ns, so the whole transition is 2 ns; stop at the 50 % point
    # (2.5 ns) plus three transitions, maximum step a hundredth of the transition
    from abrix import cells, kit

    pilot = Edge(0.0, 3.3, 2.0e-9, 2.5e-9, 3.2e-9)
    job = vt.final_job(cells.FIRST, kit.corner("tt"), "unused.sp", Fixture("vssio", "rise"), pilot)

    assert job.values["stop"] == pytest.approx(8.5e-9, rel=1e-12)
    assert job.values["max_step"] == pytest.approx(20e-12, rel=1e-12)


def test_final_window_stretched_on_retry():
    from abrix import cells, kit

    pilot = Edge(0.0, 3.3, 2.0e-9, 2.5e-9, 3.2e-9)
    job = vt.final_job(cells.FIRST, kit.corner("tt"), "unused.sp", Fixture("vssio", "rise"), pilot,
                       stretch=2)

    assert job.values["stop"] == pytest.approx(17e-9, rel=1e-12)
    assert job.values["max_step"] == pytest.approx(20e-12, rel=1e-12)


# ---------------------------------------------------------------------------
# Settling of pilots and final runs
# ---------------------------------------------------------------------------

EDGE = Edge(0.0, 3.0, 1.2e-9, 1.5e-9, 1.8e-9)


def test_pilot_ending_just_within_one_percent_is_settled():
    time = numpy.array([0.0, 1e-9, 2e-9])
    vt.check_settled(time, numpy.array([0.0, 2.0, 3.0 - 0.0099 * 3.0]), EDGE)
    with pytest.raises(NoEdge, match="more than 1 %"):
        vt.check_settled(time, numpy.array([0.0, 2.0, 3.0 - 0.0101 * 3.0]), EDGE)


def test_settle_time_is_the_first_time_within_half_a_percent_for_good():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    wave = numpy.array([0.0, 2.0, 2.99, 2.9, 2.995, 3.0])
    # 2.99 V is inside 0.5 % of the swing but 2.9 V after it is not
    assert vt.settle_time(time, wave, EDGE) == pytest.approx(4e-9)
    wave[-1] = 3.0 - 0.006 * 3.0
    assert vt.settle_time(time, wave, EDGE) == pytest.approx(5e-9)


def test_final_stop_is_the_later_of_window_and_settling():
    pilot = Edge(0.0, 3.3, 2.0e-9, 2.5e-9, 3.2e-9)
    short = vt.final_job(cells.FIRST, kit.corner("tt"), "unused.sp", Fixture("vssio", "rise"), pilot, settle=1e-9)
    long = vt.final_job(cells.FIRST, kit.corner("tt"), "unused.sp", Fixture("vssio", "rise"), pilot, settle=40e-9)
    assert short.values["stop"] == pytest.approx(2.5e-9 + 3 * 1.2e-9 / 0.6)
    assert long.values["stop"] == pytest.approx(40e-9 * vt.SETTLE_MARGIN)


# ---------------------------------------------------------------------------
# Waveform tables
# ---------------------------------------------------------------------------

def corner_waves():
    """Three columns on their own time points, with unequal swings and ends."""
    columns = {}
    for column, (swing, tau, end) in {"typ": (3.3, 0.5e-9, 6e-9), "min": (3.0, 0.8e-9, 9e-9),
                                      "max": (5.5, 0.3e-9, 4e-9)}.items():
        time = numpy.concatenate([[0.0], numpy.sort(numpy.random.default_rng(7).uniform(0, end, 400)), [end]])
        columns[column] = (time, swing * (1 - numpy.exp(-time / tau)))
    return columns


def test_waveform_table_fits_every_column_within_its_share():
    columns = corner_waves()
    time, volts, share = vt.waveform_table(columns)
    assert share == vt.WAVEFORM_SHARE and len(time) <= vt.WAVEFORM_POINTS
    for column, (own_time, own_wave) in columns.items():
        swing = abs(own_wave[-1] - own_wave[0])
        # between the chosen points, and past a column's own end where it holds its last value
        formed = numpy.interp(own_time, time, volts[column])
        assert numpy.max(abs(formed - own_wave)) <= share * swing * 1.0001
    assert time[-1] == pytest.approx(9e-9)
    assert volts["max"][-1] == pytest.approx(columns["max"][1][-1])


def test_waveform_table_doubles_its_share_to_fit_the_limit():
    columns = corner_waves()
    time, _, share = vt.waveform_table(columns, limit=20)
    assert len(time) <= 20 and share > vt.WAVEFORM_SHARE


def test_waveform_table_that_cannot_fit_fails():
    with pytest.raises(ValueError, match="more than the 3"):
        vt.waveform_table(corner_waves(), limit=3, tries=2)


def test_from_edge_starts_at_the_out_edge():
    time = numpy.array([0.0, vt.EDGE_AT, vt.EDGE_AT + 1e-10, vt.EDGE_AT + 3e-10])
    wave = numpy.array([0.1, 0.1, 0.5, 1.0])
    shifted, values = vt.from_edge(time, wave)
    numpy.testing.assert_allclose(shifted, [0.0, 1e-10, 3e-10], atol=1e-18)
    numpy.testing.assert_allclose(values, [0.1, 0.5, 1.0])


def test_final_step_just_within_its_slack():
    edge = Edge(0.0, 3.0, 1.0e-9, 1.3e-9, 1.6e-9)
    # 1/100 of the 1 ns transition is 10 ps, and the slack is 1.5 times that
    vt.check_step(numpy.array([0.0, 14.9e-12, 20e-12]), edge)
    with pytest.raises(vt.StepTooCoarse) as raised:
        vt.check_step(numpy.array([0.0, 15.1e-12, 20e-12]), edge)
    assert raised.value.edge == edge


@pytest.mark.parametrize("transition, step", [(2.49e-9, 24.9e-12), (2.51e-9, 25e-12), (20.8e-9, 25e-12), (0.3e-9, 3e-12)])
def test_final_step_is_a_hundredth_of_the_transition_up_to_its_ceiling(transition, step):
    assert vt.final_step(transition) == pytest.approx(step, rel=1e-12)


def test_a_slow_pilot_gets_the_ceiling_and_its_own_stop():
    # 12.47 ns from 20 % to 80 %, the ss fall into 50 ohm to VDDIO: 208 ps from the fraction alone
    pilot = Edge(3.0, 0.951, 4.66e-9, 9.4e-9, 17.13e-9)
    job = vt.final_job(cells.FIRST, kit.corner("ss"), "unused.sp", Fixture("vddio", "fall"), pilot)
    assert job.values["max_step"] == pytest.approx(vt.MAX_STEP, rel=1e-12)
    assert job.values["stop"] == pytest.approx(9.4e-9 + 3 * 12.47e-9 / 0.6, rel=1e-12)
    halved = vt.final_job(cells.FIRST, kit.corner("ss"), "unused.sp", Fixture("vddio", "fall"), pilot, scale=0.5)
    assert halved.values["max_step"] == pytest.approx(vt.MAX_STEP / 2, rel=1e-12)
    assert halved.values["stop"] == job.values["stop"]


def test_a_slow_edge_is_held_to_the_ceiling_with_its_slack():
    # 12 ns from 20 % to 80 %: 200 ps from the fraction, 25 ps from the ceiling, 37.5 ps with the slack
    edge = Edge(3.0, 1.0, 2e-9, 5e-9, 14e-9)
    vt.check_step(numpy.array([0.0, 37.4e-12, 50e-12]), edge)
    with pytest.raises(vt.StepTooCoarse, match="25 ps"):
        vt.check_step(numpy.array([0.0, 37.6e-12, 50e-12]), edge)
