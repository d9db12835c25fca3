import hashlib
import json
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fidal import ROOT
from fidal.kit import POWER, Corner, parse_devices
from fidal.ageing import stress
from fidal.measure import waveform
from fidal.measure.waveform import MeasureError, evaluate, probe_vectors
from fidal.spice import engine as binding
from fidal.spice.cache import Cache
from fidal.spice.engine import NgSpice, SpiceError, startup_digest

DECKS = Path(__file__).parent / "decks"
STEP_MIN, STEP_MAX = 10e-12, 100e-12

# the code between a run's inputs and its figures, whose source is part of every cache key
FIGURE_CODE = [Path(__file__), Path(binding.__file__), Path(waveform.__file__), Path(stress.__file__)]

# device quantities that a stressed circuit saves
STRESS_VECTORS = ("id", "vds", "vdsat")


class PointError(RuntimeError):
    """A point that cannot be measured; names the cell, arc, point and deck hash."""


def sim_options(path=None):
    with open(path or ROOT / "config/sim.toml", "rb") as handle:
        options = tomllib.load(handle)
    if set(options) != {"options", "init"}:
        raise ValueError("config/sim.toml must hold exactly options and init")
    return options


def configured_gmin(options):
    """The gmin that the options set (siemens); ngspice's own default of 1e-12 S is never
    taken silently."""
    found = re.findall(r"(?:^|\s)gmin\s*=\s*(\S+)", options["options"])
    if len(found) != 1:
        raise ValueError("the simulator options set gmin %d times, not once: %r" % (len(found), options["options"]))
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError("the simulator options set gmin to %r" % found[0]) from None
    if not value > 0:
        raise ValueError("the simulator options set gmin to %r" % found[0])
    return value


def pwl_text(points):
    """PWL time and value pairs, written so that times a femtosecond apart stay apart; times
    that do not rise as written raise, as ngspice warns on them."""
    times = ["%.12e" % t for t, _ in points]
    for before, after in zip(times, times[1:]):
        if not float(after) > float(before):
            raise MeasureError("PWL times do not rise: %s then %s" % (before, after))
    return " ".join("%s %.6g" % (t, v) for t, (_, v) in zip(times, points))


@dataclass
class Run:
    cell: str
    arc: str
    point: str
    sources: dict
    loads: dict
    tstop: float
    tmax: float
    probes: list
    shifts: dict = field(default_factory=dict)
    # a gmin of the run's own, else the configured one
    gmin: float = None

    def commands(self, devices, kit_delvto, gmin=None):
        """alter lines of the run; gmin, the one it runs at, is set on every run because an
        option persists in a loaded circuit as alter values do."""
        lines = [] if gmin is None else ["option gmin=%.6e" % gmin]
        for pin, points in sorted(self.sources.items()):
            lines.append("alter @v%s[pwl] = [ %s ]" % (pin.lower(), pwl_text(points)))
        for pin, farads in sorted(self.loads.items()):
            lines.append("alter cload_%s = %.6e" % (pin.lower(), farads))
        for device in devices:
            value = kit_delvto[device.path] + self.shifts.get(device.name, 0.0)
            lines.append("alter %s[delvto] = %.9e" % (device.path, value))
        return lines

    def tran(self):
        return "tran %.4e %.6e 0 %.4e" % (self.tmax / 10, self.tstop, self.tmax)


@dataclass(frozen=True)
class Fixture:
    """A test circuit: a subcircuit netlist with the ports of a cell, and its outputs. One of
    resistors and capacitors alone loads no device models."""
    name: str
    netlist: str
    outputs: tuple
    models: bool = False
    # its transistors, which take delvto as a cell's do, and whose stress vectors are saved
    devices: bool = False


@dataclass(frozen=True)
class Held:
    """A cell whose storage nodes start every run from .ic: levels is a tuple of (node, 0 or
    1) in the cell's own subcircuit. Each set of levels is a circuit of its own. A stressed
    one also saves the drain current, V_DS and V_DSAT of every device and the voltage of
    every held node."""
    cell: str
    levels: tuple
    stressed: bool = False
    # (pin, ((time, volts), ...)) of inputs whose waveforms the deck itself holds, too long
    # for one alter line; runs drive the other inputs
    waves: tuple = ()

    @property
    def name(self):
        return "%s %s %s" % (self.cell, "stressed" if self.stressed else "held",
                             " ".join("%s=%d" % item for item in self.levels))


def circuit_name(kit, target):
    if isinstance(target, Held):
        return Held(kit.full_name(target.cell), target.levels, target.stressed).name
    return target.name if isinstance(target, Fixture) else kit.full_name(target)


def code_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


class Circuit:
    """The deck of one cell in one netlist flavour, or of a fixture. A cell's devices come
    from its own netlist, because the flavours number them differently."""

    def __init__(self, kit, target, corner, options, netlists=None):
        self.kit = kit
        self.corner = Corner.parse(corner) if isinstance(corner, str) else corner
        self.options = options
        self.cell = circuit_name(kit, target)
        subckt = self.cell
        if isinstance(target, Fixture):
            netlist = target.netlist
            self.outputs = list(target.outputs)
            self.devices = parse_devices(netlist, target.name) if target.devices else []
        else:
            name = subckt = kit.full_name(target.cell if isinstance(target, Held) else target)
            if netlists is None:
                raise PointError("%s: no netlist flavour given" % self.cell)
            netlist = netlists.subcircuit(name)
            self.outputs = kit.outputs(self.corner.kit_name, name)
            self.devices = parse_devices(netlist, name)
        ports = netlist.split("\n", 1)[0].split()[2:]
        if isinstance(target, Held):
            netlist += initial_conditions(netlist, target.levels, self.corner.vdd, self.cell)
        self.power = [p for p in ports if p in POWER]
        self.pins = [p for p in ports if p not in self.power]
        self.inputs = [p for p in self.pins if p not in self.outputs]
        fixed = dict(target.waves) if isinstance(target, Held) else {}
        if set(fixed) - set(self.inputs):
            raise PointError("%s: the deck would hold waveforms of %s, which are not its inputs"
                             % (self.cell, ", ".join(sorted(set(fixed) - set(self.inputs)))))
        # the inputs that every run drives by alter
        self.driven = [p for p in self.inputs if p not in fixed]
        template = (DECKS / "cell.sp").read_text()
        sources = "\n".join(deck_source(p, fixed[p]) if p in fixed else "v%s %s 0 pwl(0 0 1 0)" % (p.lower(), p.lower())
                            for p in self.inputs)
        loads = "\n".join("cload_%s %s 0 1f" % (p.lower(), p.lower()) for p in self.outputs)
        saves = ["v(%s)" % p.lower() for p in self.pins] + ["i(v%s)" % p.lower() for p in self.inputs] + \
            ["i(vvpwr)", "i(vvpb)"]
        if (isinstance(target, Held) and target.stressed) or (isinstance(target, Fixture) and target.devices):
            saves += ["%s[%s]" % (device.path, quantity) for device in self.devices for quantity in STRESS_VECTORS]
        if isinstance(target, Held) and target.stressed:
            saves += ["v(xdut.%s)" % node.lower() for node, _ in target.levels]
        saves = " ".join(saves)
        models = '.lib "%s" %s' % (kit.model_library, self.corner.process)
        # an aged corner's devices go through aged copies of the kit's subcircuits
        for path in (netlists.includes() if netlists is not None and not isinstance(target, Fixture) else []):
            models += '\n.include "%s"' % path
        if isinstance(target, Fixture) and not target.models:
            models = "* no device models"
        self.deck = template.format(
            cell=self.cell, subckt=subckt, corner=self.corner.name, models=models, temp="%g" % self.corner.temp,
            options=options["options"], netlist=netlist, vdd="%g" % self.corner.vdd, sources=sources,
            ports=" ".join(p.lower() for p in ports), loads=loads, saves=saves)
        self.key = hashlib.sha256(self.deck.encode()).hexdigest()

    @property
    def vdd(self):
        return self.corner.vdd


class Simulator:
    """Runs points of one circuit on this process's libngspice, through the cache. A process
    holds one circuit for its whole life, because libngspice slows down with every circuit
    loaded into it."""

    def __init__(self, kit, corner, options, target, cache_path=None, netlists=None):
        self.kit = kit
        self.corner = corner
        self.options = options
        self.target = target
        self.netlists = netlists
        self.cache = Cache(cache_path) if cache_path else None
        self.engine = None
        self.kit_delvto = {}
        self.transients = 0
        self.hits = 0
        self.loads = []
        self.code = code_digest(FIGURE_CODE)
        self._circuit = None
        self._version = None
        self._spinit = None
        self.gmin = configured_gmin(options)

    def holds(self, cell):
        if isinstance(self.target, Held):
            if isinstance(cell, str):
                return cell == circuit_name(self.kit, self.target)
            return isinstance(cell, Held) and cell.levels == self.target.levels and \
                cell.stressed == self.target.stressed and cell.waves == self.target.waves and \
                self.kit.full_name(cell.cell) == self.kit.full_name(self.target.cell)
        if isinstance(self.target, Fixture):
            return cell in (self.target, self.target.name)
        return not isinstance(cell, (Fixture, Held)) and self.kit.full_name(cell) == self.kit.full_name(self.target)

    def circuit(self, cell):
        if not self.holds(cell):
            raise PointError("this process holds %s, not %s: a process holds one circuit"
                             % (circuit_name(self.kit, self.target), circuit_name(self.kit, cell)))
        if self._circuit is None:
            self._circuit = Circuit(self.kit, self.target, self.corner, self.options, self.netlists)
        return self._circuit

    def _start(self):
        if self.engine is None:
            self.engine = NgSpice()
            for line in self.options["init"]:
                self.engine.command(line)
        return self.engine

    def version(self):
        if self._version is None:
            self._version = self._start().version
        return self._version

    def spinit(self):
        if self._spinit is None:
            self._spinit = startup_digest()
        return self._spinit

    def key(self, circuit, run):
        text = json.dumps({
            "deck": circuit.deck, "sources": run.sources, "loads": run.loads, "shifts": run.shifts,
            "tran": run.tran(), "probes": run.probes, "init": self.options["init"], "gmin": self.run_gmin(run),
            "ngspice": self.version(), "spinit": self.spinit(),
            "models": self.kit.models_digest(circuit.corner.process), "code": self.code,
        }, sort_keys=True, default=float)
        return hashlib.sha256(text.encode()).hexdigest()

    def run_gmin(self, run):
        return self.gmin if run.gmin is None else run.gmin

    def simulate(self, run):
        circuit = self.circuit(run.cell)
        where = "%s %s %s" % (circuit.cell, run.arc, run.point)
        # alter changes only the sources and loads it names, so a run names them all
        if sorted(run.sources) != sorted(circuit.driven) or sorted(run.loads) != sorted(circuit.outputs):
            raise PointError("%s: the run drives %s and loads %s, but the circuit has inputs %s and "
                             "outputs %s" % (where, ", ".join(sorted(run.sources)) or "nothing",
                                             ", ".join(sorted(run.loads)) or "nothing",
                                             ", ".join(circuit.driven) or "none", ", ".join(circuit.outputs)))
        key = self.key(circuit, run)
        if self.cache:
            figures = self.cache.get(key)
            if figures is not None:
                self.hits += 1
                return figures
        where = "%s (deck %s)" % (where, key[:12])
        engine = self._start()
        try:
            if engine.circuit != circuit.key:
                began = time.perf_counter()
                engine.load(circuit.deck, circuit.key)
                self.loads.append(time.perf_counter() - began)
                self.kit_delvto = {d.path: engine.parameter(d.path + "[delvto]") for d in circuit.devices}
            for line in run.commands(circuit.devices, self.kit_delvto, self.run_gmin(run)):
                engine.command(line)
            engine.command("destroy all")
            engine.command(run.tran())
            names = {"time"}
            for probe in run.probes:
                names.update(probe_vectors(probe))
            vectors = {name: engine.vector(name) for name in names}
            figures = [evaluate(probe, vectors) for probe in run.probes]
        except (SpiceError, MeasureError) as error:
            raise PointError("%s: %s" % (where, error)) from None
        if not vectors["time"][-1] >= run.tstop * (1 - 1e-6):
            raise PointError("%s: the run stopped at %g s" % (where, vectors["time"][-1]))
        self.transients += 1
        if self.cache:
            self.cache.put(key, figures)
        return figures


def deck_source(pin, points, per_line=4):
    """A PWL source in the deck, a few points a line, since libngspice garbles long lines."""
    pairs = pwl_text(points).split(" ")
    pairs = [" ".join(pairs[k:k + 2]) for k in range(0, len(pairs), 2)]
    lines = ["v%s %s 0 pwl(%s" % (pin.lower(), pin.lower(), " ".join(pairs[:per_line]))]
    lines += ["+ %s" % " ".join(pairs[k:k + per_line]) for k in range(per_line, len(pairs), per_line)]
    return "\n".join(lines) + ")"


def initial_conditions(netlist, levels, vdd, where):
    """.ic of storage nodes inside the instance xdut, each at a rail."""
    nodes = set(re.findall(r"[^\s=]+", netlist.split("\n", 1)[1]))
    lines = []
    for node, level in levels:
        if node not in nodes:
            raise PointError("%s: the netlist has no node %s to hold" % (where, node))
        if level not in (0, 1):
            raise PointError("%s: node %s held at %r, not 0 or 1" % (where, node, level))
        lines.append(".ic v(xdut.%s)=%g" % (node.lower(), level * vdd))
    return "\n".join(lines) + "\n"


def sized_step(*durations):
    """Step limit from the shortest edge that the run must resolve. The truncation-error
    control (trtol) sets the step on every edge; the limit only bounds it on flat stretches."""
    if not durations or min(durations) <= 0:
        raise ValueError("step limit needs positive durations, not %r" % (durations,))
    return float(np.clip(2.0 * min(durations), STEP_MIN, STEP_MAX))
