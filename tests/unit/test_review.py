import numpy as np
import pytest

from fidal.liberty.header import Header, parse
from fidal.liberty.tables import find_timing
from fidal.report.review import ReviewError, clear_values, coarse_misses, ramp_line

# a released setup table on a 3 by 3 grid whose corners all differ; the kit's grid is its corners
LIBRARY = """library (test) {
    cell (flop) {
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 1.0, 1.5");
                    values ("0.050, 0.070, 0.090", "0.040, 0.065, 0.100", "0.020, 0.030, 0.160");
                }
            }
        }
    }
}
"""


@pytest.fixture
def timing():
    return find_timing(parse(LIBRARY, "test").get_groups("cell")[0], "D", "CLK", "setup_rising")


def test_miss_at_an_inner_entry_by_hand(timing):
    misses = coarse_misses(timing, "rise_constraint", ([0.01, 1.5], [0.01, 1.5]))
    # at (0.5, 1.0): u = 0.49 / 1.49 and v = 0.99 / 1.49 between the corners 0.050, 0.090,
    # 0.020 and 0.160, less the entry 0.065
    u, v = 0.49 / 1.49, 0.99 / 1.49
    grid = 0.050 * (1 - u) * (1 - v) + 0.090 * (1 - u) * v + 0.020 * u * (1 - v) + 0.160 * u * v
    assert misses[(0.5, 1.0)] == pytest.approx(grid - 0.065, abs=1e-12)
    assert misses[(0.01, 0.01)] == pytest.approx(0.0, abs=1e-12)
    assert misses[(1.5, 1.5)] == pytest.approx(0.0, abs=1e-12)


def test_kit_grid_point_missing_from_the_release(timing):
    with pytest.raises(ValueError):
        coarse_misses(timing, "rise_constraint", ([0.01, 0.75, 1.5], [0.01, 1.5]))


def test_missing_table(timing):
    with pytest.raises(KeyError):
        coarse_misses(timing, "fall_constraint", ([0.01, 1.5], [0.01, 1.5]))


def clear_cell(states):
    """dfrtp_1's Q with one 2 by 2 clear group per entry of states, None for the one without a
    when; each group's entries are its position plus 0.1, 0.2, 0.3 and 0.4 ns."""
    groups = "".join("""
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;%s
                cell_fall (del_1_2_2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1748760");
                    values ("%g, %g", "%g, %g");
                }
            }""" % (("" if state is None else '\n                when : "%s";' % state,)
                    + tuple(k + 0.1 * (m + 1) for m in range(4))) for k, state in enumerate(states))
    text = "library (test) {\n    cell (flop) {\n        pin (Q) {%s\n        }\n    }\n}\n" % groups
    return parse(text, "test").get_groups("cell")[0]


STATES = ["CLK&D", "CLK&!D", "!CLK&D", "!CLK&!D"]


@pytest.mark.parametrize("position", [0, 4])
def test_clear_values_tell_unconditional_apart(position):
    states = STATES[:position] + [None] + STATES[position:]
    found, unconditional = clear_values(clear_cell(states), 0.01, 0.0005)

    # at the least slew and load each group gives its first entry, its position plus 0.1 ns
    assert unconditional == pytest.approx(position + 0.1)
    assert found == {state: pytest.approx(states.index(state) + 0.1) for state in STATES}


def test_clear_values_between_entries():
    # half way along both indices: the mean of the four entries, 0.25 ns past the position
    found, unconditional = clear_values(clear_cell([None] + STATES), 0.755, 0.087688)
    assert unconditional == pytest.approx(0.25)
    assert found["!CLK&!D"] == pytest.approx(4.25)


@pytest.mark.parametrize("states", [
    STATES,
    [None] + STATES[:3],
    [None, None] + STATES,
    [None] + STATES + ["CLK"],
    [None] + STATES + ["CLK&D"],
])
def test_clear_groups_other_than_four_states_and_one_unconditional(states):
    with pytest.raises(ReviewError):
        clear_values(clear_cell(states), 0.01, 0.0005)


# the C7 ramp follows the header's driver waveform

def ten_to_ninety():
    """A header of 10 to 90% slew thresholds whose driver is a straight ramp: 0 to 100% takes
    the slew over 0.8."""
    values = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0,
              "slew_derate_from_library": 1.0}
    slews = np.array([0.01, 0.5, 1.5])
    swing = (values["slew_upper_threshold_pct_rise"] - values["slew_lower_threshold_pct_rise"]) / 100
    times = np.array([[0.0, slew / swing / 2, slew / swing] for slew in slews])
    return Header(path="synthetic", group=None, values=values, time_unit=1e-9, cap_unit=1e-12,
                  voltage_map={"VPWR": 1.8, "VGND": 0.0}, driver_slews=slews,
                  driver_volts=np.array([0.0, 0.5, 1.0]), driver_times=times,
                  operating_conditions="tt_025C_1v80")


def test_ramp_line_of_ten_to_ninety_thresholds():
    # 0.5 ns / 0.8
    assert ramp_line(ten_to_ninety(), 0.5e-9, 0.8333342) == (
        "C7: dfxtp_4 CLK min_pulse_width rise at 0.5 ns slew: released table 833.33 ps, the "
        "full-swing ramp 625.00 ps")


def test_ramp_line_of_the_kit(tt_header):
    # 0.5 ns / 0.6 for the kit's 20 to 80% thresholds
    assert ramp_line(tt_header, 0.5e-9, 0.8333342).endswith("the full-swing ramp 833.33 ps")
