"""Deck templates"""

import math
import string
from pathlib import Path

from warmvt import kit
from warmvt.spice import models

TEMPLATES = Path(__file__).parent / "decks"
EXTRACTED = Path("build/extracted")

# gmin well under the cold corners' leakage, which is aA to fA per device
OPTIONS = "gmin=1e-15"


class DeckError(ValueError):
    pass


def netlist(cell, folder=None):
    path = Path(folder or EXTRACTED) / f"{kit.full_name(cell)}.spice"
    if not path.is_file():
        raise DeckError(f"{path}: no extracted netlist (run `python -m warmvt extract`)")
    return path.resolve()


def render(template, **values):
    path = TEMPLATES / f"{template}.sp"
    text = path.read_text()
    try:
        return string.Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise DeckError(f"{path.name}: {error!r}") from error


def supplies(corner):
    """Supply and body sources of a corner, VPB = vdd - fbbp and VNB = fbbn."""
    return "\n".join([
        f"vvpwr vpwr 0 {corner.vdd:.9g}",
        "vvgnd vgnd 0 0",
        f"vvpb vpb 0 {corner.vpb:.9g}",
        f"vvnb vnb 0 {corner.vnb:.9g}",
    ])


def instance(cell, name="xdut", nets=None):
    """Subcircuit call in the kit's port order; nets maps ports to nets."""
    nets = nets or {}
    ports = kit.ports(cell)
    return f"{name} " + " ".join(nets.get(port, port.lower()) for port in ports) + f" {kit.full_name(cell)}"


def header(folder, corner, mismatch=False):
    """Model include and options shared by every deck of a session."""
    include = models.write_include(folder, corner.process, mismatch)
    return "\n".join([
        f".include {include.resolve()}",
        f".option {OPTIONS}",
        f".temp {corner.temp:.9g}",
    ])


def stop_time(window, tmax):
    """A tstop of a whole number of tmax steps plus a half, and that number.

    ngspice 45 aborts with "Timestep too small" when tstop is an exact multiple of tmax.
    """
    count = math.ceil(window / tmax)
    return (count + 0.5) * tmax, count
