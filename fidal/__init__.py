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


# netlist flavours: the kit's SPICE netlist, and Magic's C-only extraction of its layout
FLAVOURS = ("plain", "extracted")


def check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise ValueError("no netlist flavour %r (known: %s)" % (flavour, ", ".join(FLAVOURS)))
    return flavour


def built_lib(flavour, corner):
    return ROOT / "build" / "lib" / check_flavour(flavour) / corner


def released_lib(flavour, corner):
    # the plain files stay where the first releases put them
    if check_flavour(flavour) == "plain":
        return ROOT / "lib" / corner
    return ROOT / "lib" / flavour / corner


def library_name(flavour, *parts):
    prefix = "fidal" if check_flavour(flavour) == "plain" else "fidal_" + flavour
    return "_".join((prefix,) + parts)


def corner_tag(flavour, corner):
    """A corner's name in report file names, led by the flavour unless it is plain."""
    return corner if check_flavour(flavour) == "plain" else "%s_%s" % (flavour, corner)
