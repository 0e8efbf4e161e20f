import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("speed_study", ROOT / "tools" / "speed_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def row(pairs=6, followers=10, vce=1.55, tt=12.0, ss=8.0, power=6.0, refused=None, swing=0.25, ss_swing=0.22):
    return study.Row(0.25, 0.25, swing, pairs, followers, static_v=1.5, refused=refused, vce_v=vce,
                     vce_at="ss 27 C 3.465 V, xmqd1", tt_ghz=tt, ss_ghz=ss, itotal_ma=power / 3.3, power_mw=power,
                     ss_swing_v=ss_swing)


def test_limit_itself_is_kept():
    chosen = row(pairs=4, vce=1.6, ss=9.0)
    assert study.choose([row(), chosen]) is chosen


def test_just_past_the_limit_is_excluded():
    kept = row()
    assert study.choose([row(pairs=4, vce=1.6001, ss=9.0), kept]) is kept


@pytest.mark.parametrize("reverse", [False, True])
def test_higher_rate_per_milliwatt(reverse):
    faster, slower = row(pairs=4, ss=8.25), row(pairs=6, ss=8.0)
    rows = [slower, faster][::-1] if reverse else [slower, faster]
    assert study.choose(rows) is faster


@pytest.mark.parametrize("reverse", [False, True])
def test_lower_power_at_the_same_rate(reverse):
    lean, heavy = row(followers=6, power=5.5), row(followers=10, power=6.0)
    rows = [lean, heavy][::-1] if reverse else [lean, heavy]
    assert study.choose(rows) is lean


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_the_higher_rate(reverse):
    fast, slow = row(pairs=4, ss=8.0, power=6.0), row(pairs=6, ss=6.0, power=4.5)
    assert fast.speed == slow.speed
    rows = [fast, slow][::-1] if reverse else [fast, slow]
    assert study.choose(rows) is fast


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_of_equal_figures_goes_to_the_smaller_sizes(reverse):
    small, large = row(pairs=4), row(pairs=6)
    rows = [small, large][::-1] if reverse else [small, large]
    assert study.choose(rows) is small


def test_refused_point_is_never_chosen():
    kept = row(ss=6.0)
    refused = row(pairs=2, ss=10.0, vce=1.5, refused="QD1: VCE 1.5791 V and 36.3 mV of overshoot exceed 1.6 V")
    assert study.choose([refused, kept]) is kept
    with pytest.raises(study.StudyError, match="no built point"):
        study.choose([refused])


@pytest.mark.parametrize("name", study.FIGURES)
def test_missing_figure_fails(name):
    broken = row(pairs=4)
    setattr(broken, name, None)
    with pytest.raises(study.StudyError, match="no %s" % name):
        study.choose([row(), broken])


def test_nothing_within_the_limit_fails():
    with pytest.raises(study.StudyError, match="at or under 1.6 V"):
        study.choose([row(vce=1.61), row(pairs=4, vce=1.62)])


def test_point_without_division_is_never_chosen():
    kept = row(ss=6.0)
    stalled = row(pairs=4, ss=None, tt=19.75)
    stalled.no_division = ["ss"]
    assert study.choose([stalled, kept]) is kept
    assert study.choose([kept, stalled]) is kept
    with pytest.raises(study.StudyError, match="no built point"):
        study.choose([stalled])
    assert "none" in "\n".join(study.table_rows([stalled]))


def test_grid_is_fixed():
    assert len(study.GRID) == 32
    assert len({sizes for sizes in study.GRID}) == len(study.GRID)
    assert {sizes[3] for sizes in study.GRID if sizes[0] == 0.5} == {4, 6}


@pytest.mark.parametrize("reverse", [False, True])
def test_a_divider_that_loses_its_swing_at_ss_is_not_chosen(reverse):
    """The swing floor is 80 % of the set's swing: 0.2 V at 0.25 V, 0.16 V at 0.2 V."""
    kept = row(ss=7.0, ss_swing=0.2)
    sagging = row(pairs=2, swing=0.2, ss=10.0, ss_swing=0.1599)
    rows = [kept, sagging][::-1] if reverse else [kept, sagging]
    assert study.choose(rows) is kept
    # at the floor itself the point stays a candidate
    level = row(pairs=2, swing=0.2, ss=10.0, ss_swing=0.16)
    assert study.choose([kept, level][::-1] if reverse else [kept, level]) is level
    with pytest.raises(study.StudyError, match="80 %"):
        study.choose([sagging])


def test_a_corner_without_division_is_collected_as_such():
    stalled = row(pairs=4, ss=None)
    study.collect(stalled, "ss", None)
    assert stalled.no_division == ["ss"] and stalled.ss_ghz is None
