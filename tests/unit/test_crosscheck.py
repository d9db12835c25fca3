import json
from pathlib import Path

import pytest

from fidal.ageing.crosscheck import (BIASES, CrosscheckError, Largest, Row, delvto_fixture, difference_pct,
                                     largest_shift, row_text, series_fixture, summary, terminals,
                                     trajectory_files)


def trajectory(folder, cell, shifts, ages=None):
    """A trajectory file of devices with their dvth at each step boundary."""
    devices = {name: {"type": "n", "w_um": 0.42, "l_um": 0.15, "dvth": list(dvth)} for name, dvth in shifts.items()}
    path = Path(folder) / ("%s.json" % cell)
    path.write_text(json.dumps({"cell": cell, "ages": ages or {"1y": 1, "10y": 2}, "devices": devices,
                                "times_s": [0.0, 1.0, 2.0]}))
    return path


# the largest shift
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_shift_of_two_files_in_either_order(tmp_path, order):
    paths = [trajectory(tmp_path, "small", {"X0": [0.0, 0.004, 0.011], "X1": [0.0, 0.002, 0.003]}),
             trajectory(tmp_path, "large", {"X0": [0.0, 0.001, 0.002], "X7": [0.0, 0.009, 0.0173]})]
    found = largest_shift([paths[k] for k in order])

    assert found.volts == 0.0173
    assert (found.path.stem, found.device, found.age) == ("large", "X7", "10y")


def test_largest_shift_within_one_file_in_either_order(tmp_path):
    first = largest_shift([trajectory(tmp_path, "a", {"X0": [0.0, 0.0, 0.02], "X1": [0.0, 0.0, 0.03]})])
    second = largest_shift([trajectory(tmp_path, "b", {"X0": [0.0, 0.0, 0.03], "X1": [0.0, 0.0, 0.02]})])

    assert (first.volts, first.device) == (0.03, "X1")
    assert (second.volts, second.device) == (0.03, "X0")


def test_largest_shift_reads_named_ages_only(tmp_path):
    path = trajectory(tmp_path, "c", {"X0": [0.0, 0.005, 0.5]}, ages={"1y": 1})

    assert largest_shift([path]).volts == 0.005


def test_largest_shift_takes_the_magnitude(tmp_path):
    path = trajectory(tmp_path, "d", {"X0": [0.0, 0.0, -0.025], "X1": [0.0, 0.0, 0.02]})

    assert largest_shift([path]) == Largest(0.025, path, "X0", "10y")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="absent.json: no such trajectory"):
        largest_shift([trajectory(tmp_path, "e", {"X0": [0.0, 0.01, 0.02]}), tmp_path / "absent.json"])


def test_folder_without_trajectories_fails(tmp_path):
    (tmp_path / "dfxtp_4.txt").write_text("a report, not a trajectory\n")

    with pytest.raises(CrosscheckError, match="no trajectory CELL.json"):
        trajectory_files(tmp_path)
    with pytest.raises(CrosscheckError, match="no trajectory CELL.json"):
        trajectory_files(tmp_path / "absent")
    with pytest.raises(CrosscheckError, match="no trajectory files"):
        largest_shift([])


def test_no_devices_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="no devices"):
        largest_shift([trajectory(tmp_path, "f", {})])


@pytest.mark.parametrize("text", [
    "{\"ages\": {\"10y\": 2}, \"devices\": {\"X0\": {\"dvth\": [0.0, 0.01",
    "[]",
    json.dumps({"devices": {"X0": {"dvth": [0.0, 0.01]}}}),
    json.dumps({"ages": {"10y": 5}, "devices": {"X0": {"dvth": [0.0, 0.01]}}}),
    json.dumps({"ages": {"10y": "1"}, "devices": {"X0": {"dvth": [0.0, 0.01]}}}),
    json.dumps({"ages": {"10y": 1}, "devices": {"X0": {"dvth": [0.0, None]}}}),
    json.dumps({"ages": {"10y": 1}, "devices": {"X0": {"n_it": [0.0, 1e9]}}}),
    json.dumps({"ages": {"10y": 1}, "devices": ["X0"]}),
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)

    with pytest.raises(CrosscheckError, match="garbled.json: (unreadable|garbled) trajectory"):
        largest_shift([path])


# the comparison
def test_difference_at_one_point():
    # (99 uA - 100 uA) / 100 uA
    assert difference_pct(99e-6, 100e-6) == pytest.approx(-1.0, rel=1e-12)
    # the same on a PMOS current, which flows out of the drain
    assert difference_pct(-101e-6, -100e-6) == pytest.approx(1.0, rel=1e-12)


def test_difference_without_a_reference_current_fails():
    with pytest.raises(CrosscheckError, match="no drain current"):
        difference_pct(1e-6, 0.0)


def test_terminals_put_source_and_bulk_at_the_rail():
    full_linear, _, _, half_saturated = BIASES

    assert terminals("n", full_linear, 1.8) == {"D": 0.1, "G": 1.8, "S": 0.0, "B": 0.0}
    assert terminals("p", half_saturated, 1.8) == pytest.approx({"D": 0.0, "G": 0.9, "S": 1.8, "B": 1.8})


def test_series_source_lowers_an_nmos_gate_and_raises_a_pmos_gate():
    assert "vshift G gate dc 2.000000000e-02\n" in series_fixture("n", 0.02).netlist
    assert "vshift G gate dc -2.000000000e-02\n" in series_fixture("p", 0.02).netlist
    assert "X0 D gate S B sky130_fd_pr__pfet_01v8_hvt" in series_fixture("p", 0.02).netlist
    assert series_fixture("n", 0.02).name != series_fixture("n", 0.021).name
    with pytest.raises(ValueError, match="magnitude"):
        series_fixture("n", -0.02)


def test_fixtures_are_subcircuits_with_one_device():
    for fixture in (delvto_fixture("n"), series_fixture("p", 0.01)):
        lines = fixture.netlist.splitlines()
        assert lines[0] == ".subckt %s D G S B" % fixture.name
        assert [line for line in lines if line.startswith("X")] == [lines[-2]]
        assert fixture.devices and fixture.models and fixture.outputs == ()


# the report
def test_row_text():
    row = Row("nmos", "full-linear", 23.218, 3.963572e-05, 4.017701e-05, -1.3473)

    assert row_text(row) == ("nmos full-linear    shift  23.218 mV  I_D by delvto +3.963572e-05 A  "
                             "by series source +4.017701e-05 A  difference -1.347%")


def test_summary_counts_points_within_one_percent():
    rows = [Row("nmos", "full-linear", 20.0, 1.0, 1.0, -1.2), Row("nmos", "half-linear", 20.0, 1.0, 1.0, 0.4),
            Row("pmos", "half-saturated", 20.0, 1.0, 1.0, 2.5), Row("pmos", "full-linear", 20.0, 1.0, 1.0, -1.0)]
    largest = Largest(0.02, Path("build/ageing/dfxtp_4.json"), "X14", "10y")

    assert summary(rows, largest) == ("2 of 4 points within 1% at a shift of 20.000 mV (dfxtp_4 X14 at 10y); "
                                      "the worst +2.500% (pmos half-saturated)")
