# ---------------------------------------------------------------------------
# test_ngspice.py: libngspice binding and session
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from abrix.ngspice import NgSpice, SpiceError, problems
from abrix.session import Session

CASES = Path(__file__).resolve().parent / "cases"

RESISTANCE = 1.0e3
CAPACITANCE = 1.0e-12
RC_DELAY = RESISTANCE * CAPACITANCE * math.log(2.0)
DELAY_TOLERANCE = 0.005
PEAK_LIMIT_KB = 3 * 1024 * 1024

STEP_DELAYS = [
    "tran 1p 22n 0 2p",
    "meas tran tpd_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
    "meas tran tpd_fall trig v(in) val=0.5 fall=1 targ v(out) val=0.5 fall=1",
    "meas tran tpd_swapped trig v(in) val=0.5 rise=1 targ v(out) val=0.5 fall=1",
]
SHORT_RUN = ["tran 20p 4n 0 20p"]
LONG_RUN = ["tran 1p 200n 0 1p"]


@pytest.fixture(scope="module")
def spice():
    # libngspice loads once a process, so a binding made by an earlier test module is reused
    return NgSpice._instance or NgSpice()


def deck(name):
    return (CASES / name).read_text().splitlines()


@pytest.fixture(scope="module")
def rc_step(spice):
    return Session(spice, deck("rc_step.sp"))


# ---------------------------------------------------------------------------
# Binding
# ---------------------------------------------------------------------------

def test_second_binding_refused(spice):
    with pytest.raises(SpiceError):
        NgSpice()


def test_unknown_model_fails_load(spice):
    with pytest.raises(SpiceError):
        Session(spice, deck("nokit_model.sp"))


def test_tref_warning_does_not_fail_load(spice):
    Session(spice, deck("rc_tref.sp"))


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

def test_rc_delay_matches_hand_calculation(rc_step):
    result = rc_step.run(STEP_DELAYS, [], 100_000)
    assert result.ok, result.error
    rise = result.measures["tpd_rise"]
    fall = result.measures["tpd_fall"]

    assert rise == pytest.approx(RC_DELAY, rel=DELAY_TOLERANCE)
    assert fall == pytest.approx(RC_DELAY, rel=DELAY_TOLERANCE)

    # the tolerance must be tight enough to catch a wrong edge or a lost factor of 2
    assert result.measures["tpd_swapped"] != pytest.approx(RC_DELAY, rel=DELAY_TOLERANCE)
    assert rise != pytest.approx(2.0 * RC_DELAY, rel=DELAY_TOLERANCE)
    assert rise != pytest.approx(0.5 * RC_DELAY, rel=DELAY_TOLERANCE)


def test_failed_measure_voids_result(rc_step):
    control = ["tran 1p 6n 0 1p",
               "meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1"]
    result = rc_step.run(control, [], 100_000)

    assert not result.ok
    assert result.error
    assert "tpd" not in result.measures


# ---------------------------------------------------------------------------
# Point bound
# ---------------------------------------------------------------------------

def points_needed(session, control):
    result = session.run(control, [], 100_000)
    assert result.ok, result.error
    return result.points


def test_long_run_is_halted(rc_step):
    result = rc_step.run(LONG_RUN, [], 1000)

    assert not result.ok
    assert "halted" in result.error


def test_session_runs_after_halt(rc_step):
    rc_step.run(LONG_RUN, [], 1000)
    result = rc_step.run(STEP_DELAYS[:2], [], 100_000)

    assert result.ok, result.error
    assert result.measures["tpd_rise"] == pytest.approx(RC_DELAY, rel=DELAY_TOLERANCE)


def test_run_at_point_bound_passes(rc_step):
    needed = points_needed(rc_step, SHORT_RUN)
    result = rc_step.run(SHORT_RUN, [], needed)

    assert result.ok, result.error
    assert result.points == needed


def test_run_one_point_past_bound_fails(rc_step):
    needed = points_needed(rc_step, SHORT_RUN)
    result = rc_step.run(SHORT_RUN, [], needed - 1)

    assert not result.ok


# ---------------------------------------------------------------------------
# Memory and plots
# ---------------------------------------------------------------------------

def test_long_ladder_run_stays_small_and_leaves_no_plot(spice):
    session = Session(spice, deck("rc_ladder.sp"))
    result = session.run(["tran 2p 40n 0 2p"], ["v(out)"], 100_000)

    assert result.ok, result.error
    assert result.points > 10_000
    assert len(result.vectors["v(out)"]) == result.points
    assert 0 < result.peak_kb < PEAK_LIMIT_KB

    listing = "\n".join(spice.command("display"))
    assert "tran" not in listing.lower()
    with pytest.raises(SpiceError):
        spice.vector("v(out)")


# ---------------------------------------------------------------------------
# Output screening
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: circuit not parsed.",
    "Error on line 4 or its substitute:",
    "could not find a valid modelname",
    "meas tran tpd trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1 failed!",
    "unrecognized parameter (nokit) - ignored",
])
def test_problem_line_flagged(line):
    assert problems([line]) == [line]


@pytest.mark.parametrize("line", [
    "Note: Compatibility modes selected: hs a",
    "Warning: Model issue on line 5 :",
    ".model mcap c tc1=0 tc2=0 tref=25 ...",
    "unrecognized parameter (tref) - ignored",
])
def test_harmless_line_passed(line):
    assert problems([line]) == []


def test_worker_past_memory_bound_fails(spice, monkeypatch):
    from abrix import session

    rc_step = Session(spice, deck("rc_step.sp"))
    result = rc_step.run(STEP_DELAYS, [], 100_000)
    assert result.ok and result.peak_kb > 1
    monkeypatch.setattr(session, "MEMORY_LIMIT_KB", result.peak_kb - 1)
    assert "bound" in rc_step.run(STEP_DELAYS, [], 100_000).error
    monkeypatch.setattr(session, "MEMORY_LIMIT_KB", result.peak_kb + 1024)
    assert rc_step.run(STEP_DELAYS, [], 100_000).ok


def test_session_refuses_after_another_load(spice):
    first = Session(spice, deck("rc_step.sp"))
    Session(spice, deck("rc_step.sp"))
    assert "another circuit" in first.run(STEP_DELAYS, [], 100_000).error


def test_command_past_ngspice_buffer_refused(spice):
    with pytest.raises(SpiceError, match="1023"):
        spice.command("echo " + "x" * 1019)
    spice.command("echo " + "x" * 1018)
