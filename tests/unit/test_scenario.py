import numpy as np
import pytest

from fidal.measure.constraint import Scenario
from fidal.spice.sim import Simulator, sim_options
from kit_once import CORNER, kit, netlists

NS, PS = 1e-9, 1e-12
VDD = 1.8


@pytest.fixture(scope="module")
def sims():
    # circuits only: no libngspice is started to build a stimulus
    return {cell: Simulator(kit(), CORNER, sim_options(), cell, netlists=netlists())
            for cell in ("dfxtp_4", "dfrtp_1")}


def crossings(points, edge):
    """50% crossings of a PWL source in the direction of edge."""
    times, volts = np.array(points).T
    found = []
    for k in range(len(times) - 1):
        low, high = volts[k] - VDD / 2, volts[k + 1] - VDD / 2
        if (edge == "rise" and low < 0 <= high) or (edge == "fall" and low > 0 >= high):
            found.append(times[k] + (times[k + 1] - times[k]) * -low / (high - low))
    return found


def build(sims, cell, index, edge, offset, stored=None):
    scenario = Scenario(sims[cell], cell, index, edge, 0.05 * NS, 0.3 * NS, 0.5e-15, stored)
    run, expect = scenario.build(offset)
    return run.sources, expect


@pytest.mark.parametrize("edge, data_edge", [("rise", "rise"), ("fall", "fall")])
@pytest.mark.parametrize("offset", [-40 * PS, 75 * PS])
def test_setup_data_edge_leads_the_clock_by_the_offset(sims, edge, data_edge, offset):
    sources, expect = build(sims, "dfxtp_4", 0, edge, offset, stored=0)
    capture = crossings(sources["CLK"], "rise")[-1]
    assert capture == pytest.approx(expect.event, abs=1e-15)
    assert capture - crossings(sources["D"], data_edge)[-1] == pytest.approx(offset, abs=1e-15)
    assert expect.level == (1 if edge == "rise" else 0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [-20 * PS, 60 * PS])
def test_hold_data_leaves_the_offset_after_the_clock(sims, edge, offset):
    sources, expect = build(sims, "dfxtp_4", 1, edge, offset, stored=0)
    capture = crossings(sources["CLK"], "rise")[-1]
    # a hold rise check has D falling to the stored 0 and rising again after the edge
    leaving = crossings(sources["D"], edge)[-1]
    assert leaving - capture == pytest.approx(offset, abs=1e-15)
    assert expect.level == (0 if edge == "rise" else 1)


@pytest.mark.parametrize("offset", [-30 * PS, 50 * PS])
def test_recovery_and_removal_release_the_clear_around_the_clock(sims, offset):
    recovery, recovered = build(sims, "dfrtp_1", 3, "rise", offset)
    removal, removed = build(sims, "dfrtp_1", 4, "rise", offset)
    for sources, sign in ((recovery, 1), (removal, -1)):
        capture = crossings(sources["CLK"], "rise")[-1]
        release = crossings(sources["RESET_B"], "rise")[-1]
        assert capture - release == pytest.approx(sign * offset, abs=1e-15)
    assert (recovered.rule, recovered.level) == ("output_edge", 1)
    assert (removed.rule, removed.level) == ("no_edge", 0)


@pytest.mark.parametrize("edge, first, second", [("rise", "rise", "fall"), ("fall", "fall", "rise")])
@pytest.mark.parametrize("stored", [0, 1])
def test_clock_pulse_is_the_offset_wide(sims, edge, first, second, stored):
    sources, expect = build(sims, "dfxtp_4", 2, edge, 200 * PS, stored)
    start = crossings(sources["CLK"], first)[-1]
    end = crossings(sources["CLK"], second)[-1]
    assert end - start == pytest.approx(200 * PS, abs=1e-15)
    assert expect.level == stored
    assert sources["D"][-1][1] == stored * VDD


@pytest.mark.parametrize("stored", [0, 1, 2, 3])
def test_clear_pulse_is_the_offset_wide_in_each_state(sims, stored):
    sources, expect = build(sims, "dfrtp_1", 5, "fall", 600 * PS, stored)
    start = crossings(sources["RESET_B"], "fall")[-1]
    end = crossings(sources["RESET_B"], "rise")[-1]
    assert end - start == pytest.approx(600 * PS, abs=1e-15)
    assert (sources["CLK"][-1][1], sources["D"][-1][1]) == (stored // 2 * VDD, stored % 2 * VDD)
    assert (expect.event_node, expect.level) == ("v(reset_b)", 0)


def test_every_input_is_driven(sims):
    sources, _ = build(sims, "dfrtp_1", 0, "rise", 50 * PS, stored=0)
    assert sorted(sources) == ["CLK", "D", "RESET_B"]


def test_tail_lengthens_the_run_and_its_window(sims):
    short = Scenario(sims["dfxtp_4"], "dfxtp_4", 0, "rise", 0.05 * NS, 0.3 * NS, 0.5e-15, 0)
    long = Scenario(sims["dfxtp_4"], "dfxtp_4", 0, "rise", 0.05 * NS, 0.3 * NS, 0.5e-15, 0, tail=4 * NS)
    (run, _), (longer, _) = short.build(50 * PS), long.build(50 * PS)
    assert longer.tstop - run.tstop == pytest.approx(4 * NS)
    assert longer.sources == run.sources
    assert longer.probes[-1][-1] - run.probes[-1][-1] == pytest.approx(4 * NS)
