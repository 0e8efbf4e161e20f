import pytest

from flint_divider.build import build_cell
from flint_divider.layout import Drawing, Instance, script
from flint_divider.topology import bias_mirror


def resistor(name, w, l):
    return Instance(name, "rppd", {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, 0.0, 0.0)


def test_every_device_below_its_pcell_minimum_is_named(tmp_path):
    drawing = Drawing("fd_probe")
    drawing.instances = [resistor("RA", 0.49, 2.0), resistor("RB", 0.5, 0.49), resistor("RC", 0.5, 0.5)]
    layout_script = script.write(drawing, tmp_path / "fd_probe.py", "tests")
    gds = tmp_path / "fd_probe.gds"
    with pytest.raises(RuntimeError) as caught:
        script.run(layout_script, gds)

    message = str(caught.value)
    assert "fd_probe" in message
    assert "rppd RA: Width < 0.5" in message
    assert "rppd RB: Length < 0.5" in message
    assert "RC" not in message
    assert not gds.exists()


def test_devices_at_their_pcell_minimum_are_drawn(tmp_path):
    drawing = Drawing("fd_probe")
    drawing.instances = [resistor("RC", 0.5, 0.5)]
    gds = script.run(script.write(drawing, tmp_path / "fd_probe.py", "tests"), tmp_path / "fd_probe.gds")
    assert gds.exists()


def test_narrow_resistor_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_mirror, "WIDTH", 0.49e-6)
    with pytest.raises(RuntimeError) as caught:
        build_cell("cells/fd_bias_mirror/fd_bias_mirror.yaml", tmp_path / "build")

    message = str(caught.value)
    assert "fd_bias_mirror" in message and "rppd RREF: Width < 0.5" in message
    assert not (tmp_path / "build" / "gds" / "fd_bias_mirror.gds").exists()
