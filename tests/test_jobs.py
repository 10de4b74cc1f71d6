# ---------------------------------------------------------------------------
# test_jobs.py: edge windows and deck filling
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from abrix import cells, jobs, kit, netlist
from abrix.jobs import Job, JobError, edge_window

NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlist"
CONFIGURATION = cells.FIRST

DELAY = 2.0e-9
TRANSITION = 0.5e-9
STEP_FRACTION = 0.01

IV_VALUES = {
    "oe_n":     0,
    "out":      1.8,
    "pwl":      "0 0 1e-6 3.3",
    "step":     1.0e-9,
    "stop":     1.0e-6,
    "max_step": 1.0e-8,
}


@pytest.fixture(scope="module")
def pad_netlist():
    path = NETLISTS / f"{CONFIGURATION.cell}.sp"
    if not path.exists():
        netlist.write(CONFIGURATION.cell, NETLISTS)
    return path


def iv_job(pad_netlist, values, corner="tt"):
    return Job(template="iv", corner=kit.corner(corner), configuration=CONFIGURATION,
               netlist=pad_netlist, values=values, vectors=("i(vpad)", "v(pad)"),
               label=f"iv_{corner}")


# ---------------------------------------------------------------------------
# Edge window
# ---------------------------------------------------------------------------

def test_edge_window():
    stop, max_step = edge_window(DELAY, TRANSITION, STEP_FRACTION)

    assert stop == pytest.approx(DELAY + 3.0 * TRANSITION)
    assert max_step == pytest.approx(TRANSITION * STEP_FRACTION)


def test_edge_window_scaled():
    stop, max_step = edge_window(DELAY, TRANSITION, STEP_FRACTION)
    scaled_stop, scaled_step = edge_window(DELAY, TRANSITION, STEP_FRACTION, scale=2.0)

    assert scaled_stop == pytest.approx(2.0 * stop)
    assert scaled_step == pytest.approx(2.0 * max_step)


@pytest.mark.parametrize("delay, transition, step_fraction", [
    (0.0,      TRANSITION, STEP_FRACTION),
    (-1.0e-15, TRANSITION, STEP_FRACTION),
    (DELAY,    0.0,        STEP_FRACTION),
    (DELAY,    -1.0e-15,   STEP_FRACTION),
    (DELAY,    TRANSITION, 0.0),
    (DELAY,    TRANSITION, -1.0e-9),
    (DELAY,    TRANSITION, 1.0),
    (DELAY,    TRANSITION, 1.0 + 1.0e-9),
])
def test_edge_window_rejects(delay, transition, step_fraction):
    with pytest.raises(JobError):
        edge_window(delay, transition, step_fraction)


@pytest.mark.parametrize("delay, transition, step_fraction", [
    (1.0e-15, TRANSITION, STEP_FRACTION),
    (DELAY,   1.0e-15,    STEP_FRACTION),
    (DELAY,   TRANSITION, 1.0e-9),
    (DELAY,   TRANSITION, 1.0 - 1.0e-9),
])
def test_edge_window_accepts_near_limits(delay, transition, step_fraction):
    stop, max_step = edge_window(delay, transition, step_fraction)

    assert stop > 0.0
    assert max_step > 0.0


# ---------------------------------------------------------------------------
# Deck filling
# ---------------------------------------------------------------------------

def test_missing_control_value_named(pad_netlist):
    values = dict(IV_VALUES)
    del values["max_step"]

    with pytest.raises(JobError, match="max_step"):
        iv_job(pad_netlist, values).filled()


def test_control_values_share_circuit(pad_netlist):
    other = dict(IV_VALUES, oe_n=1.8, out=0)
    _, first_circuit, first_control = iv_job(pad_netlist, IV_VALUES).filled()
    _, second_circuit, second_control = iv_job(pad_netlist, other).filled()

    assert first_circuit == second_circuit
    assert first_control != second_control


def test_ramps_share_the_circuit_and_fit_a_command(pad_netlist):
    # the three sweeps of a configuration and corner differ in their ramp alone, which the control
    # section sets, so they load the pad once; ngspice cuts a command at 1023 bytes
    from abrix import iv

    other = dict(IV_VALUES, pwl="0 3.3 1e-6 0")
    _, first_circuit, first_control = iv_job(pad_netlist, IV_VALUES).filled()
    _, second_circuit, second_control = iv_job(pad_netlist, other).filled()
    assert first_circuit == second_circuit and first_control != second_control
    for configuration in cells.SCOPES["full"]:
        for corner in kit.CORNERS.values():
            for job in iv.jobs(configuration, corner, pad_netlist, iv.table_voltages(corner)):
                assert all(len(line.encode()) < 1024 for line in job.filled()[2]), job.label


def test_corners_differ_in_circuit(pad_netlist):
    _, typical, _ = iv_job(pad_netlist, IV_VALUES, "tt").filled()
    _, fast, _ = iv_job(pad_netlist, IV_VALUES, "ff").filled()

    assert typical != fast


def test_key_text_is_the_same_for_a_copy_elsewhere(pad_netlist, tmp_path):
    copy = tmp_path / "elsewhere" / pad_netlist.name
    copy.parent.mkdir()
    copy.write_bytes(pad_netlist.read_bytes())
    here = iv_job(pad_netlist, IV_VALUES)
    there = iv_job(copy, IV_VALUES)
    assert here.key_text() == there.key_text()
    assert str(pad_netlist) not in here.key_text()


def test_expected_points_from_stop_and_step():
    job = Job("vt", kit.corner("tt"), CONFIGURATION, "unused.sp", {"stop": 8e-9, "max_step": 2e-12}, ("time",), "a")
    assert jobs.expected_points(job) == pytest.approx(4000)
    job = Job("ac_pad", kit.corner("tt"), CONFIGURATION, "unused.sp", {"frequency": 5e7}, ("frequency",), "b")
    assert jobs.expected_points(job) == 1.0


class _Plain:
    """A job stand-in: its own circuit, and a stop time and step that set its expected points."""

    def __init__(self, name, points):
        self.name, self.values = name, {"stop": points * 1e-12, "max_step": 1e-12}

    def key_text(self):
        return self.name

    def included(self):
        return []

    def filled(self):
        return self.name, [f"* {self.name}"], []


@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_longest_chunk_is_sent_first_in_either_order(tmp_path, order):
    from concurrent.futures import Future

    from abrix.session import Result

    sent = []

    def execute(chunks, run_root):
        for number, chunk in enumerate(chunks):
            sent.append(chunk[0].name)
            future = Future()
            future.set_result([Result(error="not run")] * len(chunk))
            yield number, future

    batch = [_Plain(name, {"short": 10, "long": 5000}[name]) for name in order]
    jobs._run(batch, tmp_path, "ngspice-45", 2, False, execute)
    assert sent == ["long", "short"]
