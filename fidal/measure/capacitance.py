import itertools

from fidal.measure.bisect import greatest
from fidal.measure.stimulus import Wave, ramp_time
from fidal.spice.sim import PointError, Run, sized_step

CAP_SLEW = 50e-12
SETTLE = 0.5e-9


def pin_capacitance(sim, cell_key, pin):
    """Rise and fall capacitance of an input (farads): charge drawn from its source over the
    swing, the greatest over every state of the other inputs."""
    circuit = sim.circuit(cell_key)
    header = sim.kit.header(circuit.corner.kit_name)
    vdd = circuit.vdd
    ramp = ramp_time(header, CAP_SLEW)
    others = [p for p in circuit.inputs if p != pin]
    rise_at = ramp / 2 + 0.2e-9
    fall_at = rise_at + ramp + SETTLE
    stop = fall_at + ramp / 2 + SETTLE
    current = "i(v%s)" % pin.lower()
    rises, falls = [], []
    for state in itertools.product((0, 1), repeat=len(others)):
        sources = {p: Wave(header, vdd, level).points for p, level in zip(others, state)}
        sources[pin] = Wave(header, vdd, 0).edge(rise_at, CAP_SLEW, 1).edge(fall_at, CAP_SLEW, 0).points
        probes = [("integral", current, rise_at - ramp / 2 - 10e-12, rise_at + ramp / 2 + SETTLE),
                  ("integral", current, fall_at - ramp / 2 - 10e-12, stop)]
        point = "state " + " ".join("%s=%d" % item for item in zip(others, state))
        run = Run(circuit.cell, "%s capacitance" % pin, point, sources,
                  {p: 0.0 for p in circuit.outputs}, stop, sized_step(ramp), probes)
        charge_in, charge_out = sim.simulate(run)
        # ngspice's source current is positive into the source's + node
        rises.append(-charge_in / vdd)
        falls.append(charge_out / vdd)
    if min(rises + falls) <= 0:
        raise PointError("%s %s: capacitance not positive (%r, %r)" % (circuit.cell, pin, rises, falls))
    return greatest(rises), greatest(falls)
