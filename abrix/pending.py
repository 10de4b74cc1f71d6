# ---------------------------------------------------------------------------
# pending.py: the unmet-figure list and its CI gate
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# Accuracy gates of signoff's keys; none may stand on the list unless signoff itself is at fault.
# Parts not built yet stand under the project's own key plan:, which signoff passes over.
ACCURACY = re.compile(r"^(?!plan:)[\w*-]+:((arcs|reference)(:|$)|"
                      r"spec:(iv_|enable|disable|float|kitref|paths|playback|rx_|tx_|cap_|sign_rule|pair_))")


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


def main(argv=None):
    path = Path((argv or sys.argv[1:] or ["signoff/pending"])[0])
    if not path.exists():
        print(f"pending: {path} is missing", file=sys.stderr)
        return 1
    try:
        found = rows(path.read_text())
    except PendingError as error:
        print(f"pending: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(found)} open row{'s' * (len(found) != 1)}")
    for key, reason in found:
        print(f"  {key:<40} {reason}")
    bad = blocking(found)
    for key, _ in bad:
        print(f"pending: accuracy row {key} stands on the list without a 'tool:' reason", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
