import pytest

import tasks
from fidal.ageing import procedure
from fidal.ageing.config import load
from fidal.netlists import Netlists
from fidal.spice.pool import Pool
from fidal.spice.sim import Fixture

CONFIG = load()


@pytest.fixture(scope="module")
def extracted(kit, netlist_root, tmp_path_factory):
    with Pool(kit, tasks.CORNER, 4, None, tmp_path_factory.mktemp("stress"),
              netlists=Netlists("extracted", netlist_root)) as shared:
        yield shared


@pytest.fixture(scope="module")
def both_starts(extracted, kit):
    # the averaged period follows one settling period, so a start at Q = 1 or at Q = 0 gives
    # the same stress
    jobs = [(procedure.stressed(kit, tasks.CORNER, "dfxtp_4", CONFIG.workload, stored), "dfxtp_4", CONFIG, (), stored)
            for stored in (0, 1)]
    return extracted.map(tasks.stress_means, jobs)


def test_stress_does_not_hang_on_the_starting_state(both_starts):
    low, high = both_starts
    largest = max(low.values())
    assert largest > 0
    for name in low:
        if max(low[name], high[name]) >= 1e-6 * largest:
            assert low[name] == pytest.approx(high[name], rel=1e-2, abs=0), name


@pytest.mark.xfail(strict=True, reason="X27 of dfxtp_4, at 1e-7 of the cell's largest stress, differs by 2.2% "
                                       "between the two starts (tests:stress:weak_devices)")
def test_stress_of_every_device_does_not_hang_on_the_starting_state(both_starts):
    low, high = both_starts
    for name in low:
        assert low[name] == pytest.approx(high[name], rel=1e-2, abs=0), name


def test_one_step_raises_every_threshold(extracted, kit):
    held = procedure.stressed(kit, tasks.CORNER, "dfxtp_4", CONFIG.workload)
    polarity = {name: kind for name, kind, _, _ in extracted.map(procedure._devices, [(held,)])[0]}
    means = extracted.map(tasks.stress_means, [(held, "dfxtp_4", CONFIG, (), 0)])[0]
    shifts = {name: procedure.shift_sign(polarity[name]) * 0.01 if value > 0 else 0.0 for name, value in means.items()}
    assert any(shifts.values())
    found = extracted.map(tasks.delvto_after_stress, [(held, "dfxtp_4", CONFIG, tuple(sorted(shifts.items())))])[0]
    for name, (now, kit_value, polarity) in found.items():
        if shifts[name]:
            assert (now > kit_value) == (polarity == "n"), name
            assert now - kit_value == pytest.approx(shifts[name], abs=1e-9)


def single(name, model, reversed_):
    terminals = "s g d b" if reversed_ else "d g s b"
    return Fixture(name, ".subckt %s d g s b\nX0 %s %s w=0.42 l=0.15\n.ends" % (name, terminals, model), (),
                   models=True, devices=True)


@pytest.mark.parametrize("model, polarity, gate, drain", [
    ("sky130_fd_pr__nfet_01v8", "n", 1.2, 1.8), ("sky130_fd_pr__pfet_01v8_hvt", "p", -1.2, -1.8)])
def test_a_device_listed_either_way_is_stressed_alike(pool, model, polarity, gate, drain):
    # the drain listed first, or the source; the same physical bias either way, so the
    # listed V_DS has either sign
    coefficients = CONFIG.coefficients(polarity)
    forward, backward = pool.map(tasks.fixture_stress, [
        (single("stress_%s_forward" % polarity, model, False), gate, drain, coefficients),
        (single("stress_%s_reversed" % polarity, model, True), gate, drain, coefficients)])
    # the two differ by 1.4e-4 on NMOS at this bias and agree to 1e-6 on PMOS; taking the listed
    # drain would leave the reversed device with no field at all
    assert forward > 0
    assert backward == pytest.approx(forward, rel=1e-3)
