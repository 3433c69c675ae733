"""Use-case corners"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from warmvt import files

LIMITS = Path("signoff/warmvt.limits.toml")

# the kit ships characterised libraries from -40 C to 100 C
MODEL_TEMP_RANGE = (-40.0, 100.0)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    fbbp: float
    fbbn: float
    vdd_nominal: float
    unlike_kit: str = ""
    params: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def vpb(self):
        return round(self.vdd - self.fbbp, 9)

    @property
    def vnb(self):
        return self.fbbn

    @property
    def extrapolated(self):
        low, high = MODEL_TEMP_RANGE
        return not low <= self.temp <= high

    @property
    def forward_bias(self):
        return self.fbbp > 0 or self.fbbn > 0


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such file")
    try:
        spec = tomllib.loads(files.read_text(path, CornerError))
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    if spec.get("kit") != "sky130hd":
        raise CornerError(f"{path}: kit {spec.get('kit')!r} is not sky130hd")
    rows = spec.get("corner")
    if not rows:
        raise CornerError(f"{path}: no [[corner]] entries")
    corners = []
    for row in rows:
        try:
            params = dict(row["params"])
            corners.append(Corner(
                name=row["name"], process=row["process"], vdd=float(row["vdd"]),
                temp=float(row["temp"]), fbbp=float(params["fbbp"]),
                fbbn=float(params["fbbn"]), vdd_nominal=float(params["vdd_nominal"]),
                unlike_kit=row.get("unlike_kit", ""), params=params))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {row.get('name', '?')}: {error!r}") from error
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: repeated corner names")
    return corners


def label(name, path=LIMITS):
    """A corner's name as reports show it, marked where it lies beyond the models' temperature range."""
    return f"{name} (extrapolation)" if by_name(name, path).extrapolated else name


def by_name(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r} in {path}")
