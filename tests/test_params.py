from pathlib import Path

import pytest

from flint_divider import params
from flint_divider.params import ParamError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "params"

REFUSED = [
    ("missing_key/fd_ecl_latch.yaml", "swing"),
    ("unknown_key/fd_ecl_latch.yaml", "gain"),
    ("garbled_value/fd_ecl_latch.yaml", "tail_current"),
    ("wrong_unit/fd_ecl_latch.yaml", "tail_current"),
    ("no_unit/fd_ecl_latch.yaml", "tail_current"),
    ("nx_zero/fd_ecl_latch.yaml", "nx.clock"),
    ("nx_eleven/fd_ecl_latch.yaml", "nx.follower"),
    ("nx_fraction/fd_ecl_latch.yaml", "nx.hold"),
    ("nx_unknown_role/fd_ecl_latch.yaml", "nx.cascode"),
    ("resistor_rhigh/fd_ecl_latch.yaml", "resistor"),
    ("supply_low/fd_ecl_latch.yaml", "supply"),
    ("supply_high/fd_ecl_latch.yaml", "supply"),
    ("not_yaml/fd_ecl_latch.yaml", "file"),
    ("empty/fd_ecl_latch.yaml", "file"),
    ("name_mismatch/fd_ecl_latch_fast.yaml", "cell"),
    ("nokit/nokit_latch.yaml", "cell"),
]


@pytest.mark.parametrize("case, key", REFUSED, ids=[case.split("/")[0] for case, _ in REFUSED])
def test_refused(case, key):
    path = CASES / case
    assert path.is_file()

    with pytest.raises(ParamError) as caught:
        params.load(path)

    assert caught.value.key == key
    message = str(caught.value)
    assert str(path) in message
    assert key in message


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "fd_ecl_latch" / "fd_ecl_latch.yaml"
    with pytest.raises(ParamError) as caught:
        params.load(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("case, role, count", [("nx_ten", "data", 10), ("nx_one", "tail", 1)])
def test_nx_bounds_accepted(case, role, count):
    loaded = params.load(CASES / case / "fd_ecl_latch.yaml")
    assert loaded.nx[role] == count


def test_committed_sets_load():
    paths = sorted(ROOT.glob("cells/*/*.yaml"))
    names = [path.stem for path in paths]
    assert {"fd_ecl_latch", "fd_bias_mirror"} <= set(names)

    for path in paths:
        loaded = params.load(path)
        assert loaded.cell == path.stem == path.parent.name
        assert loaded.domain == params.SCHEMA[loaded.cell]["domain"]


def test_units_converted():
    loaded = params.load(CASES / "nx_ten" / "fd_ecl_latch.yaml")
    assert loaded.supply == pytest.approx(3.3)
    assert loaded.tail_current == pytest.approx(0.25e-3)
    assert loaded.follower_current == pytest.approx(0.25e-3)
    assert loaded.swing == pytest.approx(0.3)
    assert loaded.resistor == "rppd"
    assert set(loaded.nx) == set(params.ECL_LATCH_ROLES)
