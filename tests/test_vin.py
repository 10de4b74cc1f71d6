# ---------------------------------------------------------------------------
# test_vin.py: input thresholds from the PAD ramp
# ---------------------------------------------------------------------------

import re

import numpy
import pytest

from abrix import cells, jobs, kit, netlist, vin
from abrix.session import Result

CORNER = kit.corner("tt")
SEGMENT = vin.SEGMENT
DELTA = SEGMENT / 1000


def triangle(time):
    """PAD as the deck drives it, held at 0 V after the down-ramp."""
    return CORNER.vddio * numpy.clip(1 - abs(time - SEGMENT) / SEGMENT, 0.0, None)


def ramp_result(edges, stop=2 * SEGMENT, start_high=False):
    """IN switching at each of the given times, each edge 2 DELTA wide and centred on its time."""
    knots = [0.0]
    levels = [CORNER.vccd if start_high else 0.0]
    for at in edges:
        knots += [at - DELTA, at + DELTA]
        levels += [levels[-1], CORNER.vccd - levels[-1]]
    time = numpy.union1d(numpy.linspace(0.0, stop, 401), [*knots, SEGMENT])
    wave = numpy.interp(time, knots, levels)
    return Result(vectors={"time": time, "v(pad)": triangle(time), "v(open_in)": wave}, points=len(time))


def pad_at(time):
    return float(triangle(numpy.array(time)))


# ---------------------------------------------------------------------------
# Clean ramps
# ---------------------------------------------------------------------------

def test_hand_calculation():
    # samples T/100 apart, so PAD moves 33 mV a sample
    time = numpy.linspace(0.0, 2 * SEGMENT, 201)
    wave = numpy.zeros(201)
    wave[60:62] = 0.3, 1.1
    wave[62:155] = 1.8
    wave[155:157] = 1.5, 0.5
    result = Result(vectors={"time": time, "v(pad)": triangle(time), "v(open_in)": wave}, points=201)

    found = vin.thresholds(result, CORNER)

    # IN crosses 0.9 V at 0.75 of 1.980 V to 2.013 V rising and 0.6 of 1.485 V to 1.452 V falling
    assert found.vinh == pytest.approx(2.00475, abs=1e-9)
    assert found.vinl == pytest.approx(1.4652, abs=1e-9)


def test_crossings_just_inside_each_half():
    rising = vin.thresholds(ramp_result([SEGMENT - DELTA, 1.5 * SEGMENT]), CORNER)
    falling = vin.thresholds(ramp_result([0.5 * SEGMENT, 2 * SEGMENT - DELTA]), CORNER)

    assert rising.vinh == pytest.approx(pad_at(SEGMENT - DELTA), abs=1e-9)
    assert falling.vinl == pytest.approx(pad_at(2 * SEGMENT - DELTA), abs=1e-9)


def test_rising_crossing_just_past_the_up_ramp():
    with pytest.raises(ValueError, match="no rising crossing .* up-ramp"):
        vin.thresholds(ramp_result([SEGMENT + DELTA, 1.5 * SEGMENT]), CORNER)


def test_falling_crossing_just_past_the_down_ramp():
    with pytest.raises(ValueError, match="no falling crossing .* down-ramp"):
        vin.thresholds(ramp_result([0.5 * SEGMENT, 2 * SEGMENT + DELTA], stop=2.1 * SEGMENT), CORNER)


@pytest.mark.parametrize("offset, passes", [(DELTA, True), (-DELTA, False)])
def test_vinl_just_below_and_above_vinh(offset, passes):
    result = ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT + offset])
    if passes:
        found = vin.thresholds(result, CORNER)
        assert found.vinl < found.vinh
    else:
        with pytest.raises(ValueError, match="Vinl .* is above Vinh"):
            vin.thresholds(result, CORNER)


# ---------------------------------------------------------------------------
# Runs that give no thresholds
# ---------------------------------------------------------------------------

def test_failed_run():
    with pytest.raises(ValueError, match="failed: timestep too small"):
        vin.thresholds(Result(error="timestep too small"), CORNER)


@pytest.mark.parametrize("name", vin.VECTORS)
def test_missing_vector(name):
    result = ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT])
    del result.vectors[name]

    with pytest.raises(ValueError, match=re.escape(f"has no {name}")):
        vin.thresholds(result, CORNER)


@pytest.mark.parametrize("name", vin.VECTORS)
def test_ragged_waveform(name):
    result = ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT])
    result.vectors[name] = result.vectors[name][:-1]

    with pytest.raises(ValueError, match="points"):
        vin.thresholds(result, CORNER)


@pytest.mark.parametrize("name, value", [(name, value) for name in vin.VECTORS for value in (numpy.nan, numpy.inf)])
def test_non_finite_waveform(name, value):
    result = ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT])
    result.vectors[name][100] = value

    with pytest.raises(ValueError, match="not finite"):
        vin.thresholds(result, CORNER)


def test_time_going_back():
    result = ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT])
    result.vectors["time"][[100, 101]] = result.vectors["time"][[101, 100]]

    with pytest.raises(ValueError, match="time does not increase"):
        vin.thresholds(result, CORNER)


def test_run_ending_before_the_down_ramp_ends():
    with pytest.raises(ValueError, match="spans"):
        vin.thresholds(ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT], stop=1.9 * SEGMENT), CORNER)


def test_ramp_of_another_length():
    with pytest.raises(ValueError, match="turn of the ramp"):
        vin.thresholds(ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT]), CORNER, segment=0.9 * SEGMENT)


@pytest.mark.parametrize("edges, message", [
    ([], "no rising crossing .* up-ramp"),
    ([0.5 * SEGMENT], "no falling crossing .* down-ramp"),
    ([1.2 * SEGMENT, 1.5 * SEGMENT], "no rising crossing .* up-ramp"),
])
def test_no_crossing(edges, message):
    with pytest.raises(ValueError, match=message):
        vin.thresholds(ramp_result(edges), CORNER)


@pytest.mark.parametrize("edges, message", [
    ([0.3 * SEGMENT, 0.4 * SEGMENT, 0.5 * SEGMENT, 1.5 * SEGMENT], "3 times during the up-ramp"),
    ([0.5 * SEGMENT, 1.3 * SEGMENT, 1.4 * SEGMENT, 1.5 * SEGMENT], "3 times during the down-ramp"),
    ([0.5 * SEGMENT, 1.3 * SEGMENT, 1.4 * SEGMENT, 1.5 * SEGMENT, 1.6 * SEGMENT], "4 times during the down-ramp"),
])
def test_chattering_input(edges, message):
    with pytest.raises(ValueError, match=message):
        vin.thresholds(ramp_result(edges), CORNER)


def test_input_falling_on_the_up_ramp():
    with pytest.raises(ValueError, match="falling during the up-ramp"):
        vin.thresholds(ramp_result([0.5 * SEGMENT, 1.5 * SEGMENT], start_high=True), CORNER)


# ---------------------------------------------------------------------------
# Jobs and windows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("vtrip", cells.VTRIP_SETTINGS)
def test_coarse_job_per_vtrip_setting(vtrip):
    job = vin.coarse_job(CORNER, "unused.sp", vtrip)

    assert job.configuration == cells.Configuration(cells.GPIOV2, "001", 0, vtrip)
    assert job.values["oe_n"] == CORNER.vccd
    assert job.values["stop"] == pytest.approx(2 * vin.COARSE_SEGMENT)
    assert job.point_limit >= 2 * vin.COARSE_SEGMENT / vin.COARSE_STEP


def window_corners(coarse):
    pwl, turn, stop = vin.windows(CORNER, coarse)
    pairs = numpy.array(pwl.split(), dtype=float).reshape(-1, 2)
    return pairs, turn, stop


def test_windows_cross_each_coarse_threshold_at_the_full_ramps_slope():
    # by hand at tt: 3.3 V in 20 us is 0.165 V/us, so each 0.5 V window takes 3.03 us; the fast
    # parts move 3.3 V in 0.2 us
    pairs, turn, stop = window_corners(vin.Thresholds(1.3, 1.9))
    numpy.testing.assert_allclose(pairs[:, 1], [0.0, 1.65, 2.15, 3.3, 1.55, 1.05, 0.0])
    slopes = abs(numpy.diff(pairs[:, 1]) / numpy.diff(pairs[:, 0]))
    numpy.testing.assert_allclose(slopes[[1, 4]], CORNER.vddio / vin.SEGMENT)
    numpy.testing.assert_allclose(slopes[[0, 2, 3, 5]], CORNER.vddio / vin.FAST)
    assert turn == pytest.approx(pairs[3, 0]) and stop == pytest.approx(pairs[-1, 0])
    assert pairs[2, 0] - pairs[1, 0] == pytest.approx(0.5 / 0.165e6, rel=1e-3)


def test_windows_stop_at_the_rails():
    pairs, _, _ = window_corners(vin.Thresholds(0.1, 3.2))
    assert pairs[:, 1].min() == 0.0 and pairs[:, 1].max() == CORNER.vddio
    assert numpy.all(numpy.diff(pairs[:, 0]) >= 0)


def windowed_result(coarse, vinl, vinh):
    """IN switching where PAD passes vinh on the way up and vinl on the way down."""
    pairs, turn, stop = window_corners(coarse)
    time = numpy.linspace(0.0, stop, 4001)
    pad = numpy.interp(time, pairs[:, 0], pairs[:, 1])
    up = time <= turn
    wave = numpy.where(up, numpy.where(pad >= vinh, CORNER.vccd, 0.0), numpy.where(pad > vinl, CORNER.vccd, 0.0))
    return Result(vectors={"time": time, "v(pad)": pad, "v(open_in)": wave})


@pytest.mark.parametrize("offset, passes", [(0.149, True), (0.151, False), (-0.151, False)])
def test_windowed_threshold_just_past_its_margin(offset, passes):
    coarse = vin.Thresholds(1.3, 1.9)
    result = windowed_result(coarse, 1.3, 1.9 + offset)
    if passes:
        found = vin.windowed_thresholds(result, CORNER, coarse)
        assert found.vinh == pytest.approx(1.9 + offset, abs=2e-3)
        assert found.vinl == pytest.approx(1.3, abs=2e-3)
    else:
        with pytest.raises(ValueError, match="slow window"):
            vin.windowed_thresholds(result, CORNER, coarse)


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def test_thresholds_simulated_at_tt(tmp_path):
    # the coarse run only: it checks the deck and the reduction, not the values
    path, _ = netlist.write(cells.GPIOV2, tmp_path / "netlist")
    job = vin.coarse_job(CORNER, path.resolve(), 0)

    result = jobs.run([job], tmp_path / "build", workers=1, progress=False)[0]
    found = vin.thresholds(result, CORNER, segment=vin.COARSE_SEGMENT)

    assert 0 < found.vinl < found.vinh < CORNER.vddio
