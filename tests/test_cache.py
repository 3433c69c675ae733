"""Job cache tests"""

import numpy as np
import pytest

from warmvt import runner
from warmvt.cells import arc
from warmvt.spice import cache

RC = """* warmvt cache test: an RC stage with a temperature-dependent resistor
vin in 0 pwl(0 0 1n 0 2n 1)
r1 in out 1k tc1=0.01
c1 out 0 1p
.include {netlist}
.end
"""


@pytest.fixture()
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    return tmp_path / "cache"


def rc_deck(tmp_path, text="* nothing\n"):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    return RC.format(netlist=netlist)


def run(deck, commands, read=("out",)):
    job = cache.Job(deck)
    vectors = []
    try:
        for command in commands:
            job.command(command)
            if command.split()[0] in ("tran", "op", "resume"):
                vectors.append(job.measure("waves", list(read),
                                           lambda: {name: job.vector(name) for name in read}))
    finally:
        job.close()
    return job, vectors


def test_a_command_after_the_load_changes_the_key(tmp_path, folder):
    deck = rc_deck(tmp_path)
    cool, cool_vectors = run(deck, ["option temp=25", "tran 10p 3n", "destroy all"])
    hot, hot_vectors = run(deck, ["option temp=125", "tran 10p 3n", "destroy all"])
    print(f"keys {cool.key()[:12]} and {hot.key()[:12]}, loads {cool.loads} and {hot.loads}")
    assert cool.key() != hot.key()
    assert cool.loads == hot.loads == 1
    middle = len(cool_vectors[0]["out"]) // 2
    assert cool_vectors[0]["out"][middle] != hot_vectors[0]["out"][middle]


def test_a_finished_job_runs_without_a_load(tmp_path, folder):
    deck = rc_deck(tmp_path)
    first, first_vectors = run(deck, ["tran 10p 3n", "destroy all", "alter c1 = 2p",
                                      "tran 10p 3n", "destroy all"])
    again, again_vectors = run(deck, ["tran 10p 3n", "destroy all", "alter c1 = 2p",
                                      "tran 10p 3n", "destroy all"])
    print(f"first run {first.loads} loads, second {again.loads} loads, {again.hits} figures from the cache")
    assert (first.loads, again.loads, again.hits) == (1, 0, 2)
    for before, after in zip(first_vectors, again_vectors):
        assert np.array_equal(before["out"], after["out"])


def test_a_job_goes_live_where_the_cache_stops(tmp_path, folder):
    deck = rc_deck(tmp_path)
    commands = ["tran 10p 3n", "destroy all", "alter c1 = 2p", "tran 10p 3n", "destroy all"]
    _, plain = run(deck, commands)

    # drop the second state only; the replay must run the second transient alone and match
    paths = sorted(folder.rglob("*.npz"), key=lambda path: path.stat().st_mtime_ns)
    paths[-1].unlink()
    resumed, vectors = run(deck, commands)
    print(f"resumed with {resumed.loads} load and {resumed.hits} hit")
    assert (resumed.loads, resumed.hits) == (1, 1)
    for before, after in zip(plain, vectors):
        assert np.array_equal(before["out"], after["out"])


def test_an_edited_include_changes_the_key(tmp_path, folder):
    first = cache.Job(rc_deck(tmp_path, "* one\n"))
    second = cache.Job(rc_deck(tmp_path, "* two\n"))
    assert first.key() != second.key()


def test_measuring_code_and_parameters_join_the_key(tmp_path, folder):
    deck = rc_deck(tmp_path)
    code = tmp_path / "measure.py"
    code.write_text("LEVEL = 0.5\n")
    before = cache.Job(deck, code=(code,))
    plain = cache.Job(deck)
    code.write_text("LEVEL = 0.6\n")
    after = cache.Job(deck, code=(code,))
    assert len({before.key(), plain.key(), after.key()}) == 3
    assert before.key("delay", {"level": 0.5}) != before.key("delay", {"level": 0.6})
    assert before.key("delay", {"level": 0.5}) != before.key("slew", {"level": 0.5})
    with pytest.raises(cache.CacheError):
        before.key("delay", {"level": float("nan")})


@pytest.mark.parametrize("damage", ["truncate", "garble", "foreign"])
def test_a_damaged_entry_is_dropped_and_rerun(tmp_path, folder, damage):
    deck = rc_deck(tmp_path)
    _, vectors = run(deck, ["tran 10p 3n", "destroy all"])
    entry = next(folder.rglob("*.npz"))
    data = entry.read_bytes()
    if damage == "truncate":
        entry.write_bytes(data[:len(data) // 2])
    elif damage == "garble":
        entry.write_bytes(b"x" * len(data))
    else:
        with open(entry, "wb") as stream:
            np.savez_compressed(stream, __key__=np.array("0" * 64), __names__=np.array(["out"]),
                                v0=np.zeros(3))
    again, again_vectors = run(deck, ["tran 10p 3n", "destroy all"])
    print(f"{damage}: rerun with {again.loads} load")
    assert again.loads == 1
    assert np.array_equal(vectors[0]["out"], again_vectors[0]["out"])
    third, _ = run(deck, ["tran 10p 3n", "destroy all"])
    assert third.loads == 0


def test_include_that_is_missing_fails(tmp_path, folder):
    deck = RC.format(netlist=tmp_path / "none.spice")
    with pytest.raises(cache.CacheError, match="none.spice"):
        cache.Job(deck)


def test_an_interrupted_build_reruns_no_finished_session(extracted, folder):
    """Sessions of clkinv_8 at tt_025C_1v80: two run, then all four; only two load a deck."""
    slowest = 2e-9
    points = [[(50e-12, 5e-15)], [(200e-12, 5e-15)], [(50e-12, 20e-15)], [(200e-12, 20e-15)]]
    sessions = [arc.Session("clkinv_8", "tt_025C_1v80", "A", edge, ((),), slowest, point)
                for point in points[:2] for edge in ("rise",)]
    sessions += [arc.Session("clkinv_8", "tt_025C_1v80", "A", "fall", ((),), slowest, point)
                 for point in points[2:]]
    first, failed = runner.run(arc.run_session, sessions[:2], "cache-test", count=1)
    assert not failed
    loads_first = sum(result.pop("deck_loads") for result in first)
    every, failed = runner.run(arc.run_session, sessions, "cache-test", count=1)
    assert not failed
    loads_every = sum(result.pop("deck_loads") for result in every)
    print(f"first run: 2 sessions, {loads_first} deck loads; rerun of all 4: {loads_every} deck loads")
    assert loads_first == 2
    assert loads_every == 2
    assert every[:2] == first


def test_a_resumed_run_replays_with_its_transient(tmp_path, folder):
    deck = rc_deck(tmp_path)
    commands = ["tran 10p 3n", "destroy all", "alter c1 = 2p", "stop when time > 1n", "tran 10p 3n",
                "delete all", "stop when time > 2n", "resume", "destroy all"]
    # the first job stores the state before the resume, the second must replay both runs
    run(deck, commands)
    job = cache.Job(deck)
    for command in commands[:-1]:
        job.command(command)
    resumed = job.measure("waves", ["out", "time"],
                          lambda: {"out": job.vector("out"), "time": job.vector("time")})
    job.close()
    print(f"resumed run ends at {resumed['time'][-1]:.4g} s after {job.loads} load")
    assert 2e-9 <= resumed["time"][-1] < 2.1e-9
    assert resumed["time"][0] == 0.0
