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
