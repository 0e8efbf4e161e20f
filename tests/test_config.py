import tomllib
from pathlib import Path

from flint_divider import levels, params, topology

ROOT = Path(__file__).resolve().parents[1]


def latch_entry():
    configuration = tomllib.loads((ROOT / "signoff" / "ecl.toml").read_text())
    return next(cell for cell in configuration["cell"] if cell["name"] == "fd_ecl_latch")


def test_latch_levels_match_the_level_module():
    stated = latch_entry()["levels"]
    design = topology.build(params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    signals = [port for port in design.ports if port.level]
    assert sorted(stated) == sorted(port.name for port in signals)
    for port in signals:
        table = levels.DRIVE if port.direction == "input" else levels.THRESHOLD
        assert tuple(stated[port.name]) == table[port.level], port.name


def test_ports_follow_the_topology():
    configuration = tomllib.loads((ROOT / "signoff" / "ecl.toml").read_text())
    for cell in configuration["cell"]:
        design = topology.build(params.load(ROOT / "cells" / cell["name"] / (cell["name"] + ".yaml")))
        assert cell["ports"].split() == design.port_names()
