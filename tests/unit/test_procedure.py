from dataclasses import replace

import numpy as np
import pytest

from fidal.ageing import procedure
from fidal.ageing.config import load
from fidal.ageing.integrator import closed_form, threshold_shift
from fidal.cells import cell as describe
from fidal.kit import Device
from fidal.spice.sim import Run
from kit_once import CORNER, kit

CONFIG = load()
YEAR = 3.15576e7


class FakePool:
    """Two NMOS and two PMOS devices, one of each never stressed."""

    devices = [("X0", "n", 0.42, 0.15), ("X1", "p", 1.0, 0.15), ("X2", "n", 0.65, 0.15), ("X3", "p", 0.42, 0.15)]
    means = {"X0": 3e-10, "X1": 1e-12, "X2": 0.0, "X3": 0.0}

    def __init__(self):
        self.shifts = []
        self.kit = kit()
        self.corner = CORNER

    def map(self, function, jobs):
        if function is procedure._devices:
            return [self.devices]
        (_, _, _, shifts), = jobs
        self.shifts.append(dict(shifts))
        return [dict(self.means)]


def test_steps_reach_every_named_age():
    ends = procedure.boundaries(replace(CONFIG, ages={"half": 0.5 * YEAR, "2.5y": 2.5 * YEAR}))
    assert ends == pytest.approx([0.5 * YEAR, YEAR, 2 * YEAR, 2.5 * YEAR])
    assert procedure.boundaries(CONFIG) == pytest.approx([k * YEAR for k in range(1, 11)])


def test_shifts_raise_the_threshold_of_both_types():
    pool = FakePool()
    trajectory = procedure.age(pool, "dfxtp_4", CONFIG, log=lambda text: None)
    first, second = pool.shifts[0], pool.shifts[1]
    assert set(first.values()) == {0.0}
    assert second["X0"] > 0 and second["X1"] < 0
    # a device never stressed never moves
    assert second["X2"] == 0.0 and second["X3"] == 0.0
    assert trajectory["devices"]["X2"]["dvth"][-1] == 0.0
    # kit delvto plus the shift, on every device of every run
    devices = [Device(name, model, "d", "g", "s", "b", w, 0.15)
               for (name, _, w, _), model in zip(FakePool.devices, ["nfet", "pfet", "nfet", "pfet"])]
    kit_delvto = {device.path: -0.01 for device in devices}
    run = Run("cell", "stress", "point", {}, {}, 1e-9, 1e-11, [], shifts=second)
    lines = run.commands(devices, kit_delvto)
    assert lines[0].endswith("= %.9e" % (-0.01 + second["X0"])) and second["X0"] > 0
    assert lines[1].endswith("= %.9e" % (-0.01 + second["X1"])) and second["X1"] < 0


def test_trajectory_starts_at_zero_and_meets_the_closed_form():
    trajectory = procedure.age(FakePool(), "dfxtp_4", CONFIG, log=lambda text: None)
    assert trajectory["times_s"][0] == 0.0
    assert all(device["dvth"][0] == 0.0 and device["n_it"][0] == 0.0 for device in trajectory["devices"].values())
    # constant stress, so the closed form holds at ten years
    n = closed_form(CONFIG.nmos.k * 3e-10, CONFIG.nmos.b, 10 * YEAR)
    step = trajectory["ages"]["10y"]
    assert trajectory["devices"]["X0"]["dvth"][step] == pytest.approx(threshold_shift(n, CONFIG.c_ox), rel=1e-3)
    assert procedure.largest(trajectory, "10y") == trajectory["devices"]["X0"]["dvth"][step]


@pytest.mark.parametrize("first, second", [(3e-10, 1e-10), (1e-10, 3e-10)])
def test_report_ranks_devices_by_shift(first, second):
    pool = FakePool()
    pool.means = {"X0": first, "X1": 0.0, "X2": second, "X3": 0.0}
    text = procedure.report(procedure.age(pool, "dfxtp_4", CONFIG, log=lambda line: None), CONFIG, "a test run")
    table = text.split("devices by shift at 10y")[1]
    assert (table.index("X0 ") < table.index("X2 ")) == (first > second)
    for name, *_ in CONFIG.entries:
        assert name in text


def test_state_kept_over_the_period_passes():
    procedure.check_state((("a", 0), ("b", 1)), [0.01, 0.02, 1.79, 1.75], 1.8, "here")


@pytest.mark.parametrize("volts", [[0.01, 1.79, 1.79, 1.79], [0.01, 0.9, 1.79, 1.79], [0.3, 0.3, 1.79, 1.79]])
def test_state_moved_over_the_period_fails(volts):
    with pytest.raises(procedure.StressError, match="moved over the averaged period"):
        procedure.check_state((("a", 0), ("b", 1)), volts, 1.8, "here")


@pytest.mark.parametrize("cell_key", ["dfxtp_4", "dlxtn_1", "dlclkp_1", "sdfxtp_2"])
def test_workload_waves(cell_key):
    description = describe(cell_key)
    waves, period = procedure.sources(description, kit().header(CORNER), 1.8, CONFIG.workload, cell_key)
    assert period.length == pytest.approx(4 / CONFIG.workload.frequency)
    clock = np.array(waves[description.clock])
    data = np.array(waves[procedure.ageing_config.workload_data(description)])
    for when in (0.0, period.length, 2 * period.length):
        # a period starts and ends with the clock low and the data pin still
        assert np.interp(when, clock[:, 0], clock[:, 1]) == 0.0
        assert np.interp(when, data[:, 0], data[:, 1]) in (0.0, 1.8)
    # the data pin toggles every other cycle: one rise and one fall a period
    rises = np.sum((data[1:, 1] > 0.9) & (data[:-1, 1] <= 0.9))
    assert rises == 2
    assert sorted(waves) == description.inputs()
