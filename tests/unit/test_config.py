import tomllib

import pytest

from fidal import ROOT
from fidal.cells import CELLS, cell
from fidal.pending import read, unbuilt_cells
from fidal.spice.sim import sim_options

CONFIGURATIONS = {"plain": "signoff/fidal.toml", "extracted": "signoff/fidal_extracted.toml"}


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("flavour", CONFIGURATIONS)
def test_signoff_simulates_with_fidal_options(flavour):
    assert load(CONFIGURATIONS[flavour])["spice"]["options"] == sim_options()["options"]


@pytest.mark.parametrize("flavour, released", [("plain", "lib/{corner}"), ("extracted", "lib/extracted/{corner}")])
def test_rebuilt_pairs_are_the_sample(flavour, released):
    sample = load("config/sample.toml")
    names = {cell(name).name for name in sample[flavour]["cells"]}
    configuration = load(CONFIGURATIONS[flavour])
    pairs = configuration["rebuilt"]
    committed = {pair["committed"] for pair in pairs}
    built = {pair["built"] for pair in pairs}
    folder = released.format(corner=sample["corner"])

    assert committed == {"%s/%s.lib" % (folder, name) for name in names}
    assert built == {"build/lib/%s/%s/%s.lib" % (flavour, sample["corner"], name) for name in names}
    assert configuration["corner"][0]["lib"] == ["%s/*.lib" % folder]


def test_only_the_extracted_configuration_takes_parasitics():
    assert "parasitics" not in load(CONFIGURATIONS["plain"])["library"]
    assert load(CONFIGURATIONS["extracted"])["library"]["parasitics"] == "c"


@pytest.mark.parametrize("flavour", CONFIGURATIONS)
def test_signoff_lists_every_described_cell(flavour):
    listed = set(load(CONFIGURATIONS[flavour])["library"]["cells"])
    # a described cell that is held back stands on the pending list instead
    unbuilt = unbuilt_cells(read(ROOT / "signoff/pending"), flavour)
    assert listed == {description.name for description in CELLS.values()} - unbuilt
