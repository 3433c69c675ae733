"""Cell extraction"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from warmvt import files, kit, options
from warmvt.cells import function

SCRIPT = Path(__file__).resolve().parents[2] / "tcl" / "extract.tcl"
FOLDER = Path("build/extracted")
SCRATCH = Path("build/magic")
CELLS = tuple(function.CELLS)
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
VALUE = re.compile(r"^([0-9.eE+-]+)([apfn])?$")
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
BANNER = re.compile(r"^Magic (\S+ revision \S+)", re.MULTILINE)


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
    """Run tcl/extract.tcl for one cell and install its sorted netlist in folder."""
    name = kit.full_name(cell)
    work = Path(scratch).resolve() / kit.short_name(cell)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    raw = work / f"{name}.spice"
    output = Path(folder).resolve() / f"{name}.spice"

    # Extract into the scratch folder
    # Magic writes its own netlist there, so a failed or interrupted run never
    # touches the netlist that folder already holds. Closing stdin makes Magic
    # exit rather than wait for commands.
    env = dict(os.environ, WARMVT_CELL=name, WARMVT_EXTRACTED=str(work))
    done = subprocess.run(magic_command(), cwd=work, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "magic.log").write_text(log)
    check_log(log, cell, done.returncode, work / "magic.log")
    if not raw.is_file():
        raise ExtractError(f"{cell}: magic wrote no {raw}")

    # Sort the netlist and install it
    text = normalise(raw, cell, BANNER.search(log).group(1))
    install(text, output, lambda partial: _same(raw, partial, cell))
    return output


def check_log(log, cell, returncode, path):
    """Fail unless Magic read the layout and ran the script to its end."""
    tail = " | ".join(line for line in log.splitlines()[-5:] if line.strip())
    if returncode != 0:
        raise ExtractError(f"{cell}: magic exited with {returncode}: {tail}")
    if "Creating new cell" in log or "couldn't be read" in log:
        raise ExtractError(f"{cell}: magic did not read the layout (see {path})")

    # Magic exits with 0 after an uncaught Tcl error, so the script's last line
    # is required as well.
    if f"extract.tcl: {kit.full_name(cell)}: ports " not in log:
        errors = [line for line in log.splitlines() if line.startswith("Error")]
        raise ExtractError(f"{cell}: {SCRIPT.name} stopped early: {(errors or [tail])[0]} "
                           f"(see {path})")
    if not BANNER.search(log):
        raise ExtractError(f"{path}: no Magic version line")


def normalise(path, cell, version):
    """Netlist text in one fixed order, whatever order Magic wrote it in."""
    check_netlist(path, cell)
    lines = logical_lines(path)
    head = " ".join(lines[0].split())
    transistors = []
    capacitors = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].upper() == "X":
            transistors.append(words[1:])
        else:
            nodes = sorted(words[1:3])
            capacitors.append((*nodes, _farads(words[3]), words[3]))

    # Renumber after sorting
    # Magic numbers capacitors in the order it happens to write them, so their
    # names are dropped and given again from the sorted order.
    transistors.sort()
    capacitors.sort()
    body = [f"X{index} " + " ".join(words) for index, words in enumerate(transistors)]
    body += [f"C{index} {first} {second} {text}"
             for index, (first, second, _, text) in enumerate(capacitors)]
    title = (f"* {kit.full_name(cell)} from the kit's layout, extracted by Magic {version} "
             f"({SCRIPT.parent.name}/{SCRIPT.name}) and sorted by warmvt extract")
    return "\n".join([title, head, *body, ".ends"]) + "\n"


def install(text, output, check):
    """Write text beside output, check it, then rename it over output."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(f".{output.name}.{os.getpid()}.partial")
    try:
        with open(partial, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        check(partial)

        # Keep an identical netlist as it is
        if output.is_file() and output.read_bytes() == partial.read_bytes():
            partial.unlink()
        else:
            os.replace(partial, output)
    finally:
        partial.unlink(missing_ok=True)
    return output


def _same(raw, partial, cell):
    before = check_netlist(raw, cell)
    after = check_netlist(partial, cell)
    if before != after:
        raise ExtractError(f"{raw}: sorting changed the netlist ({before} against {after})")


def logical_lines(path):
    """Logical lines with continuations joined and comments dropped."""
    result = []
    for raw in files.read_text(path, ExtractError).splitlines():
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


def subcircuit_calls(path, cell):
    """Each transistor of a checked netlist: its name, nets, lower-case parameters and line."""
    check_netlist(path, cell)
    for line in logical_lines(path):
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        yield words[0], nets, params, line


def check_netlist(path, cell):
    """Check an extracted netlist against the kit and return its summary."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such netlist")
    name = kit.full_name(cell)

    # Find exactly one subcircuit for the cell
    lines = logical_lines(path)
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
    values = []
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
            values.append(value)
        else:
            raise ExtractError(f"{path}: unexpected line: {line}")

    # Require transistors and capacitors
    if not transistors:
        raise ExtractError(f"{path}: no transistors")
    # Sum with fsum so that any order gives the same total
    total = math.fsum(values)
    if not values or total <= 0:
        raise ExtractError(f"{path}: no capacitors")
    return Netlist(kit.short_name(cell), ports, transistors, len(values), total * 1e15)


def extract(cells=CELLS, folder=FOLDER, scratch=SCRATCH, progress=None):
    """Extract each cell and check its netlist; raise on the first failure."""
    # Check every name before the first run
    for cell in cells:
        kit.mag(cell)

    result = {}
    for cell in cells:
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
    parser = options.Parser(prog="warmvt extract",
                            description="Extract the cells from the kit's layout with Magic.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells (default all six)")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--folder", default=str(FOLDER))
    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        print(f"extracting {len(args.cells)} cells into {args.folder}", flush=True)
        extract(args.cells, args.folder, progress=_report)
    except (ExtractError, kit.KitError, OSError) as error:
        print(f"extract failed: {error}", file=sys.stderr)
        return 1
    print("extract passed", flush=True)
    return 0
