"""The pending list"""

import re
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import files

PENDING = Path("signoff/pending")
NAME = "warmvt"
OWN = ("unbuilt", "own")       # the project's own rows, which signoff passes over
KEY = re.compile(r"(?P<name>[\w.*/-]+):(?P<check>[\w.-]+)(?::(?P<item>\S+))?")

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
    for number, line in enumerate(files.read_text(path, PendingError).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        check_key(parts[0], f"{path}:{number}")
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        result.append((parts[0], parts[1].strip()))
    return result


def check_key(key, where):
    """A key is NAME:CHECK or NAME:CHECK:ITEM, with * only in NAME or ITEM.

    NAME is a signoff configuration, a pattern of them, or one of the project's own
    prefixes, so that a stray line such as a note starting with * cannot cover every key.
    """
    found = KEY.fullmatch(key)
    if not found:
        raise PendingError(f"{where}: {key!r} is not a key of the form NAME:CHECK or NAME:CHECK:ITEM "
                           "(a comment line starts with #)")
    name = found.group("name")
    known = sorted(set(CONFIGS.values()) | {MOMENTS}) + list(OWN)
    if "*" not in name and name not in known:
        raise PendingError(f"{where}: {key!r} names {name!r}, which is no signoff configuration or own "
                           f"prefix ({', '.join(known)})")


def matches(pattern, name):
    """signoff's match: only * is special, since item names hold brackets."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def covers(key, path=PENDING):
    """The row whose key matches, with * allowed in the row, or None."""
    for row, reason in rows(path):
        if matches(row, key):
            return row, reason
    return None


def leaves_out(key, path=PENDING):
    """The row that leaves a library or a cell out, or None.

    Only a row whose ITEM names the key's item exactly counts, and its NAME may be a
    pattern. A wildcard item (*:liberty:*) lists signoff misses, and never drops a
    library or a cell by itself.
    """
    for row, reason in rows(path):
        name, check, item = (row.split(":", 2) + [""])[:3]
        if "*" in item:
            continue
        if matches(f"{name}:{check}:{item}", key):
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


# signoff configurations by the folder of the libraries they judge, and that of the
# CI folder's moments libraries. build/lib/kit holds the CI sample at the corners that
# the other folders leave out, for signoff's reference check alone (signoff/kit.toml).
CONFIGS = {"ci": NAME, "cells": "cells", "kit": "kit"}
MOMENTS = "moments"


def _config(folder):
    return CONFIGS.get(Path(folder).name, NAME) if folder is not None else NAME


def cell_key(cell, corner, folder=None):
    """The row that leaves a cell out of a corner's library, named by the configuration that judges it."""
    return f"{_config(folder)}:liberty:{cell}/{corner}/present"


def index_key(cell, miss, corner):
    """The row that lists a between-point check still missing the bound once the rounds are spent."""
    arc = miss["related_pin"]
    if miss["timing_type"] != "combinational":
        arc += f"/{miss['timing_type']}"
    return f"own:index:{cell}/{arc}/{miss['table']}/{corner}"


def corner_key(corner, folder=None):
    """The row that leaves a corner's library out, named as cell_key names it."""
    return f"{_config(folder)}:liberty:{corner}/present"


def left_out(corner_names, path=PENDING, folder=None):
    """Corners whose library is listed as left out, each by a row that names it exactly."""
    return [name for name in corner_names if leaves_out(corner_key(name, folder), path)]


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
