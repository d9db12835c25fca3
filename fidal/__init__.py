import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision():
    """Short git revision of the checkout, for naming a run."""
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def stamp():
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
