import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from flint_divider import headroom, overshoot, params, resistors, spice, template, topology
from flint_divider.headroom import Condition, DeviceReport, Report
from flint_divider.topology import Device, Topology, merged
from flint_divider.topology.ecl_latch import load_resistance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
# a made-up overshoot for the cases of the judge itself; the committed table's come later
OVERSHOOT = 0.05
CEILING = headroom.VCE_LIMIT - OVERSHOOT
TT = Condition("tt", "typ", "typ", 27.0, 3.3)


@pytest.fixture(scope="module")
def defaults():
    latch_params = params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml")
    bias_params = params.load(ROOT / "cells/fd_bias_mirror/fd_bias_mirror.yaml")
    latch = topology.build(latch_params)
    bias = topology.build(bias_params)
    return latch_params, latch, bias_params, bias


def test_default_sets_pass(defaults):
    latch_params, latch, bias_params, bias = defaults
    latch_report = headroom.latch_study(latch_params, latch, bias, bias_params)
    bias_report = headroom.bias_study(bias_params, bias, latch)
    assert latch_report.problems == []
    assert bias_report.problems == []
    npn = {device.name for device in latch.devices if device.model == "npn13G2"}
    assert set(latch_report.devices) == npn
    assert len(latch_report.currents) == 8 and len(latch_report.swings) == 8


def test_reference_is_centred(defaults):
    _, latch, bias_params, bias = defaults
    currents = headroom.tail_spread(bias, merged(latch.devices)["QT"], latch.device("RT"), bias_params.vb_loads)
    middle = (max(currents) + min(currents)) / 2
    assert middle == pytest.approx(bias_params.tail_current, rel=0.005)


def entry(name, role, vce_max=1.0, vce_min=1.0, vbc_max=-0.5):
    device = DeviceReport(name, role)
    device.vce_max, device.vce_max_at = vce_max, (TT, "phase")
    device.vce_min, device.vce_min_at = vce_min, (TT, "phase")
    device.vbc_max, device.vbc_max_at = vbc_max, (TT, "phase")
    return device


def judged(*devices, overshoot=OVERSHOOT):
    report = Report("cell")
    report.devices = {device.name: device for device in devices}
    return headroom.judge(report, overshoot)


@pytest.mark.parametrize("role", ["data", "clock", "tail", "sink", "follower"])
def test_vce_ceiling(role):
    assert judged(entry("Q1", role, vce_max=CEILING - 0.01)) == []
    problems = judged(entry("Q1", role, vce_max=CEILING + 0.01))
    assert problems and problems[0][0] == "Q1" and "VCE 1.5600 V" in problems[0][1]
    assert "tt, 27 C, VCC 3.300 V" in problems[0][1] and "50.0 mV of switching overshoot" in problems[0][1]


@pytest.mark.parametrize("overshoot", [0.0363, 0.0623])
def test_one_millivolt_past_the_limit_is_refused(overshoot):
    ceiling = headroom.VCE_LIMIT - overshoot
    assert judged(entry("Q1", "data", vce_max=ceiling - 0.001), overshoot=overshoot) == []
    assert judged(entry("Q1", "data", vce_max=ceiling), overshoot=overshoot) == []
    assert judged(entry("Q1", "data", vce_max=ceiling + 0.001), overshoot=overshoot)


@pytest.mark.parametrize("role", ["clock", "tail", "sink"])
def test_saturation_floor(role):
    assert judged(entry("Q1", role, vce_min=headroom.VCE_FLOOR + 0.01)) == []
    assert judged(entry("Q1", role, vce_min=headroom.VCE_FLOOR - 0.01))
    assert judged(entry("Q1", role, vbc_max=headroom.VBC_CEILING - 0.01)) == []
    assert judged(entry("Q1", role, vbc_max=headroom.VBC_CEILING + 0.01))


def test_level_one_devices_may_sit_low():
    assert judged(entry("Q1", "data", vce_min=0.2, vbc_max=0.35)) == []


def test_window_floor():
    def width(total):
        return {"tail_slack": total / 2, "sink_slack": total / 2, "width": total}
    assert headroom.judge_window(width(headroom.WINDOW_FLOOR + 0.01)) == []
    assert headroom.judge_window(width(headroom.WINDOW_FLOOR - 0.01))


def test_window_takes_the_worst_in_either_order():
    tails, sinks = [0.40, 0.60], [1.2, 1.5]
    forward = headroom.window(tails, sinks, OVERSHOOT)
    backward = headroom.window(tails[::-1], sinks[::-1], OVERSHOOT)
    assert forward == backward
    assert forward["tail_slack"] == pytest.approx(0.40 - headroom.VCE_FLOOR)
    assert forward["sink_slack"] == pytest.approx(CEILING - 1.5)


@pytest.mark.parametrize("tolerance", [headroom.SWING_TOLERANCE, headroom.CURRENT_TOLERANCE])
def test_spread_bounds(tolerance):
    inside = [(TT, 1.0, tolerance - 0.01), (TT, 1.0, -(tolerance - 0.01))]
    assert headroom.judge_spread(inside, tolerance, "x") == []
    for error in (tolerance + 0.01, -(tolerance + 0.01)):
        problems = headroom.judge_spread([(TT, 1.0, error)], tolerance, "x")
        assert problems and problems[0][0] == "resistor"


def toy(order):
    devices = [Device("QA", "npn13G2", {"C": "C1", "B": "B", "E": "E", "S": "VEE"}, "data"),
               Device("QB", "npn13G2", {"C": "C2", "B": "B", "E": "E", "S": "VEE"}, "data")]
    design = Topology("toy", [], devices)
    phases = [("one", {"C1": 1.2, "C2": 0.9, "B": 0.0, "E": 0.0}),
              ("two", {"C1": 0.8, "C2": 1.4, "B": 0.0, "E": 0.0})]
    conditions = [TT, Condition("ss", "wcs", "wcs", 125.0, 3.135)]
    return headroom.evaluate(design, lambda condition: phases[::order], conditions[::order])


def test_evaluate_takes_the_worst_in_either_order():
    for order in (1, -1):
        report = toy(order)
        assert report.devices["QA"].vce_max == pytest.approx(1.2)
        assert report.devices["QA"].vce_min == pytest.approx(0.8)
        assert report.devices["QB"].vce_max == pytest.approx(1.4)
        assert report.devices["QB"].vce_min == pytest.approx(0.9)


def test_device_without_a_figure_fails():
    devices = [Device("QA", "npn13G2", {"C": "C1", "B": "B", "E": "E", "S": "VEE"}, "data")]
    design = Topology("toy", [], devices)
    with pytest.raises(headroom.HeadroomError, match="QA"):
        headroom.evaluate(design, lambda condition: [("one", {"B": 0.0, "E": 0.0})], [TT])


def test_rsil_loads_are_refused():
    latch_params = params.load(CASES / "rsil_loads" / "fd_ecl_latch.yaml")
    design = topology.build(latch_params)
    with pytest.raises(headroom.HeadroomError) as caught:
        headroom.check(latch_params, design)
    # VB comes from the committed rppd mirror, so the rsil tail resistor leaves
    # the current window while the swing partly cancels (rsil up, current down)
    assert caught.value.key == "resistor"
    assert "rsil emitter resistors give a tail current" in caught.value.message
    assert all("rsil" in text for _, text in caught.value.others)
    assert str(CASES / "rsil_loads") in str(caught.value)


def test_rsil_reference_is_refused():
    bias_params = params.load(CASES / "rsil_reference" / "fd_bias_mirror.yaml")
    with pytest.raises(headroom.HeadroomError) as caught:
        headroom.check(bias_params, topology.build(bias_params))
    assert caught.value.key == "resistor" and "rsil reference" in caught.value.message


def test_reference_paper_load_is_context_not_a_limit():
    # A 5-GHz SiGe HBT Return-to-Zero Comparator, section "Circuit Design":
    # 200 mV of differential swing from 1.2 mA, a load the paper rounds to 85 ohm
    ohms = load_resistance(0.2, 1.2e-3)
    assert ohms == pytest.approx(83.33, abs=0.01)
    assert abs(85 - ohms) / 85 < 0.025


# hand figures against ngspice

def operating_point(folder, condition, plan, loads):
    netlists = [ROOT / "cells" / cell / (cell + ".spice") for cell in ("fd_ecl_latch", "fd_bias_mirror")]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    tail = plan["tail_device"]
    emitter = plan["tail_emitter"]
    lines = ["headroom against the operating point",
             ".lib %s hbt_%s" % (models / "cornerHBT.lib", condition.hbt),
             ".lib %s res_%s" % (models / "cornerRES.lib", condition.res),
             ".lib %s cap_%s" % (models / "cornerCAP.lib", condition.res),
             ".temp %g" % condition.temp]
    lines += [".include %s" % path for path in netlists]
    lines += ["vcc vcc 0 %g" % condition.vcc,
              "vd d 0 %.6f" % plan["level_a"], "vdn dn 0 %.6f" % plan["level_a_low"],
              "vck ck 0 %.6f" % plan["level_b"], "vckn ckn 0 %.6f" % plan["level_b_low"],
              "xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror",
              "xdut d dn ck ckn q qn qb qbn vb vcc 0 fd_ecl_latch",
              "vtail tail 0 %g" % (condition.vcc - 2.4)]
    # the plan loads VB with the bias cell's count of tails and sinks; the latch holds five
    for index in range(loads - 5):
        lines += ["xq%d tail vb e%d 0 npn13G2 Nx=%d" % (index, index, tail.nx),
                  "xr%d e%d 0 0 %s w=%g l=%g" % (index, index, emitter.model, emitter.w, emitter.l)]
    nodes = ["xdut.xn", "xdut.xp", "xdut.ed", "xdut.et", "xdut.nt", "xdut.kf1", "xdut.nf1", "xdut.kg1", "xdut.ng1",
             "xdut.vccf", "q", "qn", "qb", "vb"]
    lines += [".control", "set num_threads=1", "op"]
    lines += ['echo "%s = $&v(%s)"' % (node.replace(".", "_"), node) for node in nodes]
    lines += [".endc", ".end", ""]
    env_figures = spice.run("\n".join(lines), folder, "op")
    return {node: env_figures[node.replace(".", "_")] for node in nodes}


# the off level-1 pair peaks with wcs models at 27 C and the high supply
@pytest.mark.parametrize("condition", [Condition("tt", "typ", "typ", 27.0, 3.135),
                                       Condition("ss", "wcs", "wcs", 125.0, 3.465),
                                       Condition("ss", "wcs", "wcs", 27.0, 3.465)], ids=str)
def test_plan_against_operating_point(defaults, condition, tmp_path):
    latch_params, latch, bias_params, bias = defaults
    report = headroom.latch_study(latch_params, latch, bias, bias_params, [condition])
    phases = dict(headroom.latch_phases(latch, condition, report.figures[condition]["vb"])[0])
    nodes = phases["transparent, Q=1"]
    plan = {"level_a": nodes["Q"], "level_a_low": nodes["QN"], "level_b": nodes["QB"], "level_b_low": nodes["QBN"],
            "tail_device": latch.device("QT"), "tail_emitter": latch.device("RT")}
    simulated = operating_point(tmp_path, condition, plan, bias_params.vb_loads)

    pairs = {"QD1": ("xdut.xn", "xdut.ed", "XN", "ED"), "QD2": (None, "xdut.ed", "XP", "ED"),
             "QC1": ("xdut.ed", "xdut.et", "ED", "ET"), "QT": ("xdut.et", "xdut.nt", "ET", "NT"),
             "QF1": ("xdut.vccf", "q", "VCCF", "Q"), "QSF1": ("xdut.kf1", "xdut.nf1", "KF1", "NF1"),
             "QSG1": ("xdut.kg1", "xdut.ng1", "KG1", "NG1")}
    for device, (collector, emitter, plan_c, plan_e) in pairs.items():
        c = simulated["xdut.xp"] if collector is None else simulated[collector]
        measured = c - simulated[emitter]
        planned = nodes[plan_c] - nodes[plan_e]
        print("%s %s planned %.4f measured %.4f" % (condition, device, planned, measured))
        assert measured == pytest.approx(planned, abs=0.020), device
    print("%s VCCF planned %.4f measured %.4f" % (condition, nodes["VCCF"], simulated["xdut.vccf"]))
    assert simulated["xdut.vccf"] == pytest.approx(nodes["VCCF"], abs=0.002)


def test_bias_bench_against_mirror_equation(defaults, tmp_path):
    _, latch, bias_params, bias = defaults
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(".lib %s hbt_typ\n.lib %s res_typ\n.temp 27\n.param vdd=3.3\n"
                      % (models / "cornerHBT.lib", models / "cornerRES.lib"))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NETLIST=str(ROOT / "cells/fd_bias_mirror/fd_bias_mirror.spice"))
    result = subprocess.run(["python3", str(ROOT / "benches/bias.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    vb, current = float(figures["vb_v"]), float(figures["itail_ua"]) * 1e-6

    # the tail's own equation: VB = VBE(I / Nx) + I (1 + 1 / beta) RT
    condition = TT
    hand = headroom.degenerated_current(condition, vb, latch.device("QT").nx,
                                        headroom.resistance(latch.device("RT"), condition))
    assert current == pytest.approx(hand, rel=0.02)

    # and the reference: (VCC - VB) / RREF feeds the diode and every base on VB
    rref = headroom.resistance(bias.device("RREF"), condition)
    beta = headroom.device_beta(condition, hand, latch.device("QT").nx)
    reference = (3.3 - vb) / rref
    fed = hand * (1 + 1 / beta) + bias_params.vb_loads * hand / beta
    assert reference == pytest.approx(fed, rel=0.02)
    assert not math.isnan(current)


# the refusal rule: the static plan plus the committed table's overshoot against the limit

def latch_variant(tmp_path, **changes):
    from flint_divider import variant
    source = variant.write_set("fd_ecl_latch", tmp_path, **changes)
    latch_params = params.load(source)
    return latch_params, topology.build(latch_params)


def test_committed_sets_take_the_overshoot_of_their_table_point():
    table = overshoot.load()
    for cell in ("fd_ecl_latch", "fd_ecl_div2"):
        cell_params = params.load(ROOT / "cells" / cell / (cell + ".yaml"))
        report = headroom.check(cell_params, topology.build(cell_params))
        expected = table.rows[(cell_params.swing, cell_params.nx["data"])]["overshoot_v"]
        assert report.overshoot == expected
        assert max(device.vce_max for device in report.devices.values()) + expected <= headroom.VCE_LIMIT


def test_a_set_between_table_points_takes_the_larger_neighbour(tmp_path):
    latch_params, design = latch_variant(tmp_path, swing="0.22 V")
    report = headroom.study(latch_params, design)
    table = overshoot.load()
    nx = latch_params.nx["data"]
    assert report.overshoot == max(table.rows[(0.20, nx)]["overshoot_v"], table.rows[(0.25, nx)]["overshoot_v"])


@pytest.mark.parametrize("changes, key", [({"swing": "0.35 V"}, "swing"), ({"swing": "0.15 V"}, "swing"),
                                          ({"nx": {"data": 1, "hold": 1}}, "nx.data"),
                                          ({"nx": {"hold": 1}}, "nx.hold")])
def test_a_set_outside_the_table_is_refused(tmp_path, changes, key):
    latch_params, design = latch_variant(tmp_path, **changes)
    with pytest.raises(headroom.HeadroomError) as caught:
        headroom.check(latch_params, design)
    assert caught.value.key == key and "outside the overshoot table" in caught.value.message


def flat_table(path, value):
    """A table that gives one overshoot at every grid point."""
    lines = [overshoot.TITLE, overshoot.HEADER]
    for swing in ("0.20", "0.25", "0.30"):
        for nx in (2, 4, 6, 8, 10):
            lines.append("%s,%d,fd_ecl_latch,xqd1,1.5000,%.4f,%.4f" % (swing, nx, 1.5 + value, value))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("past, refused", [(-0.001, False), (0.001, True)])
def test_a_set_one_millivolt_past_the_limit_is_refused(monkeypatch, tmp_path, past, refused):
    latch_params = params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml")
    design = topology.build(latch_params)
    static = max(device.vce_max for device in headroom.study(latch_params, design).devices.values())
    # the table's figures carry 0.1 mV, so the overshoot is rounded away from the limit under test
    value = headroom.VCE_LIMIT - static + past
    value = math.ceil(value * 1e4) / 1e4 if refused else math.floor(value * 1e4) / 1e4
    monkeypatch.setattr(overshoot, "TABLE", flat_table(tmp_path / "overshoot.csv", value))
    if refused:
        with pytest.raises(headroom.HeadroomError, match="switching overshoot exceed the 1.6 V limit"):
            headroom.check(latch_params, design)
    else:
        assert headroom.check(latch_params, design).overshoot == value


@pytest.mark.parametrize("text", [None, "", "# generated by tools/overshoot_table.py; do not edit\nswing_v\n"])
def test_a_missing_or_garbled_table_fails_the_check(monkeypatch, tmp_path, text):
    path = tmp_path / "overshoot.csv"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(overshoot, "TABLE", path)
    latch_params = params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml")
    with pytest.raises(overshoot.OvershootError):
        headroom.check(latch_params, topology.build(latch_params))


# the supply filter

def test_vccf_at_tt_is_vcc_less_the_drop(defaults):
    latch_params, latch, bias_params, bias = defaults
    figures = headroom.latch_study(latch_params, latch, bias, bias_params, [TT]).figures[TT]

    # by hand: the tail and the four follower sinks through RFIL at tt and 27 C
    filter_resistor = latch.device("RFIL")
    ohms = resistors.resistance("rppd", filter_resistor.w, filter_resistor.l, "typ", 27.0)
    current = figures["tail"] + 4 * figures["sink"]
    assert figures["filter_current"] == pytest.approx(current, rel=1e-9)
    assert TT.vcc - current * ohms == pytest.approx(TT.vcc - latch_params.filter_drop, abs=1e-3)
    assert figures["vccf"] == pytest.approx(TT.vcc - latch_params.filter_drop, abs=1e-3)


def test_every_filtered_cell_drops_its_own_current_at_tt():
    from flint_divider.topology import supply_filter

    bias_params = params.load(ROOT / "cells/fd_bias_mirror/fd_bias_mirror.yaml")
    bias = topology.build(bias_params)
    latch_params = params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml")
    latch = topology.build(latch_params)
    div2_params = params.load(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.yaml")
    div2 = topology.build(div2_params)
    shift_params = params.load(ROOT / "cells/fd_ef_shift/fd_ef_shift.yaml")
    shift = topology.build(shift_params)

    divider = headroom.copies_study(div2_params, div2, [TT]).figures[TT]
    shifter = headroom.shift_study(shift_params, shift, latch_params, latch, bias, bias_params, [TT]).figures[TT]
    # two tails and six sinks in the divider, whose master has no level-B stage, and two sinks in the shifter
    assert divider["filter_current"] == pytest.approx(2 * divider["tail"] + 6 * divider["sink"], rel=1e-9)
    assert shifter["filter_current"] == pytest.approx(2 * shifter["sink"], rel=1e-9)
    for cell_params, figures in ((div2_params, divider), (shift_params, shifter)):
        assert figures["vccf"] == pytest.approx(TT.vcc - cell_params.filter_drop, abs=1e-3)
    assert supply_filter.TYPICAL == TT


@pytest.mark.parametrize("case, refused", [("drop_under", False), ("drop_past", True)])
def test_a_drop_past_the_bound_is_refused(case, refused):
    # the committed latch passes up to a drop of 169.3 mV at tt, where the tail's
    # forward VBC reaches 0.3 V at ss, 27 C and 3.135 V; the cases sit at 168 mV
    # and 10 mV past the bound
    latch_params = params.load(CASES / case / "fd_ecl_latch.yaml")
    design = topology.build(latch_params)
    if not refused:
        assert headroom.check(latch_params, design).problems == []
        return
    with pytest.raises(headroom.HeadroomError) as caught:
        headroom.check(latch_params, design)
    assert caught.value.key == "filter_drop"
    assert re.match(r"QT: forward VBC 0\.3\d\d V at ss, 27 C, VCC 3\.135 V \(.*\) is not under 0\.30 V, with VCCF at "
                    r"2\.9\d\d V behind the filter's drop of 179 mV at tt$", caught.value.message)
    assert str(CASES / case) in str(caught.value)


def test_the_committed_latch_without_its_filter_has_no_problem(defaults):
    latch_params, latch, bias_params, bias = defaults
    report = headroom.latch_plan(latch_params, latch, bias, bias_params, headroom.conditions(), filtered=False)[0]
    report.overshoot = headroom.switching_overshoot(latch_params)
    assert headroom.breaches(report) == []


def filtered_pair(filtered_floor, bare_floor):
    reports = []
    for value in (filtered_floor, bare_floor):
        report = Report("cell", overshoot=OVERSHOOT)
        report.devices = {"QT": entry("QT", "tail", vce_min=value)}
        report.figures = {TT: {"vccf": 3.25}}
        reports.append(report)
    return reports


def test_a_problem_that_the_filter_causes_names_filter_drop():
    filtered, bare = filtered_pair(headroom.VCE_FLOOR - 0.01, headroom.VCE_FLOOR + 0.01)
    problems = headroom.level_problems(filtered, lambda: bare, 0.05)
    assert problems == [("filter_drop", "QT: VCE 0.340 V at tt, 27 C, VCC 3.300 V (phase) is under 0.35 V, with VCCF at "
                                        "3.250 V behind the filter's drop of 50 mV at tt")]


def test_a_problem_without_the_filter_keeps_its_device():
    filtered, bare = filtered_pair(headroom.VCE_FLOOR - 0.02, headroom.VCE_FLOOR - 0.01)
    problems = headroom.level_problems(filtered, lambda: bare, 0.05)
    assert problems == [("QT", "VCE 0.330 V at tt, 27 C, VCC 3.300 V (phase) is under 0.35 V")]


def test_a_clean_plan_is_not_solved_again():
    filtered, _ = filtered_pair(headroom.VCE_FLOOR + 0.1, None)

    def bare():
        raise AssertionError("the plan without the filter was solved")

    assert headroom.level_problems(filtered, bare, 0.05) == []


def test_a_latch_without_a_filter_has_no_level_plan(defaults):
    from flint_divider.topology import ecl_latch

    latch_params, _, _, _ = defaults
    with pytest.raises(headroom.HeadroomError, match="RFIL: the slice has no supply filter"):
        headroom.latch_phases(ecl_latch.core(latch_params), TT, 0.95)


def density_case(currents):
    design = Topology("toy", [], [Device("RFIL", "rppd", {"P": "VCC", "M": "VCCF"}, "filter", w=2e-6, l=1e-6)])
    conditions = [TT, Condition("ss", "wcs", "wcs", 125.0, 3.465)]
    return design, {condition: {"filter_current": current} for condition, current in zip(conditions, currents)}


def test_filter_current_density_limit():
    # 1.2 mA per um at 105 C, derated to 125 C, over the 2 um of the toy resistor
    limit = 1.2e-3 * template.density_derating(125.0) * 2
    assert headroom.density_problems(*density_case([0.5 * limit, 0.999 * limit])) == []
    for currents in ([0.5 * limit, 1.001 * limit], [1.001 * limit, 0.5 * limit]):
        problems = headroom.density_problems(*density_case(currents))
        assert len(problems) == 1 and problems[0][0] == "RFIL"
        assert "mA per um of its 2.00 um width" in problems[0][1]
    worst = headroom.density_problems(*density_case([0.5 * limit, 1.001 * limit]))[0][1]
    assert "ss, 125 C, VCC 3.465 V" in worst


def test_filter_current_density_needs_the_plan():
    design, _ = density_case([])
    with pytest.raises(headroom.HeadroomError, match="no filter current"):
        headroom.density_problems(design, {})


def test_committed_filters_are_inside_the_density_limit():
    for cell in ("fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift"):
        cell_params = params.load(ROOT / "cells" / cell / (cell + ".yaml"))
        design = topology.build(cell_params)
        report = headroom.check(cell_params, design)
        assert headroom.density_problems(design, report.figures) == []
