# ---------------------------------------------------------------------------
# test_bench.py: signoff bench errors, rows and reference
# ---------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy
import pytest

from abrix import bench, iv, kit
from abrix.bench import BenchError

HEADER = "corner,voltage,pulldown\n"
VOLTAGES = numpy.array([0.0, 1.0, 2.2, 3.3])
WRITTEN = (VOLTAGES, {"typ": numpy.array([0.0, 1.1e-2, 2.3e-2, 3.1e-2]),
                      "min": numpy.array([0.0, 0.9e-2, 1.8e-2, 2.4e-2])})


# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------

def test_worst_point_first():
    assert bench.error_pct([1.10, 1.01, 0.98], [1.0, 1.0, 1.0]) == pytest.approx(10.0, rel=1e-9)


def test_worst_point_last():
    assert bench.error_pct([0.98, 1.01, 1.10], [1.0, 1.0, 1.0]) == pytest.approx(10.0, rel=1e-9)


def test_error_relative_to_direct():
    # 0.5 mA off 2 mA is 25 %, the 0.5 mA off 20 mA only 2.5 %
    assert bench.error_pct([-2.5e-3, 20.5e-3], [-2.0e-3, 20.0e-3]) == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("table, direct", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [math.nan, 2.0]),
    ([1.0, math.inf], [1.0, 2.0]),
    ([1.0, 2.0], [1.0, 0.0]),
])
def test_unusable_values_raise(table, direct):
    with pytest.raises(BenchError):
        bench.error_pct(table, direct)


# ---------------------------------------------------------------------------
# Bench rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [("tt", [1.0, 2.2, 3.3]), ("ss", [1.0, 2.0, 3.0]), ("ff", [2.0, 3.7, 5.5])])
def test_bench_voltages_near_thirds(name, expected):
    at = bench.bench_voltages(kit.corner(name), iv.PINNED["pulldown"])

    numpy.testing.assert_allclose(at, expected, rtol=0, atol=1e-9)


def test_table_at_in_asked_order():
    numpy.testing.assert_array_equal(bench.table_at(WRITTEN, "min", [2.2, 1.0]), [1.8e-2, 0.9e-2])


def test_table_at_rounded_voltage():
    numpy.testing.assert_array_equal(bench.table_at(WRITTEN, "typ", [3.3 + 1e-7]), [3.1e-2])


@pytest.mark.parametrize("volts", [[1.05], [1.0, 4.0], [-0.1]])
def test_table_at_missing_row_raises(volts):
    with pytest.raises(BenchError, match="no row"):
        bench.table_at(WRITTEN, "typ", volts)


# ---------------------------------------------------------------------------
# Recorded reference
# ---------------------------------------------------------------------------

def test_reference_read(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("# pulldown reference\n" + HEADER + "tt,1,1.5e-2\ntt,2.2,2.5e-2\nss,1,1.1e-2\n")
    found = bench.read_reference(path)

    assert sorted(found) == ["ss", "tt"]
    numpy.testing.assert_array_equal(found["tt"], [[1.0, 1.5e-2], [2.2, 2.5e-2]])


@pytest.mark.parametrize("text", [
    "tt,1,1.5e-2\n",
    "corner,volts,pulldown\ntt,1,1.5e-2\n",
    HEADER + "tt,1,fast\n",
    HEADER + "tt,one,1.5e-2\n",
    HEADER + "tt,1\n",
    "",
])
def test_garbled_reference_raises(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)

    with pytest.raises(BenchError):
        bench.read_reference(path)


def test_reference_without_rows_raises(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("# pulldown reference\n" + HEADER)

    with pytest.raises(BenchError):
        bench.read_reference(path)


def test_missing_reference_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.read_reference(tmp_path / "absent.csv")


def test_recorded_reference_has_each_corner():
    assert bench.REFERENCE.exists(), f"{bench.REFERENCE.name} is written by 'abrix bench record-ref' and committed"
    found = bench.read_reference()

    assert sorted(found) == ["ff", "ss", "tt"]
    for name, rows in found.items():
        # ivref_bench looks each recorded voltage up in the written table
        numpy.testing.assert_allclose(rows[:, 0], bench.bench_voltages(kit.corner(name), iv.PINNED["pulldown"]),
                                      rtol=0, atol=1e-6)
        assert numpy.all(numpy.isfinite(rows[:, 1]))


# ---------------------------------------------------------------------------
# Points between rows
# ---------------------------------------------------------------------------

def table(voltage, current):
    return numpy.array(voltage, float), {column: numpy.array(current, float) for column in ("typ", "min", "max")}


# rows 10 mV apart near the rails of tt, 0.5 V apart elsewhere: fourteen far [Pulldown] intervals
# within the tables at tt
FAR = [-5.5, -5.0, -4.5, -4.0, -3.5, -3.0, -2.5] + [5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 9.0, 10.0, 11.0]
NEAR = [-0.02, -0.01, 0.0, 0.01, 3.28, 3.29, 3.3, 3.31]
STEPS = sorted(FAR + NEAR)
MODEL = {
    "pulldown":    table(STEPS, [0.01 * volts for volts in STEPS]),
    "pullup":      table([-5.5, 0.0, 11.0], [0.0, 0.0, 0.0]),
    "gnd_clamp":   table([-5.5, 0.0, 11.0], [0.0, 0.0, 0.0]),
    "power_clamp": table([-5.5, 0.0, 11.0], [0.0, 0.0, 0.0]),
}


def test_between_points_inside_intervals_and_off_the_grid():
    near, far = bench.between_points(MODEL, kit.corner("tt"))
    rows = numpy.array(STEPS)

    for volts in numpy.concatenate([near, far]):
        assert not numpy.any(numpy.isclose(rows, volts, atol=1e-6))
        millivolts = volts * 1000
        assert abs(millivolts - round(millivolts / 10) * 10) >= 1.0


def test_between_points_near_each_rail_interval():
    # every [Pulldown] interval touching 0 V +- 1.5 V or 3.3 V +- 1.5 V, taken 3 mV past its middle
    near, _ = bench.between_points(MODEL, kit.corner("tt"))

    for volts in (-0.012, -0.002, 0.008, 3.288, 3.298, 3.308, 4.158):
        assert numpy.any(numpy.isclose(near, volts, atol=1e-9)), volts
    assert numpy.all(numpy.minimum(abs(near), abs(near - 3.3)) <= 1.5)


def test_between_points_far_from_the_rails():
    _, far = bench.between_points(MODEL, kit.corner("tt"))

    # [Pulldown] gives fourteen; the middle of its interval from 0.01 V to 3.28 V is 1.648 V, more
    # than 1.5 V from both rails; [Pullup] and [POWER Clamp] add 6.047 V and -2.203 V, and
    # [GND Clamp] 5.503 V
    assert len(far) == 18
    for volts in (-5.247, -3.247, 1.648, 5.253, 8.753, 6.047, -2.203, 5.503):
        assert numpy.any(numpy.isclose(far, volts, atol=1e-9)), volts
    assert numpy.all(numpy.minimum(abs(far), abs(far - 3.3)) > 1.5)
    # 9.5 V and above lie past the [POWER Clamp] table at tt, whose last row is PAD = 8.8 V
    assert far.max() < 8.8


def test_far_points_spread_where_few_intervals_lie_away():
    # two intervals a table give four points away from the rails, so ten more are spread along
    # -5.5 V to -1.5 V and 4.8 V to 8.8 V, the parts of the intervals away from the rails at tt
    wide = table([-5.5, 0.0, 11.0], [0.0, 0.0, 0.0])
    model = {name: wide for name in MODEL}
    _, far = bench.between_points(model, kit.corner("tt"))

    assert len(far) >= 10
    assert numpy.all(((far > -5.5) & (far < -1.5)) | ((far > 4.8) & (far < 8.8)))
    for volts in far:
        millivolts = volts * 1000
        assert abs(millivolts - round(millivolts / 10) * 10) >= 1.0
    # both parts are judged
    assert numpy.sum(far < 0) >= 4 and numpy.sum(far > 0) >= 4


def test_no_span_away_from_the_rails_raises():
    # tables from -1.4 V to 1.4 V leave no PAD voltage at which all four are defined at tt
    narrow = table([-1.4, 0.0, 1.4], [0.0, 0.0, 0.0])

    with pytest.raises(BenchError, match="away from the rails"):
        bench.between_points({name: narrow for name in MODEL}, kit.corner("tt"))


def test_rows_too_close_for_a_point_raise():
    model = dict(MODEL, pulldown=table([-5.5, 0.0, 0.005, 11.0], [0.0, 0.0, 0.0, 0.0]))

    with pytest.raises(BenchError, match="closer than"):
        bench.between_points(model, kit.corner("tt"))


# ---------------------------------------------------------------------------
# Direct run output
# ---------------------------------------------------------------------------

PADS = numpy.array([1.5, 0.5, -0.5])
TIMES = bench.STAIR * numpy.arange(1, 4)


def wrdata(tmp_path, text):
    path = tmp_path / "between_disabled.txt"
    path.write_text(text)
    return path


def good_rows(pads=PADS, current=(2e-3, 4e-3, 8e-3)):
    rows = [(0.0, pads[0], current[0])] + list(zip(TIMES, pads, current))
    return "".join(f" {time:.9e} {volts:.9e} {amps:.9e}\n" for time, volts, amps in rows)


def test_wrdata_read_into_the_pad(tmp_path):
    path = wrdata(tmp_path, " time v(pad) i(vpad)\n" + good_rows())

    numpy.testing.assert_allclose(bench.read_wrdata(path, TIMES, PADS), [-2e-3, -4e-3, -8e-3], rtol=1e-9)


def test_wrdata_interpolated_between_time_points(tmp_path):
    # ngspice's points fall either side of the middle staircase time
    text = " time v(pad) i(vpad)\n" + "".join(f" {t:.9e} {v:.9e} {i:.9e}\n" for t, v, i in [
        (0.0, 1.5, 2e-3), (1e-3, 1.5, 2e-3), (1.5e-3, 1.0, 3e-3), (2.5e-3, 0.0, 5e-3), (3e-3, -0.5, 8e-3)])
    path = wrdata(tmp_path, text)

    numpy.testing.assert_allclose(bench.read_wrdata(path, TIMES, PADS), [-2e-3, -4e-3, -8e-3], rtol=1e-9)


@pytest.mark.parametrize("text, message", [
    (None, "not written"),
    ("", "does not start"),
    (" time i(vpad) v(pad)\n" + good_rows(), "does not start"),
    (" time v(pad) i(vpad)\n 0 1.5 nan\n 3e-3 -0.5 1e-3\n", "not finite"),
    (" time v(pad) i(vpad)\n 0 1.5 2e-3\n 3e-3 -0.5\n", "complete rows"),
    (" time v(pad) i(vpad)\n 0 1.5 2e-3\n 3e-3 -0.5 fast\n", "not a number"),
    (" time v(pad) i(vpad)\n 0 1.5 2e-3\n 2e-3 0.5 4e-3\n", "before its last point"),
    (" time v(pad) i(vpad)\n" + good_rows(pads=[1.5, 0.5, -0.4999]), "PAD reached"),
], ids=["missing", "empty", "swapped columns", "nan", "short row", "word", "ends early", "off the staircase"])
def test_garbled_wrdata_raises(tmp_path, text, message):
    path = tmp_path / "between_disabled.txt" if text is None else wrdata(tmp_path, text)

    with pytest.raises(BenchError, match=message):
        bench.read_wrdata(path, TIMES, PADS)


# ---------------------------------------------------------------------------
# Errors between rows
# ---------------------------------------------------------------------------

ROW_BOUND = next(row["max"] for row in tomllib.loads((Path(bench.ROOT) / "signoff" / "gpiov2.toml").read_text())["spec"]
                 if row["name"] == "iv_between_rows")
FLAT = {
    "pulldown":    table([-5.5, 11.0], [0.02, 0.02]),
    "pullup":      table([-5.5, 11.0], [-0.03, -0.03]),
    "gnd_clamp":   table([-5.5, 11.0], [-0.004, -0.004]),
    "power_clamp": table([-5.5, 11.0], [0.001, 0.001]),
}


def direct_off_by(shares):
    """Direct currents at two pads that the flat model misses by the given shares of each direct current."""
    formed = {"enabled_low": 0.017, "enabled_high": -0.033, "disabled": -0.003}
    return {state: numpy.array([formed[state] / (1 + share) for share in shares]) for state in bench.STATES}


@pytest.mark.parametrize("share, passes", [(0.0201, False), (0.0199, True)])
def test_between_rows_figure_against_its_row(share, passes):
    pads = numpy.array([0.2, 1.7])
    errors = bench.between_errors(FLAT, "typ", 3.3, pads, direct_off_by([0.0, share]))
    found = bench.worst(errors, pads)

    assert found[0] == pytest.approx(share * 100, rel=1e-6)
    assert (found[0] <= ROW_BOUND) == passes


@pytest.mark.parametrize("shares, pad", [([0.05, 0.01], 0.2), ([0.01, 0.05], 1.7)])
def test_between_rows_worst_in_either_order(shares, pad):
    pads = numpy.array([0.2, 1.7])
    found = bench.worst(bench.between_errors(FLAT, "typ", 3.3, pads, direct_off_by(shares)), pads)

    assert found[0] == pytest.approx(5.0, rel=1e-6)
    assert found[2] == pad


def test_between_rows_worst_across_states():
    pads = numpy.array([0.2])
    errors = {"enabled_low": numpy.array([1.0]), "enabled_high": numpy.array([3.0]), "disabled": numpy.array([2.0])}

    assert bench.worst(errors, pads) == (3.0, "enabled_high", 0.2)


def test_between_rows_error_over_one_milliamp_floor():
    # 0.5 mA of direct current, formed at 0.51 mA: 10 uA over 1 mA
    pads = numpy.array([0.2])
    model = dict(FLAT, gnd_clamp=table([-5.5, 11.0], [0.0, 0.0]), power_clamp=table([-5.5, 11.0], [0.51e-3, 0.51e-3]))
    direct = {state: numpy.array([0.5e-3]) for state in bench.STATES}

    assert bench.between_errors(model, "typ", 3.3, pads, direct)["disabled"][0] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("errors", [
    {"disabled": numpy.array([1.0, math.nan])},
    {"disabled": numpy.array([1.0])},
    {},
], ids=["nan", "short", "no state"])
def test_unusable_between_errors_raise(errors):
    with pytest.raises(BenchError):
        bench.worst(errors, numpy.array([0.2, 1.7]))


# ---------------------------------------------------------------------------
# Worst over the models of a scope
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[(0.4, "gpiov2_dm110_slow0"), (1.3, "gpiov2_dm110_slow1")],
                                    [(1.3, "gpiov2_dm110_slow1"), (0.4, "gpiov2_dm110_slow0")]])
def test_worst_model_in_either_order(values):
    assert bench.worst_model(values) == (1.3, "gpiov2_dm110_slow1")


def test_no_model_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_model([])


# ---------------------------------------------------------------------------
# zfit and pair figures
# ---------------------------------------------------------------------------

import pair_tables
from abrix import cells, flow, zfit


def network_fits(**changed):
    found = {}
    for network in zfit.NETWORKS:
        series = None if network.series is None else (network.series[1], network.series[0], network.series[2])
        series = changed.get(network.name, series)
        frequencies = pair_tables.sweep(zfit.SYNTHETIC_FREQUENCY)
        found[network.name] = zfit.fit_sweep(frequencies, *pair_tables.currents(series, network.common, frequencies),
                                             zfit.SYNTHETIC_FREQUENCY)
    return found


def test_zfit_figures_of_built_networks():
    figures, rule = bench.zfit_figures(network_fits())
    assert rule == 1
    assert set(bench.ZFIT_FIGURES) <= set(figures)
    assert max(figures.values()) < 1e-6


def test_zfit_wrong_element_leaves_its_figure_out_and_breaks_the_rule():
    figures, rule = bench.zfit_figures(network_fits(rx=("C", 220.0, 0.5e-12)))
    assert rule == 0 and "rx_series_l" not in figures


def test_zfit_missing_network_raises():
    found = network_fits()
    del found["tx"]
    with pytest.raises(BenchError, match="tx"):
        bench.zfit_figures(found)


def pair_fits(c_comp=0.6e-12, termination=100.0, single_c=None, resistance=2.7e5):
    """(pair, differential, common, single) of one receiver state from known elements."""
    frequency = cells.FIRST.frequency
    frequencies = pair_tables.sweep(frequency)
    pair = zfit.fit_sweep(frequencies, *pair_tables.currents(("R", termination, 0.0), (resistance, c_comp), frequencies), frequency)
    alone = zfit.fit_sweep(frequencies, *pair_tables.currents(None, (resistance, single_c or c_comp), frequencies), frequency)
    differential = zfit.true_differential(pair.series, pair.common, frequency)
    common = zfit.true_common(pair.common, frequency)
    return pair, differential, common, alone


def one_state(**given):
    return {"low": pair_fits(**given)}


def test_pair_figures_of_a_clean_pair():
    z_series, z_comm, pseudo_diff, pseudo_comm, true = bench.pair_figures(cells.FIRST, 0.6e-12, one_state())
    assert z_series < 1e-6 and z_comm < 1e-6 and true < 1e-6
    # by hand at 50 MHz: Y_series = 10 mS and Y_comm = 1 / 270 kohm + j 0.1885 mS, so both pseudo
    # errors are |Y_series| / |Y_series + Y_comm| = 0.01 / 0.0100055 = 99.945 %
    assert pseudo_diff == pytest.approx(99.945, abs=0.001)
    assert pseudo_comm == pytest.approx(99.945, abs=0.001)


def test_pseudo_figures_read_the_direct_runs():
    # direct differential impedance halved and common-mode impedance doubled, by hand: Y_se is
    # 10 mS + Y_comm, so 2 / Y_se is about 199.6 ohm against Z_dd / 2 = 49.99 ohm (299 %), and
    # 1 / (2 Y_se) about 50 ohm against 2 Z_comm / 2 = 104 - j 5303 ohm at 0.6 pF (99.97 %)
    pair, differential, common, alone = pair_fits()
    y_series, y_comm = 0.01, 1 / 2.7e5 + 2j * math.pi * 50e6 * 0.6e-12
    expected_diff = abs(2 / (y_series + y_comm) - differential / 2) / abs(differential / 2) * 100
    expected_comm = abs(1 / (2 * (y_series + y_comm)) - 2 * common) / abs(2 * common) * 100
    found = bench.pair_figures(cells.FIRST, 0.6e-12, {"low": (pair, differential / 2, common * 2, alone)})
    assert found[2] == pytest.approx(expected_diff, rel=1e-6) and 290 < found[2] < 310
    assert found[3] == pytest.approx(expected_comm, rel=1e-6) and 99.9 < found[3] < 100


def test_c_comp_written_in_ff_as_pf_fails_z_comm():
    assert bench.pair_figures(cells.FIRST, 0.6e-9, one_state())[1] > 99


@pytest.mark.parametrize("written, over", [(0.6e-12 * 1.0102, True), (0.6e-12 / 1.0102, True), (0.6e-12 * 1.0098, False)])
def test_z_comm_just_either_side_of_one_percent_both_ways(written, over):
    assert (bench.pair_figures(cells.FIRST, written, one_state())[1] > 1.0) == over


def test_z_comm_takes_the_worse_of_c_and_r():
    pair, differential, common, _ = pair_fits()
    *_, single = pair_fits(resistance=2.7e5 * 1.05)
    assert bench.pair_figures(cells.FIRST, 0.6e-12, {"low": (pair, differential, common, single)})[1] == pytest.approx(4.76, abs=0.01)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_z_comm_holds_the_mean_of_unequal_states_to_the_written_c_comp(order):
    # IN low 0.568 pF and IN high 0.606 pF: the mean 0.587 pF is written, and either state alone
    # is 3.2 % from it, so the row holds only when the bench takes the mean
    states = {"low": pair_fits(c_comp=0.568e-12), "high": pair_fits(c_comp=0.606e-12)}
    measured = {state: states[state] for state in order}
    assert bench.pair_figures(cells.FIRST, 0.587e-12, measured)[1] < 1e-6
    assert bench.pair_figures(cells.FIRST, 0.568e-12, measured)[1] == pytest.approx(3.345, abs=0.01)
    assert bench.pair_figures(cells.FIRST, 0.606e-12, measured)[1] == pytest.approx(3.135, abs=0.01)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_each_state_against_the_single_pad_takes_the_worse_state(worse):
    # the single pad's run in one state 2 % off in C: the figure is that state's, in either order
    measured = {}
    for state in ("low", "high"):
        pair, differential, common, alone = pair_fits()
        if state == worse:
            *_, alone = pair_fits(single_c=0.6e-12 * 1.02)
        measured[state] = (pair, differential, common, alone)
    assert bench.pair_figures(cells.FIRST, 0.6e-12, measured)[1] == pytest.approx(100 * 0.02 / 1.02, abs=1e-3)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_z_series_takes_the_worse_state(worse):
    measured = {state: pair_fits(termination=102.0 if state == worse else 101.0) for state in ("low", "high")}
    assert bench.pair_figures(cells.FIRST, 0.6e-12, measured)[0] == pytest.approx(2.0, rel=1e-6)


def test_pair_without_series_element_or_state_raises():
    _, differential, common, alone = pair_fits()
    with pytest.raises(BenchError, match="termination was not seen"):
        bench.pair_figures(cells.FIRST, 0.6e-12, {"low": (alone, differential, common, alone)})
    with pytest.raises(BenchError, match="no receiver state"):
        bench.pair_figures(cells.FIRST, 0.6e-12, {})


def test_read_nodes_fails_on_a_missing_or_garbled_file(tmp_path):
    configuration, corner = cells.FIRST, kit.corner("tt")
    path = flow.tables_folder(tmp_path, corner.name, configuration.cell) / f"{configuration.name}.nodes.json"
    with pytest.raises(flow.FlowError, match="missing"):
        bench.read_nodes(tmp_path, configuration, corner)
    path.parent.mkdir(parents=True)
    path.write_text('{"low": {"xdut.a": 1.0}}')
    with pytest.raises(BenchError, match="IN low and IN high"):
        bench.read_nodes(tmp_path, configuration, corner)
    path.write_text('{"low": {"xdut.a": 1.0}, "high": {"xdut.a": "x"}}')
    with pytest.raises(BenchError, match="IN low and IN high"):
        bench.read_nodes(tmp_path, configuration, corner)
    path.write_text('{"low": {"xdut.a": 1.0}, "high": {"xdut.a": 0.0}}')
    assert bench.read_nodes(tmp_path, configuration, corner)["high"] == {"xdut.a": 0.0}


# ---------------------------------------------------------------------------
# the recorded pulldown
# ---------------------------------------------------------------------------

def reference_model(scale=1.0):
    voltage = numpy.array([0.0, 1.1, 2.2, 3.3])
    current = {column: scale * 1e-2 * voltage for column in ("typ", "min", "max")}
    return {cells.FIRST.name: {"pulldown": (voltage, current)}}


REFERENCE_ROWS = {"tt": numpy.array([[1.1, 1.1e-2], [2.2, 2.2e-2], [3.3, 3.3e-2]])}


@pytest.mark.parametrize("scale, over", [(1.0201, True), (1 / 1.0205, True), (1.0199, False)])
def test_pulldown_ref_just_either_side_of_two_percent(scale, over):
    figure = bench.pulldown_ref_figure(reference_model(scale), kit.corner("tt"), REFERENCE_ROWS)
    assert (figure > 2.0) == over


def test_pulldown_ref_without_its_model_or_corner_raises():
    with pytest.raises(BenchError, match="holds no"):
        bench.pulldown_ref_figure({}, kit.corner("tt"), REFERENCE_ROWS)
    with pytest.raises(BenchError, match="no rows for corner ss"):
        bench.pulldown_ref_figure(reference_model(), kit.corner("ss"), REFERENCE_ROWS)


def test_models_judged_are_the_written_ones_less_those_left_out(tmp_path, monkeypatch):
    from test_extrapolated import synthetic_build

    corners = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
    configurations = [cells.Configuration(cells.GPIOV2, "110", 0), cells.Configuration(cells.GPIOV2, "110", 1)]
    monkeypatch.setitem(cells.SCOPES, "full", configurations)
    synthetic_build(tmp_path, corners, configurations)
    from test_extrapolated import step_check_record

    stem = flow.tables_folder(tmp_path, "tt", cells.GPIOV2) / configurations[0].name
    records = flow.read_json(stem.with_suffix(".steps.json"), "step check")
    records["50ohm_vddio_fall"] = step_check_record(False, (2.32, 0.5, 3.85, 0.7))
    flow._write_json(stem.with_suffix(".steps.json"), records)
    flow.write_ibis(tmp_path, cells.GPIOV2, configurations, corners, "test run")
    names = [configuration.name for configuration, _ in bench._models(tmp_path, "full")]
    assert names == [configurations[1].name]
    # a model missing from the file with no word of it is an error
    flow.left_out_path(tmp_path, cells.GPIOV2).unlink()
    with pytest.raises(BenchError, match="no model"):
        bench._models(tmp_path, "full")
