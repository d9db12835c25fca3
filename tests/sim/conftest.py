import pytest

from fidal.kit import Kit
from fidal.netlists import Netlists, write
from fidal.spice.pool import Pool

from tasks import CORNER


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def netlist_root(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("netlists")
    write(kit, ["dfxtp_4", "dfrtp_1", "dlxtn_1", "dlclkp_1"], root)
    return root


@pytest.fixture(scope="session")
def netlists(netlist_root):
    return Netlists("plain", netlist_root)


@pytest.fixture(scope="session")
def pool(kit, netlists, tmp_path_factory):
    # each circuit in a process of its own, shared by the session's tests; no cache. Eight
    # workers on any machine: with fewer, the suite's circuits evict each other and reload
    with Pool(kit, CORNER, 8, None, tmp_path_factory.mktemp("run"),
              netlists=netlists) as shared:
        yield shared
