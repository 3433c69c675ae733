"""Job cache"""

import hashlib
import json
import os
import re
import tempfile
import zipfile
from pathlib import Path

import numpy as np

from warmvt.spice.ngspice import instance

CACHE = Path(os.environ.get("WARMVT_CACHE") or "build/cache")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
ANALYSES = ("tran", "op", "ac", "dc", "noise", "tf", "pz", "sens", "disto")
FORMAT = "warmvt job cache 2"

_file_hashes = {}


class CacheError(RuntimeError):
    pass


def file_hash(path):
    """SHA-256 of a file with its own includes replaced by their hashes."""
    path = Path(path).resolve()
    if not path.is_file():
        raise CacheError(f"{path}: included file not found")
    stat = path.stat()
    known = _file_hashes.get(path)
    if known and known[0] == (stat.st_mtime_ns, stat.st_size):
        return known[1]
    digest = hashlib.sha256(normalised(path.read_text(errors="replace"), path.parent).encode()).hexdigest()
    _file_hashes[path] = ((stat.st_mtime_ns, stat.st_size), digest)
    return digest


def normalised(text, folder=None):
    """Deck text with every included path replaced by its content's hash.

    Run folders differ between workers and machines, so a path would keep two equal
    jobs apart while an edited file under the same path would not.
    """
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            target = Path(found.group(2).strip("'\""))
            if not target.is_absolute():
                target = Path(folder or Path.cwd()) / target
            line = f".{found.group(1).lower()} sha256:{file_hash(target)}{found.group(3)}"
        lines.append(line)
    return "\n".join(lines)


def is_analysis(command):
    words = command.split()
    return bool(words) and words[0].lower() in ANALYSES


def is_resume(command):
    return command.split()[:1] == ["resume"]


def _canonical(params):
    try:
        return json.dumps(params, sort_keys=True, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise CacheError(f"parameters {params!r} cannot be part of a key: {error}") from None


class Job:
    """A deck and every command sent after its load, served from the cache where it can be.

    The figures measured after an analysis are stored under the hash of the deck, its
    included files, ngspice's version line, every command sent so far, the
    measurement's parameters and the source of the code that measures. The deck is
    loaded into ngspice only when a figure is missing, and the commands so far are
    then sent again, so a job that finished before runs without a single load.
    """

    def __init__(self, text, code=(), folder=None):
        self.text = text
        self.folder = Path(folder or CACHE)
        self.spice = instance()
        base = hashlib.sha256()
        parts = [FORMAT, self.spice.version, normalised(text)]
        parts += [f"{Path(path).name} {file_hash(path)}" for path in code]
        for part in parts:
            base.update(part.encode())
            base.update(b"\0")
        self._hash = base
        self.commands = []
        self.live = False
        self.loads = 0
        self.hits = 0

    # keys and entries
    def key(self, label=None, params=None):
        """The state after the commands so far, or a measurement taken there."""
        if label is None:
            return self._hash.hexdigest()
        state = self._hash.copy()
        state.update(f"{label}\0{_canonical(params)}".encode())
        return state.hexdigest()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def _read(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            with np.load(path, allow_pickle=False) as data:
                if str(data["__key__"]) != key:
                    raise CacheError("key differs")
                names = [str(name) for name in data["__names__"]]
                return {name: _value(data[f"v{index}"]) for index, name in enumerate(names)}
        except (OSError, ValueError, KeyError, CacheError, zipfile.BadZipFile, EOFError):
            # a torn or foreign entry is dropped and the job runs live
            path.unlink(missing_ok=True)
            return None

    def _write(self, key, figures):
        names = sorted(figures)
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        try:
            with os.fdopen(handle, "wb") as stream:
                np.savez_compressed(stream, __key__=np.array(key), __names__=np.array(names),
                                    **{f"v{index}": np.asarray(figures[name])
                                       for index, name in enumerate(names)})
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    # ngspice
    def _go_live(self):
        """Load the deck and send the commands so far, skipping spent analyses.

        An analysis leaves the circuit as it found it, so only the last one, whose
        plot the next read wants, is run again, with any resume that continued it.
        """
        self.spice.load(self.text)
        self.loads += 1
        self.live = True
        last = max((index for index, command in enumerate(self.commands) if is_analysis(command)),
                   default=-1)
        for index, command in enumerate(self.commands):
            if index < last and (is_analysis(command) or is_resume(command)):
                continue
            self.spice.command(command)

    def command(self, text):
        self.commands.append(text)
        self._hash.update(text.encode())
        self._hash.update(b"\0")
        if self.live:
            return self.spice.command(text)
        return []

    def vector(self, name):
        """A vector of the current plot, always from ngspice itself."""
        if not self.live:
            self._go_live()
        return self.spice.vector(name)

    def measure(self, label, params, compute):
        """Figures that compute() takes from the current plot, cached under this state.

        params holds every number that compute() uses besides the vectors, so that it
        joins the key.
        """
        key = self.key(label, params)
        figures = self._read(key)
        if figures is not None:
            self.hits += 1
            return figures
        figures = compute()
        if not isinstance(figures, dict) or not figures:
            raise CacheError(f"{label}: a measurement must give named figures, not {figures!r}")
        self._write(key, figures)
        return {name: _value(np.asarray(value)) for name, value in figures.items()}

    def close(self):
        if self.live:
            self.live = False
            self.spice.command("remcirc")


def _value(array):
    return array.item() if array.ndim == 0 else array.copy()
