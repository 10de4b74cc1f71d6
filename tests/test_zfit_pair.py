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


# ---------------------------------------------------------------------------
# no series element, the common-mode element and the swept fit
# ---------------------------------------------------------------------------

import numpy

import pair_tables
from abrix.session import Result

RX_SERIES = ("L", 220.0, 9.8e-9)
RX_COMMON = (80.0, 0.223e-12)


def test_zero_i_diff_has_no_series_element_to_fit():
    with pytest.raises(zfit.FitError, match="zero"):
        zfit.series_element(0j, 1.0, FREQUENCY)


@pytest.mark.parametrize("share, kind", [(0.99 * zfit.OPEN_SHARE, "open"), (1.01 * zfit.OPEN_SHARE, "R")])
def test_open_share_just_either_side(share, kind):
    assert zfit.pair_series(complex(share * 0.02, 0.0), 0.02 + 0j, 1.0, FREQUENCY)[0] == kind


@pytest.mark.parametrize("imag", [0.0, 1e-3, -1e-3])
def test_negative_resistance_is_a_wrong_sense(imag):
    with pytest.raises(zfit.FitError, match="sense"):
        zfit.series_element(complex(-0.01, imag), 1.0, FREQUENCY)
    with pytest.raises(zfit.FitError, match="sense"):
        zfit.common_element(complex(-0.01, abs(imag) + 1e-4), 1.0, FREQUENCY)


def test_undriven_pair_raises():
    with pytest.raises(zfit.FitError, match="not driven"):
        zfit.pair_series(0j, 0j, 1.0, FREQUENCY)


def test_common_element_with_negative_c_raises():
    # an inductive common mode, or I_Comm of the wrong sense, is no parallel RC
    with pytest.raises(zfit.FitError, match="no parallel RC"):
        zfit.common_element(complex(1 / 80, -OMEGA * 0.223e-12), 1.0, FREQUENCY)


def test_swept_fit_recovers_rx_at_operating_point():
    frequencies = pair_tables.sweep(FREQUENCY)
    found = zfit.fit_sweep(frequencies, *pair_tables.currents(RX_SERIES, RX_COMMON, frequencies), FREQUENCY)
    assert found.series[0] == "L"
    assert found.series[1] == pytest.approx(220, rel=1e-9) and found.series[2] == pytest.approx(9.8e-9, rel=1e-9)
    assert found.common[1] == pytest.approx(80, rel=1e-9) and found.common[2] == pytest.approx(0.223e-12, rel=1e-9)


def test_swept_fit_is_taken_at_the_operating_point_not_the_ends():
    # a frequency-dependent network: a series R then C of 1 kohm and 1 pF looks different at each point
    frequencies = pair_tables.sweep(FREQUENCY)
    omega = 2 * math.pi * frequencies
    y_series = 1 / (1e3 + 1 / (1j * omega * 1e-12))
    y_common = 1 / 80 + 1j * omega * 0.223e-12
    i_ac, i_dc = -(y_series + y_common), y_series
    found = zfit.fit_sweep(frequencies, i_ac, i_dc, FREQUENCY)
    at = 1 / (1e3 + 1 / (1j * OMEGA * 1e-12))
    assert found.series[1] == pytest.approx(1 / at.real, rel=1e-9)
    assert found.series[2] == pytest.approx(at.imag / OMEGA, rel=1e-9)


@pytest.mark.parametrize("factor, fits", [(1 + 0.5 * zfit.FREQUENCY_MATCH, True), (1 + 2 * zfit.FREQUENCY_MATCH, False)])
def test_operating_frequency_match_just_either_side(factor, fits):
    frequencies = pair_tables.sweep(FREQUENCY) * factor
    currents = pair_tables.currents(RX_SERIES, RX_COMMON, frequencies)
    if fits:
        assert zfit.fit_sweep(frequencies, *currents, FREQUENCY).series[0] == "L"
    else:
        with pytest.raises(zfit.FitError, match="no point at the operating frequency"):
            zfit.fit_sweep(frequencies, *currents, FREQUENCY)


@pytest.mark.parametrize("garble", ["short", "nan", "empty"])
def test_garbled_sweep_raises(garble):
    frequencies = pair_tables.sweep(FREQUENCY)
    i_ac, i_dc = pair_tables.currents(RX_SERIES, RX_COMMON, frequencies)
    if garble == "short":
        i_dc = i_dc[:-1]
    elif garble == "nan":
        i_ac = i_ac.copy()
        i_ac[3] = numpy.nan
    else:
        frequencies, i_ac, i_dc = [], [], []
    with pytest.raises(zfit.FitError):
        zfit.fit_sweep(frequencies, i_ac, i_dc, FREQUENCY)


def test_swapped_source_currents_raise():
    # i(vac) and i(vdc) read in each other's place give a series element of negative R
    frequencies = pair_tables.sweep(FREQUENCY)
    i_ac, i_dc = pair_tables.currents(RX_SERIES, RX_COMMON, frequencies)
    with pytest.raises(zfit.FitError):
        zfit.fit_sweep(frequencies, i_dc, i_ac, FREQUENCY)


def result(frequencies, i_ac, i_dc, error=""):
    return Result(vectors={"frequency": frequencies + 0j, "i(vac)": i_ac, "i(vdc)": i_dc}, error=error)


def test_failed_or_incomplete_run_raises():
    frequencies = pair_tables.sweep(FREQUENCY)
    i_ac, i_dc = pair_tables.currents(RX_SERIES, RX_COMMON, frequencies)
    with pytest.raises(zfit.FitError, match="singular"):
        zfit.fit(result(frequencies, i_ac, i_dc, "singular matrix"), FREQUENCY)
    incomplete = result(frequencies, i_ac, i_dc)
    del incomplete.vectors["i(vdc)"]
    with pytest.raises(zfit.FitError, match="no vector i\\(vdc\\)"):
        zfit.fit(incomplete, FREQUENCY)


# ---------------------------------------------------------------------------
# differential impedance: by hand at one point
# ---------------------------------------------------------------------------

def test_differential_impedance_of_models_by_hand():
    # Z_series 100 ohm, Z_comm 1 kohm || 1 pF at 50 MHz, by hand: Y_comm = 1e-3 + j 3.1416e-4 S,
    # |Y_comm|^2 = 1.0987e-6, 2 Z_comm = 2 (1e-3 - j 3.1416e-4) / 1.0987e-6 = 1820.3 - j 571.9 ohm;
    # Y_dd = 0.01 + 1 / (2 Z_comm) = 0.0105000 + j 1.5709e-4 S, so Z_dd = 95.22 - j 1.424 ohm
    frequency = 50e6
    true = zfit.true_differential(("R", 100.0), ("C", 1e3, 1e-12), frequency)
    assert true.real == pytest.approx(95.22, abs=0.01)
    assert true.imag == pytest.approx(-1.424, abs=0.01)
    # the single-ended model: Y_se = 0.01 + 1e-3 + j 3.1416e-4 S, |Y_se|^2 = 1.21099e-4, so
    # 2 / Y_se = 2 (0.011 - j 3.1416e-4) / 1.21099e-4 = 181.67 - j 5.188 ohm, and
    # 1 / (2 Y_se) = 45.42 - j 1.297 ohm against Z_comm / 2 = 455.08 - j 142.97 ohm
    y_single = zfit.single_ended_admittance(("R", 100.0), ("C", 1e3, 1e-12), frequency)
    pseudo = zfit.pseudo_differential(y_single)
    assert pseudo.real == pytest.approx(181.67, abs=0.01)
    assert pseudo.imag == pytest.approx(-5.188, abs=0.001)
    common = zfit.pseudo_common(y_single)
    assert common.real == pytest.approx(45.42, abs=0.01)
    assert common.imag == pytest.approx(-1.297, abs=0.001)
    true_common = zfit.true_common(("C", 1e3, 1e-12), frequency)
    assert true_common.real == pytest.approx(455.08, abs=0.01)
    assert true_common.imag == pytest.approx(-142.97, abs=0.01)


def test_open_series_leaves_twice_the_common_mode():
    y_single = zfit.single_ended_admittance(("open",), ("C", 1e3, 1e-12), 50e6)
    assert zfit.true_differential(("open",), ("C", 1e3, 1e-12), 50e6) == pytest.approx(zfit.pseudo_differential(y_single))
    assert zfit.true_common(("C", 1e3, 1e-12), 50e6) == pytest.approx(zfit.pseudo_common(y_single))


def test_common_mode_run_read_as_current_into_both_pads():
    # both pads at 1 V in phase, each 1 mA into the pad: 500 ohm; zero current raises
    frequencies = numpy.array([50e6])
    both = result(frequencies, numpy.array([-1e-3 + 0j]), numpy.array([-1e-3 + 0j]))
    assert zfit.common_impedance(both, 50e6) == pytest.approx(500.0)
    with pytest.raises(zfit.FitError):
        zfit.common_impedance(result(frequencies, numpy.array([1e-3 + 0j]), numpy.array([-1e-3 + 0j])), 50e6)
    with pytest.raises(zfit.FitError, match="no point"):
        zfit.common_impedance(both, 10e6)


def test_differential_run_read_as_current_into_pad_p():
    # +1/2 on P and -1/2 on N across 100 ohm: 10 mA leaves the V_AC source's positive node into pad P
    frequencies = numpy.array([50e6])
    driven = result(frequencies, numpy.array([-0.01 + 0j]), numpy.array([0.01 + 0j]))
    assert zfit.differential_impedance(driven, 50e6) == pytest.approx(100.0)
    with pytest.raises(zfit.FitError):
        zfit.differential_impedance(result(frequencies, numpy.array([0j]), numpy.array([0j])), 50e6)


@pytest.mark.parametrize("found, expected, error", [(101.0, 100.0, 1.0), (100.0, 101.0, 0.990099), (99 + 14.1j, 100.0, 14.135)])
def test_error_in_both_orders(found, expected, error):
    assert zfit.error_pct(found, expected) == pytest.approx(error, rel=1e-4)


def test_error_against_zero_raises():
    with pytest.raises(zfit.FitError):
        zfit.error_pct(1.0, 0.0)


# ---------------------------------------------------------------------------
# synthetic networks: what is recovered and the sign rule
# ---------------------------------------------------------------------------

NETWORK = {network.name: network for network in zfit.NETWORKS}


def fitted(series, common, frequency=zfit.SYNTHETIC_FREQUENCY):
    frequencies = pair_tables.sweep(frequency)
    return zfit.fit_sweep(frequencies, *pair_tables.currents(series, common, frequencies), frequency)


def test_rx_recovered_with_the_row_names():
    errors, rule = zfit.recovered(NETWORK["rx"], fitted(RX_SERIES, RX_COMMON))
    assert sorted(errors) == ["rx_comm_c", "rx_comm_r", "rx_series_l", "rx_series_r"]
    assert max(errors.values()) < 1e-6 and rule


def test_rx_given_c_breaks_the_sign_rule_and_leaves_l_unmeasured():
    errors, rule = zfit.recovered(NETWORK["rx"], fitted(("C", 220.0, 0.5e-12), RX_COMMON))
    assert not rule and "rx_series_l" not in errors


def test_cap_given_l_breaks_the_sign_rule():
    errors, rule = zfit.recovered(NETWORK["cap"], fitted(("L", 150.0, 9.8e-9), (50.0, 0.5e-12)))
    assert not rule and "cap_series_c" not in errors and "cap_series_r" in errors


def test_tx_needs_no_series_element():
    assert zfit.recovered(NETWORK["tx"], fitted(None, (50.0, 0.5e-12)))[1]
    assert not zfit.recovered(NETWORK["tx"], fitted(("R", 1e3, 0.0), (50.0, 0.5e-12)))[1]


def test_recovered_error_just_past_one_percent():
    errors, _ = zfit.recovered(NETWORK["rx"], fitted(("L", 220.0 * 1.0101, 9.8e-9), RX_COMMON))
    assert 1.0 < errors["rx_series_r"] < 1.02


def test_network_lines_place_each_element():
    lines = "\n".join(zfit.network_lines(NETWORK["rx"]))
    assert "rseries  padp padn 220" in lines and "lseries  padp lmid 9.8e-09" in lines
    assert "rcomm_n  padn 0 80" in lines and "ccomm_p  padp 0 2.23e-13" in lines
    assert "series" not in "\n".join(zfit.network_lines(NETWORK["tx"])).replace("synthetic", "")


def test_deck_sweeps_a_decade_either_side_of_the_operating_point():
    text = zfit.deck(["* nothing"], "test", 50e6, 1.65, "differential")
    assert "ac dec 20 5000000 500000000" in text
    assert "alter @vdc[acphase] = 180" in text and "alter @vac[acmag] = 0.5" in text
    assert "dc 1.65" in text


def test_element_records_round_trip_and_refuse_garble():
    for element in (("open",), ("R", 100.0), ("L", 220.0, 9.8e-9), ("C", 150.0, 0.5e-12)):
        assert zfit.element_from_record(zfit.element_record(element), "test") == element
    for garbled in ({}, {"kind": "L", "r": 1.0}, {"kind": "X", "r": 1.0}, {"kind": "R", "r": "many"}):
        with pytest.raises(zfit.FitError):
            zfit.element_from_record(garbled, "test")
