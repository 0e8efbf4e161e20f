from pathlib import Path

import yaml

from . import characterise, headroom, measure, template, topology
from .headroom import table
from . import params as parameter_sets
from .layout import array as array_layout
from .topology import supply_filter

# what the count of a divider holds for
SLOW_EDGES = ("The count holds for inputs with fast edges, as in the count rows (20 ps edges). A slow input, such as a "
              "sine of a few hundred megahertz or a clock with 1 ns edges, is miscounted, because with the clock near "
              "balance both latches are partly transparent and the loop oscillates.")

# the conditions of the measured tables
DRIVEN = "Inputs come from ideal sources at the drive levels of flint_divider/levels.py, and the outputs are open."
IN_PLACE = ("A slice that drives another, as in fd_ecl_chain4, is slower, and the table of fd_ecl_chain4 gives the "
            "figures in place.")

FUNCTIONS = {
    "ecl_latch": "Series-gated ECL latch. While CK is high the data pair steers the tail current and Q follows D. "
                 "While CK is low the hold pair, fed back from the level-A followers, keeps the state. Q and QN are "
                 "at level A, QB and QBN one VBE lower at level B.",
    "ecl_div2": "Master-slave divide-by-2. Two fd_ecl_latch circuits share the slice, the slave is a translated copy "
                "of the master, and the feedback from QN to the master's data input and the clock crossover are "
                "routed inside. Q toggles on every falling edge of CK. " + SLOW_EDGES,
    "ef_shift": "Emitter-follower level shifter. A and AN at level A come out one VBE lower on B and BN at level B, "
                "where they can clock the next divider. The modulus pair passes through.",
    "bias_mirror": "Mirror bias cell. A reference resistor from VCC feeds a diode-connected npn13G2 with its emitter "
                   "resistor, whose base and collector drive the tail bias rail VB of every tail and sink in an "
                   "array. The signal, clock and modulus pairs pass through.",
    "ecl_chain4": "Divide-by-4 array: fd_bias_mirror, fd_ef_shift and two fd_ecl_div2 slices abutted left to right. "
                  "SP at level A is shifted to level B and clocks the first divider, whose QB output clocks the "
                  "second. " + SLOW_EDGES,
}

# why each device is drawn, by role and by the stage it belongs to
REASONS = {
    ("data", ""): "level-1 data pair, steers the tail current by D while the latch's clock is high",
    ("hold", ""): "level-1 hold pair, keeps the state from the level-A outputs while the latch's clock is low",
    ("clock", ""): "level-2 clock pair, selects the data or the hold pair",
    ("tail", ""): "level-3 tail current source, mirrored from VB",
    ("load", ""): "collector load, sets the swing with the tail current",
    ("emitter", "tail"): "tail emitter resistor, sets the tail current from VB",
    ("emitter", "follower"): "emitter resistor of the level-A follower's sink",
    ("emitter", "levelb"): "emitter resistor of the level-B follower's sink",
    ("emitter", "reference"): "emitter resistor of the reference, a copy of the tail's",
    ("follower", "follower"): "level-A emitter follower, drives Q and the hold pair",
    ("follower", "levelb"): "level-B follower, drives QB for the next clock pair",
    ("sink", "follower"): "current sink of the level-A follower, biased from VB",
    ("sink", "levelb"): "current sink of the level-B follower, biased from VB",
    ("shift", "follower"): "level-shift resistor under the level-A follower, keeps its sink under the VCE limit",
    ("shift", "levelb"): "level-shift resistor under the level-B follower, keeps its sink under the VCE limit",
    ("collector", "levelb"): "collector resistor of the level-B follower, keeps it under the VCE limit",
    ("reference", "reference"): "reference branch: resistor from VCC and diode-connected npn13G2 that set VB",
    ("filter", ""): "supply filter resistor from VCC to VCCF, drops filter_drop at tt",
    ("decoupling", ""): "supply filter MIM capacitor from VCCF to VEE, supplies the switching current's pulses",
    ("reservoir", ""): "MIM from the shared collector node of the level-B followers to VEE, supplies the charge "
                       "of the next clock pair at each slave transition",
}

# why the master of fd_ecl_div2 has no level-B stage, and why the slave's level-B followers share a MIM
MASTER_LEVEL_B = ("The master has no level-B stage. Its QB and QBN would drive no port, and the stage would draw "
                  "0.3 mA of DC current through two followers and their sinks. At every slave transition the "
                  "slave's level-B followers charge the clock pair of the next divider, and a master transition "
                  "charges nothing like it. The two followers therefore share one collector node, SKC, which SCKC "
                  "holds to VEE. They draw that charge from SCKC, and VCCF refills it through SRC1 and SRC2 in "
                  "parallel with a time constant of %.1f ns, several half periods of the ripple clock, so that both "
                  "half periods draw the same charge from VCC. The imbalance in the Measured table is taken with QB "
                  "and QBN clocking a further fd_ecl_div2. With each follower's collector behind its own resistor "
                  "and no SCKC, signoff sim of the same bench at commit e9a6e0a gave 0.72 %% at tt and 0.89 %% at ss, "
                  "against the 0.5 %% limit." % (supply_filter.RESERVOIR_TIME * 1e9))

FIGURES = {
    "swing_v": ("differential swing (V)", "settled level of Q - QN before each output crossing, high less low"),
    "tail_ua": ("tail current (uA)", "mean V(NT) over the extracted tail emitter resistor at the corner"),
    "delay_ps": ("delay (ps)", "median time from the input crossing to the next output crossing (50 % points)"),
    "toggle_max_ghz": ("maximum toggle rate (GHz)", None),
    "toggle_swing_v": ("output swing at the toggle rate (V)", None),
    "toggle_swing_pct": ("output swing at the toggle rate (% of 1 GHz)", None),
    "itotal_ma": ("supply current (mA)", "mean I(VCC) over whole output cycles"),
    "power_mw": ("power (mW)", "supply current times VCC"),
    "ripple_pct": ("ripple (% of mean)", None),
    "ripple_ua": ("ripple (uA peak to peak)", None),
    "imbalance_pct": ("half-period imbalance (% of mean)", None),
    "ripple_mim_low_pct": ("ripple with the MIM at 1.35 fF/um2 (% of mean)", None),
    "vb_v": ("VB (V)", "operating point with VB loaded by vb_loads tails of the latch's size"),
    "level_b_v": ("level B high (V)", "settled high level of B"),
}


def heading(text, mark):
    return [text, mark * len(text), ""]


def stage(device):
    """The kind of stage a device's placement group names: follower, levelb, reference, tail or none."""
    # the master's and the slave's groups carry an M or S in front
    group = device.group[1:] if device.group[:1] in ("M", "S") and device.group[1:2].islower() else device.group
    for kind in ("follower", "levelb", "reference", "tail"):
        if group.startswith(kind):
            return kind
    return ""


def reason(design, device):
    kind = stage(device)
    for key in ((device.role, kind), (device.role, "")):
        if key in REASONS:
            return REASONS[key]
    raise KeyError("%s: no reason is written for device %s (role %s)" % (design.cell, device.name, device.role))


def size(device):
    if device.model == "npn13G2":
        return "Nx = %d" % device.nx
    text = "w = %.2f um, l = %.3f um" % (device.w * 1e6, device.l * 1e6)
    return text + (", b = %d" % device.b if device.b else "")


def device_rows(design):
    groups = {}
    for device in design.devices:
        key = (device.model, size(device), reason(design, device))
        groups.setdefault(key, []).append(device.name)
    return [[", ".join(names), model, text, why] for (model, text, why), names in groups.items()]


def headroom_rows(report):
    roles = {}
    for entry in report.devices.values():
        roles.setdefault(entry.role, []).append(entry)
    rows = []
    for role, entries in roles.items():
        top = max(entries, key=lambda entry: entry.vce_max)
        low = min(entries, key=lambda entry: entry.vce_min)
        condition, phase = top.vce_max_at
        rows.append([role, "%.3f (%s)" % (top.vce_max, top.name), "%s, %s" % (condition, phase),
                     "%.3f (%s)" % (low.vce_min, low.name)])
    return rows


def method(name, kind):
    if name == "swing_v" and kind == "ecl_latch":
        return ("mean of Q - QN over the 200 ps before each rising clock, a window that holds the data edge of the "
                "hold phase; the level held through the hold phase is lower at ss")
    if name == "toggle_max_ghz":
        return "highest input rate that divides from every start state and keeps the swing (section Toggle rate)"
    if name == "toggle_swing_v":
        return "smallest peak-to-peak of QB - QBN over the start states at that rate (section Toggle rate)"
    if name == "toggle_swing_pct":
        return "the same over the largest of the start states at %g GHz" % (characterise.WINDOW[0] / 1e9)
    if name == "ripple_mim_low_pct":
        return "ripple as above at tt, with the kit's cap_bcs MIM, 0.9 of its typical capacitance"
    if name in ("ripple_pct", "ripple_ua", "imbalance_pct"):
        bench = characterise.bench("divider")
        return ("the largest over the %d start states of the div2 bench's sine run: %g GHz, %g mV each side at "
                "level B, QB and QBN clocking a further fd_ecl_div2, %d cycles after %g ns, %g ps step"
                % (len(bench.STARTS), bench.RIPPLE_CLOCK / 1e9, bench.RIPPLE_AMPLITUDE * 1e3, bench.RIPPLE_CYCLES,
                   bench.RIPPLE_SETTLE * 1e9, bench.RIPPLE_STEP * 1e12))
    if name == "itotal_ma" and kind == "bias_mirror":
        return "I(VCC) of the reference branch at the operating point"
    if name == "tail_ua" and kind == "bias_mirror":
        return "collector current of one of the vb_loads tails at the operating point"
    if name in ("swing_v", "delay_ps", "itotal_ma", "tail_ua") and kind in ("ecl_div2", "ecl_chain4"):
        return FIGURES[name][1] + ", in the count run at %g GHz from start state %s" % (
            characterise.WINDOW[0] / 1e9, characterise.bench("divider").STARTS[0].label)
    if name in ("swing_v", "delay_ps", "itotal_ma", "tail_ua", "level_b_v"):
        return FIGURES[name][1] + ", %d cycles at %g GHz" % (characterise.CYCLES, characterise.CLOCK / 1e9)
    return FIGURES[name][1]


def measured_rows(kind, rows):
    by_corner = {row["corner"]: row for row in rows}
    lines = []
    for name in characterise.FIGURES[kind]:
        if name in ("toggle_schematic_ghz", "toggle_schematic_swing_v"):
            continue
        label = FIGURES[name][0]
        values = []
        for corner in ("tt", "ss"):
            value = by_corner[corner][name]
            if corner not in characterise.FIGURE_CORNERS.get(name, (corner,)):
                values.append("not run")
                continue
            if value is None:
                raise characterise.CharacteriseError("the table has no %s at %s" % (name, corner))
            values.append(characterise.FORMATS[name] % value)
        lines.append([label] + values + [method(name, kind)])
    return lines


def toggle_lines(cell, design, rows):
    """The search of the toggle rate and its result on the schematic and extracted netlists, side by side."""
    low, high = characterise.WINDOW
    steps = characterise.SEARCH_STEPS
    module = characterise.bench("divider")
    labels = [start.label for start in module.STARTS]
    sources = characterise.netlist_sources(cell, design, "build", schematic=True)
    names = [str(path.relative_to(parameter_sets.PROJECT)) for path in sources]
    listed = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
    arrays = (" The second divider, clocked by the first one's slave, starts with its holding latch in the start "
              "state and its transparent latch following its input." if len(module.DIVIDERS[cell].latches) > 1 else "")
    lines = heading("Toggle rate", "=")
    lines += ["The maximum toggle rate is the highest input rate at which the output divides by exactly %d from each "
              "of %d start states and keeps a swing of at least %g %% of its swing at %g GHz, so that it can clock "
              "the next stage. The start states %s set the master (m) and the slave (s) to 0 or 1, and the input "
              "starts low where the two are equal and high where they differ, so that no latch starts against its "
              "own input.%s The swing of a run is the smallest peak-to-peak of QB - QBN between two adjacent half "
              "cycles that it counts, and the swing at %g GHz is the largest over the start states. The rate is "
              "found by bisection from %g to %g GHz in %d steps, to %.2f GHz. The input is a square wave with %g ps "
              "edges (a quarter period above %g GHz), and each run counts %d output cycles, or %g ns at the foot of "
              "the window, after %g ns. The same search is run on build/extracted/%s.spice and on the committed "
              "schematic netlists, which carry no wiring: %s. The placement's goal is an extracted rate of at least "
              "%d %% of the schematic's."
              % (characterise.RATIOS[design.kind], len(labels), measure.SWING_SHARE * 100, low / 1e9,
                 ", ".join(labels[:-1]) + " and " + labels[-1], arrays, low / 1e9, low / 1e9, high / 1e9, steps,
                 (high - low) / 2 ** steps / 1e9, characterise.EDGE * 1e12, 1 / (4 * characterise.EDGE) / 1e9,
                 characterise.OUTPUT_CYCLES[design.kind], characterise.COUNT_LIMIT * 1e9, characterise.SETTLE * 1e9,
                 cell, listed, round(characterise.TOGGLE_GOAL * 100)), ""]
    table_rows = []
    columns = ("toggle_schematic_ghz", "toggle_max_ghz", "toggle_schematic_swing_v", "toggle_swing_v",
               "toggle_swing_pct")
    for row in rows:
        if any(row.get(name) is None for name in columns):
            raise characterise.CharacteriseError("the table has no toggle rates and swings at %s" % row["corner"])
        schematic, extracted = row["toggle_schematic_ghz"], row["toggle_max_ghz"]
        table_rows.append([row["corner"], "%.2f" % schematic, "%.2f" % extracted, "%.2f" % (extracted / schematic),
                           "%.4f" % row["toggle_schematic_swing_v"], "%.4f" % row["toggle_swing_v"],
                           "%.1f" % row["toggle_swing_pct"]])
    lines += table(["corner", "schematic (GHz)", "extracted (GHz)", "extracted / schematic", "schematic swing (V)",
                    "extracted swing (V)", "extracted swing (%% of %g GHz)" % (low / 1e9)], table_rows)
    return lines + [""]


def document(cell, table_path, build_root="build"):
    source = parameter_sets.PROJECT / "cells" / cell / (cell + ".yaml")
    parameter_set = parameter_sets.load(source)
    design = topology.build(parameter_set)
    rows = characterise.read_table(table_path)
    abstract = array_layout.read_abstract(Path(build_root) / "cells" / cell / (cell + ".lef"))
    corners = {row["corner"]: row for row in rows}

    lines = [".. generated by flint-divider datasheet from cells/%s/%s.yaml and %s.csv; do not edit" % (cell, cell, cell), ""]
    lines += ["=" * len(cell), cell, "=" * len(cell), ""]
    lines += [FUNCTIONS[design.kind], ""]
    lines += ["The slice is %.2f um wide and %.2f um high (LEF SIZE), with the rails, VB rail and pin tracks of the "
              "library's slice template." % (abstract.width, template.HEIGHT), ""]

    lines += heading("Ports", "=")
    port_rows = [[port.name, port.direction, port.level or "", port.track or "", port.edge or ""]
                 for port in design.ports]
    lines += table(["port", "direction", "level", "track", "edge"], port_rows) + [""]

    lines += heading("Parameter set", "=")
    data = yaml.safe_load(source.read_text())
    flat = []
    for key, value in data.items():
        if isinstance(value, dict):
            flat += [["%s.%s" % (key, inner), str(item)] for inner, item in value.items()]
        elif isinstance(value, list):
            flat.append([key, ", ".join(str(item) for item in value)])
        else:
            flat.append([key, str(value)])
    lines += table(["key", "value"], flat) + [""]

    if design.kind != "ecl_chain4":
        lines += ["Derived values, computed by the generator:", ""]
        derived = [[name.replace("_ohm", ""), "%.1f" % value] for name, value in design.derived.items()]
        lines += table(["resistor", "ohm"], derived) + [""]
        lines += heading("Devices", "=")
        lines += ["Every device that the cell draws, with its size and the reason it is there.", ""]
        lines += table(["devices", "model", "size", "reason"], device_rows(design)) + [""]
        if design.kind == "ecl_div2":
            lines += [MASTER_LEVEL_B, ""]
        lines += heading("Headroom", "=")
        lines += ["Largest and smallest VCE of each role from the level plan (Headroom document), over both corners, "
                  "27 C and 125 C and VCC = 3.135 V and 3.465 V.", ""]
        lines += table(["role", "largest VCE (V)", "at", "smallest VCE (V)"],
                       headroom_rows(headroom.study(parameter_set, design))) + [""]
    else:
        lines += ["The slices keep their own parameter sets, devices and headroom tables.", ""]

    lines += heading("Wiring", "=")
    nets = characterise.wiring(Path(build_root) / "extracted" / (cell + ".spice"))
    lines += ["Wiring capacitance of the five largest of the %d signal nets, from build/extracted/%s.spice. "
              "Each extracted capacitor counts on both of its nets." % (len(nets), cell), ""]
    largest = nets[:characterise.WIRING_ROWS]
    lines += table(["net", "wiring (fF)"], [[net, "%.1f" % (farads * 1e15)] for net, farads in largest])
    lines += [""]

    lines += heading("Measured", "=")
    tt, ss = corners["tt"], corners["ss"]
    lines += ["Every figure comes from ngspice runs of ``flint-divider char %s`` on build/extracted/%s.spice, "
              "which ``signoff extract signoff/ecl.toml`` writes from the layout. The tt column was run with "
              "typical models at %g C and VCC = %g V, the ss column with wcs HBT, resistor and capacitor models "
              "at %g C and VCC = %g V." % (cell, cell, tt["temp_c"], tt["vcc_v"], ss["temp_c"], ss["vcc_v"]), ""]
    if design.kind in characterise.FED:
        lines += ["VB is fed from an extracted fd_bias_mirror on a supply of its own, so the supply current is the "
                  "cell's alone.", ""]
    else:
        lines += ["The testbench feeds VCC of the whole cell, so the supply current includes every bias branch "
                  "that the cell holds.", ""]
    if design.kind == "ecl_div2":
        lines += [DRIVEN + " The ripple runs are the exception: there QB and QBN clock a further fd_ecl_div2. "
                  + IN_PLACE, ""]
    elif design.kind == "ecl_chain4":
        lines += [DRIVEN, ""]
    elif design.kind != "bias_mirror":
        lines += [DRIVEN + " " + IN_PLACE, ""]
    lines += table(["figure", "tt", "ss", "method"], measured_rows(design.kind, rows)) + [""]
    if design.kind in characterise.RATIOS:
        lines += toggle_lines(cell, design, rows)
    return "\n".join(lines)


def write(cells, build_root="build"):
    written = []
    for cell in cells:
        folder = Path(build_root) / "cells" / cell
        text = document(cell, folder / (cell + ".csv"), build_root)
        path = folder / (cell + ".rst")
        path.write_text(text)
        written.append(path)
    return written
