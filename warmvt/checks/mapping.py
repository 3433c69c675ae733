"""Yosys mapping onto written libraries"""

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from warmvt import options, pending, runner
from warmvt.liberty import read
from warmvt.report import provenance

LIBRARIES = Path("build/lib/ci")
DESIGN = Path(__file__).with_name("mapping.v")
TOP = "mapping_design"

# Yosys's abc hangs when TERM is unset or dumb and TMPDIR is long, so both are set.
TERMINAL = "xterm"
LONGEST_TMPDIR = 32


SCRIPT = """\
read_liberty -lib {liberty}
read_verilog {design}
synth -top {top} -flatten -noabc
{abc}
opt_clean
check -assert
write_json {mapped}
"""
ABC = "abc -liberty {liberty}"
REPORT = Path("reports/mapping.md")
LISTED = "own:mapping:ci-libraries"     # the pending row of the CI libraries' known miss

# other ways Yosys 0.69 offers to map onto a Liberty file, tried on the same design for the report
VARIANTS = (
    ABC,
    "abc -liberty {liberty} -D 10000",
    "abc -liberty {liberty} -constr {constraints}",
    "abc -liberty {liberty} -script +strash;map",
    "abc -liberty {liberty} -script +strash;dch,-f;map",
    "abc -liberty {liberty} -script +strash;&get,-n;&nf;&put",
    "abc -liberty {liberty} -script +strash;amap",
    "abc -fast -liberty {liberty}",
    "abc_new -liberty {liberty}",
    "abc9 -liberty {liberty}",
)
CONSTRAINTS = "set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 10.0\n"


class MappingError(RuntimeError):
    pass


def warnings(log):
    """Lines of a Yosys log that warn."""
    found = []
    for line in log.splitlines():
        text = line.strip()
        if "warning" in text.lower():
            found.append(text)
    return found


def used_cells(mapped, top, library_cells):
    """Cell types in the mapped top module; every one must be a library cell."""
    try:
        modules = json.loads(mapped)["modules"]
        cells = modules[top]["cells"]
        types = [cell["type"] for cell in cells.values()]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"mapped netlist is garbled: {error!r}") from None
    foreign = sorted({kind for kind in types if kind not in library_cells})
    if foreign:
        raise MappingError(f"mapped netlist holds cells outside the library: {foreign}")
    if not types:
        raise MappingError("mapped netlist uses no cell of the library")
    return types


def short_folder():
    folder = Path(tempfile.mkdtemp(prefix="wv"))
    if len(str(folder)) > LONGEST_TMPDIR:
        shutil.rmtree(folder)
        raise MappingError(f"temporary folder {folder} is longer than {LONGEST_TMPDIR} characters, "
                           "which can hang abc; set TMPDIR to a short folder")
    return folder


def check_library(liberty, folder, design=DESIGN, top=TOP, abc=ABC):
    """Map the design onto one library; returns the cell count per type."""
    liberty = Path(liberty)
    library = read.read(liberty)
    if not Path(design).is_file():
        raise MappingError(f"{design}: no such design")
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mapped = folder / "mapped.json"
    log = folder / "yosys.log"
    for stale in (mapped, log):
        stale.unlink(missing_ok=True)
    constraints = folder / "abc.constr"
    constraints.write_text(CONSTRAINTS)
    script = folder / "mapping.ys"
    line = abc.format(liberty=liberty.resolve(), constraints=constraints.resolve())
    script.write_text(SCRIPT.format(liberty=liberty.resolve(), design=Path(design).resolve(),
                                    top=top, mapped=mapped.resolve(), abc=line))

    # run Yosys in a short temporary folder
    scratch = short_folder()
    try:
        environment = dict(os.environ, TERM=TERMINAL, TMPDIR=str(scratch))
        done = subprocess.run(["yosys", "-q", "-l", str(log.resolve()), "-s", str(script.resolve())],
                              cwd=folder, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    # judge the log and the netlist
    text = log.read_text() if log.is_file() else ""
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise MappingError(f"yosys exited with {done.returncode}: {' | '.join(tail)}")
    if not text:
        raise MappingError("yosys wrote no log")
    found = warnings(text + "\n" + done.stdout + "\n" + done.stderr)
    if found:
        raise MappingError(f"yosys warned: {' | '.join(found[:5])}")
    if not mapped.is_file():
        raise MappingError("yosys wrote no mapped netlist")
    types = used_cells(mapped.read_text(), top, set(library.cells))
    return {kind: types.count(kind) for kind in sorted(set(types))}


def variant_name(abc):
    return abc.replace(" {liberty}", "").replace(" {constraints}", " FILE")


def try_variants(liberty, folder):
    """Outcome of each abc variant on one library, in the order of VARIANTS."""
    outcomes = []
    cells = set(read.read(liberty).cells)
    for number, abc in enumerate(VARIANTS, 1):
        place = Path(folder) / f"variant{number}"
        try:
            counts = check_library(liberty, place, abc=abc)
            outcome = "maps with no warning to " + summary(counts)
        except (MappingError, read.LibertyError, OSError) as error:
            outcome = str(error)

            # keep Yosys's own error line, and tell whether a warned run mapped all the same
            if outcome.startswith("yosys exited"):
                errors = [part[part.index("ERROR"):] for part in outcome.split(" | ") if "ERROR" in part]
                outcome = "Yosys stops: " + " / ".join(errors) if errors else outcome
            elif outcome.startswith("yosys warned") and (place / "mapped.json").is_file():
                try:
                    types = used_cells((place / "mapped.json").read_text(), TOP, cells)
                    counts = {kind: types.count(kind) for kind in sorted(set(types))}
                    outcome += "; the netlist maps to " + summary(counts)
                except MappingError as netlist_error:
                    outcome += f"; {netlist_error}"
        outcomes.append(outcome.replace(str(Path(liberty).resolve()), Path(liberty).name).replace("|", "/"))
    return outcomes


def summary(counts):
    return ", ".join(f"{count} {kind}" for kind, count in counts.items())


def report(libraries, results, variants):
    """The report: each library's result, then each variant's outcomes over the libraries."""
    lines = ["", "# Yosys mapping", "",
             f"The design {DESIGN.name} (three inverters and an inverted clock with two loads) is mapped "
             f"by Yosys onto each library under {LIBRARIES} with `{variant_name(ABC)}` after "
             "`synth -flatten -noabc`. A library passes when Yosys writes no warning and every cell of "
             "the mapped netlist is one of the library's.", "",
             "| library | result |", "|---|---|"]
    lines += [f"| {Path(liberty).name} | {result} |" for liberty, result in zip(libraries, results)]
    lines += ["", "## Other abc variants", "",
              "Each variant replaces the abc line of the same script and is judged by the same rule. "
              "The constraint file names buf_1 as the driving cell and a load of 10 fF. An outcome "
              "shared by every library is given once.", "",
              "| variant | outcome |", "|---|---|"]
    clean = []
    for position, abc in enumerate(VARIANTS):
        found = {}
        for liberty, outcomes in variants.items():
            found.setdefault(outcomes[position], []).append(Path(liberty).stem)
        if len(found) == 1:
            shown = next(iter(found))
        else:
            shown = "; ".join(f"{', '.join(names)}: {outcome}" for outcome, names in found.items())
        lines.append(f"| `{variant_name(abc)}` | {shown} |")
        if found and all(outcome.startswith("maps with no warning") for outcome in found):
            clean.append(f"`{variant_name(abc)}`")
    lines += ["", "These variants map every library with no warning: " + ", ".join(clean) + "." if clean
              else "No variant maps every library with no warning.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = options.Parser(prog="warmvt mapping",
                            description="Map a small design onto each written library with Yosys.")
    parser.add_argument("libraries", nargs="*", type=Path,
                        help=f"Liberty files (default {LIBRARIES}/*.lib)")
    parser.add_argument("--report", type=Path, help="write this report, with the other abc variants")
    arguments = parser.parse_args(argv)
    if not arguments.libraries and arguments.report is None:
        arguments.report = REPORT
    libraries = arguments.libraries or pending.libraries(LIBRARIES)
    if not libraries:
        print(f"mapping: FAILED, no library in {LIBRARIES}", file=sys.stderr)
        return 1

    # read every library before the first Yosys run
    for liberty in libraries:
        try:
            read.read(liberty)
        except read.LibertyError as error:
            print(f"mapping: FAILED, {str(error).splitlines()[0]}; nothing is mapped", file=sys.stderr)
            return 1

    # map onto each library in turn
    failed = 0
    results, variants = [], {}
    for index, liberty in enumerate(libraries, 1):
        folder = runner.RUNS / "mapping" / liberty.stem
        try:
            counts = check_library(liberty, folder)
        except (MappingError, read.LibertyError, OSError) as error:
            failed += 1
            results.append(f"FAIL: {str(error).replace('|', '/')}")
            print(f"mapping: {index}/{len(libraries)} {liberty} FAILED: {error}", flush=True)
        else:
            results.append(f"maps to {summary(counts)}")
            print(f"mapping: {index}/{len(libraries)} {liberty} maps to {summary(counts)}", flush=True)

        # try the other variants, which do not count towards the result
        if arguments.report is not None:
            variants[liberty] = try_variants(liberty, folder / "variants")
            for abc, outcome in zip(VARIANTS, variants[liberty]):
                print(f"mapping:   {liberty.name} `{variant_name(abc)}`: {outcome}", flush=True)
    if arguments.report is not None:
        # the CI libraries' listed miss is what the committed report shows
        passed = not failed or not arguments.libraries and pending.covers(LISTED)
        target = provenance.destination(arguments.report, passed)
        provenance.write(target, "python -m warmvt mapping", report(libraries, results, variants))
        print(f"mapping: wrote {target}" + ("" if target == arguments.report else
                                            f", since the check failed; {arguments.report} is kept as it was"))

    if failed:
        print(f"mapping: FAILED, {failed} of {len(libraries)} libraries")
        return 1
    print(f"mapping: passed, {len(libraries)} libraries")
    return 0
