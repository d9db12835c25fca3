import numpy as np
import pytest

from fidal.measure.constraint import Boundary, Scenario
from fidal.spice.sim import PointError, Simulator, sim_options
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


# settled cell: every input edge before the capture starts once the master, opened by the
# clock's last fall, has settled

SLOWEST = 1.5 * NS
SIDE_CELLS = ("edfxtp_1", "sdfxtp_2")


@pytest.fixture(scope="module")
def side_sims():
    from fidal.netlists import Netlists
    from kit_once import plain_root

    netlists_here = Netlists("plain", plain_root(SIDE_CELLS))
    return {cell: Simulator(kit(), CORNER, sim_options(), cell, netlists=netlists_here) for cell in SIDE_CELLS}


def edges(points):
    """(start, end, new level) of every ramp of a PWL source."""
    found, k = [], 1
    while k < len(points):
        if points[k][1] == points[k - 1][1]:
            k += 1
            continue
        start = points[k - 1][0]
        while k + 1 < len(points) and (points[k + 1][1] - points[k][1]) * (points[k][1] - points[k - 1][1]) > 0:
            k += 1
        found.append((start, points[k][0], round(points[k][1] / VDD)))
        k += 1
    return found


def check_settled(scenario, offset):
    from fidal.measure.stimulus import settle_time

    run, expect = scenario.build(offset)
    clock = scenario.check.related
    capture_start = expect.event - scenario.related_ramp / 2
    falls = [edge for edge in edges(run.sources[clock]) if edge[2] == 0 and edge[1] <= capture_start]
    assert falls, "no clock fall opens the master before the capture"
    opened_start, opened, _ = falls[-1]
    settle = settle_time(scenario.circuit, "Q", scenario.load, opened - opened_start)
    earliest = opened + settle + 0.3 * NS
    moved = 0
    for pin, points in run.sources.items():
        if pin == clock:
            continue
        for start, _, _ in edges(points):
            if start < expect.event:
                moved += 1
                assert start >= earliest - 1e-15, "%s moves at %.4g s, before %.4g s" % (pin, start, earliest)
    return run, expect, moved


def reach(scenario):
    return scenario.low, scenario.high


@pytest.mark.parametrize("related", [0.01 * NS, SLOWEST])
@pytest.mark.parametrize("index, edge", [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")])
def test_setup_and_hold_start_from_a_settled_cell(sims, related, index, edge):
    scenario = Scenario(sims["dfxtp_4"], "dfxtp_4", index, edge, related, SLOWEST, 0.5e-15, 0)
    for offset in reach(scenario):
        run, expect, moved_before = check_settled(scenario, offset)
        # at the relaxed end of a setup and at every hold offset, D moves before the capture
        assert moved_before or (index == 0 and offset < 0)
        # the offset is never bound by the rule: a setup's D edge leads the capture by it, and
        # a hold's D leaves it after the capture
        capture = crossings(run.sources["CLK"], "rise")[-1]
        moved = crossings(run.sources["D"], edge)[-1]
        assert (capture - moved if index == 0 else moved - capture) == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_below_the_overlap_keeps_the_two_edges_apart(sims, edge):
    from fidal.measure.constraint import HOLD_GAP

    scenario = Scenario(sims["dfxtp_4"], "dfxtp_4", 1, edge, 0.01 * NS, SLOWEST, 0.5e-15, 0)
    usual = scenario.build(0.0)[1].event
    assert scenario.low < scenario.overlap - 1 * NS
    # at and above the overlap the capture is where it always was
    assert scenario.build(scenario.overlap)[1].event == usual
    for offset in (scenario.overlap - 1 * PS, scenario.overlap - 400 * PS, scenario.low):
        run, expect = scenario.build(offset)
        (_, first_end, _), (second_start, _, _) = edges(run.sources["D"])[-2:]
        assert second_start - first_end == pytest.approx(HOLD_GAP, abs=1e-15)
        assert crossings(run.sources["D"], edge)[-1] - expect.event == pytest.approx(offset, abs=1e-15)
        assert expect.event > usual


@pytest.mark.parametrize("related", [0.01 * NS, SLOWEST])
@pytest.mark.parametrize("index, sign", [(3, 1), (4, -1)])
@pytest.mark.parametrize("history", [1, 0])
def test_recovery_and_removal_start_from_a_settled_cell(sims, related, index, sign, history):
    scenario = Scenario(sims["dfrtp_1"], "dfrtp_1", index, "rise", related, SLOWEST, 0.5e-15, history)
    for offset in reach(scenario):
        run, expect, _ = check_settled(scenario, offset)
        clock = crossings(run.sources["CLK"], "rise")
        release = crossings(run.sources["RESET_B"], "rise")[-1]
        assert len(clock) == 2
        assert clock[-1] - release == pytest.approx(sign * offset, abs=1e-15)
        assert release > clock[0]
        assert run.sources["D"] == [(0.0, VDD)]
        if history:
            # a first clock pulse under the held clear
            assert run.sources["RESET_B"][0][1] == 0.0
        else:
            # a first pulse stores D, and the clear falls once the master has opened and settled
            falls = crossings(run.sources["RESET_B"], "fall")
            assert run.sources["RESET_B"][0][1] == VDD and len(falls) == 1
            assert crossings(run.sources["CLK"], "fall")[0] < falls[0] < release


def test_recovery_and_removal_meet_both_histories(sims):
    from fidal.measure.constraint import level_boundaries

    for index in (3, 4):
        boundaries = level_boundaries(sims["dfrtp_1"], "dfrtp_1", index, "rise", 0.05 * NS, 0.05 * NS, 0.5e-15)
        assert [b.scenario.stored for b in boundaries] == [1, 0]
        assert [b.scenario.where() for b in boundaries] == ["first pulse under the clear", "clear after a stored 1"]


@pytest.mark.parametrize("cell, pin", [("edfxtp_1", "DE"), ("edfxtp_1", "D"), ("sdfxtp_2", "SCE"),
                                       ("sdfxtp_2", "SCD")])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_side_inputs_move_once_the_cell_has_settled(side_sims, cell, pin, kind, edge):
    from fidal.cells import cell as describe, constraint_states

    description = describe(cell)
    index = next(k for k, check in enumerate(description.constraints) if check.pin == pin and check.kind == kind)
    states = constraint_states(description, description.constraints[index], edge)
    for stored in range(len(states)):
        scenario = Scenario(side_sims[cell], cell, index, edge, 0.01 * NS, SLOWEST, 0.5e-15, stored)
        for offset in reach(scenario):
            _, _, moved = check_settled(scenario, offset)
            assert moved or (kind == "setup" and offset < 0)
            # side inputs that the first pulse needed elsewhere move back before the capture
            sides = [p for p in scenario.event if p != pin and scenario.prepared[p] != scenario.event[p]]
            for side in sides:
                assert len(edges(scenario.build(offset)[0].sources[side])) == 1


@pytest.mark.parametrize("index, edge, stored", [(0, "rise", 0), (1, "fall", 0), (2, "rise", 1), (2, "fall", 0)])
def test_low_phase_lengthens_the_phase_before_the_event(sims, index, edge, stored):
    usual = Scenario(sims["dfxtp_4"], "dfxtp_4", index, edge, 0.05 * NS, 0.3 * NS, 0.5e-15, stored)
    longer = Scenario(sims["dfxtp_4"], "dfxtp_4", index, edge, 0.05 * NS, 0.3 * NS, 0.5e-15, stored,
                      low_phase=1 * NS)
    offset = 200 * PS
    (run, expect), (later, expected) = usual.build(offset), longer.build(offset)
    assert expected.event - expect.event == pytest.approx(1 * NS, abs=1e-15)
    # the first pulse stays where it was, and every edge after it moves with the event
    for pin in run.sources:
        before = crossings(run.sources[pin], "rise") + crossings(run.sources[pin], "fall")
        after = crossings(later.sources[pin], "rise") + crossings(later.sources[pin], "fall")
        moved = sorted(b - a for a, b in zip(sorted(before), sorted(after)))
        assert all(m == pytest.approx(0, abs=1e-15) or m == pytest.approx(1 * NS, abs=1e-15) for m in moved)


@pytest.mark.parametrize("stored", [0, 3])
def test_low_phase_delays_a_clear_pulse(sims, stored):
    usual = Scenario(sims["dfrtp_1"], "dfrtp_1", 5, "fall", 0.05 * NS, 0.05 * NS, 0.5e-15, stored)
    longer = Scenario(sims["dfrtp_1"], "dfrtp_1", 5, "fall", 0.05 * NS, 0.05 * NS, 0.5e-15, stored,
                      low_phase=1 * NS)
    assert longer.build(600 * PS)[1].event - usual.build(600 * PS)[1].event == pytest.approx(1 * NS)


@pytest.mark.parametrize("verdict, message", [(True, "tight end .* passes"), (False, "no passing offset up to")])
def test_bracket_that_does_not_hold_names_pin_and_state(sims, verdict, message):
    boundary = Boundary(sims["dfxtp_4"], "dfxtp_4", 1, "fall", 0.01 * NS, 1.5 * NS, 0.5e-15, 0)
    boundary.passes = lambda offset: verdict
    with pytest.raises(PointError, match=r"sky130_fd_sc_hd__dfxtp_4 hold_rising D fall slews 0.01/1.5 ns "
                                         r"stored 0: %s" % message):
        boundary.ends()


# the latch and the clock gate close on GATE_N and CLK rising

LATCHES = ("dlxtn_1", "dlclkp_1")
CLOCKS = {"dlxtn_1": "GATE_N", "dlclkp_1": "CLK"}
DATA = {"dlxtn_1": "D", "dlclkp_1": "GATE"}


@pytest.fixture(scope="module")
def latch_sims():
    from fidal.netlists import Netlists
    from kit_once import plain_root

    netlists_here = Netlists("plain", plain_root(LATCHES))
    return {cell: Simulator(kit(), CORNER, sim_options(), cell, netlists=netlists_here) for cell in LATCHES}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [-40 * PS, 75 * PS])
def test_latch_setup_is_judged_from_the_data_edge(latch_sims, edge, offset):
    scenario = Scenario(latch_sims["dlxtn_1"], "dlxtn_1", 0, edge, 0.05 * NS, 0.3 * NS, 0.5e-15, 0)
    run, expect = scenario.build(offset)
    capture = crossings(run.sources["GATE_N"], "rise")[-1]
    moved = crossings(run.sources["D"], edge)[-1]
    assert capture - moved == pytest.approx(offset, abs=1e-15)
    assert scenario.rule == "transparent_path"
    assert (expect.rule, expect.event_node, expect.event_edge) == ("output_edge", "v(d)", edge)
    assert expect.event == pytest.approx(moved, abs=1e-15)
    assert expect.ramp == scenario.pin_ramp
    assert expect.level == (1 if edge == "rise" else 0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_hold_keeps_the_level_that_d_held(latch_sims, edge):
    scenario = Scenario(latch_sims["dlxtn_1"], "dlxtn_1", 1, edge, 0.05 * NS, 0.3 * NS, 0.5e-15, 0)
    run, expect = scenario.build(-20 * PS)
    capture = crossings(run.sources["GATE_N"], "rise")[-1]
    leaving = crossings(run.sources["D"], edge)[-1]
    assert leaving - capture == pytest.approx(-20 * PS, abs=1e-15)
    # held from D's leaving edge, before which the open latch has followed D
    assert (expect.rule, expect.event_node, expect.event_edge) == ("no_edge", "v(d)", edge)
    assert expect.event == pytest.approx(leaving, abs=1e-15)
    assert expect.level == (0 if edge == "rise" else 1)


# GATE rising at setup and falling at hold make GCLK pulse, their opposites keep it low
@pytest.mark.parametrize("index, edge, rule, level", [
    (0, "rise", "output_edge", 1), (0, "fall", "no_edge", 0), (1, "rise", "no_edge", 0), (1, "fall", "output_edge", 1)])
def test_clock_gate_rules_follow_the_captured_level(latch_sims, index, edge, rule, level):
    scenario = Scenario(latch_sims["dlclkp_1"], "dlclkp_1", index, edge, 0.05 * NS, 0.3 * NS, 0.5e-15, 0)
    _, expect = scenario.build(30 * PS)
    assert (expect.rule, expect.level, expect.node, expect.event_node) == (rule, level, "v(gclk)", "v(clk)")


@pytest.mark.parametrize("cell, stored, rule, event_edge", [
    ("dlxtn_1", 1, "output_edge", "fall"), ("dlxtn_1", 0, "output_edge", "fall"),
    ("dlclkp_1", 1, "output_edge", "rise"), ("dlclkp_1", 0, "output_edge", "fall")])
def test_open_pulse_is_the_offset_wide(latch_sims, cell, stored, rule, event_edge):
    scenario = Scenario(latch_sims[cell], cell, 2, "fall", 0.05 * NS, 0.05 * NS, 0.5e-15, stored)
    run, expect = scenario.build(300 * PS)
    clock = run.sources[CLOCKS[cell]]
    opened, closed = crossings(clock, "fall")[-1], crossings(clock, "rise")[-1]
    assert closed - opened == pytest.approx(300 * PS, abs=1e-15)
    # the data pin moves once, to the level the pulse must pass, while the cell is closed
    (start, end, level), = edges(run.sources[DATA[cell]])
    assert level == stored and crossings(clock, "rise")[0] < start and end < opened - scenario.related_ramp / 2
    assert (expect.rule, expect.event_edge, expect.level) == (rule, event_edge, stored)
    assert expect.event == pytest.approx(opened if event_edge == "fall" else closed, abs=1e-15)


@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("index, edge", [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")])
def test_latch_and_clock_gate_start_from_a_settled_cell(latch_sims, cell, index, edge):
    from fidal.measure.stimulus import settle_time

    scenario = Scenario(latch_sims[cell], cell, index, edge, 0.01 * NS, SLOWEST, 0.5e-15, 0)
    for offset in reach(scenario):
        run, _ = scenario.build(offset)
        clock = run.sources[CLOCKS[cell]]
        capture = crossings(clock, "rise")[-1]
        # the edge that opens the latch before the capture, and its settle time
        opened_start, opened, _ = [e for e in edges(clock) if e[2] == 0 and e[1] < capture][-1]
        earliest = opened + settle_time(scenario.circuit, scenario.output, scenario.load,
                                        opened - opened_start) + 0.3 * NS
        starts = [start for start, _, _ in edges(run.sources[DATA[cell]]) if start < capture]
        assert starts or (index == 0 and offset < 0)
        assert all(start >= earliest - 1e-15 for start in starts)


@pytest.mark.parametrize("offset", [-30 * PS, 60 * PS])
def test_clock_gate_hold_holds_gclk_high_to_the_end(latch_sims, offset):
    # a GATE that leaves too early cuts GCLK short, which the held rail band then fails
    scenario = Scenario(latch_sims["dlclkp_1"], "dlclkp_1", 1, "fall", 0.05 * NS, 0.3 * NS, 0.5e-15, 0)
    run, expect = scenario.build(offset)
    assert (expect.rule, expect.level) == ("output_edge", 1)
    assert expect.end > edges(run.sources["GATE"])[-1][1] + scenario.settle
    assert crossings(run.sources["CLK"], "fall")[-1] < expect.event
    held, = [probe for probe in expect.probes(scenario.levels) if probe[0] == "held"]
    assert held[-1] == expect.end


# open-phase histories of the clock gate's GATE setup rising

def test_clock_gate_setup_rise_meets_three_open_phase_histories(latch_sims):
    from fidal.measure.constraint import level_boundaries

    def levels(index, edge):
        return [b.scenario.stored for b in level_boundaries(latch_sims["dlclkp_1"], "dlclkp_1", index, edge,
                                                            0.05 * NS, 0.05 * NS, 0.5e-15)]

    assert levels(0, "rise") == [1, 2, 0]
    assert levels(0, "fall") == levels(1, "rise") == levels(1, "fall") == [0]
    assert Scenario(latch_sims["dlclkp_1"], "dlclkp_1", 0, "rise", 0.05 * NS, 0.05 * NS, 0.5e-15, 1).where() == \
        "stored 0, GATE high while CLK is low, then low"


@pytest.mark.parametrize("index, edge, stored", [(0, "rise", 3), (0, "fall", 1), (1, "rise", 1)])
def test_history_that_the_check_lacks_is_an_error(latch_sims, index, edge, stored):
    with pytest.raises(PointError, match="no open-phase history"):
        Scenario(latch_sims["dlclkp_1"], "dlclkp_1", index, edge, 0.05 * NS, 0.05 * NS, 0.5e-15, stored)


@pytest.mark.parametrize("offset", [-30 * PS, 150 * PS])
def test_gate_high_in_the_open_phase_then_low_until_its_setup_edge(latch_sims, offset):
    from fidal.measure.constraint import MARGIN
    from fidal.measure.stimulus import settle_time

    scenario = Scenario(latch_sims["dlclkp_1"], "dlclkp_1", 0, "rise", 0.01 * NS, SLOWEST, 0.5e-15, 1)
    run, expect = scenario.build(offset)
    clock, gate = run.sources["CLK"], run.sources["GATE"]
    opened_start, opened, _ = [e for e in edges(clock) if e[2] == 0][-1]
    (fall_start, fall_end, low), (rise_start, _, high) = edges(gate)
    assert gate[0][1] == VDD and (low, high) == (0, 1)
    # GATE falls once the latch has opened on it and settled, and stays low until the cell has settled again
    settle = settle_time(scenario.circuit, "GCLK", scenario.load, opened - opened_start)
    assert fall_start >= opened + settle + MARGIN - 1e-15
    assert rise_start - fall_end >= settle + MARGIN - 1e-15
    assert expect.event - crossings(gate, "rise")[-1] == pytest.approx(offset, abs=1e-15)
    assert (expect.rule, expect.level) == ("output_edge", 1)


@pytest.mark.parametrize("offset", [-30 * PS, 150 * PS])
def test_settled_history_has_no_clock_pulse_before_the_capture(latch_sims, offset):
    scenario = Scenario(latch_sims["dlclkp_1"], "dlclkp_1", 0, "rise", 0.01 * NS, SLOWEST, 0.5e-15, 2)
    run, expect = scenario.build(offset)
    (_, _, clock_level), = edges(run.sources["CLK"])
    (_, _, gate_level), = edges(run.sources["GATE"])
    assert run.sources["CLK"][0][1] == run.sources["GATE"][0][1] == 0.0 and clock_level == gate_level == 1
    assert crossings(run.sources["CLK"], "rise")[-1] == pytest.approx(expect.event, abs=1e-15)
    assert expect.event - crossings(run.sources["GATE"], "rise")[-1] == pytest.approx(offset, abs=1e-15)
