"""warmvt command line"""

import json
import os
import shutil
import signal
import sys
import tempfile
import time
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import files, kit, lock, options, pending, runner

CI_CELLS = ["clkinv_8", "buf_1", "nand3_2", "ebufn_4"]
LIB_CI = Path("build/lib/ci")
STAGING = ".staging"           # fresh records of a run, beside the records they replace


class UsageError(ValueError):
    pass


def _expected():
    """Errors that end in one line; anything else is a fault of warmvt and keeps its traceback."""
    from warmvt import corners, kit, lock, pending
    from warmvt.cells import arc, body, distribution, extract, function, montecarlo, screen
    from warmvt.checks import (between, bodycurrent, bodyhand, capacitance, handcheck, lvf, mapping, paths,
                               seedrerun, unseen)
    from warmvt.delay import inverter, playback, ramp_ode
    from warmvt.device import fit, gamma, lut, mismatch, sweep
    from warmvt.liberty import header, ocv, read, table, write
    from warmvt.report import kit as kit_report
    from warmvt.spice import cache, deck, measure, ngspice
    return (OSError, UsageError, options.OptionError, runner.RunnerError, corners.CornerError,
            kit.KitError, lock.LockError, pending.PendingError, extract.ExtractError, function.FunctionError,
            arc.CharacterisationError, screen.ScreenError, mapping.MappingError,
            paths.PathError, unseen.UnseenError, header.HeaderError, read.LibertyError,
            table.TableError, write.WriteError, cache.CacheError, deck.DeckError,
            measure.MeasureError, ngspice.SpiceError, sweep.DeviceError, lut.LutError,
            ramp_ode.RampError, fit.FitError, gamma.GammaError, inverter.InverterError,
            playback.PlaybackError, capacitance.CapacitanceError, mismatch.MismatchError,
            montecarlo.MonteCarloError, distribution.DistributionError, ocv.OcvError, lvf.LvfError,
            handcheck.HandCheckError, seedrerun.SeedRerunError, body.BodyError, bodycurrent.BodyCurrentError,
            bodyhand.BodyHandError, kit_report.KitReportError, between.BetweenError)


def _cells(text):
    """Cell names, each known to warmvt and present in the kit, before any work starts."""
    from warmvt.cells import function
    names = [kit.short_name(cell.strip()) for cell in text.split(",") if cell.strip()]
    if not names:
        raise UsageError("no cell given")
    for name in names:
        if name not in function.CELLS:
            raise UsageError(f"no cell {name!r}: warmvt knows {', '.join(function.CELLS)}")
        kit.mag(name)
        kit.ports(name)
    if len(set(names)) != len(names):
        raise UsageError(f"a cell is named twice in {text!r}")
    return names


def _corners(text):
    names = [corner.name for corner in corner_table.load()]
    if not text:
        return names
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    for name in chosen:
        if name not in names:
            raise UsageError(f"no corner {name!r}: {corner_table.LIMITS} holds {', '.join(names)}")
    return chosen


def library_cells(cells, out_dir):
    """Cells that the libraries of a folder hold.

    The CI folder always holds the whole CI sample, so remaking some of its cells keeps
    the others from their records. Any other folder holds exactly the cells given.
    """
    if Path(out_dir).resolve() != LIB_CI.resolve():
        return list(cells)
    foreign = [cell for cell in cells if cell not in CI_CELLS]
    if foreign:
        raise UsageError(f"{', '.join(foreign)} is not in the CI sample of {LIB_CI}; "
                         "write other cells to their own folder with --out")
    return list(CI_CELLS)


def check_netlists(cells):
    """Parse every netlist before the first deck, so a broken file stops the build at once."""
    from warmvt.cells import extract
    from warmvt.spice import deck
    for cell in cells:
        extract.check_netlist(deck.netlist(cell), cell)


def check_writable(folders):
    """Write a file in every output folder, or in the folder that will hold it, before the first deck."""
    for folder in folders:
        folder = Path(folder)
        existing = folder
        while not existing.exists() and existing != existing.parent:
            existing = existing.parent
        if not existing.is_dir():
            outcome = "nothing can be written there" if existing == folder else f"{folder} cannot be made"
            raise UsageError(f"{existing} is not a folder, so {outcome}")
        try:
            with tempfile.TemporaryFile(dir=existing):
                pass
        except OSError as error:
            raise UsageError(f"{existing} cannot be written: {error.strerror or error}") from None


def characterise(cells, corner_names, out_dir=LIB_CI):
    """Characterise, then write each corner's library where every one of its cells passed.

    Fresh records are staged, and each replaces the old one only when its corner's
    library has been replaced, so that a library and its records always agree.
    """
    from warmvt.cells import nominal
    from warmvt.liberty import write
    from warmvt.spice import cache

    out_dir = Path(out_dir)
    members = library_cells(cells, out_dir)
    records_root = nominal.record_root(out_dir)
    staging = records_root / STAGING
    check_netlists(cells)
    skipped = pending.left_out(corner_names, folder=out_dir)
    corner_names = [name for name in corner_names if name not in skipped]
    check_writable([out_dir, records_root, staging, runner.RUNS, cache.CACHE]
                   + [records_root / corner for corner in corner_names])
    for corner in corner_names:
        write.library_name(out_dir / f"{corner}.lib", corner)

    # drop the stale libraries of corners that a row names exactly
    for corner in skipped:
        print(f"warmvt: {corner} is left out: {pending.leaves_out(pending.corner_key(corner, out_dir))[1]}",
              file=sys.stderr)
        (out_dir / f"{corner}.lib").unlink(missing_ok=True)

    # the library's other cells stay as recorded, and their figures bound the new index
    kept = {}
    for corner in corner_names:
        for cell in members:
            if cell in cells or pending.leaves_out(pending.cell_key(kit.full_name(cell), corner, out_dir)):
                continue
            path = records_root / corner / f"{kit.full_name(cell)}.json"
            if not path.is_file():
                raise UsageError(f"{path} is missing, so {cell} cannot be kept in "
                                 f"{out_dir / (corner + '.lib')}; characterise it as well")
            kept.setdefault(corner, []).append(write.load_cell(path))

    shutil.rmtree(staging, ignore_errors=True)
    try:
        return _characterise(cells, corner_names, out_dir, members, records_root, staging, kept)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def _characterise(cells, corner_names, out_dir, members, records_root, staging, kept):
    from warmvt.cells import nominal

    left_out = {(cell, corner) for cell in cells for corner in corner_names
                if pending.leaves_out(pending.cell_key(kit.full_name(cell), corner, out_dir))}
    records, failures = nominal.characterise(cells, corner_names, staging, kept, left_out)
    failures_path = records_root / "failures.json"
    failures_path.parent.mkdir(parents=True, exist_ok=True)
    failures_path.write_text(json.dumps([{"stage": stage, "part": part, "error": message}
                                         for stage, part, message in failures], indent=1))

    # hold every failure against the list; a listed cell stays out of its library
    unlisted = []
    failed_corners = set()
    for stage, part, message in failures:
        cell, corner = (part.split("/") + [""])[:2] if "/" in part else ("", part)
        keys = [pending.corner_key(corner, out_dir)]
        if cell:
            keys.insert(0, pending.cell_key(kit.full_name(cell), corner, out_dir))
        if not any(pending.covers(key) for key in keys):
            failed_corners.add(corner)
            unlisted.append((keys[0], message.splitlines()[0]))
    for key, message in unlisted:
        print(f"warmvt: failed run with no row in signoff/pending: {key}: {message}", file=sys.stderr)

    # a between-point check that still misses the bound once the rounds are spent needs its row
    status = 1 if unlisted else 0
    status |= index_misses(records, out_dir)

    # write the libraries whose corner passed
    for corner in corner_names:
        if corner in failed_corners:
            print(f"warmvt: {corner} had a failed run, so {out_dir / (corner + '.lib')} is kept as it was",
                  file=sys.stderr)
            continue
        status |= write_library(corner, members, records_root, out_dir, fresh=cells, staging=staging)
    return status


def index_misses(records, out_dir):
    """Print each table's worst between-point miss; 1 where one has no row and its cell is kept."""
    status = 0
    for (cell, corner), path in sorted(records.items()):
        worst = {}
        for miss in files.read_json(path, UsageError).get("index_misses", []):
            worst.setdefault(pending.index_key(kit.full_name(cell), miss, corner), miss)
        left_out = pending.leaves_out(pending.cell_key(kit.full_name(cell), corner, out_dir))
        for key, miss in worst.items():
            figures = (f"{miss['miss_s'] / miss['bound_s']:.2f} times the bound at {miss['slew_s']:.4g} s, "
                       f"{miss['load_f']:.4g} F")
            row = pending.covers(key)
            if left_out:
                outcome = f", its cell left out by {left_out[0]}"
            elif row:
                outcome = f", listed by {row[0]}"
            else:
                outcome = ", with no row in signoff/pending"
                status = 1
            print(f"warmvt: between-point miss {key}, {figures}{outcome}", file=sys.stderr)
    return status


def write_library(corner, members, records_root, out_dir, fresh=(), staging=None):
    """Write one corner's libraries from its records; a listed cell stays out.

    The records of the fresh cells are read from staging, and are moved over their old
    records once the libraries have been replaced. A cell's Monte Carlo record, beside
    its nominal record, adds its ocv tables; one sampled from the record that a fresh
    characterisation replaces is removed, and the cell is written without.
    """
    from warmvt.cells import montecarlo as sampling
    from warmvt.liberty import ocv, write

    target = Path(out_dir) / f"{corner}.lib"
    paths, sources, sampled, stale = [], [], {}, []
    for cell in members:
        listed = pending.leaves_out(pending.cell_key(kit.full_name(cell), corner, out_dir))
        if listed:
            print(f"warmvt: {cell} at {corner} is left out: {listed[1]}", file=sys.stderr)
            continue
        source = records_root / corner / f"{kit.full_name(cell)}.json"
        path = staging / corner / source.name if staging is not None and cell in fresh else source
        if not path.is_file():
            print(f"warmvt: {path} is missing, so {target} is kept as it was", file=sys.stderr)
            return 1
        paths.append(path)
        sources.append(source)

        # keep the samples only while they match the nominal record
        samples = sampling.record_path(source)
        if samples.is_file():
            try:
                ocv.load(samples, write.load_cell(path))
            except ocv.StaleError as error:
                if cell not in fresh:
                    raise
                print(f"warmvt: {samples} was sampled from the record that {path.name} replaces, so it is "
                      f"removed and {cell} is written without ocv tables ({str(error).split(': ')[-1]})",
                      file=sys.stderr)
                stale.append(samples)
                continue
            sampled[path] = samples
    if not paths:
        target.unlink(missing_ok=True)
        write.moments_library(target).unlink(missing_ok=True)
        print(f"warmvt: every cell of {corner} is left out; its library is not written", file=sys.stderr)
        return 0
    write.write(corner, paths, target, sources=sources, montecarlo=sampled)

    # the records follow their library
    for samples in stale:
        samples.unlink()
    for path, source in zip(paths, sources):
        if path != source:
            source.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, source)
    written = f" and {write.moments_library(target)}" if sampled else ""
    print(f"warmvt: wrote {target}{written} ({len(paths)} cells, {len(sampled)} with Monte Carlo)", file=sys.stderr)
    return 0


def montecarlo(cells, corner_names, args):
    """Sample each cell at each corner from its nominal record; a failed point needs its pending row."""
    from warmvt.cells import montecarlo as sampling
    from warmvt.cells import nominal
    from warmvt.device import mismatch
    from warmvt.checks import seedrerun
    from warmvt.liberty import read
    from warmvt.report import montecarlo as montecarlo_report

    if args.samples < 3:
        raise UsageError(f"--samples {args.samples}: at least 3 samples are needed for a spread")
    mismatch.check_seed(args.seed)
    mismatch.check_seed(args.seed + args.samples - 1)
    mismatch.load()
    root = nominal.record_root(args.out)
    paths = {}
    for corner in corner_names:
        for cell in cells:
            path = root / corner / f"{kit.full_name(cell)}.json"
            if not path.is_file():
                raise UsageError(f"{path} is missing; characterise {cell} at {corner} first")
            paths[(cell, corner)] = path
    libraries = {}
    for corner in corner_names:
        target = Path(args.out) / f"{corner}.lib"
        if not target.is_file():
            raise UsageError(f"{target} is missing, so no library would take the samples of {corner}")
        libraries[corner] = [kit.short_name(name) for name in read.read(target).cells]
        outside = [cell for cell in cells if cell not in libraries[corner]]
        if outside:
            raise UsageError(f"{target} does not hold {', '.join(outside)}, so its samples would go in no library")
    check_writable(sorted({path.parent for path in paths.values()} | {Path(args.out)}))
    status = 0
    for (cell, corner), path in paths.items():
        data = sampling.run(cell, corner, path, args.samples, args.seed)
        target = sampling.record_path(path)
        nominal.write_record(target, data)
        print(f"warmvt: wrote {target}", file=sys.stderr)
        for key in data["failed"]:
            row = pending.covers(key)
            print(f"warmvt: Monte Carlo failed at {key}" + (f", listed: {row[1]}" if row else
                                                             ", with no row in signoff/pending"), file=sys.stderr)
            status |= 0 if row else 1

    # a seed rerun of the samples just replaced no longer holds
    rerun = seedrerun.results_path(args.out)
    if rerun.is_file():
        rerun.unlink()
        print(f"warmvt: removed {rerun}, since the samples it reran are replaced", file=sys.stderr)
    report = montecarlo_report.write_folder(args.out, status == 0, montecarlo_report.COMMAND)
    print(f"warmvt: wrote {report}", file=sys.stderr)

    # the corners' libraries take the new samples and keep their cells
    for corner, members in libraries.items():
        status |= write_library(corner, members, root, args.out)
    return status


def liberty(cells, corner_names, out_dir):
    """Write libraries from the records of an earlier characterisation."""
    from warmvt.cells import nominal

    out_dir = Path(out_dir)
    members = library_cells(cells, out_dir)
    status = 0
    for corner in corner_names:
        if corner in pending.left_out([corner], folder=out_dir):
            continue
        status |= write_library(corner, members, nominal.record_root(out_dir), out_dir)
    return status


def build(cells, corner_names, out_dir):
    from warmvt.cells import extract, screen

    started = time.time()
    steps = [
        ("extract", lambda: extract.main([])),
        ("screen", lambda: screen.main([])),
        ("characterise", lambda: characterise(cells, corner_names, out_dir)),
    ]
    for name, step in steps:
        print(f"warmvt build: {name}", file=sys.stderr, flush=True)
        status = step()
        if status:
            print(f"warmvt build: {name} failed", file=sys.stderr)
            return status
    print(f"warmvt build: done in {time.time() - started:.0f} s", file=sys.stderr)
    return 0


# a failing check that the list names is a listed miss and does not stop the run
CHECKS = (("arcs", None), ("readback", None), ("limits", None), ("energy", None), ("capacitance", None),
          ("unseen", None), ("between", None), ("paths", None), ("lvf", None), ("bodycurrent", None),
          ("bodyhand", None), ("mapping", "own:mapping:ci-libraries"))


def devices(args):
    """Sweeps of the kit's devices, their look-up tables and, for the whole set, the report."""
    from warmvt.device import sweep
    from warmvt.report import devices as report
    kit.check_kit(args.kit)
    names = sweep.check_devices(args.devices)
    tables = sweep.run(names, args.out)
    if set(names) == set(sweep.DEVICES) and Path(args.out).resolve() == sweep.OUT.resolve():
        report.write(tables)
        print(f"warmvt devices: wrote {report.REPORT} and {report.SAMPLE}", file=sys.stderr)
    return 0


def fit():
    """Alpha-power fits of the look-up tables, then their histograms and the report."""
    from warmvt.device import fit as fitting
    from warmvt.report import fits as report
    started = time.time()
    fits, residuals = fitting.make()
    pictures = report.draw(residuals, fitting.FOLDER)
    written = report.write(fits, residuals)
    print(f"warmvt fit: {len(fits)} fits in {fitting.FOLDER / fitting.FITS.name}, {len(pictures)} histograms in "
          f"{fitting.FOLDER}, report {'written' if written else 'unchanged'}, {time.time() - started:.1f} s",
          file=sys.stderr)
    return 0


def run_checks():
    failed = []
    for name, row in CHECKS:
        print(f"warmvt checks: {name}", file=sys.stderr, flush=True)
        try:
            status = main([name])
        except _expected() as error:
            print(f"warmvt checks: {name}: {error}", file=sys.stderr)
            status = 1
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


def parser():
    parser = options.Parser(prog="warmvt")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("extract", help="Magic extraction of the cells")
    commands.add_parser("screen", help="DC level screen of every corner")
    for name, text in (("characterise", "nominal tables and libraries"),
                       ("liberty", "write libraries from the records under build/char"),
                       ("build", "extract, screen and characterise the CI sample")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--cells", default=",".join(CI_CELLS),
                             help="cells, comma separated (default %(default)s)")
        command.add_argument("--corners", default="",
                             help=f"corners, comma separated (default every corner of {corner_table.LIMITS})")
        command.add_argument("--out", default=str(LIB_CI),
                             help="library folder (default %(default)s, which holds the CI sample)")
    for name, text in (("unseen", "unseen-point gate"), ("paths", "timed-path gate"),
                       ("between", "reported points between grid values against direct ngspice"),
                       ("mapping", "Yosys mapping check"),
                       ("arcs", "written arcs against the cells' functions"),
                       ("readback", "written libraries against their records"),
                       ("limits", "slew index, first load and drive limits"),
                       ("energy", "internal energy against a run to full settling"),
                       ("capacitance", "input pin capacitance, rise and fall, against a deck of its own"),
                       ("lvf", "ocv tables against a rerun of their own seeds at one point a corner"),
                       ("handcheck", "Monte Carlo sigma against device sensitivities at one point a corner"),
                       ("seedrerun", "every Monte Carlo record run again with its seed plus 10^6"),
                       ("bodycurrent", "body currents of the written libraries, and the forward-bias gate"),
                       ("kit", "histograms of the errors against the kit's tables, from signoff's reference csv")):
        commands.add_parser(name, help=text, add_help=False)
    commands.add_parser("checks", help="every own check and gate on the CI libraries")
    sampling = commands.add_parser("montecarlo", help="Monte Carlo with mismatch at the ocv points of a library")
    sampling.add_argument("--cells", default="nand3_2", help="cells, comma separated (default %(default)s)")
    sampling.add_argument("--corners", default="coldstart", help="corners, comma separated (default %(default)s)")
    sampling.add_argument("--samples", type=int, default=50, help="samples a cell and corner (default %(default)s)")
    sampling.add_argument("--seed", type=int, default=1, help="base seed; sample k sends setseed SEED+k "
                          "(default %(default)s)")
    sampling.add_argument("--out", default=str(LIB_CI),
                          help="library folder whose records are sampled (default %(default)s)")
    sweeps = commands.add_parser("devices", help="device sweeps, look-up tables and their report")
    sweeps.add_argument("--devices", default="nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_lvt,pfet_01v8_hvt")
    sweeps.add_argument("--kit", default=kit.KIT)
    sweeps.add_argument("--out", default="build/lut", help="table folder (default %(default)s)")
    commands.add_parser("fit", help="alpha-power fits of the look-up tables, with their hold-out residuals")
    commands.add_parser("gamma", help="fitted gamma against two constant-current threshold runs")
    commands.add_parser("bodyhand", help="body currents of clkinv_8 at coldstart against a hand sum of its "
                        "junction currents")
    commands.add_parser("inverter", help="the fitted closed forms against the test inverter in ngspice")
    commands.add_parser("playback", help="the fitted law and the look-up table played back in the test inverter")
    commands.add_parser("sigmas", help="vth sigma of every device of the six cells at each corner, "
                        "from seeded instances")
    commands.add_parser("paper", help="the closed forms at the paper's parameter set (reports/paper.md)")
    listing = commands.add_parser("pending", help="print the pending list; fail on a gate row")
    listing.add_argument("--covers", help="only tell whether a row lists this key")
    return parser


# commands that hand their other arguments on to a parser of their own
PASSED_ON = ("extract", "screen", "unseen", "between", "paths", "mapping", "arcs", "readback", "limits",
             "energy", "capacitance", "lvf", "handcheck", "seedrerun", "bodycurrent", "kit")

# commands that write under build/ hold its lock
LOCKED = ("extract", "screen", "characterise", "liberty", "build", "unseen", "between", "paths", "mapping",
          "energy", "capacitance", "lvf", "checks", "devices", "fit", "gamma", "inverter", "playback", "sigmas",
          "montecarlo", "handcheck", "seedrerun", "bodycurrent", "bodyhand", "kit")


def names(args):
    """Cells, corners and the library folder of a building command, checked before any work."""
    cells = _cells(args.cells)
    corner_names = _corners(args.corners)
    library_cells(cells, args.out)
    return cells, corner_names


def parse(argv):
    """The command and the arguments it hands on; any other argument is an error."""
    args, rest = parser().parse_known_args(argv)
    if rest and args.command not in PASSED_ON:
        raise options.OptionError(f"{args.command}: unrecognized arguments: {' '.join(rest)} "
                                  f"(see `python -m warmvt {args.command} --help`)")
    return args, rest


def main(argv=None):
    args, rest = parse(argv)
    if args.command in ("characterise", "liberty", "build", "montecarlo"):
        cells, corner_names = names(args)
    if args.command == "extract":
        from warmvt.cells import extract
        return extract.main(rest)
    if args.command == "screen":
        from warmvt.cells import screen
        return screen.main(rest)
    if args.command == "characterise":
        return characterise(cells, corner_names, args.out)
    if args.command == "liberty":
        return liberty(cells, corner_names, args.out)
    if args.command == "build":
        return build(cells, corner_names, args.out)
    if args.command in ("unseen", "between", "paths", "mapping", "arcs", "readback", "limits", "energy",
                        "capacitance", "lvf",
                        "handcheck", "seedrerun", "bodycurrent"):
        import importlib
        return importlib.import_module(f"warmvt.checks.{args.command}").main(rest)
    if args.command == "checks":
        return run_checks()
    if args.command == "kit":
        from warmvt.report import kit as kit_report
        return kit_report.main(rest)
    if args.command == "devices":
        return devices(args)
    if args.command == "fit":
        return fit()
    if args.command == "gamma":
        from warmvt.device import gamma
        return gamma.main()
    if args.command == "bodyhand":
        from warmvt.checks import bodyhand
        return bodyhand.main()
    if args.command in ("inverter", "playback"):
        import importlib
        return importlib.import_module(f"warmvt.delay.{args.command}").main()
    if args.command == "montecarlo":
        return montecarlo(cells, corner_names, args)
    if args.command == "sigmas":
        from warmvt.device import mismatch
        return mismatch.main()
    if args.command == "paper":
        from warmvt.delay import paper
        paper.write()
        print(f"warmvt paper: wrote {paper.REPORT}", file=sys.stderr)
        return 0
    if args.command == "pending":
        if args.covers:
            row = pending.covers(args.covers)
            print(f"{args.covers}: {'listed as ' + row[0] if row else 'not listed'}")
            return 0 if row else 1
        return show_pending()
    return 2


def entry(argv=None):
    """The command line: one line and a non-zero exit for every expected failure."""
    argv = sys.argv[1:] if argv is None else argv
    signal.signal(signal.SIGTERM, runner.terminate)
    try:
        args, _ = parse(argv)
        if args.command in ("characterise", "liberty", "build", "montecarlo"):
            names(args)
        if pending.PENDING.is_file():
            pending.rows()
        if args.command in LOCKED:
            runner.workers()
            with lock.held():
                return main(argv)
        return main(argv)
    except runner.Terminated:
        print("warmvt: terminated; finished sessions stay in build/cache", file=sys.stderr)
        return 128 + signal.SIGTERM
    except KeyboardInterrupt:
        print("warmvt: interrupted; finished sessions stay in build/cache", file=sys.stderr)
        return 130
    except _expected() as error:
        print(f"warmvt: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
