"""Report provenance"""

import os
import subprocess
from pathlib import Path

REPORTS = Path("reports")
FAILED = Path("build/report")


def commit():
    """The commit the tree stands on, and whether it has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        # the reports themselves are what a run changes, so they do not count as local changes
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)reports"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def write(path, command, body, prefix=""):
    """Write a report whose first line names its command and commit.

    The file is left alone when its figures, everything below that line, are the
    same, so a rerun on a clean clone changes nothing. prefix starts the first line,
    for files whose comments need a mark ("# " in a CSV).
    """
    path = Path(path)
    body = body.rstrip("\n") + "\n"
    if path.is_file():
        old = path.read_text().split("\n", 1)
        if len(old) == 2 and old[1] == body:
            return False
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(f"{prefix}Made by `{command}` at {commit()}.\n{body}")
    os.replace(temporary, path)
    return True


def destination(path, passed):
    """Where a report goes: a failing one is written under build/report, never over a committed one."""
    path = Path(path)
    if passed or not path.resolve().is_relative_to(REPORTS.resolve()):
        return path
    return FAILED / path.name
