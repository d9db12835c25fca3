import pytest

from fidal.ageing.config import load
from fidal.ageing.integrator import IntegratorError, advance, closed_form, substeps_for, threshold_shift
from fidal.ageing.stress import Q

SUBSTEPS = load().substeps


def until(b_n, b, rate=1.0):
    """Time at which the closed form reaches N with B N = b_n."""
    n = b_n / b
    return (n + b / 2 * n * n) / rate


def test_without_saturation_the_density_grows_linearly():
    assert advance(0.0, 2.0, 0.0, 3.0, SUBSTEPS) == pytest.approx(6.0, rel=1e-12)
    assert closed_form(2.0, 0.0, 3.0) == 6.0


@pytest.mark.parametrize("b_n", [1.0, 10.0])
def test_configured_substeps_meet_the_closed_form(b_n):
    time = until(b_n, 1e-3)
    assert advance(0.0, 1.0, 1e-3, time, SUBSTEPS) == pytest.approx(closed_form(1.0, 1e-3, time), rel=1e-3)


def test_steps_in_a_row_meet_the_closed_form():
    time = until(10.0, 1e-3)
    density = 0.0
    for _ in range(10):
        density = advance(density, 1.0, 1e-3, time / 10, SUBSTEPS)
    assert density == pytest.approx(closed_form(1.0, 1e-3, time), rel=1e-3)


def test_too_few_substeps_miss_at_b_n_ten():
    # eight substeps in one interval miss by 1.6%, which the check must see
    time = until(10.0, 1e-3)
    assert abs(advance(0.0, 1.0, 1e-3, time, 8) / closed_form(1.0, 1e-3, time) - 1) > 1e-2


def test_zero_time_and_zero_stress_leave_the_density():
    assert advance(5.0, 1.0, 1e-3, 0.0, SUBSTEPS) == 5.0
    assert advance(0.0, 0.0, 1e-3, 1e9, SUBSTEPS) == 0.0


@pytest.mark.parametrize("arguments", [
    (-1.0, 1.0, 0.0, 1.0, 4), (0.0, -1.0, 0.0, 1.0, 4), (0.0, 1.0, -1e-3, 1.0, 4), (0.0, 1.0, 0.0, -1.0, 4),
    (0.0, float("nan"), 0.0, 1.0, 4), (0.0, "1", 0.0, 1.0, 4), (0.0, 1.0, 0.0, 1.0, 0), (0.0, 1.0, 0.0, 1.0, 2.5),
])
def test_garbled_or_negative_input_fails(arguments):
    with pytest.raises(IntegratorError):
        advance(*arguments)


def test_threshold_shift_by_hand():
    # 1e15 traps a square metre under 8.42e-3 F/m2 give 19.0 mV
    assert threshold_shift(1e15, 8.42e-3) == pytest.approx(Q * 1e15 / 8.42e-3)
    assert threshold_shift(1e15, 8.42e-3) == pytest.approx(19.03e-3, rel=1e-3)
    with pytest.raises(IntegratorError):
        threshold_shift(1e15, 0.0)


def test_a_shorter_step_takes_its_share_of_substeps():
    assert substeps_for(1.0, 1.0, 64) == 64
    assert substeps_for(0.25, 1.0, 64) == 16
    assert substeps_for(1e-9, 1.0, 64) == 1
