"""libngspice binding"""

import ctypes
import ctypes.util
import os
import re
import shutil
import tempfile

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that void a run even when ngspice returns zero
_FATAL = re.compile(
    r"(^|\W)(error|aborted|fatal|timestep too small|singular matrix|"
    r"could not find|unknown (parameter|subckt|model)|no such vector|"
    r"measure .* failed|failed)(\W|$)", re.IGNORECASE)
_HARMLESS = re.compile(
    r"(warning: .*redefin|note: |no compatibility mode|using spice|"
    r"reference value|binary raw file|option keepopinfo|"
    r"errors in the netlist?: none|error on line 0)", re.IGNORECASE)

# ngspice 45 keeps the first 1023 characters of a command
LONGEST_COMMAND = 1023

_instance = None


def _library_path():
    path = os.environ.get("WARMVT_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SpiceError("libngspice not found (set WARMVT_LIBNGSPICE)")
    return path


class NgSpice:
    """One libngspice instance; a process holds at most one."""

    def __init__(self, path=None):
        self._lib = ctypes.CDLL(path or _library_path())
        self._lines = []
        self._dead = None
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda *_: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda *_: 0),
            _SEND_INIT(lambda *_: 0),
            _BG_RUNNING(lambda *_: 0),
        )
        lib = self._lib
        lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, _SEND_DATA, _SEND_INIT,
                                     _BG_RUNNING, ctypes.c_void_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_Init(*self._callbacks, None)
        self.version = self._version()

    # callbacks
    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, _ident, _user):
        self._dead = f"ngspice exited with status {status}"
        return 0

    # plumbing
    def _check_alive(self):
        if self._dead:
            raise SpiceError(self._dead + "; this worker's instance is unusable")

    def _scan(self, lines, what):
        bad = [line for line in lines if _FATAL.search(line) and not _HARMLESS.search(line)]
        if bad:
            raise SpiceError(f"{what}: " + " | ".join(bad[:5]))

    def command(self, text):
        """Send one command and return what ngspice printed; raise on any error line."""
        self._check_alive()
        if len(text) > LONGEST_COMMAND:
            raise SpiceError(f"command of {len(text)} characters: ngspice cuts a command line at "
                             f"{LONGEST_COMMAND}, silently where the cut falls between words")
        start = len(self._lines)
        status = self._lib.ngSpice_Command(text.encode())
        out = self._lines[start:]
        self._check_alive()
        if status != 0:
            raise SpiceError(f"{text!r} returned {status}: " + " | ".join(out[-5:]))
        self._scan(out, text)
        return out

    def _version(self):
        out = self.command("version -s")
        for line in out:
            if "ngspice" in line.lower():
                return line.strip(" *")
        return " ".join(out).strip()

    def load(self, deck_text):
        """Load a circuit from text; raise when ngspice reports any error."""
        self._check_alive()
        lines = deck_text.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        start = len(self._lines)
        status = self._lib.ngSpice_Circ(array)
        out = self._lines[start:]
        self._check_alive()
        if status != 0:
            raise SpiceError("circuit load failed: " + " | ".join(out[-5:]))
        self._scan(out, "circuit load")
        return out

    def vector(self, name):
        self._check_alive()
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name!r} in plot {self.current_plot()}")
        vec = info.contents
        if vec.v_length <= 0:
            raise SpiceError(f"vector {name!r} is empty")
        if vec.v_realdata:
            return np.ctypeslib.as_array(vec.v_realdata, shape=(vec.v_length,)).copy()
        if vec.v_compdata:
            pairs = ctypes.cast(vec.v_compdata, ctypes.POINTER(ctypes.c_double))
            flat = np.ctypeslib.as_array(pairs, shape=(2 * vec.v_length,)).copy()
            return flat[0::2] + 1j * flat[1::2]
        raise SpiceError(f"vector {name!r} holds no data")

    def current_plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def vectors(self, plot=None):
        names = self._lib.ngSpice_AllVecs((plot or self.current_plot()).encode())
        result = []
        index = 0
        while names[index]:
            result.append(names[index].decode())
            index += 1
        return result

    def transcript(self):
        return list(self._lines)

    def clear(self):
        self._lines.clear()


def instance():
    """The process's one live libngspice instance."""
    global _instance, _generation
    if _instance is not None and _instance._dead:
        # ngSpice_Reset does not recover from a netlist error, and dlopen hands back
        # the same image for the same path, so load a fresh copy of the library
        _generation += 1
        folder = tempfile.mkdtemp(prefix="warmvt-ngspice-")
        path = os.path.join(folder, f"libngspice{_generation}.so")
        shutil.copy(_loaded_path(), path)
        _instance = NgSpice(path)
        _setup(_instance)
    if _instance is None:
        _instance = NgSpice()
        _setup(_instance)
    return _instance


def _loaded_path():
    with open("/proc/self/maps") as maps:
        for line in maps:
            if "libngspice" in line and "warmvt-ngspice-" not in line:
                return line.split()[-1]
    raise SpiceError("cannot locate the loaded libngspice")


def _setup(spice):
    spice.command("set num_threads=1")
    spice.command("set ngbehavior=hsa")
    spice.command("set ng_nomodcheck")


_generation = 0
