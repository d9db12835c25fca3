import pytest

from fidal.fresh import cell_area, constraint_bound, delay_bound, kit_index, kit_timing
from kit_once import CORNER, kit, needs_kit

PS = 1e-12


@pytest.fixture(scope="module")
def clock_to_q():
    return kit_timing(kit(), CORNER, "dfxtp_4", "Q", "CLK", "rising_edge")


@needs_kit
def test_kit_timing(clock_to_q):
    assert str(clock_to_q["related_pin"]).strip('"') == "CLK"
    assert str(clock_to_q["timing_type"]).strip('"') == "rising_edge"


@needs_kit
@pytest.mark.parametrize("pin, related, timing_type", [
    ("Q", "D", "rising_edge"),
    ("Q", "CLK", "falling_edge"),
    ("QN", "CLK", "rising_edge"),
])
def test_kit_timing_missing(pin, related, timing_type):
    with pytest.raises(KeyError):
        kit_timing(kit(), CORNER, "dfxtp_4", pin, related, timing_type)


@needs_kit
def test_kit_index_delay(clock_to_q):
    slews, loads = kit_index(clock_to_q, "cell_rise")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(0.54658)


@needs_kit
def test_kit_index_pulse_width():
    timing = kit_timing(kit(), CORNER, "dfxtp_4", "CLK", "CLK", "min_pulse_width")
    assert kit_index(timing, "rise_constraint") == (pytest.approx([0.01, 0.5, 1.5]), None)


@needs_kit
def test_kit_index_missing_table(clock_to_q):
    with pytest.raises(KeyError):
        kit_index(clock_to_q, "rise_constraint")


@needs_kit
def test_cell_area():
    assert cell_area(kit(), "dfxtp_4") == pytest.approx(23.7728, abs=1e-6)


def test_cell_area_unknown_cell():
    with pytest.raises(KeyError):
        cell_area(None, "dfxbp_1")


@pytest.mark.parametrize("value, bound", [
    (0.0, 1 * PS),
    (10 * PS, 1 * PS),
    (39.9 * PS, 1 * PS),
    (40.1 * PS, 1.0025 * PS),
    (400 * PS, 10 * PS),
    (-400 * PS, 10 * PS),
])
def test_delay_bound(value, bound):
    assert delay_bound("cell_rise", value) == pytest.approx(bound)


def test_constraint_bound():
    assert constraint_bound("setup", 400 * PS) == pytest.approx(1.5 * PS)
