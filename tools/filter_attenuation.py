#!/usr/bin/env python3
"""Second look at the supply filter: the line at twice the clock in the VCC pin current of the extracted
divider, with and without its capacitor, against a first-order low-pass of its drawn R and C.

Run from the project root after `make char`: python3 tools/filter_attenuation.py [CELL]
"""
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import characterise, measure, resistors, spice, xschem  # noqa: E402
from flint_divider.topology.supply_filter import mim_farads  # noqa: E402

BOUND = 0.10


class FilterError(Exception):
    pass


def values(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def filter_parts(text):
    """The filter's resistor and capacitor lines of an extracted netlist: the rppd between VCC and VCCF and
    the one cap_cmim that holds VCCF. A reservoir MIM on another node is not the filter's."""
    resistor, capacitors = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = {word.lower() for word in words[1:3]}
        if "cap_cmim" in words and "vccf" in nets:
            capacitors.append(line)
        elif "rppd" in words and nets == {"vcc", "vccf"}:
            if resistor is not None:
                raise FilterError("two rppd resistors join VCC and VCCF")
            resistor = line
    if resistor is None:
        raise FilterError("no rppd resistor joins VCC and VCCF")
    if len(capacitors) != 1:
        raise FilterError("%d cap_cmim devices hold VCCF, expected one" % len(capacitors))
    return resistor, capacitors[0]


def first_order(resistor, capacitor, frequency):
    """Attenuation of a first-order low-pass of the drawn R (typical, 27 C) and C at a frequency."""
    size = values(resistor.split())
    try:
        ohms = resistors.resistance("rppd", xschem.spice_number(size["w"]), xschem.spice_number(size["l"]),
                                    "typ", 27.0, bends=int(size.get("b", "0")))
        plate = values(capacitor.split())
        farads = mim_farads(*(xschem.spice_number(plate[key]) for key in ("w", "l")))
    except (KeyError, ValueError) as error:
        raise FilterError("cannot read the filter's sizes: %s" % error)
    product = 2 * math.pi * frequency * ohms * farads
    return ohms, farads, 1 / math.sqrt(1 + product ** 2)


def line_of(header, netlist, cell, folder, name):
    bench = characterise.bench("divider")
    divider = bench.DIVIDERS[cell]
    start = bench.STARTS[0]
    bench.ripple(header, netlist, cell, divider, start, folder, name, "sine", bench.RIPPLE_STEP)
    time, (current, _) = measure.read_waveform(Path(folder) / name / "wave.txt", ["supply", "drive"])
    frequency = 2 * bench.RIPPLE_CLOCK
    return measure.line_amplitude(time, current, frequency, bench.RIPPLE_SETTLE, 2 * bench.RIPPLE_CYCLES)


def main():
    parser = argparse.ArgumentParser(description="the supply filter's attenuation against a first-order low-pass")
    parser.add_argument("cell", nargs="?", default="fd_ecl_div2")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args()

    cell = arguments.cell
    extracted = Path(arguments.build) / "extracted"
    text = (extracted / (cell + ".spice")).read_text()
    resistor, capacitor = filter_parts(text)
    bias = (extracted / "fd_bias_mirror.spice").read_text()

    folder = (Path(arguments.build) / "filter_attenuation" / cell).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tt = characterise.corners()[0]
    header = folder / "header.spice"
    header.write_text(characterise.header_text(tt, characterise.kit_root()))
    filtered = folder / "filtered.spice"
    filtered.write_text(text + "\n" + bias)
    bare = folder / "no_capacitor.spice"
    bare.write_text(text.replace(capacitor + "\n", "") + "\n" + bias)

    bench = characterise.bench("divider")
    with_line = line_of(header, filtered, cell, folder, "filtered")
    without_line = line_of(header, bare, cell, folder, "no_capacitor")
    ohms, farads, expected = first_order(resistor, capacitor, 2 * bench.RIPPLE_CLOCK)
    ratio = with_line / without_line
    print("rfil_ohm = %.2f" % ohms)
    print("cfil_pf = %.3f" % (farads * 1e12))
    print("line_filtered_ua = %.2f" % (with_line * 1e6))
    print("line_no_capacitor_ua = %.2f" % (without_line * 1e6))
    print("attenuation = %.4f" % ratio)
    print("first_order = %.4f" % expected)
    print("difference_pct = %.2f" % ((ratio / expected - 1) * 100))
    if abs(ratio / expected - 1) > BOUND:
        raise FilterError("the measured attenuation %.4f differs from the first-order %.4f by more than %g %%"
                          % (ratio, expected, BOUND * 100))


if __name__ == "__main__":
    try:
        main()
    except (FilterError, characterise.CharacteriseError, spice.SimulationError, measure.MeasureError,
            OSError) as error:
        print("filter_attenuation: %s" % error, file=sys.stderr)
        sys.exit(1)
