import numpy as np
import pytest

from fidal.report.aged import AgedReportError, changes, faster

INDEX = ([0.01, 0.5], [0.001, 0.01])
PS = 1e-12


def table(*rows):
    return INDEX, np.array(rows) * PS


@pytest.mark.parametrize("aged_rows, least, greatest", [
    (((103, 201), (301, 402)), 1.0, 3.0),
    (((101, 203), (302, 400)), 0.0, 3.0),
    (((99, 200), (300, 400)), -1.0, 0.0),
])
def test_least_and_greatest_change_in_both_orders(aged_rows, least, greatest):
    fresh = {("cell", "CLK-Q rising_edge", "cell_rise"): table((100, 200), (300, 400))}
    aged = {("cell", "CLK-Q rising_edge", "cell_rise"): table(*aged_rows)}
    change, = changes(fresh, aged)
    assert (change.least / PS, change.greatest / PS) == pytest.approx((least, greatest))


def test_an_aged_delay_below_the_fresh_one_is_named_with_its_point():
    fresh = {("cell", "CLK-Q rising_edge", "cell_rise"): table((100, 200), (300, 400)),
             ("cell", "CLK-D setup_rising", "rise_constraint"): table((100, 200), (300, 400))}
    aged = {("cell", "CLK-Q rising_edge", "cell_rise"): table((100, 200), (298, 400)),
            ("cell", "CLK-D setup_rising", "rise_constraint"): table((90, 200), (300, 400))}
    below, = faster(changes(fresh, aged))
    assert below.arc == "CLK-Q rising_edge" and below.least_at == (0.5, 0.001)
    assert below.least_pct == pytest.approx(-2 / 3)


def test_corners_with_other_tables_or_indices_fail():
    fresh = {("cell", "CLK-Q rising_edge", "cell_rise"): table((100, 200), (300, 400))}
    with pytest.raises(AgedReportError, match="different tables"):
        changes(fresh, {("cell", "CLK-Q rising_edge", "cell_fall"): table((100, 200), (300, 400))})
    with pytest.raises(AgedReportError, match="index the table differently"):
        changes(fresh, {("cell", "CLK-Q rising_edge", "cell_rise"): (([0.01, 0.6], [0.001, 0.01]),
                                                                     np.array([[1, 2], [3, 4]]) * PS)})


def test_committed_aged_corner_reads():
    from fidal import released_lib
    from fidal.report.aged import tables

    fresh = tables(released_lib("extracted", "tt_025C_1v80") / "sky130_fd_sc_hd__dlclkp_1.lib")
    aged = tables(released_lib("extracted", "tt_025C_1v80_10y") / "sky130_fd_sc_hd__dlclkp_1.lib")
    assert len(changes(fresh, aged)) == 9


def test_an_aged_table_interpolates_off_the_grid_in_its_last_interval():
    from fidal import released_lib
    from fidal.measure.grid import interpolate
    from fidal.report.aged import tables

    aged = tables(released_lib("extracted", "tt_025C_1v80_10y") / "sky130_fd_sc_hd__dlclkp_1.lib")
    (index_1, index_2), values = aged[("sky130_fd_sc_hd__dlclkp_1", "CLK-GCLK combinational", "cell_fall")]
    corners = values[-2:, -2:]
    assert len({float(v) for v in corners.flat}) == 4
    # a third of the way along the last slew interval and two thirds along the last load interval
    x = index_1[-2] + (index_1[-1] - index_1[-2]) / 3
    y = index_2[-2] + 2 * (index_2[-1] - index_2[-2]) / 3
    by_hand = (corners[0, 0] * (2 / 3) * (1 / 3) + corners[0, 1] * (2 / 3) * (2 / 3) +
               corners[1, 0] * (1 / 3) * (1 / 3) + corners[1, 1] * (1 / 3) * (2 / 3))
    assert interpolate(index_1, index_2, values, x, y) == pytest.approx(by_hand, rel=1e-12, abs=0)
