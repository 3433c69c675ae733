"""Process pool: results in order, failures kept, and a prompt stop on Ctrl-C"""

import multiprocessing
import time
from pathlib import Path

import pytest

from warmvt import runner


def square(task):
    if task == 3:
        raise ValueError("three is refused")
    return task * task


def test_results_in_task_order_and_failures_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path)
    results, failures = runner.run(square, range(6), "squares", count=2)
    print(f"results {results}, failures {[task for task, _ in failures]}")
    assert results == [0, 1, 4, None, 16, 25]
    assert [task for task, _ in failures] == [3]
    assert "three is refused" in failures[0][1]


def interrupted(task):
    folder, index = task
    if index == 0:
        raise KeyboardInterrupt
    time.sleep(0.05)
    (Path(folder) / f"{index}.done").write_text("")
    return index


def test_ctrl_c_stops_the_pool_without_running_the_rest(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    tasks = [(str(tmp_path), index) for index in range(60)]
    with pytest.raises(KeyboardInterrupt):
        runner.run(interrupted, tasks, "interrupted", count=1)
    finished = len(list(tmp_path.glob("*.done")))
    print(f"{finished} of 59 tasks ran after the interrupt")
    assert finished < 59
    assert not multiprocessing.active_children()


# worker count

@pytest.mark.parametrize("text, count", [("1", 1), ("2", 2), (" 3 ", 3)])
def test_worker_count_from_the_environment(monkeypatch, text, count):
    monkeypatch.setenv("WARMVT_WORKERS", text)
    print(f"WARMVT_WORKERS={text!r}: {runner.workers()} workers")
    assert runner.workers() == count


def test_worker_count_defaults_to_the_cores(monkeypatch):
    monkeypatch.setenv("WARMVT_WORKERS", "")
    assert runner.workers() >= 1


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5"])
def test_worker_count_that_is_no_whole_number_fails(monkeypatch, text):
    monkeypatch.setenv("WARMVT_WORKERS", text)
    with pytest.raises(runner.RunnerError, match="WARMVT_WORKERS=") as error:
        runner.workers()
    print(error.value)
