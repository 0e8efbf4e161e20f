#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import levels, params, spice  # noqa: E402

DATA_LOW, DATA_HIGH = levels.DRIVE["A"]
CLOCK_LOW, CLOCK_HIGH = levels.DRIVE["B"]
EDGE = 20e-12
STOP = 3e-9
AVERAGE = 0.3e-9

# clock high with D high to 1 ns and low to 2 ns, then the clock falls at 2 ns, D rises at 2.3 ns
# while the latch holds, and the clock rises at 2.6 ns
CLOCK_FALL = 2e-9
DATA_RISE = 2.3e-9
CLOCK_RISE = 2.6e-9


def steps(points):
    return " ".join("%g {%s}" % point for point in points)


def deck(header, netlist):
    data = [(0, DATA_HIGH), (1e-9, DATA_HIGH), (1e-9 + EDGE, DATA_LOW),
            (DATA_RISE, DATA_LOW), (DATA_RISE + EDGE, DATA_HIGH)]
    clock = [(0, CLOCK_HIGH), (CLOCK_FALL, CLOCK_HIGH), (CLOCK_FALL + EDGE, CLOCK_LOW),
             (CLOCK_RISE, CLOCK_LOW), (CLOCK_RISE + EDGE, CLOCK_HIGH)]

    def invert(points, high, low):
        return [(time, low if level == high else high) for time, level in points]

    lines = ["latch: fd_ecl_latch swing and clock-to-output delay",
             ".include %s" % header,
             ".include %s" % netlist,
             "vcc vcc 0 {vdd}",
             "xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror",
             "vd d 0 pwl(%s)" % steps(data),
             "vdn dn 0 pwl(%s)" % steps(invert(data, DATA_HIGH, DATA_LOW)),
             "vck ck 0 pwl(%s)" % steps(clock),
             "vckn ckn 0 pwl(%s)" % steps(invert(clock, CLOCK_HIGH, CLOCK_LOW)),
             "xdut d dn ck ckn q qn qb qbn vb vcc 0 fd_ecl_latch",
             ".control",
             "set num_threads=1",
             "tran 1p %g 0 1p" % STOP]
    lines += list(spice.TRAN_END)
    lines += ["let output = v(q) - v(qn)",
              "let clock = v(ck) - v(ckn)",
              "meas tran high_v avg output from=%g to=%g" % (1e-9 - AVERAGE, 1e-9),
              "meas tran low_v avg output from=%g to=%g" % (2e-9 - AVERAGE, 2e-9),
              "meas tran delay_s trig clock val=0 rise=1 td=%g targ output val=0 rise=1 td=%g"
              % (DATA_RISE + EDGE, DATA_RISE + EDGE),
              "echo \"high_v = $&high_v\"",
              "echo \"low_v = $&low_v\"",
              "echo \"delay_s = $&delay_s\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    root = Path(__file__).resolve().parents[1]
    latch = params.load(root / "cells/fd_ecl_latch/fd_ecl_latch.yaml")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = spice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]), folder, "latch",
                        stop=STOP)
    high, low, delay = spice.require(figures, ["high_v", "low_v", "delay_s"], folder / "latch.cir")
    swing = high - low
    if swing <= 0:
        raise spice.SimulationError("the outputs do not follow D: swing %g V" % swing)
    if delay <= 0:
        raise spice.SimulationError("the outputs moved before the clock rose, so the latch did not hold")

    print("swing_v = %.4f" % swing)
    print("swing_err_pct = %.3f" % ((swing / latch.swing - 1) * 100))
    print("delay_ps = %.2f" % (delay * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, params.ParamError, KeyError, OSError) as error:
        print("latch: %s" % error, file=sys.stderr)
        sys.exit(1)
