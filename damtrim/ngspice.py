"""One ngspice session through libngspice, kept for a whole search."""
import ctypes
import ctypes.util
import math
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    for path in (os.environ.get("DAMTRIM_LIBNGSPICE"), ctypes.util.find_library("ngspice"),
                 "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if path and (os.path.exists(path) or "/" not in path):
            return path
    raise SimulationError("libngspice is not installed")


class Session:
    """Loads a netlist once; commands such as alterparam, reset and op then run in the same process.

    ngspice keeps its mismatch draws across alterparam and reset, so a whole trim search sees one
    sample.
    """

    _lib = None
    _active = None

    def __init__(self, lines, library=None):
        self.output = []
        self.errors = []
        self.exited = None
        cls = type(self)
        cls._active = self
        if cls._lib is None:
            try:
                cls._lib = ctypes.CDLL(library or library_path())
            except OSError as error:
                raise SimulationError(f"libngspice can't be loaded: {error}") from None
            # ngspice is initialised once a process; its callbacks reach whichever session is active
            cls._callbacks = (_SEND_CHAR(lambda *args: cls._active._char(*args)), _SEND_STAT(lambda *args: 0),
                              _EXIT(lambda *args: cls._active._exit(*args)))
            # the library reads .spiceinit from the current folder only, where the program also
            # honours SPICE_USERINIT_DIR, so ngspice is started there
            here = os.getcwd()
            os.chdir(os.environ.get("SPICE_USERINIT_DIR") or here)
            try:
                cls._lib.ngSpice_Init(*cls._callbacks, None, None, None, None)
            finally:
                os.chdir(here)
            cls._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            cls._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
            cls._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        array = (ctypes.c_char_p * (len(lines) + 2))(*[line.encode() for line in lines], b".end", None)
        if self._lib.ngSpice_Circ(array) != 0 or self.errors or self.exited is not None:
            raise SimulationError("netlist not loaded: " + self._last_errors())

    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        # ngspice sends its errors, and only some of its warnings, to stderr
        message = line[6:].strip().lower()
        if line.startswith("stderr") and (not message.startswith(("warning", "note")) or "ignored" in message):
            self.errors.append(line[6:].strip())
        return 0

    def _exit(self, status, immediate, quit_exit, ident, user):
        self.exited = status
        return 0

    def _last_errors(self):
        return "; ".join(self.errors[-3:]) or "no message"

    def command(self, text):
        self.errors.clear()
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0 or self.errors or self.exited is not None:
            raise SimulationError(f"'{text}' failed: {self._last_errors()}")

    def value(self, name):
        """The last point of a real vector of the current plot."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        result = info.contents.realdata[info.contents.length - 1]
        if not math.isfinite(result):
            raise SimulationError(f"vector {name} is not finite")
        return result

    def vector(self, name):
        """A whole real vector of the current plot."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SimulationError(f"no real vector {name}")
        result = np.ctypeslib.as_array(info.contents.realdata, shape=(info.contents.length,)).copy()
        if not np.all(np.isfinite(result)):
            raise SimulationError(f"vector {name} is not finite")
        return result
