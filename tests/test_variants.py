import ast
import subprocess
import sys
from pathlib import Path

import pytest

from flint_divider import build, params, xschem

ROOT = Path(__file__).resolve().parents[1]
VARIANTS = ROOT / "tests" / "cases" / "variants"
VIEWS = (".sch", ".sym", ".spice", ".py", ".lef", ".v")


def connections(netlist):
    ports, devices = xschem.parse_netlist(netlist)
    return ports, sorted((device.name, device.model, tuple(device.nets)) for device in devices)


def sizes(netlist):
    return {device.name: device.params for device in xschem.parse_netlist(netlist)[1]}


@pytest.mark.parametrize("committed, variant", [("fd_ecl_latch", "fd_ecl_latch_x2"), ("fd_ecl_div2", "fd_ecl_div2_x2")])
def test_variant_under_a_new_name(committed, variant, tmp_path, monkeypatch):
    from flint_divider import cli

    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", str(VARIANTS / (variant + ".yaml")), "--build", str(tmp_path / "build")]) == 0
    folder = tmp_path / "build" / "cells" / variant

    for suffix in VIEWS:
        view = folder / (variant + suffix)
        assert view.is_file() and view.stat().st_size > 0, view
        if suffix in (".spice", ".py", ".lef", ".v"):
            assert variant in view.read_text(), view
    assert (tmp_path / "build" / "gds" / (variant + ".gds")).is_file()

    built = folder / (variant + ".spice")
    original = ROOT / "cells" / committed / (committed + ".spice")
    assert connections(built) == connections(original)
    assert sizes(built) != sizes(original)
    assert xschem.parse_netlist(built)[0] == xschem.parse_netlist(original)[0]
    assert "module %s " % variant in (folder / (variant + ".v")).read_text()


def test_variant_is_held_to_the_headroom_check(tmp_path):
    text = (VARIANTS / "fd_ecl_latch_x2.yaml").read_text().replace("follower: 10", "follower: 4")
    source = tmp_path / "fd_ecl_latch_x2.yaml"
    source.write_text(text)
    with pytest.raises(params.ParamError) as caught:
        build.build_cell(source, tmp_path / "build")
    assert "VCE" in str(caught.value)
    assert not (tmp_path / "build").exists()


def test_topology_does_not_import_the_headroom_module():
    script = ("import sys; from flint_divider import params, topology; "
              "[topology.build(params.load(path)) for path in sorted(__import__('pathlib').Path('cells').glob('*/*.yaml'))]; "
              "print('flint_divider.headroom' in sys.modules)")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def imported_modules(path):
    """Every module that a source file imports, at its top or inside a function, as absolute names."""
    modules = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = "flint_divider" if node.level else ""
            module = ".".join(part for part in (base, node.module or "") if part)
            modules.add(module)
            modules.update("%s.%s" % (module, alias.name) for alias in node.names)
    return modules


def test_operating_does_not_import_the_topology_package():
    # topology's bias mirror uses operating, so the arrow may only run that way
    found = imported_modules(ROOT / "flint_divider" / "operating.py")
    assert not [name for name in found if name.startswith("flint_divider.topology")]
    script = "import sys; import flint_divider.operating; print('flint_divider.topology' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


def test_import_check_sees_an_import_inside_a_function(tmp_path):
    source = tmp_path / "circle.py"
    source.write_text("def spread():\n    from .topology import merged\n    return merged\n")
    assert "flint_divider.topology" in imported_modules(source)
