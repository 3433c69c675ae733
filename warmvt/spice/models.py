"""Model include for one session"""

import hashlib
from pathlib import Path

from warmvt import kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
)


def include_text(process, mismatch=False):
    """The corner's switches and the kit's FET model files, included by path."""
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {PROCESSES}")
    root = kit.combined()
    lines = [
        f"* warmvt model include: {process}, mismatch {'on' if mismatch else 'off'}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in FILES:
        path = root / name.format(process=process)
        if not path.is_file():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def full_library_text(process, mismatch=False):
    """The whole combined library, for comparison only."""
    section = f"{process}_mm" if mismatch else process
    return f".lib {kit.combined() / 'sky130.lib.spice'} {section}\n"


def write_include(folder, process, mismatch=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"models_{process}{'_mm' if mismatch else ''}.spice"
    text = include_text(process, mismatch)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def included_hashes(process):
    """SHA-256 of each included kit file, for cache keys."""
    root = kit.combined()
    result = {}
    for name in FILES:
        path = root / name.format(process=process)
        result[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return result
