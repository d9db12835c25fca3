import math

from fidal.ageing.stress import Q


class IntegratorError(ValueError):
    pass


def _check(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise IntegratorError("%s %r is not a finite number at or above zero" % (name, value))


def advance(density, rate, b, duration, substeps):
    """Interface-trap density (1/m2) after duration (s) under a rate K <I_BB> (1/(m2 s)) held
    constant, stepping dN/dt (1 + B N) = K <I_BB> by classical Runge-Kutta in a fixed count of
    substeps."""
    _check(density=density, rate=rate, b=b, duration=duration)
    if isinstance(substeps, bool) or not isinstance(substeps, int) or substeps < 1:
        raise IntegratorError("substeps %r is not a whole count of one or more" % (substeps,))

    def slope(n):
        return rate / (1.0 + b * n)

    h = duration / substeps
    n = float(density)
    for _ in range(substeps):
        k1 = slope(n)
        k2 = slope(n + h * k1 / 2)
        k3 = slope(n + h * k2 / 2)
        k4 = slope(n + h * k3)
        n += h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return n


def closed_form(rate, b, time):
    """N with N + (B/2) N^2 = K <I_BB> t, from N = 0 at t = 0."""
    _check(rate=rate, b=b, time=time)
    if b == 0:
        return rate * time
    return (math.sqrt(1.0 + 2.0 * b * rate * time) - 1.0) / b


def substeps_for(duration, period, substeps):
    """Substeps of a step of duration, at the configured count per interval T1 (period)."""
    return max(1, math.ceil(substeps * duration / period - 1e-9))


def threshold_shift(density, c_ox):
    """dVth = q N_it / C_ox (V), raising |Vth|."""
    _check(density=density)
    if not c_ox > 0:
        raise IntegratorError("C_ox %r is not positive" % (c_ox,))
    return Q * density / c_ox
