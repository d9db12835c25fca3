import pytest

from fidal.kit import Kit
from fidal.spice.sim import Simulator, sim_options

from second_run import CORNER


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def sim(kit, tmp_path_factory):
    # one libngspice per process, so the session shares it; no cache
    return Simulator(kit, CORNER, sim_options(), None, tmp_path_factory.mktemp("run"))
