# ---------------------------------------------------------------------------
# test_vt.py: edge crossings, measurement and [Ramp]
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from abrix import vt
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
    ramp = vt.ramp(edges)

    assert ramp["dv_rise"] == pytest.approx(0.6 * 2.0, rel=1e-12)
    assert ramp["dt_rise"] == pytest.approx(0.2e-9, rel=1e-9)
    assert ramp["dv_fall"] == pytest.approx(0.6 * 2.3, rel=1e-12)
    assert ramp["dt_fall"] == pytest.approx(0.5e-9, rel=1e-9)


def test_ramp_without_edge_raises():
    with pytest.raises(KeyError):
        vt.ramp({Fixture("vssio", "rise"): Edge(0.0, 2.0, 1.1e-9, 1.2e-9, 1.3e-9)})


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
