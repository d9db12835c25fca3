import argparse
import os
import platform
import subprocess
import time
from pathlib import Path

from fidal import stamp
from fidal.kit import Kit
from fidal.measure.constraint import Scenario
from fidal.measure.delay import clock_to_output
from fidal.spice.sim import Simulator, sim_options

CORNER = "tt_025C_1v80"


def timed(function, *args):
    start = time.perf_counter()
    value = function(*args)
    return value, time.perf_counter() - start


def probe(repeats):
    """Model load, one delay point and one bisection step of dfxtp_4, on one core, no cache."""
    kit = Kit()
    sim = Simulator(kit, CORNER, sim_options(), "dfxtp_4")
    load_circuit = sim.circuit("dfxtp_4")
    sim._start()
    _, load = timed(sim.engine.load, load_circuit.deck, load_circuit.key)
    sim.kit_delvto = {d.path: sim.engine.parameter(d.path + "[delvto]") for d in load_circuit.devices}
    delays = []
    for index in range(repeats):
        _, seconds = timed(clock_to_output, sim, "dfxtp_4", 0.01e-9 * (1 + index * 0.01), 5e-15)
        delays.append(seconds)
    steps = []
    scenario = Scenario(sim, "dfxtp_4", 0, "rise", 0.05e-9, 0.05e-9, 0.5e-15)
    for index in range(repeats):
        run, _ = scenario.build(100e-12 + index * 1e-12)
        _, seconds = timed(sim.simulate, run)
        steps.append(seconds)
    return load, sum(delays) / len(delays), sum(steps) / len(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fidal.report.bench")
    parser.add_argument("--repeats", type=int, default=10)
    parser.add_argument("--walls", nargs="*", default=[],
                        help="WORKERS=SECONDS:TRANSIENTS:RUN from whole library runs")
    parser.add_argument("--per-cell", nargs="*", default=[],
                        help="CELL=TRANSIENTS of one library run")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else None
    load, delay, step = probe(args.repeats)
    cpu = subprocess.run(["sh", "-c", "grep -m1 'model name' /proc/cpuinfo | cut -d: -f2"],
                         capture_output=True, text=True).stdout.strip()
    lines = [
        "# Benchmark",
        "",
        "Run: `python -m fidal.report.bench` on %s (%s, %d cores), %s." % (
            platform.node() or "this machine", cpu or "unknown CPU", os.cpu_count(),
            stamp()),
        "",
        "| figure | value |",
        "|---|---|",
        "| model load with the dfxtp_4 deck | %.2f s |" % load,
        "| one delay point (both edges in one transient) | %.3f s |" % delay,
        "| one bisection step | %.3f s |" % step,
    ]
    if args.per_cell:
        lines += ["", "| cell | transients |", "|---|---|"]
        for entry in args.per_cell:
            cell, count = entry.split("=", 1)
            lines.append("| %s | %s |" % (cell, count))
    if args.walls:
        lines += ["", "Whole library runs of dfxtp_4 and dfrtp_1 (`make all`) with an empty cache and an "
                  "empty HOME, each in a clean clone; the wall time is that of the characterisation:", "",
                  "| workers | wall time | transients | run |", "|---|---|---|---|"]
        for entry in args.walls:
            workers, rest = entry.split("=", 1)
            seconds, transients, run = rest.split(":", 2)
            lines.append("| %s | %.1f min | %s | %s |" % (workers, float(seconds) / 60, transients, run))
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if out:
        out.write_text(text)


if __name__ == "__main__":
    main()
