from .. import template
from . import Port, Topology
from .ecl_latch import balanced_nets, derived_values, latch_devices

# the master takes the slave's inverted output and the clock; the slave takes
# the master's output and the crossed clock
MASTER = {"D": "QN", "DN": "Q", "CK": "CK", "CKN": "CKN", "Q": "MQ", "QN": "MQN", "QB": "MQB", "QBN": "MQBN"}
SLAVE = {"D": "MQ", "DN": "MQN", "CK": "CKN", "CKN": "CK", "Q": "Q", "QN": "QN", "QB": "QB", "QBN": "QBN"}


def build(params):
    devices = latch_devices(params, "M", MASTER) + latch_devices(params, "S", SLAVE)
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
    # the master and the slave each run one half of the clock period, so the
    # pairs on their ports are balanced together: the slave's output pair with
    # the master's, and so on
    master_ports = balanced_nets(MASTER)
    slave_ports = balanced_nets(SLAVE)
    merged = []
    for group in [master | slave for master, slave in zip(master_ports, slave_ports)]:
        for other in merged:
            if other & group:
                other |= group
                break
        else:
            merged.append(set(group))
    # the slave is a translated copy of the master, so each of its inner nets
    # takes the track of the master's; the pairs that span both latches lie on
    # adjacent tracks, an empty track ("") apart from the next pair
    images = {}
    for device in devices[:len(devices) // 2]:
        for net in device.nets.values():
            if net.startswith("M") and net not in MASTER.values():
                images[net] = "S" + net[1:]
    stack = ["MQB", "MQBN", "", "MQ", "MQN", "", "CK", "CKN", "", "Q", "QN", "", "QB", "QBN"]
    return Topology(params.cell, ports, devices, derived=derived_values(params), balanced=merged, stack=stack,
                    images=images)
