"""The pending list"""

import fnmatch
from pathlib import Path

from warmvt import corners as corner_table

PENDING = Path("signoff/pending")
NAME = "warmvt"

# rows of the accuracy gates may never stand on the list: signoff's reference and
# arcs checks, and the project's unseen-point and timed-path gates
GATE_CHECKS = ("reference", "arcs", "unseen", "timed", "paths")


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
    """Rows whose check is an accuracy gate, whatever the name in front."""
    result = []
    for key, reason in rows(path):
        parts = key.split(":")
        if len(parts) > 1 and any(parts[1].startswith(check) for check in GATE_CHECKS):
            result.append((key, reason))
    return result


# signoff configurations by the folder of the libraries they judge
CONFIGS = {"ci": NAME, "cells": "cells"}


def _config(folder):
    return CONFIGS.get(Path(folder).name, NAME) if folder is not None else NAME


def cell_key(cell, corner, folder=None):
    """The row that leaves a cell out of a corner's library, named by the configuration that judges it."""
    return f"{_config(folder)}:liberty:{cell}/{corner}/present"


def corner_key(corner, folder=None):
    """The row that leaves a corner's library out, named as cell_key names it."""
    return f"{_config(folder)}:liberty:{corner}/present"


def left_out(corner_names, path=PENDING, folder=None):
    """Corners whose library is listed as left out."""
    return [name for name in corner_names if covers(corner_key(name, folder), path)]


def libraries(folder="build/lib/ci", path=PENDING):
    """The library of every corner not left out; a missing one raises."""
    names = [corner.name for corner in corner_table.load()]
    skipped = set(left_out(names, path, folder))
    result = []
    for name in names:
        if name in skipped:
            continue
        library = Path(folder) / f"{name}.lib"
        if not library.is_file():
            raise PendingError(f"{library}: missing, and {corner_key(name, folder)} is not on the list")
        result.append(library)
    return result
