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
# Command
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_blocking_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gpiov2:spec:iv_pulldown waits on the slow corner run\n")

    assert pending.main([str(path)]) == 1


def test_tool_rows_pass(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gpiov2:spec:iv_pulldown tool: signoff cannot parse it\nplan:playback needs a second reader\n")

    assert pending.main([str(path)]) == 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gpiov2:spec:iv_pulldown pending\n")

    assert pending.main([str(path)]) == 1
