"""Body-effect hand check"""

import sys
from pathlib import Path

import numpy as np

from warmvt import runner
from warmvt.device import fit, sweep
from warmvt.report import provenance
from warmvt.spice import cache

REPORT = Path("reports/gamma.md")
COMMAND = "python -m warmvt gamma"
TEMP = 25
VDS = 0.05
BODIES = (0.0, -0.4)
PER_SQUARE = 1e-7
STEP = 0.001
TOLERANCE = 0.30


class GammaError(ValueError):
    pass


def crossing(vgs, current, target):
    """The first vgs where the current reaches target, on a log scale between samples."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    above = np.nonzero(current >= target)[0]
    if not above.size or above[0] == 0 or current[above[0] - 1] <= 0:
        raise GammaError(f"the current never crosses {target:.3g} A inside the sweep")
    upper = above[0]
    low, high = np.log(current[upper - 1]), np.log(current[upper])
    fraction = (np.log(target) - low) / (high - low)
    return float(vgs[upper - 1] + fraction * (vgs[upper] - vgs[upper - 1]))


def thresholds(name, temp=TEMP, vds=VDS, bodies=BODIES):
    """Constant-current thresholds at each body voltage, from 1 mV gate sweeps in one session."""
    device = sweep.DEVICES[name]
    sign = device.sign
    target = PER_SQUARE * device.w / device.l
    job = cache.Job(sweep.deck_text(device, runner.folder()), code=(Path(__file__),))
    found = []
    try:
        job.command(f"option temp={temp:.9g}")
        job.command(f"alter vd dc = {sign * vds:.9g}")
        for vbs in bodies:
            job.command(f"alter vb dc = {sign * vbs:.9g}")
            job.command(f"dc vg 0 {sign * 1.8:.9g} {sign * STEP:.9g}")
            figures = job.measure("threshold", {"device": name, "target": target},
                                  lambda: {"vth": crossing(sign * job.vector("v(g)"),
                                                           -sign * job.vector("i(vd)"), target)})
            found.append(figures["vth"])
            job.command("destroy all")
    finally:
        job.close()
    return found


def judge(fitted, measured, tolerance=TOLERANCE):
    """Whether a fitted gamma has the measured sign and lies within tolerance of it."""
    if measured == 0:
        return False
    return fitted * measured > 0 and abs(fitted / measured - 1) <= tolerance


def check(fits, names=tuple(sweep.DEVICES)):
    rows = []
    for name in names:
        fitted = fit.fit_at(fits, name, TEMP, "classical", True).gamma
        level, reverse = thresholds(name)
        measured = (reverse - level) / (0.0 - BODIES[1])
        rows.append((name, level, reverse, measured, fitted, judge(fitted, measured)))
        print(f"  gamma {name}: thresholds {1000 * level:.1f} and {1000 * reverse:.1f} mV, slope "
              f"{measured:.4f}, fitted {fitted:.4f}, {'pass' if rows[-1][-1] else 'FAIL'}",
              file=sys.stderr, flush=True)
    return rows


def body(rows):
    lines = [
        "# Body-effect hand check",
        "",
        f"Two constant-current threshold runs in ngspice give the body-effect slope of each device at "
        f"{TEMP} C. Each run sweeps the gate in {1000 * STEP:g} mV steps at vds {VDS:g} V and finds the gate "
        f"voltage where the drain current reaches 100 nA times W/L, once at vbs 0 and once at vbs "
        f"{BODIES[1]:g} V. The slope (Vth({BODIES[1]:g} V) - Vth(0))/{-BODIES[1]:g} V is gamma of "
        "Vth = Vth0 - gamma Vbs. It must have the sign of the gamma fitted above threshold (region "
        f"classical, alpha free, {TEMP} C) and lie within {100 * TOLERANCE:.0f} % of it.",
        "",
        "| device | Vth at vbs 0 (mV) | Vth at vbs -0.4 V (mV) | slope | fitted gamma | ratio | result |",
        "|---|---:|---:|---:|---:|---:|---|",
    ]
    for name, level, reverse, measured, fitted, passed in rows:
        lines.append(f"| {name} | {1000 * level:.1f} | {1000 * reverse:.1f} | {measured:.4f} | "
                     f"{fitted:.4f} | {fitted / measured:.3f} | {'pass' if passed else 'fail'} |")
    return "\n".join(lines)


def main(argv=None):
    fits = fit.load()
    rows = check(fits)
    failed = [row[0] for row in rows if not row[-1]]
    if failed:
        print(f"gamma hand check failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    provenance.write(REPORT, COMMAND, body(rows))
    print(f"gamma hand check passed for {len(rows)} devices", file=sys.stderr)
    return 0
