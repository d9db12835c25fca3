from fidal.measure.waveform import MeasureError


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

    def pulse(self, middle, width, slew, level):
        return self.edge(middle, slew, level).edge(middle + width, slew, 1 - level)


def ramp_time(header, slew):
    """Full 0 to 100% duration of an input edge of the given slew (seconds)."""
    offsets, _ = header.driver_ramp(slew / header.time_unit)
    return float(offsets[-1] - offsets[0]) * header.time_unit
