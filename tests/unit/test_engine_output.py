import pytest

from fidal.spice.engine import NgSpice, SpiceError


@pytest.fixture
def engine():
    # the output checks only, without loading libngspice
    bare = object.__new__(NgSpice)
    bare.exited = None
    return bare


def test_harmless_lines_pass(engine):
    engine._check("tran", ["stdout No. of Data Rows : 137", "stderr Note: Compatibility modes",
                           "stderr Using KLU as Direct Linear Solver",
                           "stderr Doing analysis at TEMP = 25.000000"], 0)


@pytest.mark.parametrize("line", [
    "stderr Error: no such vector v(q)",
    "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "stderr run simulation(s) aborted",
    "stderr Error: unknown parameter (delvtx)",
    "stderr .meas tran tcq failed!",
])
def test_error_lines_raise(engine, line):
    with pytest.raises(SpiceError):
        engine._check("tran", ["stdout fine", line], 0)


def test_nonzero_status_raises(engine):
    with pytest.raises(SpiceError):
        engine._check("tran", [], 1)


def test_exit_raises(engine):
    engine.exited = 1
    with pytest.raises(SpiceError):
        engine._check("tran", [], 0)


def test_parameter_reads_a_value(engine):
    engine.command = lambda text: ["stdout @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = -1.03175e-02"]
    assert engine.parameter("@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]") == pytest.approx(-0.0103175)


@pytest.mark.parametrize("out", [["stdout delvto is unknown"], [], ["stdout x = not-a-number"]])
def test_parameter_garbled_raises(engine, out):
    engine.command = lambda text: out
    with pytest.raises(SpiceError):
        engine.parameter("@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto]")
