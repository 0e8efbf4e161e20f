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
    start: list
    ripple: bool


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

# the outputs start in a defined state, because a balanced cell can hold its metastable point for a while
START = [".ic v(q)={vdd - vbe - 0.125} v(qn)={vdd - vbe}"]

DIVIDERS = {
    "fd_ecl_div2": Divider("inp inn q qn outp outn vb vcc 0", "B", BIAS, START, True),
    "fd_ecl_chain4": Divider("inp inn cp cn mp mn q qn outp outn vb vcc 0", "A", PASSING, START, False),
}

COUNTS = [Count("1g", 1e9, 3e-9, 20, 2e-12), Count("10g", 10e9, 2e-9, 40, 1e-12)]


def square(name, node, frequency, low, high, edge, invert=False):
    period = 1 / frequency
    first, second = (high, low) if invert else (low, high)
    return "%s %s 0 pulse({%s} {%s} 0 %g %g %g %g)" % (name, node, first, second, edge, edge, period / 2 - edge, period)


def deck(header, netlist, cell, divider, title, sources, stop, step, vectors):
    lines = [title,
             ".include %s" % header,
             ".include %s" % netlist,
             "vcc vcc 0 {vdd}"]
    lines += divider.fixture + sources + divider.start
    lines += ["xdut %s %s" % (divider.nets, cell)]
    lines += spice.transient_to_file(step, stop, vectors)
    return "\n".join(lines)


def count(header, netlist, cell, divider, run, folder):
    low, high = levels.DRIVE[divider.level]
    sources = [square("vinp", "inp", run.frequency, low, high, EDGE),
               square("vinn", "inn", run.frequency, low, high, EDGE, invert=True)]
    start = run.settle
    stop = start + run.cycles / run.frequency
    end = stop + 2 / run.frequency
    vectors = [("drive", "v(inp) - v(inn)"), ("divided", "v(outp) - v(outn)")]
    text = deck(header, netlist, cell, divider, "%s: divide ratio at %s" % (cell, run.label), sources, end, run.step,
                vectors)
    run_folder = Path(folder) / ("count_" + run.label)
    spice.run(text, run_folder, "count", stop=end)
    time, (drive, output) = measure.read_waveform(run_folder / "wave.txt", ["drive", "divided"])
    inputs = measure.crossings(time, drive, 0.0, HYSTERESIS)
    outputs = measure.crossings(time, output, 0.0, HYSTERESIS)
    return measure.divide_ratio(inputs, outputs, start, stop)


def ripple(header, netlist, cell, divider, folder, name, shape, step):
    centre = middle("B")
    period = 1 / RIPPLE_CLOCK
    if shape == "sine":
        sources = ["vinp inp 0 sin({%s} %g %g)" % (centre, RIPPLE_AMPLITUDE, RIPPLE_CLOCK),
                   "vinn inn 0 sin({%s} %g %g 0 0 180)" % (centre, RIPPLE_AMPLITUDE, RIPPLE_CLOCK)]
    else:
        low = "%s - %g" % (centre, RIPPLE_AMPLITUDE)
        high = "%s + %g" % (centre, RIPPLE_AMPLITUDE)
        sources = [square("vinp", "inp", RIPPLE_CLOCK, low, high, SQUARE_EDGE),
                   square("vinn", "inn", RIPPLE_CLOCK, low, high, SQUARE_EDGE, invert=True)]

    # one cycle past the windows leaves room for the windows a quarter period later
    end = RIPPLE_SETTLE + (RIPPLE_CYCLES + 1) * period
    vectors = [("supply", "-i(vcc)"), ("drive", "v(inp) - v(inn)")]
    text = deck(header, netlist, cell, divider, "%s: supply ripple, %s clock" % (cell, shape), sources, end, step,
                vectors)
    run_folder = Path(folder) / name
    spice.run(text, run_folder, "ripple", stop=end)
    time, (current, drive) = measure.read_waveform(run_folder / "wave.txt", ["supply", "drive"])
    return measure.supply(time, current, drive, RIPPLE_SETTLE, RIPPLE_CYCLES, HYSTERESIS)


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
        for run in COUNTS:
            try:
                by_count, by_period = count(header, netlist, cell, divider, run, folder)
            except measure.NoOutput as error:
                # a divider that stops dividing is a measurement: its row gets no ratio and fails
                print("output_crossings_%s = %d" % (run.label, error.crossings))
                print("divider: no ratio at %s: %s" % (run.label, error), file=sys.stderr)
                continue
            except (spice.SimulationError, measure.MeasureError) as error:
                failures.append("ratio at %s: %s" % (run.label, error))
                continue
            print("ratio_%s = %.6g" % (run.label, by_count))
            print("ratio_period_%s = %.5f" % (run.label, by_period))

    if divider.ripple:
        try:
            result = ripple(header, netlist, cell, divider, folder, "ripple_sine", "sine", arguments.ripple_step)
            print("ripple_pct = %.4f" % result.ripple_pct)
            print("ripple_ua = %.2f" % (result.peak_to_peak * 1e6))
            print("itotal_ma = %.4f" % (result.mean * 1e3))
            print("imbalance_pct = %.4f" % result.imbalance_pct)
            print("imbalance_aligned_pct = %.4f" % (result.aligned / result.mean * 100))
            print("imbalance_shifted_pct = %.4f" % (result.shifted / result.mean * 100))
        except (spice.SimulationError, measure.MeasureError) as error:
            failures.append("sine ripple: %s" % error)

    if divider.ripple and not arguments.ripple_only:
        try:
            result = ripple(header, netlist, cell, divider, folder, "ripple_square", "square", RIPPLE_STEP)
            print("ripple_square_pct = %.4f" % result.ripple_pct)
            print("imbalance_square_pct = %.4f" % result.imbalance_pct)
        except (spice.SimulationError, measure.MeasureError) as error:
            failures.append("square ripple: %s" % error)

    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        print("divider: %s" % error, file=sys.stderr)
        sys.exit(1)
