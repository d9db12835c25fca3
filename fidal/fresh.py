import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fidal.cells import cell as describe
from fidal.index import IndexFileError, arc_key, constraint_key
from fidal.kit import Corner
from fidal.liberty.tables import table_index, table_values
from fidal.measure import capacitance, constraint, delay, power
from fidal.measure.grid import Refiner, interpolate, refine
from fidal.spice.pool import Tally

# midpoint bounds: half of the arc bounds that signoff and the project's own checks hold
DELAY_PCT, DELAY_PS = 2.5, 1.0
CONSTRAINT_PS = 1.5

# bisection bracket of an entry, each way from its seed: the kit's value at a fresh corner, the
# fresh value at an aged one
SEED_SPREAD = 20e-12
AGED_SPREAD = 3e-12

# lattice of a pulse table's knee on the related slew
KNEE_STEP = 0.5e-12

# constraints whose relaxed run serves a whole row of a table. The relaxed delay of a recovery
# run moves with the slew of the released clear, so every recovery point makes its own; a
# no-edge rule has no relaxed run, so its row asks for none point by point either.
ROW_RELAXED = ("setup", "hold")


def _delay_task(sim, cell_key, arc_index, slew, load):
    arc = describe(cell_key).arcs[arc_index]
    if arc.timing_type == "clear":
        return delay.clear_to_output(sim, cell_key, slew, load, arc_index)
    if arc.timing_type == "combinational":
        return delay.follower(sim, cell_key, slew, load, arc_index)
    if arc.timing_type == "falling_edge":
        return delay.opening(sim, cell_key, slew, load, arc_index)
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


def _floor_task(sim, cell_key, index, edge, slew, load):
    # every level must store at the floor; the first that fails ends the test
    return all(boundary.passes(boundary.scenario.low) for boundary in constraint.level_boundaries(
        sim, cell_key, index, edge, slew, slew, load))


def _capacitance_task(sim, cell_key, pin):
    return capacitance.pin_capacitance(sim, cell_key, pin)


def _leakage_task(sim, target, cell_key, when):
    return power.leakage(sim, target, cell_key, when)


def _energy_task(sim, target, cell_key, pin, slew, when):
    return power.input_energy(sim, target, cell_key, pin, slew, when)


def power_jobs(kit, corner, cell_key):
    """Leakage of every state of the kit's when list, and the internal energy of every input
    on the kit's slews in each state that leaves the output still, as pool jobs."""
    description = describe(cell_key)
    unit = kit.header(corner).time_unit
    whens = kit.leakage_states(corner, description.name)
    aged = Corner.parse(corner).aged
    leakage = [(power.held(cell_key, power.parse_when(description, when), aged), cell_key, when) for when in whens]
    energy = {}
    for pin in kit.inputs(corner, description.name):
        slews = [s * unit for s in kit.power_slews(corner, description.name, pin)]
        states = power.still_states(description, pin, whens)
        energy[pin] = (slews, states, [(power.held(cell_key, power.parse_when(description, when), aged), cell_key,
                                        pin, slew, when) for slew in slews for when in states])
    return whens, leakage, energy


def power_figures(pool, kit, corner, cell_key):
    whens, leakage, energy = power_jobs(kit, corner, cell_key)
    found = {"leakage": [{"when": when, "power": value} for when, value in
                         zip(whens, pool.map(_leakage_task, leakage))], "input_power": {}}
    for pin, (slews, states, jobs) in energy.items():
        values = iter(pool.map(_energy_task, jobs))
        rise, fall = [], []
        for _ in slews:
            pairs = [next(values) for _ in states]
            rise.append(sum(pair[0] for pair in pairs) / len(pairs))
            fall.append(sum(pair[1] for pair in pairs) / len(pairs))
        found["input_power"][pin] = {"index_1": slews, "rise_power": rise, "fall_power": fall,
                                     "states": states}
    return found


def delay_bound(name, value):
    # energies ride on the delay index and never add a point
    figure = name[-1] if isinstance(name, tuple) else name
    if figure is not None and figure.endswith("_power"):
        return math.inf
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


class KitSeed:
    """Seed of an entry's search: the kit's table interpolated at the entry, moved by the
    difference between the measured and the kit's value at the table's first entry. The first
    entry itself is seeded from the kit alone."""

    def __init__(self, index_1, index_2, values, spread=SEED_SPREAD):
        self.index_1 = list(index_1)
        self.index_2 = list(index_2) if index_2 else [1.0]
        self.values = np.asarray(values, float).reshape(len(self.index_1), len(self.index_2))
        self.spread = spread

    def kit(self, point):
        return interpolate(self.index_1, self.index_2, self.values, point[0], point[1])

    def __call__(self, point, first=None):
        here = self.kit(point)
        if first is None:
            return here, self.spread
        first_point, first_value = first
        return here + first_value - self.kit(first_point), self.spread


class ConstraintTable:
    """Grid points, verdicts, knees and the shared relaxed runs of one constraint table."""

    def __init__(self, pool, cell_key, index, edge, own, load, header):
        self.pool = pool
        self.cell_key = cell_key
        self.index = index
        self.edge = edge
        self.one = own == [1.0]
        self.first_own = own[0]
        check = describe(cell_key).constraints[index]
        self.pulse = check.kind == "pulse"
        # the relaxed delay of a latch's transparent path is taken from the data pin's edge,
        # so it moves with that pin's slew, and every point makes its own
        self.row = self.one or (check.kind in ROW_RELAXED and check.rule != "transparent_path") or \
            check.rule not in constraint.EDGE_RULES
        self.load = load
        self.header = header
        self.tallies = {"reference": Tally(), "search": Tally(), "verdict": Tally(), "knee": Tally()}
        self.references = {}
        self.floors = {}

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

    def floored(self, slew, value):
        return value <= constraint.pulse_floor(self.header, slew) * (1 + 1e-9)

    def _at_floor(self, step):
        if step not in self.floors:
            self.floors[step] = self.pool.map(_floor_task, [
                (self.cell_key, self.index, self.edge, step * KNEE_STEP, self.load)], self.tallies["knee"])[0]
        return self.floors[step]

    def knees(self, slews, values):
        """The knee between each entry above the floor and a slower one on it: the least
        related slew on a lattice of KNEE_STEP at which every level stores at the floor. The
        lattice point just below a knee already in the index is run first, so that a rebuild
        finds that knee again with one test."""
        found = []
        for faster, slower, above, on in zip(slews, slews[1:], values, values[1:]):
            if self.floored(faster, above) or not self.floored(slower, on):
                continue
            low = math.floor(faster / KNEE_STEP + 1e-6)
            high = math.ceil(slower / KNEE_STEP - 1e-6)
            if high - low > 1 and self._at_floor(high - 1):
                high -= 1
                while high - low > 1:
                    middle = (low + high) // 2
                    if self._at_floor(middle):
                        high = middle
                    else:
                        low = middle
            knee = high * KNEE_STEP
            found.append(slower if knee >= slower * (1 - 1e-9) else knee)
        return found


def characterise(pool, kit, corner, cell_key, log=print, select=None, index=None, extend=False, progress=None):
    """Every table of one cell at one corner, in seconds and farads, refined from the kit's
    grids or, where index is given, measured on those indices by table key; a point that
    refinement would add to a given index fails the run unless extend is set. select, if given, picks
    tables by name (as the log names them) and leaves out the rest and the capacitances; such
    a result is for timing the run and cannot be written as Liberty."""
    return characterise_corners([(pool, corner)], kit, cell_key, log, select, index, extend, progress)[0]


class FreshSeed:
    """Seed of an aged entry: the fresh corner's value at the same point, AGED_SPREAD each way.
    A point that the fresh corner has not measured as an entry takes the seed it would have
    had on its own."""

    def __init__(self, fresh, fallback, spread=AGED_SPREAD):
        self.fresh = fresh
        self.fallback = fallback
        self.spread = spread

    def __call__(self, point, first=None):
        if point in self.fresh.values:
            return self.fresh.values[point], self.spread
        return self.fallback(point, first)


def _tables(pool, kit, corner, cell_key, log, select, index, extend, fresh=None, label=""):
    """The refiner of every table of a cell at a corner, by key, with its tallies and index
    keys. fresh holds the fresh corner's refiners, from which an aged corner seeds its
    constraint searches."""
    description = describe(cell_key)
    header = kit.header(corner)
    unit = header.time_unit
    cap_unit = header.cap_unit
    jobs = {}
    tallies = {}
    keys = {}

    def start(key, first, second):
        # the committed index, else the kit's grid
        if index is None:
            return first, second
        if key not in index:
            raise IndexFileError("%s: the index has no table %s" % (description.name, key))
        return index[key][0], index[key][1] or [1.0]

    def chosen(name):
        return select is None or select(name)

    for group in _arc_groups(description):
        arc = description.arcs[group[0]]
        name = "%s %s%s" % (cell_key, arc_key(arc), ", %d states" % len(group) if len(group) > 1 else "")
        if not chosen(name):
            continue
        timing = kit.timing(corner, description.name, arc.output, arc.related, arc.timing_type)
        table = "cell_rise" if "rise" in arc.edges else "cell_fall"
        slews, loads = table_index(timing, table)
        slews, loads = start(arc_key(arc), [s * unit for s in slews], [c * cap_unit for c in loads])
        tallies[("arc", group[0])] = {"delay": Tally()}
        tally = tallies[("arc", group[0])]["delay"]

        def measure(points, group=group, tally=tally):
            jobs = [(cell_key, arc_index, x, y) for x, y, _ in points for arc_index in group]
            found = iter(pool.map(_delay_task, jobs, tally))
            return [with_slowest({(arc_index, name): value for arc_index in group
                                  for name, value in next(found).items()}, group) for _ in points]

        keys[("arc", group[0])] = arc_key(arc)
        jobs[("arc", group[0])] = Refiner(measure, slews, loads, delay_bound, name + label, log=log,
                                          frozen=index is not None and not extend)

    load = constraint_load(kit, corner, description)

    for number, check in enumerate(description.constraints):
        timing = kit.timing(corner, description.name, check.pin, check.related, check.timing_type)
        for edge in check.edges:
            name = "%s %s" % (cell_key, constraint_key(check, edge))
            if not chosen(name):
                continue
            table_name = "%s_constraint" % edge
            related, own = table_index(timing, table_name)
            seed = KitSeed([s * unit for s in related], [s * unit for s in own] if own else None,
                           table_values(timing, table_name) * unit)
            if fresh is not None:
                seed = FreshSeed(fresh[("constraint", number, edge)], seed)
            related, own = start(constraint_key(check, edge), [s * unit for s in related],
                                 [s * unit for s in own] if own else [1.0])
            table = ConstraintTable(pool, cell_key, number, edge, own, load, header)
            tallies[("constraint", number, edge)] = table.tallies
            keys[("constraint", number, edge)] = constraint_key(check, edge)
            jobs[("constraint", number, edge)] = Refiner(
                table.measure, related, own, constraint_bound, name + label, log=log, seed=seed,
                decide=table.decide, knees=table.knees if table.pulse and table.one else None,
                frozen=index is not None and not extend)

    if not jobs:
        raise ValueError("%s: no table is selected" % cell_key)
    return jobs, tallies, keys, load


def characterise_corners(corners, kit, cell_key, log=print, select=None, index=None, extend=False, progress=None):
    """Every table of one cell at every corner of corners, a list of (pool, corner) with the
    fresh corner first, refined together on one joint index until no corner adds a point. An
    aged corner seeds each constraint search from the fresh value at the same point. Returns
    the result of each corner in order."""
    description = describe(cell_key)
    started = time.time()
    counts = [(pool.transients, pool.hits) for pool, _ in corners]
    built = []
    for number, (pool, corner) in enumerate(corners):
        label = "" if number == 0 else " at %s" % corner
        built.append(_tables(pool, kit, corner, cell_key, log, select, index, extend,
                             built[0][0] if number else None, label))
    keys = built[0][2]

    with ThreadPoolExecutor(max_workers=len(keys) + 2 * len(corners)) as threads:
        futures = {key: threads.submit(refine, [jobs[key] for jobs, _, _, _ in built]) for key in keys}
        if progress is not None:
            finished = []

            def told(_):
                finished.append(True)
                progress.table(cell_key, len(finished), len(futures), sum(p.transients for p, _ in corners))

            for future in futures.values():
                future.add_done_callback(told)
        pins = kit.inputs(corners[0][1], description.name) if select is None else []
        extras = [(threads.submit(pool.map, _capacitance_task, [(cell_key, pin) for pin in pins]),
                   threads.submit(power_figures, pool, kit, corner, cell_key) if select is None else None)
                  for pool, corner in corners]
        found = {key: future.result() for key, future in futures.items()}
        extras = [(dict(zip(pins, caps.result())), powers.result() if powers is not None else
                   {"leakage": [], "input_power": {}}) for caps, powers in extras]

    results = []
    for number, ((pool, corner), (jobs, tallies, _, load), (capacitances, energies), (transients, hits)) in \
            enumerate(zip(corners, built, extras, counts)):
        tables = {key: found[key][number] for key in keys}
        results.append(_result(description, corner, jobs, tables, tallies, keys, load, capacitances, energies,
                               time.time() - started, pool.transients - transients, pool.hits - hits, log))
    return results


def _result(description, corner, jobs, tables, tallies, keys, load, capacitances, energies, seconds, transients,
            cached, log):
    result = {"cell": description.name, "corner": corner, "arcs": [], "constraints": [],
              "capacitance": {pin: {"rise": c[0], "fall": c[1]} for pin, c in capacitances.items()},
              "constraint_load": load, "seconds": seconds, **energies,
              "transients": transients, "cached": cached}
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

    result["index"] = {keys[key]: [refiner.index[0], None if refiner.index[1] == [1.0] else refiner.index[1]]
                       for key, refiner in jobs.items()}

    # transients of each table, for the run's own log
    result["runs"] = []
    for key, refiner in jobs.items():
        kinds = tallies[key]
        simulated = sum(tally.transients for tally in kinds.values())
        cached = sum(tally.hits for tally in kinds.values())
        result["runs"].append({
            "table": refiner.name, "size": [len(refiner.index[0]), len(refiner.index[1])],
            "transients": simulated, "cached": cached, "verdict_hits": refiner.hits,
            "searched": refiner.searched, "knee": refiner.knee_entries,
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
