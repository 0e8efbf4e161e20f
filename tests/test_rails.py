import pytest

from flint_divider import template

CHAIN = [(45.6, 0.3), (60.0, 0.5), (430.0, 1.5), (430.0, 1.5)]


def test_derating_is_below_one_when_hot():
    assert template.density_derating(125.0) < 1.0
    assert template.density_derating(105.0) == pytest.approx(1.0)


@pytest.mark.parametrize("rail, strap", [("VEE", template.VEE_STRAP_WIDTH), ("VCC", template.VCC_STRAP_WIDTH)])
def test_rail_resistance_against_hand_figure(rail, strap):
    # Metal1 to Metal5 at 2 um and the TopMetal1 strap in parallel, at 27 C
    hand = 1 / (2 / 0.110 + 4 * 2 / 0.088 + strap / 0.018)
    assert template.rail_ohm_per_um(rail, 27.0) == pytest.approx(hand, rel=1e-9)
    assert template.rail_ohm_per_um(rail, 125.0) > template.rail_ohm_per_um(rail, 27.0)


def test_the_narrower_strap_has_the_higher_resistance():
    assert template.VEE_STRAP_WIDTH < template.VCC_STRAP_WIDTH
    assert template.rail_ohm_per_um("VEE") > template.rail_ohm_per_um("VCC")
    assert template.rail_capacity_ma("VEE") < template.rail_capacity_ma("VCC")


def test_unknown_rail_is_refused():
    with pytest.raises(KeyError):
        template.rail_ohm_per_um("VDD")


def test_drop_against_hand_figure():
    # one slice drawing evenly along its width: the far end sees half the current over the whole length
    ohms = template.rail_ohm_per_um("VEE")
    load = template.rail_load([(1000.0, 2.0)], "VEE")
    assert load["drop_v"] == pytest.approx(ohms * 1000.0 * 1.0e-3, rel=1e-9)

    # two slices: the first carries both currents, the second only its own half
    load = template.rail_load([(100.0, 1.0), (100.0, 3.0)], "VEE")
    hand = ohms * 100.0 * (4.0 - 0.5) * 1e-3 + ohms * 100.0 * 1.5 * 1e-3
    assert load["drop_v"] == pytest.approx(hand, rel=1e-9)


def test_order_of_slices_matters_for_the_drop():
    light_first = template.rail_load([(100.0, 0.1), (100.0, 2.0)], "VEE")["drop_v"]
    heavy_first = template.rail_load([(100.0, 2.0), (100.0, 0.1)], "VEE")["drop_v"]
    assert light_first > heavy_first


def test_chain4_is_within_both_bounds():
    assert template.rail_problems(CHAIN) == []


def test_current_just_past_the_limit():
    capacity = template.rail_capacity_ma("VEE")
    # a short array keeps the drop small, so only the current bound is crossed,
    # and only on the VEE rail, whose strap is the narrower
    assert not any("current" in problem for problem in template.rail_problems([(1.0, capacity * 0.99)]))
    problems = template.rail_problems([(1.0, capacity * 1.01)])
    assert [problem.split()[0] for problem in problems if "current" in problem] == ["VEE"]


def test_drop_just_past_the_limit():
    ohms = template.rail_ohm_per_um("VEE")
    length = 1000.0
    current = template.RAIL_DROP_LIMIT / (ohms * length * 1e-3 / 2)
    assert template.rail_problems([(length, current * 0.99)]) == []
    problems = template.rail_problems([(length, current * 1.01)])
    assert [problem.split()[0] for problem in problems if "drop" in problem] == ["VEE"]


def test_chain4_just_past_the_narrowest_vee_strap(monkeypatch):
    # the narrowest VEE strap that keeps fd_ecl_chain4 within both bounds,
    # found by bisection, and one 0.1 um narrower that breaks the drop bound
    low, high = 0.0, template.VEE_STRAP_WIDTH
    for _ in range(40):
        middle = (low + high) / 2
        monkeypatch.setitem(template.RAILS, "VEE", (template.VEE_RAIL, middle))
        low, high = (middle, high) if template.rail_problems(CHAIN) else (low, middle)
    assert high < template.VEE_STRAP_WIDTH
    monkeypatch.setitem(template.RAILS, "VEE", (template.VEE_RAIL, high + 0.1))
    assert template.rail_problems(CHAIN) == []
    monkeypatch.setitem(template.RAILS, "VEE", (template.VEE_RAIL, high - 0.1))
    assert any(problem.startswith("VEE") for problem in template.rail_problems(CHAIN))


@pytest.mark.parametrize("slices", [[], [(0.0, 1.0)], [(10.0, -1.0)]])
def test_garbled_arrays_are_refused(slices):
    with pytest.raises(ValueError):
        template.rail_load(slices, "VEE")
