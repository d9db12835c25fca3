import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fidal.cells import cell as describe
from fidal.liberty.tables import table_index
from fidal.measure import capacitance, constraint, delay
from fidal.measure.grid import Refiner
from fidal.spice.pool import Tally

# midpoint bounds: half of the arc bounds that signoff and the project's own checks hold
DELAY_PCT, DELAY_PS = 2.5, 1.0
CONSTRAINT_PS = 1.5

# bisection bracket around the nearest known entry; a midpoint joining the index is
# searched from its two verdict runs
SEED_NEAR = 20e-12

# constraints whose relaxed run serves a whole row of a table. The relaxed delay of a recovery
# run moves with the slew of the released clear, so every recovery point makes its own; a
# no-edge rule has no relaxed run, so its row asks for none point by point either.
ROW_RELAXED = ("setup", "hold")


def _delay_task(sim, cell_key, arc_index, slew, load):
    arc = describe(cell_key).arcs[arc_index]
    if arc.timing_type == "clear":
        return delay.clear_to_output(sim, cell_key, slew, load, arc_index)
    return delay.clock_to_output(sim, cell_key, slew, load, arc_index)


def _constraint_task(sim, cell_key, index, edge, related_slew, pin_slew, load, seed, references):
    value, spread = seed if seed is not None else (None, None)
    return constraint.constraint_point(sim, cell_key, index, edge, related_slew, pin_slew,
                                       load, value, spread, references=references)


def _reference_task(sim, cell_key, index, edge, related_slew, pin_slew, load):
    return constraint.constraint_references(sim, cell_key, index, edge, related_slew, pin_slew, load)


def _verdict_task(sim, cell_key, index, edge, related_slew, pin_slew, load, value, references):
    return constraint.constraint_verdict(sim, cell_key, index, edge, related_slew, pin_slew, load,
                                         value, CONSTRAINT_PS * 1e-12, references)


def _capacitance_task(sim, cell_key, pin):
    return capacitance.pin_capacitance(sim, cell_key, pin)


def delay_bound(name, value):
    return max(DELAY_PCT / 100 * abs(value), DELAY_PS * 1e-12)


def constraint_bound(name, value):
    return CONSTRAINT_PS * 1e-12


def constraint_load(kit, corner, description):
    """Load on the output during constraint runs: the least load of the kit's first arc."""
    first = description.arcs[0]
    timing = kit.timing(corner, description.name, first.output, first.related, first.timing_type)
    return table_index(timing, "cell_rise")[1][0] * kit.header(corner).cap_unit


def _arc_groups(description):
    # the when states of one arc share an index, so that the unconditional arc is their
    # greatest entry by entry
    groups = {}
    for arc_index, arc in enumerate(description.arcs):
        groups.setdefault((arc.related, arc.output, arc.timing_type), []).append(arc_index)
    return list(groups.values())


def with_slowest(figures, group):
    """Figures of one point of an arc's states, keyed (state, name), with the slowest state
    of each name, so that the unconditional arc's own interpolation is held to the bound."""
    if len(group) > 1:
        for name in sorted({name for _, name in figures}):
            figures[("slowest", name)] = max(figures[(arc_index, name)] for arc_index in group)
    return figures


class ConstraintTable:
    """Grid points, verdicts and the shared relaxed runs of one constraint table."""

    def __init__(self, pool, cell_key, index, edge, own, load):
        self.pool = pool
        self.cell_key = cell_key
        self.index = index
        self.edge = edge
        self.one = own == [1.0]
        self.first_own = own[0]
        check = describe(cell_key).constraints[index]
        self.row = self.one or check.kind in ROW_RELAXED or check.rule != "output_edge"
        self.load = load
        self.tallies = {"reference": Tally(), "search": Tally(), "verdict": Tally()}
        self.references = {}

    def _pin_slew(self, related, own):
        return related if self.one else own

    def _relaxed_at(self, related, own):
        """Related and constrained pin slews of the relaxed run that serves a point."""
        return (related, self.first_own) if self.row else (related, own)

    def _share(self, points):
        todo = sorted({self._relaxed_at(x, y) for x, y, _ in points} - set(self.references))
        if not todo:
            return
        found = self.pool.map(_reference_task, [
            (self.cell_key, self.index, self.edge, x, self._pin_slew(x, y), self.load)
            for x, y in todo], self.tallies["reference"])
        self.references.update(zip(todo, found))

    def measure(self, points):
        self._share(points)
        return self.pool.map(_constraint_task, [
            (self.cell_key, self.index, self.edge, x, self._pin_slew(x, y), self.load, seed,
             self.references[self._relaxed_at(x, y)]) for x, y, seed in points], self.tallies["search"])

    def decide(self, points):
        self._share(points)
        return self.pool.map(_verdict_task, [
            (self.cell_key, self.index, self.edge, x, self._pin_slew(x, y), self.load, value,
             self.references[self._relaxed_at(x, y)]) for x, y, value in points], self.tallies["verdict"])


def characterise(pool, kit, corner, cell_key, log=print, select=None):
    """Every table of one cell at one corner, in seconds and farads. select, if given, picks
    tables by name (as the log names them) and leaves out the rest and the capacitances; such
    a result is for timing the run and cannot be written as Liberty."""
    description = describe(cell_key)
    started = time.time()
    transients, hits = pool.transients, pool.hits
    unit = kit.header(corner).time_unit
    cap_unit = kit.header(corner).cap_unit
    jobs = {}
    tallies = {}

    for group in _arc_groups(description):
        arc = description.arcs[group[0]]
        timing = kit.timing(corner, description.name, arc.output, arc.related, arc.timing_type)
        table = "cell_rise" if "rise" in arc.edges else "cell_fall"
        slews, loads = table_index(timing, table)
        slews = [s * unit for s in slews]
        loads = [c * cap_unit for c in loads]
        tallies[("arc", group[0])] = {"delay": Tally()}
        tally = tallies[("arc", group[0])]["delay"]

        def measure(points, group=group, tally=tally):
            jobs = [(cell_key, arc_index, x, y) for x, y, _ in points for arc_index in group]
            found = iter(pool.map(_delay_task, jobs, tally))
            return [with_slowest({(arc_index, name): value for arc_index in group
                                  for name, value in next(found).items()}, group) for _ in points]

        jobs[("arc", group[0])] = Refiner(
            measure, slews, loads, delay_bound,
            "%s %s-%s %s%s" % (cell_key, arc.related, arc.output, arc.timing_type,
                               ", %d states" % len(group) if len(group) > 1 else ""), log=log)

    load = constraint_load(kit, corner, description)

    for index, check in enumerate(description.constraints):
        timing = kit.timing(corner, description.name, check.pin, check.related, check.timing_type)
        for edge in check.edges:
            related, own = table_index(timing, "%s_constraint" % edge)
            related = [s * unit for s in related]
            own = [s * unit for s in own] if own else [1.0]
            table = ConstraintTable(pool, cell_key, index, edge, own, load)
            tallies[("constraint", index, edge)] = table.tallies
            jobs[("constraint", index, edge)] = Refiner(
                table.measure, related, own, constraint_bound,
                "%s %s %s %s" % (cell_key, check.timing_type, check.pin, edge), log=log,
                near=SEED_NEAR, middle=CONSTRAINT_PS * 1e-12, decide=table.decide)

    if select is not None:
        jobs = {key: refiner for key, refiner in jobs.items() if select(refiner.name)}
        if not jobs:
            raise ValueError("%s: no table is selected" % cell_key)

    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as threads:
        futures = {key: threads.submit(refiner.run) for key, refiner in jobs.items()}
        pins = kit.inputs(corner, description.name) if select is None else []
        caps = threads.submit(pool.map, _capacitance_task, [(cell_key, pin) for pin in pins])
        tables = {key: future.result() for key, future in futures.items()}
        capacitances = dict(zip(pins, caps.result()))

    result = {"cell": description.name, "corner": corner, "arcs": [], "constraints": [],
              "capacitance": {pin: {"rise": c[0], "fall": c[1]} for pin, c in capacitances.items()},
              "constraint_load": load, "seconds": time.time() - started,
              "transients": pool.transients - transients, "cached": pool.hits - hits}
    groups = {arc_index: group[0] for group in _arc_groups(description) for arc_index in group}
    for arc_index, arc in enumerate(description.arcs):
        if ("arc", groups[arc_index]) not in jobs:
            continue
        refiner = jobs[("arc", groups[arc_index])]
        table = tables[("arc", groups[arc_index])]
        names = [name for index, name in table.flat[0] if index == arc_index]
        result["arcs"].append({
            "related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "when": arc.when, "index_1": refiner.index[0],
            "index_2": refiner.index[1], "worst_midpoint": refiner.worst,
            "tables": {name: np.vectorize(lambda d, n=(arc_index, name): d[n])(table).tolist()
                       for name in names}})
    for index, check in enumerate(description.constraints):
        entry = {"pin": check.pin, "related": check.related, "timing_type": check.timing_type,
                 "rule": check.rule, "tables": {}}
        for edge in check.edges:
            if ("constraint", index, edge) not in jobs:
                continue
            refiner = jobs[("constraint", index, edge)]
            one = refiner.index[1] == [1.0]
            entry["tables"]["%s_constraint" % edge] = {
                "index_1": refiner.index[0], "index_2": None if one else refiner.index[1],
                "values": tables[("constraint", index, edge)].tolist(),
                "worst_midpoint": refiner.worst}
        if entry["tables"]:
            result["constraints"].append(entry)

    # transients of each table, for the run's own log
    result["runs"] = []
    for key, refiner in jobs.items():
        kinds = tallies[key]
        simulated = sum(tally.transients for tally in kinds.values())
        cached = sum(tally.hits for tally in kinds.values())
        result["runs"].append({
            "table": refiner.name, "size": [len(refiner.index[0]), len(refiner.index[1])],
            "transients": simulated, "cached": cached, "verdict_hits": refiner.hits,
            "searched": refiner.searched,
            "by_kind": {kind: tally.transients for kind, tally in kinds.items()}})
        log("%s: %d by %d, %d transients simulated (%s) and %d from the cache, %d midpoints "
            "decided by verdict and %d searched" % (
                refiner.name, len(refiner.index[0]), len(refiner.index[1]), simulated,
                ", ".join("%s %d" % (kind, tally.transients) for kind, tally in kinds.items()),
                cached, refiner.hits, refiner.searched))
    log("%s: %d arcs, %d constraint groups, %d transients simulated and %d from the cache in %.0f s"
        % (description.name, len(result["arcs"]), len(result["constraints"]), result["transients"],
           result["cached"], result["seconds"]))
    return result
