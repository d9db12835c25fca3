import numpy as np
import pytest

from fidal.measure.grid import GridError, Refiner, interpolate

INDEX_1 = [0.1, 0.4, 1.5]
INDEX_2 = [0.2, 0.3, 1.1, 2.9]


def bilinear(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


TABLE = np.array([[bilinear(x, y) for y in INDEX_2] for x in INDEX_1])


@pytest.mark.parametrize("x, y", [
    (0.25, 0.7),
    (1.2, 2.0),
    (0.3, 2.5),
    (1.49, 0.25),
    (1.5, 2.9),
    (0.1, 0.2),
    (0.4, 1.1),
])
def test_interpolate_bilinear(x, y):
    assert interpolate(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(bilinear(x, y))


# no single bilinear surface fits these entries, so a point read from the wrong cell misses
UNEVEN = [[5.0, 7.0, 4.0, 9.0], [6.0, 1.0, 8.0, 2.0], [3.0, 10.0, 0.5, 12.0]]


@pytest.mark.parametrize("x, y, expected", [
    # last cell, corners 8, 2, 0.5 and 12; a quarter along index_1, three quarters along index_2
    (0.675, 2.45, 4.90625),
    # the same cell, three quarters along index_1, a quarter along index_2
    (1.225, 1.55, 4.15625),
    # centre of the cell of corners 7, 4, 1 and 8
    (0.25, 0.7, 5.0),
])
def test_interpolate_uneven_table_off_the_grid(x, y, expected):
    assert interpolate(INDEX_1, INDEX_2, UNEVEN, x, y) == pytest.approx(expected, rel=1e-12)


def test_interpolate_on_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert interpolate(INDEX_1, INDEX_2, TABLE, x, y) == TABLE[i, j]


@pytest.mark.parametrize("x, y", [(0.09, 1.0), (1.51, 1.0), (1.0, 0.19), (1.0, 2.91)])
def test_interpolate_outside(x, y):
    with pytest.raises(GridError):
        interpolate(INDEX_1, INDEX_2, TABLE, x, y)


def test_interpolate_wrong_shape():
    with pytest.raises(GridError):
        interpolate(INDEX_1, INDEX_2, TABLE.T, 0.2, 0.5)
    with pytest.raises(GridError):
        interpolate(INDEX_1, INDEX_2, TABLE[:, :3], 0.2, 0.5)


def test_interpolate_one_dimension():
    values = [[3.0], [4.5], [10.0]]
    assert interpolate(INDEX_1, [1.0], values, 0.25, 1.0) == pytest.approx(3.75)
    assert interpolate(INDEX_1, [1.0], values, 1.0, 1.0) == pytest.approx(4.5 + 5.5 * 0.6 / 1.1)
    assert interpolate(INDEX_1, [1.0], values, 1.5, 1.0) == 10.0
    with pytest.raises(GridError):
        interpolate(INDEX_1, [1.0], values, 1.6, 1.0)


class Measure:
    def __init__(self, function):
        self.function = function
        self.points = []

    def __call__(self, points):
        self.points += [(x, y) for x, y, _ in points]
        return [self.function(x, y) for x, y, _ in points]


def curved(x, y):
    return np.exp(x) * np.sqrt(y) + 1 / (1 + x)


def relative(name, value):
    return max(0.01 * abs(value), 1e-3)


def test_refiner_meets_bound():
    refiner = Refiner(Measure(curved), [0.1, 1.5], [0.5, 1.0, 8.0], relative)
    table = refiner.run()
    index_1, index_2 = refiner.index
    assert len(index_1) > 2 and len(index_2) > 3
    assert table.shape == (len(index_1), len(index_2))
    for axis, index, other in ((0, index_1, index_2), (1, index_2, index_1)):
        for k in range(len(index) - 1):
            middle = (index[k] + index[k + 1]) / 2
            for value in other:
                x, y = (middle, value) if axis == 0 else (value, middle)
                truth = curved(x, y)
                assert abs(interpolate(index_1, index_2, table, x, y) - truth) <= relative(None, truth)
    assert refiner.worst <= 1.0


def test_refiner_linear_surface_adds_nothing():
    measure = Measure(bilinear)
    refiner = Refiner(measure, INDEX_1, INDEX_2, relative)
    table = refiner.run()
    assert refiner.index == [INDEX_1, INDEX_2]
    assert np.allclose(table, TABLE)
    assert len(measure.points) == len(set(measure.points))


def test_refiner_cannot_converge():
    refiner = Refiner(Measure(lambda x, y: x * x), [1.0, 1.5, 2.0], [1.0], lambda n, v: 1e-9, limit=13)
    with pytest.raises(GridError):
        refiner.run()


def test_refiner_wrong_count():
    refiner = Refiner(lambda points: [1.0] * (len(points) + 1), INDEX_1, INDEX_2, relative)
    with pytest.raises(GridError):
        refiner.run()


def test_refiner_named_figures():
    def measure(points):
        return [{"flat": 2 * x + y, "bent": x + y ** 3} for x, y, _ in points]

    def bound(name, value):
        return {"flat": 1e-12, "bent": 0.05}[name]

    refiner = Refiner(measure, [1.0, 2.0], [1.0, 2.0], bound)
    table = refiner.run()
    assert refiner.index[0] == [1.0, 2.0]
    assert len(refiner.index[1]) > 2
    assert table[1, -1] == {"flat": 6.0, "bent": 10.0}
    assert refiner.worst <= 1.0


def test_refiner_zero_index():
    refiner = Refiner(Measure(bilinear), [0.0, 1.0], [0.0, 1.0], relative)
    assert np.allclose(refiner.run(), [[1.0, 4.0], [3.0, 11.0]])
