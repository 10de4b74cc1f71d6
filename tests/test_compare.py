# ---------------------------------------------------------------------------
# test_compare.py: hand calculations behind the written figures
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from abrix import cells, compare
from abrix.compare import Check

VDDIO = 3.3
PULLUP_OHMS = 25.0
PULLDOWN_OHMS = 10.0
VOLTAGES = numpy.linspace(-6.0, 12.0, 37)


def table(current):
    return VOLTAGES, {"typ": current}


def resistive_model(pullup_ohms=PULLUP_OHMS, pulldown_ohms=PULLDOWN_OHMS):
    """IBIS tables of ideal resistors, current into the pad; [Pullup] voltage is VDDIO less the pad."""
    zero = numpy.zeros_like(VOLTAGES)
    return {"pullup":      table(-VOLTAGES / pullup_ohms),
            "pulldown":    table(VOLTAGES / pulldown_ohms),
            "gnd_clamp":   table(zero),
            "power_clamp": table(zero)}


# ---------------------------------------------------------------------------
# Table interpolation
# ---------------------------------------------------------------------------

STEPPED = (numpy.array([-1.0, 0.0, 1.5, 4.0]), {"typ": numpy.array([3.0, -2.0, 7.0, 1.0])})


def test_interp_off_grid():
    assert compare._interp(STEPPED, "typ", 0.5) == pytest.approx(1.0, rel=1e-12)


def test_interp_last_interval():
    assert compare._interp(STEPPED, "typ", 3.0) == pytest.approx(3.4, rel=1e-12)


def test_interp_at_end_rows():
    assert compare._interp(STEPPED, "typ", -1.0) == 3.0
    assert compare._interp(STEPPED, "typ", 4.0) == 1.0


@pytest.mark.parametrize("volts", [-1.01, 4.01])
def test_interp_outside_table_raises(volts):
    with pytest.raises(ValueError, match="outside the table"):
        compare._interp(STEPPED, "typ", volts)


# ---------------------------------------------------------------------------
# Load line and [Ramp] dV
# ---------------------------------------------------------------------------

def test_high_into_load_to_ground():
    level = compare.load_line_level(resistive_model(), "typ", VDDIO, "high", 0.0)

    assert level == pytest.approx(VDDIO * 50 / 75, abs=1e-8)


def test_low_into_load_to_vddio():
    level = compare.load_line_level(resistive_model(), "typ", VDDIO, "low", VDDIO)

    assert level == pytest.approx(VDDIO * 10 / 60, abs=1e-8)


def test_pad_current_sums_clamps():
    model = resistive_model()
    model["gnd_clamp"] = table(numpy.where(VOLTAGES < 0, VOLTAGES / 2.0, 0.0))
    model["power_clamp"] = table(numpy.where(VOLTAGES < 0, VOLTAGES / 4.0, 0.0))

    # pad at 3.8 V: pulldown 0.38 A, power clamp at -0.5 V gives -0.125 A, ground clamp off
    assert compare.pad_current(model, "typ", VDDIO, 3.8, "low") == pytest.approx(0.38 - 0.125, rel=1e-12)


def test_ramp_dv_by_hand():
    rise, fall = compare.ramp_dv_by_hand(resistive_model(), "typ", VDDIO, cells.FIRST.mode)

    # rising into 50 ohm to VSSIO swings 0 to 2.2 V, falling into 50 ohm to VDDIO swings 3.3 V to 0.55 V
    assert rise == pytest.approx(0.6 * 2.2, abs=1e-8)
    assert fall == pytest.approx(0.6 * 2.75, abs=1e-8)


def test_open_drain_ramp_dv_is_both_edges_into_vddio():
    # the release edge rises to the clamps' level, the pulldown edge falls to its load line
    model = resistive_model()
    model["pullup"] = None
    rise, fall = compare.ramp_dv_by_hand(model, "typ", VDDIO, cells.Configuration(cells.GPIOV2, "100", 0).mode)
    low = compare.load_line_level(model, "typ", VDDIO, "low", VDDIO)
    high = compare.load_line_level(model, "typ", VDDIO, "high", VDDIO)

    assert rise == pytest.approx(fall) == pytest.approx(0.6 * (high - low), abs=1e-9)
    assert high == pytest.approx(VDDIO, abs=1e-3)


def test_ramp_dv_follows_own_driver():
    rise, fall = compare.ramp_dv_by_hand(resistive_model(pullup_ohms=PULLDOWN_OHMS, pulldown_ohms=PULLUP_OHMS),
                                         "typ", VDDIO, cells.FIRST.mode)

    assert rise == pytest.approx(0.6 * 2.75, abs=1e-8)
    assert fall == pytest.approx(0.6 * 2.2, abs=1e-8)


# ---------------------------------------------------------------------------
# Check bounds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("written, passed", [(101.99, True), (102.01, False), (98.01, True), (97.99, False)])
def test_check_at_tolerance(written, passed):
    assert Check("C_comp", written, 100.0, "hand").passed is passed


@pytest.mark.parametrize("written, passed", [(-3.089, True), (-3.091, False), (-2.911, True), (-2.909, False)])
def test_check_own_tolerance(written, passed):
    assert Check("C_comp", written, -3.0, "hand", tolerance_pct=3.0).passed is passed


def test_check_error_pct():
    assert Check("[Ramp] dV_r", 1.05, 1.0, "hand").error_pct == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("written, reference", [(0.0, 0.0), (1.0, 0.0), (1.0, math.nan), (math.nan, 1.0),
                                                (1.0, math.inf)])
def test_check_without_reference_fails(written, reference):
    check = Check("C_comp", written, reference, "hand")

    assert check.error_pct == math.inf
    assert not check.passed


@pytest.mark.parametrize("start, end, expected", [(0.0, 3.0, 1.5e-9), (3.0, 0.0, 1.5e-9), (0.5, 2.5, 1.5e-9)])
def test_waveform_t50_by_hand(start, end, expected):
    # a straight edge from 1 ns to 2 ns, held after: halfway is at 1.5 ns either way
    time = numpy.array([0.0, 1e-9, 2e-9, 5e-9])
    volts = numpy.array([start, start, end, end])
    assert compare.waveform_t50(time, volts) == pytest.approx(expected, rel=1e-12)


def test_waveform_t50_of_a_flat_table_fails():
    with pytest.raises(ValueError):
        compare.waveform_t50(numpy.array([0.0, 1e-9]), numpy.array([1.0, 1.0]))
