"""Kit paths and names"""

import os
import re
from pathlib import Path

KIT = "sky130hd"
LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"{path}: no sky130A kit")
    return path


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; warmvt knows {KIT} only")
    return name


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def combined():
    return pdk_root() / "libs.tech" / "combined"


def cell_library():
    return pdk_root() / "libs.ref" / LIBRARY


def liberty(corner="tt_025C_1v80"):
    return cell_library() / "lib" / f"{PREFIX}{corner}.lib"


def mag(cell):
    path = cell_library() / "mag" / f"{full_name(cell)}.mag"
    if not path.is_file():
        raise KitError(f"{path}: no layout for {cell}")
    return path


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def spice():
    return cell_library() / "spice" / f"{LIBRARY}.spice"


def ports(cell):
    """Port order of the kit's SPICE for one cell."""
    name = full_name(cell)
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.IGNORECASE)
    with open(spice()) as handle:
        for line in handle:
            found = pattern.match(line.strip())
            if found:
                return found.group(1).split()
    raise KitError(f"{name}: not in the kit's SPICE")


def area(cell):
    """Cell area in um2 from the kit's LEF SIZE statement."""
    name = full_name(cell)
    lef = cell_library() / "lef" / f"{LIBRARY}.lef"
    inside = False
    with open(lef) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", name]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:2] == ["END", name]:
                break
    raise KitError(f"{name}: no SIZE in {lef}")
