# ---------------------------------------------------------------------------
# test_ramp_bench.py: written [Ramp] and 50 ohm waveforms against direct runs
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from abrix import bench, cells, kit, vt
from abrix.bench import BenchError

NS = 1e-9
CORNER = kit.corner("tt")
MODE = cells.FIRST.mode
RISE_VSSIO, FALL_VSSIO = vt.Fixture("vssio", "rise"), vt.Fixture("vssio", "fall")
RISE_VDDIO, FALL_VDDIO = vt.Fixture("vddio", "rise"), vt.Fixture("vddio", "fall")

# levels of each 50 ohm fixture, low and high, by column
LEVELS = {("vssio", "typ"): (0.5, 2.5), ("vssio", "min"): (0.4, 2.2),
          ("vddio", "typ"): (0.8, 3.3), ("vddio", "min"): (1.0, 3.0)}
# shapes on one time axis from the OUT edge, as shares of the swing: the typ rise reaches 75 % of
# its swing at 3 ns and all of it at 5 ns; the falls and the min column run otherwise
SHAPE_TIME = numpy.array([0.0, 1.0, 3.0, 5.0, 20.0]) * NS
SHAPES = {("typ", "rise"): numpy.array([0.0, 0.0, 0.75, 1.0, 1.0]), ("min", "rise"): numpy.array([0.0, 0.0, 0.6, 0.9, 1.0]),
          ("typ", "fall"): numpy.array([0.0, 0.3, 0.7, 0.95, 1.0]), ("min", "fall"): numpy.array([0.0, 0.25, 0.55, 0.9, 1.0])}
# the 20, 50 and 80 % crossings by hand (ns), each on the slope that holds it
HAND = {("typ", "rise"): (1 + 0.2 / 0.375, 1 + 0.5 / 0.375, 3 + 0.05 / 0.125),
        ("min", "rise"): (1 + 0.2 / 0.3, 1 + 0.5 / 0.3, 3 + 0.2 / 0.15),
        ("typ", "fall"): (0.2 / 0.3, 1 + 0.2 / 0.2, 3 + 0.1 / 0.125),
        ("min", "fall"): (0.2 / 0.25, 1 + 0.25 / 0.15, 3 + 0.25 / 0.175)}


def waveform(fixture, r_fixture=50.0, c_fixture=0.0):
    terminal = {"typ": 0.0, "min": 0.0, "max": 0.0} if fixture.terminal == "vssio" else {"typ": 3.3, "min": 3.0, "max": 5.5}
    columns = {}
    for column in ("typ", "min", "max"):
        kind = "min" if column == "min" else "typ"
        low, high = LEVELS[(fixture.terminal, kind)]
        shape = SHAPES[(kind, fixture.edge)]
        columns[column] = low + (high - low) * shape if fixture.edge == "rise" else high - (high - low) * shape
    return {"edge": fixture.edge, "r_fixture": r_fixture, "v_fixture": terminal, "c_fixture": c_fixture,
            "time": SHAPE_TIME.copy(), "voltage": columns}


def hand_edge(fixture, column="typ"):
    low, high = LEVELS[(fixture.terminal, column)]
    start, end = (low, high) if fixture.edge == "rise" else (high, low)
    return vt.Edge(start, end, *(vt.EDGE_AT + value * NS for value in HAND[(column, fixture.edge)]))


def model(ramp_scale=1.0):
    waves = [waveform(fixture) for fixture in (RISE_VSSIO, FALL_VSSIO, RISE_VDDIO, FALL_VDDIO)]
    waves += [waveform(fixture, 1000.0, 10e-12) for fixture in (RISE_VSSIO, FALL_VSSIO)]
    ramp = {f"dt_{fixture.edge}": {column: hand_edge(fixture, "min" if column == "min" else "typ").dt * ramp_scale
                                   for column in ("typ", "min", "max")} for fixture in vt.ramp_fixtures(MODE)}
    return {"ramp": ramp, "waveforms": waves}


def direct(scale=None):
    """Direct edges equal to the written ones, each time from the OUT edge times scale(fixture, figure)."""
    scale = scale or (lambda fixture, name: 1.0)
    found = {}
    for fixture in vt.ramp_bench_fixtures(MODE):
        edge = hand_edge(fixture)
        times = {name: vt.EDGE_AT + (getattr(edge, name) - vt.EDGE_AT) * scale(fixture, name) for name, _ in vt.FIGURES}
        found[fixture] = vt.Edge(edge.start, edge.end, times["t20"], times["t50"], times["t80"])
    return found


# ---------------------------------------------------------------------------
# written tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fixture", vt.ramp_bench_fixtures(MODE))
@pytest.mark.parametrize("column", ["typ", "min"])
def test_written_edge_by_hand(fixture, column):
    found = vt.written_edge(model(), column, fixture, {"typ": 3.3, "min": 3.0}[column])
    expected = hand_edge(fixture, column)
    assert (found.start, found.end) == pytest.approx((expected.start, expected.end), abs=1e-12)
    for name, _ in vt.FIGURES:
        assert getattr(found, name) == pytest.approx(getattr(expected, name), rel=1e-9)


def test_written_edge_in_the_last_interval_of_a_short_table():
    # 10 % of the swing by 1 ns, all of it at 3 ns: every crossing lies in the last interval
    short = model()
    for index in (0, 1):
        wave = short["waveforms"][index]
        low, high = LEVELS[("vssio", "typ")]
        shape = numpy.array([0.0, 0.1, 1.0])
        wave["time"] = numpy.array([0.0, 1.0, 3.0]) * NS
        wave["voltage"] = {column: (low + (high - low) * shape if wave["edge"] == "rise" else high - (high - low) * shape)
                           for column in ("typ", "min", "max")}
    found = vt.written_edge(short, "typ", RISE_VSSIO, 3.3)
    for name, share in vt.FIGURES:
        assert getattr(found, name) - vt.EDGE_AT == pytest.approx((1 + (share - 0.1) / 0.45) * NS, rel=1e-9)


def test_written_edge_takes_the_50_ohm_table_not_the_1k_one():
    garbled = model()
    garbled["waveforms"][4]["voltage"]["typ"] = garbled["waveforms"][4]["voltage"]["typ"] * 0.5
    assert vt.written_edge(garbled, "typ", RISE_VSSIO, 3.3) == vt.written_edge(model(), "typ", RISE_VSSIO, 3.3)


def test_a_missing_table_fails():
    lacking = model()
    del lacking["waveforms"][3]
    with pytest.raises(ValueError, match="0 waveform tables of 50ohm_vddio_fall"):
        vt.written_edge(lacking, "typ", FALL_VDDIO, 3.3)
    # the rise needs the fall's first value for its end level
    with pytest.raises(ValueError, match="0 waveform tables of 50ohm_vddio_fall"):
        vt.written_edge(lacking, "typ", RISE_VDDIO, 3.3)


def test_a_table_given_twice_fails():
    doubled = model()
    doubled["waveforms"].append(waveform(FALL_VDDIO))
    with pytest.raises(ValueError, match="2 waveform tables"):
        vt.written_edge(doubled, "typ", FALL_VDDIO, 3.3)


def test_a_table_at_another_fixture_voltage_is_not_taken():
    moved = model()
    moved["waveforms"][3]["v_fixture"]["typ"] = 3.0
    with pytest.raises(ValueError, match="0 waveform tables"):
        vt.written_edge(moved, "typ", FALL_VDDIO, 3.3)


@pytest.mark.parametrize("garble", ["nan", "late", "unordered", "ragged"])
def test_a_garbled_table_fails(garble):
    bad = model()
    wave = bad["waveforms"][0]
    if garble == "nan":
        wave["voltage"]["typ"][2] = math.nan
    elif garble == "late":
        wave["time"] = wave["time"] + 1 * NS
    elif garble == "unordered":
        wave["time"][[2, 3]] = wave["time"][[3, 2]]
    else:
        wave["voltage"]["typ"] = wave["voltage"]["typ"][:-1]
    with pytest.raises(ValueError, match="not a waveform from the OUT edge"):
        vt.written_edge(bad, "typ", RISE_VSSIO, 3.3)


# ---------------------------------------------------------------------------
# figures and the step ladder
# ---------------------------------------------------------------------------

def test_figures_of_a_written_model_equal_to_the_direct_runs():
    rows = vt.ramp_figures(model(), "typ", MODE, 3.3, direct())
    assert len(rows) == 2 + 3 * 4
    for figure, written, reference in rows:
        assert written == pytest.approx(reference, rel=1e-9), figure


def test_ramp_dt_is_the_ramp_fixtures_20_to_80_time():
    rows = dict((figure, (written, reference)) for figure, written, reference in vt.ramp_figures(model(), "typ", MODE, 3.3, direct()))
    # 80 % at 3.4 ns less 20 % at 1.5333 ns
    assert rows["[Ramp] dt_r (50ohm_vssio_rise)"][1] == pytest.approx((3.4 - (1 + 0.2 / 0.375)) * NS, rel=1e-9)
    assert rows["[Ramp] dt_f (50ohm_vddio_fall)"][0] == pytest.approx(hand_edge(FALL_VDDIO).dt, rel=1e-9)


def test_a_model_without_ramp_fails():
    bare = model()
    bare["ramp"] = None
    with pytest.raises(ValueError, match="no \\[Ramp\\] dt_r"):
        vt.ramp_figures(bare, "typ", MODE, 3.3, direct())


@pytest.mark.parametrize("first", [True, False])
def test_step_moved_picks_the_larger_move_in_either_order(first):
    fine = direct()
    # 1.5 % and 3 % moves of the 80 % times; the 3 % one is 0.6 of the bound
    near, far = (RISE_VSSIO, FALL_VDDIO) if first else (FALL_VDDIO, RISE_VSSIO)
    coarse = direct(lambda fixture, name: {near: 1.015, far: 1.03}.get(fixture, 1.0) if name == "t80" else 1.0)
    moved, where = vt.step_moved(coarse, fine)
    assert where.startswith(far.name)
    assert moved >= 0.6 - 1e-9


def test_step_moved_of_different_edges_fails():
    fine = direct()
    coarse = dict(fine)
    del coarse[RISE_VSSIO]
    with pytest.raises(ValueError, match="different edges"):
        vt.step_moved(coarse, fine)


# ---------------------------------------------------------------------------
# the bench with its runs replaced
# ---------------------------------------------------------------------------

@pytest.fixture()
def signed(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "_signoff_corner", lambda: (CORNER, "* header", Path("netlist.sp"), tmp_path))
    monkeypatch.setattr(bench, "_models", lambda build, scope: [(cells.FIRST, model())])
    return tmp_path


def fake_ladder(monkeypatch, by_step):
    """direct_edges answers each step from by_step(step); the steps asked are recorded."""
    asked = []

    def run(folder, header, netlist, corner, written, step):
        asked.append(step)
        return {configuration: by_step(step) for configuration in written}

    monkeypatch.setattr(bench, "direct_edges", run)
    return asked


def printed(capsys):
    output = capsys.readouterr()
    return float(output.out.split("worst_error_ratio =")[1]), output.err


def test_exact_runs_give_zero_at_the_first_pair_of_steps(signed, monkeypatch, capsys):
    asked = fake_ladder(monkeypatch, lambda step: direct())
    bench.ramp_bench()
    worst, told = printed(capsys)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert asked == list(vt.DIRECT_STEPS[:2])
    assert f"direct {hand_edge(FALL_VDDIO).dt / NS:.4f} ns at {vt.DIRECT_STEPS[1] * 1e12:g} ps" in told


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False)])
def test_just_inside_and_past_the_bound(signed, monkeypatch, capsys, scale, passes):
    # every direct time of the fall is shorter than the written one by the factor, and so its dt
    fake_ladder(monkeypatch, lambda step: direct(lambda fixture, name: 1 / scale if fixture == FALL_VDDIO else 1.0))
    bench.ramp_bench()
    worst, told = printed(capsys)
    assert worst == pytest.approx((scale - 1) / 0.05, rel=1e-6)
    assert (worst <= 1.0) == passes
    assert "50ohm_vddio_fall" in told.split("worst in")[1]


@pytest.mark.parametrize("first", [True, False])
def test_worst_figure_in_either_order(signed, monkeypatch, capsys, first):
    near, far = (RISE_VSSIO, FALL_VDDIO) if first else (FALL_VDDIO, RISE_VSSIO)
    fake_ladder(monkeypatch, lambda step: direct(lambda fixture, name: {near: 1 / 1.02, far: 1 / 1.04}.get(fixture, 1.0)
                                                  if name == "t50" else 1.0))
    bench.ramp_bench()
    worst, told = printed(capsys)
    assert worst == pytest.approx(0.8, rel=1e-6)
    assert f"{far.name} time to 50 %" in told.split("worst in")[1]


def test_a_swapped_edge_fails_the_bound(signed, monkeypatch, capsys):
    def swapped(step):
        found = direct()
        found[RISE_VDDIO], found[FALL_VDDIO] = found[FALL_VDDIO], found[RISE_VDDIO]
        return found

    fake_ladder(monkeypatch, swapped)
    bench.ramp_bench()
    assert printed(capsys)[0] > 10


def test_a_doubled_ramp_fails_the_bound(signed, monkeypatch, capsys):
    monkeypatch.setattr(bench, "_models", lambda build, scope: [(cells.FIRST, model(ramp_scale=2.0))])
    fake_ladder(monkeypatch, lambda step: direct())
    bench.ramp_bench()
    worst, told = printed(capsys)
    assert worst == pytest.approx(20.0, rel=1e-6) and "[Ramp]" in told.split("worst in")[1]


@pytest.mark.parametrize("move, steps", [(0.199, 2), (0.201, 3)])
def test_the_ladder_goes_finer_just_past_its_share_of_the_bound(signed, monkeypatch, capsys, move, steps):
    # the coarsest run's 50 % time of the rise is off by move times 5 %
    asked = fake_ladder(monkeypatch, lambda step: direct(
        lambda fixture, name: 1 + move * 0.05 if step == vt.DIRECT_STEPS[0] and (fixture, name) == (RISE_VSSIO, "t50") else 1.0))
    bench.ramp_bench()
    assert asked == list(vt.DIRECT_STEPS[:steps])
    assert printed(capsys)[0] == pytest.approx(0.0, abs=1e-9)


def test_a_ladder_that_never_settles_fails(signed, monkeypatch):
    fake_ladder(monkeypatch, lambda step: direct(lambda fixture, name: 1 + step / 1e-11 * 0.05 if name == "t80" else 1.0))
    with pytest.raises(BenchError, match="still move"):
        bench.ramp_bench()


def test_no_output_model_fails(signed, monkeypatch):
    monkeypatch.setattr(bench, "_models", lambda build, scope: [])
    with pytest.raises(BenchError, match="no output model"):
        bench.ramp_bench()


def test_a_written_value_that_is_no_number_fails(signed, monkeypatch):
    broken = model()
    broken["ramp"]["dt_fall"]["typ"] = math.nan
    monkeypatch.setattr(bench, "_models", lambda build, scope: [(cells.FIRST, broken)])
    fake_ladder(monkeypatch, lambda step: direct())
    with pytest.raises(ValueError, match="no \\[Ramp\\] dt_f"):
        bench.ramp_bench()


def test_a_missing_ibis_file_fails(monkeypatch, tmp_path, capsys):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDIO": "3.3",
                        "SIGNOFF_HEADER": str(tmp_path / "header.sp"), "SIGNOFF_NETLIST": str(tmp_path / "pad.sp"),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "header.sp").write_text("* header\n")

    class Args:
        name, build, scope, reports = "ramp", str(tmp_path / "build"), "sample", "reports"

    assert bench.main(Args()) == 1
    assert "Error" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# the direct run's deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fixture", vt.ramp_bench_fixtures(MODE))
def test_direct_job_drives_the_edge_into_its_fixture(fixture):
    written = hand_edge(fixture)
    job = vt.direct_job(cells.FIRST, CORNER, Path("pad.sp"), fixture, written, 10e-12, stretch=2)
    values = job.values
    assert values["max_step"] == 10e-12 and values["r_load"] == 50.0 and values["c_load"] == 0.0
    assert values["v_term"] == (0.0 if fixture.terminal == "vssio" else CORNER.vddio)
    assert (values["out_from"], values["out_to"]) == ((0.0, CORNER.vccd) if fixture.edge == "rise" else (CORNER.vccd, 0.0))
    assert values["stop"] == pytest.approx(vt.EDGE_AT + (written.t80 - vt.EDGE_AT) * vt.DIRECT_STOP_MARGIN * 2)


# ---------------------------------------------------------------------------
# direct runs: levels from the operating points, stretched while 80 % is not reached
# ---------------------------------------------------------------------------

def fake_pad(job, reach):
    """PAD of a direct run: the fixture's level before the OUT edge, then a 2 ns ramp to the other
    level that starts 1 ns after it, cut at the job's stop; reach is the run's share of the swing
    by its stop when the stop falls short (None: the ramp as given)."""
    rising = job.values["out_to"] > job.values["out_from"]
    low, high = (0.5, 2.5) if job.values["v_term"] == 0 else (0.8, 3.3)
    start, end = (low, high) if rising else (high, low)
    time = numpy.linspace(0.0, job.values["stop"], 2001)
    share = numpy.clip((time - vt.EDGE_AT - 1 * NS) / (2 * NS), 0.0, 1.0)
    if reach is not None:
        share = numpy.minimum(share, reach)
    from abrix.session import Result
    return Result(vectors={"time": time, "v(pad)": start + (end - start) * share})


@pytest.fixture(scope="module")
def pad_netlist(tmp_path_factory):
    from abrix import netlist

    return netlist.write(cells.FIRST.cell, tmp_path_factory.mktemp("netlist"))[0]


def test_direct_edges_between_the_operating_points_and_stretched(monkeypatch, tmp_path, pad_netlist):
    from abrix import jobs

    stops = []

    def fake_run(batch, build, workers=None, progress=True):
        stops.extend(job.values["stop"] for job in batch)
        # the first run of each edge stops at 60 % of its swing, the stretched one passes 80 %
        return [fake_pad(job, 0.6 if len(stops) <= 4 else None) for job in batch]

    monkeypatch.setattr(jobs, "run", fake_run)
    written = {fixture: vt.Edge(0, 1, vt.EDGE_AT + 1.2 * NS, vt.EDGE_AT + 2 * NS, vt.EDGE_AT + 2.8 * NS)
               for fixture in vt.ramp_bench_fixtures(MODE)}
    found = bench.direct_edges(tmp_path, "* header", pad_netlist, CORNER, {cells.FIRST: written}, 10e-12)[cells.FIRST]
    assert len(stops) == 8 and stops[4] - vt.EDGE_AT == pytest.approx(2 * (stops[0] - vt.EDGE_AT))
    for fixture, edge in found.items():
        low, high = (0.5, 2.5) if fixture.terminal == "vssio" else (0.8, 3.3)
        assert (edge.start, edge.end) == ((low, high) if fixture.edge == "rise" else (high, low))
        # 20 % of the ramp at 1 + 0.4 ns after the OUT edge, 80 % at 1 + 1.6 ns
        assert edge.t20 - vt.EDGE_AT == pytest.approx(1.4 * NS, rel=1e-3)
        assert edge.t80 - vt.EDGE_AT == pytest.approx(2.6 * NS, rel=1e-3)


def test_a_failed_direct_run_fails_the_bench(monkeypatch, tmp_path, pad_netlist):
    from abrix import jobs
    from abrix.session import Result

    monkeypatch.setattr(jobs, "run", lambda batch, *args, **kwargs: [Result(error="Error: singular matrix")] * len(batch))
    written = {fixture: hand_edge(fixture) for fixture in vt.ramp_bench_fixtures(MODE)}
    with pytest.raises(BenchError, match="4 of 4 direct runs at 10 ps failed"):
        bench.direct_edges(tmp_path, "* header", pad_netlist, CORNER, {cells.FIRST: written}, 10e-12)
