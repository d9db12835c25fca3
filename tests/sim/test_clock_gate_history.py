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

# points that no index holds, at fast CLK slews, where GCLK's pull-down sets the boundary
ROWS = [(corner, kind, clock, gate)
        for corner, clock, gate in ((AGED, 0.0284e-9, 0.0468e-9), (AGED, 0.0131e-9, 0.625e-9),
                                    (CORNER, 0.0284e-9, 0.0468e-9))
        for kind in ("setup", "hold")]


def released(corner, kind):
    table = next(t for t in read_results(corner, ["dlclkp_1"], "extracted", (kind,))["dlclkp_1"].tables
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
    tables, found = {}, {}
    for corner, pool in pools.items():
        keys = [(row, history) for row in ROWS if row[0] == corner for history in gate_history.HISTORIES]
        for row, _ in keys:
            tables[row] = released(corner, row[1])(row[2], row[3])
        jobs = [("dlclkp_1", row[1], history, row[2], row[3], tables[row]) for row, history in keys]
        found.update(zip(keys, pool.map(gate_history.search, jobs)))
    return tables, found


@pytest.mark.parametrize("row", ROWS, ids=["%s-%s-%.4g-%.4g" % (row[0], row[1], row[2] * 1e9, row[3] * 1e9)
                                           for row in ROWS])
def test_gate_rise_holds_the_greatest_open_phase_history(bisections, row):
    tables, found = bisections
    direct = {history: found[(row, history)] for history in gate_history.HISTORIES}
    assert abs(tables[row] - max(direct.values())) <= BOUND, "table %.2f ps, direct %s" % (
        tables[row] * 1e12, ", ".join("%s %.2f ps" % (history, value * 1e12) for history, value in direct.items()))
