import numpy as np
import pytest

from fidal.liberty.header import parse
from fidal.liberty.tables import find_timing, table_index, table_values

LIBRARY = """library (test) {
    cell (flop) {
        pin (CLK) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (constraint_3_0_1) {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.11, 0.83, 2.50");
                }
            }
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (vio_2_3_1) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.05, 0.07, 0.09", "0.04, 0.06, 0.10");
                }
                fall_constraint (vio_2_3_1) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.05, 0.07", "0.04, 0.06");
                }
            }
        }
    }
}
"""


@pytest.fixture(scope="module")
def cell():
    return parse(LIBRARY, "test").get_groups("cell")[0]


def test_two_index_table(cell):
    timing = find_timing(cell, "D", "CLK", "setup_rising")
    assert table_index(timing, "rise_constraint") == ([0.01, 0.5], [0.01, 0.5, 1.5])
    assert np.array_equal(table_values(timing, "rise_constraint"), [[0.05, 0.07, 0.09], [0.04, 0.06, 0.10]])


def test_one_index_table_is_a_column(cell):
    timing = find_timing(cell, "CLK", "CLK", "min_pulse_width")
    assert table_index(timing, "rise_constraint") == ([0.01, 0.5, 1.5], None)
    assert np.array_equal(table_values(timing, "rise_constraint"), [[0.11], [0.83], [2.50]])


def test_values_that_do_not_fit(cell):
    with pytest.raises(KeyError, match="do not fit"):
        table_values(find_timing(cell, "D", "CLK", "setup_rising"), "fall_constraint")


@pytest.mark.parametrize("pin, related, timing_type", [
    ("D", "CLK", "hold_rising"), ("D", "D", "setup_rising"), ("Q", "CLK", "setup_rising")])
def test_missing_timing(cell, pin, related, timing_type):
    with pytest.raises(KeyError, match="flop"):
        find_timing(cell, pin, related, timing_type)


def clear_library(states):
    """A flop whose clear arc has one group per entry of states; None is the group without a when."""
    groups = "".join("""
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;%s
                cell_fall (scalar) { values ("0.37"); }
            }""" % ("" if state is None else '\n                when : "%s";' % state) for state in states)
    text = "library (test) {\n    cell (flop) {\n        pin (Q) {%s\n        }\n    }\n}\n" % groups
    return parse(text, "test").get_groups("cell")[0]


@pytest.fixture(scope="module")
def clear_cell():
    return clear_library(["CLK&D", None, "!CLK&D"])


def test_unconditional_behind_a_state(clear_cell):
    assert find_timing(clear_cell, "Q", "RESET_B", "clear").get("when") is None


@pytest.mark.parametrize("state", ["CLK&D", "!CLK&D"])
def test_state_by_its_when(clear_cell, state):
    assert str(find_timing(clear_cell, "Q", "RESET_B", "clear", state)["when"]).strip('"') == state


def test_state_not_held(clear_cell):
    with pytest.raises(KeyError, match="when CLK&!D"):
        find_timing(clear_cell, "Q", "RESET_B", "clear", "CLK&!D")


def test_states_without_unconditional():
    cell = clear_library(["CLK&D", "!CLK&D"])
    assert len(cell.get_groups("pin")[0].get_groups("timing")) == 2
    with pytest.raises(KeyError, match="clear arc RESET_B to Q in flop"):
        find_timing(cell, "Q", "RESET_B", "clear")
