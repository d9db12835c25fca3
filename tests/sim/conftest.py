import os

import pytest

from fidal.kit import Kit
from fidal.spice.pool import Pool

from tasks import CORNER


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def pool(kit, tmp_path_factory):
    # each circuit in a process of its own, shared by the session's tests; no cache
    with Pool(kit, CORNER, max(2, os.cpu_count() or 1), None, tmp_path_factory.mktemp("run")) as shared:
        yield shared
