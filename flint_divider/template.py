"""Slice template of the flint-divider cells, in micrometres.

Every number of the template is defined here and nowhere else. The layout
writer, the LEF writer and the tests read these values; doc/specification.rst
lists them for users.
"""

from dataclasses import dataclass

# grid and outline
DBU = 0.001
GRID = 0.005
HEIGHT = 60.48
COLUMN = 0.48

# supply rails, full width
VEE_RAIL = (0.0, 2.0)
VCC_RAIL = (58.48, 60.48)
RAIL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
STRAP_LAYER = "TopMetal1"
STRAP_VIA_PITCH = 3.84

# the TopMetal1 strap is wider than the rail under it and reaches over the
# slice, away from the rail edge of the slice. The VEE strap stops short of
# the lowest channel's Metal4 tracks, which it would otherwise load with VEE
VCC_STRAP_WIDTH = 18.0
VEE_STRAP_WIDTH = 6.5

# bias rail, Metal3, never merged with a supply
VB_RAIL = (2.88, 3.6)
VB_LAYER = "Metal3"

# CMOS supply band, Metal2, full width in every slice, labelled only in CMOS slices
VDD_BAND = (53.28, 54.72)
VDD_LAYER = "Metal2"

# NWell band, used only by CMOS slices
NWELL_BAND = (44.64, 57.6)

# differential pin tracks, Metal2, centre y of the true and complement wire
PIN_LAYER = "Metal2"
PIN_WIDTH = 0.32
PIN_LENGTH = 1.44


@dataclass(frozen=True)
class Track:
    name: str
    true_y: float
    comp_y: float


SIGNAL = Track("signal", 40.32, 41.28)
CLOCK = Track("clock", 43.2, 44.16)
MODULUS = Track("modulus", 46.08, 47.04)
TRACKS = (SIGNAL, CLOCK, MODULUS)

# signal levels carried by a track at an edge
LEVEL_A = "A"
LEVEL_B = "B"

# keep-out at the left and right edges for every layer that is not a rail,
# a pin or a feed-through
SIDE_KEEPOUT = 0.31

# device rows, bottom to top: the outer edges of each row's ptap1 guard ring;
# devices stand on the ring's inner edge plus ROW_GAP, and the third row is
# taller for the level-A shift resistors
RING_WIDTH = 0.78
ROW_GAP = 0.6
ROWS = ((4.08, 13.95), (16.83, 26.7), (30.54, 42.12), (44.52, 54.39))

# the longest resistor body that stands in the third row and in the others; a
# longer one is bent into legs that fit
TALL_ROW_RESISTOR = 7.5
ROW_RESISTOR = 6.0

# routing: Metal2 and Metal4 tracks along the channels between rows, Metal3
# stubs from the terminals to the tracks and to the VB rail, Metal4 columns
# to VCC or, behind the filter, to the VCCF bus
TRACK_LAYER = "Metal2"
UPPER_TRACK_LAYER = "Metal4"
STUB_LAYER = "Metal3"
SUPPLY_LAYER = "Metal4"
ROUTE_PITCH = 0.48
ROUTE_WIDTH = 0.2
METAL_SPACE = 0.21

# a channel's track centres reach over the ring of the row below by this much
# and into the row above by this much, short of every device's Metal2; the
# upper layer reaches further down over the row below, which has no Metal4
CHANNEL_BELOW = 0.78
CHANNEL_ABOVE = 1.08
UPPER_BELOW = 4.5

# supply filter capacitor: the MIM spans the slice less MIM_SIDE at each
# side, its TopMetal1 more than TM1.b (1.64 um) over the VEE strap. Over its
# upper edge come MIM.c (0.6 um) and the 0.6 um space of wide Metal5 to the
# VCCF islands, each with a TopVia1 up to a tab of the top plate that ends
# TM1.b under the VCC strap. The Metal5 plate steps down to PLATE_FOOT in
# feet with TopVia1 onto the VEE strap
MIM_BAND = (19.7, 38.7)
MIM_SIDE = 0.96
PLATE_OVERHANG = 0.06
PLATE_ISLAND = (39.9, 40.52)
PLATE_TOP = 40.84
PLATE_FOOT = 3.04

# the VCCF bus, on Metal4 and Metal5 over the top row: the VCCF columns end
# on it, Metal5 links rise to it from the islands over the columns, and RFIL
# stands above it with its lower head at its middle and its upper head on
# the VCC rail
FILTER_BUS = (56.17, 57.37)
FILTER_LAYERS = ("Metal4", "Metal5")
LINK_WIDTH = 0.62

# a second MIM in the band, the reservoir of fd_ecl_div2, stands at its
# right end this far from the filter's MIM, so that the two TopMetal1 plates,
# which may reach 0.06 um past their MIMs, keep TM1.b apart
MIM_GAP = 1.8

MIM_MIN_WIDTH = 1.14
MIM_MIN_AREA = 1.3
MIM_MAX_AREA = 5625.0

# level plan constants of the current-mode cells: the drop across every tail
# and sink emitter resistor, from a level-A follower's emitter to its sink, and
# in a level-B stage from its output to its sink and from VCC to its collector
EMITTER_DROP = 0.2
FOLLOWER_SINK_DROP = 1.0
LEVEL_B_SINK_DROP = 0.5
LEVEL_B_COLLECTOR_DROP = 0.4

# rails: current-density limits and sheet resistance of the kit (SG13G2
# Process Specification, sections 2.13 and 2.15); the limits hold for 11 years
# at 105 C
RAIL_DENSITY_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0,
                          "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
DENSITY_RATED_C = 105.0
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018}
SHEET_TC = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6,
            "Metal5": 3500e-6, "TopMetal1": 3700e-6}
RAIL_DROP_LIMIT = 0.005
RAIL_TEMPERATURE = 125.0

# the kit rates current density at 105 C only; the limit at a hotter die
# follows Black's equation with a current exponent of 2 and an activation
# energy of 0.9 eV, an assumption that lowers the limit
BLACK_EXPONENT = 2.0
ACTIVATION_EV = 0.9
BOLTZMANN_EV = 8.617e-5


def snap(value, step=GRID):
    return round(round(value / step) * step, 6)


def columns(width):
    """Whole number of columns that holds a width."""
    count = int(-(-round(width / COLUMN, 6) // 1))
    return count


def slice_width(width):
    return round(columns(width) * COLUMN, 6)


def reserved(widths):
    """Width that MIMs of the given widths take at the band's right end, each with its gap."""
    return round(sum(width + MIM_GAP for width in widths), 6)


def mim_size(width, reserved=0.0):
    """Width and length in um of the MIM that fills the band of a slice of a given width.

    reserved is the width that other MIMs at the band's right end take with
    their gaps. A slice too wide for one MIM device (MIM.g) gets the widest
    one that the rule allows.
    """
    length = round(MIM_BAND[1] - MIM_BAND[0], 6)
    across = snap(width - 2 * MIM_SIDE - reserved)
    if across < MIM_MIN_WIDTH:
        raise ValueError("a slice of %g um leaves %g um for the MIM, under the kit's minimum width of %g um"
                         % (width, across, MIM_MIN_WIDTH))
    widest = int(MIM_MAX_AREA / length / GRID) * GRID
    return min(across, round(widest, 6)), length


def channels(layer=TRACK_LAYER):
    """Lowest and highest track centre of each channel on a track layer, bottom to top."""
    reach = UPPER_BELOW if layer == UPPER_TRACK_LAYER else CHANNEL_BELOW
    spans = []
    for below, above in zip(ROWS, ROWS[1:]):
        spans.append((snap(below[1] - reach), snap(above[0] + CHANNEL_ABOVE)))
    return spans


def track_heights(channel, layer=TRACK_LAYER):
    """Track centres of a channel on a layer, on the pitch counted down from the channel's top."""
    low, high = channels(layer)[channel]
    heights = []
    y = high
    while y >= low - 1e-9:
        heights.append(snap(y))
        y -= ROUTE_PITCH
    return sorted(heights)


def pin_heights():
    return [y for track in TRACKS for y in (track.true_y, track.comp_y)]


RAILS = {"VEE": (VEE_RAIL, VEE_STRAP_WIDTH), "VCC": (VCC_RAIL, VCC_STRAP_WIDTH)}


def strap(rail):
    """Lowest and highest y of a supply's TopMetal1 strap."""
    (low, high), width = RAILS[rail]
    return (low, low + width) if rail == "VEE" else (high - width, high)


def rail_widths(rail):
    (low, high), strap_width = RAILS[rail]
    widths = {layer: high - low for layer in RAIL_LAYERS}
    widths[STRAP_LAYER] = strap_width
    return widths


def density_derating(temp=RAIL_TEMPERATURE):
    """Factor on the kit's current-density limit for the same lifetime at another temperature."""
    import math

    hot = temp + 273.15
    rated = DENSITY_RATED_C + 273.15
    return math.exp(ACTIVATION_EV / (BLACK_EXPONENT * BOLTZMANN_EV) * (1 / hot - 1 / rated))


def rail_conductance(rail, temp=RAIL_TEMPERATURE):
    """Conductance of each layer of a supply's rail, in siemens times micrometres of rail length."""
    return {layer: width / (SHEET_OHM[layer] * (1 + SHEET_TC[layer] * (temp - 27.0)))
            for layer, width in rail_widths(rail).items()}


def rail_ohm_per_um(rail, temp=RAIL_TEMPERATURE):
    return 1 / sum(rail_conductance(rail, temp).values())


def rail_capacity_ma(rail, temp=RAIL_TEMPERATURE):
    """Largest current a supply's rail carries with every layer at or under its limit, sharing by conductance."""
    conductance = rail_conductance(rail, temp)
    total = sum(conductance.values())
    derating = density_derating(temp) if temp > DENSITY_RATED_C else 1.0
    widths = rail_widths(rail)
    return min(RAIL_DENSITY_MA_PER_UM[layer] * derating * widths[layer] * total / conductance[layer]
               for layer in conductance)


def rail_load(slices, rail, temp=RAIL_TEMPERATURE):
    """Current and drop of a supply's rail in an array fed at its left end.

    slices is a list of (width in um, supply current in mA), left to right.
    Each slice draws its current evenly along its width.
    """
    if not slices:
        raise ValueError("an array needs at least one slice")
    for width, current in slices:
        if width <= 0 or current < 0:
            raise ValueError("slice of width %r um drawing %r mA" % (width, current))
    ohms = rail_ohm_per_um(rail, temp)
    total = sum(current for _, current in slices)
    drop = 0.0
    beyond = total
    for width, current in slices:
        drop += ohms * width * (beyond - current / 2) * 1e-3
        beyond -= current
    return {"current_ma": total, "capacity_ma": rail_capacity_ma(rail, temp), "drop_v": drop}


def rail_problems(slices, temp=RAIL_TEMPERATURE):
    """Each supply's rail against its current and drop limits, the two rails checked with their own straps."""
    problems = []
    for rail in RAILS:
        load = rail_load(slices, rail, temp)
        if load["current_ma"] > load["capacity_ma"]:
            problems.append("%s rail current %.2f mA exceeds the %.2f mA that the rail stack carries at %g C"
                            % (rail, load["current_ma"], load["capacity_ma"], temp))
        if load["drop_v"] > RAIL_DROP_LIMIT:
            problems.append("%s rail drop %.1f mV to the far slice exceeds %.0f mV"
                            % (rail, load["drop_v"] * 1e3, RAIL_DROP_LIMIT * 1e3))
    return problems
