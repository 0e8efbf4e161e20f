import math
from pathlib import Path

import pytest

from flint_divider import characterise, cli, datasheet, headroom, measure, params, resistors, spice, topology
from flint_divider.headroom import Condition, DeviceReport, Report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
TT = characterise.Corner("tt", "typ", "typ", "typ", "tt", 3.3, 27.0)


# the table

def test_table_round_trip(tmp_path):
    rows = characterise.read_table(CASES / "good.csv")
    assert rows[0]["swing_v"] == pytest.approx(0.2815)
    assert rows[1]["toggle_max_ghz"] is None
    path = tmp_path / "table.csv"
    path.write_text(characterise.table_text("fd_ecl_latch", rows, "build/extracted/fd_ecl_latch.spice"))
    assert path.read_text() == (CASES / "good.csv").read_text()


@pytest.mark.parametrize("case, words", [
    ("garbled_value", "0.25S2"), ("short_row", "18 fields"), ("no_generator", "generator"),
    ("wrong_columns", "columns"), ("no_ss", "tt and ss"), ("empty", "generator"), ("missing", "cannot read")])
def test_garbled_table_fails(case, words):
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.read_table(CASES / (case + ".csv"))


def test_corners_come_from_the_limits_file():
    found = characterise.corners()
    assert [(corner.name, corner.hbt, corner.vdd, corner.temp) for corner in found] == \
        [("tt", "typ", 3.3, 27.0), ("ss", "wcs", 3.135, 125.0)]
    assert dict(found[1].params)["vbe"] == pytest.approx(0.70)


@pytest.mark.parametrize("text, words", [("[[corner]]\nname = \"tt\"\n", "cannot be read"),
                                         ("corner = [", "cannot read"),
                                         ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n", "tt and ss")])
def test_garbled_corners_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.corners(path)


# figures from a waveform, against a hand calculation

def square(time, edges, low, high, rise):
    """A signal that starts low and ramps by rise seconds at each edge time."""
    values = []
    for at in time:
        level = low
        for index, edge in enumerate(edges):
            start, target = (low, high) if index % 2 == 0 else (high, low)
            if at >= edge + rise:
                level = target
            elif at > edge:
                level = start + (target - start) * (at - edge) / rise
        values.append(level)
    return values


def test_static_figures_by_hand():
    step = 1e-12
    time = [index * step for index in range(6001)]
    inputs = [0.5e-9 + index * 1e-9 for index in range(6)]
    outputs = [edge + 60e-12 for edge in inputs]
    waves = {"drive": square(time, inputs, -0.15, 0.15, 20e-12),
             "output": square(time, [edge - 10e-12 for edge in outputs], -0.13, 0.13, 20e-12),
             "supply": [1.5e-3] * len(time),
             "nt": [0.2] * len(time)}
    job = characterise.Job("fd_test", TT, Path("h"), Path("n"), Path("f"))
    figures = characterise.static_figures(job, time, waves, [("nt", 800.0)])
    assert figures["swing_v"] == pytest.approx(0.26, abs=1e-6)
    # the input crosses zero half way up its ramp, 10 ps after its edge
    assert figures["delay_ps"] == pytest.approx(50, abs=0.5)
    assert figures["itotal_ma"] == pytest.approx(1.5)
    assert figures["power_mw"] == pytest.approx(1.5 * 3.3)
    assert figures["tail_ua"] == pytest.approx(250)


def test_output_that_never_moves_fails():
    time = [index * 1e-12 for index in range(3001)]
    waves = {"drive": square(time, [0.5e-9, 1.5e-9, 2.5e-9], -0.15, 0.15, 20e-12),
             "output": [0.13] * len(time), "supply": [1e-3] * len(time)}
    job = characterise.Job("fd_test", TT, Path("h"), Path("n"), Path("f"))
    with pytest.raises(measure.MeasureError, match="output and"):
        characterise.static_figures(job, time, waves)


def test_delay_takes_the_latest_input_edge():
    edge = measure.Crossing
    inputs = [edge(1.0, True), edge(2.0, False)]
    outputs = [edge(2.5, True)]
    assert characterise.delays(characterise.causes(inputs, outputs)) == [0.5]
    assert characterise.delays(characterise.causes(list(reversed(inputs)), outputs)) == [0.5]
    with pytest.raises(measure.MeasureError):
        characterise.causes([edge(3.0, True)], outputs)


def test_resistor_is_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A\nX0 a b VEE rppd l=1.3u w=0.5u b=0\nX1 nt VEE VEE rppd l=1.3u w=0.5u b=0\n.ends\n")
    assert characterise.resistor_ohms(netlist, "nt", TT) == pytest.approx(800.16, abs=0.01)
    with pytest.raises(characterise.CharacteriseError, match="no resistor"):
        characterise.resistor_ohms(netlist, "et", TT)
    netlist.write_text("X1 nt VEE VEE rppd l=x1.3 w=0.5u b=0\n")
    with pytest.raises(characterise.CharacteriseError, match="size"):
        characterise.resistor_ohms(netlist, "nt", TT)


@pytest.mark.parametrize("line, ohms", [
    ("X0 q kf1 VEE rppd l=3.8u w=0.5u b=2 ps=0.18u", resistors.resistance("rppd", 0.5e-6, 3.8e-6, bends=2)),
    ("X0 q kf1 VEE rppd l=3.8u w=0.5u b=2 ps=0.3u", resistors.resistance("rppd", 0.5e-6, 3.8e-6, bends=2, space=0.3e-6)),
    ("X0 q kf1 VEE rppd l=3.8u w=0.5u b=2", resistors.resistance("rppd", 0.5e-6, 3.8e-6, bends=2)),
])
def test_bent_resistor_is_read_with_its_bends(tmp_path, line, ohms):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell Q\n%s\n.ends\n" % line)
    assert characterise.resistor_ohms(netlist, "q", TT) == pytest.approx(ohms, rel=1e-9)
    assert ohms > resistors.resistance("rppd", 0.5e-6, 3 * 3.8e-6)


def test_garbled_bends_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("X0 q kf1 VEE rppd l=3.8u w=0.5u b=two\n")
    with pytest.raises(characterise.CharacteriseError, match="size"):
        characterise.resistor_ohms(netlist, "q", TT)


# the toggle-rate rule

@pytest.fixture
def divider_job(tmp_path):
    design = topology.build(params.load(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.yaml"))
    return characterise.Job("fd_ecl_div2", TT, Path("h"), Path("n"), tmp_path, design=design)


def fake_runs(monkeypatch, outcome):
    """count_run replaced by outcome(frequency in GHz, start label), which returns (ratio, swing) or raises."""
    made = []

    def fake(job, frequency, start, folder, settle=None, output_cycles=None):
        made.append((frequency / 1e9, start.label))
        return outcome(frequency / 1e9, start.label)

    monkeypatch.setattr(characterise, "count_run", fake)
    return made


def divides_up_to(limits, swing=0.25):
    def outcome(ghz, label):
        if ghz > limits.get(label, 12.0):
            raise measure.NoOutput(2, "two crossings")
        return 2.0, swing
    return outcome


@pytest.mark.parametrize("ratio, expected", [(2.0, True), (3.0, False), (measure.NoOutput(2, "two crossings"), False),
                                             (measure.RatioMismatch("the edge count gives 2.0 and the period 2.3, "
                                                                    "more than 1 % apart"), False)])
def test_a_rate_counts_only_with_the_exact_ratio(divider_job, monkeypatch, ratio, expected):
    def outcome(ghz, label):
        if ghz == 5.0 and label == "m1s0":
            if isinstance(ratio, Exception):
                raise ratio
            return ratio, 0.25
        return 2.0, 0.25

    fake_runs(monkeypatch, outcome)
    assert characterise.Toggle(divider_job).counts(5e9) is expected


@pytest.mark.parametrize("swing, expected", [(0.1249, False), (0.125, True), (0.1251, True)])
def test_a_rate_counts_only_with_half_the_swing_of_1_ghz(divider_job, monkeypatch, swing, expected):
    # the reference is the largest swing at 1 GHz, here that of m0s1
    def outcome(ghz, label):
        if ghz == 1.0:
            return 2.0, 0.25 if label == "m0s1" else 0.24
        return 2.0, swing if label == "m1s1" else 0.2

    fake_runs(monkeypatch, outcome)
    assert characterise.Toggle(divider_job).counts(9e9) is expected


@pytest.mark.parametrize("first, second", [(8.0, 6.0), (6.0, 8.0)])
def test_start_states_that_disagree_give_the_lower_rate(divider_job, monkeypatch, first, second):
    fake_runs(monkeypatch, divides_up_to({"m0s1": first, "m1s0": second}))
    figures = characterise.toggle_rate(divider_job)
    assert figures["toggle_max_ghz"] == 6.0


@pytest.mark.parametrize("order", [1, -1])
def test_swing_at_the_toggle_rate_is_the_smallest_over_the_start_states(divider_job, monkeypatch, order):
    swings = dict(zip(["m0s0", "m0s1", "m1s0", "m1s1"][::order], [0.20, 0.16, 0.18, 0.19]))

    def outcome(ghz, label):
        if ghz > 6.0:
            raise measure.NoOutput(1, "one crossing")
        return 2.0, 0.25 if ghz == 1.0 else swings[label]

    fake_runs(monkeypatch, outcome)
    figures = characterise.toggle_rate(divider_job)
    assert figures["toggle_max_ghz"] == 6.0
    assert figures["toggle_swing_v"] == pytest.approx(0.16)
    assert figures["toggle_swing_pct"] == pytest.approx(64.0)


def test_a_failing_rate_stops_at_the_first_failing_start_state(divider_job, monkeypatch):
    made = fake_runs(monkeypatch, divides_up_to({"m1s0": 6.0}))
    toggle = characterise.Toggle(divider_job)
    assert toggle.counts(1e9)
    assert not toggle.counts(7e9)

    # the start state that failed is tried first at the next rate
    assert not toggle.counts(8e9)
    assert made[4:] == [(7.0, "m0s0"), (7.0, "m0s1"), (7.0, "m1s0"), (8.0, "m1s0")]


def test_a_start_state_that_fails_at_1_ghz_is_no_division(divider_job, monkeypatch):
    fake_runs(monkeypatch, divides_up_to({"m1s1": 0.5}))
    with pytest.raises(measure.NoDivision, match="from start state m1s1"):
        characterise.toggle_rate(divider_job)


@pytest.mark.parametrize("error", [spice.SimulationError("ngspice exited with 1"),
                                   measure.MeasureError("wave.txt line 9: cannot read 1.0e-9 nan")])
def test_a_start_state_run_that_cannot_be_made_fails(divider_job, monkeypatch, error):
    def outcome(ghz, label):
        if ghz == 9.0 and label == "m0s1":
            raise error
        return divides_up_to({})(ghz, label)

    fake_runs(monkeypatch, outcome)
    with pytest.raises(type(error)):
        characterise.toggle_rate(divider_job)


def test_a_garbled_swing_fails(divider_job, monkeypatch):
    def outcome(ghz, label):
        ratio, swing = divides_up_to({})(ghz, label)
        return ratio, float("nan") if ghz == 9.0 and label == "m1s0" else swing

    fake_runs(monkeypatch, outcome)
    with pytest.raises(measure.MeasureError, match="not a number"):
        characterise.toggle_rate(divider_job)


def test_swing_at_a_rate_missing_a_start_state_fails(divider_job, monkeypatch):
    fake_runs(monkeypatch, divides_up_to({"m0s1": 6.0}))
    toggle = characterise.Toggle(divider_job)
    assert not toggle.counts(7e9)
    with pytest.raises(measure.MeasureError, match="no run from start state"):
        toggle.swing(7e9)


@pytest.mark.parametrize("frequency, end", [(1e9, 12e-9), (5e9, 5.6e-9)])
def test_count_window_is_cut_at_the_foot_of_the_search(divider_job, monkeypatch, frequency, end):
    seen = []

    def stop(text, folder, stop, names):
        seen.append((stop, text))
        raise spice.SimulationError("stopped before ngspice")

    monkeypatch.setattr(characterise, "run_waveform", stop)
    divider_job.netlist = ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice"
    start = characterise.bench("divider").Start(1, 0)
    with pytest.raises(spice.SimulationError):
        characterise.count_run(divider_job, frequency, start, divider_job.folder / "run")
    assert seen[0][0] == pytest.approx(end)
    assert "v(xdut.mqn)={vdd - vbe - 0.125}" in seen[0][1] and "vinp inp 0 pulse({vdd - 2 * vbe + 0.065}" in seen[0][1]


def test_confirm_applies_the_rule_with_longer_runs(divider_job, monkeypatch):
    made = []

    def fake(job, frequency, start, folder, settle=None, output_cycles=None):
        made.append((settle, output_cycles, folder.name))
        return divides_up_to({"m1s1": 6.0})(frequency / 1e9, start.label)

    monkeypatch.setattr(characterise, "count_run", fake)
    reference, results = characterise.confirm(divider_job, 6e9)
    assert reference == 0.25
    assert [(frequency, counts, [label for label, _ in runs]) for frequency, counts, runs in results] == \
        [(6e9, True, ["m0s0", "m0s1", "m1s0", "m1s1"]), (6.25e9, False, ["m0s0", "m0s1", "m1s0", "m1s1"])]
    assert results[1][2][3] == ("m1s1", None)
    assert {(settle, cycles) for settle, cycles, _ in made} == {(4e-9, 16)}
    assert made[4][2] == "confirm_6.00g_m0s0"


# ripple and imbalance over the start states

def supply_of(imbalance, ripple):
    return measure.Supply(ripple * 1e-5, 1e-3, imbalance * 1e-5, imbalance * 0.5e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_run_takes_the_worst_start_state_in_either_order(divider_job, monkeypatch, order):
    module = characterise.bench("divider")
    figures = dict(zip(module.LABELS[::order], [(0.132, 10.23), (0.166, 10.20), (0.150, 10.26), (0.140, 10.21)]))
    folders = []

    def fake(header, netlist, cell, divider, start, folder, name, shape, step):
        folders.append(name)
        return supply_of(*figures[start.label])

    monkeypatch.setattr(module, "ripple", fake)
    result = characterise.ripple_run(divider_job)
    assert result["imbalance_pct"] == pytest.approx(0.166)
    assert result["ripple_pct"] == pytest.approx(10.26)
    assert result["ripple_ua"] == pytest.approx(102.6)
    assert folders == ["ripple_sine_m0s0", "ripple_sine_m0s1", "ripple_sine_m1s0", "ripple_sine_m1s1"]


@pytest.mark.parametrize("error", [spice.SimulationError("ngspice exited with 1"),
                                   measure.MeasureError("wave.txt line 9: cannot read 1.0e-9 nan")])
def test_ripple_run_with_a_failed_start_state_fails(divider_job, monkeypatch, error):
    module = characterise.bench("divider")

    def fake(header, netlist, cell, divider, start, folder, name, shape, step):
        if start.label == "m1s1":
            raise error
        return supply_of(0.1, 10.0)

    monkeypatch.setattr(module, "ripple", fake)
    with pytest.raises(measure.MeasureError, match="start state m1s1"):
        characterise.ripple_run(divider_job)


@pytest.mark.parametrize("order", [1, -1])
def test_low_mim_ripple_takes_the_worst_start_state_with_the_kit_low_capacitance(divider_job, monkeypatch, order):
    module = characterise.bench("divider")
    figures = dict(zip(module.LABELS[::order], [(0.1, 6.1), (0.1, 6.4), (0.1, 6.2), (0.1, 6.3)]))
    headers = []

    def fake(header, netlist, cell, divider, start, folder, name, shape, step):
        headers.append(Path(header).read_text())
        return supply_of(*figures[start.label])

    monkeypatch.setattr(module, "ripple", fake)
    assert characterise.ripple_mim_low_run(divider_job) == {"ripple_mim_low_pct": pytest.approx(6.4)}
    assert len(headers) == 4
    assert all("cap_bcs" in text and "cap_typ" not in text and "cap_wcs" not in text for text in headers)


def test_low_mim_ripple_with_a_failed_start_state_fails(divider_job, monkeypatch):
    module = characterise.bench("divider")

    def fake(header, netlist, cell, divider, start, folder, name, shape, step):
        if start.label == "m0s1":
            raise spice.SimulationError("ngspice exited with 1")
        return supply_of(0.1, 6.0)

    monkeypatch.setattr(module, "ripple", fake)
    with pytest.raises(measure.MeasureError, match="start state m0s1"):
        characterise.ripple_mim_low_run(divider_job)


# the whole run

WIRING = ROOT / "tests" / "cases" / "wiring"


@pytest.fixture
def extracted(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("fd_ecl_latch", "fd_bias_mirror", "fd_ecl_div2"):
        (folder / (cell + ".spice")).write_text((WIRING / "extracted" / "under_limit.spice").read_text())
    return tmp_path


def test_failed_run_fails_the_characterisation(extracted, monkeypatch):
    def broken(job):
        raise spice.SimulationError("run.cir: Error: no such vector xdut.nt")

    monkeypatch.setitem(characterise.RUNS, "ecl_latch", (broken,))
    with pytest.raises(characterise.CharacteriseError, match="fd_ecl_latch at (tt|ss), broken: run.cir"):
        characterise.characterise(["fd_ecl_latch"], extracted, 1)


def test_missing_figure_fails_the_characterisation(extracted, monkeypatch):
    def partial(job):
        return {"swing_v": 0.25, "tail_ua": 250.0, "itotal_ma": 1.0, "power_mw": 3.3}

    monkeypatch.setitem(characterise.RUNS, "ecl_latch", (partial,))
    with pytest.raises(characterise.CharacteriseError, match="no delay_ps"):
        characterise.characterise(["fd_ecl_latch"], extracted, 1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="signoff extract"):
        characterise.characterise(["fd_ecl_latch"], tmp_path, 1)


DIVIDER_FIGURES = {"swing_v": 0.25, "tail_ua": 260.0, "delay_ps": 120.0, "toggle_max_ghz": 5.0, "toggle_swing_v": 0.14,
                   "toggle_swing_pct": 56.0, "itotal_ma": 2.6, "power_mw": 8.6, "ripple_pct": 5.0, "ripple_ua": 150.0,
                   "imbalance_pct": 0.4, "ripple_mim_low_pct": 5.5}


def test_schematic_toggle_rate_lies_beside_the_extracted_one(extracted, monkeypatch):
    searched = []

    def search(job):
        searched.append(job)
        return {"toggle_max_ghz": 12.75 if job.corner.name == "tt" else 8.0, "toggle_swing_v": 0.13,
                "toggle_swing_pct": 52.0}

    monkeypatch.setitem(characterise.RUNS, "ecl_div2", (lambda job: dict(DIVIDER_FIGURES),))
    monkeypatch.setattr(characterise, "toggle_rate", search)
    tables = characterise.characterise(["fd_ecl_div2"], extracted, 1)
    assert [(row["toggle_max_ghz"], row["toggle_schematic_ghz"], row["toggle_schematic_swing_v"])
            for row in tables["fd_ecl_div2"]] == [(5.0, 12.75, 0.13), (5.0, 8.0, 0.13)]

    # the search runs on the committed schematic netlists, in a folder of its own
    committed = (ROOT / "cells/fd_ecl_div2/fd_ecl_div2.spice").read_text()
    assert all(job.folder.parent.parent.name == "char_schematic" for job in searched)
    assert all(committed in job.netlist.read_text() for job in searched)


def test_low_mim_ripple_is_run_at_tt_alone(extracted, monkeypatch):
    corners = []
    figures = {name: value for name, value in DIVIDER_FIGURES.items() if name != "ripple_mim_low_pct"}

    def ripple_mim_low_run(job):
        corners.append(job.corner.name)
        return {"ripple_mim_low_pct": 2.3}

    monkeypatch.setitem(characterise.RUNS, "ecl_div2", (lambda job: dict(figures), ripple_mim_low_run))
    monkeypatch.setattr(characterise, "toggle_rate", lambda job: {"toggle_max_ghz": 7.0, "toggle_swing_v": 0.13,
                                                                 "toggle_swing_pct": 52.0})
    tables = characterise.characterise(["fd_ecl_div2"], extracted, 1)
    assert corners == ["tt"]
    assert [row.get("ripple_mim_low_pct") for row in tables["fd_ecl_div2"]] == [2.3, None]


def test_failed_schematic_search_fails_the_characterisation(extracted, monkeypatch):
    def search(job):
        raise measure.MeasureError("the divider does not divide at 1e+09 Hz, the bottom of the window")

    monkeypatch.setitem(characterise.RUNS, "ecl_div2", (lambda job: dict(DIVIDER_FIGURES),))
    monkeypatch.setattr(characterise, "toggle_rate", search)
    with pytest.raises(characterise.CharacteriseError, match="at (tt|ss), schematic_toggle_run: the divider does not"):
        characterise.characterise(["fd_ecl_div2"], extracted, 1)


def test_schematic_run_needs_no_extraction(tmp_path, monkeypatch):
    monkeypatch.setitem(characterise.RUNS, "ecl_div2", (lambda job: dict(DIVIDER_FIGURES),))
    tables = characterise.characterise(["fd_ecl_div2"], tmp_path, 1, schematic=True)
    assert all("toggle_schematic_ghz" not in row for row in tables["fd_ecl_div2"])
    text = characterise.table_text("fd_ecl_div2", tables["fd_ecl_div2"], "cells/fd_ecl_div2/fd_ecl_div2.spice")
    assert text.splitlines()[2].startswith("tt,3.300,27,0.2500,260.0,120.0,5.00,0.1400,56.0,,,2.600")


# the datasheet

def report_entry(name, role, vce_max, vce_min):
    entry = DeviceReport(name, role)
    condition = Condition("tt", "typ", "typ", 27.0, 3.3)
    entry.vce_max, entry.vce_max_at = vce_max, (condition, "hold")
    entry.vce_min, entry.vce_min_at = vce_min, (condition, "hold")
    return entry


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_rows_pick_the_worst_in_either_order(order):
    report = Report("cell")
    entries = [report_entry("QD1", "data", 1.50, 1.20), report_entry("QD2", "data", 1.54, 1.10)][::order]
    report.devices = {entry.name: entry for entry in entries}
    (row,) = datasheet.headroom_rows(report)
    assert row[1].startswith("1.540 (QD2)") and row[3].startswith("1.100 (QD2)")


def test_every_committed_device_has_a_reason():
    for cell in ("fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift", "fd_bias_mirror"):
        design = topology.build(params.load(ROOT / "cells" / cell / (cell + ".yaml")))
        rows = datasheet.device_rows(design)
        assert sum(len(row[0].split(", ")) for row in rows) == len(design.devices)


def test_bent_resistors_show_their_bends():
    design = topology.build(params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    sizes = {row[0]: row[2] for row in datasheet.device_rows(design)}
    assert sizes["RF1, RF2"] == "w = 0.50 um, l = 3.800 um, b = 2"
    assert sizes["RL1, RL2"] == "w = 1.00 um, l = 1.675 um"


def test_toggle_rates_side_by_side(monkeypatch):
    design = topology.build(params.load(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.yaml"))
    rows = [{"corner": "tt", "toggle_max_ghz": 5.0, "toggle_schematic_ghz": 12.75, "toggle_swing_v": 0.1343,
             "toggle_swing_pct": 50.6, "toggle_schematic_swing_v": 0.1421},
            {"corner": "ss", "toggle_max_ghz": 3.5, "toggle_schematic_ghz": 8.0, "toggle_swing_v": 0.1195,
             "toggle_swing_pct": 53.1, "toggle_schematic_swing_v": 0.1229}]
    monkeypatch.setattr(characterise, "EDGE", 15e-12)
    monkeypatch.setattr(characterise, "SEARCH_STEPS", 6)
    lines = datasheet.toggle_lines("fd_ecl_div2", design, rows)
    assert "from each of 4 start states and keeps a swing of at least 50 % of its swing at 1 GHz" in lines[3]
    assert "m0s0, m0s1, m1s0 and m1s1" in lines[3] and "second divider" not in lines[3]
    assert "from 1 to 33 GHz in 6 steps, to 0.50 GHz" in lines[3] and "15 ps edges" in lines[3]
    assert "cells/fd_ecl_div2/fd_ecl_div2.spice and cells/fd_bias_mirror/fd_bias_mirror.spice." in lines[3]
    assert lines[3].endswith("at least 85 % of the schematic's.")
    assert [line.split() for line in lines[8:10]] == [["tt", "12.75", "5.00", "0.39", "0.1421", "0.1343", "50.6"],
                                                      ["ss", "8.00", "3.50", "0.44", "0.1229", "0.1195", "53.1"]]

    chain = topology.build(params.load(ROOT / "cells/fd_ecl_chain4/fd_ecl_chain4.yaml"))
    assert "The second divider, clocked by the first one's slave," in datasheet.toggle_lines("fd_ecl_chain4", chain,
                                                                                              rows)[3]

    rows[1]["toggle_swing_pct"] = None
    with pytest.raises(characterise.CharacteriseError, match="no toggle rates and swings at ss"):
        datasheet.toggle_lines("fd_ecl_div2", design, rows)


def test_device_without_a_reason_fails():
    design = topology.build(params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    design.devices[0].role = "cascode"
    with pytest.raises(KeyError, match="no reason"):
        datasheet.device_rows(design)


# second looks on the committed tables

def corner_condition(row):
    return Condition(row["corner"], "typ" if row["corner"] == "tt" else "wcs",
                     "typ" if row["corner"] == "tt" else "wcs", row["temp_c"], row["vcc_v"])


def held_level(full, temp):
    """Level x that a hold pair fed from its own outputs keeps: x = I R tanh(x / 2 VT)."""
    thermal = 8.617333e-5 * (temp + 273.15)
    level = full
    for _ in range(200):
        level = full * math.tanh(level / (2 * thermal))
    return level


# a listed miss: the output of fd_ecl_div2 at ss sags in the hold phase to
# 0.2049 V, under the band's lower end
@pytest.mark.parametrize("cell", ["fd_ecl_latch", pytest.param("fd_ecl_div2", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: fd_ecl_div2 settles at 0.2049 V at ss, under 0.9 times the held level"))])
def test_swing_against_tail_current_times_load(cell):
    """The settled swing lies between the hold loop's own level and the full 2 I R, each within 10 %."""
    design = topology.build(params.load(ROOT / "cells" / cell / (cell + ".yaml")))
    load = design.device("RL1" if cell == "fd_ecl_latch" else "MRL1")
    for row in characterise.read_table(ROOT / "cells" / cell / (cell + ".csv")):
        full = row["tail_ua"] * 1e-6 * headroom.resistance(load, corner_condition(row))
        assert 2 * held_level(full, row["temp_c"]) * 0.9 <= row["swing_v"] <= 2 * full * 1.1, row["corner"]


def test_held_level():
    level = held_level(0.125, 27)
    assert level == pytest.approx(0.125 * math.tanh(level / (2 * 8.617333e-5 * 300.15)), abs=1e-9)
    assert 0.12 < level < 0.125

    # under a loop gain of one the hold pair keeps no state
    assert held_level(0.04, 27) == pytest.approx(0.0, abs=1e-3)


def test_tail_current_against_mirror_equation():
    latch = topology.build(params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    for row in characterise.read_table(ROOT / "cells/fd_bias_mirror/fd_bias_mirror.csv"):
        condition = corner_condition(row)
        hand = headroom.degenerated_current(condition, row["vb_v"], latch.device("QT").nx,
                                            headroom.resistance(latch.device("RT"), condition))
        assert row["tail_ua"] * 1e-6 == pytest.approx(hand, rel=0.02), row["corner"]
        assert not math.isnan(hand)


def test_delay_against_ngspice_measure(tmp_path):
    corner = characterise.corners()[0]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / cell / (cell + ".spice")).read_text()
                               for cell in ("fd_ecl_latch", "fd_bias_mirror")))
    header = tmp_path / "header.spice"
    header.write_text(characterise.header_text(corner, characterise.kit_root()))
    design = topology.build(params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    job = characterise.Job("fd_ecl_latch", corner, header, netlist, tmp_path, design=design)
    figures = characterise.latch_run(job)

    # the same deck, measured by ngspice from each rising clock edge to the next output crossing
    deck = (tmp_path / "clocked" / "run.cir").read_text()
    period = 1 / characterise.CLOCK
    lines = []
    for cycle in range(1, characterise.CYCLES):
        start = cycle * period + period / 4
        lines += ["meas tran delay%d trig drive val=0 rise=1 td=%g targ output val=0 cross=1 td=%g"
                  % (cycle, start, start), "echo \"delay%d = $&delay%d\"" % (cycle, cycle)]
    deck = deck.replace("set wr_singlescale", "\n".join(lines) + "\nset wr_singlescale")
    measured = spice.run(deck, tmp_path / "meas", "meas")
    values = sorted(measured["delay%d" % cycle] for cycle in range(1, characterise.CYCLES))
    assert figures["delay_ps"] == pytest.approx(values[len(values) // 2] * 1e12, abs=0.5)
    assert 20 < figures["delay_ps"] < 500


# wiring of an extracted netlist

def test_wiring_counts_each_capacitor_on_both_nets():
    nets = dict(characterise.wiring(CASES / "wiring.spice"))
    assert nets == pytest.approx({"in": 13e-15, "nc": 3.5e-15, "out": 3.5e-15, "ne": 0.0})


@pytest.mark.parametrize("first, second", [("2e-15", "9e-15"), ("9e-15", "2e-15")])
def test_wiring_orders_the_largest_first_in_either_order(tmp_path, first, second):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(".subckt pair A B VEE\nX0 A B VEE VEE npn13G2 Nx=1\nCw0 A VEE %s\nCw1 B VEE %s\n.ends\n"
                       % (first, second))
    nets = characterise.wiring(netlist)
    assert nets[0][0] == ("b" if float(second) > float(first) else "a")
    assert nets[0][1] == pytest.approx(9e-15)


def test_wiring_leaves_out_the_inner_supply_of_each_slice_of_an_array(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt array A VCC VEE\nX0 x1_vccf A x2_a VEE npn13G2 Nx=1\nX1 VCC x1_vccf VEE rppd w=2u l=1u\n"
                       "X2 x2_vccf x2_a VEE VEE npn13G2 Nx=1\nCw0 x1_vccf VEE 90f\nCw1 x2_vccf x2_a 40f\n"
                       "Cw2 A VEE 1f\n.ends\n")
    assert characterise.wiring(netlist) == [("x2_a", pytest.approx(40e-15)), ("a", pytest.approx(1e-15))]


@pytest.mark.parametrize("text, words", [
    (".subckt pair A VEE\nX0 A A VEE VEE npn13G2 Nx=1\nCw0 A VEE 2fF3\n.ends\n", "no capacitance"),
    (".subckt pair A VEE\nX0 A A VEE VEE npn13G2 Nx=1\nCw0 A VEE\n.ends\n", "cannot read"),
    (".subckt pair VCC VEE\nX0 VCC VEE rppd l=1u w=1u\n.ends\n", "no signal net")])
def test_garbled_wiring_fails(tmp_path, text, words):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.wiring(netlist)
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.wiring(tmp_path / "missing.spice")


def test_wiring_table_against_a_hand_sum():
    text = characterise.wiring_text("fd_test_pair", characterise.wiring(CASES / "wiring.spice"))

    # in: Cw0 2 fF + Cw1 10 fF + Cw5 1 fF
    assert text == ("# generated by flint-divider char from build/extracted/fd_test_pair.spice; do not edit\n"
                    "net,wiring_ff\nin,13.00\nnc,3.50\nout,3.50\nne,0.00\n")


def test_wiring_table_keeps_the_five_largest(tmp_path):
    netlist = tmp_path / "six.spice"
    nets = ["n%d" % index for index in range(6)]
    lines = ["X%d %s VEE VEE npn13G2 Nx=1" % (index, net) for index, net in enumerate(nets)]
    lines += ["Cw%d %s VEE %df" % (index, net, index + 1) for index, net in enumerate(nets)]
    netlist.write_text("\n".join(lines) + "\n")
    rows = characterise.wiring_text("six", characterise.wiring(netlist)).splitlines()[2:]
    assert rows == ["n5,6.00", "n4,5.00", "n3,4.00", "n2,3.00", "n1,2.00"]


def test_wiring_table_is_written_for_dividers_only(extracted):
    rows = [dict(DIVIDER_FIGURES, corner=corner, vcc_v=3.3, temp_c=27.0, toggle_schematic_ghz=12.0)
            for corner in ("tt", "ss")]
    written = characterise.write_tables({"fd_ecl_div2": rows, "fd_ecl_latch": rows}, extracted)
    assert [path.name for path in written] == ["fd_ecl_div2.csv", "fd_ecl_div2_wiring.csv", "fd_ecl_latch.csv"]
    assert written[1].read_text().splitlines()[2:] == ["a,12.00", "b,4.50"]


# the wiring limit

def test_wiring_at_the_limit_passes():
    characterise.check_wiring(["at_limit", "under_limit"], WIRING)
    assert dict(characterise.wiring(WIRING / "extracted" / "at_limit.spice"))["a"] == \
        pytest.approx(characterise.WIRING_LIMIT)


def test_wiring_past_the_limit_fails():
    with pytest.raises(characterise.CharacteriseError, match="past_limit: a 30.01 fF$"):
        characterise.check_wiring(["under_limit", "past_limit"], WIRING)


@pytest.mark.parametrize("cell", ["two_over", "two_over_swapped"])
def test_wiring_names_every_net_over_the_limit_worst_first(cell):
    with pytest.raises(characterise.CharacteriseError) as failure:
        characterise.check_wiring([cell], WIRING)
    assert str(failure.value).endswith("%s: a 45.00 fF, b 32.00 fF" % cell)


def test_wiring_names_every_cell_over_the_limit():
    with pytest.raises(characterise.CharacteriseError) as failure:
        characterise.check_wiring(["two_over", "at_limit", "past_limit"], WIRING)
    assert str(failure.value) == ("signal nets above the wiring limit of 30 fF, two_over: a 45.00 fF, b 32.00 fF; "
                                  "past_limit: a 30.01 fF")


@pytest.mark.parametrize("cell, words", [("garbled", "1O.5f is no capacitance"), ("absent", "signoff extract")])
def test_wiring_that_cannot_be_read_fails(cell, words):
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.check_wiring(["under_limit", cell], WIRING)


def test_heavy_wiring_fails_the_characterisation_before_any_run(extracted, monkeypatch, capsys):
    heavy = (WIRING / "extracted" / "two_over.spice").read_text()
    (extracted / "extracted" / "fd_ecl_latch.spice").write_text(heavy)
    started = []
    monkeypatch.setitem(characterise.RUNS, "ecl_latch", (started.append,))
    with pytest.raises(characterise.CharacteriseError, match="fd_ecl_latch: a 45.00 fF, b 32.00 fF"):
        characterise.characterise(["fd_ecl_latch"], extracted, 1)
    assert not started

    monkeypatch.chdir(ROOT)
    assert cli.main(["char", "--build", str(extracted), "--jobs", "1", "fd_ecl_latch"]) == 1
    assert "fd_ecl_latch: a 45.00 fF, b 32.00 fF" in capsys.readouterr().err
    assert not started


def test_schematic_netlists_hold_every_slice():
    design = topology.build(params.load(ROOT / "cells/fd_ecl_chain4/fd_ecl_chain4.yaml"))
    paths = characterise.netlist_sources("fd_ecl_chain4", design, "build", schematic=True)
    assert [path.stem for path in paths] == ["fd_ecl_chain4", "fd_bias_mirror", "fd_ef_shift", "fd_ecl_div2"]
    assert all(path.is_file() for path in paths)
    latch = topology.build(params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    assert [path.parent.name for path in characterise.netlist_sources("fd_ecl_latch", latch, "build")] == \
        ["extracted", "extracted"]


def test_output_too_late_for_its_input_edge_fails():
    time = [index * 1e-12 for index in range(6001)]
    inputs = [0.5e-9 + index * 1e-9 for index in range(6)]
    waves = {"drive": square(time, inputs, -0.15, 0.15, 20e-12),
             "output": square(time, [edge + 930e-12 for edge in inputs], -0.13, 0.13, 20e-12),
             "supply": [1.5e-3] * len(time)}
    job = characterise.Job("fd_test", TT, Path("h"), Path("n"), Path("f"))
    with pytest.raises(measure.MeasureError, match="between input edges"):
        characterise.static_figures(job, time, waves)


# a listed miss: the four-row placement brings the extracted divider to 82.2 % of
# its schematic's toggle rate at tt and 84.6 % at ss, two and one search steps short of the goal
@pytest.mark.xfail(strict=True, reason="listed miss: fd_ecl_div2 reaches 9.25 of 11.25 GHz at tt and 5.50 of "
                                       "6.50 GHz at ss (Specification, section Schematic bound)")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_divider_reaches_the_toggle_goal(corner):
    rows = {row["corner"]: row for row in characterise.read_table(ROOT / "cells" / "fd_ecl_div2" / "fd_ecl_div2.csv")}
    assert rows[corner]["toggle_max_ghz"] >= characterise.TOGGLE_GOAL * rows[corner]["toggle_schematic_ghz"]



def test_datasheet_marks_a_figure_of_one_corner_and_refuses_a_missing_one():
    rows = characterise.read_table(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.csv")
    lines = {line[0]: line for line in datasheet.measured_rows("ecl_div2", rows)}
    low = lines[datasheet.FIGURES["ripple_mim_low_pct"][0]]
    assert low[1] == "%.2f" % rows[0]["ripple_mim_low_pct"] and low[2] == "not run"
    rows[0]["ripple_mim_low_pct"] = None
    with pytest.raises(characterise.CharacteriseError, match="ripple_mim_low_pct at tt"):
        datasheet.measured_rows("ecl_div2", rows)


@pytest.mark.parametrize("cell", ["fd_ecl_latch", "fd_ef_shift", "fd_ecl_div2", "fd_ecl_chain4"])
def test_committed_datasheets_state_the_conditions_of_their_tables(cell):
    text = (ROOT / "cells" / cell / (cell + ".rst")).read_text()
    assert datasheet.DRIVEN in text
    assert (datasheet.IN_PLACE in text) is (cell != "fd_ecl_chain4")
    assert (datasheet.SLOW_EDGES in text) is (cell in ("fd_ecl_div2", "fd_ecl_chain4"))
    assert ("there QB and QBN clock a further fd_ecl_div2" in text) is (cell == "fd_ecl_div2")


def test_latch_swing_is_described_by_its_window():
    assert datasheet.method("swing_v", "ecl_latch").startswith("mean of Q - QN over the 200 ps before each rising")
    assert datasheet.method("swing_v", "ef_shift").startswith("settled level of Q - QN")
