import pytest

from fidal.ageing.config import EPSILON_0, PATH, AgeingConfigError, lines, load, parse

TEXT = PATH.read_text()


def edited(old, new):
    assert old in TEXT
    return TEXT.replace(old, new, 1)


def test_committed_file_reads():
    config = load()
    assert config.c_ox == pytest.approx(3.9 * EPSILON_0 / 4.1e-9)
    assert list(config.ages) == ["1y", "10y"]
    assert config.workload.cycles == 4
    assert config.workload.sides["dfrtp_1"] == {"RESET_B": 1}
    assert config.nmos.phi_it == 3.7 and config.pmos.phi_it == 4.5


def test_every_entry_is_printed():
    printed = "\n".join(lines(load()))
    for name in ("nmos.C1", "nmos.Phi_it", "nmos.lambda", "nmos.length", "nmos.K", "nmos.B", "pmos.K",
                 "oxide.thickness", "oxide.permittivity", "procedure.T1", "procedure.substeps", "ages.10y",
                 "workload.frequency", "workload.activity", "workload.sides.sdfxtp_2.SCE"):
        assert name in printed
    assert printed.count("\n") + 1 == len(load().entries)


@pytest.mark.parametrize("old, new, message", [
    ("[nmos.K]\nvalue = 1.3e16", "[nmos.Kx]\nvalue = 1.3e16", "missing K; unknown Kx"),
    ("[pmos.B]\nvalue = 5.0e-16", "[pmos.B]\nvalue = \"large\"", "not a number"),
    ("[pmos.B]\nvalue = 5.0e-16", "[pmos.B]\nvalue = true", "not a number"),
    ("value = 3.7\nunit = \"eV\"", "value = 3.7\nunit = \"V\"", "unit 'V', not 'eV'"),
    ("value = 4.5\nunit = \"eV\"", "value = -4.5\nunit = \"eV\"", "is not positive"),
    ("[workload.activity]\nvalue = 0.5", "[workload.activity]\nvalue = 0.3", "not one over a whole count"),
    ("[procedure.substeps]\nvalue = 64", "[procedure.substeps]\nvalue = 64.5", "not a whole count"),
    ("reason = \"the clear is released\"", "reason = \"\"", "gives no reason"),
    ("[workload.sides.edfxtp_1.DE]\nvalue = 1", "[workload.sides.edfxtp_1.DE]\nvalue = 2", "level 2"),
    ("[workload.sides.edfxtp_1.DE]", "[workload.sides.edfxtp_1.D]", "unknown D"),
    ("[workload.sides.edfxtp_1.DE]", "[workload.sides.nokit.DE]", "no cell nokit"),
    ("[workload.sides.dfrtp_1.RESET_B]", "[workload.sides.dfrtp_1.RESET_B_]", "unknown RESET_B_"),
    ("[ages.1y]", "[ages.1y]\nextra = 1", "exactly value, unit and reason"),
    ("[nmos.C1]", "[nmos.C1", "config/ageing.toml"),
    ("[ages.1y]\nvalue = 3.15576e7", "[ages.1y]\nvalue = -3.15576e7", "ages.1y: -31557600.0 is not positive"),
])
def test_garbled_entry_fails(old, new, message):
    with pytest.raises(AgeingConfigError, match=message.replace("(", r"\(").replace(")", r"\)")):
        parse(edited(old, new))


def test_a_cell_without_its_side_levels_fails():
    start = TEXT.index("[workload.sides.dfrtp_1.RESET_B]")
    end = TEXT.index("[workload.sides.edfxtp_1.DE]")
    with pytest.raises(AgeingConfigError, match="dfrtp_1: the levels of RESET_B are needed"):
        parse(TEXT[:start] + TEXT[end:])


def test_no_age_fails():
    start, end = TEXT.index("[ages.1y]"), TEXT.index("[workload.frequency]")
    with pytest.raises(AgeingConfigError, match="missing ages"):
        parse(TEXT[:start] + TEXT[end:])


def test_saturating_term_may_be_zero():
    assert parse(edited("[nmos.B]\nvalue = 5.0e-16", "[nmos.B]\nvalue = 0")).nmos.b == 0


def test_ages_are_taken_shortest_first():
    text = edited("[ages.1y]\nvalue = 3.15576e7", "[ages.1y]\nvalue = 3.15576e9")
    assert list(parse(text).ages) == ["10y", "1y"]
