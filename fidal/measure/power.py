from fidal.cells import LogicError
from fidal.cells import cell as describe
from fidal.measure.delay import SUPPLIES, supply_energy, supply_probes
from fidal.measure.stimulus import Wave, ramp_time
from fidal.spice.sim import Held, PointError, Run, sized_step

# leakage: the power drawn is taken over the second half of the run, once it is flat
LEAKAGE_STOP = 2e-9
SETTLED = 0.01
SETTLED_AMPS = 1e-14

# leakage is run at a gmin that leaves the devices' own leakage alone, and again at a tenth
# of it, which must agree
LEAKAGE_GMIN = 1e-15
GMIN_AGREEMENT = 0.01

# internal energy of an input edge: time before the first edge and after each one
LEAD = 0.3e-9
QUIET = 1.0e-9
RAIL_PCT = 10.0


def parse_when(description, when):
    """Levels of a leakage state, one for each input and the output; anything else in the
    when, or a pin left out, is an error."""
    wanted = set(description.inputs()) | {description.output}
    levels = {}
    for term in str(when).split("&"):
        term = term.strip()
        level = 0 if term.startswith("!") else 1
        pin = term.lstrip("!").strip()
        if pin not in wanted or pin in levels or not pin.isidentifier():
            raise LogicError("%s: garbled when %r at %r" % (description.name, when, term))
        levels[pin] = level
    if set(levels) != wanted:
        raise LogicError("%s: when %r leaves out %s" % (description.name, when,
                                                        ", ".join(sorted(wanted - set(levels)))))
    return levels


def storage_levels(description, levels):
    """Storage nodes in one state. A latch's or a clock gate's one node holds its stored level.
    A flip-flop's slave holds the output, and its master follows the next state while the
    clock is low and holds the output while it is high. A clear empties the slave, and the
    master too while it holds."""
    output = description.output
    if description.kind != "flop":
        if len(description.storage) != 1:
            raise LogicError("%s: no storage node" % description.name)
        return ((description.storage[0], description.stored_level(levels)),)
    if len(description.storage) != 2:
        raise LogicError("%s: no master and slave storage nodes" % description.name)
    stored = levels[output]
    cleared = description.cleared(levels)
    if cleared and stored:
        raise LogicError("%s: state %r stores 1 under clear" % (description.name, levels))
    if not levels[description.clock]:
        master = description.next_state({**levels, "IQ": stored})
    else:
        master = 0 if cleared else stored
    return ((description.storage[0], master), (description.storage[1], stored))


def held(cell_key, levels, aged=False):
    """The circuit of a state, its storage nodes named as the aged netlists name them on an
    aged corner."""
    from fidal.ageing.netlist import held_levels

    description = describe(cell_key)
    return Held(description.name, held_levels(storage_levels(description, levels), aged))


def gmin_agreement(figure, tenth, gmin, where):
    """The leakage at the configured gmin, once the run at a tenth of it agrees within
    GMIN_AGREEMENT; else the state fails with both figures."""
    if abs(figure - tenth) > GMIN_AGREEMENT * abs(tenth):
        raise PointError("%s: leakage %.5g W at gmin %.3g S and %.5g W at %.3g S differ by more than %g%%"
                         % (where, figure, gmin, tenth, gmin / 10, GMIN_AGREEMENT * 100))
    return figure


def leakage(sim, target, cell_key, when):
    """Power (watts) that every source gives in one state of the kit's when list (the supply,
    the n-well and the inputs held high), the stored state set by .ic on the storage nodes, at
    the configured gmin and checked at a tenth of it."""
    where = "%s leakage when %s" % (sim.circuit(target).cell, when)
    if sim.gmin > LEAKAGE_GMIN:
        raise PointError("%s: the configured gmin %.3g S is above %.3g S" % (where, sim.gmin, LEAKAGE_GMIN))
    figure = _leakage(sim, target, cell_key, when, None)
    tenth = _leakage(sim, target, cell_key, when, sim.gmin / 10)
    return gmin_agreement(figure, tenth, sim.gmin, where)


def _leakage(sim, target, cell_key, when, gmin):
    description = describe(cell_key)
    levels = parse_when(description, when)
    circuit = sim.circuit(target)
    vdd = circuit.vdd
    header = sim.kit.header(circuit.corner.kit_name)
    half = LEAKAGE_STOP / 2
    sources = {pin: Wave(header, vdd, levels[pin]).points for pin in circuit.inputs}
    volts = {supply: vdd for supply in SUPPLIES}
    volts.update({"i(v%s)" % pin.lower(): levels[pin] * vdd for pin in circuit.inputs if levels[pin]})
    probes = [probe for current in volts for probe in (
        ("integral", current, half, LEAKAGE_STOP), ("value", current, half), ("value", current, LEAKAGE_STOP))]
    node = "v(%s)" % description.output.lower()
    probes += [("min", node, half, LEAKAGE_STOP), ("max", node, half, LEAKAGE_STOP)]
    run = Run(circuit.cell, "leakage", "when %s%s" % (when, "" if gmin is None else ", gmin %.3g S" % gmin),
              sources, {p: 0.0 for p in circuit.outputs}, LEAKAGE_STOP, sized_step(LEAKAGE_STOP / 20), probes,
              gmin=gmin)
    values = sim.simulate(run)
    where = "%s %s %s" % (circuit.cell, run.arc, run.point)
    _output_kept(values[-2], values[-1], levels[description.output], vdd, where)
    figures = [values[3 * k:3 * k + 3] for k in range(len(volts))]
    # power is positive where a source gives current, which ngspice counts negative
    middle = -sum(v * found[1] for v, found in zip(volts.values(), figures))
    end = -sum(v * found[2] for v, found in zip(volts.values(), figures))
    if abs(middle - end) > max(SETTLED * abs(end), SETTLED_AMPS * vdd):
        raise PointError("%s: the power drawn did not settle (%.4g W, then %.4g W)" % (where, middle, end))
    return -sum(v * found[0] for v, found in zip(volts.values(), figures)) / half


def _output_kept(low, high, level, vdd, where):
    rail = RAIL_PCT / 100 * vdd
    if (level and low < vdd - rail) or (not level and high > rail):
        raise PointError("%s: the output left its stored level %d (%.3f to %.3f V)" % (where, level, low, high))


def still_states(description, pin, whens):
    """States of the kit's when list, with pin low, in which pin's rise and then its fall
    move no output."""
    found = []
    for when in whens:
        levels = parse_when(description, when)
        if levels[pin]:
            continue
        stored = description.stored_level(levels)
        risen = description.stored_after(levels, stored, pin, 1)
        fallen = description.stored_after({**levels, pin: 1}, risen, pin, 0)
        outputs = {description.output_level({**levels, pin: 1}, risen),
                   description.output_level(levels, fallen)}
        if risen == fallen == stored and outputs == {levels[description.output]}:
            found.append(when)
    if not found:
        raise LogicError("%s: no state of the kit leaves the output still as %s moves" % (description.name, pin))
    return found


def input_energy(sim, target, cell_key, pin, slew, when):
    """Energy (joules) of a rise and then a fall of an input that moves no output, in one
    state, from the supply, less leakage."""
    description = describe(cell_key)
    levels = parse_when(description, when)
    circuit = sim.circuit(target)
    vdd = circuit.vdd
    header = sim.kit.header(circuit.corner.kit_name)
    ramp = ramp_time(header, slew)
    rise_at = LEAD + ramp / 2
    fall_at = rise_at + ramp + QUIET
    stop = fall_at + ramp / 2 + QUIET
    sources = {p: Wave(header, vdd, levels[p]).points for p in circuit.inputs if p != pin}
    sources[pin] = Wave(header, vdd, 0).edge(rise_at, slew, 1).edge(fall_at, slew, 0).points
    windows = [(rise_at - ramp / 2, fall_at - ramp / 2), (fall_at - ramp / 2, stop)]
    probes = [probe for start, end in windows for probe in supply_probes(start, end)]
    node = "v(%s)" % description.output.lower()
    probes += [("min", node, LEAD / 2, stop), ("max", node, LEAD / 2, stop)]
    run = Run(circuit.cell, "%s power" % pin, "slew %.4g ns when %s" % (slew * 1e9, when), sources,
              {p: 0.0 for p in circuit.outputs}, stop, sized_step(ramp), probes)
    values = sim.simulate(run)
    _output_kept(values[-2], values[-1], levels[description.output], vdd, "%s %s %s" % (circuit.cell, run.arc, run.point))
    count = 2 * len(SUPPLIES)
    return tuple(supply_energy(values[count * k:count * (k + 1)], vdd, end - start)
                 for k, (start, end) in enumerate(windows))
