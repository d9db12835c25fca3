import copy
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from fidal.cells import cell as describe
from fidal.liberty.tables import find_timing
from fidal.liberty.writer import (cell_text, crossing_load, library_text, merge, output_limits, sdf_cond,
                                  slew_limit, state_function, statetable, template_name)
from kit_once import CORNER, kit

PS = 1e-12
FF = 1e-15


def dfrtp_result():
    return {
        "cell": "sky130_fd_sc_hd__dfrtp_1", "corner": CORNER, "constraint_load": 0.5 * FF,
        "arcs": [{
            "related": "RESET_B", "output": "Q", "timing_type": "clear", "timing_sense": "positive_unate",
            "index_1": [10 * PS, 500 * PS], "index_2": [0.5 * FF, 10 * FF, 100 * FF], "worst_midpoint": 0.1 * PS,
            "tables": {"cell_fall": [[123 * PS, 150 * PS, 300 * PS], [200 * PS, 230 * PS, 380 * PS]],
                       "fall_transition": [[40 * PS, 60 * PS, 400 * PS], [50 * PS, 70 * PS, 410 * PS]]},
        }],
        "constraints": [
            {"pin": "D", "related": "CLK", "timing_type": "setup_rising", "rule": "output_edge",
             "tables": {"rise_constraint": {
                 "index_1": [10 * PS, 500 * PS], "index_2": [10 * PS, 200 * PS, 1000 * PS],
                 "values": [[50 * PS, 80 * PS, 200 * PS], [20 * PS, 60 * PS, 170 * PS]],
                 "worst_midpoint": 0.2 * PS}}},
            {"pin": "RESET_B", "related": "RESET_B", "timing_type": "min_pulse_width", "rule": "output_edge",
             "tables": {"fall_constraint": {
                 "index_1": [10 * PS, 200 * PS, 1000 * PS], "index_2": None,
                 "values": [[300 * PS], [320 * PS], [400 * PS]], "worst_midpoint": 0.3 * PS}}},
        ],
        "capacitance": {"CLK": {"rise": 1.7 * FF, "fall": 1.8 * FF},
                        "D": {"rise": 1.9 * FF, "fall": 1.7 * FF},
                        "RESET_B": {"rise": 3.5 * FF, "fall": 3.3 * FF}},
    }


def dfxtp_result():
    result = dfrtp_result()
    result["cell"] = "sky130_fd_sc_hd__dfxtp_4"
    result["arcs"] = [{
        "related": "CLK", "output": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
        "index_1": [10 * PS, 500 * PS, 1500 * PS], "index_2": [0.5 * FF, 200 * FF], "worst_midpoint": 0.1 * PS,
        "tables": {name: [[300 * PS, 900 * PS], [350 * PS, 950 * PS], [600 * PS, 1200 * PS]]
                   for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
    }]
    setup = result["constraints"][0]["tables"]["rise_constraint"]
    setup.update(index_1=[10 * PS, 500 * PS, 1500 * PS], index_2=[10 * PS, 500 * PS, 1500 * PS],
                 values=[[50 * PS, 80 * PS, 200 * PS], [20 * PS, 60 * PS, 170 * PS], [10 * PS, 40 * PS, 150 * PS]])
    result["constraints"] = result["constraints"][:1]
    del result["capacitance"]["RESET_B"]
    return result


def library(result, kit_cell, header):
    text, templates = cell_text(result, kit_cell, header, 25.024)
    return library_text(header, "fidal_test", [(text, templates)], "generated for a test")


def plain(value):
    return str(value).strip('"')


def pin(parsed, name):
    return parsed.get_groups("cell")[0].get_groups("pin", name)[0]


def numbers(group, name):
    return group.get_array(name).tolist()


def template_names(parsed):
    return {plain(t.args[0]) for t in parsed.get_groups("lu_table_template")}


@pytest.fixture(scope="module")
def header():
    return kit().header(CORNER)


@pytest.fixture(scope="module")
def kit_cell():
    return kit().cell_group(CORNER, "dfrtp_1")


@pytest.fixture(scope="module")
def written(kit_cell, header):
    return library(dfrtp_result(), kit_cell, header)


@pytest.fixture(scope="module")
def parsed(written):
    return parse_liberty(written)


def test_first_line_names_generator(written, parsed):
    assert written.splitlines()[0] == "/* generated for a test */"
    assert plain(parsed.args[0]) == "fidal_test"


def test_clear_arc_in_ns_and_pf(parsed):
    timing = pin(parsed, "Q").get_groups("timing")[0]
    assert plain(timing["related_pin"]) == "RESET_B"
    assert plain(timing["timing_type"]) == "clear"
    assert [g.group_name for g in timing.groups] == ["cell_fall", "fall_transition"]

    cell_fall = timing.get_groups("cell_fall")[0]
    assert numbers(cell_fall, "index_1") == [pytest.approx([0.01, 0.5])]
    assert numbers(cell_fall, "index_2") == [pytest.approx([0.0005, 0.01, 0.1])]
    assert numbers(cell_fall, "values") == [pytest.approx([0.123, 0.15, 0.3]), pytest.approx([0.2, 0.23, 0.38])]


def test_setup_table(parsed):
    timing = pin(parsed, "D").get_groups("timing")[0]
    assert plain(timing["timing_type"]) == "setup_rising"
    assert plain(timing["related_pin"]) == "CLK"

    table = timing.get_groups("rise_constraint")[0]
    assert plain(table.args[0]) == "vio_2_3_1"
    assert numbers(table, "index_2") == [pytest.approx([0.01, 0.2, 1.0])]
    assert numbers(table, "values") == [pytest.approx([0.05, 0.08, 0.2]), pytest.approx([0.02, 0.06, 0.17])]


def test_pulse_width_one_row(parsed):
    timing = pin(parsed, "RESET_B").get_groups("timing")[0]
    assert plain(timing["timing_type"]) == "min_pulse_width"

    table = timing.get_groups("fall_constraint")[0]
    assert plain(table.args[0]) == "constraint_3_0_1"
    assert table.get("index_2") is None
    assert numbers(table, "values") == [pytest.approx([0.3, 0.32, 0.4])]


def test_capacitance_in_pf(parsed):
    clock = pin(parsed, "CLK")
    assert float(clock["rise_capacitance"]) == pytest.approx(0.0017)
    assert float(clock["fall_capacitance"]) == pytest.approx(0.0018)
    assert float(clock["capacitance"]) == pytest.approx(0.00175)
    assert plain(clock["clock"]) == "true"
    assert plain(pin(parsed, "D")["clock"]) == "false"


def test_templates_fit_tables(parsed):
    templates = {plain(t.args[0]): t for t in parsed.get_groups("lu_table_template")}
    assert {"del_1_2_3", "vio_2_3_1", "constraint_3_0_1"} <= set(templates)

    tables = [table for p in parsed.get_groups("cell")[0].get_groups("pin")
              for timing in p.get_groups("timing") for table in timing.groups]
    assert len(tables) == 4
    for table in tables:
        template = templates[plain(table.args[0])]
        for index in ("index_1", "index_2"):
            if table.get(index) is None:
                assert template.get(index) is None
            else:
                assert template.get_array(index).shape == table.get_array(index).shape


def test_kit_templates_replaced(parsed):
    assert "del_1_7_7" not in template_names(parsed)
    assert "driver_waveform_template" in template_names(parsed)
    assert parsed.get_groups("normalized_driver_waveform", "driver_waveform_template")


def test_ff_clear(parsed):
    ff = parsed.get_groups("cell")[0].get_groups("ff")[0]
    assert plain(ff["clear"]) == "!RESET_B"
    assert plain(ff["clocked_on"]) == "CLK"


def test_pins_name_power(parsed):
    pins = parsed.get_groups("cell")[0].get_groups("pin")
    assert sorted(plain(p.args[0]) for p in pins) == ["CLK", "D", "Q", "RESET_B"]
    for group in pins:
        assert plain(group["related_power_pin"]) == "VPWR"
        assert plain(group["related_ground_pin"]) == "VGND"


@pytest.mark.parametrize("clock_first", [True, False])
def test_maxima_either_order(kit_cell, header, clock_first):
    result = dfrtp_result()
    clock = copy.deepcopy(dfxtp_result()["arcs"][0])
    result["arcs"] = [clock] + result["arcs"] if clock_first else result["arcs"] + [clock]
    parsed = parse_liberty(library(result, kit_cell, header))

    assert float(pin(parsed, "Q")["max_capacitance"]) == pytest.approx(0.2)
    assert float(pin(parsed, "Q")["max_transition"]) == pytest.approx(1.2)
    # an input's own slews: D's setup index reaches 1.0 ns
    assert float(pin(parsed, "D")["max_transition"]) == pytest.approx(1.0)


def test_unknown_cell(kit_cell, header):
    result = dfrtp_result()
    result["cell"] = "sky130_fd_sc_hd__dfxbp_1"
    with pytest.raises(KeyError):
        cell_text(result, kit_cell, header, 25.024)


def test_merge_two_cells(written, header):
    other = library(dfxtp_result(), kit().cell_group(CORNER, "dfxtp_4"), header)
    merged = merge([written, other], "fidal_tt", "merged for a test")
    parsed = parse_liberty(merged)

    assert merged.startswith("/* merged for a test */")
    assert plain(parsed.args[0]) == "fidal_tt"
    assert [plain(c.args[0]) for c in parsed.get_groups("cell")] == [
        "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_4"]
    assert template_names(parsed) == {"del_1_2_3", "del_1_3_2", "vio_2_3_1", "vio_3_3_1",
                                      "constraint_3_0_1", "driver_waveform_template"}
    cell_fall = pin(parsed, "Q").get_groups("timing")[0].get_groups("cell_fall")[0]
    assert numbers(cell_fall, "values")[0] == pytest.approx([0.123, 0.15, 0.3])


def test_merge_same_cell_twice(written):
    with pytest.raises(ValueError):
        merge([written, written], "fidal_tt", "merged for a test")


def test_merge_nothing():
    with pytest.raises(ValueError):
        merge([], "fidal_tt", "merged for a test")


def test_merge_no_cell():
    with pytest.raises(ValueError):
        merge(["library (x) {\n}\n"], "fidal_tt", "merged for a test")


@pytest.mark.parametrize("kind, shape, name", [
    ("delay", (7, 7), "del_1_7_7"),
    ("delay", (2, 3), "del_1_2_3"),
    ("constraint", (2, 3), "vio_2_3_1"),
    ("constraint", (3, 2), "vio_3_2_1"),
    ("constraint", (3, 0), "constraint_3_0_1"),
    ("constraint", (3,), "constraint_3_0_1"),
])
def test_template_name(kind, shape, name):
    assert template_name(kind, shape) == name


def test_template_name_unknown_kind():
    with pytest.raises((KeyError, ValueError)):
        template_name("power", (2, 3))


STATES = ("CLK&D", "CLK&!D", "!CLK&D", "!CLK&!D")


def states_result():
    """dfrtp_1 with its clear arc in the four states of CLK and D; each state is the slowest
    somewhere."""
    result = dfrtp_result()
    clock = copy.deepcopy(dfxtp_result()["arcs"][0])
    clock.update(when=None, index_1=[10 * PS, 500 * PS], index_2=[0.5 * FF, 10 * FF, 100 * FF],
                 tables={name: [[300 * PS, 400 * PS, 900 * PS], [350 * PS, 450 * PS, 950 * PS]]
                         for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
    template = result["arcs"][0]
    arcs = [clock]
    for k, state in enumerate(STATES):
        arc = copy.deepcopy(template)
        arc["when"] = state
        arc["tables"]["cell_fall"][0][k % 3] += (k + 1) * PS
        arc["tables"]["fall_transition"][1][(k + 1) % 3] += (k + 1) * PS
        arcs.append(arc)
    result["arcs"] = arcs
    return result


def clear_groups(parsed):
    return [t for t in pin(parsed, "Q").get_groups("timing") if plain(t["timing_type"]) == "clear"]


@pytest.mark.parametrize("reverse", [False, True])
def test_unconditional_clear_is_slowest_state(kit_cell, header, reverse):
    result = states_result()
    if reverse:
        result["arcs"] = result["arcs"][:1] + result["arcs"][:0:-1]
    groups = clear_groups(parse_liberty(library(result, kit_cell, header)))

    unconditional = groups[-1]
    assert unconditional.get("when") is None
    assert sorted(plain(g["when"]) for g in groups[:-1]) == sorted(STATES)
    assert plain(unconditional["related_pin"]) == "RESET_B"
    assert plain(unconditional["timing_sense"]) == "positive_unate"
    assert [g.group_name for g in unconditional.groups] == ["cell_fall", "fall_transition"]
    # CLK&D adds 1 ps at (0, 0), CLK&!D 2 ps at (0, 1), !CLK&D 3 ps at (0, 2) and !CLK&!D 4 ps
    # at (0, 0) of cell_fall; fall_transition gains 1 to 4 ps at (1, 1), (1, 2), (1, 0), (1, 1)
    assert numbers(unconditional.get_groups("cell_fall")[0], "values") == [
        pytest.approx([0.127, 0.152, 0.303]), pytest.approx([0.2, 0.23, 0.38])]
    assert numbers(unconditional.get_groups("fall_transition")[0], "values") == [
        pytest.approx([0.04, 0.06, 0.4]), pytest.approx([0.053, 0.074, 0.412])]


def test_unconditional_after_the_states(kit_cell, header):
    parsed = parse_liberty(library(states_result(), kit_cell, header))
    timing = pin(parsed, "Q").get_groups("timing")
    assert [(plain(t["timing_type"]), t.get("when") and plain(t["when"])) for t in timing] == [
        ("rising_edge", None)] + [("clear", state) for state in STATES] + [("clear", None)]


def test_readers_tell_unconditional_from_states(kit_cell, header):
    cell = parse_liberty(library(states_result(), kit_cell, header)).get_groups("cell")[0]
    assert find_timing(cell, "Q", "RESET_B", "clear").get("when") is None
    assert plain(find_timing(cell, "Q", "RESET_B", "clear", "!CLK&D")["when"]) == "!CLK&D"
    with pytest.raises(KeyError, match="when CLK"):
        find_timing(cell, "Q", "RESET_B", "clear", "CLK")


def test_no_second_unconditional(kit_cell, header):
    result = states_result()
    result["arcs"].append(copy.deepcopy(dfrtp_result()["arcs"][0]))
    assert len(clear_groups(parse_liberty(library(result, kit_cell, header)))) == 5


def test_lone_unconditional_stays_alone(parsed):
    assert len(clear_groups(parsed)) == 1


@pytest.mark.parametrize("key, value", [
    ("index_1", [10 * PS, 510 * PS]),
    ("index_2", [0.5 * FF, 10 * FF, 101 * FF]),
    ("index_2", [0.5 * FF, 10 * FF, 50 * FF, 100 * FF]),
])
def test_states_with_other_indices(kit_cell, header, key, value):
    result = states_result()
    result["arcs"][3][key] = value
    with pytest.raises(ValueError, match=r"RESET_B to Q clear when !CLK&D: %s" % key):
        cell_text(result, kit_cell, header, 25.024)


def test_states_with_other_tables(kit_cell, header):
    result = states_result()
    del result["arcs"][2]["tables"]["fall_transition"]
    with pytest.raises(ValueError, match="CLK&!D"):
        cell_text(result, kit_cell, header, 25.024)


@pytest.mark.parametrize("odd", [1, 4])
def test_states_with_other_sense_give_non_unate(kit_cell, header, odd):
    result = states_result()
    result["arcs"][odd]["timing_sense"] = "negative_unate"
    groups = clear_groups(parse_liberty(library(result, kit_cell, header)))
    assert plain(groups[-1]["timing_sense"]) == "non_unate"
    assert [plain(g["timing_sense"]) for g in groups[:-1]] == [
        "negative_unate" if k == odd else "positive_unate" for k in range(1, 5)]


def test_states_of_one_sense_keep_it(kit_cell, header):
    groups = clear_groups(parse_liberty(library(states_result(), kit_cell, header)))
    assert {plain(g["timing_sense"]) for g in groups} == {"positive_unate"}


SDF_CONDS = {"CLK&D": "CLK==1'b1 && D==1'b1", "CLK&!D": "CLK==1'b1 && D==1'b0",
             "!CLK&D": "CLK==1'b0 && D==1'b1", "!CLK&!D": "CLK==1'b0 && D==1'b0"}


def test_state_groups_carry_sdf_cond(kit_cell, header):
    groups = clear_groups(parse_liberty(library(states_result(), kit_cell, header)))
    assert groups[-1].get("sdf_cond") is None
    assert {plain(g["when"]): plain(g["sdf_cond"]) for g in groups[:-1]} == SDF_CONDS


def test_lone_unconditional_has_no_sdf_cond(parsed):
    assert all(t.get("sdf_cond") is None for t in pin(parsed, "Q").get_groups("timing"))


@pytest.mark.parametrize("when, cond", [("SCE", "SCE==1'b1"), ("!SCD&!SCE", "SCD==1'b0 && SCE==1'b0"),
                                        (" D & SCE ", "D==1'b1 && SCE==1'b1")])
def test_sdf_cond_by_hand(when, cond):
    assert sdf_cond(when) == cond


@pytest.mark.parametrize("when", ["CLK|D", "CLK&", "", "!(CLK&D)", "CLK^D"])
def test_sdf_cond_of_a_garbled_when_fails(when):
    with pytest.raises(ValueError, match="product of pin levels"):
        sdf_cond(when)


def two_states(slow_first):
    """dfrtp_1 with its clear arc in two states, one slower at every entry of both tables."""
    result = dfrtp_result()
    fast, slow = copy.deepcopy(result["arcs"][0]), copy.deepcopy(result["arcs"][0])
    fast["when"], slow["when"] = "CLK&D", "!CLK&!D"
    for name, table in slow["tables"].items():
        slow["tables"][name] = [[value + (1 + k + 3 * r) * PS for k, value in enumerate(row)]
                                for r, row in enumerate(table)]
    result["arcs"] = [slow, fast] if slow_first else [fast, slow]
    return result, fast, slow


@pytest.mark.parametrize("slow_first", [False, True])
def test_two_states_unconditional_is_the_slower(kit_cell, header, slow_first):
    result, fast, slow = two_states(slow_first)
    groups = clear_groups(parse_liberty(library(result, kit_cell, header)))
    assert [g.get("when") and plain(g["when"]) for g in groups] == [
        arc["when"] for arc in result["arcs"]] + [None]
    by_when = {g.get("when") and plain(g["when"]): g for g in groups}
    for name in ("cell_fall", "fall_transition"):
        def table(group):
            return numbers(group.get_groups(name)[0], "values")
        expected = [[v / 1e-9 for v in row] for row in slow["tables"][name]]
        assert table(by_when[None]) == [pytest.approx(row, abs=1e-7) for row in expected]
        assert table(by_when["!CLK&!D"]) == [pytest.approx(row, abs=1e-7) for row in expected]
        assert table(by_when["CLK&D"]) == [pytest.approx([v / 1e-9 for v in row], abs=1e-7)
                                           for row in fast["tables"][name]]
    assert plain(by_when["CLK&D"]["sdf_cond"]) == "CLK==1'b1 && D==1'b1"
    assert plain(by_when["!CLK&!D"]["sdf_cond"]) == "CLK==1'b0 && D==1'b0"


def scan_states_result(order):
    """sdfxtp_2 with its CLK to Q arc in its four side states, as its description names them;
    the states in order are slowest in rising order at (0, 0), so that the last is slowest."""
    result = sdfxtp_result()
    template = result["arcs"][0]
    arcs = []
    for rank, arc in enumerate(order):
        state = copy.deepcopy(template)
        state["when"] = arc.when
        for name, table in state["tables"].items():
            table[0][0] += (rank + 1) * (PS if not name.endswith("_power") else FJ)
            table[2][1] += (len(order) - rank) * (PS if not name.endswith("_power") else FJ)
        arcs.append(state)
    result["arcs"] = arcs
    return result


@pytest.mark.parametrize("reverse", [False, True])
def test_scan_clock_states_written_with_their_conditions(header, reverse):
    arcs = [arc for arc in describe("sdfxtp_2").arcs if arc.related == "CLK"]
    assert [arc.when for arc in arcs] == ["!SCD&!SCE", "SCD&!SCE", "!D&SCE", "D&SCE"]
    order = arcs[::-1] if reverse else arcs
    result = scan_states_result(order)
    parsed = parse_liberty(library(result, kit().cell_group(CORNER, "sdfxtp_2"), header))
    groups = pin(parsed, "Q").get_groups("timing")
    assert [g.get("when") and plain(g["when"]) for g in groups] == [arc.when for arc in order] + [None]
    assert groups[-1].get("sdf_cond") is None
    assert [plain(g["sdf_cond"]) for g in groups[:-1]] == [sdf_cond(arc.when) for arc in order]
    assert {plain(g["timing_sense"]) for g in groups} == {"non_unate"}
    # (0, 0) is slowest in the last state listed, (2, 1) in the first
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        written = numbers(groups[-1].get_groups(name)[0], "values")
        assert written[0][0] == pytest.approx(0.3 + 0.001 * len(order), abs=1e-7)
        assert written[2][1] == pytest.approx(1.2 + 0.001 * len(order), abs=1e-7)
        assert written[1] == pytest.approx([0.35, 0.95], abs=1e-7)
        for group, state in zip(groups[:-1], result["arcs"]):
            assert numbers(group.get_groups(name)[0], "values") == [
                pytest.approx([v / 1e-9 for v in row], abs=1e-7) for row in state["tables"][name]]
    # one internal_power group, from the unconditional arc: the greatest energy of the states
    power, = pin(parsed, "Q").get_groups("internal_power")
    assert numbers(power.get_groups("rise_power")[0], "values")[0][0] == pytest.approx(
        0.020 + 0.001 * len(order), abs=1e-7)


def test_state_table_garbled(kit_cell, header):
    result = states_result()
    result["arcs"][2]["tables"]["cell_fall"][1] = [200 * PS, 230 * PS]
    with pytest.raises(ValueError, match="CLK&!D: cell_fall"):
        cell_text(result, kit_cell, header, 25.024)


def near(value):
    # approx's own floor of 1e-12 would pass any load in farads or slew in seconds
    return pytest.approx(value, rel=1e-9, abs=0)


def transition_arc(rows, loads=(1 * FF, 10 * FF, 100 * FF), name="rise_transition"):
    return {"related": "CLK", "output": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
            "when": None, "index_1": [10 * PS, 500 * PS][:len(rows)], "index_2": list(loads),
            "tables": {name: rows}}


def test_crossing_by_hand():
    # 1000 ps at 10 fF to 2000 ps at 100 fF passes 1500 ps half way, at 55 fF
    assert crossing_load([1 * FF, 10 * FF, 100 * FF], [100 * PS, 1000 * PS, 2000 * PS],
                         1500 * PS) == near(55 * FF)


def test_crossing_in_the_first_span():
    # 1500 ps lies a fifth of the way from 1000 ps to 3500 ps: 1 + 9 / 5 fF
    assert crossing_load([1 * FF, 10 * FF], [1000 * PS, 3500 * PS], 1500 * PS) == near(2.8 * FF)


def test_at_the_limit_is_within():
    assert crossing_load([1 * FF, 10 * FF, 100 * FF], [100 * PS, 500 * PS, 1500 * PS], 1500 * PS) is None


def test_just_past_the_limit_crosses():
    load = crossing_load([1 * FF, 10 * FF, 100 * FF], [100 * PS, 500 * PS, 1500.001 * PS], 1500 * PS)
    assert load is not None and 99.99 * FF < load < 100 * FF


def test_least_load_at_the_limit():
    assert crossing_load([1 * FF, 10 * FF], [1500 * PS, 1600 * PS], 1500 * PS) == near(1 * FF)


def test_least_load_past_the_limit():
    with pytest.raises(ValueError, match="least load"):
        crossing_load([1 * FF, 10 * FF], [1500.001 * PS, 1600 * PS], 1500 * PS)


def test_limits_by_hand():
    # rows cross 1500 ps at 55 fF and at 10 + 90 * 300 / 900 = 40 fF; at 40 fF the first row is
    # at 1000 + 30 / 90 * 1000 ps
    arc = transition_arc([[100 * PS, 1000 * PS, 2000 * PS], [100 * PS, 1200 * PS, 2100 * PS]])
    capacitance, transition = output_limits([arc], 1500 * PS)
    assert capacitance == near(40 * FF)
    assert transition == near(1500 * PS)


def test_limits_never_crossed():
    arc = transition_arc([[100 * PS, 900 * PS, 1400 * PS], [100 * PS, 950 * PS, 1500 * PS]])
    assert output_limits([arc], 1500 * PS) == (near(100 * FF), near(1500 * PS))


@pytest.mark.parametrize("reverse", [False, True])
def test_least_over_two_tables(reverse):
    # 55 fF and 10 + 90 * 500 / 1500 = 40 fF
    first = transition_arc([[100 * PS, 1000 * PS, 2000 * PS]])
    second = transition_arc([[100 * PS, 1000 * PS, 2500 * PS]], name="fall_transition")
    arcs = [second, first] if reverse else [first, second]
    capacitance, transition = output_limits(arcs, 1500 * PS)
    assert capacitance == near(40 * FF)
    assert transition == near(1500 * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_slew_at_the_load_from_either_table(reverse):
    # one table sets 55 fF; there the other, which never crosses, is at 900 + 45 / 90 * 500 ps
    first = transition_arc([[100 * PS, 1000 * PS, 2000 * PS]])
    second = transition_arc([[1000 * PS, 1100 * PS, 1400 * PS]], loads=(1 * FF, 10 * FF, 50 * FF),
                            name="fall_transition")
    arcs = [second, first] if reverse else [first, second]
    assert output_limits(arcs, 1500 * PS) == (near(55 * FF), near(1500 * PS))
    crossed = transition_arc([[100 * PS, 1000 * PS, 1200 * PS]])
    arcs = [second, crossed] if reverse else [crossed, second]
    assert output_limits(arcs, 1500 * PS) == (near(100 * FF), near(1400 * PS))


def test_no_load_meets_the_limit():
    arc = transition_arc([[100 * PS, 1000 * PS, 2000 * PS], [1600 * PS, 1700 * PS, 2100 * PS]])
    with pytest.raises(ValueError, match="no output load meets it"):
        output_limits([arc], 1500 * PS)


@pytest.mark.parametrize("rows, loads", [
    ([], (1 * FF, 10 * FF, 100 * FF)),
    ([[100 * PS, 1000 * PS]], (1 * FF, 10 * FF, 100 * FF)),
    ([[100 * PS, "fast", 2000 * PS]], (1 * FF, 10 * FF, 100 * FF)),
    ([[100 * PS, float("nan"), 2000 * PS]], (1 * FF, 10 * FF, 100 * FF)),
    ([[100 * PS, None, 2000 * PS]], (1 * FF, 10 * FF, 100 * FF)),
    ([[100 * PS, 1000 * PS, 2000 * PS]], (1 * FF, 100 * FF, 10 * FF)),
    ([[]], ()),
])
def test_garbled_transition_table(rows, loads):
    arc = transition_arc(rows, loads=loads)
    if not rows:
        arc["index_1"] = [10 * PS]
    with pytest.raises(ValueError):
        output_limits([arc], 1500 * PS)


def test_no_transition_table():
    with pytest.raises(ValueError, match="no transition table"):
        output_limits([transition_arc([[100 * PS, 1000 * PS, 2000 * PS]], name="cell_rise")], 1500 * PS)


@pytest.mark.parametrize("arc_slew, check_slew, greatest", [
    (1500 * PS, 1000 * PS, 1500 * PS), (1000 * PS, 1500 * PS, 1500 * PS)])
def test_slew_limit_either_side(arc_slew, check_slew, greatest):
    result = dfrtp_result()
    result["arcs"][0]["index_1"] = [10 * PS, arc_slew]
    result["constraints"][0]["tables"]["rise_constraint"]["index_2"] = [10 * PS, 200 * PS, check_slew]
    assert slew_limit(result) == greatest


def test_no_slew_index():
    result = dfrtp_result()
    result["arcs"], result["constraints"] = [], []
    with pytest.raises(ValueError, match="no input slew index"):
        slew_limit(result)


def test_q_limited_by_the_greatest_input_slew(kit_cell, header):
    # the cell's slews reach 1.0 ns; the clear arc's second row crosses it at
    # 10 + 90 * 300 / 900 = 40 fF, where its first row is at 600 + 30 / 90 * 800 ps
    result = dfrtp_result()
    result["arcs"][0]["tables"]["fall_transition"] = [[40 * PS, 600 * PS, 1400 * PS],
                                                      [50 * PS, 700 * PS, 1600 * PS]]
    q = pin(parse_liberty(library(result, kit_cell, header)), "Q")
    assert 0.04 - 1e-7 <= float(q["max_capacitance"]) <= 0.04
    assert float(q["max_transition"]) == pytest.approx(1.0)


def test_q_past_the_limit_at_least_load(kit_cell, header):
    result = dfrtp_result()
    result["arcs"][0]["tables"]["fall_transition"][1][0] = 1001 * PS
    with pytest.raises(ValueError, match="RESET_B to Q clear: fall_transition at input slew 0.5 ns"):
        cell_text(result, kit_cell, header, 25.024)


# power

FJ = 1e-15


def sdfxtp_result():
    result = dfxtp_result()
    result["cell"] = "sky130_fd_sc_hd__sdfxtp_2"
    arc = result["arcs"][0]
    arc["tables"]["rise_power"] = [[20 * FJ, 21 * FJ], [22 * FJ, 23 * FJ], [24 * FJ, 26 * FJ]]
    arc["tables"]["fall_power"] = [[30 * FJ, 31 * FJ], [32 * FJ, 33 * FJ], [34 * FJ, 36 * FJ]]
    result["capacitance"].update(SCD={"rise": 1.8 * FF, "fall": 1.7 * FF}, SCE={"rise": 3.3 * FF, "fall": 3.1 * FF})
    for scan_pin in ("SCD", "SCE"):
        result["constraints"].append({**copy.deepcopy(result["constraints"][0]), "pin": scan_pin})
    result["leakage"] = [{"when": "CLK&D&SCD&SCE&Q", "power": 20e-12},
                         {"when": "!CLK&D&SCD&SCE&Q", "power": 40e-12}]
    result["input_power"] = {"SCE": {"index_1": [10 * PS, 100 * PS, 1500 * PS], "rise_power": [1 * FJ, 2 * FJ, 3 * FJ],
                                     "fall_power": [-1 * FJ, 12 * FJ, 13 * FJ], "states": ["CLK&D&SCD&SCE&Q"]}}
    return result


@pytest.fixture(scope="module")
def scan(header):
    return parse_liberty(library(sdfxtp_result(), kit().cell_group(CORNER, "sdfxtp_2"), header))


def test_leakage_in_nanowatts(scan):
    cell = scan.get_groups("cell")[0]
    states = {plain(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert states == {"CLK&D&SCD&SCE&Q": pytest.approx(0.02), "!CLK&D&SCD&SCE&Q": pytest.approx(0.04)}
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.03)


def test_input_energy_in_picojoules(scan):
    power = pin(scan, "SCE").get_groups("internal_power")[0]
    assert numbers(power.get_groups("rise_power")[0], "values") == [pytest.approx([0.001, 0.002, 0.003])]
    assert numbers(power.get_groups("fall_power")[0], "values") == [pytest.approx([-0.001, 0.012, 0.013])]
    assert numbers(power.get_groups("fall_power")[0], "index_1") == [pytest.approx([0.01, 0.1, 1.5])]
    assert not pin(scan, "D").get_groups("internal_power")


def test_output_energy_per_related_pin(scan):
    power, = pin(scan, "Q").get_groups("internal_power")
    assert plain(power["related_pin"]) == "CLK"
    rise = power.get_groups("rise_power")[0]
    assert numbers(rise, "values") == [pytest.approx([0.020, 0.021]), pytest.approx([0.022, 0.023]),
                                       pytest.approx([0.024, 0.026])]
    assert numbers(rise, "index_2") == [pytest.approx([0.0005, 0.2])]


def test_power_templates(scan):
    templates = {plain(t.args[0]): t for t in scan.get_groups("power_lut_template")}
    assert set(templates) == {"power_inputs_3", "power_outputs_3_2"}
    assert plain(templates["power_outputs_3_2"]["variable_2"]) == "total_output_net_capacitance"


def test_scan_pin_types(scan):
    assert plain(pin(scan, "SCE")["nextstate_type"]) == "scan_enable"
    assert plain(pin(scan, "SCD")["nextstate_type"]) == "scan_in"
    assert plain(pin(scan, "D")["nextstate_type"]) == "data"
    ff = scan.get_groups("cell")[0].get_groups("ff")[0]
    assert plain(ff["next_state"]) == "(D&!SCE) | (SCD&SCE)"


def test_scan_test_cell(scan):
    test, = scan.get_groups("cell")[0].get_groups("test_cell")
    assert plain(test.get_groups("ff")[0]["next_state"]) == "D"
    signals = {plain(p.args[0]): plain(p["signal_type"]) if p["signal_type"] else None for p in test.get_groups("pin")}
    assert signals == {"CLK": None, "D": None, "Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}


def test_plain_flop_has_no_test_cell(parsed):
    assert not parsed.get_groups("cell")[0].get_groups("test_cell")


def test_energy_table_that_does_not_fit_fails(header):
    result = sdfxtp_result()
    result["input_power"]["SCE"]["rise_power"] = [1 * FJ, 2 * FJ]
    with pytest.raises(ValueError, match="rise_power of shape"):
        library(result, kit().cell_group(CORNER, "sdfxtp_2"), header)


# latch and clock gate

def latch_result():
    result = dfxtp_result()
    result["cell"] = "sky130_fd_sc_hd__dlxtn_1"
    opening = result["arcs"][0]
    opening.update(related="GATE_N", timing_type="falling_edge")
    passing = {**copy.deepcopy(opening), "related": "D", "timing_type": "combinational",
               "timing_sense": "positive_unate"}
    result["arcs"] = [passing, opening]
    setup = result["constraints"][0]
    setup.update(related="GATE_N", rule="transparent_path")
    setup["tables"]["fall_constraint"] = copy.deepcopy(setup["tables"]["rise_constraint"])
    hold = {**copy.deepcopy(setup), "timing_type": "hold_rising", "rule": "no_edge"}
    pulse = {**dfrtp_result()["constraints"][1], "pin": "GATE_N", "related": "GATE_N"}
    result["constraints"] = [setup, hold, pulse]
    result["capacitance"] = {"D": result["capacitance"]["D"], "GATE_N": result["capacitance"]["CLK"]}
    return result


def clock_gate_result():
    result = latch_result()
    result["cell"] = "sky130_fd_sc_hd__dlclkp_1"
    passing = result["arcs"][0]
    passing.update(related="CLK", output="GCLK")
    result["arcs"] = [passing]
    for check in result["constraints"]:
        check.update(pin="GATE" if check["pin"] == "D" else "CLK", related="CLK", rule="by_state")
    result["capacitance"] = {"CLK": result["capacitance"]["GATE_N"], "GATE": result["capacitance"]["D"]}
    return result


@pytest.fixture(scope="module")
def latch(header):
    return parse_liberty(library(latch_result(), kit().cell_group(CORNER, "dlxtn_1"), header))


@pytest.fixture(scope="module")
def clock_gate(header):
    return parse_liberty(library(clock_gate_result(), kit().cell_group(CORNER, "dlclkp_1"), header))


def test_latch_group_and_no_ff(latch):
    cell = latch.get_groups("cell")[0]
    assert not cell.get_groups("ff")
    group, = cell.get_groups("latch")
    assert [plain(arg) for arg in group.args] == ["IQ", "IQ_N"]
    assert plain(group["data_in"]) == "D"
    assert plain(group["enable"]) == "!GATE_N"
    assert plain(pin(latch, "Q")["function"]) == "IQ"


def test_latch_gate_is_its_clock(latch):
    assert plain(pin(latch, "GATE_N")["clock"]) == "true"
    assert plain(pin(latch, "D")["clock"]) == "false"


def test_latch_arcs(latch):
    arcs = [(plain(t["related_pin"]), plain(t["timing_type"]), plain(t["timing_sense"]))
            for t in pin(latch, "Q").get_groups("timing")]
    assert arcs == [("D", "combinational", "positive_unate"), ("GATE_N", "falling_edge", "non_unate")]


@pytest.mark.parametrize("cell, clock, output", [("latch", "GATE_N", "Q"), ("clock_gate", "CLK", "GCLK")])
def test_pulse_width_names_the_output(request, cell, clock, output):
    parsed = request.getfixturevalue(cell)
    timing, = pin(parsed, clock).get_groups("timing")
    assert plain(timing["timing_type"]) == "min_pulse_width"
    assert plain(timing["related_output_pin"]) == output


def test_clock_gate_pins(clock_gate):
    cell = clock_gate.get_groups("cell")[0]
    assert plain(cell["clock_gating_integrated_cell"]) == "latch_posedge"
    assert not cell.get_groups("ff") and not cell.get_groups("latch")
    assert plain(pin(clock_gate, "CLK")["clock_gate_clock_pin"]) == "true"
    assert plain(pin(clock_gate, "GATE")["clock_gate_enable_pin"]) == "true"
    assert pin(clock_gate, "CLK").get("clock_gate_enable_pin") is None
    assert pin(clock_gate, "GATE").get("clock_gate_clock_pin") is None
    gclk = pin(clock_gate, "GCLK")
    assert plain(gclk["clock_gate_out_pin"]) == "true"
    assert plain(gclk["state_function"]) == "(CLK*M0)"
    assert gclk.get("function") is None


def test_clock_gate_arc(clock_gate):
    timing, = pin(clock_gate, "GCLK").get_groups("timing")
    assert (plain(timing["related_pin"]), plain(timing["timing_type"]), plain(timing["timing_sense"])) == (
        "CLK", "combinational", "positive_unate")


def test_clock_gate_latch_node_as_the_kit_writes_it(clock_gate):
    node = pin(clock_gate, "M0")
    assert plain(node["direction"]) == "internal"
    assert plain(node["internal_node"]) == "M0"
    ours, = clock_gate.get_groups("cell")[0].get_groups("statetable")
    theirs, = kit().cell_group(CORNER, "dlclkp_1").get_groups("statetable")
    assert [plain(arg) for arg in ours.args] == [plain(arg) for arg in theirs.args] == ["CLK GATE", "M0"]
    assert plain(ours["table"]) == plain(theirs["table"])


def test_statetable_of_a_latch_open_while_clk_high_fails():
    description = replace(describe("dlclkp_1"), latch={"data_in": "GATE", "enable": "CLK"})
    with pytest.raises(ValueError, match="not open while CLK is low"):
        statetable(description)


def test_state_function_of_an_or_fails():
    description = replace(describe("dlclkp_1"), function={"GCLK": "CLK|IQ"})
    with pytest.raises(ValueError, match="not the clock anded with the latch"):
        state_function(description, "GCLK")


@pytest.mark.parametrize("function", ["IQ", "CLK"])
def test_state_function_without_the_clock_or_the_latch_fails(function):
    description = replace(describe("dlclkp_1"), function={"GCLK": function})
    with pytest.raises(ValueError, match="not the clock anded with the latch"):
        state_function(description, "GCLK")


def test_state_function_of_a_bracketed_product():
    description = replace(describe("dlclkp_1"), function={"GCLK": "(CLK&IQ)"})
    assert state_function(description, "GCLK") == "(CLK*M0)"


def test_statetable_of_an_inverted_data_pin_fails():
    description = replace(describe("dlclkp_1"), latch={"data_in": "!GATE", "enable": "!CLK"})
    with pytest.raises(ValueError):
        statetable(description)
