"""Device sigmas: seeds, a second way, delvto moves and bad input"""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from warmvt import corners, kit, runner
from warmvt.device import gamma, mismatch
from warmvt.spice import cache, models
from warmvt.spice.ngspice import instance

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "extract_buf_1_good.spice"
NFET = mismatch.Device("nfet_01v8", 0.65, 0.15)
HVT = mismatch.Device("pfet_01v8_hvt", 1.0, 0.15)
SEED = 3

# Both spreads come from the same draws, so sampling cancels and only the two
# definitions of threshold differ. They differ by 1 to 3 % on nfet_01v8 and by
# 9 % on pfet_01v8_hvt, which this test does not judge.
TOLERANCE = 0.10


def one_device_deck(device, include, drains=1, vds=0.05):
    lines = [f"* warmvt test: {drains} {device.label}", f".include {include.resolve()}",
             ".option gmin=1e-15", ".temp 25", "vg g 0 dc 0", "vb b 0 dc 0"]
    for index in range(drains):
        lines += [f"vd{index} d{index} 0 dc {device.sign * vds:.9g}",
                  f"xm{index} d{index} g 0 b sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g}"]
    return "\n".join(lines + [".end"])


def constant_current_thresholds(device, seed, count):
    """Gate voltage where each instance's drain current reaches 100 nA times W/L, at vds 0.05 V."""
    include = models.write_include(runner.folder(), "tt", mismatch=True)
    spice = instance()
    spice.command(f"setseed {seed}")
    spice.load(one_device_deck(device, include, count))
    try:
        spice.command(f"dc vg 0 {device.sign * 1.5:.9g} {device.sign * 0.001:.9g}")
        gate = device.sign * spice.vector("v(g)")
        target = gamma.PER_SQUARE * device.w / device.l
        found = np.array([gamma.crossing(gate, -device.sign * spice.vector(f"i(vd{index})"), target)
                          for index in range(count)])
        spice.command("destroy all")
    finally:
        spice.command("remcirc")
    return found


def bare_parameter_reading(device):
    """sw_mm_vth0 / sqrt(W L), the reading that R18 found a third of the truth."""
    text = (kit.combined() / "continuous" / "models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device.model}\s*=\s*(\S+)", text)
    return float(found.group(1)) / math.sqrt(device.w * device.l)


# check seeds
def test_reload_with_the_same_seed_gives_identical_vth(tmp_path, monkeypatch):
    """R1: a reload with one seed gives every instance's vth to the last bit; another seed does not."""
    task = mismatch.Task(HVT, "tt", (25.0, -40.0), seed=SEED, count=20)
    found = {}
    for name, seed in (("first", SEED), ("again", SEED), ("other", SEED + 1)):
        monkeypatch.setattr(cache, "CACHE", tmp_path / name)
        result = mismatch.measure_device(dataclasses.replace(task, seed=seed))
        print(f"{name}: seed {seed}, {result['loads']} load, vth of the first instance at 25 C "
              f"{result['vth'][25.0][0]:.9f} V")
        assert (result["loads"], result["hits"]) == (1, 0)
        found[name] = result["vth"]
    for temp in task.temps:
        changed = np.count_nonzero(found["first"][temp] != found["other"][temp])
        print(f"{temp:g} C: reload identical in {np.count_nonzero(found['first'][temp] == found['again'][temp])} "
              f"of {task.count} instances, seed {SEED + 1} differs in {changed}")
        assert np.array_equal(found["first"][temp], found["again"][temp])
        assert changed == task.count

    # read the same figures from the cache, without a load
    monkeypatch.setattr(cache, "CACHE", tmp_path / "first")
    cached = mismatch.measure_device(task)
    assert (cached["loads"], cached["hits"]) == (0, len(task.temps))
    assert all(np.array_equal(cached["vth"][temp], found["first"][temp]) for temp in task.temps)


def test_seed_joins_the_key(tmp_path):
    keys = {}
    for seed in (SEED, SEED + 1):
        task = mismatch.Task(HVT, "tt", (25.0,), seed=seed, count=4)
        keys[seed] = mismatch.SeededJob(mismatch.deck_text(task, tmp_path), seed, folder=tmp_path).key()
    assert keys[SEED] != keys[SEED + 1]


def test_deck_that_names_another_seed_is_refused(tmp_path):
    text = mismatch.deck_text(mismatch.Task(HVT, "tt", (25.0,), seed=SEED, count=4), tmp_path)
    with pytest.raises(mismatch.MismatchError, match=f"does not end in seed {SEED + 1}"):
        mismatch.SeededJob(text, SEED + 1, folder=tmp_path)


@pytest.mark.parametrize("seed, good", [(0, False), (1, True), (2 ** 31 - 1, True), (2 ** 31, False),
                                        (1.0, False), (True, False), ("1", False)])
def test_seed_limits(seed, good):
    print(f"seed {seed!r}: {'taken' if good else 'refused'}")
    if good:
        assert mismatch.check_seed(seed) == seed
    else:
        with pytest.raises(mismatch.MismatchError, match="whole number"):
            mismatch.check_seed(seed)


# compare with a second way
def test_sigma_against_constant_current_thresholds():
    """nfet_01v8 at 0.65/0.15: op-point sigma against the spread of constant-current thresholds."""
    task = mismatch.Task(NFET, "tt", (25.0,), seed=SEED)
    measured = mismatch.measure_device(task)["vth"][25.0]
    _, sigma = mismatch.summarise(measured, NFET.label)
    second = constant_current_thresholds(NFET, SEED, task.count)
    spread = float(np.std(second, ddof=1))
    correlation = float(np.corrcoef(measured, second)[0, 1])
    bare = bare_parameter_reading(NFET)
    print(f"{NFET.label}, {task.count} instances, seed {SEED}: op-point sigma {1000 * sigma:.2f} mV, "
          f"constant-current spread {1000 * spread:.2f} mV, ratio {spread / sigma:.4f} "
          f"(bound {1 + TOLERANCE:g} either way), correlation {correlation:.6f}; "
          f"the bare parameter reading {1000 * bare:.2f} mV is {sigma / bare:.2f} times smaller")

    # require the same instances, then the same spread
    assert correlation > 0.99
    assert mismatch.agree(sigma, spread, TOLERANCE)
    for factor in (2, 3):
        assert not mismatch.agree(factor * sigma, spread, TOLERANCE)
        assert not mismatch.agree(sigma / factor, spread, TOLERANCE)
    assert not mismatch.agree(bare, spread, TOLERANCE)


@pytest.mark.parametrize("first, second, good", [
    (1.0, 1.0, True),
    (1.0, 1.099, True),         # just inside 10 %, then just past it, both ways round
    (1.0, 1.101, False),
    (1.099, 1.0, True),
    (1.101, 1.0, False),
    (1.0, 2.0, False),
    (3.0, 1.0, False),
    (0.0, 1.0, False),
    (1.0, 0.0, False),
    (float("nan"), 1.0, False),
])
def test_agree_at_its_limits(first, second, good):
    print(f"{first} against {second}: {'agree' if mismatch.agree(first, second, 0.10) else 'differ'}")
    assert mismatch.agree(first, second, 0.10) == good


# move delvto
@pytest.mark.parametrize("device, process, mismatched", [
    (HVT, "tt", False),         # the kit's own -14 mV
    (NFET, "ss", False),        # the ss corner's shift
    (NFET, "tt", True),         # a drawn mismatch
])
def test_delvto_move_adds_to_the_instances_own(device, process, mismatched):
    move = 0.02
    include = models.write_include(runner.folder(), process, mismatched)
    spice = instance()
    spice.command(f"setseed {SEED}")
    spice.load(one_device_deck(device, include))
    path = mismatch.inner("xm0", device.model)
    try:
        spice.command("op")
        vth_before = mismatch.parameter(spice, path, "vth")
        spice.command("destroy all")
        before, after = mismatch.move_delvto(spice, path, move)
        printed = mismatch.parameter(spice, path, "delvto")
        spice.command("op")
        vth_after = mismatch.parameter(spice, path, "vth")
        spice.command("destroy all")
    finally:
        spice.command("remcirc")
    print(f"{device.label} at {process}, mismatch {'on' if mismatched else 'off'}: delvto printed "
          f"{1000 * before:.6f} mV, moved by {1000 * move:g} mV, printed {1000 * printed:.6f} mV; "
          f"vth {1000 * vth_before:.4f} to {1000 * vth_after:.4f} mV")

    # require a delvto of the instance's own, and the move added to it
    assert abs(before) > 1e-3
    if device == HVT:
        assert before == pytest.approx(-0.014, abs=1e-9)
    assert printed == after
    assert printed == pytest.approx(before + move, rel=1e-12)
    assert abs(printed - move) > 1e-3

    # follow the move in vth; ngspice gives a pfet's vth as a magnitude, which a positive delvto lowers
    assert vth_after - vth_before == pytest.approx(device.sign * move, abs=1e-6)


def test_parameter_that_ngspice_cannot_print_fails():
    include = models.write_include(runner.folder(), "tt")
    spice = instance()
    spice.load(one_device_deck(NFET, include))
    try:
        with pytest.raises(Exception, match="xm9|no number"):
            mismatch.parameter(spice, mismatch.inner("xm9", NFET.model), "delvto")
    finally:
        spice.command("remcirc")


# write and read the table
def test_table_of_two_cells(extracted, tmp_path):
    out = tmp_path / "mismatch" / "sigmas.json"
    table = mismatch.run(cells=("clkinv_8", "buf_1"), out=out, folder=extracted, workers=2)
    mismatch.show(table["rows"])
    rows = mismatch.load(out)
    devices = mismatch.cell_devices(("clkinv_8", "buf_1"), extracted)
    corner_list = corners.load()
    assert rows == table["rows"]
    assert len(rows) == len(devices) * len(corner_list) == 24
    assert table["seed_range"] == [mismatch.BASE_SEED, mismatch.BASE_SEED + len(devices) - 1]
    assert not list(out.parent.glob("*.part"))
    for row in rows:
        assert row["instances"] == mismatch.INSTANCES
        assert (row["vds"], row["vbs"]) == (mismatch.VDS, mismatch.VBS)
        assert 0.001 < row["sigma"] < 0.1

    # keep one seed, and so one sigma, for a device at every corner
    for device in devices:
        own = [row for row in rows if (row["model"], row["w"], row["l"]) == (device.model, device.w, device.l)]
        assert len({row["seed"] for row in own}) == 1
        assert max(row["sigma"] for row in own) == pytest.approx(min(row["sigma"] for row in own), rel=1e-6)
    row = mismatch.lookup(rows, "sky130_fd_pr__nfet_01v8", 0.42, 0.15, "coldstart")
    assert row["temp"] == -40 and row["process"] == "tt"
    with pytest.raises(mismatch.MismatchError, match="no sigma of nfet_01v8 W 0.65 um"):
        mismatch.lookup(rows, "nfet_01v8", 0.65, 0.15, "coldstart")


def test_tasks_keep_their_seeds_in_either_corner_order():
    corner_list = corners.load()
    devices = [NFET, HVT]
    forward = {(task.device, task.process): (task.seed, set(task.temps))
               for task in mismatch.tasks_for(devices, corner_list)}
    backward = {(task.device, task.process): (task.seed, set(task.temps))
                for task in mismatch.tasks_for(devices, corner_list[::-1])}
    print(f"tasks: {sorted((device.label, process, seed) for (device, process), (seed, _) in forward.items())}")
    assert forward == backward
    assert forward[NFET, "tt"] == (mismatch.BASE_SEED, {25.0, -40.0, 125.0})
    assert forward[HVT, "ss"] == (mismatch.BASE_SEED + 1, {-40.0})


def good_table():
    row = {"model": "nfet_01v8", "w": 0.65, "l": 0.15, "corner": "tt_025C_1v80", "process": "tt",
           "temp": 25.0, "vds": 0.05, "vbs": 0.0, "instances": 100, "base_seed": 1, "seed": 3,
           "vth_mean": 0.771, "sigma": 0.0307}
    return {"format": mismatch.FORMAT, "rows": [row]}


def garble(table, change):
    if change == "sigma zero":
        table["rows"][0]["sigma"] = 0.0
    elif change == "one instance":
        table["rows"][0]["instances"] = 1
    elif change == "no seed":
        del table["rows"][0]["seed"]
    elif change == "seed as text":
        table["rows"][0]["seed"] = "3"
    elif change == "row twice":
        table["rows"].append(dict(table["rows"][0]))
    elif change == "other format":
        table["format"] = "warmvt device sigmas 0"
    elif change == "no rows":
        table["rows"] = []
    return table


@pytest.mark.parametrize("change, message", [
    ("sigma zero", "sigma 0.0"),
    ("one instance", "from 1 instances"),
    ("no seed", "seed is None"),
    ("seed as text", "seed is '3'"),
    ("row twice", "appears twice"),
    ("other format", "not a table of format"),
    ("no rows", "no rows"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = mismatch.write(good_table(), tmp_path / "sigmas.json")
    assert mismatch.load(path)
    mismatch.write(garble(good_table(), change), path)
    with pytest.raises(mismatch.MismatchError, match=re.escape(message)):
        mismatch.load(path)


def test_missing_or_broken_table_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no sigma table"):
        mismatch.load(tmp_path / "sigmas.json")
    (tmp_path / "sigmas.json").write_text('{"format": "warmvt device sigmas 1", "rows": [')
    with pytest.raises(mismatch.MismatchError, match="not JSON"):
        mismatch.load(tmp_path / "sigmas.json")


@pytest.mark.parametrize("values, good", [
    ([0.7, 0.71], True),            # two values are the fewest with a spread
    ([0.7], False),
    ([0.7, float("nan"), 0.71], False),
    ([0.7, -0.01, 0.71], False),
])
def test_summarise_at_its_limits(values, good):
    if good:
        mean, sigma = mismatch.summarise(values, "two")
        print(f"{values}: mean {mean:.4f} V, sigma {1000 * sigma:.3f} mV")
        assert sigma == pytest.approx(0.01 / math.sqrt(2))
    else:
        with pytest.raises(mismatch.MismatchError):
            mismatch.summarise(values, "bad")


# read netlists
def test_devices_of_a_netlist_with_a_continuation():
    found = mismatch.netlist_devices(GOOD, "buf_1")
    print(f"{GOOD.name}: {sorted(device.label for device in found)}")
    assert found == {mismatch.Device("nfet_01v8", 0.52, 0.15), mismatch.Device("pfet_01v8_hvt", 0.79, 0.15)}


@pytest.mark.parametrize("old, new, message", [
    (" w=0.52 l=0.15", " l=0.15", "no readable w and l"),
    (" w=0.52 l=0.15", " w=0.52q l=0.15", "no readable w and l"),
    (" w=0.52 l=0.15", " w=0 l=0.15", "not positive"),
    (" w=0.52 l=0.15", " w=0.52 l=0.15 m=2", "carries m"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    folder = tmp_path / "extracted"
    folder.mkdir()
    path = folder / "sky130_fd_sc_hd__buf_1.spice"
    path.write_text(GOOD.read_text().replace(old, new, 1))
    with pytest.raises(mismatch.MismatchError, match=message) as caught:
        mismatch.cell_devices(("buf_1",), folder)
    print(f"{new.strip()}: {caught.value}")
    assert "\n" not in str(caught.value)


def sigmas(*words, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), WARMVT_WORKERS="2")
    done = subprocess.run([sys.executable, "-m", "warmvt", "sigmas", *words], cwd=cwd, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"warmvt sigmas {' '.join(words)}: exit {done.returncode}: {done.stderr.strip()}")
    return done


@pytest.mark.parametrize("words, message", [
    ((), "no extracted netlist"),
    (("--cells", "buf_1"), "unrecognized arguments: --cells buf_1"),
])
def test_command_fails_in_one_line(tmp_path, words, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "warmvt.limits.toml").write_bytes((ROOT / "signoff" / "warmvt.limits.toml").read_bytes())
    done = sigmas(*words, cwd=tmp_path)
    assert done.returncode == 1
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "build" / "mismatch").exists()


def test_garbled_corners_fail_before_any_run(tmp_path, extracted):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "sky130hd"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(corners.CornerError, match="corner tt"):
        mismatch.run(cells=("buf_1",), corner_path=path, out=tmp_path / "sigmas.json", folder=extracted)
    assert not (tmp_path / "sigmas.json").exists()
