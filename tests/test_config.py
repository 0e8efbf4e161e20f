import tomllib
from pathlib import Path

from flint_divider import levels, params, topology

ROOT = Path(__file__).resolve().parents[1]


def test_levels_match_the_level_module():
    configuration = tomllib.loads((ROOT / "signoff" / "ecl.toml").read_text())
    checked = 0
    for cell in configuration["cell"]:
        if "levels" not in cell:
            continue
        stated = cell["levels"]
        design = topology.build(params.load(ROOT / "cells" / cell["name"] / (cell["name"] + ".yaml")))
        signals = [port for port in design.ports if port.level and port.name in stated]
        assert sorted(stated) == sorted(port.name for port in signals), cell["name"]
        for port in signals:
            table = levels.DRIVE if port.direction == "input" else levels.THRESHOLD
            assert tuple(stated[port.name]) == table[port.level], (cell["name"], port.name)
            checked += 1
    assert checked >= 8


def test_ports_follow_the_topology():
    configuration = tomllib.loads((ROOT / "signoff" / "ecl.toml").read_text())
    for cell in configuration["cell"]:
        design = topology.build(params.load(ROOT / "cells" / cell["name"] / (cell["name"] + ".yaml")))
        assert cell["ports"].split() == design.port_names()
