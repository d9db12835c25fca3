from dataclasses import dataclass

DEGRADE_PCT = 10.0
RAIL_PCT = 10.0


@dataclass(frozen=True)
class Expect:
    """What a constraint run must show at the output after the event at time event.

    output_edge: the output moves to level, within the degrade of the relaxed delay, and
    keeps it to the end. no_edge: the output stays at level to the end."""

    rule: str
    node: str
    event_node: str
    event_edge: str
    event: float
    level: int
    end: float
    ramp: float

    def probes(self, levels):
        vdd = levels.vdd
        start = self.event - self.ramp / 2
        probes = [("cross", self.event_node, levels.input[self.event_edge], self.event_edge,
                   self.event - self.ramp, self.event + self.ramp),
                  ("value", self.node, start)]
        if self.rule == "output_edge":
            edge = "rise" if self.level else "fall"
            reached = vdd * (1 - RAIL_PCT / 100) if self.level else vdd * RAIL_PCT / 100
            probes += [("cross", self.node, levels.output[edge], edge, start, self.end),
                       ("held", self.node, reached, edge, start, self.end)]
        elif self.rule == "no_edge":
            probes += [("min" if self.level else "max", self.node, start, self.end)]
        else:
            raise ValueError("unknown pass rule %r" % self.rule)
        return probes + [("value", self.node, self.end)]


def judge(expect, values, vdd, reference=None):
    """True or False for a converged run; None where the run did not start from the
    expected state, which is a fault of the stimulus and not a failing step."""
    event, before, end = values[0], values[1], values[-1]
    # the held value is taken from the crossing of the rail band itself
    rail = vdd * RAIL_PCT / 100 + 1e-6
    target = expect.level * vdd
    old = target if expect.rule == "no_edge" else (1 - expect.level) * vdd
    if event is None or abs(before - old) > rail:
        return None
    if expect.rule == "no_edge":
        return abs(values[2] - old) <= rail and abs(end - old) <= rail
    middle, held = values[2], values[3]
    if middle is None or held is None:
        return False
    if abs(end - target) > rail or abs(held - target) > rail:
        return False
    if reference is not None and middle - event > reference * (1 + DEGRADE_PCT / 100):
        return False
    return True
