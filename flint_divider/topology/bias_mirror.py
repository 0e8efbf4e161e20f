from .. import resistors, template
from . import Device, Port, Topology

WIDTH = 0.5e-6

# follower and reference VBE near 27 C and near 125 C, for centring the
# reference between tt and ss until the measured VBE table replaces them
VBE_TT = 0.80
VBE_SS = 0.68
HELPER_VBE_TT = 0.72
HELPER_VBE_SS = 0.58
SS_SUPPLY = 3.135
SS_SHEET = 286.0 / 260.0 * (1 + 170e-6 * 98)


def reference_ohms(params):
    node_tt = template.EMITTER_DROP + VBE_TT + HELPER_VBE_TT
    node_ss = template.EMITTER_DROP + VBE_SS + HELPER_VBE_SS
    # current at each corner for a resistor of 1 ohm, then centre the pair
    tt = params.supply - node_tt
    ss = (SS_SUPPLY - node_ss) / SS_SHEET
    return (tt + ss) / 2 / params.tail_current


def build(params):
    nx = params.nx
    iref = params.tail_current
    rref = reference_ohms(params)
    remit = template.EMITTER_DROP / iref
    rcoll = template.REFERENCE_COLLECTOR_DROP / iref

    def npn(name, c, b, e, role, count):
        return Device(name, "npn13G2", {"C": c, "B": b, "E": e, "S": "VEE"}, role, nx=count, group=role)

    def res(name, top, bottom, role, ohms):
        length = resistors.length_for(params.resistor, ohms, WIDTH)
        return Device(name, params.resistor, {"P": top, "M": bottom}, role, w=WIDTH, l=length, group=role)

    devices = [
        npn("QDA", "VCC", "VCC", "N1", "diode", nx["diode"]),
        npn("QDB", "N1", "N1", "NH", "diode", nx["diode"]),
        npn("QH", "NH", "NR", "VB", "helper", nx["helper"]),
        res("RREF", "VCC", "NR", "reference", rref),
        res("RC", "NR", "NC", "reference", rcoll),
        npn("QR", "NC", "VB", "NE", "reference", nx["reference"]),
        res("RE", "NE", "VEE", "emitter", remit),
    ]
    ports = [Port("VB", "output")]
    for track in template.TRACKS:
        for suffix in ("P", "N"):
            name = track.name[0].upper() + suffix
            ports.append(Port(name, "inout", track.name, "both", "", feed=name))
    ports += [Port("VCC", "inout"), Port("VEE", "inout")]
    derived = {"reference_ohm": rref, "emitter_ohm": remit, "collector_ohm": rcoll}
    return Topology(params.cell, ports, devices, derived=derived)
