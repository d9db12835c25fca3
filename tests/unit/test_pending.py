import subprocess
import sys

import pytest

from fidal import ROOT
from fidal.pending import OWN_ACCURACY, PendingError, judge, main, overlap, unbuilt_cells

REASON = "not met yet, see the review"
DFXTP = "sky130_fd_sc_hd__dfxtp_4/tt_025C_1v80"
DFRTP = "sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80"


def refused(key):
    rows, faults = judge("%s  %s\n" % (key, REASON))
    whys = [why for _, named, why in faults if named == key]
    assert len(rows) == 1 and not any(why.startswith("unreadable") for why in whys)
    return whys


def run(tmp_path, capsys, text):
    path = tmp_path / "pending"
    path.write_text(text)
    code = main([str(path)])
    return code, capsys.readouterr().out


# reference and rebuilt checks under any configuration name
@pytest.mark.parametrize("check", ["reference", "rebuilt"])
@pytest.mark.parametrize("key", [
    "fidal:%s",
    "*:%s",
    "fid*:%s",
    "fidal_extracted:%s",
    "fidal_aged:%s",
    "fidal_support:%s",
    "fidal-x:%s",
    "fidal:%s:tt_025C_1v80/plain",
    "fidal:%s:lib/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4.lib",
    "fidal_extracted:%s:*",
])
def test_gate_refused(check, key):
    assert refused(key % check)


# arcs check with no item
@pytest.mark.parametrize("key", ["fidal:arcs", "fidal_support:arcs", "*:arcs", "fidal-x:arcs"])
def test_bare_arcs_refused(key):
    assert refused(key)


# delay, slew and constraint items as signoff names them
@pytest.mark.parametrize("item", [
    DFXTP + "/delay/CLK-Q/fall",
    DFXTP + "/slew/CLK-Q/rise/between",
    DFXTP + "/setup/CLK-D/rise",
    DFXTP + "/hold/CLK-D/fall",
    DFXTP + "/pulse/CLK-CLK/rise",
    DFRTP + "/pulse/RESET_B-RESET_B/fall",
    DFRTP + "/recovery/CLK-RESET_B/rise",
    DFRTP + "/removal/CLK-RESET_B/rise",
    DFRTP + "/delay/RESET_B-Q@CLK&!D/fall",
    DFRTP + "/slew/RESET_B-Q@!CLK&D/fall/between",
])
@pytest.mark.parametrize("name", ["fidal", "fidal_extracted", "fidal_aged", "fid*", "fidal-x"])
def test_accuracy_item_refused(name, item):
    assert refused("%s:arcs:%s" % (name, item))


# item globs that may reach a delay, slew, setup or hold item
@pytest.mark.parametrize("item", [
    "*",
    "*dfxtp_4*",
    "*/setup_rising/rise",
    "*/capacitance/*",
    "sky130_fd_sc_hd__dfxtp_4/*/capacitance/CLK",
    "*/tt_025C_1v80/pulse/CLK-CLK/fall",
    "*/tt_025C_1v80/leakage",
    DFXTP.replace("dfxtp_4", "*") + "/energy/Q",
    DFXTP + "/*",
    DFXTP + "/capacitance*",
    DFXTP + "/*capacitance/CLK",
    DFXTP,
    DFXTP + "/run",
    DFXTP + "/pulses/CLK-CLK/fall",
])
def test_item_glob_refused(item):
    assert refused("fidal:arcs:" + item)


# the project's own accuracy checks
@pytest.mark.parametrize("family", sorted(OWN_ACCURACY))
@pytest.mark.parametrize("pattern", ["%s:setup:dfxtp_4", "%s:hold", "%s-aged:setup", "*:liberty:x",
                                     "%s*:anything", "*-aged:hold"])
def test_own_accuracy_refused(family, pattern):
    assert refused(pattern.replace("%s", family))


@pytest.mark.parametrize("family", sorted(OWN_ACCURACY))
def test_own_family_boundary(family):
    assert refused("%s:hold" % family)
    assert not refused("%s:hold" % family[:-1])
    assert not refused("%sx:hold" % family)


def test_own_families():
    assert set(OWN_ACCURACY) == {"verify", "paths"}


# signoff's faults, logic and liberty checks under a name of signoff's
@pytest.mark.parametrize("key", [
    "fidal:faults",
    "fidal:faults:rebuilt_entry",
    "fidal_extracted:faults:*",
    "*:faults:x",
    "planx:faults:threshold_shift_sign",
    "fidal:logic",
    "fidal_aged:logic:sky130_fd_sc_hd__dfrtp_1",
    "*:logic:*",
    "fidal:liberty",
    "fidal:liberty:%s/senses" % DFXTP,
    "fidal:liberty:*/present",
    "fidal:liberty:*/%s/present" % "tt_025C_1v80",
    "fidal:liberty:%s/present/x" % DFXTP,
    "fidal:liberty:present",
    "fidal:liberty:%s/presents" % DFXTP,
    "fid*:liberty:opensta",
])
def test_signoff_only_check_refused(key):
    assert refused(key)


@pytest.mark.parametrize("key", [
    "fidal:liberty:%s/present" % DFXTP,
    "fidal_extracted:liberty:%s/present" % DFRTP,
    "fidal_aged:liberty:tt_025C_1v80_10y/present",
    "plan:faults:threshold_shift_sign",
    "plan:logic:latch",
    "tests:liberty:writer",
])
def test_signoff_only_check_allowed(key):
    assert not refused(key)


# rows that excuse no accuracy check
@pytest.mark.parametrize("key", [
    "fidal:liberty:%s/present" % DFXTP,
    "fidal:arcs:%s/capacitance/CLK" % DFXTP,
    "fidal:arcs:%s/capacitance/*" % DFXTP,
    "fidal:arcs:%s/leakage/mean" % DFRTP,
    "fidal:arcs:%s/leakage" % DFRTP,
    "fidal:arcs:%s/energy/Q" % DFRTP,
    "fidal_extracted:arcs:%s/energy/CLK" % DFXTP,
    "fidal*:arcs:%s/capacitance/RESET_B" % DFRTP,
    "plan:cells:sky130_fd_sc_hd__edfxtp_1",
    "plan:rules:fixed_bisection_window",
    "budget:transients:plain:dfxtp_4",
    "tests:second_simulation:dfxtp_4_hold_fall",
])
def test_allowed(key):
    assert not refused(key)


@pytest.mark.parametrize("line", [
    "fidal:arcs",
    "fidal:liberty:%s/present" % DFXTP,
    "fidal:liberty:%s/present  ##" % DFXTP,
    "not built yet",
    ":arcs:%s/capacitance/CLK  %s" % (DFXTP, REASON),
    "fidal::%s/capacitance/CLK  %s" % (DFXTP, REASON),
    "fidal:arcs:  %s" % REASON,
    "fidal:  %s" % REASON,
    "fidal:lib*:x  %s" % REASON,
    "fidal:faults",
    "fidal:fa*lts:x  %s" % REASON,
])
def test_garbled_row(line):
    rows, faults = judge(line + "\n")
    assert len(rows) == 1 and len(faults) == 1
    assert faults[0][2].startswith("unreadable")


def test_comments_and_blanks():
    rows, faults = judge("# fidal:arcs  %s\n\n   \n  # fidal:reference\n" % REASON)
    assert rows == [] and faults == []


@pytest.mark.parametrize("order", [1, -1])
def test_every_refused_row_named(tmp_path, capsys, order):
    lines = ["fidal:reference  " + REASON, "fidal:liberty:%s/present  %s" % (DFXTP, REASON),
             "fidal:arcs:*dfxtp_4*  " + REASON][::order]
    code, out = run(tmp_path, capsys, "\n".join(lines) + "\n")
    assert code == 1
    refusals = [line for line in out.splitlines() if line.startswith("refused")]
    assert len(refusals) == 2
    assert any("fidal:reference:" in line for line in refusals)
    assert any("fidal:arcs:*dfxtp_4*:" in line for line in refusals)
    assert "2 of 3 rows refused" in out


def test_allowed_file_passes(tmp_path, capsys):
    code, out = run(tmp_path, capsys, "# open\nfidal:liberty:%s/present  %s\n" % (DFXTP, REASON))
    assert code == 0
    assert "1 rows, none excuses" in out


def test_garbled_file_fails(tmp_path, capsys):
    code, out = run(tmp_path, capsys, "fidal:liberty:%s/present\n" % DFXTP)
    assert code == 1
    assert "has no reason" in out


def test_missing_file(tmp_path):
    with pytest.raises(PendingError):
        main([str(tmp_path / "pending")])


def test_directory_fails(tmp_path):
    with pytest.raises(PendingError):
        main([str(tmp_path)])


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"fidal:liberty:x/present  \xff\xfe\n")
    with pytest.raises(PendingError):
        main([str(path)])


def test_committed_list_passes(capsys):
    assert main([str(ROOT / "signoff/pending")]) == 0
    assert "none excuses" in capsys.readouterr().out


@pytest.mark.parametrize("first, second, common", [
    ("fidal", "fidal", True),
    ("fidal", "fidax", False),
    ("fid*", "fidal", True),
    ("*", "", True),
    ("a*", "", False),
    ("*x", "verify-*", True),
    ("*y", "verify-*", True),
    ("w*q", "verify-*", False),
    ("a*b", "*c*", True),
    ("ab", "a*c", False),
])
def test_overlap(first, second, common):
    assert overlap(first, second) == common
    assert overlap(second, first) == common


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "fidal.pending", str(tmp_path / "pending")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no list" in done.stderr


def test_unbuilt_cells_by_flavour():
    text = ("plan:cells:plain:sky130_fd_sc_hd__sdfxtp_2  not built yet: scan flop\n"
            "plan:cells:extracted:sky130_fd_sc_hd__dlxtn_1  not built yet: latch\n"
            "plan:power:leakage_gmin  not built yet: gmin\n")
    assert unbuilt_cells(text, "plain") == {"sky130_fd_sc_hd__sdfxtp_2"}
    assert unbuilt_cells(text, "extracted") == {"sky130_fd_sc_hd__dlxtn_1"}

