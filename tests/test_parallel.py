import math
from pathlib import Path

import pytest

from flint_divider import headroom, params, topology
from flint_divider.layout import floorplan

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "params"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.mark.parametrize("total, expected", [(6, (1, 6)), (10, (1, 10)), (12, (2, 6)), (20, (2, 10))])
def test_split_into_equal_devices(total, expected):
    assert topology.split_nx(total) == expected


def design(case):
    case_params = params.load(CASES / case / "fd_ecl_latch.yaml")
    return case_params, topology.build(case_params)


def test_devices_past_ten_stripes_are_drawn_in_parallel():
    _, built = design("nx_twenty")
    names = {device.name: device for device in built.devices}
    for side in "12":
        for stage in ("QF", "QG"):
            first, copy = names[stage + side], names["%s%s_2" % (stage, side)]
            assert first.nx == copy.nx == 10
            assert first.nets == copy.nets and copy.part_of == first.name
    assert "QD1_2" not in names
    folded = topology.merged(built.devices)
    assert folded["QF1"].nx == 20 and "QF1_2" not in folded


def test_the_plan_takes_the_total_nx():
    """The level-A follower of Nx 20 against one of Nx 8 at the same current: VBE differs by VT ln(20/8)."""
    results = {}
    for case in ("nx_ten", "nx_twenty"):
        case_params, built = design(case)
        report = headroom.study(case_params, built)
        condition = next(iter(report.figures))
        results[case] = (condition, report.figures[condition]["level_a"], report)
    condition, ten, _ = results["nx_ten"]
    twenty = results["nx_twenty"][1]
    thermal = BOLTZMANN * (condition.temp + 273.15) / CHARGE
    # the follower base current moves the collector node by well under a millivolt
    assert twenty - ten == pytest.approx(thermal * math.log(20 / 8), abs=1.5e-3)
    report = results["nx_twenty"][2]
    assert report.devices["QF1"].vce_max == report.devices["QF1_2"].vce_max


def test_copies_stand_beside_their_device_on_the_outer_side():
    _, built = design("nx_twenty")
    rows = floorplan.plan(built).groups[0].rows
    assert rows[3] == ("RC2", "QF2_2", "QF2", "RL2", "QH1", "QH2", "RL1", "QF1", "QF1_2", "RC1")
    assert rows[2][:2] == ("QG2_2", "QG2") and rows[2][-2:] == ("QG1", "QG1_2")


def test_long_resistor_is_drawn_as_one_bent_device_that_keeps_its_ends():
    from flint_divider import resistors, template
    from flint_divider.headroom import Condition
    from flint_divider.layout import geometry
    from flint_divider.operating import resistance

    whole = topology.Device("RF1", "rppd", {"P": "Q", "M": "KF1"}, "shift", w=0.5e-6,
                            l=resistors.body_length("rppd", 6666.7, 0.5e-6), ohms=6666.7)
    assert whole.l > template.TALL_ROW_RESISTOR * 1e-6
    [bent] = topology.drawn([whole], template.TALL_ROW_RESISTOR)
    assert (bent.name, bent.nets, bent.b, bent.part_of) == ("RF1", whole.nets, 2, "")
    assert geometry.res_height(0.5, bent.l * 1e6, bent.b) <= template.TALL_ROW_RESISTOR
    # the bent body has the heads of the whole and a body of the same
    # temperature coefficient, so it keeps the value at every corner
    for condition in (Condition("tt", "typ", "typ", 27.0, 3.3), Condition("ss", "wcs", "wcs", 125.0, 3.135)):
        assert resistance(bent, condition) == pytest.approx(resistance(whole, condition), rel=2e-3)
    assert topology.merged([bent])["RF1"] == bent


def ohms_of_legs(leg, bends):
    from flint_divider import resistors
    return resistors.resistance("rppd", 0.5e-6, leg * 1e-6, bends=bends)


# a leg of 6.56 um and its two bends stand 7.5 um high, the row's longest body
@pytest.mark.parametrize("ohms, bends, leg", [
    (ohms_of_legs(7.5, 0), 0, 7.5),
    (ohms_of_legs(7.505, 0), 2, None),
    (ohms_of_legs(6.56, 2), 2, 6.56),
    (ohms_of_legs(6.565, 2), 4, None),
])
def test_fewest_even_bends_that_fit(ohms, bends, leg):
    from flint_divider import resistors
    from flint_divider.layout import geometry

    whole = topology.Device("R", "rppd", {"P": "A", "M": "B"}, "shift", w=0.5e-6,
                            l=resistors.body_length("rppd", ohms, 0.5e-6), ohms=ohms)
    [drawn] = topology.drawn([whole], 7.5)
    assert drawn.b == bends
    if leg is not None:
        assert drawn.l == pytest.approx(leg * 1e-6, abs=1e-12)
    assert geometry.res_height(0.5, drawn.l * 1e6, drawn.b) <= 7.5


def test_resistor_too_long_for_any_bend_is_refused():
    whole = topology.Device("R", "rppd", {"P": "A", "M": "B"}, "shift", w=0.5e-6, l=7.6e-6, ohms=ohms_of_legs(7.6, 0))
    with pytest.raises(ValueError, match="R: no bent rppd fits 1 um"):
        topology.drawn([whole], 1.0)


def test_resistor_without_bends_stays_straight():
    whole = topology.Device("R", "rsil", {"P": "A", "M": "B"}, "shift", w=0.5e-6, l=9e-6, ohms=140.0)
    assert topology.drawn([whole], 7.5) == [whole]
