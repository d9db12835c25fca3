import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from fidal import ROOT, stamp

CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
BINS = (-100, -60, -50, -40, -30, -20, -10, -5, 0, 5, 10, 20, 30, 40, 50, 60, 100, np.inf)


class ReportError(RuntimeError):
    pass


def arc_class(arc, timing_type, table):
    if timing_type in CONSTRAINTS:
        return "constraint %s" % timing_type
    if timing_type == "clear":
        return "clear"
    if arc.startswith("CLK-"):
        return "clock-to-Q slew" if table.endswith("transition") else "clock-to-Q delay"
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


def summarise(rows, verdict_line):
    classes = {}
    for cell, kind, own, kit, _ in rows:
        classes.setdefault(kind, []).append((cell, error_pct(own, kit)))
    pooled = [abs(e) for kind, items in classes.items() if not kind.startswith("constraint")
              for _, e in items]
    if not pooled:
        raise ReportError("no delay or slew entries")
    lines = ["pooled median |error| of delays and slews: %.1f %% over %d entries"
             % (np.median(pooled), len(pooled)), verdict_line]
    for group, (median, count) in clear_groups(rows).items():
        if group is None:
            label = "no clear arc"
        elif "@" in group:
            label = "the clear group %s alone" % group
        else:
            label = "the unconditional clear group %s alone" % group
        lines.append("  with %s: %.2f %% over %d entries" % (label, median, count))
    lines.append("")
    for kind in sorted(classes):
        errors = [e for _, e in classes[kind]]
        lines.append("%s: median |error| %.1f %%, median signed %.1f %%, %d entries" % (
            kind, np.median(np.abs(errors)), np.median(errors), len(errors)))
        lines += histogram(errors)
        lines.append("")
    by_cell = {}
    for kind, items in classes.items():
        if kind.startswith("constraint"):
            continue
        for cell, error in items:
            by_cell.setdefault(cell, []).append(abs(error))
    lines.append("cells by median |error| of delays and slews:")
    for cell, errors in sorted(by_cell.items(), key=lambda item: -np.median(item[1])):
        lines.append("  %s %.1f %%" % (cell, np.median(errors)))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fidal.report.histogram")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/fidal"))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    folder = Path(args.signoff)
    report_path = folder / "report.json"
    csv_path = folder / "models" / ("reference.%s.csv" % args.corner)
    for path in (report_path, csv_path):
        if not path.is_file():
            raise ReportError("missing %s: run signoff first" % path)
    report = json.loads(report_path.read_text())
    reference = report.get("checks", {}).get("reference")
    if not reference or not reference.get("items"):
        raise ReportError("%s has no reference check" % report_path)
    verdict = "signoff reference check: " + "; ".join(
        "%s %s: %s" % (item["status"], item["name"], item["text"]) for item in reference["items"])
    lines = ["error histograms against the kit's %s tables, read from %s and %s" % (
        args.corner, csv_path.relative_to(ROOT) if csv_path.is_relative_to(ROOT) else csv_path,
        report_path.relative_to(ROOT) if report_path.is_relative_to(ROOT) else report_path),
        "run: signoff %s, %s, on these libraries:" % (
            report.get("version", "?"), stamp())]
    for name in sorted(report.get("inputs", {})):
        path = ROOT / name
        if name.startswith("lib/") and path.is_file():
            with open(path) as handle:
                lines.append("  %s: %s" % (name, handle.readline().strip().strip("/* ")))
    lines += [""] + summarise(read_reference(csv_path), verdict)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit("histogram: %s" % error)
