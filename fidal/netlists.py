import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from fidal import ROOT, check_flavour
from fidal.kit import KitError, parse_devices

BUILT = ROOT / "build" / "netlists"
EXTRACT = Path(__file__).parent / "magic" / "extract.tcl"


class ExtractionError(KitError):
    pass


class Netlists:
    """The cell netlists of one flavour, as the kit stage wrote them."""

    def __init__(self, flavour, root=None):
        self.flavour = check_flavour(flavour)
        self.folder = Path(root or BUILT) / flavour

    def path(self, name):
        return self.folder / ("%s.sp" % name)

    def subcircuit(self, name):
        path = self.path(name)
        if not path.is_file():
            raise KitError("no %s netlist of %s at %s (python -m fidal kit writes it)" % (self.flavour, name, path))
        return subcircuit(path.read_text(), name, str(path))

    def devices(self, name):
        return parse_devices(self.subcircuit(name), name)

    def includes(self):
        """Files that a deck of these netlists must include beside the kit's models."""
        return []


def subcircuit(text, name, where):
    """The .subckt block of one cell, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*" % re.escape(name), joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError("%s holds no subcircuit %s" % (where, name))
    return match.group(0) + "\n"


def signature(device):
    # drain and source are interchangeable, and the two netlists number devices differently
    return (device.model, device.gate, tuple(sorted((device.drain, device.source))), device.bulk,
            round(device.w, 4), round(device.l, 4))


def compare(plain, extracted, name):
    """The extracted subcircuit must have the plain one's ports in order and its devices."""
    ports = plain.split("\n", 1)[0].split()[2:]
    found = extracted.split("\n", 1)[0].split()[2:]
    if found != ports:
        raise ExtractionError("%s: the extracted netlist has the ports %s, the kit's netlist %s"
                              % (name, " ".join(found), " ".join(ports)))
    wanted = Counter(signature(d) for d in parse_devices(plain, name))
    got = Counter(signature(d) for d in parse_devices(extracted, name))
    if got != wanted:
        missing = sorted((wanted - got).elements())
        extra = sorted((got - wanted).elements())
        raise ExtractionError("%s: the extracted devices differ from the kit netlist's: %d missing (%s), "
                              "%d extra (%s)" % (name, len(missing), "; ".join(map(_text, missing[:3])),
                                                 len(extra), "; ".join(map(_text, extra[:3]))))


def _text(key):
    model, gate, ends, bulk, w, l = key
    return "%s gate %s between %s bulk %s w=%g l=%g" % (model, gate, " and ".join(ends), bulk, w, l)


def extract(kit, cell, work, magic="magic"):
    """Magic's capacitance-only extraction of the kit's layout of one cell, checked against
    the kit's netlist."""
    name = kit.full_name(cell)
    layout = kit.layout(name)
    if not layout.is_file():
        raise ExtractionError("%s: no layout at %s" % (name, layout))
    rcfile = kit.root / "libs.tech" / "magic" / ("%s.magicrc" % kit.name)
    if not rcfile.is_file():
        raise ExtractionError("%s: no Magic start-up file at %s" % (name, rcfile))
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    script = work / "run.tcl"
    script.write_text("set cell {%s}\nset layouts {%s}\nset out {%s}\nsource {%s}\n"
                      % (name, layout.parent, work.resolve(), EXTRACT))
    log = work / "magic.log"
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                              cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise ExtractionError("%s: Magic did not start: %s" % (name, error)) from None
    log.write_text(done.stdout)
    output = work / ("%s.spice" % name)
    if done.returncode != 0 or "fidal: extracted %s" % name not in done.stdout or not output.is_file():
        last = [line for line in done.stdout.splitlines() if line.strip()][-1:] or ["no output"]
        raise ExtractionError("%s: Magic's extraction failed with exit code %s (%s; log %s)"
                              % (name, done.returncode, last[0], log))
    try:
        extracted = subcircuit(output.read_text(), name, str(output))
    except KitError as error:
        raise ExtractionError("%s: %s" % (name, error)) from None
    compare(kit.netlist(name), extracted, name)
    return capacitors_in_order(extracted)


def capacitors_in_order(text):
    """The subcircuit with its capacitors sorted by their two nets and numbered again. Magic
    writes them in another order on every run, and the order of a circuit's elements moves
    ngspice's results by up to 0.2 ps, so an extracted release could not be reproduced."""
    lines = text.splitlines()
    capacitors = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ExtractionError("unexpected capacitor line %r" % line)
            capacitors.append((tuple(sorted(fields[1:3])), fields[3]))
    capacitors.sort()
    numbered = iter("C%d %s %s %s" % (number, ends[0], ends[1], value)
                    for number, (ends, value) in enumerate(capacitors))
    return "\n".join(next(numbered) if line.split() and line.split()[0][0] in "Cc" else line
                     for line in lines) + "\n"


def magic_version(magic="magic"):
    try:
        done = subprocess.run([magic, "--version"], stdin=subprocess.DEVNULL, capture_output=True,
                              text=True)
    except OSError as error:
        raise ExtractionError("Magic did not start: %s" % error) from None
    if done.returncode != 0 or not done.stdout.strip():
        raise ExtractionError("magic --version failed with exit code %s" % done.returncode)
    return done.stdout.strip().splitlines()[0]


def write(kit, cells, root=None, magic="magic"):
    """Both flavours of every cell, root/plain/CELL.sp and root/extracted/CELL.sp."""
    root = Path(root or BUILT)
    version = magic_version(magic)
    written = []
    for cell in cells:
        name = kit.full_name(cell)
        extracted = extract(kit, name, root / "extracted" / "magic" / name, magic)
        for flavour, head, text in (
                ("plain", "* %s from the kit's netlist\n" % name, kit.netlist(name)),
                ("extracted", "* %s extracted by Magic %s from %s, capacitance only\n"
                 % (name, version, kit.layout(name)), extracted)):
            path = root / flavour / ("%s.sp" % name)
            replace(path, "* generated by fidal (python -m fidal kit)\n" + head + text)
            written.append(path)
    return written


def replace(path, text):
    # workers of a running characterisation read these files, so an unchanged netlist is left
    # alone and a changed one appears whole
    if path.is_file() and path.read_text() == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
