import json
import math
from dataclasses import dataclass

from fidal.ageing import config as ageing_config
from fidal.ageing.integrator import advance, substeps_for, threshold_shift
from fidal.ageing.netlist import held_levels
from fidal.cells import cell as describe
from fidal.kit import Corner
from fidal.measure.power import storage_levels
from fidal.measure.stimulus import Wave, ramp_time
from fidal.spice.sim import Held, PointError, Run, sized_step

RAIL_PCT = 10.0

# the clock rises a quarter cycle in and falls three quarters in, so that a period starts and
# ends with it low; the data pin moves in the low phase, an eighth of a cycle before its end
CLOCK_RISE, CLOCK_FALL, DATA_EDGE = 0.25, 0.75, 0.875


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Period:
    """One workload period T0 of a cell, run twice from .ic: the first settles, the second is
    averaged."""
    cycle: float
    cycles: int

    @property
    def length(self):
        return self.cycle * self.cycles


def start_levels(description, workload, cell_key, stored=0):
    """Levels at time zero: clock and data low, the side inputs as stated, the output at the
    stored level."""
    levels = {pin: 0 for pin in description.inputs()}
    levels.update(workload.sides.get(cell_key, {}))
    levels[description.output] = description.output_level(levels, stored)
    return levels


def target(cell_key, workload, header, vdd, stored=0, aged=False):
    """The stressed circuit, its storage nodes started by .ic at a stored level, and the
    workload's waveforms in its deck, which are too long for an alter line. The periodic state
    is 0 at the start of each period, which a start at 1 reaches within the settling period."""
    description = describe(cell_key)
    levels = start_levels(description, workload, cell_key, stored)
    waves, _ = sources(description, header, vdd, workload, cell_key)
    return Held(description.name, held_levels(storage_levels(description, levels), aged), stressed=True,
                waves=tuple((pin, tuple(points)) for pin, points in sorted(waves.items())))


def stressed(kit, corner, cell_key, workload, stored=0):
    """The stressed circuit of a cell at a corner."""
    corner = Corner.parse(corner) if isinstance(corner, str) else corner
    return target(cell_key, workload, kit.header(corner.kit_name), corner.vdd, stored, corner.aged)


def sources(description, header, vdd, workload, cell_key):
    """Input waveforms of two periods: the clock at the workload's frequency, the data pin
    toggling every 1/activity cycles, the side inputs held."""
    period = Period(1.0 / workload.frequency, workload.cycles)
    clock = Wave(header, vdd, 0)
    data_pin = ageing_config.workload_data(description)
    data = Wave(header, vdd, 0)
    every = workload.cycles // 2
    for cycle in range(2 * period.cycles):
        start = cycle * period.cycle
        clock.edge(start + CLOCK_RISE * period.cycle, workload.clock_slew, 1)
        clock.edge(start + CLOCK_FALL * period.cycle, workload.clock_slew, 0)
        if cycle % every == 0:
            data.edge(start + DATA_EDGE * period.cycle, workload.data_slew, 1 - data.level)
    found = {description.clock: clock.points, data_pin: data.points}
    levels = start_levels(description, workload, cell_key)
    for pin in description.inputs():
        if pin not in found:
            found[pin] = Wave(header, vdd, levels[pin]).points
    return found, period


def stress_run(sim, cell_key, config, shifts, stored=0):
    """The run of one step: every device's mean bond-breaking current over the second period,
    and every held node at the start and end of it."""
    description = describe(cell_key)
    held = stressed(sim.kit, sim.corner, cell_key, config.workload, stored)
    circuit = sim.circuit(held)
    header = sim.kit.header(circuit.corner.kit_name)
    period = Period(1.0 / config.workload.frequency, config.workload.cycles)
    start, stop = period.length, 2 * period.length
    probes = []
    for device in circuit.devices:
        c = config.coefficients(device.polarity)
        probes.append(("bond", device.path + "[id]", device.path + "[vds]", device.path + "[vdsat]",
                       device.w * 1e-6, c.c1, c.phi_it, c.mean_free_path, c.length, start, stop))
    for node, _ in held.levels:
        for when in (start, stop):
            probes.append(("value", "v(xdut.%s)" % node.lower(), when))
    largest = max([abs(value) for value in shifts.values()] or [0.0])
    run = Run(circuit.cell, "stress", "%d cycles at %.4g MHz, largest shift %.4g mV" % (
        period.cycles, config.workload.frequency / 1e6, largest * 1e3), {},
        {description.output: config.workload.load}, stop,
        sized_step(ramp_time(header, config.workload.clock_slew), ramp_time(header, config.workload.data_slew)),
        probes, shifts=dict(shifts))
    values = sim.simulate(run)
    count = len(circuit.devices)
    where = "%s %s %s" % (circuit.cell, run.arc, run.point)
    check_state(held.levels, values[count:], circuit.vdd, where)
    return {device.name: value for device, value in zip(circuit.devices, values[:count])}


def check_state(levels, volts, vdd, where):
    """Every held node at the same rail at the start and the end of the averaged period."""
    rail = RAIL_PCT / 100 * vdd
    for index, (node, _) in enumerate(levels):
        first, last = volts[2 * index], volts[2 * index + 1]
        found = [round(v / vdd) for v in (first, last)]
        if any(abs(v - level * vdd) > rail for v, level in zip((first, last), found)) or found[0] != found[1]:
            raise StressError("%s: node %s moved over the averaged period (%.3f V, then %.3f V)"
                              % (where, node, first, last))


def boundaries(config):
    """Step ends (s): every multiple of T1 below the last named age, and each named age, so
    that a named age that falls between multiples is reached by a shorter step."""
    last = max(config.ages.values())
    ends = {config.t1 * k for k in range(1, int(math.floor(last / config.t1 * (1 + 1e-12))) + 1)}
    ends = {end for end in ends if end <= last * (1 + 1e-12)}
    return sorted(ends | set(config.ages.values()))


def shift_sign(polarity):
    """A raised |Vth| is a positive delvto on NMOS and a negative one on PMOS."""
    return 1.0 if polarity == "n" else -1.0


def age(pool, cell_key, config, log=print):
    """The repeated procedure for one cell: simulate a period, integrate every device's trap
    density over the step with its mean bond-breaking current held, apply the shifts, and
    repeat to the last named age. Returns the trajectory of every device."""
    held = stressed(pool.kit, pool.corner, cell_key, config.workload)
    devices = pool.map(_devices, [(held,)])[0]
    density = {name: 0.0 for name, *_ in devices}
    shifts = {name: 0.0 for name, *_ in devices}
    record = {name: {"type": polarity, "w_um": w, "l_um": l, "ibb": [], "n_it": [0.0], "dvth": [0.0]}
              for name, polarity, w, l in devices}
    polarity = {name: kind for name, kind, *_ in devices}
    times = [0.0]
    for end in boundaries(config):
        duration = end - times[-1]
        means = pool.map(_stress_task, [(held, cell_key, config, tuple(sorted(shifts.items())))])[0]
        count = substeps_for(duration, config.t1, config.substeps)
        for name in density:
            c = config.coefficients(polarity[name])
            density[name] = advance(density[name], c.k * means[name], c.b, duration, count)
            shift = threshold_shift(density[name], config.c_ox)
            shifts[name] = shift_sign(polarity[name]) * shift
            record[name]["ibb"].append(means[name])
            record[name]["n_it"].append(density[name])
            record[name]["dvth"].append(shift)
        times.append(end)
        log("%s: step to %.4g s, largest shift %.3f mV" % (cell_key, end, 1e3 * max(abs(v) for v in shifts.values())))
    named = {label: times.index(seconds) for label, seconds in config.ages.items()}
    return {"cell": describe(cell_key).name, "times_s": times, "ages": named, "devices": record}


def _devices(sim, held):
    return [(d.name, d.polarity, d.w, d.l) for d in sim.circuit(held).devices]


def _stress_task(sim, held, cell_key, config, shifts):
    return stress_run(sim, cell_key, config, dict(shifts))


def largest(trajectory, label):
    """The greatest shift of any device at a named age (V)."""
    step = trajectory["ages"][label]
    return max(device["dvth"][step] for device in trajectory["devices"].values())


def write(trajectory, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(trajectory, indent=1, sort_keys=True) + "\n")


def report(trajectory, config, run):
    """The short report of one cell: the run, every coefficient, and the devices ranked by
    their shift at the last named age."""
    labels = list(config.ages)
    last = labels[-1]
    lines = ["hot-carrier stress of %s (generated by python -m fidal stress)" % trajectory["cell"],
             "run: %s" % run, "coefficients (config/ageing.toml):"]
    lines += ageing_config.lines(config)
    lines.append("devices by shift at %s, |dVth| in mV:" % last)
    lines.append("  %-6s %-4s %7s %7s %s" % ("device", "type", "W um", "L um", " ".join("%9s" % label for label in labels)))
    ranked = sorted(trajectory["devices"].items(),
                    key=lambda item: (-item[1]["dvth"][trajectory["ages"][last]], item[0]))
    for name, device in ranked:
        lines.append("  %-6s %-4s %7.3f %7.3f %s" % (
            name, device["type"], device["w_um"], device["l_um"],
            " ".join("%9.4f" % (1e3 * device["dvth"][trajectory["ages"][label]]) for label in labels)))
    lines.append("largest shift: %s" % ", ".join("%s %.4f mV" % (label, 1e3 * largest(trajectory, label))
                                                 for label in labels))
    return "\n".join(lines) + "\n"
