from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    edges: tuple
    state: tuple = ()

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
class Cell:
    name: str
    clock: str
    ff: dict
    function: dict
    idle: dict
    arcs: tuple
    constraints: tuple
    leakage_when: tuple = ()
    notes: dict = field(default_factory=dict)


_CLOCK_TO_Q = Arc("CLK", "Q", "rising_edge", "non_unate", ("rise", "fall"))

_DATA = (
    Constraint("setup", "D", "CLK", "setup_rising", ("rise", "fall"), "output_edge"),
    Constraint("hold", "D", "CLK", "hold_rising", ("rise", "fall"), "output_edge"),
    Constraint("pulse", "CLK", "CLK", "min_pulse_width", ("rise", "fall"), "output_edge"),
)

CELLS = {
    "dfxtp_4": Cell(
        name="sky130_fd_sc_hd__dfxtp_4",
        clock="CLK",
        ff={"clocked_on": "CLK", "next_state": "D"},
        function={"Q": "IQ"},
        idle={},
        arcs=(_CLOCK_TO_Q,),
        constraints=_DATA,
    ),
    "dfrtp_1": Cell(
        name="sky130_fd_sc_hd__dfrtp_1",
        clock="CLK",
        ff={"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        function={"Q": "IQ"},
        idle={"RESET_B": 1},
        arcs=(
            _CLOCK_TO_Q,
        ) + tuple(
            # the clear reaches Q whatever CLK and D hold, by other paths: one group a state
            Arc("RESET_B", "Q", "clear", "positive_unate", ("fall",), (("CLK", clock), ("D", data)))
            for clock in (1, 0) for data in (1, 0)
        ),
        constraints=_DATA + (
            Constraint("recovery", "RESET_B", "CLK", "recovery_rising", ("rise",), "output_edge"),
            Constraint("removal", "RESET_B", "CLK", "removal_rising", ("rise",), "no_edge"),
            Constraint("pulse", "RESET_B", "RESET_B", "min_pulse_width", ("fall",), "output_edge"),
        ),
    ),
}


def cell(name):
    short = name.split("__")[-1]
    if short not in CELLS:
        raise KeyError("FIDAL has no description of cell %s (known: %s)" % (name, ", ".join(CELLS)))
    return CELLS[short]
