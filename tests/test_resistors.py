import pytest

from flint_divider import resistors, spice

POINTS = [(model, corner, temp) for model in ("rppd", "rsil") for corner in ("typ", "wcs") for temp in (-40, 27, 125)]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Resistance of a 0.5 um by 4 um resistor of each kind, from the kit's models."""
    import os
    from pathlib import Path

    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    results = {}
    for corner in ("typ", "wcs"):
        for temp in (-40, 27, 125):
            lines = ["resistor models", ".lib %s res_%s" % (models / "cornerRES.lib", corner), ".temp %d" % temp,
                     "vp a 0 1", "xp a 0 0 rppd w=0.5e-6 l=4e-6 b=0",
                     "vs b 0 1", "xs b 0 0 rsil w=0.5e-6 l=4e-6 b=0",
                     "vq c 0 1", "xq c 0 0 rppd w=0.5e-6 l=4e-6 b=2",
                     ".control", "op", 'echo "rppd_a = $&i(vp)"', 'echo "rsil_a = $&i(vs)"',
                     'echo "rppd_b = $&i(vq)"', ".endc", ".end", ""]
            folder = tmp_path_factory.mktemp("%s_%d" % (corner, temp + 100))
            figures = spice.run("\n".join(lines), folder)
            for model in ("rppd", "rsil"):
                results[(model, corner, temp)] = -1 / figures[model + "_a"]
            results[("rppd bent", corner, temp)] = -1 / figures["rppd_b"]
    return results


@pytest.mark.parametrize("point", POINTS, ids=lambda point: "%s-%s-%d" % point)
def test_resistance_matches_the_kit_model(simulated, point):
    model, corner, temp = point
    assert resistors.resistance(model, 0.5e-6, 4e-6, corner, temp) == pytest.approx(simulated[point], rel=1e-3)


@pytest.mark.parametrize("point", [point for point in POINTS if point[0] == "rppd"], ids=lambda point: "%s-%s-%d" % point)
def test_bent_resistance_matches_the_kit_model(simulated, point):
    _, corner, temp = point
    assert resistors.resistance("rppd", 0.5e-6, 4e-6, corner, temp, bends=2) == \
        pytest.approx(simulated[("rppd bent", corner, temp)], rel=1e-3)


@pytest.mark.parametrize("bends", [0, 2, 4])
def test_legs_give_the_asked_resistance(bends):
    length = resistors.body_length("rppd", 6666.7, 0.5e-6, bends)
    assert resistors.resistance("rppd", 0.5e-6, length, bends=bends) == pytest.approx(6666.7, abs=3.0)


def test_length_gives_the_asked_resistance():
    length = resistors.length_for("rppd", 600.0, 1e-6)
    assert resistors.resistance("rppd", 1e-6, length) == pytest.approx(600.0, abs=1.5)


def test_too_short_a_resistor_is_refused():
    with pytest.raises(ValueError, match="minimum"):
        resistors.length_for("rppd", 150.0, 0.5e-6)
