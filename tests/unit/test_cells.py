import itertools
from dataclasses import replace

import pytest

from fidal.cells import (CELLS, LogicError, captured_level, clock_sides, constraint_states, evaluate, names,
                         preparation, sensitising)
from fidal.measure.power import parse_when
from kit_once import CORNER, kit

# the latch and the clock gate as the kit's Verilog models build them: dlxtn_1 is a
# udp_dlatch$P enabled by not(GATE_N), dlclkp_1 a udp_dlatch$P of GATE enabled by not(CLK)
# whose output m0 is anded with CLK
LATCH = "(D&!GATE_N) | (IQ&GATE_N)"
CLOCK_GATE_LATCH = "(GATE&!CLK) | (m0&CLK)"
CLOCK_GATE = "m0&CLK"


def check(cell_key, pin, kind="setup"):
    return next(c for c in CELLS[cell_key].constraints if c.pin == pin and c.kind == kind)


def still_elsewhere(expression, pin, variables, found):
    # every level of the variables that is not listed leaves the expression still
    for values in itertools.product((0, 1), repeat=len(variables)):
        levels = dict(zip(variables, values))
        moves = evaluate(expression, {**levels, pin: 0}) != evaluate(expression, {**levels, pin: 1})
        assert moves == (levels in found), levels


@pytest.mark.parametrize("text, levels, value", [
    ("D", {"D": 1}, 1),
    ("!D", {"D": 1}, 0),
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 0, "IQ": 0}, 0),
    ("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
])
def test_evaluate(text, levels, value):
    assert evaluate(text, levels) == value


@pytest.mark.parametrize("text", ["D&", "(D", "D)", "D+E", "", "&D"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        evaluate(text, {"D": 1, "E": 0})


def test_pin_without_a_level_fails():
    with pytest.raises(LogicError, match="no level for DE"):
        evaluate("D&DE", {"D": 1})


def clock_arcs(cell_key):
    description = CELLS[cell_key]
    return [arc for arc in description.arcs if arc.related == description.clock]


def test_enable_flop_clock_arc_has_de_high():
    assert CELLS["edfxtp_1"].clock_sides == (("D", (("DE", 1),)),)
    arc, = clock_arcs("edfxtp_1")
    assert arc.when is None


def test_scan_flop_clock_arc_sides():
    assert CELLS["sdfxtp_2"].clock_sides == (
        ("D", (("SCD", 0), ("SCE", 0))), ("D", (("SCD", 1), ("SCE", 0))),
        ("SCD", (("D", 0), ("SCE", 1))), ("SCD", (("D", 1), ("SCE", 1))))


def test_scan_flop_clock_arc_one_group_a_state():
    arcs = clock_arcs("sdfxtp_2")
    assert [arc.when for arc in arcs] == ["!SCD&!SCE", "SCD&!SCE", "!D&SCE", "D&SCE"]
    assert [len(arc.sides) for arc in arcs] == [1, 1, 1, 1]
    assert {(arc.timing_type, arc.timing_sense) for arc in arcs} == {("rising_edge", "non_unate")}


def test_plain_flops_toggle_d_alone():
    assert CELLS["dfxtp_4"].clock_sides == (("D", ()),)
    assert CELLS["dfrtp_1"].clock_sides == (("D", ()),)
    assert [arc.when for arc in clock_arcs("dfxtp_4")] == [None]
    assert [arc.when for arc in clock_arcs("dfrtp_1")] == [None]


def test_no_data_pin_fails():
    with pytest.raises(LogicError, match="no data pin"):
        clock_sides({"next_state": "IQ"}, ("D",), "CLK", {})


@pytest.mark.parametrize("cell_key, pin, variables", [
    ("edfxtp_1", "D", ["DE", "IQ"]), ("sdfxtp_2", "D", ["SCD", "SCE"]), ("sdfxtp_2", "SCD", ["D", "SCE"]),
    ("sdfxtp_2", "SCE", ["D", "SCD"])])
def test_sides_move_the_next_state_and_no_others_do(cell_key, pin, variables):
    expression = CELLS[cell_key].ff["next_state"]
    found = sensitising(expression, pin, variables)
    still_elsewhere(expression, pin, variables, found)


def test_enable_states_hang_on_the_stored_level():
    states = constraint_states(CELLS["edfxtp_1"], check("edfxtp_1", "DE"), "rise")
    assert [(s.levels, s.stored, s.rule) for s in states] == [
        ((("D", 0),), 1, "output_edge"), ((("D", 1),), 0, "output_edge")]
    falling = constraint_states(CELLS["edfxtp_1"], check("edfxtp_1", "DE"), "fall")
    assert [(s.levels, s.stored, s.rule) for s in falling] == [
        ((("D", 0),), 1, "no_edge"), ((("D", 1),), 0, "no_edge")]


@pytest.mark.parametrize("edge, rule", [("rise", "no_edge"), ("fall", "output_edge")])
def test_enable_hold_rules(edge, rule):
    states = constraint_states(CELLS["edfxtp_1"], check("edfxtp_1", "DE", "hold"), edge)
    assert {s.rule for s in states} == {rule}
    assert {s.stored for s in states} == {0, 1}


def test_scan_enable_stores_either_level():
    states = constraint_states(CELLS["sdfxtp_2"], check("sdfxtp_2", "SCE"), "rise")
    assert [(s.levels, s.stored, s.final) for s in states] == [
        ((("D", 0), ("SCD", 1)), 0, 1), ((("D", 1), ("SCD", 0)), 1, 0)]


@pytest.mark.parametrize("pin, levels", [("D", [(("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0))]),
                                         ("SCD", [(("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1))])])
def test_scan_data_states_at_both_levels_of_the_idle_pin(pin, levels):
    states = constraint_states(CELLS["sdfxtp_2"], check("sdfxtp_2", pin), "fall")
    assert [s.levels for s in states] == levels
    assert {(s.stored, s.final, s.rule) for s in states} == {(1, 0, "output_edge")}


@pytest.mark.parametrize("cell_key", sorted(CELLS))
def test_every_state_moves_the_capture(cell_key):
    description = CELLS[cell_key]
    for constraint in description.constraints:
        if constraint.kind not in ("setup", "hold"):
            continue
        for edge in constraint.edges:
            captured = captured_level(constraint.kind, edge)
            for state in constraint_states(description, constraint, edge):
                levels = {**description.idle, **dict(state.levels), "IQ": state.stored}
                assert description.next_state({**levels, constraint.pin: captured}) == state.final
                assert description.next_state({**levels, constraint.pin: 1 - captured}) != state.final


def test_preparation_stores_the_level_whatever_was_stored():
    description = CELLS["edfxtp_1"]
    state = constraint_states(description, check("edfxtp_1", "DE"), "rise")[0]
    prepared = preparation(description, state, "DE", 0)
    for stored in (0, 1):
        assert description.next_state({**prepared, "IQ": stored}) == state.stored
    assert prepared == {"D": 1, "DE": 1}


def test_plain_flop_needs_no_preparation():
    description = CELLS["dfxtp_4"]
    state, = constraint_states(description, check("dfxtp_4", "D"), "rise")
    assert preparation(description, state, "D", 0) == {"D": 0}


def test_latch_data_passes_while_open():
    found = sensitising(LATCH, "D", ["GATE_N", "IQ"])
    assert found == [{"GATE_N": 0, "IQ": 0}, {"GATE_N": 0, "IQ": 1}]
    still_elsewhere(LATCH, "D", ["GATE_N", "IQ"], found)


def test_latch_gate_moves_q_where_d_differs():
    found = sensitising(LATCH, "GATE_N", ["D", "IQ"])
    assert found == [{"D": 0, "IQ": 1}, {"D": 1, "IQ": 0}]
    still_elsewhere(LATCH, "GATE_N", ["D", "IQ"], found)


def test_clock_gate_passes_clk_with_its_latch_high():
    assert sensitising(CLOCK_GATE, "CLK", ["m0"]) == [{"m0": 1}]
    still_elsewhere(CLOCK_GATE, "CLK", ["m0"], [{"m0": 1}])


def test_clock_gate_latch_takes_gate_while_clk_low():
    found = sensitising(CLOCK_GATE_LATCH, "GATE", ["CLK", "m0"])
    assert found == [{"CLK": 0, "m0": 0}, {"CLK": 0, "m0": 1}]
    still_elsewhere(CLOCK_GATE_LATCH, "GATE", ["CLK", "m0"], found)


def test_names():
    assert names("(D&!SCE) | (SCD&SCE)") == ["D", "SCD", "SCE"]


# stored levels of the kit's when states

# Q is the latch itself; an open state has D at Q
LATCH_STORED = {"D&!GATE_N&Q": 1, "!D&GATE_N&!Q": 0, "!D&!GATE_N&!Q": 0, "D&GATE_N&Q": 1, "D&GATE_N&!Q": 0,
                "!D&GATE_N&Q": 1}
# an open gate holds GATE; a closed one shows its latch on GCLK
GATE_STORED = {"!CLK&GATE&!GCLK": 1, "CLK&GATE&GCLK": 1, "!CLK&!GATE&!GCLK": 0, "CLK&GATE&!GCLK": 0,
               "CLK&!GATE&GCLK": 1, "CLK&!GATE&!GCLK": 0}


@pytest.mark.parametrize("cell_key, stored", [("dlxtn_1", LATCH_STORED), ("dlclkp_1", GATE_STORED)])
def test_stored_level_of_each_kit_state(cell_key, stored):
    description = CELLS[cell_key]
    whens = kit().leakage_states(CORNER, description.name)
    assert sorted(whens) == sorted(stored)
    for when in whens:
        assert description.stored_level(parse_when(description, when)) == stored[when], when


@pytest.mark.parametrize("cell_key, levels", [
    ("dlclkp_1", {"CLK": 0, "GATE": 1, "GCLK": 1}),
    ("dlclkp_1", {"CLK": 0, "GATE": 0, "GCLK": 1}),
    ("dlxtn_1", {"D": 1, "GATE_N": 0, "Q": 0}),
    ("dlxtn_1", {"D": 0, "GATE_N": 0, "Q": 1}),
])
def test_state_that_fits_no_stored_level_fails(cell_key, levels):
    with pytest.raises(LogicError, match="fits no stored level"):
        CELLS[cell_key].stored_level(levels)


def test_state_that_fits_either_stored_level_fails():
    # a gate open while CLK is high, seen with CLK low, hides its latch behind GCLK
    description = replace(CELLS["dlclkp_1"], latch={"data_in": "GATE", "enable": "CLK"})
    with pytest.raises(LogicError, match="fits either stored level"):
        description.stored_level({"CLK": 0, "GATE": 1, "GCLK": 0})


# stored level after one pin moves

# the latch follows D while open and keeps while closed, the clock gate's latch follows GATE
# while CLK is low, and the flop stores on the rising clock alone
@pytest.mark.parametrize("cell_key, levels, stored, pin, level, after", [
    ("dlxtn_1", {"D": 0, "GATE_N": 0}, 0, "D", 1, 1),
    ("dlxtn_1", {"D": 1, "GATE_N": 0}, 1, "D", 0, 0),
    ("dlxtn_1", {"D": 0, "GATE_N": 1}, 0, "D", 1, 0),
    ("dlxtn_1", {"D": 1, "GATE_N": 1}, 1, "D", 0, 1),
    ("dlxtn_1", {"D": 1, "GATE_N": 1}, 0, "GATE_N", 0, 1),
    ("dlxtn_1", {"D": 1, "GATE_N": 0}, 1, "GATE_N", 1, 1),
    ("dlclkp_1", {"CLK": 0, "GATE": 0}, 0, "GATE", 1, 1),
    ("dlclkp_1", {"CLK": 1, "GATE": 0}, 0, "GATE", 1, 0),
    ("dlclkp_1", {"CLK": 1, "GATE": 1}, 1, "GATE", 0, 1),
    ("dlclkp_1", {"CLK": 1, "GATE": 1}, 0, "CLK", 0, 1),
    ("dlclkp_1", {"CLK": 0, "GATE": 0}, 0, "CLK", 1, 0),
    ("dfxtp_4", {"CLK": 0, "D": 1}, 0, "CLK", 1, 1),
    ("dfxtp_4", {"CLK": 0, "D": 0}, 1, "CLK", 1, 0),
    ("dfxtp_4", {"CLK": 1, "D": 1}, 0, "CLK", 0, 0),
    ("dfxtp_4", {"CLK": 0, "D": 0}, 1, "D", 1, 1),
])
def test_stored_after(cell_key, levels, stored, pin, level, after):
    assert CELLS[cell_key].stored_after(levels, stored, pin, level) == after


# latch and clock gate checks

@pytest.mark.parametrize("kind, edge, stored, final, rule", [
    ("setup", "rise", 0, 1, "transparent_path"),
    ("setup", "fall", 1, 0, "transparent_path"),
    ("hold", "rise", 0, 0, "no_edge"),
    ("hold", "fall", 1, 1, "no_edge"),
])
def test_latch_states(kind, edge, stored, final, rule):
    state, = constraint_states(CELLS["dlxtn_1"], check("dlxtn_1", "D", kind), edge)
    assert (state.levels, state.stored, state.final, state.rule) == ((), stored, final, rule)
    assert state.path == (kind == "setup")


@pytest.mark.parametrize("kind, edge, final, rule", [
    ("setup", "rise", 1, "output_edge"),
    ("setup", "fall", 0, "no_edge"),
    ("hold", "rise", 0, "no_edge"),
    ("hold", "fall", 1, "output_edge"),
])
def test_clock_gate_states_start_with_the_latch_low(kind, edge, final, rule):
    state, = constraint_states(CELLS["dlclkp_1"], check("dlclkp_1", "GATE", kind), edge)
    assert (state.levels, state.stored, state.final, state.rule, state.path) == ((), 0, final, rule, False)


@pytest.mark.parametrize("cell_key, pin", [("dlxtn_1", "D"), ("dlclkp_1", "GATE")])
@pytest.mark.parametrize("start", [0, 1])
def test_latch_preparation_is_the_event(cell_key, pin, start):
    description = CELLS[cell_key]
    state = constraint_states(description, check(cell_key, pin), "rise" if not start else "fall")[0]
    assert preparation(description, state, pin, start) == {pin: start}
