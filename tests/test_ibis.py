# ---------------------------------------------------------------------------
# test_ibis.py: IBIS writer checked against eda-ibis-parser
# ---------------------------------------------------------------------------

import dataclasses

import numpy
import pytest
from ibis_parser import IBISParser

from abrix import ibis

# Half a unit in the last printed digit
TOLERANCE = 0.5 * 10.0 ** (1 - ibis.SIGNIFICANT)


# ---------------------------------------------------------------------------
# Synthetic component
# ---------------------------------------------------------------------------

def iv_table(scale, offset, rows=5):
    voltage = numpy.linspace(-1.65, 3.3, rows)
    current = {
        "typ": scale * (voltage + offset) * 1.0e-3,
        "min": scale * (voltage + offset) * 0.7e-3 - 1.234567e-6,
        "max": scale * (voltage + offset) * 1.3e-3 + 2.345678e-6,
    }
    return ibis.IVTable(voltage, current)


def driver(name="gpiov2_test_io"):
    return ibis.Model(
        name=name,
        model_type="I/O",
        c_comp={"typ": 1.234567e-12, "min": 1.1e-12, "max": 1.4e-12},
        voltage_range={"typ": 3.3, "min": 3.0, "max": 3.6},
        temperature_range={"typ": 25.0, "min": 100.0, "max": -40.0},
        pulldown=iv_table(1.0, 0.1),
        pullup=iv_table(-2.0, -0.2),
        gnd_clamp=iv_table(0.01, 0.6),
        power_clamp=iv_table(-0.02, -0.7),
        ramp=ibis.Ramp(
            dv_rise={"typ": 1.98, "min": 1.8, "max": 2.16},
            dt_rise={"typ": 1.2e-9, "min": 2.3e-9, "max": 0.7e-9},
            dv_fall={"typ": 1.97, "min": 1.79, "max": 2.15},
            dt_fall={"typ": 1.1e-9, "min": 2.1e-9, "max": 0.6e-9},
        ),
        notes=["Slow slew, drive mode 110."],
    )


def receiver():
    return ibis.Model(
        name="gpiov2_test_in",
        model_type="Input",
        c_comp={"typ": 2.0e-12, "min": 1.9e-12, "max": 2.2e-12},
        voltage_range={"typ": 3.3, "min": 3.0, "max": 3.6},
        temperature_range={"typ": 25.0, "min": 100.0, "max": -40.0},
        pulldown=None,
        pullup=None,
        gnd_clamp=iv_table(0.03, 0.5),
        power_clamp=iv_table(-0.04, -0.8),
        ramp=None,
        vinl={"typ": 0.8, "min": 0.75, "max": 0.85},
        vinh={"typ": 2.0, "min": 1.9, "max": 2.1},
    )


def component(models=None, **changes):
    models = models or [driver(), receiver()]
    found = ibis.Component(
        file_name="sky130_test_gpiov2.ibs",
        name="sky130_fd_io__top_gpiov2",
        manufacturer="SkyWater sky130 open PDK",
        source="ngspice transient and DC sweeps of the kit SPICE netlist.",
        notes=["Synthetic tables used by the writer tests."],
        pins=[("1", "PAD", models[0].name), ("2", "IN", models[-1].name),
              ("3", "VDDIO", "POWER"), ("4", "VSSIO", "GND")],
        models=models,
    )
    return dataclasses.replace(found, **changes)


def assert_columns(found, expected):
    for column in ibis.COLUMNS:
        numpy.testing.assert_allclose(found[column], expected[column], rtol=TOLERANCE,
                                      err_msg=f"column {column}")


# ---------------------------------------------------------------------------
# Round trip
# ---------------------------------------------------------------------------

def test_round_trip(tmp_path):
    written = component()
    found = ibis.read(ibis.write(written, tmp_path))
    assert sorted(found) == sorted(model.name for model in written.models)

    for model in written.models:
        read = found[model.name]
        assert read["model_type"] == model.model_type
        assert_columns(read["c_comp"], model.c_comp)
        assert_columns(read["voltage_range"], model.voltage_range)
        assert_columns(read["temperature_range"], model.temperature_range)

        for field in ibis.TABLE_KEYWORDS:
            table = getattr(model, field)
            if table is None:
                assert read[field] is None, field
                continue
            voltage, current = read[field]
            numpy.testing.assert_allclose(voltage, table.voltage, rtol=TOLERANCE, atol=1e-12)
            assert_columns(current, table.current)

        if model.ramp is None:
            assert read["ramp"] is None
            continue
        for field in ("dv_rise", "dt_rise", "dv_fall", "dt_fall"):
            assert_columns(read["ramp"][field], getattr(model.ramp, field))
        assert read["ramp"]["r_load"] == pytest.approx(model.ramp.r_load, rel=TOLERANCE)

    assert found["gpiov2_test_io"]["polarity"] == "Non-Inverting"
    assert found["gpiov2_test_io"]["enable"] == "Active-Low"


def test_swaps_are_visible(tmp_path):
    model = driver()
    path = ibis.write(component([model]), tmp_path)
    _, pulldown = ibis.read(path)[model.name]["pulldown"]
    assert not numpy.allclose(pulldown["typ"], model.pullup.current["typ"], rtol=TOLERANCE)
    assert not numpy.allclose(pulldown["max"], model.pulldown.current["min"], rtol=TOLERANCE)

    # Straight from the parser, so a keyword mix-up shared by writer and reader shows
    parser = IBISParser(str(path))
    parser.reader()
    block = parser.get_block("Model", title=model.name)
    for keyword, table in (("Pulldown", model.pulldown), ("Pullup", model.pullup)):
        found = block.get_block(keyword).table.get(["Ityp", "Imin", "Imax"], as_number=True)
        assert_columns({column: found[f"I{column}"] for column in ibis.COLUMNS}, table.current)
    rise = block.get_block("Ramp").get_node("dV/dt_r").get()["typ"].split("/")
    assert float(rise[0]) == pytest.approx(model.ramp.dv_rise["typ"], rel=TOLERANCE)
    assert float(rise[1]) == pytest.approx(model.ramp.dt_rise["typ"], rel=TOLERANCE)


# ---------------------------------------------------------------------------
# Refused data
# ---------------------------------------------------------------------------

def test_row_limit(tmp_path):
    model = driver()
    model.pulldown = iv_table(1.0, 0.1, rows=101)
    with pytest.raises(ValueError, match="101 rows"):
        ibis.render(component([model]))

    model.pulldown = iv_table(1.0, 0.1, rows=100)
    voltage, _ = ibis.read(ibis.write(component([model]), tmp_path))[model.name]["pulldown"]
    assert len(voltage) == 100


def test_nan_names_the_table():
    model = driver()
    model.pullup.current["min"][2] = numpy.nan
    with pytest.raises(ValueError, match=r"\[Pullup\] of gpiov2_test_io, row 3"):
        ibis.render(component([model]))


def test_missing_column():
    model = driver()
    del model.gnd_clamp.current["max"]
    with pytest.raises(ValueError, match=r"\[GND Clamp\].*max"):
        ibis.render(component([model]))

    model = driver()
    del model.c_comp["max"]
    with pytest.raises(ValueError, match="C_comp.*max"):
        ibis.render(component([model]))


@pytest.mark.parametrize("damage", ["mid_line", "line_end", "lost_cell"])
def test_garbled_file_fails(tmp_path, damage):
    path = ibis.write(component(), tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    row = lines.index("[Pullup]\n") + 3
    if damage == "mid_line":
        garbled = "".join(lines[:row]) + lines[row][:20]
    elif damage == "line_end":
        garbled = "".join(lines[:row])
    else:
        lines[row] = " ".join(lines[row].split()[:3]) + "\n"
        garbled = "".join(lines)
    path.write_text(garbled)
    with pytest.raises(ValueError):
        ibis.read(path)


# ---------------------------------------------------------------------------
# File format
# ---------------------------------------------------------------------------

def test_file_name_and_line_length(tmp_path):
    path = ibis.write(component(), tmp_path)
    parser = ibis.Parser(str(path))
    parser.reader()
    file_name = parser.get_block("File Name").value.get().strip()
    assert file_name == path.name == file_name.lower()
    assert parser.get_block("IBIS Ver").value.get().strip() == "5.1"

    text = path.read_text()
    assert all(len(line) <= 80 for line in text.splitlines())
    driver_block = text[:text.index("[Model]         gpiov2_test_in")]
    assert "Vinl" not in driver_block and "Vinh" not in driver_block
    assert "[Date]" not in text
    assert text == ibis.render(component())


def test_date_only_when_given():
    text = ibis.render(component(date="2025-01-05"))
    assert "[Date]          2025-01-05\n" in text


def test_file_name_must_be_lower_case():
    with pytest.raises(ValueError, match="lower case"):
        ibis.render(component(file_name="Sky130_Test.ibs"))
