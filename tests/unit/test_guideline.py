import pytest

from fidal.ageing import guideline
from fidal.ageing.config import PATH, AgeingConfigError, load, parse
from fidal.ageing.integrator import closed_form, threshold_shift
from kit_once import CORNER, kit

CONFIG = load()
# reference stress (A/m) and the saturation current's fall per volt of shift, by polarity
RATES = {"n": 6e-8, "p": 4e-9}
SLOPES = {"n": 2.0, "p": 3.0}


class FakePool:
    def map(self, function, jobs):
        if function is guideline.dc_stress:
            return [RATES[polarity] for _, polarity, _, _ in jobs]
        return [[1e-4 * (1 - SLOPES[polarity] * shift) for shift in shifts] for _, polarity, shifts in jobs]


def hand_loss(polarity, seconds):
    c = CONFIG.coefficients(polarity)
    shift = threshold_shift(closed_form(c.k * RATES[polarity], c.b, seconds), CONFIG.c_ox)
    return SLOPES[polarity] * shift


def test_lifetime_factors_by_hand():
    # 100 MHz, a 0.2 ns rise and a 0.5 ns fall: 4 / 0.02 and 10 / 0.05
    assert guideline.lifetime_factors(1e8, 0.2e-9, 0.5e-9) == pytest.approx((200.0, 200.0))
    assert guideline.lifetime_factors(1e8, 0.5e-9, 0.2e-9) == pytest.approx((80.0, 500.0))


def test_paper_time_factors_recomputed():
    factors = guideline.paper_factors()
    assert factors["n"][0] == pytest.approx(114.2857, rel=1e-6) and factors["n"][1] == 120
    assert factors["p"][0] == pytest.approx(285.7143, rel=1e-6) and factors["p"][1] == 300
    assert factors["n"][0] / 120 - 1 == pytest.approx(-0.0476, abs=1e-4)


@pytest.mark.parametrize("t_rise, t_fall", [(0.2e-9, 0.5e-9), (0.5e-9, 0.2e-9)], ids=["rise_shorter", "rise_longer"])
def test_pmos_lifetime_factor_of_dfxtp_4_clk_to_q(t_rise, t_fall):
    # a workload whose clock rises and falls in different times, in both orders
    rows = guideline.arc_rows(kit(), CORNER, ["dfxtp_4"], CONFIG, edges=lambda *args: (t_rise, t_fall))
    row, = [row for row in rows if row["arc"] == "CLK-Q rising_edge"]
    frequency = CONFIG.workload.frequency
    assert row["f_p"] == pytest.approx(10 / (frequency * t_fall), rel=1e-12)
    assert row["f_n"] == pytest.approx(4 / (frequency * t_rise), rel=1e-12)


def test_estimate_of_dfxtp_4_clk_to_q_by_hand():
    rows, curves = guideline.estimate(FakePool(), kit(), CORNER, ["dfxtp_4"], CONFIG)
    row, = [row for row in rows if row["arc"] == "CLK-Q rising_edge"]
    age = CONFIG.ages["10y"]
    loss_n, loss_p = hand_loss("n", age / row["f_n"]), hand_loss("p", age / row["f_p"])
    assert loss_n != pytest.approx(loss_p, rel=0.1)
    assert row["ages"]["10y"]["loss_n"] == pytest.approx(loss_n, rel=1e-3)
    assert row["ages"]["10y"]["loss_p"] == pytest.approx(loss_p, rel=1e-3)
    assert row["ages"]["10y"]["delay_change"] == pytest.approx(loss_n / 4 + loss_p / 2, rel=1e-3)


def test_every_arc_of_the_six_cells_is_estimated():
    cells = ["dfxtp_4", "dfrtp_1", "edfxtp_1", "sdfxtp_2", "dlxtn_1", "dlclkp_1"]
    rows, _ = guideline.estimate(FakePool(), kit(), CORNER, cells, CONFIG)
    assert len(rows) == sum(len(guideline.describe(cell).arcs) for cell in cells)
    assert all(set(row["ages"]) == {"1y", "10y"} for row in rows)
    assert {row["arc"] for row in rows} >= {"D-Q combinational", "GATE_N-Q falling_edge", "CLK-GCLK combinational",
                                            "RESET_B-Q clear when CLK&D"}


def test_report_names_every_arc_and_the_paper_factors():
    rows, curves = guideline.estimate(FakePool(), kit(), CORNER, ["dlxtn_1"], CONFIG)
    text = guideline.report(rows, curves, CONFIG, "a test run")
    assert "114.3 against 120, -4.8%" in text and "285.7 against 300, -4.8%" in text
    assert "D-Q combinational" in text and "GATE_N-Q falling_edge" in text
    assert "guideline.nmos_stress_vgs" in text


def test_curve_outside_its_measured_times_fails():
    with pytest.raises(guideline.GuidelineError, match="not measured"):
        guideline.Curve("n", 1e-8, {1.0: 0.01})(2.0)


@pytest.mark.parametrize("arguments, name", [
    ((0.0, 1e-10, 1e-10), "frequency"), ((-1e8, 1e-10, 1e-10), "frequency"),
    ((1e8, 0.0, 1e-10), "t_rise"), ((1e8, 1e-10, -1e-10), "t_fall"), ((1e8, "1e-10", 1e-10), "t_rise"),
])
def test_zero_or_negative_frequency_or_edge_fails(arguments, name):
    with pytest.raises(guideline.GuidelineError, match=name):
        guideline.lifetime_factors(*arguments)


def test_missing_reference_entry_fails_with_its_key():
    text = PATH.read_text()
    start, end = text.index("[guideline.pmos_stress_vgs]"), text.index("[guideline.pmos_stress_vds]")
    with pytest.raises(AgeingConfigError, match="missing pmos_stress_vgs"):
        parse(text[:start] + text[end:])


def test_unknown_device_fails():
    text = PATH.read_text().replace('value = "sky130_fd_pr__nfet_01v8"', 'value = "nokit_nfet"', 1)
    with pytest.raises(AgeingConfigError, match="guideline.nmos_model: unknown device 'nokit_nfet'"):
        parse(text)
