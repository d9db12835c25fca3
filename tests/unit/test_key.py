import copy
import shutil
from types import SimpleNamespace

import pytest

from fidal.kit import Corner
from fidal.spice import sim as simulation
from fidal.spice.sim import FIGURE_CODE, Run, Simulator, sim_options
from test_kit import fake_kit

CORNER = "tt_025C_1v80"


class StubKit:
    def __init__(self, digest="models-a"):
        self.digest = digest

    def models_digest(self, section):
        return self.digest


def circuit(deck="* fidal deck\n.end\n"):
    return SimpleNamespace(deck=deck, corner=Corner.parse(CORNER))


def run(**changes):
    fields = dict(cell="sky130_fd_sc_hd__dfxtp_4", arc="CLK-Q", point="test",
                  sources={"CLK": [(0.0, 0.0), (1e-9, 1.8)], "D": [(0.0, 1.8)]},
                  loads={"Q": 5e-15}, tstop=10e-9, tmax=20e-12,
                  probes=[("value", "v(q)", 5e-9)], shifts={})
    fields.update(changes)
    return Run(**fields)


@pytest.fixture(autouse=True)
def spinit(tmp_path, monkeypatch):
    folder = tmp_path / "scripts"
    folder.mkdir()
    (folder / "spinit").write_text("alias exit quit\n")
    monkeypatch.setenv("SPICE_SCRIPTS", str(folder))
    monkeypatch.setattr(Simulator, "version", lambda self: "45")
    return folder / "spinit"


def key(kit=None, options=None, the_circuit=None, the_run=None):
    sim = Simulator(kit or StubKit(), CORNER, options or sim_options(), "dfxtp_4")
    return sim.key(the_circuit or circuit(), the_run or run())


def test_same_inputs_same_key():
    assert key() == key()


@pytest.mark.parametrize("change", [
    {"sources": {"CLK": [(0.0, 0.0), (1.1e-9, 1.8)], "D": [(0.0, 1.8)]}},
    {"loads": {"Q": 6e-15}},
    {"shifts": {"X0": 0.01}},
    {"tstop": 11e-9},
    {"tmax": 21e-12},
    {"probes": [("value", "v(q)", 6e-9)]},
    {"gmin": 1e-16},
])
def test_run_inputs(change):
    assert key(the_run=run(**change)) != key()


def test_deck():
    assert key(the_circuit=circuit("* fidal deck\n.option reltol=1e-4\n.end\n")) != key()


def test_configured_gmin():
    options = copy.deepcopy(sim_options())
    options["options"] = options["options"].replace("gmin=1e-15", "gmin=1e-16")
    assert key(options=options) != key()


def test_init_lines():
    options = copy.deepcopy(sim_options())
    options["init"].append("set ngbehavior=ps")
    assert key(options=options) != key()


def test_ngspice_version(monkeypatch):
    before = key()
    monkeypatch.setattr(Simulator, "version", lambda self: "44.2")
    assert key() != before


def test_spinit(spinit):
    before = key()
    spinit.write_text("alias exit quit\nset ngbehavior=ps\n")
    assert key() != before


def test_nested_model_file(tmp_path):
    first = key(kit=fake_kit(tmp_path / "a"))
    second = key(kit=fake_kit(tmp_path / "b", "* level two, edited\n"))
    assert first != second


def test_figure_code(tmp_path, monkeypatch):
    copies = []
    for path in FIGURE_CODE:
        copies.append(tmp_path / path.name)
        shutil.copy(path, copies[-1])
    monkeypatch.setattr(simulation, "FIGURE_CODE", copies)
    before = key()
    copies[-1].write_text(copies[-1].read_text() + "\n# one more line\n")
    assert key() != before


def test_figure_code_names_the_measuring_modules():
    assert {path.name for path in FIGURE_CODE} == {"sim.py", "engine.py", "waveform.py", "stress.py"}
