import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import params as parameter_sets
from . import resistors, template
from .operating import (SUPPLIES, Condition, bias_point, conditions, degenerated_current,  # noqa: F401
                        device_beta, device_vbe, resistance, tail_spread)
from .topology import merged, supply_filter

PROJECT = Path(__file__).resolve().parents[1]

VCE_LIMIT = 1.6
VCE_FLOOR = 0.35
VBC_CEILING = 0.3
WINDOW_FLOOR = 0.05
SWING_TOLERANCE = 0.20
CURRENT_TOLERANCE = 0.15

# the emitter of a pair that carries only leakage sits at most this far
# below the higher base; the plan takes both ends of that range
LEAKAGE_VBE = 0.4

# devices that must stay out of saturation: level 2, level 3 and the sinks
SATURATION_ROLES = ("clock", "tail", "sink", "reference")


class HeadroomError(parameter_sets.ParamError):
    """A refusal that names its first problem's key and lists every other problem after it."""

    def __init__(self, path, key, message, others=()):
        super().__init__(path, key, message)
        self.others = list(others)
        if self.others:
            lines = ["%s: %s: %s" % (self.path, other_key, text) for other_key, text in self.others]
            self.args = ("\n".join([self.args[0]] + lines),)


@dataclass
class DeviceReport:
    name: str
    role: str
    vce_max: float = -math.inf
    vce_max_at: object = None
    vce_min: float = math.inf
    vce_min_at: object = None
    vbc_max: float = -math.inf
    vbc_max_at: object = None


@dataclass
class Report:
    cell: str
    devices: dict = field(default_factory=dict)
    currents: list = field(default_factory=list)
    swings: list = field(default_factory=list)
    window: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    overshoot: float = None
    figures: dict = field(default_factory=dict)


# level plans: node voltages of every phase of a cell

def filtered_supply(design, condition, vb, filtered=True):
    """VCCF of a slice and the current through its filter: VCC less the current of its tails and sinks through RFIL.

    Without filtered, VCCF is VCC, so that a problem can be traced to the filter.
    """
    if not filtered:
        return condition.vcc, 0.0
    whole = merged(design.devices)
    if supply_filter.RESISTOR_NAME not in whole:
        raise HeadroomError(design.cell, supply_filter.RESISTOR_NAME, "the slice has no supply filter, so the level plan "
                            "has no VCCF")
    current = supply_filter.current(design.devices, condition, vb)
    return condition.vcc - current * resistance(whole[supply_filter.RESISTOR_NAME], condition), current


def level_b_nodes(devices, condition, vb, prefix, side, level_a, sink, vccf):
    """Nodes of a level-B stage whose base sits at a level-A voltage."""
    follower = device_vbe(condition, sink, devices[prefix + "QG" + side].nx)
    output = level_a - follower
    return {prefix + "KC" + side: vccf - sink * resistance(devices[prefix + "RC" + side], condition),
            prefix + "KG" + side: output - sink * resistance(devices[prefix + "RG" + side], condition),
            prefix + "NG" + side: vb - device_vbe(condition, sink, devices[prefix + "QSG" + side].nx)}, output


def latch_phases(design, condition, vb, supply=None, filtered=True):
    """Phases of a latch; supply is the slice whose filter feeds it, the latch itself unless given."""
    devices = merged(design.devices)
    vccf, filter_current = filtered_supply(supply or design, condition, vb, filtered)
    tail = degenerated_current(condition, vb, devices["QT"].nx, resistance(devices["RT"], condition))
    sink = degenerated_current(condition, vb, devices["QSF1"].nx, resistance(devices["REF1"], condition))
    load = resistance(devices["RL1"], condition)
    follower_drop = resistance(devices["RF1"], condition)

    def v(name, current):
        return device_vbe(condition, current, devices[name].nx)

    follower_base = sink / device_beta(condition, sink, devices["QF1"].nx)
    high = vccf - follower_base * load
    low = high - tail * load
    level_a = (high - v("QF1", sink), low - v("QF1", sink))
    level_b = tuple(level - v("QG1", sink) for level in level_a)
    common = {"VCC": condition.vcc, "VCCF": vccf, "VEE": 0.0, "VB": vb, "NT": vb - v("QT", tail)}
    for side in ("1", "2"):
        common["NF" + side] = vb - v("QSF" + side, sink)

    phases = []
    for state in (1, 0):
        q, qn = (level_a if state else level_a[::-1])
        xp, xn = (high, low) if state else (low, high)
        outputs = {"XP": xp, "XN": xn, "Q": q, "QN": qn,
                   "KF1": q - sink * follower_drop, "KF2": qn - sink * follower_drop}
        for side, base, name in (("1", q, "QB"), ("2", qn, "QBN")):
            nodes, output = level_b_nodes(devices, condition, vb, "", side, base, sink, vccf)
            outputs.update(nodes)
            outputs[name] = output
        for transparent in (True, False):
            clock_high, clock_low = level_b
            ck, ckn = (clock_high, clock_low) if transparent else (clock_low, clock_high)
            d, dn = (q, qn)
            et = clock_high - v("QC1", tail)
            top = max(d, dn)
            hold_top = max(q, qn)
            if transparent:
                ed_range = [top - v("QD1", tail)]
                eh_range = [hold_top - v("QH1", tail), hold_top - LEAKAGE_VBE]
            else:
                ed_range = [top - v("QD1", tail), top - LEAKAGE_VBE]
                eh_range = [hold_top - v("QH1", tail)]
            for ed in ed_range:
                for eh in eh_range:
                    nodes = dict(common, **outputs)
                    nodes.update({"D": d, "DN": dn, "CK": ck, "CKN": ckn, "ED": ed, "EH": eh, "ET": et})
                    name = "%s, Q=%d" % ("transparent" if transparent else "hold", state)
                    phases.append((name, nodes))
    figures = {"tail": tail, "sink": sink, "swing": 2 * tail * load, "level_a": level_a[0],
               "level_b": level_b[0], "shift": level_a[0] - level_b[0], "vccf": vccf, "filter_current": filter_current}
    return phases, figures


def bias_phases(design, condition, vb):
    diode = design.device("QR")
    current = degenerated_current(condition, vb, diode.nx, resistance(design.device("RE"), condition))
    nodes = {"VCC": condition.vcc, "VEE": 0.0, "VB": vb,
             "NE": vb - device_vbe(condition, current, diode.nx)}
    return [("bias", nodes)], {"reference": current}


# evaluation

def evaluate(design, phases_at, conditions_):
    report = Report(design.cell)
    for device in design.devices:
        if device.model == "npn13G2":
            report.devices[device.name] = DeviceReport(device.name, device.role)
    covered = set()
    for condition in conditions_:
        for phase, nodes in phases_at(condition):
            for device in design.devices:
                if device.model != "npn13G2":
                    continue
                try:
                    c, b, e = (nodes[device.nets[pin]] for pin in ("C", "B", "E"))
                except KeyError as error:
                    raise HeadroomError(design.cell, device.name, "the level plan has no voltage for net %s" % error)
                entry = report.devices[device.name]
                where = (condition, phase)
                if c - e > entry.vce_max:
                    entry.vce_max, entry.vce_max_at = c - e, where
                if c - e < entry.vce_min:
                    entry.vce_min, entry.vce_min_at = c - e, where
                if b - c > entry.vbc_max:
                    entry.vbc_max, entry.vbc_max_at = b - c, where
                covered.add(device.name)
    missing = sorted(set(report.devices) - covered)
    if missing:
        raise HeadroomError(design.cell, missing[0], "the level plan gives no figure")
    return report


def switching_overshoot(params):
    """The overshoot of the committed table for a set: its own swing and pairs, or those of the latch that drives it.

    fd_ef_shift and fd_bias_mirror hold no switching pair; they sit beside the
    committed fd_ecl_latch and are judged with its overshoot.
    """
    from . import overshoot

    source = params if params.topology in ("ecl_latch", "ecl_div2") else companion("fd_ecl_latch")
    pairs = {"nx.%s" % role: source.nx[role] for role in ("data", "hold")}
    try:
        return overshoot.load().lookup(source.swing, pairs)
    except overshoot.OutsideTable as error:
        key = error.key if source is params else "%s %s" % (source.cell, error.key)
        raise HeadroomError(params.path, key, str(error))


def device_breaches(report, overshoot_v):
    """Every broken device rule as (device, rule, message, condition)."""
    found = []
    for entry in report.devices.values():
        if entry.vce_max + overshoot_v > VCE_LIMIT:
            condition, phase = entry.vce_max_at
            found.append((entry.name, "ceiling", "VCE %.4f V at %s (%s) and %.1f mV of switching overshoot exceed the "
                          "%.1f V limit" % (entry.vce_max, condition, phase, overshoot_v * 1e3, VCE_LIMIT), condition))
        if entry.role in SATURATION_ROLES:
            if entry.vce_min < VCE_FLOOR:
                condition, phase = entry.vce_min_at
                found.append((entry.name, "floor", "VCE %.3f V at %s (%s) is under %.2f V"
                              % (entry.vce_min, condition, phase, VCE_FLOOR), condition))
            if entry.vbc_max >= VBC_CEILING:
                condition, phase = entry.vbc_max_at
                found.append((entry.name, "forward", "forward VBC %.3f V at %s (%s) is not under %.2f V"
                              % (entry.vbc_max, condition, phase, VBC_CEILING), condition))
    return found


def judge(report, overshoot_v):
    """Every device past the limit less the overshoot, and every level-2 or level-3 device near saturation."""
    return [(name, message) for name, _, message, _ in device_breaches(report, overshoot_v)]


def breaches(report):
    """Every broken device and window rule of a plan, with the overshoot that it was planned with."""
    found = device_breaches(report, report.overshoot)
    if report.window:
        found += [(key, "window", message, None) for key, message in judge_window(report.window)]
    return found


def level_problems(report, bare, drop):
    """Problems of a filtered plan, each keyed by filter_drop where the same plan with VCCF at VCC does not have it.

    bare gives that plan, which is solved only when the filtered plan has a problem.
    """
    found = breaches(report)
    if not found:
        return []
    known = {(key, rule) for key, rule, _, _ in breaches(bare())}
    problems = []
    for key, rule, message, condition in found:
        if (key, rule) in known:
            problems.append((key, message))
            continue
        if condition is None:
            where = "the filter's drop of %.0f mV at tt" % (drop * 1e3)
        else:
            where = "VCCF at %.3f V behind the filter's drop of %.0f mV at tt" % (report.figures[condition]["vccf"],
                                                                               drop * 1e3)
        problems.append(("filter_drop", "%s: %s, with %s" % (key, message, where)))
    return problems


def window(tail_low, sink_high, overshoot_v):
    """Slack of the tail above saturation at the low supply and of the sinks under the limit less the overshoot at the high one."""
    ceiling = VCE_LIMIT - overshoot_v
    tail_slack = min(tail_low) - VCE_FLOOR
    sink_slack = ceiling - max(sink_high)
    return {"tail_slack": tail_slack, "sink_slack": sink_slack, "width": tail_slack + sink_slack}


def companion(cell):
    return parameter_sets.load(PROJECT / "cells" / cell / (cell + ".yaml"))


def latch_plan(latch_params, latch_design, bias_design, bias_params, conditions_, supply=None, filtered=True):
    """The static level plan of a latch set, before it is judged; supply is the slice whose filter feeds the latch."""
    figures = {}
    plans = {}

    # VB is loaded by the tails that the mirror was centred for, which copy its
    # own diode and emitter resistor; a variant's tail only draws from that VB
    load, load_emitter = bias_design.device("QR"), bias_design.device("RE")

    def phases_at(condition):
        if condition not in plans:
            vb = bias_point(bias_design, load, load_emitter, bias_params.vb_loads, condition)
            phases, values = latch_phases(latch_design, condition, vb, supply, filtered)
            figures[condition] = dict(values, vb=vb)
            plans[condition] = phases
        return plans[condition]

    report = evaluate(latch_design, phases_at, conditions_)
    report.figures = figures
    return report, phases_at, figures


def latch_study(latch_params, latch_design, bias_design, bias_params, conditions_=None, supply=None):
    conditions_ = conditions_ or conditions()
    overshoot_v = switching_overshoot(latch_params)

    def levels(filtered):
        report, phases_at, figures = latch_plan(latch_params, latch_design, bias_design, bias_params, conditions_,
                                                supply, filtered)
        report.overshoot = overshoot_v
        report.window = latch_window(phases_at, conditions_, overshoot_v)
        return report

    report = levels(True)
    figures = report.figures
    report.problems = level_problems(report, lambda: levels(False), latch_params.filter_drop)

    # the resistors at every corner, temperature and supply end
    for condition in conditions_:
        values = figures[condition]
        report.swings.append((condition, values["swing"], values["swing"] / latch_params.swing - 1))
    report.problems += judge_spread(report.swings, SWING_TOLERANCE, "%s loads give a swing" % latch_params.resistor)
    return current_spread(report, figures, conditions_, "tail", latch_params.tail_current,
                          "%s emitter resistors give a tail current" % latch_params.resistor)


def latch_window(phases_at, conditions_, overshoot_v):
    """Window between the tail at the low supply and the sinks at the high one, empty where either is not planned."""
    tail_low, sink_high = [], []
    for condition in conditions_:
        for phase, nodes in phases_at(condition):
            if condition.vcc == min(SUPPLIES):
                tail_low.append(nodes["ET"] - nodes["NT"])
            if condition.vcc == max(SUPPLIES):
                sink_high += [nodes["K%s%s" % (kind, side)] - nodes["N%s%s" % (kind, side)]
                              for kind in "FG" for side in "12"]
    if tail_low and sink_high:
        return window(tail_low, sink_high, overshoot_v)
    return {}


def judge_window(width):
    if width["width"] < WINDOW_FLOOR:
        return [("QT", "window of %.0f mV between tail saturation at %.3f V and sink VCE at %.3f V is under %.0f mV"
                 % (width["width"] * 1e3, min(SUPPLIES), max(SUPPLIES), WINDOW_FLOOR * 1e3))]
    return []


def judge_spread(rows, tolerance, what, key="resistor"):
    """Rows of (condition, value, relative error) that leave a tolerance."""
    return [(key, "%s of %+.1f %% at %s, outside %.0f %%" % (what, error * 100, condition, tolerance * 100))
            for condition, value, error in rows if abs(error) > tolerance]


def bias_study(bias_params, bias_design, latch_design, conditions_=None):
    conditions_ = conditions_ or conditions()
    # a tail past Nx 10 is drawn in parallel, and the plan takes its whole Nx
    tail = merged(latch_design.devices)["QT"]
    tail_emitter = latch_design.device("RT")
    figures = {}

    def phases_at(condition):
        vb = bias_point(bias_design, tail, tail_emitter, bias_params.vb_loads, condition)
        phases, values = bias_phases(bias_design, condition, vb)
        current = degenerated_current(condition, vb, tail.nx, resistance(tail_emitter, condition))
        figures[condition] = dict(values, vb=vb, tail=current)
        return phases

    report = evaluate(bias_design, phases_at, conditions_)
    report.overshoot = switching_overshoot(bias_params)
    report.problems = judge(report, report.overshoot)
    return current_spread(report, figures, conditions_, "tail", bias_params.tail_current,
                          "the %s reference gives a tail current" % bias_params.resistor)


def current_spread(report, figures, conditions_, key, target, what):
    """A current of the plan at every condition against the parameter set, judged against the tolerance."""
    for condition in conditions_:
        value = figures[condition][key]
        report.currents.append((condition, value, value / target - 1))
    report.problems += judge_spread(report.currents, CURRENT_TOLERANCE, what)
    report.figures = figures
    return report


def refuse(params, problems):
    if problems:
        key, message = problems[0]
        raise HeadroomError(params.path, key, message, problems[1:])


def geometry_problems(design):
    """Resistors whose derived length is below the kit's minimum, keyed by the parameter that sets them."""
    problems = []
    for device in design.devices:
        if getattr(device, "model", None) not in resistors.MODELS:
            continue
        problem = resistors.short_of_minimum(device.model, device.ohms, device.w, device.l)
        if problem:
            problems.append((device.key or "resistor", "%s resistor %s: %s" % (device.role, device.name, problem)))
    return problems


def density_problems(design, figures, temp=template.RAIL_TEMPERATURE):
    """RFIL at the largest current of the plan against the kit's current per um of width, derated to a hot die."""
    resistor = merged(design.devices).get(supply_filter.RESISTOR_NAME)
    if resistor is None:
        return []
    if not figures:
        raise HeadroomError(design.cell, resistor.name, "the level plan gives no filter current")
    condition, current = max(((condition, values["filter_current"]) for condition, values in figures.items()),
                             key=lambda item: (item[1], str(item[0])))
    derating = template.density_derating(temp) if temp > template.DENSITY_RATED_C else 1.0
    limit = resistors.MODELS[resistor.model]["amps_per_um"] * derating
    density = current / (resistor.w * 1e6)
    if density > limit:
        return [(resistor.name, "%.3f mA at %s is %.3f mA per um of its %.2f um width, over the kit's %.3f mA per um "
                 "at %g C" % (current * 1e3, condition, density * 1e3, resistor.w * 1e6, limit * 1e3, temp))]
    return []


def study(params, design):
    """The headroom study of a cell, with the companion cells it needs from the project.

    VB always comes from the committed fd_bias_mirror, centred for the committed
    latch, because that is the mirror a user places beside any variant.
    """
    from . import topology

    if params.topology == "ecl_latch":
        bias_params = companion("fd_bias_mirror")
        return latch_study(params, design, topology.build(bias_params), bias_params)
    if params.topology == "bias_mirror":
        latch_design = topology.build(companion("fd_ecl_latch"))
        return bias_study(params, design, latch_design)
    if params.topology == "ecl_div2":
        return copies_study(params, design)
    if params.topology == "ef_shift":
        bias_params = companion("fd_bias_mirror")
        # the latch that drives the shifter drops what the shifter drops, as every slice of an array does
        latch_params = replace(companion("fd_ecl_latch"), filter_drop=params.filter_drop)
        latch_design = topology.build(latch_params)
        return shift_study(params, design, latch_params, latch_design, topology.build(bias_params), bias_params)
    raise HeadroomError(params.path, "topology", "no headroom study for %s" % params.topology)


def copies_study(params, design, conditions_=None):
    """A cell made of latch copies: each copy runs at the levels of one latch of the same set, behind the cell's filter."""
    from . import topology

    latch_design = topology.ecl_latch.build(params)
    bias_params = companion("fd_bias_mirror")
    single = latch_study(params, latch_design, topology.build(bias_params), bias_params, conditions_, supply=design)
    report = Report(design.cell, currents=single.currents, swings=single.swings, window=single.window,
                    problems=list(single.problems), overshoot=single.overshoot)
    report.figures = single.figures
    for device in design.devices:
        if device.model != "npn13G2":
            continue
        original = single.devices.get(device.name[1:])
        if original is None or device.name[0] not in "MS":
            raise HeadroomError(params.path, device.name, "is no copy of a latch device, so the level plan gives no figure")
        copy = DeviceReport(**dict(original.__dict__))
        copy.name = device.name
        report.devices[device.name] = copy
    return report


def shift_phases(design, condition, vb, level_a, swing, filtered=True):
    devices = merged(design.devices)
    vccf, filter_current = filtered_supply(design, condition, vb, filtered)
    sink = degenerated_current(condition, vb, devices["QSG1"].nx, resistance(devices["REG1"], condition))
    phases = []
    for state in (1, 0):
        a, an = (level_a, level_a - swing / 2) if state else (level_a - swing / 2, level_a)
        nodes = {"VCC": condition.vcc, "VCCF": vccf, "VEE": 0.0, "VB": vb, "A": a, "AN": an}
        for side, base, name in (("1", a, "B"), ("2", an, "BN")):
            stage, output = level_b_nodes(devices, condition, vb, "", side, base, sink, vccf)
            nodes.update(stage)
            nodes[name] = output
        phases.append(("A=%d" % state, nodes))
    return phases, {"sink": sink, "level_b": phases[0][1]["B"], "vccf": vccf, "filter_current": filter_current}


def shift_study(params, design, latch_params, latch_design, bias_design, bias_params, conditions_=None):
    conditions_ = conditions_ or conditions()
    # a tail past Nx 10 is drawn in parallel, and the plan takes its whole Nx
    tail = merged(latch_design.devices)["QT"]
    tail_emitter = latch_design.device("RT")
    overshoot_v = switching_overshoot(params)

    # the plan without the filter takes the driving latch without its filter too
    def levels(filtered):
        figures = {}
        plans = {}

        def phases_at(condition):
            if condition not in plans:
                vb = bias_point(bias_design, tail, tail_emitter, bias_params.vb_loads, condition)
                latch = latch_phases(latch_design, condition, vb, filtered=filtered)[1]
                phases, values = shift_phases(design, condition, vb, latch["level_a"], latch["swing"], filtered)
                figures[condition] = dict(values, vb=vb, latch_level_b=latch["level_b"])
                plans[condition] = phases
            return plans[condition]

        report = evaluate(design, phases_at, conditions_)
        report.overshoot = overshoot_v
        report.figures = figures
        return report

    report = levels(True)
    figures = report.figures
    report.problems = level_problems(report, lambda: levels(False), params.filter_drop)
    return current_spread(report, figures, conditions_, "sink", params.follower_current,
                          "%s emitter resistors give a sink current" % params.resistor)


def check(params, design):
    """Refuse a set for every headroom and resistor-geometry problem at once."""
    problems = geometry_problems(design)
    report = None
    try:
        report = study(params, design)
    except ValueError as error:
        # a resistor far below its minimum can leave the plan without a solution
        if not problems:
            raise
        problems.append(("headroom", "no level plan with these resistors: %s" % error))
    else:
        problems += report.problems + density_problems(design, report.figures)
    refuse(params, problems)
    return report


# tables for the documents

def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def device_rows(report):
    rows = []
    for entry in report.devices.values():
        condition, phase = entry.vce_max_at
        rows.append([entry.name, entry.role, "%.3f" % entry.vce_min, "%.3f" % entry.vce_max,
                     "%s, %s" % (condition, phase), "%.3f" % entry.vbc_max])
    return rows


def rst(report):
    lines = table(["device", "role", "VCE min (V)", "VCE max (V)", "largest VCE at", "VBC max (V)"], device_rows(report))
    lines.append("")
    rows = [[str(condition), "%.1f" % (current * 1e6), "%+.1f" % (error * 100)] for condition, current, error in report.currents]
    lines += table(["condition", "tail current (uA)", "error (%)"], rows)
    if report.swings:
        lines.append("")
        rows = [[str(condition), "%.3f" % swing, "%+.1f" % (error * 100)] for condition, swing, error in report.swings]
        lines += table(["condition", "swing (V)", "error (%)"], rows)
    if any("vccf" in values for values in report.figures.values()):
        lines.append("")
        rows = [[str(condition), "%.1f" % (values["filter_current"] * 1e6), "%.4f" % values["vccf"],
                 "%.1f" % ((condition.vcc - values["vccf"]) * 1e3)] for condition, values in report.figures.items()]
        lines += table(["condition", "filter current (uA)", "VCCF (V)", "drop (mV)"], rows)
    if report.window:
        lines.append("")
        lines += table(["window", "mV"], [["tail slack at %.3f V" % min(SUPPLIES), "%.0f" % (report.window["tail_slack"] * 1e3)],
                                          ["sink slack at %.3f V" % max(SUPPLIES), "%.0f" % (report.window["sink_slack"] * 1e3)],
                                          ["width", "%.0f" % (report.window["width"] * 1e3)]])
    return lines


INTRODUCTION = """\
Headroom
========

Every npn13G2 of a cell is checked against its VCE limit from a DC level plan
of the cell, not from one case that is assumed to bind. The plan takes VBE and
beta from ``flint_divider/data/vbe_npn13g2.csv``, which ``tools/vbe_table.py``
measures from the kit's models, and the resistors from the kit's sheet
resistance, spread and temperature coefficients. It solves the bias mirror
with VB loaded by the parameter set's count of tails and sinks, then sets every
node of each phase of the cell (transparent and holding, with either output
state).
The emitter node of a pair that carries no current is taken at both ends of
its range, one on-current VBE and 0.4 V below the higher base.

The loads, level-A followers and level-B collector resistors of a
current-mode slice hang from VCCF, behind the slice's supply filter. At every
point the plan sets VCCF to VCC less the filter resistor at that corner and
temperature times the slice's current there, the sum of the collector
currents of its tails and sinks. The drop that the parameter set states at tt,
27 C and 3.3 V therefore scales with the current, from 45 mV to 53 mV in
fd_ecl_latch at 50 mV.

Each cell is evaluated at the tt corner (typical models) and the ss corner
(wcs models), at 27 C and 125 C, and at VCC = 3.135 V and 3.465 V. A parameter
set is refused when any VCE and the switching overshoot of its swing and pair
Nx exceed the 1.6 V limit, when a clock, tail or sink device has VCE under
0.35 V or forward VBC of 0.3 V or more, when the window between tail
saturation at 3.135 V and sink VCE at 3.465 V (under the same limit less the
overshoot) is under 50 mV, or when the tail current leaves 15 % or the swing
20 % of the parameter set at any of these points. The overshoot comes from
``flint_divider/data/overshoot.csv``, which ``tools/overshoot_table.py``
measures with the schematic vce bench at ss, 27 C and VCC 3.465 V. A set
between its grid points takes the larger neighbour, and a set outside it is
refused. fd_ef_shift and fd_bias_mirror hold no switching pair and are judged
with the overshoot of the committed fd_ecl_latch.

A problem that the same plan with VCCF at VCC does not have is refused under
the key filter_drop, with the device, the point and VCCF there. A bisection
of the drop on the committed fd_ecl_latch put its bound at 169 mV, where the
tail's forward VBC reaches 0.3 V at ss, 27 C and 3.135 V, and
``tests/test_headroom.py`` (test_a_drop_past_the_bound_is_refused) passes the
set at 168 mV and refuses it at 179 mV. fd_ef_shift, planned behind a latch of
its own drop, reaches the bound at 361 mV, where the forward VBC of its sinks
reaches 0.3 V at tt, 27 C and 3.135 V. The filter
resistor's largest current over the plan is also held under the 1.2 mA per um
of width that the kit allows rppd at 105 C, derated to 125 C.

The plan was compared with an ngspice operating point of the schematic
netlists by ``tests/test_headroom.py`` (test_plan_against_operating_point) at
tt, 27 C, 3.135 V, at ss, 125 C, 3.465 V and at ss, 27 C, 3.465 V, where the
off level-1 pair peaks. The test bounds the difference at 20 mV on seven
devices of fd_ecl_latch and at 2 mV on VCCF. In the run that accompanied this
document the largest difference was 15.8 mV (QSF1 at ss, 125 C, 3.465 V), the
off data device QD2 at ss, 27 C, 3.465 V read 1.533 V in the plan and 1.531 V
in ngspice, and VCCF differed by 0.3 mV at most.

The tables below were written by ``flint-divider headroom`` from the committed
parameter sets.
"""


def cold_rows(report):
    rows = []
    for entry in sorted(report.devices.values(), key=lambda device: -device.vce_max)[:2]:
        condition, phase = entry.vce_max_at
        rows.append([entry.name, entry.role, "%.3f" % entry.vce_max, "%s, %s" % (condition, phase)])
    return rows


def document(source_note="flint-divider headroom"):
    from . import topology

    latch_params = companion("fd_ecl_latch")
    bias_params = companion("fd_bias_mirror")
    latch_design = topology.build(latch_params)
    bias_design = topology.build(bias_params)
    latch_report = latch_study(latch_params, latch_design, bias_design, bias_params)
    bias_report = bias_study(bias_params, bias_design, latch_design)
    cold = latch_study(latch_params, latch_design, bias_design, bias_params,
                       conditions(temperatures=(-40.0,)))

    lines = [".. generated by %s from cells/*/*.yaml; do not edit" % source_note, "", INTRODUCTION]
    lines += ["fd_ecl_latch", "------------", ""]
    lines += ["Devices, with the largest VCE of each and where it occurs.", ""]
    lines += rst(latch_report)
    lines += ["", "fd_bias_mirror", "--------------", ""]
    lines += ["The reference resistor is centred so that the middle of the tail current's",
              "spread over all eight points is the parameter set's tail current.", ""]
    lines += rst(bias_report)
    lines += ["", "Below the signed range", "----------------------", ""]
    lines += ["At -40 C the off level-1 pair of fd_ecl_latch comes closest to the limit.",
              "This is a stretch figure and refuses nothing.", ""]
    lines += table(["device", "role", "VCE max (V)", "at"], cold_rows(cold))
    return "\n".join(lines) + "\n"
