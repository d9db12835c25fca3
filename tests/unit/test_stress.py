import math

import numpy as np
import pytest

from fidal.ageing.stress import Q, StressError, bond_breaking, channel_field, mean

# one point by hand: |V_DS| = 1.5 V, V_DSAT = 0.3 V, l = 50 nm, I_D = 42 uA at W = 0.42 um
LENGTH, WIDTH = 50e-9, 0.42e-6
C1, PHI, LAMBDA = 2e-3, 3.7, 7.8e-9


def test_channel_field_by_hand():
    assert channel_field(np.array([1.5]), np.array([0.3]), LENGTH)[0] == pytest.approx(1.2 / 50e-9)


def test_bond_breaking_by_hand():
    field = 1.2 / 50e-9
    expected = C1 * (42e-6 / 0.42e-6) * math.exp(-PHI / (LAMBDA * field))
    found = bond_breaking(np.array([42e-6]), np.array([1.5]), np.array([0.3]), WIDTH, C1, PHI, LAMBDA, LENGTH)
    assert found[0] == pytest.approx(expected, rel=1e-12, abs=0)
    # the barrier in volts over the energy an electron gains in one mean free path
    assert PHI * Q / (Q * LAMBDA * field) == pytest.approx(19.76, abs=0.01)


def test_either_orientation_and_sign_gives_the_same_current():
    forward = bond_breaking(np.array([42e-6]), np.array([1.5]), np.array([0.3]), WIDTH, C1, PHI, LAMBDA, LENGTH)
    reversed_ = bond_breaking(np.array([-42e-6]), np.array([-1.5]), np.array([-0.3]), WIDTH, C1, PHI, LAMBDA, LENGTH)
    assert forward[0] == reversed_[0]


def test_no_field_no_current():
    found = bond_breaking(np.array([42e-6, 42e-6]), np.array([0.2, 0.3]), np.array([0.3, 0.3]), WIDTH, C1, PHI,
                          LAMBDA, LENGTH)
    assert list(found) == [0.0, 0.0]


def test_equal_current_density_equal_stress():
    narrow = bond_breaking(np.array([42e-6]), np.array([1.5]), np.array([0.3]), 0.42e-6, C1, PHI, LAMBDA, LENGTH)
    wide = bond_breaking(np.array([100e-6]), np.array([1.5]), np.array([0.3]), 1.0e-6, C1, PHI, LAMBDA, LENGTH)
    assert narrow[0] == pytest.approx(wide[0], rel=1e-12, abs=0)


@pytest.mark.parametrize("name, arguments", [
    ("width", (0.0, C1, PHI, LAMBDA, LENGTH)),
    ("C1", (WIDTH, -1.0, PHI, LAMBDA, LENGTH)),
    ("lambda", (WIDTH, C1, PHI, 0.0, LENGTH)),
    ("characteristic length", (WIDTH, C1, PHI, LAMBDA, 0.0)),
])
def test_non_positive_coefficient_fails(name, arguments):
    with pytest.raises(StressError, match=name):
        bond_breaking(np.array([1e-6]), np.array([1.0]), np.array([0.3]), *arguments)


# averages on an uneven time grid

def test_mean_of_a_square_pulse():
    time = np.array([0.0, 0.7, 1.0, 1.0 + 1e-15, 1.9, 3.0, 3.0 + 1e-15, 3.3, 4.0])
    values = np.array([0.0, 0.0, 0.0, 2.0, 2.0, 2.0, 0.0, 0.0, 0.0])
    assert mean(time, values, 0.0, 4.0) == pytest.approx(1.0, rel=1e-9)


def test_mean_of_a_ramp_over_part_of_the_run():
    time = np.array([0.0, 0.1, 0.35, 1.2, 2.0, 3.7, 4.0])
    assert mean(time, 2.0 * time, 1.0, 3.0) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("time, start, stop", [
    ([0.0, 2.0, 1.0, 3.0], 0.0, 3.0),
    ([0.0, 1.0, 2.0], 0.0, 2.5),
    ([0.0, 1.0, 2.0], 1.0, 1.0),
    ([0.0], 0.0, 0.0),
])
def test_garbled_time_or_window_fails(time, start, stop):
    with pytest.raises(StressError):
        mean(np.array(time), np.zeros(len(time)), start, stop)
