import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fidal.cells import cell as describe
from fidal.liberty.tables import table_index
from fidal.measure import capacitance, constraint, delay
from fidal.measure.grid import Refiner

# midpoint bounds: half of the arc bounds that signoff and the project's own checks hold
DELAY_PCT, DELAY_PS = 2.5, 1.0
CONSTRAINT_PS = 1.5

# bisection brackets around a seed: the nearest known entry, or the interpolated midpoint
SEED_NEAR = 20e-12
SEED_MIDDLE = 3e-12


def _delay_task(sim, cell_key, arc_index, slew, load):
    arc = describe(cell_key).arcs[arc_index]
    if arc.timing_type == "clear":
        return delay.clear_to_output(sim, cell_key, slew, load, arc_index)
    return delay.clock_to_output(sim, cell_key, slew, load, arc_index)


def _constraint_task(sim, cell_key, index, edge, related_slew, pin_slew, load, seed):
    value, spread = seed if seed is not None else (None, None)
    return constraint.constraint_point(sim, cell_key, index, edge, related_slew, pin_slew,
                                       load, value, spread)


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


def characterise(pool, kit, corner, cell_key, log=print):
    """Every table of one cell at one corner, in seconds and farads."""
    description = describe(cell_key)
    started = time.time()
    transients, hits = pool.transients, pool.hits
    unit = kit.header(corner).time_unit
    cap_unit = kit.header(corner).cap_unit
    jobs = {}

    for arc_index, arc in enumerate(description.arcs):
        timing = kit.timing(corner, description.name, arc.output, arc.related, arc.timing_type)
        table = "cell_rise" if "rise" in arc.edges else "cell_fall"
        slews, loads = table_index(timing, table)
        slews = [s * unit for s in slews]
        loads = [c * cap_unit for c in loads]

        def measure(points, arc_index=arc_index):
            return pool.map(_delay_task, [(cell_key, arc_index, x, y) for x, y, _ in points])

        jobs[("arc", arc_index)] = Refiner(
            measure, slews, loads, delay_bound,
            "%s %s-%s%s" % (cell_key, arc.related, arc.output, " when %s" % arc.when if arc.when else ""),
            log=log)

    load = constraint_load(kit, corner, description)

    for index, check in enumerate(description.constraints):
        timing = kit.timing(corner, description.name, check.pin, check.related, check.timing_type)
        for edge in check.edges:
            related, own = table_index(timing, "%s_constraint" % edge)
            related = [s * unit for s in related]
            own = [s * unit for s in own] if own else [1.0]

            def measure(points, index=index, edge=edge, one=own == [1.0]):
                return pool.map(_constraint_task, [
                    (cell_key, index, edge, x, x if one else y, constraint_load, seed)
                    for x, y, seed in points])

            jobs[("constraint", index, edge)] = Refiner(
                measure, related, own, constraint_bound,
                "%s %s %s %s" % (cell_key, check.timing_type, check.pin, edge), log=log,
                near=SEED_NEAR, middle=SEED_MIDDLE)

    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as threads:
        futures = {key: threads.submit(refiner.run) for key, refiner in jobs.items()}
        pins = kit.inputs(corner, description.name)
        caps = threads.submit(pool.map, _capacitance_task, [(cell_key, pin) for pin in pins])
        tables = {key: future.result() for key, future in futures.items()}
        capacitances = dict(zip(pins, caps.result()))

    result = {"cell": description.name, "corner": corner, "arcs": [], "constraints": [],
              "capacitance": {pin: {"rise": c[0], "fall": c[1]} for pin, c in capacitances.items()},
              "constraint_load": load, "seconds": time.time() - started,
              "transients": pool.transients - transients, "cached": pool.hits - hits}
    for arc_index, arc in enumerate(description.arcs):
        refiner = jobs[("arc", arc_index)]
        table = tables[("arc", arc_index)]
        names = table.flat[0].keys()
        result["arcs"].append({
            "related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense, "when": arc.when, "index_1": refiner.index[0],
            "index_2": refiner.index[1], "worst_midpoint": refiner.worst,
            "tables": {name: np.vectorize(lambda d, n=name: d[n])(table).tolist() for name in names}})
    for index, check in enumerate(description.constraints):
        entry = {"pin": check.pin, "related": check.related, "timing_type": check.timing_type,
                 "rule": check.rule, "tables": {}}
        for edge in check.edges:
            refiner = jobs[("constraint", index, edge)]
            one = refiner.index[1] == [1.0]
            entry["tables"]["%s_constraint" % edge] = {
                "index_1": refiner.index[0], "index_2": None if one else refiner.index[1],
                "values": tables[("constraint", index, edge)].tolist(),
                "worst_midpoint": refiner.worst}
        result["constraints"].append(entry)
    log("%s: %d arcs, %d constraint groups, %d transients simulated and %d from the cache in %.0f s"
        % (description.name, len(result["arcs"]), len(result["constraints"]), result["transients"],
           result["cached"], result["seconds"]))
    return result

