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
