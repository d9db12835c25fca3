from fidal.spice.sim import Run

# direct bisections of the clock gate's GATE setup and hold (rise) with stimulus of their own, after
# open-phase histories that leave different charge on the node between the GCLK NAND's two NMOS
CELL = "sky130_fd_sc_hd__dlclkp_1"
LOAD = 0.5e-15
VDD = 1.8
SHARP = 10e-12
STEP = 1e-12
RESOLUTION = 0.05e-12
SPREAD = 30e-12
# the held value is the least from GCLK's own 90% crossing, which it may equal to the last digit
HIGH = 0.9 * VDD - 1e-6

# histories of CLK's low phase before GATE rises
HISTORIES = {
    # a first CLK pulse with GATE low, as the characterisation's own runs
    "pulse": "first CLK pulse, GATE low",
    # GATE high while CLK is low charges the node through the M0 NMOS; GATE falls, stays low 1 ns
    "high": "GATE high in the open phase, low 1 ns",
    # no edge at all: the node at its settled level
    "settled": "CLK and GATE low from the operating point",
}


def ramp(slew):
    # the library's driver waveform: a linear ramp whose full swing lasts slew / 0.6
    return slew / 0.6


def edge(points, middle, slew, level):
    half = ramp(slew) / 2
    points += [(middle - half, (1 - level) * VDD), (middle + half, level * VDD)]
    return points


def open_phase(history):
    """CLK and GATE waves of a history up to the open phase, and the time from which the next
    edge may start."""
    clock = [(0.0, 0.0)]
    gate = [(0.0, VDD if history == "high" else 0.0)]
    if history == "settled":
        return clock, gate, 1e-9
    edge(clock, 0.3e-9, SHARP, 1)
    edge(clock, 1.3e-9, SHARP, 0)
    if history == "high":
        edge(gate, 2.3e-9, SHARP, 0)
        return clock, gate, 2.3e-9 + ramp(SHARP) / 2 + 1e-9
    return clock, gate, 2.5e-9


def stimulus(history, clock_slew, gate_slew, offset):
    """CLK and GATE waves, the CLK edge's 50% time, and the end of the run. GATE's rising ramp
    starts no earlier than begin, and CLK rises offset after GATE's 50% point."""
    clock, gate, begin = open_phase(history)
    rise = begin + ramp(gate_slew) / 2 + max(0.0, ramp(clock_slew) / 2 - offset)
    capture = rise + offset
    edge(gate, rise, gate_slew, 1)
    edge(clock, capture, clock_slew, 1)
    return clock, gate, capture, capture + 2e-9


def run_at(sim, history, clock_slew, gate_slew, offset):
    """GCLK's delay from CLK's 50% point, GCLK before the clock edge, and its least value from
    its 90% crossing to the end."""
    clock, gate, capture, end = stimulus(history, clock_slew, gate_slew, offset)
    before = capture - ramp(clock_slew) / 2
    probes = [("cross", "v(clk)", VDD / 2, "rise", before, end),
              ("cross", "v(gclk)", VDD / 2, "rise", before, end),
              ("value", "v(gclk)", before),
              ("held", "v(gclk)", 0.9 * VDD, "rise", before, end)]
    run = Run(CELL, "CLK-GATE", "gate history %s offset %.5g ps" % (history, offset * 1e12),
              {"CLK": clock, "GATE": gate}, {"GCLK": LOAD}, end, STEP, probes)
    clock_at, gclk_at, low, held = sim.simulate(run)
    if low > 0.1 * VDD:
        raise AssertionError("GCLK is not low before the clock edge (%.3f V) in %s" % (low, run.point))
    return None if gclk_at is None else gclk_at - clock_at, held


def bisection(sim, cell, history, clock_slew, gate_slew, near):
    """GATE setup of one history, bisected to RESOLUTION within SPREAD of near: the least
    offset at which GCLK rises within 110% of the relaxed run's delay and stays above 90%."""
    relaxed = ramp(clock_slew) + ramp(gate_slew) + 1e-9
    delay, held = run_at(sim, history, clock_slew, gate_slew, relaxed)
    if delay is None or held < HIGH:
        raise AssertionError("the relaxed run of history %s fails" % history)
    limit = 1.1 * delay

    def passes(offset):
        found, least = run_at(sim, history, clock_slew, gate_slew, offset)
        return found is not None and found <= limit and least >= HIGH

    return least_passing(passes, near, "setup of history %s" % history)


def least_passing(passes, near, what):
    """Bisection to RESOLUTION between a pass SPREAD above near and a failure SPREAD below it."""
    high, low = near + SPREAD, near - SPREAD
    if not passes(high) or passes(low):
        raise AssertionError("%s: no boundary within %.0f ps of %.2f ps" % (what, SPREAD * 1e12, near * 1e12))
    while high - low > RESOLUTION:
        middle = (high + low) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def hold_run(sim, history, clock_slew, gate_slew, offset):
    """GATE rising offset after CLK's edge, which closes the latch on a low GATE: GCLK before
    both edges, and its greatest value from then to the end."""
    clock, gate, begin = open_phase(history)
    capture = begin + ramp(clock_slew) / 2 + max(0.0, ramp(gate_slew) / 2 - offset)
    edge(clock, capture, clock_slew, 1)
    edge(gate, capture + offset, gate_slew, 1)
    end = capture + max(offset, 0.0) + ramp(gate_slew) + 2e-9
    before = min(capture - ramp(clock_slew) / 2, capture + offset - ramp(gate_slew) / 2)
    run = Run(CELL, "CLK-GATE", "gate hold history %s offset %.5g ps" % (history, offset * 1e12),
              {"CLK": clock, "GATE": gate}, {"GCLK": LOAD}, end, STEP,
              [("value", "v(gclk)", before), ("max", "v(gclk)", before, end)])
    low, peak = sim.simulate(run)
    if low > 0.1 * VDD:
        raise AssertionError("GCLK is not low before the edges (%.3f V) in %s" % (low, run.point))
    return peak


def hold_bisection(sim, cell, history, clock_slew, gate_slew, near):
    """GATE hold (rise) of one history, bisected to RESOLUTION within SPREAD of near: the least
    offset at which GCLK stays within 10% of the supply."""
    def passes(offset):
        return hold_run(sim, history, clock_slew, gate_slew, offset) <= 0.1 * VDD + 1e-6

    return least_passing(passes, near, "hold of history %s" % history)


def search(sim, cell, kind, history, clock_slew, gate_slew, near):
    """The setup or hold (rise) of GATE after one history, as bisection or hold_bisection."""
    return {"setup": bisection, "hold": hold_bisection}[kind](sim, cell, history, clock_slew, gate_slew, near)
