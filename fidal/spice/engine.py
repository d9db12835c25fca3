import ctypes
import ctypes.util
import os
import re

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


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# stderr lines that ngspice prints on a good run
_HARMLESS = (
    re.compile(r"^Note:"),
    re.compile(r"^Using (SPARSE|KLU)"),
    re.compile(r"^option SCALE"),
    re.compile(r"^Doing analysis"),
    re.compile(r"^\s*$"),
)
_FATAL = re.compile(r"error|abort|too small|singular|failed|not found|unknown|cannot|can't",
                    re.IGNORECASE)


def library_path():
    name = os.environ.get("FIDAL_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not name:
        for path in ("/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
            if os.path.exists(path):
                return path
        raise SpiceError("libngspice not found (set FIDAL_LIBNGSPICE)")
    return name


class NgSpice:
    """One libngspice instance; the library holds one per process."""

    _instance = None

    def __new__(cls):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start()
        return cls._instance

    def _start(self):
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = None

        @_PRINT
        def on_print(text, ident, user):
            self.lines.append(text.decode(errors="replace"))
            return 0

        @_EXIT
        def on_exit(status, unload, quit_, ident, user):
            self.exited = status
            return 0

        self._callbacks = (on_print, on_exit)
        self.lib.ngSpice_Init(on_print, None, on_exit, None, None, None, None)
        self.circuit = None
        self.version = self._version()

    def _version(self):
        out = self.command("version -s")
        for line in out:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise SpiceError("ngspice did not report its version: %r" % out)

    def command(self, text, check=True):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        out = self.lines[start:]
        if check:
            self._check(text, out, status)
        return out

    def _check(self, text, out, status):
        problems = []
        for line in out:
            if line.startswith("stderr "):
                body = line[7:]
                if any(p.search(body) for p in _HARMLESS):
                    continue
                if _FATAL.search(body):
                    problems.append(body)
        if self.exited is not None:
            problems.append("ngspice exited with status %s" % self.exited)
        if status != 0 and not problems:
            problems.append("command returned %d" % status)
        if problems:
            raise SpiceError("%s: %s" % (text.split()[0] if text else "", "; ".join(problems[:5])))

    def load(self, deck_text, key):
        if self.circuit is not None:
            self.command("remcirc", check=False)
        lines = [line for line in deck_text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        self.lib.ngSpice_Circ(array)
        self._check("circuit", self.lines[start:], 0)
        self.circuit = key

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError("no vector %s" % name)
        data = info.contents
        if not data.v_realdata or data.v_length == 0:
            raise SpiceError("vector %s is empty or complex" % name)
        return np.ctypeslib.as_array(data.v_realdata, (data.v_length,)).copy()

    def parameter(self, path):
        """Value of a device parameter such as @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]."""
        out = self.command("print %s" % path)
        for line in out:
            match = re.match(r"stdout\s+\S+\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    break
        raise SpiceError("cannot read %s: %r" % (path, out[-3:]))
