"""Build lock"""

import contextlib
import fcntl
import os
from pathlib import Path

LOCK = Path("build/warmvt.lock")


class LockError(RuntimeError):
    pass


@contextlib.contextmanager
def held(path=None):
    """Hold build/'s lock for the life of the block, or refuse at once.

    flock is dropped by the kernel when the holder dies, so a killed build never
    leaves a stale lock behind.
    """
    path = Path(path or LOCK)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = open(path, "a+")
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            raise LockError(f"{path} is held by {holder}; one build at a time in a tree") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}\n")
        handle.flush()
        yield path
    finally:
        handle.close()
