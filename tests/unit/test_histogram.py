import pytest

from fidal.report.histogram import (ReportError, arc_class, clear_groups, error_pct, main, read_reference,
                                    summarise)

COLUMNS = "cell,arc,timing_type,table,own_ps,kit_ps\n"
ROWS = (
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,cell_rise,110.0,100.0\n"
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,rise_transition,95.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,RESET_B-Q,clear,cell_fall,130.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,CLK-D,setup_rising,rise_constraint,300.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,CLK-Q,rising_edge,cell_fall,98.0,100.0\n"
)


def reference(tmp_path, text):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    rows = read_reference(reference(tmp_path, COLUMNS + ROWS))
    assert rows[0] == ("sky130_fd_sc_hd__dfxtp_4", "clock-to-Q delay", 110.0, 100.0, "CLK-Q")
    assert [kind for _, kind, _, _, _ in rows] == [
        "clock-to-Q delay", "clock-to-Q slew", "clear", "constraint setup_rising", "clock-to-Q delay"]


def test_missing_column(tmp_path):
    text = COLUMNS.replace(",kit_ps", "") + "".join(r.rsplit(",", 1)[0] + "\n" for r in ROWS.splitlines())
    with pytest.raises(ReportError):
        read_reference(reference(tmp_path, text))


@pytest.mark.parametrize("figure", ["fast", "", "1.0.0"])
def test_own_not_a_number(tmp_path, figure):
    with pytest.raises(ReportError):
        read_reference(reference(tmp_path, COLUMNS + ROWS.replace("110.0", figure)))


@pytest.mark.parametrize("figure", ["nan", "inf"])
def test_own_nan(tmp_path, figure):
    with pytest.raises(ReportError):
        read_reference(reference(tmp_path, COLUMNS + ROWS.replace("110.0", figure)))


def test_short_row(tmp_path):
    with pytest.raises(ReportError):
        read_reference(reference(tmp_path, COLUMNS + ROWS + "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,cell_rise,110.0\n"))


@pytest.mark.parametrize("text", [COLUMNS, ""])
def test_no_rows(tmp_path, text):
    with pytest.raises(ReportError):
        read_reference(reference(tmp_path, text))


def test_unknown_arc():
    with pytest.raises(ReportError):
        arc_class("A-X", "combinational", "cell_rise")


def test_arc_classes():
    assert arc_class("CLK-Q", "rising_edge", "fall_transition") == "clock-to-Q slew"
    assert arc_class("RESET_B-Q", "clear", "cell_fall") == "clear"
    assert arc_class("CLK-CLK", "min_pulse_width", "rise_constraint") == "constraint min_pulse_width"


def test_pooled_median_leaves_constraints_out(tmp_path):
    lines = summarise(read_reference(reference(tmp_path, COLUMNS + ROWS)), "verdict")

    # |errors| 10, 5, 30 and 2; the setup row's 200 would move the median to 10
    assert lines[0] == "pooled median |error| of delays and slews: 7.5 % over 4 entries"
    assert lines[1] == "verdict"
    assert lines[2:4] == ["  with the unconditional clear group RESET_B-Q alone: 7.50 % over 4 entries",
                          "  with no clear arc: 5.00 % over 3 entries"]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_cell_first(tmp_path, reverse):
    rows = read_reference(reference(tmp_path, COLUMNS + ROWS))
    lines = summarise(rows[::-1] if reverse else rows, "verdict")

    start = lines.index("cells by median |error| of delays and slews:")
    assert lines[start + 1:] == ["  sky130_fd_sc_hd__dfrtp_1 16.0 %", "  sky130_fd_sc_hd__dfxtp_4 7.5 %"]


CLEAR_GROUPS = (
    "sky130_fd_sc_hd__dfrtp_1,RESET_B-Q@CLK&D,clear,cell_fall,150.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,RESET_B-Q@!CLK&D,clear,cell_fall,101.0,100.0\n"
)


@pytest.mark.parametrize("reverse", [False, True])
def test_clear_groups_one_at_a_time(tmp_path, reverse):
    rows = read_reference(reference(tmp_path, COLUMNS + ROWS + CLEAR_GROUPS))
    medians = clear_groups(rows[::-1] if reverse else rows)

    # delays and slews 10, 5, 2 with one clear row each time: 30, 50 or 1, or none
    assert medians == {"RESET_B-Q": (7.5, 4), "RESET_B-Q@CLK&D": (7.5, 4),
                       "RESET_B-Q@!CLK&D": (3.5, 4), None: (5.0, 3)}


@pytest.mark.parametrize("reverse", [False, True])
def test_unconditional_group_named_apart(tmp_path, reverse):
    rows = read_reference(reference(tmp_path, COLUMNS + ROWS + CLEAR_GROUPS))
    lines = summarise(rows[::-1] if reverse else rows, "verdict")

    assert lines[2:6] == ["  with the unconditional clear group RESET_B-Q alone: 7.50 % over 4 entries",
                          "  with the clear group RESET_B-Q@!CLK&D alone: 3.50 % over 4 entries",
                          "  with the clear group RESET_B-Q@CLK&D alone: 7.50 % over 4 entries",
                          "  with no clear arc: 5.00 % over 3 entries"]


def test_constraints_only(tmp_path):
    rows = read_reference(reference(tmp_path, COLUMNS + ROWS.splitlines()[3] + "\n"))
    with pytest.raises(ReportError):
        summarise(rows, "verdict")


def test_error_pct():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(ReportError):
        error_pct(110.0, 0.0)


def test_missing_report(tmp_path):
    (tmp_path / "models").mkdir()
    reference(tmp_path / "models", COLUMNS + ROWS)
    with pytest.raises(ReportError):
        main(["--signoff", str(tmp_path)])


def test_missing_reference(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {"reference": {"items": []}}}')
    with pytest.raises(ReportError):
        main(["--signoff", str(tmp_path)])
