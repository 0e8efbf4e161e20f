from .. import resistors, template
from . import Device, Port, Topology

SHIFT_WIDTH = 0.5e-6
EMITTER_WIDTH = 0.5e-6

# level B is one VBE and a small drop under level A, so most of the shift
# resistor sits between level B and the sink to hold the sink under its VCE
# limit; the follower sits two VBE under VCC and takes its collector through a
# resistor for the same reason
UPPER_DROP = 0.1
SINK_DROP = 0.5
COLLECTOR_DROP = 0.4
COLLECTOR_WIDTH = 0.5e-6


def derived_values(params):
    return {"shift_ohm": UPPER_DROP / params.follower_current,
            "sink_shift_ohm": SINK_DROP / params.follower_current,
            "sink_emitter_ohm": template.EMITTER_DROP / params.follower_current,
            "collector_ohm": COLLECTOR_DROP / params.follower_current}


def build(params):
    values = derived_values(params)
    nx = params.nx

    def side(number, base, output):
        group = "shift" + number
        upper = resistors.length_for(params.resistor, values["shift_ohm"], SHIFT_WIDTH)
        shift = resistors.length_for(params.resistor, values["sink_shift_ohm"], SHIFT_WIDTH)
        emitter = resistors.length_for(params.resistor, values["sink_emitter_ohm"], EMITTER_WIDTH)
        collector = resistors.length_for(params.resistor, values["collector_ohm"], COLLECTOR_WIDTH)
        return [
            Device("RC" + number, params.resistor, {"P": "VCC", "M": "KC" + number}, "collector",
                   w=COLLECTOR_WIDTH, l=collector, group=group),
            Device("QF" + number, "npn13G2", {"C": "KC" + number, "B": base, "E": "KE" + number, "S": "VEE"}, "follower",
                   nx=nx["follower"], group=group),
            Device("RSA" + number, params.resistor, {"P": "KE" + number, "M": output}, "shift",
                   w=SHIFT_WIDTH, l=upper, group=group),
            Device("RS" + number, params.resistor, {"P": output, "M": "KS" + number}, "shift",
                   w=SHIFT_WIDTH, l=shift, group=group),
            Device("QS" + number, "npn13G2", {"C": "KS" + number, "B": "VB", "E": "NS" + number, "S": "VEE"}, "sink",
                   nx=nx["sink"], group=group),
            Device("RE" + number, params.resistor, {"P": "NS" + number, "M": "VEE"}, "emitter",
                   w=EMITTER_WIDTH, l=emitter, group=group),
        ]

    devices = side("1", "A", "B") + list(reversed(side("2", "AN", "BN")))
    ports = [
        Port("A", "input", "signal", "left", template.LEVEL_A),
        Port("AN", "input", "signal", "left", template.LEVEL_A),
        Port("B", "output", "clock", "right", template.LEVEL_B),
        Port("BN", "output", "clock", "right", template.LEVEL_B),
        Port("MP", "inout", "modulus", "both", "", feed="MP"),
        Port("MN", "inout", "modulus", "both", "", feed="MN"),
        Port("VB", "input"),
        Port("VCC", "inout"),
        Port("VEE", "inout"),
    ]
    return Topology(params.cell, ports, devices, derived=values)
