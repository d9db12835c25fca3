import pytest

from fidal.report import bench
from fidal.report.bench import BenchError, RunLog, check_selection, faults, main, read_run_log, report_text

RUN = "fresh extracted tt_025C_1v80, 8 workers, revision abc1234, 2026-12-20 04:00 UTC"
FLOP = {"cell": "sky130_fd_sc_hd__dfxtp_4", "transients": 900, "cached": 12, "seconds": 1489.24, "runs": [
    {"table": "dfxtp_4 CLK-Q rising_edge", "size": [7, 7], "transients": 400, "cached": 2,
     "verdict_hits": 0, "searched": 0, "knee": 0},
    {"table": "dfxtp_4 setup_rising D rise", "size": [3, 1], "transients": 300, "cached": 10,
     "verdict_hits": 4, "searched": 1, "knee": 0}]}
CLEAR = {"cell": "sky130_fd_sc_hd__dfrtp_1", "transients": 1400, "cached": 0, "seconds": 2001.0, "runs": [
    {"table": "dfrtp_1 CLK-Q rising_edge, 2 states", "size": [7, 7], "transients": 1100, "cached": 0,
     "verdict_hits": 3, "searched": 2, "knee": 1}]}


def write_log(path, cells=(FLOP, CLEAR), end=True, cached=0, before=None):
    record = RunLog(path, RUN, cached, before)
    for result in cells:
        record.cell(result)
    if end:
        record.end(len(cells), sum(c["transients"] for c in cells), sum(c["cached"] for c in cells), 3490.5)
    record.close()
    return path


def test_log_names_an_earlier_run_table_by_table(tmp_path):
    earlier = read_run_log(write_log(tmp_path / "earlier.txt", cells=(FLOP,)), "tt_025C_1v80", "extracted")
    path = write_log(tmp_path / "run.txt", before=earlier)
    text = path.read_text()
    assert "table dfxtp_4 setup_rising D rise: 3 by 1, 300 transients, 10 from the cache, 4 verdict hits, " \
           "1 searched, 0 at the knee; 300 in the run at revision abc1234\n" in text
    assert "2 searched, 1 at the knee; none in the run at revision abc1234\n" in text
    assert read_run_log(path, "tt_025C_1v80", "extracted")["cells"][1]["runs"] == CLEAR["runs"]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def part(workers, counts, loads=(8.0, 9.0, 12.0), seconds=100.0):
    runs = [{"table": table, "size": [7, 7] if "CLK-Q" in table else [3, 1], "transients": count,
             "cached": 0, "verdict_hits": 0, "searched": 0} for table, count in counts.items()]
    return {"workers": workers, "seconds": seconds, "transients": sum(counts.values()), "hits": 0,
            "loads": list(loads), "runs": runs}


COUNTS = {"dfxtp_4 CLK-Q rising_edge": 392, "dfxtp_4 setup_rising D rise": 151}
PROBED = {"load": 8.7, "repeats": 10, "delay": 0.439, "delay_transients": 1.0, "step": 0.272,
          "step_transients": 1.0}


def text_of(measured, tmp_path):
    library = read_run_log(write_log(tmp_path / "run.txt"), "tt_025C_1v80", "extracted")
    return report_text(measured, PROBED, library, list(COUNTS), "host (cpu, 8 cores)", "def5678",
                       "2026-12-20 05:00 UTC")


def test_round_trip(tmp_path):
    log = read_run_log(write_log(tmp_path / "run.txt"), "tt_025C_1v80", "extracted")

    assert (log["run"], log["workers"], log["revision"]) == (RUN, 8, "abc1234")
    assert [c["cell"] for c in log["cells"]] == ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1"]
    assert log["cells"][0]["runs"] == FLOP["runs"]
    assert log["cells"][1]["runs"] == CLEAR["runs"]
    assert (log["cells"][0]["transients"], log["cells"][0]["cached"], log["cells"][0]["seconds"]) == (900, 12, 1489.2)
    assert log["end"] == {"cells": 2, "transients": 2300, "cached": 12, "seconds": 3490.5}


def test_log_written_as_the_run_goes(tmp_path):
    record = RunLog(tmp_path / "run.txt", RUN, 0)
    record.cell(FLOP)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    record.close()

    assert lines[1] == "run: " + RUN
    assert lines[-1] == "cell sky130_fd_sc_hd__dfxtp_4: 900 transients, 12 from the cache, 1489.2 s"


def test_one_cell_run(tmp_path):
    path = write_log(tmp_path / "run.txt", cells=(FLOP,))
    assert path.read_text().splitlines()[-1] == "end: 1 cell, 900 transients, 12 from the cache, 3490.5 s"
    assert read_run_log(path, "tt_025C_1v80", "extracted")["end"]["cells"] == 1


def test_missing_log(tmp_path):
    with pytest.raises(BenchError, match="run_tt.txt"):
        read_run_log(tmp_path / "run_tt.txt", "tt_025C_1v80", "extracted")


@pytest.mark.parametrize("old, new", [
    ("400 transients", "many transients"),
    ("7 by 7", "7x7"),
    ("1489.2 s", "1489.2"),
    ("end: 2 cells", "end: two cells"),
])
def test_garbled_line(tmp_path, old, new):
    path = edit(write_log(tmp_path / "run.txt"), old, new)
    with pytest.raises(BenchError, match="run.txt line"):
        read_run_log(path, "tt_025C_1v80", "extracted")


def test_stray_line(tmp_path):
    path = edit(write_log(tmp_path / "run.txt"), "cell sky130_fd_sc_hd__dfxtp_4", "wrote it\ncell sky130_fd_sc_hd__dfxtp_4")
    with pytest.raises(BenchError, match="line 6: unreadable"):
        read_run_log(path, "tt_025C_1v80", "extracted")


def test_no_run_line(tmp_path):
    path = edit(write_log(tmp_path / "run.txt"), "run: %s\n" % RUN, "")
    with pytest.raises(BenchError, match="no run line"):
        read_run_log(path, "tt_025C_1v80", "extracted")


def test_not_a_run_log(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("")
    with pytest.raises(BenchError, match="line 1"):
        read_run_log(path, "tt_025C_1v80", "extracted")


def test_unfinished_run(tmp_path):
    with pytest.raises(BenchError, match="did not finish"):
        read_run_log(write_log(tmp_path / "run.txt", end=False), "tt_025C_1v80", "extracted")


def test_end_line_disagrees(tmp_path):
    path = edit(write_log(tmp_path / "run.txt"), "2300 transients", "2301 transients")
    with pytest.raises(BenchError, match="end line does not match"):
        read_run_log(path, "tt_025C_1v80", "extracted")


def test_other_corner(tmp_path):
    with pytest.raises(BenchError, match="ss_100C_1v60"):
        read_run_log(write_log(tmp_path / "run.txt"), "ss_100C_1v60", "extracted")


def test_other_flavour(tmp_path):
    with pytest.raises(BenchError, match="of extracted netlists at tt_025C_1v80, not plain"):
        read_run_log(write_log(tmp_path / "run.txt"), "tt_025C_1v80", "plain")


def test_report_prints_its_figures(tmp_path):
    text = text_of([part(1, COUNTS, seconds=200.0), part(2, COUNTS, loads=(8.5, 9.5))], tmp_path)

    assert "revision def5678 on host (cpu, 8 cores), 2026-12-20 05:00 UTC" in text
    assert "| 1 | 200.0 s | 543 | 2.71 | 3 | 8.00 s | 9.00 s | 12.00 s |" in text
    assert "| 2 | 100.0 s | 543 | 5.43 | 2 | 8.50 s | 9.00 s | 9.50 s |" in text
    assert "| dfxtp_4 CLK-Q rising_edge | 7 by 7 | 392 | 392 |" in text
    assert "| dfxtp_4 setup_rising D rise | 3 by 1 | 151 | 151 |" in text
    assert "Every worker count ran the same transients" in text and "FAULT" not in text
    assert "| circuit load of dfxtp_4 | 8.70 s | |" in text
    assert "| one delay point | 0.439 s | 1 |" in text
    assert "| one bisection step | 0.272 s | 1 |" in text
    assert "the run `%s`" % RUN in text
    assert "| sky130_fd_sc_hd__dfxtp_4 | 900 | 12 | 24.8 min |" in text
    assert "| the run, 8 workers | 2300 | 12 | 58.2 min |" in text
    assert "started with an empty cache; its 12 points from the cache repeat runs" in text


def test_report_names_a_cache_that_was_not_empty(tmp_path):
    path = write_log(tmp_path / "run.txt", cached=4000)
    assert path.read_text().splitlines()[2] == "cache: 4000 entries at the start"
    library = read_run_log(path, "tt_025C_1v80", "extracted")
    text = report_text([part(1, COUNTS)], PROBED, library, list(COUNTS), "host (cpu, 8 cores)", "def5678",
                       "2026-12-20 05:00 UTC", "tt_025C_1v80")
    assert "started with 4000 entries in its cache, so its wall time is not that of an empty cache" in text


def test_log_without_its_cache_line(tmp_path):
    path = edit(write_log(tmp_path / "run.txt"), "cache: 0 entries at the start\n", "")
    with pytest.raises(BenchError, match="line 3: not the cache line"):
        read_run_log(path, "tt_025C_1v80", "extracted")


@pytest.mark.parametrize("first, second", [(392, 393), (393, 392)])
def test_report_flags_unequal_counts(tmp_path, first, second):
    measured = [part(1, dict(COUNTS, **{"dfxtp_4 CLK-Q rising_edge": first})),
                part(2, dict(COUNTS, **{"dfxtp_4 CLK-Q rising_edge": second}))]
    text = text_of(measured, tmp_path)

    assert "FAULT" in text and "Every worker count" not in text
    assert "- dfxtp_4 CLK-Q rising_edge: 1 worker %d, 2 workers %d" % (first, second) in text
    assert "- all tables: 1 worker %d, 2 workers %d" % (first + 151, second + 151) in text


def test_table_missing_from_one_run():
    measured = [part(1, COUNTS), part(4, {"dfxtp_4 CLK-Q rising_edge": 392})]
    assert "dfxtp_4 setup_rising D rise: 1 worker 151, 4 workers no run" in faults(measured)


def test_pool_and_tables_disagree():
    measured = [part(2, COUNTS)]
    measured[0]["transients"] += 5
    measured[0]["hits"] = 1
    assert faults(measured) == ["2 workers: 1 cache hits in a run without a cache",
                                "2 workers: the tables count 543 transients, the pool 548"]


def test_selection_names_no_table():
    with pytest.raises(BenchError, match="dfxtp_4 setup_rising D sideways"):
        check_selection(["dfxtp_4 setup_rising D sideways", "dfxtp_4 setup_rising D rise"], part(1, COUNTS)["runs"])
    check_selection(list(COUNTS), part(1, COUNTS)["runs"])


def test_run_without_loads(tmp_path):
    with pytest.raises(BenchError, match="no circuit load"):
        text_of([part(1, COUNTS, loads=())], tmp_path)


def test_missing_log_fails_before_any_run(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("ran without a run log")

    monkeypatch.setattr(bench, "measure_part", never)
    monkeypatch.setattr(bench, "probe", never)
    with pytest.raises(SystemExit, match="absent.txt"):
        main(["--flavour", "plain", "--run-log", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "bench.md")])
    assert not (tmp_path / "bench.md").exists()


def test_machine_names_the_cores_allowed(monkeypatch):
    monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid: {4, 5, 6, 7})
    monkeypatch.setattr(bench.os, "cpu_count", lambda: 8)
    assert bench.machine().endswith(", 4 of its 8 cores allowed to this run)")


def test_probe_alone_needs_no_run_log(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("measured a part of the library")

    monkeypatch.setattr(bench, "measure_part", never)
    monkeypatch.setattr(bench, "probe", lambda kit, corner, repeats, netlists: dict(PROBED, repeats=repeats))
    main(["--flavour", "plain", "--probe-only", "--repeats", "4", "--run-log", str(tmp_path / "absent.txt"),
          "--out", str(tmp_path / "probe.md")])
    text = (tmp_path / "probe.md").read_text()
    assert text.startswith("# One-worker probe\n")
    assert "4 repeats" in text
    assert "| one delay point | 0.439 s | 1 |" in text and "| one bisection step | 0.272 s | 1 |" in text
    assert "## Whole library" not in text
