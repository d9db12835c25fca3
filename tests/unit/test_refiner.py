import pytest

from fidal.measure.bisect import BracketError, search, verdict
from fidal.measure.grid import GridError, Refiner, interpolate
from test_grid import Measure

MARGIN = 1.5


# an entry's bracket from its own point only
def LOCAL(point, first):
    return 0.0, 5.0


def absolute(limit):
    return lambda name, value: limit


def centres(refiner, table, function):
    index_1, index_2 = refiner.index
    errors = []
    for k in range(len(index_1) - 1):
        for l in range(len(index_2) - 1):
            x = (index_1[k] + index_1[k + 1]) / 2
            y = (index_2[l] + index_2[l + 1]) / 2
            errors.append(abs(interpolate(index_1, index_2, table, x, y) - function(x, y)))
    return errors


# measured midpoints and centres

def test_centre_error_is_the_sum_of_the_edges():
    # x^2 + y^2 on the unit square: 0.25 at every edge midpoint, 0.5 at the centre
    def bowl(x, y):
        return x * x + y * y

    refiner = Refiner(Measure(bowl), [0.0, 1.0], [0.0, 1.0], absolute(0.3))
    table = refiner.run()
    assert refiner.index == [[0.0, 0.5, 1.0], [0.0, 0.5, 1.0]]
    assert max(centres(refiner, table, bowl)) == pytest.approx(0.125)


def test_centre_splits_the_axis_with_the_larger_edge_error():
    # corners 0, 1, 2 and 4 all differ; edges err 0.25 along x and 0.5 along y, the
    # centre 0.75, because the xy term is exact under bilinear interpolation
    def surface(x, y):
        return x * x + 2 * y * y + x * y

    refiner = Refiner(Measure(surface), [0.0, 1.0], [0.0, 1.0], absolute(0.6))
    table = refiner.run()
    assert refiner.index == [[0.0, 1.0], [0.0, 0.5, 1.0]]
    assert max(centres(refiner, table, surface)) == pytest.approx(0.375)
    assert refiner.worst == pytest.approx(0.375 / 0.6)


def test_centre_split_leaves_the_smaller_error():
    # splitting index_1 at 0.5 leaves the centre (1.9) between (0.5, 0) and (0.5, 1), at 0.5
    # and 2.5 (error 0.4); splitting index_2 leaves it between (0, 0.5) and (1, 0.5), at 1.0
    # and 2.6 (error 0.1)
    refiner = Refiner(None, [0.0, 1.0], [0.0, 1.0], absolute(0.3))
    refiner.values = {(0.0, 0.0): 0.0, (1.0, 0.0): 1.0, (0.0, 1.0): 2.0, (1.0, 1.0): 3.0,
                      (0.5, 0.5): 1.9, (0.0, 0.5): 1.0, (1.0, 0.5): 2.6, (0.5, 0.0): 0.5,
                      (0.5, 1.0): 2.5}
    assert refiner._split((0.5, 0.5), (0, 0)) == (1,)
    # with (0.5, 0) and (0.5, 1) at 1.0 and 2.6 and (1, 0.5) at 1.6, index_1 leaves 0.1 and
    # index_2 0.6; with (1, 0.5) at 2.6 both leave 0.1
    refiner.values.update({(0.5, 0.0): 1.0, (0.5, 1.0): 2.6, (1.0, 0.5): 1.6})
    assert refiner._split((0.5, 0.5), (0, 0)) == (0,)
    refiner.values.update({(1.0, 0.5): 2.6})
    assert refiner._split((0.5, 0.5), (0, 0)) == (0, 1)


def test_centre_split_measures_edges_decided_by_verdict():
    # 5.6 x^2 + 0.8 y^2 on the unit square: edges err 1.4 and 0.2 and hold their verdicts,
    # the centre errs 1.6; only their values show that splitting x leaves 0.2 and y 1.4
    def surface(x, y):
        return 5.6 * x * x + 0.8 * y * y

    boundary = Boundary(surface)
    refiner = Refiner(boundary.measure, [0.0, 1.0], [0.0, 1.0], absolute(MARGIN), decide=boundary.decide,
                      seed=LOCAL)
    refiner.run()
    assert refiner.index == [[0.0, 0.5, 1.0], [0.0, 1.0]]


def test_one_dimensional_table_has_no_centres():
    refiner = Refiner(Measure(lambda x, y: x * x), [0.0, 1.0], [1.0], absolute(0.3))
    assert all(axis == 0 for _, _, axis, _ in refiner.checks())


# midpoints and centres decided by verdict

class Boundary:
    """A pass and fail boundary at value(x, y), each run counted; runs below floor raise."""

    def __init__(self, value, floor=None, margin=MARGIN):
        self.value = value
        self.floor = floor
        self.margin = margin
        self.runs = []

    def passes(self, x, y):
        def run(offset):
            if self.floor is not None and offset < self.floor(x) - 1e-9:
                raise AssertionError("edges overlap at %g" % offset)
            self.runs.append((x, y, offset))
            return offset >= self.value(x, y)
        return run

    def measure(self, points):
        return [self.search(x, y, seed) for x, y, seed in points]

    def search(self, x, y, seed):
        low = self.floor(x) if self.floor else -100.0
        start, spread = seed if seed else (low, 5.0)
        return search(self.passes(x, y), start, spread, low, 1e4, resolution=0.01,
                      floor_passes=self.floor is not None)[0]

    def decide(self, points):
        found = []
        for x, y, value in points:
            floor = self.floor(x) if self.floor else None
            if verdict([self.passes(x, y)], value, self.margin, floor):
                found.append(None)
            else:
                found.append(self.search(x, y, (value, self.margin)))
        return found


def test_verdict_pair():
    def level(boundary):
        return lambda offset: offset >= boundary

    assert verdict([level(10.0)], 10.4, MARGIN)
    assert verdict([level(10.0)], 9.6, MARGIN)
    # the plus run fails: the entry lies above the interpolation
    assert not verdict([level(12.0)], 10.0, MARGIN)
    # the minus run passes: the entry lies below
    assert not verdict([level(8.0)], 10.0, MARGIN)
    # every level must pass above, and one must fail below, in either order
    assert verdict([level(10.0), level(9.0)], 10.0, MARGIN)
    assert verdict([level(9.0), level(10.0)], 10.0, MARGIN)
    assert not verdict([level(12.0), level(9.0)], 10.0, MARGIN)
    assert not verdict([level(9.0), level(12.0)], 10.0, MARGIN)
    assert not verdict([level(7.0), level(8.0)], 10.0, MARGIN)
    assert not verdict([level(8.0), level(7.0)], 10.0, MARGIN)


def test_verdict_at_the_floor_makes_no_run_below_it():
    runs = []

    def at_floor(offset):
        assert offset >= 5.0, "a run below the floor"
        runs.append(offset)
        return True

    assert verdict([at_floor], 5.5, MARGIN, floor=5.0)
    assert runs == [7.0]
    # more than the margin above the floor, the lower run is made
    assert not verdict([at_floor], 7.0, MARGIN, floor=5.0)
    assert runs == [7.0, 8.5, 5.5]


def test_plus_run_failing_is_searched_and_added():
    # the true entry at the middle of x is 3 above the interpolation
    boundary = Boundary(lambda x, y: 3.0 if x == 0.5 else 0.0)
    refiner = Refiner(boundary.measure, [0.0, 1.0], [1.0], absolute(MARGIN), decide=boundary.decide,
                      seed=LOCAL)
    table = refiner.run()
    assert refiner.index[0] == [0.0, 0.5, 1.0]
    assert table[1, 0] == pytest.approx(3.0, abs=0.01)
    assert refiner.searched >= 1


def test_minus_run_passing_is_searched_and_added():
    boundary = Boundary(lambda x, y: -3.0 if x == 0.5 else 0.0)
    refiner = Refiner(boundary.measure, [0.0, 1.0], [1.0], absolute(MARGIN), decide=boundary.decide,
                      seed=LOCAL)
    table = refiner.run()
    assert refiner.index[0] == [0.0, 0.5, 1.0]
    assert table[1, 0] == pytest.approx(-3.0, abs=0.01)


def test_verdict_hit_is_not_searched():
    boundary = Boundary(lambda x, y: 2 * x + y + 0.5 * (x == 0.5))
    refiner = Refiner(boundary.measure, [0.0, 1.0], [0.0, 1.0], absolute(MARGIN), decide=boundary.decide,
                      seed=LOCAL)
    refiner.run()
    assert refiner.index == [[0.0, 1.0], [0.0, 1.0]]
    assert refiner.hits == 5 and refiner.searched == 0
    # four edge midpoints and the centre, two runs each
    middles = [run for run in boundary.runs if 0 < run[0] < 1 or 0 < run[1] < 1]
    assert len(middles) == 10


def test_searched_midpoint_within_the_bound_is_not_added():
    # the plus run at 1.5 fails and the search finds 1.6, within a bound of 2
    boundary = Boundary(lambda x, y: 1.6 if x == 0.5 else 0.0)
    refiner = Refiner(boundary.measure, [0.0, 1.0], [1.0], absolute(2.0), decide=boundary.decide,
                      seed=LOCAL)
    refiner.run()
    assert refiner.index[0] == [0.0, 1.0]
    assert refiner.searched == 1 and refiner.hits == 0
    assert refiner.worst == pytest.approx(1.6 / 2.0, abs=0.01)


def test_centre_decided_by_verdict():
    # edges hold their verdicts, the centre is 3 above the mean of its corners
    def value(x, y):
        return 3.0 if (x, y) == (0.5, 0.5) else x + y

    boundary = Boundary(value)
    refiner = Refiner(boundary.measure, [0.0, 1.0], [0.0, 1.0], absolute(MARGIN), decide=boundary.decide,
                      seed=LOCAL)
    refiner.run()
    assert refiner.index == [[0.0, 0.5, 1.0], [0.0, 0.5, 1.0]]


def test_floored_pulse_table_adds_no_point():
    # the dfxtp_4 CLK min_pulse_width fall table from 0.13 ns slew up: every entry is the
    # input ramp itself, 1.666668 ps of ramp per ps of slew
    def floor(x):
        return 1.666668 * x

    boundary = Boundary(lambda x, y: floor(x), floor)
    index = [130.0, 250.0, 500.0, 1000.0, 1500.0]
    refiner = Refiner(boundary.measure, index, [1.0], absolute(MARGIN), decide=boundary.decide,
                      seed=LOCAL)
    table = refiner.run()
    assert refiner.index[0] == index
    assert refiner.hits == len(index) - 1 and refiner.searched == 0
    assert table[:, 0] == pytest.approx([floor(x) for x in index], abs=0.01)


def test_decide_count_must_match():
    refiner = Refiner(lambda points: [0.0] * len(points), [0.0, 1.0], [1.0], absolute(MARGIN),
                      decide=lambda points: [])
    with pytest.raises(GridError):
        refiner.run()


def test_search_reuses_known_runs():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 3.2

    relaxed, tight = search(passes, 0.0, 1.5, -100, 100, resolution=0.01, known={1.5: False, -1.5: False})
    assert 1.5 not in calls and -1.5 not in calls
    assert tight < 3.2 <= relaxed
    with pytest.raises(BracketError):
        search(lambda offset: True, 0.0, 1.5, -3.0, 3.0, known={-1.5: True})


def test_centre_of_a_split_cell_is_not_run():
    # the midpoint (0.5, 0) is 3 above its ends, so the cell from x = 0 to 1 is split and
    # only the other cell's centre is decided in that round
    batches = []

    def value(x, y):
        return 3.0 if (x, y) == (0.5, 0.0) else x + y

    boundary = Boundary(value)

    def decide(points):
        batches.append(sorted((x, y) for x, y, _ in points))
        return boundary.decide(points)

    refiner = Refiner(boundary.measure, [0.0, 1.0, 2.0], [0.0, 1.0], absolute(MARGIN), decide=decide,
                      seed=LOCAL)
    refiner.run()
    assert batches[0] == [(0.0, 0.5), (0.5, 0.0), (0.5, 1.0), (1.0, 0.5), (1.5, 0.0), (1.5, 1.0), (2.0, 0.5)]
    assert batches[1] == [(1.5, 0.5)]
    assert refiner.index[0] == [0.0, 0.5, 1.0, 2.0]


class Level:
    def __init__(self, boundary):
        self.boundary = boundary
        self.searches = 0
        self.runs = []

    def passes(self, offset):
        self.runs.append(offset)
        return offset >= self.boundary

    def ends(self, seed, delta):
        self.searches += 1
        return search(self.passes, seed if seed is not None else 0.0, delta or 5.0, -100.0, 100.0,
                      resolution=0.01)


@pytest.mark.parametrize("order", [(10.0, 12.0), (12.0, 10.0)])
def test_greatest_over_levels(order):
    from fidal.measure.constraint import _greatest_least

    levels = [Level(boundary) for boundary in order]
    assert _greatest_least(levels, 0.0, 5.0) == pytest.approx(12.0, abs=0.01)
    # a level below the greatest so far is run once there and not searched
    second = levels[1]
    assert second.searches == (1 if order[1] > order[0] else 0)
    if order[1] < order[0]:
        assert len(second.runs) == 1


@pytest.mark.parametrize("order", [(10.0, 12.0, 7.0), (12.0, 10.0, 7.0), (7.0, 10.0, 12.0)])
def test_greatest_level_keeps_its_own_failing_end(order):
    from fidal.measure.constraint import greatest_ends

    levels = [Level(boundary) for boundary in order]
    passing, failing, chosen = greatest_ends(levels, 0.0, 5.0)
    assert chosen is levels[order.index(12.0)]
    assert failing < 12.0 <= passing and passing - failing <= 0.01
    assert 12.0 - 0.01 < failing


def test_search_takes_a_known_failure_as_its_tight_end():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 3.2

    relaxed, tight = search(passes, 4.0, 1.0, -100, 100, resolution=0.25, known={1.5: False})
    assert calls[0] == 5.0 and 3.0 not in calls
    assert tight < 3.2 <= relaxed and relaxed - tight <= 0.25
    # a known pass inside the bracket narrows it from above
    calls.clear()
    search(passes, 0.0, 8.0, -100, 100, resolution=0.25, known={1.5: False, 3.5: True})
    assert all(1.5 < offset < 3.5 for offset in calls[1:])


def test_slowest_state_interpolation_is_bounded():
    # two states cross: each is linear, their slowest is not, and 3.1% off at the middle
    from fidal.fresh import delay_bound, with_slowest

    def measure(points):
        return [with_slowest({(0, "cell_fall"): (300 + 40 * x) * 1e-12,
                              (1, "cell_fall"): (320 - 20 * x) * 1e-12}, [0, 1]) for x, y, _ in points]

    refiner = Refiner(measure, [0.0, 1.0], [1.0], delay_bound)
    table = refiner.run()
    assert refiner.index[0] == [0.0, 0.5, 1.0]
    assert table[1, 0][("slowest", "cell_fall")] == pytest.approx(320e-12)
    assert with_slowest({(0, "a"): 1.0}, [0]) == {(0, "a"): 1.0}
    assert with_slowest({(0, "a"): 1.0, (1, "a"): 2.0}, [0, 1])[("slowest", "a")] == 2.0
    assert with_slowest({(0, "a"): 2.0, (1, "a"): 1.0}, [0, 1])[("slowest", "a")] == 2.0


# point limit

@pytest.mark.parametrize("curvature, raises", [(400.0, True), (90.0, False)])
def test_table_past_its_point_limit_raises(curvature, raises):
    # a midpoint of a parabola errs curvature * h² / 4: 400 x² needs 16 intervals within 1.5,
    # past 13 points, and 90 x² needs 4
    refiner = Refiner(Measure(lambda x, y: curvature * x * x), [0.0, 1.0], [1.0], absolute(MARGIN), limit=13)
    if raises:
        with pytest.raises(GridError, match="more than 13 points"):
            refiner.run()
    else:
        refiner.run()
        assert len(refiner.index[0]) == 5


# a committed index that a rebuild keeps

def surface(x, y):
    # corners 0, 1, 2 and 4 all differ; refined from the unit square with bound 0.3, it needs
    # 0.5 on both axes
    return x * x + y * y + (x * y) / 2


def test_frozen_index_that_refinement_kept_measures_no_other_point():
    first = Refiner(Measure(surface), [0.0, 1.0], [0.0, 1.0], absolute(0.3))
    table = first.run()
    again = Refiner(Measure(surface), *first.index, absolute(0.3), frozen=True)
    assert (again.run() == table).all()
    assert again.index == first.index


@pytest.mark.parametrize("axis", [0, 1])
def test_frozen_index_one_point_short_fails_naming_table_and_point(axis):
    full = Refiner(Measure(surface), [0.0, 1.0], [0.0, 1.0], absolute(0.3))
    full.run()
    short = [list(full.index[0]), list(full.index[1])]
    short[axis].remove(0.5)
    refiner = Refiner(Measure(surface), *short, absolute(0.3), name="cell setup_rising D rise", frozen=True)
    with pytest.raises(GridError, match=r"cell setup_rising D rise: refinement would add index_%d 0\.5 "
                                        r"to the committed index" % (axis + 1)):
        refiner.run()


def test_unfrozen_index_one_point_short_is_refined():
    refiner = Refiner(Measure(surface), [0.0, 1.0], [0.0, 0.5, 1.0], absolute(0.3))
    refiner.run()
    assert refiner.index == [[0.0, 0.5, 1.0], [0.0, 0.5, 1.0]]
