# ---------------------------------------------------------------------------
# test_sta.py: OpenSTA and Yosys read the written Liberty
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from abrix import cells, kit, liberty, tristate

import pair_tables

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "sta"
BUILD_LIB = ROOT / "build" / "lib"
CELL = cells.GPIOV2
CORNERS = ("tt", "ss", "ff")
OUTPUTS = [configuration for configuration in cells.SCOPES["full"] if configuration.mode.output]

# synthetic grid and PAD capacitance
SLEWS = (0.01, 0.5, 1.5)                          # ns
LOADS = (2.0, 5.0, 12.0, 30.0, 60.0, 100.0)       # pF, total PAD-net load
C_RISE = 0.57e-12
C_FALL = 0.61e-12
CORNER_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.8}

# (set_load in pF, OE_N slew in ns), off the grid in both axes
POINTS = [(0.5, 0.8), (20.0, 1.1)]
MESSAGE = re.compile(r"^(?:Warning|Error)\b.*$", re.M)
TIMEOUT = 60


# ---------------------------------------------------------------------------
# synthetic libraries
# ---------------------------------------------------------------------------

def synthetic_tables(configuration, corner_name):
    """Tables that grow with slew and load, bend with load, and differ between arcs, drive
    modes and corners."""
    slew = numpy.array(SLEWS)[:, None]
    load = numpy.array(LOADS)[None, :]
    offset = 0.05 * OUTPUTS.index(configuration) if configuration in OUTPUTS else 0.0
    scale = CORNER_SCALE[corner_name]
    tables = {}
    for index, arc in enumerate(tristate.arcs(configuration.mode)):
        base = 1.1 + 0.2 * index + offset
        delay = (base + 0.35 * slew + 0.045 * load + 0.12 * numpy.sqrt(load) + 0.004 * slew * load) * scale * 1e-9
        transition = (0.3 + 0.1 * index + 0.2 * slew + 0.065 * load + 0.05 * numpy.sqrt(load)) * scale * 1e-9
        assert len(numpy.unique(delay)) == delay.size and len(numpy.unique(transition)) == transition.size
        tables[arc.name] = tristate.Table(SLEWS, LOADS, delay, transition)
    return tables


def write_library(folder, corner_name, configurations=(cells.FIRST,)):
    """(path, header, cell_arcs) of a library written by abrix.liberty from synthetic tables."""
    corner = kit.corner(corner_name)
    header = liberty.read_header(kit.liberty(CELL, corner_name), CELL)
    cell_arcs = [liberty.CellArcs(configuration, SLEWS, LOADS, synthetic_tables(configuration, corner_name), C_RISE, C_FALL)
                 for configuration in configurations]
    path = liberty.library_path(folder, CELL, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.text(CELL, corner, header, cell_arcs, ["Synthetic tables for the tool checks."],
                                 pair_tables.pin_capacitances(CORNER_SCALE[corner_name])))
    return path, header, cell_arcs


def garble(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


# ---------------------------------------------------------------------------
# tools
# ---------------------------------------------------------------------------

def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH: the Liberty checks need OpenSTA (sta) and Yosys (yosys) installed",
                    pytrace=False)
    return found


def run(command, **settings):
    environment = {**os.environ, **{name: str(value) for name, value in settings.items()}}
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def sta(script, **settings):
    return run([tool("sta"), "-no_init", "-no_splash", "-exit", str(SCRIPTS / script)], **settings)


def yosys_map(library, netlist):
    cell_library = kit.root() / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    return run([tool("yosys"), "-q", "-c", str(SCRIPTS / "map_bidir.tcl")], ABRIX_LIBERTY=library,
               ABRIX_CELL_LIBERTY=cell_library, ABRIX_NETLIST=netlist)


def messages(log):
    return MESSAGE.findall(log)


def assert_clean_read(path):
    code, log = sta("read_liberty.tcl", ABRIX_LIBERTY=path)
    assert messages(log) == [], f"OpenSTA on {path}:\n{log}"
    assert code == 0, f"OpenSTA on {path} exited {code}:\n{log}"


def assert_yosys_read(path):
    code, log = run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"])
    assert code == 0 and "Warning" not in log, f"Yosys on {path}:\n{log}"


def load_index(path, load, slew, configuration=cells.FIRST):
    code, log = sta("load_index.tcl", ABRIX_LIBERTY=path, ABRIX_LOAD=load, ABRIX_SLEW=slew,
                    ABRIX_DM=configuration.dm, ABRIX_SLOW=configuration.slow)
    assert messages(log) == [], f"OpenSTA on {path}:\n{log}"
    assert code == 0, f"OpenSTA on {path} exited {code}:\n{log}"
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in ("net_capacitance", "enable_delay"):
            found[words[0]] = [None if word == "none" else float(word) for word in words[1:]]
    assert set(found) == {"net_capacitance", "enable_delay"}, log
    return found


# ---------------------------------------------------------------------------
# OpenSTA reads the library
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", CORNERS)
def test_sta_reads_library(tmp_path, corner_name):
    path, _, _ = write_library(tmp_path, corner_name)
    assert_clean_read(path)


def test_sta_reads_every_output_configuration(tmp_path):
    path, _, _ = write_library(tmp_path, "tt", OUTPUTS)
    assert_clean_read(path)


def test_sta_reads_header_alone(tmp_path):
    # the form written where the cell is left out at a corner
    path, _, _ = write_library(tmp_path, "tt", ())
    assert "cell (" not in path.read_text()
    assert_clean_read(path)
    assert_yosys_read(path)


@pytest.mark.parametrize("old, new, expected", [
    ("\t}\n}\n", "\t}\n", "syntax error"),
    ('timing_sense : "negative_unate";', 'timing_sense : "negative";', "unknown timing_sense"),
    ('cell_rise (abrix_delay)', 'cell_rise (abrix_missing)', "table template abrix_missing not found"),
])
def test_sta_check_fails_on_garbled_library(tmp_path, old, new, expected):
    path, _, _ = write_library(tmp_path, "tt")
    garble(path, old, new)
    code, log = sta("read_liberty.tcl", ABRIX_LIBERTY=path)
    assert code != 0, log
    assert expected in log


# ---------------------------------------------------------------------------
# load index: the total PAD-net capacitance (design review R2)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("load, slew", POINTS)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_load_index_is_total_pad_net_capacitance(tmp_path, corner_name, load, slew):
    path, header, (arcs,) = write_library(tmp_path, corner_name)
    assert header.capacitance_scale == pytest.approx(1e-12, abs=0) and header.time_scale == pytest.approx(1e-9, abs=0)
    found = load_index(path, load, slew)

    totals = (load + C_RISE / 1e-12, load + C_FALL / 1e-12)
    assert found["net_capacitance"] == pytest.approx(sorted(totals), abs=1e-4)

    for edge, total, delay in zip(("rise", "fall"), totals, found["enable_delay"]):
        table = arcs.tables[f"enable_{edge}"]
        expected = tristate.interpolate(SLEWS, LOADS, table.delay / header.time_scale, slew, total)
        assert delay == pytest.approx(expected, rel=0.01), f"enable {edge} at {total:g} pF and {slew:g} ns"


@pytest.mark.parametrize("configuration", OUTPUTS, ids=lambda configuration: configuration.name)
def test_when_selects_each_configuration(tmp_path, configuration):
    # every configuration in one library, DM and SLOW held at one of them
    path, header, cell_arcs = write_library(tmp_path, "tt", OUTPUTS)
    arcs = cell_arcs[OUTPUTS.index(configuration)]
    load, slew = POINTS[1]
    found = load_index(path, load, slew, configuration)
    for edge, total, delay in zip(("rise", "fall"), (load + C_RISE / 1e-12, load + C_FALL / 1e-12),
                                  found["enable_delay"]):
        name = f"enable_{edge}"
        if name not in arcs.tables:
            assert delay is None, f"{configuration.name} makes no {name}, yet OpenSTA times one"
            continue
        expected = tristate.interpolate(SLEWS, LOADS, arcs.tables[name].delay / header.time_scale, slew, total)
        assert delay == pytest.approx(expected, rel=0.01), f"{configuration.name} {name}"


# ---------------------------------------------------------------------------
# Yosys maps core logic around the pad
# ---------------------------------------------------------------------------

def driver(design, bit):
    """(instance, pin) that drives a net bit of the mapped design."""
    for name, instance in design["cells"].items():
        for pin, bits in instance["connections"].items():
            if instance["port_directions"].get(pin) == "output" and bit in bits:
                return name, pin
    return None


@pytest.mark.parametrize("corner_name", CORNERS)
def test_yosys_maps_design_around_pad(tmp_path, corner_name):
    path, _, _ = write_library(tmp_path, corner_name)
    netlist = tmp_path / "pad_core.v"
    code, log = yosys_map(path, netlist)
    assert code == 0, f"Yosys exited {code}:\n{log}"
    assert "Warning" not in log, log

    design = json.loads(netlist.with_suffix(".json").read_text())["modules"]["pad_core"]
    assert design["ports"]["PAD"]["direction"] == "inout"
    kinds = {name: instance["type"] for name, instance in design["cells"].items()}
    pads = [name for name, kind in kinds.items() if kind == CELL]
    assert pads == ["pad"]
    others = {kind for name, kind in kinds.items() if name != "pad"}
    assert all(kind.startswith("sky130_fd_sc_hd__") for kind in others), sorted(others)
    assert any(re.fullmatch(r"sky130_fd_sc_hd__df\w+", kind) for name, kind in kinds.items() if name != "oe_flop")

    # pad pins as Yosys read them from the Liberty, and their drivers
    pad = design["cells"]["pad"]
    assert pad["port_directions"] == {"PAD": "inout", "OE_N": "input", "OUT": "input", "DM": "input", "SLOW": "input"}
    assert len(pad["connections"]["DM"]) == 3
    assert driver(design, pad["connections"]["OE_N"][0]) == ("oe_buffer", "X")
    assert driver(design, design["cells"]["oe_buffer"]["connections"]["A"][0]) == ("oe_flop", "Q")
    ties = [driver(design, bit) for bit in pad["connections"]["DM"] + pad["connections"]["SLOW"]]
    assert [pin for _, pin in ties] == ["LO", "HI", "HI", "LO"]
    assert "pad" in netlist.read_text()


@pytest.mark.parametrize("old, new, expected", [
    ("\t}\n}\n", "\t}\n", "Syntax error in liberty file"),
    ("bus_type : abrix_dm_bus;", "bus_type : abrix_dm;", "Unknown or unsupported type for bus interface DM"),
])
def test_yosys_fails_on_garbled_library(tmp_path, old, new, expected):
    path, _, _ = write_library(tmp_path, "tt")
    garble(path, old, new)
    code, log = yosys_map(path, tmp_path / "pad_core.v")
    assert code != 0, log
    assert expected in log


# ---------------------------------------------------------------------------
# libraries of the last run
# ---------------------------------------------------------------------------

def test_build_libraries_read():
    # 'make test' deselects this test, because it runs before the build; .ci/run runs it after
    libraries = sorted(BUILD_LIB.rglob("*.lib"))
    if not libraries:
        pytest.fail(f"no Liberty under {BUILD_LIB}: run 'abrix liberty' before this test")
    for path in libraries:
        assert_clean_read(path)
        assert_yosys_read(path)
