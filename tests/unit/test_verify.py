import re

import numpy as np
import pytest

from fidal import ROOT
from fidal.cells import cell
from fidal.fresh import constraint_load
from fidal.liberty.header import split_cells
from fidal.measure.grid import GridError
from fidal.report import verify
from fidal.report.released import ReleaseError, Table, read_released, read_results
from fidal.report.verify import (CLEARANCE, CONSTRAINT_PS, KINDS, VerifyError, clearance, compare, draw,
                                 read_settings, run, table_rng)
from kit_once import CORNER, kit

PS = 1e-12
NS = 1e-9

TABLE = Table("dfxtp_4", 0, "D", "CLK", "setup_rising", "rise", [10 * PS, 500 * PS], [10 * PS, 1000 * PS],
              [[50 * PS, 80 * PS], [20 * PS, 140 * PS]])

# a quarter along index_1, three quarters along index_2
RELATED, OWN = 132.5 * PS, 752.5 * PS
EXPECTED = 81.875 * PS

# 3 by 4, and no single bilinear surface fits its entries
INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.01, 0.3, 1.0, 1.5]
VALUES = [[0.050, 0.070, 0.090, 0.095], [0.040, 0.065, 0.100, 0.120], [0.020, 0.030, 0.160, 0.110]]

# a pulse width against its related slew, entries all different
PULSE_INDEX = [0.01, 0.13, 0.5, 1.5]
PULSE = Table("dfxtp_4", 2, "CLK", "CLK", "min_pulse_width", "rise", [x * NS for x in PULSE_INDEX], None,
              [[120 * PS], [110 * PS], [230 * PS], [430 * PS]])

NAME = "sky130_fd_sc_hd__dfxtp_4"
RELEASED = ROOT / "lib" / CORNER / ("%s.lib" % NAME)
AXES = ('variable_1 : "related_pin_transition";', 'variable_2 : "constrained_pin_transition";')
# the written files hold the data checks alone, with no pulse widths
TWO_AXES = ("setup", "hold", "recovery", "removal")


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


def test_one_axis_by_hand():
    # a quarter along the last interval
    value, error, passed = compare(PULSE, 750 * PS, 750 * PS, 280 * PS)
    assert value == pytest.approx(0.75 * 230 * PS + 0.25 * 430 * PS, abs=1e-18)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert passed


def test_one_axis_ignores_the_own_slew():
    assert compare(PULSE, 750 * PS, None, 280 * PS) == compare(PULSE, 750 * PS, 10 * PS, 280 * PS)


def test_one_axis_outside_table():
    with pytest.raises(GridError):
        compare(PULSE, 1501 * PS, 1501 * PS, 430 * PS)


# clearance from the entries and the centres

def at(index, k, share):
    return index[k] + share * (index[k + 1] - index[k])


JUST = 1e-6


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("share", [CLEARANCE - JUST, 1 - CLEARANCE + JUST, 0.0, 1.0])
def test_point_near_an_index_1_entry_refused(k, share):
    with pytest.raises(VerifyError, match="index_1"):
        clearance(at(INDEX_1, k, share), at(INDEX_2, 1, 0.3), INDEX_1, INDEX_2)


@pytest.mark.parametrize("l", [0, 2])
@pytest.mark.parametrize("share", [CLEARANCE - JUST, 1 - CLEARANCE + JUST, 0.0, 1.0])
def test_point_near_an_index_2_entry_refused(l, share):
    with pytest.raises(VerifyError, match="index_2"):
        clearance(at(INDEX_1, 1, 0.3), at(INDEX_2, l, share), INDEX_1, INDEX_2)


@pytest.mark.parametrize("share", [CLEARANCE + JUST, 1 - CLEARANCE - JUST])
def test_point_just_clear_of_the_entries_accepted(share):
    clearance(at(INDEX_1, 1, share), at(INDEX_2, 2, 0.3), INDEX_1, INDEX_2)
    clearance(at(INDEX_1, 0, 0.3), at(INDEX_2, 1, share), INDEX_1, INDEX_2)


def test_exact_centre_refused():
    with pytest.raises(VerifyError, match="centre"):
        clearance(at(INDEX_1, 1, 0.5), at(INDEX_2, 2, 0.5), INDEX_1, INDEX_2)


@pytest.mark.parametrize("first, second", [(0.5 + CLEARANCE - JUST, 0.5 - CLEARANCE + JUST),
                                           (0.5 - CLEARANCE + JUST, 0.5)])
@pytest.mark.parametrize("order", [1, -1])
def test_point_near_the_centre_on_both_axes_refused(first, second, order):
    u, v = (first, second)[::order]
    with pytest.raises(VerifyError, match="centre"):
        clearance(at(INDEX_1, 0, u), at(INDEX_2, 1, v), INDEX_1, INDEX_2)


@pytest.mark.parametrize("first", [0.5 + CLEARANCE + JUST, 0.5 - CLEARANCE - JUST])
@pytest.mark.parametrize("order", [1, -1])
def test_point_clear_of_the_centre_on_one_axis_accepted(first, order):
    u, v = (first, 0.5)[::order]
    clearance(at(INDEX_1, 0, u), at(INDEX_2, 1, v), INDEX_1, INDEX_2)


# one axis: every entry on both sides, and no centre rule

@pytest.mark.parametrize("k", range(1, len(PULSE_INDEX) - 1))
@pytest.mark.parametrize("interval, share", [(-1, 1 - CLEARANCE + JUST), (0, CLEARANCE - JUST)])
def test_one_axis_point_just_inside_the_tenth_refused(k, interval, share):
    with pytest.raises(VerifyError, match="index_1 entry"):
        clearance(at(PULSE_INDEX, k + interval, share), None, PULSE_INDEX, None)


@pytest.mark.parametrize("k", range(1, len(PULSE_INDEX) - 1))
@pytest.mark.parametrize("interval, share", [(-1, 1 - CLEARANCE - JUST), (0, CLEARANCE + JUST)])
def test_one_axis_point_just_outside_the_tenth_accepted(k, interval, share):
    clearance(at(PULSE_INDEX, k + interval, share), None, PULSE_INDEX, None)


@pytest.mark.parametrize("k, share", [(0, 0.0), (0, CLEARANCE - JUST), (2, 1 - CLEARANCE + JUST), (2, 1.0)])
def test_one_axis_point_near_an_end_refused(k, share):
    with pytest.raises(VerifyError, match="index_1 entry"):
        clearance(at(PULSE_INDEX, k, share), None, PULSE_INDEX, None)


@pytest.mark.parametrize("k", range(len(PULSE_INDEX) - 1))
def test_one_axis_centre_accepted(k):
    clearance(at(PULSE_INDEX, k, 0.5), None, PULSE_INDEX, None)


@pytest.mark.parametrize("x", [PULSE_INDEX[0] * 0.5, PULSE_INDEX[-1] * 1.01])
def test_one_axis_point_outside_the_table_refused(x):
    with pytest.raises(VerifyError, match="outside"):
        clearance(x, None, PULSE_INDEX, None)


@pytest.mark.parametrize("x, y", [(INDEX_1[0] * 0.5, 0.7), (INDEX_1[-1] * 1.01, 0.7),
                                  (0.7, INDEX_2[-1] * 1.01), (0.7, INDEX_2[0] * 0.5)])
def test_point_outside_the_table_refused(x, y):
    with pytest.raises(VerifyError, match="outside"):
        clearance(x, y, INDEX_1, INDEX_2)


# drawn points

def within(index, value):
    k = int(np.searchsorted(index, value)) - 1
    return k, (value - index[k]) / (index[k + 1] - index[k])


def test_draw_last_and_anywhere():
    points = draw(INDEX_1, INDEX_2, 5, np.random.default_rng(1))
    assert [kind for kind, _, _ in points] == ["last", "anywhere", "anywhere", "anywhere", "anywhere"]

    for _, x, y in points:
        clearance(x, y, INDEX_1, INDEX_2)

    _, x, y = points[0]
    (i, u), (j, v) = within(INDEX_1, x), within(INDEX_2, y)
    assert (i, j) == (len(INDEX_1) - 2, len(INDEX_2) - 2)
    assert CLEARANCE <= u <= 1 - CLEARANCE and CLEARANCE <= v <= 1 - CLEARANCE
    assert max(abs(u - 0.5), abs(v - 0.5)) >= CLEARANCE

    # bilinear weights of the last cell's four corners, which all differ
    corners = VALUES[1][2], VALUES[1][3], VALUES[2][2], VALUES[2][3]
    assert len(set(corners)) == 4
    by_hand = ((1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1]
               + u * (1 - v) * corners[2] + u * v * corners[3])
    table = Table("dfxtp_4", 0, "D", "CLK", "setup_rising", "rise", INDEX_1, INDEX_2, VALUES)
    assert compare(table, x, y, by_hand)[1] == pytest.approx(0.0, abs=1e-15)


def test_draws_keep_clear_over_many_seeds():
    cells, shares = set(), []
    for seed in range(200):
        for kind, x, y in draw(INDEX_1, INDEX_2, 3, np.random.default_rng(seed)):
            clearance(x, y, INDEX_1, INDEX_2)
            (i, u), (j, v) = within(INDEX_1, x), within(INDEX_2, y)
            cells.add((i, j))
            shares += [u, v]
            if kind == "last":
                assert (i, j) == (len(INDEX_1) - 2, len(INDEX_2) - 2)
    assert cells == {(i, j) for i in range(len(INDEX_1) - 1) for j in range(len(INDEX_2) - 1)}
    assert min(shares) >= CLEARANCE and max(shares) <= 1 - CLEARANCE


def test_draw_same_seed_same_points():
    first = draw(INDEX_1, INDEX_2, 4, table_rng(130, NAME, "D", "hold_rising", "fall"))
    again = draw(INDEX_1, INDEX_2, 4, table_rng(130, NAME, "D", "hold_rising", "fall"))
    other = draw(INDEX_1, INDEX_2, 4, table_rng(131, NAME, "D", "hold_rising", "fall"))
    elsewhere = draw(INDEX_1, INDEX_2, 4, table_rng(130, NAME, "D", "hold_rising", "rise"))
    pin = draw(INDEX_1, INDEX_2, 4, table_rng(130, NAME, "RESET_B", "hold_rising", "fall"))
    assert first == again
    assert other != first
    assert elsewhere != first
    assert pin != first


@pytest.mark.parametrize("index_1, index_2", [
    ([0.01], INDEX_2),
    (INDEX_1, [1.0]),
    ([0.01, 1.5, 0.5], INDEX_2),
    (INDEX_1, [0.01, 0.3, 0.3, 1.5]),
])
def test_draw_needs_two_increasing_indices(index_1, index_2):
    with pytest.raises(VerifyError):
        draw(index_1, index_2, 3, np.random.default_rng(1))


def test_draw_one_axis_last_and_anywhere():
    points = draw(PULSE_INDEX, None, 4, np.random.default_rng(1))
    assert [kind for kind, _, _ in points] == ["last", "anywhere", "anywhere", "anywhere"]
    assert all(y is None for _, _, y in points)
    for _, x, _ in points:
        clearance(x, None, PULSE_INDEX, None)

    k, u = within(PULSE_INDEX, points[0][1])
    assert k == len(PULSE_INDEX) - 2
    assert CLEARANCE <= u <= 1 - CLEARANCE


def test_one_axis_draws_keep_clear_over_many_seeds():
    intervals, shares = set(), []
    for seed in range(200):
        for kind, x, _ in draw(PULSE_INDEX, None, 3, np.random.default_rng(seed)):
            k, u = within(PULSE_INDEX, x)
            intervals.add(k)
            shares.append(u)
            if kind == "last":
                assert k == len(PULSE_INDEX) - 2
    assert intervals == set(range(len(PULSE_INDEX) - 1))
    assert min(shares) >= CLEARANCE and max(shares) <= 1 - CLEARANCE


@pytest.mark.parametrize("index", [[0.01], [0.01, 0.5, 0.5, 1.5], [0.01, 1.5, 0.5], [1.5, 0.5]])
def test_draw_needs_an_increasing_one_axis_index(index):
    with pytest.raises(VerifyError, match="index_1"):
        draw(index, None, 3, np.random.default_rng(1))


# settings

def test_committed_settings():
    seed, count = read_settings()
    assert count == 3
    assert seed >= 0


@pytest.mark.parametrize("text", [
    "seed = 130\ncount = 1\n",
    "seed = 130\ncount = 3.0\n",
    "seed = 130\ncount = true\n",
    "seed = -1\ncount = 3\n",
    "seed = \"130\"\ncount = 3\n",
    "seed = 130\n",
    "seed = 130\ncount = 3\nworkers = 4\n",
    "seed = 130\ncount = \n",
])
def test_garbled_settings(tmp_path, text):
    path = tmp_path / "verify.toml"
    path.write_text(text)
    with pytest.raises(VerifyError):
        read_settings(path)


def test_settings_at_the_least_count(tmp_path):
    path = tmp_path / "verify.toml"
    path.write_text("seed = 0\ncount = 2\n")
    assert read_settings(path) == (0, 2)


def test_missing_settings(tmp_path):
    with pytest.raises(VerifyError):
        read_settings(tmp_path / "verify.toml")


# released Liberty

def table(edge, template="vio_3_4_test"):
    rows = ", ".join('"%s"' % ", ".join("%g" % v for v in row) for row in VALUES)
    return ('%s_constraint ("%s") {\n index_1 ("%s");\n index_2 ("%s");\n values (%s);\n}\n'
            % (edge, template, ", ".join(map(str, INDEX_1)), ", ".join(map(str, INDEX_2)), rows))


def timing(timing_type, edges=("rise", "fall")):
    return ('timing () {\n related_pin : "CLK";\n timing_type : %s;\n%s}\n'
            % (timing_type, "".join(table(edge) for edge in edges)))


def liberty(groups=None, axes=AXES):
    """The committed dfxtp_4 file's header and a cell of D's setup and hold tables."""
    head, _ = split_cells(RELEASED.read_text())
    groups = groups if groups is not None else timing("setup_rising") + timing("hold_rising")
    template = ('lu_table_template ("vio_3_4_test") {\n %s\n %s\n index_1 ("1, 2, 3");\n'
                ' index_2 ("1, 2, 3, 4");\n}\n' % axes)
    return head + template + 'cell ("%s") {\npin ("D") {\ndirection : input;\n%s}\n}\n}\n' % (NAME, groups)


def write(tmp_path, text):
    path = tmp_path / ("%s.lib" % NAME)
    path.write_text(text)
    return path


def test_released_tables_in_seconds(tmp_path):
    released = read_released(write(tmp_path, liberty()), NAME, "plain", TWO_AXES)
    assert released.run.startswith("generated by fidal (python -m fidal fresh); run: fresh ")
    assert keys(released) == {("D", t, e) for t in ("setup_rising", "hold_rising") for e in ("rise", "fall")}
    for found in released.tables:
        assert found.index_1 == pytest.approx([x * NS for x in INDEX_1], rel=1e-12)
        assert found.index_2 == pytest.approx([y * NS for y in INDEX_2], rel=1e-12)
        assert np.allclose(found.values, np.array(VALUES) * NS, rtol=1e-12, atol=0)


def test_time_unit_read_from_the_header(tmp_path):
    text = liberty().replace('time_unit : "1ns";', 'time_unit : "1ps";', 1)
    released = read_released(write(tmp_path, text), NAME, "plain", TWO_AXES)
    hold = next(t for t in released.tables if (t.timing_type, t.edge) == ("hold_rising", "rise"))
    assert hold.index_1[-1] == pytest.approx(1.5 * PS, rel=1e-12)


@pytest.mark.parametrize("flavour", ["plain", "extracted"])
def test_committed_releases_read(flavour):
    results = read_results(CORNER, ["dfxtp_4", "dfrtp_1"], flavour, KINDS)
    assert set(results) == {"dfxtp_4", "dfrtp_1"}
    for released in results.values():
        assert " run: fresh %s %s, " % (flavour, CORNER) in released.run
    data = {(pin, t, e) for pin in ("D",) for t in ("setup_rising", "hold_rising") for e in ("rise", "fall")}
    pulses = {("CLK", "min_pulse_width", "rise"), ("CLK", "min_pulse_width", "fall")}
    assert keys(results["dfxtp_4"]) == data | pulses
    assert keys(results["dfrtp_1"]) == data | pulses | {
        ("RESET_B", "recovery_rising", "rise"), ("RESET_B", "removal_rising", "rise"),
        ("RESET_B", "min_pulse_width", "fall")}
    for released in results.values():
        for found in released.tables:
            assert (found.index_2 is None) == (found.timing_type == "min_pulse_width")


def keys(released):
    return {(table.pin, table.timing_type, table.edge) for table in released.tables}


def test_liberty_of_the_other_flavour(tmp_path):
    with pytest.raises(ReleaseError, match="not made from extracted netlists"):
        read_released(write(tmp_path, liberty()), NAME, "extracted", TWO_AXES)


def test_liberty_without_its_run_line(tmp_path):
    text = liberty().split("\n", 1)[1]
    with pytest.raises(ReleaseError, match="names the run"):
        read_released(write(tmp_path, text), NAME, "plain", TWO_AXES)


def test_merged_liberty_names_no_run(tmp_path):
    body = liberty().split("\n", 1)[1]
    text = "/* generated by fidal (python -m fidal merge) from %s.lib */\n%s" % (NAME, body)
    with pytest.raises(ReleaseError, match="names the run"):
        read_released(write(tmp_path, text), NAME, "plain", TWO_AXES)


@pytest.mark.parametrize("groups, message", [
    (timing("setup_rising"), "no hold_rising arc"),
    (timing("setup_rising") + timing("hold_rising", ("rise",)), "no fall_constraint table"),
    (timing("setup_rising", ("fall",)) + timing("hold_rising"), "no rise_constraint table"),
])
def test_missing_table(tmp_path, groups, message):
    with pytest.raises(ReleaseError, match=message):
        read_released(write(tmp_path, liberty(groups)), NAME, "plain", TWO_AXES)


def test_swapped_axes(tmp_path):
    text = liberty(axes=('variable_1 : "constrained_pin_transition";',
                         'variable_2 : "related_pin_transition";'))
    with pytest.raises(ReleaseError, match="axes"):
        read_released(write(tmp_path, text), NAME, "plain", TWO_AXES)


def test_one_index_table(tmp_path):
    text = liberty().replace(' index_2 ("%s");\n' % ", ".join(map(str, INDEX_2)), "")
    with pytest.raises(ReleaseError, match="one index"):
        read_released(write(tmp_path, text), NAME, "plain", TWO_AXES)


def test_garbled_liberty(tmp_path):
    text = liberty().replace("values (", "values ((", 1)
    with pytest.raises(ReleaseError, match="cannot parse"):
        read_released(write(tmp_path, text), NAME, "plain", TWO_AXES)


def test_other_cell(tmp_path):
    with pytest.raises(ReleaseError, match="cells named"):
        read_released(write(tmp_path, liberty()), "sky130_fd_sc_hd__dfrtp_1", "plain", TWO_AXES)


def test_missing_liberty(tmp_path):
    with pytest.raises(ReleaseError, match="missing"):
        read_released(tmp_path / "sky130_fd_sc_hd__dfxtp_4.lib", NAME, "plain", KINDS)


def test_missing_corner():
    with pytest.raises(ReleaseError, match="missing"):
        read_results("nokit_025C_1v80", ["dfxtp_4"], "plain", KINDS)


def test_unknown_cell():
    with pytest.raises(ReleaseError):
        read_results(CORNER, ["nokit_1"], "plain", KINDS)


def test_released_clear_cell_without_its_recovery_table(tmp_path):
    # a dfrtp_1 file whose cell holds the data checks alone
    name = "sky130_fd_sc_hd__dfrtp_1"
    text = liberty().replace('cell ("%s")' % NAME, 'cell ("%s")' % name)
    path = tmp_path / ("%s.lib" % name)
    path.write_text(text)
    with pytest.raises(ReleaseError, match="no recovery_rising arc CLK to RESET_B"):
        read_released(path, name, "plain", TWO_AXES)


# the run against a stand-in pool

def table_of(results, job):
    cell_key, index, edge = job[:3]
    return next(t for t in results[cell_key].tables if (t.index, t.edge) == (index, edge))


class Pool:
    """Answers each bisection with the table's own value moved by the next of misses."""

    def __init__(self, results, misses):
        self.kit = kit()
        self.corner = CORNER
        self.results = results
        self.misses = list(misses)
        self.jobs = []

    def map(self, function, jobs):
        assert function is verify._bisect
        answers = []
        for job in jobs:
            self.jobs.append(job)
            miss = self.misses.pop(0)
            if miss is None:
                answers.append((None, "no bracket"))
                continue
            _, _, _, related, own, _ = job
            answers.append((compare(table_of(self.results, job), related, own, 0.0)[0] - miss * PS, None))
        return answers


def test_run_lists_every_miss():
    results = read_results(CORNER, ["dfxtp_4"], "plain", KINDS)
    misses = [0.0, 2.99, -2.99, 3.01, -3.01, None] + [0.5] * 12
    pool = Pool(results, misses)
    lines, failed = run(pool, results, ["dfxtp_4"], settings=(130, 3))

    assert failed == 3
    assert lines[0].startswith(NAME + " at the constraint load ")
    assert lines[-1] == "15 of 18 within the bound"
    rows = lines[1:-1]
    assert [row[:4] for row in rows] == ["pass"] * 3 + ["FAIL"] * 3 + ["pass"] * 12
    assert "no bisection: no bracket" in rows[5]
    assert "error  +3.01 ps" in rows[3] and "error  -3.01 ps" in rows[4]

    load = constraint_load(kit(), CORNER, cell("dfxtp_4"))
    assert {job[5] for job in pool.jobs} == {load}
    tables = [(job[1], job[2]) for job in pool.jobs[::3]]
    assert tables == [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall"), (2, "rise"), (2, "fall")]
    for job in pool.jobs:
        found = table_of(results, job)
        clearance(job[3], job[4], found.index_1, found.index_2)
        if found.index_2 is None:
            assert job[4] == job[3]


def test_run_line_of_a_pulse_names_the_related_slew_alone():
    results = read_results(CORNER, ["dfxtp_4"], "plain", KINDS)
    lines, _ = run(Pool(results, [0.5] * 18), results, ["dfxtp_4"], settings=(130, 3))

    rows = lines[1:-1]
    slew = r"\d+\.\d{4} ns"
    pulse = r"pass (rise|fall) %s CLK     min_pulse_width (last    |anywhere) CLK %s: table " % (NAME, slew)
    data = r"pass (rise|fall) %s D       (setup|hold)_rising +(last    |anywhere) CLK %s, D %s: " % (
        NAME, slew, slew)
    assert all(re.match(pulse, row) for row in rows[12:])
    assert all(re.match(data, row) for row in rows[:12])
    assert sum("min_pulse_width" in row for row in rows) == 6


def test_run_covers_every_kind():
    results = read_results(CORNER, ["dfrtp_1"], "extracted", KINDS)
    pool = Pool(results, [0.5] * 27)
    lines, failed = run(pool, results, ["dfrtp_1"], settings=(130, 3))

    assert failed == 0 and lines[-1] == "27 of 27 within the bound"
    description = cell("dfrtp_1")
    checked = [(description.constraints[job[1]].timing_type, job[2]) for job in pool.jobs[::3]]
    assert checked == [("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"),
                       ("hold_rising", "fall"), ("min_pulse_width", "rise"), ("min_pulse_width", "fall"),
                       ("recovery_rising", "rise"), ("removal_rising", "rise"), ("min_pulse_width", "fall")]
    assert sum("RESET_B recovery_rising" in line for line in lines) == 3
    assert sum("RESET_B removal_rising" in line for line in lines) == 3
    assert sum("RESET_B min_pulse_width" in line for line in lines) == 3
    for job in pool.jobs:
        found = table_of(results, job)
        clearance(job[3], job[4], found.index_1, found.index_2)
