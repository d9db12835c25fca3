"""The per-state groups of an arc through OpenSTA's SDF and back, and into Icarus: a Liberty
written by FIDAL's writer for dfrtp_1, whose clear arc has four states of CLK and D."""
import re
import shutil
import subprocess

import pytest

from fidal.cells import cell as describe
from fidal.kit import Kit
from fidal.liberty.writer import cell_text, library_text, sdf_cond

CORNER = "tt_025C_1v80"
PS = 1e-12
FF = 1e-15
STATES = [arc.when for arc in describe("dfrtp_1").arcs if arc.timing_type == "clear"]

TOP = """module top(input clk, input d, input rn, output q);
  sky130_fd_sc_hd__dfrtp_1 u0 (.CLK(clk), .D(d), .RESET_B(rn), .Q(q));
endmodule
"""

# a model for the bench alone, with the two paths of the cell
MODEL = """`timescale 1ns/1ps
module sky130_fd_sc_hd__dfrtp_1(output reg Q, input CLK, input D, input RESET_B);
  always @(posedge CLK or negedge RESET_B) Q <= !RESET_B ? 1'b0 : D;
  specify
    (posedge CLK => (Q +: D)) = (0, 0);
    (RESET_B => Q) = (0, 0);
  endspecify
endmodule
module bench;
  reg clk = 0, d = 1, rn = 1;
  wire q;
  top dut (.clk(clk), .d(d), .rn(rn), .q(q));
  initial begin
    $sdf_annotate("%s", dut);
    #100 clk = 1;
    #100 rn = 0;
    #100 $finish;
  end
  always @(negedge q) $display("fall %%0.3f", $realtime - 200.0);
endmodule
"""


def result():
    """dfrtp_1 with a clock arc and its clear arc in four states, the state k 10 ps slower
    than k - 1 at every entry."""
    tables = {name: [[300 * PS, 400 * PS], [350 * PS, 450 * PS]]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    clock = {"related": "CLK", "output": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "when": None, "index_1": [10 * PS, 500 * PS], "index_2": [0.5 * FF, 100 * FF], "tables": tables}
    arcs = [clock]
    for k, when in enumerate(STATES):
        arcs.append({"related": "RESET_B", "output": "Q", "timing_type": "clear",
                     "timing_sense": "positive_unate", "when": when,
                     "index_1": [10 * PS, 500 * PS], "index_2": [0.5 * FF, 100 * FF],
                     "tables": {"cell_fall": [[(100 + 10 * k) * PS, (200 + 10 * k) * PS]] * 2,
                                "fall_transition": [[20 * PS, 300 * PS]] * 2}})
    setup = {"index_1": [10 * PS, 500 * PS], "index_2": [10 * PS, 500 * PS],
             "values": [[50 * PS, 80 * PS], [20 * PS, 60 * PS]]}
    return {"cell": "sky130_fd_sc_hd__dfrtp_1", "corner": CORNER, "arcs": arcs,
            "constraints": [{"pin": "D", "related": "CLK", "timing_type": "setup_rising",
                             "rule": "output_edge", "tables": {"rise_constraint": setup}}],
            "capacitance": {pin: {"rise": 2 * FF, "fall": 2 * FF} for pin in ("CLK", "D", "RESET_B")}}


def sta(folder, script):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    (folder / "run.tcl").write_text(script + "exit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sdf")
    kit = Kit()
    header = kit.header(CORNER)
    text, templates = cell_text(result(), kit.cell_group(CORNER, "dfrtp_1"), header, 25.024)
    (folder / "cell.lib").write_text(library_text(header, "fidal_test", [(text, templates)], "for a test"))
    (folder / "top.v").write_text(TOP)
    log = sta(folder, "read_liberty cell.lib\nread_verilog top.v\nlink_design top\n"
                      "set sta_preset_clear_arcs_enabled 1\nwrite_sdf -no_timestamp out.sdf\n"
                      "write_sdf -no_timestamp -include_typ typical.sdf\n")
    return folder, log, (folder / "out.sdf").read_text()


def clear_paths(sdf):
    """(condition or None, delay text) of each IOPATH RESET_B Q, in the file's order."""
    return re.findall(r"(?:\(COND ([^\n(]*?)\s*\n\s*)?\(IOPATH RESET_B Q \(\) (\([^)]*\))\)", sdf)


def test_liberty_read_without_warning(written):
    _, log, _ = written
    assert "Warning" not in log and "Error" not in log, log


def test_sdf_conditions_and_one_bare_path(written):
    _, _, sdf = written
    paths = clear_paths(sdf)
    assert sorted(cond for cond, _ in paths if cond) == sorted(sdf_cond(when) for when in STATES)
    assert [cond for cond, _ in paths].count("") == 1
    # the bare path first, so that the conditions read after it keep their own values
    assert paths[0][0] == ""


def test_each_group_reads_its_own_path_back(written):
    folder, _, sdf = written
    values = {"": 9.0, **{sdf_cond(when): k + 1.0 for k, when in enumerate(STATES)}}

    def mark(match):
        cond = match.group(1) or ""
        return match.group(0).replace(match.group(2), "(%.3f::%.3f)" % (values[cond], values[cond]))

    edited = re.sub(r"(?:\(COND ([^\n(]*?)\s*\n\s*)?\(IOPATH RESET_B Q \(\) (\([^)]*\))\)", mark, sdf)
    (folder / "edited.sdf").write_text(edited)
    log = sta(folder, "read_liberty cell.lib\nread_verilog top.v\nlink_design top\n"
                      "set sta_preset_clear_arcs_enabled 1\nread_sdf edited.sdf\n"
                      "foreach edge [get_timing_edges -from u0/RESET_B -to u0/Q] {\n"
                      "  puts \"edge [$edge cond]|[$edge arc_delay_strings [lindex [$edge timing_arcs] 0] 0 3]\"\n"
                      "}\n")
    assert "Warning" not in log, log
    found = dict(re.findall(r"^edge ([^|]*)\|(\S+)", log, re.MULTILINE))
    # OpenSTA prints a when as a product with *
    expected = {"": "9.000", **{when.replace("&", "*"): "%.3f" % (k + 1.0) for k, when in enumerate(STATES)}}
    assert found == expected


def test_icarus_takes_the_bare_path_alone(written):
    folder, _, _ = written
    # Icarus takes the typical value, which OpenSTA writes only when asked
    sdf = (folder / "typical.sdf").read_text()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not on PATH" % tool)
    # the bare path 9 ns; each condition a value that the bench would show if Icarus took it
    values = {"": 9.0, **{sdf_cond(when): k + 1.0 for k, when in enumerate(STATES)}}

    def mark(match):
        cond = match.group(1) or ""
        return match.group(0).replace(match.group(2), "(%.3f:%.3f:%.3f)" % ((values[cond],) * 3))

    edited = re.sub(r"(?:\(COND ([^\n(]*?)\s*\n\s*)?\(IOPATH RESET_B Q \(\) (\([^)]*\))\)", mark, sdf)
    assert edited.count(":9.000:") == 1
    (folder / "bench.sdf").write_text(edited)
    (folder / "bench.v").write_text(MODEL % "bench.sdf")
    subprocess.run(["iverilog", "-gspecify", "-ginterconnect", "-o", "bench.vvp", "bench.v", "top.v"], cwd=folder,
                   check=True, timeout=120)
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    # the header's VOLTAGE and PROCESS keep no typical value, which Icarus reports and passes over
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if "SDF ERROR" in line and not re.search(r"bench\.sdf:(8|9|10):", line)]
    assert not errors, done.stdout + done.stderr
    # the clear falls at 200 ns with CLK and D high: the bare path's 9 ns, not CLK&D's
    assert re.findall(r"^fall (\S+)", done.stdout, re.MULTILINE) == ["9.000"], done.stdout
