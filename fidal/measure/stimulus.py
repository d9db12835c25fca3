from fidal.cells import cell as describe
from fidal.measure.waveform import MeasureError

# edge of an input that only sets up a state, not an index slew
SETUP_SLEW = 10e-12

# output resistance times width, for sizing the window only; every run checks that it settled
OHM_METRE = {"p": 8e3 * 1e-6, "n": 4e3 * 1e-6}


class Levels:
    """Delay and slew thresholds of the library header, in volts."""

    def __init__(self, header, vdd):
        self.vdd = vdd
        self.input = {e: header["input_threshold_pct_" + e] / 100 * vdd for e in ("rise", "fall")}
        self.output = {e: header["output_threshold_pct_" + e] / 100 * vdd for e in ("rise", "fall")}
        self.lower = {e: header["slew_lower_threshold_pct_" + e] / 100 * vdd for e in ("rise", "fall")}
        self.upper = {e: header["slew_upper_threshold_pct_" + e] / 100 * vdd for e in ("rise", "fall")}
        self.derate = header["slew_derate_from_library"]


def context(sim, cell_key):
    description = describe(cell_key)
    circuit = sim.circuit(description.name)
    header = sim.kit.header(circuit.corner.kit_name)
    return description, circuit, header, Levels(header, circuit.vdd)


def settle_time(circuit, output, load, ramp):
    strength = {"p": 0.0, "n": 0.0}
    for device in circuit.devices:
        if output in (device.drain, device.source):
            strength[device.polarity] += device.w * 1e-6
    if not all(strength.values()):
        raise MeasureError("%s drives %s from one rail only" % (circuit.cell, output))
    resistance = max(OHM_METRE[kind] / width for kind, width in strength.items())
    return 0.4e-9 + ramp + 3.0 * resistance * load


class Wave:
    """Piecewise-linear input built from the library's driver waveform."""

    def __init__(self, header, vdd, level):
        self.header = header
        self.vdd = vdd
        self.level = level
        self.points = [(0.0, level * vdd)]

    def ramp(self, slew):
        return ramp_time(self.header, slew)

    def edge(self, middle, slew, level):
        """An edge to level whose 50% point is at middle (seconds); slew in seconds."""
        if level == self.level:
            raise MeasureError("edge to the level the input already holds")
        unit = self.header.time_unit
        offsets, volts = self.header.driver_ramp(slew / unit)
        start = self.level * self.vdd
        for offset, fraction in zip(offsets * unit, volts):
            when = middle + offset
            if when <= self.points[-1][0]:
                raise MeasureError("edges overlap at %.4g s" % when)
            self.points.append((when, start + (level * self.vdd - start) * fraction))
        self.level = level
        return self


def ramp_time(header, slew):
    """Full 0 to 100% duration of an input edge of the given slew (seconds)."""
    offsets, _ = header.driver_ramp(slew / header.time_unit)
    return float(offsets[-1] - offsets[0]) * header.time_unit
