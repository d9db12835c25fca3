from fidal.cells import cell as describe
from fidal.measure.stimulus import SETUP_SLEW, Wave, context, ramp_time, settle_time
from fidal.spice.sim import PointError, Run, sized_step

# the supplies at VDD: the cell's power pin and its n-well
SUPPLIES = ("i(vvpwr)", "i(vvpb)")


def edge_probes(node, levels, edge, start, stop):
    """Probes of an output edge: threshold crossing and the two slew crossings."""
    return [("cross", node, levels.output[edge], edge, start, stop),
            ("cross", node, levels.lower[edge], edge, start, stop),
            ("cross", node, levels.upper[edge], edge, start, stop)]


def edge_figures(values, reference, edge, levels, where):
    middle, lower, upper = values
    if None in (reference, middle, lower, upper):
        raise PointError("%s: output %s edge not found" % (where, edge))
    slew = (upper - lower) if edge == "rise" else (lower - upper)
    if not slew > 0:
        raise PointError("%s: output %s edge reaches its upper slew threshold first" % (where, edge))
    return middle - reference, slew * levels.derate


def supply_probes(start, end):
    """Charge of each supply over a window, and its current at the window's start."""
    return [probe for supply in SUPPLIES
            for probe in (("integral", supply, start, end), ("value", supply, start))]


def supply_energy(values, vdd, window, load=0.0):
    """Energy of one event from the supplies' charge over its window (ngspice's source current
    is positive into the + node), less the leakage that flows before the event over the same
    time and the load's CV^2 where the supply charges the load. values holds the figures of
    supply_probes."""
    if len(values) != 2 * len(SUPPLIES):
        raise PointError("%d supply figures, not %d" % (len(values), 2 * len(SUPPLIES)))
    charge = sum(values[0::2])
    leakage = sum(values[1::2])
    return -charge * vdd + leakage * vdd * window - load * vdd ** 2


def slowest(figures):
    """The greatest of each figure over the side states of one point."""
    if not figures:
        raise PointError("no side state was measured")
    return {name: max(found[name] for found in figures) for name in figures[0]}


def _arc_timing(sim, cell_key, slew, load, arc):
    """The cell's context, and the ramp and settled half period of an arc's runs at a slew."""
    description, circuit, header, levels = context(sim, cell_key)
    ramp = ramp_time(header, slew)
    half = ramp + settle_time(circuit, arc.output, load, ramp) + 0.2e-9
    return description, circuit, header, levels, ramp, half


def _held_inputs(description, others, header, vdd):
    return {pin: Wave(header, vdd, level).points for pin, level in list(description.idle.items()) + list(others)}


def clock_to_output(sim, cell_key, slew, load, arc_index=0):
    """cell_rise, cell_fall, rise_transition, fall_transition in seconds, and the energies
    rise_power and fall_power in joules, each the greatest over the arc's side states."""
    description = describe(cell_key)
    arc = description.arcs[arc_index]
    return slowest([_clock_side(sim, cell_key, slew, load, arc, side) for side in arc.sides])


def _clock_side(sim, cell_key, slew, load, arc, side):
    description, circuit, header, levels, ramp, half = _arc_timing(sim, cell_key, slew, load, arc)
    pin, others = side
    vdd = circuit.vdd
    first = ramp / 2 + 50e-12
    clock = Wave(header, vdd, 0)
    for index in range(5):
        clock.edge(first + index * half, slew, 1 - index % 2)
    data = Wave(header, vdd, 0).edge(first + half, SETUP_SLEW, 1).edge(first + 3 * half, SETUP_SLEW, 0)
    sources = {arc.related: clock.points, pin: data.points, **_held_inputs(description, others, header, vdd)}
    rise_at, fall_at = first + 2 * half, first + 4 * half
    stop = fall_at + half
    # each event's energy runs from the start of its clock edge to the start of the next edge
    windows = [(rise_at - ramp / 2, first + 3 * half - ramp / 2), (fall_at - ramp / 2, stop)]
    return _two_edges(sim, circuit, levels, arc, sources, slew, load, ramp, half, (rise_at, fall_at),
                      ("rise", "rise"), windows, others)


def clear_to_output(sim, cell_key, slew, load, arc_index=1):
    """cell_fall and fall_transition of a clear arc in the state its description holds."""
    description, circuit, header, levels = context(sim, cell_key)
    arc = description.arcs[arc_index]
    state = dict(arc.state)
    vdd = circuit.vdd
    ramp = ramp_time(header, slew)
    half = ramp + settle_time(circuit, arc.output, load, ramp) + 0.2e-9
    first = SETUP_SLEW + 50e-12
    clock = Wave(header, vdd, 0).edge(first, SETUP_SLEW, 1)
    data = Wave(header, vdd, 1)
    if state["CLK"] == 0:
        clock.edge(first + half, SETUP_SLEW, 0)
    if state["D"] == 0:
        data.edge(first + half, SETUP_SLEW, 0)
    clear_at = first + 2 * half
    clear = Wave(header, vdd, 1).edge(clear_at, slew, 0)
    stop = clear_at + half
    node = "v(%s)" % arc.output.lower()
    probes = ([("cross", "v(%s)" % arc.related.lower(), levels.input["fall"], "fall",
                clear_at - ramp, clear_at + ramp)] +
              edge_probes(node, levels, "fall", clear_at - ramp / 2, stop) +
              [("value", node, clear_at - ramp / 2), ("value", node, stop)] +
              supply_probes(clear_at - ramp / 2, stop))
    point = "slew %.4g ns load %.4g pF when %s" % (slew * 1e9, load * 1e12, arc.when)
    run = Run(circuit.cell, "%s-%s" % (arc.related, arc.output), point,
              {"CLK": clock.points, "D": data.points, arc.related: clear.points},
              {arc.output: load}, stop, sized_step(ramp, half / 20), probes)
    values = sim.simulate(run)
    where = "%s %s %s" % (circuit.cell, run.arc, point)
    if not (values[4] > 0.9 * vdd and values[5] < 0.1 * vdd):
        raise PointError("%s: output did not settle in its window" % where)
    delay, transition = edge_figures(values[1:4], values[0], "fall", levels, where)
    return {"cell_fall": delay, "fall_transition": transition,
            "fall_power": supply_energy(values[6:10], vdd, stop - clear_at + ramp / 2)}


def follower(sim, cell_key, slew, load, arc_index=0):
    """A combinational arc of a latch held open (D to Q) or of a clock gate with its latch
    high (CLK to GCLK): the related pin rises and falls with the other inputs at the arc's
    side state, and the output follows. cell_rise, cell_fall, the transitions and the
    energies, as clock_to_output gives them."""
    arc = describe(cell_key).arcs[arc_index]
    description, circuit, header, levels, ramp, half = _arc_timing(sim, cell_key, slew, load, arc)
    (_, others), = arc.sides
    vdd = circuit.vdd
    first = ramp / 2 + 50e-12
    rise_at, fall_at = first + half, first + 2 * half
    stop = fall_at + half
    related = Wave(header, vdd, 0).edge(rise_at, slew, 1).edge(fall_at, slew, 0)
    sources = {arc.related: related.points, **_held_inputs(description, others, header, vdd)}
    windows = [(rise_at - ramp / 2, fall_at - ramp / 2), (fall_at - ramp / 2, stop)]
    return _two_edges(sim, circuit, levels, arc, sources, slew, load, ramp, half, (rise_at, fall_at),
                      ("rise", "fall"), windows, others)


def opening(sim, cell_key, slew, load, arc_index=1):
    """The opening edge of a latch to its output (GATE_N falling to Q): the latch closes on
    the data pin's level, the data pin moves, and the opening edge passes it, first to a
    rising output and then to a falling one."""
    arc = describe(cell_key).arcs[arc_index]
    description, circuit, header, levels, ramp, half = _arc_timing(sim, cell_key, slew, load, arc)
    (pin, others), = arc.sides
    vdd = circuit.vdd
    first = SETUP_SLEW / 2 + 50e-12
    # closed at first, the data pin moves, open at rise_at; closed again, moved back, open at fall_at
    rise_at = first + MARGIN_CLOSED + half
    fall_at = rise_at + half + MARGIN_CLOSED + half
    gate = (Wave(header, vdd, 0).edge(first, SETUP_SLEW, 1).edge(rise_at, slew, 0)
            .edge(rise_at + half, SETUP_SLEW, 1).edge(fall_at, slew, 0))
    data = (Wave(header, vdd, 0).edge(first + MARGIN_CLOSED, SETUP_SLEW, 1)
            .edge(rise_at + half + MARGIN_CLOSED, SETUP_SLEW, 0))
    sources = {arc.related: gate.points, pin: data.points, **_held_inputs(description, others, header, vdd)}
    # each event's energy runs from the start of its opening edge to the next closing edge
    closing = ramp_time(header, SETUP_SLEW) / 2
    windows = [(rise_at - ramp / 2, rise_at + half - closing), (fall_at - ramp / 2, fall_at + half)]
    return _two_edges(sim, circuit, levels, arc, sources, slew, load, ramp, half, (rise_at, fall_at),
                      ("fall", "fall"), windows, others)


# time from a closing edge to the data pin's move behind it
MARGIN_CLOSED = 0.3e-9


def _two_edges(sim, circuit, levels, arc, sources, slew, load, ramp, half, events, edges, windows, others):
    """Figures of a run in which the related pin's edge at events[0] makes the output rise and
    its edge at events[1] makes it fall; edges are those related edges, and windows the
    spans of the two events' energies."""
    vdd = circuit.vdd
    rise_at, fall_at = events
    rise_edge, fall_edge = edges
    stop = fall_at + half
    node = "v(%s)" % arc.output.lower()
    related_node = "v(%s)" % arc.related.lower()
    probes = ([("cross", related_node, levels.input[rise_edge], rise_edge, rise_at - ramp, rise_at + ramp)] +
              edge_probes(node, levels, "rise", rise_at - ramp / 2, fall_at - ramp / 2) +
              [("cross", related_node, levels.input[fall_edge], fall_edge, fall_at - ramp, fall_at + ramp)] +
              edge_probes(node, levels, "fall", fall_at - ramp / 2, stop) +
              [("value", node, rise_at - ramp / 2), ("value", node, fall_at - ramp / 2),
               ("value", node, stop)] +
              [probe for start, end in windows for probe in supply_probes(start, end)])
    point = "slew %.4g ns load %.4g pF%s" % (slew * 1e9, load * 1e12, "".join(
        " %s=%d" % item for item in others))
    run = Run(circuit.cell, "%s-%s" % (arc.related, arc.output), point, sources,
              {arc.output: load}, stop, sized_step(ramp, half / 20), probes)
    values = sim.simulate(run)
    where = "%s %s %s" % (circuit.cell, run.arc, point)
    before_rise, before_fall, end = values[8:11]
    if not (before_rise < 0.1 * vdd and before_fall > 0.9 * vdd and end < 0.1 * vdd):
        raise PointError("%s: output did not settle in its window (%.3f, %.3f, %.3f V)"
                         % (where, before_rise, before_fall, end))
    cell_rise, rise_transition = edge_figures(values[1:4], values[0], "rise", levels, where)
    cell_fall, fall_transition = edge_figures(values[5:8], values[4], "fall", levels, where)
    (rise_start, rise_end), (fall_start, fall_end) = windows
    return {"cell_rise": cell_rise, "cell_fall": cell_fall,
            "rise_transition": rise_transition, "fall_transition": fall_transition,
            "rise_power": supply_energy(values[11:15], vdd, rise_end - rise_start, load),
            "fall_power": supply_energy(values[15:19], vdd, fall_end - fall_start)}
