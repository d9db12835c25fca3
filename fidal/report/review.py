import argparse
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from fidal import ROOT, released_lib, revision, stamp
from fidal.cells import cell as describe
from fidal.liberty.header import parse
from fidal.liberty.tables import find_timing, table_index, table_values, unquote
from fidal.measure.constraint import Scenario, constraint_point
from fidal.measure.grid import interpolate
from fidal.measure.rules import judge
from fidal.measure.stimulus import ramp_time

CLEAR_ARCS = Path(__file__).parent / "clear_arcs.tcl"
SLEW = 0.01e-9
LOAD = 0.5e-15


class ReviewError(RuntimeError):
    pass


def released(corner, cell_key):
    path = released_lib("plain", corner) / ("%s.lib" % describe(cell_key).name)
    if not path.is_file():
        raise ReviewError("missing %s" % path)
    text = path.read_text()
    return path, text.splitlines()[0], parse(text, str(path)).get_groups("cell")[0]


def coarse_misses(timing, table, kit_index):
    """Bilinear interpolation on the kit's grid against every released entry that it spans:
    the worst miss and the miss at each entry, in library units."""
    first, second = table_index(timing, table)
    values = table_values(timing, table)
    coarse = np.array([[values[first.index(x), second.index(y)] for y in kit_index[1]]
                       for x in kit_index[0]])
    misses = {}
    for i, x in enumerate(first):
        for j, y in enumerate(second):
            misses[(x, y)] = interpolate(kit_index[0], kit_index[1], coarse, x, y) - values[i, j]
    return misses


def coarse_grid(kit, corner, lines):
    """R7: the released setup and hold tables read on the kit's 3 by 3 grid."""
    lines.append("R7: setup and hold of D on the kit's 3 by 3 grid, against the released tables "
                 "(miss = grid interpolation - released entry)")
    for cell_key in ("dfxtp_4", "dfrtp_1"):
        path, first_line, group = released(corner, cell_key)
        lines.append("  %s: %s" % (path.relative_to(ROOT), first_line.strip("/* ")))
        for check in ("setup_rising", "hold_rising"):
            timing = find_timing(group, "D", "CLK", check)
            kit_timing = kit.timing(corner, cell_key, "D", "CLK", check)
            for table in ("rise_constraint", "fall_constraint"):
                kit_index = table_index(kit_timing, table)
                misses = coarse_misses(timing, table, kit_index)
                (x, y), worst = max(misses.items(), key=lambda item: abs(item[1]))
                at = misses.get((0.01, 1.0))
                lines.append("    %s %s %s: worst %+.2f ps at (CLK %.4g, D %.4g) ns; at (0.01, 1.0) ns %s"
                             % (cell_key, check, table, worst * 1e3, x, y,
                                "%+.2f ps" % (at * 1e3) if at is not None else "no entry"))


def clear_values(group, slew, load):
    """cell_fall of the clear groups of a cell group at one slew and load: {when: value} of
    the four state groups, and the value of the one group without a when."""
    states, unconditional = {}, []
    for pin_group in group.get_groups("pin"):
        for timing in pin_group.get_groups("timing"):
            if unquote(timing["timing_type"]) != "clear":
                continue
            first, second = table_index(timing, "cell_fall")
            value = interpolate(first, second, table_values(timing, "cell_fall"), slew, load)
            when = timing.get("when")
            if when is None:
                unconditional.append(value)
            elif unquote(when) in states:
                raise ReviewError("two clear groups when %s" % unquote(when))
            else:
                states[unquote(when)] = value
    if len(states) != 4 or len(unconditional) != 1:
        raise ReviewError("%s holds %d clear groups with a when, not 4, and %d without, not 1"
                          % (unquote(group.args[0]), len(states), len(unconditional)))
    return states, unconditional[0]


def clear_arcs(corner, lines, slew=0.5, load=0.00935, folder=ROOT / "build/review"):
    """C2: OpenSTA's clear arc of the released dfrtp_1 with and without
    sta_preset_clear_arcs_enabled, beside the unconditional and the four when groups
    interpolated here."""
    path, first_line, group = released(corner, "dfrtp_1")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "clear_path.v"
    netlist.write_text("module clear_path (CLK, D, RESET_B, Q);\n  input CLK, D, RESET_B;\n"
                       "  output Q;\n  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(CLK), .D(D), "
                       ".RESET_B(RESET_B), .Q(Q));\nendmodule\n")
    environment = {"FIDAL_LIBERTY": str(path), "FIDAL_NETLIST": str(netlist),
                   "FIDAL_SLEW": "%g" % slew, "FIDAL_LOAD": "%g" % load}
    done = subprocess.run(["sta", "-no_init", "-exit", str(CLEAR_ARCS)], capture_output=True,
                          text=True, env={**os.environ, **environment})
    if done.returncode != 0 or "Warning" in done.stdout + done.stderr:
        raise ReviewError("sta failed or warned: %s" % (done.stdout + done.stderr)[-2000:])
    sections = dict(re.findall(r"=== (.+?)\n(.*?)(?==== |\Z)", done.stdout, re.DOTALL))
    if set(sections) != {"clear arcs off", "max", "min"}:
        raise ReviewError("sta printed sections %s" % ", ".join(sorted(sections)))
    arrival = {}
    for name in ("max", "min"):
        match = re.search(r"([-0-9.]+)\s+data arrival time", sections[name])
        if not match:
            raise ReviewError("no data arrival time in the %s report" % name)
        arrival[name] = float(match.group(1))
    states, unconditional = clear_values(group, slew, load)
    off = "no path" if "No paths found." in sections["clear arcs off"] else "a path"
    lines.append("C2: OpenSTA on %s (%s), RESET_B falling at %g ns, Q loaded with %g pF, input "
                 "delay 0" % (path.relative_to(ROOT), first_line.strip("/* "), slew, load))
    lines.append("  without sta_preset_clear_arcs_enabled: %s; with it: max %.4f ns, min %.4f ns"
                 % (off, arrival["max"], arrival["min"]))
    lines.append("  the unconditional group interpolated by fidal at the same point: %.4f ns; the four "
                 "when groups: " % unconditional + ", ".join(
                     "%s %.4f ns" % item for item in sorted(states.items(), key=lambda item: -item[1])))


def _clear_pulse(sim, cell_key, tail):
    index = next(k for k, c in enumerate(describe(cell_key).constraints)
                 if c.kind == "pulse" and c.pin == "RESET_B")
    return constraint_point(sim, cell_key, index, "fall", SLEW, SLEW, LOAD, tail=tail)


def _triangle(sim, cell_key, slew, fraction, stored):
    """Whether a clock pulse that never reaches the rail stores the level that D brings: a
    triangle whose 50% width is fraction of the full-swing ramp, in place of the pulse of the
    high pulse width check, judged by its rule against the relaxed run."""
    index = next(k for k, c in enumerate(describe(cell_key).constraints)
                 if c.kind == "pulse" and c.pin == "CLK")
    scenario = Scenario(sim, cell_key, index, "rise", slew, slew, LOAD, stored)
    relaxed_run, relaxed_expect = scenario.build(scenario.relaxed)
    relaxed = sim.simulate(relaxed_run)
    run, expect = scenario.build(scenario.related_ramp * 1.001)
    ramp, vdd, width = scenario.related_ramp, scenario.vdd, fraction * scenario.related_ramp
    rise = expect.event
    clock = run.sources["CLK"][:-2 * len(scenario.header.driver_volts)]
    clock += [(rise - ramp / 2, 0.0), (rise + width / 2, vdd * (0.5 + width / (2 * ramp))),
              (rise + width + ramp / 2, 0.0)]
    triangle = replace(run, sources=dict(run.sources, CLK=clock), point=run.point + " triangle")
    values = sim.simulate(triangle)
    return clock[-2][1], judge(expect, values, vdd, relaxed[2] - relaxed[0])


def ramp_line(header, slew, table):
    """C7's head: the released pulse entry (library units) beside the full-swing ramp of the
    header's driver waveform at that slew."""
    return ("C7: dfxtp_4 CLK min_pulse_width rise at %.1f ns slew: released table %.2f ps, the "
            "full-swing ramp %.2f ps" % (slew * 1e9, table * 1e3, ramp_time(header, slew) * 1e12))


def simulated(pool, corner, lines, pulse_tail=10e-9, triangle_slew=0.5e-9, fraction=0.7):
    """C6 and C7, on fresh runs with no cache."""
    usual, longer = pool.map(_clear_pulse, [("dfrtp_1", 0.0), ("dfrtp_1", pulse_tail)])
    path, first_line, group = released(corner, "dfrtp_1")
    timing = find_timing(group, "RESET_B", "RESET_B", "min_pulse_width")
    first, _ = table_index(timing, "fall_constraint")
    table = table_values(timing, "fall_constraint")[first.index(0.01), 0]
    lines.append("C6: dfrtp_1 RESET_B min_pulse_width at %.0f ps slew, load %.1f fF, greatest over "
                 "the four states of CLK and D" % (SLEW * 1e12, LOAD * 1e15))
    lines.append("  released table %.2f ps (%s); bisected now %.2f ps; with every run %.0f ns "
                 "longer %.2f ps" % (table * 1e3, path.relative_to(ROOT), usual * 1e12,
                                     pulse_tail * 1e9, longer * 1e12))
    _, _, group = released(corner, "dfxtp_4")
    timing = find_timing(group, "CLK", "CLK", "min_pulse_width")
    first, _ = table_index(timing, "rise_constraint")
    table = table_values(timing, "rise_constraint")[first.index(triangle_slew * 1e9), 0]
    found = pool.map(_triangle, [("dfxtp_4", triangle_slew, fraction, stored) for stored in (1, 0)])
    lines.append(ramp_line(pool.kit.header(corner), triangle_slew, table))
    lines.append("  a triangle clock pulse %.0f%% of the ramp wide at 50%% (peak %.3f V): stores 1 %s, "
                 "stores 0 %s" % (fraction * 100, found[0][0], "yes" if found[0][1] else "no",
                                  "yes" if found[1][1] else "no"))


def main(argv=None):
    from fidal.kit import Kit
    from fidal.netlists import Netlists
    from fidal.spice.pool import Pool

    parser = argparse.ArgumentParser(prog="fidal.report.review")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    kit = Kit()
    lines = ["figures of doc/design_review.rst, measured on the released plain Liberty of lib/%s and by "
             "fresh ngspice runs on the plain netlists with no cache" % args.corner,
             "run: python -m fidal.report.review, revision %s, %s" % (revision(), stamp()), ""]
    coarse_grid(kit, args.corner, lines)
    lines.append("")
    clear_arcs(args.corner, lines)
    lines.append("")
    with Pool(kit, args.corner, args.workers, run_root=ROOT / "build/run/review",
              netlists=Netlists("plain")) as pool:
        simulated(pool, args.corner, lines)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except ReviewError as error:
        sys.exit("review: %s" % error)
