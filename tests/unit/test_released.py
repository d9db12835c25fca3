import re

import pytest

from fidal import FLAVOURS, released_lib
from fidal.liberty.header import parse, read_header
from fidal.liberty.tables import table_index, table_values, unquote
from fidal.liberty.writer import cell_text, library_text, output_limits
from kit_once import CORNER, kit

FOLDER = released_lib("plain", CORNER)
LIBRARIES = sorted(path for flavour in FLAVOURS for path in released_lib(flavour, CORNER).glob("*.lib"))
CLEARED = "sky130_fd_sc_hd__dfrtp_1.lib"

# the writer finds both limits from the loads and slews as printed; max_transition is then
# rounded to its seventh decimal
HALF_DIGIT = 0.5e-7


def input_slews(cell):
    slews = []
    for pin in cell.get_groups("pin"):
        output = unquote(pin["direction"]) == "output"
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                first, second = table_index(timing, table.group_name)
                slews += first if output or second is None else first + second
    if not slews:
        raise ValueError("%s has no input slew index" % unquote(cell.args[0]))
    return max(slews)


def output_arcs(pin, header):
    """The timing groups of an output pin as the writer takes them, in seconds and farads."""
    arcs = []
    for timing in pin.get_groups("timing"):
        names = [g.group_name for g in timing.groups]
        first, second = table_index(timing, names[0])
        arcs.append({"related": unquote(timing["related_pin"]), "output": unquote(pin.args[0]),
                     "timing_type": unquote(timing["timing_type"]),
                     "timing_sense": unquote(timing["timing_sense"]),
                     "when": timing.get("when") and unquote(timing["when"]),
                     "index_1": [s * header.time_unit for s in first],
                     "index_2": [c * header.cap_unit for c in second],
                     "tables": {name: (table_values(timing, name) * header.time_unit).tolist() for name in names}})
    return arcs


def output_pin(cell, name):
    return next(p for p in cell.get_groups("pin") if unquote(p.args[0]) == name)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_libraries_committed(flavour):
    found = {path.name for path in released_lib(flavour, CORNER).glob("*.lib")}
    assert found >= {"sky130_fd_sc_hd__dfxtp_4.lib", CLEARED}


def check_output_limits(text, name):
    header = read_header(name, text)
    cells = parse(text, name).get_groups("cell")
    assert cells

    for cell in cells:
        limit = input_slews(cell) * header.time_unit
        outputs = [p for p in cell.get_groups("pin") if unquote(p["direction"]) == "output"]
        assert outputs
        for pin in outputs:
            capacitance, transition = output_limits(output_arcs(pin, header), limit, header.time_unit,
                                                    header.cap_unit)
            written_capacitance = float(pin["max_capacitance"]) * header.cap_unit
            written_transition = float(pin["max_transition"]) * header.time_unit

            assert written_transition <= limit
            assert written_capacitance == pytest.approx(capacitance, rel=1e-12, abs=0)
            assert written_transition == pytest.approx(transition, abs=HALF_DIGIT * header.time_unit)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: "%s-%s" % (path.parent.parent.name, path.stem))
def test_output_limits_against_own_tables(path):
    check_output_limits(path.read_text(), str(path))


@pytest.fixture(scope="module")
def rewritten():
    """The committed dfrtp_1 arcs, less the unconditional clear group, written again."""
    path = FOLDER / CLEARED
    text = path.read_text()
    header = read_header(str(path), text)
    q = output_pin(parse(text, str(path)).get_groups("cell")[0], "Q")
    arcs = [arc for arc in output_arcs(q, header) if arc["when"] or arc["timing_type"] != "clear"]
    assert [arc["when"] for arc in arcs] == [None, "CLK&D", "CLK&!D", "!CLK&D", "!CLK&!D"]
    result = {"cell": "sky130_fd_sc_hd__dfrtp_1", "arcs": arcs, "constraints": [],
              "capacitance": {"CLK": {"rise": 1.7e-15, "fall": 1.8e-15},
                              "RESET_B": {"rise": 3.5e-15, "fall": 3.3e-15}}}
    kit_header = kit().header(CORNER)
    written, templates = cell_text(result, kit().cell_group(CORNER, "dfrtp_1"), kit_header, 25.024)
    return library_text(kit_header, "fidal_test", [(written, templates)], "written again for a test")


def test_rewritten_keeps_the_committed_clear_group_and_limits(rewritten):
    path = FOLDER / CLEARED
    text = path.read_text()
    header = read_header(str(path), text)
    committed = output_pin(parse(text, str(path)).get_groups("cell")[0], "Q")
    again = output_pin(parse(rewritten, "rewritten").get_groups("cell")[0], "Q")
    for name in ("max_capacitance", "max_transition"):
        assert float(again[name]) == float(committed[name])
    first, second = ([arc for arc in output_arcs(q, header) if arc["timing_type"] == "clear" and not arc["when"]]
                     for q in (committed, again))
    assert len(first) == len(second) == 1
    assert first[0]["tables"] == second[0]["tables"]


def test_rewritten_from_committed_tables(rewritten):
    # the rising_edge rise_transition passes 1.5 ns between the two greatest loads
    q = output_pin(parse(rewritten, "rewritten").get_groups("cell")[0], "Q")
    assert 0.0658824 < float(q["max_capacitance"]) < 0.174876
    assert 1.4999 < float(q["max_transition"]) <= 1.5
    check_output_limits(rewritten, "rewritten")


def edited(text, name, step):
    """text with Q's attribute name moved by step."""
    start = text.index('pin ("Q")')
    value = re.search(r"%s : ([0-9.]+);" % name, text[start:]).group(1)
    return text[:start] + text[start:].replace("%s : %s;" % (name, value),
                                               "%s : %.7f;" % (name, float(value) + step), 1)


@pytest.mark.parametrize("name, step", [
    ("max_capacitance", 1e-7), ("max_capacitance", -1e-7), ("max_transition", 1e-6), ("max_transition", -1e-6)])
def test_check_finds_an_edited_limit(rewritten, name, step):
    with pytest.raises(AssertionError):
        check_output_limits(edited(rewritten, name, step), "edited")


def test_check_finds_a_transition_past_the_limit(rewritten):
    # just past 1.5 ns, where the written value floors its load: not the slew at that load
    past = re.sub(r"max_transition : 1\.4999\d+;", "max_transition : 1.5000001;", rewritten, count=1)
    assert past != rewritten
    with pytest.raises(AssertionError):
        check_output_limits(past, "edited")


@pytest.mark.parametrize("pattern, replacement", [
    (r'(rise_transition \("del_1_7_7"\) \{\s*index_1\([^)]*\);\s*index_2\([^)]*\);\s*values\()"[^"]*", ', r"\1"),
    (r'(rise_transition \("del_1_7_7"\) \{\s*index_1\([^)]*\);\s*index_2\([^)]*\);\s*values\("[^,]*), ', r"\1; "),
])
def test_check_fails_on_a_garbled_table(rewritten, pattern, replacement):
    # a row left out, and an entry run into the next
    garbled = re.sub(pattern, replacement, rewritten, count=1)
    assert garbled != rewritten
    with pytest.raises((KeyError, ValueError)):
        check_output_limits(garbled, "garbled")


def test_check_fails_without_an_output(rewritten):
    with pytest.raises(AssertionError):
        check_output_limits(rewritten.replace('direction : "output";', 'direction : "input";'), "no output")
