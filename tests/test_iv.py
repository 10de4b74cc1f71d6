# ---------------------------------------------------------------------------
# test_iv.py: I-V sweep plan and tables
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix import iv, kit
from abrix.session import Result

CORNERS = list(kit.CORNERS.values())


# Currents into the pad, made up so that no two sweeps agree anywhere
def enabled_low(volts):
    return 0.02 * volts + 1e-3 * volts ** 3 + 1e-5


def enabled_high(volts):
    return -0.03 * (4.0 - volts) + 2e-3 * volts ** 2 - 2e-5


def disabled(volts):
    return 1e-4 * volts ** 3 + 1e-5 * volts + 3e-6


def staircase_result(pad, current_into_pad):
    _, times = iv.staircase(pad)
    time = numpy.concatenate([[0.0], times])
    into = current_into_pad(numpy.concatenate([[pad[0]], pad]))
    return Result(vectors={"time": time, "i(vpad)": -into, "v(pad)": numpy.concatenate([[pad[0]], pad])},
                  points=len(time))


def synthetic_results(corner, voltages):
    shapes = {"enabled_low": enabled_low, "enabled_high": enabled_high, "disabled": disabled}
    return [staircase_result(sweep.pad, shapes[sweep.name]) for sweep in iv.sweeps(corner, voltages)]


def row(voltages, volts):
    found = numpy.nonzero(numpy.isclose(voltages, volts, rtol=0, atol=1e-9))[0]
    assert len(found) == 1
    return found[0]


# ---------------------------------------------------------------------------
# Table voltages
# ---------------------------------------------------------------------------

def test_row_count_within_ibis_limit():
    assert len(iv.table_voltages()) <= iv.MAX_ROWS


def test_table_span():
    voltages = iv.table_voltages()

    assert voltages[0] == -5.5
    assert voltages[-1] == 11.0


def test_table_ascending_without_duplicates():
    assert numpy.all(numpy.diff(iv.table_voltages()) > 1e-3)


@pytest.mark.parametrize("rail", [0.0, 3.0, 3.3, 5.5])
def test_dense_within_1v_of_rail(rail):
    voltages = iv.table_voltages()
    near = voltages[(voltages >= rail - 1.0 - 1e-9) & (voltages <= rail + 1.0 + 1e-9)]

    assert near[0] == pytest.approx(rail - 1.0, abs=1e-9)
    assert near[-1] == pytest.approx(rail + 1.0, abs=1e-9)
    assert numpy.max(numpy.diff(near)) <= 0.1 + 1e-9


# ---------------------------------------------------------------------------
# Sweep plan
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_enabled_high_at_vddio_less_table(corner):
    voltages = iv.table_voltages()
    plan = {sweep.name: sweep for sweep in iv.sweeps(corner, voltages)}

    numpy.testing.assert_allclose(plan["enabled_high"].pad, numpy.sort(corner.vddio - voltages), rtol=0, atol=1e-9)
    assert (plan["enabled_high"].oe_n, plan["enabled_high"].out) == (0.0, corner.vccd)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_every_pullup_row_simulated(corner):
    voltages = iv.table_voltages()
    plan = {sweep.name: sweep for sweep in iv.sweeps(corner, voltages)}

    # the end rows of [Pullup] sit at VDDIO + 5.5 V and VDDIO - 11 V, off the [Pulldown] rows
    for volts in corner.vddio - voltages:
        row(plan["enabled_high"].pad, volts)
        row(plan["disabled"].pad, volts)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_disabled_sweep_covers_table(corner):
    voltages = iv.table_voltages()
    plan = {sweep.name: sweep for sweep in iv.sweeps(corner, voltages)}

    for volts in voltages:
        row(plan["disabled"].pad, volts)
    assert plan["disabled"].oe_n == corner.vccd
    assert numpy.all(numpy.diff(plan["disabled"].pad) > 0)


# ---------------------------------------------------------------------------
# Currents at the staircase
# ---------------------------------------------------------------------------

def test_currents_interpolate_off_grid():
    pad = numpy.array([0.0, 1.0, 2.0])
    # samples fall between the staircase times 10, 20 and 30 ms, and 30 ms is in the last interval
    # a synthetic pad trace, linear through the staircase breakpoints
    result = Result(vectors={"time":    numpy.array([0.0, 0.005, 0.015, 0.025, 0.035]),
                             "i(vpad)": numpy.array([1e-3, 2e-3, 4e-3, 8e-3, 16e-3]),
                             "v(pad)":  numpy.array([-1.0, -0.5, 0.5, 1.5, 2.5])})

    numpy.testing.assert_allclose(iv.currents(result, pad), [-3e-3, -6e-3, -12e-3], rtol=1e-12)


def test_current_into_pad_is_negated():
    pad = numpy.array([0.5, 1.5])
    result = Result(vectors={"time": numpy.array([0.0, 0.01, 0.02]), "i(vpad)": numpy.array([2.5e-3, 2.5e-3, 2.5e-3]),
                             "v(pad)": numpy.array([0.5, 0.5, 1.5])})

    numpy.testing.assert_allclose(iv.currents(result, pad), [-2.5e-3, -2.5e-3], rtol=1e-12)


def test_pad_off_the_staircase_raises():
    # a staircase cut short holds its last voltage, as a truncated PWL did
    pad = numpy.array([0.0, 1.0, 2.0])
    result = Result(vectors={"time": numpy.array([0.0, 0.01, 0.02, 0.03]), "i(vpad)": numpy.zeros(4),
                             "v(pad)": numpy.array([0.0, 0.0, 1.0, 1.0])})

    with pytest.raises(ValueError, match="staircase holds 2 V"):
        iv.currents(result, pad)


def test_pad_just_within_a_microvolt_passes():
    pad = numpy.array([0.0, 1.0])
    result = Result(vectors={"time": numpy.array([0.0, 0.01, 0.02]), "i(vpad)": numpy.zeros(3),
                             "v(pad)": numpy.array([0.0, 0.0, 1.0 + 0.9e-6])})
    iv.currents(result, pad)
    result.vectors["v(pad)"][-1] = 1.0 + 1.1e-6
    with pytest.raises(ValueError):
        iv.currents(result, pad)


def test_sweep_ending_early_raises():
    pad = numpy.array([0.0, 1.0, 2.0])
    result = Result(vectors={"time": numpy.array([0.0, 0.015, 0.0299]), "i(vpad)": numpy.array([1.0, 2.0, 3.0])})

    with pytest.raises(ValueError, match="before its last voltage"):
        iv.currents(result, pad)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_pulldown_less_disabled(corner):
    voltages = iv.table_voltages()
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))

    numpy.testing.assert_allclose(tables["pulldown"], enabled_low(voltages) - disabled(voltages), rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_pullup_at_vddio_less_table(corner):
    voltages = iv.table_voltages()
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))
    pad = corner.vddio - voltages

    numpy.testing.assert_allclose(tables["pullup"], enabled_high(pad) - disabled(pad), rtol=1e-9, atol=1e-15)


def test_pullup_hand_point():
    corner = kit.corner("tt")
    voltages = iv.table_voltages()
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))

    # table row 1.0 V is pad 2.3 V: -0.03 * 1.7 + 2e-3 * 2.3^2 - 2e-5, less 1e-4 * 2.3^3 + 2.3e-5 + 3e-6
    expected = (-0.051 + 0.01058 - 2e-5) - (1.2167e-3 + 2.3e-5 + 3e-6)
    assert tables["pullup"][row(voltages, 1.0)] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_clamps_sum_to_disabled(corner):
    voltages = iv.table_voltages()
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))
    shared = [volts for volts in voltages if numpy.any(numpy.isclose(voltages, corner.vddio - volts, rtol=0, atol=1e-9))]

    # the [POWER Clamp] row of pad voltage V sits at VDDIO - V
    assert len(shared) > 20
    for volts in shared:
        total = tables["gnd_clamp"][row(voltages, volts)] + tables["power_clamp"][row(voltages, corner.vddio - volts)]
        assert total == pytest.approx(disabled(volts), rel=1e-9, abs=1e-15)


def test_failed_sweep_raises():
    corner = kit.corner("tt")
    voltages = iv.table_voltages()
    results = synthetic_results(corner, voltages)
    results[1].error = "timestep too small"

    with pytest.raises(ValueError, match="enabled_high"):
        iv.tables(corner, voltages, results)


def test_missing_sweep_raises():
    corner = kit.corner("tt")
    voltages = iv.table_voltages()

    with pytest.raises((KeyError, ValueError)):
        iv.tables(corner, voltages, synthetic_results(corner, voltages)[:2])


def test_short_sweep_raises_in_tables():
    corner = kit.corner("tt")
    voltages = iv.table_voltages()
    results = synthetic_results(corner, voltages)
    for name in ("time", "i(vpad)"):
        results[2].vectors[name] = results[2].vectors[name][:-1]

    with pytest.raises(ValueError, match="before its last voltage"):
        iv.tables(corner, voltages, results)
