"""Yosys mapping onto written libraries"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from warmvt import pending, runner
from warmvt.liberty import read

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
abc -liberty {liberty}
opt_clean
check -assert
write_json {mapped}
"""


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


def check_library(liberty, folder, design=DESIGN, top=TOP):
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
    script = folder / "mapping.ys"
    script.write_text(SCRIPT.format(liberty=liberty.resolve(), design=Path(design).resolve(),
                                    top=top, mapped=mapped.resolve()))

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="warmvt mapping",
                                     description="Map a small design onto each written library with Yosys.")
    parser.add_argument("libraries", nargs="*", type=Path,
                        help=f"Liberty files (default {LIBRARIES}/*.lib)")
    arguments = parser.parse_args(argv)
    libraries = arguments.libraries or pending.libraries(LIBRARIES)
    if not libraries:
        print(f"mapping: FAILED, no library in {LIBRARIES}", file=sys.stderr)
        return 1

    # map onto each library in turn
    failed = 0
    for index, liberty in enumerate(libraries, 1):
        folder = runner.RUNS / "mapping" / liberty.stem
        try:
            counts = check_library(liberty, folder)
        except (MappingError, read.LibertyError, OSError) as error:
            failed += 1
            print(f"mapping: {index}/{len(libraries)} {liberty} FAILED: {error}", flush=True)
            continue
        summary = ", ".join(f"{count} {kind}" for kind, count in counts.items())
        print(f"mapping: {index}/{len(libraries)} {liberty} maps to {summary}", flush=True)

    if failed:
        print(f"mapping: FAILED, {failed} of {len(libraries)} libraries")
        return 1
    print(f"mapping: passed, {len(libraries)} libraries")
    return 0
