# ---------------------------------------------------------------------------
# test_zstate.py: float check expressions, vectors and measurement
# ---------------------------------------------------------------------------

import math
import re

import numpy
import pytest

from abrix import bench, cells, jobs, kit, liberty, netlist, zstate
from abrix.zstate import ZStateError

TT = kit.corner("tt")

PF = 1e-12
C_PAD = 1.0 * PF
VDDIO = TT.vddio
WINDOW = zstate.WINDOW_RC * zstate.PULL_OHMS * C_PAD


# ---------------------------------------------------------------------------
# expressions
# ---------------------------------------------------------------------------

def abc(a, b, c=0):
    return {"A": a, "B": b, "C": c}


# each case reads differently under any other binding
@pytest.mark.parametrize("text, values, expected", [
    ("!A & B",        abc(0, 0),    False),
    ("A B'",          abc(0, 0),    False),
    ("!A B",          abc(0, 0),    False),
    ("A !B",          abc(1, 0),    True),
    ("A ^ B C",       abc(1, 1, 0), True),
    ("A * B ^ C",     abc(0, 1, 1), True),
    ("A & B ^ C",     abc(0, 1, 1), True),
    ("A | B ^ C",     abc(1, 1, 1), True),
    ("A + B & C",     abc(1, 0, 0), True),
    ("A ^ B + C",     abc(1, 1, 1), True),
    ("(A | B) & C",   abc(1, 0, 0), False),
    ("A (B + C)",     abc(1, 0, 1), True),
    ("(A ^ B)'",      abc(1, 1),    True),
    ("!(A B)",        abc(1, 0),    True),
    ("A''",           abc(1, 0),    True),
    ("A & 1",         abc(1, 0),    True),
    ("A | 0",         abc(0, 0),    False),
    ("1 ^ 1",         abc(0, 0),    False),
    ("0'",            abc(0, 0),    True),
])
def test_evaluate_binding(text, values, expected):
    assert zstate.evaluate(text, values) is expected


def test_evaluate_bus_bits():
    values = {"DM[2]": True, "DM[1]": False, "DM[0]": False, "OUT": True}

    assert zstate.evaluate("DM[2] & !DM[1] & !DM[0] & OUT", values) is True
    assert zstate.evaluate("DM[2] & !DM[1] & DM[0] & !OUT", values) is False


@pytest.mark.parametrize("text", ["(A & B", "A & | B", "A % B", "", "A & D"],
                         ids=["unclosed", "stray operator", "unknown character", "empty", "unknown name"])
def test_evaluate_garbled(text):
    with pytest.raises(ZStateError):
        zstate.evaluate(text, abc(1, 1, 1))


# ---------------------------------------------------------------------------
# z vectors of the written three_state
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def three_state():
    return liberty.three_state(cells.GPIOV2)


def dm(vector):
    return "".join(str(int(vector[f"DM[{bit}]"])) for bit in (2, 1, 0))


def test_z_vector_counts(three_state):
    assert len(zstate.vectors()) == 64
    assert len(zstate.z_vectors(three_state)) == 44

    fast = zstate.z_vectors(three_state, (0,))
    assert len(fast) == 22
    assert not any(vector["SLOW"] for vector in fast)


def test_z_vectors_of_oe_n(three_state):
    chosen = [zstate.vector_name(vector) for vector in zstate.z_vectors(three_state)]
    disabled = [zstate.vector_name(vector) for vector in zstate.vectors() if vector["OE_N"]]

    assert len(disabled) == 32
    assert set(disabled) <= set(chosen)


def test_strong_mode_never_z(three_state):
    chosen = zstate.z_vectors(three_state)

    assert not [vector for vector in chosen if dm(vector) == "110" and not vector["OE_N"]]


@pytest.mark.parametrize("slows", [(), (2,), (0, 2)])
def test_z_vectors_refuse_slow(three_state, slows):
    with pytest.raises(ZStateError, match="SLOW levels"):
        zstate.z_vectors(three_state, slows)


# ---------------------------------------------------------------------------
# measurement on synthetic runs
# ---------------------------------------------------------------------------

def pulled(rc, fall_rc=None, low=0.0, vddio=VDDIO):
    """PAD of an ideal RC, held at low, pulled to VDDIO from the switch and to VSSIO from down_at."""
    fall_rc = fall_rc or rc
    start, up_end, down_end = zstate.times(C_PAD)
    switched = start + zstate.SWITCH_TIME
    down_at = up_end + zstate.SWITCH_TIME
    time = numpy.union1d(numpy.linspace(0.0, down_end, 40001), [start, switched, up_end, down_at])

    rise = vddio - (vddio - low) * numpy.exp(-(time - switched) / rc)
    top = vddio - (vddio - low) * math.exp(-(down_at - switched) / rc)
    fall = top * numpy.exp(-(time - down_at) / fall_rc)
    wave = numpy.where(time < switched, low, numpy.where(time < down_at, rise, fall))
    return time, wave


def hand(rc, fall_rc=None):
    """(up, down) in % for the wave of pulled."""
    fall_rc = fall_rc or rc
    top = 1 - math.exp(-(WINDOW + zstate.SWITCH_TIME) / rc)
    return 100 * math.exp(-WINDOW / rc), 100 * top * math.exp(-WINDOW / fall_rc)


@pytest.mark.parametrize("rc, fall_rc", [
    (zstate.PULL_OHMS * C_PAD, None),
    (zstate.PULL_OHMS * 1.5 * C_PAD, zstate.PULL_OHMS * 0.8 * C_PAD),
], ids=["as written", "fall faster"])
def test_measure_rc(rc, fall_rc):
    found = zstate.measure(*pulled(rc, fall_rc), VDDIO, C_PAD)

    assert found == pytest.approx(hand(rc, fall_rc), rel=1e-5)


def test_measure_as_written_is_e_to_minus_window_rc():
    up, _ = zstate.measure(*pulled(zstate.PULL_OHMS * C_PAD), VDDIO, C_PAD)

    assert up == pytest.approx(100 * math.exp(-zstate.WINDOW_RC), rel=1e-5)
    assert up == pytest.approx(1.8316, rel=1e-4)


@pytest.mark.parametrize("pct, past", [(10.05, True), (9.95, False)])
def test_measure_at_band(pct, past):
    rc = WINDOW / math.log(100 / pct)
    up, _ = zstate.measure(*pulled(rc), VDDIO, C_PAD)

    assert up == pytest.approx(pct, rel=1e-5)
    assert (up > zstate.BAND_PCT) is past


@pytest.mark.parametrize("low, refused", [(0.34, True), (-0.34, True), (0.32, False)])
def test_measure_driven_start(low, refused):
    time, wave = pulled(zstate.PULL_OHMS * C_PAD, low=low)

    if refused:
        with pytest.raises(ZStateError, match="driven start"):
            zstate.measure(time, wave, VDDIO, C_PAD)
    else:
        zstate.measure(time, wave, VDDIO, C_PAD)


def test_measure_short_run():
    time, wave = pulled(zstate.PULL_OHMS * C_PAD)
    kept = time < zstate.times(C_PAD)[2] - 1e-9

    with pytest.raises(ZStateError, match="does not reach"):
        zstate.measure(time[kept], wave[kept], VDDIO, C_PAD)


def test_measure_not_finite():
    time, wave = pulled(zstate.PULL_OHMS * C_PAD)
    wave[len(wave) // 2] = numpy.nan

    with pytest.raises(ZStateError, match="not finite"):
        zstate.measure(time, wave, VDDIO, C_PAD)


def test_measure_refuses_vddio():
    with pytest.raises(ZStateError, match="no swing"):
        zstate.measure(*pulled(zstate.PULL_OHMS * C_PAD), 0.0, C_PAD)


def test_effective_capacitance():
    up, down = zstate.measure(*pulled(zstate.PULL_OHMS * 1.3 * PF, zstate.PULL_OHMS * 0.7 * PF), VDDIO, C_PAD)

    assert zstate.effective_capacitance(up, C_PAD) == pytest.approx(1.3 * PF, rel=1e-3)
    assert zstate.effective_capacitance(down, C_PAD, 100 - up) == pytest.approx(0.7 * PF, rel=1e-3)


@pytest.mark.parametrize("pct, start", [(0.0, 100.0), (100.0, 100.0), (50.0, 40.0), (-1.0, 100.0)])
def test_effective_capacitance_undefined(pct, start):
    assert math.isnan(zstate.effective_capacitance(pct, C_PAD, start))


def test_measure_ragged():
    time, wave = pulled(zstate.PULL_OHMS * C_PAD)

    with pytest.raises(ZStateError, match="shape"):
        zstate.measure(time, wave[:-1], VDDIO, C_PAD)


# ---------------------------------------------------------------------------
# worst figure
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"a": 3.0, "b": 7.0}, {"b": 7.0, "a": 3.0}])
def test_worst_larger(figures):
    assert zstate.worst(figures) == (7.0, "b")


@pytest.mark.parametrize("figures", [{"a": 50.0, "b": math.nan}, {"b": math.nan, "a": 50.0}])
def test_worst_not_finite(figures):
    value, name = zstate.worst(figures)

    assert name == "b" and math.isnan(value)


def test_worst_of_nothing():
    with pytest.raises(ZStateError, match="no vector"):
        zstate.worst({})


# ---------------------------------------------------------------------------
# window and times
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c_pad", [0.0, -1.0 * PF, math.nan])
def test_window_refuses_capacitance(c_pad):
    with pytest.raises(ZStateError, match="no window"):
        zstate.window(c_pad)


def test_times():
    start, up_end, down_end = zstate.times(C_PAD)

    assert zstate.window(C_PAD) == pytest.approx(WINDOW, rel=1e-12)
    assert start == zstate.SWITCH_AT
    assert start < up_end < down_end
    assert up_end == pytest.approx(zstate.SWITCH_AT + zstate.SWITCH_TIME + WINDOW, rel=1e-12)
    assert down_end == pytest.approx(zstate.SWITCH_AT + 2 * zstate.SWITCH_TIME + 2 * WINDOW, rel=1e-12)


# ---------------------------------------------------------------------------
# job deck
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pad_netlist(tmp_path_factory):
    path, _ = netlist.write(cells.GPIOV2, tmp_path_factory.mktemp("netlist"))
    return path


@pytest.fixture
def filled(pad_netlist):
    return lambda vector: zstate.job(TT, cells.FIRST, pad_netlist, vector, C_PAD).filled()


def pwl(start, level):
    return f"[ 0 {start:g} 2e-08 {start:g} 2.01e-08 {level:g} ]"


# DM[2] differs from DM[0] in each vector, so a crossed bit shows
@pytest.mark.parametrize("bits", ["101001", "010100"])
def test_job_deck(bits, filled):
    vector = dict(zip(zstate.INPUTS, (bit == "1" for bit in bits)))
    level = {pin: TT.vccd * vector[pin] for pin in zstate.INPUTS}
    _, circuit, control = filled(vector)

    assert f"alter @voe_n[pwl] = {pwl(0, level['OE_N'])}" in control
    assert f"alter @vout[pwl] = {pwl(0, level['OUT'])}" in control
    assert f"alter vslow dc={level['SLOW']:g}" in control
    assert f"alter @vdm2[pwl] = {pwl(TT.vccd, level['DM[2]'])}" in control
    assert f"alter @vdm1[pwl] = {pwl(TT.vccd, level['DM[1]'])}" in control
    assert f"alter @vdm0[pwl] = {pwl(0, level['DM[0]'])}" in control
    assert "alter @vpull[pwl] = [ 0 3.3 2.201e-07 3.3 2.202e-07 0 ]" in control
    assert "alter rpull 50000" in control
    assert "tran 2e-09 4.202e-07 0 4e-09" in control

    sources = [line.split()[0] for line in circuit if line.strip() and not line.startswith("*")]
    assert "vb_enable_h" in sources and "vslow" in sources
    assert not [name for name in sources if name.startswith(("vb_dm", "vb_slow"))]


def test_driven_start_pull_opposes_drive(filled):
    """A pad that does not drive low at the start is pulled away from VSSIO, so the start check sees it."""
    vector = dict(zip(zstate.INPUTS, (True, False, False, True, True, False)))
    _, _, control = filled(vector)
    line = next(line for line in control if line.startswith("alter @vpull[pwl]"))
    points = [float(word) for word in line.split("= [")[1].split("]")[0].split()]

    assert points[1] == pytest.approx(VDDIO)


# ---------------------------------------------------------------------------
# every input vector, z and driven
# ---------------------------------------------------------------------------

def test_plan_of_the_written_library(three_state):
    planned = zstate.plan(three_state, "OUT", (0,))
    driven = [(vector, level) for vector, level in planned if level is not None]

    assert len(planned) == 32 and len(driven) == 10
    assert [vector for vector, level in planned if level is None] == zstate.z_vectors(three_state, (0,))
    assert all(level is vector["OUT"] for vector, level in driven)
    assert sorted((dm(vector), int(vector["OUT"])) for vector, _ in driven) == [
        ("010", 0), ("010", 1), ("011", 0), ("011", 1), ("100", 0),
        ("101", 1), ("110", 0), ("110", 1), ("111", 0), ("111", 1)]


@pytest.mark.parametrize("function, pin, inverted", [("OUT", "OUT", False), ("!OUT", "OUT", True), ("DM[0]", "DM[0]", False)])
def test_plan_takes_the_level_from_the_function(three_state, function, pin, inverted):
    for vector, level in zstate.plan(three_state, function, (0, 1)):
        if level is not None:
            assert level is (vector[pin] != inverted)


@pytest.mark.parametrize("function", ["OUTX", "OUT &", "", "(OUT"])
def test_plan_refuses_garbled_function(three_state, function):
    with pytest.raises(ZStateError):
        zstate.plan(three_state, function, (0,))


@pytest.mark.parametrize("slows", [(), (2,)])
def test_plan_refuses_slow(three_state, slows):
    with pytest.raises(ZStateError, match="SLOW levels"):
        zstate.plan(three_state, "OUT", slows)


# ---------------------------------------------------------------------------
# driven measurement on synthetic runs
# ---------------------------------------------------------------------------

STRONG_OHMS = 50.0
WEAK_OHMS = 4.8e3


def divider_pct(r_driver):
    return 100 * r_driver / (r_driver + zstate.PULL_OHMS)


def held(r_driver, level, c_pad=C_PAD, vddio=VDDIO):
    """PAD of a driver of r_driver ohms to level (volts), none for an infinite one, against the
    pull of the deck, from a start held at VSSIO; each window settles toward its divider."""
    start, up_end, down_end = zstate.times(C_PAD)
    switched = start + zstate.SWITCH_TIME
    down_at = up_end + zstate.SWITCH_TIME
    time = numpy.union1d(numpy.linspace(0.0, down_end, 4001), [start, switched, up_end, down_at])

    def settled(pull):
        conductance = 1 / r_driver + 1 / zstate.PULL_OHMS
        return (level / r_driver + pull / zstate.PULL_OHMS) / conductance, c_pad / conductance

    up_level, up_tau = settled(vddio)
    down_level, down_tau = settled(0.0)
    top = up_level * (1 - math.exp(-(down_at - switched) / up_tau))
    rise = up_level * (1 - numpy.exp(-numpy.maximum(time - switched, 0) / up_tau))
    fall = down_level + (top - down_level) * numpy.exp(-numpy.maximum(time - down_at, 0) / down_tau)
    return time, numpy.where(time < switched, 0.0, numpy.where(time < down_at, rise, fall))


@pytest.mark.parametrize("level", [False, True])
def test_measure_driven_against_each_pull(level):
    up, down = zstate.measure(*held(WEAK_OHMS, VDDIO * level), VDDIO, C_PAD, level)
    against, toward = (down, up) if level else (up, down)

    assert against == pytest.approx(divider_pct(WEAK_OHMS), rel=1e-6)
    assert toward == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("level", [False, True])
@pytest.mark.parametrize("pct, past", [(10.05, True), (9.95, False)])
def test_measure_driven_at_band(level, pct, past):
    r_driver = zstate.PULL_OHMS * pct / (100 - pct)
    found = max(zstate.measure(*held(r_driver, VDDIO * level), VDDIO, C_PAD, level))

    assert found == pytest.approx(pct, rel=1e-6)
    assert (found > zstate.BAND_PCT) is past


def test_measure_driven_at_the_wrong_level():
    up, down = zstate.measure(*held(STRONG_OHMS, 0.0), VDDIO, C_PAD, True)

    assert up > 99 and down > 99


@pytest.mark.parametrize("level", ["1", 1.0, 2])
def test_measure_refuses_level(level):
    with pytest.raises(ZStateError, match="logic level"):
        zstate.measure(*held(STRONG_OHMS, VDDIO), VDDIO, C_PAD, level)


def test_measure_driven_not_finite():
    time, wave = held(WEAK_OHMS, VDDIO)
    wave[-3] = numpy.inf

    with pytest.raises(ZStateError, match="not finite"):
        zstate.measure(time, wave, VDDIO, C_PAD, True)


@pytest.mark.parametrize("pct", [divider_pct(WEAK_OHMS), 50.0, 0.02])
def test_driver_resistance_inverts_the_divider(pct):
    assert divider_pct(zstate.driver_resistance(pct)) == pytest.approx(pct, rel=1e-12)


@pytest.mark.parametrize("pct", [0.0, 100.0, -1.0, math.nan])
def test_driver_resistance_undefined(pct):
    assert math.isnan(zstate.driver_resistance(pct))


# ---------------------------------------------------------------------------
# judgement of every vector, and planted three_state and function
# ---------------------------------------------------------------------------

DM000 = " | (!DM[2] & !DM[1] & !DM[0])"
DM110 = " | (DM[2] & DM[1] & !DM[0])"


def driver_ohms(vector, weak=WEAK_OHMS):
    """The ideal pad's driver in a vector: the kit's drive mode, none with OE_N high."""
    mode = cells.kit_drive_modes(cells.GPIOV2)[dm(vector)]
    strength = "off" if vector["OE_N"] else mode.pullup if vector["OUT"] else mode.pulldown
    return {"strong": STRONG_OHMS, "weak": weak, "off": math.inf}[strength]


def ideal_runs(slows=(0,)):
    return {zstate.vector_name(vector): held(driver_ohms(vector), VDDIO * vector["OUT"])
            for vector in zstate.vectors() if int(vector["SLOW"]) in slows}


@pytest.fixture(scope="module")
def runs():
    return ideal_runs()


def judged(three_state, function, runs):
    z_figures, driven_figures = zstate.judge(zstate.plan(three_state, function, (0,)), runs, VDDIO, C_PAD)
    return z_figures, driven_figures, zstate.worst({**z_figures, **driven_figures})


def test_ideal_pad_passes(three_state, runs):
    z_figures, driven_figures, (value, where) = judged(three_state, "OUT", runs)

    assert len(z_figures) == 44 and len(driven_figures) == 20
    assert zstate.worst(z_figures)[0] == pytest.approx(100 * math.exp(-zstate.WINDOW_RC), rel=1e-3)
    assert value == pytest.approx(divider_pct(WEAK_OHMS), rel=1e-6)
    assert value < zstate.BAND_PCT
    assert "OE_N=0" in where and ("DM[1]=1 DM[0]=0" in where or "DM[1]=1 DM[0]=1" in where)


def test_planted_three_state_without_dm000_fails(three_state, runs):
    assert DM000 in three_state
    _, driven_figures, (value, where) = judged(three_state.replace(DM000, ""), "OUT", runs)

    assert len(driven_figures) == 24
    assert value > zstate.BAND_PCT
    assert where.startswith("OE_N=0") and "DM[2]=0 DM[1]=0 DM[0]=0" in where


def test_planted_three_state_with_dm110_fails(three_state, runs):
    assert DM110 not in three_state
    z_figures, _, (value, where) = judged(three_state + DM110, "OUT", runs)

    assert len(z_figures) == 48
    assert value > zstate.BAND_PCT
    assert where.startswith("OE_N=0") and "DM[2]=1 DM[1]=1 DM[0]=0" in where


def test_planted_function_inverted_fails(three_state, runs):
    _, _, (value, _) = judged(three_state, "!OUT", runs)

    assert value > 99


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_worst_driven_in_either_order(order):
    vectors = [vector for vector in zstate.vectors() if not vector["OE_N"] and not vector["SLOW"]
               and vector["OUT"] and dm(vector) in ("010", "111")]
    r_drivers = (3e3, 5e3)
    planned = [(vectors[index], True) for index in order]
    runs = {zstate.vector_name(vector): held(r_driver, VDDIO) for vector, r_driver in zip(vectors, r_drivers)}
    _, driven_figures = zstate.judge(planned, runs, VDDIO, C_PAD)

    assert zstate.worst(driven_figures) == (pytest.approx(divider_pct(5e3), rel=1e-6),
                                            f"{zstate.vector_name(vectors[1])} pulled down")


def test_judge_missing_run(three_state, runs):
    kept = dict(runs)
    del kept[next(iter(kept))]

    with pytest.raises(ZStateError, match="has no run"):
        judged(three_state, "OUT", kept)


def test_judge_names_the_vector_of_a_bad_run(three_state, runs):
    broken = dict(runs)
    name = next(name for name in broken if "DM[2]=1 DM[1]=1 DM[0]=0" in name and name.startswith("OE_N=0 OUT=1"))
    time, wave = broken[name]
    broken[name] = (time, wave + 0.5)

    with pytest.raises(ZStateError, match=f"{re.escape(name)}: the driven start"):
        judged(three_state, "OUT", broken)


# ---------------------------------------------------------------------------
# runs of the pad at tt: a z vector and a weak driven one (about 15 s)
# ---------------------------------------------------------------------------

WEAK_HIGH = dict(zip(zstate.INPUTS, (False, True, False, False, True, False)))     # DM = 010
FLOATING = dict(zip(zstate.INPUTS, (False, False, False, False, False, False)))   # DM = 000
DM010 = " | (!DM[2] & DM[1] & !DM[0])"
C_RUN = 0.6058e-12            # the sample library's PAD capacitance at tt


@pytest.fixture(scope="module")
def pad_runs(pad_netlist, tmp_path_factory):
    batch = [zstate.job(TT, cells.FIRST, pad_netlist, vector, C_RUN) for vector in (FLOATING, WEAK_HIGH)]
    results = jobs.run(batch, tmp_path_factory.mktemp("float"), 2, False)
    for result in results:
        assert result.ok, result.error
    return {zstate.vector_name(vector): (result.vectors["time"], result.vectors["v(pad)"])
            for vector, result in zip((FLOATING, WEAK_HIGH), results)}


def judged_pad(three_state, pad_runs):
    planned = [(vector, level) for vector, level in zstate.plan(three_state, "OUT", (0,))
               if zstate.vector_name(vector) in pad_runs]
    z_figures, driven_figures = zstate.judge(planned, pad_runs, TT.vddio, C_RUN)
    return z_figures, driven_figures, zstate.worst({**z_figures, **driven_figures})


def test_pad_runs_pass_as_written(three_state, pad_runs):
    z_figures, driven_figures, (value, _) = judged_pad(three_state, pad_runs)

    assert len(z_figures) == 2 and len(driven_figures) == 2
    assert value < zstate.BAND_PCT


def test_pad_runs_fail_without_dm000(three_state, pad_runs):
    _, _, (value, where) = judged_pad(three_state.replace(DM000, ""), pad_runs)

    assert value > 90 and where == f"{zstate.vector_name(FLOATING)} pulled up"


def test_pad_runs_fail_with_dm010_called_z(three_state, pad_runs):
    assert DM010 not in three_state
    _, _, (value, where) = judged_pad(three_state + DM010, pad_runs)

    assert value > 85 and where == f"{zstate.vector_name(WEAK_HIGH)} pulled down"


def test_weak_pullup_against_the_divider_of_its_dc_resistance(three_state, pad_runs, pad_netlist, tmp_path):
    """The level that DM = 010 holds against the pull to VSSIO, against the divider of the weak
    pullup's resistance from one DC point at the band's edge (tt: 4.784 kohm, 8.732 %)."""
    _, driven_figures, _ = judged_pad(three_state, pad_runs)
    held_pct = driven_figures[f"{zstate.vector_name(WEAK_HIGH)} pulled down"]

    pad = 0.9 * TT.vddio
    header = f'.lib "{kit.models()}" {TT.process}\n.temp {TT.temp:g}'
    configuration = cells.Configuration(cells.GPIOV2, "010", 0)
    current = bench.run_points(tmp_path, header, pad_netlist, configuration, TT, [(0.0, TT.vccd, pad)])[0]
    r_pullup = (TT.vddio - pad) / -current

    assert 4e3 < r_pullup < 6e3
    assert held_pct == pytest.approx(divider_pct(r_pullup), rel=5e-3)
    assert zstate.driver_resistance(held_pct) == pytest.approx(r_pullup, rel=5e-3)
