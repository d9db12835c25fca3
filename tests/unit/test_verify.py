import pytest

from fidal.measure.grid import GridError
from fidal.report.verify import CONSTRAINT_PS, VerifyError, compare

PS = 1e-12

TABLE = {"index_1": [10 * PS, 500 * PS], "index_2": [10 * PS, 1000 * PS],
         "values": [[50 * PS, 80 * PS], [20 * PS, 140 * PS]]}

# a quarter along index_1, three quarters along index_2
RELATED, OWN = 132.5 * PS, 752.5 * PS
EXPECTED = 81.875 * PS


def test_bound():
    assert CONSTRAINT_PS == 3.0


def test_equal_passes():
    value, error, passed = compare(TABLE, RELATED, OWN, EXPECTED)
    assert value == pytest.approx(EXPECTED, abs=1e-18)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert passed


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("miss, good", [(2.99, True), (3.01, False)])
def test_bound_either_sign(sign, miss, good):
    _, error, passed = compare(TABLE, RELATED, OWN, EXPECTED - sign * miss * PS)
    assert error == pytest.approx(sign * miss * PS, abs=1e-18)
    assert passed == good


def test_no_simulated_value():
    with pytest.raises(VerifyError):
        compare(TABLE, RELATED, OWN, None)


def test_outside_table():
    with pytest.raises(GridError):
        compare(TABLE, 501 * PS, OWN, EXPECTED)
