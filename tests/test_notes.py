# ---------------------------------------------------------------------------
# test_notes.py: figures that the written files state in words
# ---------------------------------------------------------------------------

import math
import re

import pytest

from abrix import cells, flow, ibis, kit, vin, zfit

from test_extrapolated import CELL, CONFIGURATION, synthetic_build

CORNERS = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("notes") / "build"
    synthetic_build(build, CORNERS)
    flow.write_ibis(build, CELL, [CONFIGURATION], CORNERS, "test run")
    return build


def flat(path):
    """A written file's words with its line breaks and comment bars taken out, as a reader takes a note."""
    return re.sub(r"\s+", " ", re.sub(r"(?m)^\|", " ", path.read_text()))


def seconds_each_way(corner):
    """VDDIO over the slope at which the windowed threshold run crosses each threshold."""
    coarse = vin.Thresholds(vinl=1.3, vinh=1.9)
    job = vin.windowed_job(corner, "netlist.sp", 0, coarse)
    values = [float(word) for word in job.values["pwl"].split()]
    times, volts = values[0::2], values[1::2]
    slopes = [abs(volts[index + 1] - volts[index]) / (times[index + 1] - times[index]) for index in range(len(times) - 1)]
    return corner.vddio / min(slope for slope in slopes if slope > 0)


def test_threshold_ramp_in_the_notes_is_the_run_s(written):
    text = flat(flow.ibis_path(written, CELL))
    found = re.search(r"ramped between 0 V and VDDIO in (\S+) us each way", text)
    assert found, "the [Notes] give no ramp time of the input thresholds"
    for corner in CORNERS:
        assert float(found[1]) * 1e-6 == pytest.approx(seconds_each_way(corner), rel=1e-6)


def test_pair_frequency_in_the_notes_is_the_fit_s(written):
    models = ibis.read(flow.pair_ibis_path(written, CELL))
    notes = flat(flow.pair_ibis_path(written, CELL))
    stated = [float(value) * 1e6 for value in re.findall(r"true-differential method at (\S+) MHz", notes)]
    assert stated and "gpiov2_pair_r" in models
    nodes = {"low": {"open_in": 0.0}, "high": {"open_in": 1.8}}
    deck = zfit.pair_job(CONFIGURATION, CORNERS[0], flow.netlist_path(written, CELL), "low", nodes).text
    start, stop = (float(value) for value in re.search(r"(?m)^ac dec \d+ (\S+) (\S+)$", deck).groups())
    for record in (flow.read_c_comp(flow.tables_folder(written, corner.name, CELL) / f"{CONFIGURATION.name}.zfit.json")
                   for corner in CORNERS):
        for value in stated:
            assert value == pytest.approx(record["frequency"], rel=1e-9)
            assert value == pytest.approx(math.sqrt(start * stop), rel=1e-9)
    assert cells.FIRST.frequency == pytest.approx(stated[0])
