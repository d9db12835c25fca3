import os
import subprocess
from pathlib import Path

import numpy as np

from fidal.kit import POWER
from fidal.measure.bisect import RESOLUTION
from fidal.measure.capacitance import pin_capacitance
from fidal.measure.constraint import (EDGE_RULES, Scenario, constraint_point, constraint_references,
                                      greatest_ends, level_boundaries)


from fidal.measure.delay import clock_to_output
from fidal.measure.rules import judge
from fidal.measure.waveform import evaluate
from fidal.spice.sim import pwl_text, sim_options

CORNER = "tt_025C_1v80"
FAST = 0.01e-9
LOAD = 0.5e-15


# jobs for a pool's workers; each takes the worker's simulator first
def process_id(sim, cell):
    sim.circuit(cell)
    return os.getpid()


def engine_version(sim, cell):
    return sim.version(), os.getcwd()


def end_worker(sim, cell):
    # as a crash inside libngspice would
    os._exit(1)


def _relaxed_delay(sim, scenario):
    run, expect = scenario.build(scenario.relaxed)
    values = sim.simulate(run)
    if not judge(expect, values, scenario.vdd):
        raise AssertionError("the relaxed run of %s fails" % run.point)
    return values[2] - values[0]


def _passes(sim, scenario, offset, reference):
    run, expect = scenario.build(offset)
    return judge(expect, sim.simulate(run), scenario.vdd, reference)


def late_data(sim, cell):
    scenario = Scenario(sim, cell, 0, "rise", FAST, FAST, LOAD)
    return _passes(sim, scenario, -200e-12, _relaxed_delay(sim, scenario))


def _deciding(sim, cell, index, edge, related, own):
    """The entry, and the scenario of the level or history that sets it."""
    value = constraint_point(sim, cell, index, edge, related, own, LOAD)
    _, _, boundary = greatest_ends(level_boundaries(sim, cell, index, edge, related, own, LOAD), None, None)
    return value, boundary.scenario


def bisection_ends(sim, cell, index, edge):
    """The bisected value, and the verdicts at it and 0.3 ps short of it."""
    value, scenario = _deciding(sim, cell, index, edge, FAST, FAST)
    reference = _relaxed_delay(sim, scenario) if scenario.rule in EDGE_RULES else None
    return value, _passes(sim, scenario, value, reference), _passes(sim, scenario, value - 0.3e-12, reference)


def second_case(sim, cell, index, edge):
    """The bisected value at a 0.5 ns data slew, and for a second simulation the relaxed run
    and the runs at that value, one bisection step above it and 5 ps short of it."""
    value, scenario = _deciding(sim, cell, index, edge, FAST, 0.5e-9)
    offsets = (scenario.relaxed, value, value + RESOLUTION, value - 5e-12)
    runs = [scenario.build(offset) for offset in offsets]
    return value, scenario.rule, scenario.vdd, sim.circuit(cell).deck, runs


def aged_then_fresh(sim, cell, shift):
    circuit = sim.circuit(cell)
    shifts = {d.name: shift if d.polarity == "n" else -shift for d in circuit.devices}
    original = sim.simulate

    def aged(run):
        run.shifts = shifts
        return original(run)

    sim.simulate = aged
    try:
        aged_figures = clock_to_output(sim, cell, FAST, LOAD)
    finally:
        del sim.simulate
    before = sim.transients
    fresh = clock_to_output(sim, cell, FAST, LOAD)
    return aged_figures, fresh, sim.transients - before


def fresh_alone(sim, cell):
    return clock_to_output(sim, cell, FAST, LOAD), sim.transients, sim.hits


def capacitance(sim, fixture, pin):
    return pin_capacitance(sim, fixture, pin)


# second simulation by the ngspice program
def second_deck(deck, runs):
    """The runs as one deck with no alter, one copy of the cell per run with its own sources
    and load, and every vector written to out.txt."""
    lines, ports, cell = [], None, None
    for line in deck.splitlines():
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == "xdut":
            ports, cell = fields[1:-1], fields[-1]
        elif word in (".save", ".end") or word.startswith("cload_") or \
                (word.startswith("v") and "pwl(" in line):
            continue
        else:
            lines.append(line)
    names = []
    for copy, run in enumerate(runs):
        rename = {p: p if p.upper() in POWER else "%s_%d" % (p, copy) for p in ports}
        for pin, points in sorted(run.sources.items()):
            lines.append("v%s_%d %s 0 pwl(%s)" % (pin.lower(), copy, rename[pin.lower()], pwl_text(points)))
        for pin, farads in sorted(run.loads.items()):
            lines.append("cload_%s_%d %s 0 %.6e" % (pin.lower(), copy, rename[pin.lower()], farads))
        lines.append("xdut%d %s %s" % (copy, " ".join(rename[p] for p in ports), cell))
        names += ["v(%s)" % rename[p] for p in ports if p != rename[p]]
    tstop = max(run.tstop for run in runs)
    tmax = min(run.tmax for run in runs)
    lines += [".control", "tran %.4e %.6e 0 %.4e" % (tmax / 10, tstop, tmax), "set wr_singlescale",
              "set wr_vecnames", "wrdata out.txt %s" % " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_second(deck, runs, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(sim_options()["init"]) + "\n")
    (folder / "deck.sp").write_text(second_deck(deck, runs))
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def second_figures(process, runs, folder):
    """Each run's probes on its own copy's vectors."""
    output, _ = process.communicate()
    folder = Path(folder)
    if process.returncode != 0 or not (folder / "out.txt").is_file():
        raise RuntimeError("ngspice failed in %s: %s" % (folder, output[-2000:]))
    with open(folder / "out.txt") as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    vectors = {name: data[:, k] for k, name in enumerate(header)}
    figures = []
    for copy, (run, _) in enumerate(runs):
        own = {"time": vectors["time"]}
        for name in vectors:
            if name.endswith("_%d)" % copy):
                own[name[:-len("_%d)" % copy)] + ")"] = vectors[name]
        figures.append([evaluate(probe, own) for probe in run.probes])
    return figures


def relaxed_at_data_slews(sim, cell, index, edge, related, slews):
    return [next(iter(constraint_references(sim, cell, index, edge, related, slew, LOAD).values())) for slew in slews]


def history_ends(sim, cell, index):
    """Least passing offset of each history of a recovery or removal check, and the entry."""
    from fidal.measure.constraint import level_boundaries

    found = {boundary.scenario.stored: boundary.least()
             for boundary in level_boundaries(sim, cell, index, "rise", FAST, FAST, LOAD)}
    return found, constraint_point(sim, cell, index, "rise", FAST, FAST, LOAD)


# hot-carrier stress

def stress_means(sim, held, cell_key, config, shifts, stored):
    from fidal.ageing.procedure import stress_run

    return stress_run(sim, cell_key, config, dict(shifts), stored)


def delvto_after_stress(sim, held, cell_key, config, shifts):
    """The delvto of every device as the engine holds it after a stress run with shifts, and
    the kit's own."""
    from fidal.ageing.procedure import stress_run

    stress_run(sim, cell_key, config, dict(shifts))
    circuit = sim.circuit(held)
    return {d.name: (sim.engine.parameter(d.path + "[delvto]"), sim.kit_delvto[d.path], d.polarity)
            for d in circuit.devices}


def fixture_stress(sim, fixture, gate, drain, coefficients):
    """Mean bond-breaking current of a fixture's one device under a gate pulse, its drain port
    held at drain (V)."""
    from fidal.spice.sim import Run

    device = sim.circuit(fixture).devices[0]
    c = coefficients
    pulse = [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, gate), (3e-9, gate), (3.2e-9, 0.0), (5e-9, 0.0)]
    sources = {"d": [(0.0, drain), (5e-9, drain)], "g": pulse, "s": [(0.0, 0.0), (5e-9, 0.0)],
               "b": [(0.0, 0.0), (5e-9, 0.0)]}
    probe = ("bond", device.path + "[id]", device.path + "[vds]", device.path + "[vdsat]", device.w * 1e-6,
             c.c1, c.phi_it, c.mean_free_path, c.length, 0.0, 5e-9)
    return sim.simulate(Run(fixture.name, "stress", "gate %g V drain %g V" % (gate, drain), sources, {}, 5e-9,
                            20e-12, [probe]))[0]


# guideline estimate

def reference_deck(model, polarity, width_um, length_um, shift, vdd):
    """A deck of one reference device at |V_GS| = |V_DS| = VDD that prints its drain current
    fresh and with delvto moved by the shift, by alter in ngspice's own control language."""
    from fidal.kit import Kit

    device = "@m.x0.m%s[delvto]" % model
    rail = 0.0 if polarity == "n" else vdd
    other = vdd - rail
    sign = 1 if polarity == "n" else -1
    return "\n".join([
        "* second simulation of a guideline reference device",
        '.lib "%s" tt' % Kit().model_library, ".temp 25", ".option %s" % sim_options()["options"],
        "X0 d g s s %s w=%g l=%g" % (model, width_um, length_um),
        "vs s 0 %g" % rail, "vd d 0 %g" % other, "vg g 0 %g" % other,
        ".control", "set numdgt=12", "op", "print -i(vd)", "let kit = %s" % device, "let aged = kit + %.9e" % (sign * shift),
        "alter %s = $&aged" % device, "op", "print -i(vd)", ".endc", ".end", ""])


def run_reference_deck(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(sim_options()["init"]) + "\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise RuntimeError("ngspice failed: %s" % done.stdout[-2000:])
    found = [float(value) for value in __import__("re").findall(r"-i\(vd\) = ([-+0-9.eE]+)", done.stdout)]
    if len(found) != 2:
        raise RuntimeError("ngspice printed %d currents: %s" % (len(found), done.stdout[-2000:]))
    return found


def device_currents(sim, held, cell_key, config, shifts, names, times):
    """I_D of named devices at times of a stress run, and their delvto after it."""
    from fidal.ageing.procedure import stress_run

    circuit = sim.circuit(held)
    devices = {d.name: d for d in circuit.devices}
    original = sim.simulate
    extra = [("value", devices[name].path + "[id]", when) for name in names for when in times]

    def with_currents(run):
        run.probes = run.probes + extra
        values = original(run)
        found.extend(values[-len(extra):])
        return values[:-len(extra)]

    found = []
    sim.simulate = with_currents
    try:
        stress_run(sim, cell_key, config, dict(shifts))
    finally:
        del sim.simulate
    delvto = {name: sim.engine.parameter(devices[name].path + "[delvto]") for name in names}
    return found, delvto
