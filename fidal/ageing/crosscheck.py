import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from fidal import ROOT, revision, stamp
from fidal.ageing.procedure import shift_sign
from fidal.kit import Kit, KitError
from fidal.spice.pool import Pool, WorkerError
from fidal.spice.sim import Fixture, PointError, Run

CORNER = "tt_025C_1v80"
LIMIT_PCT = 1.0
TSTOP = 1e-9

# the kit's own sizes, written as its netlists write them under the models' scale of 1e-6
DEVICES = {
    "n": ("sky130_fd_pr__nfet_01v8", "420000u", "150000u"),
    "p": ("sky130_fd_pr__pfet_01v8_hvt", "420000u", "150000u"),
}
POLARITY_NAMES = {"n": "nmos", "p": "pmos"}


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bias:
    name: str
    gate: float
    drain: float


# |V_GS| and |V_DS|, source and bulk at their rail
BIASES = (
    Bias("full-linear", 1.8, 0.1),
    Bias("full-saturated", 1.8, 1.8),
    Bias("half-linear", 0.9, 0.1),
    Bias("half-saturated", 0.9, 1.8),
)


class Row(NamedTuple):
    polarity: str
    bias: str
    shift_mv: float
    by_delvto: float
    by_source: float
    difference_pct: float


@dataclass(frozen=True)
class Largest:
    volts: float
    path: Path
    device: str
    age: str


# trajectories
def trajectory_files(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.json")) if folder.is_dir() else []
    if not paths:
        raise CrosscheckError("no trajectory CELL.json in %s; python -m fidal stress CELLS writes them" % folder)
    return paths


def largest_shift(paths):
    """The greatest |dVth| of any device at any named age of the trajectory files."""
    if not paths:
        raise CrosscheckError("no trajectory files given")
    found = None
    for path in map(Path, paths):
        try:
            trajectory = json.loads(path.read_text())
        except FileNotFoundError:
            raise CrosscheckError("%s: no such trajectory" % path) from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise CrosscheckError("%s: unreadable trajectory: %s" % (path, error)) from None
        for device, age, volts in _shifts(trajectory, path):
            if found is None or volts > found.volts:
                found = Largest(volts, path, device, age)
    return found


def _shifts(trajectory, path):
    try:
        ages, devices = trajectory["ages"], trajectory["devices"]
        if not ages or not devices:
            raise CrosscheckError("%s: a trajectory with %s" % (path, "no named age" if not ages else "no devices"))
        shifts = []
        for device, record in devices.items():
            for age, step in ages.items():
                if isinstance(step, bool) or not isinstance(step, int) or step < 0:
                    raise ValueError("age %s at step %r" % (age, step))
                volts = record["dvth"][step]
                if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
                    raise ValueError("device %s at %s has dvth %r" % (device, age, volts))
                shifts.append((device, age, abs(float(volts))))
    except (AttributeError, IndexError, KeyError, TypeError, ValueError) as error:
        raise CrosscheckError("%s: garbled trajectory: %s: %s" % (path, type(error).__name__, error)) from None
    return shifts


# fixtures
def _device_line(polarity, gate):
    model, width, length = DEVICES[polarity]
    return "X0 D %s S B %s w=%s l=%s" % (gate, model, width, length)


def delvto_fixture(polarity):
    """One device with every terminal a port, whose shift is its delvto."""
    model, width, length = DEVICES[polarity]
    return device_fixture("crosscheck_%s_delvto" % POLARITY_NAMES[polarity], model, width, length)


def device_fixture(name, model, width, length):
    """A device of the kit with every terminal a port; width and length as the kit writes them."""
    netlist = ".subckt %s D G S B\nX0 D G S B %s w=%s l=%s\n.ends\n" % (name, model, width, length)
    return Fixture(name, netlist, (), models=True, devices=True)


def series_fixture(polarity, shift):
    """The same device with its gate behind a DC source that moves it by the shift: down on
    NMOS and up on PMOS, as a raised |Vth| would."""
    if not shift >= 0:
        raise ValueError("a shift is a magnitude, not %r" % shift)
    name = "crosscheck_%s_series_%dnv" % (POLARITY_NAMES[polarity], round(shift * 1e9))
    netlist = ".subckt %s D G S B\nvshift G gate dc %.9e\n%s\n.ends\n" % (
        name, shift_sign(polarity) * shift, _device_line(polarity, "gate"))
    return Fixture(name, netlist, (), models=True, devices=True)


def terminals(polarity, bias, vdd):
    rail = 0.0 if polarity == "n" else vdd
    toward = 1.0 if polarity == "n" else -1.0
    return {"D": rail + toward * bias.drain, "G": rail + toward * bias.gate, "S": rail, "B": rail}


# jobs
def drain_current(sim, fixture, volts, shift=0.0):
    """I_D into the drain (A) with constant port voltages and a |Vth| raised through delvto."""
    circuit = sim.circuit(fixture)
    device, = circuit.devices
    sources = {pin: [(0.0, volts[pin]), (TSTOP, volts[pin])] for pin in circuit.inputs}
    point = "%s, delvto shift %.4g mV" % (" ".join("%s=%.4g" % item for item in sorted(volts.items())), shift * 1e3)
    run = Run(circuit.cell, "crosscheck", point, sources, {}, TSTOP, TSTOP / 10,
              [("value", "i(vd)", TSTOP)], shifts={device.name: shift_sign(device.polarity) * shift})
    current, = sim.simulate(run)
    return -current


def drain_currents(sim, fixture, shift=0.0):
    circuit = sim.circuit(fixture)
    polarity = circuit.devices[0].polarity
    return [drain_current(sim, fixture, terminals(polarity, bias, circuit.vdd), shift) for bias in BIASES]


# comparison
def difference_pct(by_delvto, by_source):
    """delvto against the series source, in percent of the latter."""
    if by_source == 0:
        raise CrosscheckError("the series source gives no drain current")
    return 100.0 * (by_delvto - by_source) / by_source


def compare(pool, shift):
    jobs = []
    for polarity in DEVICES:
        jobs += [(delvto_fixture(polarity), shift), (series_fixture(polarity, shift), 0.0)]
    currents = pool.map(drain_currents, jobs)
    rows = []
    for index, polarity in enumerate(DEVICES):
        by_delvto, by_source = currents[2 * index], currents[2 * index + 1]
        for bias, a, b in zip(BIASES, by_delvto, by_source):
            rows.append(Row(POLARITY_NAMES[polarity], bias.name, shift * 1e3, a, b, difference_pct(a, b)))
    return rows


# report
def row_text(row):
    return "%s %-14s shift %7.3f mV  I_D by delvto %+.6e A  by series source %+.6e A  difference %+.3f%%" % row


def summary(rows, largest, limit=LIMIT_PCT):
    worst = max(rows, key=lambda row: abs(row.difference_pct))
    within = sum(abs(row.difference_pct) <= limit for row in rows)
    return "%d of %d points within %g%% at a shift of %.3f mV (%s %s at %s); the worst %+.3f%% (%s %s)" % (
        within, len(rows), limit, largest.volts * 1e3, largest.path.stem, largest.device, largest.age,
        worst.difference_pct, worst.polarity, worst.bias)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fidal.ageing.crosscheck",
        description="the threshold shift by delvto against the same shift by a source in series with the "
                    "gate, at the largest shift of the stress trajectories")
    parser.add_argument("--ageing", default=str(ROOT / "build/ageing"),
                        help="folder of the trajectories CELL.json (default build/ageing)")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", help="file that takes the printed lines as well")
    args = parser.parse_args(argv)

    try:
        largest = largest_shift(trajectory_files(args.ageing))
        with Pool(Kit(), CORNER, args.workers, None, ROOT / "build/run/crosscheck") as pool:
            rows = compare(pool, largest.volts)
    except (CrosscheckError, KitError, PointError, WorkerError) as error:
        sys.exit("crosscheck: %s" % error)

    lines = ["delvto against a source in series with the gate (generated by python -m fidal.ageing.crosscheck)",
             "run: %s, %s workers, revision %s, %s" % (CORNER, args.workers, revision(), stamp())]
    lines += [row_text(row) for row in rows] + [summary(rows, largest)]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
