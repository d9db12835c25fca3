import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from fidal import released_lib
from fidal.fresh import characterise
from fidal.index import index_path, read_index
from fidal.report.released import read_released
from fidal.spice.pool import Pool
from tasks import CORNER

# a pulse table with its knee, the cheapest table of dfxtp_4
KEY = "min_pulse_width CLK rise"
NAME = "dfxtp_4 %s" % KEY


def refined(kit, netlists, workers, folder, index=None):
    folder.mkdir()
    with Pool(kit, CORNER, workers, None, folder, netlists=netlists) as pool:
        result = characterise(pool, kit, CORNER, "dfxtp_4", log=lambda text: None,
                              select=lambda name: name == NAME, index=index)
    table = result["constraints"][0]["tables"]["rise_constraint"]
    assert result["index"][KEY] == [table["index_1"], None]
    return json.dumps({"index_1": table["index_1"], "values": table["values"]})


def test_refined_with_one_and_four_workers_and_rebuilt_from_the_index(kit, netlists, tmp_path):
    # the committed index of the plain dfxtp_4, which the release refined from the kit's grid
    committed = read_index(index_path("plain", "dfxtp_4"), "dfxtp_4", "plain")
    with ThreadPoolExecutor(3) as threads:
        files = [threads.submit(refined, kit, netlists, workers, tmp_path / name, index)
                 for workers, name, index in ((1, "one", None), (4, "four", None), (2, "index", committed))]
        one, four, rebuilt = (future.result() for future in files)

    assert one == four == rebuilt
    released = next(table for table in read_released(
        released_lib("plain", CORNER) / "sky130_fd_sc_hd__dfxtp_4.lib", "dfxtp_4", "plain", ("pulse",)).tables
        if table.edge == "rise")
    figures = json.loads(rebuilt)
    assert figures["index_1"] == pytest.approx(released.index_1, abs=5.1e-17)
    assert [row[0] for row in figures["values"]] == pytest.approx([row[0] for row in released.values], abs=5.1e-17)
