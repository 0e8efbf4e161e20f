import shutil
from pathlib import Path

import pytest

from flint_divider.build import build_cell
from flint_divider.params import ParamError

CASES = Path(__file__).resolve().parent / "cases"


def refused(case, tmp_path, monkeypatch):
    """The refusal of a latch parameter set copied into a clean tree, which must stay as it was."""
    source = tmp_path / "cells" / "fd_ecl_latch" / "fd_ecl_latch.yaml"
    source.parent.mkdir(parents=True)
    shutil.copy(CASES / case / "fd_ecl_latch.yaml", source)
    before = sorted(tmp_path.rglob("*"))

    # relative writes land in tmp_path too
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ParamError) as caught:
        build_cell(source, tmp_path / "build")

    assert str(source) in str(caught.value)
    assert sorted(tmp_path.rglob("*")) == before
    return caught.value


@pytest.mark.parametrize("case", ["wrong_unit", "nx_eleven", "resistor_rhigh", "supply_low", "empty"])
def test_refused_set_writes_nothing(case, tmp_path, monkeypatch):
    refused("params/" + case, tmp_path, monkeypatch)


def test_headroom_refusal_writes_nothing(tmp_path, monkeypatch):
    assert refused("headroom/rsil_loads", tmp_path, monkeypatch).key == "resistor"


def test_short_resistor_is_refused_with_its_key_and_every_headroom_problem(tmp_path, monkeypatch):
    error = refused("headroom/short_load", tmp_path, monkeypatch)
    assert error.key == "swing"
    message = str(error)
    first = message.splitlines()[0]
    assert "RL1" in first and "62 ohm" in first and "below the kit's minimum" in first
    assert "tail_current: emitter resistor RT" in message
    assert "QD1: VCE" in message
    assert "tail current of" in message


def test_short_resistor_is_refused_not_failed(tmp_path, capsys):
    from flint_divider import cli

    source = CASES / "headroom" / "short_load" / "fd_ecl_latch.yaml"
    assert cli.main(["build", str(source), "--build", str(tmp_path / "build")]) == 1
    printed = capsys.readouterr().err
    assert printed.startswith("refused: ")
    assert "failed:" not in printed
