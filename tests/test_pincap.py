# ---------------------------------------------------------------------------
# test_pincap.py: input pin capacitance, its reduction and its RC check
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy
import pytest

import pair_tables
from abrix import cells, flow, jobs, kit, liberty, netlist, pincap
from abrix.flow import FlowError
from abrix.jobs import DeckJob
from abrix.pincap import NoCapacitance
from abrix.session import Result

from test_extrapolated import CELL, synthetic_build

TT = kit.corner("tt")
CORNERS = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
FF = 1e-15
SWING = 1.8
VDDIO = 3.3
FIRST, SECOND, STOP = pincap.times()


# ---------------------------------------------------------------------------
# synthetic runs
# ---------------------------------------------------------------------------

def sample_times(points, corners, width=1e-15):
    """Times from 0 to the end of the run, with a pair width apart at each corner, so that a
    current that steps there steps between the two."""
    return numpy.union1d(numpy.linspace(0.0, STOP, points), [moment + offset for moment in corners for offset in (0, width)])


def synthetic_run(pin="OE_N", c_rise=9 * FF, c_fall=8 * FF, leak=(2e-12, 5e-7, -3e-7), tau=0.2e-9, swing=SWING,
                  pad_start=0.0, points=40001, extra=()):
    """(time, volts, current, pad) of a pin's run as ngspice gives it: the source current flows into
    its positive node, so a delivered charge is negative current. Each edge's charge C * swing
    flows half during the ramp and half in a tail of time constant tau, and the standing current
    steps from one leak to the next at the middle of each ramp. extra adds (time, charge) packets
    of 50 ps."""
    width = 0.05e-9
    corners = [pincap.SWITCH_AT + pincap.SWITCH_TIME] + [moment for moment, _ in extra] + [moment + width for moment, _ in extra]
    corners += [begin + share * pincap.RAMP for begin, _ in pincap.edges(pin) for share in (0, 0.5, 1)]
    time = sample_times(points, corners)
    rest = swing * pincap.levels()[pin]
    volts = numpy.interp(time, [FIRST, FIRST + pincap.RAMP, SECOND, SECOND + pincap.RAMP],
                         [rest, swing - rest, swing - rest, rest])
    delivered = numpy.zeros_like(time)
    standing = numpy.full_like(time, leak[0])
    for (begin, rising), after in zip(pincap.edges(pin), leak[1:]):
        charge = (c_rise if rising else -c_fall) * swing
        delivered[(time > begin) & (time <= begin + pincap.RAMP)] += charge / 2 / pincap.RAMP
        later = time > begin + pincap.RAMP
        delivered[later] += charge / 2 / tau * numpy.exp(-(time[later] - begin - pincap.RAMP) / tau)
        standing[time > begin + pincap.RAMP / 2] = after
    for moment, charge in extra:
        delivered[(time > moment) & (time <= moment + width)] += charge / width
    pad = numpy.where(time <= pincap.SWITCH_AT + pincap.SWITCH_TIME, pad_start, 0.0)
    return time, volts, -(delivered + standing), pad


def measured(run, pin="OE_N", swing=SWING):
    time, volts, current, pad = run
    return pincap.measure(pin, time, volts, current, pad, swing, VDDIO)


# ---------------------------------------------------------------------------
# charge over swing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("c_rise, c_fall", [(9 * FF, 8 * FF), (8 * FF, 9 * FF)], ids=["rise larger", "fall larger"])
@pytest.mark.parametrize("pin", ["OE_N", "DM[2]"], ids=["rests low", "rests high"])
def test_known_capacitance_each_edge_its_own(pin, c_rise, c_fall):
    rise, fall = measured(synthetic_run(pin, c_rise, c_fall), pin)

    assert rise == pytest.approx(c_rise, rel=1e-3)
    assert fall == pytest.approx(c_fall, rel=1e-3)


def test_leakage_is_not_charge():
    """50 uA after the first edge carries 1 pC over the hold, 62 times the pin's charge."""
    run = synthetic_run(leak=(2e-12, 5e-5, -3e-5))
    time, _, current, _ = run
    window = (time >= FIRST) & (time <= SECOND)
    plain = -numpy.trapezoid(current[window], time[window]) / SWING

    assert abs(plain - 9 * FF) > 50 * 9 * FF
    assert measured(run) == pytest.approx((9 * FF, 8 * FF), rel=1e-3)


def test_leakage_that_differs_before_and_after_an_edge():
    for leak in ((0.0, 1e-6, 0.0), (1e-6, 0.0, 1e-6), (-2e-7, 3e-7, -4e-7)):
        assert measured(synthetic_run(leak=leak)) == pytest.approx((9 * FF, 8 * FF), rel=1e-3), leak


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_charge_late_in_the_hold_just_either_side_of_settled(share, settled):
    """A packet at 60 % of the first hold, after its middle and before its last quarter, is share
    of the rise's charge that it joins."""
    packet = share / (1 - share) * 9 * FF * SWING
    run = synthetic_run(extra=[(FIRST + pincap.RAMP + 0.6 * pincap.HOLD, packet)])
    if settled:
        assert measured(run)[0] == pytest.approx(9 * FF + packet / SWING, rel=1e-3)
    else:
        with pytest.raises(NoCapacitance, match="after the middle of its hold"):
            measured(run)


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_standing_current_drift_just_either_side_of_settled(share, settled):
    """A packet in the last eighth of the first hold raises the standing current of that half
    alone. Taken off over the window from the ramp's middle to the last quarter (length L), it
    costs the charge x = packet L / tail, and the two halves disagree by 2 x, which is share of
    the charge left when x = share Q / (2 + share)."""
    tail = pincap.TAIL_SHARE * pincap.HOLD
    length = SECOND - tail - (FIRST + pincap.RAMP / 2)
    charge = 9 * FF * SWING
    packet = share * charge / (2 + share) * tail / length
    run = synthetic_run(extra=[(SECOND - 2e-9, packet)])
    if settled:
        assert measured(run)[0] == pytest.approx((charge - packet * length / tail) / SWING, rel=1e-3)
    else:
        with pytest.raises(NoCapacitance, match="standing current's drift"):
            measured(run)


def test_a_slow_tail_is_not_settled():
    with pytest.raises(NoCapacitance, match="not settled"):
        measured(synthetic_run(tau=3e-9))


def test_charge_of_the_wrong_sense():
    time, volts, current, pad = synthetic_run()
    with pytest.raises(NoCapacitance, match="wrong sense"):
        pincap.measure("OE_N", time, volts, -current, pad, SWING, VDDIO)


@pytest.mark.parametrize("scale, passes", [(0.9901, True), (0.9899, False), (1.0099, True), (1.0101, False)])
def test_swing_just_either_side_of_its_bound(scale, passes):
    run = synthetic_run(swing=SWING * scale)
    if passes:
        measured(run)
    else:
        with pytest.raises(NoCapacitance, match="moved"):
            measured(run)


@pytest.mark.parametrize("start, passes", [(0.329, True), (0.331, False), (-0.331, False)])
def test_driven_start_just_either_side_of_its_band(start, passes):
    run = synthetic_run(pad_start=start)
    if passes:
        measured(run)
    else:
        with pytest.raises(NoCapacitance, match="driven start"):
            measured(run)


def garbled_runs():
    time, volts, current, pad = synthetic_run(points=2001)
    short = time < STOP - 1e-9
    return {
        "ragged": (time, volts[:-1], current, pad),
        "not finite": (time, volts, numpy.where(time > SECOND, numpy.nan, current), pad),
        "words": (time, ["high"] * len(time), current, pad),
        "empty": ([], [], [], []),
        "two dimensional": (time[None, :], volts[None, :], current[None, :], pad[None, :]),
        "time falls": (time[::-1], volts, current, pad),
        "short": (time[short], volts[short], current[short], pad[short]),
    }


@pytest.mark.parametrize("name", list(garbled_runs()))
def test_garbled_run_fails(name):
    with pytest.raises(NoCapacitance):
        measured(garbled_runs()[name])


@pytest.mark.parametrize("swing, vddio", [(0.0, VDDIO), (-SWING, VDDIO), (SWING, 0.0), (math.nan, VDDIO)])
def test_no_swing_fails(swing, vddio):
    time, volts, current, pad = synthetic_run()
    with pytest.raises(NoCapacitance, match="no capacitance"):
        pincap.measure("OE_N", time, volts, current, pad, swing, vddio)


def test_integral_interpolates_at_both_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 2.0, 2.0, 5.0])

    # 0.5 to 2.5: 0.75 + 2 + 1.375
    assert pincap.integral(time, values, 0.5, 2.5) == pytest.approx(4.125, rel=1e-12)
    with pytest.raises(NoCapacitance, match="does not cover"):
        pincap.integral(time, values, 0.5, 3.5)


# ---------------------------------------------------------------------------
# rise and fall, or one capacitance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("larger, split", [(1.0499, False), (1.0501, True)])
@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
def test_split_just_either_side_of_five_percent(larger, split, order):
    rise, fall = (larger * 10 * FF, 10 * FF) if order == "rise larger" else (10 * FF, larger * 10 * FF)
    found = pincap.written(rise, fall)

    assert found["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-12)
    assert ("rise_capacitance" in found) == split and ("fall_capacitance" in found) == split
    if split:
        assert (found["rise_capacitance"], found["fall_capacitance"]) == (rise, fall)


@pytest.mark.parametrize("rise, fall", [(0.0, FF), (FF, -FF), (math.nan, FF), (FF, math.inf), ("1e-15", FF), (None, FF)])
def test_written_refuses_garbled_values(rise, fall):
    with pytest.raises(NoCapacitance, match="cannot be written"):
        pincap.written(rise, fall)


# ---------------------------------------------------------------------------
# swing, levels and decks
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def header():
    return liberty.read_header(kit.liberty(CELL, "tt"), CELL)


def test_swing_is_the_related_power_pin(header):
    """OE_N and OUT are on VCCHIB and the others on VCCD in the kit's header; both are 1.8 V at tt."""
    assert header.pin_supplies["OE_N"][0] == "VCCHIB" and header.pin_supplies["DM[1]"][0] == "VCCD"
    for pin in pincap.PINS:
        assert pincap.swing(header, TT, pin) == 1.8


def test_swing_refuses_a_voltage_map_that_is_not_the_deck(header):
    other = dataclasses.replace(header, voltage_map=[(name, 1.7 if name == "VCCHIB" else volts)
                                                     for name, volts in header.voltage_map])
    assert pincap.swing(other, TT, "DM[0]") == 1.8
    with pytest.raises(NoCapacitance, match="VCCHIB is 1.7 V"):
        pincap.swing(other, TT, "OE_N")


def test_swing_refuses_a_pin_off_the_core_supplies(header):
    with pytest.raises(NoCapacitance, match="not a core supply"):
        pincap.swing(header, TT, "PAD")
    missing = dataclasses.replace(header, pin_supplies={**header.pin_supplies, "SLOW": (None, "VSSD")})
    with pytest.raises(NoCapacitance, match="no related power pin"):
        pincap.swing(missing, TT, "SLOW")


def test_levels_of_the_first_configuration():
    assert pincap.levels() == {"DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "SLOW": 0, "OE_N": 0, "OUT": 0}
    assert pincap.edges("DM[1]") == ((FIRST, False), (SECOND, True))
    assert pincap.edges("SLOW") == ((FIRST, True), (SECOND, False))


@pytest.fixture(scope="module")
def netlist_path(tmp_path_factory):
    path, _ = netlist.write(CELL, tmp_path_factory.mktemp("netlist"))
    return path.resolve()


def control_of(job):
    return {line.split("=")[0].split()[1]: line.split("=", 1)[1].strip() if "=" in line else line.split()[2]
            for line in job.filled()[2] if line.startswith("alter")}


@pytest.mark.parametrize("pin", list(pincap.PINS))
def test_deck_moves_the_measured_pin_alone(netlist_path, pin):
    job = pincap.job(TT, netlist_path, pin, 1.8)
    control = control_of(job)
    edge_times = f"{FIRST:.10g} {{:.10g}} {FIRST + pincap.RAMP:.10g} {{:.10g}} {SECOND:.10g} {{:.10g}} {SECOND + pincap.RAMP:.10g} {{:.10g}}"

    for name, key in pincap.PINS.items():
        level = 1.8 * pincap.levels()[name]
        wave = control[f"@v{key}[pwl]"]
        if name == pin:
            other = 1.8 - level
            assert wave == f"[ 0 {level:.10g} " + edge_times.format(level, other, other, level) + f" {STOP:.10g} {level:.10g} ]"
        else:
            assert wave == f"[ 0 {level:.10g} {STOP:.10g} {level:.10g} ]"
        assert control[f"r{key}"] == f"{pincap.SERIES_OFF:.10g}"
    assert job.vectors == ("time", "v(pad)", f"v({pincap.node(pin)})", f"i(v{pincap.PINS[pin]})")
    assert f"tran {pincap.MAX_STEP:.10g} {STOP:.10g} 0 {pincap.MAX_STEP:.10g}" in job.filled()[2]
    # the pull holds VDDIO until the start is confirmed, then VSSIO
    assert control["@vpull[pwl]"] == f"[ 0 3.3 {pincap.SWITCH_AT:.10g} 3.3 {pincap.SWITCH_AT + pincap.SWITCH_TIME:.10g} 0 ]"


def test_rc_deck_steps_through_the_series_resistor(netlist_path):
    job = pincap.job(TT, netlist_path, "OE_N", 1.8, series=100e3)
    control = control_of(job)

    assert control["roe_n"] == "100000" and control["rout"] == f"{pincap.SERIES_OFF:.10g}"
    assert control["@voe_n[pwl]"].startswith(f"[ 0 0 {FIRST:.10g} 0 {FIRST + pincap.STEP_TIME:.10g} 1.8 ")
    assert job.label.endswith("_oe_n_rc")


def test_deck_refuses_an_unknown_pin(netlist_path):
    with pytest.raises(NoCapacitance, match="not an input"):
        pincap.job(TT, netlist_path, "PAD", 1.8)


# ---------------------------------------------------------------------------
# an ideal capacitor in ngspice, by both methods
# ---------------------------------------------------------------------------

C_IDEAL = 10 * FF
LEAK_OHMS = 1e9     # 1.8 nA when high: 36 fC over a hold, twice the charge


def ideal_job(pin, series, name):
    """The pin's source and series resistor as decks/pincap.sp has them, into an ideal capacitor
    with a leak to ground."""
    job = pincap.job(TT, None, pin, SWING, series=series)
    key = pincap.PINS[pin]
    text = "\n".join([f"* ideal capacitor for the {name} of {pin}",
                      f"v{key} {key}_in 0 pwl({job.values[key]})",
                      f"r{key} {key}_in {pincap.node(pin)} {job.values['r_' + key]:.10g}",
                      f"cpin {pincap.node(pin)} 0 {C_IDEAL:g}", f"rleak {pincap.node(pin)} 0 {LEAK_OHMS:g}", "vpad pad 0 0",
                      ".control", f"tran {pincap.MAX_STEP:g} {STOP:g} 0 {pincap.MAX_STEP:g}", ".endc", ".end"])
    return DeckJob(text, f"ideal_{name}_{key}", job.vectors)


@pytest.mark.parametrize("pin", ["OE_N", "DM[1]"])
def test_ideal_capacitor_by_charge_and_by_rc(tmp_path, pin):
    charge_run, rc_run = jobs.run([ideal_job(pin, None, "charge"), ideal_job(pin, 100e3, "rc")], tmp_path / "build",
                                  workers=2, progress=False)
    assert charge_run.ok and rc_run.ok, charge_run.error + rc_run.error
    time, pad, volts, current = (charge_run.vectors[name] for name in ideal_job(pin, None, "charge").vectors)
    found = pincap.measure(pin, time, volts, current, pad, SWING, VDDIO)
    time, _, volts, _ = (rc_run.vectors[name] for name in ideal_job(pin, 100e3, "rc").vectors)
    checked = pincap.rc_measure(pin, time, volts, SWING, 100e3)

    assert found == pytest.approx((C_IDEAL, C_IDEAL), rel=2e-3)
    assert checked == pytest.approx((C_IDEAL, C_IDEAL), rel=2e-3)
    assert pincap.check_record(found, checked)["passed"]


# ---------------------------------------------------------------------------
# the RC check
# ---------------------------------------------------------------------------

def rc_run(c_rise, c_fall, series=100e3, pin="OE_N", points=40001, swing=SWING):
    """The pin's voltage through series into a linear C of each edge, stepping at the edges."""
    time = numpy.linspace(0.0, STOP, points)
    rest = swing * pincap.levels()[pin]
    volts = numpy.full_like(time, rest)
    for (begin, rising), capacitance in zip(pincap.edges(pin), (c_rise, c_fall) if not rest else (c_fall, c_rise)):
        after = time >= begin
        start, final = (0.0, swing) if rising else (swing, 0.0)
        volts[after] = final + (start - final) * numpy.exp(-(time[after] - begin) / (series * capacitance))
    return time, volts


@pytest.mark.parametrize("c_rise, c_fall", [(9 * FF, 7 * FF), (7 * FF, 9 * FF)])
def test_rc_measure_of_a_linear_capacitance(c_rise, c_fall):
    """The step's own 10 ps is taken off, so an ideal step gives C less R's share of that ramp."""
    time, volts = rc_run(c_rise, c_fall)
    found = pincap.rc_measure("OE_N", time, volts, SWING, 100e3)
    step_share = pincap.STEP_TIME / 2 / 100e3

    assert found == pytest.approx((c_rise - step_share, c_fall - step_share), rel=1e-3)


def test_rc_measure_refuses_an_edge_that_does_not_settle():
    time, volts = rc_run(9 * FF, 9 * FF, series=1e6)
    with pytest.raises(NoCapacitance, match="ended its rise"):
        pincap.rc_measure("OE_N", time, volts, SWING, 1e6)


@pytest.mark.parametrize("series, swing", [(0.0, SWING), (-1.0, SWING), (100e3, 0.0)])
def test_rc_measure_refuses_no_resistor_or_swing(series, swing):
    time, volts = rc_run(9 * FF, 9 * FF)
    with pytest.raises(NoCapacitance):
        pincap.rc_measure("OE_N", time, volts, swing, series)


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_check_record_just_either_side_of_its_bound(error, passed):
    for charge, rc in (((10 * FF * (1 + error), 10 * FF), (10 * FF, 10 * FF)),
                       ((10 * FF, 10 * FF * (1 + error)), (10 * FF, 10 * FF))):
        record = pincap.check_record(charge, rc)
        assert record["passed"] == passed
        assert max(abs(value) for value in record["err_pct"]) == pytest.approx(abs(error) * 100, rel=1e-9)


def test_check_record_catches_a_factor_of_two():
    assert not pincap.check_record((20 * FF, 20 * FF), (10 * FF, 10 * FF))["passed"]
    assert not pincap.check_record((5 * FF, 10 * FF), (10 * FF, 10 * FF))["passed"]


@pytest.mark.parametrize("charge, rc", [((FF,), (FF, FF)), ((FF, FF), (0.0, FF)), ((FF, "wide"), (FF, FF)),
                                        ((FF, math.nan), (FF, FF)), (None, (FF, FF))])
def test_check_record_refuses_garbled_figures(charge, rc):
    with pytest.raises(NoCapacitance, match="RC check"):
        pincap.check_record(charge, rc)


# ---------------------------------------------------------------------------
# the stage and the written libraries
# ---------------------------------------------------------------------------

@pytest.fixture()
def built(tmp_path):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS)
    return build


def test_read_pin_capacitance_of_each_corner(built):
    for scale, corner in enumerate(CORNERS, 1):
        found, expected = flow.read_pin_capacitance(built, CELL, corner), pair_tables.pin_capacitances(scale)
        assert sorted(found) == sorted(expected)
        for pin, values in expected.items():
            assert found[pin] == pytest.approx(values, rel=1e-12), (corner.name, pin)


def test_libraries_carry_the_figures_of_their_corner(built):
    written, left_out = flow.write_liberty(built, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    assert not left_out
    for scale, (path, corner) in enumerate(zip(written, CORNERS), 1):
        pins = liberty.cell_pins(liberty.read(path).one("cell", CELL))
        for name, (rise, fall) in pair_tables.pin_capacitances(scale).items():
            assert pins[name].number("capacitance") == pytest.approx((rise + fall) / 2 / 1e-12, rel=1e-6), (corner, name)
        assert "An input's capacitance is the charge" in path.read_text()


def test_a_corner_without_figures_leaves_the_cell_out_there_alone(built):
    flow.pincap_stem(built, CELL, CORNERS[1]).with_suffix(".pincap.json").unlink()
    written, left_out = flow.write_liberty(built, CELL, [cells.FIRST], CORNERS, "test run", "sample")

    assert list(left_out) == ["ss"] and "input pin capacitance" in left_out["ss"][0]
    for path in written:
        assert bool(liberty.read(path).find("cell")) == ("_ss" not in path.name)


def test_figures_of_another_netlist_are_refused(built):
    flow._stamp_path(flow.pincap_stem(built, CELL, TT), "pincap").write_text('{"stage": "pincap", "sha256": "0"}\n')
    with pytest.raises(FlowError, match="another netlist"):
        flow.read_pin_capacitance(built, CELL, TT)


def test_unstamped_figures_are_refused(built):
    flow._stamp_path(flow.pincap_stem(built, CELL, TT), "pincap").unlink()
    with pytest.raises(FlowError, match="names no netlist"):
        flow.read_pin_capacitance(built, CELL, TT)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["pins"].pop("DM[0]"), "DM"),
    (lambda record: record["pins"]["OUT"].update(rise=-1e-15), "cannot be written"),
    (lambda record: record["pins"]["SLOW"].update(fall="small"), "cannot be written"),
    (lambda record: record.update(corner="ss"), "corner 'ss'"),
    (lambda record: record.pop("pins"), "pins"),
])
def test_garbled_figures_are_refused(built, change, message):
    path = flow.pincap_stem(built, CELL, TT).with_suffix(".pincap.json")
    record = flow.read_json(path, "figures")
    change(record)
    flow._write_json(path, record)
    with pytest.raises(FlowError, match=message):
        flow.read_pin_capacitance(built, CELL, TT)


def test_measured_configuration_comes_first(tmp_path):
    build = tmp_path / "build"
    configurations = [cells.Configuration(CELL, "111", 0), cells.FIRST]
    synthetic_build(build, CORNERS, configurations)
    written, _ = flow.write_liberty(build, CELL, configurations, CORNERS, "test run", "full")
    groups = liberty.timing_groups(liberty.read(written[0]), CELL)

    assert groups[0].attributes["when"] == liberty.when(cells.FIRST)


# ---------------------------------------------------------------------------
# the stage with its runs replaced
# ---------------------------------------------------------------------------

def fake_results(c_rise, c_fall, failed=(), rc_scale=1.0):
    """jobs.run for the stage: a synthetic run of each job's pin, the RC check through a linear C."""
    def run(batch, *args, **kwargs):
        results = []
        for job in batch:
            pin = next(name for name, key in pincap.PINS.items() if job.label.endswith(f"_{key}") or
                       job.label.endswith(f"_{key}_rc"))
            if job.label in failed:
                results.append(Result(error="timestep too small"))
            elif job.label.endswith("_rc"):
                time, volts = rc_run(c_rise * rc_scale, c_fall * rc_scale, pin=pin, swing=job.corner.vccd)
                results.append(Result(vectors=dict(zip(job.vectors, (time, time * 0, volts, time * 0)))))
            else:
                results.append(Result(vectors=dict(zip(job.vectors, (lambda t, v, i, p: (t, p, v, i))(
                    *synthetic_run(pin, c_rise, c_fall, swing=job.corner.vccd))))))
        return results
    return run


def stage(build, monkeypatch, run):
    monkeypatch.setattr(flow.jobs, "run", run)
    failures, costs = [], []
    flow._pincap(build, [cells.FIRST], CORNERS, 2, False, failures, costs)
    return failures, costs


def test_stage_writes_every_corner(built, monkeypatch):
    failures, costs = stage(built, monkeypatch, fake_results(9 * FF, 8 * FF))

    assert not failures
    assert len(costs) == 3 * len(pincap.PINS) + 1
    for corner in CORNERS:
        found = flow.read_pin_capacitance(built, CELL, corner)
        for pin in pincap.PINS:
            assert found[pin] == pytest.approx((9 * FF, 8 * FF), rel=2e-3), (corner.name, pin)
    check = flow.read_json(flow.pincap_stem(built, CELL, TT).with_suffix(".pincap.json"), "figures")["check"]
    assert check["pin"] == "OE_N" and check["passed"]


def test_stage_writes_nothing_at_a_corner_with_a_failed_run(built, monkeypatch):
    failed = (f"pincap_{CELL}_ss_dm1",)
    failures, _ = stage(built, monkeypatch, fake_results(9 * FF, 8 * FF, failed))

    assert [name for name, _ in failures] == ["pincap gpiov2 ss DM[1]"]
    assert not flow.pincap_stem(built, CELL, CORNERS[1]).with_suffix(".pincap.json").exists()
    assert flow.read_pin_capacitance(built, CELL, TT)


def test_stage_writes_nothing_where_the_rc_check_misses(built, monkeypatch):
    failures, _ = stage(built, monkeypatch, fake_results(9 * FF, 8 * FF, rc_scale=1.2))

    assert [name for name, _ in failures] == ["pincap gpiov2 tt OE_N RC check"]
    with pytest.raises(FlowError, match="missing"):
        flow.read_pin_capacitance(built, CELL, TT)
    assert flow.read_pin_capacitance(built, CELL, CORNERS[2])


# ---------------------------------------------------------------------------
# the pad itself: charge over swing against the RC check at OE_N, tt
# ---------------------------------------------------------------------------

def test_pad_oe_n_by_charge_and_by_rc(tmp_path, netlist_path):
    """Both runs of the pad's OE_N at tt: the charge over swing must agree with the area above the
    charging curve through 100 kohm within CHECK_PCT (5 %) on each edge."""
    swing = pincap.swing(liberty.read_header(kit.liberty(CELL, "tt"), CELL), TT, "OE_N")
    made = [pincap.job(TT, netlist_path, "OE_N", swing), pincap.job(TT, netlist_path, "OE_N", swing, series=100e3)]
    charge_run, rc_result = jobs.run(made, tmp_path / "build", workers=2, progress=False)
    assert charge_run.ok and rc_result.ok, charge_run.error + rc_result.error
    time, pad, volts, current = (charge_run.vectors[name] for name in made[0].vectors)
    found = pincap.measure("OE_N", time, volts, current, pad, swing, TT.vddio)
    time, _, volts, _ = (rc_result.vectors[name] for name in made[1].vectors)
    record = pincap.check_record(found, pincap.rc_measure("OE_N", time, volts, swing, 100e3))

    assert record["passed"], record
    assert 1 * FF < found[0] < 100 * FF


# ---------------------------------------------------------------------------
# the arcs report
# ---------------------------------------------------------------------------

def section_six(text):
    return text.split("## 6. Input pin capacitance")[1].split("\n## 7.")[0]


def test_report_sets_every_pin_beside_the_kit(built, tmp_path):
    from abrix import report

    path = flow.pincap_stem(built, CELL, TT).with_suffix(".pincap.json")
    record = flow.read_json(path, "figures")
    record["check"] = pincap.check_record((9 * FF, 8 * FF), (9.1 * FF, 7.9 * FF))
    flow._write_json(path, record)
    flow.write_liberty(built, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    text = section_six(report.write_arcs(built, CELL, [cells.FIRST], CORNERS, "test run", tmp_path / "reports").read_text())
    rows = [line.split(" | ") for line in text.split("\n") if line.startswith(("| tt |", "| ss |", "| ff |"))]

    assert len(rows) == 3 * len(pincap.PINS)
    # OE_N at tt: 9.72 and 9 fF, written apart, beside the kit's 25.205, 24.019 and 24.898 fF
    assert rows[0] == ["| tt", "OE_N", "9.720", "9.000", "9.360 (rise and fall apart)", "25.205", "24.019", "24.898", "-62.4 |"]
    # DM[1] at ss: 24 fF (12 fF at scale 2) and 3 % less, written as one
    dm1 = next(row for row in rows if row[:2] == ["| ss", "DM[1]"])
    assert dm1[4] == f"{(24 * 0.97 + 24) / 2:.3f}" and dm1[5:8] == ["4.598", "4.384", "4.491"]
    assert "| OE_N | tt | 100 | 9.0000 | 9.1000 | 8.0000 | 7.9000 | -1.099, +1.266 | yes |" in text


def test_report_names_a_corner_without_figures_and_a_check_not_run(built, tmp_path):
    from abrix import report

    flow.pincap_stem(built, CELL, CORNERS[2]).with_suffix(".pincap.json").unlink()
    flow.write_liberty(built, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    text = section_six(report.write_arcs(built, CELL, [cells.FIRST], CORNERS, "test run", tmp_path / "reports").read_text())

    assert "| ff | every | no figures:" in text
    assert "| OE_N | tt | not run |" in text
