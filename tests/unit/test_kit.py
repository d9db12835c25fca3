import os

import numpy as np
import pytest

from fidal.kit import Corner, Kit, KitError
from fidal.liberty.header import LibertyError

pytestmark = pytest.mark.skipif(not os.path.isdir("/opt/pdk/sky130A"), reason="no sky130A kit")


@pytest.fixture(scope="module")
def kit():
    return Kit(root=os.environ.get("PDK_ROOT", "/opt/pdk"), name="sky130A")


@pytest.fixture(scope="module")
def header(kit):
    return kit.header("tt_025C_1v80")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        Kit()


def test_unknown_kit():
    with pytest.raises(KitError):
        Kit(root="/opt/pdk", name="nokit")


def test_missing_root():
    with pytest.raises(KitError):
        Kit(root="/nonexistent", name="sky130A")


def test_missing_cell(kit):
    with pytest.raises(KitError):
        kit.netlist("nosuchcell_1")


def test_devices(kit):
    devices = kit.devices("dfxtp_4")
    assert len(devices) == 30
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == ("a_891_413#", "a_193_47#", "a_975_413#", "VPB")
    assert first.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert first.polarity == "p"
    assert first.w == pytest.approx(0.42) and first.l == pytest.approx(0.15)
    assert devices[1].polarity == "n" and devices[1].w == pytest.approx(0.65)
    assert devices[4].w == pytest.approx(1.0)


def test_ports(kit):
    assert kit.ports("dfxtp_4") == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_corner():
    corner = Corner.parse("tt_025C_1v80")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.8, 25.0)
    assert Corner.parse("ss_n40C_1v60").temp == -40.0
    assert Corner.parse("ss_n40C_1v60").vdd == 1.6


@pytest.mark.parametrize("name", ["tt_025C_1v8", "tt_25_1v80", "xx_025C_1v80", "tt025C1v80", ""])
def test_garbled_corner(name):
    with pytest.raises(KitError):
        Corner.parse(name)


def test_missing_corner(kit):
    with pytest.raises(KitError):
        kit.header("tt_999C_9v99")


def test_header(header):
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["output_threshold_pct_fall"] == 50.0
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header.time_unit == pytest.approx(1e-9)
    assert header.cap_unit == pytest.approx(1e-12)
    assert header.voltage_map["VPWR"] == 1.8
    assert header.operating_conditions == "tt_025C_1v80"


def test_driver_ramp(header):
    times, volts = header.driver_ramp(0.01)
    assert list(volts) == [0.0, 0.5, 1.0]
    assert times[-1] - times[0] == pytest.approx(0.01 / 0.6, rel=1e-6)
    assert np.interp(0.5, volts, times) == pytest.approx(0.0, abs=1e-12)
    assert times[0] == pytest.approx(-times[-1])


@pytest.mark.parametrize("slew", [0.3, 1.2, 1.5])
def test_driver_ramp_between_points(header, slew):
    times, _ = header.driver_ramp(slew)
    assert times[-1] - times[0] == pytest.approx(slew / 0.6, rel=1e-6)


@pytest.mark.parametrize("slew", [0.0099, 1.51])
def test_driver_ramp_outside_index(header, slew):
    with pytest.raises(LibertyError):
        header.driver_ramp(slew)
