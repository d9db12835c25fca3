import numpy as np
import pytest

from fidal.liberty.header import LibertyError
from fidal.measure.stimulus import Wave, ramp_time
from fidal.measure.waveform import MeasureError

VDD = 1.8
NS = 1e-9


@pytest.mark.parametrize("slew", [0.01 * NS, 0.3 * NS, 1.5 * NS])
def test_ramp_time(tt_header, slew):
    assert ramp_time(tt_header, slew) == pytest.approx(slew / 0.6, rel=1e-6)


@pytest.mark.parametrize("level", [0, 1])
def test_edge_breakpoints(tt_header, level):
    wave = Wave(tt_header, VDD, 1 - level).edge(2 * NS, 0.3 * NS, level)
    times, volts = np.array(wave.points[1:]).T
    assert wave.points[0] == (0.0, (1 - level) * VDD)
    assert times[-1] - times[0] == pytest.approx(0.3 * NS / 0.6, rel=1e-6)
    assert (volts[0], volts[-1]) == ((1 - level) * VDD, level * VDD)
    order = np.argsort(volts)
    assert np.interp(VDD / 2, volts[order], times[order]) == pytest.approx(2 * NS, abs=1e-15)
    assert wave.level == level


def test_edges_overlap(tt_header):
    ramp = ramp_time(tt_header, 0.1 * NS)
    Wave(tt_header, VDD, 0).edge(1 * NS, 0.1 * NS, 1).edge(1 * NS + ramp * 1.01, 0.1 * NS, 0)
    with pytest.raises(MeasureError):
        Wave(tt_header, VDD, 0).edge(1 * NS, 0.1 * NS, 1).edge(1 * NS + ramp * 0.99, 0.1 * NS, 0)


def test_edge_before_start(tt_header):
    ramp = ramp_time(tt_header, 0.1 * NS)
    Wave(tt_header, VDD, 0).edge(ramp * 0.51, 0.1 * NS, 1)
    with pytest.raises(MeasureError):
        Wave(tt_header, VDD, 0).edge(ramp * 0.49, 0.1 * NS, 1)


@pytest.mark.parametrize("level", [0, 1])
def test_edge_to_held_level(tt_header, level):
    with pytest.raises(MeasureError):
        Wave(tt_header, VDD, level).edge(1 * NS, 0.1 * NS, level)


def test_second_edge_to_held_level(tt_header):
    with pytest.raises(MeasureError):
        Wave(tt_header, VDD, 0).edge(1 * NS, 0.1 * NS, 1).edge(2 * NS, 0.1 * NS, 1)


def test_edge_slew_outside_driver(tt_header):
    with pytest.raises(LibertyError):
        Wave(tt_header, VDD, 0).edge(5 * NS, 2 * NS, 1)
