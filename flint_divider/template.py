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

# guard ring and device row
RING_WIDTH = 0.78
RING_TOP = 30.72
ROW_BOTTOM = 6.24
CHANNEL = (32.16, 57.6)
ROUTE_PITCH = 0.48
ROUTE_WIDTH = 0.24

# level plan constants of the current-mode cells
EMITTER_DROP = 0.2
SHIFT_DROP = 0.8
SINK_DROP = 0.4

# rails: kit current-density limits (SG13G2 Process Specification, section
# 2.15) and the drop budget of an array
RAIL_DENSITY_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0,
                          "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
RAIL_DROP_LIMIT = 0.005


def snap(value, step=GRID):
    return round(round(value / step) * step, 6)


def columns(width):
    """Whole number of columns that holds a width."""
    count = int(-(-round(width / COLUMN, 6) // 1))
    return count


def slice_width(width):
    return round(columns(width) * COLUMN, 6)


def reserved_channel_y():
    """Channel heights that internal routing must leave free for pins and bands."""
    bands = []
    for track in TRACKS:
        for y in (track.true_y, track.comp_y):
            bands.append((y - PIN_WIDTH / 2, y + PIN_WIDTH / 2))
    bands.append(VDD_BAND)
    return bands
