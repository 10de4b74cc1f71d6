# ---------------------------------------------------------------------------
# test_ibis_waveforms.py: IBIS waveforms, thresholds, selector and levels
# ---------------------------------------------------------------------------

import dataclasses

import numpy
import pytest
from ibis_parser import IBISError, IBISParser

from abrix import ibis

# Half a unit in the last printed digit
TOLERANCE = 0.5 * 10.0 ** (1 - ibis.SIGNIFICANT)

VDDIO = {"typ": 3.3, "min": 3.0, "max": 3.6}
VSSIO = {"typ": 0.0, "min": 0.0, "max": 0.0}
RAILS = {"vddio": VDDIO, "vssio": VSSIO}
SELECTOR = "gpiov2_test"


# ---------------------------------------------------------------------------
# Synthetic models
# ---------------------------------------------------------------------------

def iv_table(scale, offset):
    voltage = numpy.linspace(-3.3, 6.6, 12)
    current = {
        "typ": scale * (voltage + offset) * 1.0e-3,
        "min": scale * (voltage + offset) * 0.7e-3 - 1.234567e-6,
        "max": scale * (voltage + offset) * 1.3e-3 + 2.345678e-6,
    }
    return ibis.IVTable(voltage, current)


def ramp():
    return ibis.Ramp(
        dv_rise={"typ": 1.98, "min": 1.8, "max": 2.16},
        dt_rise={"typ": 1.2e-9, "min": 2.3e-9, "max": 0.7e-9},
        dv_fall={"typ": 1.97, "min": 1.79, "max": 2.15},
        dt_fall={"typ": 1.1e-9, "min": 2.1e-9, "max": 0.6e-9},
    )


def waveform(edge, r_fixture, rail, c_fixture=0.0, points=200):
    time = numpy.linspace(0.0, 4.0e-9, points)
    voltage = {}
    for shift, column in enumerate(ibis.COLUMNS):
        low, high = 0.1 + 0.01 * shift, VDDIO[column] - 0.2
        width = 0.2e-9 * (1 + shift)
        step = 1.0 / (1.0 + numpy.exp(-(time - 2.0e-9) / width))
        share = step if edge == "rise" else 1.0 - step
        voltage[column] = low + (high - low) * share
    return ibis.Waveform(edge, r_fixture, dict(RAILS[rail]), c_fixture, time,
                         voltage)


def eight_waveforms():
    found = []
    for r_fixture, c_fixture in ((50.0, 0.0), (1.0e3, 10.0e-12)):
        for rail in ("vssio", "vddio"):
            for edge in ("rise", "fall"):
                found.append(waveform(edge, r_fixture, rail, c_fixture))

    # One table at the IBIS limit of points
    found[0] = waveform("rise", 50.0, "vssio", points=ibis.POINT_LIMIT)
    return found


def model(name, model_type, **changes):
    tables = {
        "pulldown": iv_table(1.0, 0.1),
        "pullup": iv_table(-2.0, -0.2),
        "gnd_clamp": iv_table(0.01, 0.6),
        "power_clamp": iv_table(-0.02, -0.7),
    }
    for field in ibis.MODEL_FORBIDDEN[model_type]:
        tables[field] = None
    found = ibis.Model(
        name=name,
        model_type=model_type,
        c_comp={"typ": 1.234567e-12, "min": 1.1e-12, "max": 1.4e-12},
        voltage_range=dict(VDDIO),
        temperature_range={"typ": 25.0, "min": 100.0, "max": -40.0},
        ramp=None if model_type == "Input" else ramp(),
        **tables,
    )
    return dataclasses.replace(found, **changes)


def push_pull():
    return model("gpiov2_test_io", "I/O", waveforms=eight_waveforms(),
                 vinl={"typ": 1.1, "min": 1.0, "max": 1.2},
                 vinh={"typ": 1.9, "min": 1.8, "max": 2.0})


def open_drain():
    return model("gpiov2_test_od", "I/O_open_drain",
                 waveforms=[waveform("rise", 50.0, "vddio"),
                            waveform("fall", 50.0, "vddio")])


def open_source():
    return model("gpiov2_test_os", "I/O_open_source",
                 waveforms=[waveform("rise", 50.0, "vssio"),
                            waveform("fall", 50.0, "vssio")])


def receiver():
    return model("gpiov2_test_in", "Input",
                 vinl={"typ": 0.8, "min": 0.75, "max": 0.85},
                 vinh={"typ": 2.0, "min": 1.9, "max": 2.1})


def component(models=None, **changes):
    models = models or [push_pull(), open_drain(), open_source(), receiver()]
    descriptions = {
        "gpiov2_test_io": "Push-pull driver, strong drive, slow slew",
        "gpiov2_test_od": "Open drain DM100",
        "gpiov2_test_os": "Open-source",
        "gpiov2_test_in": "Input buffer, driver off",
    }
    found = ibis.Component(
        file_name="sky130_test_waves.ibs",
        name="sky130_fd_io__top_gpiov2",
        manufacturer="SkyWater sky130 open PDK",
        source="ngspice transient and DC sweeps of the kit SPICE netlist.",
        notes=["Synthetic tables used by the writer tests."],
        pins=[("1", "PAD", SELECTOR), ("2", "VDDIO", "POWER"),
              ("3", "VSSIO", "GND")],
        models=models,
        selector=(SELECTOR, [(entry.name, descriptions.get(entry.name, "Test"))
                             for entry in models]),
    )
    return dataclasses.replace(found, **changes)


def assert_columns(found, expected):
    for column in ibis.COLUMNS:
        numpy.testing.assert_allclose(found[column], expected[column],
                                      rtol=TOLERANCE, err_msg=column)


# ---------------------------------------------------------------------------
# Round trip
# ---------------------------------------------------------------------------

def test_round_trip(tmp_path):
    written = component()
    path = ibis.write(written, tmp_path)
    found = ibis.read(path)
    assert sorted(found) == sorted(model.name for model in written.models)

    for model in written.models:
        read = found[model.name]
        assert read["model_type"] == model.model_type
        assert_columns(read["c_comp"], model.c_comp)
        assert_columns(read["voltage_range"], model.voltage_range)
        for field in ibis.TABLE_KEYWORDS:
            table = getattr(model, field)
            assert (read[field] is None) == (table is None)
            if table is not None:
                numpy.testing.assert_allclose(read[field][0], table.voltage,
                                              rtol=TOLERANCE)
                assert_columns(read[field][1], table.current)
        assert (read["ramp"] is None) == (model.ramp is None)
        if model.ramp is not None:
            assert_columns(read["ramp"]["dt_rise"], model.ramp.dt_rise)
        for field in ("vinl", "vinh"):
            if getattr(model, field) is None:
                assert read[field] is None
            else:
                assert_columns(read[field], getattr(model, field))

        assert len(read["waveforms"]) == len(model.waveforms)
        for read_wave, wave in zip(read["waveforms"], model.waveforms):
            assert read_wave["edge"] == wave.edge
            assert read_wave["r_fixture"] == pytest.approx(wave.r_fixture,
                                                           rel=TOLERANCE)
            assert read_wave["c_fixture"] == pytest.approx(wave.c_fixture,
                                                           rel=TOLERANCE)
            assert_columns(read_wave["v_fixture"], wave.v_fixture)
            numpy.testing.assert_allclose(read_wave["time"], wave.time,
                                          rtol=TOLERANCE)
            assert_columns(read_wave["voltage"], wave.voltage)

    assert len(found["gpiov2_test_io"]["waveforms"][0]["time"]) == 1000
    assert ibis.read_selector(path) == written.selector

    text = path.read_text()
    assert all(len(line) <= 80 for line in text.splitlines())
    assert text.count("[Rising Waveform]") == 6
    assert text.count("[Falling Waveform]") == 6
    assert text.count("C_fixture") == 4
    assert text.count("[Model Spec]") == 2


def test_parser_view_of_a_waveform(tmp_path):
    found = dataclasses.replace(push_pull(), vinl=None, vinh=None)
    path = ibis.write(component([found]), tmp_path)
    parser = IBISParser(str(path))
    parser.reader()
    block = parser.get_block("Model", title="gpiov2_test_io")
    waves = block.get_blocks("Falling Waveform")
    assert len(waves) == 4

    # Subparameters are strings; the table's header is the parser's own
    first = waves[0]
    assert first.get_node("R_fixture").get() == "5.00000e+01"
    assert first.get_node("V_fixture_max").get() == "0.00000e+00"
    assert first.get_node("C_fixture") is None
    assert first.table.table_header == ["Time", "Vtyp", "Vmin", "Vmax"]
    assert waves[2].get_node("C_fixture").get() == "1.00000e-11"


def test_model_spec_needs_the_extended_parser(tmp_path):
    path = ibis.write(component([receiver()]), tmp_path)
    with pytest.raises(IBISError, match=r"\[Model Spec\]"):
        IBISParser(str(path)).reader()
    assert ibis.read(path)["gpiov2_test_in"]["vinh"]["max"] == 2.1


def test_selector_descriptions(tmp_path):
    # The parser stores a line by its word count: three words as typ, min
    # and max, "= word" as an assignment, anything else as one string
    descriptions = ["Slow", "Slow slew strong", "= weak", "x" * 60,
                    "Drive mode 110, slow slew, VTRIP 0"]
    models = [model(f"gpiov2_test_{index}", "I/O")
              for index in range(len(descriptions))]
    selector = (SELECTOR, [(found.name, description) for found, description
                           in zip(models, descriptions)])
    path = ibis.write(component(models, selector=selector), tmp_path)
    assert ibis.read_selector(path) == selector


def test_no_selector(tmp_path):
    path = ibis.write(component([receiver()], selector=None,
                                pins=[("1", "IN", "gpiov2_test_in")]),
                      tmp_path)
    assert ibis.read_selector(path) is None


# ---------------------------------------------------------------------------
# Refused data
# ---------------------------------------------------------------------------

def render_model(found):
    return ibis.render(component([found], selector=None,
                                 pins=[("1", "PAD", found.name)]))


def lose_points(wave):
    wave.time = wave.time[:1]
    wave.voltage = {column: values[:1]
                    for column, values in wave.voltage.items()}


def start_late(wave):
    wave.time = wave.time + 1.0e-12


def swap_times(wave):
    wave.time[[5, 6]] = wave.time[[6, 5]]


def crowd_time(wave):
    wave.time[5] = wave.time[4] * (1.0 + 1.0e-7)


def shorten_column(wave):
    wave.voltage["min"] = wave.voltage["min"][:-1]


def drop_column(wave):
    del wave.voltage["max"]


def spoil_cell(wave):
    wave.voltage["max"][3] = numpy.nan


def ground_fixture(wave):
    wave.r_fixture = 0.0


def spoil_fixture(wave):
    wave.r_fixture = numpy.nan


def negative_capacitance(wave):
    wave.c_fixture = -1.0e-15


def drop_fixture_column(wave):
    del wave.v_fixture["max"]


def misname_edge(wave):
    wave.edge = "rising"


@pytest.mark.parametrize("damage, message", [
    (lose_points, "at least two"),
    (start_late, "starts at"),
    (swap_times, "point 7: times must ascend"),
    (crowd_time, "point 6: times must ascend"),
    (shorten_column, "column min has 199 points"),
    (drop_column, "column max is missing"),
    (spoil_cell, "point 4 .*max: nan"),
    (ground_fixture, "R_fixture 0.0 must be positive"),
    (spoil_fixture, "R_fixture: nan"),
    (negative_capacitance, "C_fixture"),
    (drop_fixture_column, "V_fixture: column max"),
    (misname_edge, "edge 'rising'"),
])
def test_broken_waveform(damage, message):
    found = push_pull()
    damage(found.waveforms[2])
    with pytest.raises(ValueError, match=r"waveform 3 .*" + message):
        render_model(found)


def test_point_limit():
    found = push_pull()
    found.waveforms[3] = waveform("fall", 50.0, "vddio", points=1001)
    with pytest.raises(ValueError, match=r"waveform 4 .*1001 points"):
        render_model(found)


def test_waveform_limit():
    found = push_pull()
    found.waveforms = [waveform("rise", 50.0, "vssio", points=2)] * 100
    render_model(found)
    found.waveforms.append(waveform("fall", 50.0, "vssio", points=2))
    with pytest.raises(ValueError, match="101 waveforms"):
        render_model(found)


def test_input_carries_no_waveform():
    found = receiver()
    found.waveforms = [waveform("rise", 50.0, "vssio")]
    with pytest.raises(ValueError, match="Input must not carry waveforms"):
        render_model(found)


@pytest.mark.parametrize("model_type, changes, message", [
    ("I/O_open_drain", {"pullup": iv_table(-2.0, -0.2)},
     r"must not carry \[Pullup\]"),
    ("I/O_open_source", {"pulldown": iv_table(1.0, 0.1)},
     r"must not carry \[Pulldown\]"),
    ("Input", {"pullup": iv_table(-2.0, -0.2)}, r"must not carry \[Pullup\]"),
    ("Input", {"pulldown": iv_table(1.0, 0.1)},
     r"must not carry \[Pulldown\]"),
    ("Input", {"ramp": ramp()}, r"must not carry \[Ramp\]"),
    ("I/O_open_drain", {"pulldown": None}, r"needs \[Pulldown\]"),
    ("I/O_open_source", {"pullup": None}, r"needs \[Pullup\]"),
    ("I/O_open_drain", {"ramp": None}, r"needs \[Ramp\]"),
    ("I/O_open_source", {"ramp": None}, r"needs \[Ramp\]"),
])
def test_model_type_tables(model_type, changes, message):
    thresholds = {"vinl": dict.fromkeys(ibis.COLUMNS, 0.8),
                  "vinh": dict.fromkeys(ibis.COLUMNS, 2.0)}
    found = model("gpiov2_test", model_type, **thresholds, **changes)
    with pytest.raises(ValueError, match=message):
        render_model(found)


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

def thresholds(low, high):
    vinl = {"typ": 0.8, "min": 0.75, "max": 0.85}
    vinh = {"typ": 2.0, "min": 1.9, "max": 2.1}
    return {"vinl": {**vinl, **low}, "vinh": {**vinh, **high}}


@pytest.mark.parametrize("low, high, message", [
    ({"max": 2.1}, {}, "max: Vinl 2.1 must be below Vinh 2.1"),
    ({"min": 1.95}, {}, "min: Vinl 1.95 must be below Vinh 1.9"),
    ({"typ": 2.0}, {"typ": 2.0000001}, "typ: Vinl .* as printed"),
    ({"typ": numpy.nan}, {}, "Vinl of gpiov2_test_in, typ: nan"),
    ({}, {"typ": numpy.inf}, "Vinh of gpiov2_test_in, typ: inf"),
])
def test_vinl_below_vinh(low, high, message):
    with pytest.raises(ValueError, match=message):
        render_model(dataclasses.replace(receiver(), **thresholds(low, high)))


def test_vinl_just_below_vinh(tmp_path):
    found = dataclasses.replace(receiver(), **thresholds({"max": 2.09999}, {}))
    path = ibis.write(component([found], selector=None,
                                pins=[("1", "IN", found.name)]), tmp_path)
    assert ibis.read(path)[found.name]["vinl"]["max"] == 2.09999


@pytest.mark.parametrize("changes, message", [
    ({"vinl": None, "vinh": None}, "Input needs Vinl and Vinh"),
    ({"vinh": None}, "given together"),
    ({"vinl": {"typ": 0.8, "min": 0.75}}, "Vinl of gpiov2_test_in.*max"),
])
def test_thresholds_missing(changes, message):
    with pytest.raises(ValueError, match=message):
        render_model(dataclasses.replace(receiver(), **changes))


def test_thresholds_are_optional_for_drivers(tmp_path):
    found = open_drain()
    path = ibis.write(component([found], selector=None,
                                pins=[("1", "PAD", found.name)]), tmp_path)
    read = ibis.read(path)[found.name]
    assert read["vinl"] is None and read["vinh"] is None
    assert "Vinl" not in path.read_text()


# ---------------------------------------------------------------------------
# Model selector
# ---------------------------------------------------------------------------

def with_selector(entries, name=SELECTOR, models=None):
    models = models or [push_pull(), open_drain()]
    return component(models, selector=(name, entries))


def test_description_limit():
    text = "x" * 61
    with pytest.raises(ValueError, match="61 characters, more than 60"):
        ibis.render(with_selector([("gpiov2_test_io", text)]))


@pytest.mark.parametrize("entries, name, message", [
    ([("gpiov2_test_xx", "Missing")], SELECTOR,
     "lists model gpiov2_test_xx, which is not defined"),
    ([("gpiov2_test_io", "First"), ("gpiov2_test_io", "Again")], SELECTOR,
     "lists model gpiov2_test_io more than once"),
    ([("gpiov2_test_io", "Push-pull")], "gpiov2_test_od", "name of a model"),
    ([("gpiov2_test_io", "Push | pull")], SELECTOR, "without '|'"),
    ([("gpiov2_test_io", "Push\tpull")], SELECTOR, "single blanks"),
    ([("gpiov2_test_io", "Push  pull")], SELECTOR, "single blanks"),
    ([("gpiov2_test_io", " Push-pull")], SELECTOR, "single blanks"),
    ([("gpiov2_test_io", "")], SELECTOR, "single blanks"),
    ([("gpiov2_test_io", "Push-pull \u00b5")], SELECTOR, "printable"),
    ([], SELECTOR, "lists no models"),
    ([("gpiov2_test_io",)], SELECTOR, "must be \\(model, description\\)"),
    ([("gpiov2_test_io", "Push-pull")], "gpiov2 test", "printable ASCII"),
])
def test_selector_refused(entries, name, message):
    with pytest.raises(ValueError, match=message):
        ibis.render(with_selector(entries, name))


@pytest.mark.parametrize("name", ["title", "blocks", "comment1"])
def test_selector_names_the_parser_misreads(name):
    found = model(name, "I/O")
    with pytest.raises(ValueError, match="eda-ibis-parser"):
        ibis.render(with_selector([(name, "Push-pull")], models=[found]))


def test_pin_names_a_missing_selector():
    found = component([push_pull()], selector=None)
    with pytest.raises(ValueError, match=f"uses model {SELECTOR}"):
        ibis.render(found)


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------

def damaged(tmp_path, replace):
    path = ibis.write(component(), tmp_path)
    text = path.read_text()
    old, new = replace
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("replace, message", [
    (("R_fixture     = 5.00000e+01\n",
      "R_fixture     = 5.00000e+01\nR_fixture     = 6.00000e+01\n"),
     "Cannot convert"),
    (("R_fixture     = 5.00000e+01\n",
      "R_fixture     = 5.00000e+01\nL_fixture     = 1.00000e-09\n"),
     "L_fixture, which this reader does not use"),
    (("V_fixture     = 0.00000e+00\n", ""), "has no V_fixture"),
    (("Vinl            = 8.00000e-01", "Vinl            = 8.10000e-01"),
     "differs from its \\[Model Spec\\]"),
])
def test_damaged_file_fails(tmp_path, replace, message):
    path = damaged(tmp_path, replace)
    with pytest.raises(ValueError, match=message):
        ibis.read(path)


@pytest.mark.parametrize("replace, message", [
    (("gpiov2_test_od  Open drain DM100", "gpiov2_test_xx  Open drain DM100"),
     "lists model gpiov2_test_xx, which is not defined"),
    (("gpiov2_test_os  Open-source\n", "gpiov2_test_os  Open-source\n"
      "gpiov2_test_os  Again\n"), "gpiov2_test_os is listed more than once"),
    (("[Model Selector] gpiov2_test\n", "[Model Selector]\n"), "has no name"),
])
def test_damaged_selector_fails(tmp_path, replace, message):
    path = damaged(tmp_path, replace)
    with pytest.raises(ValueError, match=message):
        ibis.read_selector(path)


def test_lost_waveform_cell_fails(tmp_path):
    path = ibis.write(component(), tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    row = lines.index("[Falling Waveform]\n") + 8
    lines[row] = " ".join(lines[row].split()[:3]) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(ValueError):
        ibis.read(path)


def test_fixture_corners_default_to_typ(tmp_path):
    path = damaged(tmp_path, ("V_fixture_min = 0.00000e+00\n", ""))
    found = ibis.read(path)["gpiov2_test_io"]["waveforms"][0]
    assert found["v_fixture"]["min"] == found["v_fixture"]["typ"] == 0.0


# ---------------------------------------------------------------------------
# Interpolated pad current
# ---------------------------------------------------------------------------

# Uneven steps and a different current in every row
GRID = numpy.array([-1.0, 0.0, 0.4, 1.5, 3.3])
CURRENTS = {
    "pulldown":    [-7.0e-3, -1.0e-3, 2.0e-3, 11.0e-3, 23.0e-3],
    "pullup":      [9.0e-3, 1.0e-3, -3.0e-3, -13.0e-3, -29.0e-3],
    "gnd_clamp":   [-5.0e-3, -2.0e-6, 3.0e-7, 2.0e-6, 9.0e-6],
    "power_clamp": [4.0e-3, 1.0e-6, -4.0e-7, -3.0e-6, -8.0e-6],
}


def uneven():
    tables = {}
    for field, current in CURRENTS.items():
        current = numpy.array(current)
        tables[field] = ibis.IVTable(GRID.copy(), {
            "typ": current, "min": 0.7 * current, "max": 1.3 * current})
    return model("gpiov2_test_iv", "I/O", **tables)


def test_pad_current_driving_low():
    # PAD 3.0 V, typ: [Pulldown] and [GND Clamp] 5/6 of the way along their
    # last interval, [POWER Clamp] at 3.3 - 3.0 = 0.3 V, 3/4 of 0 V to 0.4 V
    pulldown = 11.0e-3 + 5 / 6 * (23.0e-3 - 11.0e-3)
    gnd_clamp = 2.0e-6 + 5 / 6 * (9.0e-6 - 2.0e-6)
    power_clamp = 1.0e-6 + 3 / 4 * (-4.0e-7 - 1.0e-6)
    found = ibis.pad_current(uneven(), "typ", "low", 3.0)
    assert found == pytest.approx(pulldown + gnd_clamp + power_clamp,
                                  rel=1e-12)


def test_pad_current_driving_high():
    # PAD 0.3 V, typ: [Pullup] and [POWER Clamp] at 3.3 - 0.3 = 3.0 V, 5/6
    # along their last interval, [GND Clamp] 3/4 of 0 V to 0.4 V
    pullup = -13.0e-3 + 5 / 6 * (-29.0e-3 + 13.0e-3)
    power_clamp = -3.0e-6 + 5 / 6 * (-8.0e-6 + 3.0e-6)
    gnd_clamp = -2.0e-6 + 3 / 4 * (3.0e-7 + 2.0e-6)
    found = ibis.pad_current(uneven(), "typ", "high", 0.3)
    assert found == pytest.approx(pullup + power_clamp + gnd_clamp, rel=1e-12)

    # min: VDDIO 3.0 V puts [Pullup] and [POWER Clamp] at 2.7 V, 2/3 along
    pullup = 0.7 * (-13.0e-3 + 2 / 3 * (-29.0e-3 + 13.0e-3))
    power_clamp = 0.7 * (-3.0e-6 + 2 / 3 * (-8.0e-6 + 3.0e-6))
    gnd_clamp *= 0.7
    found = ibis.pad_current(uneven(), "min", "high", 0.3)
    assert found == pytest.approx(pullup + power_clamp + gnd_clamp, rel=1e-12)


def test_balance_off_the_grid():
    # Driving low, typ, the PAD grid is 0, 0.4, 1.5, 1.8, 2.9 and 3.3 V. At
    # 3.1 V, in its last interval, the tables form 21.6752 mA:
    #   [Pulldown]    11e-3 + 1.6 / 1.8 * 12e-3
    #   [GND Clamp]   2e-6 + 1.6 / 1.8 * 7e-6
    #   [POWER Clamp] at 0.2 V, 1e-6 + 0.5 * (-1.4e-6)
    # so 50 ohm to 3.1 V + 50 ohm * 21.6752 mA balances there
    current = (11.0e-3 + 1.6 / 1.8 * 12.0e-3) + (2.0e-6 + 1.6 / 1.8 * 7.0e-6) \
        + (1.0e-6 - 0.5 * 1.4e-6)
    found = ibis.dc_level(uneven(), "typ", "low", 50.0, 3.1 + 50.0 * current)
    assert found == pytest.approx(3.1, rel=1e-12)

    # Driving high at 0.3 V puts [Pullup] in its last interval
    current = ibis.pad_current(uneven(), "typ", "high", 0.3)
    found = ibis.dc_level(uneven(), "typ", "high", 1.0e3, 0.3 + 1.0e3 * current)
    assert found == pytest.approx(0.3, rel=1e-12)


def spans(pulldown, gnd_clamp, power_clamp):
    found = uneven()
    for field, (low, high) in (("pulldown", pulldown), ("gnd_clamp", gnd_clamp),
                               ("power_clamp", power_clamp)):
        current = numpy.array([-3.0e-3, -1.0e-3, 2.0e-3, 7.0e-3])
        if field == "power_clamp":
            current = -current
        setattr(found, field, ibis.IVTable(numpy.linspace(low, high, 4), {
            "typ": current, "min": 0.7 * current, "max": 1.3 * current}))
    return found


@pytest.mark.parametrize("tables, low, high", [
    # [Pulldown] sets the low end and [GND Clamp] the high end, then the
    # reverse; [POWER Clamp] covers 3.3 - 5 = -1.7 V to 3.3 + 3 = 6.3 V
    (((-1.0, 3.3), (-1.5, 2.5), (-3.0, 5.0)), -1.0, 2.5),
    (((-1.5, 2.5), (-1.0, 3.3), (-3.0, 5.0)), -1.0, 2.5),

    # [POWER Clamp] to 4 V sets the low end at 3.3 - 4 = -0.7 V
    (((-1.5, 3.3), (-1.5, 3.4), (-3.0, 4.0)), -0.7, 3.3),
])
def test_pad_current_span(tables, low, high):
    found = spans(*tables)
    ibis.pad_current(found, "typ", "low", [low, high])
    message = f"span of {low:g} V to {high:g} V"
    for pad in (low - 1.0e-9, high + 1.0e-9):
        with pytest.raises(ValueError, match=message):
            ibis.pad_current(found, "typ", "low", pad)


@pytest.mark.parametrize("column, state, pad, message", [
    ("typ", "low", 3.4, "outside the tables' span of 0 V to 3.3 V"),
    ("typ", "low", -0.1, "outside"),
    ("typ", "low", numpy.nan, "outside"),
    ("nom", "low", 1.0, "column 'nom'"),
    ("typ", "released", 1.0, "state 'released'"),
])
def test_pad_current_refused(column, state, pad, message):
    with pytest.raises(ValueError, match=message):
        ibis.pad_current(uneven(), column, state, pad)


# ---------------------------------------------------------------------------
# Waveform levels
# ---------------------------------------------------------------------------

# Straight-line tables (ohm); the clamps are equal at every corner
R_PULLDOWN = {"typ": 20.0, "min": 30.0, "max": 15.0}
R_PULLUP = {"typ": 25.0, "min": 40.0, "max": 20.0}
R_GND_CLAMP = 10.0e3
R_POWER_CLAMP = 20.0e3
TIMES = numpy.array([0.0, 1.0e-9, 2.0e-9, 3.0e-9])


def resistor(ohms, mirrored):
    """Current into the pad is (V_pad - rail) / R, so -V / R when mirrored."""
    voltage = numpy.linspace(-4.0, 8.0, 13)
    sign = -1.0 if mirrored else 1.0
    return ibis.IVTable(voltage, {column: sign * voltage / ohms[column]
                                  for column in ibis.COLUMNS})


def resistors(model_type="I/O", waveforms=()):
    tables = {
        "pulldown": resistor(R_PULLDOWN, False),
        "pullup": resistor(R_PULLUP, True),
        "gnd_clamp": resistor(dict.fromkeys(ibis.COLUMNS, R_GND_CLAMP), False),
        "power_clamp": resistor(dict.fromkeys(ibis.COLUMNS, R_POWER_CLAMP),
                                True),
    }
    for field in ibis.MODEL_FORBIDDEN[model_type]:
        tables[field] = None
    return model("gpiov2_test_r", model_type, waveforms=list(waveforms),
                 **tables)


def level(column, state, r_fixture, v_fixture, model_type="I/O"):
    """The pad node by hand: sum(G * rail) / sum(G) over every resistor.

    VSSIO holds the GND clamp and, driving low, the pulldown; VDDIO holds the
    POWER clamp and, driving high, the pullup; V_fixture holds R_fixture.
    """
    to_vssio = [1.0 / R_GND_CLAMP]
    to_vddio = [1.0 / R_POWER_CLAMP]
    if state == "low" and model_type != "I/O_open_source":
        to_vssio.append(1.0 / R_PULLDOWN[column])
    if state == "high" and model_type != "I/O_open_drain":
        to_vddio.append(1.0 / R_PULLUP[column])
    total = sum(to_vssio) + sum(to_vddio) + 1.0 / r_fixture
    return (sum(to_vddio) * VDDIO[column] + v_fixture / r_fixture) / total


def edge(direction, r_fixture, rail, model_type="I/O"):
    """A waveform from the DC level it starts at to the one it ends at."""
    states = ("low", "high") if direction == "rise" else ("high", "low")
    voltage = {}
    for column in ibis.COLUMNS:
        start, end = (level(column, state, r_fixture, RAILS[rail][column],
                            model_type) for state in states)
        voltage[column] = numpy.array([start, (2 * start + end) / 3,
                                       (start + 2 * end) / 3, end])
    return ibis.Waveform(direction, r_fixture, dict(RAILS[rail]), 0.0,
                         TIMES.copy(), voltage)


def move(wave, column, end, pct):
    """Move one end away from the other until its error is pct of the swing.

    With the end at a and the other at b, moving it by d away from b makes
    the swing |b - a| + d, so d / (|b - a| + d) = p gives
    d = p |b - a| / (1 - p).
    """
    values = wave.voltage[column]
    index = 0 if end == "start" else -1
    here, there = values[index], values[-1 - index]
    share = pct / 100.0
    values[index] = here - numpy.sign(there - here) * share \
        * abs(there - here) / (1.0 - share)


def test_dc_levels_by_hand():
    found = resistors()

    # typ into 50 ohm to VSSIO, driving low: 20 ohm and 10 kohm to VSSIO,
    # 20 kohm to 3.3 V, 50 ohm to 0 V
    #   V = 5e-5 * 3.3 / (0.05 + 1e-4 + 5e-5 + 0.02) = 0.000165 / 0.07015
    assert ibis.dc_level(found, "typ", "low", 50.0, 0.0) \
        == pytest.approx(0.000165 / 0.07015, rel=1e-12)

    # Driving high: 25 ohm and 20 kohm to 3.3 V, 10 kohm and 50 ohm to 0 V
    #   V = 0.04005 * 3.3 / (0.04005 + 1e-4 + 0.02) = 0.132165 / 0.06015
    assert ibis.dc_level(found, "typ", "high", 50.0, 0.0) \
        == pytest.approx(0.132165 / 0.06015, rel=1e-12)

    # min into 1 kohm to VDDIO = 3.0 V, driving low: 30 ohm and 10 kohm to 0 V
    #   V = (5e-5 + 1e-3) * 3.0 / (1 / 30 + 1e-4 + 5e-5 + 1e-3)
    assert ibis.dc_level(found, "min", "low", 1.0e3, 3.0) \
        == pytest.approx(0.00315 / (1.0 / 30.0 + 1.15e-3), rel=1e-12)


@pytest.mark.parametrize("direction, r_fixture, rail", [
    ("rise", 50.0, "vssio"),
    ("fall", 1.0e3, "vddio"),
])
@pytest.mark.parametrize("end", ["start", "end"])
def test_level_bound(direction, r_fixture, rail, end):
    keyword = ibis.EDGES[direction]
    inside = edge(direction, r_fixture, rail)
    move(inside, "typ", end, 1.99)
    worst = ibis.check_waveform_levels(resistors(waveforms=[inside]))
    assert (worst["column"], worst["end"]) == ("typ", end)
    assert worst["error_pct"] == pytest.approx(1.99, rel=1e-9)

    past = edge(direction, r_fixture, rail)
    move(past, "typ", end, 2.01)
    message = (rf"model gpiov2_test_r, waveform 1 \(\[{keyword}\]\), typ, "
               rf"{end}: .* 2\.010 % of the swing, more than 2 %")
    with pytest.raises(ValueError, match=message):
        ibis.check_waveform_levels(resistors(waveforms=[past]))


def test_open_drain_release():
    # typ, 50 ohm to 3.3 V. Driving low the pulldown holds the pad:
    #   V = (0.02 + 5e-5) * 3.3 / (0.05 + 1e-4 + 5e-5 + 0.02)
    #     = 0.066165 / 0.07015
    # Released, the clamps alone load the fixture:
    #   V = (0.02 + 5e-5) * 3.3 / (1e-4 + 5e-5 + 0.02) = 0.066165 / 0.02015
    model_type = "I/O_open_drain"
    release = edge("rise", 50.0, "vddio", model_type)
    found = resistors(model_type, [release, edge("fall", 50.0, "vddio",
                                                 model_type)])
    assert ibis.dc_level(found, "typ", "low", 50.0, 3.3) \
        == pytest.approx(0.066165 / 0.07015, rel=1e-12)
    assert ibis.dc_level(found, "typ", "high", 50.0, 3.3) \
        == pytest.approx(0.066165 / 0.02015, rel=1e-12)
    assert ibis.check_waveform_levels(found)["error_pct"] < 1.0e-9

    move(release, "max", "end", 2.01)
    with pytest.raises(ValueError, match=r"waveform 1 .*max, end: .*2\.010 %"):
        ibis.check_waveform_levels(found)

    # A pullup would have been left out of the released level
    found.pullup = resistor(R_PULLUP, True)
    with pytest.raises(ValueError, match=r"must not carry \[Pullup\]"):
        ibis.check_waveform_levels(found)


def test_open_source_release():
    # typ, 50 ohm to 0 V, released: V = 5e-5 * 3.3 / (1e-4 + 5e-5 + 0.02)
    model_type = "I/O_open_source"
    release = edge("fall", 50.0, "vssio", model_type)
    found = resistors(model_type, [release])
    assert ibis.dc_level(found, "typ", "low", 50.0, 0.0) \
        == pytest.approx(0.000165 / 0.02015, rel=1e-12)
    assert ibis.check_waveform_levels(found)["error_pct"] < 1.0e-9

    move(release, "min", "start", 2.01)
    with pytest.raises(ValueError, match=r"min, start: .*2\.010 %"):
        ibis.check_waveform_levels(found)


@pytest.mark.parametrize("errors, worst", [
    ({("typ", "end"): 3.0, ("max", "end"): 5.0}, ("max", "end")),
    ({("typ", "end"): 5.0, ("max", "end"): 3.0}, ("typ", "end")),
    ({("min", "start"): 3.0, ("min", "end"): 5.0}, ("min", "end")),
    ({("min", "start"): 5.0, ("min", "end"): 3.0}, ("min", "start")),
])
def test_worst_error_is_named(errors, worst):
    wave = edge("rise", 50.0, "vssio")
    for (column, end), pct in errors.items():
        move(wave, column, end, pct)
    found = resistors(waveforms=[edge("fall", 50.0, "vddio"), wave])

    # Moving one end of a column rescales the other end's error
    expected = ibis.waveform_level_errors(found)
    assert len(expected) == 12
    column, end = worst
    message = rf"waveform 2 .*{column}, {end}: .*%.*\(2 of 12 ends exceed it\)"
    with pytest.raises(ValueError, match=message):
        ibis.check_waveform_levels(found)
    found_worst = ibis.check_waveform_levels(found, bound_pct=10.0)
    assert (found_worst["column"], found_worst["end"]) == worst
    assert found_worst["waveform"] == 2
    assert found_worst["error_pct"] == max(error["error_pct"]
                                           for error in expected)


def spoil_pulldown(found):
    found.pulldown.current["min"][4] = numpy.nan


def one_row_clamp(found):
    table = found.gnd_clamp
    found.gnd_clamp = ibis.IVTable(table.voltage[:1], {
        column: values[:1] for column, values in table.current.items()})


def unsorted_clamp(found):
    found.power_clamp.voltage[[3, 4]] = found.power_clamp.voltage[[4, 3]]


def lose_pulldown(found):
    found.pulldown = None


def lose_gnd_clamp(found):
    found.gnd_clamp = None


def lose_power_clamp(found):
    found.power_clamp = None


def lose_waveforms(found):
    found.waveforms = []


def flatten_waveform(found):
    found.waveforms[0].voltage["max"][:] = 1.0


def spoil_waveform(found):
    found.waveforms[0].voltage["typ"][2] = numpy.nan


def spoil_voltage_range(found):
    found.voltage_range["min"] = numpy.nan


def drop_voltage_range(found):
    del found.voltage_range["max"]


@pytest.mark.parametrize("damage, message", [
    (spoil_pulldown, r"\[Pulldown\] of gpiov2_test_r, row 5 .*min: nan"),
    (one_row_clamp, r"\[GND Clamp\] .*at least two rows"),
    (unsorted_clamp, r"\[POWER Clamp\] .*row 5: voltages must ascend"),
    (lose_pulldown, r"needs \[Pulldown\]"),
    (lose_gnd_clamp, r"the DC levels need \[GND Clamp\]"),
    (lose_power_clamp, r"the DC levels need \[POWER Clamp\]"),
    (lose_waveforms, "has no waveforms"),
    (flatten_waveform, "max: the waveform does not swing"),
    (spoil_waveform, r"waveform 1 .*point 3 .*typ: nan"),
    (spoil_voltage_range, r"\[Voltage Range\] of gpiov2_test_r, min: nan"),
    (drop_voltage_range, r"\[Voltage Range\] .*max is missing"),
])
def test_levels_of_a_broken_model_fail(damage, message):
    found = resistors(waveforms=[edge("rise", 50.0, "vssio")])
    damage(found)
    with pytest.raises(ValueError, match=message):
        ibis.check_waveform_levels(found)


def test_no_balance_in_the_span():
    # 1 ohm to 50 V holds the pad near 47.6 V, far above the tables' 8 V
    wave = edge("rise", 50.0, "vssio")
    wave.r_fixture, wave.v_fixture = 1.0, dict.fromkeys(ibis.COLUMNS, 50.0)
    found = resistors(waveforms=[wave])
    with pytest.raises(ValueError, match="at 0 PAD voltages between -4 V and "
                                         "7.3 V, not at exactly one"):
        ibis.check_waveform_levels(found)


def test_several_balances():
    # A pulldown that turns back between 0.5 V and 1.5 V crosses the nearly
    # flat load line of 1 Gohm three times
    found = resistors(waveforms=[edge("rise", 50.0, "vssio")])
    voltage = numpy.array([-4.0, 0.5, 1.5, 8.0])
    current = numpy.array([-10.0e-3, 1.0e-3, -1.0e-3, 10.0e-3])
    found.pulldown = ibis.IVTable(voltage, dict.fromkeys(ibis.COLUMNS,
                                                         current))
    with pytest.raises(ValueError, match="at 3 PAD voltages"):
        ibis.dc_level(found, "typ", "low", 1.0e9, 0.0)

    # Into 50 ohm to 0 V it crosses once, on the first row's interval:
    #   -10e-3 + (V + 4) 11e-3 / 4.5 + V / 10e3 + (V - 3.3) / 20e3 + V / 50 = 0
    slope = 11.0e-3 / 4.5 + 1.0e-4 + 5.0e-5 + 0.02
    offset = -10.0e-3 + 4.0 * 11.0e-3 / 4.5 - 3.3 / 20.0e3
    assert ibis.dc_level(found, "typ", "low", 50.0, 0.0) \
        == pytest.approx(-offset / slope, rel=1e-12)


@pytest.mark.parametrize("bound", [-1.0, numpy.nan, "two"])
def test_bound_refused(bound):
    found = resistors(waveforms=[edge("rise", 50.0, "vssio")])
    with pytest.raises(ValueError, match="bound_pct"):
        ibis.check_waveform_levels(found, bound_pct=bound)
