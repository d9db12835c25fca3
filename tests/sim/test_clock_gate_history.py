import pytest

import gate_history
from fidal.ageing.config import load
from fidal.ageing.netlist import AgedNetlists, write_aged
from fidal.ageing.procedure import age
from fidal.measure.grid import interpolate
from fidal.netlists import Netlists
from fidal.report.released import read_results
from fidal.spice.pool import Pool
from tasks import CORNER

AGED = "tt_025C_1v80_10y"
BOUND = 3e-12

# points that no index holds, at fast CLK slews, where GCLK's pull-down sets the setup
ROWS = [(corner, clock, gate, history)
        for corner, clock, gate in ((AGED, 0.0284e-9, 0.0468e-9), (AGED, 0.0131e-9, 0.625e-9),
                                    (CORNER, 0.0284e-9, 0.0468e-9))
        for history in gate_history.HISTORIES]


def released(corner):
    table = next(t for t in read_results(corner, ["dlclkp_1"], "extracted", ("setup",))["dlclkp_1"].tables
                 if t.edge == "rise")
    return lambda clock, gate: interpolate(table.index_1, table.index_2, table.values, clock, gate)


@pytest.fixture(scope="module")
def pools(kit, netlist_root, tmp_path_factory):
    extracted = Netlists("extracted", netlist_root)
    config = load()
    aged_root = tmp_path_factory.mktemp("aged")
    with Pool(kit, CORNER, 4, None, tmp_path_factory.mktemp("run-gate"), netlists=extracted) as fresh:
        trajectory = age(fresh, "dlclkp_1", config, log=lambda text: None)
        write_aged(kit, CORNER, "dlclkp_1", trajectory, config, extracted, aged_root)
        with Pool(kit, AGED, 4, None, tmp_path_factory.mktemp("run-gate-aged"),
                  netlists=AgedNetlists(AGED, aged_root)) as aged:
            yield {CORNER: fresh, AGED: aged}


@pytest.fixture(scope="module")
def bisections(pools):
    tables = {corner: released(corner) for corner in pools}
    found = {}
    for corner, pool in pools.items():
        rows = [row for row in ROWS if row[0] == corner]
        jobs = [("dlclkp_1", history, clock, gate, tables[corner](clock, gate)) for _, clock, gate, history in rows]
        found.update(zip(rows, pool.map(gate_history.bisection, jobs)))
    return tables, found


@pytest.mark.parametrize("row", ROWS, ids=["%s-%.4g-%.4g-%s" % (row[0], row[1] * 1e9, row[2] * 1e9, row[3])
                                           for row in ROWS])
def test_gate_setup_rise_holds_after_every_open_phase_history(bisections, row):
    tables, found = bisections
    corner, clock, gate, history = row
    table = tables[corner](clock, gate)
    assert abs(table - found[row]) <= BOUND, "table %.2f ps, direct %.2f ps" % (table * 1e12, found[row] * 1e12)
