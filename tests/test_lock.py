"""Build lock: SIGTERM, workers and a holder that has ended"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from warmvt import lock, runner

ROOT = Path(__file__).resolve().parents[1]

# a build that holds the lock and waits on a pool of sleeping workers
SLEEPERS = """\
import sys, time
from warmvt import __main__ as cli, runner

def sleepers(argv=None):
    runner.run(time.sleep, [60] * 4, "sleepers", count=2)
    return 0

cli.main = sleepers
sys.exit(cli.entry(["screen"]))
"""


def running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def wait_for(test, seconds=20.0):
    end = time.time() + seconds
    while time.time() < end:
        if test():
            return True
        time.sleep(0.05)
    return False


def test_sigterm_stops_the_pool_and_frees_the_lock(tmp_path):
    # a file takes the messages, since a worker left behind would hold a pipe open
    messages = tmp_path / "stderr"
    with open(messages, "w") as stream:
        build = subprocess.Popen([sys.executable, "-c", SLEEPERS], cwd=tmp_path, stdin=subprocess.DEVNULL,
                                 stdout=subprocess.DEVNULL, stderr=stream,
                                 env=dict(os.environ, PYTHONPATH=str(ROOT)))
    folders = tmp_path / "build" / "runs" / "sleepers"
    workers = []
    try:
        assert wait_for(lambda: len(list(folders.glob("w*"))) == 2), "the two workers never started"
        workers = [int(folder.name[1:]) for folder in folders.glob("w*")]
        print(f"build {build.pid}, workers {workers}; SIGTERM to the build")
        build.send_signal(signal.SIGTERM)
        build.wait(timeout=20)
        lines = messages.read_text().strip().splitlines()
        print(f"exit {build.returncode}: {lines}")
        assert build.returncode == 143
        assert len(lines) == 1 and lines[0].startswith("warmvt: terminated")
        assert wait_for(lambda: not any(running(pid) for pid in workers), 5), "a worker outlived the build"
        with lock.held(tmp_path / "build" / "warmvt.lock"):
            print("the lock is taken again")
    finally:
        build.kill()
        for pid in workers:
            if running(pid):
                os.kill(pid, signal.SIGKILL)


def open_files(task):
    found = []
    for link in list(Path("/proc/self/fd").iterdir()):
        try:
            found.append(os.readlink(link))
        except OSError:
            continue
    return found


def test_a_worker_never_holds_the_lock(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    path = tmp_path / "warmvt.lock"
    with lock.held(path):
        results, failures = runner.run(open_files, range(2), "files", count=2)
    assert not failures
    holding = [str(path.resolve()) in files for files in results]
    print(f"{len(results)} workers, {sum(holding)} with the lock file open")
    assert not any(holding)


def test_a_holder_that_has_ended_is_named(tmp_path):
    path = tmp_path / "warmvt.lock"
    ended = subprocess.Popen(["true"])
    ended.wait()

    # a copy of the lock outlives the process that took it
    heir = subprocess.Popen([sys.executable, "-c", f"""
import fcntl, time
handle = open({str(path)!r}, "a+")
fcntl.flock(handle, fcntl.LOCK_EX)
handle.write("process {ended.pid}\\n")
handle.flush()
print("held", flush=True)
time.sleep(60)
"""], stdout=subprocess.PIPE, text=True)
    try:
        assert heir.stdout.readline().strip() == "held"
        with pytest.raises(lock.LockError) as error:
            with lock.held(path):
                pass
        print(error.value)
        assert f"taken by process {ended.pid}, which no longer runs" in str(error.value)
        assert f"held by process {heir.pid}" in str(error.value)
    finally:
        heir.kill()
        heir.wait()

    # with the heir gone the lock is free
    with lock.held(path):
        pass


def test_a_running_holder_is_named_as_before(tmp_path):
    path = tmp_path / "warmvt.lock"
    with lock.held(path):
        with pytest.raises(lock.LockError, match=f"held by process {os.getpid()}; one build at a time"):
            with lock.held(path):
                pass
