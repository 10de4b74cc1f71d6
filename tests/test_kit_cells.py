# ---------------------------------------------------------------------------
# test_kit_cells.py: kit corners, Liberty names and pad fixture
# ---------------------------------------------------------------------------

import pytest

from abrix import cells, kit
from abrix.cells import CellError

CELL = "sky130_fd_io__top_gpiov2"

# Port order of the kit's .subckt line
GPIOV2_PORTS = [
    "AMUXBUS_A", "AMUXBUS_B", "ANALOG_EN", "ANALOG_POL", "ANALOG_SEL", "DM[2]", "DM[1]", "DM[0]",
    "ENABLE_H", "ENABLE_INP_H", "ENABLE_VDDA_H", "ENABLE_VDDIO", "ENABLE_VSWITCH_H", "HLD_H_N",
    "HLD_OVR", "IB_MODE_SEL", "IN", "IN_H", "INP_DIS", "OE_N", "OUT", "PAD", "PAD_A_ESD_0_H",
    "PAD_A_ESD_1_H", "PAD_A_NOESD_H", "SLOW", "TIE_HI_ESD", "TIE_LO_ESD", "VCCD", "VCCHIB",
    "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO", "VSSIO_Q", "VSWITCH", "VTRIP_SEL",
]

# Supplies unlike any kit corner, so each level is traced to its source
MADE_UP = kit.Corner("made_up", "tt", 1.23, 4.56, 25.0, "typ")


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("temp, extrapolated", [(150, True), (-41, True), (125, False), (-40, False),
                                                (125.01, True), (-40.01, True)])
def test_extrapolated_outside_kit_range(temp, extrapolated):
    assert kit.corner("tt", temp).extrapolated is extrapolated


def test_corner_temperature_overrides_only_temp():
    found = kit.corner("ss", 150)

    assert (found.vccd, found.vddio, found.temp) == (1.60, 3.00, 150.0)
    assert kit.corner("ss").temp == 100.0


def test_unknown_corner_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit")


@pytest.mark.parametrize("corner, name", [
    ("tt", "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib"),
    ("ss", "sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib"),
    ("ff", "sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50.lib"),
])
def test_liberty_names_follow_kit(corner, name):
    # the kit must be installed: a missing kit fails here rather than passing unseen
    kit.root()
    assert kit.liberty(CELL, corner).name == name


# ---------------------------------------------------------------------------
# Pad instance
# ---------------------------------------------------------------------------

def test_instance_places_every_port():
    words = cells.instance(CELL, GPIOV2_PORTS, "110").split()

    assert words[0] == "xdut"
    assert words[-1] == CELL
    nodes = dict(zip(GPIOV2_PORTS, words[1:-1]))
    assert len(words) == len(GPIOV2_PORTS) + 2
    assert (nodes["PAD"], nodes["OE_N"], nodes["VSSIO"]) == ("pad", "oe_n", "vssio")
    assert (nodes["DM[2]"], nodes["DM[1]"], nodes["DM[0]"]) == ("b_dm2", "b_dm1", "b_dm0")
    assert nodes["HLD_H_N"] == "b_hld_h_n"
    assert nodes["TIE_LO_ESD"] == "open_tie_lo_esd"


def test_instance_open_pins_get_own_nodes():
    words = cells.instance(CELL, GPIOV2_PORTS, "110").split()[1:-1]
    open_nodes = [word for word in words if word.startswith("open_")]

    assert len(open_nodes) == len(set(open_nodes)) == len(cells.GPIOV2_OPEN)


def test_instance_unplaced_port_raises():
    with pytest.raises(CellError, match="NOPORT"):
        cells.instance(CELL, GPIOV2_PORTS + ["NOPORT"], "110")


def test_instance_unknown_cell_raises():
    with pytest.raises(CellError, match="sky130_fd_io__top_nocell"):
        cells.instance("sky130_fd_io__top_nocell", GPIOV2_PORTS, "110")


# ---------------------------------------------------------------------------
# Bias sources
# ---------------------------------------------------------------------------

def bias_levels(dm, slow=0):
    """Source name to level of each bias line."""
    levels = {}
    for line in cells.bias_lines(CELL, dm, slow, MADE_UP).split("\n"):
        name, _, _, value = line.split()
        levels[name] = float(value)
    return levels


def test_dm_110_bits():
    levels = bias_levels("110")

    assert (levels["vb_dm2"], levels["vb_dm1"], levels["vb_dm0"]) == (1.23, 1.23, 0.0)


def test_dm_011_bits():
    levels = bias_levels("011")

    assert (levels["vb_dm2"], levels["vb_dm1"], levels["vb_dm0"]) == (0.0, 1.23, 1.23)


def test_bias_levels_follow_corner():
    levels = bias_levels("110", slow=1)

    assert levels["vb_enable_h"] == 4.56
    assert levels["vb_enable_vddio"] == 1.23
    assert levels["vb_hld_ovr"] == 0.0
    assert levels["vb_slow"] == 1.23


def test_open_pins_held_by_teraohm():
    levels = bias_levels("110")

    assert levels["ropen_pad_a_noesd_h"] == 1e12


@pytest.mark.parametrize("dm", ["1100", "2", "11", ""])
def test_invalid_dm_raises(dm):
    with pytest.raises(CellError, match="DM"):
        cells.bias_lines(CELL, dm, 0, MADE_UP)
