# ---------------------------------------------------------------------------
# test_faults.py: planted fault patches apply and bite
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "gpiov2.toml").read_text())["fault"]


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "abrix", copy / "abrix")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=copy, check=True)
    return copy


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_a_test_bug_and_applies(fault, tmp_path):
    text = (ROOT / fault["patch"]).read_text()
    assert text.lower().startswith("deliberate test bug")
    patched_copy(tmp_path, fault["patch"])


def run_in(copy, code):
    done = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(copy)})
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_swap_patch_swaps_written_tables(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/swap_pullup_pulldown.patch")
    output = run_in(copy, f"""
import numpy
from abrix import ibis
voltage = numpy.array([0.0, 1.0])
up = ibis.IVTable(voltage, {{c: numpy.array([-1e-3, -2e-3]) for c in ibis.COLUMNS}})
down = ibis.IVTable(voltage, {{c: numpy.array([1e-3, 3e-3]) for c in ibis.COLUMNS}})
clamp = ibis.IVTable(voltage, {{c: numpy.zeros(2) for c in ibis.COLUMNS}})
ramp = ibis.Ramp(*({{c: 1.0 for c in ibis.COLUMNS}}, {{c: 1e-9 for c in ibis.COLUMNS}}) * 2)
model = ibis.Model("m", "I/O", {{c: 1e-12 for c in ibis.COLUMNS}}, {{c: 3.3 for c in ibis.COLUMNS}},
                   {{c: 25.0 for c in ibis.COLUMNS}}, up, down, clamp, clamp, ramp)
component = ibis.Component("t.ibs", "t", "m", "s", ["n"], [("1", "PAD", "m")], [model])
path = ibis.write(component, "{tmp_path}/t.ibs")
print(ibis.read(path)["m"]["pulldown"][1]["typ"][1])
""")
    assert float(output) == pytest.approx(-2e-3)


def test_length_patch_doubles_pulldown_unit(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/pulldown_length_doubled.patch")
    output = run_in(copy, "from abrix import netlist; print(netlist.prepare('sky130_fd_io__top_gpiov2')[0])")
    unit = output.split(".subckt sky130_fd_io__com_pddrvr_unit_2_5", 1)[1].split(".ends", 1)[0]
    assert "l=1.2" in unit and "l=0.6" not in unit


def test_c_comp_patch_writes_a_thousand_times_c_comp(tmp_path):
    copy = patched_copy(tmp_path, "tests/faults/c_comp_ff_as_pf.patch")
    output = run_in(copy, f"""
import numpy
from abrix import ibis
clamp = ibis.IVTable(numpy.array([0.0, 1.0]), {{c: numpy.zeros(2) for c in ibis.COLUMNS}})
model = ibis.Model("m", "Input", {{c: 0.6e-12 for c in ibis.COLUMNS}}, {{c: 3.3 for c in ibis.COLUMNS}},
                   {{c: 25.0 for c in ibis.COLUMNS}}, None, None, clamp, clamp, None,
                   vinl={{c: 1.0 for c in ibis.COLUMNS}}, vinh={{c: 2.0 for c in ibis.COLUMNS}})
component = ibis.Component("t.ibs", "t", "m", "s", ["n"], [("1", "PAD", "m")], [model])
path = ibis.write(component, "{tmp_path}/t.ibs")
print(ibis.read(path)["m"]["c_comp"]["typ"])
""")
    assert float(output) == pytest.approx(0.6e-9)


# ---------------------------------------------------------------------------
# each fault's build on a clean copy
# ---------------------------------------------------------------------------

def clean_copy(tmp_path):
    """The project with a clean build of the sample scope: synthetic tables of every stage, each
    stamped with the prepared netlist, as the copy that signoff plants a fault in."""
    from abrix import cells, kit

    import test_extrapolated

    copy = tmp_path / "project"
    for name in ("abrix", "decks", "signoff", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / ".venv").symlink_to(ROOT / ".venv")
    corners = list(kit.CORNERS.values())
    test_extrapolated.synthetic_build(copy / "build", corners, cells.SCOPES["sample"])
    (copy / "build" / "run_report.md").write_text("# Run report\n\nRun: 'abrix run' of the clean copy.\n")
    return copy


def built(copy, fault):
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / fault["patch"])], cwd=copy, check=True)
    done = subprocess.run(["bash", "-c", fault["build"].replace("$scope", "sample")], cwd=copy, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


def printed(copy, code):
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-c", code], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


def by_name(name):
    return next(fault for fault in FAULTS if fault["name"] == name)


def test_length_fault_build_sweeps_the_iv_stage_alone_and_ivref_reads_it(tmp_path):
    copy = clean_copy(tmp_path)
    built(copy, by_name("pulldown_length_doubled"))
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "abrix", "bench", "ivref"], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    figure = float(done.stdout.split("pulldown_ref_err_pct =")[1])
    # the doubled length takes about half the pulldown's current away from the recorded one
    assert figure > 20
    # the stages left from the clean netlist are refused by the writer, never mixed into a model
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "abrix", "ibis"], cwd=copy, capture_output=True,
                          text=True)
    assert done.returncode != 0 and "came from another netlist" in done.stderr


@pytest.mark.parametrize("name", ["pullup_pulldown_swapped", "c_comp_written_in_ff_as_pf"])
def test_writer_fault_builds_write_ibis_from_the_copied_tables(tmp_path, name):
    # the build writes IBIS again; the figures that the check's bench reads from it are printed
    # here, and the bench's own runs are left to signoff
    copy = clean_copy(tmp_path)
    built(copy, by_name(name))
    output = printed(copy, """
from abrix import bench, cells, ibis, iv, kit
models = ibis.read("build/ibis/gpiov2.ibs")
model = models[cells.FIRST.name]
corner = kit.corner("tt")
rows = bench.table_at(model["pulldown"], "typ", bench.bench_voltages(corner, iv.PINNED["pulldown"]))
print(rows[-1], model["c_comp"]["typ"])
""")
    pulldown, c_comp = (float(word) for word in output.split())
    if name == "pullup_pulldown_swapped":
        assert pulldown < 0
    else:
        assert c_comp == pytest.approx(1e-13 * 1000, rel=1e-3, abs=0)


def test_sense_fault_build_writes_liberty_from_the_copied_tables(tmp_path):
    # the build writes Liberty again; the senses it gives OE_N are printed here, and OpenSTA's and
    # signoff's reading of them is left to signoff's liberty check
    copy = clean_copy(tmp_path)
    built(copy, by_name("oe_n_sense_inverted"))
    output = printed(copy, """
from abrix import cells, kit, liberty
cell = cells.FIRST.cell
for corner in kit.CORNERS:
    top = liberty.read(liberty.library_path("build", cell, corner))
    for group in liberty.timing_groups(top, cell):
        print(corner, group.attributes["timing_type"], group.attributes["timing_sense"])
""")
    senses = [line.split() for line in output.strip().split("\n")]
    assert len(senses) == 6
    assert all(sense == ("positive_unate" if kind.startswith("three_state_enable") else "negative_unate")
               for _, kind, sense in senses)
