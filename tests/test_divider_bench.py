import re
from pathlib import Path

import pytest

from flint_divider import characterise, measure, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/divider"
bench = characterise.bench("divider")

NETS = "sp sn q qn vb vcc 0"
ARRAY = bench.Divider(NETS, "A", [], 4, [(("x3.mq", "x3.mqn"), ("x3.q", "x3.qn")), (("x4.mq", "x4.mqn"), ("q", "qn"))],
                      False)


# start states

@pytest.mark.parametrize("case, master", [("flat", "xdut.x3_mq"), ("nested", "xdut.x3.mq")])
def test_inner_nets_are_found_flat_or_nested(case, master):
    circuits = spice.subcircuits((CASES / (case + ".spice")).read_text())
    assert bench.probe(circuits, "fd_test_array", NETS, "x3.mq") == master
    assert bench.probe(circuits, "fd_test_array", NETS, "x4.mqn") == master.replace("3", "4") + "n"
    assert bench.probe(circuits, "fd_test_array", NETS, "x3.q") == "xdut.x3_q"
    assert bench.probe(circuits, "fd_test_array", NETS, "qn") == "qn"


@pytest.mark.parametrize("case", ["flat", "nested"])
def test_a_net_that_is_not_there_fails(case):
    circuits = spice.subcircuits((CASES / (case + ".spice")).read_text())
    with pytest.raises(measure.MeasureError, match="has no net x5.mq"):
        bench.probe(circuits, "fd_test_array", NETS, "x5.mq")
    with pytest.raises(measure.MeasureError, match="no subcircuit fd_test_other"):
        bench.probe(circuits, "fd_test_other", NETS, "q")
    with pytest.raises(measure.MeasureError, match="7 ports, the testbench connects 6"):
        bench.probe(circuits, "fd_test_array", "sp sn q qn vb vcc", "q")


def settings(line):
    return {net: level for net, level in re.findall(r"v\(([^)]*)\)=\{([^}]*)\}", line)}


# the second divider is clocked by the first's slave: its holding latch takes the state, its transparent one follows
@pytest.mark.parametrize("master, slave, second", [(0, 0, (0, 0)), (0, 1, (0, 1)), (1, 0, (1, 1)), (1, 1, (0, 1))])
def test_each_start_state_sets_every_latch(master, slave, second):
    start = bench.Start(master, slave)
    found = settings(bench.start_line(CASES / "nested.spice", "fd_test_array", ARRAY, start))
    levels = [bench.LOW, bench.HIGH]
    assert found == {"xdut.x3.mq": levels[master], "xdut.x3.mqn": levels[1 - master],
                     "xdut.x3_q": levels[slave], "xdut.x3_qn": levels[1 - slave],
                     "xdut.x4.mq": levels[second[0]], "xdut.x4.mqn": levels[1 - second[0]],
                     "q": levels[second[1]], "qn": levels[1 - second[1]]}


@pytest.mark.parametrize("master, slave", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_no_latch_starts_against_its_own_input(master, slave):
    """While the clock is low the slave follows the master, while it is high the master follows the slave's
    complement."""
    start = bench.Start(master, slave)
    clock_high = start.clock_high
    for first, second in bench.latch_states(ARRAY, start):
        assert first == 1 - second if clock_high else second == first
        clock_high = second == 1
    assert bench.latch_states(bench.DIVIDERS["fd_ecl_div2"], start) == [(master, slave)]


@pytest.mark.parametrize("master, slave", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_the_input_starts_at_the_level_of_the_start_state(master, slave):
    start = bench.Start(master, slave)
    positive, negative = bench.square_input(1e9, "low", "high", 20e-12, start)
    first = "high" if master != slave else "low"
    assert positive.startswith("vinp inp 0 pulse({%s}" % first)
    assert negative.startswith("vinn inn 0 pulse({%s}" % ("low" if first == "high" else "high"))


def test_the_committed_divider_has_its_start_nets():
    line = bench.start_line(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"],
                            bench.Start(1, 0))
    assert settings(line) == {"xdut.mqn": bench.LOW, "xdut.mq": bench.HIGH, "q": bench.LOW, "qn": bench.HIGH}
    assert bench.LABELS == ["m0s0", "m0s1", "m1s0", "m1s1"]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        bench.start_line(tmp_path / "absent.spice", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"], bench.Start(0, 0))


# the count rows

def run_counts(monkeypatch, capsys, outcome):
    """The bench's count runs with count replaced by outcome(run label, start label)."""
    made = []

    def fake(header, netlist, cell, divider, run, start, folder):
        made.append((run.label, start.label))
        return outcome(run.label, start.label)

    monkeypatch.setattr(bench, "count", fake)
    failures = bench.counts("h", "n", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"], "f")
    printed = capsys.readouterr()
    figures = spice.parse(printed.out)
    return figures, printed.err, failures, made


def division(ratio=2.0, swing=0.25):
    return bench.Division(ratio, ratio, swing)


def test_every_start_state_divides(monkeypatch, capsys):
    swings = {"1g": {"m0s0": 0.25, "m0s1": 0.26, "m1s0": 0.24, "m1s1": 0.25},
              "10g": {"m0s0": 0.14, "m0s1": 0.15, "m1s0": 0.13, "m1s1": 0.16}}
    figures, _, failures, made = run_counts(monkeypatch, capsys, lambda run, label: division(
        swing=swings[run][label]))
    assert figures["ratio_1g"] == 2 and figures["ratio_10g"] == 2
    assert figures["swing_reference_v"] == pytest.approx(0.26)
    assert figures["swing_10g_v"] == pytest.approx(0.13)
    assert figures["swing_10g_pct"] == pytest.approx(50.0)
    assert failures == [] and len(made) == 8


@pytest.mark.parametrize("swing, passes", [(0.1249, False), (0.125, True), (0.1251, True)])
def test_a_rate_prints_its_ratio_only_with_half_the_swing(monkeypatch, capsys, swing, passes):
    figures, errors, _, _ = run_counts(monkeypatch, capsys, lambda run, label: division(
        swing=swing if (run, label) == ("10g", "m1s0") else 0.25))
    assert ("ratio_10g" in figures) is passes
    assert figures["ratio_1g"] == 2 and figures["swing_10g_m1s0"] == pytest.approx(swing)
    assert ("m1s0 swings %.4f V, under 0.5 of 0.2500 V" % swing in errors) is not passes


@pytest.mark.parametrize("late", ["m0s1", "m1s1"])
def test_start_states_that_disagree_print_no_ratio(monkeypatch, capsys, late):
    figures, errors, _, made = run_counts(monkeypatch, capsys, lambda run, label: division(
        3.0 if (run, label) == ("10g", late) else 2.0))
    assert "ratio_10g" not in figures and figures["ratio_10g_%s" % late] == 3
    assert "%s divides by 3" % late in errors

    # the run stops at the first start state that fails
    assert made[-1] == ("10g", late)


def test_a_start_state_without_output_prints_no_ratio(monkeypatch, capsys):
    def outcome(run, label):
        if run == "10g" and label == "m0s0":
            raise measure.NoOutput(2, "2 output crossings")
        return division()

    figures, errors, failures, _ = run_counts(monkeypatch, capsys, outcome)
    assert figures["ratio_1g"] == 2 and "ratio_10g" not in figures
    assert figures["output_crossings_10g_m0s0"] == 2 and failures == []


@pytest.mark.parametrize("run", ["1g", "10g"])
def test_a_start_state_whose_count_and_period_disagree_prints_no_ratio(monkeypatch, capsys, run):
    def outcome(label, start):
        if (label, start) == (run, "m0s0"):
            raise measure.RatioMismatch("the edge count gives 2.7857 and the period 2.8221, more than 1 % apart",
                                        2.7857, 2.8221)
        return division()

    figures, errors, failures, _ = run_counts(monkeypatch, capsys, outcome)
    assert "ratio_%s" % run not in figures and failures == []
    assert figures["ratio_%s_m0s0" % run] == 2.7857 and figures["ratio_period_%s_m0s0" % run] == 2.8221
    assert "m0s0 gives no ratio: the edge count gives 2.7857" in errors
    if run == "10g":
        assert figures["ratio_1g"] == 2


def test_a_ratio_mismatch_of_the_measure_carries_both_ratios():
    # inputs cross every 50 ps; the output's crossings give 20 inputs over 4, and 800 ps between its rising ones
    inputs = [measure.Crossing(0.05e-9 * index, index % 2 == 0) for index in range(200)]
    times = (0.1e-9, 0.2e-9, 0.3e-9, 1.0e-9, 1.1e-9)
    outputs = [measure.Crossing(time, index % 2 == 1) for index, time in enumerate(times)]
    with pytest.raises(measure.RatioMismatch) as caught:
        measure.divide_ratio(inputs, outputs, 0.0, 1.3e-9)
    assert caught.value.count == pytest.approx(5.0) and caught.value.period == pytest.approx(8.0)


@pytest.mark.parametrize("error", [spice.SimulationError("ngspice exited with 1"),
                                   measure.MeasureError("wave.txt line 9: cannot read 1.0e-9 nan")])
def test_a_start_state_run_that_cannot_be_made_fails(monkeypatch, capsys, error):
    def outcome(run, label):
        if run == "1g" and label == "m1s1":
            raise error
        return division()

    figures, errors, failures, _ = run_counts(monkeypatch, capsys, outcome)

    # without every start state at 1 GHz there is no reference, so neither rate passes
    assert "ratio_1g" not in figures and "ratio_10g" not in figures
    assert "m1s1 was not run" in errors and "no swing at 1 GHz" in errors
    assert failures == ["ratio at 1g from start state m1s1: %s" % error]


def first_deck(monkeypatch, run):
    """The text of the first deck that run() hands to ngspice, which is never started."""
    decks = []

    def stop(text, folder, name, stop=None):
        decks.append(text)
        raise spice.SimulationError("stopped before ngspice")

    monkeypatch.setattr(bench.spice, "run", stop)
    with pytest.raises(spice.SimulationError):
        run()
    return decks[0].splitlines()


@pytest.mark.parametrize("master, slave, phase", [(0, 0, 270), (0, 1, 90), (1, 0, 90), (1, 1, 270)])
def test_the_sine_clock_starts_at_its_peak(monkeypatch, tmp_path, master, slave, phase):
    lines = first_deck(monkeypatch, lambda: bench.ripple(
        "h", ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"],
        bench.Start(master, slave), tmp_path, "ripple", "sine", 0.5e-12))
    sources = [line for line in lines if line.startswith("vinp") or line.startswith("vinn")]
    assert sources[0].endswith(" 0 0 %d)" % phase) and sources[1].endswith(" 0 0 %d)" % ((phase + 180) % 360))


# the ripple runs load QB and QBN as fd_ecl_chain4 does

@pytest.mark.parametrize("shape", ["sine", "square"])
def test_the_ripple_runs_clock_a_further_divider_on_its_own_supply(monkeypatch, tmp_path, shape):
    lines = first_deck(monkeypatch, lambda: bench.ripple(
        "h", ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"],
        bench.Start(0, 0), tmp_path, "ripple", shape, 0.5e-12))
    assert "xnext outp outn nextq nextqn nextqb nextqbn vbnext vccnext 0 fd_ecl_div2" in lines
    assert "xnextbias vbnext 0 0 0 0 0 0 vccnext 0 fd_bias_mirror" in lines
    assert "vccnext vccnext 0 {vdd}" in lines

    # only the divider under test hangs from vcc, whose current is the figure
    on_vcc = [line for line in lines if " vcc " in " %s " % line]
    assert on_vcc == ["vcc vcc 0 {vdd}", "xdut inp inn q qn outp outn vb vcc 0 fd_ecl_div2"]
    assert "let supply = -i(vcc)" in lines


@pytest.mark.parametrize("master, slave, further", [(0, 0, (0, 0)), (0, 1, (0, 1)), (1, 0, (1, 1)), (1, 1, (0, 1))])
def test_the_further_divider_starts_clocked_by_the_slave(master, slave, further):
    line = bench.start_line(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"],
                            bench.Start(master, slave), bench.NEXT)
    levels = [bench.LOW, bench.HIGH]
    found = settings(line)
    assert found["xnext.mq"] == levels[further[0]] and found["xnext.mqn"] == levels[1 - further[0]]
    assert found["nextq"] == levels[further[1]] and found["nextqn"] == levels[1 - further[1]]
    assert found["xdut.mq"] == levels[master]
    assert len(found) == 8


def test_the_count_runs_leave_the_outputs_open(monkeypatch, tmp_path):
    lines = first_deck(monkeypatch, lambda: bench.count(
        "h", ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice", "fd_ecl_div2", bench.DIVIDERS["fd_ecl_div2"],
        bench.COUNTS[0], bench.Start(0, 0), tmp_path))
    assert not [line for line in lines if "next" in line]
