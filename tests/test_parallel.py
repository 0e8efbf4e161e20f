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


def test_long_resistor_is_drawn_as_an_odd_chain_that_keeps_its_ends():
    from flint_divider import resistors, template
    from flint_divider.operating import resistance
    from flint_divider.headroom import Condition

    whole = topology.Device("RF1", "rppd", {"P": "Q", "M": "KF1"}, "shift", w=0.5e-6,
                            l=resistors.body_length("rppd", 6666.7, 0.5e-6), ohms=6666.7)
    parts = topology.drawn([whole], template.TALL_ROW_RESISTOR)
    assert [part.name for part in parts] == ["RF1", "RF1_2", "RF1_3"]
    assert [part.nets for part in parts] == [{"P": "Q", "M": "RF1_N1"}, {"P": "RF1_N2", "M": "RF1_N1"},
                                             {"P": "RF1_N2", "M": "KF1"}]
    assert all(part.l <= template.TALL_ROW_RESISTOR * 1e-6 for part in parts)
    # folded back into one device for the level plan, the chain is the sum of its parts; at tt and 27 C it
    # has the value of the whole, and elsewhere its six heads, whose temperature coefficient is not the
    # body's, move it off the whole by under 1 %
    folded = topology.merged(parts)["RF1"]
    typical = Condition("tt", "typ", "typ", 27.0, 3.3)
    assert resistance(folded, typical) == pytest.approx(resistance(whole, typical), rel=2e-3)
    for condition in (typical, Condition("ss", "wcs", "wcs", 125.0, 3.135)):
        assert resistance(folded, condition) == pytest.approx(sum(resistance(part, condition) for part in parts))
        assert resistance(folded, condition) == pytest.approx(resistance(whole, condition), rel=0.01)


@pytest.mark.parametrize("length, count", [(7.5, 1), (7.505, 3), (15.0, 3), (22.6, 5)])
def test_split_counts_are_odd(length, count):
    whole = topology.Device("R", "rppd", {"P": "A", "M": "B"}, "shift", w=0.5e-6, l=length * 1e-6, ohms=1000.0)
    assert len(topology.drawn([whole], 7.5)) == count
