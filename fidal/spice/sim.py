import hashlib
import json
import multiprocessing
import os
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fidal import MEASURE_VERSION, ROOT
from fidal.kit import Corner, Kit
from fidal.measure.waveform import MeasureError, evaluate
from fidal.spice.cache import Cache
from fidal.spice.engine import NgSpice, SpiceError

DECKS = Path(__file__).parent / "decks"
STEP_MIN, STEP_MAX = 10e-12, 100e-12


class PointError(RuntimeError):
    """A point that cannot be measured; names the cell, arc, point and deck hash."""


def sim_options(path=None):
    with open(path or ROOT / "config/sim.toml", "rb") as handle:
        options = tomllib.load(handle)
    if set(options) != {"options", "init"}:
        raise ValueError("config/sim.toml must hold exactly options and init")
    return options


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

    def commands(self, devices, kit_delvto):
        lines = []
        for pin, points in sorted(self.sources.items()):
            flat = " ".join("%.6e %.6g" % (t, v) for t, v in points)
            lines.append("alter @v%s[pwl] = [ %s ]" % (pin.lower(), flat))
        for pin, farads in sorted(self.loads.items()):
            lines.append("alter cload_%s = %.6e" % (pin.lower(), farads))
        for device in devices:
            value = kit_delvto[device.path] + self.shifts.get(device.name, 0.0)
            lines.append("alter %s[delvto] = %.9e" % (device.path, value))
        return lines

    def tran(self):
        return "tran %.4e %.6e 0 %.4e" % (self.tmax / 10, self.tstop, self.tmax)


class Circuit:
    """The deck of one cell, or of a fixture subcircuit given as netlist and outputs."""

    def __init__(self, kit, cell, corner, options, netlist=None, outputs=None):
        self.kit = kit
        self.corner = Corner.parse(corner) if isinstance(corner, str) else corner
        self.options = options
        if netlist is None:
            self.cell = kit.full_name(cell)
            netlist = kit.netlist(self.cell)
            cell_group = kit.cell_group(self.corner.kit_name, self.cell)
            outputs = [str(pin.args[0]).strip('"') for pin in cell_group.get_groups("pin")
                       if str(pin["direction"]).strip('"') == "output"]
            self.devices = kit.devices(self.cell)
        else:
            self.cell = cell
            self.devices = []
        ports = netlist.split("\n", 1)[0].split()[2:]
        self.power = [p for p in ports if p in ("VPWR", "VGND", "VPB", "VNB")]
        self.pins = [p for p in ports if p not in self.power]
        self.outputs = list(outputs)
        self.inputs = [p for p in self.pins if p not in self.outputs]
        template = (DECKS / "cell.sp").read_text()
        sources = "\n".join("v%s %s 0 pwl(0 0 1 0)" % (p.lower(), p.lower()) for p in self.inputs)
        loads = "\n".join("cload_%s %s 0 1f" % (p.lower(), p.lower()) for p in self.outputs)
        saves = " ".join(["v(%s)" % p.lower() for p in self.pins] +
                         ["i(v%s)" % p.lower() for p in self.inputs] + ["i(vvpwr)"])
        self.deck = template.format(
            cell=self.cell, corner=self.corner.name, model_library=kit.model_library,
            section=self.corner.process, temp="%g" % self.corner.temp, options=options["options"],
            netlist=netlist, vdd="%g" % self.corner.vdd, sources=sources,
            ports=" ".join(p.lower() for p in ports), loads=loads, saves=saves)
        self.key = hashlib.sha256(self.deck.encode()).hexdigest()

    @property
    def vdd(self):
        return self.corner.vdd


class Simulator:
    """Runs points on this process's libngspice, through the cache."""

    def __init__(self, kit, corner, options, cache_path=None, run_dir=None):
        self.kit = kit
        self.corner = corner
        self.options = options
        self.cache = Cache(cache_path) if cache_path else None
        self.run_dir = Path(run_dir) if run_dir else None
        self.circuits = {}
        self.engine = None
        self.kit_delvto = {}
        self.transients = 0
        self.hits = 0
        self._version = None

    def circuit(self, cell):
        if cell not in self.circuits:
            self.circuits[cell] = Circuit(self.kit, cell, self.corner, self.options)
        return self.circuits[cell]

    def _start(self):
        if self.engine is None:
            if self.run_dir:
                self.run_dir.mkdir(parents=True, exist_ok=True)
                os.chdir(self.run_dir)
            self.engine = NgSpice()
            for line in self.options["init"]:
                self.engine.command(line)
        return self.engine

    def version(self):
        if self._version is None:
            self._version = self._start().version
        return self._version

    def key(self, circuit, run):
        text = json.dumps({
            "deck": circuit.deck, "sources": run.sources, "loads": run.loads, "shifts": run.shifts,
            "tran": run.tran(), "probes": run.probes, "ngspice": self.version(),
            "models": self.kit.models_digest(circuit.corner.process), "measure": MEASURE_VERSION,
        }, sort_keys=True, default=float)
        return hashlib.sha256(text.encode()).hexdigest()

    def simulate(self, run):
        circuit = self.circuit(run.cell)
        key = self.key(circuit, run)
        if self.cache:
            figures = self.cache.get(key)
            if figures is not None:
                self.hits += 1
                return figures
        where = "%s %s %s (deck %s)" % (circuit.cell, run.arc, run.point, key[:12])
        engine = self._start()
        try:
            if engine.circuit != circuit.key:
                engine.load(circuit.deck, circuit.key)
                self.kit_delvto = {d.path: engine.parameter(d.path + "[delvto]") for d in circuit.devices}
            for line in run.commands(circuit.devices, self.kit_delvto):
                engine.command(line)
            engine.command("destroy all")
            engine.command(run.tran())
            names = {"time"}
            for probe in run.probes:
                names.add(probe[1])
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


_WORKER = {}


def _worker_start(queue, kit_args, corner, options, cache_path, run_root):
    index = queue.get()
    kit = Kit(*kit_args)
    _WORKER["sim"] = Simulator(kit, corner, options, cache_path, Path(run_root) / ("w%d" % index))


def _counted(sim, function, args):
    before = sim.transients, sim.hits
    value = function(sim, *args)
    return value, sim.transients - before[0], sim.hits - before[1]


def _worker_call(job):
    function, args = job
    return _counted(_WORKER["sim"], function, args)


class Pool:
    """Worker processes, each with one libngspice instance and its own run folder."""

    def __init__(self, kit, corner, workers=1, cache_path=None, run_root=None, options=None):
        self.options = options or sim_options()
        self.kit = kit
        self.corner = corner
        self.workers = workers
        self.transients = 0
        self.hits = 0
        self.counting = threading.Lock()
        run_root = Path(run_root or ROOT / "build/run")
        if workers <= 1:
            self.local = Simulator(kit, corner, self.options, cache_path, run_root / "w0")
            self.lock = threading.Lock()
            self.pool = None
        else:
            context = multiprocessing.get_context("spawn")
            queue = context.Queue()
            for index in range(workers):
                queue.put(index)
            kit_args = (str(kit.root.parent), kit.name, kit.library)
            self.pool = context.Pool(workers, _worker_start,
                                     (queue, kit_args, corner, self.options,
                                      str(cache_path) if cache_path else None, str(run_root)))

    def map(self, function, argument_lists):
        jobs = [(function, tuple(args)) for args in argument_lists]
        if self.pool is None:
            with self.lock:
                counted = [_counted(self.local, function, args) for _, args in jobs]
        else:
            counted = self.pool.map(_worker_call, jobs, chunksize=1)
        with self.counting:
            self.transients += sum(count for _, count, _ in counted)
            self.hits += sum(hits for _, _, hits in counted)
        return [value for value, _, _ in counted]

    def close(self):
        if self.pool is not None:
            self.pool.close()
            self.pool.join()


def sized_step(*durations):
    """Step limit from the shortest edge that the run must resolve. The truncation-error
    control (trtol) sets the step on every edge; the limit only bounds it on flat stretches."""
    if not durations or min(durations) <= 0:
        raise ValueError("step limit needs positive durations, not %r" % (durations,))
    return float(np.clip(2.0 * min(durations), STEP_MIN, STEP_MAX))
