import json

import pytest

from fidal.ageing import netlist
from fidal.ageing.netlist import AgedNetlistError, aged_corner, aged_device, aged_netlist, signed_shifts

BRACES = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ sa = 0
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
* + deltox = 0
+ delvto = {swx_vth*(0.008*8/l+0.992)}
* + mulvsat = 1
.model nshort_model.1 nmos
+ level = 54
.ends"""
QUOTES = BRACES.replace("+ delvto = {swx_vth*(0.008*8/l+0.992)}", "+ delvto  = '-0.0025 + sw_x'")
NONE = BRACES.replace("+ delvto = {swx_vth*(0.008*8/l+0.992)}\n", "")


@pytest.mark.parametrize("text, expected", [
    (BRACES, "+ delvto = {swx_vth*(0.008*8/l+0.992) + dvt}"), (QUOTES, "+ delvto = {-0.0025 + sw_x + dvt}"),
    (NONE, "+ delvto = {dvt}")])
def test_aged_copy_adds_dvt_to_delvto(text, expected):
    copy = aged_device(text, "sky130_fd_pr__nfet_01v8").splitlines()
    assert copy[0].startswith(".subckt sky130_fd_pr__nfet_01v8__aged ")
    assert copy[1].endswith(" dvt = 0")
    assert copy[3].startswith("msky130_fd_pr__nfet_01v8__aged  d g s b nshort_model")
    assert copy.count(expected) == 1
    assert sum("delvto" in line and not line.startswith("*") for line in copy) == 1


@pytest.mark.parametrize("text", [
    BRACES.replace(".param  l = 1 w = 1 nf = 1\n", ""),
    BRACES.replace("* + deltox = 0", "Msky130_fd_pr__nfet_01v8  d g s b nshort_model"),
    BRACES.replace(".subckt  sky130_fd_pr__nfet_01v8", ".subckt  sky130_fd_pr__pfet_01v8")])
def test_garbled_device_subcircuit_fails(text):
    with pytest.raises(AgedNetlistError, match="sky130_fd_pr__nfet_01v8"):
        aged_device(text, "sky130_fd_pr__nfet_01v8")


CELL = """.subckt cell A Y VGND VNB VPB VPWR
X0 Y a_10_20# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y a_10_20# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 a_10_20# VGND 0.5f
.ends"""


def test_aged_netlist_passes_each_shift_and_renames_nodes():
    text = aged_netlist(CELL, "cell", {"X0": -0.02, "X1": 0.03})
    assert "#" not in text
    assert "X0 Y a_10_20_h VPWR VPB sky130_fd_pr__pfet_01v8_hvt__aged w=1 l=0.15 dvt=-2.000000000e-02" in text
    assert "X1 Y a_10_20_h VGND VNB sky130_fd_pr__nfet_01v8__aged w=0.65 l=0.15 dvt=3.000000000e-02" in text
    assert "C0 a_10_20_h VGND 0.5f" in text


@pytest.mark.parametrize("shifts, message", [
    ({"X0": -0.02}, "cell: no shift for X1"),
    ({"X0": -0.02, "X1": 0.03, "X7": 0.01}, "a shift for X7, which the netlist lacks")])
def test_shift_of_a_device_the_netlist_lacks_fails(shifts, message):
    with pytest.raises(AgedNetlistError, match=message):
        aged_netlist(CELL, "cell", shifts)


def test_renaming_that_would_merge_nets_fails():
    with pytest.raises(AgedNetlistError, match="merge two nets"):
        aged_netlist(CELL.replace("C0 a_10_20# VGND", "C0 a_10_20_h VGND"), "cell", {"X0": 0.0, "X1": 0.0})


TRAJECTORY = {"cell": "cell", "ages": {"1y": 1, "10y": 2},
              "devices": {"X0": {"type": "p", "dvth": [0.0, 0.001, 0.02]}, "X1": {"type": "n", "dvth": [0.0, 0.002, 0.03]}}}


def test_shifts_raise_the_threshold_of_either_type():
    assert signed_shifts(TRAJECTORY, "10y") == {"X0": -0.02, "X1": 0.03}
    assert signed_shifts(TRAJECTORY, "1y") == {"X0": -0.001, "X1": 0.002}


@pytest.mark.parametrize("age, message", [("5y", "no named age 5y"), ("-1y", "no named age -1y")])
def test_an_age_the_trajectory_does_not_name_fails(age, message):
    with pytest.raises(AgedNetlistError, match=message):
        signed_shifts(TRAJECTORY, age)


@pytest.mark.parametrize("age", ["10", "-1y", "ten"])
def test_an_age_not_named_in_years_fails(age):
    with pytest.raises(AgedNetlistError, match="not named in years"):
        aged_corner("tt_025C_1v80", age)
    assert aged_corner("tt_025C_1v80", "10y") == "tt_025C_1v80_10y"


def test_missing_or_garbled_shift_file_fails_with_the_cell(tmp_path):
    with pytest.raises(AgedNetlistError, match="dfxtp_4: no shift file"):
        netlist.read_trajectory(tmp_path, "dfxtp_4")
    (tmp_path / "dfxtp_4.json").write_text(json.dumps({"cell": "x"}))
    with pytest.raises(AgedNetlistError, match="dfxtp_4: garbled shift file"):
        netlist.read_trajectory(tmp_path, "dfxtp_4")


def test_an_aged_corner_reads_the_kit_liberty_of_its_fresh_corner():
    from kit_once import kit

    assert kit().liberty_path("tt_025C_1v80_10y") == kit().liberty_path("tt_025C_1v80")
    assert kit().header("tt_025C_1v80_10y").time_unit == kit().header("tt_025C_1v80").time_unit


def test_an_aged_corner_holds_its_storage_nodes_by_their_aged_names():
    from fidal.measure.power import held

    levels = {"CLK": 0, "D": 0, "Q": 1}
    assert [name for name, _ in held("dfxtp_4", levels, aged=True).levels] == ["a_634_183_h", "a_891_413_h"]
    assert [name for name, _ in held("dfxtp_4", levels).levels] == ["a_634_183#", "a_891_413#"]


def test_a_plain_aged_corner_is_refused(tmp_path):
    import subprocess
    import sys

    from fidal import ROOT

    done = subprocess.run([sys.executable, "-m", "fidal", "fresh", "--flavour", "plain", "--corner", "tt_025C_1v80_10y",
                           "--out", str(tmp_path), "dfxtp_4"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "extracted flavour only" in done.stderr


def test_netlists_of_a_corner():
    from fidal.ageing.netlist import AgedNetlists, netlists_for
    from fidal.netlists import Netlists

    assert type(netlists_for("plain", "tt_025C_1v80")) is Netlists
    assert isinstance(netlists_for("extracted", "tt_025C_1v80_10y"), AgedNetlists)
    with pytest.raises(AgedNetlistError, match="extracted flavour only"):
        netlists_for("plain", "tt_025C_1v80_10y")


def test_an_aged_search_is_seeded_from_the_fresh_value_at_its_point():
    from types import SimpleNamespace

    from fidal.fresh import AGED_SPREAD, FreshSeed

    fresh = SimpleNamespace(values={(1e-11, 1e-11): 120e-12, (5e-10, 1e-11): 150e-12})
    seed = FreshSeed(fresh, lambda point, first: ("kit", point, first))
    assert seed((5e-10, 1e-11), ((1e-11, 1e-11), 118e-12)) == (150e-12, AGED_SPREAD)
    assert AGED_SPREAD == 3e-12
    # a point the fresh corner has not measured as an entry takes the seed it would have had
    assert seed((2e-10, 1e-11), None) == ("kit", (2e-10, 1e-11), None)


def test_a_corner_is_aged_where_it_names_an_age():
    from fidal.kit import Corner

    assert Corner.parse("tt_025C_1v80_10y").aged and not Corner.parse("tt_025C_1v80").aged
