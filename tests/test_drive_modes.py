# ---------------------------------------------------------------------------
# test_drive_modes.py: drive modes read from the Verilog model
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from abrix import cells

CASE = Path(__file__).parent / "cases" / "two_mode_pad.v"

# DM[2:0]: pull-up, pull-down, IBIS Model_type, as the plan's table of drive modes gives them
PLAN = {
    "000": ("off", "off", ""),
    "001": ("off", "off", "Input"),
    "010": ("weak", "strong", "I/O"),
    "011": ("strong", "weak", "I/O"),
    "100": ("off", "strong", "I/O_open_drain"),
    "101": ("strong", "off", "I/O_open_source"),
    "110": ("strong", "strong", "I/O"),
    "111": ("weak", "weak", "I/O"),
}


def test_kit_model_gives_the_planned_modes():
    found = cells.kit_drive_modes(cells.GPIOV2)
    assert {dm: (mode.pullup, mode.pulldown, mode.model_type) for dm, mode in found.items()} == PLAN


def test_made_up_model_read_mode_by_mode():
    found = cells.drive_modes(CASE.read_text(), "nokit_pad")
    assert (found["010"].pullup, found["010"].pulldown) == ("weak", "strong")
    assert found["101"].model_type == "I/O_open_source"
    # no bufif1: drives nothing; input off only in the analog mode
    assert found["110"].model_type == "Input"
    assert found["000"].model_type == ""


def test_missing_module_fails():
    with pytest.raises(cells.CellError, match="no module"):
        cells.drive_modes(CASE.read_text(), "nokit_other")


def test_unknown_strength_fails():
    text = CASE.read_text().replace("pull1, strong0", "weak1, strong0")
    with pytest.raises(cells.CellError, match="not known"):
        cells.drive_modes(text, "nokit_pad")


def test_model_with_no_drivers_read_fails():
    text = CASE.read_text().replace("bufif1", "bufif0")
    with pytest.raises(cells.CellError, match="were not read"):
        cells.drive_modes(text, "nokit_pad")


def test_mode_driven_twice_fails():
    text = CASE.read_text().replace("3'b101", "3'b010")
    with pytest.raises(cells.CellError, match="more than one"):
        cells.drive_modes(text, "nokit_pad")


@pytest.mark.parametrize("dm, slow, vtrip, name", [
    ("110", 1, 0, "gpiov2_dm110_slow1"),
    ("100", 0, 0, "gpiov2_dm100_slow0"),
    ("001", 0, 1, "gpiov2_dm001_vtrip1"),
])
def test_configuration_names(dm, slow, vtrip, name):
    assert cells.Configuration(cells.GPIOV2, dm, slow, vtrip).name == name


def test_scopes():
    assert [configuration.name for configuration in cells.SCOPES["sample"]] == ["gpiov2_dm110_slow0"]
    full = cells.SCOPES["full"]
    assert sum(configuration.mode.output for configuration in full) == 12
    assert {configuration.dm for configuration in full} == set(PLAN) - {"000"}
    assert len({configuration.name for configuration in full}) == len(full)


def test_vtrip_sets_its_bias_pin():
    from abrix import kit

    lines = cells.bias_lines(cells.GPIOV2, "001", 0, kit.corner("tt"), vtrip=1).split("\n")
    assert any(line.split()[:2] == ["vb_vtrip_sel", "b_vtrip_sel"] and float(line.split()[-1]) == 1.8 for line in lines)
    with pytest.raises(cells.CellError):
        cells.bias_lines(cells.GPIOV2, "001", 0, kit.corner("tt"), vtrip=2)
