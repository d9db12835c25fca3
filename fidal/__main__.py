import argparse
import json
import os
import sys
import time
from pathlib import Path

from fidal import FLAVOURS, ROOT, built_lib, library_name, revision, stamp


def kit_stage(args):
    from fidal.kit import Kit
    from fidal.netlists import write

    for path in write(Kit(), args.cells, args.out):
        print("wrote %s" % path, flush=True)


def committed_indices(paths, cells, flavour):
    """The committed index of each cell named by a file CELL.json; the other cells refine from
    the kit's grids."""
    from fidal.index import IndexFileError, read_index

    found = {}
    for path in map(Path, paths):
        cell_key = path.stem
        if cell_key not in cells:
            raise IndexFileError("%s: the index of %s, which this run does not characterise"
                                 % (path, cell_key))
        found[cell_key] = read_index(path, cell_key, flavour)
    return found


def fresh(args):
    from fidal.ageing.netlist import netlists_for
    from fidal.fresh import characterise_corners
    from fidal.index import index_text
    from fidal.kit import Corner, Kit, KitError
    from fidal.liberty.writer import cell_text, library_text
    from fidal.progress import Progress
    from fidal.report.bench import RunLog, read_run_log
    from fidal.spice.cache import Cache
    from fidal.spice.pool import Pool

    kit = Kit()
    header = kit.header(args.corner)
    # an aged corner runs on the aged netlists that the stress stage wrote
    netlists = netlists_for(args.flavour, args.corner, args.netlists)
    # the fresh corner and the named ages refined with it on one index, each on its own netlists
    corners = [(args.corner, netlists)]
    if args.age:
        from fidal.ageing import config as ageing_config
        from fidal.ageing.netlist import AgedNetlists, aged_corner

        named = ageing_config.load().ages
        if args.flavour != "extracted" or Corner.parse(args.corner).aged or args.out or args.results:
            raise KitError("named ages are refined with the fresh extracted corner, into the built folders")
        for age in args.age:
            if age not in named:
                raise KitError("age %s is not named in config/ageing.toml (it names %s)" % (age, ", ".join(named)))
            corners.append((aged_corner(args.corner, age), AgedNetlists(aged_corner(args.corner, age))))
    for cell_key in args.cells:
        for _, found in corners:
            found.subcircuit(kit.full_name(cell_key))
    indices = committed_indices(args.index or [], args.cells, args.flavour)
    before = read_run_log(args.against, args.corner, args.flavour) if args.against else None
    index_out = Path(args.index_out or ROOT / "build/index" / args.flavour)
    index_out.mkdir(parents=True, exist_ok=True)
    out = Path(args.out or built_lib(args.flavour, args.corner))
    out.mkdir(parents=True, exist_ok=True)
    results = Path(args.results or ROOT / "build/results" / args.flavour / args.corner)
    results.mkdir(parents=True, exist_ok=True)
    # taken before the run log is opened, since a log under reports/ is a tracked file
    at = revision()
    run = "fresh %s %s, %s workers, revision %s, %s" % (args.flavour, args.corner, args.workers, at, stamp())
    cache_path = None if args.no_cache else ROOT / "build/cache/fidal.sqlite"
    record = RunLog(args.log, run, Cache(cache_path).entries() if cache_path else None,
                    before) if args.log else None
    started = time.perf_counter()
    pools = [Pool(kit, corner, args.workers, cache_path=cache_path,
                  run_root=ROOT / "build/run" / args.flavour / corner if number else ROOT / "build/run" / args.flavour,
                  netlists=found) for number, (corner, found) in enumerate(corners)]
    progress = Progress([corner for corner, _ in corners], args.cells)
    try:
        for cell_key in args.cells:
            if cell_key in indices:
                print("%s: refined from its committed index" % cell_key, flush=True)
            found = characterise_corners([(pool, corner) for pool, (corner, _) in zip(pools, corners)], kit,
                                         cell_key, log=lambda text: print(text, flush=True),
                                         index=indices.get(cell_key), extend=args.extend_index, progress=progress)
            progress.close()
            (index_out / ("%s.json" % cell_key)).write_text(index_text(
                cell_key, args.flavour, [corner for corner, _ in corners], found[0]["index"], at, args.invocation))
            for number, result in enumerate(found):
                corner = result["corner"]
                corner_out = out if number == 0 else Path(built_lib(args.flavour, corner))
                corner_results = results if number == 0 else ROOT / "build/results" / args.flavour / corner
                corner_out.mkdir(parents=True, exist_ok=True)
                corner_results.mkdir(parents=True, exist_ok=True)
                (corner_results / ("%s.json" % result["cell"])).write_text(json.dumps(result, indent=1))
                kit_cell = kit.cell_group(corner, result["cell"])
                text, templates = cell_text(result, kit_cell, header, kit.area(cell_key))
                comment = "generated by fidal (python -m fidal fresh); run: %s; %s%d transients simulated, %d from " \
                          "the cache" % (run, "" if number == 0 else "corner %s; " % corner, result["transients"],
                                         result["cached"])
                library = library_text(header, library_name(args.flavour, cell_key, corner),
                                       [(text, templates)], comment)
                (corner_out / ("%s.lib" % result["cell"])).write_text(library)
                print("wrote %s" % (corner_out / ("%s.lib" % result["cell"])), flush=True)
                if record:
                    record.cell(result)
        if record:
            record.end(len(args.cells), sum(pool.transients for pool in pools), sum(pool.hits for pool in pools),
                       time.perf_counter() - started)
    finally:
        for pool in pools:
            pool.close()
        if record:
            record.close()


def stress(args):
    from fidal.ageing import config as ageing_config
    from fidal.ageing.netlist import write_aged
    from fidal.ageing.procedure import age, largest, report, write
    from fidal.kit import Kit
    from fidal.netlists import Netlists
    from fidal.spice.pool import Pool

    kit = Kit()
    config = ageing_config.load(args.config) if args.config else ageing_config.load()
    netlists = Netlists("extracted", args.netlists)
    out = Path(args.out or ROOT / "build/ageing")
    run = "stress extracted %s, %s workers, revision %s, %s" % (args.corner, args.workers, revision(), stamp())
    cache_path = None if args.no_cache else ROOT / "build/cache/fidal.sqlite"
    pool = Pool(kit, args.corner, args.workers, cache_path=cache_path,
                run_root=ROOT / "build/run/stress", netlists=netlists)
    try:
        for cell_key in args.cells:
            trajectory = age(pool, cell_key, config, log=lambda text: print(text, flush=True))
            write(trajectory, out / ("%s.json" % cell_key))
            for path in write_aged(kit, args.corner, cell_key, trajectory, config, netlists):
                print("wrote %s" % path, flush=True)
            (out / ("%s.txt" % cell_key)).write_text(report(trajectory, config, run))
            print("%s: largest shift %s" % (cell_key, ", ".join(
                "%s %.3f mV" % (label, 1e3 * largest(trajectory, label)) for label in config.ages)), flush=True)
    finally:
        pool.close()


def merge(args):
    from fidal.liberty.writer import merge as merge_texts

    folder = Path(args.folder or built_lib(args.flavour, args.corner))
    files = sorted(p for p in folder.glob("*.lib") if not p.name.startswith("fidal_"))
    if not files:
        sys.exit("no per-cell Liberty in %s" % folder)
    name = library_name(args.flavour, args.corner)
    comment = "generated by fidal (python -m fidal merge) from %s" % ", ".join(p.name for p in files)
    target = folder / ("%s.lib" % name)
    target.write_text(merge_texts([p.read_text() for p in files], name, comment))
    print("wrote %s (%d cells)" % (target, len(files)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fidal")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("kit", help="write the plain and extracted netlists of cells")
    command.add_argument("--out", help="folder of the flavours' folders (default build/netlists)")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=kit_stage)
    command = commands.add_parser("fresh", help="characterise cells at a fresh corner")
    command.add_argument("--flavour", required=True, choices=FLAVOURS)
    command.add_argument("--netlists", help="folder of the flavours' folders (default build/netlists)")
    command.add_argument("--corner", default="tt_025C_1v80")
    command.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--out")
    command.add_argument("--results", help="folder of the result files (default build/results/FLAVOUR/CORNER)")
    command.add_argument("--no-cache", action="store_true")
    command.add_argument("--log", help="plain-text record of the run, written as it goes")
    command.add_argument("--index", action="append",
                         help="committed index CELL.json of a cell, whose tables start from it (repeatable)")
    command.add_argument("--extend-index", action="store_true",
                         help="let refinement add points to a committed index (a release run); "
                              "without it, a point that refinement would add fails the run")
    command.add_argument("--index-out", help="folder of the written indices (default build/index/FLAVOUR)")
    command.add_argument("--age", action="append",
                         help="a named age of config/ageing.toml, refined with the fresh extracted corner on one "
                              "index (repeatable)")
    command.add_argument("--against", help="an earlier run log, whose transients the log names table by table")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=fresh)
    command = commands.add_parser("stress", help="hot-carrier stress and threshold shifts of cells under the "
                                                 "workload of config/ageing.toml, on the extracted netlists")
    command.add_argument("--netlists", help="folder of the flavours' folders (default build/netlists)")
    command.add_argument("--corner", default="tt_025C_1v80")
    command.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--config", help="coefficient file (default config/ageing.toml)")
    command.add_argument("--out", help="folder of the trajectories and reports (default build/ageing)")
    command.add_argument("--no-cache", action="store_true")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=stress)

    command = commands.add_parser("merge", help="merge a corner's per-cell files")
    command.add_argument("--flavour", required=True, choices=FLAVOURS)
    command.add_argument("--corner", default="tt_025C_1v80")
    command.add_argument("--folder")
    command.set_defaults(run=merge)
    args = parser.parse_args(argv)
    args.invocation = "python -m fidal %s" % " ".join(sys.argv[1:] if argv is None else argv)
    from fidal.ageing.config import AgeingConfigError
    from fidal.index import IndexFileError
    from fidal.kit import KitError
    from fidal.measure.grid import GridError
    from fidal.report.bench import BenchError

    try:
        args.run(args)
    except (KitError, IndexFileError, BenchError, GridError, AgeingConfigError) as error:
        sys.exit("fidal: %s" % error)


if __name__ == "__main__":
    main()
