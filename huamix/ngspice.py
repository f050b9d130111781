"""ngspice shared-library session"""

import ctypes
import ctypes.util
import os
import re
import sys
from pathlib import Path

import numpy as np

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

# Treat these lines as a failed command, except in the echoed circuit title
ERROR_PATTERN = re.compile(r"\bError\b|\bERROR\b|aborted|[Tt]imestep too small")
EXEMPT_PATTERN = re.compile(r"^\s*Circuit:")


class SessionError(RuntimeError):
    """ngspice failed to load, parse or simulate."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("vname", ctypes.c_char_p),
        ("vtype", ctypes.c_int),
        ("vflags", ctypes.c_short),
        ("vrealdata", ctypes.POINTER(ctypes.c_double)),
        ("vcompdata", ctypes.c_void_p),
        ("vlength", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_initialised = False


def find_library(environ=None):
    """Path of libngspice: $NGSPICE_LIBRARY, the default install, then the linker."""
    environ = os.environ if environ is None else environ
    chosen = environ.get("NGSPICE_LIBRARY")
    if chosen:
        if not Path(chosen).is_file():
            raise SessionError(f"NGSPICE_LIBRARY={chosen} does not exist")
        return chosen
    if Path(DEFAULT_LIBRARY).is_file():
        return DEFAULT_LIBRARY
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SessionError("libngspice not found (set NGSPICE_LIBRARY)")
    return found


def osdi_files(environ=None):
    """The kit's OSDI model files, checked to exist."""
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise SessionError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = [folder / f"{name}.osdi" for name in OSDI_MODELS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SessionError(f"OSDI model missing: {', '.join(missing)}")
    return files


class Session:
    """One ngspice instance for the whole process, run synchronously."""

    def __init__(self, echo=False):
        global _initialised
        models = osdi_files()
        if _initialised:
            raise SessionError("ngspice can be initialised only once a process")
        self.echo = echo
        self.output = []
        self._pending = []
        self._exited = None

        self._library = ctypes.CDLL(find_library())
        self._library.ngSpice_Init.restype = ctypes.c_int
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.restype = ctypes.c_int
        self._library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._library.ngSpice_Circ.restype = ctypes.c_int
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(self._on_stat),
            _CONTROLLED_EXIT(self._on_exit),
            _BG_RUNNING(self._on_background),
        )
        status = self._library.ngSpice_Init(
            self._callbacks[0], self._callbacks[1], self._callbacks[2],
            None, None, self._callbacks[3], None)
        _initialised = True
        if status != 0:
            raise SessionError(f"ngSpice_Init returned {status}")

        # Drop whatever the start-up scripts printed, then load the kit
        self._pending = []
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")
        for path in models:
            self.command(f"osdi {path}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.output.append(line)
        self._pending.append(line)
        if self.echo:
            print(line, file=sys.stderr)
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_exit, ident, user):
        self._exited = status
        return 0

    def _on_background(self, running, ident, user):
        return 0

    def _check(self, what, status):
        lines, self._pending = self._pending, []
        if self._exited is not None:
            raise SessionError(f"{what}: ngspice exited with status {self._exited}")
        bad = [line for line in lines
               if ERROR_PATTERN.search(line) and not EXEMPT_PATTERN.search(line)]
        if bad:
            raise SessionError(f"{what}: {bad[0].strip()}")
        if status != 0:
            raise SessionError(f"{what}: ngspice returned {status}")

    def command(self, text):
        """Run one ngspice command and raise on a reported error."""
        self._pending = []
        status = self._library.ngSpice_Command(text.encode())
        self._check(text, status)

    def load(self, lines):
        """Load a circuit given as a list of netlist lines."""
        lines = [str(line) for line in lines]
        buffers = [ctypes.c_char_p(line.encode()) for line in lines] + [None]
        array = (ctypes.c_char_p * len(buffers))(*buffers)
        self._pending = []
        status = self._library.ngSpice_Circ(array)
        self._check("circuit load", status)

    def vector(self, name):
        """Copy of a real vector of the current plot."""
        self._pending = []
        info = self._library.ngGet_Vec_Info(name.encode())
        self._pending = []
        if not info:
            raise SessionError(f"vector '{name}' not found")
        length = info.contents.vlength
        if not info.contents.vrealdata:
            raise SessionError(f"vector '{name}' has no real data")
        return np.ctypeslib.as_array(info.contents.vrealdata, shape=(length,)).copy()
