import itertools
import re
from dataclasses import dataclass, field


class LogicError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    found = []
    for name, constant, symbol in _TOKEN.findall(text):
        if symbol and symbol not in "!&|^()":
            raise LogicError("%r: unexpected %r" % (text, symbol))
        found.append(name or constant or symbol)
    return found


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty function string, with ! & ^ | in falling precedence, for
    the pin levels given; a pin that the levels lack is an error."""
    tokens = _tokens(expression)
    if not tokens:
        raise LogicError("empty function")
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LogicError("%r ends early" % expression)
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def operand():
        token = take()
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if take() != ")":
                raise LogicError("%r: unbalanced parentheses" % expression)
            return value
        if token in ("0", "1"):
            return int(token)
        if token in "&|^)":
            raise LogicError("%r: operator %r has no operand" % (expression, token))
        if token not in levels:
            raise LogicError("%r: no level for %s" % (expression, token))
        return 1 if levels[token] else 0

    def both():
        value = operand()
        while peek() == "&":
            take()
            value &= operand()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    value = either()
    if position != len(tokens):
        raise LogicError("%r: %r left over" % (expression, tokens[position]))
    return value


def names(expression):
    return sorted({token for token in _tokens(expression) if token[0].isalpha() or token[0] == "_"})


def sensitising(expression, pin, variables):
    """The levels of variables, in a fixed order, at which the Boolean difference of
    expression with respect to pin is 1."""
    found = []
    for values in itertools.product((0, 1), repeat=len(variables)):
        levels = dict(zip(variables, values))
        if evaluate(expression, {**levels, pin: 0}) != evaluate(expression, {**levels, pin: 1}):
            found.append(levels)
    return found


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    edges: tuple
    state: tuple = ()
    # side states of a clocked arc: (toggling data pin, ((pin, level), ...) of the other
    # inputs), each simulated, the slowest kept
    sides: tuple = ()

    @property
    def when(self):
        """Liberty when of an arc measured in one state of the other inputs, else None."""
        if not self.state:
            return None
        return "&".join(pin if level else "!" + pin for pin, level in self.state)


@dataclass(frozen=True)
class Constraint:
    kind: str
    pin: str
    related: str
    timing_type: str
    edges: tuple
    rule: str


@dataclass(frozen=True)
class SideState:
    """One sensitising state of a setup or hold check: the other inputs' levels, held
    through the run, the stored level before the capturing edge, and the pass rule that
    follows from them."""
    levels: tuple
    stored: int
    final: int
    # a latch's setup: the output follows the pin before the capture, judged from the pin
    path: bool = False

    @property
    def rule(self):
        if self.path:
            return "transparent_path"
        return "output_edge" if self.final != self.stored else "no_edge"


@dataclass(frozen=True)
class Cell:
    """A sequential cell. ff is what the clock's rise stores (clocked_on, next_state, clear):
    a flip-flop's ff group, and for a latch and a clock gate the capture as their closing
    edge makes it. latch holds the data_in and enable of a latch's storage, which a latch
    writes as its latch group and a clock gate as its statetable."""
    name: str
    clock: str
    ff: dict
    function: dict
    idle: dict
    arcs: tuple
    constraints: tuple
    data: tuple = ("D",)
    # storage nodes at the stored level: the master's and the slave's, in both netlists
    storage: tuple = ()
    nextstate_type: dict = field(default_factory=dict)
    # the cell as scan tools see it in test mode: its next state and each pin's signal_type
    test_cell: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    # flop, latch (transparent while its enable holds) or clock_gate (a latch of the enable
    # pin, open while the clock is low, whose output is anded with the clock)
    kind: str = "flop"
    output: str = "Q"
    latch: dict = field(default_factory=dict)

    def inputs(self):
        pins = [self.clock] + list(self.idle)
        pins += names(self.ff["next_state"])
        return sorted({p for p in pins if p != "IQ"})

    def transparent(self, levels):
        """True where the storage of a latch or a clock gate follows its data at these levels."""
        return bool(self.latch) and evaluate(self.latch["enable"], levels) == 1

    def stored_after(self, levels, stored, pin, level):
        """Stored level after pin moves to level from the levels given."""
        now = {**levels, pin: level}
        if self.cleared(now):
            return 0
        if self.latch:
            return evaluate(self.latch["data_in"], now) if self.transparent(now) else stored
        if pin == self.clock and level and not levels[pin]:
            return self.next_state({**now, "IQ": stored})
        return stored

    def output_level(self, levels, stored):
        return evaluate(self.function[self.output], {**levels, "IQ": stored})

    def stored_level(self, levels):
        """The stored level of a state given by the levels of the inputs and the output; a
        state that fits no stored level, or both, is an error."""
        fits = [stored for stored in (0, 1) if self.output_level(levels, stored) == levels[self.output]]
        if self.transparent(levels):
            fits = [stored for stored in fits if stored == evaluate(self.latch["data_in"], levels)]
        if len(fits) != 1:
            raise LogicError("%s: the state %r fits %s stored level" % (
                self.name, levels, "no" if not fits else "either"))
        return fits[0]

    def next_state(self, levels):
        return evaluate(self.ff["next_state"], levels)

    def cleared(self, levels):
        return "clear" in self.ff and evaluate(self.ff["clear"], levels) == 1

    @property
    def clock_sides(self):
        """Side states of the clock-to-output arc over all its state groups, in order."""
        return tuple(side for arc in self.arcs if arc.related == self.clock for side in arc.sides)


def _followed(expression, pin, variables):
    """Levels of variables at which expression follows pin, whatever is stored."""
    found = sensitising(expression, pin, variables + ["IQ"])
    keys = [tuple(sorted((p, v) for p, v in levels.items() if p != "IQ")) for levels in found]
    return [dict(key) for key in dict.fromkeys(keys) if keys.count(key) == 2]


def clock_sides(ff, data, clock, idle):
    """Side states of a clock-to-output arc: for each data pin, every level of the other
    inputs at which the next state follows that pin."""
    expression = ff["next_state"]
    others = [p for p in names(expression) if p not in (clock, "IQ") and p not in idle]
    sides = []
    for pin in data:
        for levels in _followed(expression, pin, [p for p in others if p != pin]):
            sides.append((pin, tuple(sorted(levels.items()))))
    if not sides:
        raise LogicError("%s: no data pin sensitises the output" % expression)
    return tuple(sides)


def captured_level(kind, edge):
    """Level of the constrained pin that the capturing edge must take: the new level of a
    setup edge, the old level of a hold edge."""
    if kind == "setup":
        return 1 if edge == "rise" else 0
    if kind == "hold":
        return 0 if edge == "rise" else 1
    raise LogicError("no captured level for a %s check" % kind)


def constraint_states(description, check, edge):
    """Sensitising states of a setup or hold check: levels of the other inputs at which the
    next state follows the constrained pin. Where the difference hangs on the stored level,
    both stored levels are states, and a state whose capture keeps the stored level is
    judged by the no-edge rule; elsewhere the stored level is the other one, so that the
    output must move."""
    expression = description.ff["next_state"]
    captured = captured_level(check.kind, edge)
    if description.kind == "latch" and expression == check.pin:
        # the latch is open until the capture, so the output follows the pin: a setup moves
        # it before the capture (transparent path), and a hold keeps it where the pin held it
        stored = 1 - captured if check.kind == "setup" else captured
        return [SideState((), stored, captured, path=check.kind == "setup")]
    if description.kind == "clock_gate" and expression == check.pin:
        # the output is low before the capture and takes the captured level with the clock
        return [SideState((), 0, captured)]
    if check.pin not in names(expression):
        raise LogicError("%s: the next state %s does not hang on %s" % (description.name, expression, check.pin))
    others = [p for p in names(expression)
              if p not in (description.clock, check.pin, "IQ") and p not in description.idle]
    # the stored level is a side variable where the difference hangs on it
    followed = _followed(expression, check.pin, others)
    hangs = "IQ" in names(expression) and sensitising(expression, check.pin, others + ["IQ"]) != [
        {**levels, "IQ": stored} for levels in followed for stored in (0, 1)]
    states = []
    for levels in sensitising(expression, check.pin, others + ["IQ"]) if hangs else followed:
        if hangs:
            stored = levels.pop("IQ")
        else:
            stored = 1 - evaluate(expression, {**levels, "IQ": 0, check.pin: captured})
        final = evaluate(expression, {**levels, "IQ": stored, check.pin: captured})
        states.append(SideState(tuple(sorted(levels.items())), stored, final))
    if not states:
        raise LogicError("%s: no state sensitises %s" % (description.name, check.pin))
    return states


def preparation(description, state, pin, start):
    """Levels of the inputs other than the clock for the clock pulse that stores a state's
    level before its event: the event's own starting levels where they store it whatever was
    stored, else the fewest changes of them that do."""
    expression = description.ff["next_state"]
    event = {**dict(state.levels), pin: start}
    if description.kind != "flop":
        # a latch is open until the capture and a clock gate's output is low before it, so
        # the first pulse needs no level of its own
        return event
    variables = sorted(event)
    best = None
    for values in itertools.product((0, 1), repeat=len(variables)):
        levels = dict(zip(variables, values))
        full = {**description.idle, **levels}
        if {evaluate(expression, {**full, "IQ": 0}), evaluate(expression, {**full, "IQ": 1})} != {state.stored}:
            continue
        changes = sum(levels[p] != event[p] for p in variables)
        if best is None or changes < best[0]:
            best = (changes, levels)
    if best is None:
        raise LogicError("%s: no inputs store %d" % (description.name, state.stored))
    return best[1]


_DATA = (
    Constraint("setup", "D", "CLK", "setup_rising", ("rise", "fall"), "output_edge"),
    Constraint("hold", "D", "CLK", "hold_rising", ("rise", "fall"), "output_edge"),
)
_PULSE = Constraint("pulse", "CLK", "CLK", "min_pulse_width", ("rise", "fall"), "output_edge")


def _flop(name, ff, constraints, data=("D",), idle=None, arcs=(), storage=(), nextstate_type=None,
          test_cell=None):
    idle = idle or {}
    sides = clock_sides(ff, data, "CLK", idle)
    # two or more side states are each a group with its when, beside the unconditional
    # group that the writer makes of their slowest; the toggling pin is left out of the when
    clock_arcs = tuple(Arc("CLK", "Q", "rising_edge", "non_unate", ("rise", "fall"),
                           state=others if len(sides) > 1 else (), sides=((pin, others),))
                       for pin, others in sides)
    return Cell(name=name, clock="CLK", ff=ff, function={"Q": "IQ"}, idle=idle,
                arcs=clock_arcs + tuple(arcs), constraints=tuple(constraints), data=data,
                storage=storage, nextstate_type=nextstate_type or {}, test_cell=test_cell or {})


def _checks(pin, rule="output_edge"):
    return (Constraint("setup", pin, "CLK", "setup_rising", ("rise", "fall"), rule),
            Constraint("hold", pin, "CLK", "hold_rising", ("rise", "fall"), rule))


CELLS = {
    "dfxtp_4": _flop(
        "sky130_fd_sc_hd__dfxtp_4", {"clocked_on": "CLK", "next_state": "D"}, _DATA + (_PULSE,),
        storage=("a_634_183#", "a_891_413#")),
    "dfrtp_1": _flop(
        "sky130_fd_sc_hd__dfrtp_1", {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        _DATA + (_PULSE,
                 Constraint("recovery", "RESET_B", "CLK", "recovery_rising", ("rise",), "output_edge"),
                 Constraint("removal", "RESET_B", "CLK", "removal_rising", ("rise",), "no_edge"),
                 Constraint("pulse", "RESET_B", "RESET_B", "min_pulse_width", ("fall",), "output_edge")),
        idle={"RESET_B": 1},
        # the clear reaches Q whatever CLK and D hold, by other paths: one group a state
        arcs=tuple(Arc("RESET_B", "Q", "clear", "positive_unate", ("fall",), (("CLK", clock), ("D", data)))
                   for clock in (1, 0) for data in (1, 0)),
        storage=("a_761_289#", "a_1108_47#")),
    # DE falling at setup and rising at hold keep the stored level, so those states take
    # the no-edge rule (constraint_states)
    "edfxtp_1": _flop(
        "sky130_fd_sc_hd__edfxtp_1", {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"},
        _DATA + _checks("DE", "by_state") + (_PULSE,),
        storage=("a_1150_159#", "a_791_264#")),
    "sdfxtp_2": _flop(
        "sky130_fd_sc_hd__sdfxtp_2", {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"},
        _DATA + _checks("SCD") + _checks("SCE") + (_PULSE,), data=("D", "SCD"),
        storage=("a_1098_183#", "a_1355_413#"),
        nextstate_type={"D": "data", "SCD": "scan_in", "SCE": "scan_enable"},
        test_cell={"next_state": "D",
                   "signal_type": {"Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}}),
}


# the latch and the clock gate store what their closing edge (GATE_N rising, CLK rising)
# finds on their data pin; the kit's Verilog models build them as udp_dlatch$P
CELLS["dlxtn_1"] = Cell(
    name="sky130_fd_sc_hd__dlxtn_1", clock="GATE_N", kind="latch",
    ff={"clocked_on": "GATE_N", "next_state": "D"}, latch={"data_in": "D", "enable": "!GATE_N"},
    function={"Q": "IQ"}, idle={},
    arcs=(Arc("D", "Q", "combinational", "positive_unate", ("rise", "fall"), sides=(("D", (("GATE_N", 0),)),)),
          Arc("GATE_N", "Q", "falling_edge", "non_unate", ("rise", "fall"), sides=(("D", ()),))),
    constraints=(Constraint("setup", "D", "GATE_N", "setup_rising", ("rise", "fall"), "transparent_path"),
                 Constraint("hold", "D", "GATE_N", "hold_rising", ("rise", "fall"), "no_edge"),
                 Constraint("pulse", "GATE_N", "GATE_N", "min_pulse_width", ("fall",), "output_edge")),
    storage=("a_560_47#",))
CELLS["dlclkp_1"] = Cell(
    name="sky130_fd_sc_hd__dlclkp_1", clock="CLK", kind="clock_gate", output="GCLK",
    ff={"clocked_on": "CLK", "next_state": "GATE"}, latch={"data_in": "GATE", "enable": "!CLK"},
    function={"GCLK": "CLK&IQ"}, idle={},
    arcs=(Arc("CLK", "GCLK", "combinational", "positive_unate", ("rise", "fall"), sides=(("CLK", (("GATE", 1),)),)),),
    # GATE rising at setup and falling at hold make GCLK pulse, and their opposites keep it
    # low (constraint_states); a low CLK pulse must pass either level of GATE
    constraints=(Constraint("setup", "GATE", "CLK", "setup_rising", ("rise", "fall"), "by_state"),
                 Constraint("hold", "GATE", "CLK", "hold_rising", ("rise", "fall"), "by_state"),
                 Constraint("pulse", "CLK", "CLK", "min_pulse_width", ("fall",), "output_edge")),
    storage=("a_642_307#",))


def cell(name):
    short = name.split("__")[-1]
    if short not in CELLS:
        raise KeyError("FIDAL has no description of cell %s (known: %s)" % (name, ", ".join(CELLS)))
    return CELLS[short]
