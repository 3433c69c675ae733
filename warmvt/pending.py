"""The pending list"""

import fnmatch
import re
from pathlib import Path

PENDING = Path("signoff/pending")
NAME = "warmvt"

# rows of the accuracy gates may never stand on the list
GATE_ROW = re.compile(r"(:reference|unseen|timed|:arcs)")


class PendingError(ValueError):
    pass


def rows(path=PENDING):
    """(key, reason) of every row; comments and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    result = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        result.append((parts[0], parts[1].strip()))
    return result


def covers(key, path=PENDING):
    """The row whose key matches, with * allowed in the row, or None."""
    for row, reason in rows(path):
        if fnmatch.fnmatchcase(key, row):
            return row, reason
    return None


def gate_rows(path=PENDING):
    return [(key, reason) for key, reason in rows(path) if GATE_ROW.search(key)]


def cell_key(cell, corner):
    return f"{NAME}:liberty:{cell}/{corner}/present"


def corner_key(corner):
    return f"{NAME}:liberty:{corner}/present"
