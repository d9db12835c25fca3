import csv
import re
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from fidal import ROOT
from fidal.cells import cell
from fidal.fresh import constraint_load
from fidal.measure.rules import Expect, judge
from fidal.measure.waveform import MeasureError, evaluate
from fidal.report import window
from fidal.report.released import ReleaseError, Table, read_released, read_results
from fidal.report.window import (LOW_PHASE, TAIL, VERDICT, Ends, WindowError, corners, flips, phase_misses,
                                 phase_verdicts, run)
from kit_once import CORNER, kit

VDD = 1.8
NS = 1e-9
PS = 1e-12
CASES = ROOT / "tests/cases/window"

# CLK rises through 50% at 1 ns in every fixture, and the usual run ends at 3 ns
EVENT = 1 * NS
RAMP = 100 * PS
END = 3 * NS
REFERENCE = 200 * PS

LEVELS = SimpleNamespace(vdd=VDD, input={"rise": 0.9, "fall": 0.9}, output={"rise": 0.9, "fall": 0.9})

NAME = "sky130_fd_sc_hd__dfxtp_4"
RELEASED = ROOT / "lib" / CORNER / ("%s.lib" % NAME)


def load(name):
    with open(CASES / ("%s.csv" % name)) as handle:
        names, *rows = [row for row in csv.reader(handle) if not row[0].startswith("#")]
    values = np.array(rows, dtype=float)
    return {column: values[:, k] for k, column in enumerate(names)}


def expect(rule, level=1, end=END):
    return Expect(rule, "v(q)", "v(clk)", "rise", EVENT, level, end, RAMP)


def verdicts(name, rule, level=1, end=END, reference=REFERENCE):
    """The fixture judged by the rule in the usual window and in the window longer by TAIL."""
    vectors = load(name)
    found = []
    for usual in (expect(rule, level, end), replace(expect(rule, level, end), end=end + TAIL)):
        values = [evaluate(probe, vectors) for probe in usual.probes(LEVELS)]
        found.append(judge(usual, values, VDD, reference if rule == "output_edge" else None))
    return found


def decide(passing, failing):
    """flips of a point whose passing end ran as passing and failing end as failing, two
    fixtures judged by the same rule, one stored level."""
    (usual_passing, longer_passing), (usual_failing, longer_failing) = passing, failing
    return flips([usual_passing], [usual_failing], [longer_passing], [longer_failing])


def test_tail():
    assert TAIL == 10 * NS


def test_fixtures_reach_past_the_longer_window():
    for path in CASES.glob("*.csv"):
        vectors = load(path.stem)
        assert set(vectors) == {"time", "v(clk)", "v(q)"}
        assert 30 <= len(vectors["time"]) <= 60
        assert vectors["time"][-1] >= END + TAIL


# fixtures judged by the rules

def test_quiet_output_shows_no_flip():
    assert verdicts("quiet", "output_edge") == [True, True]
    assert verdicts("missed", "output_edge") == [False, False]
    assert decide(verdicts("quiet", "output_edge"), verdicts("missed", "output_edge")) == []


def test_output_falling_back_after_the_usual_end_flips():
    # Q is captured within the degrade and falls back 1 ns after the usual end
    assert verdicts("late_fall", "output_edge") == [True, False]
    assert decide(verdicts("late_fall", "output_edge"), verdicts("missed", "output_edge")) == [
        "the passing end fails in the longer window"]


def test_output_rising_after_the_usual_end_flips_the_no_edge_rule():
    # a removal run at the passing end stores nothing until after the usual end; Q captured
    # at once is the failing end
    assert verdicts("late_rise", "no_edge", level=0) == [True, False]
    assert verdicts("quiet", "no_edge", level=0) == [False, False]
    assert decide(verdicts("late_rise", "no_edge", level=0), verdicts("quiet", "no_edge", level=0)) == [
        "the passing end fails in the longer window"]


def test_output_settling_after_the_usual_end_flips_the_failing_end():
    assert verdicts("slow_settle", "output_edge") == [False, True]
    assert decide(verdicts("quiet", "output_edge"), verdicts("slow_settle", "output_edge")) == [
        "the failing end passes in the longer window"]


# limits: Q crosses 50% 175 ps after CLK in slow_settle; it leaves the upper rail band at
# 4.01 ns in late_fall and at 13.01 ns in tail_fall; it enters the lower rail band at 3.51 ns
# in late_rise

@pytest.mark.parametrize("miss, flipped", [(-1 * PS, False), (1 * PS, True)])
def test_output_falling_back_at_the_end_of_the_tail(miss, flipped):
    end = 13.01 * NS - TAIL + miss
    found = decide(verdicts("tail_fall", "output_edge", end=end), verdicts("missed", "output_edge", end=end))
    assert found == (["the passing end fails in the longer window"] if flipped else [])


@pytest.mark.parametrize("name, rule, level, crossing", [
    ("late_fall", "output_edge", 1, 4.01 * NS),
    ("late_rise", "no_edge", 0, 3.51 * NS),
])
def test_late_event_at_the_usual_end(name, rule, level, crossing):
    other = "missed" if rule == "output_edge" else "quiet"
    before = crossing - 1 * PS
    assert decide(verdicts(name, rule, level, end=before), verdicts(other, rule, level, end=before)) == [
        "the passing end fails in the longer window"]
    after = crossing + 1 * PS
    with pytest.raises(WindowError, match="passing end fails in the usual window"):
        decide(verdicts(name, rule, level, end=after), verdicts(other, rule, level, end=after))


@pytest.mark.parametrize("limit, flipped", [(174 * PS, False), (176 * PS, True)])
def test_settling_output_at_the_degrade(limit, flipped):
    # a capture slower than the degrade limit fails in both windows
    reference = limit / 1.1
    found = decide(verdicts("quiet", "output_edge", reference=reference),
                   verdicts("slow_settle", "output_edge", reference=reference))
    assert found == (["the failing end passes in the longer window"] if flipped else [])


def test_missing_output_column():
    vectors = load("late_fall")
    del vectors["v(q)"]
    with pytest.raises(MeasureError, match="v\\(q\\)"):
        [evaluate(probe, vectors) for probe in expect("output_edge").probes(LEVELS)]


# the decision over stored levels

@pytest.mark.parametrize("longer", [[True, False], [False, True], [False, False]])
def test_passing_end_failing_at_any_level_flips(longer):
    assert flips([True, True], [True, False], longer, [True, False]) == [
        "the passing end fails in the longer window"]


@pytest.mark.parametrize("longer, flipped", [
    ([True, False], False), ([False, True], False), ([True, True], True)])
def test_failing_end_flips_only_when_every_level_passes(longer, flipped):
    found = flips([True, True], [False, True], [True, True], longer)
    assert found == (["the failing end passes in the longer window"] if flipped else [])


def test_both_ends_flip():
    assert flips([True], [False], [False], [True]) == ["the passing end fails in the longer window",
                                                       "the failing end passes in the longer window"]


def test_floor_has_no_failing_end():
    assert flips([True, True], None, [True, True], None) == []
    assert flips([True, True], None, [True, False], None) == ["the passing end fails in the longer window"]


@pytest.mark.parametrize("usual_passing, usual_failing, message", [
    ([True, False], [False, False], "passing end fails in the usual window"),
    ([True], [True], "failing end passes in the usual window"),
    ([True, True], [True, True], "failing end passes in the usual window"),
])
def test_usual_window_that_is_no_bracket(usual_passing, usual_failing, message):
    with pytest.raises(WindowError, match=message):
        flips(usual_passing, usual_failing, usual_passing, usual_failing)


@pytest.mark.parametrize("arguments", [
    ([True], [False], [None], [False]),
    ([True], [False], [True], None),
    ([True], None, [True], [False]),
    ([], [], [], []),
    ([True, True], [False], [True, True], [False]),
])
def test_missing_verdicts(arguments):
    with pytest.raises(WindowError):
        flips(*arguments)


# released tables

def test_committed_releases_read():
    for flavour in ("plain", "extracted"):
        results = read_results(CORNER, ["dfxtp_4", "dfrtp_1"], flavour)
        tables = {key: found.tables for key, found in results.items()}
        assert [(t.pin, t.timing_type, t.edge) for t in tables["dfxtp_4"]] == [
            ("D", "setup_rising", "rise"), ("D", "setup_rising", "fall"), ("D", "hold_rising", "rise"),
            ("D", "hold_rising", "fall"), ("CLK", "min_pulse_width", "rise"),
            ("CLK", "min_pulse_width", "fall")]
        assert [(t.pin, t.timing_type) for t in tables["dfrtp_1"][6:]] == [
            ("RESET_B", "recovery_rising"), ("RESET_B", "removal_rising"), ("RESET_B", "min_pulse_width")]
        assert sum(len(corners(t)) for t in tables["dfxtp_4"]) == 20
        assert sum(len(corners(t)) for t in tables["dfrtp_1"]) == 30
        for released in results.values():
            assert " run: fresh %s %s, " % (flavour, CORNER) in released.run


def test_corners_of_two_axes():
    table = Table("dfxtp_4", 0, "D", "CLK", "setup_rising", "rise", [0.01, 0.5, 1.5], [0.02, 0.3, 1.0, 1.4],
                         [[1, 2, 3, 4], [5, 6, 7, 8], [9, 10, 11, 12]])
    assert corners(table) == [(0.01, 0.02, 1), (0.01, 1.4, 4), (1.5, 0.02, 9), (1.5, 1.4, 12)]


def test_ends_of_a_pulse_take_the_related_slew():
    table = Table("dfxtp_4", 2, "CLK", "CLK", "min_pulse_width", "rise", [0.01, 0.5, 1.5], None,
                         [[1], [2], [3]])
    assert corners(table) == [(0.01, 0.01, 1), (1.5, 1.5, 3)]


def write(tmp_path, text, name=NAME):
    path = tmp_path / ("%s.lib" % name)
    path.write_text(text)
    return path


def test_released_file_of_the_other_flavour(tmp_path):
    with pytest.raises(ReleaseError, match="not made from extracted netlists"):
        read_released(write(tmp_path, RELEASED.read_text()), "dfxtp_4", "extracted")


def test_released_file_without_its_run_line(tmp_path):
    text = RELEASED.read_text().split("\n", 1)[1]
    with pytest.raises(ReleaseError, match="names the run"):
        read_released(write(tmp_path, text), "dfxtp_4", "plain")


def test_missing_released_table(tmp_path):
    # the CLK pulse table of the falling edge taken out
    text = re.sub(r"fall_constraint \(\"constraint_\w+\"\) \{.*?\}\n", "", RELEASED.read_text(), count=1,
                  flags=re.DOTALL)
    assert text != RELEASED.read_text()
    with pytest.raises(ReleaseError, match="no fall_constraint table"):
        read_released(write(tmp_path, text), "dfxtp_4", "plain")


def test_released_pulse_table_with_a_second_index(tmp_path):
    text = re.sub(r"(fall_constraint \(\"constraint_\w+\"\) \{\s*index_1\([^)]*\);)",
                  r'\1 index_2("0.01, 1.5");', RELEASED.read_text(), count=1)
    with pytest.raises(ReleaseError, match="two indices"):
        read_released(write(tmp_path, text), "dfxtp_4", "plain")


def test_missing_released_file(tmp_path):
    with pytest.raises(ReleaseError, match="missing"):
        read_released(tmp_path / ("%s.lib" % NAME), "dfxtp_4", "plain")


def test_unknown_cell():
    with pytest.raises(ReleaseError):
        read_results(CORNER, ["nokit_1"], "plain")


# the report against a stand-in pool

class Pool:
    """Answers every point with a bracket 0.25 ps wide below its released entry, and with the
    answers given by job number."""

    def __init__(self, answers):
        self.kit = kit()
        self.corner = CORNER
        self.answers = answers
        self.jobs = []

    def map(self, function, jobs):
        assert function is window._ends
        found = []
        for number, (cell_key, index, edge, related, own, load, entry) in enumerate(jobs):
            self.jobs.append((cell_key, index, edge, related, own, load, entry))
            levels = (1, 0) if index == 2 else (1,)
            usual = (tuple(True for _ in levels), tuple(False for _ in levels))
            ends = Ends(entry, entry - 0.25 * PS, 1, levels, (usual, usual), usual)
            found.append(self.answers.get(number, (ends, None)))
        return found


def test_report_names_every_flip_and_failed_point():
    results = read_results(CORNER, ["dfxtp_4"], "plain")
    floor = Ends(2.5 * NS, None, 1, (1, 0), (((True, True),), ((True, False),)), ((True, True), None))
    late = Ends(34.5 * PS, 34.25 * PS, 1, (1,), (((True,), (False,)), ((False,), (False,))), ((True,), (False,)))
    answers = {0: (late, None), 3: (None, "no passing offset up to 40 ps"), 17: (floor, None)}
    pool = Pool(answers)
    lines, flipped, failed = run(pool, results, ["dfxtp_4"])

    assert (flipped, failed) == (2, 1)
    assert lines[0].startswith(NAME + " at the constraint load ")
    rows = lines[1:21]
    assert [row[:4] for row in rows].count("ok  ") == 17
    assert rows[0].startswith("FLIP dfxtp_4 D setup_rising rise, CLK 0.0100 ns, D 0.0100 ns:")
    assert rows[0].endswith("usual pass/fail, longer fail/fail; low phase +1 ns: +1.5 ps pass, -1.5 ps fail")
    assert rows[3] == ("FAIL dfxtp_4 D setup_rising rise, CLK 1.5000 ns, D 1.5000 ns: no boundary: "
                       "no passing offset up to 40 ps")
    assert rows[17].startswith("FLIP dfxtp_4 CLK min_pulse_width rise, CLK 1.5000 ns: ")
    assert "no failing end" in rows[17] and rows[17].endswith(
        "usual pass/-, longer fail/-; low phase +1 ns: +1.5 ps pass, -1.5 ps not run (below the input ramp's floor)")
    assert lines[21:23] == [
        "flip: dfxtp_4 D setup_rising rise, CLK 0.0100 ns, D 0.0100 ns: the passing end fails in the "
        "longer window (stored 1 fail)",
        "flip: dfxtp_4 CLK min_pulse_width rise, CLK 1.5000 ns: the passing end fails in the longer "
        "window (stored 1 pass, stored 0 fail)"]
    assert lines[-1] == "20 points: 17 with no flip and no low-phase miss, 2 with a flip, 0 with a low-phase miss, 1 not measured"

    load = constraint_load(kit(), CORNER, cell("dfxtp_4"))
    assert {job[5] for job in pool.jobs} == {load}
    first = results["dfxtp_4"].tables[0]
    assert pool.jobs[0][3:5] == (first.index_1[0], first.index_2[0])
    assert pool.jobs[0][6] == pytest.approx(first.values[0][0])


def test_report_with_no_flip():
    results = read_results(CORNER, ["dfxtp_4"], "plain")
    lines, flipped, failed = run(Pool({}), results, ["dfxtp_4"])
    assert (flipped, failed) == (0, 0)
    assert lines[-1] == "20 points: 20 with no flip and no low-phase miss, 0 with a flip, 0 with a low-phase miss, 0 not measured"


def test_usual_window_without_a_bracket_fails_the_point():
    results = read_results(CORNER, ["dfxtp_4"], "plain")
    broken = Ends(34.5 * PS, 34.25 * PS, 1, (1,), (((True,), (True,)), ((True,), (True,))), ((True,), (False,)))
    lines, flipped, failed = run(Pool({5: (broken, None)}), results, ["dfxtp_4"])
    assert (flipped, failed) == (0, 1)
    assert lines[6].startswith("FAIL ") and lines[6].endswith("the failing end passes in the usual window")


# the low-phase verdicts at a released entry

ENTRY = 100 * PS


def at(boundary):
    """A level that passes at and above its boundary."""
    return lambda offset: offset >= boundary - 1e-18


def test_low_phase_and_verdict():
    assert (LOW_PHASE, VERDICT) == (1 * NS, 1.5 * PS)


@pytest.mark.parametrize("boundary, missed", [
    (ENTRY + 1.4 * PS, []),
    (ENTRY + 1.6 * PS, ["the run 1.5 ps to the relaxed side fails with the low phase 1 ns longer"]),
    (ENTRY - 1.4 * PS, []),
    (ENTRY - 1.6 * PS, ["the run 1.5 ps to the tight side passes with the low phase 1 ns longer"]),
])
def test_boundary_just_inside_and_just_outside_the_verdicts(boundary, missed):
    assert phase_misses(*phase_verdicts([at(boundary)], ENTRY)) == missed


@pytest.mark.parametrize("order", [0, 1])
def test_verdicts_over_levels_in_both_orders(order):
    # the tight run must fail at one level and the relaxed run pass at every level
    levels = [at(ENTRY - 5 * PS), at(ENTRY + 1 * PS)]
    levels = levels[::-1] if order else levels
    assert phase_misses(*phase_verdicts(levels, ENTRY)) == []
    levels = [at(ENTRY - 5 * PS), at(ENTRY + 2 * PS)]
    levels = levels[::-1] if order else levels
    assert phase_misses(*phase_verdicts(levels, ENTRY)) == [
        "the run 1.5 ps to the relaxed side fails with the low phase 1 ns longer"]
    levels = [at(ENTRY - 5 * PS), at(ENTRY - 2 * PS)]
    levels = levels[::-1] if order else levels
    assert phase_misses(*phase_verdicts(levels, ENTRY)) == [
        "the run 1.5 ps to the tight side passes with the low phase 1 ns longer"]


@pytest.mark.parametrize("floor, tight", [(ENTRY - 1.5 * PS, None), (ENTRY - 1.6 * PS, (False,))])
def test_tight_run_below_a_pulse_floor_is_not_made(floor, tight):
    def never_below(offset):
        assert offset > floor
        return offset >= ENTRY

    assert phase_verdicts([never_below], ENTRY, floor) == ((True,), tight)
    assert phase_misses((True,), None) == []


@pytest.mark.parametrize("relaxed, tight", [((), (False,)), ((True, None), (False, False)), ((True,), (None,)),
                                            ((True, True), (False,))])
def test_missing_low_phase_verdicts(relaxed, tight):
    with pytest.raises(WindowError, match="low phase longer"):
        phase_misses(relaxed, tight)


def test_report_names_a_low_phase_miss():
    results = read_results(CORNER, ["dfxtp_4"], "plain")
    missed = Ends(34.5 * PS, 34.25 * PS, 1, (1,), (((True,), (False,)), ((True,), (False,))), ((False,), (False,)))
    lines, troubled, failed = run(Pool({2: (missed, None)}), results, ["dfxtp_4"])
    assert (troubled, failed) == (1, 0)
    assert lines[3].startswith("MISS dfxtp_4 D setup_rising rise, CLK 1.5000 ns, D 0.0100 ns:")
    assert lines[3].endswith("low phase +1 ns: +1.5 ps fail, -1.5 ps fail")
    assert lines[-2].startswith("miss: dfxtp_4 D setup_rising rise, CLK 1.5000 ns, D 0.0100 ns: released ")
    assert lines[-2].endswith("the run 1.5 ps to the relaxed side fails with the low phase 1 ns longer")
    assert lines[-1] == ("20 points: 19 with no flip and no low-phase miss, 0 with a flip, 1 with a "
                         "low-phase miss, 0 not measured")


def test_window_check_of_a_folder_missing_a_table(tmp_path):
    text = re.sub(r"fall_constraint \(\"constraint_\w+\"\) \{.*?\}\n", "", RELEASED.read_text(), count=1,
                  flags=re.DOTALL)
    write(tmp_path, text)
    with pytest.raises(ReleaseError, match="no fall_constraint table"):
        window.main(["--flavour", "plain", "--lib", str(tmp_path), "dfxtp_4"])
    with pytest.raises(ReleaseError, match="missing"):
        window.main(["--flavour", "plain", "--lib", str(tmp_path), "dfrtp_1"])


# the committed reports judge the released files of every cell

@pytest.mark.parametrize("flavour", ["plain", "extracted"])
def test_committed_report_judges_the_release(flavour):
    from fidal import corner_tag, released_lib
    from fidal.report.released import RUN_LINE

    report = (ROOT / "reports" / ("window_%s.txt" % corner_tag(flavour, CORNER))).read_text().splitlines()
    judged = dict(line[len("tables of "):].split(": ", 1) for line in report if line.startswith("tables of "))
    folder = released_lib(flavour, CORNER)
    released = sorted(folder.glob("*.lib"))
    assert released
    assert sorted(judged) == [str(path.relative_to(ROOT)) for path in released]
    for path in released:
        run_line = RUN_LINE.fullmatch(path.read_text().split("\n", 1)[0]).group(1)
        assert judged[str(path.relative_to(ROOT))] == run_line
    assert report[-1].endswith(" 0 with a flip, 0 with a low-phase miss, 0 not measured")
