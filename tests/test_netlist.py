# ---------------------------------------------------------------------------
# test_netlist.py: kit SPICE parsing and bin fixes
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from abrix import kit, netlist
from abrix.netlist import NetlistError

FAKE_KIT = Path(__file__).resolve().parent / "cases" / "fake_kit.sp"
ESD = "sky130_fd_pr__esd_nfet_g5v0d10v5"
PLAIN = "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.fixture
def subcircuits():
    return netlist.parse(FAKE_KIT.read_text(), FAKE_KIT)


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_continuation_joins_ports(subcircuits):
    assert subcircuits["fake_top"].ports == ["pad", "vss", "gate"]


def test_continuation_joins_device_line(subcircuits):
    assert subcircuits["fake_top"].lines[0] == "xmid pad gate vss fake_mid"
    assert subcircuits["fake_mid"].lines[1].endswith("w=5.4 l=0.6 mult=1 sa=0.265 sb=0.265")


def test_unknown_cell_named(subcircuits):
    with pytest.raises(NetlistError, match="nocell"):
        netlist.hierarchy(subcircuits, "nocell")


def test_unknown_cell_named_by_prepare():
    with pytest.raises(NetlistError, match="nocell"):
        netlist.prepare("nocell", source=FAKE_KIT)


def test_unknown_kit_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


def test_unknown_kit_raises_in_prepare():
    with pytest.raises(kit.KitError, match="nokit"):
        netlist.prepare("fake_top", kit_name="nokit")


def test_subckt_without_ends_raises(tmp_path):
    source = tmp_path / "cut.sp"
    source.write_text(".subckt fake_top pad vss\nr1 pad vss 1\n")

    with pytest.raises(NetlistError, match="fake_top has no .ends"):
        netlist.prepare("fake_top", source=source)


def test_file_without_subckt_raises(tmp_path):
    source = tmp_path / "flat.sp"
    source.write_text("* flat deck\nr1 pad vss 1\n.end\n")

    with pytest.raises(NetlistError, match="holds no .subckt"):
        netlist.prepare("fake_top", source=source)


def test_continuation_at_start_raises():
    with pytest.raises(NetlistError, match="continuation"):
        netlist.parse("+ pad vss\n.subckt fake_top a\n.ends\n")


# ---------------------------------------------------------------------------
# Bin fixes
# ---------------------------------------------------------------------------

def test_bin_fix_replaces_matching_geometry():
    line = f"xesd pad gate vss vss {ESD} m=1 w=5.4 l=0.6 mult=1"
    fixed, fix = netlist.apply_bin_fixes(line)

    assert fix is netlist.BIN_FIXES[0]
    assert fixed == f"xesd pad gate vss vss {PLAIN} m=1 w=5.4 l=0.6 mult=1"


def test_bin_fix_reads_trailing_zeros():
    fixed, fix = netlist.apply_bin_fixes(f"XI1 in gate vgnd nbody {ESD} m=1 w=5.40 l=0.60 mult=1")

    assert fix is not None
    assert PLAIN in fixed


@pytest.mark.parametrize("geometry", ["w=40.31 l=0.55", "w=5.41 l=0.6", "w=5.4 l=0.61", "w=5.4"])
def test_bin_fix_leaves_other_geometry(geometry):
    line = f"xesd pad gate vss vss {ESD} m=1 {geometry} mult=1"

    assert netlist.apply_bin_fixes(line) == (line, None)


def test_prepare_applies_fix_once(subcircuits):
    text, applied = netlist.prepare("fake_top", source=FAKE_KIT)

    assert [(cell, instance) for cell, instance, _ in applied] == [("fake_mid", "xesd")]
    assert ESD not in text.split("\n\n", 1)[1]
    assert f"xesd pad gate vss vss {PLAIN} m=1 w=5.4 l=0.6" in text


# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------

def test_hierarchy_lists_children_first(subcircuits):
    order = [part.name for part in netlist.hierarchy(subcircuits, "fake_top")]

    assert order == ["fake_leaf", "fake_mid", "fake_top"]


def test_hierarchy_top_case_insensitive(subcircuits):
    assert netlist.hierarchy(subcircuits, "FAKE_TOP")[-1].name == "fake_top"


# ---------------------------------------------------------------------------
# path cells extracted from the kit's layout
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return netlist.extract_cells(tmp_path_factory.mktemp("cells")).read_text()


def test_extracted_cells_keep_the_kit_ports(extracted):
    found = netlist.parse(extracted)
    reference = netlist.parse(kit.cell_spice().read_text(errors="replace"))
    for cell in netlist.PATH_CELLS:
        assert found[cell].ports == reference[cell].ports


def test_extracted_cells_hold_diffusion_and_capacitance(extracted):
    flop = netlist.parse(extracted)["sky130_fd_sc_hd__dfxtp_1"]
    devices = [line for line in flop.lines if line.lower().startswith("x")]
    capacitors = [line for line in flop.lines if line.lower().startswith("c")]
    assert devices and all(" ad=" in line and " ps=" in line for line in devices)
    assert len(capacitors) > 20


def test_extract_without_magic(tmp_path, monkeypatch):
    monkeypatch.setattr("shutil.which", lambda name: None)
    with pytest.raises(NetlistError, match="Magic is not on PATH"):
        netlist.extract_cells(tmp_path)


def test_extract_missing_layout(tmp_path):
    with pytest.raises(NetlistError, match="no layout"):
        netlist.extract_cells(tmp_path, cells=("sky130_fd_sc_hd__nocell_1",))


def test_extract_refuses_other_port_order(tmp_path, monkeypatch):
    fake = tmp_path / "cells.spice"
    fake.write_text(".subckt sky130_fd_sc_hd__buf_2 X A VGND VNB VPB VPWR\n.ends\n")
    monkeypatch.setattr(kit, "cell_spice", lambda *args: fake)
    with pytest.raises(NetlistError, match="ports"):
        netlist.extract_cells(tmp_path / "out", cells=("sky130_fd_sc_hd__buf_2",))
