import importlib
import sys
import types

import pytest

from fidal.measure.waveform import MeasureError

MODULES = ("fidal.spice.engine", "fidal.spice.sim", "fidal.measure.delay", "fidal.measure.capacitance")


@pytest.fixture(scope="module")
def pick():
    # delay and capacitance import the simulator, which would load the ngspice bindings
    engine = types.ModuleType("fidal.spice.engine")
    engine.NgSpice = object
    engine.SpiceError = RuntimeError
    saved = {name: sys.modules.pop(name) for name in MODULES if name in sys.modules}
    sys.modules["fidal.spice.engine"] = engine
    try:
        delay = importlib.import_module("fidal.measure.delay")
        capacitance = importlib.import_module("fidal.measure.capacitance")
        sim = importlib.import_module("fidal.spice.sim")
        yield delay.slowest, capacitance.greatest, sim.PointError
    finally:
        for name in MODULES:
            sys.modules.pop(name, None)
        sys.modules.update(saved)


def results(*delays):
    return [{"cell_fall": d, "fall_transition": 10 * i} for i, d in enumerate(delays)]


def test_slowest_either_order(pick):
    slowest = pick[0]
    assert slowest(results(1.0, 2.0), "cell_fall")["fall_transition"] == 10
    assert slowest(results(2.0, 1.0), "cell_fall")["fall_transition"] == 0
    assert slowest(results(1.0, 3.0, 2.0), "cell_fall")["fall_transition"] == 10


def test_slowest_equal_takes_first(pick):
    slowest = pick[0]
    assert slowest(results(2.0, 2.0), "cell_fall")["fall_transition"] == 0


def test_slowest_other_figure(pick):
    slowest = pick[0]
    assert slowest(results(2.0, 1.0), "fall_transition")["cell_fall"] == 1.0


def test_slowest_empty(pick):
    with pytest.raises(MeasureError):
        pick[0]([], "cell_fall")


def test_greatest(pick):
    greatest = pick[1]
    assert greatest([1.5e-15, 2.5e-15]) == 2.5e-15
    assert greatest([2.5e-15, 1.5e-15]) == 2.5e-15
    assert greatest([1.0e-15, 3.0e-15, 2.0e-15]) == 3.0e-15
    assert greatest([2.0e-15, 2.0e-15]) == 2.0e-15


def test_greatest_empty(pick):
    with pytest.raises(pick[2]):
        pick[1]([])
