# ---------------------------------------------------------------------------
# test_iv.py: I-V sweep plan and tables
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix import cells, iv, kit
from abrix.session import Result

CORNERS = list(kit.CORNERS.values())
CONFIGURATION = cells.FIRST
NETLIST = "unused.sp"


# Currents into the pad, made up so that no two sweeps agree anywhere
def enabled_low(volts):
    return 0.02 * volts + 1e-3 * volts ** 3 + 1e-5


def enabled_high(volts):
    return -0.03 * (4.0 - volts) + 2e-3 * volts ** 2 - 2e-5


def disabled(volts):
    return 1e-4 * volts ** 3 + 1e-5 * volts + 3e-6


def staircase_result(pad, current_into_pad):
    _, times = iv.ramp(pad)
    time = numpy.concatenate([[0.0], times])
    into = current_into_pad(numpy.concatenate([[pad[0]], pad]))
    return Result(vectors={"time": time, "i(vpad)": -into, "v(pad)": numpy.concatenate([[pad[0]], pad])},
                  points=len(time))


def synthetic_results(corner, voltages):
    shapes = {"enabled_low": enabled_low, "enabled_high": enabled_high, "disabled": disabled}
    return [staircase_result(sweep.pad, shapes[sweep.name]) for sweep in iv.sweeps(corner, voltages)]


def row(voltages, volts):
    found = numpy.nonzero(numpy.isclose(voltages, volts, rtol=0, atol=1e-9))[0]
    assert len(found) == 1
    return found[0]


# ---------------------------------------------------------------------------
# Sample voltages
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_table_span(corner):
    voltages = iv.table_voltages(corner)

    assert voltages[0] == -5.5
    assert voltages[-1] == 11.0
    assert numpy.all(numpy.diff(voltages) > 1e-3)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_dense_within_1v5_of_each_rail(corner):
    voltages = iv.table_voltages(corner)
    for rail in (0.0, corner.vddio):
        near = voltages[(voltages >= rail - 1.5 - 1e-9) & (voltages <= rail + 1.5 + 1e-9)]

        assert near[0] == pytest.approx(rail - 1.5, abs=1e-9)
        assert near[-1] == pytest.approx(rail + 1.5, abs=1e-9)
        assert numpy.max(numpy.diff(near)) <= 0.01 + 1e-9


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_coarse_elsewhere(corner):
    # 50 mV steps from -5.5 V to 11 V, and 10 mV steps only within this corner's dense spans
    voltages = iv.table_voltages(corner)
    steps = numpy.round(numpy.diff(voltages), 6)
    fine = voltages[1:][steps < 0.05]

    assert set(steps) == {0.01, 0.05}
    assert all(any(low < round(volts * 1000) <= high for low, high in iv.dense_spans_mv(corner)) for volts in fine)
    assert len(voltages) == 331 + 480


def test_dense_spans_of_close_rails_merge():
    assert iv.dense_spans_mv(kit.corner("ss")) == [(-1500, 4500)]
    assert iv.dense_spans_mv(kit.corner("tt")) == [(-1500, 1500), (1800, 4800)]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_pad_near_rail_sampled_densely_in_every_sweep(corner):
    # a sweep's pad voltages within 1.5 V of either rail are no more than 10 mV apart
    for sweep in iv.sweeps(corner, iv.table_voltages(corner)):
        for rail in (0.0, corner.vddio):
            near = sweep.pad[(sweep.pad >= rail - 1.5 - 1e-9) & (sweep.pad <= rail + 1.5 + 1e-9)]
            assert near[0] == pytest.approx(rail - 1.5, abs=1e-9), sweep.name
            assert numpy.max(numpy.diff(near)) <= 0.01 + 1e-9, sweep.name


def test_pinned_rows_are_shared_samples():
    voltages = iv.shared([iv.table_voltages(corner) for corner in CORNERS])
    for pinned in iv.PINNED.values():
        for volts in pinned:
            row(voltages, volts)


# ---------------------------------------------------------------------------
# Point bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("samples", [1, 2, 1231])
def test_point_bound_admits_a_slow_ramp(samples):
    # a ramp needs one time point a sample, more after its bends and where Newton retries
    assert iv.point_limit(samples) >= 10 * samples + 1


def test_point_bound_stops_a_runaway():
    assert iv.point_limit(1231) < 30 * 1231


def test_jobs_carry_the_point_bound():
    corner = kit.corner("tt")
    voltages = numpy.array([0.0, 0.5, 1.0])
    for job, sweep in zip(iv.jobs(CONFIGURATION, corner, NETLIST, voltages), iv.sweeps(corner, voltages)):
        assert job.point_limit == iv.point_limit(len(sweep.pad))


# ---------------------------------------------------------------------------
# Sweep plan
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_enabled_high_at_vddio_less_table(corner):
    voltages = iv.table_voltages(corner)
    plan = {sweep.name: sweep for sweep in iv.sweeps(corner, voltages)}

    numpy.testing.assert_allclose(plan["enabled_high"].pad, numpy.sort(corner.vddio - voltages), rtol=0, atol=1e-9)
    assert (plan["enabled_high"].oe_n, plan["enabled_high"].out) == (0.0, corner.vccd)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_every_pullup_row_simulated(corner):
    voltages = iv.table_voltages(corner)
    plan = {sweep.name: sweep for sweep in iv.sweeps(corner, voltages)}

    # the end rows of [Pullup] sit at VDDIO + 5.5 V and VDDIO - 11 V, off the [Pulldown] rows
    for volts in corner.vddio - voltages:
        row(plan["enabled_high"].pad, volts)
        row(plan["disabled"].pad, volts)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_disabled_sweep_covers_table(corner):
    voltages = iv.table_voltages(corner)
    plan = {sweep.name: sweep for sweep in iv.sweeps(corner, voltages)}

    for volts in voltages:
        row(plan["disabled"].pad, volts)
    assert plan["disabled"].oe_n == corner.vccd
    assert numpy.all(numpy.diff(plan["disabled"].pad) > 0)


# ---------------------------------------------------------------------------
# Currents along the ramp
# ---------------------------------------------------------------------------

def test_ramp_keeps_only_bends():
    # 10 mV steps, then 50 mV steps: the hold, the first bend and the last point are corners
    pad = numpy.array([0.0, 0.01, 0.02, 0.03, 0.08, 0.13])
    pwl, times = iv.ramp(pad)
    pairs = numpy.array(pwl.split(), dtype=float).reshape(-1, 2)

    numpy.testing.assert_allclose(times, iv.SEGMENT * numpy.arange(1, 7))
    numpy.testing.assert_allclose(pairs, [[0.0, 0.0], [0.01, 0.0], [0.04, 0.03], [0.06, 0.13]], atol=1e-12)


def test_ramp_passes_every_sample():
    pad = numpy.array([-1.0, -0.99, -0.98, -0.93, -0.88, -0.87])
    pwl, times = iv.ramp(pad)
    pairs = numpy.array(pwl.split(), dtype=float).reshape(-1, 2)

    numpy.testing.assert_allclose(numpy.interp(times, pairs[:, 0], pairs[:, 1]), pad, atol=1e-12)


def ramp_result(time, volts, into):
    return Result(vectors={"time": numpy.asarray(time), "i(vpad)": -numpy.asarray(into), "v(pad)": numpy.asarray(volts)})


def test_currents_between_time_points_follow_the_curve():
    # a diode knee sampled at 10 mV; past the bend at the end of the hold, ngspice's points fall
    # half a step off the samples
    pad = numpy.arange(0.50, 0.701, 0.01)
    _, times = iv.ramp(pad)
    time = numpy.concatenate([[0.0, times[0]], times[0] + iv.SEGMENT * (numpy.arange(0, len(pad) - 1) + 0.5),
                              [times[-1]]])
    volts = numpy.interp(time, numpy.concatenate([[0.0], times]), numpy.concatenate([[pad[0]], pad]))
    knee = lambda volts: 1e-9 * numpy.exp(volts / 0.026)
    found = iv.currents(ramp_result(time, volts, knee(volts)), pad)

    # within 0.2 % (the end intervals are the worst), where the chord of the two neighbouring
    # points misses by about 2 %
    numpy.testing.assert_allclose(found, knee(pad), rtol=2e-3)
    middle = len(pad) // 2
    chord = (knee(pad[middle] - 0.005) + knee(pad[middle] + 0.005)) / 2
    assert abs(chord / knee(pad[middle]) - 1) > 3e-3


def test_currents_of_a_straight_line_are_exact_in_the_last_interval():
    pad = numpy.array([0.0, 1.0, 2.0])
    time = numpy.array([0.0, 0.01, 0.013, 0.02, 0.024, 0.03])
    volts = numpy.array([0.0, 0.0, 0.3, 1.0, 1.4, 2.0])
    found = iv.currents(ramp_result(time, volts, 2e-3 * volts - 1e-3), pad)

    numpy.testing.assert_allclose(found, [-1e-3, 1e-3, 3e-3], rtol=1e-12)


def test_current_into_pad_is_negated():
    pad = numpy.array([0.5, 1.5])
    result = Result(vectors={"time": numpy.array([0.0, 0.01, 0.02]), "i(vpad)": numpy.array([2.5e-3, 2.5e-3, 2.5e-3]),
                             "v(pad)": numpy.array([0.5, 0.5, 1.5])})

    numpy.testing.assert_allclose(iv.currents(result, pad), [-2.5e-3, -2.5e-3], rtol=1e-12)


def test_pad_off_the_ramp_raises():
    # a ramp cut short holds its last voltage, as a truncated PWL did
    pad = numpy.array([0.0, 1.0, 2.0])
    result = Result(vectors={"time": numpy.array([0.0, 0.01, 0.02, 0.03]), "i(vpad)": numpy.zeros(4),
                             "v(pad)": numpy.array([0.0, 0.0, 1.0, 1.0])})

    with pytest.raises(ValueError, match="ramp holds 2 V"):
        iv.currents(result, pad)


def test_pad_just_within_a_microvolt_passes():
    pad = numpy.array([0.0, 1.0])
    result = Result(vectors={"time": numpy.array([0.0, 0.01, 0.02]), "i(vpad)": numpy.zeros(3),
                             "v(pad)": numpy.array([0.0, 0.0, 1.0 + 0.9e-6])})
    iv.currents(result, pad)
    result.vectors["v(pad)"][-1] = 1.0 + 1.1e-6
    with pytest.raises(ValueError):
        iv.currents(result, pad)


def test_sweep_ending_early_raises():
    pad = numpy.array([0.0, 1.0, 2.0])
    result = Result(vectors={"time": numpy.array([0.0, 0.015, 0.0299]), "i(vpad)": numpy.array([1.0, 2.0, 3.0]),
                             "v(pad)": numpy.array([0.0, 0.5, 2.0])})

    with pytest.raises(ValueError, match="before its last voltage"):
        iv.currents(result, pad)


def test_step_just_past_one_segment_raises():
    pad = numpy.array([0.0, 1.0, 2.0])
    time = numpy.array([0.0, 0.01, 0.02 - 1e-9, 0.03])
    volts = numpy.array([0.0, 0.0, 1.0 - 1e-7, 2.0])
    iv.currents(ramp_result(time, volts, volts), pad)

    time = numpy.array([0.0, 0.01, 0.0201, 0.03])
    volts = numpy.array([0.0, 0.0, 1.01, 2.0])
    with pytest.raises(ValueError, match="further than one"):
        iv.currents(ramp_result(time, volts, volts), pad)


def test_pad_falling_on_a_rising_ramp_raises():
    pad = numpy.array([0.0, 1.0, 2.0])
    time = numpy.array([0.0, 0.01, 0.015, 0.016, 0.02, 0.03])
    volts = numpy.array([0.0, 0.0, 0.5, 0.4, 1.0, 2.0])
    with pytest.raises(ValueError, match="fell"):
        iv.currents(ramp_result(time, volts, volts), pad)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_pulldown_less_disabled(corner):
    voltages = iv.table_voltages(corner)
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))

    numpy.testing.assert_allclose(tables["pulldown"], enabled_low(voltages) - disabled(voltages), rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_pullup_at_vddio_less_table(corner):
    voltages = iv.table_voltages(corner)
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))
    pad = corner.vddio - voltages

    numpy.testing.assert_allclose(tables["pullup"], enabled_high(pad) - disabled(pad), rtol=1e-9, atol=1e-15)


def test_pullup_hand_point():
    corner = kit.corner("tt")
    voltages = iv.table_voltages(corner)
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))

    # table row 1.0 V is pad 2.3 V: -0.03 * 1.7 + 2e-3 * 2.3^2 - 2e-5, less 1e-4 * 2.3^3 + 2.3e-5 + 3e-6
    expected = (-0.051 + 0.01058 - 2e-5) - (1.2167e-3 + 2.3e-5 + 3e-6)
    assert tables["pullup"][row(voltages, 1.0)] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_clamps_sum_to_disabled(corner):
    voltages = iv.table_voltages(corner)
    tables = iv.tables(corner, voltages, synthetic_results(corner, voltages))
    shared = [volts for volts in voltages if numpy.any(numpy.isclose(voltages, corner.vddio - volts, rtol=0, atol=1e-9))]

    # the [POWER Clamp] row of pad voltage V sits at VDDIO - V
    assert len(shared) > 20
    for volts in shared:
        total = tables["gnd_clamp"][row(voltages, volts)] + tables["power_clamp"][row(voltages, corner.vddio - volts)]
        assert total == pytest.approx(disabled(volts), rel=1e-9, abs=1e-15)


def test_failed_sweep_raises():
    corner = kit.corner("tt")
    voltages = iv.table_voltages(corner)
    results = synthetic_results(corner, voltages)
    results[1].error = "timestep too small"

    with pytest.raises(ValueError, match="enabled_high"):
        iv.tables(corner, voltages, results)


def test_missing_sweep_raises():
    corner = kit.corner("tt")
    voltages = iv.table_voltages(corner)

    with pytest.raises((KeyError, ValueError)):
        iv.tables(corner, voltages, synthetic_results(corner, voltages)[:2])


def test_short_sweep_raises_in_tables():
    corner = kit.corner("tt")
    voltages = iv.table_voltages(corner)
    results = synthetic_results(corner, voltages)
    for name in ("time", "i(vpad)"):
        results[2].vectors[name] = results[2].vectors[name][:-1]

    with pytest.raises(ValueError, match="before its last voltage"):
        iv.tables(corner, voltages, results)


# ---------------------------------------------------------------------------
# Coarse spacing
# ---------------------------------------------------------------------------

def coarse_sweep(offsets):
    """A straight 20 mA a volt at 50 mV samples, each named sample moved off the line by a share of its own current."""
    pad = numpy.array([1.0, 1.05, 1.10, 1.15, 1.20])
    current = 0.02 * pad
    for index, share in offsets.items():
        current[index] /= 1 - share
    return {"disabled": (pad, current)}


@pytest.mark.parametrize("share, expected", [(0.0101, 1.01), (0.0099, 0.99)])
def test_coarse_sample_off_its_chord(share, expected):
    # the chord of neighbours that both lie on the line is the line itself
    assert iv.coarse_spacing_error_pct(coarse_sweep({2: share})) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_coarse_worst_in_either_order(first, second):
    # samples 1 and 3 are judged against chords through sample 2, which is on the line
    found = iv.coarse_spacing_error_pct(coarse_sweep({1: first, 3: second}))

    assert found == pytest.approx(2.0, rel=1e-6)


def test_coarse_error_over_one_milliamp_floor():
    pad = numpy.array([0.0, 0.05, 0.10])
    current = numpy.array([0.0, 1e-5, 0.0])

    assert iv.coarse_spacing_error_pct({"disabled": (pad, current)}) == pytest.approx(1.0, rel=1e-9)


def test_dense_samples_not_judged_as_coarse():
    pad = numpy.array([0.0, 0.01, 0.02])
    current = numpy.array([0.0, 5e-3, 0.0])

    assert iv.coarse_spacing_error_pct({"disabled": (pad, current)}) == 0.0


# ---------------------------------------------------------------------------
# Row placement
# ---------------------------------------------------------------------------

def chord_error(values, start, end):
    """Largest relative error of the samples between start and end against their chord."""
    inner = numpy.arange(start + 1, end)
    line = values[start] + (values[end] - values[start]) * (inner - start) / (end - start)
    return numpy.max(abs(line - values[inner]) / values[inner]) if len(inner) else 0.0


def test_exponential_knee_placed_at_known_spacing():
    # exp(V / 25 mV) at 1 mV samples: the chord error depends on the span alone, so the widest
    # span within 1 % is the same everywhere, and the greedy placement must use exactly it
    voltages = numpy.round(numpy.arange(0.0, 0.3 + 1e-12, 0.001), 6)
    values = 1e-6 * numpy.exp(voltages / 0.025)
    widest = max(span for span in range(1, 40) if chord_error(values, 0, span) <= 0.01)
    rows = numpy.searchsorted(voltages, iv.place([(voltages, values, 0.01 * values)]))

    assert widest == 7
    assert numpy.all(numpy.diff(rows)[:-1] == widest)
    assert rows[0] == 0 and rows[-1] == len(voltages) - 1
    for start, end in zip(rows[:-1], rows[1:]):
        assert chord_error(values, start, end) <= 0.01


def test_placement_keeps_ends_and_pinned_rows():
    voltages = numpy.round(numpy.arange(-1.0, 1.0 + 1e-12, 0.01), 6)
    samples = [(voltages, 0.02 * voltages, numpy.full_like(voltages, 1e-6)),
               (voltages, -0.01 * voltages, numpy.full_like(voltages, 1e-6))]

    assert list(iv.place(samples, pinned=(0.3, -0.5))) == [-1.0, -0.5, 0.3, 1.0]


def test_placement_pinned_off_the_samples_raises():
    voltages = numpy.array([0.0, 0.01, 0.02])
    with pytest.raises(iv.PlacementError, match="0.015"):
        iv.place([(voltages, numpy.zeros(3), numpy.ones(3))], pinned=(0.015,))


def test_placement_judges_every_column():
    # the first column is straight, the second bends at the middle sample
    voltages = numpy.array([0.0, 0.1, 0.2])
    straight = (voltages, numpy.array([0.0, 1e-3, 2e-3]), numpy.full(3, 1e-6))
    bent = (voltages, numpy.array([0.0, 2e-3, 2e-3]), numpy.full(3, 1e-6))

    assert list(iv.place([straight, bent])) == [0.0, 0.1, 0.2]
    assert list(iv.place([bent, straight])) == [0.0, 0.1, 0.2]
    assert list(iv.place([straight])) == [0.0, 0.2]


def test_placement_judges_each_column_at_its_own_samples():
    # the second column alone has a sample at 0.1 V, off the line of its shared samples
    shared = (numpy.array([0.0, 0.2]), numpy.array([0.0, 2e-3]), numpy.full(2, 1e-6))
    finer = (numpy.array([0.0, 0.1, 0.2]), numpy.array([0.0, 1.5e-3, 2e-3]), numpy.full(3, 1e-6))

    with pytest.raises(AssertionError):
        assert list(iv.place([shared])) != [0.0, 0.2]
    assert list(iv.place([shared, finer])) == [0.0, 0.2]


def knee_disabled(volts):
    # clamp diodes below VSSIO and above 3.3 V, each a knee into 2 ohm, with a leakage slope between
    def diode(overdrive):
        return 0.5 * 0.04 * numpy.logaddexp(0.0, (overdrive - 0.6) / 0.04)

    return diode(volts - 3.3) - diode(-volts) + 1e-6 * volts


def knee_columns():
    shapes = {"enabled_low": lambda v: enabled_low(v) + knee_disabled(v),
              "enabled_high": lambda v: enabled_high(v) + knee_disabled(v), "disabled": knee_disabled}
    columns = {}
    for corner in CORNERS:
        voltages = iv.table_voltages(corner)
        results = [staircase_result(sweep.pad, shapes[sweep.name]) for sweep in iv.sweeps(corner, voltages)]
        found = iv.measured(corner, voltages, results)
        columns[corner.column] = iv.Column(corner, voltages, iv.tables_from(corner, voltages, found), found)
    return columns


def test_placed_rows_meet_the_bound_at_every_sample():
    columns = knee_columns()
    rows, errors = iv.place_rows(columns)
    shared = iv.shared([column.voltages for column in columns.values()])

    assert sorted(errors) == ["max", "min", "typ"]
    assert max(errors.values()) <= iv.PLACEMENT_PCT
    for name, volts in rows.items():
        assert 2 <= len(volts) <= iv.MAX_ROWS
        assert volts[0] == -5.5 and volts[-1] == 11.0
        assert numpy.all(numpy.isin(volts, shared))
        for pinned in iv.PINNED[name]:
            assert numpy.any(numpy.isclose(volts, pinned, atol=1e-9))


def test_formed_error_of_placed_rows_by_brute_force():
    # the figure place_rows reports, formed again here sample by sample with numpy.interp
    columns = knee_columns()
    rows, errors = iv.place_rows(columns)
    column = columns["max"]
    written = {name: (volts, column.at(name, volts)) for name, volts in rows.items()}
    pad, current = column.found["disabled"]
    keep = (pad >= -5.5) & (pad <= 11.0)
    model = numpy.interp(pad[keep], *written["gnd_clamp"]) + numpy.interp(5.5 - pad[keep], *written["power_clamp"])
    disabled = numpy.max(abs(model - current[keep]) / numpy.maximum(abs(current[keep]), 1e-3)) * 100

    assert disabled <= errors["max"] + 1e-9


def test_too_many_rows_raise(monkeypatch):
    monkeypatch.setattr(iv, "MAX_ROWS", 5)

    with pytest.raises(iv.PlacementError, match="more than the 5"):
        iv.place_rows(knee_columns())


def test_split_step_between_shared_rows_raises():
    # 0.15 mA of disabled current at mid-rail at ss: the clamp tables step at 1.5 V, between
    # ss samples 10 mV apart, while tt and ff share rows there only every 50 mV
    columns = {}
    for corner in CORNERS:
        voltages = iv.table_voltages(corner)
        shapes = {"enabled_low": lambda v: 0.02 * v, "enabled_high": lambda v: -0.02 * (4.0 - v),
                  "disabled": lambda v: 1e-4 * v}
        found = {sweep.name: (sweep.pad, shapes[sweep.name](sweep.pad)) for sweep in iv.sweeps(corner, voltages)}
        columns[corner.column] = iv.Column(corner, voltages, iv.tables_from(corner, voltages, found), found)

    with pytest.raises(iv.PlacementError, match="formed current misses"):
        iv.place_rows(columns)


def test_column_without_a_row_sample_raises():
    column = knee_columns()["typ"]

    with pytest.raises(iv.PlacementError, match="no sample at 1.505"):
        column.at("pulldown", numpy.array([1.0, 1.505]))


# ---------------------------------------------------------------------------
# Formed current
# ---------------------------------------------------------------------------

HAND_ROWS = {
    "pulldown":    (numpy.array([-1.0, 0.0, 2.0, 4.0]), numpy.array([-5e-3, 0.0, 30e-3, 40e-3])),
    "pullup":      (numpy.array([-1.0, 1.0, 3.0, 4.3]), numpy.array([6e-3, -10e-3, -25e-3, -31e-3])),
    "gnd_clamp":   (numpy.array([-1.0, -0.5, 0.0, 4.3]), numpy.array([-20e-3, -1e-3, 0.0, 0.0])),
    "power_clamp": (numpy.array([-1.0, -0.4, 0.0, 4.3]), numpy.array([16e-3, 2e-3, 0.0, 0.0])),
}


def test_formed_low_off_the_rows():
    # PAD 3.5 V at tt: [Pulldown] in its last interval, 30 + 10 * 1.5 / 2 = 37.5 mA; [POWER Clamp]
    # at -0.2 V, half way from 2 mA to 0; [GND Clamp] 0
    found = iv.formed(HAND_ROWS, kit.corner("tt"), numpy.array([3.5]), "enabled_low")

    assert found[0] == pytest.approx(37.5e-3 + 1e-3, rel=1e-12)


def test_formed_high_and_disabled_off_the_rows():
    # PAD -0.75 V at tt: [Pullup] at 4.05 V, in its last interval, -25 - 6 * 1.05 / 1.3 mA;
    # [GND Clamp] half way from -20 to -1 mA
    corner = kit.corner("tt")
    pad = numpy.array([-0.75])
    pullup = -25e-3 - 6e-3 * 1.05 / 1.3

    assert iv.formed(HAND_ROWS, corner, pad, "enabled_high")[0] == pytest.approx(pullup - 10.5e-3, rel=1e-12)
    assert iv.formed(HAND_ROWS, corner, pad, "disabled")[0] == pytest.approx(-10.5e-3, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_formed_error_picks_the_worst(order):
    # two samples off the formed current by 5 % and by 20 % of their own currents, in either order
    corner = kit.corner("tt")
    pad = numpy.array([3.5, 3.9])[list(order)]
    model = iv.formed(HAND_ROWS, corner, pad, "enabled_low")
    misses = numpy.array([1.05, 1.25])[list(order)]
    column = iv.Column(corner, numpy.array([]), {}, {"enabled_low": (pad, model / misses)})

    assert iv.formed_error_pct(HAND_ROWS, column) == pytest.approx(25.0, rel=1e-9)


def test_formed_error_leaves_out_pads_beyond_a_table():
    # at tt [POWER Clamp] ends at PAD = 3.3 + 5.5 V, so 9 V is not judged
    corner = kit.corner("tt")
    column = iv.Column(corner, numpy.array([]), {}, {"disabled": (numpy.array([9.0]), numpy.array([1.0]))})

    assert iv.formed_error_pct(HAND_ROWS, column) == 0.0
