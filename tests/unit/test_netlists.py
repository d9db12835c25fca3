import re
import stat
from collections import Counter
from pathlib import Path

import pytest

from fidal import built_lib, library_name, released_lib
from fidal.kit import Kit, KitError
from fidal.netlists import ExtractionError, Netlists, capacitors_in_order, compare, extract, replace
from fidal.spice.sim import Circuit, PointError, Run, Simulator, sim_options
from kit_once import CORNER, kit, netlist_root, netlists

NAME = "sky130_fd_sc_hd__dfxtp_4"


def ext_total(path, net):
    """A net's capacitance in fF from Magic's .ext: its node's substrate capacitance and every
    coupling capacitor on it, both in attofarads."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["node"] and fields[1] == '"%s"' % net:
            total += float(fields[3])
        elif fields[:1] == ["cap"] and '"%s"' % net in fields[1:3]:
            total += float(fields[3])
    return total / 1000.0


def spice_total(path, net):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and net in fields[1:3]:
            total += float(fields[3].rstrip("f"))
    return total


@pytest.mark.parametrize("net", ["a_1062_300#", "Q"])
def test_net_capacitance_equals_magic_ext(net):
    root = Path(netlist_root())
    ext = root / "extracted" / "magic" / NAME / ("%s.ext" % NAME)
    netlist = root / "extracted" / ("%s.sp" % NAME)
    expected = ext_total(ext, net)

    # the written capacitors are rounded to 0.01 aF
    assert expected > 0.5
    assert spice_total(netlist, net) == pytest.approx(expected, rel=1e-3)


def test_extracted_devices_are_the_kit_netlists():
    def sizes(flavour):
        return Counter((d.model, round(d.w, 3), round(d.l, 3)) for d in netlists(flavour).devices(NAME))

    assert sum(sizes("extracted").values()) == 30
    assert sizes("extracted") == sizes("plain")


def test_flavours_number_devices_apart():
    plain, extracted = netlists("plain").devices(NAME)[0], netlists("extracted").devices(NAME)[0]
    assert plain.name == extracted.name == "X0"
    assert (plain.w, plain.drain) == (pytest.approx(0.42), "a_891_413#")
    assert (extracted.w, extracted.drain) == (pytest.approx(1.0), "Q")


def test_circuit_reads_its_devices_from_its_flavour():
    options = sim_options()
    for flavour in ("plain", "extracted"):
        circuit = Circuit(kit(), "dfxtp_4", CORNER, options, netlists(flavour))
        assert circuit.devices == netlists(flavour).devices(NAME)
        assert netlists(flavour).subcircuit(NAME) in circuit.deck
    assert "ad=" in Circuit(kit(), "dfxtp_4", CORNER, options, netlists("extracted")).deck


def test_flavours_have_their_own_keys_and_paths(monkeypatch):
    monkeypatch.setattr(Simulator, "version", lambda self: "45")
    monkeypatch.setattr(Simulator, "spinit", lambda self: "spinit")
    run = Run(NAME, "CLK-Q", "test", {"CLK": [(0.0, 0.0)], "D": [(0.0, 0.0)]}, {"Q": 5e-15}, 1e-9,
              1e-11, [("value", "v(q)", 5e-10)])
    keys = set()
    for flavour in ("plain", "extracted"):
        sim = Simulator(kit(), CORNER, sim_options(), "dfxtp_4", netlists=netlists(flavour))
        keys.add(sim.key(sim.circuit("dfxtp_4"), run))
    assert len(keys) == 2

    assert built_lib("plain", CORNER) != built_lib("extracted", CORNER)
    assert built_lib("extracted", CORNER).parts[-3:] == ("lib", "extracted", CORNER)
    assert released_lib("plain", CORNER).parts[-2:] == ("lib", CORNER)
    assert released_lib("extracted", CORNER).parts[-3:] == ("lib", "extracted", CORNER)
    assert library_name("plain", CORNER) != library_name("extracted", CORNER)
    assert Netlists("plain").path(NAME) != Netlists("extracted").path(NAME)


def test_cell_circuit_needs_a_flavour():
    with pytest.raises(PointError, match="no netlist flavour"):
        Circuit(kit(), "dfxtp_4", CORNER, sim_options())


def test_unknown_flavour():
    with pytest.raises(ValueError, match="parasitic"):
        Netlists("parasitic")


def test_missing_netlist_names_its_path(tmp_path):
    with pytest.raises(KitError, match="no extracted netlist of %s at %s" % (NAME, re.escape(str(tmp_path)))):
        Netlists("extracted", tmp_path).subcircuit(NAME)


# the kit stage's failures, each naming the cell
def test_missing_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(Kit, "layout", lambda self, cell: tmp_path / "none.mag")
    with pytest.raises(ExtractionError, match="%s: no layout at .*none.mag" % NAME):
        extract(kit(), "dfxtp_4", tmp_path / "work")


def fake_magic(tmp_path, body):
    path = tmp_path / "magic"
    path.write_text("#!/bin/sh\n%s\n" % body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


@pytest.mark.parametrize("body", [
    "echo 'Error parsing script'; exit 1",
    # exits 0 and writes nothing, as Magic does after an error inside its script
    "echo 'Loading script'; exit 0",
])
def test_magic_failure(tmp_path, body):
    with pytest.raises(ExtractionError, match="%s: Magic's extraction failed" % NAME):
        extract(kit(), "dfxtp_4", tmp_path / "work", magic=fake_magic(tmp_path, body))


def test_magic_missing(tmp_path):
    with pytest.raises(ExtractionError, match="%s: Magic did not start" % NAME):
        extract(kit(), "dfxtp_4", tmp_path / "work", magic=str(tmp_path / "nomagic"))


def swap_ports(text, first, second):
    head, rest = text.split("\n", 1)
    fields = head.split()
    i, j = fields.index(first), fields.index(second)
    fields[i], fields[j] = fields[j], fields[i]
    return " ".join(fields) + "\n" + rest


def test_port_mismatch_either_way():
    plain = kit().netlist(NAME)
    extracted = netlists("extracted").subcircuit(NAME)
    swapped = swap_ports(plain, "CLK", "D")
    with pytest.raises(ExtractionError, match="%s: the extracted netlist has the ports D CLK" % NAME):
        compare(plain, swap_ports(extracted, "CLK", "D"), NAME)
    with pytest.raises(ExtractionError, match="%s: the extracted netlist has the ports CLK D .*the kit's "
                                              "netlist D CLK" % NAME):
        compare(swapped, extracted, NAME)


@pytest.mark.parametrize("pattern, replacement, error, message", [
    (r"^(X0 .* w=)1 ", r"\g<1>0.99 ", ExtractionError, "1 missing .*w=1 .* 1 extra .*w=0.99"),
    (r"sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__nfet_01v8", ExtractionError, "the extracted devices differ"),
    (r"^X29 .*\n", "", ExtractionError, "1 missing .* 0 extra"),
    (r"^X3 .*$", "X3 a_1 a_2", KitError, "unparsed device line"),
], ids=["narrower", "other_model", "missing", "garbled"])
def test_device_mismatch(pattern, replacement, error, message):
    extracted = netlists("extracted").subcircuit(NAME)
    edited = re.sub(pattern, replacement, extracted, count=1, flags=re.MULTILINE)
    assert edited != extracted
    with pytest.raises(error, match="%s: .*%s" % (NAME, message)):
        compare(kit().netlist(NAME), edited, NAME)


def test_kit_stage_rewrites_only_a_changed_netlist(tmp_path):
    path = tmp_path / "plain" / ("%s.sp" % NAME)
    replace(path, "first\n")
    before = path.stat().st_ino
    replace(path, "first\n")
    assert path.stat().st_ino == before
    replace(path, "second\n")
    assert path.read_text() == "second\n" and path.stat().st_ino != before
    assert sorted(p.name for p in path.parent.iterdir()) == [path.name]


def test_paths_refuse_an_unknown_flavour():
    for path in (built_lib, released_lib, library_name):
        with pytest.raises(ValueError, match="parasitic"):
            path("parasitic", CORNER)


# magic writes its capacitors in another order on every run
def test_capacitors_in_one_order():
    extracted = netlists("extracted").subcircuit(NAME)
    lines = extracted.splitlines()
    capacitors = [k for k, line in enumerate(lines) if line.startswith("C")]
    assert len(capacitors) > 50
    shuffled = list(lines)
    moved = [lines[k] for k in reversed(capacitors)]
    first, second = moved[0].split()[1:3]
    moved[0] = moved[0].replace(" %s %s " % (first, second), " %s %s " % (second, first))
    for k, line in zip(capacitors, moved):
        shuffled[k] = line
    assert capacitors_in_order("\n".join(shuffled)) == extracted
    assert capacitors_in_order(extracted) == extracted


def test_garbled_capacitor_line():
    with pytest.raises(ExtractionError, match="unexpected capacitor line 'C3 a_1 0.1f'"):
        capacitors_in_order(".subckt x a b\nC3 a_1 0.1f\n.ends\n")
