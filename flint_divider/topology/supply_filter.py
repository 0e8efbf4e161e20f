import math
from functools import lru_cache

from .. import operating, resistors, template
from .. import params as parameter_sets
from . import Device, merged
from .stages import follower_values

# the series resistor is of the bias reference's material, whatever the loads
# are. Its value falls as the slice's current rises, so its width is chosen for
# a body of RESISTOR_BODY, well above the kit's 0.5 um, and never under the 2 um
# that the kit recommends for a precision rppd. The current per um of width is
# then the drop over about 330 ohm um, 0.15 mA per um at 50 mV.
RESISTOR = "rppd"
RESISTOR_BODY = 1.0e-6
RESISTOR_MIN_WIDTH = 2.0e-6
WIDTH_STEP = 0.01e-6
CAPACITOR = "cap_cmim"
RESISTOR_NAME = "RFIL"
CAPACITOR_NAME = "CFIL"
NAMES = (RESISTOR_NAME, CAPACITOR_NAME)

# the point at which the parameter set states the drop
TYPICAL = operating.Condition("tt", "typ", "typ", 27.0, 3.3)
SOURCE_ROLES = ("tail", "sink")


def sources(devices):
    """Each tail and sink of a slice with its emitter resistor, parallel and series parts folded."""
    whole = merged(devices)
    emitters = {device.nets["P"]: device for device in whole.values() if device.role == "emitter"}
    found = []
    for device in whole.values():
        if device.model != "npn13G2" or device.role not in SOURCE_ROLES:
            continue
        if device.nets["E"] not in emitters:
            raise KeyError("%s has no emitter resistor on %s" % (device.name, device.nets["E"]))
        found.append((device, emitters[device.nets["E"]]))
    return found


def current(devices, condition, vb):
    """Current that a slice draws through its filter: the collector currents of its tails and sinks."""
    return operating.supply_current(condition, vb, sources(devices))


def committed_vb(condition=TYPICAL):
    """VB of the committed fd_bias_mirror, centred for the committed fd_ecl_latch, at one condition."""
    paths = [parameter_sets.slice_source(cell) for cell in ("fd_bias_mirror", "fd_ecl_latch")]
    texts = []
    for path in paths:
        try:
            texts.append(path.read_text())
        except OSError:
            texts.append(None)
    return vb_of_sets(tuple(texts), condition)


@lru_cache(maxsize=8)
def vb_of_sets(texts, condition):
    # keyed by the text of both sets, so that an edited set is solved again
    from . import bias_mirror, ecl_latch

    bias_params = parameter_sets.load(parameter_sets.slice_source("fd_bias_mirror"))
    latch_params = parameter_sets.load(parameter_sets.slice_source("fd_ecl_latch"))
    bias = bias_mirror.build(bias_params, ecl_latch.core(latch_params))
    return operating.bias_point(bias, bias.device("QR"), bias.device("RE"), bias_params.vb_loads, condition)


def filter_devices(params, devices):
    """RFIL from VCC to VCCF and CFIL from VCCF to VEE, for a slice of the given devices.

    RFIL drops the parameter set's filter_drop with the slice's current at the
    typical point. CFIL stands at the least square that the kit allows until
    sized() sets it from the slice width.
    """
    drawn_current = current(devices, TYPICAL, committed_vb())
    ohms = params.filter_drop / drawn_current
    width = resistor_width(ohms)
    length = resistors.body_length(RESISTOR, ohms, width)
    least = least_side() * 1e-6
    return [
        Device(RESISTOR_NAME, RESISTOR, {"P": "VCC", "M": "VCCF"}, "filter", w=width, l=length,
               group="filter", ohms=ohms, key="filter_drop"),
        Device(CAPACITOR_NAME, CAPACITOR, {"c0": "VCCF", "c1": "VEE"}, "decoupling", w=least, l=least,
               group="filter"),
    ]


# the kit's cap_cmim at the typical corner: area and edge terms, per um2 and per um
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18

# the MIM on the shared collector node of a pair of level-B followers, with the
# two collector resistors in parallel, holds this time constant: several half
# periods of the 2 GHz ripple clock, and a third of the ripple runs' settling
RESERVOIR_NAME = "CKC"
RESERVOIR_TIME = 0.6e-9


def mim_farads(w, l):
    """Capacitance of a cap_cmim of w by l metres at the typical corner."""
    w_um, l_um = w * 1e6, l * 1e6
    return MIM_AREA * w_um * l_um + MIM_EDGE * 2 * (w_um + l_um)


def reservoir(params, prefix, collector):
    """The MIM from the shared collector node of a latch's level-B followers to VEE.

    It is as long as the MIM band is high, and as wide as RESERVOIR_TIME over
    the two collector resistors in parallel asks, on the layout grid.
    """
    ohms = follower_values(params)["level_b_collector_ohm"] / 2
    farads = RESERVOIR_TIME / ohms
    length = template.MIM_BAND[1] - template.MIM_BAND[0]
    width = (farads - 2 * MIM_EDGE * length) / (MIM_AREA * length + 2 * MIM_EDGE)
    width = math.ceil(round(width / template.GRID, 6)) * template.GRID
    return Device(prefix + RESERVOIR_NAME, CAPACITOR, {"c0": collector, "c1": "VEE"}, "reservoir",
                  w=round(width * 1e-6, 12), l=round(length * 1e-6, 12), group=prefix + "reservoir")


def least_side():
    """Side in um of the least square MIM, by MIM.a and MIM.f."""
    side = math.ceil(round(math.sqrt(template.MIM_MIN_AREA) / template.GRID, 6)) * template.GRID
    return round(max(template.MIM_MIN_WIDTH, side), 6)


def resistor_width(ohms):
    """Width in metres of an rppd whose body is about RESISTOR_BODY long at a value, on a step of WIDTH_STEP."""
    model = resistors.MODELS[RESISTOR]
    width = (2 * model["rz"] + model["rsh"]["typ"] * RESISTOR_BODY) / ohms - model["dw"]
    steps = math.ceil(round(width / WIDTH_STEP, 6))
    return max(RESISTOR_MIN_WIDTH, round(steps * WIDTH_STEP, 12))


def filter_values(devices):
    """The filter resistor's value, for the derived values of a slice."""
    return {"filter_ohm": next(device.ohms for device in devices if device.name == RESISTOR_NAME)}


def reserved(devices):
    """Width in um that the reservoirs of a slice take at the right end of its MIM band, with their gaps."""
    return template.reserved([device.w * 1e6 for device in devices if device.role == "reservoir"])


def sized(design, width):
    """CFIL of a design set to fill the MIM band of a slice of a given width in um, less its reservoirs."""
    w, l = template.mim_size(width, reserved(design.devices))
    for device in design.devices:
        if device.name == CAPACITOR_NAME:
            device.w, device.l = round(w * 1e-6, 12), round(l * 1e-6, 12)
    return design


# largest spread of the drawn drops across the slices of an array at the typical point
DROP_SPREAD = 0.005


def drawn_drop(design, condition=TYPICAL):
    """Drop in volts across a slice's drawn RFIL at a condition, or None for a slice without a filter."""
    resistors_ = [device for device in design.devices if device.name == RESISTOR_NAME]
    if not resistors_:
        return None
    (resistor,) = resistors_
    return current(design.devices, condition, committed_vb(condition)) * operating.resistance(resistor, condition)


def drop_problems(drops):
    """Problems of an array whose filtered slices drop more than DROP_SPREAD apart; drops maps slice to volts."""
    stated = {name: drop for name, drop in drops.items() if drop is not None}
    if len(stated) < 2:
        return []
    high = max(stated, key=stated.get)
    low = min(stated, key=stated.get)
    # a difference of sums may land a rounding error past a bound that it meets exactly
    if stated[high] - stated[low] > DROP_SPREAD * (1 + 1e-9):
        return ["the filter of %s drops %.1f mV and that of %s %.1f mV at tt, more than %.0f mV apart"
                % (high, stated[high] * 1e3, low, stated[low] * 1e3, DROP_SPREAD * 1e3)]
    return []
