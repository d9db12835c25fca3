import numpy as np
import pytest

from fidal.kit import Corner, Kit, KitError
from fidal.liberty.header import LibertyError
from fidal.liberty.tables import table_index
from kit_once import CORNER, kit


@pytest.fixture(scope="module")
def header():
    return kit().header(CORNER)


@pytest.fixture(scope="module")
def clock_to_q():
    return kit().timing(CORNER, "dfxtp_4", "Q", "CLK", "rising_edge")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_unknown_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Kit(root=str(tmp_path), name="nokit")


def test_missing_root(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path / "none")):
        Kit(root=str(tmp_path / "none"), name="sky130A")


def test_missing_cell():
    with pytest.raises(KitError):
        kit().netlist("nosuchcell_1")


def test_devices():
    devices = kit().devices("dfxtp_4")
    assert len(devices) == 30
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == ("a_891_413#", "a_193_47#", "a_975_413#", "VPB")
    assert first.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert first.polarity == "p"
    assert first.w == pytest.approx(0.42) and first.l == pytest.approx(0.15)
    assert devices[1].polarity == "n" and devices[1].w == pytest.approx(0.65)
    assert devices[4].w == pytest.approx(1.0)


def test_ports():
    assert kit().ports("dfxtp_4") == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_pins():
    assert kit().outputs(CORNER, "dfrtp_1") == ["Q"]
    assert kit().inputs(CORNER, "dfrtp_1") == ["CLK", "D", "RESET_B"]


def test_corner():
    corner = Corner.parse("tt_025C_1v80")
    assert (corner.process, corner.vdd, corner.temp) == ("tt", 1.8, 25.0)
    assert Corner.parse("ss_n40C_1v60").temp == -40.0
    assert Corner.parse("ss_n40C_1v60").vdd == 1.6


@pytest.mark.parametrize("name", ["tt_025C_1v8", "tt_25_1v80", "xx_025C_1v80", "tt025C1v80", ""])
def test_garbled_corner(name):
    with pytest.raises(KitError):
        Corner.parse(name)


def test_missing_corner():
    with pytest.raises(KitError):
        kit().header("tt_999C_9v99")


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


def test_timing(clock_to_q):
    assert str(clock_to_q["related_pin"]).strip('"') == "CLK"
    assert str(clock_to_q["timing_type"]).strip('"') == "rising_edge"


@pytest.mark.parametrize("pin, related, timing_type", [
    ("Q", "D", "rising_edge"),
    ("Q", "CLK", "falling_edge"),
    ("QN", "CLK", "rising_edge"),
])
def test_timing_missing(pin, related, timing_type):
    with pytest.raises(KeyError):
        kit().timing(CORNER, "dfxtp_4", pin, related, timing_type)


def test_table_index_delay(clock_to_q):
    slews, loads = table_index(clock_to_q, "cell_rise")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(0.54658)


def test_table_index_pulse_width():
    timing = kit().timing(CORNER, "dfxtp_4", "CLK", "CLK", "min_pulse_width")
    assert table_index(timing, "rise_constraint") == (pytest.approx([0.01, 0.5, 1.5]), None)


def test_table_index_missing_table(clock_to_q):
    with pytest.raises(KeyError):
        table_index(clock_to_q, "rise_constraint")


def test_area():
    assert kit().area("dfxtp_4") == pytest.approx(23.7728, abs=1e-6)


def test_area_unknown_cell():
    with pytest.raises(KeyError):
        kit().area("nosuchcell_1")


def fake_kit(root, nested="* level two\n"):
    combined = root / "sky130A/libs.tech/combined"
    (combined / "continuous").mkdir(parents=True)
    (root / "sky130A/libs.ref/sky130_fd_sc_hd/spice").mkdir(parents=True)
    (root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").write_text("* cells\n")
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include continuous/one.spice\n.endl tt\n")
    (combined / "continuous/one.spice").write_text('* level one\n.include "../two.spice"\n')
    (combined / "two.spice").write_text(nested)
    return Kit(root=str(root), name="sky130A")


def test_model_files_follow_nested_includes(tmp_path):
    files = fake_kit(tmp_path).model_files("tt")
    assert [p.name for p in files] == ["sky130.lib.spice", "one.spice", "two.spice"]


def test_nested_model_file_changes_digest(tmp_path):
    first = fake_kit(tmp_path / "a").models_digest("tt")
    second = fake_kit(tmp_path / "b", "* level two, edited\n").models_digest("tt")
    assert first != second


def test_missing_nested_model_file(tmp_path):
    kit = fake_kit(tmp_path)
    (tmp_path / "sky130A/libs.tech/combined/two.spice").unlink()
    with pytest.raises(KitError, match="two.spice"):
        kit.model_files("tt")
