# ---------------------------------------------------------------------------
# test_report.py: turning points of the sampled driver tables
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix import report

VOLTAGE = numpy.round(numpy.arange(-1.2, -0.2 + 1e-9, 0.01), 6)


def test_dip_between_two_turns():
    # falls to -0.8 V, rises to -0.66 V, falls again
    current = numpy.interp(VOLTAGE, [-1.2, -0.8, -0.66, -0.2], [-50e-3, -54e-3, -57e-3, -20e-3])
    current = numpy.where(VOLTAGE <= -0.8, -50e-3 - 4e-3 * (VOLTAGE + 1.2) / 0.4, current)
    current = numpy.where((VOLTAGE > -0.8) & (VOLTAGE <= -0.66), -54e-3 - 3e-3 * (VOLTAGE + 0.8) / 0.14, current)
    current = numpy.where(VOLTAGE > -0.66, -57e-3 + 37e-3 * (VOLTAGE + 0.66) / 0.46, current)
    # decreasing, then decreasing faster is no turn; only the change of sign at -0.66 V is
    found = report.turning_points(VOLTAGE, current)

    assert [round(volts, 2) for volts, _ in found] == [-0.66]
    assert found[0][1] == pytest.approx(-57e-3, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_both_senses_found(sign):
    # a peak, then a trough, in either sense
    current = sign * numpy.interp(VOLTAGE, [-1.2, -0.9, -0.5, -0.2], [0.0, 3e-3, -2e-3, 1e-3])
    found = report.turning_points(VOLTAGE, current)

    assert [round(volts, 2) for volts, _ in found] == [-0.9, -0.5]
    assert [amps for _, amps in found] == pytest.approx([sign * 3e-3, sign * -2e-3], rel=1e-9)


def test_monotonic_table_has_no_turn():
    assert report.turning_points(VOLTAGE, 1e-3 * VOLTAGE ** 3) == []


@pytest.mark.parametrize("wiggle, turns", [(0.9e-6, 0), (1.1e-6, 1)])
def test_steps_inside_the_dead_band_are_flat(wiggle, turns):
    # a rise, then a flat stretch with one sample lifted by just under or just over the dead band;
    # the lift continues the rise, and only the step back down turns
    current = numpy.where(VOLTAGE < -0.7, 1e-3 * (VOLTAGE + 0.7), 0.0)
    current[numpy.argmin(abs(VOLTAGE + 0.5))] += wiggle

    assert len(report.turning_points(VOLTAGE, current)) == turns


def test_turns_outside_the_span_ignored():
    voltage = numpy.round(numpy.arange(-2.0, 0.0 + 1e-9, 0.01), 6)
    current = numpy.interp(voltage, [-2.0, -1.5, 0.0], [0.0, 1e-3, 0.0])

    assert report.turning_points(voltage, current) == []


@pytest.mark.parametrize("wiggle, turns", [(40e-6, 0), (50e-6, 1)])
def test_steps_within_reltol_of_a_large_current_are_flat(wiggle, turns):
    # a flat stretch at -45 mA, as [Pulldown] is at ss near -1 V: ngspice's reltol of 1e-3 allows
    # 45 uA there; the 10 uA steps of the slope before it are flat too, so only the dip turns
    current = numpy.where(VOLTAGE < -0.7, -45e-3 + 1e-3 * (VOLTAGE + 0.7), -45e-3)
    current[numpy.argmin(abs(VOLTAGE + 0.5))] -= wiggle
    found = report.turning_points(VOLTAGE, current)

    assert len(found) == turns
    assert all(round(volts, 2) == -0.5 for volts, _ in found)


def test_turn_on_a_flat_top_is_its_extreme_sample():
    # a peak whose last rising steps and first falling steps sit inside the band
    current = 30e-3 - 1e-2 * (VOLTAGE + 0.81) ** 2
    found = report.turning_points(VOLTAGE, current)

    assert [round(volts, 2) for volts, _ in found] == [-0.81]
