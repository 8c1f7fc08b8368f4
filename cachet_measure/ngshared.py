# ==============================================================================
# ngshared.py  ngspice shared library driven from Python
# ==============================================================================
"""One ngspice instance in this process, for benches that search a transfer.

The circuit keeps its mismatch draw across alter, alterparam and reset, so a
search over trim codes sees one die.
"""

import ctypes
import ctypes.util

import numpy as np

from .checks import MeasureError


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# warnings such as "singular matrix" during gmin stepping are not failures
_ERROR_MARKS = ("error", "aborted", "simulation interrupted", "timestep too small")


class Ngspice:
    """A loaded libngspice; every command's errors raise MeasureError."""

    def __init__(self, library=None, log=None, init_file=None):
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self._lib = ctypes.CDLL(path)
        except OSError as error:
            raise MeasureError(f"cannot load the ngspice shared library {path}: {error}") from error
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._log = log
        self._lines = []
        self._exited = None
        # keep the callbacks referenced for the life of the library
        self._callbacks = (
            _SEND_CHAR(self._on_char), _SEND_STAT(lambda *args: 0), _EXIT(self._on_exit),
            _SEND_DATA(lambda *args: 0), _SEND_INIT(lambda *args: 0), _BG_RUNNING(lambda *args: 0),
        )
        self._lib.ngSpice_Init(*self._callbacks, None)
        if init_file is not None:
            self.run_init(init_file)

    def run_init(self, path):
        """Run each command of an ngspice init file.

        The shared library reads no .spiceinit of its own, so the OSDI device
        models and options that batch ngspice takes from there are given here.
        """
        try:
            with open(path) as handle:
                lines = [line.strip() for line in handle]
        except OSError as error:
            raise MeasureError(f"cannot read the ngspice init file {path}: {error}") from None
        for line in lines:
            if line and not line.startswith("*"):
                self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self._lines.append(line)
        if self._log is not None:
            self._log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        return 0

    def command(self, text):
        """Run one ngspice command; raise on any error it prints."""
        start = len(self._lines)
        self._exited = None
        status = self._lib.ngSpice_Command(text.encode())
        printed = self._lines[start:]
        errors = [line for line in printed
                  if line.startswith("stderr") and any(mark in line.lower() for mark in _ERROR_MARKS)]
        if status != 0 or errors or self._exited is not None:
            detail = "; ".join(errors) or f"status {status}, exit {self._exited}"
            raise MeasureError(f"ngspice command '{text}' failed: {detail}")
        return printed

    def vector(self, name):
        """A real vector of the current plot, copied."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise MeasureError(f"ngspice has no vector {name}")
        if not info.contents.real:
            raise MeasureError(f"ngspice vector {name} is complex, a real one was expected")
        values = np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"ngspice vector {name} holds non-finite values")
        return values

    def value(self, name):
        """The last value of a vector, e.g. a node voltage after op."""
        return float(self.vector(name)[-1])
