from .. import params as parameter_sets
from .. import operating, resistors, template
from . import Device, Port, Topology, ecl_latch, merged

WIDTH = 0.5e-6
CENTRING_STEPS = 6


def devices(params, reference_ohms, tail_emitter):
    length = resistors.body_length(params.resistor, reference_ohms, WIDTH)
    return [
        Device("RREF", params.resistor, {"P": "VCC", "M": "VB"}, "reference", w=WIDTH, l=length, group="reference",
               ohms=reference_ohms, key="tail_current"),
        Device("QR", "npn13G2", {"C": "VB", "B": "VB", "E": "NE", "S": "VEE"}, "reference",
               nx=params.nx["reference"], group="reference"),
        Device("RE", tail_emitter.model, {"P": "NE", "M": "VEE"}, "emitter",
               w=tail_emitter.w, l=tail_emitter.l, group="reference", ohms=tail_emitter.ohms, key="tail_current"),
    ]


def centred_reference(params, latch_design):
    """Reference resistor that puts the middle of the tail current's spread on the parameter set's value.

    The spread is taken over both corners, 27 C and 125 C and both supply ends,
    with VB loaded by the parameter set's count of tails.
    """
    tail = latch_design.device("QT")
    emitter = latch_design.device("RT")
    ratio = tail.nx / params.nx["reference"]
    if abs(ratio - 1) > 1e-9:
        raise parameter_sets.ParamError(params.path, "nx.reference",
                                        "must equal the tail's Nx (%d), so that the mirror copies 1:1" % tail.nx)
    ohms = (params.supply - 1.0) / params.tail_current
    whole_tail = merged(latch_design.devices)["QT"]
    for _ in range(CENTRING_STEPS):
        trial = Topology(params.cell, [], devices(params, ohms, emitter))
        currents = operating.tail_spread(trial, whole_tail, emitter, params.vb_loads)
        middle = (max(currents) + min(currents)) / 2
        ohms *= middle / params.tail_current
    return ohms, emitter


def build(params, latch_design=None):
    # the latch's filter is sized from VB, so the mirror is centred for the latch without it
    if latch_design is None:
        latch_design = ecl_latch.core(parameter_sets.load(parameter_sets.slice_source("fd_ecl_latch")))
    ohms, emitter = centred_reference(params, latch_design)
    ports = [Port("VB", "output")]
    for track in template.TRACKS:
        for suffix in ("P", "N"):
            name = track.name[0].upper() + suffix
            ports.append(Port(name, "inout", track.name, "both", "", feed=name))
    ports += [Port("VCC", "inout"), Port("VEE", "inout")]
    design = Topology(params.cell, ports, devices(params, ohms, emitter))
    design.derived = {"reference_ohm": ohms, "emitter_ohm": resistors.resistance(emitter.model, emitter.w, emitter.l)}
    return design
