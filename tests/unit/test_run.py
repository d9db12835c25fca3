import re

import pytest

from fidal.kit import Device
from fidal.measure.waveform import MeasureError
from fidal.spice.sim import PointError, Run, Simulator, configured_gmin, pwl_text, sim_options, sized_step

PS = 1e-12

DEVICES = [
    Device("X0", "sky130_fd_pr__nfet_01v8", "q", "a", "VGND", "VNB", 0.42e-6, 0.15e-6),
    Device("X1", "sky130_fd_pr__pfet_01v8_hvt", "q", "a", "VPWR", "VPB", 0.64e-6, 0.15e-6),
]
KIT_DELVTO = {DEVICES[0].path: 0.0125, DEVICES[1].path: -0.02}


def run(**shifts):
    return Run(cell="sky130_fd_sc_hd__dfxtp_4", arc="CLK-Q", point="test",
               sources={"CLK": [(0.0, 0.0), (1e-9, 1.8)], "D": [(0.0, 1.8)]},
               loads={"Q": 5e-15}, tstop=10e-9, tmax=20 * PS, probes=[], shifts=shifts)


def delvto(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"alter (\S+)\[delvto\] = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_fresh_delvto_is_kit():
    assert delvto(run().commands(DEVICES, KIT_DELVTO)) == KIT_DELVTO


def test_aged_delvto_adds_shift():
    found = delvto(run(X1=0.035).commands(DEVICES, KIT_DELVTO))
    assert found[DEVICES[0].path] == 0.0125
    assert found[DEVICES[1].path] == pytest.approx(0.015, abs=1e-12)
    assert len(found) == 2


def test_device_without_kit_value():
    with pytest.raises(KeyError):
        run().commands(DEVICES, {DEVICES[0].path: 0.0125})


def test_sources_and_loads():
    lines = run().commands(DEVICES, KIT_DELVTO)
    assert "alter @vclk[pwl] = [ 0.000000000000e+00 0 1.000000000000e-09 1.8 ]" in lines
    assert "alter @vd[pwl] = [ 0.000000000000e+00 1.8 ]" in lines
    assert "alter cload_q = 5.000000e-15" in lines
    assert len(lines) == 5


def test_pwl_times_a_femtosecond_apart_stay_apart():
    # an input pulse at its ramp's floor: the fall starts 1.7e-17 s after the rise ends
    text = pwl_text([(0.0, 0.0), (1.6666667e-9, 1.8), (1.6666667e-9 + 1.7e-17, 1.8), (2e-9, 0.0)])
    times = [float(value) for value in text.split()[::2]]
    assert times[2] > times[1]


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (1e-9, 1.8), (1e-9, 1.8)],
    [(0.0, 0.0), (1e-9, 1.8), (0.9e-9, 0.0)],
])
def test_pwl_times_that_do_not_rise(points):
    with pytest.raises(MeasureError):
        pwl_text(points)


def test_tran_step():
    fields = run().tran().split()
    assert fields[0] == "tran"
    assert float(fields[1]) == pytest.approx(2 * PS)
    assert float(fields[2]) == pytest.approx(10e-9)
    assert float(fields[4]) == pytest.approx(20 * PS)


@pytest.mark.parametrize("duration, step", [
    (4.9 * PS, 10 * PS),
    (5.1 * PS, 10.2 * PS),
    (49 * PS, 98 * PS),
    (51 * PS, 100 * PS),
])
def test_sized_step_limits(duration, step):
    assert sized_step(duration) == pytest.approx(step)


def test_sized_step_shortest_either_order():
    assert sized_step(100 * PS, 20 * PS) == pytest.approx(40 * PS)
    assert sized_step(20 * PS, 100 * PS) == pytest.approx(40 * PS)


def test_sized_step_nothing():
    with pytest.raises(ValueError):
        sized_step()


def test_sized_step_not_positive():
    with pytest.raises(ValueError):
        sized_step(0.0, 20 * PS)


def options(tmp_path, text):
    path = tmp_path / "sim.toml"
    path.write_text(text)
    return path


def test_sim_options_project_file():
    assert set(sim_options()) == {"options", "init"}
    assert configured_gmin(sim_options()) <= 1e-15


@pytest.mark.parametrize("text, value", [("klu gmin=1e-15 noinit", 1e-15), ("gmin = 2e-16", 2e-16)])
def test_configured_gmin(text, value):
    assert configured_gmin({"options": text}) == value


@pytest.mark.parametrize("text", ["klu noinit", "gmin=1e-15 gmin=1e-16", "gmin=1e-15x", "gmin=0",
                                  "rshunt_gmin=1e-15"])
def test_missing_or_garbled_gmin_fails(text):
    with pytest.raises(ValueError, match="gmin"):
        configured_gmin({"options": text})


def test_a_run_sets_its_gmin_first():
    lines = run().commands(DEVICES, KIT_DELVTO, 1e-16)
    assert lines[0] == "option gmin=1.000000e-16"
    assert lines[1:] == run().commands(DEVICES, KIT_DELVTO)


def test_sim_options_extra_key(tmp_path):
    with pytest.raises(ValueError):
        sim_options(options(tmp_path, 'options = "klu"\ninit = []\nthreads = 4\n'))


def test_sim_options_missing_key(tmp_path):
    with pytest.raises(ValueError):
        sim_options(options(tmp_path, 'options = "klu"\n'))


def test_sim_options_garbled(tmp_path):
    with pytest.raises(ValueError):
        sim_options(options(tmp_path, 'options = "klu\n'))


def test_sim_options_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sim_options(tmp_path / "sim.toml")


@pytest.fixture(scope="module")
def dfxtp():
    from kit_once import CORNER, kit, netlists
    return Simulator(kit(), CORNER, sim_options(), "dfxtp_4", netlists=netlists())


@pytest.mark.parametrize("sources, loads", [
    ({"CLK": [(0.0, 0.0)]}, {"Q": 5e-15}),
    ({"CLK": [(0.0, 0.0)], "D": [(0.0, 0.0)], "RESET_B": [(0.0, 1.8)]}, {"Q": 5e-15}),
    ({"CLK": [(0.0, 0.0)], "D": [(0.0, 0.0)]}, {}),
])
def test_run_must_drive_every_input_and_load_every_output(dfxtp, sources, loads):
    # checked before any cache or libngspice is touched
    incomplete = Run("sky130_fd_sc_hd__dfxtp_4", "CLK-Q", "test", sources, loads, 1e-9, 20 * PS, [])
    with pytest.raises(PointError, match="the circuit has inputs CLK, D and outputs Q"):
        dfxtp.simulate(incomplete)
    assert dfxtp.engine is None


def test_simulator_holds_one_circuit(dfxtp):
    assert dfxtp.circuit("dfxtp_4").cell == "sky130_fd_sc_hd__dfxtp_4"
    with pytest.raises(PointError, match="holds sky130_fd_sc_hd__dfxtp_4, not sky130_fd_sc_hd__dfrtp_1"):
        dfxtp.circuit("dfrtp_1")


def test_a_deck_source_keeps_its_lines_short_and_its_points():
    from fidal.spice.engine import COMMAND_LIMIT
    from fidal.spice.sim import deck_source

    points = [(k * 1e-10, 1.8 * (k % 2)) for k in range(60)]
    text = deck_source("CLK", points)
    lines = text.splitlines()
    assert lines[0].startswith("vclk clk 0 pwl(") and text.endswith(")")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert max(len(line) for line in lines) < COMMAND_LIMIT / 4
    numbers = [float(word) for word in text.replace("vclk clk 0 pwl(", "").replace("+", "").replace(")", "").split()]
    assert numbers == pytest.approx([value for point in points for value in point], rel=1e-12, abs=1e-22)


def test_deck_waves_only_for_inputs():
    from fidal.spice.sim import Circuit, Held
    from kit_once import CORNER, kit, netlists

    held = Held("sky130_fd_sc_hd__dfxtp_4", (), waves=(("CLK", ((0.0, 0.0), (1e-9, 1.8))),))
    circuit = Circuit(kit(), held, CORNER, sim_options(), netlists())
    assert circuit.driven == ["D"] and "vclk clk 0 pwl(0.000000000000e+00 0 1.000000000000e-09 1.8)" in circuit.deck
    with pytest.raises(PointError, match="not its inputs"):
        Circuit(kit(), Held("sky130_fd_sc_hd__dfxtp_4", (), waves=(("Q", ((0.0, 0.0), (1e-9, 1.8))),)), CORNER,
                sim_options(), netlists())
