import argparse
import functools
import sys
from pathlib import Path

# the project's own accuracy checks, by key family
OWN_ACCURACY = {
    "verify": "constraints at points no table saw (fidal.report.verify)",
    "paths": "whole paths timed by OpenSTA against ngspice",
}

# signoff checks that a row may never excuse, whatever its name or item
GATES = {
    "reference": "signoff's reference check, the kit median of delays and slews",
    "rebuilt": "signoff's rebuilt check, which holds the committed files to the ones just built",
}

# the project's own key families, which name no signoff configuration; any other name may be one
OWN_NAMES = ("plan", "budget", "tests")

# signoff checks that a row under a name of signoff's may not excuse: the faults check is the
# proof that the rebuilt check can fail, and the logic and liberty checks judge what the library says
SIGNOFF_ONLY = {
    "faults": "signoff's faults check, which proves that its checks fail on a planted fault",
    "logic": "signoff's logic check, the cell's outputs against its function",
    "liberty": "signoff's liberty check, which OpenSTA and Yosys must pass",
}

# arcs item kinds that signoff compares only roughly
LOOSE_KINDS = ("capacitance", "leakage", "energy")


class PendingError(RuntimeError):
    pass


def overlap(first, second):
    """Whether two patterns, where only * is special, match one name in common."""

    @functools.lru_cache(maxsize=None)
    def meet(i, j):
        if i == len(first) and j == len(second):
            return True
        if i < len(first) and first[i] == "*" and (meet(i + 1, j) or j < len(second) and meet(i, j + 1)):
            return True
        if j < len(second) and second[j] == "*" and (meet(i, j + 1) or i < len(first) and meet(i + 1, j)):
            return True
        return (i < len(first) and j < len(second) and "*" not in (first[i], second[j])
                and first[i] == second[j] and meet(i + 1, j + 1))

    return meet(0, 0)


def confined(item):
    """Whether an arcs item pattern can only match items of the loose kinds."""
    # signoff names an arcs item CELL/CORNER/KIND/..., so the kind is fixed only when no * stands before it
    parts = item.split("/")
    return len(parts) >= 3 and all(parts[:3]) and "*" not in "".join(parts[:3]) and parts[2] in LOOSE_KINDS


def present(item):
    """Whether a liberty item is one by which signoff leaves a whole cell (CELL/CORNER/present)
    or corner (CORNER/present) out, written out in full."""
    parts = item.split("/")
    return (parts[-1] == "present" and len(parts) in (2, 3) and all(parts)
            and "*" not in "".join(parts[:-1]))


def parse(line):
    """(name, check, item, reason) of one row; raises PendingError on a row that can't be read."""
    words = line.split(None, 1)
    key = words[0]
    reason = words[1].strip(" \t\r|#") if len(words) > 1 else ""
    parts = key.split(":", 2)
    if len(parts) < 2:
        raise PendingError("%s has no check: a key is NAME:CHECK or NAME:CHECK:ITEM" % key)
    if not all(parts):
        raise PendingError("%s has an empty part" % key)
    if "*" in parts[1]:
        raise PendingError("%s has * in its check, where signoff takes none" % key)
    if not reason:
        raise PendingError("%s has no reason" % key)
    name, check, item = (parts + [""])[:3]
    return name, check, item, reason


def refusal(name, check, item):
    """Why a row would excuse an accuracy check, or None."""
    for family, what in OWN_ACCURACY.items():
        if overlap(name, family) or overlap(name, family + "-*"):
            return "%s can stand for %s:, the project's own check of %s" % (name, family, what)

    if check in GATES:
        return "it would excuse %s" % GATES[check]

    if name not in OWN_NAMES and check in SIGNOFF_ONLY and not (check == "liberty" and present(item)):
        if check == "liberty":
            return ("it would excuse %s; only a CELL/CORNER/present or CORNER/present item, written out, "
                    "may leave a cell or corner out" % SIGNOFF_ONLY[check])
        return "it would excuse %s" % SIGNOFF_ONLY[check]

    if check == "arcs" and not item:
        return "it would excuse every item of signoff's arcs check, delays and slews among them"
    if check == "arcs" and not confined(item):
        return ("its item is not CELL/CORNER/KIND/... with the cell and corner written out and KIND one of %s, "
                "so it may cover a delay, slew, setup, hold, recovery, removal or pulse width"
                % ", ".join(LOOSE_KINDS))
    return None


def judge(text):
    """(rows, faults): every row as (number, line), and each fault as (number, key, why)."""
    rows, faults = [], []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        line = line.strip()
        rows.append((number, line))
        try:
            why = refusal(*parse(line)[:3])
        except PendingError as error:
            why = "unreadable: %s" % error
        if why:
            faults.append((number, line.split()[0], why))
    return rows, faults


def unbuilt_cells(text, flavour):
    """Full names of the cells that a plan:cells:FLAVOUR:CELL row of the list holds back."""
    found = set()
    for _, line in judge(text)[0]:
        name, check, item, _ = parse(line)
        if name == "plan" and check == "cells" and item.startswith(flavour + ":"):
            found.add(item.split(":", 1)[1])
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError("no list at %s" % path)
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError("can't read %s: %s" % (path, error))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fidal.pending")
    parser.add_argument("path")
    args = parser.parse_args(argv)
    rows, faults = judge(read(args.path))

    print("%s:" % args.path)
    for _, line in rows:
        print(line)

    for number, key, why in faults:
        print("refused, line %d: %s: %s" % (number, key, why))
    if faults:
        print("%d of %d rows refused: accuracy checks and unreadable rows can't stand on %s" % (
            len(faults), len(rows), args.path))
        return 1
    print("%d rows, none excuses an accuracy check" % len(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PendingError as error:
        sys.exit("pending: %s" % error)
