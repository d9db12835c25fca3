import numpy as np
import pytest

from fidal.liberty.header import THRESHOLDS, Header
from fidal.measure.delay import edge_figures, edge_probes
from fidal.measure.stimulus import Levels
from fidal.measure.waveform import MeasureError, evaluate
from fidal.spice.sim import PointError

VDD = 1.8
PS = 1e-12
TIME = np.arange(0, 5001) * PS
END = TIME[-1]

# every threshold differs from the others, so that a swap of edges or of ends shows
PERCENT = {
    "input_threshold_pct_rise": 42.0,
    "input_threshold_pct_fall": 57.0,
    "output_threshold_pct_rise": 46.0,
    "output_threshold_pct_fall": 53.0,
    "slew_lower_threshold_pct_rise": 12.0,
    "slew_lower_threshold_pct_fall": 25.0,
    "slew_upper_threshold_pct_rise": 88.0,
    "slew_upper_threshold_pct_fall": 70.0,
}
DERATE = 0.6


def header(**changes):
    values = {**PERCENT, "slew_derate_from_library": DERATE, **changes}
    values = {name: value for name, value in values.items() if value is not None}
    return Header(path="synthetic", group=None, values=values, time_unit=1e-9, cap_unit=1e-12,
                  voltage_map={"VPWR": VDD, "VGND": 0.0}, driver_slews=None, driver_volts=None,
                  driver_times=None, operating_conditions="tt_025C_1v80")


def ramp(edge, start, duration, reach=1.0):
    """A straight edge leaving one rail at start ps and taking duration ps; it stops at reach of the swing."""
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    return np.interp(TIME, [start * PS, (start + duration) * PS], [low, low + (high - low) * reach])


def figures(edge, vectors, levels):
    reference = evaluate(("cross", "v(clk)", levels.input[edge], edge, 0.0, END), vectors)
    values = [evaluate(probe, vectors) for probe in edge_probes("v(q)", levels, edge, 0.0, END)]
    return edge_figures(values, reference, edge, levels, "synthetic %s edge" % edge)


def test_names_are_the_header_ones():
    assert set(PERCENT) | {"slew_derate_from_library"} <= set(THRESHOLDS)
    assert len(set(PERCENT.values()) | {DERATE}) == 9


def test_levels_in_volts():
    levels = Levels(header(), VDD)

    # percent / 100 * 1.8 V
    assert levels.input == pytest.approx({"rise": 0.756, "fall": 1.026})
    assert levels.output == pytest.approx({"rise": 0.828, "fall": 0.954})
    assert levels.lower == pytest.approx({"rise": 0.216, "fall": 0.450})
    assert levels.upper == pytest.approx({"rise": 1.584, "fall": 1.260})
    assert levels.derate == DERATE
    assert levels.vdd == VDD


def test_levels_follow_the_supply():
    levels = Levels(header(), 1.2)
    assert levels.input == pytest.approx({"rise": 0.504, "fall": 0.684})
    assert levels.upper == pytest.approx({"rise": 1.056, "fall": 0.840})


# rise: the input crosses p% at 1000 + 2p ps (0 to 100% in 200 ps from 1000 ps),
# the output crosses p% at 2000 + 10p ps (1000 ps from 2000 ps)
# fall: the input crosses p% at 2600 + 4(100 - p) ps, the output at 3000 + 5(100 - p) ps;
# delay and slew come to 1376 and 456 ps (rise), 463 and 135 ps (fall)
@pytest.mark.parametrize("edge, clock, output, delay, slew", [
    ("rise", (1000, 200), (2000, 1000),
     (2000 + 10 * 46) - (1000 + 2 * 42),
     ((2000 + 10 * 88) - (2000 + 10 * 12)) * 0.6),
    ("fall", (2600, 400), (3000, 500),
     (3000 + 5 * (100 - 53)) - (2600 + 4 * (100 - 57)),
     ((3000 + 5 * (100 - 25)) - (3000 + 5 * (100 - 70))) * 0.6),
], ids=["rise", "fall"])
def test_ramp_figures(edge, clock, output, delay, slew):
    vectors = {"time": TIME, "v(clk)": ramp(edge, *clock), "v(q)": ramp(edge, *output)}
    measured_delay, measured_slew = figures(edge, vectors, Levels(header(), VDD))
    assert measured_delay == pytest.approx(delay * PS, rel=1e-9)
    assert measured_slew == pytest.approx(slew * PS, rel=1e-9)


def test_derate_of_one():
    vectors = {"time": TIME, "v(clk)": ramp("rise", 1000, 200), "v(q)": ramp("rise", 2000, 1000)}
    _, slew = figures("rise", vectors, Levels(header(slew_derate_from_library=1.0), VDD))
    assert slew == pytest.approx(760 * PS, rel=1e-9)


# thresholds: input rise 42%, fall 57%; output slew ends at 88% (rise) and 25% (fall)
@pytest.mark.parametrize("edge, wave, reach, found", [
    ("rise", "v(clk)", 0.419, False),
    ("rise", "v(clk)", 0.421, True),
    ("rise", "v(q)", 0.879, False),
    ("rise", "v(q)", 0.881, True),
    ("fall", "v(clk)", 0.429, False),
    ("fall", "v(clk)", 0.431, True),
    ("fall", "v(q)", 0.749, False),
    ("fall", "v(q)", 0.751, True),
])
def test_edge_short_of_a_threshold(edge, wave, reach, found):
    vectors = {"time": TIME, "v(clk)": ramp(edge, 1000, 200), "v(q)": ramp(edge, 2000, 1000)}
    vectors[wave] = ramp(edge, *((1000, 200) if wave == "v(clk)" else (2000, 1000)), reach=reach)
    levels = Levels(header(), VDD)
    if found:
        delay, slew = figures(edge, vectors, levels)
        assert delay > 0 and slew > 0
    else:
        with pytest.raises(PointError):
            figures(edge, vectors, levels)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_no_output_vector(edge):
    vectors = {"time": TIME, "v(clk)": ramp(edge, 1000, 200)}
    with pytest.raises(MeasureError):
        figures(edge, vectors, Levels(header(), VDD))


@pytest.mark.parametrize("name", sorted(PERCENT) + ["slew_derate_from_library"])
def test_missing_threshold(name):
    with pytest.raises(KeyError):
        Levels(header(**{name: None}), VDD)


@pytest.mark.parametrize("name", sorted(PERCENT))
def test_garbled_threshold(name):
    with pytest.raises(TypeError):
        Levels(header(**{name: "forty"}), VDD)


def test_garbled_derate():
    levels = Levels(header(slew_derate_from_library="one"), VDD)
    vectors = {"time": TIME, "v(clk)": ramp("rise", 1000, 200), "v(q)": ramp("rise", 2000, 1000)}
    with pytest.raises(TypeError):
        figures("rise", vectors, levels)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_crossings_out_of_order(edge):
    # the upper crossing before the lower one on a rise (after it on a fall) is no slew
    levels = Levels(header(), VDD)
    values = (2000 * PS, 2100 * PS, 1900 * PS) if edge == "rise" else (2000 * PS, 1900 * PS, 2100 * PS)
    with pytest.raises(PointError):
        edge_figures(values, 1000 * PS, edge, levels, "synthetic %s edge" % edge)
    in_order = (values[0], values[2], values[1])
    assert edge_figures(in_order, 1000 * PS, edge, levels, "synthetic")[1] == pytest.approx(200 * PS * DERATE)
