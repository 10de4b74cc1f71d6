# ---------------------------------------------------------------------------
# test_pending.py: unmet-figure rows and the CI gate
# ---------------------------------------------------------------------------

import pytest

from abrix import pending
from abrix.pending import PendingError


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def test_rows_read_key_and_reason():
    text = ("# open figures\n"
            "\n"
            "gpiov2:spec:iv_pulldown   waits on the slow corner run\n"
            "   # indented comment\n"
            "plan:playback  needs a second reader first\n")

    assert pending.rows(text) == [("gpiov2:spec:iv_pulldown", "waits on the slow corner run"),
                                  ("plan:playback", "needs a second reader first")]


def test_three_word_reason_accepted():
    assert pending.rows("gpiov2:arcs:x three whole words") == [("gpiov2:arcs:x", "three whole words")]


@pytest.mark.parametrize("line", ["gpiov2:arcs:x two words", "gpiov2:arcs:x"])
def test_short_reason_raises(line):
    with pytest.raises(PendingError, match="line 2"):
        pending.rows("# header\n" + line)


@pytest.mark.parametrize("key", ["gpiov2", "gpiov2:spec:iv:extra", "gpiov2::iv", "gpiov2:spec:iv=1"])
def test_malformed_key_raises(key):
    with pytest.raises(PendingError):
        pending.rows(f"{key} reason of several words")


# ---------------------------------------------------------------------------
# Gate
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["gpiov2:spec:iv_pulldown", "gpiov2:arcs:x", "gpiov2:reference",
                                 "gpiov2:spec:rx_series_l", "gpiov2:spec:tx_comm_c", "gpiov2:spec:cap_series_c",
                                 "gpiov2:spec:sign_rule", "gpiov2:spec:pair_z_comm",
                                 "gpiov2:spec:playback"])
def test_accuracy_row_blocks(key):
    found = [(key, "waits on the slow corner run")]

    assert pending.blocking(found) == found


@pytest.mark.parametrize("key", ["gpiov2:spec:iv_pulldown", "gpiov2:arcs:x"])
def test_tool_reason_passes(key):
    assert pending.blocking([(key, "tool: signoff cannot parse the table")]) == []


def test_tool_word_inside_reason_blocks():
    found = [("gpiov2:arcs:x", "waits on the tool: signoff fix")]

    assert pending.blocking(found) == found


@pytest.mark.parametrize("key", ["plan:playback", "gpiov2:spec:vol", "gpiov2:archive:x"])
def test_other_rows_pass(key):
    assert pending.blocking([(key, "waits on the slow corner run")]) == []


# ---------------------------------------------------------------------------
# Corners of the written libraries
# ---------------------------------------------------------------------------

CELL = "sky130_fd_io__top_gpiov2"
CORNERS = ["tt", "ss", "ff"]
SPECS = {"enable": ("enable", ["tt", "ff"]), "disable": ("disable", ["tt", "ff"]), "float": ("float", ["tt", "ff"]),
         "paths": ("paths", ["tt", "ff"]), "kitref": ("kitref", CORNERS), "iv_pulldown": ("iv", CORNERS),
         "pair_z_comm": ("pair", CORNERS), "vol": ("other", CORNERS)}
ARCS = "gpiov2:arcs:sky130_fd_io__top_gpiov2/{}/*/OE_N-PAD*"
LOGIC = "gpiov2:logic:sky130_fd_io__top_gpiov2/{}/liberty/PAD"
GOOD = [(ARCS.format("tt"), "tool: places the load outside the pad"), (ARCS.format("ff"), "tool: places the load outside"),
        (LOGIC.format("tt"), "tool: its pull is too short"), (LOGIC.format("ff"), "tool: its pull is too short"),
        ("gpiov2:reference", "tool: it searches the standard cells only"),
        ("gpiov2:liberty:sky130_fd_io__top_gpiov2/ss/present", "kit median 27.70 % over 25"),
        ("gpiov2:liberty:ss/opensta", "tool: it finds no cell in the header-only library"),
        ("plan:playback", "is built after this step")]


def judged(found, held=("tt", "ff"), specs=SPECS):
    return pending.problems(found, CELL, CORNERS, specs, list(held))


def test_rows_of_a_left_out_corner_stand():
    assert judged(GOOD) == []


@pytest.mark.parametrize("key, reason", [("gpiov2:spec:kitref", "tool: signoff is at fault here"),
                                         ("gpiov2:spec:enable", "tool: signoff is at fault here"),
                                         ("gpiov2:spec:iv_pulldown", "waits on the slow corner run"),
                                         ("gpiov2:spec:pair_z_comm", "tool: signoff is at fault here"),
                                         ("gpiov2:spec:playback", "waits on the playback model")])
def test_a_project_bench_row_fails_whatever_its_reason(key, reason):
    assert any("project's bench" in problem for problem in judged(GOOD + [(key, reason)]))


def test_a_row_of_another_bench_may_stand():
    assert judged(GOOD + [("gpiov2:spec:vol", "waits on the slow corner run")]) == []


@pytest.mark.parametrize("key", ["gpiov2:spec:vol", "gpiov2:liberty:sky130_fd_io__top_gpiov2/tt/pins",
                                 "gpiov2:faults:oe_n_sense_inverted"])
def test_a_tool_row_outside_signoffs_own_checks_fails(key):
    assert any("not one of signoff's checks" in problem for problem in judged(GOOD + [(key, "tool: signoff is wrong")]))


def test_the_opensta_row_stands_only_while_its_corner_is_left_out():
    found = [row for row in GOOD if "present" not in row[0]]
    problems = judged(found, held=CORNERS, specs={**SPECS, **{name: (name, CORNERS) for name in pending.STAND_INS}})
    assert any("liberty:ss/opensta" in problem for problem in problems)


def test_a_wildcard_corner_fails():
    found = [row for row in GOOD if "arcs" not in row[0]] + [(ARCS.format("*"), "tool: places the load outside the pad")]
    assert any("names no corner" in problem for problem in judged(found))


def test_a_corner_back_in_the_libraries_but_not_in_the_rows_fails():
    specs = {**SPECS, **{name: (name, CORNERS) for name in pending.STAND_INS}}
    found = [row for row in GOOD if "/ss/" not in row[0] and "ss/opensta" not in row[0]]
    problems = judged(found, held=CORNERS, specs=specs)
    assert any("arcs:sky130_fd_io__top_gpiov2/CORNER" in problem for problem in problems)
    assert any("logic:sky130_fd_io__top_gpiov2/CORNER" in problem for problem in problems)


def test_a_corner_in_the_rows_but_not_in_the_libraries_fails():
    found = GOOD + [(ARCS.format("ss"), "tool: places the load outside the pad")]
    assert any("name ff, ss, tt" in problem for problem in judged(found))


@pytest.mark.parametrize("corners", [CORNERS, ["tt"], ["ff"]])
def test_a_stand_in_row_on_other_corners_fails(corners):
    specs = {**SPECS, "paths": ("paths", corners)}
    assert any("stand-in row paths" in problem for problem in judged(GOOD, specs=specs))


def test_a_left_out_corner_without_its_present_row_fails():
    found = [row for row in GOOD if "present" not in row[0]]
    assert any("no row sky130_fd_io__top_gpiov2/ss/present" in problem for problem in judged(found))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

CONFIG = """include = "{limits}"
[[corner]]
name = "tt"
lib = ["build/lib/tt/*.lib"]
[[corner]]
name = "ss"
lib = ["build/lib/ss/*.lib"]
[[corner]]
name = "ff"
lib = ["build/lib/ff/*.lib"]
[library]
cells = ["sky130_fd_io__top_gpiov2"]
[[spec]]
name = "paths"
corners = {paths}
figure = "paths.path_worst_err_pct"
max = 10
"""
LIMITS = """kind = "models"
[[spec]]
name = "pair_z_comm"
figure = "pair.z_comm_err_pct"
max = 1
"""


def project(tmp_path, held=("tt", "ff"), paths='["tt", "ff"]', rows=GOOD):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml", paths=paths))
    for corner in CORNERS:
        folder = tmp_path / "build" / "lib" / corner
        folder.mkdir(parents=True)
        body = f'\tcell ("{CELL}") {{\n\t\tarea : 1;\n\t}}\n' if corner in held else ""
        (folder / f"{CELL}_{corner}.lib").write_text(f'library ("l_{corner}") {{\n{body}}}\n')
    (tmp_path / "pending").write_text("\n".join(f"{key} {reason}" for key, reason in rows) + "\n")
    return [str(tmp_path / "pending"), "--config", str(tmp_path / "config.toml"), "--build", str(tmp_path / "build")]


def test_command_passes_on_a_list_that_may_stand(tmp_path, capsys):
    assert pending.main(project(tmp_path)) == 0
    assert "hold sky130_fd_io__top_gpiov2 at tt, ff" in capsys.readouterr().out


def test_command_fails_on_a_stand_in_at_another_corner(tmp_path):
    assert pending.main(project(tmp_path, paths='["tt", "ss", "ff"]')) == 1


def test_command_fails_on_a_locked_row_of_a_project_bench(tmp_path, capsys):
    assert pending.main(project(tmp_path, rows=GOOD + [("gpiov2:spec:pair_z_comm", "tool: signoff is wrong")])) == 1
    assert "project's bench pair" in capsys.readouterr().err


def test_command_fails_on_a_missing_library(tmp_path):
    arguments = project(tmp_path)
    (tmp_path / "build" / "lib" / "ff" / f"{CELL}_ff.lib").unlink()
    assert pending.main(arguments) == 1


def test_command_fails_on_a_garbled_library(tmp_path):
    arguments = project(tmp_path)
    (tmp_path / "build" / "lib" / "tt" / f"{CELL}_tt.lib").write_text("library (l) {\n")
    assert pending.main(arguments) == 1


def test_command_fails_on_a_missing_or_garbled_configuration(tmp_path):
    arguments = project(tmp_path)
    (tmp_path / "config.toml").write_text("include = \n")
    assert pending.main(arguments) == 1
    (tmp_path / "config.toml").unlink()
    assert pending.main(arguments) == 1


def test_missing_file_fails(tmp_path):
    arguments = project(tmp_path)
    (tmp_path / "pending").unlink()
    assert pending.main(arguments) == 1


def test_blocking_file_fails(tmp_path):
    assert pending.main(project(tmp_path, rows=GOOD + [("gpiov2:arcs:x", "waits on the slow corner run")])) == 1


def test_garbled_file_fails(tmp_path):
    arguments = project(tmp_path)
    (tmp_path / "pending").write_text("gpiov2:spec:iv_pulldown pending\n")
    assert pending.main(arguments) == 1


def test_the_projects_own_configuration_reads():
    cell, corners, specs = pending.read_config("signoff/gpiov2.toml")
    assert cell == CELL and corners == CORNERS
    assert specs["pair_z_comm"][0] == "pair" and specs["kitref"][0] == "kitref"
    assert all(specs[name][1] == ["tt", "ff"] for name in pending.STAND_INS)
