"""A rebuilt per-cell Liberty file against the committed one, exactly: every group, attribute
and table entry as printed, the first line (which names the run that wrote the file) aside.
A difference is named by its groups, its table and its entry."""
import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from fidal import FLAVOURS, built_lib, released_lib

LIBRARY = "sky130_fd_sc_hd"


class CompareError(RuntimeError):
    pass


def _plain(value):
    return str(value).strip('"')


def label(group):
    """A group as a reader finds it: its name and arguments, and for a timing group the
    attributes that tell it from its neighbours."""
    name = "%s (%s)" % (group.group_name, ", ".join(_plain(arg) for arg in group.args))
    if group.group_name == "timing":
        keys = [(key, group.get(key)) for key in ("related_pin", "timing_type", "when")]
        name = "timing (%s)" % ", ".join("%s %s" % (key, _plain(value)) for key, value in keys if value is not None)
    return name


def _entries(row):
    return [entry.strip() for entry in _plain(row).split(",")]


def _axis(group, name, position):
    rows = group.get(name)
    if not isinstance(rows, list) or len(rows) != 1:
        return None
    entries = _entries(rows[0])
    return entries[position] if position < len(entries) else None


def _table_entry(group, where, name, committed, built):
    """The first entry in which two complex attributes differ, by row and entry (from 1) and,
    for values, by the index entries that place it."""
    if len(committed) != len(built):
        return "%s %s: %d rows committed, %d rebuilt" % (where, name, len(committed), len(built))
    for r, (old, new) in enumerate(zip(committed, built)):
        old, new = _entries(old), _entries(new)
        if len(old) != len(new):
            return "%s %s row %d: %d entries committed, %d rebuilt" % (where, name, r + 1, len(old), len(new))
        for k, (a, b) in enumerate(zip(old, new)):
            if a != b:
                at = ""
                if name == "values":
                    # a table of one row runs along index_1
                    one = len(committed) == 1 and group.get("index_2") is None
                    places = [("index_1", _axis(group, "index_1", k if one else r))]
                    if not one:
                        places.append(("index_2", _axis(group, "index_2", k)))
                    at = " (%s)" % ", ".join("%s %s" % (n, v) for n, v in places if v is not None)
                return "%s %s row %d entry %d%s: committed %s, rebuilt %s" % (where, name, r + 1, k + 1, at, a, b)
    return None


def _walk(committed, built, where, found, limit):
    old = [(a.name, a.value) for a in committed.attributes]
    new = [(a.name, a.value) for a in built.attributes]
    for position in range(max(len(old), len(new))):
        if len(found) >= limit:
            return
        if position >= len(old) or position >= len(new) or old[position][0] != new[position][0]:
            found.append("%s: attribute %d is %s committed, %s rebuilt" % (
                where, position + 1, old[position][0] if position < len(old) else "missing",
                new[position][0] if position < len(new) else "missing"))
            return
        name, a = old[position]
        b = new[position][1]
        if isinstance(a, list) and isinstance(b, list):
            differs = _table_entry(committed, where, name, [str(x) for x in a], [str(x) for x in b])
            if differs:
                found.append(differs)
        elif str(a) != str(b):
            found.append("%s: %s committed %s, rebuilt %s" % (where, name, a, b))
    for position in range(max(len(committed.groups), len(built.groups))):
        if len(found) >= limit:
            return
        if position >= len(committed.groups) or position >= len(built.groups):
            extra = committed.groups[position] if position < len(committed.groups) else built.groups[position]
            found.append("%s: group %s %s" % (where, label(extra),
                                              "missing from the rebuilt file" if position < len(committed.groups)
                                              else "not in the committed file"))
            return
        a, b = committed.groups[position], built.groups[position]
        if label(a) != label(b):
            found.append("%s: group %d is %s committed, %s rebuilt" % (where, position + 1, label(a), label(b)))
            return
        _walk(a, b, "%s / %s" % (where, label(a)), found, limit)


def _read(text, what):
    lines = text.split("\n", 1)
    if len(lines) < 2 or not lines[0].startswith("/*") or not lines[0].endswith("*/"):
        raise CompareError("%s: the first line is not the generation comment" % what)
    try:
        return lines[1], parse_liberty(lines[1])
    except Exception as error:  # the parser raises its own kinds for a garbled file
        raise CompareError("%s: not Liberty (%s)" % (what, str(error).split("\n")[0])) from None


def differences(committed, built, limit=10):
    """Where built differs from committed, first line aside, at most limit places; an empty
    list where the two are equal line for line."""
    old_text, old = _read(committed, "the committed file")
    new_text, new = _read(built, "the rebuilt file")
    if old_text == new_text:
        return []
    found = []
    _walk(old, new, label(old), found, limit)
    if not found:
        # equal as Liberty, so the text differs in layout alone: name the line
        for number, (a, b) in enumerate(zip(old_text.split("\n"), new_text.split("\n")), 2):
            if a != b:
                return ["line %d: committed %r, rebuilt %r" % (number, a.strip(), b.strip())]
        return ["the files differ in length: %d lines committed, %d rebuilt"
                % (old_text.count("\n") + 2, new_text.count("\n") + 2)]
    return found


def compare_cells(flavour, corner, cells, committed_root=None, built_root=None):
    """(cell, differences) of each cell; a missing file is an error."""
    committed_root = Path(committed_root or released_lib(flavour, corner))
    built_root = Path(built_root or built_lib(flavour, corner))
    found = []
    for cell_key in cells:
        name = "%s__%s.lib" % (LIBRARY, cell_key.split("__")[-1])
        texts = []
        for root, what in ((committed_root, "committed"), (built_root, "rebuilt")):
            path = root / name
            if not path.is_file():
                raise CompareError("%s: no %s file %s" % (cell_key, what, path))
            texts.append(path.read_text())
        found.append((cell_key, differences(*texts)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fidal.liberty.compare",
                                     description="rebuilt per-cell Liberty against the committed, exactly")
    parser.add_argument("--flavour", required=True, choices=FLAVOURS)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--committed", help="folder of the committed files (default: the released folder)")
    parser.add_argument("--built", help="folder of the rebuilt files (default build/lib/FLAVOUR/CORNER)")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        results = compare_cells(args.flavour, args.corner, args.cells, args.committed, args.built)
    except CompareError as error:
        print("compare: %s" % error)
        return 1
    failed = 0
    for cell_key, found in results:
        if found:
            failed += 1
            print("%s %s: the rebuilt file differs from the committed one" % (args.flavour, cell_key))
            for line in found:
                print("    %s" % line)
        else:
            print("%s %s: the rebuilt file equals the committed one, first line aside" % (args.flavour, cell_key))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
