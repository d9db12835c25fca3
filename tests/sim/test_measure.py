import multiprocessing

import pytest

from fidal.measure import capacitance
from fidal.measure.constraint import Scenario, constraint_point
from fidal.measure.delay import clock_to_output
from fidal.measure.rules import judge
from fidal.measure.waveform import evaluate
from fidal.spice.engine import SpiceError
from fidal.spice.sim import Circuit, PointError, Simulator, sim_options

from second_run import CORNER, standalone

FAST = 0.01e-9
LOAD = 0.5e-15


def _relaxed_delay(sim, scenario):
    run, expect = scenario.build(scenario.relaxed)
    values = sim.simulate(run)
    assert judge(expect, values, scenario.vdd)
    return values[2] - values[0]


def _passes(sim, scenario, offset, reference):
    run, expect = scenario.build(offset)
    return judge(expect, sim.simulate(run), scenario.vdd, reference)


def test_late_data_is_a_failing_step(sim):
    scenario = Scenario(sim, "dfxtp_4", 0, "rise", FAST, FAST, LOAD)
    reference = _relaxed_delay(sim, scenario)

    assert _passes(sim, scenario, -200e-12, reference) is False


@pytest.mark.parametrize("cell, index, edge", [
    ("dfxtp_4", 0, "rise"),
    ("dfxtp_4", 1, "fall"),
    ("dfrtp_1", 3, "rise"),
    ("dfrtp_1", 4, "rise"),
])
def test_bisection_lands_between_its_ends(sim, cell, index, edge):
    value = constraint_point(sim, cell, index, edge, FAST, FAST, LOAD)
    scenario = Scenario(sim, cell, index, edge, FAST, FAST, LOAD)
    reference = _relaxed_delay(sim, scenario) if scenario.check.rule == "output_edge" else None

    assert _passes(sim, scenario, value, reference)
    assert not _passes(sim, scenario, value - 0.3e-12, reference)


@pytest.mark.parametrize("cell, index, edge", [
    ("dfxtp_4", 0, "rise"),
    ("dfxtp_4", 1, "fall"),
    ("dfrtp_1", 3, "rise"),
    ("dfrtp_1", 4, "rise"),
])
def test_constraint_against_second_simulation(sim, tmp_path, cell, index, edge):
    value = constraint_point(sim, cell, index, edge, FAST, 0.5e-9, LOAD)
    scenario = Scenario(sim, cell, index, edge, FAST, 0.5e-9, LOAD)
    circuit = sim.circuit(cell)

    def second(offset, name):
        run, expect = scenario.build(offset)
        vectors = standalone(circuit, run, tmp_path / name)
        return [evaluate(probe, vectors) for probe in run.probes], expect

    relaxed, expect = second(scenario.relaxed, "relaxed")
    reference = relaxed[2] - relaxed[0] if scenario.check.rule == "output_edge" else None
    at_value, expect = second(value, "value")
    short, expect_short = second(value - 5e-12, "short")

    assert judge(expect, at_value, scenario.vdd, reference)
    assert not judge(expect_short, short, scenario.vdd, reference)


def _fresh_point_in_new_process(queue):
    from fidal.kit import Kit

    sim = Simulator(Kit(), CORNER, sim_options(), None, None)
    queue.put((clock_to_output(sim, "dfxtp_4", FAST, LOAD), sim.transients, sim.hits))


def test_aged_point_does_not_persist(sim):
    circuit = sim.circuit("dfxtp_4")
    shifts = {d.name: 0.05 if d.polarity == "n" else -0.05 for d in circuit.devices}
    before = sim.transients
    original = sim.simulate

    def aged(run):
        run.shifts = shifts
        return original(run)

    sim.simulate = aged
    try:
        aged_figures = clock_to_output(sim, "dfxtp_4", FAST, LOAD)
    finally:
        del sim.simulate
    fresh = clock_to_output(sim, "dfxtp_4", FAST, LOAD)

    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    process = context.Process(target=_fresh_point_in_new_process, args=(queue,))
    process.start()
    process.join(600)
    assert process.exitcode == 0
    alone, transients, hits = queue.get(timeout=10)

    assert aged_figures["cell_rise"] > fresh["cell_rise"] * 1.05
    assert fresh == alone
    assert sim.transients - before == 2 and transients == 1 and hits == 0


FIXTURE = """.subckt cap_fixture A VGND VNB VPB VPWR Y
c1 A VGND 2f
r1 Y VGND 1k
.ends
"""


def test_capacitance_of_a_fixture_capacitor(sim, kit):
    sim.circuits["cap_fixture"] = Circuit(kit, "cap_fixture", CORNER, sim.options, FIXTURE, ["Y"])
    rise, fall = capacitance.pin_capacitance(sim, "cap_fixture", "A")

    # charge over swing: Q = C * VDD, so the capacitor's own value
    assert rise == pytest.approx(2e-15, rel=0.005)
    assert fall == pytest.approx(2e-15, rel=0.005)


def test_ngspice_error_names_the_point(sim, kit):
    sim.circuits["bad"] = Circuit(kit, "bad", CORNER, sim.options,
                                  FIXTURE.replace("c1 A VGND 2f", "c1 A VGND 2f\nm1 A"), ["Y"])
    with pytest.raises((PointError, SpiceError)) as error:
        capacitance.pin_capacitance(sim, "bad", "A")
    assert "bad" in str(error.value)
