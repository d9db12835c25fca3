import numpy as np
import pytest

from fidal.measure.waveform import MeasureError, crossing, evaluate, extreme, integral, value_at

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
PULSE = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])


def test_crossing_rise_and_fall():
    assert crossing(TIME, PULSE, 0.25, "rise") == pytest.approx(1.25)
    assert crossing(TIME, PULSE, 0.25, "fall") == pytest.approx(3.75)


def test_crossing_window():
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert crossing(TIME, wave, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(TIME, wave, 0.5, "rise", start=0.6) == pytest.approx(2.5)
    assert crossing(TIME, wave, 0.5, "rise", start=2.5) == pytest.approx(2.5)
    assert crossing(TIME, wave, 0.5, "rise", start=2.6) == pytest.approx(4.5)
    assert crossing(TIME, wave, 0.5, "rise", start=0.6, stop=2.4) is None
    assert crossing(TIME, wave, 0.5, "fall", stop=1.4) is None
    assert crossing(TIME, wave, 0.5, "fall", stop=1.5) == pytest.approx(1.5)


def test_crossing_none_found():
    assert crossing(TIME, PULSE, 1.5, "rise") is None
    assert crossing(TIME, PULSE, -0.5, "fall") is None


def test_crossing_bad_edge():
    with pytest.raises(MeasureError):
        crossing(TIME, PULSE, 0.5, "up")


@pytest.mark.parametrize("when", [-0.01, 5.01])
def test_value_outside_run(when):
    with pytest.raises(MeasureError):
        value_at(TIME, PULSE, when)


def test_value_inside_run():
    assert value_at(TIME, PULSE, 1.5) == pytest.approx(0.5)
    assert value_at(TIME, PULSE, 5.0) == 0.0


def test_extreme():
    wave = np.array([0.0, 2.0, -1.0, 3.0, 0.5, 0.0])
    assert extreme(TIME, wave, 0.0, 5.0, "max") == 3.0
    assert extreme(TIME, wave, 0.0, 5.0, "min") == -1.0
    assert extreme(TIME, wave, 2.5, 4.5, "min") == pytest.approx(0.25)
    assert extreme(TIME, wave, 0.25, 0.75, "max") == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        extreme(TIME, wave, 2.0, 2.0, "max")


def test_integral_square_pulse():
    time = np.array([0.0, 1.0, 1.2, 2.5, 4.0, 4.2, 6.0])
    volts = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 0.0, 0.0])
    assert integral(time, volts, 0.0, 6.0) == pytest.approx(2.0 * 2.8 + 2 * 0.5 * 0.2 * 2.0)
    assert integral(time, volts, 2.0, 3.0) == pytest.approx(2.0)
    assert integral(time, volts, 1.1, 4.1) == pytest.approx(0.1 * 1.5 + 2.0 * 2.8 + 0.1 * 1.5)


def test_integral_ramp():
    time = np.array([0.0, 0.3, 1.0, 2.5, 4.0])
    assert integral(time, 3.0 * time, 0.5, 3.5) == pytest.approx(1.5 * (3.5 ** 2 - 0.5 ** 2))
    with pytest.raises(MeasureError):
        integral(time, 3.0 * time, 3.5, 0.5)


def held(volts):
    return evaluate(("held", "v(q)", 0.9, "rise", 0.0, 5.0), {"time": TIME, "v(q)": np.array(volts)})


def test_held_keeps_level():
    assert held([0.0, 0.5, 1.0, 1.2, 1.1, 1.0]) == pytest.approx(0.9)


def test_held_glitches_back():
    assert held([0.0, 0.5, 1.0, 0.7, 1.0, 1.0]) == pytest.approx(0.7)


def test_held_never_reached():
    assert held([0.0, 0.5, 0.8, 0.8, 0.8, 0.8]) is None


def test_held_fall():
    vectors = {"time": TIME, "v(q)": np.array([1.0, 0.5, 0.0, 0.3, 0.0, 0.0])}
    assert evaluate(("held", "v(q)", 0.1, "fall", 0.0, 5.0), vectors) == pytest.approx(0.3)


def test_unknown_probe():
    with pytest.raises(MeasureError):
        evaluate(("median", "v(q)", 0.0, 5.0), {"time": TIME, "v(q)": PULSE})


def test_missing_vector():
    with pytest.raises(MeasureError):
        evaluate(("value", "v(d)", 1.0), {"time": TIME, "v(q)": PULSE})


@pytest.mark.parametrize("probe", [
    ("cross", "v(q)", 0.5, "rise", 0.0, 5.0),
    ("held", "v(q)", 0.5, "rise", 0.0, 5.0),
    ("value", "v(q)", 1.5),
    ("max", "v(q)", 0.5, 4.5),
    ("integral", "v(q)", 0.5, 4.5),
])
def test_decreasing_time(probe):
    time = np.array([0.0, 1.0, 3.0, 2.0, 4.0, 5.0])
    with pytest.raises(MeasureError):
        evaluate(probe, {"time": time, "v(q)": PULSE})
