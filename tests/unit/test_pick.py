import pytest

from fidal.measure.bisect import BracketError, greatest


def test_greatest_either_order():
    assert greatest([1.5e-15, 2.5e-15]) == 2.5e-15
    assert greatest([2.5e-15, 1.5e-15]) == 2.5e-15
    assert greatest([1.0, 3.0, 2.0]) == 3.0


def test_greatest_negative_values():
    assert greatest([-20e-12, -35e-12]) == -20e-12
    assert greatest([-35e-12, -20e-12]) == -20e-12


def test_greatest_empty():
    with pytest.raises(BracketError):
        greatest([])
