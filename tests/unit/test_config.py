import tomllib

from fidal import ROOT
from fidal.cells import cell
from fidal.spice.sim import sim_options


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def test_signoff_simulates_with_fidal_options():
    assert load("signoff/fidal.toml")["spice"]["options"] == sim_options()["options"]


def test_rebuilt_pairs_are_the_sample():
    sample = load("config/sample.toml")
    names = {cell(name).name for name in sample["cells"]}
    pairs = load("signoff/fidal.toml")["rebuilt"]
    committed = {pair["committed"] for pair in pairs}
    built = {pair["built"] for pair in pairs}

    assert committed == {"lib/%s/%s.lib" % (sample["corner"], name) for name in names}
    assert built == {"build/lib/%s/%s.lib" % (sample["corner"], name) for name in names}


def test_signoff_lists_every_described_cell():
    listed = set(load("signoff/fidal.toml")["library"]["cells"])
    assert listed == {cell(name).name for name in ("dfxtp_4", "dfrtp_1")}
