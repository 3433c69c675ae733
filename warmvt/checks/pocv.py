"""Statistical arrival through a chain in OpenSTA"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from warmvt.checks import paths
from warmvt.liberty import ocv, read

SCRIPT = Path(__file__).resolve().parents[2] / "tcl" / "pocv.tcl"
MODES = (ocv.MODES[ocv.SIGMA], ocv.MODES[ocv.MOMENTS])
PATH_DELAYS = ("max", "min")

# tables each mode reads, as (measure, sigma_type)
MEASURES = {"normal": (("ocv_sigma", "early"), ("ocv_sigma", "late")),
            "skew_normal": (("ocv_mean_shift", None), ("ocv_std_dev", None), ("ocv_skewness", None))}
SPREADS = {"normal": "sigma", "skew_normal": "std_dev"}

SETTINGS = re.compile(r"warmvt pocv (\S+) (\S+)")
ARRIVAL = re.compile(r"warmvt arrival (max|min) (rise|fall) (\S+)")
SPREAD = re.compile(r"warmvt spread (max|min) (rise|fall) ([0-9]+) (\S+)")


class PocvError(paths.PathError):
    pass


@dataclass(frozen=True)
class Timed:
    """OpenSTA's statistical timing of a chain, in seconds."""
    mode: str
    quantile: float
    arrivals: dict             # (path delay, output edge) -> arrival
    spreads: dict              # (path delay, output edge) -> each stage's sigma or std_dev


def check_settings(mode, quantile):
    if mode not in MODES:
        raise PocvError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    if isinstance(quantile, bool) or not isinstance(quantile, (int, float)) \
            or not math.isfinite(quantile) or quantile <= 0:
        raise PocvError(f"quantile {quantile!r} is not a positive number")
    return float(quantile)


def require_tables(library, chain_stages, mode):
    """Refuse a chain whose library lacks, for any stage, a table the mode reads."""
    for index, stage in enumerate(chain_stages, 1):
        group = paths.timing(library, stage)
        where = f"{library.source}: stage {index} ({stage.cell}) {stage.pin} to {stage.output}"

        # Normal mode reads ocv_std_dev in place of early and late sigma where both are given,
        # so a moments library is refused here.
        if mode == "normal" and any(kind.startswith("ocv_std_dev_") for kind, _ in group.ocv):
            raise PocvError(f"{where} holds ocv_std_dev, which replaces early and late sigma in normal mode")

        # require every table the mode reads
        for table in read.TIMING_TABLES:
            for measure, sigma_type in MEASURES[mode]:
                if (f"{measure}_{table}", sigma_type) not in group.ocv:
                    named = f"{measure}_{table}" + (f" {sigma_type}" if sigma_type else "")
                    raise PocvError(f"{where} has no {named}, so OpenSTA's {mode} mode would time it "
                                    "with zero spread")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PocvError(f"OpenSTA {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PocvError(f"OpenSTA {what} {text!r} is not finite")
    return value


def parse(text, chain_stages, mode, quantile):
    """pocv.tcl's output as a Timed; any other line, a missing figure or a stage without spread fails."""
    quantile = check_settings(mode, quantile)
    settings = None
    arrivals = {}
    spreads = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if done:
            raise PocvError(f"OpenSTA printed after its last line: {line!r}")
        if line == "warmvt done":
            done = True
            continue

        # take the settings first
        found = SETTINGS.fullmatch(line)
        if found:
            if settings is not None or arrivals or spreads:
                raise PocvError(f"OpenSTA gave its settings out of place: {line!r}")
            settings = found.group(1), number(found.group(2), "quantile")
            continue
        if settings is None:
            raise PocvError(f"OpenSTA printed before its settings: {line!r}")

        # collect arrivals and spreads
        found = ARRIVAL.fullmatch(line)
        if found:
            key = found.group(1), found.group(2)
            if key in arrivals:
                raise PocvError(f"OpenSTA gave two {' '.join(key)} arrivals")
            arrivals[key] = number(found.group(3), f"{' '.join(key)} arrival")
            continue
        found = SPREAD.fullmatch(line)
        if found:
            key, stage = (found.group(1), found.group(2)), int(found.group(3))
            if stage in spreads.setdefault(key, {}):
                raise PocvError(f"OpenSTA gave two {' '.join(key)} spreads for stage {stage}")
            spreads[key][stage] = number(found.group(4), f"{' '.join(key)} spread of stage {stage}")
            continue
        raise PocvError(f"OpenSTA printed an unexpected line: {line!r}")

    # judge completeness
    if not done:
        raise PocvError("OpenSTA stopped before its last line")
    if settings is None:
        raise PocvError("OpenSTA gave no settings line")
    if settings[0] != mode or not math.isclose(settings[1], quantile, rel_tol=1e-12):
        raise PocvError(f"OpenSTA ran in {settings[0]} mode at quantile {settings[1]:g}, "
                        f"not {mode} at {quantile:g}")
    keys = [(path_delay, edge) for path_delay in PATH_DELAYS for edge in paths.EDGES]
    missing = [" ".join(key) for key in keys if key not in arrivals]
    if missing:
        raise PocvError(f"OpenSTA gave no arrival for {', '.join(missing)}")

    # require a spread at every stage
    # OpenSTA times a stage through an arc without ocv tables with zero spread and no
    # warning, for instance through a `when` group whose state the side pins hold.
    stages = range(1, len(chain_stages) + 1)
    for key in keys:
        found = spreads.get(key, {})
        if sorted(found) != list(stages):
            raise PocvError(f"OpenSTA gave {' '.join(key)} spreads for stages {sorted(found)} of a "
                            f"{len(chain_stages)}-stage chain")
        for stage in stages:
            if not found[stage] > 0:
                raise PocvError(f"stage {stage} ({chain_stages[stage - 1].cell}) has {SPREADS[mode]} "
                                f"{found[stage]:g} s on the {' '.join(key)} path, so OpenSTA timed it "
                                "through an arc without ocv tables")
    return Timed(mode, quantile, {key: arrivals[key] for key in keys},
                 {key: tuple(spreads[key][stage] for stage in stages) for key in keys})


def sta_timing(liberty, chain_stages, mode, transition_ns, load_pf, folder, quantile=ocv.QUANTILE):
    """OpenSTA's max and min arrival per output edge of the chain in one statistical mode."""
    quantile = check_settings(mode, quantile)
    liberty = Path(liberty)
    if not liberty.is_file():
        raise PocvError(f"{liberty}: no such Liberty file")
    require_tables(read.read(liberty), chain_stages, mode)
    text = paths.run_sta(SCRIPT, liberty, chain_stages, transition_ns, load_pf, folder,
                         settings={"WARMVT_POCV_MODE": mode, "WARMVT_POCV_QUANTILE": repr(quantile)},
                         log="pocv.log")
    return parse(text, chain_stages, mode, quantile)
