#!/usr/bin/env python3
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import levels, measure, spice  # noqa: E402

HYSTERESIS = 0.03
EDGE = 20e-12

RIPPLE_CLOCK = 2e9
RIPPLE_AMPLITUDE = 0.15
RIPPLE_SETTLE = 2e-9
RIPPLE_CYCLES = 16
RIPPLE_STEP = 0.5e-12
SQUARE_EDGE = 25e-12


@dataclass
class Divider:
    nets: str
    level: str
    fixture: list
    ratio: int
    # each divider of the cell from its input on: the outputs of its master and of its slave, as nets of the cell
    latches: list
    ripple: bool
    # the divider that the outputs clock in the ripple runs
    load: object = None


@dataclass
class Load:
    """A further divider clocked by the outputs, as in fd_ecl_chain4, with a bias cell and a supply of its own, so
    that I(VCC) stays the divider's own."""
    cell: str
    instance: str
    nets: str
    lines: list
    latches: list


@dataclass(frozen=True)
class Start:
    master: int
    slave: int

    @property
    def label(self):
        return "m%ds%d" % (self.master, self.slave)

    @property
    def clock_high(self):
        """Whether the input starts high, where the master follows the slave's complement; low, the slave follows
        the master."""
        return self.master != self.slave


@dataclass
class Count:
    label: str
    frequency: float
    settle: float
    cycles: int
    step: float


# the bias cell has its own supply, so that I(VCC) is the divider's alone
BIAS = ["vccbias vccbias 0 {vdd}", "xbias vb 0 0 0 0 0 0 vccbias 0 fd_bias_mirror"]


def middle(level):
    low, high = levels.DRIVE[level]
    return "((%s) + (%s)) / 2" % (low, high)


# the clock and modulus pairs only pass through the array and are held at level B
PASSING = ["v%s %s 0 {%s}" % (net, net, middle("B")) for net in ("cp", "cn", "mp", "mn")]

# the latches start in a defined state, because a balanced cell can hold its metastable point for a while; a latch
# at 0 holds its true output half the swing under its complement, at 1 the other way round
LOW = "vdd - vbe - 0.125"
HIGH = "vdd - vbe"
STARTS = [Start(master, slave) for master in (0, 1) for slave in (0, 1)]
LABELS = [start.label for start in STARTS]

# QB and QBN drive the clock pair of the next fd_ecl_div2, whose own outputs are open
NEXT = Load("fd_ecl_div2", "xnext", "outp outn nextq nextqn nextqb nextqbn vbnext vccnext 0",
            ["vccnext vccnext 0 {vdd}", "xnextbias vbnext 0 0 0 0 0 0 vccnext 0 fd_bias_mirror"],
            [(("mq", "mqn"), ("q", "qn"))])

# a net inside a slice of an array is written slice.net; the extracted array has it flat as slice_net
DIVIDERS = {
    "fd_ecl_div2": Divider("inp inn q qn outp outn vb vcc 0", "B", BIAS, 2, [(("mq", "mqn"), ("q", "qn"))], True,
                           NEXT),
    "fd_ecl_chain4": Divider("inp inn cp cn mp mn q qn outp outn vb vcc 0", "A", PASSING, 4,
                             [(("x3.mq", "x3.mqn"), ("x3.q", "x3.qn")), (("x4.mq", "x4.mqn"), ("q", "qn"))], False),
}

COUNTS = [Count("1g", 1e9, 3e-9, 20, 2e-12), Count("10g", 10e9, 2e-9, 40, 1e-12)]


def square(name, node, frequency, low, high, edge, invert=False):
    period = 1 / frequency
    first, second = (high, low) if invert else (low, high)
    return "%s %s 0 pulse({%s} {%s} 0 %g %g %g %g)" % (name, node, first, second, edge, edge, period / 2 - edge, period)


def probe(circuits, cell, nets, name, instance="xdut"):
    """The ngspice name of one net of an instance of cell: a port's net in the deck, or a net inside the instance."""
    circuit = circuits.get(cell)
    if circuit is None:
        raise measure.MeasureError("the netlist holds no subcircuit %s" % cell)
    outside = nets.split()
    if len(outside) != len(circuit.ports):
        raise measure.MeasureError("%s has %d ports, the testbench connects %d"
                                   % (cell, len(circuit.ports), len(outside)))
    parts = name.lower().split(".")
    if len(parts) == 1 and parts[0] in circuit.ports:
        return outside[circuit.ports.index(parts[0])]
    flat = "_".join(parts)
    if flat in circuit.nets and flat not in circuit.ports:
        return "%s.%s" % (instance, flat)
    if len(parts) == 2 and parts[0] in circuit.instances:
        inner = circuits.get(circuit.instances[parts[0]])
        if inner is not None and parts[1] in inner.nets and parts[1] not in inner.ports:
            return "%s.%s.%s" % (instance, parts[0], parts[1])
    raise measure.MeasureError("%s has no net %s" % (cell, name))


def latch_states(divider, start, further=()):
    """Master and slave state of each divider of the cell at the start, then of each further divider that it clocks.

    The first divider takes the start's states, its clock set by Start.clock_high. A later divider is clocked by the
    slave before it: its holding latch takes the start's state and its transparent latch follows its own input.
    """
    states = []
    clock_high = start.clock_high
    for _ in list(divider.latches) + list(further):
        if clock_high:
            states.append((1 - start.slave, start.slave))
        else:
            states.append((start.master, start.master))
        clock_high = states[-1][1] == 1
    return states


def start_line(netlist, cell, divider, start, load=None):
    """The .ic line that sets every latch of the cell, and of the divider that it clocks, to its state at the start."""
    try:
        circuits = spice.subcircuits(Path(netlist).read_text())
    except OSError as error:
        raise measure.MeasureError("cannot read %s: %s" % (netlist, error.strerror))
    further = load.latches if load else []
    places = [(cell, divider.nets, "xdut", latch) for latch in divider.latches]
    places += [(load.cell, load.nets, load.instance, latch) for latch in further]
    settings = []
    for (owner, nets, instance, latch), states in zip(places, latch_states(divider, start, further)):
        for (true, complement), state in zip(latch, states):
            low, high = (true, complement) if state == 0 else (complement, true)
            settings += ["v(%s)={%s}" % (probe(circuits, owner, nets, low, instance), LOW),
                         "v(%s)={%s}" % (probe(circuits, owner, nets, high, instance), HIGH)]
    return ".ic " + " ".join(settings)


def square_input(frequency, low, high, edge, start):
    """The input pair as square waves, starting at the level that the start state needs."""
    return [square("vinp", "inp", frequency, low, high, edge, invert=start.clock_high),
            square("vinn", "inn", frequency, low, high, edge, invert=not start.clock_high)]


def deck(header, netlist, cell, divider, start, title, sources, stop, step, vectors, load=None):
    lines = [title,
             ".include %s" % header,
             ".include %s" % netlist,
             "vcc vcc 0 {vdd}"]
    lines += divider.fixture + sources + [start_line(netlist, cell, divider, start, load)]
    lines += ["xdut %s %s" % (divider.nets, cell)]
    if load:
        lines += load.lines + ["%s %s %s" % (load.instance, load.nets, load.cell)]
    lines += spice.transient_to_file(step, stop, vectors)
    return "\n".join(lines)


@dataclass
class Division:
    ratio: float
    period: float
    swing: float


def count(header, netlist, cell, divider, run, start, folder):
    low, high = levels.DRIVE[divider.level]
    sources = square_input(run.frequency, low, high, EDGE, start)
    begin = run.settle
    stop = begin + run.cycles / run.frequency
    end = stop + 2 / run.frequency
    vectors = [("drive", "v(inp) - v(inn)"), ("divided", "v(outp) - v(outn)")]
    title = "%s: divide ratio at %s from start state %s" % (cell, run.label, start.label)
    text = deck(header, netlist, cell, divider, start, title, sources, end, run.step, vectors)
    run_folder = Path(folder) / ("count_%s_%s" % (run.label, start.label))
    spice.run(text, run_folder, "count", stop=end)
    time, (drive, output) = measure.read_waveform(run_folder / "wave.txt", ["drive", "divided"])
    inputs = measure.crossings(time, drive, 0.0, HYSTERESIS)
    outputs = measure.crossings(time, output, 0.0, HYSTERESIS)
    by_count, by_period = measure.divide_ratio(inputs, outputs, begin, stop)
    return Division(by_count, by_period, measure.output_swing(time, output, outputs, begin, stop))


def ripple(header, netlist, cell, divider, start, folder, name, shape, step):
    centre = middle("B")
    period = 1 / RIPPLE_CLOCK
    if shape == "sine":
        # the sine starts at its peak, so that the start state sees a clock that is high or low
        phase = 90 if start.clock_high else 270
        sources = ["vinp inp 0 sin({%s} %g %g 0 0 %d)" % (centre, RIPPLE_AMPLITUDE, RIPPLE_CLOCK, phase),
                   "vinn inn 0 sin({%s} %g %g 0 0 %d)" % (centre, RIPPLE_AMPLITUDE, RIPPLE_CLOCK, (phase + 180) % 360)]
    else:
        low = "%s - %g" % (centre, RIPPLE_AMPLITUDE)
        high = "%s + %g" % (centre, RIPPLE_AMPLITUDE)
        sources = square_input(RIPPLE_CLOCK, low, high, SQUARE_EDGE, start)

    # one cycle past the windows leaves room for the windows a quarter period later
    end = RIPPLE_SETTLE + (RIPPLE_CYCLES + 1) * period
    vectors = [("supply", "-i(vcc)"), ("drive", "v(inp) - v(inn)")]
    title = "%s: supply ripple, %s clock, start state %s" % (cell, shape, start.label)
    text = deck(header, netlist, cell, divider, start, title, sources, end, step, vectors, divider.load)
    run_folder = Path(folder) / name
    spice.run(text, run_folder, "ripple", stop=end)
    time, (current, drive) = measure.read_waveform(run_folder / "wave.txt", ["supply", "drive"])
    return measure.supply(time, current, drive, RIPPLE_SETTLE, RIPPLE_CYCLES, HYSTERESIS)


def ripples(header, netlist, cell, divider, folder, shape, step, report=None):
    """The supply figures of one clock shape, the worst over the start states; report(start, result) sees each run."""
    results, errors = {}, []
    for start in STARTS:
        try:
            results[start.label] = ripple(header, netlist, cell, divider, start, folder,
                                          "ripple_%s_%s" % (shape, start.label), shape, step)
        except (spice.SimulationError, measure.MeasureError) as error:
            errors.append("start state %s: %s" % (start.label, error))
            continue
        if report:
            report(start, results[start.label])
    if errors:
        raise measure.MeasureError("; ".join(errors))
    return measure.worst_supply(results, LABELS)


def shortfall(divider, label, division, reference):
    """Why the run of one start state does not count at its rate, or None when it divides and keeps its swing."""
    if division is None:
        return "%s was not run" % label
    if isinstance(division, Exception):
        return "%s gives no ratio: %s" % (label, division)
    if division.ratio != divider.ratio:
        return "%s divides by %.4g" % (label, division.ratio)
    if reference is None:
        return "%s has no swing at 1 GHz to be judged against" % label
    if not measure.keeps_swing(division.swing, reference):
        return "%s swings %.4f V, under %g of %.4f V" % (label, division.swing, measure.SWING_SHARE, reference)
    return None


def rate_verdict(divider, divisions, reference):
    """Why a rate does not count, a reason for each start state that fails it; empty when the rate counts."""
    reasons = [shortfall(divider, label, divisions.get(label), reference) for label in LABELS]
    return [reason for reason in reasons if reason]


def counts(header, netlist, cell, divider, folder):
    """Every count run, printed; a rate prints its ratio only when every start state divides and keeps its swing.

    The largest swing of the start states at 1 GHz is the reference. Returns the runs that could not be made.
    """
    failures = []
    reference = None
    for run in COUNTS:
        divisions = {}
        for start in STARTS:
            try:
                division = count(header, netlist, cell, divider, run, start, folder)
            except measure.NoOutput as error:
                # a divider that stops dividing is a measurement: its row gets no ratio and fails
                print("output_crossings_%s_%s = %d" % (run.label, start.label, error.crossings))
                divisions[start.label] = error
                break
            except measure.RatioMismatch as error:
                # so is one whose output skips or doubles edges, where the count and the period disagree
                print("ratio_%s_%s = %.6g" % (run.label, start.label, error.count))
                print("ratio_period_%s_%s = %.5f" % (run.label, start.label, error.period))
                divisions[start.label] = error
                break
            except (spice.SimulationError, measure.MeasureError) as error:
                failures.append("ratio at %s from start state %s: %s" % (run.label, start.label, error))
                break
            print("ratio_%s_%s = %.6g" % (run.label, start.label, division.ratio))
            print("ratio_period_%s_%s = %.5f" % (run.label, start.label, division.period))
            print("swing_%s_%s = %.4f" % (run.label, start.label, division.swing))
            divisions[start.label] = division

            # the first start state that fails settles the rate; in the reference run only its ratio can fail
            own = division.swing if run is COUNTS[0] else reference
            if shortfall(divider, start.label, division, own):
                break

        made = [divisions.get(label) for label in LABELS]
        if run is COUNTS[0] and all(isinstance(item, Division) and item.ratio == divider.ratio for item in made):
            reference = measure.worst({label: division.swing for label, division in divisions.items()}, LABELS)
            print("swing_reference_v = %.4f" % reference)
        reasons = rate_verdict(divider, divisions, reference)
        if reasons:
            print("divider: no ratio at %s: %s" % (run.label, "; ".join(reasons)), file=sys.stderr)
            continue
        smallest = measure.worst({label: division.swing for label, division in divisions.items()}, LABELS, min)
        print("ratio_%s = %.6g" % (run.label, divisions[LABELS[0]].ratio))
        print("swing_%s_v = %.4f" % (run.label, smallest))
        print("swing_%s_pct = %.2f" % (run.label, smallest / reference * 100))
    return failures


def main():
    parser = argparse.ArgumentParser(description="divide ratio and supply ripple of a divider")
    parser.add_argument("cell", choices=sorted(DIVIDERS))
    parser.add_argument("--ripple-step", type=float, default=RIPPLE_STEP,
                        help="largest time step of the sine ripple run, in seconds")
    parser.add_argument("--ripple-only", action="store_true", help="only the sine ripple run")
    arguments = parser.parse_args()

    cell = arguments.cell
    divider = DIVIDERS[cell]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # every run is made and its figures printed before a failure of any of them fails the bench
    failures = []
    if not arguments.ripple_only:
        failures += counts(header, netlist, cell, divider, folder)

    if divider.ripple:
        def sine(start, result):
            print("ripple_pct_%s = %.4f" % (start.label, result.ripple_pct))
            print("imbalance_pct_%s = %.4f" % (start.label, result.imbalance_pct))

        try:
            worst = ripples(header, netlist, cell, divider, folder, "sine", arguments.ripple_step, sine)
            print("ripple_pct = %.4f" % worst["ripple_pct"])
            print("ripple_ua = %.2f" % worst["ripple_ua"])
            print("itotal_ma = %.4f" % worst["itotal_ma"])
            print("imbalance_pct = %.4f" % worst["imbalance_pct"])
            print("imbalance_aligned_pct = %.4f" % worst["imbalance_aligned_pct"])
            print("imbalance_shifted_pct = %.4f" % worst["imbalance_shifted_pct"])
        except measure.MeasureError as error:
            failures.append("sine ripple: %s" % error)

    if divider.ripple and not arguments.ripple_only:
        def shown(start, result):
            print("ripple_square_pct_%s = %.4f" % (start.label, result.ripple_pct))
            print("imbalance_square_pct_%s = %.4f" % (start.label, result.imbalance_pct))

        try:
            worst = ripples(header, netlist, cell, divider, folder, "square", RIPPLE_STEP, shown)
            print("ripple_square_pct = %.4f" % worst["ripple_pct"])
            print("imbalance_square_pct = %.4f" % worst["imbalance_pct"])
        except measure.MeasureError as error:
            failures.append("square ripple: %s" % error)

    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print("divider: %s" % error, file=sys.stderr)
        sys.exit(1)
