import re

import pytest

from fidal.liberty.header import read_header
from kit_once import CORNER, kit


@pytest.fixture(scope="session")
def liberty_path():
    return kit().liberty_path(CORNER)


@pytest.fixture(scope="session")
def tt_text(liberty_path):
    # the kit's own header, read without walking its cells
    with open(liberty_path) as handle:
        head = handle.read(200000)
    return head[:re.search(r"^\s*cell\s*\(", head, re.MULTILINE).start()] + "cell (x) {}\n}\n"


@pytest.fixture(scope="session")
def tt_header(liberty_path, tt_text):
    return read_header(str(liberty_path), tt_text)
