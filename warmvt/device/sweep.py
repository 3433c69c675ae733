"""Device sweeps"""

import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from warmvt import corners, kit, runner
from warmvt.spice import cache, deck, models

OUT = Path("build/lut")
PROCESS = "tt"

VGS = tuple(round(0.025 * step, 3) for step in range(73))
VDS = (0.05, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.9, 1.2, 1.28, 1.8)
VBS = tuple(round(-0.6 + 0.1 * step, 1) for step in range(11))
TEMPS = (-40, -20, 0, 25, 50, 85, 100, 125)


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    w: float
    l: float

    @property
    def sign(self):
        """Turns a pfet's terminal voltages into source-referenced magnitudes."""
        return 1.0 if self.polarity == "n" else -1.0


# the hd cells' geometry; pfet_01v8_lvt is binned from L 0.35 um only
DEVICES = {device.name: device for device in (
    Device("nfet_01v8", "n", 0.65, 0.15),
    Device("nfet_01v8_lvt", "n", 0.65, 0.15),
    Device("pfet_01v8", "p", 1.0, 0.15),
    Device("pfet_01v8_lvt", "p", 1.0, 0.35),
    Device("pfet_01v8_hvt", "p", 1.0, 0.15),
)}
ABSENT = {"nfet_01v8_hvt": "the kit has no nfet_01v8_hvt model; sky130A defines no such subcircuit"}


def check_devices(text):
    """Device names known to warmvt and defined by the kit, before any run starts."""
    names = [name.strip().removeprefix("sky130_fd_pr__") for name in text.split(",") if name.strip()]
    if not names:
        raise DeviceError("no device given")
    for name in names:
        if name in ABSENT:
            raise DeviceError(ABSENT[name])
        if name not in DEVICES:
            raise DeviceError(f"no device {name!r}: warmvt sweeps {', '.join(DEVICES)}")
    if len(set(names)) != len(names):
        raise DeviceError(f"a device is named twice in {text!r}")

    # look each subcircuit up in the kit's model file
    path = kit.combined() / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise DeviceError(f"{path}: no FET models")
    defined = set()
    with open(path, errors="replace") as models_file:
        for line in models_file:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                defined.add(words[1])
    for name in names:
        if f"sky130_fd_pr__{name}" not in defined:
            raise DeviceError(f"{path}: no subcircuit sky130_fd_pr__{name}")
    return names


def vds_axis(corner_path=corners.LIMITS):
    """The drain axis with every corner's supply on it."""
    return tuple(sorted(set(VDS) | {round(corner.vdd, 6) for corner in corners.load(corner_path)}))


def _uniform(axis):
    steps = np.diff(axis)
    if len(axis) < 2 or not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
        raise DeviceError(f"axis {axis} is not evenly spaced, so one dc sweep cannot cover it")
    return axis[0], axis[-1], steps[0]


@dataclass(frozen=True)
class Sweep:
    device: str
    vgs: tuple = VGS
    vds: tuple = VDS
    vbs: tuple = VBS
    temps: tuple = TEMPS
    process: str = PROCESS


def deck_text(device, folder, process=PROCESS):
    include = models.write_include(folder, process)
    return deck.render("device", device=device.name, w=f"{device.w:g}", l=f"{device.l:g}",
                       process=process, include=include.resolve(), options=deck.OPTIONS)


def _sweep_command(device, vgs, vbs):
    sign = device.sign
    gate = _uniform(vgs)
    body = _uniform(vbs)
    return ("dc vg {:.9g} {:.9g} {:.9g} vb {:.9g} {:.9g} {:.9g}".format(
        sign * gate[0], sign * gate[1], sign * gate[2],
        sign * body[0], sign * body[1], sign * body[2]))


def _read_plane(job, device, vgs, vbs):
    """Current, gm and gds of one dc sweep, shaped (vbs, vgs), checked against the grid."""
    sign = device.sign
    shape = (len(vbs), len(vgs))
    instance = f"@m.xm.msky130_fd_pr__{device.name}"
    current = job.vector("i(vd)")
    if current.size != shape[0] * shape[1]:
        raise DeviceError(f"{device.name}: dc sweep gave {current.size} points, not {shape[0] * shape[1]}")
    gate = sign * job.vector("v(g)").reshape(shape)
    body = sign * job.vector("v(b)").reshape(shape)
    if (not np.allclose(gate, np.broadcast_to(vgs, shape), atol=1e-9)
            or not np.allclose(body, np.broadcast_to(np.reshape(vbs, (-1, 1)), shape), atol=1e-9)):
        raise DeviceError(f"{device.name}: dc sweep points are off the grid")

    # vd's branch current flows into the nfet's drain, out of the pfet's
    return {"id": -sign * current.reshape(shape),
            "gm": job.vector(f"{instance}[gm]").reshape(shape),
            "gds": job.vector(f"{instance}[gds]").reshape(shape)}


def sweep_device(task, stop_after=None):
    """Every temperature and drain voltage of one device in one session.

    stop_after ends the session after that many dc sweeps, as an interruption would.
    """
    device = DEVICES[task.device]
    job = cache.Job(deck_text(device, runner.folder(), task.process), code=(Path(__file__),))
    tables = {}
    done = 0
    command = _sweep_command(device, task.vgs, task.vbs)
    params = {"device": device.name, "vgs": list(task.vgs), "vbs": list(task.vbs)}
    try:
        for temp in task.temps:
            planes = {name: np.empty((len(task.vds), len(task.vbs), len(task.vgs)))
                      for name in ("id", "gm", "gds")}
            job.command(f"option temp={temp:.9g}")
            for index, vds in enumerate(task.vds):
                if stop_after is not None and done >= stop_after:
                    raise KeyboardInterrupt
                job.command(f"alter vd dc = {device.sign * vds:.9g}")
                job.command(command)
                plane = job.measure("dc", params, lambda: _read_plane(job, device, task.vgs, task.vbs))
                for name, values in plane.items():
                    planes[name][index] = values
                job.command("destroy all")
                done += 1
            tables[temp] = planes
    finally:
        job.close()
    return {"device": device.name, "tables": tables, "sweeps": done,
            "hits": job.hits, "loads": job.loads}


def run(names, out=OUT, count=None):
    """Sweep the devices and write one look-up table per device and temperature."""
    from warmvt.device import lut
    started = time.time()
    vds = vds_axis()
    tasks = [Sweep(name, vds=vds) for name in names]
    print(f"warmvt devices: {len(tasks)} devices, {len(TEMPS)} temperatures, {len(vds)} drain "
          f"voltages, {len(VBS)} x {len(VGS)} points a sweep", file=sys.stderr, flush=True)
    results, failures = runner.run(sweep_device, tasks, "devices", count=count)
    if failures:
        for task, error in failures:
            print(f"warmvt devices: {task.device} failed: {error.splitlines()[0]}", file=sys.stderr)
        raise DeviceError(f"{len(failures)} device sweeps failed; no table of those devices was written")

    # write tables
    tables = {}
    for task, result in zip(tasks, results):
        device = DEVICES[task.device]
        for temp, planes in result["tables"].items():
            table = lut.Table(device.name, device.w, device.l, temp, task.process,
                              np.array(task.vgs), np.array(task.vds), np.array(task.vbs), planes)
            lut.write(Path(out) / lut.file_name(device.name, temp), table)
            tables[device.name, temp] = table
    sweeps = sum(result["sweeps"] for result in results)
    hits = sum(result["hits"] for result in results)
    loads = sum(result["loads"] for result in results)
    print(f"warmvt devices: {sweeps} dc sweeps, {hits} from the cache ({100 * hits / sweeps:.0f} %), "
          f"{loads} deck loads, {len(tables)} tables in {out}, {time.time() - started:.1f} s",
          file=sys.stderr)
    return tables
