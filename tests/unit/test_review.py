import pytest

from fidal.liberty.header import parse
from fidal.liberty.tables import find_timing
from fidal.report.review import coarse_misses

# a released setup table on a 3 by 3 grid whose corners all differ; the kit's grid is its corners
LIBRARY = """library (test) {
    cell (flop) {
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (vio_3_3_1) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 1.0, 1.5");
                    values ("0.050, 0.070, 0.090", "0.040, 0.065, 0.100", "0.020, 0.030, 0.160");
                }
            }
        }
    }
}
"""


@pytest.fixture
def timing():
    return find_timing(parse(LIBRARY, "test").get_groups("cell")[0], "D", "CLK", "setup_rising")


def test_miss_at_an_inner_entry_by_hand(timing):
    misses = coarse_misses(timing, "rise_constraint", ([0.01, 1.5], [0.01, 1.5]))
    # at (0.5, 1.0): u = 0.49 / 1.49 and v = 0.99 / 1.49 between the corners 0.050, 0.090,
    # 0.020 and 0.160, less the entry 0.065
    u, v = 0.49 / 1.49, 0.99 / 1.49
    grid = 0.050 * (1 - u) * (1 - v) + 0.090 * (1 - u) * v + 0.020 * u * (1 - v) + 0.160 * u * v
    assert misses[(0.5, 1.0)] == pytest.approx(grid - 0.065, abs=1e-12)
    assert misses[(0.01, 0.01)] == pytest.approx(0.0, abs=1e-12)
    assert misses[(1.5, 1.5)] == pytest.approx(0.0, abs=1e-12)


def test_kit_grid_point_missing_from_the_release(timing):
    with pytest.raises(ValueError):
        coarse_misses(timing, "rise_constraint", ([0.01, 0.75, 1.5], [0.01, 1.5]))


def test_missing_table(timing):
    with pytest.raises(KeyError):
        coarse_misses(timing, "fall_constraint", ([0.01, 1.5], [0.01, 1.5]))
