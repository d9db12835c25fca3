import pytest

import tasks
from fidal.ageing import procedure
from fidal.ageing.config import load
from fidal.ageing.netlist import AgedNetlists, aged_netlist, write_devices
from fidal.kit import parse_devices
from fidal.measure.delay import clock_to_output
from fidal.netlists import Netlists
from fidal.spice.pool import Pool

CONFIG = load()
AGED = "tt_025C_1v80_10y"
CELL = "sky130_fd_sc_hd__dfxtp_4"


def aged_root(kit, netlist_root, folder, shifts):
    subckt = Netlists("extracted", netlist_root).subcircuit(CELL)
    models = {device.model for device in parse_devices(subckt, CELL)}
    write_devices(kit, AGED, models, folder / AGED)
    (folder / AGED / ("%s.sp" % CELL)).write_text(aged_netlist(subckt, CELL, shifts))
    return folder


@pytest.fixture(scope="module")
def devices(kit, netlist_root):
    return parse_devices(Netlists("extracted", netlist_root).subcircuit(CELL), CELL)


def test_aged_netlist_matches_alter_of_delvto(kit, netlist_root, devices, tmp_path):
    # NMOS X14 and PMOS X0, moved by 20 mV each way; every other device by 5 mV
    shifts = {d.name: (1 if d.polarity == "n" else -1) * (0.02 if d.name in ("X14", "X0") else 0.005) for d in devices}
    root = aged_root(kit, netlist_root, tmp_path, shifts)
    # just after clock and data edges of the averaged period, while the devices conduct
    times = [42.53e-9, 47.53e-9, 48.78e-9, 52.53e-9, 62.53e-9]
    with Pool(kit, tasks.CORNER, 1, None, tmp_path / "run-fresh", netlists=Netlists("extracted", netlist_root)) as pool:
        held = procedure.stressed(kit, tasks.CORNER, "dfxtp_4", CONFIG.workload)
        by_alter, delvto_alter = pool.map(tasks.device_currents, [
            (held, "dfxtp_4", CONFIG, tuple(sorted(shifts.items())), ("X14", "X0"), times)])[0]
    with Pool(kit, AGED, 1, None, tmp_path / "run-aged", netlists=AgedNetlists(AGED, root)) as pool:
        held = procedure.stressed(kit, AGED, "dfxtp_4", CONFIG.workload)
        by_netlist, delvto_netlist = pool.map(tasks.device_currents, [
            (held, "dfxtp_4", CONFIG, (), ("X14", "X0"), times)])[0]
    assert delvto_netlist == pytest.approx(delvto_alter, rel=1e-3, abs=0)
    assert by_netlist == pytest.approx(by_alter, rel=1e-3, abs=1e-9 * max(abs(i) for i in by_alter))
    assert max(abs(i) for i in by_alter) > 1e-6


def test_zero_age_gives_the_fresh_clock_to_q(kit, netlist_root, devices, tmp_path):
    root = aged_root(kit, netlist_root, tmp_path, {d.name: 0.0 for d in devices})
    with Pool(kit, tasks.CORNER, 1, None, tmp_path / "run-fresh", netlists=Netlists("extracted", netlist_root)) as pool:
        fresh, = pool.map(clock_to_output, [("dfxtp_4", 0.1e-9, 5e-15)])
    with Pool(kit, AGED, 1, None, tmp_path / "run-aged", netlists=AgedNetlists(AGED, root)) as pool:
        aged, = pool.map(clock_to_output, [("dfxtp_4", 0.1e-9, 5e-15)])
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        # Liberty prints seven decimals of a nanosecond
        assert "%.7f" % (aged[name] * 1e9) == "%.7f" % (fresh[name] * 1e9), name
