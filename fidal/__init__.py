import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision():
    """Short git revision of the checkout, for naming a run, marked +uncommitted where a
    tracked file differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + "+uncommitted" if changed else head


def stamp():
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
