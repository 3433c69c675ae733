"""Process pool with one run folder a worker"""

import ctypes
import multiprocessing
import os
import signal
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from warmvt import lock

RUNS = Path("build/runs")
PR_SET_PDEATHSIG = 1

_folder = None


class RunnerError(ValueError):
    pass


class Terminated(KeyboardInterrupt):
    """SIGTERM, raised in the parent so that it stops as on Ctrl-C."""


def terminate(signum, frame):
    raise Terminated


def workers():
    """Worker count: WARMVT_WORKERS, else one a core."""
    text = os.environ.get("WARMVT_WORKERS", "").strip()
    if not text:
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise RunnerError(f"WARMVT_WORKERS={text!r} is not a whole number of workers, 1 or more")
    return count


def _die_with(parent):
    """Have the kernel end this worker when its parent ends, however the parent dies."""
    try:
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGKILL)
    except (AttributeError, OSError):
        return
    if os.getppid() != parent:
        os._exit(1)


def _start(root, parent=None):
    global _folder

    # Ctrl-C reaches the whole process group; only the parent acts on it and ends the
    # workers, which would otherwise print from inside ngspice's callbacks. The parent
    # ends them with SIGTERM, which must not raise its own Terminated here.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    lock.forget()
    if parent is not None:
        _die_with(parent)
    _folder = Path(root) / f"w{os.getpid()}"
    _folder.mkdir(parents=True, exist_ok=True)


def folder():
    """This worker's run folder."""
    global _folder
    if _folder is None:
        _start(RUNS / "local")
    return _folder


def _call(function, task):
    try:
        return True, function(task)
    except Exception as error:  # reported to the parent with its traceback
        return False, f"{type(error).__name__}: {error}\n{traceback.format_exc(limit=4)}"


def run(function, tasks, name, count=None):
    """Run function(task) over tasks; returns (results, failures) in task order."""
    tasks = list(tasks)
    root = RUNS / name
    root.mkdir(parents=True, exist_ok=True)
    count = min(count or workers(), max(1, len(tasks)))
    results = [None] * len(tasks)
    failures = []
    started = time.time()
    done = 0
    pool = ProcessPoolExecutor(count, initializer=_start, initargs=(str(root), os.getpid()))
    try:
        futures = {pool.submit(_call, function, task): index for index, task in enumerate(tasks)}
        for future in as_completed(futures):
            index = futures[future]
            ok, value = future.result()
            done += 1
            if ok:
                results[index] = value
            else:
                failures.append((tasks[index], value))
            print(f"  {name}: {done}/{len(tasks)} done, {len(failures)} failed, "
                  f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
    except BaseException:
        # stop at once on Ctrl-C or SIGTERM; the sessions that finished are already in the cache
        pool.shutdown(wait=False, cancel_futures=True)
        for child in multiprocessing.active_children():
            child.terminate()
            child.join()
        raise
    pool.shutdown()
    return results, failures
