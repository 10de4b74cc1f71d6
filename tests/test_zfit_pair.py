# ---------------------------------------------------------------------------
# test_zfit_pair.py: true-differential currents and sign rule
# ---------------------------------------------------------------------------

import math

import pytest

from abrix import zfit

FREQUENCY = 5e9
OMEGA = 2 * math.pi * FREQUENCY


def test_comm_current_is_into_pad_p_less_diff():
    # Rx common mode, 80 ohm || 0.223 pF, seen on pad P alone
    admittance = 1 / 80 + 1j * OMEGA * 0.223e-12
    i_diff, i_comm = zfit.pair_currents(i_ac=-(admittance + 0.01), i_dc=0.01)
    assert i_diff == 0.01
    assert i_comm == pytest.approx(admittance)
    resistance, capacitance = zfit.parallel_elements(i_comm, 1.0, FREQUENCY)
    assert resistance == pytest.approx(80, rel=1e-9)
    assert capacitance == pytest.approx(0.223e-12, rel=1e-9)


def test_wrong_comm_sign_gives_other_elements():
    # i(V_AC) - i(V_DC) is the sign error of the first plan
    admittance = 1 / 80 + 1j * OMEGA * 0.223e-12
    i_ac, i_dc = -(admittance + 0.01), 0.01
    wrong = complex(i_ac) - i_dc
    resistance, capacitance = zfit.parallel_elements(wrong, 1.0, FREQUENCY)
    assert abs(resistance - 80) > 1 and abs(capacitance - 0.223e-12) > 1e-14


def test_inductive_series_picks_l():
    # 220 ohm || 9.8 nH
    admittance = 1 / 220 + 1 / (1j * OMEGA * 9.8e-9)
    element = zfit.series_element(admittance, 1.0, FREQUENCY)
    assert element[0] == "L"
    assert element[1] == pytest.approx(220, rel=1e-9)
    assert element[2] == pytest.approx(9.8e-9, rel=1e-9)


def test_capacitive_series_picks_c():
    admittance = 1 / 150 + 1j * OMEGA * 0.5e-12
    element = zfit.series_element(admittance, 1.0, FREQUENCY)
    assert element[0] == "C"
    assert element[2] == pytest.approx(0.5e-12, rel=1e-9)


def test_zero_reactance_is_resistor_alone():
    assert zfit.series_element(complex(0.01, 0.0), 1.0, FREQUENCY) == ("R", 100.0)


@pytest.mark.parametrize("sign, kind", [(1, "C"), (-1, "L")])
def test_reactance_floor_both_signs(sign, kind):
    real = 0.01
    just_under = complex(real, sign * 0.99e-4 * real)
    just_over = complex(real, sign * 1.01e-4 * real)
    assert zfit.series_element(just_under, 1.0, FREQUENCY)[0] == "R"
    assert zfit.series_element(just_over, 1.0, FREQUENCY)[0] == kind
