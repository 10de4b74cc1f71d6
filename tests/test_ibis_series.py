# ---------------------------------------------------------------------------
# test_ibis_series.py: Model_type Series and [Series Pin Mapping]
# ---------------------------------------------------------------------------

import numpy
import pytest

from abrix import ibis

COLUMNS = ibis.COLUMNS


def columns(typ, low, high):
    return {"typ": typ, "min": low, "max": high}


def pad_model():
    table = ibis.IVTable(numpy.array([-1.0, 0.0, 1.0]), {column: numpy.array([-1e-3, 0.0, 1e-3]) for column in COLUMNS})
    return ibis.Model("pad", "Input", columns(1e-12, 0.9e-12, 1.1e-12), columns(3.3, 3.0, 5.5), columns(25, 100, -40),
                      None, None, table, table, None, vinl=columns(1.0, 0.9, 1.2), vinh=columns(2.0, 1.9, 2.2))


def series_model(name, elements):
    return ibis.Model(name, "Series", columns(0.0, 0.0, 0.0), columns(3.3, 3.0, 5.5), columns(25, 100, -40),
                      None, None, None, None, None, series=elements)


def component(models, series_pins):
    return ibis.Component("pair.ibs", "pair", "m", "s", ["n"],
                          [("1", "PADP", "pad"), ("2", "PADN", "pad"), ("3", "VDDIO", "POWER")],
                          [pad_model(), *models], series_pins=series_pins)


def test_rx_example_round_trips(tmp_path):
    # the reference's Rx: [R Series] and [L Series] in two Series models between the same pins
    models = [series_model("rpath", {"R": columns(220.0, 210.0, 230.0)}),
              series_model("lpath", {"L": columns(9.8e-9, 9.7e-9, 9.9e-9)}),
              series_model("cpath", {"C": columns(0.5e-12, 0.4e-12, 0.6e-12)})]
    path = ibis.write(component(models, [("1", "2", "rpath"), ("1", "2", "lpath"), ("1", "2", "cpath")]), tmp_path)
    read = ibis.read(path)
    assert read["rpath"]["model_type"] == "Series"
    assert read["rpath"]["series"] == {"R": columns(220.0, 210.0, 230.0)}
    assert read["lpath"]["series"]["L"]["min"] == pytest.approx(9.7e-9, abs=0)
    assert read["cpath"]["series"]["C"]["max"] == pytest.approx(0.6e-12, abs=0)
    assert read["pad"]["series"] is None
    assert ibis.read_series_pins(path) == [("1", "2", "rpath"), ("1", "2", "lpath"), ("1", "2", "cpath")]


def test_file_without_series_pins_reads_none(tmp_path):
    path = ibis.write(ibis.Component("one.ibs", "one", "m", "s", ["n"], [("1", "PAD", "pad")], [pad_model()]), tmp_path)
    assert ibis.read_series_pins(path) == []


@pytest.mark.parametrize("pins, message", [
    ([("1", "4", "rpath")], "not in \\[Pin\\]"),
    ([("1", "1", "rpath")], "to itself"),
    ([("1", "2", "pad")], "no model of Model_type Series"),
    ([("1", "2", "rpath"), ("1", "2", "rpath")], "more than once"),
    ([("1", "2")], "must be"),
])
def test_bad_series_pin_mapping_refused(tmp_path, pins, message):
    with pytest.raises(ValueError, match=message):
        ibis.render(component([series_model("rpath", {"R": columns(100.0, 100.0, 100.0)})], pins))


@pytest.mark.parametrize("elements, message", [
    (None, "needs \\[R Series\\]"),
    ({}, "needs \\[R Series\\]"),
    ({"X": columns(1.0, 1.0, 1.0)}, "not one of"),
    ({"R": columns(100.0, 0.0, 100.0)}, "above zero"),
    ({"R": columns(100.0, -1.0, 100.0)}, "above zero"),
    ({"R": {"typ": 100.0}}, "missing"),
    ({"L": columns(float("nan"), 1e-9, 1e-9)}, "finite"),
])
def test_bad_series_elements_refused(elements, message):
    with pytest.raises(ValueError, match=message):
        ibis.render(component([series_model("rpath", elements)], []))


def test_series_model_carries_no_tables():
    model = series_model("rpath", {"R": columns(100.0, 100.0, 100.0)})
    model.gnd_clamp = pad_model().gnd_clamp
    with pytest.raises(ValueError, match="must not carry"):
        ibis.render(component([model], []))


def test_only_series_models_carry_elements():
    model = pad_model()
    model.series = {"R": columns(100.0, 100.0, 100.0)}
    with pytest.raises(ValueError, match="only Model_type Series"):
        ibis.render(ibis.Component("one.ibs", "one", "m", "s", ["n"], [("1", "PAD", "pad")], [model]))


def test_garbled_series_row_raises(tmp_path):
    path = ibis.write(component([series_model("rpath", {"R": columns(100.0, 100.0, 100.0)})], [("1", "2", "rpath")]), tmp_path)
    text = path.read_text().replace("[R Series]      1.00000e+02", "[R Series]      many")
    path.write_text(text)
    with pytest.raises(ValueError):
        ibis.read(path)


def test_mapping_to_an_undefined_model_read_back_raises(tmp_path):
    path = ibis.write(component([series_model("rpath", {"R": columns(100.0, 100.0, 100.0)})], [("1", "2", "rpath")]), tmp_path)
    path.write_text(path.read_text().replace("2       rpath", "2       pad"))
    with pytest.raises(ValueError, match="no Series model"):
        ibis.read_series_pins(path)
