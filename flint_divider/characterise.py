import concurrent.futures
import csv
import functools
import importlib.util
import io
import os
import shutil
import statistics
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import levels, measure, resistors, spice, topology, xschem
from . import params as parameter_sets

PROJECT = parameter_sets.PROJECT
LIMITS = PROJECT / "signoff" / "ecl.limits.toml"
MODELS = Path("libs.tech") / "ngspice" / "models"

# the toggle-rate search, over the window of measure.search_rate
WINDOW = (measure.RATE_LOW, measure.RATE_HIGH)
SEARCH_STEPS = measure.RATE_STEPS
EDGE = 20e-12
SETTLE = 2e-9
# output cycles counted from each start state at each rate; the array's runs are four times as long per output cycle
OUTPUT_CYCLES = {"ecl_div2": 8, "ecl_chain4": 4}
# the count window is cut to this at the foot of the search, whose runs settle at once and would otherwise take a
# third of the characterisation's run time
COUNT_LIMIT = 8e-9
HYSTERESIS = 0.03

COLUMNS = ("corner", "vcc_v", "temp_c", "swing_v", "tail_ua", "delay_ps", "toggle_max_ghz", "toggle_swing_v",
           "toggle_swing_pct", "toggle_schematic_ghz", "toggle_schematic_swing_v", "itotal_ma", "power_mw",
           "ripple_pct", "ripple_ua", "imbalance_pct", "ripple_mim_low_pct", "vb_v", "level_b_v")
FORMATS = {"vcc_v": "%.3f", "temp_c": "%g", "swing_v": "%.4f", "tail_ua": "%.1f", "delay_ps": "%.1f",
           "toggle_max_ghz": "%.2f", "toggle_swing_v": "%.4f", "toggle_swing_pct": "%.1f",
           "toggle_schematic_ghz": "%.2f", "toggle_schematic_swing_v": "%.4f", "itotal_ma": "%.3f",
           "power_mw": "%.2f", "ripple_pct": "%.2f", "ripple_ua": "%.1f", "imbalance_pct": "%.3f", "ripple_mim_low_pct": "%.2f", "vb_v": "%.4f",
           "level_b_v": "%.4f"}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    res: str
    cap: str
    mos: str
    vdd: float
    temp: float
    params: tuple = ()


@dataclass
class Job:
    cell: str
    corner: Corner
    header: Path
    netlist: Path
    folder: Path
    parameter_set: object = None
    design: object = None
    figures: dict = field(default_factory=dict)


def corners(path=LIMITS):
    """The signed corners of the specification, as signoff runs them."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError("cannot read the corners of %s: %s" % (path, error))
    found = []
    for entry in data.get("corner", []):
        try:
            typical = entry["process"] == "tt"
            found.append(Corner(entry["name"], entry.get("hbt", "typ" if typical else "wcs"),
                                entry.get("res", "typ" if typical else "wcs"),
                                entry.get("cap", "typ" if typical else "wcs"), entry["process"],
                                float(entry["vdd"]), float(entry["temp"]),
                                tuple(sorted(entry.get("params", {}).items()))))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError("%s: a corner cannot be read: %s" % (path, error))
    if [corner.name for corner in found] != ["tt", "ss"]:
        raise CharacteriseError("%s: expected the corners tt and ss, found %s"
                                % (path, ", ".join(corner.name for corner in found) or "none"))
    return found


def header_text(corner, kit):
    models = Path(kit) / MODELS
    if not (models / "cornerHBT.lib").is_file():
        raise CharacteriseError("the kit's ngspice models are not under %s" % models)
    lines = ["* %s" % corner.name,
             ".lib %s mos_%s" % (models / "cornerMOSlv.lib", corner.mos),
             ".lib %s res_%s" % (models / "cornerRES.lib", corner.res),
             ".lib %s cap_%s" % (models / "cornerCAP.lib", corner.cap),
             ".lib %s hbt_%s" % (models / "cornerHBT.lib", corner.hbt),
             ".temp %g" % corner.temp,
             ".param vdd=%g" % corner.vdd]
    lines += [".param %s=%g" % (name, value) for name, value in corner.params]
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)
def bench(name):
    """A bench script of benches/, loaded as a module so that its decks are shared with signoff's runs."""
    path = PROJECT / "benches" / (name + ".py")
    spec = importlib.util.spec_from_file_location("bench_" + name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# waveforms

def waveform_deck(title, header, netlist, sources, instance, stop, step, vectors, klu=True):
    lines = [title, ".include %s" % header, ".include %s" % netlist] + list(sources) + [instance]
    return "\n".join(lines + spice.transient_to_file(step, stop, vectors, klu=klu))


def run_waveform(text, folder, stop, names):
    spice.run(text, folder, "run", stop=stop)
    time, columns = measure.read_waveform(Path(folder) / "wave.txt", names)
    return time, dict(zip(names, columns))


def causes(inputs, outputs):
    """Each output crossing with the latest input crossing before it."""
    pairs = []
    for output in outputs:
        earlier = [edge for edge in inputs if edge.time < output.time]
        if earlier:
            pairs.append((max(earlier, key=lambda edge: edge.time), output))
    if not pairs:
        raise measure.MeasureError("no output crossing follows an input crossing")
    return pairs


def delays(pairs):
    return [output.time - cause.time for cause, output in pairs]


def settled_levels(time, values, pairs, before=0.2e-9):
    """Mean level of a signal in a window that ends at the input crossing before each output crossing.

    The window closes before the output starts to move, so it sees the settled level that the output leaves.
    """
    highs, lows = [], []
    for cause, output in pairs:
        if cause.time - before < time[0]:
            continue
        level = measure.average(time, values, cause.time - before, cause.time)
        (lows if output.rising else highs).append(level)
    if not highs or not lows:
        raise measure.MeasureError("no settled high and low level before the crossings")
    return sum(highs) / len(highs), sum(lows) / len(lows)


def resistor_ohms(netlist, name, corner):
    """Resistance of one resistor of an extracted netlist at a corner, found by the net on its upper pin."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        models = [word for word in words if word in resistors.MODELS]
        if len(words) >= 4 and words[0].upper().startswith("X") and words[1].lower() == name and models:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                w, l = xschem.spice_number(values["w"]), xschem.spice_number(values["l"])
                bends = int(xschem.spice_number(values.get("b", "0")))
                space = xschem.spice_number(values["ps"]) if "ps" in values else None
            except (KeyError, ValueError):
                raise CharacteriseError("%s: cannot read the size of the resistor on %s" % (netlist, name))
            return resistors.resistance(models[0], w, l, corner.res, corner.temp, bends, space)
    raise CharacteriseError("%s holds no resistor from net %s" % (netlist, name))


# wiring of the extracted layout

SUPPLY_NETS = ("vcc", "vccf", "vee", "vb", "0")
# a slice's own supply, which the extraction of an array names after the slice's instance (x3_vccf)
INNER_SUPPLIES = ("vccf",)
WIRING_LIMIT = 30e-15
# the placement's goal for the extracted toggle rate, as a share of the schematic's
TOGGLE_GOAL = 0.85
WIRING_ROWS = 5
WIRING_COLUMNS = ("net", "wiring_ff")


def wiring(netlist):
    """Wiring capacitance of every signal net of an extracted netlist, in farads, largest first.

    Each capacitor that the extraction wrote (Cw...) counts on both of its nets, to a supply or
    to another net. Signal nets are those that reach a device, less the supplies, each slice's
    own VCCF and VB.
    """
    path = Path(netlist)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacteriseError("cannot read %s: %s" % (path, error.strerror))
    devices, totals = set(), {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            positional = [word.lower() for word in words if "=" not in word]
            devices.update(positional[1:-1])
        elif kind == "C":
            if len(words) != 4:
                raise CharacteriseError("%s line %d: cannot read %r" % (path, number, line))
            try:
                farads = xschem.spice_number(words[3])
            except ValueError:
                raise CharacteriseError("%s line %d: %s is no capacitance" % (path, number, words[3]))
            for net in (words[1].lower(), words[2].lower()):
                totals[net] = totals.get(net, 0.0) + farads
    signals = [(net, totals.get(net, 0.0)) for net in devices if not is_supply(net)]
    if not signals:
        raise CharacteriseError("%s has no signal net on a device" % path)
    return sorted(signals, key=lambda item: (-item[1], item[0]))


def is_supply(net):
    return net in SUPPLY_NETS or any(net.endswith("_" + name) for name in INNER_SUPPLIES)


def extracted_netlist(cell, build_root):
    path = Path(build_root) / "extracted" / (cell + ".spice")
    if not path.is_file():
        raise CharacteriseError("%s is missing: run signoff extract first" % path)
    return path


def check_wiring(cells, build_root="build"):
    """Refuse cells whose extracted netlist has a signal net above WIRING_LIMIT, naming each such net, worst first."""
    heavy = []
    for cell in cells:
        nets = wiring(extracted_netlist(cell, build_root))

        # a sum of capacitors may land a rounding error above a limit that it meets exactly
        over = ["%s %.2f fF" % (net, farads * 1e15) for net, farads in nets if farads > WIRING_LIMIT * (1 + 1e-9)]
        if over:
            heavy.append("%s: %s" % (cell, ", ".join(over)))
    if heavy:
        raise CharacteriseError("signal nets above the wiring limit of %g fF, %s"
                                % (WIRING_LIMIT * 1e15, "; ".join(heavy)))


def wiring_text(cell, nets):
    """The largest nets of one cell's wiring, in fF."""
    output = io.StringIO()
    output.write("# generated by flint-divider char from build/extracted/%s.spice; do not edit\n" % cell)
    writer = csv.writer(output, lineterminator="\n")
    writer.writerow(WIRING_COLUMNS)
    for net, farads in nets[:WIRING_ROWS]:
        writer.writerow([net, "%.2f" % (farads * 1e15)])
    return output.getvalue()


# clocked runs of the slices

BIAS_SUPPLY = ["vccbias vccbias 0 {vdd}", "xbias vb 0 0 0 0 0 0 vccbias 0 fd_bias_mirror"]
CYCLES = 6
CLOCK = 1e9
STEP = 2e-12


def steps(points):
    return " ".join("%g {%s}" % point for point in points)


def square_points(frequency, low, high, cycles, edge=EDGE):
    period = 1 / frequency
    points = [(0, low)]
    for cycle in range(cycles):
        start = cycle * period
        points += [(start + period / 4, low), (start + period / 4 + edge, high),
                   (start + 3 * period / 4, high), (start + 3 * period / 4 + edge, low)]
    return points


def inverted(points, low, high):
    return [(time, high if level == low else low) for time, level in points]


# the input edge that moves the output: the latch follows D when its clock rises, a divider toggles when
# its clock (the array: its input) falls, and the shifter follows either edge
MOVING_EDGE = {"ecl_latch": True, "ecl_div2": False, "ecl_chain4": False}


def static_figures(job, time, waves, tails=(), level=None):
    """Swing, delay, supply current and tail currents between the first and last output crossing of a run.

    level names a further wave whose settled high level is taken before the same crossings.
    """
    inputs = measure.crossings(time, waves["drive"], 0.0, HYSTERESIS)
    direction = MOVING_EDGE.get(job.design.kind) if job.design else None
    if direction is not None:
        inputs = [edge for edge in inputs if edge.rising == direction]
    outputs = measure.crossings(time, waves["output"], 0.0, HYSTERESIS)
    if len(outputs) < 4 or len(inputs) < 2:
        raise measure.MeasureError("%d output and %d input crossings, at least 4 and 2 are needed"
                                   % (len(outputs), len(inputs)))
    pairs = causes(inputs, outputs[1:])
    high, low = settled_levels(time, waves["output"], pairs)

    # an output later than the spacing of the input edges would be laid on the wrong edge
    spacing = (inputs[-1].time - inputs[0].time) / (len(inputs) - 1)
    late = max(delays(pairs))
    if late >= 0.9 * spacing:
        raise measure.MeasureError("an output crossing comes %.0f ps after its input crossing, too close to the "
                                   "%.0f ps between input edges to tell which edge moved it"
                                   % (late * 1e12, spacing * 1e12))

    # the first crossing may still carry the start-up, and the window spans whole output cycles
    last = len(outputs) - 1 if (len(outputs) - 2) % 2 == 0 else len(outputs) - 2
    start, stop = outputs[1].time, outputs[last].time
    current = measure.average(time, waves["supply"], start, stop)
    if current <= 0:
        raise measure.MeasureError("the supply current is %g A" % current)
    figures = {"swing_v": high - low, "delay_ps": statistics.median(delays(pairs)) * 1e12,
               "itotal_ma": current * 1e3, "power_mw": current * job.corner.vdd * 1e3}
    if tails:
        currents = [measure.average(time, waves[name], start, stop) / ohms for name, ohms in tails]
        figures["tail_ua"] = sum(currents) / len(currents) * 1e6
    if level:
        figures["level_b_v"] = settled_levels(time, waves[level], pairs)[0]
    return figures


# KLU found no operating point for the extracted fd_ecl_latch at ss with the supply filter, where the
# default solver does, and the short static runs do not need its speed
def latch_run(job):
    data_low, data_high = levels.DRIVE["A"]
    clock_low, clock_high = levels.DRIVE["B"]
    period = 1 / CLOCK

    # data changes early in each hold phase, so Q follows on every rising clock edge
    clock = square_points(CLOCK, clock_low, clock_high, CYCLES)
    data = [(0, data_low)]
    for cycle in range(CYCLES):
        at = cycle * period + period / 10
        before, after = (data_low, data_high) if cycle % 2 == 0 else (data_high, data_low)
        data += [(at, before), (at + EDGE, after)]
    sources = ["vcc vcc 0 {vdd}"] + BIAS_SUPPLY + [
        "vd d 0 pwl(%s)" % steps(data), "vdn dn 0 pwl(%s)" % steps(inverted(data, data_low, data_high)),
        "vck ck 0 pwl(%s)" % steps(clock), "vckn ckn 0 pwl(%s)" % steps(inverted(clock, clock_low, clock_high))]
    stop = CYCLES * period
    vectors = [("drive", "v(ck) - v(ckn)"), ("output", "v(q) - v(qn)"), ("supply", "-i(vcc)"), ("nt", "v(xdut.nt)")]
    text = waveform_deck("%s: swing, delay and currents" % job.cell, job.header, job.netlist, sources,
                         "xdut d dn ck ckn q qn qb qbn vb vcc 0 %s" % job.cell, stop, STEP, vectors,
                         klu=False)
    time, waves = run_waveform(text, job.folder / "clocked", stop, [name for name, _ in vectors])
    return static_figures(job, time, waves, [("nt", resistor_ohms(job.netlist, "nt", job.corner))])


def shift_run(job):
    low, high = levels.DRIVE["A"]
    modulus = "((%s) + (%s)) / 2" % levels.DRIVE["B"]
    drive = square_points(CLOCK, low, high, CYCLES)
    sources = ["vcc vcc 0 {vdd}"] + BIAS_SUPPLY + [
        "va a 0 pwl(%s)" % steps(drive), "van an 0 pwl(%s)" % steps(inverted(drive, low, high)),
        "vmp mp 0 {%s}" % modulus, "vmn mn 0 {%s}" % modulus]
    stop = CYCLES / CLOCK
    vectors = [("drive", "v(a) - v(an)"), ("output", "v(b) - v(bn)"), ("supply", "-i(vcc)"), ("level", "v(b)")]
    text = waveform_deck("%s: level B, delay and currents" % job.cell, job.header, job.netlist, sources,
                         "xdut a an b bn mp mn vb vcc 0 %s" % job.cell, stop, STEP, vectors)
    time, waves = run_waveform(text, job.folder / "clocked", stop, [name for name, _ in vectors])
    return static_figures(job, time, waves, level="level")


def bias_run(job):
    module = bench("bias")
    latch = topology.build(parameter_sets.load(PROJECT / "cells" / "fd_ecl_latch" / "fd_ecl_latch.yaml"))
    text = module.deck(job.header, job.netlist, latch.device("QT"), latch.device("RT"), job.parameter_set.vb_loads)
    text = text.replace(".endc", "echo \"supply_a = $&i(vcc)\"\n.endc")
    figures = spice.run(text, job.folder / "op", "bias")
    current, vb, supply = spice.require(figures, ["itail_a", "vb_v", "supply_a"], job.folder / "op" / "bias.cir")

    # the loads hang from their own source, so I(VCC) is the reference branch alone
    return {"tail_ua": current * 1e6, "vb_v": vb, "itotal_ma": -supply * 1e3,
            "power_mw": -supply * job.corner.vdd * 1e3}


# dividers

RATIOS = {"ecl_div2": 2, "ecl_chain4": 4}
TAILS = {"ecl_div2": ("mnt", "snt")}


def count_step(period):
    """Largest time step of a count run: fifty points a period, and never coarser than a quarter of an edge."""
    return min(EDGE / 4, period / 50)


def count_run(job, frequency, start, folder, settle=SETTLE, output_cycles=None):
    """Divide ratio by edge count and output swing at one input rate from one start state.

    Both come from QB - QBN, the output that clocks the next stage.
    """
    output_cycles = output_cycles or OUTPUT_CYCLES[job.design.kind]
    module = bench("divider")
    divider = module.DIVIDERS[job.cell]
    low, high = levels.DRIVE[divider.level]
    period = 1 / frequency
    edge = min(EDGE, period / 4)
    stop = settle + min(RATIOS[job.design.kind] * output_cycles * period, COUNT_LIMIT)
    end = stop + 2 * period
    sources = module.square_input(frequency, low, high, edge, start)
    vectors = [("drive", "v(inp) - v(inn)"), ("divided", "v(outp) - v(outn)"), ("output", "v(q) - v(qn)"),
               ("supply", "-i(vcc)")] + [(net, "v(xdut.%s)" % net) for net in TAILS.get(job.design.kind, ())]
    title = "%s: divide ratio at %.2f GHz from start state %s" % (job.cell, frequency / 1e9, start.label)
    text = module.deck(job.header, job.netlist, job.cell, divider, start, title, sources, end, count_step(period),
                       vectors)
    time, waves = run_waveform(text, folder, end, [name for name, _ in vectors])
    inputs = measure.crossings(time, waves["drive"], 0.0, HYSTERESIS)
    outputs = measure.crossings(time, waves["divided"], 0.0, HYSTERESIS)
    ratio, _ = measure.divide_ratio(inputs, outputs, settle, stop)
    return ratio, measure.output_swing(time, waves["divided"], outputs, settle, stop)


def count_folder(job, frequency, start, prefix="count"):
    return job.folder / ("%s_%.2fg_%s" % (prefix, frequency / 1e9, start.label))


class Toggle:
    """The toggle-rate rule at one corner. A rate counts when the divider divides by its ratio from every start
    state and its output swing there is at least measure.SWING_SHARE of its swing at the foot of the window, the
    largest over the start states.
    """

    def __init__(self, job, settle=SETTLE, output_cycles=None, prefix="count"):
        self.job = job
        self.settle = settle
        self.output_cycles = output_cycles
        self.prefix = prefix
        self.ratio = RATIOS[job.design.kind]
        self.runs = {}
        module = bench("divider")
        self.labels = module.LABELS
        # the start state that failed last is tried first, so that a rate that fails mostly costs one run
        self.order = list(module.STARTS)
        self.starts = list(module.STARTS)

    def run(self, frequency, start):
        """Ratio and swing of one start state at one rate, or None where the output gives no clean ratio."""
        key = (frequency, start.label)
        if key not in self.runs:
            folder = count_folder(self.job, frequency, start, self.prefix)
            try:
                self.runs[key] = count_run(self.job, frequency, start, folder, self.settle, self.output_cycles)
            except (measure.NoOutput, measure.RatioMismatch):
                self.runs[key] = None
        return self.runs[key]

    def reference(self):
        """The largest swing over the start states at the foot of the window, where each of them must divide."""
        swings = {}
        for start in self.starts:
            result = self.run(WINDOW[0], start)
            if result is None or result[0] != self.ratio:
                raise measure.NoDivision("the divider does not divide at %g Hz, the bottom of the window, from start "
                                         "state %s" % (WINDOW[0], start.label))
            swings[start.label] = result[1]
        return measure.worst(swings, self.labels)

    def counts(self, frequency):
        """Whether a rate counts; the first start state that fails settles it, and a failed simulation is no answer."""
        reference = self.reference()
        for start in list(self.order):
            result = self.run(frequency, start)
            if result is None or result[0] != self.ratio or not measure.keeps_swing(result[1], reference):
                self.order.remove(start)
                self.order.insert(0, start)
                return False
        return True

    def swing(self, frequency):
        """The smallest swing over the start states at a rate; each of them must have been run there."""
        swings = {label: result[1] for (rate, label), result in self.runs.items() if rate == frequency and result}
        return measure.worst(swings, self.labels, min)


def toggle_rate(job):
    """Highest input rate at which the divider counts by the rule of Toggle, by bisection over WINDOW, with the
    smallest output swing there in volts and as a share of the reference swing.
    """
    toggle = Toggle(job)
    found = measure.search_rate(toggle.counts, WINDOW[0], WINDOW[1], SEARCH_STEPS)
    swing = toggle.swing(found.divides)
    return {"toggle_max_ghz": found.divides / 1e9, "toggle_swing_v": swing,
            "toggle_swing_pct": swing / toggle.reference() * 100}


def confirm(job, rate, step=None):
    """A second look at a found toggle rate: the rule of Toggle with longer runs, at the rate and one search step
    above it.

    Each run counts twice the output cycles of the search after twice its settling time. Returns the reference
    swing and, for each rate, whether it counts and the ratio and swing of every start state run there (None where
    the output gives no clean ratio).
    """
    step = step or (WINDOW[1] - WINDOW[0]) / 2 ** SEARCH_STEPS
    toggle = Toggle(job, 2 * SETTLE, 2 * OUTPUT_CYCLES[job.design.kind], "confirm")
    results = []
    for frequency in (rate, rate + step):
        verdict = toggle.counts(frequency)
        runs = [(label, toggle.runs[(frequency, label)]) for label in toggle.labels
                if (frequency, label) in toggle.runs]
        results.append((frequency, verdict, runs))
    return toggle.reference(), results


def divider_run(job):
    figures = toggle_rate(job)

    # swing, delay and currents from the first start state's run at the foot of the window, where every edge settles
    names = ["drive", "divided", "output", "supply"] + list(TAILS.get(job.design.kind, ()))
    folder = count_folder(job, WINDOW[0], bench("divider").STARTS[0])
    time, columns = measure.read_waveform(folder / "wave.txt", names)
    waves = dict(zip(names, columns))
    tails = [(net, resistor_ohms(job.netlist, net, job.corner)) for net in TAILS.get(job.design.kind, ())]
    figures.update(static_figures(job, time, waves, tails))
    return figures


def schematic_toggle_run(job):
    figures = toggle_rate(job)
    return {"toggle_schematic_ghz": figures["toggle_max_ghz"], "toggle_schematic_swing_v": figures["toggle_swing_v"]}


def ripple_run(job):
    """Ripple and imbalance of the sine run, each the largest over the start states."""
    module = bench("divider")
    worst = module.ripples(job.header, job.netlist, job.cell, module.DIVIDERS[job.cell], job.folder, "sine",
                           module.RIPPLE_STEP)
    return {name: worst[name] for name in ("ripple_pct", "ripple_ua", "imbalance_pct")}


# the MIM at its lowest capacitance, 0.9 of target (the kit's cap_bcs), where the filter is weakest; one run at
# the typical corner, as the datasheet's single figure
MIM_LOW = "bcs"
RUN_CORNERS = {"ripple_mim_low_run": ("tt",)}
FIGURE_CORNERS = {"ripple_mim_low_pct": ("tt",)}


def ripple_mim_low_run(job):
    """The ripple of the sine run with the corner's models but the MIM at its lowest capacitance."""
    module = bench("divider")
    folder = job.folder / "mim_low"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(replace(job.corner, cap=MIM_LOW), kit_root()))
    worst = module.ripples(header.resolve(), job.netlist, job.cell, module.DIVIDERS[job.cell], folder, "sine",
                           module.RIPPLE_STEP)
    return {"ripple_mim_low_pct": worst["ripple_pct"]}


# relative run time, for the order in which the runs start
COST = {("ecl_chain4", "divider_run"): 6, ("ecl_chain4", "schematic_toggle_run"): 5, ("ecl_div2", "ripple_run"): 4,
        ("ecl_div2", "divider_run"): 4, ("ecl_div2", "ripple_mim_low_run"): 4, ("ecl_div2", "schematic_toggle_run"): 3}

RUNS = {"ecl_latch": (latch_run,), "ef_shift": (shift_run,), "bias_mirror": (bias_run,),
        "ecl_div2": (divider_run, ripple_run, ripple_mim_low_run), "ecl_chain4": (divider_run,)}
# cells whose VB comes from fd_bias_mirror beside them in the testbench
FED = ("ecl_latch", "ef_shift", "ecl_div2")

FIGURES = {
    "ecl_latch": ("swing_v", "tail_ua", "delay_ps", "itotal_ma", "power_mw"),
    "ef_shift": ("swing_v", "delay_ps", "itotal_ma", "power_mw", "level_b_v"),
    "bias_mirror": ("tail_ua", "vb_v", "itotal_ma", "power_mw"),
    "ecl_div2": ("swing_v", "tail_ua", "delay_ps", "toggle_max_ghz", "toggle_swing_v", "toggle_swing_pct",
                 "toggle_schematic_ghz", "toggle_schematic_swing_v", "itotal_ma", "power_mw", "ripple_pct",
                 "ripple_ua", "imbalance_pct", "ripple_mim_low_pct"),
    "ecl_chain4": ("swing_v", "delay_ps", "toggle_max_ghz", "toggle_swing_v", "toggle_swing_pct",
                   "toggle_schematic_ghz", "toggle_schematic_swing_v", "itotal_ma", "power_mw"),
}


# the table

def table_text(cell, rows, source):
    """The measured table of one cell: a row per corner, blank where a figure does not apply."""
    output = io.StringIO()
    output.write("# generated by flint-divider char from %s; do not edit\n" % source)
    writer = csv.writer(output, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row["corner"]] + [FORMATS[name] % row[name] if row.get(name) is not None else ""
                                           for name in COLUMNS[1:]])
    return output.getvalue()


def read_table(path):
    """Rows of a measured table, each a dict of floats; a garbled or short table fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CharacteriseError("cannot read %s: %s" % (path, error.strerror))
    if not lines or not lines[0].startswith("# generated by"):
        raise CharacteriseError("%s: the first line must name its generator" % path)
    records = list(csv.reader(lines[1:]))
    if not records or tuple(records[0]) != COLUMNS:
        raise CharacteriseError("%s: the columns are not %s" % (path, ",".join(COLUMNS)))
    rows = []
    for number, record in enumerate(records[1:], 3):
        if len(record) != len(COLUMNS):
            raise CharacteriseError("%s line %d: %d fields, expected %d" % (path, number, len(record), len(COLUMNS)))
        row = {"corner": record[0]}
        for name, text in zip(COLUMNS[1:], record[1:]):
            if text == "":
                row[name] = None
                continue
            try:
                row[name] = float(text)
            except ValueError:
                raise CharacteriseError("%s line %d: %s is %r, not a number" % (path, number, name, text))
        rows.append(row)
    if [row["corner"] for row in rows] != ["tt", "ss"]:
        raise CharacteriseError("%s: expected rows tt and ss" % path)
    return rows


# the run

def netlist_sources(cell, design, build_root, schematic=False):
    """The netlists a cell's testbench includes: extracted from the layout, or the committed schematic ones."""
    if not schematic:
        extracted = Path(build_root) / "extracted"
        paths = [extracted / (cell + ".spice")]
        if design.kind in FED:
            paths.append(extracted / "fd_bias_mirror.spice")
        return paths
    names = [cell] + (["fd_bias_mirror"] if design.kind in FED else []) + design.derived.get("slices", [])
    names = list(dict.fromkeys(names))
    return [parameter_sets.PROJECT / "cells" / name / (name + ".spice") for name in names]


@functools.lru_cache(maxsize=None)
def design_of(cell):
    parameter_set = parameter_sets.load(parameter_sets.PROJECT / "cells" / cell / (cell + ".yaml"))
    return parameter_set, topology.build(parameter_set)


def prepare(cell, corner, build_root, kit, schematic=False):
    parameter_set, design = design_of(cell)
    if design.kind not in RUNS:
        raise CharacteriseError("%s: no characterisation for topology %s" % (cell, design.kind))
    netlists = netlist_sources(cell, design, build_root, schematic)
    folder = Path(build_root) / ("char_schematic" if schematic else "char") / cell / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = []
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError("%s is missing: run signoff extract first" % path)
        text.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(text))
    header = folder / "header.spice"
    header.write_text(header_text(corner, kit))
    return Job(cell, corner, header.resolve(), netlist.resolve(), folder.resolve(), parameter_set, design)


def run_job(job, run):
    try:
        return run(job)
    except (spice.SimulationError, measure.MeasureError, CharacteriseError, OSError, KeyError) as error:
        raise CharacteriseError("%s at %s, %s: %s" % (job.cell, job.corner.name, run.__name__, error))


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def characterise(cells, build_root="build", workers=None, kit=None, schematic=False):
    """Measured tables of the cells at every signed corner, from their extracted netlists or their schematics.

    A run on the extracted netlists first refuses wiring above WIRING_LIMIT, and then measures each divider's
    toggle rate on its schematic netlists too, beside the extracted one.
    """
    kit = kit or kit_root()
    if not schematic:
        check_wiring(cells, build_root)
    jobs = [prepare(cell, corner, build_root, kit, schematic) for cell in cells for corner in corners()]

    # each task's figures go to the job of its table row
    tasks = [(job, run, job) for job in jobs for run in RUNS[job.design.kind]
             if job.corner.name in RUN_CORNERS.get(run.__name__, (job.corner.name,))]
    if not schematic:
        tasks += [(prepare(job.cell, job.corner, build_root, kit, schematic=True), schematic_toggle_run, job)
                  for job in jobs if job.design.kind in RATIOS]

    # the longest runs start first, so that the short ones fill the gaps at the end
    tasks.sort(key=lambda task: -COST.get((task[0].design.kind, task[1].__name__), 0))
    workers = workers or len(os.sched_getaffinity(0))
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, run): row for job, run, row in tasks}
        for future in concurrent.futures.as_completed(futures):
            try:
                futures[future].figures.update(future.result())
            except CharacteriseError as error:
                failures.append(str(error))
    if failures:
        raise CharacteriseError("; ".join(sorted(failures)))

    tables = {}
    for cell in cells:
        rows = []
        for job in (job for job in jobs if job.cell == cell):
            expected = [name for name in FIGURES[job.design.kind]
                        if job.corner.name in FIGURE_CORNERS.get(name, (job.corner.name,))
                        and (not schematic or name not in ("toggle_schematic_ghz", "toggle_schematic_swing_v"))]
            missing = [name for name in expected if name not in job.figures]
            if missing:
                raise CharacteriseError("%s at %s: no %s" % (cell, job.corner.name, ", ".join(missing)))
            rows.append(dict(job.figures, corner=job.corner.name, vcc_v=job.corner.vdd, temp_c=job.corner.temp))
        tables[cell] = rows
    return tables


def write_tables(tables, build_root="build"):
    """The measured table of each cell, and for a divider the largest nets of its wiring beside it."""
    written = []
    for cell, rows in tables.items():
        folder = Path(build_root) / "cells" / cell
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / (cell + ".csv")
        path.write_text(table_text(cell, rows, "build/extracted/%s.spice" % cell))
        written.append(path)
        if design_of(cell)[1].kind in RATIOS:
            path = folder / (cell + "_wiring.csv")
            path.write_text(wiring_text(cell, wiring(extracted_netlist(cell, build_root))))
            written.append(path)
    return written
