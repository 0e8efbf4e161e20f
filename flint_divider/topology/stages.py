from .. import resistors, template
from . import Device

RESISTOR_WIDTH = 0.5e-6


def npn(name, c, b, e, role, nx, group):
    return Device(name, "npn13G2", {"C": c, "B": b, "E": e, "S": "VEE"}, role, nx=nx, group=group)


def res(params, name, top, bottom, role, ohms, width, group, key="follower_current"):
    """A resistor of the parameter set's material; key names the parameter that sets its value.

    Its length is not checked here, so that a set with a resistor below the kit's
    minimum is refused with every other problem of the set (headroom.check).
    """
    length = resistors.body_length(params.resistor, ohms, width)
    return Device(name, params.resistor, {"P": top, "M": bottom}, role, w=width, l=length, group=group,
                  ohms=ohms, key=key)


def follower_values(params):
    current = params.follower_current
    return {"follower_sink_ohm": template.FOLLOWER_SINK_DROP / current,
            "level_b_sink_ohm": template.LEVEL_B_SINK_DROP / current,
            "level_b_collector_ohm": template.LEVEL_B_COLLECTOR_DROP / current,
            "sink_emitter_ohm": template.EMITTER_DROP / current}


def sink(params, prefix, tag, collector, emitter, group):
    values = follower_values(params)
    return [npn(prefix + "QS" + tag, collector, "VB", emitter, "sink", params.nx["sink"], group),
            res(params, prefix + "RE" + tag, emitter, "VEE", "emitter", values["sink_emitter_ohm"], RESISTOR_WIDTH, group)]


def level_a_follower(params, prefix, side, base, output):
    """Emitter follower from a collector node to level A, sinking through one resistor."""
    values = follower_values(params)
    group = prefix + "follower" + side
    drop = prefix + "KF" + side
    return [npn(prefix + "QF" + side, "VCCF", base, output, "follower", params.nx["follower"], group),
            res(params, prefix + "RF" + side, output, drop, "shift", values["follower_sink_ohm"], RESISTOR_WIDTH, group)] + \
        sink(params, prefix, "F" + side, drop, prefix + "NF" + side, group)


def level_b_stage(params, prefix, side, base, output, collector=None):
    """Emitter follower from level A to level B; its collector and its sink sit behind resistors
    because level B lies two VBE under VCC. The collector node is the stage's own unless given."""
    values = follower_values(params)
    group = prefix + "levelb" + side
    collector = collector or prefix + "KC" + side
    drop = prefix + "KG" + side
    return [res(params, prefix + "RC" + side, "VCCF", collector, "collector", values["level_b_collector_ohm"],
                RESISTOR_WIDTH, group),
            npn(prefix + "QG" + side, collector, base, output, "follower", params.nx["follower"], group),
            res(params, prefix + "RG" + side, output, drop, "shift", values["level_b_sink_ohm"], RESISTOR_WIDTH, group)] + \
        sink(params, prefix, "G" + side, drop, prefix + "NG" + side, group)
