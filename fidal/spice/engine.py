import ctypes
import hashlib
import os
import pwd
import re
from pathlib import Path

import numpy as np


# libngspice garbles a longer command without a word: an alter of a PWL source of 60 points
# (1,340 characters) set the source to zero, and one of 1,009 characters did so in one
# process and not in another
COMMAND_LIMIT = 960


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

# lines that libngspice prints on a good load or run; every other line is an error
HARMLESS = tuple(re.compile(pattern) for pattern in (
    r"^stdout Note: Compatibility modes selected: ",
    r"^stdout Circuit: ",
    r"^stdout option SCALE: Scale is set to [-+0-9.e]+ for instance and model parameters$",
    r"^stdout Doing analysis at TEMP = [-+0-9.]+ and TNOM = [-+0-9.]+$",
    r"^stdout Using (KLU|SPARSE [0-9.]+) as Direct Linear Solver$",
    r"^stdout No\. of Data Rows : \d+$",
    # the progress line of an analysis comes on neither stream and ends in a carriage return
    r"^ ?Reference value :\s+[-+0-9.e]+\s*$",
    r"^std(out|err)\s*$",
    # an operating point under .ic that converges only by gmin stepping, which ends well
    r"^stderr Note: Starting dynamic gmin stepping$",
    r"^stderr Note: Dynamic gmin stepping completed$",
))

LIBRARIES = ("/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
             "/usr/lib/libngspice.so.0")


def library_path():
    named = os.environ.get("FIDAL_LIBNGSPICE")
    if named:
        if not Path(named).is_file():
            raise SpiceError("FIDAL_LIBNGSPICE names no file: %s" % named)
        return Path(named)
    for path in LIBRARIES:
        if Path(path).is_file():
            return Path(path)
    raise SpiceError("libngspice not found in %s (set FIDAL_LIBNGSPICE)" % ", ".join(LIBRARIES))


def spinit_path(library=None):
    """The spinit file that libngspice runs at start, as its environment variables or its
    install prefix place it."""
    if os.environ.get("SPICE_SCRIPTS"):
        folders = [Path(os.environ["SPICE_SCRIPTS"])]
    elif os.environ.get("SPICE_LIB_DIR"):
        folders = [Path(os.environ["SPICE_LIB_DIR"]) / "scripts"]
    else:
        lib = Path(library or library_path()).resolve().parent
        folders = [prefix / "share/ngspice/scripts" for prefix in (lib.parent, lib.parent.parent)]
    for folder in folders:
        if (folder / "spinit").is_file():
            return folder / "spinit"
    raise SpiceError("no spinit in %s" % ", ".join(str(f) for f in folders))


def startup_digest():
    return hashlib.sha256(spinit_path().read_bytes()).hexdigest()


def check_startup(folder, homes=None):
    """libngspice reads .spiceinit from its working folder, else from the home folder, and
    neither is in the cache key: the folder's must be empty and a home folder holds none."""
    local = Path(folder) / ".spiceinit"
    if local.is_file() and local.read_text().strip():
        raise SpiceError("%s is not empty; it would change figures without changing the cache key"
                         % local)
    if homes is None:
        homes = {os.environ.get("HOME"), pwd.getpwuid(os.getuid()).pw_dir}
    for home in sorted(h for h in homes if h):
        path = Path(home) / ".spiceinit"
        if path.exists():
            raise SpiceError("%s would change figures without changing the cache key; remove it"
                             % path)


class NgSpice:
    """One libngspice instance; the library holds one per process, and the process one circuit."""

    _instance = None

    def __new__(cls):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start()
        return cls._instance

    def _start(self):
        check_startup(os.getcwd())
        self.lib = ctypes.CDLL(str(library_path()))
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
        out = self.command("version -s", expect=re.compile(r"^stdout \*\*"))
        for line in out:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise SpiceError("ngspice did not report its version: %r" % out)

    def command(self, text, expect=None):
        """Runs one command; lines that are neither harmless nor matched by expect raise."""
        if len(text) > COMMAND_LIMIT:
            raise SpiceError("%s: a command of %d characters, longer than the %d that libngspice takes whole"
                             % (text.split()[0], len(text), COMMAND_LIMIT))
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        out = self.lines[start:]
        self._check(text.split()[0] if text else "", out, status, expect)
        return out

    def _check(self, name, out, status, expect=None):
        problems = [line.strip() for line in out
                    if not any(p.search(line) for p in HARMLESS)
                    and not (expect and expect.search(line))]
        if self.exited is not None:
            problems.append("ngspice exited with status %s" % self.exited)
        if status != 0:
            problems.append("%s returned %d" % (name, status))
        if problems:
            raise SpiceError("%s: %s" % (name, "; ".join(problems[:5])))

    def load(self, deck_text, key):
        if self.circuit is not None:
            raise SpiceError("this process holds circuit %s already; a process loads one circuit"
                             % self.circuit[:12])
        lines = deck_text.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        status = self.lib.ngSpice_Circ(array)
        self._check("circuit", self.lines[start:], status)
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
        out = self.command("print %s" % path, expect=re.compile(r"^stdout \S+ = \S+$"))
        for line in out:
            match = re.match(r"stdout\s+\S+\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    break
        raise SpiceError("cannot read %s: %r" % (path, out[-3:]))


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="fidal.spice.engine",
                                     description="load libngspice and check its version")
    parser.add_argument("--require", help="the version that must load, such as 45")
    args = parser.parse_args(argv)
    engine = NgSpice()
    print("libngspice %s from %s, spinit %s" % (engine.version, library_path(), spinit_path()))
    if args.require and engine.version != args.require:
        print("libngspice %s is needed, not %s" % (args.require, engine.version))
        return 1
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except SpiceError as error:
        raise SystemExit("libngspice: %s" % error)
