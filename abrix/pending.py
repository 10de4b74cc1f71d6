# ---------------------------------------------------------------------------
# pending.py: the unmet-figure list and its CI gate
# ---------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

# Accuracy gates of signoff's keys; none may stand on the list unless signoff itself is at fault.
# Parts not built yet stand under the project's own key plan:, which signoff passes over.
ACCURACY = re.compile(r"^(?!plan:)[\w*-]+:((arcs|reference)(:|$)|"
                      r"spec:(iv_|enable|disable|float|kitref|paths|playback|rx_|tx_|cap_|sign_rule|pair_))")
# the project's own benches: their rows are the accuracy gates and the stand-ins, never pending
PROJECT_BENCHES = ("iv", "between", "ivref", "zfit", "pair", "enable", "disable", "float", "kitref", "paths", "playback")
# the stand-ins for signoff's items of the cell, which must run at every corner whose library holds it
STAND_INS = ("enable", "disable", "float", "paths")
# signoff's own checks, under which alone a 'tool:' row may stand
TOOL_CHECKS = ("arcs", "logic", "reference")


class PendingError(ValueError):
    pass


def rows(text):
    """(key, reason) of each row; comments and blank lines are skipped, a row without a reason is an error."""
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"line {number}: {parts[0]} needs its reason, in three words or more")
        if not re.fullmatch(r"[\w*.-]+(:[\w*.\[\]/-]+){1,2}", parts[0]):
            raise PendingError(f"line {number}: {parts[0]!r} is not a key of the form NAME:CHECK[:ITEM]")
        found.append((parts[0], parts[1].strip()))
    return found


def blocking(found):
    """Accuracy rows whose reason is not a fault of the sign-off tool."""
    return [(key, reason) for key, reason in found if ACCURACY.search(key) and not reason.startswith("tool:")]


# ---------------------------------------------------------------------------
# configuration and written libraries
# ---------------------------------------------------------------------------

def read_config(path):
    """(cell, corner names, {spec row: (bench, corners)}) of a signoff configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    try:
        top = tomllib.loads(path.read_text())
        parts = [top]
        for name in ([top["include"]] if isinstance(top.get("include"), str) else top.get("include", [])):
            parts.append(tomllib.loads(Path(name).read_text()))
    except (tomllib.TOMLDecodeError, OSError) as error:
        raise PendingError(f"{path}: {error}") from None
    corners = [corner["name"] for part in parts for corner in part.get("corner", []) if "name" in corner]
    cells = [cell for part in parts for cell in part.get("library", {}).get("cells", [])]
    if not corners or len(cells) != 1:
        raise PendingError(f"{path} names {len(corners)} corners and {len(cells)} library cells, not corners and one cell")
    specs = {}
    for part in parts:
        for row in part.get("spec", []):
            try:
                specs[row["name"]] = (row["figure"].split(".", 1)[0], list(row.get("corners", corners)))
            except (KeyError, AttributeError):
                raise PendingError(f"{path}: a [[spec]] row lacks its name or figure") from None
    return cells[0], list(dict.fromkeys(corners)), specs


def held_corners(build, cell, corners):
    """The corners whose written library holds the cell. A corner with no library fails."""
    from . import liberty

    held = []
    for corner in corners:
        path = liberty.library_path(build, cell, corner)
        try:
            top = liberty.read(path)
        except liberty.LibertyError as error:
            raise PendingError(f"the written library of {corner} cannot be judged: {error}") from None
        if top.find("cell", cell):
            held.append(corner)
    return held


# ---------------------------------------------------------------------------
# rules
# ---------------------------------------------------------------------------

def _parts(key):
    name, check, *item = key.split(":", 2)
    return name, check, item[0] if item else ""


def problems(found, cell, corners, specs, held):
    """Every breach of the list's rules, as sentences; none where the list may stand."""
    found_problems = [f"accuracy row {key} stands on the list without a 'tool:' reason" for key, _ in blocking(found)]
    tool_corners, present = {}, set()
    for key, reason in found:
        name, check, item = _parts(key)
        if name == "plan":
            continue
        if check == "spec":
            bench = specs[item][0] if item in specs else item.split("_", 1)[0]
            if bench in PROJECT_BENCHES:
                found_problems.append(f"{key} is a row of the project's bench {bench}, which never stands on the list")
                continue
        fields = item.split("/")
        if check == "liberty" and len(fields) == 3 and fields[0] == cell and fields[2] == "present":
            present.add(fields[1])
        if not reason.startswith("tool:"):
            continue
        if check == "liberty" and len(fields) == 2 and fields[1] == "opensta" and fields[0] in corners and fields[0] not in held:
            # signoff's OpenSTA item finds no cell in a library whose only cell is left out, as its
            # own help prescribes; the row stands only while the corner is left out
            continue
        if check not in TOOL_CHECKS:
            found_problems.append(f"{key} has a 'tool:' reason under {check}, which is not one of signoff's checks "
                                  f"{', '.join(TOOL_CHECKS)}")
            continue
        if check == "reference":
            continue
        if len(fields) < 2 or fields[0] != cell or fields[1] not in corners:
            found_problems.append(f"{key} names no corner of {', '.join(corners)} as its second field: a 'tool:' row "
                                  "names each corner whose library holds the cell, never a wildcard")
            continue
        tool_corners.setdefault((check, "/".join([fields[0], "CORNER"] + fields[2:])), set()).add(fields[1])
    for (check, pattern), named in sorted(tool_corners.items()):
        if named != set(held):
            found_problems.append(f"the 'tool:' rows {check}:{pattern} name {', '.join(sorted(named))}, while the "
                                  f"written libraries hold the cell at {', '.join(held) or 'no corner'}")
    for row in STAND_INS:
        if row in specs and set(specs[row][1]) != set(held):
            found_problems.append(f"the stand-in row {row} runs at {', '.join(specs[row][1])}, while the written "
                                  f"libraries hold the cell at {', '.join(held) or 'no corner'}")
    for corner in corners:
        if corner not in held and corner not in present:
            found_problems.append(f"the cell is left out at {corner} and no row {cell}/{corner}/present stands for it")
    return found_problems


# ---------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="abrix.pending", description="print the pending list and judge its rows")
    parser.add_argument("pending", nargs="?", default="signoff/pending")
    parser.add_argument("--config", default="signoff/gpiov2.toml")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv if argv is not None else sys.argv[1:])
    path = Path(args.pending)
    if not path.exists():
        print(f"pending: {path} is missing", file=sys.stderr)
        return 1
    try:
        found = rows(path.read_text())
        cell, corners, specs = read_config(args.config)
        held = held_corners(args.build, cell, corners)
    except PendingError as error:
        print(f"pending: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(found)} open row{'s' * (len(found) != 1)}; the written libraries hold {cell} at "
          f"{', '.join(held) or 'no corner'}")
    for key, reason in found:
        print(f"  {key:<40} {reason}")
    bad = problems(found, cell, corners, specs, held)
    for sentence in bad:
        print(f"pending: {sentence}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
