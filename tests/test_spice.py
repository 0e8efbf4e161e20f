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


def transient(control):
    return "\n".join(["rc step", "v1 a 0 pulse(0 1 0.1n 20p 20p 1n 2n)", "r1 a b 1k", "c1 b 0 0.1p",
                      ".control", "set num_threads=1"] + control + list(spice.TRAN_END) + [".endc", ".end", ""])


def test_transient_that_reaches_its_stop_passes(tmp_path):
    figures = spice.run(transient(["tran 1p 2n"]), tmp_path, stop=2e-9)
    assert figures["tran_end_s"] == pytest.approx(2e-9, rel=1e-6)


def test_transient_shorter_than_its_stop_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="short of"):
        spice.run(transient(["tran 1p 1n"]), tmp_path, stop=2e-9)


def test_interrupted_transient_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(transient(["stop when time > 1n", "tran 1p 2n"]), tmp_path, stop=2e-9)


def test_transient_without_its_end_fails(tmp_path):
    deck = "rc step\nv1 a 0 1\nr1 a b 1k\nc1 b 0 0.1p\n.control\ntran 1p 2n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="tran_end_s"):
        spice.run(deck, tmp_path, stop=2e-9)


def test_stop_within_one_percent_passes():
    spice.check_stop({"tran_end_s": 1.995e-9}, 2e-9)
    with pytest.raises(spice.SimulationError):
        spice.check_stop({"tran_end_s": 1.97e-9}, 2e-9)


def test_failed_control_measure_fails(tmp_path):
    deck = transient(["tran 1p 2n", "meas tran vtop when v(b)=5", "echo \"vtop_s = $&vtop\""])
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(deck, tmp_path, stop=2e-9)


def test_failed_dot_measure_fails(tmp_path):
    deck = transient(["tran 1p 2n"]).replace(".control", ".meas tran vtop when v(b)=5\n.control")
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(deck, tmp_path, stop=2e-9)


def test_transient_uses_klu_unless_told_not_to():
    assert "option klu" in spice.transient_to_file(1e-12, 1e-9, [("out", "v(out)")])
    assert "option klu" not in spice.transient_to_file(1e-12, 1e-9, [("out", "v(out)")], klu=False)
