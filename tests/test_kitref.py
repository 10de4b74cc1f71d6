# ---------------------------------------------------------------------------
# test_kitref.py: written arcs against the kit's tables
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from abrix import cells, flow, kit, kitref, liberty
from abrix.kitref import KitrefError

from test_extrapolated import CELL, synthetic_arcs, synthetic_build

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [kit.corner("tt"), kit.corner("ss"), kit.corner("ff")]
SAMPLE = ROOT / "libs" / "sky130_fd_io__top_gpiov2_tt.lib"
WHEN = "(  DM[2] & DM[1] & !DM[0] & !SLOW )"


def library(tables, **options):
    return kitref.parse(library_text(tables, **options), "test library")


def library_text(tables, when=WHEN, timing_type="three_state_enable", sense="negative_unate", time_unit="1ns",
                 load_unit="(1, pf)", cell=CELL, template="t"):
    """A small library of one PAD timing group from OE_N; tables maps a table name to
    (slews, loads, rows)."""
    lines = ['library ("l") {', f'\ttime_unit : "{time_unit}";', f"\tcapacitive_load_unit {load_unit};",
             f"\tlu_table_template ({template}) {{", '\t\tvariable_1 : "input_net_transition";',
             '\t\tvariable_2 : "total_output_net_capacitance";', '\t\tindex_1 ("1, 2");', '\t\tindex_2 ("1, 2");', "\t}",
             f'\tcell ("{cell}") {{', '\t\tpin ("PAD") {', "\t\t\tdirection : inout;", "\t\t\ttiming () {",
             '\t\t\t\trelated_pin : "OE_N";', f'\t\t\t\ttiming_type : "{timing_type}";',
             f'\t\t\t\ttiming_sense : "{sense}";', f'\t\t\t\twhen : "{when}";']
    for name, (slews, loads, rows) in tables.items():
        lines += [f"\t\t\t\t{name} (t) {{", f'\t\t\t\t\tindex_1 ("{", ".join(map(str, slews))}");',
                  f'\t\t\t\t\tindex_2 ("{", ".join(map(str, loads))}");',
                  "\t\t\t\t\tvalues (" + ", ".join('"' + ", ".join(map(str, row)) + '"' for row in rows) + ");", "\t\t\t\t}"]
    lines += ["\t\t\t}", "\t\t}", "\t}", "}"]
    return "\n".join(lines) + "\n"


# a kit table whose corners all differ, with a last interval wider than the first
KIT = ((0.1, 0.5, 1.5), (1.0, 10.0, 100.0), ((1.0, 2.0, 11.0), (1.5, 2.9, 13.0), (2.5, 4.1, 17.0)))


# ---------------------------------------------------------------------------
# pairing and interpolation
# ---------------------------------------------------------------------------

def test_off_grid_in_both_axes_and_in_the_last_interval():
    written = library({"cell_rise": ((0.3, 1.0), (5.5, 55.0), ((1.0, 1.0), (1.0, 1.0)))})
    found = kitref.compare(written, library({"cell_rise": KIT}), CELL)
    values = {(round(entry.slew * 1e9, 6), round(entry.load * 1e12, 6)): entry.kit * 1e9 for entry in found.entries}
    # first slew interval, x = 0.5; first load interval, y = 0.5
    assert values[(0.3, 5.5)] == pytest.approx((1.0 + 1.5 + 2.0 + 2.9) / 4)
    # last slew interval, x = 0.5; last load interval, y = 0.5
    assert values[(1.0, 55.0)] == pytest.approx((2.9 + 4.1 + 13.0 + 17.0) / 4)
    # first slew interval and last load interval
    assert values[(0.3, 55.0)] == pytest.approx((2.0 + 2.9 + 11.0 + 13.0) / 4)
    assert values[(1.0, 5.5)] == pytest.approx((1.5 + 2.5 + 2.9 + 4.1) / 4)


def test_entries_outside_the_kit_range_are_not_compared():
    written = library({"cell_rise": ((0.05, 1.0), (5.0, 200.0), ((1.0, 1.0), (1.0, 1.0)))})
    found = kitref.compare(written, library({"cell_rise": KIT}), CELL)
    assert [(round(entry.slew * 1e9, 6), round(entry.load * 1e12, 6)) for entry in found.entries] == [(1.0, 5.0)]


def test_units_are_read_from_each_library():
    # the written library in ps and fF, the kit in ns and pF: the same physical values
    kit_library = library({"cell_rise": KIT})
    written = library({"cell_rise": ((300.0,), (5500.0,), ((2000.0,),))}, time_unit="1ps", load_unit="(1, ff)")
    entry = kitref.compare(written, kit_library, CELL).entries[0]
    assert entry.kit == pytest.approx(1.85e-9, abs=0)
    assert entry.error_pct == pytest.approx((2.0 - 1.85) / 1.85 * 100)


def test_pairing_is_by_timing_type_and_levels_never_by_sense():
    kit_library = library({"cell_rise": KIT}, timing_type="three_state_enable_rise")
    written = library({"cell_rise": KIT}, sense="positive_unate")
    found = kitref.compare(written, kit_library, CELL)
    assert len(found.entries) == 9 and found.median() == 0.0
    # the kit's when in another order and with other pins is the same DM and SLOW levels
    kit_library = library({"cell_rise": KIT}, when="( !SLOW & DM[1] & DM[2] & !DM[0] & ENABLE_H )")
    assert len(kitref.compare(written, kit_library, CELL).entries) == 9


@pytest.mark.parametrize("when, timing_type", [("(  DM[2] & DM[1] & DM[0] & !SLOW )", "three_state_enable"),
                                               (WHEN, "three_state_disable")])
def test_an_arc_with_no_kit_twin_is_named_and_not_compared(when, timing_type):
    written = library({"cell_rise": KIT})
    found = kitref.compare(written, library({"cell_rise": KIT}, when=when, timing_type=timing_type), CELL)
    assert found.entries == [] and found.median() is None
    assert "the kit has no enable arc" in found.unpaired[0]


def test_a_scalar_kit_table_is_named_and_not_compared():
    text = library_text({"cell_rise": KIT, "rise_transition": ((0.1, 0.5), (1.0, 10.0), ((1, 2), (3, 4)))})
    text = text.replace("rise_transition (t)", "rise_transition (scalar)")
    found = kitref.compare(library({"cell_rise": KIT, "rise_transition": KIT}), kitref.parse(text, "kit"), CELL)
    assert any("rise_transition" in name for name in found.unpaired)
    assert {entry.table for entry in found.entries} == {"cell_rise"}


def test_a_missing_kit_file_is_not_compared_and_named(tmp_path):
    written = tmp_path / "written.lib"
    written.write_text(SAMPLE.read_text())
    found = kitref.compare_files(written, tmp_path / "absent.lib", CELL)
    assert found.kit_absent and found.entries == [] and "ships no library" in found.unpaired[0]
    assert kitref.compare_files(written, None, CELL).kit_absent


def test_a_library_without_the_cell_is_absent():
    assert kitref.compare(library({"cell_rise": KIT}, cell="other"), library({"cell_rise": KIT}), CELL).cell_absent


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit", "capacitive_load", "capacitive_load_unit"),
    ('variable_2 : "total_output_net_capacitance"', 'variable_2 : "output_net_length"', "not input_net_transition"),
    ('"1.0, 10.0, 100.0"', '"1.0, 10.0"', "values for"),
    ('index_1 ("0.1, 0.5, 1.5")', 'index_1 ("0.5, 0.1, 1.5")', "do not increase"),
    ("}\n}", "}", "cannot be read as Liberty"),
])
def test_a_garbled_kit_library_fails(tmp_path, old, new, message):
    text = library_text({"cell_rise": KIT})
    assert old in text, old
    path = tmp_path / "kit.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(KitrefError, match=message):
        kitref.compare_files(SAMPLE, path, CELL)


def test_a_missing_written_library_fails(tmp_path):
    with pytest.raises(KitrefError, match="missing"):
        kitref.compare_files(tmp_path / "absent.lib", None, CELL)


# ---------------------------------------------------------------------------
# one entry by hand, from the committed sample and the kit's library
# ---------------------------------------------------------------------------

def test_one_entry_by_hand():
    # the sample's enable cell_rise at slew 0.5 ns and 5 pF total, read by the project's own reader
    slews, loads, values = liberty.arc_table(liberty.read(SAMPLE), CELL, cells.FIRST, "three_state_enable", "cell_rise")
    written = values[list(slews).index(0.5), list(loads).index(5.0)]
    assert 2.5 < written < 3.5
    # the kit's cell_rise of DM = 110, SLOW = 0 at tt, slews 0.26 and 0.51, loads 3.46242 and 15.5797
    low_low, low_high, high_low, high_high = 3.9430761, 5.1189604, 4.0646135, 5.2417914
    x, y = (0.5 - 0.26) / (0.51 - 0.26), (5.0 - 3.46242) / (15.5797 - 3.46242)
    kit_value = (low_low * (1 - x) * (1 - y) + high_low * x * (1 - y) + low_high * (1 - x) * y + high_high * x * y)
    by_hand = (written - kit_value) / kit_value * 100
    assert kit_value == pytest.approx(4.2091, abs=1e-4)

    found = kitref.compare_files(SAMPLE, kit.liberty(CELL, "tt"), CELL)
    entry = next(entry for entry in found.entries if entry.table == "cell_rise" and entry.kind == "enable"
                 and entry.slew == pytest.approx(0.5e-9, abs=0) and entry.load == pytest.approx(5e-12, abs=0))
    assert entry.kit == pytest.approx(kit_value * 1e-9, rel=1e-9, abs=0)
    assert entry.error_pct == pytest.approx(by_hand, rel=1e-6)


def test_the_sample_at_tt_compares_every_enable_entry():
    found = kitref.compare_files(SAMPLE, kit.liberty(CELL, "tt"), CELL)
    # every entry of the four enable tables lies inside the kit's index range
    slews, loads, _ = liberty.arc_table(liberty.read(SAMPLE), CELL, cells.FIRST, "three_state_enable", "cell_rise")
    assert len(found.errors("enable")) == 4 * len(slews) * len(loads)
    assert all(error < 0 for error in found.errors("enable"))


# ---------------------------------------------------------------------------
# the bound, the worst corner and the histogram
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("median, passed", [(24.99, True), (25.0, True), (25.01, False)])
def test_bound_of_a_schematic_netlist(median, passed):
    assert kitref.passes(median) is passed


@pytest.mark.parametrize("median, passed", [(9.99, True), (10.01, False)])
def test_bound_of_an_extracted_netlist(median, passed):
    assert kitref.passes(median, "extracted") is passed


def test_an_unknown_netlist_or_a_missing_median_fails():
    with pytest.raises(KitrefError, match="no kit median bound"):
        kitref.passes(5.0, "nokit")
    with pytest.raises(KitrefError, match="cannot be judged"):
        kitref.passes(None)
    with pytest.raises(KitrefError, match="cannot be judged"):
        kitref.passes(float("nan"))


@pytest.mark.parametrize("medians, expected", [({"tt": 20.2, "ff": 14.1}, (20.2, "tt")),
                                               ({"tt": 14.1, "ff": 20.2}, (20.2, "ff"))])
def test_worst_corner_in_both_orders(medians, expected):
    assert kitref.worst(medians) == expected
    assert kitref.worst(dict(reversed(list(medians.items())))) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(KitrefError, match="no corner"):
        kitref.worst({})


def test_median_is_of_absolute_errors():
    found = kitref.Comparison(entries=[kitref.Entry("enable", WHEN, "cell_rise", 0, 0, written, 1.0)
                                       for written in (0.7, 0.9, 1.2)])
    assert found.median() == pytest.approx(20.0)
    assert found.median("disable") is None


def test_histogram_bins_and_tails():
    counts = kitref.histogram([-60.0, -50.0, -45.01, -0.1, 0.0, 4.99, 49.99, 50.0, 50.01])
    labels = kitref.bin_labels()
    assert len(counts) == len(labels) == 22
    found = dict(zip(labels, counts))
    assert found["below -50"] == 1 and found["above +50"] == 1
    assert found["-50 to -45"] == 2 and found["-5 to +0"] == 1 and found["+0 to +5"] == 2
    assert found["+45 to +50"] == 2
    assert sum(counts) == 9
    with pytest.raises(KitrefError):
        kitref.histogram([float("nan")])


# ---------------------------------------------------------------------------
# the writer leaves out the cell at a corner that misses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("factor, left", [(1.2499, False), (1.2501, True), (0.7501, False), (0.7499, True)])
def test_writer_leaves_out_a_corner_just_past_the_bound(tmp_path, factor, left):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS, [cells.FIRST])
    stem = flow.tables_folder(build, "ss", CELL) / cells.FIRST.name
    flow._write_json(stem.with_suffix(".arcs.json"), synthetic_arcs(cells.FIRST, 2, "ss", kit_factor=factor))
    written, left_out = flow.write_liberty(build, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    assert list(left_out) == (["ss"] if left else [])
    top = liberty.read(liberty.library_path(build, CELL, "ss"))
    assert bool(top.find("cell", CELL)) is not left
    recorded = flow.read_json(kitref.record_path(build, CELL), "kit comparison")
    median = kitref.Comparison.from_record(recorded["ss"], "ss").median()
    assert median == pytest.approx(abs(factor - 1) * 100, rel=1e-6)
    if left:
        assert f"{median:.2f} %" in left_out["ss"][0] and "left out at ss" in written[1].read_text()


def test_writer_fails_on_a_garbled_kit_library(tmp_path, monkeypatch):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS, [cells.FIRST])
    garbled = tmp_path / "kit.lib"
    garbled.write_text(kit.liberty(CELL, "ff").read_text().replace("cell_rise", "cell_rise {", 1))
    read = kitref.read
    # the header is read from the kit's own file, the comparison's kit library from the garbled copy
    monkeypatch.setattr(kitref, "read", lambda path: read(garbled if "_ff_" in Path(path).name else path))
    with pytest.raises(flow.FlowError, match="kit comparison at ff: .* cannot be read as Liberty"):
        flow.write_liberty(build, CELL, [cells.FIRST], CORNERS, "test run", "sample")


# ---------------------------------------------------------------------------
# the bench and the report
# ---------------------------------------------------------------------------

def kitref_build(tmp_path, factors):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS, [cells.FIRST])
    for scale, corner in enumerate(CORNERS, 1):
        stem = flow.tables_folder(build, corner.name, CELL) / cells.FIRST.name
        flow._write_json(stem.with_suffix(".arcs.json"), synthetic_arcs(cells.FIRST, scale, corner.name,
                                                                        kit_factor=factors[corner.name]))
    flow.write_liberty(build, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    (build / "run_report.md").write_text("# Run report\n\nRun: 'abrix run' of the test build.\n")
    return build


def bench_output(build, tmp_path, capsys):
    from abrix import bench

    bench.kitref_bench(build, "sample", tmp_path / "reports")
    output = capsys.readouterr()
    return float(output.out.split("kit_median_pct =")[1]), output.err


@pytest.mark.parametrize("factors, worst", [({"tt": 0.82, "ss": 0.68, "ff": 1.12}, 18.0),
                                            ({"tt": 1.12, "ss": 0.68, "ff": 0.82}, 18.0),
                                            ({"tt": 0.91, "ss": 0.97, "ff": 1.24}, 24.0)])
def test_bench_prints_the_worst_written_corner_and_lists_the_left_out(tmp_path, capsys, factors, worst):
    build = kitref_build(tmp_path, factors)
    value, err = bench_output(build, tmp_path, capsys)
    assert value == pytest.approx(worst, rel=1e-6)
    left = [corner for corner, factor in factors.items() if abs(factor - 1) > 0.25]
    for corner in left:
        assert f"{corner} left out (the writer's comparison): enable median {abs(factors[corner] - 1) * 100:.2f} %" in err
    text = (tmp_path / "reports" / "gpiov2_arcs.md").read_text()
    section = text.split("## 7. Kit comparison")[1].split("\n## ")[0]
    assert section.count("cell left out") == len(left)
    # every enable entry of a corner lies in the bin of its factor: 4 tables of 3 slews by 6 loads
    enable = section.split("enable entries, written less kit over kit")[1].split("The following table")[0]
    rows = {line.split(" | ")[0][2:]: [int(count) for count in line.strip(" |").split(" | ")[1:]]
            for line in enable.split("\n") if line.startswith("| ") and "Error" not in line}
    for column, (corner, factor) in enumerate(factors.items()):
        error = (factor - 1) * 100
        low = int((error // kitref.BIN_PCT) * kitref.BIN_PCT)
        label = f"{low:+d} to {low + 5:+d}"
        assert rows[label][column] == 72, (corner, label)
        assert sum(counts[column] for counts in rows.values()) == 72


def test_bench_fails_when_no_written_library_holds_the_cell(tmp_path, capsys):
    from abrix import bench

    build = kitref_build(tmp_path, {"tt": 0.7, "ss": 0.7, "ff": 1.3})
    with pytest.raises(bench.BenchError, match="no written library holds the cell"):
        bench.kitref_bench(build, "sample", tmp_path / "reports")


def test_a_corner_left_out_before_the_comparison_is_named(tmp_path):
    build = tmp_path / "build"
    synthetic_build(build, CORNERS, [cells.FIRST])
    (flow.tables_folder(build, "ff", CELL) / f"{cells.FIRST.name}.arcs.json").unlink()
    flow.write_liberty(build, CELL, [cells.FIRST], CORNERS, "test run", "sample")
    found = kitref.corner_results(build, CELL, ["tt", "ss", "ff"], lambda corner: kit.liberty(CELL, corner))
    comparison, fresh = found["ff"]
    assert comparison.cell_absent and not fresh and "no comparison was made" in comparison.unpaired[0]
    assert found["tt"][1] and found["tt"][0].median() is not None
