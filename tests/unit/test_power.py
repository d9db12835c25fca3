import pytest

from fidal.cells import CELLS, LogicError
from fidal.kit import KitError
from fidal.measure.delay import slowest, supply_energy
from fidal.measure.power import gmin_agreement, parse_when, still_states, storage_levels
from fidal.spice.sim import PointError
from kit_once import CORNER, kit

DFXTP = CELLS["dfxtp_4"]
DFRTP = CELLS["dfrtp_1"]
LATCH = CELLS["dlxtn_1"]
GATE = CELLS["dlclkp_1"]


def test_when_levels():
    assert parse_when(DFXTP, "CLK&!D&Q") == {"CLK": 1, "D": 0, "Q": 1}
    assert parse_when(CELLS["sdfxtp_2"], "!CLK&D&!SCD&SCE&Q") == {"CLK": 0, "D": 1, "SCD": 0, "SCE": 1, "Q": 1}


@pytest.mark.parametrize("description, when, message", [
    (DFXTP, "CLK&!D", "leaves out Q"),
    (DFXTP, "CLK&!D&Q&RESET_B", "garbled when"),
    (DFXTP, "CLK|!D&Q", "garbled when"),
    (DFXTP, "CLK&!D&Q&Q", "garbled when"),
    (DFXTP, "", "garbled when"),
    (DFXTP, "CLK&&D&Q", "garbled when"),
    # the clock gate's when names GCLK
    (GATE, "CLK&GATE", "leaves out GCLK"),
    (GATE, "CLK&GATE&Q", "garbled when"),
    (GATE, "CLK&GATE&GCLK&Q", "garbled when"),
])
def test_garbled_or_missing_when_fails(description, when, message):
    with pytest.raises(LogicError, match=message):
        parse_when(description, when)


def test_kit_states_of_each_cell_parse():
    for cell_key, description in CELLS.items():
        states = kit().leakage_states(CORNER, description.name)
        assert len(states) == len(set(states)) >= 6
        for when in states:
            parse_when(description, when)


def test_kit_cell_without_leakage_states_fails(monkeypatch):
    group = kit().cell_group(CORNER, "dfxtp_4")

    class Bare:
        def get_groups(self, name):
            return [] if name == "leakage_power" else group.get_groups(name)

    monkeypatch.setattr(type(kit()), "cell_group", lambda self, corner, cell: Bare())
    with pytest.raises(KitError, match="no leakage state"):
        kit().leakage_states(CORNER, "dfxtp_4")


@pytest.mark.parametrize("levels, nodes", [
    # the master follows D while CLK is low and holds Q while it is high
    ({"CLK": 0, "D": 1, "Q": 0}, (1, 0)),
    ({"CLK": 0, "D": 0, "Q": 1}, (0, 1)),
    ({"CLK": 1, "D": 1, "Q": 0}, (0, 0)),
    ({"CLK": 1, "D": 0, "Q": 1}, (1, 1)),
])
def test_storage_levels_of_a_flop(levels, nodes):
    assert tuple(level for _, level in storage_levels(DFXTP, levels)) == nodes


def test_clear_empties_the_holding_latches():
    # the master holds while CLK is high and is then cleared; while CLK is low it follows D
    assert storage_levels(DFRTP, {"RESET_B": 0, "CLK": 1, "D": 1, "Q": 0}) == (
        ("a_761_289#", 0), ("a_1108_47#", 0))
    assert storage_levels(DFRTP, {"RESET_B": 0, "CLK": 0, "D": 1, "Q": 0}) == (
        ("a_761_289#", 1), ("a_1108_47#", 0))
    with pytest.raises(LogicError, match="under clear"):
        storage_levels(DFRTP, {"RESET_B": 0, "CLK": 0, "D": 1, "Q": 1})


def test_still_states_of_the_clock_keep_d_at_q():
    whens = ["!CLK&D&Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&!D&!Q", "CLK&D&Q"]
    assert still_states(DFXTP, "CLK", whens) == ["!CLK&D&Q", "!CLK&!D&!Q"]


def test_still_states_of_the_clear_hold_q_low():
    whens = ["!RESET_B&CLK&D&!Q", "RESET_B&CLK&D&Q"]
    assert still_states(DFRTP, "RESET_B", whens) == ["!RESET_B&CLK&D&!Q"]


@pytest.mark.parametrize("description, pin, still", [
    # D moves Q wherever the latch is open
    (LATCH, "D", ["!D&GATE_N&!Q", "!D&GATE_N&Q"]),
    # the kit's open states all hold D at Q, so GATE_N closing and opening keeps it
    (LATCH, "GATE_N", ["D&!GATE_N&Q", "!D&!GATE_N&!Q"]),
    # CLK passes a high latch to GCLK
    (GATE, "CLK", ["!CLK&!GATE&!GCLK"]),
    # GATE reaches the latch while CLK is low, even where GCLK stays low
    (GATE, "GATE", ["CLK&!GATE&GCLK", "CLK&!GATE&!GCLK"]),
])
def test_still_states_of_the_latch_and_the_gate(description, pin, still):
    assert still_states(description, pin, kit().leakage_states(CORNER, description.name)) == still


@pytest.mark.parametrize("description, when, nodes", [
    (LATCH, "D&GATE_N&!Q", (("a_560_47#", 0),)),
    (LATCH, "!D&GATE_N&Q", (("a_560_47#", 1),)),
    (GATE, "!CLK&GATE&!GCLK", (("a_642_307#", 1),)),
    (GATE, "CLK&GATE&!GCLK", (("a_642_307#", 0),)),
])
def test_storage_levels_of_one_node(description, when, nodes):
    assert storage_levels(description, parse_when(description, when)) == nodes


def test_no_still_state_fails():
    with pytest.raises(LogicError, match="no state"):
        still_states(DFXTP, "CLK", ["!CLK&D&!Q", "!CLK&!D&Q"])


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_either_order(order):
    sides = [{"cell_rise": 300e-12, "cell_fall": 250e-12}, {"cell_rise": 280e-12, "cell_fall": 270e-12}][::order]
    assert slowest(sides) == {"cell_rise": 300e-12, "cell_fall": 270e-12}


def test_no_side_fails():
    with pytest.raises(PointError):
        slowest([])


def test_supply_energy_by_hand():
    # 10 fC from VPWR and 1 fC from the n-well over 2 ns at 1.8 V, with 1 pA and 2 pA of
    # leakage before the event, and 5 fF charged
    energy = supply_energy((-10e-15, -1e-12, -1e-15, -2e-12), 1.8, 2e-9, 5e-15)
    assert energy == pytest.approx(11e-15 * 1.8 - 3e-12 * 1.8 * 2e-9 - 5e-15 * 1.8 ** 2)


def test_supply_energy_of_one_supply_fails():
    with pytest.raises(PointError, match="supply figures"):
        supply_energy((-10e-15, -1e-12), 1.8, 2e-9)


@pytest.mark.parametrize("tenth", [100.0, -100.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_at_a_tenth_of_gmin_agrees_within_a_percent(tenth, sign):
    # just within 1% of the figure at a tenth, above it and below it
    figure = tenth + sign * 0.99 * abs(tenth) / 100
    assert gmin_agreement(figure, tenth, 1e-15, "state") == figure


@pytest.mark.parametrize("tenth", [100.0, -100.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_just_past_a_percent_fails_with_its_figures(tenth, sign):
    figure = tenth + sign * 1.01 * abs(tenth) / 100
    with pytest.raises(PointError, match="state: leakage .* at gmin 1e-15 S and .* at 1e-16 S"):
        gmin_agreement(figure, tenth, 1e-15, "state")
