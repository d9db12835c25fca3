import sys
import tomllib
import zlib

import numpy as np

from fidal import ROOT, released_lib, revision, stamp
from fidal.cells import cell as describe
from fidal.measure.bisect import BracketError
from fidal.measure.constraint import constraint_point
from fidal.measure.grid import interpolate
from fidal.report.released import (ReleaseError, arguments, constraint_loads, read_results, report_pool,
                                   slews_text, write_report)
from fidal.spice.sim import PointError

CONSTRAINT_PS = 3.0
# a pulse width has one index, the related slew
KINDS = ("setup", "hold", "recovery", "removal", "pulse")
# least distance from every index entry and, on two axes, from the cell's centre, as a share of
# the interval
CLEARANCE = 0.1
DRAWS = 100
SETTINGS = ROOT / "config/verify.toml"


class VerifyError(RuntimeError):
    pass


def read_settings(path=SETTINGS):
    """Seed and number of points a table."""
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VerifyError("cannot read %s: %s" % (path, error)) from None
    if set(settings) != {"seed", "count"}:
        raise VerifyError("%s must hold exactly seed and count" % path)
    seed, count = settings["seed"], settings["count"]
    if type(seed) is not int or seed < 0:
        raise VerifyError("%s: seed %r is not a whole number of 0 or more" % (path, seed))
    if type(count) is not int or count < 2:
        raise VerifyError("%s: count %r is not a whole number of 2 or more (one in the last "
                          "interval and one anywhere)" % (path, count))
    return seed, count


def _position(value, index, name):
    """Interval of an index that holds value, and the share of that interval below it."""
    k = min(max(int(np.searchsorted(index, value, side="right")) - 1, 0), len(index) - 2)
    share = (value - index[k]) / (index[k + 1] - index[k])
    if not 0.0 <= share <= 1.0:
        raise VerifyError("%s value %.6g lies outside %.6g to %.6g" % (name, value, index[0], index[-1]))
    return k, share


def clearance(x, y, index_1, index_2):
    """Refuses a point that lies within a tenth of its interval of an index entry on any axis,
    or of its cell's centre on both axes of a two-axis table, where the refiner has already held
    the table. A one-axis table has index_2 None, and y is not read."""
    axes = [("index_1", x, index_1)]
    if index_2 is not None:
        axes.append(("index_2", y, index_2))
    point = "%.6g" % x if index_2 is None else "(%.6g, %.6g)" % (x, y)

    shares = []
    for name, value, index in axes:
        k, share = _position(value, index, name)
        if min(share, 1.0 - share) < CLEARANCE:
            nearest = index[k] if share < 0.5 else index[k + 1]
            raise VerifyError("point %s lies within a tenth of an interval of the %s entry %.6g"
                              % (point, name, nearest))
        shares.append(share)
    if len(shares) == 2 and all(abs(share - 0.5) < CLEARANCE for share in shares):
        raise VerifyError("point (%.6g, %.6g) lies within a tenth of an interval of its cell's "
                          "centre on both axes" % (x, y))


def _clear(x, y, index_1, index_2):
    try:
        clearance(x, y, index_1, index_2)
    except VerifyError:
        return False
    return True


def draw(index_1, index_2, count, rng):
    """count points as (kind, x, y), each clear as clearance() asks: the first in the last
    interval of every index, the rest anywhere in the table. y is None on a one-axis table."""
    indices = [("index_1", index_1)]
    if index_2 is not None:
        indices.append(("index_2", index_2))
    for name, index in indices:
        if len(index) < 2 or np.any(np.diff(index) <= 0):
            raise VerifyError("%s %s is not an increasing index of 2 or more entries"
                              % (name, list(index)))
    ranges = {"last": [(index[-2], index[-1]) for _, index in indices],
              "anywhere": [(index[0], index[-1]) for _, index in indices]}

    points = []
    for kind in ["last"] + ["anywhere"] * (count - 1):
        for _ in range(DRAWS):
            drawn = [float(rng.uniform(low, high)) for low, high in ranges[kind]]
            x, y = drawn[0], (drawn[1] if index_2 is not None else None)
            if _clear(x, y, index_1, index_2):
                points.append((kind, x, y))
                break
        else:
            raise VerifyError("no clear point in %d draws on the %s" % (
                DRAWS, " and ".join("%s %s" % (name, list(index)) for name, index in indices)))
    return points


def table_rng(seed, name, pin, timing_type, edge):
    # each table draws from its own generator, so its points do not depend on the other cells named
    return np.random.default_rng([seed, zlib.crc32(("%s %s %s %s" % (name, pin, timing_type, edge)).encode())])


def compare(table, related, own, simulated, limit=CONSTRAINT_PS * 1e-12):
    """Table interpolation against a direct bisection; returns (table value, error, passed).
    own is not read on a one-axis table."""
    if simulated is None:
        raise VerifyError("no simulated value")
    if table.index_2 is None:
        # released one-axis values are a column of shape (n, 1), so they take a one-entry index_2
        value = interpolate(table.index_1, [1.0], table.values, related, 1.0)
    else:
        value = interpolate(table.index_1, table.index_2, table.values, related, own)
    error = value - simulated
    return value, error, abs(error) <= limit


def _bisect(sim, cell_key, index, edge, related, own, load):
    # a point whose bisection fails is listed as a miss, so the other points still report
    try:
        return constraint_point(sim, cell_key, index, edge, related, own, load), None
    except (PointError, BracketError) as error:
        return None, str(error)


def run(pool, results, cells, settings=None):
    seed, count = settings or read_settings()
    jobs, rows = [], []
    loads = constraint_loads(pool, cells)
    for cell_key in cells:
        description = describe(cell_key)
        load = loads[cell_key][0]
        for table in results[cell_key].tables:
            rng = table_rng(seed, description.name, table.pin, table.timing_type, table.edge)
            for kind, related, own in draw(table.index_1, table.index_2, count, rng):
                # the constrained pin of a one-axis table takes the related slew
                if table.index_2 is None:
                    own = related
                jobs.append((cell_key, table.index, table.edge, related, own, load))
                rows.append((description.name, table, kind, related, own))
    simulated = pool.map(_bisect, jobs)

    lines, failed, current = [], 0, None
    for (name, table, kind, related, own), (value, problem) in zip(rows, simulated):
        if table.cell_key != current:
            lines.append(loads[table.cell_key][1])
            current = table.cell_key
        where = "%-4s %s %-7s %-15s %-8s %s" % (
            table.edge, name, table.pin, table.timing_type, kind, slews_text(table, related, own))
        if value is None:
            failed += 1
            lines.append("FAIL %s: no bisection: %s" % (where, problem))
            continue
        table_value, error, passed = compare(table, related, own, value)
        failed += not passed
        lines.append("%s %s: table %8.2f ps, bisection %8.2f ps, error %+6.2f ps" % (
            "pass" if passed else "FAIL", where, table_value * 1e12, value * 1e12, error * 1e12))
    lines.append("%d of %d within the bound" % (len(rows) - failed, len(rows)))
    return lines, failed


def main(argv=None):
    args = arguments("fidal.report.verify").parse_args(argv)
    seed, count = read_settings()
    results = read_results(args.corner, args.cells, args.flavour, KINDS)
    pool = report_pool(args, "verify")
    try:
        lines, failed = run(pool, results, args.cells, (seed, count))
    finally:
        pool.close()

    head = ["setup, hold, recovery, removal and pulse widths in the released Liberty of %s against direct "
            "bisections on the %s netlists, bound %.1f ps, no cache; every point of a two-axis table a tenth "
            "of its interval or more from each index entry on both axes and from its cell's centre on one, "
            "and every point of a pulse-width table, which has the related slew as its one axis, a tenth of "
            "its interval or more from each index entry; a point is bisected at every level that its table "
            "keeps the greatest of (the sensitising states, the clear's two histories, the clock gate's three "
            "open-phase histories of GATE rising at setup, the stored levels of a clock pulse, the four "
            "states of CLK and D of a clear pulse)" % (
                released_lib(args.flavour, args.corner).relative_to(ROOT), args.flavour, CONSTRAINT_PS),
            "run: python -m fidal.report.verify --flavour %s %s, revision %s, %s; seed %d, %d points a table" % (
                args.flavour, " ".join(args.cells), revision(), stamp(), seed, count)]
    for released in results.values():
        head.append("tables of %s: %s" % (released.path.relative_to(ROOT), released.run))
    write_report(args, head, lines)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (VerifyError, ReleaseError) as error:
        sys.exit("verify: %s" % error)
