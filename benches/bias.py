#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from flint_divider import params, spice, topology  # noqa: E402

def deck(header, netlist, tail, emitter, loads):
    lines = ["bias: fd_bias_mirror with VB loaded by %d tails" % loads,
             ".include %s" % header,
             ".include %s" % netlist,
             "vcc vcc 0 {vdd}",
             "vtail tail 0 {vdd - 2.4}",
             "xdut vb 0 0 0 0 0 0 vcc 0 fd_bias_mirror"]
    for index in range(loads):
        lines += ["vmeter%d tail c%d 0" % (index, index),
                  "xq%d c%d vb e%d 0 npn13G2 Nx=%d" % (index, index, index, tail.nx),
                  "xr%d e%d 0 0 %s w=%g l=%g" % (index, index, emitter.model, emitter.w, emitter.l)]
    lines += [".control", "set num_threads=1", "op",
              "echo \"itail_a = $&i(vmeter0)\"",
              "echo \"vb_v = $&v(vb)\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    root = Path(__file__).resolve().parents[1]
    bias = params.load(root / "cells/fd_bias_mirror/fd_bias_mirror.yaml")
    latch = topology.build(params.load(root / "cells/fd_ecl_latch/fd_ecl_latch.yaml"))
    tail = latch.device("QT")
    emitter = latch.device("RT")

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = spice.run(deck(header, netlist, tail, emitter, bias.vb_loads), folder, "bias")
    current, vb = spice.require(figures, ["itail_a", "vb_v"], folder / "bias.cir")
    if current <= 0:
        raise spice.SimulationError("tail current %g A flows the wrong way" % current)

    print("itail_ua = %.3f" % (current * 1e6))
    print("itail_err_pct = %.3f" % ((current / bias.tail_current - 1) * 100))
    print("vb_v = %.4f" % vb)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, OSError) as error:
        print("bias: %s" % error, file=sys.stderr)
        sys.exit(1)
