import os
import re
from pathlib import Path

import pytest

from flint_divider import params, spice, template, topology

ROOT = Path(__file__).resolve().parents[1]
SEGMENTS = 4
TEMP = 125.0


def slice_width(cell):
    text = (ROOT / "cells" / cell / (cell + ".lef")).read_text()
    return float(re.search(r"SIZE (\S+) BY", text).group(1))


def chain_deck(ladder):
    """fd_ecl_chain4 from the slices' schematic netlists, each slice fed from its own rail node.

    With ladder, the VCC and VEE rails are resistor ladders of the template's rail
    resistance at 125 C, fed at the left end; without, every slice sits on ideal rails.
    """
    array = topology.build(params.load(ROOT / "cells/fd_ecl_chain4/fd_ecl_chain4.yaml"))
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    cells = sorted({instance.model for instance in array.devices})
    lines = ["chain4 on rail ladders",
             ".lib %s hbt_typ" % (models / "cornerHBT.lib"), ".lib %s res_typ" % (models / "cornerRES.lib"),
             ".lib %s cap_typ" % (models / "cornerCAP.lib"),
             ".temp %g" % TEMP]
    lines += [".include %s" % (ROOT / "cells" / cell / (cell + ".spice")) for cell in cells]
    lines += ["vcc vcc_feed 0 3.3", "vin sp 0 2.6", "vinn sn 0 2.45"]

    ohms = {rail: template.rail_ohm_per_um(rail.upper(), TEMP) for rail in ("vcc", "vee")}
    x = 0.0
    previous = {"vcc": "vcc_feed", "vee": "0"}
    for index, instance in enumerate(array.devices):
        width = slice_width(instance.model)
        centre = x + width / 2
        for rail in ("vcc", "vee"):
            node = "%s_%d" % (rail, index)
            if ladder:
                lines.append("r%s%d %s %s %.6g" % (rail, index, previous[rail], node, ohms[rail] * (centre - x if index == 0 else centre - last)))
            else:
                lines.append("v%s%d %s %s 0" % (rail, index, node, previous[rail] if rail == "vcc" else "0"))
            previous[rail] = node if ladder else previous[rail]
        last = centre
        x += width
        nets = [{"VCC": "vcc_%d" % index, "VEE": "vee_%d" % index}.get(net, net.lower()) for net in instance.pin_nets()]
        lines.append("x%d %s %s" % (index + 1, " ".join(nets), instance.model))
    far = len(array.devices)
    lines += [".control", "set num_threads=1", "op",
              'echo "vee_far = $&v(vee_%d)"' % (far - 1),
              'echo "vcc_far = $&v(vcc_%d)"' % (far - 1),
              'echo "tail_far = $&v(x%d.snt)"' % far,
              'echo "vb = $&v(vb)"']
    for index in range(far):
        lines.append('echo "i%d = $&i(vvcc%d)"' % (index, index) if not ladder else 'echo "i%d = 0"' % index)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), array


def test_far_tail_against_hand_figure(tmp_path):
    ideal_deck, array = chain_deck(False)
    ideal = spice.run(ideal_deck, tmp_path / "ideal")
    ladder = spice.run(chain_deck(True)[0], tmp_path / "ladder")

    # hand figure: the drop to the far slice from the slice currents on ideal rails
    widths = [slice_width(instance.model) for instance in array.devices]
    currents = [-ideal["i%d" % index] * 1e3 for index in range(len(widths))]
    centres, x = [], 0.0
    for width in widths:
        centres.append(x + width / 2)
        x += width
    hand_drop = {}
    for rail in ("VCC", "VEE"):
        ohms = template.rail_ohm_per_um(rail, TEMP)
        hand_drop[rail] = 0.0
        for index, centre in enumerate(centres):
            start = 0.0 if index == 0 else centres[index - 1]
            hand_drop[rail] += ohms * (centre - start) * sum(currents[index:]) * 1e-3
    assert ladder["vee_far"] == pytest.approx(hand_drop["VEE"], rel=0.05)
    assert 3.3 - ladder["vcc_far"] == pytest.approx(hand_drop["VCC"], rel=0.05)
    assert ladder["vee_far"] < template.RAIL_DROP_LIMIT

    # the far tail loses its current through its emitter resistor and emitter resistance
    emitter = topology.build(params.load(ROOT / "cells/fd_ecl_div2/fd_ecl_div2.yaml")).device("SRT")
    from flint_divider import resistors
    rt = resistors.resistance(emitter.model, emitter.w, emitter.l, "typ", TEMP)
    tail_ideal = ideal["tail_far"] / rt
    tail_ladder = (ladder["tail_far"] - ladder["vee_far"]) / rt
    thermal = 8.617e-5 * (TEMP + 273.15)
    hand_change = -ladder["vee_far"] / (rt + thermal / tail_ideal)
    assert tail_ladder - tail_ideal == pytest.approx(hand_change, rel=0.15)
