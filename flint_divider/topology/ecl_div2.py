from .. import template
from . import Port, Topology
from .ecl_latch import derived_values, latch_devices
from .supply_filter import filter_devices, filter_values

# the master takes the slave's inverted output and the clock; the slave takes
# the master's output and the crossed clock; the master's level-B outputs
# would drive nothing, so it has no level-B stage. The slave's level-B
# followers charge the next divider's clock pair at every slave transition
# and the master's transitions charge nothing like it, so the followers draw
# that charge from a MIM on their shared collector node, which VCCF refills
# evenly over both half periods of the clock
MASTER = {"D": "QN", "DN": "Q", "CK": "CK", "CKN": "CKN", "Q": "MQ", "QN": "MQN"}
SLAVE = {"D": "MQ", "DN": "MQN", "CK": "CKN", "CKN": "CK", "Q": "Q", "QN": "QN", "QB": "QB", "QBN": "QBN"}


def build(params):
    # the two latches share the slice's one filter
    devices = latch_devices(params, "M", MASTER, level_b=False) + latch_devices(params, "S", SLAVE, shared_collector=True)
    devices += filter_devices(params, devices)
    ports = [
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
