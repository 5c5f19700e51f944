"""libngspice through ctypes, one instance per process."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """A failed or non-converged ngspice run."""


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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines of ngspice output that void a run
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|singular matrix"
    r"|unable to open|could not find|unknown (model|subckt)|iteration limit reached|gmin stepping failed"
    r"|source stepping failed|too (few|many) parameters|non-increasing|not found|there aren't any circuits|undefined parameter|warning: can't find",
    re.I,
)

_LIBRARY = None

# ngspice cuts longer control lines without saying so
LONGEST_COMMAND = 1000


def library_path():
    """Path of libngspice: $EFIDEL_LIBNGSPICE, else the one beside the ngspice on PATH, else the loader's."""
    if os.environ.get("EFIDEL_LIBNGSPICE"):
        return os.environ["EFIDEL_LIBNGSPICE"]
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        binary = Path(folder, "ngspice")
        if binary.is_file():
            for name in ("libngspice.so.0", "libngspice.so"):
                candidate = binary.resolve().parent.parent / "lib" / name
                if candidate.is_file():
                    return str(candidate)
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice not found (set EFIDEL_LIBNGSPICE)")
    return found


class NgSpice:
    """The process's one libngspice. Commands go in, lines come back in self.lines."""

    def __init__(self):
        global _LIBRARY
        if _LIBRARY is not None:
            raise SpiceError("libngspice is loaded once per process; use ngspice.instance()")
        self.lines = []
        self.exited = False
        self._keep = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(0),
            _SEND_INIT(0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self.lib = ctypes.CDLL(library_path(), mode=ctypes.RTLD_GLOBAL)
        self.lib.ngSpice_Init.restype = ctypes.c_int
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Init(*self._keep, None)
        _LIBRARY = self
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        if len(text) > LONGEST_COMMAND:
            raise SpiceError(f"ngspice command of {len(text)} characters is longer than {LONGEST_COMMAND}: {text[:60]}...")
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if status != 0 or self.exited:
            raise SpiceError(f"ngspice command failed: {text}\n" + "\n".join(output[-20:]))
        return output

    def checked(self, text):
        """A command whose output must hold no error line."""
        output = self.command(text)
        errors = [line for line in output if _ERROR.search(line)]
        if errors:
            raise SpiceError(f"ngspice: {text}: " + "; ".join(errors[:5]))
        return output

    def circuit(self, lines):
        """Load a deck given as lines; the first line is its title."""
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        output = self.lines[start:]
        errors = [line for line in output if _ERROR.search(line)]
        if status != 0 or errors:
            raise SpiceError("ngspice could not load the deck: " + "; ".join(errors[:5] or output[-5:]))
        return output

    def select(self, title, newest=False):
        """Make the loaded circuit with this title line the current one.

        Every command acts on the current circuit, which is the one loaded last, so a second testbench
        in the same process would otherwise take the first one's runs. alterparam needs the deck that
        only the newest circuit keeps, so with newest set an older circuit is an error. ngspice numbers
        its circuits from the newest, and may list a title in lower case.
        """
        listing = self.command("setcirc")
        for line in listing[1:]:
            fields = line.split("\t")
            if fields[-1].strip().lower() != title.strip().lower():
                continue
            if fields[0] == "Current":
                return
            if newest:
                raise SpiceError(f"{title!r} is no longer the newest circuit, and alterparam acts only on that one; "
                                 "load this testbench in a process of its own")
            self.checked(f"setcirc {fields[-2]}")
            return
        raise SpiceError(f"no loaded circuit is titled {title!r}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SpiceError(f"ngspice has no vector {name}")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()


def instance():
    """The process's libngspice, started on first use."""
    return _LIBRARY if _LIBRARY is not None else NgSpice()
