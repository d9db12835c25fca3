import pytest

import tasks
from fidal.ageing import guideline
from fidal.ageing.config import load

CONFIG = load()


def second(polarity, shift, folder):
    device = CONFIG.references[polarity]
    return tasks.run_reference_deck(tasks.reference_deck(
        device.model, polarity, device.width * 1e6, device.length * 1e6, shift, 1.8), folder)


def test_nmos_loss_at_ten_years_against_a_second_simulation(pool, tmp_path):
    # ten years over the NMOS lifetime factor of the workload's clock edges
    seconds = CONFIG.ages["10y"] / 240.0
    curves, shifts = guideline.curves(pool, CONFIG, [seconds])
    loss = curves["n"](seconds)
    assert shifts["n"][1] > 1e-3 and loss > 1e-3
    fresh, aged = second("n", shifts["n"][1], tmp_path)
    assert 1 - aged / fresh == pytest.approx(loss, rel=1e-3, abs=0)


def test_pmos_saturation_current_against_a_second_simulation(pool, tmp_path):
    # the PMOS reference is barely stressed, so its path is checked at a stated 10 mV
    fixture = guideline.reference_fixture(CONFIG, "p")
    fresh, aged = pool.map(guideline.saturation_currents, [(fixture, "p", [0.0, 0.01])])[0]
    assert aged < fresh
    assert [abs(current) for current in second("p", 0.01, tmp_path)] == pytest.approx([fresh, aged], rel=1e-6, abs=0)
