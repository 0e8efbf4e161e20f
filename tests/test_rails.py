import pytest

from flint_divider import template

CHAIN = [(45.6, 0.3), (60.0, 0.5), (430.0, 1.5), (430.0, 1.5)]


def test_derating_is_below_one_when_hot():
    assert template.density_derating(125.0) < 1.0
    assert template.density_derating(105.0) == pytest.approx(1.0)


def test_rail_resistance_against_hand_figure():
    # Metal1 to Metal5 at 2 um and the TopMetal1 strap in parallel, at 27 C
    hand = 1 / (2 / 0.110 + 4 * 2 / 0.088 + template.STRAP_WIDTH / 0.018)
    assert template.rail_ohm_per_um(27.0) == pytest.approx(hand, rel=1e-9)
    assert template.rail_ohm_per_um(125.0) > template.rail_ohm_per_um(27.0)


def test_drop_against_hand_figure():
    # one slice drawing evenly along its width: the far end sees half the current over the whole length
    ohms = template.rail_ohm_per_um()
    load = template.rail_load([(1000.0, 2.0)])
    assert load["drop_v"] == pytest.approx(ohms * 1000.0 * 1.0e-3, rel=1e-9)

    # two slices: the first carries both currents, the second only its own half
    load = template.rail_load([(100.0, 1.0), (100.0, 3.0)])
    hand = ohms * 100.0 * (4.0 - 0.5) * 1e-3 + ohms * 100.0 * 1.5 * 1e-3
    assert load["drop_v"] == pytest.approx(hand, rel=1e-9)


def test_order_of_slices_matters_for_the_drop():
    light_first = template.rail_load([(100.0, 0.1), (100.0, 2.0)])["drop_v"]
    heavy_first = template.rail_load([(100.0, 2.0), (100.0, 0.1)])["drop_v"]
    assert light_first > heavy_first


def test_chain4_is_within_both_bounds():
    assert template.rail_problems(CHAIN) == []


def test_current_just_past_the_limit():
    capacity = template.rail_capacity_ma()
    # a short array keeps the drop small, so only the current bound is crossed
    assert not any("current" in problem for problem in template.rail_problems([(1.0, capacity * 0.99)]))
    problems = template.rail_problems([(1.0, capacity * 1.01)])
    assert any("current" in problem for problem in problems)


def test_drop_just_past_the_limit():
    ohms = template.rail_ohm_per_um()
    length = 1000.0
    current = template.RAIL_DROP_LIMIT / (ohms * length * 1e-3 / 2)
    assert template.rail_problems([(length, current * 0.99)]) == []
    problems = template.rail_problems([(length, current * 1.01)])
    assert any("drop" in problem for problem in problems)


@pytest.mark.parametrize("slices", [[], [(0.0, 1.0)], [(10.0, -1.0)]])
def test_garbled_arrays_are_refused(slices):
    with pytest.raises(ValueError):
        template.rail_load(slices)
