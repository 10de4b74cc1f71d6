# ---------------------------------------------------------------------------
# test_compare.py: hand calculations behind the written figures
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from abrix import cells, compare, ibis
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


def stepped(volts):
    """The released pad's current where [GND Clamp] is STEPPED and [POWER Clamp] carries nothing."""
    model = {"gnd_clamp": STEPPED, "power_clamp": table(numpy.zeros_like(VOLTAGES)), "pullup": None, "pulldown": None}
    return ibis.record_current(model, "typ", VDDIO, volts, "off")


def test_interp_off_grid():
    assert stepped(0.5) == pytest.approx(1.0, rel=1e-12)


def test_interp_last_interval():
    assert stepped(3.0) == pytest.approx(3.4, rel=1e-12)


def test_interp_at_end_rows():
    assert stepped(-1.0) == 3.0
    assert stepped(4.0) == 1.0


@pytest.mark.parametrize("volts", [-1.01, 4.01])
def test_interp_outside_table_raises(volts):
    with pytest.raises(ValueError, match="outside the tables' span"):
        stepped(volts)


def test_driving_must_be_low_high_or_off():
    with pytest.raises(ValueError, match="driving must be"):
        ibis.record_current(resistive_model(), "typ", VDDIO, 1.0, "weak")


# ---------------------------------------------------------------------------
# Load line and [Ramp] dV
# ---------------------------------------------------------------------------

def test_high_into_load_to_ground():
    level = ibis.record_level(resistive_model(), "typ", VDDIO, "high", 0.0)

    assert level == pytest.approx(VDDIO * 50 / 75, abs=1e-8)


def test_low_into_load_to_vddio():
    level = ibis.record_level(resistive_model(), "typ", VDDIO, "low", VDDIO)

    assert level == pytest.approx(VDDIO * 10 / 60, abs=1e-8)


def test_pad_current_sums_clamps():
    model = resistive_model()
    model["gnd_clamp"] = table(numpy.where(VOLTAGES < 0, VOLTAGES / 2.0, 0.0))
    model["power_clamp"] = table(numpy.where(VOLTAGES < 0, VOLTAGES / 4.0, 0.0))

    # pad at 3.8 V: pulldown 0.38 A, power clamp at -0.5 V gives -0.125 A, ground clamp off
    assert ibis.record_current(model, "typ", VDDIO, 3.8, "low") == pytest.approx(0.38 - 0.125, rel=1e-12)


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
    low = ibis.record_level(model, "typ", VDDIO, "low", VDDIO)
    high = ibis.record_level(model, "typ", VDDIO, "high", VDDIO)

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


# ---------------------------------------------------------------------------
# C_comp by a slow ramp in each receiver state
# ---------------------------------------------------------------------------

from abrix import kit, zfit  # noqa: E402
from abrix.session import Result  # noqa: E402

TT = kit.corner("tt")


@pytest.mark.parametrize("state", ["low", "high"])
def test_ramp_comes_from_the_state_s_own_rail(state):
    job, slope, at_time = compare.c_comp_ramp_job(cells.FIRST, TT, "netlist.sp", state)
    values = [float(word) for word in job.values["pwl"].split()]
    times, volts = values[0::2], values[1::2]
    assert volts[0] == (0.0 if state == "low" else TT.vddio)
    # the slow part crosses mid-rail at at_time, moving away from the state's own rail
    assert numpy.interp(at_time, times, volts) == pytest.approx(TT.vddio / 2)
    assert slope == (compare.RAMP_SLOPE if state == "low" else -compare.RAMP_SLOPE)
    assert (volts[-1] - volts[-2]) / (times[-1] - times[-2]) == pytest.approx(slope)


def ramp_result(state, capacitance=0.6e-12, in_level=None):
    time = numpy.linspace(0.0, 40e-9, 41)
    slope = compare.RAMP_SLOPE if state == "low" else -compare.RAMP_SLOPE
    # ngspice's branch current of the PAD source flows out of the pad: -C dV/dt
    level = (0.0 if state == "low" else 1.0) if in_level is None else in_level
    return Result(vectors={"time": time, "vpad#branch": numpy.full(41, -capacitance * slope),
                           "open_in": numpy.full(41, level * TT.vccd), "open_in_h": numpy.full(41, level * TT.vddio)}), slope


@pytest.mark.parametrize("state", ["low", "high"])
def test_c_comp_from_a_ramp_by_hand(state):
    result, slope = ramp_result(state, 0.6e-12)
    assert compare.c_comp_from_ramp(result, slope, 20e-9, state, TT) == pytest.approx(0.6e-12, abs=0)


def network_current(pwl, time, c_pad, c_branch, tau):
    """Current into a pad of c_pad beside a series RC branch (c_branch, time constant tau) driven
    by a PWL source: the branch's response to each change of slope, summed."""
    values = [float(word) for word in pwl.split()]
    corners, volts = numpy.array(values[0::2]), numpy.array(values[1::2])
    slopes = numpy.diff(volts) / numpy.diff(corners)
    changes = numpy.diff(numpy.concatenate(([0.0], slopes)))
    segment = numpy.clip(numpy.searchsorted(corners, time, side="right") - 1, 0, len(slopes) - 1)
    current = c_pad * slopes[segment]
    for at, change in zip(corners[:-1], changes):
        after = time > at
        current[after] += c_branch * change * (1 - numpy.exp(-(time[after] - at) / tau))
    return current


@pytest.mark.parametrize("state", ["low", "high"])
def test_ramp_figure_of_a_pad_with_a_slow_branch(state):
    # 0.5 pF beside 0.1 pF through a 5 ns RC. The approach of 1.55 V in 20 ns leaves a share in
    # the branch at the measuring time, 15 ns after it ends. By hand, with slope ratio 3.875:
    # 0.5 + 0.1 * (3.875 * (e^-3 - e^-7) + 1 - e^-1) = 0.58215 pF
    job, slope, at_time = compare.c_comp_ramp_job(cells.FIRST, TT, "netlist.sp", state)
    time = numpy.arange(0.0, job.values["stop"] + job.values["step"] / 2, job.values["step"])
    current = network_current(job.values["pwl"], time, 0.5e-12, 0.1e-12, 5e-9)
    level = 0.0 if state == "low" else 1.0
    result = Result(vectors={"time": time, "vpad#branch": -current, "open_in": numpy.full_like(time, level * TT.vccd),
                             "open_in_h": numpy.full_like(time, level * TT.vddio)})
    assert compare.c_comp_from_ramp(result, slope, at_time, state, TT) == pytest.approx(0.58215e-12, rel=1e-4, abs=0)


@pytest.mark.parametrize("state, level", [("low", 1.0), ("high", 0.0)])
def test_ramp_whose_receiver_left_its_state_fails(state, level):
    result, slope = ramp_result(state, in_level=level)
    with pytest.raises(ValueError, match=f"not {state} as set"):
        compare.c_comp_from_ramp(result, slope, 20e-9, state, TT)


def test_failed_ramp_fails():
    with pytest.raises(ValueError, match="failed"):
        compare.c_comp_from_ramp(Result(error="timestep too small"), 2e7, 1e-9, "low", TT)


# ---------------------------------------------------------------------------
# the pseudo-differential figures by hand
# ---------------------------------------------------------------------------

def pair_run(drive, y_series, y_comm, state="low"):
    """ngspice's source currents of a pair with known admittances under one drive, in state."""
    v_p, v_n = {"single": (1.0, 0.0), "differential": (0.5, -0.5), "common": (1.0, 1.0)}[drive]
    into_p = v_p * y_comm + (v_p - v_n) * y_series
    into_n = v_n * y_comm + (v_n - v_p) * y_series
    vectors = {"frequency": numpy.array([50e6]), "i(vac)": numpy.array([-into_p]), "i(vdc)": numpy.array([-into_n])}
    for pad in ("p", "n"):
        vectors[f"op1.open_in_{pad}"] = numpy.array([0.0 if state == "low" else TT.vccd])
        vectors[f"op1.open_in_h_{pad}"] = numpy.array([0.0 if state == "low" else TT.vddio])
    return Result(vectors=vectors)


def pair_record(resistance=3e5, capacitance=0.57e-12):
    return {"measured_states": ["low", "high"], "series": {"kind": "R", "r": 100.0},
            "states": {"low": {"r": resistance, "c": capacitance}, "high": {"r": 2e5, "c": 0.61e-12}}}


def test_pseudo_checks_agree_with_a_pair_of_the_written_elements():
    y_comm = 1 / 3e5 + 2j * numpy.pi * 50e6 * 0.57e-12
    runs = [pair_run(drive, 0.01, y_comm) for drive in ("single", "differential", "common")]
    checks = compare.pseudo_checks(cells.FIRST, TT, pair_record(), runs)
    assert len(checks) == 6 and all(check.passed for check in checks)
    by_name = {check.figure.split(": ")[1].split(" (")[0].split(",")[0]: check for check in checks}
    # by hand: |2 / Y_se| = 2 / |0.0100033 + j 1.7907e-4| = 2 / 0.0100049 = 199.90 ohm, and Z_comm / 2 at 0.57 pF
    # is near 1 / (2 * 1.7907e-4) = 2792 ohm
    assert by_name["magnitude of 2 / Y_se"].written == pytest.approx(199.90, abs=0.01)
    assert by_name["magnitude of Z_comm / 2"].written == pytest.approx(2792, rel=2e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_pseudo_checks_catch_a_factor_of_two_in_either_direction(factor):
    # a pair whose common-mode admittance is off by the factor: the common-mode rows miss
    y_comm = (1 / 3e5 + 2j * numpy.pi * 50e6 * 0.57e-12) * factor
    runs = [pair_run(drive, 0.01, y_comm) for drive in ("single", "differential", "common")]
    checks = compare.pseudo_checks(cells.FIRST, TT, pair_record(), runs)
    missed = [check.figure for check in checks if not check.passed]
    assert any("Z_comm / 2" in figure for figure in missed)


def test_pseudo_checks_refuse_runs_in_the_other_state():
    y_comm = 1 / 3e5 + 2j * numpy.pi * 50e6 * 0.57e-12
    runs = [pair_run(drive, 0.01, y_comm, state="high") for drive in ("single", "differential", "common")]
    with pytest.raises(zfit.FitError, match="not low as set"):
        compare.pseudo_checks(cells.FIRST, TT, pair_record(), runs)
