"""Build lock"""

import contextlib
import fcntl
import os
import re
from pathlib import Path

LOCK = Path("build/warmvt.lock")

_handle = None                 # the open lock file of this process, while held


class LockError(RuntimeError):
    pass


def running(pid):
    """True while a process of this id runs; a zombie has ended."""
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return True
    return state != "Z"


def holders(path):
    """Ids of the other processes that have the file open, found through /proc."""
    target = str(Path(path).resolve())
    found = []
    for folder in Path("/proc").glob("[0-9]*"):
        if int(folder.name) == os.getpid():
            continue
        try:
            if any(os.readlink(link) == target for link in (folder / "fd").iterdir()):
                found.append(int(folder.name))
        except OSError:
            continue
    return sorted(found)


def _refusal(path, holder):
    """The one line that refuses a build while another holds the lock."""
    found = re.fullmatch(r"process (\d+)", holder)
    if not found or running(int(found.group(1))):
        return f"{path} is held by {holder or 'another process'}; one build at a time in a tree"
    others = holders(path)
    named = f"process {', '.join(map(str, others))}" if others else "a process"
    return (f"{path} was taken by {holder}, which no longer runs, and is still held by {named} "
            "that inherited it; end that process to free the lock")


@contextlib.contextmanager
def held(path=None):
    """Hold build/'s lock for the life of the block, or refuse at once.

    flock is dropped by the kernel once every copy of the open file is closed. Forked
    workers get a copy, so they close it at their start (forget), and a killed build
    leaves no stale lock behind.
    """
    global _handle
    path = Path(path or LOCK)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = open(path, "a+")
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            raise LockError(_refusal(path, handle.read().strip())) from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}\n")
        handle.flush()
        _handle = handle
        yield path
    finally:
        if _handle is handle:
            _handle = None
        handle.close()


def forget():
    """Close a forked child's copy of the parent's lock, so that the child never holds it."""
    global _handle
    if _handle is not None:
        _handle.close()
        _handle = None
