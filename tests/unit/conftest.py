import os
import re
from pathlib import Path

import pytest

from fidal.liberty.header import read_header

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="session")
def tt_text():
    # the kit's own header, read without walking its cells
    if not LIBERTY.is_file():
        pytest.fail("no sky130A kit Liberty at %s" % LIBERTY)
    with open(LIBERTY) as handle:
        head = handle.read(200000)
    return head[:re.search(r"^\s*cell\s*\(", head, re.MULTILINE).start()] + "cell (x) {}\n}\n"


@pytest.fixture(scope="session")
def tt_header(tt_text):
    return read_header(str(LIBERTY), tt_text)
