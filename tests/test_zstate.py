# ---------------------------------------------------------------------------
# test_zstate.py: float check expressions, vectors and measurement
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from abrix import cells, kit, liberty, zstate
from abrix.zstate import ZStateError

TT = kit.corner("tt")
NETLIST = Path(__file__).resolve().parent.parent / "build" / "netlist" / f"{cells.GPIOV2}.sp"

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
    with pytest.raises(ZStateError):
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

def filled(vector):
    if not NETLIST.exists():
        pytest.skip(f"{NETLIST} is missing")
    return zstate.job(TT, cells.FIRST, NETLIST, vector, C_PAD).filled()


def pwl(start, level):
    return f"[ 0 {start:g} 2e-08 {start:g} 2.01e-08 {level:g} ]"


# DM[2] differs from DM[0] in each vector, so a crossed bit shows
@pytest.mark.parametrize("bits", ["101001", "010100"])
def test_job_deck(bits):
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


def test_driven_start_pull_opposes_drive():
    """A pad that does not drive low at the start is pulled away from VSSIO, so the start check sees it."""
    vector = dict(zip(zstate.INPUTS, (True, False, False, True, True, False)))
    _, _, control = filled(vector)
    line = next(line for line in control if line.startswith("alter @vpull[pwl]"))
    points = [float(word) for word in line.split("= [")[1].split("]")[0].split()]

    assert points[1] == pytest.approx(VDDIO)
