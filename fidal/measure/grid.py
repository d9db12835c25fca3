import bisect as _bisect

import numpy as np


class GridError(RuntimeError):
    pass


# most points an index may hold; halving the kit's 0.01 to 0.5 ns interval reaches the bend of
# edfxtp_1's setup below 0.1 ns clock slew only past 13, and sdfxtp_2's setup of SCE rising, the
# greater of its two side states, was still adding clock slews at 16 (plain, at 158d859)
POINT_LIMIT = 25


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


def _segment(index, value):
    if len(index) == 1:
        return 0
    return min(max(_bisect.bisect_right(list(index), value) - 1, 0), len(index) - 2)


class Refiner:
    """Adds index points on either axis until linear interpolation at every edge midpoint and
    every cell centre is within bound(name, value).

    measure takes a list of (x, y, seed) and returns values. Every index entry is measured with
    the seed that seed(point, first) gives, where first is the table's first entry and its
    value (None while that entry itself is measured), so that an entry's value depends on its point
    alone and not on the round that added it. Without decide, every midpoint and centre is
    measured as an entry. With decide, which takes a list of (x, y, interpolated), each is
    decided by verdict instead: decide returns None where the interpolated value holds within
    the bound, else the value it searched from its verdict runs. knees, given the first index
    and the values along it, returns the entries that a one-axis table needs where its values
    meet a floor."""

    def __init__(self, measure, index_1, index_2, bound, name="table", limit=POINT_LIMIT, log=None,
                 seed=None, decide=None, knees=None, frozen=False):
        self.measure = measure
        # a committed index that a rebuild must keep: a point that refinement would add fails
        self.frozen = frozen
        self.decide = decide
        self.knees = knees
        self.index = [sorted(index_1), sorted(index_2)]
        self.bound = bound
        self.limit = limit
        self.values = {}
        self.verdicts = {}
        self.worst = 0.0
        self.hits = 0
        self.searched = 0
        self.knee_entries = 0
        self.name = name
        self.log = log
        self.seed = seed

    def first(self):
        return self.index[0][0], self.index[1][0]

    def _entries(self, points):
        """Measures points as index entries, each seeded from its own point only."""
        todo = [p for p in dict.fromkeys(points) if p not in self.values]
        if not todo:
            return
        first = self.first()
        if self.seed is not None and first not in self.values:
            raise GridError("%s: the first entry must be measured before the others" % self.name)
        seeds = [None if self.seed is None else self.seed(p, (first, self.values[first])) for p in todo]
        results = self.measure([(x, y, s) for (x, y), s in zip(todo, seeds)])
        if len(results) != len(todo):
            raise GridError("measured %d of %d points" % (len(results), len(todo)))
        for point, value in zip(todo, results):
            self.values[point] = value

    def start(self):
        first = self.first()
        if first not in self.values:
            seed = None if self.seed is None else self.seed(first, None)
            found = self.measure([(first[0], first[1], seed)])
            if len(found) != 1:
                raise GridError("measured %d of 1 points" % len(found))
            self.values[first] = found[0]
        self._entries([(x, y) for x in self.index[0] for y in self.index[1]])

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
        its bound (None where a verdict held) and the value that judged it. A verdict depends
        only on the point and its interpolated value, never on runs made there earlier, so
        that a rebuild from the final index decides every point as the last round did."""
        wanted = {point: self._interpolated(corners) for point, corners, _, _ in checks}
        if self.decide is None:
            self._entries(list(wanted))
            return ({p: self._error(self.values[p], v) for p, v in wanted.items()},
                    {p: self.values[p] for p in wanted})
        todo = [(p, v) for p, v in wanted.items() if (p, v) not in self.verdicts]
        if todo:
            results = self.decide([(x, y, v) for (x, y), v in todo])
            if len(results) != len(todo):
                raise GridError("decided %d of %d points" % (len(results), len(todo)))
            for key, result in zip(todo, results):
                self.verdicts[key] = result
                if result is None:
                    self.hits += 1
                else:
                    self.searched += 1
        found = {p: self.verdicts[(p, v)] for p, v in wanted.items()}
        return {p: None if found[p] is None else self._error(found[p], v)
                for p, v in wanted.items()}, found

    def propose(self):
        """Index points that this table needs in this round, on each axis."""
        if self.knees is not None:
            y = self.index[1][0]
            found = sorted(set(self.knees(self.index[0], [self.values[(x, y)] for x in self.index[0]]))
                           - set(self.index[0]))
            if found:
                self.knee_entries += len(found)
                if self.log:
                    self.log("%s: %d by %d, adding %d at the knee" % (
                        self.name, len(self.index[0]), len(self.index[1]), len(found)))
                return [found, []]

        checks = self.checks()
        added = [set(), set()]

        # edge midpoints first: a centre in a cell that is split anyway is not run
        edges = [check for check in checks if check[2] < 2]
        errors, found = self._settle(edges)
        for point, _, axis, cell in edges:
            if errors[point] is not None and errors[point] > 1.0:
                added[axis].add(cell[axis])
        centres = [check for check in checks if check[2] == 2
                   and check[3][0] not in added[0] and check[3][1] not in added[1]]
        centre_errors, centre_found = self._settle(centres)
        errors.update(centre_errors)
        failing = [(point, cell) for point, _, _, cell in centres
                   if centre_errors[point] is not None and centre_errors[point] > 1.0]

        # the edge midpoints across a failing centre are measured as entries, because the
        # axis that is split makes two of them entries
        self._entries([p for point, cell in failing for points in self._across(point, cell) for p in points])
        for point, cell in failing:
            for axis in self._split(point, cell, centre_found[point]):
                added[axis].add(cell[axis])
        self.worst = max([e for e in errors.values() if e is not None], default=0.0)
        added = [[(self.index[a][k] + self.index[a][k + 1]) / 2 for k in sorted(added[a])]
                 for a in (0, 1)]
        if self.log:
            self.log("%s: %d by %d, worst measured midpoint %.2f of its bound, %d verdict "
                     "hits, %d searched, adding %d and %d"
                     % (self.name, len(self.index[0]), len(self.index[1]), self.worst,
                        self.hits, self.searched, len(added[0]), len(added[1])))
        return added

    def extend(self, index):
        self.index = [list(index[0]), list(index[1])]
        self._entries([(x, y) for x in self.index[0] for y in self.index[1]])

    def run(self):
        return refine([self])[0]

    def _across(self, centre, cell):
        """The two edge midpoints across each axis of a centre's cell."""
        k, l = cell
        index_1, index_2 = self.index
        x, y = centre
        return ([(x, index_2[l]), (x, index_2[l + 1])], [(index_1[k], y), (index_1[k + 1], y)])

    def _split(self, centre, cell, value=None):
        """Axes to split at a failing centre. Splitting an axis makes the centre a midpoint
        between the two edge midpoints across it, so the axis that leaves the smaller error
        there is split, or both where they tie."""
        value = self.values[centre] if value is None else value
        left = [self._error(value, self._interpolated(points)) for points in self._across(centre, cell)]
        if abs(left[0] - left[1]) <= 1e-9 * max(left):
            return (0, 1)
        return (0,) if left[0] < left[1] else (1,)

    def _error(self, measured, interpolated):
        """Largest ratio of the interpolation error to its bound over the figures of a point."""
        if isinstance(measured, dict):
            return max(abs(measured[n] - interpolated[n]) / self.bound(n, measured[n]) for n in measured)
        return abs(measured - interpolated) / self.bound(None, measured)


def refine(refiners):
    """Refines tables of several corners on one joint index until no corner adds a point,
    and returns their tables. The point limit holds for the joint index before any corner
    measures a new entry."""
    shapes = {tuple(map(tuple, refiner.index)) for refiner in refiners}
    if len(shapes) != 1:
        raise GridError("%s: the corners start from different indices"
                        % ", ".join(refiner.name for refiner in refiners))
    for refiner in refiners:
        refiner.start()
    while True:
        added = [set(), set()]
        for refiner in refiners:
            for axis, points in enumerate(refiner.propose()):
                added[axis].update(points)
        if not added[0] and not added[1]:
            return [refiner.table() for refiner in refiners]
        if any(refiner.frozen for refiner in refiners):
            raise GridError("%s: refinement would add %s to the committed index (worst measured "
                            "midpoint at %.2f times its bound)" % (
                                ", ".join(refiner.name for refiner in refiners),
                                " and ".join("index_%d %s" % (axis + 1, ", ".join("%.6g" % p for p in sorted(added[axis])))
                                             for axis in (0, 1) if added[axis]),
                                max(refiner.worst for refiner in refiners)))
        index = [sorted(set(refiners[0].index[axis]) | added[axis]) for axis in (0, 1)]
        for axis in (0, 1):
            if len(index[axis]) > refiners[0].limit:
                raise GridError("%s: index %d needs more than %d points (worst measured midpoint "
                                "at %.2f times its bound)" % (
                                    ", ".join(refiner.name for refiner in refiners), axis + 1,
                                    refiners[0].limit, max(refiner.worst for refiner in refiners)))
        for refiner in refiners:
            refiner.extend(index)
