import atexit
import functools
import shutil
import tempfile
from pathlib import Path

from fidal.kit import Kit

CORNER = "tt_025C_1v80"


# splitting the kit Liberty takes seconds; every module shares one; a kit missing from
# PDK_ROOT raises KitError, which names the path, so every test that needs it fails
@functools.cache
def kit():
    return Kit()


@functools.cache
def netlist_root():
    """Both flavours of the two released cells, written once by the kit stage."""
    from fidal.netlists import write

    root = tempfile.mkdtemp(prefix="fidal-netlists-")
    atexit.register(shutil.rmtree, root, True)
    write(kit(), ["dfxtp_4", "dfrtp_1"], root)
    return root


def netlists(flavour="plain"):
    from fidal.netlists import Netlists

    return Netlists(flavour, netlist_root())


@functools.cache
def plain_root(cells):
    """The kit's own netlists of cells, in the plain flavour's layout, without Magic."""
    from fidal.netlists import replace

    root = tempfile.mkdtemp(prefix="fidal-plain-")
    atexit.register(shutil.rmtree, root, True)
    for cell in cells:
        name = kit().full_name(cell)
        replace(Path(root) / "plain" / ("%s.sp" % name), kit().netlist(name))
    return root
