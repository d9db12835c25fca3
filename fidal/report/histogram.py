import argparse
import csv
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fidal import FLAVOURS, ROOT, released_lib, revision, stamp
from fidal.kit import Kit, KitError
from fidal.liberty.header import LibertyError, parse, read_header
from fidal.liberty.tables import unquote

CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
BINS = (-100, -60, -50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50, 60, 100, np.inf)
FF = 1e-15
DEFAULT_SIGNOFF = {"plain": "build/signoff/fidal", "extracted": "build/signoff/fidal_extracted"}

# capacitance is required of every input pin; the rise and fall figures are compared wherever
# one of the three files gives them, and then all three must
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


class ReportError(RuntimeError):
    pass


@dataclass
class Signoff:
    folder: Path
    version: str
    verdict: str
    rows: list


@dataclass
class Cell:
    path: Path
    scale: float
    pins: dict

    def capacitance(self, name, pin, attribute):
        """One capacitance figure of an input pin in fF, or None where the pin does not give it."""
        if pin not in self.pins:
            raise ReportError("%s: %s has no input pin %s" % (shown(self.path), name, pin))
        try:
            value = self.pins[pin][attribute]
        except AssertionError:
            raise ReportError("%s: pin %s of %s gives %s more than once"
                              % (shown(self.path), pin, name, attribute)) from None
        if value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ReportError("%s: %s of pin %s of %s is not a number (%r)"
                              % (shown(self.path), attribute, pin, name, value))
        return float(value) * self.scale


@dataclass
class Released:
    folder: Path
    cells: dict
    runs: list


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# signoff's reference figures

def arc_class(arc, timing_type, table):
    if timing_type in CONSTRAINTS:
        return "constraint %s" % timing_type
    if timing_type == "clear":
        return "clear"
    figure = "slew" if table.endswith("transition") else "delay"
    if arc.startswith("CLK-GCLK"):
        return "clock-to-GCLK %s" % figure
    if arc.startswith("CLK-"):
        return "clock-to-Q %s" % figure
    if arc.startswith("D-Q") and timing_type == "combinational":
        return "latch D to Q %s" % figure
    if arc.startswith("GATE_N-Q") and timing_type == "falling_edge":
        return "latch GATE_N to Q %s" % figure
    raise ReportError("no arc class for %s %s %s" % (arc, timing_type, table))


def read_reference(path):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"cell", "arc", "timing_type", "table", "own_ps", "kit_ps"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise ReportError("%s lacks the columns %s" % (path, ", ".join(sorted(need))))
        for line, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                if not (np.isfinite(own) and np.isfinite(kit)):
                    raise ValueError
            except (TypeError, ValueError):
                raise ReportError("%s line %d: unparsed figures %r" % (path, line, row)) from None
            rows.append((row["cell"], arc_class(row["arc"], row["timing_type"], row["table"]), own, kit,
                         row["arc"]))
    if not rows:
        raise ReportError("%s has no rows" % path)
    return rows


def read_signoff(folder, corner):
    folder = Path(folder)
    report_path = folder / "report.json"
    csv_path = folder / "models" / ("reference.%s.csv" % corner)
    for path in (report_path, csv_path):
        if not path.is_file():
            raise ReportError("missing %s: run signoff first" % shown(path))
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError("%s is not JSON: %s" % (shown(report_path), error)) from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError("%s has no checks" % shown(report_path))
    if not report.get("version"):
        raise ReportError("%s names no signoff version" % shown(report_path))
    reference = report["checks"].get("reference")
    if not isinstance(reference, dict) or not reference.get("items"):
        raise ReportError("%s has no reference check" % shown(report_path))
    try:
        verdict = "signoff reference check: " + "; ".join(
            "%s %s: %s" % (item["status"], item["name"], item["text"]) for item in reference["items"])
    except (KeyError, TypeError):
        raise ReportError("%s: garbled reference check" % shown(report_path)) from None
    return Signoff(folder, str(report["version"]), verdict, read_reference(csv_path))


# errors against the kit

def error_pct(own, kit):
    if kit == 0:
        raise ReportError("kit figure of zero")
    return 100.0 * (own - kit) / abs(kit)


def histogram(errors):
    counts, _ = np.histogram(errors, bins=BINS)
    scale = 60.0 / max(counts.max(), 60)
    lines = []
    for low, high, count in zip(BINS[:-1], BINS[1:], counts):
        label = "%5s to %5s %%" % (low, "" if high == np.inf else high)
        lines.append("  %s %4d %s" % (label, count, "#" * int(round(count * scale))))
    return lines


def classify(rows):
    """Signed error % of each entry with its cell, by arc class."""
    classes = {}
    for cell, kind, own, kit, _ in rows:
        classes.setdefault(kind, []).append((cell, error_pct(own, kit)))
    return classes


def delays_and_slews(classes):
    return [(cell, abs(error)) for kind, items in classes.items() if not kind.startswith("constraint")
            for cell, error in items]


def clear_groups(rows):
    """Pooled median |error| of delays and slews with each clear group alone in place of all
    of them, and with no clear arc, since signoff's median counts every group's entries. The
    groups are the unconditional one, named by its arc alone, and one per state, named
    arc@state."""
    delays = [(kind, arc, abs(error_pct(own, kit))) for _, kind, own, kit, arc in rows
              if not kind.startswith("constraint")]
    groups = sorted({arc for kind, arc, _ in delays if kind == "clear"})
    medians = {}
    for keep in groups + [None]:
        errors = [e for kind, arc, e in delays if kind != "clear" or arc == keep]
        if errors:
            medians[keep] = (float(np.median(errors)), len(errors))
    return medians


def cell_medians(classes):
    by_cell = {}
    for cell, error in delays_and_slews(classes):
        by_cell.setdefault(cell, []).append(error)
    return {cell: float(np.median(errors)) for cell, errors in by_cell.items()}


def flavour_lines(flavour, rows, verdict):
    pooled = [error for _, error in delays_and_slews(classify(rows))]
    if not pooled:
        raise ReportError("%s: no delay or slew entries" % flavour)
    lines = ["%s: pooled median |error| of delays and slews: %.1f %% over %d entries"
             % (flavour, np.median(pooled), len(pooled)), "%s: %s" % (flavour, verdict)]
    for group, (median, count) in clear_groups(rows).items():
        if group is None:
            label = "no clear arc"
        elif "@" in group:
            label = "the clear group %s alone" % group
        else:
            label = "the unconditional clear group %s alone" % group
        lines.append("  with %s: %.2f %% over %d entries" % (label, median, count))
    return lines


def class_table(classes):
    lines = [("%-29s%s" % ("medians by class", "   ".join(flavour.center(27) for flavour in FLAVOURS))).rstrip(),
             " " * 29 + "   ".join("%9s %9s %7s" % ("|error|", "signed", "entries") for _ in FLAVOURS)]
    for kind in sorted(set().union(*classes.values())):
        columns = []
        for flavour in FLAVOURS:
            errors = [error for _, error in classes[flavour].get(kind, [])]
            if errors:
                columns.append("%7.1f %% %7.1f %% %7d" % (np.median(np.abs(errors)), np.median(errors),
                                                           len(errors)))
            else:
                columns.append("%27s" % "none")
        lines.append("  %-26s %s" % (kind, "   ".join(columns)))
    return lines


def cell_table(medians):
    """Cells by median |error| of delays and slews, worst flavour's figure first."""
    def worst(cell):
        return max(figures[cell] for figures in medians.values() if cell in figures)

    lines = ["cells by median |error| of delays and slews %s" % "".join("%12s" % f for f in FLAVOURS)]
    for cell in sorted(set().union(*medians.values()), key=lambda cell: (-worst(cell), cell)):
        columns = ["%10.1f %%" % medians[f][cell] if cell in medians[f] else "%12s" % "none"
                   for f in FLAVOURS]
        lines.append("  %-41s %s" % (cell, "".join(columns)))
    return lines


def summarise(runs):
    """runs holds (rows, verdict) of each flavour."""
    classes = {flavour: classify(runs[flavour][0]) for flavour in FLAVOURS}
    lines = []
    for flavour in FLAVOURS:
        lines += flavour_lines(flavour, *runs[flavour])
    lines += [""] + class_table(classes)
    lines += [""] + cell_table({flavour: cell_medians(classes[flavour]) for flavour in FLAVOURS})
    for flavour in FLAVOURS:
        for kind in sorted(classes[flavour]):
            errors = [error for _, error in classes[flavour][kind]]
            lines += ["", "%s, %s: median |error| %.1f %%, median signed %.1f %%, %d entries" % (
                flavour, kind, np.median(np.abs(errors)), np.median(errors), len(errors))]
            lines += histogram(errors)
    return lines


# pin capacitance against the kit

def input_pins(cell_group):
    return {unquote(pin.args[0]): pin for pin in cell_group.get_groups("pin")
            if unquote(pin["direction"]) == "input"}


def read_released(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise ReportError("no released Liberty in %s" % shown(folder))
    cells, runs = {}, []
    for path in paths:
        text = path.read_text()
        runs.append((path, text.split("\n", 1)[0].strip().strip("/* ")))
        try:
            scale = read_header(str(path), text).cap_unit / FF
            library = parse(text, str(path))
        except LibertyError as error:
            raise ReportError(str(error)) from None
        for group in library.get_groups("cell"):
            name = unquote(group.args[0])
            if name in cells:
                raise ReportError("%s and %s both hold %s" % (shown(cells[name].path), shown(path), name))
            cells[name] = Cell(path, scale, input_pins(group))
    return Released(folder, cells, runs)


def kit_cells(corner, names, kit=None):
    try:
        kit = kit or Kit()
        path = kit.liberty_path(corner)
        scale = kit.header(corner).cap_unit / FF
        return path, {name: Cell(path, scale, input_pins(kit.cell_group(corner, name))) for name in names}
    except (KitError, LibertyError) as error:
        raise ReportError(str(error)) from None


def pin_figures(sources, name, pin):
    """(attribute, figures in fF) of each attribute compared, the figures in the order of sources."""
    found = []
    for attribute in ATTRIBUTES:
        figures = [source.capacitance(name, pin, attribute) for source in sources]
        if attribute != "capacitance" and all(figure is None for figure in figures):
            continue
        for source, figure in zip(sources, figures):
            if figure is None:
                raise ReportError("%s: pin %s of %s has no %s" % (shown(source.path), pin, name, attribute))
        if figures[0] <= 0:
            raise ReportError("%s: %s of pin %s of %s is %g fF" % (
                shown(sources[0].path), attribute, pin, name, figures[0]))
        found.append((attribute, figures))
    return found


def pin_table(kit, released):
    """kit holds the kit's Cell of each name; released the Released of each flavour."""
    lines = ["input pin capacitance against the kit's Liberty, in fF by each file's capacitive_load_unit",
             "  %-24s %-8s %-16s %8s %s" % ("cell", "pin", "attribute", "kit fF", "".join(
                 "%13s %8s" % ("%s fF" % flavour, "error") for flavour in FLAVOURS))]
    for name in sorted(set().union(*(released[flavour].cells for flavour in FLAVOURS))):
        for flavour in FLAVOURS:
            if name not in released[flavour].cells:
                raise ReportError("no cell %s in the %s released Liberty: %s" % (
                    name, flavour, shown(released[flavour].folder / ("%s.lib" % name))))
        if name not in kit:
            raise ReportError("no cell %s in the kit's Liberty" % name)
        sources = [kit[name]] + [released[flavour].cells[name] for flavour in FLAVOURS]
        for pin in sorted(set().union(*(source.pins for source in sources))):
            for attribute, (reference, *own) in pin_figures(sources, name, pin):
                columns = "".join("%13.4f %+6.1f %%" % (figure, error_pct(figure, reference)) for figure in own)
                lines.append("  %-24s %-8s %-16s %8.4f %s" % (name, pin, attribute, reference, columns))
    return lines


def report(corner, signoffs, released, kit_path, kit):
    lines = ["errors of both netlist flavours against the kit's %s tables, from signoff's reports, "
             "and input pin capacitance against the kit's Liberty" % corner,
             "run: python -m fidal.report.histogram, revision %s, %s" % (revision(), stamp())]
    for flavour in FLAVOURS:
        lines.append("%s: signoff %s, %s" % (flavour, signoffs[flavour].version, shown(signoffs[flavour].folder)))
    lines.append("libraries read:")
    for flavour in FLAVOURS:
        for path, run in released[flavour].runs:
            lines.append("  %s: %s" % (shown(path), run))
    lines.append("  kit: %s" % kit_path)
    lines += [""] + summarise({flavour: (signoffs[flavour].rows, signoffs[flavour].verdict)
                               for flavour in FLAVOURS})
    lines += [""] + pin_table(kit, released)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fidal.report.histogram")
    parser.add_argument("--corner", default="tt_025C_1v80")
    for flavour in FLAVOURS:
        parser.add_argument("--%s-signoff" % flavour, default=str(ROOT / DEFAULT_SIGNOFF[flavour]))
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    signoffs = {flavour: read_signoff(getattr(args, "%s_signoff" % flavour), args.corner)
                for flavour in FLAVOURS}

    released = {flavour: read_released(released_lib(flavour, args.corner)) for flavour in FLAVOURS}
    kit_path, kit = kit_cells(args.corner, sorted(set().union(*(r.cells for r in released.values()))))
    text = "\n".join(report(args.corner, signoffs, released, kit_path, kit)) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit("histogram: %s" % error)
