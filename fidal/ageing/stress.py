import numpy as np

# elementary charge (C)
Q = 1.602176634e-19


class StressError(ValueError):
    pass


def channel_field(vds, vdsat, length):
    """Maximum channel field E_m (V/m) from the drain-source and saturation voltages (V) and
    the characteristic length (m). The physical drain is the terminal at the higher potential
    for NMOS and the lower for PMOS, so the magnitudes serve either way round."""
    if not length > 0:
        raise StressError("characteristic length %r is not positive" % (length,))
    return np.maximum(np.abs(vds) - np.abs(vdsat), 0.0) / length


def bond_breaking(current, vds, vdsat, width, c1, phi_it, mean_free_path, length):
    """I_BB (A/m) at each time point: C1 (I_D / W) exp(-Phi_it / (q lambda E_m)), with the
    drain current per unit width, and zero where E_m is zero. phi_it in eV, widths and
    lengths in metres."""
    for name, value in (("width", width), ("C1", c1), ("Phi_it", phi_it), ("lambda", mean_free_path)):
        if not value > 0:
            raise StressError("%s %r is not positive" % (name, value))
    field = channel_field(vds, vdsat, length)
    density = np.abs(current) / width
    found = np.zeros_like(field, dtype=float)
    on = field > 0
    # phi_it in eV over q: the barrier in volts
    found[on] = c1 * density[on] * np.exp(-phi_it / (mean_free_path * field[on]))
    return found


def mean(time, values, start, stop):
    """Trapezoidal average of values over [start, stop] on the simulator's own time points,
    the ends interpolated."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise StressError("time vector is not increasing")
    if not stop > start or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise StressError("window %g to %g is empty or outside the run (%g to %g)" % (start, stop, time[0], time[-1]))
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((t[1:] - t[:-1]) * (y[1:] + y[:-1]) / 2.0) / (stop - start))
