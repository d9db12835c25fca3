import json
import math
import re

import pytest

from fidal import fresh
from fidal.cells import cell
from fidal.index import IndexFileError, index_path, index_text, read_index, table_keys
from fidal.measure.bisect import search
from fidal.measure.grid import GridError, Refiner, refine
from kit_once import kit
from test_refiner import Boundary

PS = 1e-12
MARGIN = 1.5 * PS


def keys_of(cell_key):
    return table_keys(cell(cell_key))


def tables_of(cell_key):
    return {key: ([1e-11, 5e-10, 1.5e-9], None if one else [5e-16, 1e-14])
            for key, one in keys_of(cell_key).items()}


# the index file

def write(tmp_path, cell_key="dfxtp_4", flavour="plain", name=None):
    path = tmp_path / ("%s.json" % (name or cell_key))
    path.write_text(index_text(cell_key, flavour, ["tt_025C_1v80"], tables_of(cell_key), "abc1234",
                               "python -m fidal fresh --flavour %s %s" % (flavour, cell_key)))
    return path


def test_round_trip_keeps_every_float(tmp_path):
    tables = tables_of("dfrtp_1")
    tables["setup_rising D rise"] = ([0.1 + 0.2, 1 / 3], [1e-11 * 7.1, 2.2e-10])
    path = tmp_path / "dfrtp_1.json"
    path.write_text(index_text("dfrtp_1", "extracted", ["tt_025C_1v80"], tables, "abc1234", "command"))
    found = read_index(path, "dfrtp_1", "extracted")
    assert found == {key: (list(a), None if b is None else list(b)) for key, (a, b) in tables.items()}
    assert found["min_pulse_width RESET_B fall"][1] is None
    assert json.loads(path.read_text())["revision"] == "abc1234"


def test_index_paths_of_both_flavours(tmp_path):
    assert index_path("plain", "sky130_fd_sc_hd__dfxtp_4", tmp_path) == tmp_path / "index" / "dfxtp_4.json"
    assert index_path("extracted", "dfxtp_4", tmp_path) == tmp_path / "extracted" / "index" / "dfxtp_4.json"


def edited(path, change):
    body = json.loads(path.read_text())
    change(body)
    path.write_text(json.dumps(body))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda body: body["tables"].pop("hold_rising D fall"), "table hold_rising D fall is missing"),
    (lambda body: body["tables"].update({"hold_rising D sideways": body["tables"]["hold_rising D fall"]}),
     "table hold_rising D sideways is not a table of"),
    (lambda body: body["tables"]["setup_rising D rise"].update(index_1=[1e-11, 1e-11, 2e-9]),
     "table setup_rising D rise index_1 does not increase"),
    (lambda body: body["tables"]["setup_rising D rise"].update(index_2=[1e-11, "x"]),
     "table setup_rising D rise index_2 holds an entry that is not a number"),
    (lambda body: body["tables"]["CLK-Q rising_edge"].update(index_2=[]),
     "table CLK-Q rising_edge index_2 is not a list of numbers"),
    (lambda body: body["tables"]["min_pulse_width CLK rise"].update(index_2=[1e-11]),
     "table min_pulse_width CLK rise has an index_2"),
    (lambda body: body["tables"]["min_pulse_width CLK fall"].pop("index_2"),
     "table min_pulse_width CLK fall must hold exactly index_1 and index_2"),
], ids=["missing_table", "foreign_table", "not_rising", "not_a_number", "empty", "pulse_two_axes", "no_index_2"])
def test_garbled_table_names_file_and_table(tmp_path, change, message):
    path = edited(write(tmp_path), change)
    with pytest.raises(IndexFileError, match="%s: %s" % (re.escape(str(path)), message)):
        read_index(path, "dfxtp_4", "plain")


def test_missing_garbled_and_foreign_files(tmp_path):
    with pytest.raises(IndexFileError, match="nothing.json: cannot be read"):
        read_index(tmp_path / "nothing.json", "dfxtp_4", "plain")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": ')
    with pytest.raises(IndexFileError, match="garbled.json: not JSON"):
        read_index(garbled, "dfxtp_4", "plain")
    other = write(tmp_path, "dfrtp_1", name="dfxtp_4")
    with pytest.raises(IndexFileError, match="dfxtp_4.json: the index of sky130_fd_sc_hd__dfrtp_1, "
                                             "not of sky130_fd_sc_hd__dfxtp_4"):
        read_index(other, "dfxtp_4", "plain")
    extracted = write(tmp_path, flavour="extracted")
    with pytest.raises(IndexFileError, match="an index of the extracted netlists, not of the plain"):
        read_index(extracted, "dfxtp_4", "plain")
    unsigned = edited(write(tmp_path), lambda body: body.pop("generated"))
    with pytest.raises(IndexFileError, match="not an index file"):
        read_index(unsigned, "dfxtp_4", "plain")


def test_a_table_missing_from_the_index_stops_characterisation():
    index = tables_of("dfxtp_4")
    index.pop("setup_rising D fall")
    with pytest.raises(IndexFileError, match="sky130_fd_sc_hd__dfxtp_4: the index has no table setup_rising D fall"):
        fresh.characterise(Idle(), kit(), "tt_025C_1v80", "dfxtp_4", log=lambda text: None, index=index)


class Idle:
    transients = hits = 0

    def map(self, function, jobs, tally=None):
        raise AssertionError("nothing may be measured")


# point-local seeds

# the kit's table: its corners all differ, so a seed read from the wrong cell shows
KIT = fresh.KitSeed([10 * PS, 500 * PS, 1500 * PS], [10 * PS, 1500 * PS],
                    [[100 * PS, 160 * PS], [120 * PS, 200 * PS], [150 * PS, 260 * PS]])


def test_first_entry_is_seeded_from_the_kit_alone():
    assert KIT((10 * PS, 10 * PS)) == (pytest.approx(100 * PS), fresh.SEED_SPREAD)
    assert fresh.SEED_SPREAD == 20 * PS


def test_seed_is_the_kit_moved_by_the_first_entry():
    # (1000, 755) lies in the last cell: 135 + (230 - 135) * 0.5 = 182.5 ps on the kit, and the
    # first entry measured 7 ps above the kit's 100
    value, spread = KIT((1000 * PS, 755 * PS), ((10 * PS, 10 * PS), 107 * PS))
    assert value == pytest.approx(189.5 * PS)
    assert spread == 20 * PS
    lower, _ = KIT((1000 * PS, 755 * PS), ((10 * PS, 10 * PS), 93 * PS))
    assert lower == pytest.approx(175.5 * PS)


class Edge(Boundary):
    """A constraint boundary in seconds whose bisection ends on a lattice anchored at the seed,
    as a real bisection does, so that an entry depends on its bracket. Every seed is kept."""

    def __init__(self, truth, floor=None):
        super().__init__(truth, floor, MARGIN)
        self.seeds = {}

    def search(self, x, y, seed):
        low = self.floor(x) if self.floor else -1e-9
        return search(self.passes(x, y), seed[0], seed[1], low, 1e-8, resolution=0.25 * PS,
                      floor_passes=self.floor is not None)[0]

    def measure(self, points):
        for x, y, seed in points:
            self.seeds.setdefault((x, y), []).append(seed)
        return super().measure(points)


def bound(name, value):
    return MARGIN


def curved(x, y):
    # about 150 ps, bent enough on both axes to need points
    return 100 * PS + 0.05 * x + 0.03 * y + 2e7 * x * x + 1.2e7 * y * y


def refiner(edge, index_1, index_2, seed=KIT, knees=None, limit=13, frozen=False):
    return Refiner(edge.measure, index_1, index_2, bound, seed=seed, decide=edge.decide, knees=knees, limit=limit,
                   frozen=frozen)


GRID = ([10 * PS, 500 * PS, 1500 * PS], [10 * PS, 1500 * PS])


def test_seed_of_an_entry_ignores_its_neighbours():
    edge = Edge(curved)
    first = refiner(edge, *GRID)
    first.run()
    assert len(first.index[0]) > 3 and len(first.index[1]) > 2

    # the same table started with a neighbour beside (500, 1500)
    again = Edge(curved)
    index_1 = sorted(GRID[0] + [400 * PS])
    refiner(again, index_1, GRID[1]).run()
    point = (500 * PS, 1500 * PS)
    assert again.seeds[point] == edge.seeds[point]
    assert len(edge.seeds[point]) == 1
    assert KIT(point, ((10 * PS, 10 * PS), curved(10 * PS, 10 * PS))) != KIT(point, None)


def test_rebuild_from_the_index_reproduces_the_table():
    release = refiner(Edge(curved), *GRID)
    table = release.run()
    assert release.searched > 0

    rebuild = refiner(Edge(curved), *release.index)
    assert (rebuild.run() == table).all()
    assert rebuild.index == release.index


def test_joined_midpoint_is_measured_from_its_own_seed():
    # the searched midpoint starts from its verdict runs, the entry from the kit
    edge = Edge(curved)
    release = refiner(edge, *GRID)
    release.run()
    joined = next(point for point in edge.seeds if point[0] not in GRID[0] and point[1] in GRID[1])
    assert edge.seeds[joined] == [KIT(joined, ((10 * PS, 10 * PS), release.values[(10 * PS, 10 * PS)]))]


def test_index_that_lacks_a_needed_point_is_rebuilt_with_it():
    release = refiner(Edge(curved), *GRID)
    release.run()
    lacking = [release.index[0][:1] + release.index[0][2:], release.index[1]]

    rebuild = refiner(Edge(curved), *lacking)
    rebuild.run()
    assert rebuild.index != lacking
    assert rebuild.index == release.index


def test_frozen_rebuild_from_the_index_reproduces_the_table():
    release = refiner(Edge(curved), *GRID)
    table = release.run()
    rebuild = refiner(Edge(curved), *release.index, frozen=True)
    assert (rebuild.run() == table).all()


def test_frozen_index_that_lacks_a_needed_point_fails():
    release = refiner(Edge(curved), *GRID)
    release.run()
    lacking = [release.index[0][:1] + release.index[0][2:], release.index[1]]
    missing = release.index[0][1]
    with pytest.raises(GridError, match=r"refinement would add index_1 %.6g to the committed index" % missing):
        refiner(Edge(curved), *lacking, frozen=True).run()


# corners refined together

def test_corners_share_one_index():
    # the second corner bends only on index_2, the first only on index_1
    fresh_edge = Edge(lambda x, y: 100 * PS + 2e8 * x * x)
    aged_edge = Edge(lambda x, y: 110 * PS + 1.2e8 * y * y)
    corners = [refiner(fresh_edge, *GRID), refiner(aged_edge, *GRID)]
    fresh_table, aged_table = refine(corners)
    alone = [refiner(Edge(lambda x, y: 100 * PS + 2e8 * x * x), *GRID),
             refiner(Edge(lambda x, y: 110 * PS + 1.2e8 * y * y), *GRID)]
    for each in alone:
        each.run()
    assert corners[0].index == corners[1].index
    assert corners[0].index == [alone[0].index[0], alone[1].index[1]]
    assert fresh_table.shape == aged_table.shape == (len(corners[0].index[0]), len(corners[0].index[1]))


def late(x, y):
    return 100 * PS + 8e7 * max(x - 1000 * PS, 0) ** 2


def early(x, y):
    return 100 * PS + 8e7 * max(600 * PS - x, 0) ** 2


@pytest.mark.parametrize("limit, raises", [(5, True), (6, False)])
def test_point_limit_holds_for_the_joint_index(limit, raises):
    # alone the corners need 5 and 4 points on index_1, bent at either end; together they need 6
    alone = [refiner(Edge(truth), GRID[0], [10 * PS], limit=limit) for truth in (late, early)]
    for each in alone:
        each.run()
    assert [len(each.index[0]) for each in alone] == [5, 4]

    corners = [refiner(Edge(truth), GRID[0], [10 * PS], limit=limit) for truth in (late, early)]
    if raises:
        with pytest.raises(GridError, match="index 1 needs more than 5 points"):
            refine(corners)
    else:
        refine(corners)
        assert corners[0].index[0] == sorted(set(alone[0].index[0]) | set(alone[1].index[0]))
        assert len(corners[0].index[0]) == 6


def test_corners_must_start_from_one_index():
    with pytest.raises(GridError, match="different indices"):
        refine([refiner(Edge(curved), *GRID), refiner(Edge(curved), GRID[0][:2], GRID[1])])


# the knee of a pulse table

RAMP = 1 / 0.6


def pulse_floor(header, slew):
    return RAMP * slew * (1 + 1e-6)


class FloorPool:
    """Answers the floor test of fresh: every level stores at the floor from the knee up."""

    def __init__(self, knee):
        self.knee = knee
        self.slews = []

    def map(self, function, jobs, tally=None):
        assert function is fresh._floor_task
        self.slews += [job[3] for job in jobs]
        return [job[3] >= self.knee for job in jobs]


def pulse(width, pool, monkeypatch):
    monkeypatch.setattr(fresh.constraint, "pulse_floor", pulse_floor)
    index = next(k for k, check in enumerate(cell("dfxtp_4").constraints) if check.kind == "pulse")
    table = fresh.ConstraintTable(pool, "dfxtp_4", index, "fall", [1.0], 0.5e-15, None)
    edge = Edge(lambda x, y: max(width, pulse_floor(None, x)), lambda x: pulse_floor(None, x))
    seed = fresh.KitSeed([10 * PS, 1500 * PS], None, [[290 * PS], [2500 * PS]])
    return Refiner(edge.measure, PULSE, [1.0], bound, seed=seed, decide=edge.decide, knees=table.knees)


# the released extracted CLK fall table's kit grid, with the cell's own width of 290 ps, which
# meets the ramp at 174 ps of slew
PULSE = [10 * PS, 23 * PS, 53 * PS, 122 * PS, 282 * PS, 650 * PS, 1500 * PS]


def test_knee_is_placed_exactly(monkeypatch):
    release = pulse(290 * PS, FloorPool(174 * PS), monkeypatch)
    release.run()
    assert release.knee_entries == 1
    assert [x for x in release.index[0] if x not in PULSE] == [pytest.approx(174 * PS)]
    assert release.index[0] == sorted(PULSE + [348 * fresh.KNEE_STEP])


@pytest.mark.parametrize("moved", [10 * PS, -10 * PS])
def test_moved_knee_adds_one_entry(monkeypatch, moved):
    release = pulse(290 * PS, FloorPool(174 * PS), monkeypatch)
    release.run()

    # the same index, with the cell's own width moved so that its knee moves 10 ps of slew
    width = (174 * PS + moved) * RAMP * (1 + 1e-6)
    pool = FloorPool(174 * PS + moved)
    rebuild = pulse(width, pool, monkeypatch)
    rebuild.index = [list(release.index[0]), [1.0]]
    rebuild.run()
    added = [x for x in rebuild.index[0] if x not in release.index[0]]
    assert added == [pytest.approx(174 * PS + moved)]
    assert rebuild.knee_entries == 1 and len(rebuild.index[0]) <= rebuild.limit


def test_knee_already_in_the_index_costs_one_floor_test(monkeypatch):
    release = pulse(290 * PS, FloorPool(174 * PS), monkeypatch)
    release.run()
    pool = FloorPool(174 * PS)
    rebuild = pulse(290 * PS, pool, monkeypatch)
    rebuild.index = [list(release.index[0]), [1.0]]
    rebuild.run()
    assert rebuild.index == release.index and rebuild.knee_entries == 0
    assert pool.slews == [pytest.approx(174 * PS - fresh.KNEE_STEP)]


def test_table_all_above_or_all_on_the_floor_has_no_knee(monkeypatch):
    for width, knee in ((3000 * PS, 1800 * PS), (1 * PS, 0.6 * PS)):
        pool = FloorPool(knee)
        table = pulse(width, pool, monkeypatch)
        table.run()
        assert table.knee_entries == 0 and pool.slews == []
        assert math.isclose(table.index[0][0], PULSE[0])


def test_index_of_a_cell_not_characterised(tmp_path):
    from fidal.__main__ import committed_indices

    path = write(tmp_path, "dfrtp_1")
    with pytest.raises(IndexFileError, match="dfrtp_1.json: the index of dfrtp_1, which this run does not"):
        committed_indices([path], ["dfxtp_4"], "plain")
    assert set(committed_indices([path], ["dfxtp_4", "dfrtp_1"], "plain")) == {"dfrtp_1"}


def test_floored_just_at_and_just_above_the_floor(monkeypatch):
    monkeypatch.setattr(fresh.constraint, "pulse_floor", pulse_floor)
    table = fresh.ConstraintTable(FloorPool(174 * PS), "dfxtp_4", 2, "fall", [1.0], 0.5e-15, None)
    floor = pulse_floor(None, 300 * PS)
    assert table.floored(300 * PS, floor)
    assert table.floored(300 * PS, floor * (1 + 0.5e-9))
    assert not table.floored(300 * PS, floor * (1 + 2e-9))
    assert not table.floored(300 * PS, floor + 0.25 * PS)
