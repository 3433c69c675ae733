"""Device sweeps: cache, resume, second simulations and bad names"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from warmvt import runner
from warmvt.device import lut, sweep
from warmvt.spice import cache, models
from warmvt.spice.ngspice import instance

ROOT = Path(__file__).resolve().parents[1]

# a small grid, off zero in every voltage so that a turned sign shows
SMALL = dict(vgs=(0.0, 0.25, 0.5, 0.75, 1.0), vds=(0.35, 0.5), vbs=(-0.3, 0.0, 0.3), temps=(25, 125))


@pytest.fixture()
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    return tmp_path / "cache"


def small(device):
    return sweep.Sweep(device, **SMALL)


def second_simulation(device, temp, vgs, vds, vbs, step=0.0):
    """An op of its own deck at one point, the temperature set in the deck."""
    chosen = sweep.DEVICES[device]
    sign = chosen.sign
    include = models.write_include(runner.folder(), "tt")
    spice = instance()
    spice.load(f"""* warmvt test: {device} at one point
.include {include.resolve()}
.option gmin=1e-15
.temp {temp}
vd d 0 dc {sign * vds:.9g}
vg g 0 dc {sign * vgs:.9g}
vb b 0 dc {sign * vbs:.9g}
xm d g 0 b sky130_fd_pr__{device} w={chosen.w:g} l={chosen.l:g}
.end
""")
    currents = []
    for gate, drain in ((vgs, vds), (vgs + step, vds), (vgs - step, vds), (vgs, vds + step), (vgs, vds - step)):
        spice.command(f"alter vg dc = {sign * gate:.12g}")
        spice.command(f"alter vd dc = {sign * drain:.12g}")
        spice.command("op")
        currents.append(-sign * float(spice.vector("i(vd)")[0]))
        spice.command("destroy all")
    spice.command("remcirc")
    return currents


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_sweep_agrees_with_a_second_simulation(folder, device):
    result = sweep.sweep_device(small(device))
    planes = result["tables"][125]
    point = dict(vgs=0.75, vds=0.5, vbs=-0.3)
    where = (SMALL["vds"].index(0.5), SMALL["vbs"].index(-0.3), SMALL["vgs"].index(0.75))
    step = 1e-3
    base, gate_up, gate_down, drain_up, drain_down = second_simulation(device, 125, step=step, **point)
    gm = (gate_up - gate_down) / (2 * step)
    gds = (drain_up - drain_down) / (2 * step)
    print(f"{device} at 125 C, {point}: id {planes['id'][where]:.6g} against {base:.6g} A, "
          f"gm {planes['gm'][where]:.4g} against {gm:.4g} S, gds {planes['gds'][where]:.4g} against {gds:.4g} S")
    assert planes["id"][where] == pytest.approx(base, rel=1e-6, abs=0)

    # the model's own derivatives sit up to 2 % from the terminal difference at this point
    assert planes["gm"][where] == pytest.approx(gm, rel=0.05, abs=0)
    assert planes["gds"][where] == pytest.approx(gds, rel=0.05, abs=0)

    # forward body bias must give more current than reverse, in both types
    assert planes["id"][where[0], 2, where[2]] > planes["id"][where] > 0


def test_threshold_agrees_with_a_fine_sweep(folder):
    result = sweep.sweep_device(sweep.Sweep("nfet_01v8", vds=(0.05, 1.8), vbs=(-0.1, 0.0, 0.1), temps=(25,)))
    planes = result["tables"][25]
    device = sweep.DEVICES["nfet_01v8"]
    table = lut.Table("nfet_01v8", device.w, device.l, 25, "tt", np.array(sweep.VGS),
                      np.array([0.05, 1.8]), np.array([-0.1, 0.0, 0.1]), planes)
    from_table = lut.threshold(table)

    # find the crossing of 100 nA x W/L in a 1 mV sweep of its own deck
    include = models.write_include(runner.folder(), "tt")
    spice = instance()
    spice.load(f"""* warmvt test: constant-current threshold
.include {include.resolve()}
.option gmin=1e-15
.temp 25
vd d 0 dc 0.05
vg g 0 dc 0
xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.end
""")
    spice.command("dc vg 0.3 1.0 0.001")
    gate = spice.vector("v(g)")
    current = -spice.vector("i(vd)")
    spice.command("remcirc")
    fine = float(np.interp(1e-7 * 0.65 / 0.15, current, gate))
    print(f"threshold from the table {1000 * from_table:.2f} mV, from a 1 mV sweep {1000 * fine:.2f} mV")
    assert from_table == pytest.approx(fine, abs=2e-3)


def test_temperature_after_the_load_changes_the_key(folder):
    device = sweep.DEVICES["nfet_01v8"]
    keys = []
    for temp in (25, 125):
        job = cache.Job(sweep.deck_text(device, runner.folder()), code=(Path(sweep.__file__),))
        job.command(f"option temp={temp}")
        job.command("dc vg 0 1 0.25 vb 0 0.3 0.3")
        keys.append(job.key())
        job.close()
    print(f"keys at 25 C and 125 C: {keys[0][:12]} and {keys[1][:12]}")
    assert keys[0] != keys[1]


def test_second_sweep_comes_from_the_cache(folder):
    first = sweep.sweep_device(small("nfet_01v8"))
    again = sweep.sweep_device(small("nfet_01v8"))
    print(f"first: {first['loads']} load, {first['hits']} hits; again: {again['loads']} loads, {again['hits']} hits")
    assert (first["loads"], first["hits"]) == (1, 0)
    assert (again["loads"], again["hits"]) == (0, first["sweeps"])
    for temp in SMALL["temps"]:
        assert np.array_equal(first["tables"][temp]["id"], again["tables"][temp]["id"])


def test_truncated_entry_is_dropped_and_rerun(folder):
    first = sweep.sweep_device(small("pfet_01v8"))
    entries = sorted(folder.rglob("*.npz"))
    entry = entries[len(entries) // 2]
    entry.write_bytes(entry.read_bytes()[:100])
    again = sweep.sweep_device(small("pfet_01v8"))
    print(f"after truncating {entry.name[:12]}: {again['loads']} load, {again['hits']} hits of {again['sweeps']}")
    assert (again["loads"], again["hits"]) == (1, first["sweeps"] - 1)
    for temp in SMALL["temps"]:
        assert np.array_equal(first["tables"][temp]["gds"], again["tables"][temp]["gds"])


def test_interrupted_sweep_resumes(folder):
    with pytest.raises(KeyboardInterrupt):
        sweep.sweep_device(small("nfet_01v8_lvt"), stop_after=3)
    resumed = sweep.sweep_device(small("nfet_01v8_lvt"))
    print(f"resumed: {resumed['hits']} of {resumed['sweeps']} sweeps from the cache, {resumed['loads']} load")
    assert (resumed["hits"], resumed["loads"]) == (3, 1)
    fresh = sweep.sweep_device(small("nfet_01v8_lvt"))
    assert fresh["hits"] == fresh["sweeps"]


def test_every_corner_supply_is_on_the_drain_axis():
    axis = sweep.vds_axis()
    print(f"vds axis: {axis}")
    for vdd in (1.8, 1.28, 0.5, 0.35, 0.55, 0.4):
        assert vdd in axis


def test_uneven_axis_fails():
    with pytest.raises(sweep.DeviceError, match="evenly"):
        sweep._sweep_command(sweep.DEVICES["nfet_01v8"], (0.0, 0.1, 0.3), sweep.VBS)


def devices(*words, cwd=ROOT):
    done = subprocess.run([sys.executable, "-m", "warmvt", "devices", *words], cwd=cwd,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"warmvt devices {' '.join(words)}: exit {done.returncode}: {done.stderr.strip()}")
    return done


@pytest.mark.parametrize("words, message", [
    (("--devices", "nfet_01v8_hvt"), "the kit has no nfet_01v8_hvt model"),
    (("--devices", "nfet_01v8,nofet"), "no device 'nofet'"),
    (("--devices", "nfet_01v8,nfet_01v8"), "named twice"),
    (("--kit", "nokit"), "kit 'nokit' is not supported"),
])
def test_bad_names_fail_in_one_line(tmp_path, words, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "warmvt.limits.toml").write_bytes((ROOT / "signoff" / "warmvt.limits.toml").read_bytes())
    done = devices(*words, "--out", str(tmp_path / "lut"), cwd=tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "lut").exists()
