from types import SimpleNamespace

import numpy as np
import pytest

from fidal.measure.rules import Expect, judge
from fidal.measure.waveform import evaluate

VDD = 1.8
NS = 1e-9
PS = 1e-12
EVENT = 1 * NS
RAMP = 100 * PS
END = 3 * NS
REFERENCE = 200 * PS
TIME = np.linspace(0.0, END, 3001)

LEVELS = SimpleNamespace(
    vdd=VDD,
    input={"rise": 0.9, "fall": 0.9},
    output={"rise": 0.9, "fall": 0.9},
    lower={"rise": 0.36, "fall": 0.36},
    upper={"rise": 1.44, "fall": 1.44},
)


def edge(start, middle, end):
    return [(middle - RAMP / 2, start), (middle + RAMP / 2, end)]


def run(expect, output, clock=None):
    clock = clock if clock is not None else [(0.0, 0.0)] + edge(0.0, EVENT, VDD)
    vectors = {"time": TIME}
    for name, points in (("v(clk)", clock), ("v(q)", output)):
        times, volts = zip(*points)
        vectors[name] = np.interp(TIME, times, volts)
    values = [evaluate(probe, vectors) for probe in expect.probes(LEVELS)]
    return judge(expect, values, VDD, REFERENCE)


def expect(rule, level):
    return Expect(rule, "v(q)", "v(clk)", "rise", EVENT, level, END, RAMP)


def test_output_edge_passes():
    assert run(expect("output_edge", 1), [(0.0, 0.0)] + edge(0.0, EVENT + 150 * PS, VDD)) is True
    assert run(expect("output_edge", 0), [(0.0, VDD)] + edge(VDD, EVENT + 150 * PS, 0.0)) is True


@pytest.mark.parametrize("delay, passes", [(1.1 * REFERENCE - 1 * PS, True), (1.1 * REFERENCE + 1 * PS, False)])
def test_output_edge_push_out(delay, passes):
    assert run(expect("output_edge", 1), [(0.0, 0.0)] + edge(0.0, EVENT + delay, VDD)) is passes


def test_output_edge_falls_back():
    output = [(0.0, 0.0)] + edge(0.0, EVENT + 150 * PS, VDD) + edge(VDD, 2 * NS, 0.0)
    assert run(expect("output_edge", 1), output) is False


def test_output_edge_dips_below_rail_band():
    output = [(0.0, 0.0)] + edge(0.0, EVENT + 150 * PS, VDD) + [(1.5 * NS, VDD), (1.6 * NS, 1.5), (1.7 * NS, VDD)]
    assert run(expect("output_edge", 1), output) is False


def test_output_edge_short_of_rail():
    assert run(expect("output_edge", 1), [(0.0, 0.0)] + edge(0.0, EVENT + 150 * PS, 0.85 * VDD)) is False


def test_output_edge_wrong_start():
    assert run(expect("output_edge", 1), [(0.0, VDD), (END, VDD)]) is None


def test_no_event_edge():
    assert run(expect("output_edge", 1), [(0.0, 0.0)] + edge(0.0, EVENT + 150 * PS, VDD),
               clock=[(0.0, 0.0), (END, 0.0)]) is None


def glitch(rail, height):
    return [(0.0, rail), (1.3 * NS, rail), (1.4 * NS, rail + height), (1.5 * NS, rail), (END, rail)]


@pytest.mark.parametrize("level", [0, 1])
def test_no_edge_flat(level):
    assert run(expect("no_edge", level), [(0.0, level * VDD), (END, level * VDD)]) is True


@pytest.mark.parametrize("level, sign", [(0, 1), (1, -1)])
@pytest.mark.parametrize("height, passes", [(0.17, True), (0.19, False)])
def test_no_edge_glitch(level, sign, height, passes):
    assert run(expect("no_edge", level), glitch(level * VDD, sign * height)) is passes


def test_no_edge_wrong_start():
    assert run(expect("no_edge", 0), [(0.0, VDD), (END, VDD)]) is None


def test_unknown_rule():
    with pytest.raises(ValueError):
        expect("some_edge", 1).probes(LEVELS)


# a latch's setup: the output follows the data edge, and the delay is taken from that edge

def transparent(output):
    data = [(0.0, 0.0)] + edge(0.0, EVENT, VDD)
    vectors = {"time": TIME}
    for name, points in (("v(d)", data), ("v(q)", output)):
        stamps, volts = zip(*points)
        vectors[name] = np.interp(TIME, stamps, volts)
    path = Expect("output_edge", "v(q)", "v(d)", "rise", EVENT, 1, END, RAMP)
    return judge(path, [evaluate(probe, vectors) for probe in path.probes(LEVELS)], VDD, REFERENCE)


@pytest.mark.parametrize("delay, passes", [(1.1 * REFERENCE - 1 * PS, True), (1.1 * REFERENCE + 1 * PS, False)])
def test_transparent_path_push_out(delay, passes):
    assert transparent([(0.0, 0.0)] + edge(0.0, EVENT + delay, VDD)) is passes


def test_transparent_path_output_left_behind():
    assert transparent([(0.0, 0.0), (END, 0.0)]) is False


def test_transparent_path_lost_at_the_closing_edge():
    output = [(0.0, 0.0)] + edge(0.0, EVENT + 150 * PS, VDD) + edge(VDD, 2 * NS, 0.0)
    assert transparent(output) is False
