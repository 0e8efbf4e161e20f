from .. import template
from . import Port, Topology, drawn
from .stages import follower_values, level_b_stage
from .supply_filter import filter_devices, filter_values


def build(params):
    devices = drawn(level_b_stage(params, "", "1", "A", "B") + list(reversed(level_b_stage(params, "", "2", "AN", "BN"))),
                    template.ROW_RESISTOR)
    devices += filter_devices(params, devices)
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
    return Topology(params.cell, ports, devices, derived=dict(follower_values(params), **filter_values(devices)))
