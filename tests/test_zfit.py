# ---------------------------------------------------------------------------
# test_zfit.py: pad admittance and C_comp
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from abrix import zfit
from abrix.session import Result

RESISTANCE = 80.0
CAPACITANCE = 0.223e-12
FREQUENCY = 5e9


def admittance(resistance=RESISTANCE, capacitance=CAPACITANCE, frequency=FREQUENCY):
    return 1.0 / resistance + 2j * math.pi * frequency * capacitance


def ac_result(current_out_of_pad, frequency=FREQUENCY):
    return Result(vectors={"frequency": numpy.array([frequency + 0j]),
                           "i(vpad)":   numpy.array([current_out_of_pad])}, points=1)


# ---------------------------------------------------------------------------
# Parallel elements
# ---------------------------------------------------------------------------

def test_parallel_r_and_c():
    resistance, capacitance = zfit.parallel_elements(admittance(), 1.0, FREQUENCY)

    assert resistance == pytest.approx(RESISTANCE, rel=1e-9)
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-9)


def test_parallel_elements_scale_with_volts():
    resistance, capacitance = zfit.parallel_elements(0.5 * admittance(), 0.5, FREQUENCY)

    assert resistance == pytest.approx(RESISTANCE, rel=1e-9)
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-9)


def test_pure_capacitance_has_open_resistance():
    resistance, capacitance = zfit.parallel_elements(2j * math.pi * FREQUENCY * CAPACITANCE, 1.0, FREQUENCY)

    assert resistance == math.inf
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-9)


def test_zero_admittance_raises():
    with pytest.raises(ValueError, match="zero admittance"):
        zfit.parallel_elements(0j, 1.0, FREQUENCY)


# ---------------------------------------------------------------------------
# C_comp from an AC run
# ---------------------------------------------------------------------------

def test_pad_current_is_negated():
    assert zfit.pad_current(ac_result(-admittance())) == pytest.approx(admittance(), rel=1e-12)


def test_c_comp_positive_for_ngspice_sense():
    capacitance, resistance = zfit.c_comp(ac_result(-admittance()))

    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-9)
    assert resistance == pytest.approx(RESISTANCE, rel=1e-9)


def test_c_comp_uses_run_frequency():
    capacitance, _ = zfit.c_comp(ac_result(-admittance(frequency=10e6), frequency=10e6))

    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-9)


def test_negative_capacitance_raises():
    # the current of a swapped sense reads as -C
    with pytest.raises(ValueError, match="no capacitance"):
        zfit.c_comp(ac_result(admittance()))


def test_zero_current_raises():
    with pytest.raises(ValueError):
        zfit.c_comp(ac_result(0j))


def test_failed_run_raises():
    result = ac_result(-admittance())
    result.error = "singular matrix"

    with pytest.raises(ValueError, match="singular matrix"):
        zfit.c_comp(result)
