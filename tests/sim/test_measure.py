import pytest

import tasks
from fidal.cells import cell
from fidal.measure.bisect import RESOLUTION
from fidal.measure.constraint import EDGE_RULES
from fidal.measure.rules import judge
from fidal.report import window
from fidal.report.released import read_results
from fidal.report.window import flips, phase_misses
from fidal.spice.pool import Pool
from fidal.spice.sim import Fixture, PointError

CASES = [
    ("dfxtp_4", 0, "rise"),
    ("dfxtp_4", 1, "fall"),
    ("dfrtp_1", 3, "rise"),
    ("dfrtp_1", 4, "rise"),
    ("dlxtn_1", 0, "rise"),
    ("dlxtn_1", 1, "fall"),
    ("dlclkp_1", 0, "fall"),
    ("dlclkp_1", 1, "fall"),
    ("dlxtn_1", 2, "fall"),
    ("dlclkp_1", 2, "fall"),
]


def test_late_data_is_a_failing_step(pool):
    assert pool.map(tasks.late_data, [("dfxtp_4",)]) == [False]


@pytest.fixture(scope="module")
def bisections(pool):
    return dict(zip(CASES, pool.map(tasks.bisection_ends, CASES)))


@pytest.mark.parametrize("case", CASES)
def test_bisection_lands_between_its_ends(bisections, case):
    value, at_value, short = bisections[case]
    assert at_value is True
    assert short is False


@pytest.fixture(scope="module")
def second_runs(pool, tmp_path_factory):
    # the decks run side by side
    found = pool.map(tasks.second_case, CASES)
    folders = [tmp_path_factory.mktemp("second") for _ in CASES]
    processes = [tasks.start_second(deck, [run for run, _ in runs], folder)
                 for (_, _, _, deck, runs), folder in zip(found, folders)]
    results = {}
    for case, (value, rule, vdd, deck, runs), process, folder in zip(CASES, found, processes, folders):
        results[case] = rule, vdd, runs, tasks.second_figures(process, runs, folder)
    return results


def verdicts(second_runs, case):
    rule, vdd, runs, figures = second_runs[case]
    reference = figures[0][2] - figures[0][0] if rule in EDGE_RULES else None
    return [judge(expect, values, vdd, reference) for (_, expect), values in zip(runs, figures)]


@pytest.mark.parametrize("case", CASES)
def test_second_simulation_passes_relaxed_and_fails_short(second_runs, case):
    relaxed, _, _, short = verdicts(second_runs, case)
    assert relaxed and not short


@pytest.mark.parametrize("case", CASES)
def test_second_simulation_passes_one_step_above_the_value(second_runs, case):
    assert verdicts(second_runs, case)[2]


@pytest.mark.parametrize("case", CASES)
def test_second_simulation_passes_at_the_value(second_runs, case):
    assert verdicts(second_runs, case)[1]


def test_aged_point_does_not_persist(pool, kit, netlists, tmp_path):
    (aged, fresh, transients), = pool.map(tasks.aged_then_fresh, [("dfxtp_4", 0.05)])
    with Pool(kit, tasks.CORNER, 1, None, tmp_path, netlists=netlists) as alone:
        (again, simulated, hits), = alone.map(tasks.fresh_alone, [("dfxtp_4",)])

    assert aged["cell_rise"] > fresh["cell_rise"] * 1.05
    assert fresh == again
    assert transients == 1 and simulated == 1 and hits == 0


CAPACITOR = Fixture("cap_fixture", """.subckt cap_fixture A VGND VNB VPB VPWR Y
c1 A VGND 2f
r1 Y VGND 1k
.ends
""", ("Y",))


def test_capacitance_of_a_fixture_capacitor(pool):
    (rise, fall), = pool.map(tasks.capacitance, [(CAPACITOR, "A")])

    # charge over swing: Q = C * VDD, so the capacitor's own value
    assert rise == pytest.approx(2e-15, rel=0.005)
    assert fall == pytest.approx(2e-15, rel=0.005)


def test_failing_load_names_the_point(pool):
    netlist = CAPACITOR.netlist.replace("cap_fixture", "bad_fixture").replace("c1 A VGND 2f", "c1 A VGND 2f\nm1 A")
    broken = Fixture("bad_fixture", netlist, ("Y",))
    with pytest.raises(PointError, match="bad_fixture A capacitance state .*circuit: .*Error on line"):
        pool.map(tasks.capacitance, [(broken, "A")])


@pytest.mark.parametrize("index, edge", [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")])
def test_relaxed_run_ignores_the_data_slew(pool, index, edge):
    # one relaxed run serves a whole row of a table, so its delay must not move with the
    # data slew, from the least to the greatest of the index
    fast, slow = pool.map(tasks.relaxed_at_data_slews, [("dfxtp_4", index, edge, 0.5e-9, (0.01e-9, 1.5e-9))])[0]
    assert abs(fast - slow) <= 0.05e-12, (fast, slow)


def test_recovery_relaxed_run_follows_the_clear_slew(pool):
    # so a recovery point cannot borrow the relaxed run of another RESET_B slew
    index = next(k for k, check in enumerate(cell("dfrtp_1").constraints) if check.kind == "recovery")
    fast, slow = pool.map(tasks.relaxed_at_data_slews, [("dfrtp_1", index, "rise", 1.5e-9, (0.01e-9, 1.5e-9))])[0]
    assert abs(fast - slow) >= 0.2e-12, (fast, slow)


def test_window_ends_of_a_clock_pulse(pool):
    # the released entry of the falling pulse at 10 ps seeds the search over both stored levels
    table = next(t for t in read_results(tasks.CORNER, ["dfxtp_4"], "plain")["dfxtp_4"].tables
                 if t.timing_type == "min_pulse_width" and t.edge == "fall")
    (found, problem), = pool.map(window._ends, [("dfxtp_4", table.index, "fall", tasks.FAST, tasks.FAST,
                                                 tasks.LOAD, table.values[0][0])])
    assert problem is None
    assert found.levels == (1, 0)
    assert found.failing < found.passing <= found.failing + RESOLUTION
    (usual_passing, usual_failing), (longer_passing, longer_failing) = found.verdicts
    assert flips(usual_passing, usual_failing, longer_passing, longer_failing) == []
    assert phase_misses(*found.phase) == []


@pytest.fixture(scope="module")
def extracted_pool(kit, netlist_root, tmp_path_factory):
    from fidal.netlists import Netlists

    with Pool(kit, tasks.CORNER, 1, None, tmp_path_factory.mktemp("run-extracted"),
              netlists=Netlists("extracted", netlist_root)) as shared:
        yield shared


def test_low_phase_verdicts_at_the_extracted_hold_fall_entry(extracted_pool):
    # the released hold_rising fall entry at 10 ps clock and 1.5 ns data slew, which bisected
    # 1.25 ps from its release on the stimulus before runs started from a settled cell
    table = next(t for t in read_results(tasks.CORNER, ["dfxtp_4"], "extracted")["dfxtp_4"].tables
                 if t.timing_type == "hold_rising" and t.edge == "fall")
    assert (table.index_1[0], table.index_2[-1]) == (pytest.approx(0.01e-9), pytest.approx(1.5e-9))
    (found, problem), = extracted_pool.map(window._ends, [("dfxtp_4", table.index, "fall", table.index_1[0],
                                                           table.index_2[-1], tasks.LOAD, table.values[0][-1])])
    assert problem is None
    relaxed, tight = found.phase
    assert relaxed == (True,) and tight == (False,)


def test_recovery_and_removal_keep_the_greater_history(pool):
    # the charge that the clear's first pulse leaves on the master's feedback nodes makes the
    # removal shorter and the recovery longer than a 1 stored before the clear does, so each
    # table keeps another history
    (recovery, recovery_entry), (removal, removal_entry) = pool.map(tasks.history_ends, [("dfrtp_1", 3),
                                                                                         ("dfrtp_1", 4)])
    assert recovery[1] > recovery[0] + 10e-12
    assert removal[0] > removal[1] + 10e-12
    assert recovery_entry == pytest.approx(recovery[1], abs=RESOLUTION)
    assert removal_entry == pytest.approx(removal[0], abs=RESOLUTION)
