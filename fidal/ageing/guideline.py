import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from fidal import ROOT, revision, stamp
from fidal.ageing import config as ageing_config
from fidal.ageing.crosscheck import Bias, device_fixture, drain_current, terminals
from fidal.ageing.integrator import advance, substeps_for, threshold_shift
from fidal.cells import cell as describe
from fidal.measure.stimulus import ramp_time
from fidal.spice.sim import Run

# the guideline paper's design rules (Abstract): lifetime factors 4 / (f t_rise) for NMOS and
# 10 / (f t_fall) for PMOS, speed-degradation factors 1/4 and 1/2
NMOS_LIFETIME, PMOS_LIFETIME = 4.0, 10.0
NMOS_SPEED, PMOS_SPEED = 0.25, 0.5
# the paper's own time factors, at 100 MHz and an input rise of 0.35 ns
PAPER = {"frequency": 100e6, "edge": 0.35e-9, "n": 120.0, "p": 300.0}
TSTOP = 1e-9


class GuidelineError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GuidelineError("%s %r is not a positive number" % (name, value))


def lifetime_factors(frequency, t_rise, t_fall):
    """F_n = 4 / (f t_rise) and F_p = 10 / (f t_fall), with the 0 to 100% edge times (s)."""
    _positive(frequency=frequency, t_rise=t_rise, t_fall=t_fall)
    return NMOS_LIFETIME / (frequency * t_rise), PMOS_LIFETIME / (frequency * t_fall)


def delay_change(loss_n, loss_p):
    """Fractional delay change from the fractional saturation-current losses."""
    return NMOS_SPEED * loss_n + PMOS_SPEED * loss_p


def edge_times(header, workload, description, pin):
    """0 to 100% rise and fall times of a pin's edges under the workload: the clock's slew on
    the clock pin, the data slew elsewhere."""
    slew = workload.clock_slew if pin == description.clock else workload.data_slew
    ramp = ramp_time(header, slew)
    return ramp, ramp


def paper_factors():
    """The paper's time factors recomputed, with the paper's own."""
    n, p = lifetime_factors(PAPER["frequency"], PAPER["edge"], PAPER["edge"])
    return {"n": (n, PAPER["n"]), "p": (p, PAPER["p"])}


@dataclass(frozen=True)
class Curve:
    """The fractional I_Dsat loss of a reference device under its DC stress, at the times
    measured."""
    polarity: str
    rate: float
    losses: dict

    def __call__(self, seconds):
        if seconds not in self.losses:
            raise GuidelineError("the %s curve was not measured at %.6g s" % (self.polarity, seconds))
        return self.losses[seconds]


def reference_fixture(config, polarity):
    device = config.references[polarity]
    # in microns, which the kit's scale of 1e-6 makes metres
    return device_fixture("guideline_%smos" % polarity, device.model, "%.6g" % (device.width * 1e6),
                          "%.6g" % (device.length * 1e6))


def dc_stress(sim, fixture, polarity, bias, coefficients):
    """Mean bond-breaking current (A/m) of a fixture's device held at a DC bias."""
    circuit = sim.circuit(fixture)
    device, = circuit.devices
    volts = terminals(polarity, bias, circuit.vdd)
    sources = {pin: [(0.0, volts[pin]), (TSTOP, volts[pin])] for pin in circuit.inputs}
    c = coefficients
    probe = ("bond", device.path + "[id]", device.path + "[vds]", device.path + "[vdsat]", device.w * 1e-6,
             c.c1, c.phi_it, c.mean_free_path, c.length, 0.0, TSTOP)
    run = Run(circuit.cell, "guideline", "DC stress %s" % " ".join("%s=%.4g" % item for item in sorted(volts.items())),
              sources, {}, TSTOP, TSTOP / 10, [probe])
    mean, = sim.simulate(run)
    return mean


def saturation_currents(sim, fixture, polarity, shifts):
    """|I_D| at |V_GS| = |V_DS| = VDD at each shift (V) set by delvto."""
    circuit = sim.circuit(fixture)
    volts = terminals(polarity, Bias("saturation", circuit.vdd, circuit.vdd), circuit.vdd)
    return [abs(drain_current(sim, fixture, volts, shift)) for shift in shifts]


def shift_after(config, polarity, rate, seconds):
    c = config.coefficients(polarity)
    density = advance(0.0, c.k * rate, c.b, seconds, substeps_for(seconds, config.t1, config.substeps))
    return threshold_shift(density, config.c_ox)


def curves(pool, config, times):
    """D_n and D_p at the times given (s), each from its reference device's DC stress."""
    polarities = ("n", "p")
    fixtures = {polarity: reference_fixture(config, polarity) for polarity in polarities}
    biases = {polarity: Bias("stress", config.references[polarity].stress_vgs, config.references[polarity].stress_vds)
              for polarity in polarities}
    rates = dict(zip(polarities, pool.map(dc_stress, [
        (fixtures[polarity], polarity, biases[polarity], config.coefficients(polarity)) for polarity in polarities])))
    times = sorted(set(times))
    shifts = {polarity: [0.0] + [shift_after(config, polarity, rates[polarity], t) for t in times]
              for polarity in polarities}
    currents = dict(zip(polarities, pool.map(saturation_currents, [
        (fixtures[polarity], polarity, shifts[polarity]) for polarity in polarities])))
    found = {}
    for polarity in polarities:
        fresh, *aged = currents[polarity]
        if not fresh > 0:
            raise GuidelineError("the %s reference device draws no saturation current" % polarity)
        found[polarity] = Curve(polarity, rates[polarity], {t: 1.0 - i / fresh for t, i in zip(times, aged)})
    return found, shifts


def arc_rows(kit, corner, cell_keys, config, edges=edge_times):
    """Every arc of the cells with the lifetime factors of its related pin's edges; edges
    gives a pin's 0 to 100% rise and fall times."""
    header = kit.header(corner)
    rows = []
    for cell_key in cell_keys:
        description = describe(cell_key)
        for arc in description.arcs:
            t_rise, t_fall = edges(header, config.workload, description, arc.related)
            f_n, f_p = lifetime_factors(config.workload.frequency, t_rise, t_fall)
            name = "%s-%s %s%s" % (arc.related, arc.output, arc.timing_type, " when %s" % arc.when if arc.when else "")
            rows.append({"cell": description.name, "arc": name, "t_rise": t_rise, "t_fall": t_fall,
                         "f_n": f_n, "f_p": f_p})
    return rows


def estimate(pool, kit, corner, cell_keys, config, edges=edge_times):
    """The estimate of every arc at every named age, with the curves behind it."""
    rows = arc_rows(kit, corner, cell_keys, config, edges)
    times = [age / row[factor] for row in rows for age in config.ages.values() for factor in ("f_n", "f_p")]
    found, shifts = curves(pool, config, times)
    for row in rows:
        row["ages"] = {}
        for label, age in config.ages.items():
            loss_n, loss_p = found["n"](age / row["f_n"]), found["p"](age / row["f_p"])
            row["ages"][label] = {"loss_n": loss_n, "loss_p": loss_p, "delay_change": delay_change(loss_n, loss_p)}
    return rows, found


def report(rows, found, config, run):
    lines = ["guideline estimate of hot-carrier delay change (generated by python -m fidal.ageing.guideline)",
             "run: %s" % run, "coefficients (config/ageing.toml):"]
    lines += ageing_config.lines(config)
    lines.append("time factors at 100 MHz and a 0.35 ns input edge, recomputed against the paper's (compared only):")
    for polarity, (recomputed, paper) in paper_factors().items():
        lines.append("  %smos  %.1f against %.0f, %+.1f%%" % (polarity, recomputed, paper, 100 * (recomputed / paper - 1)))
    lines.append("DC stress of the reference devices: mean bond-breaking current %s" % ", ".join(
        "%smos %.4g A/m" % (polarity, found[polarity].rate) for polarity in ("n", "p")))
    labels = list(config.ages)
    lines.append("every arc: lifetime factors, and the delay change at each named age in %")
    lines.append("  %-26s %-34s %8s %8s %s" % ("cell", "arc", "F_n", "F_p", " ".join("%9s" % label for label in labels)))
    for row in rows:
        lines.append("  %-26s %-34s %8.1f %8.1f %s" % (row["cell"], row["arc"], row["f_n"], row["f_p"], " ".join(
            "%9.5f" % (100 * row["ages"][label]["delay_change"]) for label in labels)))
    return "\n".join(lines) + "\n"


def write(rows, folder):
    folder.mkdir(parents=True, exist_ok=True)
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row["cell"], []).append(row)
    for cell, cell_rows in by_cell.items():
        (folder / ("%s.json" % cell)).write_text(json.dumps(cell_rows, indent=1, sort_keys=True) + "\n")


def main(argv=None):
    from fidal.kit import Kit, KitError
    from fidal.spice.pool import Pool, WorkerError
    from fidal.spice.sim import PointError

    parser = argparse.ArgumentParser(prog="python -m fidal.ageing.guideline",
                                     description="the guideline estimate of every arc's delay change at the named ages")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", help="report file (default reports/guideline_CORNER.txt)")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        config = ageing_config.load()
        kit = Kit()
        with Pool(kit, args.corner, args.workers, None, ROOT / "build/run/guideline") as pool:
            rows, found = estimate(pool, kit, args.corner, args.cells, config)
    except (ageing_config.AgeingConfigError, GuidelineError, KitError, PointError, WorkerError) as error:
        sys.exit("guideline: %s" % error)
    write(rows, ROOT / "build/guideline" / args.corner)
    run = "%s, %s workers, revision %s, %s" % (args.corner, args.workers, revision(), stamp())
    text = report(rows, found, config, run)
    Path(args.out or ROOT / "reports" / ("guideline_%s.txt" % args.corner)).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
