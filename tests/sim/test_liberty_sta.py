import re
import shutil
import subprocess

import pytest

from fidal.cells import cell as describe
from fidal.kit import Kit
from fidal.liberty.writer import cell_text, library_text

CORNER = "tt_025C_1v80"
PS = 1e-12
FF = 1e-15
KEYS = ("dlxtn_1", "dlclkp_1")

SLEWS = [10 * PS, 500 * PS]
LOADS = [0.5 * FF, 100 * FF]
DELAYS = [[300 * PS, 400 * PS], [350 * PS, 450 * PS]]
WINDOW = {"index_1": SLEWS, "index_2": SLEWS, "values": [[50 * PS, 80 * PS], [20 * PS, 60 * PS]]}
WIDTH = {"index_1": SLEWS, "index_2": None, "values": [[300 * PS], [320 * PS]]}


def result(key):
    """A fake result with every arc and check of the cell's description."""
    description = describe(key)
    arcs = [{"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "when": arc.when, "index_1": SLEWS, "index_2": LOADS,
             "tables": {name: DELAYS for edge in arc.edges for name in ("cell_" + edge, edge + "_transition")}}
            for arc in description.arcs]
    constraints = [{"pin": check.pin, "related": check.related, "timing_type": check.timing_type,
                    "rule": check.rule,
                    "tables": {edge + "_constraint": WIDTH if check.kind == "pulse" else WINDOW
                               for edge in check.edges}}
                   for check in description.constraints]
    return {"cell": description.name, "corner": CORNER, "arcs": arcs, "constraints": constraints,
            "capacitance": {pin: {"rise": 2 * FF, "fall": 2 * FF} for pin in description.inputs()}}


def run(folder, command):
    if shutil.which(command[0]) is None:
        pytest.fail("%s is not on PATH" % command[0])
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def sta_report(folder, liberty):
    script = "read_liberty %s\n" % liberty
    script += "".join("report_lib_cell %s\n" % describe(key).name for key in KEYS)
    (folder / "report.tcl").write_text(script + "exit\n")
    return run(folder, ["sta", "-no_init", "-no_splash", "-exit", "report.tcl"])


def timing_arcs(report):
    """Each cell's arcs as OpenSTA lists them: (from, to, role, edges)."""
    found = {}
    for section in re.split(r"^Cell ", report, flags=re.MULTILINE)[1:]:
        name = section.split()[0]
        arcs = re.findall(r"^ (\S+) -> (\S+)\n  ([^\n]+)((?:\n  [v^] -> [v^])+)", section, re.MULTILINE)
        found[name] = sorted((start, end, role, tuple(re.findall(r"[v^] -> [v^]", edges)))
                             for start, end, role, edges in arcs)
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_sta")
    kit = Kit()
    header = kit.header(CORNER)
    cells = []
    for key in KEYS:
        group = kit.cell_group(CORNER, key)
        cells.append(cell_text(result(key), group, header, float(group["area"])))
    (folder / "cells.lib").write_text(library_text(header, "fidal_test", cells, "for a test"))
    return folder, kit.liberty_path(CORNER)


@pytest.fixture(scope="module")
def report(written):
    folder, _ = written
    return sta_report(folder, "cells.lib")


def test_opensta_reads_both_cells_without_warning(report):
    complaints = [line for line in report.splitlines() if "Warning" in line or "Error" in line]
    assert not complaints, report
    assert sorted(timing_arcs(report)) == sorted(describe(key).name for key in KEYS)


def test_opensta_finds_the_latch_and_gate_arcs(report):
    arcs = timing_arcs(report)
    latch = {(start, end): (role, edges) for start, end, role, edges in arcs["sky130_fd_sc_hd__dlxtn_1"]}
    gate = {(start, end): (role, edges) for start, end, role, edges in arcs["sky130_fd_sc_hd__dlclkp_1"]}
    # OpenSTA takes D to Q and GATE_N to Q as the latch's own arcs
    assert latch["D", "Q"] == ("Latch D to Q", ("^ -> ^", "v -> v"))
    assert latch["GATE_N", "Q"] == ("Latch En to Q", ("v -> ^", "v -> v"))
    assert gate["CLK", "GCLK"] == ("combinational", ("^ -> ^", "v -> v"))


def test_opensta_arcs_are_the_kits(written, report, tmp_path):
    _, kit_liberty = written
    assert timing_arcs(report) == timing_arcs(sta_report(tmp_path, kit_liberty))


def test_yosys_reads_the_library_without_warning(written):
    folder, _ = written
    log = run(folder, ["yosys", "-q", "-p", "read_liberty -lib cells.lib"])
    assert "warning" not in log.lower() and "error" not in log.lower(), log
