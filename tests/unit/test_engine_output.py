import pytest

from fidal.spice.engine import NgSpice, SpiceError, check_startup, spinit_path

# printed by libngspice 45 on a good load and transient of the dfxtp_4 deck
GOOD_RUN = [
    "stdout Note: Compatibility modes selected: hs a",
    "stdout Circuit: * fidal sky130_fd_sc_hd__dfxtp_4 at tt_025c_1v80",
    "stdout option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "stdout Using KLU as Direct Linear Solver",
    " Reference value :  0.00000e+00\r",
    "stdout No. of Data Rows : 462",
]


class FakeLibrary:
    """Stands in for libngspice: prints given lines and returns a given status."""

    def __init__(self, engine, lines, status=0):
        self.engine, self.printed, self.status = engine, lines, status

    def ngSpice_Circ(self, array):
        self.engine.lines.extend(self.printed)
        return self.status

    def ngSpice_Command(self, text):
        self.engine.lines.extend(self.printed)
        return self.status


@pytest.fixture
def engine():
    # the output checks only, without loading libngspice
    bare = object.__new__(NgSpice)
    bare.exited = None
    bare.lines = []
    bare.circuit = None
    return bare


def test_harmless_lines_pass(engine):
    engine._check("tran", GOOD_RUN, 0)


def test_dynamic_gmin_stepping_passes(engine):
    # an operating point under .ic on the extracted netlists converges this way
    engine._check("tran", GOOD_RUN + ["stderr Note: Starting dynamic gmin stepping",
                                      "stderr Note: Dynamic gmin stepping completed"], 0)


@pytest.mark.parametrize("line", [
    "stdout Warning: Pd = 0 is less than W.",
    "stderr Warning: Pd = 0 is less than W.",
    "stderr Note: Starting true gmin stepping",
    "stdout Initial Transient Solution",
])
def test_unknown_line_raises(engine, line):
    with pytest.raises(SpiceError, match="Pd = 0|gmin|Initial"):
        engine._check("tran", GOOD_RUN + [line], 0)


@pytest.mark.parametrize("line", [
    "stderr Error: no such vector v(q)",
    "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "stderr run simulation(s) aborted",
    "stderr Error: unknown parameter (delvtx)",
])
def test_error_lines_raise(engine, line):
    with pytest.raises(SpiceError):
        engine._check("tran", ["stdout No. of Data Rows : 3", line], 0)


def test_nonzero_status_raises(engine):
    with pytest.raises(SpiceError, match="returned 1"):
        engine._check("tran", [], 1)


def test_exit_raises(engine):
    engine.exited = 1
    with pytest.raises(SpiceError):
        engine._check("tran", [], 0)


def test_load_status_raises(engine):
    engine.lib = FakeLibrary(engine, GOOD_RUN[:2], status=1)
    with pytest.raises(SpiceError, match="circuit returned 1"):
        engine.load("* deck\n.end\n", "abc")
    assert engine.circuit is None


def test_load_error_line_raises(engine):
    engine.lib = FakeLibrary(engine, GOOD_RUN[:2] + ["stderr Error on line 4 or its substitute:",
                                                     "stderr m1 a", "stderr could not find a valid modelname"])
    with pytest.raises(SpiceError, match="Error on line 4"):
        engine.load("* deck\nm1 a\n.end\n", "abc")


def test_second_circuit_raises(engine):
    engine.lib = FakeLibrary(engine, GOOD_RUN[:2])
    engine.load("* deck\n.end\n", "abc")
    with pytest.raises(SpiceError, match="one circuit"):
        engine.load("* another deck\n.end\n", "abd")


def test_parameter_reads_a_value(engine):
    engine.lib = FakeLibrary(engine, ["stdout @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = -1.03175e-02"])
    assert engine.parameter("@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]") == pytest.approx(-0.0103175)


@pytest.mark.parametrize("out", [["stdout delvto is unknown"], [], ["stdout x = not-a-number"]])
def test_parameter_garbled_raises(engine, out):
    engine.lib = FakeLibrary(engine, out)
    with pytest.raises(SpiceError):
        engine.parameter("@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]")


def test_startup_empty_folder_file_passes(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run/.spiceinit").write_text("")
    check_startup(tmp_path / "run", [str(tmp_path)])


def test_startup_folder_file_with_lines_raises(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    with pytest.raises(SpiceError, match="not empty"):
        check_startup(tmp_path, [])


def test_startup_home_file_raises(tmp_path):
    (tmp_path / "home").mkdir()
    (tmp_path / "home/.spiceinit").write_text("")
    with pytest.raises(SpiceError, match="home/.spiceinit"):
        check_startup(tmp_path, [str(tmp_path / "home")])


@pytest.mark.parametrize("folder", ["lib", "lib/x86_64-linux-gnu"])
def test_spinit_beside_the_library(tmp_path, monkeypatch, folder):
    monkeypatch.delenv("SPICE_SCRIPTS", raising=False)
    monkeypatch.delenv("SPICE_LIB_DIR", raising=False)
    (tmp_path / folder).mkdir(parents=True)
    (tmp_path / folder / "libngspice.so.0").write_text("")
    (tmp_path / "share/ngspice/scripts").mkdir(parents=True)
    (tmp_path / "share/ngspice/scripts/spinit").write_text("* spinit\n")
    assert spinit_path(tmp_path / folder / "libngspice.so.0") == tmp_path / "share/ngspice/scripts/spinit"


def test_spinit_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_SCRIPTS", raising=False)
    monkeypatch.setenv("SPICE_LIB_DIR", str(tmp_path))
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts/spinit").write_text("* spinit\n")
    assert spinit_path(tmp_path / "none.so") == tmp_path / "scripts/spinit"


def test_no_spinit(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_SCRIPTS", str(tmp_path))
    with pytest.raises(SpiceError, match="no spinit"):
        spinit_path()


@pytest.mark.parametrize("extra, refused", [(0, False), (1, True)])
def test_command_longer_than_libngspice_takes_whole_is_refused(engine, extra, refused):
    from fidal.spice.engine import COMMAND_LIMIT

    engine.lib = FakeLibrary(engine, [])
    text = "alter @vclk[pwl] = [ " + "0" * (COMMAND_LIMIT - 23 + extra) + " ]"
    assert len(text) == COMMAND_LIMIT + extra
    if refused:
        with pytest.raises(SpiceError, match="longer than the %d" % COMMAND_LIMIT):
            engine.command(text)
    else:
        engine.command(text)
