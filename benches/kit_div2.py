#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import characterise, measure, spice  # noqa: E402

CELL = "sg13g2_dfrbp_1"

# toggle-rate runs with the characteriser's edges and settling, from one start state over 16 output cycles
EDGE = characterise.EDGE
SETTLE = characterise.SETTLE
OUTPUT_CYCLES = 16
POINTS_PER_PERIOD = 100

# a crossing counts once the signal is this fraction of VDD past VDD/2
HYSTERESIS = 0.1

# ripple run, the divider bench's own
DIVIDER_BENCH = characterise.bench("divider")
RIPPLE_CLOCK = DIVIDER_BENCH.RIPPLE_CLOCK
RIPPLE_SETTLE = DIVIDER_BENCH.RIPPLE_SETTLE
RIPPLE_CYCLES = DIVIDER_BENCH.RIPPLE_CYCLES
RIPPLE_STEP = DIVIDER_BENCH.RIPPLE_STEP


@dataclass
class Corner:
    name: str
    section: str
    temp: float
    vdd: float


# the signed corners of the CMOS cells
CORNERS = {corner.name: Corner(corner.name, "mos_" + corner.mos, corner.temp, corner.vdd)
           for corner in characterise.corners(characterise.PROJECT / "signoff" / "tspc.limits.toml")}


@dataclass
class Kit:
    models: Path
    cells: Path
    lef: Path


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SimulationError("PDK_ROOT is not set, so the kit's cells cannot be found")
    kit = Path(root) / "ihp-sg13g2"
    return Kit(kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
               kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
               kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError("cannot read %s: %s" % (path, error.strerror))


def check_kit(kit, corner):
    """Refuse a kit without the corner's model section or the cell, before ngspice sees it."""
    sections = [line.split()[1].lower() for line in read(kit.models).splitlines()
                if line.split()[:1] and line.split()[0].lower() == ".lib" and len(line.split()) > 1]
    if corner.section not in sections:
        raise measure.MeasureError("%s has no section %s" % (kit.models, corner.section))
    subcircuits = [line.split()[1] for line in read(kit.cells).splitlines()
                   if line.split()[:1] and line.split()[0].lower() == ".subckt" and len(line.split()) > 1]
    if CELL not in subcircuits:
        raise measure.MeasureError("%s has no subcircuit %s" % (kit.cells, CELL))


def lef_size(path, macro):
    """Width and height from the SIZE line of one macro."""
    inside = False
    for number, line in enumerate(read(path).splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise measure.MeasureError("%s line %d: cannot read %s" % (path, number, line.strip()))
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise measure.MeasureError("%s line %d: cannot read %s" % (path, number, line.strip()))
            if not (width > 0 and height > 0):
                raise measure.MeasureError("%s line %d: a size of %g by %g" % (path, number, width, height))
            return width, height
    raise measure.MeasureError("%s has no SIZE for %s" % (path, macro))


def fresh(folder):
    # a waveform left by an earlier run must never be read as this run's
    wave = Path(folder) / "wave.txt"
    if wave.exists():
        wave.unlink()
    return wave


def deck(kit, corner, title, clock, stop, step, vectors):
    # the load is the next stage of a chain, fed from its own supply so that I(VDD) is the divider's alone
    lines = [title,
             ".lib %s %s" % (kit.models, corner.section),
             ".include %s" % kit.cells,
             ".temp %g" % corner.temp,
             "vdd vdd 0 %g" % corner.vdd,
             "vload vload 0 %g" % corner.vdd,
             clock,
             "xdivider q qn clk qn vdd vdd 0 %s" % CELL,
             "xload loadq loadqn q loadqn vload vload 0 %s" % CELL]
    return "\n".join(lines + spice.transient_to_file(step, stop, vectors))


def centred(corner):
    return [("clock", "v(clk) - %g" % (corner.vdd / 2)), ("divided", "v(q) - %g" % (corner.vdd / 2))]


def square(corner, rate):
    # past 25 GHz a 20 ps edge no longer fits in half a period, and the clock becomes a triangle
    period = 1 / rate
    edge = min(EDGE, period / 2)
    return "vclk clk 0 pulse(0 %g 0 %g %g %g %g)" % (corner.vdd, edge, edge, period / 2 - edge, period)


def rate_folder(folder, rate):
    return Path(folder) / ("rate_%dmhz" % round(rate / 1e6))


def simulate_rate(kit, corner, rate, folder, settle=SETTLE, cycles=OUTPUT_CYCLES):
    period = 1 / rate
    stop = settle + 2 * cycles * period
    end = stop + 2 * period
    step = min(EDGE, period / POINTS_PER_PERIOD)
    text = deck(kit, corner, "%s divide-by-2, %s: count at %g GHz" % (CELL, corner.name, rate / 1e9),
                square(corner, rate), end, step, centred(corner))
    wave = fresh(folder)
    spice.run(text, folder, "count", stop=end)
    return wave


def judge(path, rate, vdd, settle=SETTLE, cycles=OUTPUT_CYCLES):
    """The count ratio at one rate, or None where the output gives no ratio, and whether it divides by 2.

    A clock that is short of its crossings is a broken run and raises, so it never reads as a divider
    that fails.
    """
    period = 1 / rate
    start, stop = settle, settle + 2 * cycles * period
    time, (clock, divided) = measure.read_waveform(path, ["clock", "divided"])
    if time[-1] < stop:
        raise measure.MeasureError("%s ends at %g s, short of %g s" % (path, time[-1], stop))
    hysteresis = HYSTERESIS * vdd
    inputs = measure.crossings(time, clock, 0.0, hysteresis)
    # one crossing may fall just outside either end of the window
    expected = 4 * cycles - 1
    seen = len(measure.between(inputs, start, stop))
    if seen < expected:
        raise measure.MeasureError("%s: the clock crossed %d times from %g to %g s, at least %d were expected"
                                   % (path, seen, start, stop, expected))
    outputs = measure.crossings(time, divided, 0.0, hysteresis)
    try:
        count, _ = measure.divide_ratio(inputs, outputs, start, stop)
    except measure.NoOutput:
        return None, False
    except measure.RatioMismatch:
        # the count and the period disagree, so the output is not a clean divide-by-2
        return measure.ratio_by_count(inputs, outputs, start, stop), False
    return count, count == 2


def search(kit, corner, folder, log=sys.stderr):
    def divides(rate):
        run_folder = rate_folder(folder, rate)
        path = simulate_rate(kit, corner, rate, run_folder)
        count, verdict = judge(path, rate, corner.vdd)
        ratio = "no ratio" if count is None else "ratio %.4g" % count
        print("kit_div2: %s at %g GHz: %s, %s" % (corner.name, rate / 1e9, ratio, "divides" if verdict else "fails"),
              file=log)
        return verdict

    return measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)


def ripple(kit, corner, folder, cycles=RIPPLE_CYCLES, step=RIPPLE_STEP):
    """Supply ripple under a rail-to-rail sine clock, and the count ratio over the same window."""
    period = 1 / RIPPLE_CLOCK
    clock = "vclk clk 0 sin(%g %g %g)" % (corner.vdd / 2, corner.vdd / 2, RIPPLE_CLOCK)

    # one cycle past the windows leaves room for the windows a quarter period later
    end = RIPPLE_SETTLE + (cycles + 1) * period
    vectors = [("supply", "-i(vdd)")] + centred(corner)
    text = deck(kit, corner, "%s divide-by-2, %s: supply ripple, sine clock" % (CELL, corner.name), clock, end, step,
                vectors)
    wave = fresh(folder)
    spice.run(text, folder, "ripple", stop=end)
    time, (current, clock, divided) = measure.read_waveform(wave, ["supply", "clock", "divided"])
    hysteresis = HYSTERESIS * corner.vdd
    result = measure.supply(time, current, clock, RIPPLE_SETTLE, cycles, hysteresis)
    inputs = measure.crossings(time, clock, 0.0, hysteresis)
    outputs = measure.crossings(time, divided, 0.0, hysteresis)
    count, _ = measure.divide_ratio(inputs, outputs, RIPPLE_SETTLE, RIPPLE_SETTLE + cycles * period)
    return result, count


def figure(name, value, out=sys.stdout):
    line = "%s = %.6g" % (name, value)
    if not math.isfinite(value) or not spice.FIGURE.match(line):
        raise measure.MeasureError("cannot print %s as a figure: %r" % (name, value))
    print(line, file=out)
    out.flush()


def measure_corner(kit, corner, folder):
    check_kit(kit, corner)
    suffix = "_" + corner.name
    figure("vdd_v" + suffix, corner.vdd)
    figure("temp_c" + suffix, corner.temp)

    found = search(kit, corner, Path(folder) / corner.name)
    figure("toggle_ghz" + suffix, found.divides / 1e9)
    figure("toggle_fail_ghz" + suffix, found.fails / 1e9)
    figure("toggle_runs" + suffix, len(found.tried))

    supply, count = ripple(kit, corner, Path(folder) / corner.name / "ripple")
    if count != 2:
        raise measure.MeasureError("%s: the divider divides by %g under the %g GHz sine clock, so the ripple is not a "
                                   "divider's" % (corner.name, count, RIPPLE_CLOCK / 1e9))
    power = supply.mean * corner.vdd
    figure("ratio_ripple" + suffix, count)
    figure("ripple_pct" + suffix, supply.ripple_pct)
    figure("ripple_ua" + suffix, supply.peak_to_peak * 1e6)
    figure("itotal_ma" + suffix, supply.mean * 1e3)
    figure("imbalance_pct" + suffix, supply.imbalance_pct)
    figure("power_mw" + suffix, power * 1e3)
    figure("toggle_ghz_per_mw" + suffix, found.divides / 1e9 / (power * 1e3))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="toggle rate, supply ripple and area of a divide-by-2 of %s" % CELL)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run, repeatable (default: tt and ss)")
    parser.add_argument("--folder", default="build/kit_div2", help="folder of the runs")
    options = parser.parse_args(arguments)

    kit = kit_paths()
    folder = Path(options.folder)
    figure("window_low_ghz", measure.RATE_LOW / 1e9)
    figure("window_high_ghz", measure.RATE_HIGH / 1e9)
    figure("window_steps", measure.RATE_STEPS)
    figure("resolution_ghz", (measure.RATE_HIGH - measure.RATE_LOW) / 2 ** measure.RATE_STEPS / 1e9)
    figure("clock_edge_ps", EDGE * 1e12)

    width, height = lef_size(kit.lef, CELL)
    figure("width_um", width)
    figure("height_um", height)
    figure("area_um2", width * height)

    # every corner is run and its figures printed before a failure of any of them fails the bench
    failures = []
    for name in options.corner or ["tt", "ss"]:
        try:
            measure_corner(kit, CORNERS[name], folder)
        except (spice.SimulationError, measure.MeasureError) as error:
            failures.append("%s: %s" % (name, error))
    if failures:
        raise measure.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print("kit_div2: %s" % error, file=sys.stderr)
        sys.exit(1)
