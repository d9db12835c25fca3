import subprocess
import sys

import pytest

from fidal import ROOT
from kit_once import plain_root


def dry_run(target, *variables):
    done = subprocess.run(["make", "-n", "-C", str(ROOT), target, *variables], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.mark.parametrize("flavour, folder", [("plain", "lib/index"), ("extracted", "lib/extracted/index")])
def test_sample_names_an_index_for_every_cell(flavour, folder):
    # a cell without a committed index is named all the same, so that the run fails on it
    out = dry_run("sample-%s" % flavour, "SAMPLE_%s=dfxtp_4 nokit_cell" % flavour)
    assert "--index %s/dfxtp_4.json --index %s/nokit_cell.json dfxtp_4 nokit_cell" % (folder, folder) in out.replace(
        "\\\n\t", "")
    assert ".venv/bin/python -m fidal.liberty.compare --flavour %s --corner tt_025C_1v80 dfxtp_4 nokit_cell" % (
        flavour) in out


def test_sample_compares_after_the_rebuild():
    out = dry_run("sample-plain")
    assert out.index("-m fidal fresh") < out.index("-m fidal.liberty.compare")


def test_rebuild_with_a_missing_index_fails_before_a_run(tmp_path):
    root = plain_root(("dfxtp_4",))
    done = subprocess.run(
        [sys.executable, "-m", "fidal", "fresh", "--flavour", "plain", "--netlists", root, "--no-cache",
         "--out", str(tmp_path / "lib"), "--results", str(tmp_path / "results"),
         "--index-out", str(tmp_path / "index"), "--index", str(tmp_path / "dfxtp_4.json"), "dfxtp_4"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "dfxtp_4.json: cannot be read" in done.stderr
    assert not (tmp_path / "lib").exists() or not any((tmp_path / "lib").iterdir())


@pytest.mark.parametrize("flavour", ["plain", "extracted"])
def test_sample_cells_are_the_flavours_own(flavour):
    import tomllib

    with open(ROOT / "config" / "sample.toml", "rb") as handle:
        sample = tomllib.load(handle)
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "sample-cells-%s" % flavour], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == sample[flavour]["cells"]
