"""One ngspice simulator in this process, through the shared library."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

# Lines that make a run worthless. A transient that had to find its own
# operating point leaves the bias wherever the first step put it.
FATAL = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|transient op finished|unable to open input file|undefined parameter|"
    r"no such command|could not find a valid modelname|too (few|many) parameters for subcircuit",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
    try:
        return ctypes.CDLL(name)
    except OSError as error:
        raise SpiceError(f"libngspice not found ({error})") from None


class Simulator:
    """Loads a deck once; commands then run in it, and every error raises."""

    def __init__(self, log=None):
        self.lib = _library()
        self.lines = []
        self.log = log
        self.exited = None

        # CALLBACKS
        def send_char(text, ident, user):
            line = text.decode(errors="replace")
            for prefix in ("stdout ", "stderr "):
                if line.startswith(prefix):
                    line = line[len(prefix):]
            self.lines.append(line)
            if self.log:
                self.log.write(line + "\n")
            return 0

        def send_stat(text, ident, user):
            return 0

        def controlled_exit(status, unload, on_quit, ident, user):
            self.exited = status
            return 0

        self._callbacks = (_SEND_CHAR(send_char), _SEND_STAT(send_stat), _EXIT(controlled_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]

        # The shared library reads no start-up file from SPICE_USERINIT_DIR, so
        # its lines (OSDI models, one thread) are sent here as commands.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise SpiceError("SPICE_USERINIT_DIR with a .spiceinit is needed for the kit's models")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def command(self, text):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        new = self.lines[start:]
        bad = []
        for index, line in enumerate(new):
            if FATAL.search(line):
                # ngspice names the failing card and the reason on the next two lines
                follow = new[index + 1:index + 3] if line.lower().startswith("error on line") else []
                bad.append(" ".join([line.strip(), *(part.strip() for part in follow)]))
        if status or bad or self.exited is not None:
            raise SpiceError(f"'{text}' failed: " + ("; ".join(bad[:5]) or f"status {status}, exit {self.exited}"))
        return new

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no real vector '{name}' in the current plot")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def complex_vector(self, name):
        """A complex vector (an AC or S-parameter result) as numpy."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.complex or info.contents.length <= 0:
            raise SpiceError(f"no complex vector '{name}' in the current plot")
        pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        flat = np.ctypeslib.as_array(pairs, shape=(2 * info.contents.length,))
        values = flat[0::2] + 1j * flat[1::2]
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"'{name}' is not finite")
        return values.copy()

    def complex(self, name):
        """Last point of a complex vector."""
        return complex(self.complex_vector(name)[-1])

    def value(self, name):
        data = self.vector(name)
        if data.size != 1 or not np.isfinite(data[0]):
            raise SpiceError(f"'{name}' is not one finite number")
        return float(data[0])
