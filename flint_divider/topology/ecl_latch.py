from .. import resistors, template
from . import Device, Port, Topology

LOAD_WIDTH = 1.0e-6
EMITTER_WIDTH = 0.5e-6
SHIFT_WIDTH = 0.5e-6


def npn(name, c, b, e, role, nx, group):
    return Device(name, "npn13G2", {"C": c, "B": b, "E": e, "S": "VEE"}, role, nx=nx, group=group)


def res(params, name, top, bottom, role, ohms, width, group):
    length = resistors.length_for(params.resistor, ohms, width)
    return Device(name, params.resistor, {"P": top, "M": bottom}, role, w=width, l=length, group=group)


def load_resistance(swing, tail_current):
    """Load of a current-mode pair for a differential peak-to-peak swing."""
    return swing / (2 * tail_current)


def build(params):
    nx = params.nx
    itail = params.tail_current
    ifollow = params.follower_current
    load = load_resistance(params.swing, itail)
    emitter = template.EMITTER_DROP / itail
    sink_emitter = template.EMITTER_DROP / ifollow
    shift = template.SHIFT_DROP / ifollow
    sink_shift = template.SINK_DROP / ifollow

    def half(side, xp, xn, q, qb, ks, ns, din, hold_base):
        s = side
        return [
            npn("QF" + s, "VCC", xp, q, "follower", nx["follower"], "follower" + s),
            res(params, "RSA" + s, q, qb, "shift", shift, SHIFT_WIDTH, "shift" + s),
            res(params, "RSB" + s, qb, ks, "shift", sink_shift, SHIFT_WIDTH, "shift" + s),
            npn("QS" + s, ks, "VB", ns, "sink", nx["sink"], "sink" + s),
            res(params, "RE" + s, ns, "VEE", "emitter", sink_emitter, EMITTER_WIDTH, "sink" + s),
            res(params, "RL" + s, "VCC", xp, "load", load, LOAD_WIDTH, "load" + s),
            npn("QD" + s, xn, din, "ED", "data", nx["data"], "data" + s),
            npn("QH" + s, xn, hold_base, "EH", "hold", nx["hold"], "hold" + s),
        ]

    left = half("1", "XP", "XN", "Q", "QB", "KS1", "NS1", "D", "Q")
    right = half("2", "XN", "XP", "QN", "QBN", "KS2", "NS2", "DN", "QN")
    centre = [
        npn("QC1", "ED", "CK", "ET", "clock", nx["clock"], "clock"),
        npn("QT", "ET", "VB", "NT", "tail", nx["tail"], "tail"),
        res(params, "RT", "NT", "VEE", "emitter", emitter, EMITTER_WIDTH, "tail"),
        npn("QC2", "EH", "CKN", "ET", "clock", nx["clock"], "clock"),
    ]
    devices = left + centre + list(reversed(right))

    ports = [
        Port("D", "input", "signal", "left", template.LEVEL_A),
        Port("DN", "input", "signal", "left", template.LEVEL_A),
        Port("CK", "input", "clock", "left", template.LEVEL_B),
        Port("CKN", "input", "clock", "left", template.LEVEL_B),
        Port("Q", "output", "signal", "right", template.LEVEL_A),
        Port("QN", "output", "signal", "right", template.LEVEL_A),
        Port("QB", "output", "clock", "right", template.LEVEL_B),
        Port("QBN", "output", "clock", "right", template.LEVEL_B),
        Port("VB", "input"),
        Port("VCC", "inout"),
        Port("VEE", "inout"),
    ]
    derived = {
        "load_ohm": load,
        "tail_emitter_ohm": emitter,
        "sink_emitter_ohm": sink_emitter,
        "shift_ohm": shift,
        "sink_shift_ohm": sink_shift,
    }
    return Topology(params.cell, ports, devices, derived=derived)
