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
    ("nx_thirteen/fd_ecl_latch.yaml", "nx.follower"),
    ("nx_twenty_one/fd_ecl_latch.yaml", "nx.follower"),
    ("nx_fraction/fd_ecl_latch.yaml", "nx.hold"),
    ("nx_unknown_role/fd_ecl_latch.yaml", "nx.cascode"),
    ("resistor_rhigh/fd_ecl_latch.yaml", "resistor"),
    ("supply_low/fd_ecl_latch.yaml", "supply"),
    ("supply_high/fd_ecl_latch.yaml", "supply"),
    ("not_yaml/fd_ecl_latch.yaml", "file"),
    ("empty/fd_ecl_latch.yaml", "file"),
    ("name_mismatch/fd_ecl_latch_fast.yaml", "cell"),
    ("nokit/nokit_latch.yaml", "topology"),
    ("no_topology/fd_ecl_latch.yaml", "topology"),
    ("bad_cell_name/FD-Latch.yaml", "cell"),
    ("duplicate_key/fd_ecl_latch.yaml", "swing"),
    ("duplicate_nx/fd_ecl_latch.yaml", "nx.data"),
    ("tab_indent/fd_ecl_latch.yaml", "file"),
    ("filter_drop_missing/fd_ecl_latch.yaml", "filter_drop"),
    ("filter_drop_no_unit/fd_ecl_latch.yaml", "filter_drop"),
    ("filter_drop_wrong_unit/fd_ecl_latch.yaml", "filter_drop"),
    ("filter_drop_negative/fd_ecl_latch.yaml", "filter_drop"),
    ("filter_drop_garbled/fd_ecl_latch.yaml", "filter_drop"),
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


@pytest.mark.parametrize("case, role, count", [("nx_ten", "data", 10), ("nx_one", "tail", 1),
                                               ("nx_twelve", "follower", 12), ("nx_twenty", "follower", 20)])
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
        assert loaded.domain == params.SCHEMA[loaded.topology]["domain"]


def test_units_converted():
    loaded = params.load(CASES / "nx_ten" / "fd_ecl_latch.yaml")
    assert loaded.supply == pytest.approx(3.3)
    assert loaded.tail_current == pytest.approx(0.25e-3)
    assert loaded.follower_current == pytest.approx(0.25e-3)
    assert loaded.swing == pytest.approx(0.3)
    assert loaded.resistor == "rppd"
    assert set(loaded.nx) == set(params.ECL_LATCH_ROLES)


def test_key_written_twice_names_both_lines():
    message = str(pytest.raises(ParamError, params.load, CASES / "duplicate_key" / "fd_ecl_latch.yaml").value)
    assert "written twice, at lines 6 and 15" in message


def test_yaml_error_keeps_its_position():
    message = str(pytest.raises(ParamError, params.load, CASES / "tab_indent" / "fd_ecl_latch.yaml").value)
    assert "line 10, column 1" in message
    assert "\\t" in message


def test_variant_states_its_own_name():
    loaded = params.load(ROOT / "tests" / "cases" / "variants" / "fd_ecl_div2_x2.yaml")
    assert (loaded.cell, loaded.topology) == ("fd_ecl_div2_x2", "ecl_div2")
    assert loaded.tail_current == pytest.approx(0.4e-3)


@pytest.mark.parametrize("case, message", [("nx_eleven", "does not split into equal devices"),
                                           ("nx_thirteen", "does not split into equal devices"),
                                           ("nx_twenty_one", "Nx 21 is outside 1 to 20")])
def test_nx_past_one_device_must_split_evenly(case, message):
    with pytest.raises(ParamError, match=message):
        params.load(CASES / case / "fd_ecl_latch.yaml")


def test_filter_drop_is_read_in_volts():
    assert params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml").filter_drop == pytest.approx(0.05)
    assert params.load(ROOT / "cells/fd_ef_shift/fd_ef_shift.yaml").filter_drop == pytest.approx(0.05)


@pytest.mark.parametrize("case, message", [("filter_drop_missing", "missing"),
                                           ("filter_drop_no_unit", "a unit is required"),
                                           ("filter_drop_wrong_unit", "wrong unit 'A', expected V"),
                                           ("filter_drop_negative", "must be positive"),
                                           ("filter_drop_garbled", "cannot read 'fifty mV'")])
def test_filter_drop_refusals_say_why(case, message):
    with pytest.raises(ParamError, match=message):
        params.load(CASES / case / "fd_ecl_latch.yaml")


# arrays: every filtered slice drops the same

def slices_from(monkeypatch, case):
    """Slices from a case folder where it holds them, from cells/ otherwise."""
    committed = params.slice_source

    def source(cell):
        path = CASES / case / cell / (cell + ".yaml")
        return path if path.is_file() else committed(cell)

    monkeypatch.setattr(params, "slice_source", source)


@pytest.mark.parametrize("case, message", [
    ("array_drop_shift", "slice 2 (fd_ef_shift) 60 mV, slice 3 (fd_ecl_div2) 50 mV, slice 4 (fd_ecl_div2) 50 mV"),
    ("array_drop_div2", "slice 2 (fd_ef_shift) 50 mV, slice 3 (fd_ecl_div2) 60 mV, slice 4 (fd_ecl_div2) 60 mV"),
    ("array_drop_missing", "slice 2: fd_ef_shift states no filter_drop"),
    ("array_drop_garbled", "fd_ecl_div2.yaml: filter_drop: a unit is required")])
def test_array_of_unequal_drops_is_refused(monkeypatch, case, message):
    slices_from(monkeypatch, case)
    path = ROOT / "cells/fd_ecl_chain4/fd_ecl_chain4.yaml"
    with pytest.raises(ParamError) as caught:
        params.load(path)
    assert message in str(caught.value)
    assert caught.value.key == "filter_drop"
    assert caught.value.path == str(path)


def test_array_of_equal_drops_loads():
    assert params.common_drop(["fd_bias_mirror", "fd_ef_shift", "fd_ecl_div2", "fd_ecl_div2"],
                              ROOT / "cells/fd_ecl_chain4/fd_ecl_chain4.yaml") == pytest.approx(0.05)
