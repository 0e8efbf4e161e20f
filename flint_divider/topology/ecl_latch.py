from .. import resistors, template
from . import Device, Port, Topology

LOAD_WIDTH = 1.0e-6
EMITTER_WIDTH = 0.5e-6
SHIFT_WIDTH = 0.5e-6

PORT_NAMES = ("D", "DN", "CK", "CKN", "Q", "QN", "QB", "QBN", "VB", "VCC", "VEE")
SUPPLIES = ("VB", "VCC", "VEE")


def npn(name, c, b, e, role, nx, group):
    return Device(name, "npn13G2", {"C": c, "B": b, "E": e, "S": "VEE"}, role, nx=nx, group=group)


def res(params, name, top, bottom, role, ohms, width, group):
    length = resistors.length_for(params.resistor, ohms, width)
    return Device(name, params.resistor, {"P": top, "M": bottom}, role, w=width, l=length, group=group)


def load_resistance(swing, tail_current):
    """Load of a current-mode pair for a differential peak-to-peak swing."""
    return swing / (2 * tail_current)


def derived_values(params):
    return {
        "load_ohm": load_resistance(params.swing, params.tail_current),
        "tail_emitter_ohm": template.EMITTER_DROP / params.tail_current,
        "sink_emitter_ohm": template.EMITTER_DROP / params.follower_current,
        "shift_ohm": template.SHIFT_DROP / params.follower_current,
        "sink_shift_ohm": template.SINK_DROP / params.follower_current,
    }


def follower_half(params, side, prefix, base, output, level_b, collector, emitter):
    """Emitter follower with its two shift resistors and sink, as in every current-mode cell."""
    nx = params.nx
    values = derived_values(params)
    return [
        npn(prefix + "QF" + side, "VCC", base, output, "follower", nx["follower"], prefix + "follower" + side),
        res(params, prefix + "RSA" + side, output, level_b, "shift", values["shift_ohm"], SHIFT_WIDTH, prefix + "shift" + side),
        res(params, prefix + "RSB" + side, level_b, collector, "shift", values["sink_shift_ohm"], SHIFT_WIDTH, prefix + "shift" + side),
        npn(prefix + "QS" + side, collector, "VB", emitter, "sink", nx["sink"], prefix + "sink" + side),
        res(params, prefix + "RE" + side, emitter, "VEE", "emitter", values["sink_emitter_ohm"], EMITTER_WIDTH, prefix + "sink" + side),
    ]


def latch_devices(params, prefix="", nets=None):
    """Devices of one latch; nets maps the latch's port names to the nets of the cell that holds it."""
    nets = dict({name: name for name in PORT_NAMES}, **(nets or {}))
    values = derived_values(params)
    nx = params.nx

    def inner(name):
        return prefix + name

    def half(side, xp, xn, din, q, qb):
        return follower_half(params, side, prefix, inner(xp), q, qb, inner("KS" + side), inner("NS" + side)) + [
            res(params, prefix + "RL" + side, "VCC", inner(xp), "load", values["load_ohm"], LOAD_WIDTH, prefix + "load" + side),
            npn(prefix + "QD" + side, inner(xn), din, inner("ED"), "data", nx["data"], prefix + "data" + side),
            npn(prefix + "QH" + side, inner(xn), q, inner("EH"), "hold", nx["hold"], prefix + "hold" + side),
        ]

    left = half("1", "XP", "XN", nets["D"], nets["Q"], nets["QB"])
    right = half("2", "XN", "XP", nets["DN"], nets["QN"], nets["QBN"])
    centre = [
        npn(prefix + "QC1", inner("ED"), nets["CK"], inner("ET"), "clock", nx["clock"], prefix + "clock"),
        npn(prefix + "QT", inner("ET"), "VB", inner("NT"), "tail", nx["tail"], prefix + "tail"),
        res(params, prefix + "RT", inner("NT"), "VEE", "emitter", values["tail_emitter_ohm"], EMITTER_WIDTH, prefix + "tail"),
        npn(prefix + "QC2", inner("EH"), nets["CKN"], inner("ET"), "clock", nx["clock"], prefix + "clock"),
    ]
    return left + centre + list(reversed(right))


def build(params):
    devices = latch_devices(params)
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
    return Topology(params.cell, ports, devices, derived=derived_values(params))
