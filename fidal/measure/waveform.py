import numpy as np

from fidal.ageing import stress


class MeasureError(RuntimeError):
    pass


def _increasing(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not increasing")


def _window(time, start, stop):
    _increasing(time)
    first = max(int(np.searchsorted(time, start, side="left")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="right")), len(time) - 1)
    return first, last


def crossing(time, volts, level, edge, start=0.0, stop=np.inf):
    """First time in [start, stop] that volts crosses level in the direction of edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be rise or fall, not %r" % edge)
    first, last = _window(time, start, stop)
    t = time[first:last + 1]
    v = volts[first:last + 1] - level
    if edge == "rise":
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    for index in hits:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        when = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if start <= when <= stop:
            return float(when)
    return None


def value_at(time, volts, when):
    _increasing(time)
    slack = 1e-6 * (time[-1] - time[0])
    if not time[0] - slack <= when <= time[-1] + slack:
        raise MeasureError("time %g is outside the run (%g to %g)" % (when, time[0], time[-1]))
    return float(np.interp(when, time, volts))


def extreme(time, volts, start, stop, kind):
    """Least or greatest value over [start, stop], interpolated at the ends."""
    if stop <= start:
        raise MeasureError("empty window %g to %g" % (start, stop))
    _increasing(time)
    inside = (time > start) & (time < stop)
    values = np.concatenate(([value_at(time, volts, start), value_at(time, volts, stop)], volts[inside]))
    return float(values.min() if kind == "min" else values.max())


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop] on the simulator's own time points."""
    if stop <= start:
        raise MeasureError("empty window %g to %g" % (start, stop))
    _increasing(time)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.sum((t[1:] - t[:-1]) * (y[1:] + y[:-1]) / 2.0))


def evaluate(probe, vectors):
    """One probe, a tuple naming a measurement, on a dict of vectors with 'time'."""
    kind, *args = probe
    time = vectors["time"]

    def vector(name):
        if name not in vectors:
            raise MeasureError("probe %r needs vector %s" % (probe, name))
        return vectors[name]

    if kind == "cross":
        name, level, edge, start, stop = args
        return crossing(time, vector(name), level, edge, start, stop)
    if kind == "value":
        name, when = args
        return value_at(time, vector(name), when)
    if kind in ("min", "max"):
        name, start, stop = args
        return extreme(time, vector(name), start, stop, kind)
    if kind == "held":
        # least (rise) or greatest (fall) value from the first crossing of level to stop
        name, level, edge, start, stop = args
        when = crossing(time, vector(name), level, edge, start, stop)
        if when is None:
            return None
        if when >= stop:
            return level
        return extreme(time, vector(name), when, stop, "min" if edge == "rise" else "max")
    if kind == "integral":
        name, start, stop = args
        return integral(time, vector(name), start, stop)
    if kind == "bond":
        # mean bond-breaking current of one device over a window
        current, vds, vdsat, width, c1, phi_it, mean_free_path, length, start, stop = args
        try:
            return stress.mean(time, stress.bond_breaking(vector(current), vector(vds), vector(vdsat), width, c1,
                                                          phi_it, mean_free_path, length), start, stop)
        except stress.StressError as error:
            raise MeasureError("probe %r: %s" % (probe, error)) from None
    raise MeasureError("unknown probe %r" % (probe,))


def probe_vectors(probe):
    """Names of the vectors that a probe reads."""
    return list(probe[1:4]) if probe[0] == "bond" else [probe[1]]
