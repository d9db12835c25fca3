import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from fidal.liberty.header import parse, read_header, split_cells
from fidal.liberty.tables import find_timing, unquote

KITS = {"sky130A": "sky130_fd_sc_hd"}
POWER = ("VPWR", "VGND", "VPB", "VNB")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def path(self):
        return "@m.xdut.%s.m%s" % (self.name.lower(), self.model)

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def parse(cls, name):
        match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)(?:_(\w+))?", name)
        if not match:
            raise KitError("corner %r is not of the form tt_025C_1v80" % name)
        temp = float(match.group(3)) * (-1 if match.group(2) else 1)
        return cls(name, match.group(1), float("%s.%s" % (match.group(4), match.group(5))), temp)

    @property
    def kit_name(self):
        return re.sub(r"_[0-9.]+y$", "", self.name)

    @property
    def aged(self):
        """A named age of a fresh corner, as tt_025C_1v80_10y."""
        return self.name != self.kit_name


class Kit:
    def __init__(self, root=None, name=None, library=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        name = name or os.environ.get("PDK", "sky130A")
        if name not in KITS:
            raise KitError("kit %s is not supported (known: %s)" % (name, ", ".join(KITS)))
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError("no kit %s under %s" % (name, root))
        self.name = name
        self.library = library or KITS[name]
        self.model_library = self.root / "libs.tech/combined/sky130.lib.spice"
        self.netlist_file = self.root / "libs.ref" / self.library / "spice" / ("%s.spice" % self.library)
        for path in (self.model_library, self.netlist_file):
            if not path.is_file():
                raise KitError("kit file missing: %s" % path)

    def full_name(self, cell):
        return cell if cell.startswith(self.library + "__") else "%s__%s" % (self.library, cell)

    # models
    @functools.lru_cache(maxsize=None)
    def model_files(self, section):
        """The model library and every file that its section includes, in turn."""
        text = self.model_library.read_text()
        match = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl\s+%s" % (section, section), text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError("%s has no section %s" % (self.model_library, section))
        files = [self.model_library]
        _included(match.group(1), self.model_library.parent, files)
        return files

    @functools.lru_cache(maxsize=None)
    def models_digest(self, section):
        digest = hashlib.sha256()
        for path in self.model_files(section):
            digest.update(str(path).encode())
            digest.update(path.read_bytes())
        return digest.hexdigest()

    # netlists
    @functools.lru_cache(maxsize=None)
    def netlist(self, cell):
        cell = self.full_name(cell)
        text = self.netlist_file.read_text()
        match = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(cell), text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError("cell %s is not in %s" % (cell, self.netlist_file))
        return match.group(0) + "\n"

    def ports(self, cell):
        return self.netlist(cell).splitlines()[0].split()[2:]

    def devices(self, cell):
        return parse_devices(self.netlist(cell), self.full_name(cell))

    def layout(self, cell):
        return self.root / "libs.ref" / self.library / "mag" / ("%s.mag" % self.full_name(cell))

    # liberty
    def liberty_path(self, corner):
        # an aged corner takes the header, grids and tables of its fresh corner
        corner = Corner.parse(corner).kit_name
        path = self.root / "libs.ref" / self.library / "lib" / ("%s__%s.lib" % (self.library, corner))
        if not path.is_file():
            raise KitError("no kit Liberty for corner %s: %s" % (corner, path))
        return path

    @functools.lru_cache(maxsize=None)
    def _liberty_text(self, corner):
        return split_cells(self.liberty_path(corner).read_text())

    @functools.lru_cache(maxsize=None)
    def header(self, corner):
        head, _ = self._liberty_text(corner)
        return read_header(self.liberty_path(corner), head + "cell (x) {}\n}\n")

    @functools.lru_cache(maxsize=None)
    def cell_group(self, corner, cell):
        head, cells = self._liberty_text(corner)
        cell = self.full_name(cell)
        if cell not in cells:
            raise KitError("cell %s is not in the kit Liberty of %s" % (cell, corner))
        library = parse(head + cells[cell] + "\n}\n", "kit cell %s" % cell)
        return library.get_groups("cell")[0]

    def outputs(self, corner, cell):
        group = self.cell_group(corner, cell)
        return [unquote(pin.args[0]) for pin in group.get_groups("pin")
                if unquote(pin["direction"]) == "output"]

    def inputs(self, corner, cell):
        outputs = self.outputs(corner, cell)
        return [p for p in self.ports(cell) if p not in POWER and p not in outputs]

    def leakage_states(self, corner, cell):
        """The when of every leakage_power group of the kit's cell, in the kit's order."""
        states = []
        for group in self.cell_group(corner, cell).get_groups("leakage_power"):
            when = group.get("when")
            if when is None:
                raise KitError("%s: a leakage_power group of the kit has no when" % self.full_name(cell))
            states.append(unquote(when))
        if not states:
            raise KitError("%s: the kit gives no leakage state" % self.full_name(cell))
        return states

    def power_slews(self, corner, cell, pin):
        """index_1 of the kit's rise_power table of an input pin, in the library's time unit."""
        group = self.cell_group(corner, cell)
        for found in group.get_groups("pin"):
            if unquote(found.args[0]) != pin:
                continue
            for power in found.get_groups("internal_power"):
                for table in power.get_groups("rise_power"):
                    return [float(v) for v in table.get_array("index_1")[0]]
        raise KitError("%s: the kit gives pin %s no rise_power table" % (self.full_name(cell), pin))

    def timing(self, corner, cell, pin, related, timing_type):
        """The kit's timing group of one arc or check."""
        return find_timing(self.cell_group(corner, cell), pin, related, timing_type)

    def area(self, cell):
        """Area from the kit's LEF abstract (SIZE), in square microns."""
        name = self.full_name(cell)
        path = self.root / "libs.ref" / self.library / "lef" / ("%s.lef" % self.library)
        text = path.read_text()
        match = re.search(r"MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(name), text, re.DOTALL)
        if not match:
            raise KeyError("no SIZE for %s in %s" % (name, path))
        return float(match.group(1)) * float(match.group(2))


def parse_devices(text, cell):
    """The transistors of one subcircuit, as the kit writes them: Xname d g s b model w= l= ..."""
    devices = []
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        try:
            params = dict(item.split("=") for item in fields[6:])
            devices.append(Device(fields[0], fields[5], fields[1], fields[2], fields[3], fields[4],
                                  _length(params["w"]), _length(params["l"])))
        except (IndexError, KeyError, ValueError):
            raise KitError("cell %s: unparsed device line %r" % (cell, line)) from None
    if not devices:
        raise KitError("cell %s has no devices" % cell)
    return devices


def _included(text, folder, found):
    # ngspice takes a relative include from the folder of the file that names it
    for name in re.findall(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', text, re.MULTILINE | re.IGNORECASE):
        path = (folder / name).resolve()
        if path in found:
            continue
        if not path.is_file():
            raise KitError("model file missing: %s" % path)
        found.append(path)
        _included(path.read_text(errors="replace"), path.parent, found)


def _length(text):
    # the kit writes w=420000u with .option scale=1e-6 in its model files
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise KitError("garbled device size %r" % text)
    value = float(match.group(1)) * (1e-6 if match.group(2) else 1.0)
    return value

