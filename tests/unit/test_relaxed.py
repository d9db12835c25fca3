import pytest

from fidal import fresh
from fidal.cells import cell

NS = 1e-9
LOAD = 0.5e-15


class Pool:
    """Answers relaxed runs with a delay that grows with both slews, and every
    other job with the references it was given."""

    def __init__(self):
        self.relaxed = []

    def map(self, function, jobs, tally=None):
        if function is fresh._reference_task:
            self.relaxed += jobs
            return [{1: 300e-12 + 0.1 * job[3] + 1e-3 * job[4]} for job in jobs]
        return [job[-1] for job in jobs]


def index_of(cell_key, kind, pin):
    return next(k for k, check in enumerate(cell(cell_key).constraints) if check.kind == kind and check.pin == pin)


POINTS = [(0.01 * NS, 0.01 * NS, None), (0.01 * NS, 1.5 * NS, None), (0.5 * NS, 1.5 * NS, None)]


@pytest.mark.parametrize("cell_key, kind", [("dfxtp_4", "setup"), ("dfxtp_4", "hold"), ("dfrtp_1", "setup")])
def test_data_checks_share_one_relaxed_run_a_row(cell_key, kind):
    pool = Pool()
    table = fresh.ConstraintTable(pool, cell_key, index_of(cell_key, kind, "D"), "rise", [0.01 * NS, 1.5 * NS], LOAD, None)
    given = table.measure(POINTS) + table.decide(POINTS)

    # one relaxed run a related slew, at the first entry of the pin's index
    assert [(job[3], job[4]) for job in pool.relaxed] == [(0.01 * NS, 0.01 * NS), (0.5 * NS, 0.01 * NS)]
    assert given[0] == given[1] == given[3] == given[4]
    assert given[2] != given[0]


def test_recovery_makes_a_relaxed_run_at_every_point():
    pool = Pool()
    table = fresh.ConstraintTable(pool, "dfrtp_1", index_of("dfrtp_1", "recovery", "RESET_B"), "rise",
                                  [0.01 * NS, 1.5 * NS], LOAD, None)
    given = table.measure(POINTS)
    assert sorted((job[3], job[4]) for job in pool.relaxed) == [(x, y) for x, y, _ in POINTS]
    assert [reference[1] for reference in given] == [pytest.approx(300e-12 + 0.1 * x + 1e-3 * y) for x, y, _ in POINTS]

    # the verdicts of the same points reuse those runs
    table.decide(POINTS)
    assert len(pool.relaxed) == 3


def test_pulse_runs_at_its_own_slew():
    pool = Pool()
    table = fresh.ConstraintTable(pool, "dfxtp_4", index_of("dfxtp_4", "pulse", "CLK"), "rise", [1.0], LOAD, None)
    table.measure([(0.01 * NS, 1.0, None), (0.5 * NS, 1.0, None)])
    assert [(job[3], job[4]) for job in pool.relaxed] == [(0.01 * NS, 0.01 * NS), (0.5 * NS, 0.5 * NS)]


def test_removal_asks_for_one_reference_a_row():
    # the no-edge rule has no relaxed run, so nothing is gained point by point
    pool = Pool()
    table = fresh.ConstraintTable(pool, "dfrtp_1", index_of("dfrtp_1", "removal", "RESET_B"), "rise",
                                  [0.01 * NS, 1.5 * NS], LOAD, None)
    table.measure(POINTS)
    assert [(job[3], job[4]) for job in pool.relaxed] == [(0.01 * NS, 0.01 * NS), (0.5 * NS, 0.01 * NS)]
