import math


class BracketError(RuntimeError):
    pass


RESOLUTION = 0.25e-12
EXPANSIONS = 8


def bisect(passes, relaxed, tight, resolution=RESOLUTION):
    """Least passing offset between a passing relaxed end and a failing tight end.

    Larger offsets are more relaxed. The step count is fixed by the bracket's width.
    """
    if not relaxed > tight:
        raise BracketError("relaxed end %.4g is not above tight end %.4g" % (relaxed, tight))
    if not passes(relaxed):
        raise BracketError("relaxed end %.4g fails" % relaxed)
    if passes(tight):
        raise BracketError("tight end %.4g passes" % tight)
    steps = max(0, math.ceil(math.log2((relaxed - tight) / resolution)))
    for _ in range(steps):
        middle = (relaxed + tight) / 2
        if passes(middle):
            relaxed = middle
        else:
            tight = middle
    return relaxed, tight


def search(passes, seed, delta, low, high, resolution=RESOLUTION, floor_passes=False, known=None):
    """Bisection seeded at seed +- delta, widening each end up to EXPANSIONS times within
    [low, high]. With floor_passes, a pass at low is the answer (a pulse can be no shorter).
    known holds verdicts already run, by offset; a known failure below the passing end serves
    as the tight end, and known runs inside the bracket narrow it."""
    if not low < high:
        raise BracketError("empty search range %.4g to %.4g" % (low, high))
    memo = dict(known or {})
    evaluate = passes

    def passes(offset):
        if offset not in memo:
            memo[offset] = bool(evaluate(offset))
        return memo[offset]

    seed = min(max(seed, low), high)
    step = delta
    relaxed = min(seed + step, high)
    tight = None
    for attempt in range(EXPANSIONS + 1):
        if passes(relaxed):
            break
        tight = relaxed
        if relaxed >= high or attempt == EXPANSIONS:
            raise BracketError("no passing offset up to %.4g" % relaxed)
        step *= 2
        relaxed = min(seed + step, high)
    failed = [offset for offset, passed in memo.items() if not passed and offset < relaxed]
    if tight is None and failed:
        tight = max(failed)
    if tight is None:
        step = delta
        tight = max(seed - step, low)
        for attempt in range(EXPANSIONS + 1):
            if not passes(tight):
                break
            relaxed = tight
            if tight <= low and floor_passes:
                return low, low
            if tight <= low or attempt == EXPANSIONS:
                raise BracketError("tight end %.4g passes" % tight)
            step *= 2
            tight = max(seed - step, low)

    # runs already made inside the bracket narrow it
    tight = max([tight] + [o for o, passed in memo.items() if not passed and tight < o < relaxed])
    relaxed = min([relaxed] + [o for o, passed in memo.items() if passed and tight < o < relaxed])
    return bisect(passes, relaxed, tight, resolution)


def greatest(values):
    """Greatest of the values of a search over states or levels; none is an error."""
    if not values:
        raise BracketError("no state was measured")
    best = values[0]
    for value in values[1:]:
        if value > best:
            best = value
    return best


def verdict(levels, value, margin, floor=None):
    """True where the least passing offset lies within margin of value: every level passes at
    value + margin and some level fails at value - margin. Below a floor no run can be made,
    and at most margin above it either outcome holds (a pass there means the floor itself),
    so the lower run is not made."""
    if not all(passes(value + margin) for passes in levels):
        return False
    if floor is not None and value - margin <= floor:
        return True
    return any(not passes(value - margin) for passes in levels)
