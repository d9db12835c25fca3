import bisect as _bisect

import numpy as np


class GridError(RuntimeError):
    pass


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation inside the table, as a timing engine does."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise GridError("table shape %s does not fit its indices" % (values.shape,))
    slack = 1e-9
    for name, index, value in (("index_1", index_1, x), ("index_2", index_2, y)):
        span = index[-1] - index[0]
        if len(index) > 1 and not (index[0] - slack * span <= value <= index[-1] + slack * span):
            raise GridError("%s value %g is outside %g to %g" % (name, value, index[0], index[-1]))
    x = min(max(x, index_1[0]), index_1[-1])
    y = min(max(y, index_2[0]), index_2[-1])
    i = _segment(index_1, x)
    j = _segment(index_2, y)
    if len(index_1) == 1:
        row = values[0]
    else:
        u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
        row = values[i] * (1 - u) + values[i + 1] * u
    if len(index_2) == 1:
        return float(row[0])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float(row[j] * (1 - v) + row[j + 1] * v)


def _distance(a, b):
    # log distance on slew and load indices, plain where an index holds zero
    if a > 0 and b > 0:
        return abs(np.log(a / b))
    return abs(a - b)


def _segment(index, value):
    if len(index) == 1:
        return 0
    return min(max(_bisect.bisect_right(list(index), value) - 1, 0), len(index) - 2)


class Refiner:
    """Adds index points on either axis until linear interpolation at every midpoint is
    within bound(value). measure takes a list of (x, y, seed) and returns values; the seed
    is None or (value, spread): the interpolated value at a midpoint with spread middle,
    else the nearest known value with spread near."""

    def __init__(self, measure, index_1, index_2, bound, name="table", limit=13, log=None,
                 near=None, middle=None):
        self.measure = measure
        self.index = [sorted(index_1), sorted(index_2)]
        self.bound = bound
        self.limit = limit
        self.values = {}
        self.worst = 0.0
        self.name = name
        self.log = log
        self.near = near
        self.middle = middle

    def _fill(self, points, seeds=None):
        seeds = seeds or {}
        todo = [p for p in dict.fromkeys(points) if p not in self.values]
        if not todo:
            return
        seeds = [seeds[p] if p in seeds else self._seed(p) for p in todo]
        results = self.measure([(x, y, s) for (x, y), s in zip(todo, seeds)])
        if len(results) != len(todo):
            raise GridError("measured %d of %d points" % (len(results), len(todo)))
        for point, value in zip(todo, results):
            self.values[point] = value

    def _seed(self, point):
        if not self.values:
            return None
        known = [(_distance(point[0], p[0]) + _distance(point[1], p[1]), p) for p in self.values]
        return self.values[min(known)[1]], self.near

    def table(self):
        return np.array([[self.values[(x, y)] for y in self.index[1]] for x in self.index[0]])

    def run(self):
        first = (self.index[0][0], self.index[1][0])
        self._fill([first])
        self._fill([(x, y) for x in self.index[0] for y in self.index[1]])
        while True:
            added = [[], []]
            worst = 0.0
            for axis in (0, 1):
                index = self.index[axis]
                other = self.index[1 - axis]
                checks = []
                for k in range(len(index) - 1):
                    middle = (index[k] + index[k + 1]) / 2
                    for value in other:
                        checks.append(((middle, value) if axis == 0 else (value, middle), k))
                seeds = {}
                for point, k in checks:
                    a, b = self._ends(axis, index, point, k)
                    seeds[point] = self._middle_seed(a, b)
                self._fill([point for point, _ in checks], seeds)
                failing = set()
                for point, k in checks:
                    a, b = self._ends(axis, index, point, k)
                    error = self._error(self.values[point], self.values[a], self.values[b])
                    worst = max(worst, error)
                    if error > 1.0:
                        failing.add(k)
                added[axis] = [(index[k] + index[k + 1]) / 2 for k in sorted(failing)]
            self.worst = worst
            if self.log:
                self.log("%s: %d by %d, worst midpoint %.2f of its bound, adding %d and %d"
                         % (self.name, len(self.index[0]), len(self.index[1]), worst,
                            len(added[0]), len(added[1])))
            if not added[0] and not added[1]:
                return self.table()
            for axis in (0, 1):
                self.index[axis] = sorted(self.index[axis] + added[axis])
                if len(self.index[axis]) > self.limit:
                    raise GridError("index %d needs more than %d points (worst midpoint at %.2f "
                                    "times its bound)" % (axis + 1, self.limit, worst))
            self._fill([(x, y) for x in self.index[0] for y in self.index[1]])

    @staticmethod
    def _ends(axis, index, point, k):
        if axis == 0:
            return (index[k], point[1]), (index[k + 1], point[1])
        return (point[0], index[k]), (point[0], index[k + 1])

    def _middle_seed(self, a, b):
        first, second = self.values[a], self.values[b]
        if isinstance(first, dict):
            return None
        return (first + second) / 2, self.middle

    def _error(self, middle, a, b):
        """Largest ratio of midpoint error to its bound over the figures of a point."""
        if isinstance(middle, dict):
            return max(abs(middle[n] - (a[n] + b[n]) / 2) / self.bound(n, middle[n]) for n in middle)
        return abs(middle - (a + b) / 2) / self.bound(None, middle)
