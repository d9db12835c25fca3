import functools
import os

import pytest

from fidal.kit import Kit

CORNER = "tt_025C_1v80"
ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

needs_kit = pytest.mark.skipif(not os.path.isdir(os.path.join(ROOT, "sky130A")), reason="no sky130A kit")


# splitting the kit Liberty takes seconds; every module shares one
@functools.cache
def kit():
    return Kit(root=ROOT, name="sky130A")
