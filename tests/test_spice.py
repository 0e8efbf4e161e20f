import pytest

from flint_divider import spice


def test_figures_are_read():
    figures = spice.parse("note\nitail_a = 2.5e-04\nvb_v = 0.99\n")
    assert figures == {"itail_a": 2.5e-4, "vb_v": 0.99}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "measure failed: tdelay",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "Error on line 4",
    "simulation aborted",
])
def test_failures_are_refused(line):
    with pytest.raises(spice.SimulationError):
        spice.parse("itail_a = 1e-4\n%s\n" % line)


def test_missing_figure_is_refused():
    with pytest.raises(spice.SimulationError, match="vb_v"):
        spice.require({"itail_a": 1e-4}, ["itail_a", "vb_v"])


def test_garbled_figure_is_not_taken():
    figures = spice.parse("itail_a = 1e-4x\n")
    with pytest.raises(spice.SimulationError):
        spice.require(figures, ["itail_a"])


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nr1 a 0 1k\nxq a b c nomodel\n.control\nop\n.endc\n.end\n", tmp_path)


def test_run_echoes_figures(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb_v = $&v(b)\"\n.endc\n.end\n"
    figures = spice.run(deck, tmp_path)
    assert figures["vb_v"] == pytest.approx(1.5, rel=1e-6)
