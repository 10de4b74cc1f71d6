# ---------------------------------------------------------------------------
# test_arc_bench.py: enable and disable benches on a written library
# ---------------------------------------------------------------------------

import pytest

from abrix import bench, cells, flow, kit, liberty, tristate
from abrix.bench import BenchError

from test_extrapolated import CELL, synthetic_build

CORNERS = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
NS = 1e-9


@pytest.fixture()
def built(tmp_path, monkeypatch):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS, [cells.FIRST])
    flow.write_liberty(build, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    folder = tmp_path / "signoff"
    folder.mkdir()
    header = tmp_path / "header.sp"
    header.write_text(f'.lib "{kit.models()}" tt\n.temp 25\n')
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDIO": "3.3",
                        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(flow.netlist_path(build, CELL)),
                        "SIGNOFF_DIR": str(folder)}.items():
        monkeypatch.setenv(name, value)
    return build


def table_values(build, arc):
    top = liberty.read(liberty.library_path(build, CELL, "tt"))
    edge = "rise" if arc.rising else "fall"
    kind = tristate.timing_type(cells.FIRST.mode, arc.kind)
    return (liberty.arc_table(top, CELL, cells.FIRST, kind, f"cell_{edge}"),
            liberty.arc_table(top, CELL, cells.FIRST, kind, f"{edge}_transition"))


def fake_runs(build, monkeypatch, off):
    """run_arcs gives each point the table's own interpolated values, times off(key, name)."""
    def run(folder, runs, headers, workers, progress, failures, costs, what):
        found = {}
        for key in runs:
            arc, slew, load = key[2], key[3], key[4]
            delay, transition = table_values(build, arc)
            found[key] = tuple(tristate.interpolate(*table, slew, load) * NS * off(key, name)
                               for table, name in ((delay, "delay"), (transition, "transition")))
        return found

    monkeypatch.setattr(flow, "run_arcs", run)


def worst_printed(capsys):
    output = capsys.readouterr()
    return float(output.out.split("worst_error_ratio =")[1]), output.err


def test_exact_runs_give_zero(built, monkeypatch, capsys):
    fake_runs(built, monkeypatch, lambda key, name: 1.0)
    bench.arc_bench(tristate.DISABLE, tristate.unseen_points, built)
    assert worst_printed(capsys)[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_worst_point_in_either_order(built, monkeypatch, capsys, first):
    # the table reads 5 % or 2.5 % over the direct run; the worse must be reported wherever it lies
    points = tristate.unseen_points((0.01, 0.5, 1.5), (2.0, 5.0, 12.0, 30.0, 60.0, 100.0))
    worse = points[0 if first else 1]
    fake_runs(built, monkeypatch, lambda key, name: 1 / 1.05 if (key[3], key[4]) == worse and name == "delay" else 1 / 1.025)
    bench.arc_bench(tristate.DISABLE, tristate.unseen_points, built)
    worst, told = worst_printed(capsys)
    assert worst == pytest.approx(1.0, rel=1e-3)
    assert f"slew {worse[0]:g}, load {worse[1]:g}" in told.split("worst in")[1]


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False)])
def test_just_inside_and_past_the_bound(built, monkeypatch, capsys, scale, passes):
    fake_runs(built, monkeypatch, lambda key, name: 1 / scale if name == "transition" else 1.0)
    bench.arc_bench(tristate.ENABLE, tristate.check_points, built)
    assert (worst_printed(capsys)[0] <= 1) == passes


def test_missing_library_fails(built, monkeypatch):
    fake_runs(built, monkeypatch, lambda key, name: 1.0)
    liberty.library_path(built, CELL, "tt").unlink()
    with pytest.raises(liberty.LibertyError, match="missing"):
        bench.arc_bench(tristate.DISABLE, tristate.unseen_points, built)


def test_library_without_the_cell_fails(built, monkeypatch):
    fake_runs(built, monkeypatch, lambda key, name: 1.0)
    path = liberty.library_path(built, CELL, "tt")
    text = path.read_text()
    path.write_text(text[:text.index("\tcell (")] + "}\n")
    with pytest.raises(liberty.LibertyError, match="cell"):
        bench.arc_bench(tristate.DISABLE, tristate.unseen_points, built)


def test_failed_runs_fail_the_bench(built, monkeypatch):
    def run(folder, runs, headers, workers, progress, failures, costs, what):
        failures.append(("one run", "timestep too small"))
        return {}

    monkeypatch.setattr(flow, "run_arcs", run)
    with pytest.raises(BenchError, match="timestep too small"):
        bench.arc_bench(tristate.ENABLE, tristate.check_points, built)


def test_check_points_are_bends_grid_points_and_points_between():
    """signoff's items that missed at 68bbe46 lie at (0.01, 2), (0.01, 5), (0.01, 12) and (0.5, 2)."""
    slews, loads = (0.01, 0.5, 1.5), (2.0, 5.0, 12.0, 30.0, 60.0, 100.0)
    points = tristate.check_points(slews, loads)
    assert points[:6] == [(0.01, load) for load in loads]
    assert points[6:12] == [(0.5, load) for load in loads]
    assert {(0.01, 2.0), (0.01, 5.0), (0.01, 12.0), (0.5, 2.0)} <= set(points)
    # one point in every load interval at the fastest slew interval; the point between below the
    # middle slew is (0.255, 45) on this grid, which is one of them
    assert points[12:] == [(0.255, 3.5), (0.255, 8.5), (0.255, 21.0), (0.255, 45.0), (0.255, 80.0)]
    assert all(slew not in slews and load not in loads for slew, load in points[12:])


@pytest.mark.parametrize("slews, loads", [((0.01,), (2.0, 5.0, 12.0)), ((0.01, 0.5), (2.0, 5.0))])
def test_check_points_of_too_small_a_grid_fail(slews, loads):
    with pytest.raises(tristate.NoArc, match="no bend or point between"):
        tristate.check_points(slews, loads)


def test_bench_runs_every_point_between(built, monkeypatch, capsys):
    seen = set()

    def exact(key, name):
        seen.add((key[2].name, key[3], key[4]))
        return 1.0

    fake_runs(built, monkeypatch, exact)
    bench.arc_bench(tristate.ENABLE, tristate.check_points, built)
    slews, loads = table_values(built, tristate.Arc(tristate.ENABLE, "rise"))[0][:2]
    fastest = (slews[0] + slews[1]) / 2
    for name in ("enable_rise", "enable_fall"):
        for low, high in zip(loads[:-1], loads[1:]):
            assert (name, fastest, (low + high) / 2) in seen
    assert worst_printed(capsys)[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_worst_point_between_in_either_order(built, monkeypatch, capsys, first):
    # the first and the last point between read 5 % and 2.5 % over the direct run, in either order
    points = tristate.check_points((0.01, 0.5, 1.5), (2.0, 5.0, 12.0, 30.0, 60.0, 100.0))[12:]
    worse, better = (points[0], points[-1]) if first else (points[-1], points[0])
    scales = {worse: 1 / 1.05, better: 1 / 1.025}
    fake_runs(built, monkeypatch, lambda key, name: scales.get((key[3], key[4]), 1.0) if name == "transition" else 1.0)
    bench.arc_bench(tristate.ENABLE, tristate.check_points, built)
    worst, told = worst_printed(capsys)
    assert worst == pytest.approx(1.0, rel=1e-3)
    assert f"transition at slew {worse[0]:g}, load {worse[1]:g}" in told.split("worst in")[1]


def test_unseen_points_lie_off_the_grid_and_in_the_last_interval():
    slews, loads = (0.01, 0.5, 1.5), (2.0, 5.0, 12.0, 30.0, 60.0, 100.0)
    points = tristate.unseen_points(slews, loads)
    assert all(slew not in slews and load not in loads for slew, load in points)
    assert slews[-2] < points[-1][0] < slews[-1] and loads[-2] < points[-1][1] < loads[-1]
