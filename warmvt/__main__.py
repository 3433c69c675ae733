"""warmvt command line"""

import argparse
import json
import sys
import time
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import kit, pending

CI_CELLS = ["clkinv_8", "buf_1"]
LIB_CI = Path("build/lib/ci")
FAILURES = Path("build/char/failures.json")


def _cells(text):
    return [kit.short_name(cell) for cell in text.split(",") if cell]


def _corners(text):
    names = [corner.name for corner in corner_table.load()]
    if not text:
        return names
    chosen = text.split(",")
    for name in chosen:
        if name not in names:
            raise SystemExit(f"warmvt: no corner {name!r} in {corner_table.LIMITS}")
    return chosen


def characterise(cells, corner_names, out_dir=LIB_CI):
    """Characterise, write one library a corner, and hold every failure against the list."""
    from warmvt.cells import nominal
    from warmvt.liberty import write

    skipped = pending.left_out(corner_names)
    for corner in skipped:
        print(f"warmvt: {corner} is left out: {pending.covers(pending.corner_key(corner))[1]}",
              file=sys.stderr)
    corner_names = [name for name in corner_names if name not in skipped]

    # drop a left-out corner's library from an earlier run, so that none is used by mistake
    for corner in skipped:
        (Path(out_dir) / f"{corner}.lib").unlink(missing_ok=True)
    records, failures = nominal.characterise(cells, corner_names)
    for (cell, corner), path in list(records.items()):
        listed = pending.covers(pending.cell_key(kit.full_name(cell), corner))
        if listed:
            print(f"warmvt: {cell} at {corner} is left out: {listed[1]}", file=sys.stderr)
            del records[(cell, corner)]
    FAILURES.parent.mkdir(parents=True, exist_ok=True)
    FAILURES.write_text(json.dumps([{"stage": stage, "part": part, "error": message}
                                    for stage, part, message in failures], indent=1))
    unlisted = []
    for stage, part, message in failures:
        cell, corner = (part.split("/") + [""])[:2] if "/" in part else ("", part)
        keys = [pending.corner_key(corner)]
        if cell:
            keys.insert(0, pending.cell_key(kit.full_name(cell), corner))
        if not any(pending.covers(key) for key in keys):
            unlisted.append((keys[0], message.splitlines()[0]))
    for key, message in unlisted:
        print(f"warmvt: failed run with no row in signoff/pending: {key}: {message}", file=sys.stderr)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner in corner_names:
        paths = sorted(path for (cell, name), path in records.items() if name == corner)
        target = out_dir / f"{corner}.lib"
        if not paths:
            target.unlink(missing_ok=True)
            print(f"warmvt: no cell of {corner} passed; its library is not written", file=sys.stderr)
            continue
        write.write(corner, paths, target)
        print(f"warmvt: wrote {target} ({len(paths)} cells)", file=sys.stderr)
    return 1 if unlisted else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="warmvt")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("extract", help="Magic extraction of the cells")
    commands.add_parser("screen", help="DC level screen of every corner")
    run = commands.add_parser("characterise", help="nominal tables and libraries")
    run.add_argument("--cells", default=",".join(CI_CELLS))
    run.add_argument("--corners", default="")
    run.add_argument("--out", default=str(LIB_CI))
    commands.add_parser("liberty", help="write libraries from build/char")
    commands.add_parser("unseen", help="unseen-point gate")
    commands.add_parser("paths", help="timed-path gate")
    commands.add_parser("mapping", help="Yosys mapping check")
    commands.add_parser("arcs", help="written arcs against the cells' functions")
    commands.add_parser("checks", help="arcs, unseen points, timed paths and mapping")
    listing = commands.add_parser("pending", help="print the pending list; fail on a gate row")
    listing.add_argument("--covers", help="only tell whether a row lists this key")
    build = commands.add_parser("build", help="extract, screen, characterise and check the CI sample")
    build.add_argument("--cells", default=",".join(CI_CELLS))
    build.add_argument("--corners", default="")
    args, rest = parser.parse_known_args(argv)

    started = time.time()
    if args.command == "extract":
        from warmvt.cells import extract
        return extract.main(rest)
    if args.command == "screen":
        from warmvt.cells import screen
        return screen.main(rest)
    if args.command == "characterise":
        return characterise(_cells(args.cells), _corners(args.corners), args.out)
    if args.command == "liberty":
        from warmvt.liberty import write
        return write.main(rest)
    if args.command == "unseen":
        from warmvt.checks import unseen
        return unseen.main(rest)
    if args.command == "paths":
        from warmvt.checks import paths
        return paths.main(rest)
    if args.command == "mapping":
        from warmvt.checks import mapping
        return mapping.main(rest)
    if args.command == "arcs":
        from warmvt.checks import arcs
        return arcs.main(rest)
    if args.command == "checks":
        return run_checks()
    if args.command == "pending":
        if args.covers:
            row = pending.covers(args.covers)
            print(f"{args.covers}: {'listed as ' + row[0] if row else 'not listed'}")
            return 0 if row else 1
        return show_pending()
    if args.command == "build":
        from warmvt.cells import extract, screen
        steps = [
            ("extract", lambda: extract.main([])),
            ("screen", lambda: screen.main([])),
            ("characterise", lambda: characterise(_cells(args.cells), _corners(args.corners))),
        ]
        for name, step in steps:
            print(f"warmvt build: {name}", file=sys.stderr, flush=True)
            status = step()
            if status:
                print(f"warmvt build: {name} failed", file=sys.stderr)
                return status
        print(f"warmvt build: done in {time.time() - started:.0f} s", file=sys.stderr)
        return 0
    return 2


# a failing check that the list names is a listed miss and does not stop the run
CHECKS = (("arcs", None), ("unseen", None), ("paths", None), ("mapping", "own:mapping:ci-libraries"))


def run_checks():
    failed = []
    for name, row in CHECKS:
        print(f"warmvt checks: {name}", file=sys.stderr, flush=True)
        status = main([name])
        if status and row and pending.covers(row):
            print(f"warmvt checks: {name} failed, a listed miss ({row})", file=sys.stderr)
        elif status:
            failed.append(name)
    if failed:
        print(f"warmvt checks: failed: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


def show_pending():
    rows = pending.rows()
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gates = pending.gate_rows()
    for key, _ in gates:
        print(f"warmvt: accuracy gate row on the pending list: {key}", file=sys.stderr)
    return 1 if gates else 0


if __name__ == "__main__":
    sys.exit(main())
