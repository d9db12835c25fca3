from dataclasses import replace

from fidal.cells import captured_level, constraint_states, preparation
from fidal.cells import cell as describe
from fidal.measure.bisect import BracketError, greatest, search, verdict
from fidal.measure.rules import Expect, judge
from fidal.measure.stimulus import SETUP_SLEW, Wave, context, ramp_time, settle_time
from fidal.spice.sim import PointError, Run, sized_step

MARGIN = 0.3e-9
# rules whose pass holds the output's delay to that of the relaxed run
EDGE_RULES = ("output_edge", "transparent_path")
# least time between the end of one edge of the constrained pin and the start of the next
HOLD_GAP = 50e-12


def pulse_floor(header, slew):
    """Narrowest pulse that an input of this slew can make: its full-swing ramp, and a hair
    more so that the two edges never meet."""
    return ramp_time(header, slew) * (1 + 1e-6)


class Scenario:
    """Stimulus of one constraint run at one offset (seconds; larger is more relaxed)."""

    def __init__(self, sim, cell_key, index, edge, related_slew, pin_slew, load, stored=None, tail=0.0,
                 low_phase=0.0):
        self.description, self.circuit, self.header, self.levels = context(sim, cell_key)
        self.check = self.description.constraints[index]
        # the first state of a setup or hold check, else the first level
        if stored is None:
            stored = 0 if self.check.kind in ("setup", "hold") else 1
        self.edge = edge
        self.related_slew = related_slew
        self.pin_slew = pin_slew
        self.load = load
        self.stored = stored
        self.tail = tail
        self.low_phase = low_phase
        self.vdd = self.circuit.vdd
        self.output = self.description.output
        self.node = "v(%s)" % self.output.lower()
        self.clock_node = "v(%s)" % self.description.clock.lower()
        self.related_ramp = ramp_time(self.header, related_slew)
        self.pin_ramp = ramp_time(self.header, pin_slew)
        self.settle = settle_time(self.circuit, self.output, load, self.related_ramp)
        self.half = self.related_ramp + self.settle + 0.2e-9
        self.first = self.related_ramp / 2 + 50e-12
        self.relaxed = self.related_ramp + self.pin_ramp + self.settle + MARGIN

        # settled cell: inputs move only once the master, opened by the first pulse's fall,
        # has settled, so that a boundary does not follow the length of the low phase
        self.opening_ramp = ramp_time(self.header, SETUP_SLEW)
        self.opened = self.first + self.half + self.opening_ramp / 2
        self.opening_settle = settle_time(self.circuit, self.output, load, self.opening_ramp)
        self.ready = self.opened + self.opening_settle + MARGIN
        # when a side input or the clear moves at ready, the cell settles again by then
        self.resettled = self.ready + self.opening_ramp + self.opening_settle + MARGIN
        self.start = self.ready

        kind = self.check.kind
        self.rule = self.check.rule
        self.state = None
        self.history = FIRST_PULSE
        if kind in ("setup", "hold"):
            states = constraint_states(self.description, self.check, edge)
            self.history, number = divmod(stored, len(states))
            if self.history not in open_histories(self.description, self.check, edge):
                raise PointError("%s %s %s: no open-phase history %d" % (
                    self.circuit.cell, self.check.timing_type, edge, self.history))
            self.state = states[number]
            self.rule = self.state.rule
            start = 1 - captured_level(kind, edge)
            self.event = {**dict(self.state.levels), self.check.pin: start}
            self.prepared = preparation(self.description, self.state, self.check.pin, start)
            if self.history == ENABLE_HIGH:
                self.prepared = {**self.prepared, self.check.pin: 1 - start}
            # inputs that the first clock pulse needs at other levels move back once the
            # master is open
            if self.prepared != self.event:
                self.start = self.resettled
        if kind in ("recovery", "removal") and not stored:
            # the clear falls once the master is open
            self.start = self.resettled
        if kind == "pulse":
            self.low = pulse_floor(self.header, related_slew)
            self.high = self.related_ramp + 2 * self.relaxed
        else:
            self.low = -2 * self.relaxed
            self.high = 2 * self.relaxed
        # below this hold offset, the constrained pin's two edges would overlap at the usual lead
        self.overlap = -self.relaxed + self.pin_ramp + HOLD_GAP

    def wave(self, level):
        return Wave(self.header, self.vdd, level)

    def held(self):
        """Waves of the constrained pin and the side inputs of a setup or hold state, each at
        the level of the first clock pulse and moved to the event's level after it."""
        waves = {}
        for pin, level in self.event.items():
            waves[pin] = self.wave(self.prepared[pin])
            if self.prepared[pin] != level:
                waves[pin].edge(self.ready + self.opening_ramp / 2, SETUP_SLEW, level)
        return waves

    def where(self):
        if self.check.kind in ("recovery", "removal"):
            return RELEASE_HISTORIES[self.stored]
        if self.state is None:
            return "stored %d" % self.stored
        text = "stored %d%s" % (self.state.stored, "".join(" %s=%d" % item for item in self.state.levels))
        if len(open_histories(self.description, self.check, self.edge)) > 1:
            text += ", %s" % OPEN_HISTORIES[self.history]
        return text

    def build(self, offset):
        waves = {p: self.wave(level) for p, level in self.description.idle.items()}
        if self.check.kind not in STIMULI:
            raise PointError("no stimulus for constraint kind %s" % self.check.kind)
        stimulus = STIMULI[self.check.kind]
        if self.check.kind == "pulse" and self.check.pin != self.description.clock:
            stimulus = _clear_pulse
        elif self.check.kind == "pulse" and self.description.kind != "flop":
            stimulus = _open_pulse
        inputs, expect = stimulus(self, offset)
        if self.tail:
            expect = replace(expect, end=expect.end + self.tail)
        waves.update(inputs)
        point = "%s %s %s slews %.4g/%.4g ns offset %.5g ps %s" % (
            self.check.timing_type, self.edge, self.check.pin, self.related_slew * 1e9,
            self.pin_slew * 1e9, offset * 1e12, self.where())
        run = Run(self.circuit.cell, "%s-%s" % (self.check.related, self.check.pin), point,
                  {p: w.points for p, w in waves.items()}, {self.output: self.load}, expect.end,
                  sized_step(min(self.related_ramp, self.pin_ramp), self.half / 20),
                  expect.probes(self.levels))
        return run, expect


def _first_clock(scenario):
    """A clock pulse that stores the data pin's starting level before the event."""
    first, half = scenario.first, scenario.half
    return scenario.wave(0).edge(first, SETUP_SLEW, 1).edge(first + half, SETUP_SLEW, 0)


# the node between the two NMOS of the clock gate's GCLK NAND (gated by the latch output and by
# CLK) floats while both are low. CLK's fall couples it below ground, a GATE high earlier in the
# open phase leaves it near 0.7 V, and left alone it settles near 0.07 V. The pull-down must
# discharge it first, so GATE's setup rising takes the greatest over these histories
FIRST_PULSE, ENABLE_HIGH, SETTLED = 0, 1, 2
OPEN_HISTORIES = {FIRST_PULSE: "first pulse with the pin at its starting level",
                  ENABLE_HIGH: "GATE high while CLK is low, then low", SETTLED: "CLK low from the operating point"}


def open_histories(description, check, edge):
    """Open-phase histories of a setup or hold check, the costliest first: three for the clock
    gate's enable rising at setup, else the first pulse alone. The enable's hold rising
    already falls from high in the open phase, its costliest history."""
    if description.kind == "clock_gate" and check.kind == "setup" and captured_level("setup", edge):
        return (ENABLE_HIGH, SETTLED, FIRST_PULSE)
    return (FIRST_PULSE,)


def _setup(scenario, offset):
    new = captured_level("setup", scenario.edge)
    # from the operating point the clock makes no pulse before the capture
    clock = scenario.wave(0) if scenario.history == SETTLED else _first_clock(scenario)
    waves = scenario.held()
    capture = scenario.low_phase + max(scenario.start + scenario.related_ramp / 2,
                                       scenario.start + scenario.pin_ramp / 2 + offset)
    waves[scenario.check.pin].edge(capture - offset, scenario.pin_slew, new)
    clock.edge(capture, scenario.related_slew, 1)
    if scenario.rule == "transparent_path":
        # an open latch: the output follows the pin's edge, and the delay is taken from it
        expect = Expect("output_edge", scenario.node, "v(%s)" % scenario.check.pin.lower(),
                        "rise" if new else "fall", capture - offset, scenario.state.final,
                        capture + scenario.half, scenario.pin_ramp)
    else:
        expect = Expect(scenario.rule, scenario.node, scenario.clock_node, "rise", capture,
                        scenario.state.final, capture + scenario.half, scenario.related_ramp)
    return {scenario.check.related: clock, **waves}, expect


def _hold(scenario, offset):
    # the constrained pin takes its captured level well before the edge and leaves it offset
    # after. Below the overlap offset it takes that level earlier still, so that its leaving
    # edge starts HOLD_GAP after the first one ends, and the capture waits for it; a slow pin
    # can leave well before a fast clock edge and still be held (edfxtp_1, extracted, below
    # -0.69 ns at 0.01 ns clock and 1.5 ns D slew)
    new = captured_level("hold", scenario.edge)
    clock = _first_clock(scenario)
    waves = scenario.held()
    lead = scenario.relaxed
    if offset < scenario.overlap:
        lead = scenario.pin_ramp + HOLD_GAP - offset
    capture = scenario.low_phase + max(scenario.start + scenario.related_ramp / 2,
                                       scenario.start + scenario.pin_ramp / 2 + lead)
    waves[scenario.check.pin].edge(capture - lead, scenario.pin_slew, new)
    waves[scenario.check.pin].edge(capture + offset, scenario.pin_slew, 1 - new)
    clock.edge(capture, scenario.related_slew, 1)
    end = capture + max(offset, 0) + scenario.pin_ramp / 2 + scenario.half
    if scenario.description.kind == "latch":
        # an open latch follows the pin until it closes, so the output is held from the pin's
        # leaving edge: a pin that leaves before the capture moves it, and fails
        expect = Expect(scenario.rule, scenario.node, "v(%s)" % scenario.check.pin.lower(), scenario.edge,
                        capture + offset, scenario.state.final, end, scenario.pin_ramp)
    else:
        expect = Expect(scenario.rule, scenario.node, scenario.clock_node, "rise", capture,
                        scenario.state.final, end, scenario.related_ramp)
    return {scenario.check.related: clock, **waves}, expect


# the clocked feedback of a clearable master leaves charge on nodes that float while the clear
# is held and CLK is low, and the charge moves recovery and removal by tens of picoseconds; a
# first pulse under the clear (1) leaves it otherwise than a 1 stored before the clear (0)
RELEASE_HISTORIES = {1: "first pulse under the clear", 0: "clear after a stored 1"}


def _release(scenario, offset, sign):
    # a first clock pulse under the held clear, or one that stores D before the clear falls,
    # then the clear's release and the clock edge once the cell has settled
    capture = scenario.low_phase + max(scenario.start + scenario.related_ramp / 2,
                                       scenario.start + scenario.pin_ramp / 2 + sign * offset)
    release = capture - sign * offset
    if scenario.stored:
        clear = scenario.wave(0)
    else:
        clear = scenario.wave(1).edge(scenario.ready + scenario.opening_ramp / 2, SETUP_SLEW, 0)
    clear.edge(release, scenario.pin_slew, 1)
    clock = _first_clock(scenario).edge(capture, scenario.related_slew, 1)
    end = max(capture, release) + scenario.pin_ramp / 2 + scenario.half
    return {scenario.check.related: clock, scenario.check.pin: clear, "D": scenario.wave(1)}, capture, end


def _recovery(scenario, offset):
    # the clear is released offset before the clock edge, which must then store D
    waves, capture, end = _release(scenario, offset, 1)
    return waves, Expect("output_edge", "v(q)", "v(clk)", "rise", capture, 1, end, scenario.related_ramp)


def _removal(scenario, offset):
    # the clear is released offset after the clock edge, which must then store nothing
    waves, capture, end = _release(scenario, offset, -1)
    return waves, Expect("no_edge", "v(q)", "v(clk)", "rise", capture, 0, end, scenario.related_ramp)


def _clock_pulse(scenario, offset):
    # the pulse must store either level in every side state; stored is the side state and
    # the level that its data pin brings
    side, stored = divmod(scenario.stored, 2)
    pin, levels = scenario.description.clock_sides[side]
    first, half, relaxed = scenario.first, scenario.half, scenario.relaxed
    slew = scenario.related_slew
    data = scenario.wave(1 - stored)
    if scenario.edge == "rise":
        clock = _first_clock(scenario)
        data.edge(first + half, SETUP_SLEW, stored)
        capture = first + half + relaxed + scenario.low_phase
        clock.edge(capture, slew, 1).edge(capture + offset, slew, 0)
        end = capture + offset + half
    else:
        clock = scenario.wave(0).edge(first, SETUP_SLEW, 1)
        data.edge(first + MARGIN, SETUP_SLEW, stored)
        falling = first + MARGIN + relaxed + scenario.low_phase
        capture = falling + offset
        clock.edge(falling, slew, 0).edge(capture, slew, 1)
        end = capture + half
    expect = Expect("output_edge", "v(q)", "v(clk)", "rise", capture, stored, end, scenario.related_ramp)
    return {"CLK": clock, pin: data, **{p: scenario.wave(level) for p, level in levels}}, expect


def _open_pulse(scenario, offset):
    # a low pulse of the clock pin of a latch or a clock gate, the phase in which it is open,
    # must pass either level of the data pin to the storage; stored is that level. The first
    # rise closes it on the other level, and the data pin moves while it is closed.
    stored = scenario.stored
    description = scenario.description
    first, half, relaxed = scenario.first, scenario.half, scenario.relaxed
    slew = scenario.related_slew
    data_pin = description.latch["data_in"]
    clock = scenario.wave(0).edge(first, SETUP_SLEW, 1)
    data = scenario.wave(1 - stored).edge(first + MARGIN, SETUP_SLEW, stored)
    falling = first + MARGIN + relaxed + scenario.low_phase
    capture = falling + offset
    clock.edge(falling, slew, 0).edge(capture, slew, 1)
    end = capture + half
    if description.kind == "latch" or not stored:
        # the latch's output follows the data pin from the opening edge and keeps it once
        # closed; GCLK, high before a 0 is passed, falls with the opening edge and stays low
        expect = Expect(scenario.rule, scenario.node, scenario.clock_node, "fall", falling, stored, end,
                        scenario.related_ramp)
    else:
        # GCLK rises with the closing edge after a 1
        expect = Expect(scenario.rule, scenario.node, scenario.clock_node, "rise", capture, stored, end,
                        scenario.related_ramp)
    return {description.clock: clock, data_pin: data}, expect


def _clear_pulse(scenario, offset):
    # a clear pulse in each state of CLK and D (stored = 2 * CLK + D), Q stored high
    clock_level, data_level = divmod(scenario.stored, 2)
    first, half, pin = scenario.first, scenario.half, scenario.check.pin
    clock = scenario.wave(0).edge(first, SETUP_SLEW, 1)
    data = scenario.wave(1)
    if not clock_level:
        clock.edge(first + half, SETUP_SLEW, 0)
    if not data_level:
        data.edge(first + half, SETUP_SLEW, 0)
    clear_at = first + 2 * half + scenario.low_phase
    clear = scenario.wave(1).edge(clear_at, scenario.pin_slew, 0).edge(clear_at + offset, scenario.pin_slew, 1)
    expect = Expect("output_edge", "v(q)", "v(%s)" % pin.lower(), "fall", clear_at, 0,
                    clear_at + offset + half, scenario.pin_ramp)
    return {"CLK": clock, "D": data, pin: clear}, expect


# the stimulus of each constraint kind; a pulse on a pin other than the clock is a clear pulse
STIMULI = {"setup": _setup, "hold": _hold, "recovery": _recovery, "removal": _removal,
           "pulse": _clock_pulse}


def _levels(description, check, edge):
    # a setup or hold check meets each of its sensitising states after each open-phase
    # history (history * states + state); recovery and removal each
    # history of the clear; a clock pulse stores either level in each side state of the clock
    # arc (2 * side + level); a clear pulse meets four states of CLK and D
    if check.kind in ("setup", "hold"):
        count = len(constraint_states(description, check, edge))
        return tuple(history * count + state for history in open_histories(description, check, edge)
                     for state in range(count))
    if check.kind in ("recovery", "removal"):
        return tuple(RELEASE_HISTORIES)
    if check.kind != "pulse":
        return (1,)
    if check.pin == description.clock and description.kind != "flop":
        return (1, 0)
    if check.pin == description.clock:
        return tuple(2 * side + level for side in range(len(description.clock_sides)) for level in (1, 0))
    return (3, 2, 1, 0)


class Boundary:
    """Pass and fail of one constraint entry at one stored level, every run remembered."""

    def __init__(self, sim, cell_key, index, edge, related_slew, pin_slew, load, stored, tail=0.0,
                 reference=None, low_phase=0.0):
        self.sim = sim
        self.scenario = Scenario(sim, cell_key, index, edge, related_slew, pin_slew, load, stored, tail,
                                 low_phase)
        self.reference = reference
        self.known = {}

    def run(self, offset):
        built, expect = self.scenario.build(offset)
        return self.sim.simulate(built), expect, built

    def relaxed(self):
        """Delay of the relaxed run, against which the output-edge rule judges a degrade; None
        under the no-edge rule."""
        if self.scenario.rule not in EDGE_RULES:
            return None
        values, expect, built = self.run(self.scenario.relaxed)
        if not judge(expect, values, self.scenario.vdd):
            raise PointError("%s %s: the relaxed run fails" % (built.cell, built.point))
        return values[2] - values[0]

    def passes(self, offset):
        if offset not in self.known:
            if self.reference is None and self.scenario.rule in EDGE_RULES:
                self.reference = self.relaxed()
            values, expect, built = self.run(offset)
            verdict_now = judge(expect, values, self.scenario.vdd, self.reference)
            if verdict_now is None:
                raise PointError("%s %s: the output did not start from the expected state"
                                 % (built.cell, built.point))
            self.known[offset] = verdict_now
        return self.known[offset]

    def ends(self, seed=None, delta=None):
        """Passing and failing offsets of the bisection. A pulse that passes at its floor has
        no failing offset, and None stands in for it."""
        scenario = self.scenario
        if seed is None:
            seed, delta = 0.0 if scenario.check.kind != "pulse" else scenario.low, 50e-12
        try:
            relaxed, tight = search(self.passes, seed, delta or 20e-12, scenario.low, scenario.high,
                                    floor_passes=scenario.check.kind == "pulse", known=self.known)
        except BracketError as error:
            raise PointError("%s %s %s %s slews %.4g/%.4g ns %s: %s" % (
                scenario.circuit.cell, scenario.check.timing_type, scenario.check.pin, scenario.edge,
                scenario.related_slew * 1e9, scenario.pin_slew * 1e9, scenario.where(), error)) from None
        return relaxed, None if tight == relaxed else tight

    def least(self, seed=None, delta=None):
        return self.ends(seed, delta)[0]


def level_boundaries(sim, cell_key, index, edge, related_slew, pin_slew, load, tail=0.0,
                     references=None, low_phase=0.0):
    """One Boundary for each stored level of a table entry. low_phase lengthens the phase
    before the event (the clock's low phase before a capture) by that many seconds."""
    description = describe(cell_key)
    check = description.constraints[index]
    references = references or {}
    return [Boundary(sim, cell_key, index, edge, related_slew, pin_slew, load, level, tail,
                     references.get(level), low_phase) for level in _levels(description, check, edge)]


def constraint_point(sim, cell_key, index, edge, related_slew, pin_slew, load, seed=None, delta=None,
                     tail=0.0, references=None):
    """Least passing offset of one constraint table entry, in seconds. A clock pulse width
    is the greatest over the two levels that it can store, a clear pulse width the greatest
    over the four states of CLK and D. tail lengthens every run past its usual end, and
    references, by stored level, stand in for the relaxed runs."""
    return _greatest_least(level_boundaries(sim, cell_key, index, edge, related_slew, pin_slew,
                                            load, tail, references), seed, delta)


def _greatest_least(boundaries, seed, delta):
    return greatest_ends(boundaries, seed, delta)[0]


def greatest_ends(boundaries, seed, delta):
    """Passing and failing offsets of the level with the greatest least passing offset, and
    that level's boundary. A level that passes at the greatest found so far lies at or below
    it and needs no search of its own."""
    found = [(boundaries[0].ends(seed, delta), boundaries[0])]
    step = delta or 20e-12
    for boundary in boundaries[1:]:
        best = max(ends[0] for ends, _ in found)
        # a failure there is the tight end of the bracket
        if not boundary.passes(best):
            found.append((boundary.ends(best + step, step), boundary))
    best = greatest([ends[0] for ends, _ in found])
    (passing, failing), boundary = next(item for item in found if item[0][0] == best)
    return passing, failing, boundary


def constraint_references(sim, cell_key, index, edge, related_slew, pin_slew, load, tail=0.0):
    """Delays of the relaxed runs by stored level."""
    return {boundary.scenario.stored: boundary.relaxed() for boundary in level_boundaries(
        sim, cell_key, index, edge, related_slew, pin_slew, load, tail, None)}


def constraint_verdict(sim, cell_key, index, edge, related_slew, pin_slew, load, value, margin,
                       references=None, tail=0.0):
    """None where the entry lies within margin of value, by one run each side (the lower one
    not made within margin of a pulse's floor), else the entry searched from those runs."""
    boundaries = level_boundaries(sim, cell_key, index, edge, related_slew, pin_slew, load, tail, references)
    pulse = boundaries[0].scenario.check.kind == "pulse"
    floor = boundaries[0].scenario.low if pulse else None
    if verdict([boundary.passes for boundary in boundaries], value, margin, floor):
        return None
    return _greatest_least(boundaries, value, margin)
