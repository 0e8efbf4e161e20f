#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import levels, spice  # noqa: E402

LOW, HIGH = levels.DRIVE["A"]
MODULUS = "((%s) + (%s)) / 2" % levels.DRIVE["B"]
EDGE = 20e-12
STOP = 3e-9
AVERAGE = 0.3e-9

# A high to 1 ns, low to 2 ns, high again to the end
FALL = 1e-9
RISE = 2e-9


def steps(points):
    return " ".join("%g {%s}" % point for point in points)


def deck(header, netlist):
    true = [(0, HIGH), (FALL, HIGH), (FALL + EDGE, LOW), (RISE, LOW), (RISE + EDGE, HIGH)]
    complement = [(time, LOW if level == HIGH else HIGH) for time, level in true]
    lines = ["shift: fd_ef_shift output level and delay",
             ".include %s" % header,
             ".include %s" % netlist,
             "vcc vcc 0 {vdd}",
             "xbias vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror",
             "va a 0 pwl(%s)" % steps(true),
             "van an 0 pwl(%s)" % steps(complement),
             "vmp mp 0 {%s}" % MODULUS,
             "vmn mn 0 {%s}" % MODULUS,
             "xdut a an b bn mp mn vb vcc 0 fd_ef_shift",
             ".control",
             "set num_threads=1",
             "tran 1p %g 0 1p" % STOP]
    lines += list(spice.TRAN_END)
    lines += ["let input = v(a) - v(an)",
              "let output = v(b) - v(bn)",
              "meas tran b_high_v avg v(b) from=%g to=%g" % (FALL - AVERAGE, FALL),
              "meas tran bn_low_v avg v(bn) from=%g to=%g" % (FALL - AVERAGE, FALL),
              "meas tran b_low_v avg v(b) from=%g to=%g" % (RISE - AVERAGE, RISE),
              "meas tran bn_high_v avg v(bn) from=%g to=%g" % (RISE - AVERAGE, RISE),
              "meas tran fall_s trig input val=0 fall=1 targ output val=0 fall=1",
              "meas tran rise_s trig input val=0 rise=1 td=%g targ output val=0 rise=1 td=%g" % (RISE, RISE)]
    for name in ("b_high_v", "bn_low_v", "b_low_v", "bn_high_v", "fall_s", "rise_s"):
        lines.append("echo \"%s = $&%s\"" % (name, name))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = spice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]), folder, "shift", stop=STOP)
    b_high, bn_low, b_low, bn_high, fall, rise = spice.require(
        figures, ["b_high_v", "bn_low_v", "b_low_v", "bn_high_v", "fall_s", "rise_s"], folder / "shift.cir")
    if b_high <= b_low or bn_high <= bn_low:
        raise spice.SimulationError("B and BN do not follow A: B %g V and %g V, BN %g V and %g V"
                                    % (b_high, b_low, bn_high, bn_low))
    if fall <= 0 or rise <= 0:
        raise spice.SimulationError("the output crossed before the input: delays %g s and %g s" % (fall, rise))

    print("level_b_v = %.4f" % ((b_high + bn_high) / 2))
    print("level_b_low_v = %.4f" % ((b_low + bn_low) / 2))
    print("delay_ps = %.2f" % ((fall + rise) / 2 * 1e12))
    print("delay_fall_ps = %.2f" % (fall * 1e12))
    print("delay_rise_ps = %.2f" % (rise * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, OSError) as error:
        print("shift: %s" % error, file=sys.stderr)
        sys.exit(1)
