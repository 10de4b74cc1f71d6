# ---------------------------------------------------------------------------
# test_liberty.py: Liberty reading, kit header and library writing
# ---------------------------------------------------------------------------

import copy
import dataclasses
import re

import numpy
import pytest

from abrix import cells, kit, liberty, tristate
from abrix.cells import Configuration
from abrix.liberty import CellArcs, LibertyError

import pair_tables

CELL = cells.GPIOV2
NS = 1e-9
PF = 1e-12

SMALL = r"""/* a library cut down to what the reader must handle */
library (small) {
	define (three_state_pullup_res, library, string);
	time_unit : "1ns";
	nom_voltage : 1.8;  // trailing comment
	capacitive_load_unit (1.000000, \
	  "pf");
	cell ("pad") {
		area : 10;
		pin (PAD) {
			timing () {
				related_pin : "OE_N";
				cell_rise (template) {
					index_1 ("0.1, 0.5");
					index_2 ("1, 2, 4");
					values ("1.5, 2, 3", \
					  "4, 5, 6.25");
				}
			}
			timing () {
				related_pin : "OUT";
			}
		}
	}
}
"""


@pytest.fixture(scope="module")
def headers():
    return {corner: liberty.read_header(kit.liberty(CELL, corner), CELL) for corner in ("tt", "ss", "ff")}


@pytest.fixture(scope="module")
def kit_top():
    return liberty.read(kit.liberty(CELL, "tt"))


def with_attributes(header, **changes):
    return dataclasses.replace(header, attributes={**header.attributes, **changes})


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def test_parse_small():
    top = liberty.parse(SMALL)

    assert (top.kind, top.args) == ("library", ["small"])
    assert top.attributes == {"time_unit": "1ns", "nom_voltage": "1.8"}
    assert top.complex["capacitive_load_unit"] == [["1.000000", "pf"]]
    assert top.complex["define"] == [["three_state_pullup_res", "library", "string"]]
    pin = top.one("cell", "pad").one("pin", "PAD")
    assert [group.attributes["related_pin"] for group in pin.find("timing")] == ["OE_N", "OUT"]


def test_table_of_small():
    group = liberty.parse(SMALL).one("cell", "pad").one("pin", "PAD").find("timing")[0].one("cell_rise")
    index_1, index_2, values = liberty.table(group)

    assert index_1.tolist() == [0.1, 0.5]
    assert index_2.tolist() == [1.0, 2.0, 4.0]
    assert values.tolist() == [[1.5, 2.0, 3.0], [4.0, 5.0, 6.25]]


@pytest.mark.parametrize("old, new, message", [
    ("\t}\n}\n", "\t}\n", "text ends"),
    ('time_unit : "1ns";', 'time_unit : "1ns;', "cannot read"),
    ("nom_voltage : 1.8;", "nom_voltage = 1.8;", r"line 5: ':' or '\(' expected"),
    ("\t}\n}\n", "\t}\n}\n}\n", "after the library's closing brace"),
], ids=["missing brace", "open quote", "equals sign", "extra brace"])
def test_parse_garbled(old, new, message):
    assert SMALL.count(old) == 1
    with pytest.raises(LibertyError, match=message):
        liberty.parse(SMALL.replace(old, new))


def test_read_names_file(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text(SMALL.replace('"1ns";', '"1ns;'))

    with pytest.raises(LibertyError, match="broken.lib: line"):
        liberty.read(path)
    with pytest.raises(LibertyError, match="missing"):
        liberty.read(tmp_path / "absent.lib")


def test_open_quote_names_its_line():
    with pytest.raises(LibertyError, match="line 4:"):
        liberty.parse(SMALL.replace('"1ns";', '"1ns;'))


def test_numbers():
    assert liberty.numbers("0.01, 0.26,1 ,1.5e-1") == [0.01, 0.26, 1.0, 0.15]
    with pytest.raises(LibertyError, match="not a list of numbers"):
        liberty.numbers("1, 2, three")


@pytest.mark.parametrize("old, new, message", [
    ('"1.5, 2, 3", \\\n\t\t\t\t\t  "4, 5, 6.25"', '"1.5, 2", "4, 5"', r"holds rows of \[2, 2\] values for 2 by 3"),
    ('"4, 5, 6.25"', '"4, 5, 6.25", "7, 8, 9"', r"holds rows of \[3, 3, 3\] values"),
    ('index_2 ("1, 2, 4");', "", "lacks index_1, index_2 or values"),
    ('"1.5, 2, 3"', '"1.5, 2, x"', "not a list of numbers"),
    ('"4, 5, 6.25"', '"4, 5"', "for 2 by 3 indices"),
], ids=["short rows", "extra row", "no index_2", "word", "ragged"])
def test_table_garbled(old, new, message):
    assert SMALL.count(old) == 1
    group = liberty.parse(SMALL.replace(old, new)).one("cell", "pad").one("pin", "PAD").find("timing")[0].one("cell_rise")

    with pytest.raises(LibertyError, match=message):
        liberty.table(group)


# ---------------------------------------------------------------------------
# kit header
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner, vddio, conditions", [
    ("tt", 3.3, "tt_tt_1p80v_x_3p30v_025C"),
    ("ss", 3.0, "ss_ss_1p60v_x_3p00v_100C"),
    ("ff", 5.5, "ff_ff_1p95v_x_5p50v_n40C"),
])
def test_kit_header(headers, corner, vddio, conditions):
    header = headers[corner]

    assert header.library == kit.liberty(CELL, corner).stem
    assert header.attributes["time_unit"] == "1ns" and header.time_scale == 1e-9
    assert header.attributes["pulling_resistance_unit"] == "1kohm"
    assert header.attributes["three_state_pullup_res"] == "1"
    assert header.attributes["three_state_pulldn_res"] == "1"
    assert header.attributes["zstate_leak_threshold_pct"] == "0.1"
    assert header.pull_resistance(True) == header.pull_resistance(False) == 1e3
    assert header.zstate_share == pytest.approx(0.001, rel=1e-12)
    for rising in (True, False):
        assert header.slew_thresholds(rising) == (0.2, 0.8)
        assert header.input_threshold(rising) == header.output_threshold(rising) == 0.5
    assert header.slew_derate == 1.0 and header.slew_span == 0.6
    assert header.capacitive_load_unit == (1.0, "pf") and header.capacitance_scale == 1e-12
    assert dict(header.voltage_map)["VDDIO"] == vddio == kit.corner(corner).vddio
    assert header.operating_conditions.args == [conditions]


@pytest.mark.parametrize("old, new, name", [
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit"),
    ('pulling_resistance_unit : "1kohm";', 'pulling_resistance_unit : "1kfurlong";', "pulling_resistance_unit"),
    ('three_state_pullup_res : "1";', 'three_state_pullup_res : "one";', "three_state_pullup_res"),
    ('three_state_pulldn_res : "1";', 'three_state_pulldn_res : "-1";', "three_state_pulldn_res"),
    ('zstate_leak_threshold_pct : "0.1";', 'zstate_leak_threshold_pct : "0.1%";', "zstate_leak_threshold_pct"),
    ("slew_derate_from_library : 1.000000;", "slew_derate_from_library : 1.500000;", "slew_derate_from_library"),
    ("input_threshold_pct_rise : 50.000000;", "input_threshold_pct_rise : 150.000000;", "input_threshold_pct_rise"),
    ('"pf");', '"furlong");', "capacitive_load_unit"),
    ('voltage_map("VDDIO",3.300000);', 'voltage_map("VDDIO",3.3V);', "voltage_map"),
    ("slew_lower_threshold_pct_rise : 20.000000;", "slew_lower_threshold_pct_rise : 85.000000;",
     "85 % and 80 % are not in order"),
    ("\tnom_voltage : 1.800000;\n", "", "nom_voltage"),
    ("\tdefine(zstate_leak_threshold_pct,library,string);\n", "", "zstate_leak_threshold_pct"),
    ('time_unit : "1ns";', 'time_unit : "1kohm";', "time_unit"),
    ('pulling_resistance_unit : "1kohm";', 'pulling_resistance_unit : "1ns";', "pulling_resistance_unit"),
], ids=["time unit", "pull unit", "pull-up word", "negative pull-down", "zstate percent sign", "derate",
        "input threshold", "load unit", "voltage map", "slew order", "no nom_voltage", "not defined",
        "time unit of ohms", "pull unit of seconds"])
def test_garbled_kit_header(tmp_path, old, new, name):
    text = kit.liberty(CELL, "tt").read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))

    with pytest.raises(LibertyError, match=name):
        liberty.read_header(path, CELL)


def test_header_value_and_percent(headers):
    header = headers["tt"]

    assert header.value("nom_voltage") == 1.8
    with pytest.raises(LibertyError, match="clk_width is None"):
        header.value("clk_width")
    assert with_attributes(header, zstate_leak_threshold_pct="99.9").zstate_share == pytest.approx(0.999)
    for text in ("100", "0", "-0.1"):
        with pytest.raises(LibertyError, match="not a percentage"):
            with_attributes(header, zstate_leak_threshold_pct=text).zstate_share


@pytest.mark.parametrize("unit, scale", [("1ps", 1e-12), ("1 ns", 1e-9), ("1us", 1e-6)])
def test_header_time_scale(headers, unit, scale):
    assert with_attributes(headers["tt"], time_unit=unit).time_scale == scale


def test_header_unknown_units(headers):
    header = headers["tt"]

    for unit in ("10ps", "1 fortnight", "ns"):
        with pytest.raises(LibertyError, match="time_unit"):
            with_attributes(header, time_unit=unit).time_scale
    assert dataclasses.replace(header, capacitive_load_unit=(1.0, "ff")).capacitance_scale == 1e-15
    with pytest.raises(LibertyError, match="capacitive_load_unit 'furlong'"):
        dataclasses.replace(header, capacitive_load_unit=(1.0, "furlong")).capacitance_scale


def test_header_pull_of_each_edge(headers):
    header = with_attributes(headers["tt"], three_state_pullup_res="1", three_state_pulldn_res="2.5")

    assert header.pull_resistance(True) == 1e3
    assert header.pull_resistance(False) == 2.5e3
    with pytest.raises(LibertyError, match="three_state_pulldn_res gives 0 ohm"):
        with_attributes(header, three_state_pulldn_res="0").pull_resistance(False)
    with pytest.raises(LibertyError, match="three_state_pullup_res is 'x', not a number"):
        with_attributes(header, three_state_pullup_res="x").pull_resistance(True)


def test_header_thresholds_of_each_edge(headers):
    header = with_attributes(headers["tt"], input_threshold_pct_rise="40", input_threshold_pct_fall="60",
                             output_threshold_pct_rise="45", output_threshold_pct_fall="55",
                             slew_lower_threshold_pct_rise="10", slew_upper_threshold_pct_rise="70",
                             slew_lower_threshold_pct_fall="30", slew_upper_threshold_pct_fall="90")

    assert (header.input_threshold(True), header.input_threshold(False)) == (0.4, 0.6)
    assert (header.output_threshold(True), header.output_threshold(False)) == (0.45, 0.55)
    assert header.slew_thresholds(True) == (0.1, 0.7)
    assert header.slew_thresholds(False) == (0.3, 0.9)
    assert header.slew_span == 0.6


def test_header_thresholds_refused(headers):
    header = headers["tt"]

    with pytest.raises(LibertyError, match="80 % and 79 % are not in order"):
        with_attributes(header, slew_upper_threshold_pct_rise="79", slew_lower_threshold_pct_rise="80").slew_thresholds(True)
    with pytest.raises(LibertyError, match="span different shares"):
        with_attributes(header, slew_lower_threshold_pct_fall="10", slew_upper_threshold_pct_fall="90").slew_span


@pytest.mark.parametrize("text, passed", [("1", True), ("0.5", True), ("1.01", False), ("0", False)])
def test_header_slew_derate(headers, text, passed):
    header = with_attributes(headers["tt"], slew_derate_from_library=text)

    if passed:
        assert header.slew_derate == float(text)
    else:
        with pytest.raises(LibertyError, match="not in \\(0, 1\\]"):
            header.slew_derate


def test_disable_definition(headers):
    sentence = liberty.disable_definition(with_attributes(headers["tt"], three_state_pulldn_res="2"))

    assert "OE_N crossing 50 % of VCCD" in sentence
    assert "more than 0.1 % of the VDDIO swing away from its driven level" in sentence
    assert "1 kohm to VDDIO (0 to Z) or 2 kohm to VSSIO (1 to Z)" in sentence
    assert "the 20 % to 80 % time" in sentence


# ---------------------------------------------------------------------------
# conditions and kit tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("dm, slow, expected", [
    ("110", 0, "(  DM[2] & DM[1] & !DM[0] & !SLOW )"),
    ("100", 1, "(  DM[2] & !DM[1] & !DM[0] & SLOW )"),
    ("001", 0, "(  !DM[2] & !DM[1] & DM[0] & !SLOW )"),
])
def test_when(dm, slow, expected):
    assert liberty.when(Configuration(CELL, dm, slow)) == expected


def test_literals():
    assert liberty.literals("(  DM[2] & !DM[1] & SLOW )") == {"DM[2]", "!DM[1]", "SLOW"}
    assert liberty.literals("(!SLOW&DM[1])") == liberty.literals("DM[1] & !SLOW")
    for condition in ("DM[2] | SLOW", "", "DM[2] & & SLOW", "(DM[2]) & (SLOW)"):
        with pytest.raises(LibertyError, match="not a conjunction"):
            liberty.literals(condition)


def test_timing_groups_from_oe_n(kit_top):
    pin = kit_top.one("cell", CELL).one("pin", "PAD")
    found = liberty.timing_groups(kit_top, CELL)

    # six driving modes at each SLOW, one enable and one disable group each
    assert len(found) == 24
    assert {group.attributes["related_pin"] for group in found} == {"OE_N"}
    assert len(pin.find("timing")) > len(found)


def kit_group_text(when, timing_type, table_name):
    """(index_1, index_2, values) of a kit table found by text search, apart from the parser."""
    text = kit.liberty(CELL, "tt").read_text()
    found = [chunk for chunk in text.split("timing () {")
             if 'related_pin : "OE_N";' in chunk and f'timing_type : "{timing_type}";' in chunk
             and f'when : "{when}";' in chunk]
    assert len(found) == 1
    match = re.search(table_name + r' \("[^"]*"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\((.*?)\);',
                      found[0], re.S)
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match[3])]
    return [float(value) for value in match[1].split(",")], [float(value) for value in match[2].split(",")], rows


def test_arc_table_of_kit(kit_top):
    slews, loads, values = liberty.arc_table(kit_top, CELL, cells.FIRST, "three_state_disable", "cell_fall")
    expected = kit_group_text("(  DM[2] & DM[1] & !DM[0] & !SLOW )", "three_state_disable", "cell_fall")

    assert slews.tolist() == expected[0]
    assert loads.tolist() == expected[1]
    assert values.tolist() == expected[2]
    assert (slews[0], loads[0]) == (0.01, 1.12721)
    assert values[0, 0] == pytest.approx(2.28, abs=0.005)


def test_arc_table_matches_literals_in_any_order(kit_top):
    top = copy.deepcopy(kit_top)
    group = disable_group(top)
    group.attributes["when"] = "(!SLOW & DM[1] & !DM[0] & DM[2])"

    found = liberty.arc_table(top, CELL, cells.FIRST, "three_state_disable", "cell_rise")
    assert found[2][0, 0] == pytest.approx(2.3006252)


def disable_group(top):
    wanted = liberty.when(cells.FIRST)
    return next(group for group in liberty.timing_groups(top, CELL)
                if group.attributes["timing_type"] == "three_state_disable" and group.attributes["when"] == wanted)


def test_arc_table_needs_one_group(kit_top):
    doubled, removed = copy.deepcopy(kit_top), copy.deepcopy(kit_top)
    doubled.one("cell", CELL).one("pin", "PAD").groups.append(copy.deepcopy(disable_group(doubled)))
    removed.one("cell", CELL).one("pin", "PAD").groups.remove(disable_group(removed))

    with pytest.raises(LibertyError, match="2 three_state_disable groups"):
        liberty.arc_table(doubled, CELL, cells.FIRST, "three_state_disable", "cell_fall")
    with pytest.raises(LibertyError, match="0 three_state_disable groups"):
        liberty.arc_table(removed, CELL, cells.FIRST, "three_state_disable", "cell_fall")


# ---------------------------------------------------------------------------
# writing
# ---------------------------------------------------------------------------

SLEWS = (0.01, 0.5, 1.5)
LOADS = (2.0, 5.0, 12.0)
OPEN_DRAIN = Configuration(CELL, "100", 0)
ARC_NUMBERS = {"enable_rise": 0, "enable_fall": 1, "disable_rise": 2, "disable_fall": 3}


def arc_table_values(number):
    """Delay and transition in seconds, every value its own and of more than seven digits."""
    i, j = numpy.meshgrid(range(len(SLEWS)), range(len(LOADS)), indexing="ij")
    delay = (1 + number + 0.1234567891 * i + 0.0271828183 * j) * NS
    transition = (0.3 + 0.1 * number + 0.0123456789 * i + 0.0314159265 * j) * NS
    return delay, transition


def cell_arcs(configuration, c_rise, c_fall, offset=0, loads=LOADS):
    tables = {}
    for arc in tristate.arcs(configuration.mode):
        delay, transition = arc_table_values(ARC_NUMBERS[arc.name] + offset)
        tables[arc.name] = tristate.Table(SLEWS, loads, delay, transition)
    return CellArcs(configuration, SLEWS, loads, tables, c_rise, c_fall)


BOTH = [cell_arcs(cells.FIRST, 1.1 * PF, 1.3 * PF), cell_arcs(OPEN_DRAIN, 1.2 * PF, 1.25 * PF, offset=10)]
NOTES = ["Run: unit test.", "", "Scope: two configurations."]


INPUT_PINS = pair_tables.pin_capacitances()


def written(headers, cell_arcs_list, pins=INPUT_PINS, header=None):
    return liberty.text(CELL, kit.corner("tt"), header or headers["tt"], cell_arcs_list, NOTES, pins)


def groups_by_type(top, configuration):
    wanted = liberty.when(configuration)
    return {group.attributes["timing_type"]: group for group in liberty.timing_groups(top, CELL)
            if group.attributes["when"] == wanted}


def assert_table(group, name, expected):
    index_1, index_2, values = liberty.table(group.one(name))
    assert index_1.tolist() == list(SLEWS) and index_2.tolist() == list(LOADS)
    assert values == pytest.approx(expected / NS, rel=1e-6, abs=0)


def test_text_header(headers):
    text = written(headers, BOTH)
    top = liberty.parse(text)

    assert top.args == ["abrix_sky130_fd_io__top_gpiov2_tt"]
    assert " * Run: unit test." in text and " * Scope: two configurations." in text
    for name in liberty.COPIED:
        assert top.attributes[name] == headers["tt"].attributes[name], name
    assert top.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert ["VDDIO", "3.3"] in top.complex["voltage_map"]
    assert top.one("operating_conditions").args == ["tt_tt_1p80v_x_3p30v_025C"]


def test_text_reads_back_as_header(headers, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(written(headers, BOTH))
    found = liberty.read_header(path, CELL)

    assert found.attributes == headers["tt"].attributes
    assert found.voltage_map == headers["tt"].voltage_map
    assert found.pad_capacitance == pytest.approx(1.25)


@pytest.mark.parametrize("order", [BOTH, BOTH[::-1]], ids=["first", "open drain first"])
def test_text_pad_pin(headers, order):
    pad = liberty.parse(written(headers, order)).one("cell", CELL).one("pin", "PAD")

    # the largest of the configurations, each state apart: rise from DM 100, fall from DM 110
    assert pad.number("rise_capacitance") == pytest.approx(1.2, rel=1e-7)
    assert pad.number("fall_capacitance") == pytest.approx(1.3, rel=1e-7)
    assert pad.number("capacitance") == pytest.approx(1.25, rel=1e-7)
    # Z where OE_N is high, where the mode has no driver, and where its one driver cannot make OUT
    assert pad.attributes["three_state"] == ("OE_N | (!DM[2] & !DM[1] & !DM[0]) | (!DM[2] & !DM[1] & DM[0]) | "
                                             "(DM[2] & !DM[1] & !DM[0] & OUT) | (DM[2] & !DM[1] & DM[0] & !OUT)")
    assert pad.attributes["function"] == "OUT"
    assert pad.attributes["direction"] == "inout"


def test_text_groups_of_both_drivers(headers):
    top = liberty.parse(written(headers, BOTH))
    groups = groups_by_type(top, cells.FIRST)
    enable, disable = groups["three_state_enable"], groups["three_state_disable"]

    assert set(groups) == {"three_state_enable", "three_state_disable"}
    assert enable.attributes["timing_sense"] == "negative_unate"
    assert disable.attributes["timing_sense"] == "positive_unate"
    assert enable.attributes["when"] == "(  DM[2] & DM[1] & !DM[0] & !SLOW )"
    for group, kind in ((enable, "enable"), (disable, "disable")):
        for edge in ("rise", "fall"):
            delay, transition = arc_table_values(ARC_NUMBERS[f"{kind}_{edge}"])
            assert_table(group, f"cell_{edge}", delay)
            assert_table(group, f"{edge}_transition", transition)


def test_text_groups_of_open_drain(headers):
    top = liberty.parse(written(headers, BOTH))
    groups = groups_by_type(top, OPEN_DRAIN)
    enable, disable = groups["three_state_enable_fall"], groups["three_state_disable_rise"]

    assert set(groups) == {"three_state_enable_fall", "three_state_disable_rise"}
    assert enable.find("cell_rise") == [] and disable.find("cell_fall") == []
    assert_table(enable, "cell_fall", arc_table_values(ARC_NUMBERS["enable_fall"] + 10)[0])
    assert_table(disable, "cell_rise", arc_table_values(ARC_NUMBERS["disable_rise"] + 10)[0])
    assert_table(disable, "rise_transition", arc_table_values(ARC_NUMBERS["disable_rise"] + 10)[1])


def test_text_found_by_arc_table(headers):
    top = liberty.parse(written(headers, BOTH))
    _, _, values = liberty.arc_table(top, CELL, cells.FIRST, "three_state_disable", "cell_rise")

    assert values == pytest.approx(arc_table_values(ARC_NUMBERS["disable_rise"])[0] / NS, rel=1e-6, abs=0)


def test_text_without_arcs(headers):
    top = liberty.parse(written(headers, []))

    assert top.find("cell") == [] and top.find("lu_table_template") == []
    assert top.attributes["time_unit"] == "1ns"


def test_text_refuses_other_grid(headers):
    other = cell_arcs(OPEN_DRAIN, 1.2 * PF, 1.25 * PF, loads=(2.0, 5.0, 13.0))

    with pytest.raises(LibertyError, match="another grid"):
        written(headers, [BOTH[0], other])


# ---------------------------------------------------------------------------
# input pin capacitance
# ---------------------------------------------------------------------------

def input_pins(text):
    return liberty.cell_pins(liberty.parse(text).one("cell", CELL))


def test_text_input_capacitance(headers):
    """OE_N's rise is 8 % over its fall and SLOW's fall 7.5 % over its rise, so both are split;
    DM[0]'s 4.9 % and DM[1]'s 3.1 % are not."""
    pins = input_pins(written(headers, BOTH))

    for name, (rise, fall) in INPUT_PINS.items():
        pin = pins[name]
        assert pin.attributes["direction"] == "input"
        assert pin.number("capacitance") == pytest.approx((rise + fall) / 2 / PF, rel=1e-6), name
        split = name in ("OE_N", "SLOW")
        assert ("rise_capacitance" in pin.attributes) == split, name
        assert ("fall_capacitance" in pin.attributes) == split, name
        if split:
            assert pin.number("rise_capacitance") == pytest.approx(rise / PF, rel=1e-6)
            assert pin.number("fall_capacitance") == pytest.approx(fall / PF, rel=1e-6)
    # 9.72 fF rise and 9 fF fall, in pF
    assert pins["OE_N"].attributes["capacitance"] == "0.00936"


def test_text_input_capacitance_in_the_library_unit(headers):
    header = dataclasses.replace(headers["tt"], capacitive_load_unit=(1.0, "ff"))
    pins = input_pins(written(headers, BOTH, header=header))

    assert pins["OUT"].number("capacitance") == pytest.approx(sum(INPUT_PINS["OUT"]) / 2 / 1e-15, rel=1e-6)
    assert pins["SLOW"].number("fall_capacitance") == pytest.approx(INPUT_PINS["SLOW"][1] / 1e-15, rel=1e-6)


@pytest.mark.parametrize("pin", list(INPUT_PINS))
def test_text_refuses_a_pin_without_capacitance(headers, pin):
    pins = {name: value for name, value in INPUT_PINS.items() if name != pin}

    with pytest.raises(LibertyError, match=re.escape(f"input pin {pin} has no measured capacitance")):
        written(headers, BOTH, pins)


def test_text_refuses_no_capacitances(headers):
    with pytest.raises(LibertyError, match="no measured capacitance"):
        written(headers, BOTH, None)


@pytest.mark.parametrize("value", [(0.0, 9e-15), (9e-15, -1e-15), (9e-15, float("nan")), ("9e-15", 9e-15), (9e-15,)])
def test_text_refuses_a_garbled_capacitance(headers, value):
    with pytest.raises(LibertyError, match="input pin DM\\[1\\]"):
        written(headers, BOTH, {**INPUT_PINS, "DM[1]": value})


def test_text_without_arcs_needs_no_capacitance(headers):
    assert liberty.parse(written(headers, [], None)).find("cell") == []


@pytest.mark.parametrize("corner, name, expected", [
    ("tt", "OE_N", (0.025205, 0.024019, 0.024898)),
    ("ss", "DM[1]", (0.004598, 0.004384, 0.004491)),
    ("ff", "SLOW", (0.014331, 0.014156, 0.014243)),
])
def test_kit_pin_capacitance_from_the_file(corner, name, expected):
    """Figures as the kit's libraries write them, in pF; DM[1] is a bit of the bus DM."""
    found = liberty.kit_pin_capacitance(kit.liberty(CELL, corner), CELL, name)

    assert found == pytest.approx(tuple(value * PF for value in expected), rel=1e-9)


def test_kit_pin_capacitance_of_a_missing_pin():
    with pytest.raises(LibertyError, match="no pin DM\\[3\\]"):
        liberty.kit_pin_capacitance(kit.liberty(CELL, "tt"), CELL, "DM[3]")


# ---------------------------------------------------------------------------
# PAD capacitance against the kit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [BOTH, BOTH[::-1]], ids=["first", "open drain first"])
def test_pad_capacitance_largest_of_each_state(order):
    assert liberty.pad_capacitance(order) == pytest.approx((1.2 * PF, 1.3 * PF, 1.25 * PF), rel=1e-12)


def test_pad_capacitance_needs_a_configuration():
    with pytest.raises(LibertyError, match="no configuration"):
        liberty.pad_capacitance([])


def test_kit_pad_capacitance_from_the_file():
    """The kit's tt library gives PAD 'capacitance : 1.117215' in pF and no rise or fall value."""
    text = kit.liberty(CELL, "tt").read_text()
    assert "capacitance : 1.117215;" in text

    assert liberty.kit_pad_capacitance(kit.liberty(CELL, "tt"), CELL) == pytest.approx((1.117215 * PF,) * 3, rel=1e-9)


PAD_LIBRARY = """library (small) {
	capacitive_load_unit (1.000000, "ff");
	cell ("pad") {
		pin (PAD) {
			capacitance : 600;
			rise_capacitance : 550;
			fall_capacitance : 650;
		}
	}
}
"""


def test_kit_pad_capacitance_rise_fall_and_unit(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(PAD_LIBRARY)

    assert liberty.kit_pad_capacitance(path, "pad") == pytest.approx((550e-15, 650e-15, 600e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("\t\t\tcapacitance : 600;\n", "", "no capacitance"),
    ("capacitance : 600", "capacitance : wide", "not a number"),
    ('(1.000000, "ff")', '(1.000000, "kohm")', "not a unit of capacitance"),
    ('\tcapacitive_load_unit (1.000000, "ff");\n', "", "missing or garbled"),
    ("pin (PAD)", "pin (PAD_A)", "pin"),
])
def test_kit_pad_capacitance_garbled(tmp_path, old, new, message):
    path = tmp_path / "small.lib"
    assert old in PAD_LIBRARY
    path.write_text(PAD_LIBRARY.replace(old, new))

    with pytest.raises(LibertyError, match=message):
        liberty.kit_pad_capacitance(path, "pad")
