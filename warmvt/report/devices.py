"""Device sweep report"""

from pathlib import Path

from warmvt.device import lut, sweep
from warmvt.report import provenance

REPORT = Path("reports/devices.md")
SAMPLE = Path("reports/lut_sample.csv")
COMMAND = "python -m warmvt devices"


def _row(name, cells):
    return f"| {name} | " + " | ".join(cells) + " |"


def body(tables):
    """tables maps (device, temperature) to a look-up table."""
    devices = sorted({device for device, _ in tables}, key=list(sweep.DEVICES).index)
    temps = sorted({temp for _, temp in tables})
    first = tables[devices[0], temps[0]]
    head = "| device | " + " | ".join(f"{temp:g} C" for temp in temps) + " |"
    rule = "|---|" + "---:|" * len(temps)
    lines = [
        "# Device sweeps",
        "",
        f"Each device was swept in ngspice at process {first.process} with the kit's models loaded "
        "once per device. Every temperature and drain voltage of a device is one dc sweep of the "
        "gate and body voltages in that session. The look-up tables under build/lut hold the "
        "drain current, gm and gds at every point. A pfet is given with its voltages referenced "
        "to the source and their signs turned, so forward body bias is a positive vbs for both "
        "types. The current is the drain terminal's, so at vgs 0 it includes the drain junction, "
        "to which the sweep gives no area (ad = as = 0).",
        "",
        "| device | W (um) | L (um) |",
        "|---|---:|---:|",
    ]
    lines += [f"| {device} | {tables[device, temps[0]].w:g} | {tables[device, temps[0]].l:g} |"
              for device in devices]
    lines += [
        "",
        "The kit has no nfet_01v8_hvt model, so no such device is swept. pfet_01v8_lvt is binned "
        "from L 0.35 um, so it is swept at that length.",
        "",
        "| axis | points |",
        "|---|---|",
        f"| vgs | {first.vgs[0]:g} to {first.vgs[-1]:g} V, {len(first.vgs)} points |",
        f"| vds | {', '.join(f'{value:g}' for value in first.vds)} V |",
        f"| vbs | {first.vbs[0]:g} to {first.vbs[-1]:g} V, {len(first.vbs)} points |",
        f"| temperature | {', '.join(f'{temp:g}' for temp in temps)} C |",
        "",
        "## Constant-current threshold",
        "",
        "The gate voltage (mV) at which the drain current reaches 100 nA times W/L, at vds 0.05 V "
        "and vbs 0, interpolated on a log scale between grid points.",
        "",
        head,
        rule,
    ]
    lines += [_row(device, [f"{1000 * lut.threshold(tables[device, temp]):.0f}" for temp in temps])
              for device in devices]
    lines += ["", "## On and off current", "",
              "Drain current (uA) at vgs = vds = 1.8 V and vbs 0.", "", head, rule]
    lines += [_row(device, [f"{1e6 * tables[device, temp].at(1.8, 1.8, 0.0):.1f}" for temp in temps])
              for device in devices]
    lines += ["", "Drain current (pA) at vgs 0, vds 1.8 V and vbs 0.", "", head, rule]
    lines += [_row(device, [f"{1e12 * tables[device, temp].at(0.0, 1.8, 0.0):.3g}" for temp in temps])
              for device in devices]
    lines += ["", f"{SAMPLE.name} is a sample of the nfet_01v8 table at 25 C, every fourth gate "
              "voltage at three drain and three body voltages, in the tables' own format."]
    return "\n".join(lines)


def write(tables, report=REPORT, sample=SAMPLE):
    provenance.write(report, COMMAND, body(tables))
    lut.write(sample, lut.sample(tables["nfet_01v8", 25]), COMMAND)
