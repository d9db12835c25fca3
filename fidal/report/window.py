import sys
import time
from dataclasses import dataclass
from pathlib import Path

from fidal import ROOT, released_lib, revision, stamp
from fidal.measure.bisect import BracketError
from fidal.measure.constraint import greatest_ends, level_boundaries
from fidal.measure.waveform import MeasureError
from fidal.report.released import (ReleaseError, arguments, constraint_loads, read_results, report_pool,
                                   slews_text, write_report)
from fidal.spice.sim import PointError

# every run of the longer window ends this much after the usual end
TAIL = 10e-9
SPREAD = 0.5e-12

# verdicts at each released entry with the phase before the event longer: the clock's low
# phase before a capture, the phase before a pulse
LOW_PHASE = 1e-9
VERDICT = 1.5e-12


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ends:
    """The bisected ends of one point and the verdicts of every stored level at them.

    passing and failing are offsets in seconds, failing None where the passing end is the
    input ramp's floor. verdicts[window][end] lists the levels' verdicts in the order of
    levels, with window 0 the usual one and 1 the longer one, and end 0 the passing end.
    phase holds the levels' verdicts with the low phase longer, at the released entry moved
    VERDICT to the relaxed side and to the tight side, the latter None where that run lies
    below a pulse's floor."""
    passing: float
    failing: float
    stored: int
    levels: tuple
    verdicts: tuple
    phase: tuple


def flips(usual_passing, usual_failing, longer_passing, longer_failing):
    """Verdicts of one point that change in the longer window. Each argument lists the
    verdicts of every stored level at one end, and the failing ones are None where there is no
    failing end. An end passes where every level passes there. A usual window in which the
    passing end fails or the failing end passes is no bracket and raises."""
    ends = [("usual passing end", usual_passing), ("longer passing end", longer_passing)]
    if (usual_failing is None) != (longer_failing is None):
        raise WindowError("the failing end has verdicts in one window only")
    if usual_failing is not None:
        ends += [("usual failing end", usual_failing), ("longer failing end", longer_failing)]
    for name, verdicts in ends:
        if not verdicts or any(verdict is None for verdict in verdicts):
            raise WindowError("no verdict of every level at the %s" % name)
    if len({len(verdicts) for _, verdicts in ends}) != 1:
        raise WindowError("the ends hold verdicts of different numbers of levels")

    if not all(usual_passing):
        raise WindowError("the passing end fails in the usual window")
    if usual_failing is not None and all(usual_failing):
        raise WindowError("the failing end passes in the usual window")
    found = []
    if not all(longer_passing):
        found.append("the passing end fails in the longer window")
    if longer_failing is not None and all(longer_failing):
        found.append("the failing end passes in the longer window")
    return found


def phase_misses(relaxed, tight):
    """Misses of the two verdicts at a released entry with the low phase longer: every level
    must pass VERDICT to the relaxed side, and some level must fail VERDICT to the tight side
    (tight None: that run lies below the input ramp's floor and is not made)."""
    if not relaxed or any(verdict is None for verdict in relaxed):
        raise WindowError("no verdict of every level to the relaxed side with the low phase longer")
    if tight is not None and (len(tight) != len(relaxed) or any(verdict is None for verdict in tight)):
        raise WindowError("no verdict of every level to the tight side with the low phase longer")
    found = []
    if not all(relaxed):
        found.append("the run %.1f ps to the relaxed side fails with the low phase %.0f ns longer"
                     % (VERDICT * 1e12, LOW_PHASE * 1e9))
    if tight is not None and all(tight):
        found.append("the run %.1f ps to the tight side passes with the low phase %.0f ns longer"
                     % (VERDICT * 1e12, LOW_PHASE * 1e9))
    return found


def corners(table):
    """(related slew, constrained pin slew, released entry) at the ends of each index. The
    pin slew of a pulse is its related slew."""
    points = []
    for i in sorted({0, len(table.index_1) - 1}):
        related = table.index_1[i]
        if table.index_2 is None:
            points.append((related, related, table.values[i][0]))
            continue
        for j in sorted({0, len(table.index_2) - 1}):
            points.append((related, table.index_2[j], table.values[i][j]))
    return points


def _ends(sim, cell_key, index, edge, related, own, load, seed):
    # a point that cannot be measured is listed as failed, so the other points still report
    try:
        usual = level_boundaries(sim, cell_key, index, edge, related, own, load)

        # levels that fail just below the entry are searched first, since a level that lies
        # well below it would otherwise widen its search a long way down
        below = max(seed - SPREAD, usual[0].scenario.low)
        ordered = sorted(usual, key=lambda boundary: boundary.passes(below))
        passing, failing, chosen = greatest_ends(ordered, seed, SPREAD)

        # the longer boundaries measure their own relaxed runs
        longer = level_boundaries(sim, cell_key, index, edge, related, own, load, tail=TAIL)
        offsets = [passing] if failing is None else [passing, failing]
        verdicts = tuple(tuple(tuple(boundary.passes(offset) for boundary in boundaries)
                               for offset in offsets) for boundaries in (usual, longer))

        # the released entry itself, with the low phase longer
        phased = level_boundaries(sim, cell_key, index, edge, related, own, load, low_phase=LOW_PHASE)
        floor = phased[0].scenario.low if phased[0].scenario.check.kind == "pulse" else None
        phase = phase_verdicts([boundary.passes for boundary in phased], seed, floor)
    except (PointError, BracketError, MeasureError) as error:
        return None, str(error)
    return Ends(passing, failing, chosen.scenario.stored,
                tuple(boundary.scenario.stored for boundary in usual), verdicts, phase), None


def phase_verdicts(levels, entry, floor=None):
    """Verdicts of every level VERDICT to the relaxed side of entry and VERDICT to its tight
    side; the latter None where that run would lie at or below a pulse's floor."""
    relaxed = tuple(passes(entry + VERDICT) for passes in levels)
    if floor is not None and entry - VERDICT <= floor:
        return relaxed, None
    return relaxed, tuple(passes(entry - VERDICT) for passes in levels)


def _word(verdicts):
    if verdicts is None:
        return "-"
    return "pass" if all(verdicts) else "fail"


def _levels(found, window, end):
    return ", ".join("stored %d %s" % (level, "pass" if verdict else "fail")
                     for level, verdict in zip(found.levels, found.verdicts[window][end]))


def _phase_text(found):
    relaxed, tight = found.phase
    return "low phase +%.0f ns: +%.1f ps %s, -%.1f ps %s" % (
        LOW_PHASE * 1e9, VERDICT * 1e12, _word(relaxed), VERDICT * 1e12,
        "not run (below the input ramp's floor)" if tight is None else _word(tight))


def run(pool, results, cells):
    jobs, rows = [], []
    loads = constraint_loads(pool, cells)
    for cell_key in cells:
        load = loads[cell_key][0]
        for table in results[cell_key].tables:
            for related, own, entry in corners(table):
                jobs.append((cell_key, table.index, table.edge, related, own, load, entry))
                rows.append((table, related, own, entry))
    measured = pool.map(_ends, jobs)

    lines, flipped, missed, failed, current = [], [], [], 0, None
    troubled = 0
    for (table, related, own, entry), (found, problem) in zip(rows, measured):
        if table.cell_key != current:
            lines.append(loads[table.cell_key][1])
            current = table.cell_key
        where = "%s %s %s %s, %s" % (table.cell_key, table.pin, table.timing_type, table.edge,
                                      slews_text(table, related, own))
        if found is None:
            failed += 1
            lines.append("FAIL %s: no boundary: %s" % (where, problem))
            continue

        usual, longer = ([*ends, None][:2] for ends in found.verdicts)
        try:
            changes = flips(usual[0], usual[1], longer[0], longer[1])
            misses = phase_misses(*found.phase)
        except WindowError as error:
            failed += 1
            lines.append("FAIL %s: %s" % (where, error))
            continue
        failing = ("failing %8.2f ps" % (found.failing * 1e12) if found.failing is not None
                   else "no failing end (the passing end is the input ramp's floor)")
        word = "FLIP" if changes else "MISS" if misses else "ok  "
        lines.append("%s %s: released %8.2f ps, passing %8.2f ps, %s, stored %d; usual %s/%s, "
                     "longer %s/%s; %s" % (word, where, entry * 1e12, found.passing * 1e12, failing,
                                           found.stored, _word(usual[0]), _word(usual[1]), _word(longer[0]),
                                           _word(longer[1]), _phase_text(found)))
        troubled += bool(changes or misses)
        if changes:
            flipped.append("flip: %s: %s" % (where, "; ".join(
                "%s (%s)" % (change, _levels(found, 1, 0 if "passing" in change else 1))
                for change in changes)))
        if misses:
            missed.append("miss: %s: released %.2f ps: %s" % (where, entry * 1e12, "; ".join(misses)))

    lines += flipped + missed
    clean = len(rows) - failed - troubled
    lines.append("%d points: %d with no flip and no low-phase miss, %d with a flip, %d with a low-phase "
                 "miss, %d not measured" % (len(rows), clean, len(flipped), len(missed), failed))
    return lines, len(flipped) + len(missed), failed


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = arguments("fidal.report.window")
    parser.add_argument("--lib", help="folder of the per-cell files to judge (default: the released ones)")
    args = parser.parse_args(argv)
    folder = Path(args.lib) if args.lib else released_lib(args.flavour, args.corner)
    results = read_results(args.corner, args.cells, args.flavour, folder=folder)
    started = time.time()
    pool = report_pool(args, "window")
    try:
        lines, flipped, failed = run(pool, results, args.cells)
        transients = pool.transients
    finally:
        pool.close()

    head = ["constraint and pulse-width boundaries of the Liberty of %s, bisected afresh on the "
            "%s netlists at the ends of each index and judged again with every run %.0f ns longer, "
            "no cache" % (_shown(folder), args.flavour, TAIL * 1e9),
            "run: python -m fidal.report.window --flavour %s %s, revision %s, %s; %d workers, %d "
            "transients in %.0f s" % (args.flavour, " ".join(args.cells), revision(), stamp(),
                                      args.workers, transients, time.time() - started),
            "each search starts at the released entry +-%.1f ps; a multi-level table takes the level "
            "with the greatest passing end, and an end passes where every stored level passes" % (
                SPREAD * 1e12),
            "the longer window makes its own relaxed runs, which must pass there and set its degrade "
            "reference; verdicts are usual passing/failing end, longer passing/failing end",
            "at each released entry with the phase before the event %.0f ns longer (the clock's low phase "
            "before a capture, the phase before a pulse), a run %.1f ps to the relaxed side must pass at "
            "every stored level and one %.1f ps to the tight side must fail at one, with relaxed runs of "
            "its own" % (LOW_PHASE * 1e9, VERDICT * 1e12, VERDICT * 1e12)]
    for released in results.values():
        head.append("tables of %s: %s" % (_shown(released.path), released.run))
    write_report(args, head, lines)
    return 1 if flipped or failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WindowError, ReleaseError) as error:
        sys.exit("window: %s" % error)
