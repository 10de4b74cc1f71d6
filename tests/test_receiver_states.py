# ---------------------------------------------------------------------------
# test_receiver_states.py: C_comp in a receiver state set on purpose
# ---------------------------------------------------------------------------

import numpy
import pytest

import pair_tables
from abrix import cells, jobs, kit, zfit
from abrix.session import Result
from abrix.zfit import FitError

TT = kit.corner("tt")
FREQUENCY = cells.FIRST.frequency


# ---------------------------------------------------------------------------
# states from the thresholds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vinl, vinh, bias, states", [
    (1.311, 1.914, 1.65, ("low", "high")),          # tt, VTRIP_SEL = 0
    (1.864, 2.790, 2.75, ("low", "high")),          # ff, 40 mV under Vinh
    (1.559, 1.758, 2.75, ("high",)),                # ff, VTRIP_SEL = 1: the band lies below the bias
    (1.311, 1.914, 1.914, ("high",)),               # at Vinh the low state is gone
    (1.311, 1.914, 1.9139, ("low", "high")),        # just under it
    (1.311, 1.914, 1.311, ("low",)),                # at Vinl the high state is gone
    (1.311, 1.914, 1.3111, ("low", "high")),        # just over it
    (1.8, 2.4, 1.65, ("low",)),                     # the band lies above the bias
])
def test_states_left_at_the_bias(vinl, vinh, bias, states):
    assert zfit.receiver_states(vinl, vinh, bias) == states


@pytest.mark.parametrize("vinl, vinh", [(1.9, 1.3), (1.5, 1.5), (float("nan"), 1.9), (1.3, float("inf"))])
def test_garbled_thresholds_raise(vinl, vinh):
    with pytest.raises(FitError, match="no hysteresis band"):
        zfit.receiver_states(vinl, vinh, 1.65)


# ---------------------------------------------------------------------------
# confirming IN and IN_H
# ---------------------------------------------------------------------------

def levels(state, corner=TT, pads=("p", "n"), **moved):
    """IN and IN_H of each pad in state in the AC run's operating point, with some values moved."""
    vectors = {}
    for pad in pads:
        vectors[f"op1.open_in_{pad}"] = 0.0 if state == "low" else corner.vccd
        vectors[f"op1.open_in_h_{pad}"] = 0.0 if state == "low" else corner.vddio
    vectors.update({name.replace("v(", "op1.").rstrip(")"): value for name, value in moved.items()})
    return Result(vectors={name: numpy.array([value]) for name, value in vectors.items()})


@pytest.mark.parametrize("state", zfit.STATES)
def test_a_run_in_its_state_is_confirmed(state):
    zfit.confirm_state(levels(state), state, TT, ("p", "n"))


@pytest.mark.parametrize("state, other", [("low", "high"), ("high", "low")])
def test_a_run_whose_in_is_at_the_other_level_fails(state, other):
    with pytest.raises(FitError, match=f"not {state} as set"):
        zfit.confirm_state(levels(other), state, TT, ("p", "n"))


def test_one_pad_at_the_other_level_fails():
    result = levels("low", **{"v(open_in_n)": TT.vccd, "v(open_in_h_n)": TT.vddio})
    with pytest.raises(FitError, match="pad N"):
        zfit.confirm_state(result, "low", TT, ("p", "n"))
    zfit.confirm_state(result, "low", TT, ("p",))


@pytest.mark.parametrize("pin, supply", [("in", TT.vccd), ("in_h", TT.vddio)])
def test_level_just_either_side_of_a_tenth_of_the_supply(pin, supply):
    zfit.confirm_state(levels("low", **{f"v(open_{pin}_p)": 0.0999 * supply}), "low", TT, ("p",))
    with pytest.raises(FitError):
        zfit.confirm_state(levels("low", **{f"v(open_{pin}_p)": 0.1001 * supply}), "low", TT, ("p",))
    zfit.confirm_state(levels("high", **{f"v(open_{pin}_p)": 0.9001 * supply}), "high", TT, ("p",))
    with pytest.raises(FitError):
        zfit.confirm_state(levels("high", **{f"v(open_{pin}_p)": 0.8999 * supply}), "high", TT, ("p",))


def test_missing_or_failed_operating_point_fails():
    result = levels("low")
    del result.vectors["op1.open_in_h_p"]
    with pytest.raises(FitError, match="IN_H was not read"):
        zfit.confirm_state(result, "low", TT, ("p", "n"))
    with pytest.raises(FitError, match="failed"):
        zfit.confirm_state(Result(error="singular matrix"), "low", TT, ("p",))
    with pytest.raises(FitError, match="no receiver state"):
        zfit.confirm_state(levels("low"), "middle", TT, ("p",))


# ---------------------------------------------------------------------------
# node sets from the state path
# ---------------------------------------------------------------------------

def path_result(corner=TT, ends_early=False):
    """A state path whose nodes step at each move, with IN low in the first hold and high in the last."""
    _, low, high = zfit.path_points(corner)
    time = numpy.linspace(0.0, high * (0.5 if ends_early else 1.0), 401)
    in_h = numpy.where(time < 2 * zfit.PATH_RAMP + zfit.PATH_HOLD, 0.0, corner.vddio)
    vectors = {"time": time, "open_in": in_h * corner.vccd / corner.vddio, "open_in_h": in_h,
               "xdut.xipath_q0.xi106.xbuf_q0.in_b": corner.vddio - in_h, "xdut.ramp": time * 1e6}
    return Result(vectors=vectors)


def test_path_points_reach_the_bias_from_each_side():
    pwl, low, high = zfit.path_points(TT)
    values = [float(word) for word in pwl.split()]
    times, volts = values[0::2], values[1::2]
    assert times == sorted(times) and volts[0] == 0.0 and max(volts) == TT.vddio
    assert numpy.interp(low, times, volts) == pytest.approx(TT.vddio / 2)
    assert numpy.interp(high, times, volts) == pytest.approx(TT.vddio / 2)
    times, volts = numpy.array(times), numpy.array(volts)
    # up from VSSIO to the low sample, never over the bias, then through VDDIO and down to the high one
    assert volts[times <= low * (1 + 1e-9)].max() == pytest.approx(TT.vddio / 2)
    assert volts[(times > low) & (times < high)].max() == TT.vddio
    assert volts[times >= (high - zfit.PATH_HOLD) * (1 - 1e-9)].min() == pytest.approx(TT.vddio / 2)


def test_node_sets_are_taken_at_the_end_of_each_hold():
    found = zfit.node_sets(path_result(), TT)
    _, low, high = zfit.path_points(TT)
    assert found["low"]["open_in"] == 0.0 and found["high"]["open_in_h"] == TT.vddio
    assert found["low"]["xdut.xipath_q0.xi106.xbuf_q0.in_b"] == TT.vddio
    assert found["low"]["xdut.ramp"] == pytest.approx(low * 1e6) and found["high"]["xdut.ramp"] == pytest.approx(high * 1e6)
    zfit.path_reached(found, "low", TT)
    zfit.path_reached(found, "high", TT)


def test_a_path_that_did_not_reach_a_state_fails():
    found = zfit.node_sets(path_result(), TT)
    found["low"] = dict(found["high"])
    with pytest.raises(FitError, match="not low as set"):
        zfit.path_reached(found, "low", TT)


def test_a_short_failed_or_incomplete_path_fails():
    with pytest.raises(FitError, match="before its last hold"):
        zfit.node_sets(path_result(ends_early=True), TT)
    with pytest.raises(FitError, match="failed"):
        zfit.node_sets(Result(error="timestep too small"), TT)
    result = path_result()
    del result.vectors["open_in_h"]
    with pytest.raises(FitError, match="no open_in_h"):
        zfit.node_sets(result, TT)


def test_nodeset_lines_give_each_pad_its_own_nodes():
    lines = zfit.nodeset_lines({"xdut.xipath_q0.in_h": 1.5, "open_in": 0.0}, ("p", "n"))
    assert ".nodeset v(xpadp.xipath_q0.in_h)=1.5" in lines and ".nodeset v(xpadn.xipath_q0.in_h)=1.5" in lines
    assert ".nodeset v(open_in_p)=0" in lines and ".nodeset v(open_in_n)=0" in lines
    assert len(lines) == 4
    with pytest.raises(FitError, match="belongs to no pad"):
        zfit.nodeset_lines({"vddio": 3.3}, ("p",))


# ---------------------------------------------------------------------------
# C_comp as the mean of the states
# ---------------------------------------------------------------------------

def state_run(state, c_comp, resistance=3e5, corner=TT):
    frequencies = pair_tables.sweep(FREQUENCY)
    i_ac, i_dc = pair_tables.currents(("R", 100.0, 0.0), (resistance, c_comp), frequencies)
    result = levels(state, corner)
    result.vectors.update({"frequency": frequencies, "i(vac)": i_ac, "i(vdc)": i_dc})
    return result


@pytest.mark.parametrize("states", [("low", "high"), ("high", "low")])
def test_c_comp_is_the_mean_of_unequal_states_in_either_order(states):
    given = {"low": (0.568e-12, 2.5e5), "high": (0.606e-12, 3.5e5)}
    results = [state_run(state, *given[state]) for state in states]
    record, found = zfit.reduce(cells.FIRST, TT, states, results)
    assert record["c_comp"] == pytest.approx(0.587e-12, rel=1e-9, abs=0)
    assert record["r_comm"] == pytest.approx(1 / ((1 / 2.5e5 + 1 / 3.5e5) / 2), rel=1e-9)
    assert record["states"]["low"]["c"] == pytest.approx(0.568e-12, rel=1e-9, abs=0)
    assert record["states"]["high"]["r"] == pytest.approx(3.5e5, rel=1e-9)
    assert record["measured_states"] == list(states)
    assert record["series"] == {"kind": "R", "r": pytest.approx(100.0)}
    assert found.common[2] == pytest.approx(0.587e-12, rel=1e-9, abs=0)


def test_one_state_stands_for_both():
    record, _ = zfit.reduce(cells.FIRST, TT, ("high",), [state_run("high", 0.606e-12)])
    assert record["measured_states"] == ["high"]
    assert record["states"]["low"] == record["states"]["high"]
    assert record["c_comp"] == pytest.approx(0.606e-12, rel=1e-9, abs=0)


def test_a_state_run_at_the_other_level_gives_no_value():
    with pytest.raises(FitError, match="not high as set"):
        zfit.reduce(cells.FIRST, TT, ("low", "high"), [state_run("low", 0.568e-12), state_run("low", 0.606e-12)])


def test_runs_and_states_must_agree_in_number():
    with pytest.raises(FitError, match="AC runs for the receiver states"):
        zfit.reduce(cells.FIRST, TT, ("low", "high"), [state_run("low", 0.568e-12)])
    with pytest.raises(FitError, match="none"):
        zfit.reduce(cells.FIRST, TT, (), [])


# ---------------------------------------------------------------------------
# the session: the AC run's operating point and vectors named by their start
# ---------------------------------------------------------------------------

RC_DECK = """* receiver test: an RC divider
va in 0 dc 2 ac 1
r1 in mid 1k
r2 mid 0 3k
c1 mid 0 1n
.option keepopinfo
.save i(va) v(mid) v(in)
.control
ac lin 1 1k 1k
.endc
.end
"""


def test_session_keeps_the_ac_operating_point_and_vectors_by_their_start(tmp_path):
    job = jobs.DeckJob(RC_DECK, "rc_op", ("frequency", "mi*", f"{zfit.OP_PLOT}.mid", f"{zfit.OP_PLOT}.in"))
    first, second = jobs.run([job, job], tmp_path, workers=1, progress=False)
    for result in (first, second):
        assert result.ok, result.error
        # by hand: 2 V over 1 k and 3 k puts 1.5 V on mid at the operating point
        assert result.vectors[f"{zfit.OP_PLOT}.mid"] == pytest.approx([1.5])
        assert result.vectors[f"{zfit.OP_PLOT}.in"] == pytest.approx([2.0])
        # and the AC phasor of mid is 0.75 less the capacitor's share at 1 kHz
        assert abs(result.vectors["mid"][0]) == pytest.approx(0.75, rel=1e-3)
    assert set(first.vectors) == {"frequency", "mid", f"{zfit.OP_PLOT}.mid", f"{zfit.OP_PLOT}.in"}


def test_session_fails_on_a_start_that_names_no_vector(tmp_path):
    job = jobs.DeckJob(RC_DECK, "rc_none", ("frequency", "nothing*"))
    result, = jobs.run([job], tmp_path, workers=1, progress=False)
    assert not result.ok and "nothing" in result.error
