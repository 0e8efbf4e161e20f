from .. import template
from . import Port, Topology, drawn
from .stages import follower_values, level_a_follower, level_b_stage, npn, res
from .supply_filter import filter_devices, filter_values, reservoir

LOAD_WIDTH = 1.0e-6
EMITTER_WIDTH = 0.5e-6

PORT_NAMES = ("D", "DN", "CK", "CKN", "Q", "QN", "QB", "QBN", "VB", "VCC", "VEE")
SUPPLIES = ("VB", "VCC", "VEE")


def load_resistance(swing, tail_current):
    """Load of a current-mode pair for a differential peak-to-peak swing."""
    return swing / (2 * tail_current)


def derived_values(params):
    values = {"load_ohm": load_resistance(params.swing, params.tail_current),
              "tail_emitter_ohm": template.EMITTER_DROP / params.tail_current}
    values.update(follower_values(params))
    return values


def latch_devices(params, prefix="", nets=None, level_b=True, shared_collector=False):
    """Devices of one latch; nets maps the latch's port names to the nets of the cell that holds it.

    Without level_b the latch has no level-B stages, and QB and QBN are not driven. With
    shared_collector both level-B followers share one collector node, held by a MIM to VEE.
    """
    nets = dict({name: name for name in PORT_NAMES}, **(nets or {}))
    values = derived_values(params)
    nx = params.nx
    collector = prefix + "KC" if shared_collector else None

    def inner(name):
        return prefix + name

    def half(side, xp, xn, din, q, qb):
        stage = level_b_stage(params, prefix, side, q, qb, collector) if level_b else []
        return stage + level_a_follower(params, prefix, side, inner(xp), q) + [
            res(params, prefix + "RL" + side, "VCCF", inner(xp), "load", values["load_ohm"], LOAD_WIDTH, prefix + "load" + side,
                key="swing"),
            npn(prefix + "QD" + side, inner(xn), din, inner("ED"), "data", nx["data"], prefix + "data" + side),
            npn(prefix + "QH" + side, inner(xn), q, inner("EH"), "hold", nx["hold"], prefix + "hold" + side),
        ]

    left = half("1", "XP", "XN", nets["D"], nets["Q"], nets["QB"])
    right = half("2", "XN", "XP", nets["DN"], nets["QN"], nets["QBN"])
    centre = [
        npn(prefix + "QC1", inner("ED"), nets["CK"], inner("ET"), "clock", nx["clock"], prefix + "clock"),
        npn(prefix + "QT", inner("ET"), "VB", inner("NT"), "tail", nx["tail"], prefix + "tail"),
        res(params, prefix + "RT", inner("NT"), "VEE", "emitter", values["tail_emitter_ohm"], EMITTER_WIDTH, prefix + "tail",
            key="tail_current"),
        npn(prefix + "QC2", inner("EH"), nets["CKN"], inner("ET"), "clock", nx["clock"], prefix + "clock"),
    ]
    # the shift resistors stand in the third row, the tallest
    devices = drawn(left + centre + list(reversed(right)), template.TALL_ROW_RESISTOR)
    if level_b and shared_collector:
        devices.append(reservoir(params, prefix, collector))
    return devices


def core(params):
    """The latch without its supply filter, all that the bias mirror is centred for."""
    return Topology(params.cell, [], latch_devices(params), derived=derived_values(params))


def build(params):
    devices = latch_devices(params)
    devices += filter_devices(params, devices)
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
    return Topology(params.cell, ports, devices, derived=dict(derived_values(params), **filter_values(devices)))
