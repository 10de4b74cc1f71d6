# ---------------------------------------------------------------------------
# test_sweep_failures.py: failed jobs yield no table
# ---------------------------------------------------------------------------

from abrix import cells, flow, jobs, kit
from abrix.session import Result

CONFIGURATION = cells.FIRST
CORNER = kit.corner("tt")


def test_failed_jobs_leave_no_table_and_are_listed(tmp_path, monkeypatch):
    build = tmp_path / "build"
    # the pair's deck is filled when it is planned, so the netlist must hold the cell's ports
    flow.prepare_netlist(build, CONFIGURATION.cell)
    stale = flow.tables_folder(build, CORNER.name, CONFIGURATION.cell) / f"{CONFIGURATION.name}.iv.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("voltage,pulldown,pullup,gnd_clamp,power_clamp\n0,1,1,1,1\n")
    monkeypatch.setattr(jobs, "run", lambda batch, *args, **kwargs: [Result(error="Error: no convergence")] * len(batch))

    failures = flow.sweep(build, [CONFIGURATION], [CORNER], progress=False)

    names = " ".join(name for name, _ in failures)
    assert "iv " in names and "zfit gpiov2" in names and "zfit network rx" in names and "vt pilot" in names
    assert not stale.exists()
    assert not list(stale.parent.glob(f"{CONFIGURATION.name}.*.csv"))


def test_sweep_run_name_read_from_run_report(tmp_path):
    import pytest

    with pytest.raises(flow.FlowError, match="names no sweep run"):
        flow.sweep_run_name(tmp_path)
    (tmp_path / "run_report.md").write_text("# Run report\n\nRun: 'abrix run' at commit 1234567.\n")
    assert flow.sweep_run_name(tmp_path) == "'abrix run' at commit 1234567"
