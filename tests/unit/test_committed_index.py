import json

import pytest

from fidal import FLAVOURS, ROOT, released_lib
from fidal.cells import CELLS, cell
from fidal.index import arc_key, constraint_key, index_path, read_index
from fidal.liberty.header import parse, read_header
from fidal.liberty.tables import table_index, unquote
from fidal.liberty.writer import printed
from fidal.pending import read, unbuilt_cells

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def liberty_tables(path, cell_key):
    """Index of every table of a released cell by table key, each timing group of a key listed."""
    text = path.read_text()
    header = read_header(str(path), text)
    description = cell(cell_key)
    group = next(g for g in parse(text, str(path)).get_groups("cell") if unquote(g.args[0]) == description.name)
    keys = {(arc.related, arc.output, arc.timing_type): arc_key(arc) for arc in description.arcs}
    for check in description.constraints:
        for edge in check.edges:
            keys[(check.related, check.pin, check.timing_type, edge)] = constraint_key(check, edge)
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related, kind = unquote(timing["related_pin"]), unquote(timing["timing_type"])
            for table in (g.group_name for g in timing.groups if g.group_name in TABLES):
                edge = table.split("_")[0]
                key = keys.get((related, unquote(pin.args[0]), kind, edge)) or keys[(related, unquote(pin.args[0]), kind)]
                found.setdefault(key, []).append(table_index(timing, table))
    return found, header


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("cell_key", sorted(CELLS))
def test_every_committed_corner_has_the_committed_index(flavour, cell_key):
    path = index_path(flavour, cell_key)
    # a cell that the pending list holds back has neither index nor library
    if cell(cell_key).name in unbuilt_cells(read(ROOT / "signoff/pending"), flavour):
        assert not path.exists()
        assert not list(ROOT.glob("lib/**/%s.lib" % cell(cell_key).name))
        return
    index = read_index(path, cell_key, flavour)
    corners = json.loads(path.read_text())["corners"]
    assert corners
    for corner in corners:
        liberty = released_lib(flavour, corner) / ("%s.lib" % cell(cell_key).name)
        tables, header = liberty_tables(liberty, cell_key)
        assert sorted(tables) == sorted(index)
        for key, (index_1, index_2) in index.items():
            # a delay table's second index is the load
            second_unit = header.cap_unit if key in {arc_key(arc) for arc in cell(cell_key).arcs} else header.time_unit
            for first, second in tables[key]:
                assert [x * header.time_unit for x in first] == list(printed(index_1, header.time_unit)), (liberty, key)
                if index_2 is None:
                    assert second is None, (liberty, key)
                else:
                    assert [y * second_unit for y in second] == list(printed(index_2, second_unit)), (liberty, key)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_every_released_corner_stands_in_its_cells_index(flavour):
    folder = released_lib(flavour, "x").parent
    files = [path for path in folder.glob("*/sky130_fd_sc_hd__*.lib")]
    assert files
    for path in files:
        cell_key = path.stem.split("__")[-1]
        assert path.parent.name in json.loads(index_path(flavour, cell_key).read_text())["corners"], path
