"""Written arcs against the cells' functions"""

import sys
from pathlib import Path

from warmvt import kit, options, pending
from warmvt.cells import function
from warmvt.liberty import read


def differences(path):
    """Messages for every missing, extra or repeated arc of a library."""
    written = read.written_arcs(path)
    if not written:
        return [f"{path}: no cell"]
    messages = []
    for cell, arcs in written.items():
        for message in read.arc_differences(arcs, function.arcs(kit.short_name(cell))):
            messages.append(f"{path}: {cell}: {message}")
    return messages


def main(argv=None):
    parser = options.Parser(prog="warmvt arcs")
    parser.add_argument("libraries", nargs="*")
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.libraries] or pending.libraries()
    if not paths:
        print("arcs: no library to check", file=sys.stderr)
        return 1
    failed = 0
    for path in paths:
        messages = differences(path)
        cells = len(read.written_arcs(path))
        print(f"arcs: {path}: {cells} cells, {'ok' if not messages else 'FAIL'}")
        for message in messages:
            print(f"  {message}")
        failed += bool(messages)
    return 1 if failed else 0
