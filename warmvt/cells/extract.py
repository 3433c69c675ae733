"""Cell extraction"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from warmvt import kit
from warmvt.cells import function

SCRIPT = Path(__file__).resolve().parents[2] / "tcl" / "extract.tcl"
FOLDER = Path("build/extracted")
SCRATCH = Path("build/magic")
CELLS = tuple(function.CELLS)
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
VALUE = re.compile(r"^([0-9.eE+-]+)([apfn])?$")
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class ExtractError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    transistors: dict
    capacitors: int
    capacitance: float     # sum of the extracted capacitors in fF


def magic_command():
    path = shutil.which("magic")
    if not path:
        raise ExtractError("magic is not on PATH")
    return [path, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(SCRIPT)]


def run_magic(cell, folder=FOLDER, scratch=SCRATCH):
    """Run tcl/extract.tcl for one cell in its own scratch folder."""
    folder = Path(folder).resolve()
    work = Path(scratch).resolve() / kit.short_name(cell)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{kit.full_name(cell)}.spice"
    output.unlink(missing_ok=True)

    # Close stdin so that Magic exits rather than waiting for commands.
    env = dict(os.environ, WARMVT_CELL=kit.full_name(cell), WARMVT_EXTRACTED=str(folder))
    done = subprocess.run(magic_command(), cwd=work, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "magic.log").write_text(log)
    if done.returncode != 0:
        tail = " | ".join(line for line in log.splitlines()[-5:] if line.strip())
        raise ExtractError(f"{cell}: magic exited with {done.returncode}: {tail}")
    if "Creating new cell" in log or "couldn't be read" in log:
        raise ExtractError(f"{cell}: magic did not read the layout (see {work / 'magic.log'})")
    if not output.is_file():
        raise ExtractError(f"{cell}: magic wrote no {output}")
    return output


def _lines(path):
    """Logical lines with continuations joined and comments dropped."""
    result = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise ExtractError(f"{path}: continuation before any statement")
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return result


def _farads(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALE[found.group(2)]


def check_netlist(path, cell):
    """Check an extracted netlist against the kit and return its summary."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such netlist")
    name = kit.full_name(cell)

    # Find exactly one subcircuit for the cell
    lines = _lines(path)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ExtractError(f"{path}: {len(heads)} .subckt lines, expected one")
    words = heads[0].split()
    if len(words) < 2 or words[1] != name:
        raise ExtractError(f"{path}: subcircuit {words[1:2]} is not {name}")
    if lines[-1].lower() != ".ends":
        raise ExtractError(f"{path}: no .ends at the end")

    # Compare ports with the kit
    ports = tuple(words[2:])
    expected = tuple(kit.ports(cell))
    if ports != expected:
        raise ExtractError(f"{path}: ports {' '.join(ports)} differ from the kit's "
                           f"{' '.join(expected)}")

    # Sort the devices
    transistors = {}
    capacitors = 0
    total = 0.0
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5 or not FET.fullmatch(nets[-1]):
                raise ExtractError(f"{path}: {words[0]} is not a sky130_fd_pr FET: {line}")
            transistors[nets[-1]] = transistors.get(nets[-1], 0) + 1
        elif kind == "C":
            try:
                value = _farads(words[3]) if len(words) == 4 else None
            except ValueError:
                value = None
            # Magic prints coupling below its precision (sub-aF) as a bare 0.
            if value is None or value < 0:
                raise ExtractError(f"{path}: unreadable capacitor: {line}")
            capacitors += 1
            total += value
        else:
            raise ExtractError(f"{path}: unexpected line: {line}")

    # Require transistors and capacitors
    if not transistors:
        raise ExtractError(f"{path}: no transistors")
    if not capacitors or total <= 0:
        raise ExtractError(f"{path}: no capacitors")
    return Netlist(kit.short_name(cell), ports, transistors, capacitors, total * 1e15)


def extract(cells=CELLS, folder=FOLDER, scratch=SCRATCH, progress=None):
    """Extract each cell and check its netlist; raise on the first failure."""
    result = {}
    for cell in cells:
        kit.mag(cell)
        started = time.time()
        path = run_magic(cell, folder, scratch)
        netlist = check_netlist(path, cell)
        result[netlist.cell] = netlist
        if progress:
            progress(netlist, path, time.time() - started)
    return result


def _report(netlist, path, seconds):
    devices = ", ".join(f"{count} {model.split('__')[-1]}"
                        for model, count in sorted(netlist.transistors.items()))
    print(f"  {netlist.cell:9s} {devices}, {netlist.capacitors} C "
          f"({netlist.capacitance:.2f} fF), {seconds:.1f} s -> {path}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="warmvt extract",
                                     description="Extract the cells from the kit's layout with Magic.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells (default all six)")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        print(f"extracting {len(args.cells)} cells into {args.folder}", flush=True)
        extract(args.cells, args.folder, progress=_report)
    except (ExtractError, kit.KitError) as error:
        print(f"extract failed: {error}", file=sys.stderr)
        return 1
    print("extract passed", flush=True)
    return 0
