import os
from concurrent.futures import ThreadPoolExecutor

import pytest

import tasks
from fidal import __main__ as command
from fidal import fresh
from fidal.cells import cell as describe
from fidal.index import read_index, table_keys
from fidal.liberty import writer
from fidal.netlists import Netlists
from fidal.report import verify
from fidal.spice.pool import Pool, WorkerError


def test_two_cells_run_in_two_processes(kit, netlists, tmp_path):
    with Pool(kit, tasks.CORNER, 1, None, tmp_path, netlists=netlists) as pool:
        first = pool.map(tasks.process_id, [("dfxtp_4",), ("dfxtp_4",)])
        second = pool.map(tasks.process_id, [("dfrtp_1",)])
        started = pool.started

    assert first[0] == first[1]
    assert second[0] != first[0]
    assert os.getpid() not in first + second
    assert started == 2


def test_dead_worker_fails_the_run(kit, netlists, tmp_path):
    with Pool(kit, tasks.CORNER, 2, None, tmp_path, netlists=netlists) as pool:
        with pytest.raises(WorkerError, match=r"holding sky130_fd_sc_hd__dfxtp_4 ended with exit code 1 "
                                              r"during end_worker\(dfxtp_4\)"):
            pool.map(tasks.end_worker, [("dfxtp_4",), ("dfxtp_4",)])
        with pytest.raises(WorkerError):
            pool.map(tasks.process_id, [("dfxtp_4",)])


def test_fresh_with_one_worker_writes_where_asked(netlist_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    served = []

    def characterise_corners(corners, kit, cell_key, log=print, index=None, extend=False, progress=None):
        (pool, corner), = corners
        served.extend(pool.map(tasks.engine_version, [(cell_key,)]))
        return [{"cell": kit.full_name(cell_key), "corner": corner, "transients": 1, "cached": 0, "index": tables}]

    tables = {key: ([1e-11, 1.5e-9], None if one else [5e-16, 1e-14])
              for key, one in table_keys(describe("dfxtp_4")).items()}

    # the characterisation is one job that starts libngspice in the worker
    monkeypatch.setattr(fresh, "characterise_corners", characterise_corners)
    monkeypatch.setattr(writer, "cell_text", lambda result, kit_cell, header, area: ("", set()))
    monkeypatch.setattr(writer, "library_text", lambda header, name, cells, comment: "/* %s */\n" % name)
    command.main(["fresh", "--flavour", "plain", "--netlists", str(netlist_root), "--workers", "1", "--no-cache",
                  "--out", "out", "--results", "results", "--index-out", "index", "dfxtp_4"])

    assert os.getcwd() == str(tmp_path)
    assert (tmp_path / "out/sky130_fd_sc_hd__dfxtp_4.lib").is_file()
    assert (tmp_path / "results/sky130_fd_sc_hd__dfxtp_4.json").is_file()
    assert read_index(tmp_path / "index/dfxtp_4.json", "dfxtp_4", "plain") == tables
    assert served[0][1] != str(tmp_path)


def test_verify_with_one_worker_writes_where_asked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports").mkdir()
    served = []

    def run(pool, results, cells, settings):
        served.extend(pool.map(tasks.engine_version, [(cell,) for cell in cells]))
        return ["pass"], 0

    monkeypatch.setattr(verify, "read_results", lambda corner, cells, flavour, kinds: {})
    monkeypatch.setattr(verify, "run", run)
    assert verify.main(["--flavour", "plain", "--out", "reports/c.txt", "dfxtp_4"]) == 0

    assert os.getcwd() == str(tmp_path)
    assert "pass" in (tmp_path / "reports/c.txt").read_text()
    assert served[0][1] != str(tmp_path)


def test_repeated_run_comes_from_the_cache(kit, netlists, tmp_path):
    with Pool(kit, tasks.CORNER, 1, tmp_path / "cache.sqlite", tmp_path / "run", netlists=netlists) as pool:
        (first, simulated, hits), = pool.map(tasks.fresh_alone, [("dfxtp_4",)])
        (again, simulated_again, hits_again), = pool.map(tasks.fresh_alone, [("dfxtp_4",)])

    assert first == again
    assert (simulated, hits) == (1, 0) and (simulated_again, hits_again) == (1, 1)
    assert (pool.transients, pool.hits) == (1, 1)


def test_extracted_flavour_is_slower(pool, kit, netlist_root, tmp_path):
    # one CLK to Q point on each flavour, the plain one on the session's pool: the extracted
    # netlist's junction and wiring capacitance slows the flop
    def extracted():
        with Pool(kit, tasks.CORNER, 1, None, tmp_path, netlists=Netlists("extracted", netlist_root)) as alone:
            return alone.map(tasks.fresh_alone, [("dfxtp_4",)])[0]

    with ThreadPoolExecutor(1) as thread:
        slow = thread.submit(extracted)
        (plain, _, _), = pool.map(tasks.fresh_alone, [("dfxtp_4",)])
        figures, simulated, hits = slow.result()

    assert (simulated, hits) == (1, 0)
    for name in ("cell_rise", "cell_fall"):
        assert figures[name] > 1.1 * plain[name]
