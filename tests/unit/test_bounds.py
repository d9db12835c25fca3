import pytest

from fidal.fresh import constraint_bound, delay_bound

PS = 1e-12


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
