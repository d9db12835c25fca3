import math

import pytest

from fidal.measure.delay import clock_to_output
from fidal.measure.power import held, input_energy, leakage, parse_when
from fidal.cells import cell
from fidal.spice.sim import Fixture, PointError

VDD = 1.8

# a resistor across the supply, and Q held high from VPWR through a resistor that carries no
# current at DC
RESISTOR = Fixture("leak_fixture", """.subckt leak_fixture CLK D VGND VNB VPB VPWR Q
r1 VPWR VGND 1.8e9
r2 VPWR Q 1k
.ends
""", ("Q",))

# an inner capacitor that VPWR charges through a switch while D is high, and VGND empties
# while D is low; Q is tied low
SWITCHED = Fixture("switch_fixture", """.subckt switch_fixture CLK D VGND VNB VPB VPWR Q
.model swd sw vt=0.9 vh=0 ron=1 roff=1e15
s1 VPWR x D VGND swd
s2 x VGND VPWR D swd
c1 x VGND 10f
r1 Q VGND 1k
.ends
""", ("Q",))


def drifting(period):
    # a supply current of 1 nA that grows by 1 ns / period every nanosecond, Q held high
    name = "drift_%d" % round(period * 1e12)
    return Fixture(name, """.subckt %s CLK D VGND VNB VPB VPWR Q
b1 VPWR VGND i = 1e-9 * (1 + time / %g)
r2 VPWR Q 1k
.ends
""" % (name, period), ("Q",))


def reverse_diode(saturation):
    # a diode reverse-biased across the supply: its current is the saturation current plus
    # gmin times VDD, and Q is held high
    name = "diode_%d" % round(saturation * 1e18)
    return Fixture(name, """.subckt %s CLK D VGND VNB VPB VPWR Q
.model leaky d is=%g
d1 VGND VPWR leaky
r2 VPWR Q 1k
.ends
""" % (name, saturation), ("Q",))


def leakage_task(sim, target, cell_key, when):
    return leakage(sim, target, cell_key, when)


def energy_task(sim, target, cell_key, pin, slew, when):
    return input_energy(sim, target, cell_key, pin, slew, when)


def output_task(sim, cell_key, slew, load):
    return clock_to_output(sim, cell_key, slew, load)


def test_leakage_of_a_fixture_resistor(pool):
    watts, = pool.map(leakage_task, [(RESISTOR, "dfxtp_4", "CLK&D&Q")])

    # V^2 / R
    assert watts == pytest.approx(VDD ** 2 / 1.8e9, rel=1e-3)


def test_leakage_that_gmin_sets_fails(pool):
    # at 1e-15 S a saturation current of 1e-17 A is a seventh of what gmin adds
    with pytest.raises(PointError, match="at gmin 1e-15 S and .* at 1e-16 S differ"):
        pool.map(leakage_task, [(reverse_diode(1e-17), "dfxtp_4", "CLK&D&Q")])


def test_leakage_of_a_diode_against_its_saturation_current(pool):
    # the diode's defaults scale is from 27 C to 25 C: (T/Tnom)^xti * exp((T/Tnom - 1) eg / Vt),
    # with xti 3 and eg 1.11 eV; gmin adds 1.8 fA at 1e-15 S
    ratio = 298.15 / 300.15
    thermal = 1.380649e-23 * 298.15 / 1.602176634e-19
    saturation = 1e-12 * ratio ** 3 * math.exp((ratio - 1) * 1.11 / thermal)
    watts, = pool.map(leakage_task, [(reverse_diode(1e-12), "dfxtp_4", "CLK&D&Q")])
    assert watts == pytest.approx(VDD * (saturation + 1e-15 * VDD), rel=1e-3)


def test_leakage_of_a_fixture_that_loses_its_state_fails(pool):
    # Q is tied high, so a state that stores 0 is not kept
    with pytest.raises(PointError, match="left its stored level 0"):
        pool.map(leakage_task, [(RESISTOR, "dfxtp_4", "CLK&D&!Q")])


@pytest.mark.parametrize("period, settled", [(99e-9, True), (97e-9, False)])
def test_leakage_must_settle_within_a_percent(pool, period, settled):
    # the current at 1 ns and at 2 ns differs by 0.99% and by 1.01% of the last
    if settled:
        watts, = pool.map(leakage_task, [(drifting(period), "dfxtp_4", "CLK&D&Q")])
        assert watts == pytest.approx(VDD * 1e-9 * (1 + 1.5e-9 / period), rel=1e-3)
    else:
        with pytest.raises(PointError, match="did not settle"):
            pool.map(leakage_task, [(drifting(period), "dfxtp_4", "CLK&D&Q")])


def test_energy_of_a_fixture_capacitor(pool):
    (rise, fall), = pool.map(energy_task, [(SWITCHED, "dfxtp_4", "D", 0.1e-9, "!CLK&!D&!Q")])

    # VPWR charges 10 fF to VDD on the rise, which costs C V^2 from the supply; the fall
    # empties it into VGND and takes nothing
    assert rise == pytest.approx(10e-15 * VDD ** 2, rel=0.01)
    assert abs(fall) < 0.01 * 10e-15 * VDD ** 2


@pytest.mark.parametrize("level", [0, 1])
def test_cell_keeps_the_level_set_by_ic(pool, level):
    # the output would be lost by a wrong storage node or level; the run checks it
    description = cell("dfxtp_4")
    when = "CLK&D&%sQ" % ("" if level else "!")
    watts, = pool.map(leakage_task, [(held("dfxtp_4", parse_when(description, when)), "dfxtp_4", when)])
    assert 1e-12 < watts < 1e-9


def test_output_energy_less_the_load_it_charges(pool):
    # into 300 fF the supply gives about C V^2 on the rising output and little on the fall;
    # the table holds what is left once C V^2 is taken off the rise
    load = 300e-15
    figures, = pool.map(output_task, [("dfxtp_4", 0.05e-9, load)])
    charged = load * VDD ** 2
    assert 0 < figures["rise_power"] < 0.2 * charged
    assert 0 < figures["fall_power"] < 0.2 * charged
