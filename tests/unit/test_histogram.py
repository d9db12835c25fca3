import json
import re

import pytest

from fidal import FLAVOURS, ROOT
from fidal.liberty.header import split_cells
from fidal.report.histogram import (ReportError, arc_class, cell_medians, cell_table, classify, clear_groups,
                                    error_pct, kit_cells, main, pin_table, read_reference, read_released,
                                    read_signoff, report, summarise)
from kit_once import CORNER, kit

COLUMNS = "cell,arc,timing_type,table,own_ps,kit_ps\n"
ROWS = (
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,cell_rise,110.0,100.0\n"
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,rise_transition,95.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,RESET_B-Q,clear,cell_fall,130.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,CLK-D,setup_rising,rise_constraint,300.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,CLK-Q,rising_edge,cell_fall,98.0,100.0\n"
)

# the extracted netlists come closer on dfrtp_1 and further on dfxtp_4
EXTRACTED_ROWS = (
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,cell_rise,140.0,100.0\n"
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,rise_transition,80.0,100.0\n"
    "sky130_fd_sc_hd__dfxtp_4,CLK-Q,rising_edge,cell_fall,126.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,RESET_B-Q,clear,cell_fall,104.0,100.0\n"
    "sky130_fd_sc_hd__dfrtp_1,CLK-Q,rising_edge,cell_fall,99.0,100.0\n"
)

VERDICT = {"plain": "signoff reference check: pass tt_025C_1v80/plain: 7.500 % (at most 25)",
           "extracted": "signoff reference check: fail tt_025C_1v80/extracted: 20.000 % (at most 10)"}

DFXTP = "sky130_fd_sc_hd__dfxtp_4"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
RELEASED = ROOT / "lib" / CORNER / ("%s.lib" % DFXTP)


def reference(tmp_path, text):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(text)
    return path


def runs(tmp_path):
    plain = read_reference(reference(tmp_path, COLUMNS + ROWS))
    extracted = read_reference(reference(tmp_path, COLUMNS + EXTRACTED_ROWS))
    return {"plain": (plain, VERDICT["plain"]), "extracted": (extracted, VERDICT["extracted"])}


def test_good_file(tmp_path):
    rows = read_reference(reference(tmp_path, COLUMNS + ROWS))
    assert rows[0] == (DFXTP, "clock-to-Q delay", 110.0, 100.0, "CLK-Q")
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
    assert arc_class("CLK-GCLK", "combinational", "cell_rise") == "clock-to-GCLK delay"
    assert arc_class("D-Q", "combinational", "rise_transition") == "latch D to Q slew"
    assert arc_class("GATE_N-Q", "falling_edge", "cell_fall") == "latch GATE_N to Q delay"


def test_pooled_median_leaves_constraints_out(tmp_path):
    lines = summarise(runs(tmp_path))

    # plain |errors| 10, 5, 30 and 2; the setup row's 200 would move the median to 10
    assert lines[0] == "plain: pooled median |error| of delays and slews: 7.5 % over 4 entries"
    assert lines[1] == "plain: " + VERDICT["plain"]
    assert lines[2:4] == ["  with the unconditional clear group RESET_B-Q alone: 7.50 % over 4 entries",
                          "  with no clear arc: 5.00 % over 3 entries"]

    # extracted |errors| 40, 20, 26, 4 and 1
    assert lines[4] == "extracted: pooled median |error| of delays and slews: 20.0 % over 5 entries"
    assert lines[5] == "extracted: " + VERDICT["extracted"]
    assert lines[6:8] == ["  with the unconditional clear group RESET_B-Q alone: 20.00 % over 5 entries",
                          "  with no clear arc: 23.00 % over 4 entries"]


def test_per_cell_median_by_hand(tmp_path):
    classes = {flavour: classify(rows) for flavour, (rows, _) in runs(tmp_path).items()}

    # plain dfrtp_1: clear 30 and clock-to-Q 2, the setup row left out; extracted dfxtp_4: 40, 20, 26
    assert cell_medians(classes["plain"]) == {DFRTP: pytest.approx(16.0), DFXTP: pytest.approx(7.5)}
    assert cell_medians(classes["extracted"]) == {DFRTP: pytest.approx(2.5), DFXTP: pytest.approx(26.0)}


def cell_lines(lines):
    start = lines.index("cells by median |error| of delays and slews        plain   extracted")
    return lines[start + 1:start + 3]


@pytest.mark.parametrize("reverse", [False, True])
def test_cell_table_per_flavour(tmp_path, reverse):
    found = {flavour: (rows[::-1] if reverse else rows, verdict) for flavour, (rows, verdict) in runs(tmp_path).items()}
    lines = summarise(found)

    # dfxtp_4's extracted 26.0 is the worst figure of either cell
    assert [line.split() for line in cell_lines(lines)] == [
        [DFXTP, "7.5", "%", "26.0", "%"], [DFRTP, "16.0", "%", "2.5", "%"]]


@pytest.mark.parametrize("worse", [DFXTP, DFRTP])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_cell_first(worse, reverse):
    better = DFRTP if worse == DFXTP else DFXTP
    medians = {"plain": {worse: 12.0, better: 30.0}, "extracted": {worse: 31.0, better: 5.0}}
    if reverse:
        medians = {flavour: dict(reversed(figures.items())) for flavour, figures in medians.items()}

    lines = cell_table(medians)

    assert [line.split()[0] for line in lines[1:]] == [worse, better]


def test_cell_in_one_flavour_only():
    lines = cell_table({"plain": {DFXTP: 3.0, DFRTP: 4.0}, "extracted": {DFXTP: 5.0}})

    assert lines[1].split() == [DFXTP, "3.0", "%", "5.0", "%"]
    assert lines[2].split() == [DFRTP, "4.0", "%", "none"]


def test_class_table_per_flavour(tmp_path):
    lines = summarise(runs(tmp_path))
    start = lines.index("medians by class                        plain                       extracted")
    table = {line.split("  ")[1]: line for line in lines[start + 2:start + 6]}

    # plain clock-to-Q delays 10 and -2, extracted 40, 26 and -1; plain's setup row has no extracted fellow
    assert table["clock-to-Q delay"].split()[2:] == ["6.0", "%", "4.0", "%", "2", "26.0", "%", "26.0", "%", "3"]
    assert table["constraint setup_rising"].split()[2:] == ["200.0", "%", "200.0", "%", "1", "none"]


def test_histograms_plain_then_extracted(tmp_path):
    lines = summarise(runs(tmp_path))
    heads = [line.split(":")[0] for line in lines if ", " in line and line.split(",")[0] in FLAVOURS]

    assert heads == ["plain, clear", "plain, clock-to-Q delay", "plain, clock-to-Q slew",
                     "plain, constraint setup_rising", "extracted, clear", "extracted, clock-to-Q delay",
                     "extracted, clock-to-Q slew"]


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
    found = runs(tmp_path)
    found["extracted"] = (rows[::-1] if reverse else rows, "verdict")

    lines = summarise(found)

    assert lines[6:10] == ["  with the unconditional clear group RESET_B-Q alone: 7.50 % over 4 entries",
                           "  with the clear group RESET_B-Q@!CLK&D alone: 3.50 % over 4 entries",
                           "  with the clear group RESET_B-Q@CLK&D alone: 7.50 % over 4 entries",
                           "  with no clear arc: 5.00 % over 3 entries"]


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_constraints_only(tmp_path, flavour):
    found = runs(tmp_path)
    found[flavour] = (read_reference(reference(tmp_path, COLUMNS + ROWS.splitlines()[3] + "\n")), "verdict")
    with pytest.raises(ReportError, match=flavour):
        summarise(found)


def test_error_pct():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(90.0, 100.0) == pytest.approx(-10.0)
    with pytest.raises(ReportError):
        error_pct(110.0, 0.0)


# signoff's files

REPORT = {"version": "1.6c", "checks": {"reference": {"items": [
    {"status": "pass", "name": "tt_025C_1v80/plain", "text": "7.500 % (at most 25)"}]}}}


def signoff(folder, rows=ROWS, report=REPORT):
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "reference.tt_025C_1v80.csv").write_text(COLUMNS + rows)
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def both(tmp_path):
    return {"plain": signoff(tmp_path / "fidal"),
            "extracted": signoff(tmp_path / "fidal_extracted", EXTRACTED_ROWS)}


def options(folders):
    return ["--corner", CORNER, "--plain-signoff", str(folders["plain"]),
            "--extracted-signoff", str(folders["extracted"])]


def test_signoff_read(tmp_path):
    found = read_signoff(signoff(tmp_path / "fidal"), CORNER)

    assert found.version == "1.6c"
    assert found.verdict == "signoff reference check: pass tt_025C_1v80/plain: 7.500 % (at most 25)"
    assert len(found.rows) == 5


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("name", ["report.json", "models/reference.tt_025C_1v80.csv"])
def test_missing_signoff_file(tmp_path, flavour, name):
    folders = both(tmp_path)
    (folders[flavour] / name).unlink()
    with pytest.raises(ReportError, match=re.escape("missing %s" % (folders[flavour] / name))):
        main(options(folders))


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("checks", [{}, {"reference": {"items": []}}, {"reference": None}])
def test_missing_reference(tmp_path, flavour, checks):
    folders = both(tmp_path)
    (folders[flavour] / "report.json").write_text(json.dumps({"version": "1.6c", "checks": checks}))
    with pytest.raises(ReportError, match=re.escape("%s has no reference check" % (folders[flavour] / "report.json"))):
        main(options(folders))


@pytest.mark.parametrize("text, message", [
    ("{", "is not JSON"),
    (json.dumps({"checks": REPORT["checks"]}), "names no signoff version"),
    (json.dumps({"version": "1.6c", "checks": {"reference": {"items": [{"status": "pass"}]}}}), "garbled"),
])
def test_garbled_report(tmp_path, text, message):
    folder = signoff(tmp_path / "fidal")
    (folder / "report.json").write_text(text)
    with pytest.raises(ReportError, match=message):
        read_signoff(folder, CORNER)


# pin capacitance

HEAD, _ = split_cells(RELEASED.read_text())
PF = '"pf"'


def pin(name, capacitance, rise=None, fall=None, direction="input"):
    text = "pin (\"%s\") {\ndirection : %s;\n" % (name, direction)
    for attribute, value in (("capacitance", capacitance), ("rise_capacitance", rise),
                             ("fall_capacitance", fall)):
        if value is not None:
            text += "%s : %s;\n" % (attribute, value)
    return text + "}\n"


def liberty(folder, pins, name=DFXTP, unit=PF):
    """The committed dfxtp_4 file's header and one cell of the pins given."""
    head = HEAD.replace('"pf"', unit, 1)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("%s.lib" % name)
    path.write_text(head + 'cell ("%s") {\n%s}\n}\n' % (name, "".join(pins)))
    return path


OUTPUT = pin("Q", None, direction="output")


def libraries(tmp_path, kit_pins, plain_pins, extracted_pins, kit_unit=PF):
    liberty(tmp_path / "kit", kit_pins, unit=kit_unit)
    liberty(tmp_path / "plain", plain_pins)
    liberty(tmp_path / "extracted", extracted_pins)
    kit = read_released(tmp_path / "kit").cells
    released = {flavour: read_released(tmp_path / flavour) for flavour in FLAVOURS}
    return kit, released


def figures(line):
    words = line.split()
    return words[:3], [float(word) for word in words[3:] if word != "%"]


def test_pin_error_by_hand(tmp_path):
    kit, released = libraries(tmp_path, [pin("D", 0.0025), OUTPUT], [pin("D", 0.0020), OUTPUT],
                              [pin("D", 0.0030), OUTPUT])
    lines = pin_table(kit, released)

    # 2.0 fF against 2.5 fF is -20 %, 3.0 fF +20 %; the output pin Q has no row
    assert len(lines) == 3
    names, values = figures(lines[2])
    assert names == [DFXTP, "D", "capacitance"]
    assert values == pytest.approx([2.5, 2.0, -20.0, 3.0, 20.0], abs=1e-9)
    assert error_pct(2.0, 2.5) == pytest.approx(-20.0, abs=1e-12)


def test_capacitive_load_unit_of_each_file(tmp_path):
    kit, released = libraries(tmp_path, [pin("D", 2.5)], [pin("D", 0.0020)], [pin("D", 0.0025)],
                              kit_unit='"ff"')
    _, values = figures(pin_table(kit, released)[2])

    assert values == pytest.approx([2.5, 2.0, -20.0, 2.5, 0.0], abs=1e-9)


def test_rise_and_fall_where_given(tmp_path):
    kit, released = libraries(tmp_path, [pin("CLK", 0.002, 0.0025, 0.0016)], [pin("CLK", 0.002, 0.002, 0.002)],
                              [pin("CLK", 0.001, 0.001, 0.002)])
    lines = pin_table(kit, released)

    assert [figures(line) for line in lines[2:]] == [
        ([DFXTP, "CLK", "capacitance"], pytest.approx([2.0, 2.0, 0.0, 1.0, -50.0], abs=1e-9)),
        ([DFXTP, "CLK", "rise_capacitance"], pytest.approx([2.5, 2.0, -20.0, 1.0, -60.0], abs=1e-9)),
        ([DFXTP, "CLK", "fall_capacitance"], pytest.approx([1.6, 2.0, 25.0, 2.0, 25.0], abs=1e-9))]


@pytest.mark.parametrize("where", ["kit", "plain", "extracted"])
def test_pin_missing(tmp_path, where):
    pins = {name: [pin("CLK", 0.002), pin("D", 0.002)] for name in ("kit", "plain", "extracted")}
    pins[where] = [pin("CLK", 0.002)]
    kit, released = libraries(tmp_path, pins["kit"], pins["plain"], pins["extracted"])
    with pytest.raises(ReportError, match=r"%s/%s.lib: %s has no input pin D" % (where, DFXTP, DFXTP)):
        pin_table(kit, released)


@pytest.mark.parametrize("where", ["kit", "plain", "extracted"])
def test_capacitance_missing(tmp_path, where):
    pins = {name: [pin("D", 0.002)] for name in ("kit", "plain", "extracted")}
    pins[where] = [pin("D", None, 0.002, 0.002)]
    kit, released = libraries(tmp_path, pins["kit"], pins["plain"], pins["extracted"])
    with pytest.raises(ReportError, match=r"%s/%s.lib: pin D of %s has no capacitance$" % (where, DFXTP, DFXTP)):
        pin_table(kit, released)


@pytest.mark.parametrize("where", ["kit", "plain", "extracted"])
def test_rise_missing_from_one(tmp_path, where):
    pins = {name: [pin("D", 0.002, 0.002, 0.002)] for name in ("kit", "plain", "extracted")}
    pins[where] = [pin("D", 0.002, None, 0.002)]
    kit, released = libraries(tmp_path, pins["kit"], pins["plain"], pins["extracted"])
    with pytest.raises(ReportError, match=r"%s/%s.lib: pin D of %s has no rise_capacitance" % (where, DFXTP, DFXTP)):
        pin_table(kit, released)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_cell_missing_from_one_flavour(tmp_path, flavour):
    kit, released = libraries(tmp_path, [pin("D", 0.002)], [pin("D", 0.002)], [pin("D", 0.002)])
    other = "extracted" if flavour == "plain" else "plain"
    liberty(tmp_path / other, [pin("D", 0.002)], name=DFRTP)
    released[other] = read_released(tmp_path / other)
    with pytest.raises(ReportError, match=r"no cell %s in the %s released Liberty: .*%s/%s.lib" % (
            DFRTP, flavour, flavour, DFRTP)):
        pin_table(kit, released)


def test_no_released_liberty(tmp_path):
    with pytest.raises(ReportError, match="no released Liberty"):
        read_released(tmp_path)


def test_committed_release_read():
    found = read_released(ROOT / "lib" / CORNER)

    assert set(found.cells) == {DFXTP, DFRTP, "sky130_fd_sc_hd__sdfxtp_2", "sky130_fd_sc_hd__edfxtp_1",
                                "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_1"}
    assert set(found.cells[DFRTP].pins) == {"CLK", "D", "RESET_B"}
    assert set(found.cells["sky130_fd_sc_hd__sdfxtp_2"].pins) == {"CLK", "D", "SCD", "SCE"}
    assert set(found.cells["sky130_fd_sc_hd__edfxtp_1"].pins) == {"CLK", "D", "DE"}
    assert set(found.cells["sky130_fd_sc_hd__dlclkp_1"].pins) == {"CLK", "GATE"}
    for _, run in found.runs:
        assert run.startswith("generated by fidal (python -m fidal fresh); run: fresh ")


def test_kit_capacitance_in_ff():
    path, cells = kit_cells(CORNER, [DFRTP], kit())

    assert path == kit().liberty_path(CORNER)
    assert set(cells[DFRTP].pins) == {"CLK", "D", "RESET_B"}
    assert cells[DFRTP].capacitance(DFRTP, "CLK", "capacitance") == pytest.approx(1.788, abs=1e-9)


def test_kit_without_the_cell():
    with pytest.raises(ReportError, match="sky130_fd_sc_hd__nothing"):
        kit_cells(CORNER, ["sky130_fd_sc_hd__nothing"], kit())


# the whole report

def test_report_names_its_runs(tmp_path):
    folders = both(tmp_path)
    signoffs = {flavour: read_signoff(folders[flavour], CORNER) for flavour in FLAVOURS}
    kit, released = libraries(tmp_path, [pin("D", 0.0025)], [pin("D", 0.0020)], [pin("D", 0.0030)])
    for flavour in FLAVOURS:
        path = released[flavour].runs[0][0]
        path.write_text(path.read_text().replace("run: fresh ", "run: fresh %s " % flavour, 1))
        released[flavour] = read_released(tmp_path / flavour)

    lines = report(CORNER, signoffs, released, "kit.lib", kit)

    assert lines[1].startswith("run: python -m fidal.report.histogram, revision ")
    assert lines[2:4] == ["plain: signoff 1.6c, %s" % folders["plain"],
                          "extracted: signoff 1.6c, %s" % folders["extracted"]]
    assert lines[4] == "libraries read:"
    for line, flavour in zip(lines[5:7], FLAVOURS):
        assert line.startswith("  %s/%s.lib: generated by fidal (python -m fidal fresh); run: fresh %s "
                               % (tmp_path / flavour, DFXTP, flavour))
    assert lines[7] == "  kit: kit.lib"
    assert lines[-1].split()[:3] == [DFXTP, "D", "capacitance"]
