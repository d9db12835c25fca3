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
    """Adds index points on either axis until linear interpolation at every edge midpoint and
    every cell centre is within bound(name, value).

    measure takes a list of (x, y, seed) and returns values; the seed is None or (value,
    spread), the nearest known value with spread near, or the interpolated value with spread
    middle at a midpoint that joins the index. Without decide, every midpoint and centre is
    measured. With decide, which takes a list of (x, y, interpolated), each is decided by
    verdict instead: decide returns None where the interpolated value holds within the bound,
    else the measured value."""

    def __init__(self, measure, index_1, index_2, bound, name="table", limit=13, log=None,
                 near=None, middle=None, decide=None):
        self.measure = measure
        self.decide = decide
        self.index = [sorted(index_1), sorted(index_2)]
        self.bound = bound
        self.limit = limit
        self.values = {}
        self.decided = set()
        self.worst = 0.0
        self.hits = 0
        self.searched = 0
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

    def checks(self):
        """Every edge midpoint and cell centre of the index, each with the points whose mean
        is its interpolated value, its axis (2 for a centre) and its cell."""
        index_1, index_2 = self.index
        found = []
        for k in range(len(index_1) - 1):
            middle = (index_1[k] + index_1[k + 1]) / 2
            for l, y in enumerate(index_2):
                found.append(((middle, y), ((index_1[k], y), (index_1[k + 1], y)), 0, (k, l)))
        for l in range(len(index_2) - 1):
            middle = (index_2[l] + index_2[l + 1]) / 2
            for k, x in enumerate(index_1):
                found.append(((x, middle), ((x, index_2[l]), (x, index_2[l + 1])), 1, (k, l)))
        for k in range(len(index_1) - 1):
            for l in range(len(index_2) - 1):
                x = (index_1[k] + index_1[k + 1]) / 2
                y = (index_2[l] + index_2[l + 1]) / 2
                corners = tuple((index_1[a], index_2[b]) for a in (k, k + 1) for b in (l, l + 1))
                found.append(((x, y), corners, 2, (k, l)))
        return found

    def _interpolated(self, corners):
        known = [self.values[c] for c in corners]
        if isinstance(known[0], dict):
            return {n: sum(v[n] for v in known) / len(known) for n in known[0]}
        return sum(known) / len(known)

    def _settle(self, checks):
        """Values or verdicts at every check point. Returns the error ratio of each point to
        its bound (None where a verdict held) and its interpolated value."""
        wanted = {point: self._interpolated(corners) for point, corners, _, _ in checks}
        if self.decide is None:
            self._fill(list(wanted), {p: self._middle_seed(v) for p, v in wanted.items()})
        else:
            todo = [(p, v) for p, v in wanted.items()
                    if p not in self.values and (p, v) not in self.decided]
            if todo:
                results = self.decide([(x, y, v) for (x, y), v in todo])
                if len(results) != len(todo):
                    raise GridError("decided %d of %d points" % (len(results), len(todo)))
                for (point, value), result in zip(todo, results):
                    if result is None:
                        self.decided.add((point, value))
                        self.hits += 1
                    else:
                        self.values[point] = result
                        self.searched += 1
        errors = {}
        for point, value in wanted.items():
            if point in self.values:
                errors[point] = self._error(self.values[point], value)
            elif (point, value) in self.decided:
                errors[point] = None
            else:
                raise GridError("%s: point %r was neither measured nor decided" % (self.name, point))
        return errors, wanted

    def run(self):
        first = (self.index[0][0], self.index[1][0])
        self._fill([first])
        self._fill([(x, y) for x in self.index[0] for y in self.index[1]])
        while True:
            checks = self.checks()
            added = [set(), set()]

            # edge midpoints first: a centre in a cell that is split anyway is not run
            edges = [check for check in checks if check[2] < 2]
            errors, wanted = self._settle(edges)
            for point, _, axis, cell in edges:
                if errors[point] is not None and errors[point] > 1.0:
                    added[axis].add(cell[axis])
            centres = [check for check in checks if check[2] == 2
                       and check[3][0] not in added[0] and check[3][1] not in added[1]]
            centre_errors, centre_wanted = self._settle(centres)
            errors.update(centre_errors)
            wanted.update(centre_wanted)
            failing = [(point, cell) for point, _, _, cell in centres
                       if errors[point] is not None and errors[point] > 1.0]

            # a verdict gives an edge midpoint no value, so those across a failing centre
            # are measured before an axis is chosen
            across = [p for point, cell in failing for points in self._across(point, cell) for p in points]
            self._fill(across, {p: self._middle_seed(wanted[p]) for p in across})
            for point, cell in failing:
                for axis in self._split(point, cell):
                    added[axis].add(cell[axis])
            self.worst = max([e for e in errors.values() if e is not None], default=0.0)
            added = [[(self.index[a][k] + self.index[a][k + 1]) / 2 for k in sorted(added[a])]
                     for a in (0, 1)]
            if self.log:
                self.log("%s: %d by %d, worst measured midpoint %.2f of its bound, %d verdict "
                         "hits, %d searched, adding %d and %d"
                         % (self.name, len(self.index[0]), len(self.index[1]), self.worst,
                            self.hits, self.searched, len(added[0]), len(added[1])))
            if not added[0] and not added[1]:
                return self.table()
            for axis in (0, 1):
                self.index[axis] = sorted(self.index[axis] + added[axis])
                if len(self.index[axis]) > self.limit:
                    raise GridError("%s: index %d needs more than %d points (worst measured "
                                    "midpoint at %.2f times its bound)"
                                    % (self.name, axis + 1, self.limit, self.worst))
            grid = [(x, y) for x in self.index[0] for y in self.index[1]]
            entries = set(grid)
            self._fill(grid, {p: self._middle_seed(self._interpolated(c))
                              for p, c, _, _ in checks if p in entries})

    def _across(self, centre, cell):
        """The two edge midpoints across each axis of a centre's cell."""
        k, l = cell
        index_1, index_2 = self.index
        x, y = centre
        return ([(x, index_2[l]), (x, index_2[l + 1])], [(index_1[k], y), (index_1[k + 1], y)])

    def _split(self, centre, cell):
        """Axes to split at a failing centre. Splitting an axis makes the centre a midpoint
        between the two edge midpoints across it, so the axis that leaves the smaller error
        there is split, or both where they tie."""
        left = [self._error(self.values[centre], self._interpolated(points))
                for points in self._across(centre, cell)]
        if abs(left[0] - left[1]) <= 1e-9 * max(left):
            return (0, 1)
        return (0,) if left[0] < left[1] else (1,)

    def _middle_seed(self, value):
        if isinstance(value, dict):
            return None
        return value, self.middle

    def _error(self, measured, interpolated):
        """Largest ratio of the interpolation error to its bound over the figures of a point."""
        if isinstance(measured, dict):
            return max(abs(measured[n] - interpolated[n]) / self.bound(n, measured[n]) for n in measured)
        return abs(measured - interpolated) / self.bound(None, measured)
