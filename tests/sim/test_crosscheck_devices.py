import pytest

import tasks
from fidal.ageing.crosscheck import (BIASES, compare, delvto_fixture, drain_current, drain_currents,
                                     series_fixture, terminals)
from fidal.spice.pool import Pool

# 10 mV, not 20: the kit's hvt PMOS bin at w=0.42 l=0.15 has a negative ua, so its current
# under delvto and under the gate source part by 0.11% to 0.12% a millivolt at half drive,
# 2.2% and 2.5% at 20 mV
SHIFT = 0.01


@pytest.fixture(scope="module")
def pool(kit, tmp_path_factory):
    # a pool of its own, so that the six fixtures do not evict the shared pool's cells
    with Pool(kit, tasks.CORNER, 6, None, tmp_path_factory.mktemp("crosscheck")) as shared:
        yield shared


@pytest.fixture(scope="module")
def currents(pool):
    """Drain currents at every bias: fresh, and at the shift by each method."""
    jobs = []
    for polarity in ("n", "p"):
        jobs += [(delvto_fixture(polarity), 0.0), (series_fixture(polarity, 0.0), 0.0),
                 (delvto_fixture(polarity), SHIFT), (series_fixture(polarity, SHIFT), 0.0)]
    found = pool.map(drain_currents, jobs)
    names = ("fresh", "series at zero", "delvto", "series")
    return {polarity: dict(zip(names, found[4 * k:4 * k + 4])) for k, polarity in enumerate(("n", "p"))}


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_methods_agree_at_zero_shift(currents, polarity):
    for bias, a, b in zip(BIASES, currents[polarity]["fresh"], currents[polarity]["series at zero"]):
        assert a == pytest.approx(b, rel=1e-6, abs=0), bias.name


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_currents_flow_the_right_way(currents, polarity):
    sign = 1 if polarity == "n" else -1
    for bias, fresh in zip(BIASES, currents[polarity]["fresh"]):
        assert sign * fresh > 1e-7, bias.name


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("method", ["delvto", "series"])
def test_shift_lowers_the_drain_current(currents, polarity, method):
    for bias, fresh, aged in zip(BIASES, currents[polarity]["fresh"], currents[polarity][method]):
        assert abs(aged) < abs(fresh) * 0.995, bias.name
        assert aged * fresh > 0, bias.name


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_methods_agree_within_two_percent(currents, polarity):
    for bias, a, b in zip(BIASES, currents[polarity]["delvto"], currents[polarity]["series"]):
        assert a == pytest.approx(b, rel=0.02), bias.name


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_series_source_moves_the_gate(pool, polarity):
    # the gate source itself set lower on NMOS, higher on PMOS, with no delvto shift
    bias = BIASES[0]
    volts = terminals(polarity, bias, 1.8)
    moved = dict(volts, G=volts["G"] + (-SHIFT if polarity == "n" else SHIFT))
    direct, series = pool.map(drain_current, [(delvto_fixture(polarity), moved, 0.0),
                                              (series_fixture(polarity, SHIFT), volts, 0.0)])

    assert series == pytest.approx(direct, rel=1e-6, abs=0)


def test_compare_gives_eight_rows(pool, currents):
    rows = compare(pool, SHIFT)

    assert [(row.polarity, row.bias) for row in rows] == [(name, bias.name) for name in ("nmos", "pmos")
                                                          for bias in BIASES]
    for row in rows:
        polarity = row.polarity[0]
        k = [bias.name for bias in BIASES].index(row.bias)
        assert row.shift_mv == pytest.approx(10.0)
        assert (row.by_delvto, row.by_source) == (currents[polarity]["delvto"][k], currents[polarity]["series"][k])
        assert row.difference_pct == pytest.approx(100 * (row.by_delvto / row.by_source - 1), rel=1e-9)


@pytest.mark.xfail(strict=True, reason="at 20 mV the hvt PMOS at half drive parts by 2.19% (linear) and 2.47% "
                                       "(saturated), a listed miss (tests:ageing:delvto_cross_check)")
def test_methods_agree_within_two_percent_at_twenty_millivolts(pool):
    shift = 0.02
    by_delvto, by_source = pool.map(drain_currents, [(delvto_fixture("p"), shift), (series_fixture("p", shift), 0.0)])
    for bias, a, b in zip(BIASES, by_delvto, by_source):
        assert a == pytest.approx(b, rel=0.02, abs=0), bias.name
