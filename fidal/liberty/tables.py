import numpy as np


def unquote(value):
    return str(value).strip('"')


def find_timing(cell_group, pin, related, timing_type, when=None):
    """The timing group of one arc or check in a cell group: the one without a when, or the
    one whose when is the given state."""
    for pin_group in cell_group.get_groups("pin"):
        if unquote(pin_group.args[0]) != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            state = timing.get("when")
            if (unquote(timing["related_pin"]) == related and unquote(timing["timing_type"]) == timing_type
                    and (None if state is None else unquote(state)) == when):
                return timing
    raise KeyError("no %s arc %s to %s%s in %s" % (timing_type, related, pin, " when %s" % when if when else "",
                                                     unquote(cell_group.args[0])))


def _table(timing, table):
    groups = [g for g in timing.groups if g.group_name == table]
    if not groups:
        raise KeyError("timing group has no %s table" % table)
    return groups[0]


def table_index(timing, table):
    """index_1 and index_2 (None for a one-index table) of a table, in library units."""
    group = _table(timing, table)
    first = [float(x) for x in group.get_array("index_1")[0]]
    second = None
    if group.get("index_2") is not None:
        second = [float(x) for x in group.get_array("index_2")[0]]
    return first, second


def table_values(timing, table):
    """Values of a table as rows of index_1, in library units."""
    first, second = table_index(timing, table)
    values = np.asarray(_table(timing, table).get_array("values"), float)
    if second is None and values.shape == (1, len(first)):
        values = values.reshape(len(first), 1)
    if values.shape != (len(first), len(second) if second else 1):
        raise KeyError("%s values of shape %s do not fit their indices" % (table, values.shape))
    return values
