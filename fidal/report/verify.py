import argparse
import json
import sys
from pathlib import Path

from fidal import ROOT, revision, stamp
from fidal.cells import cell as describe
from fidal.measure.constraint import constraint_point
from fidal.measure.grid import interpolate

CONSTRAINT_PS = 3.0

# (related slew, constrained slew) in ns: the two points where the kit's 3 by 3 grid missed
# by 9 to 13.5 ps, and two that lie on no index that midpoint refinement can add
POINTS = ((0.01, 1.0), (1.0, 0.25), (0.043, 0.917), (0.61, 0.187))
KINDS = ("setup", "hold")


class VerifyError(RuntimeError):
    pass


def compare(table, related, own, simulated, limit=CONSTRAINT_PS * 1e-12):
    """Table interpolation against a direct bisection; returns (table value, error, passed)."""
    if simulated is None:
        raise VerifyError("no simulated value")
    value = interpolate(table["index_1"], table["index_2"], table["values"], related, own)
    error = value - simulated
    return value, error, abs(error) <= limit


def _check(sim, cell_key, index, edge, related, own, load):
    return constraint_point(sim, cell_key, index, edge, related, own, load)


def run(pool, results, cells, points=POINTS):
    jobs, rows = [], []
    for cell_key in cells:
        description = describe(cell_key)
        result = results[description.name]
        for index, check in enumerate(description.constraints):
            if check.kind not in KINDS:
                continue
            group = next(g for g in result["constraints"] if g["timing_type"] == check.timing_type
                         and g["pin"] == check.pin)
            for edge in check.edges:
                table = group["tables"]["%s_constraint" % edge]
                for related, own in points:
                    jobs.append((cell_key, index, edge, related * 1e-9, own * 1e-9,
                                 result["constraint_load"]))
                    rows.append((description.name, check.timing_type, edge, related, own, table))
    simulated = pool.map(_check, jobs)
    lines, failed = [], 0
    for (cell, timing_type, edge, related, own, table), value in zip(rows, simulated):
        table_value, error, passed = compare(table, related * 1e-9, own * 1e-9, value)
        failed += not passed
        lines.append("%s %-4s %s %-13s %s slews %.3f/%.3f ns: table %8.2f ps, bisection %8.2f ps, "
                     "error %+6.2f ps" % ("pass" if passed else "FAIL", edge, cell, timing_type,
                                          "CLK", related, own, table_value * 1e12, value * 1e12,
                                          error * 1e12))
    return lines, failed


def read_results(corner, cells):
    results = {}
    for cell_key in cells:
        path = ROOT / "build/results" / corner / ("%s.json" % describe(cell_key).name)
        if not path.is_file():
            raise VerifyError("missing %s: characterise the cell first" % path)
        results[describe(cell_key).name] = json.loads(path.read_text())
    return results


def main(argv=None):
    from fidal.kit import Kit
    from fidal.spice.pool import Pool

    parser = argparse.ArgumentParser(prog="fidal.report.verify")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    results = read_results(args.corner, args.cells)
    kit = Kit()
    pool = Pool(kit, args.corner, args.workers, cache_path=None)
    try:
        lines, failed = run(pool, results, args.cells)
    finally:
        pool.close()
    text = ("setup and hold tables against direct bisections at points no table index holds, "
            "bound %.1f ps, corner %s, no cache\nrun: python -m fidal.report.verify %s, revision %s, %s\n" % (
                CONSTRAINT_PS, args.corner, " ".join(args.cells), revision(), stamp()) + "\n".join(lines)
            + "\n%d of %d within the bound\n" % (len(lines) - failed, len(lines)))
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except VerifyError as error:
        sys.exit("verify: %s" % error)
