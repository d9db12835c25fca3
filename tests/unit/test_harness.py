import os
import subprocess
import sys

from fidal import ROOT


def test_missing_kit_fails_and_names_the_path(tmp_path):
    # the tests that need the kit must fail, never skip, when PDK_ROOT holds none
    missing = tmp_path / "nokit-root"
    done = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rs", "tests/unit",
         "--ignore", "tests/unit/test_harness.py"],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=str(missing)))
    summary = done.stdout.strip().splitlines()[-1]
    assert done.returncode == 1
    assert "failed" in summary or "error" in summary
    assert "skipped" not in summary
    assert str(missing) in done.stdout
