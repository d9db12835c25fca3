from fidal.cells import cell as describe
from fidal.measure.bisect import BracketError, search
from fidal.measure.capacitance import greatest
from fidal.measure.delay import SETUP_SLEW, context, settle_time
from fidal.measure.rules import Expect, judge
from fidal.measure.stimulus import Wave, ramp_time
from fidal.spice.sim import PointError, Run, sized_step

MARGIN = 0.3e-9


class Scenario:
    """Stimulus of one constraint run at one offset (seconds; larger is more relaxed)."""

    def __init__(self, sim, cell_key, index, edge, related_slew, pin_slew, load, stored=1):
        self.description, self.circuit, self.header, self.levels = context(sim, cell_key)
        self.check = self.description.constraints[index]
        self.edge = edge
        self.related_slew = related_slew
        self.pin_slew = pin_slew
        self.load = load
        self.stored = stored
        self.vdd = self.circuit.vdd
        self.output = "Q"
        self.related_ramp = ramp_time(self.header, related_slew)
        self.pin_ramp = ramp_time(self.header, pin_slew)
        self.settle = settle_time(self.circuit, self.output, load, self.related_ramp)
        self.half = self.related_ramp + self.settle + 0.2e-9
        self.first = self.related_ramp / 2 + 50e-12
        self.relaxed = self.related_ramp + self.pin_ramp + self.settle + MARGIN
        kind = self.check.kind
        if kind == "pulse":
            self.low = self.related_ramp * (1 + 1e-6)
            self.high = self.related_ramp + 2 * self.relaxed
        elif kind == "hold":
            self.low = -self.relaxed + self.pin_ramp + 50e-12
            self.high = 2 * self.relaxed
        else:
            self.low = -2 * self.relaxed
            self.high = 2 * self.relaxed

    def wave(self, level):
        return Wave(self.header, self.vdd, level)

    def build(self, offset):
        kind = self.check.kind
        pin, related = self.check.pin, self.check.related
        waves = {p: self.wave(level) for p, level in self.description.idle.items()}
        clock_slew, pin_slew = self.related_slew, self.pin_slew
        first, half, relaxed = self.first, self.half, self.relaxed
        if kind in ("setup", "hold"):
            new = 1 if self.edge == "rise" else 0
            if kind == "setup":
                start = 1 - new
            else:
                start, new = new, 1 - new
            clock = self.wave(0).edge(first, SETUP_SLEW, 1).edge(first + half, SETUP_SLEW, 0)
            data = self.wave(start)
            if kind == "setup":
                capture = max(first + 2 * half,
                              first + MARGIN + self.pin_ramp / 2 + offset)
                data.edge(capture - offset, pin_slew, new)
                end = capture + half
            else:
                capture = max(first + 2 * half, first + MARGIN + self.pin_ramp + relaxed)
                data.edge(capture - relaxed, pin_slew, new)
                data.edge(capture + offset, pin_slew, 1 - new)
                end = capture + max(offset, 0) + self.pin_ramp / 2 + half
            clock.edge(capture, clock_slew, 1)
            waves.update({related: clock, pin: data})
            expect = Expect("output_edge", "v(q)", "v(clk)", "rise", capture, new, end,
                            self.related_ramp)
        elif kind in ("recovery", "removal"):
            sign = 1 if kind == "recovery" else -1
            capture = max(self.related_ramp / 2 + 0.1e-9,
                          0.2e-9 + self.pin_ramp / 2 + sign * offset)
            release = capture - sign * offset
            clear = self.wave(0).edge(release, pin_slew, 1)
            clock = self.wave(0).edge(capture, clock_slew, 1)
            waves.update({related: clock, pin: clear, "D": self.wave(1)})
            end = max(capture, release) + self.pin_ramp / 2 + half
            if kind == "recovery":
                expect = Expect("output_edge", "v(q)", "v(clk)", "rise", capture, 1, end,
                                self.related_ramp)
            else:
                expect = Expect("no_edge", "v(q)", "v(clk)", "rise", capture, 0, end,
                                self.related_ramp)
        elif kind == "pulse" and pin == "CLK":
            # the clock pulse must store either level; stored is the level that D brings
            stored = self.stored
            clock = self.wave(0).edge(first, SETUP_SLEW, 1).edge(first + half, SETUP_SLEW, 0)
            data = self.wave(1 - stored)
            if self.edge == "rise":
                data.edge(first + half, SETUP_SLEW, stored)
                capture = first + half + relaxed
                clock.edge(capture, clock_slew, 1).edge(capture + offset, clock_slew, 0)
                end = capture + offset + half
            else:
                clock = self.wave(0).edge(first, SETUP_SLEW, 1)
                data.edge(first + MARGIN, SETUP_SLEW, stored)
                falling = first + MARGIN + relaxed
                capture = falling + offset
                clock.edge(falling, clock_slew, 0).edge(capture, clock_slew, 1)
                end = capture + half
            waves.update({"CLK": clock, "D": data})
            expect = Expect("output_edge", "v(q)", "v(clk)", "rise", capture, stored, end,
                            self.related_ramp)
        elif kind == "pulse":
            # a clear pulse in each state of CLK and D (stored = 2 * CLK + D), Q stored high
            clock_level, data_level = divmod(self.stored, 2)
            clock = self.wave(0).edge(first, SETUP_SLEW, 1)
            data = self.wave(1)
            if not clock_level:
                clock.edge(first + half, SETUP_SLEW, 0)
            if not data_level:
                data.edge(first + half, SETUP_SLEW, 0)
            clear_at = first + 2 * half
            clear = self.wave(1).edge(clear_at, pin_slew, 0).edge(clear_at + offset, pin_slew, 1)
            end = clear_at + offset + half
            waves.update({"CLK": clock, "D": data, pin: clear})
            expect = Expect("output_edge", "v(q)", "v(%s)" % pin.lower(), "fall", clear_at, 0,
                            end, self.pin_ramp)
        else:
            raise PointError("no stimulus for constraint kind %s" % kind)
        sources = {p: w.points for p, w in waves.items()}
        for p in self.circuit.inputs:
            if p not in sources:
                raise PointError("%s: no stimulus for input %s" % (self.circuit.cell, p))
        point = "%s %s %s slews %.4g/%.4g ns offset %.5g ps stored %d" % (
            self.check.timing_type, self.edge, pin, self.related_slew * 1e9, self.pin_slew * 1e9,
            offset * 1e12, self.stored)
        run = Run(self.circuit.cell, "%s-%s" % (related, pin), point, sources,
                  {self.output: self.load}, expect.end,
                  sized_step(min(self.related_ramp, self.pin_ramp), self.half / 20),
                  expect.probes(self.levels))
        return run, expect


def constraint_point(sim, cell_key, index, edge, related_slew, pin_slew, load, seed=None, delta=None):
    """Least passing offset of one constraint table entry, in seconds. A clock pulse width
    is the greatest over the two levels that it can store, a clear pulse width the greatest
    over the four states of CLK and D."""
    description = describe(cell_key)
    check = description.constraints[index]
    levels = (1,)
    if check.kind == "pulse":
        levels = (1, 0) if check.pin == description.clock else (3, 2, 1, 0)
    return greatest([_least_passing(sim, cell_key, index, edge, related_slew, pin_slew, load,
                                    seed, delta, level) for level in levels])


def _least_passing(sim, cell_key, index, edge, related_slew, pin_slew, load, seed, delta, stored):
    scenario = Scenario(sim, cell_key, index, edge, related_slew, pin_slew, load, stored)
    vdd = scenario.vdd

    def run(offset):
        built, expect = scenario.build(offset)
        values = sim.simulate(built)
        return values, expect, built

    reference = None
    if scenario.check.rule == "output_edge":
        values, expect, built = run(scenario.relaxed)
        verdict = judge(expect, values, vdd)
        if not verdict:
            raise PointError("%s %s: the relaxed run fails" % (built.cell, built.point))
        reference = values[2] - values[0]

    def passes(offset):
        values, expect, built = run(offset)
        verdict = judge(expect, values, vdd, reference)
        if verdict is None:
            raise PointError("%s %s: the output did not start from the expected state"
                             % (built.cell, built.point))
        return verdict

    if seed is None:
        seed, delta = 0.0 if scenario.check.kind != "pulse" else scenario.low, 50e-12
    try:
        relaxed, _ = search(passes, seed, delta or 20e-12, scenario.low, scenario.high,
                            floor_passes=scenario.check.kind == "pulse")
    except BracketError as error:
        raise PointError("%s %s %s slews %.4g/%.4g ns: %s" % (
            scenario.circuit.cell, scenario.check.timing_type, edge, related_slew * 1e9,
            pin_slew * 1e9, error)) from None
    return relaxed
