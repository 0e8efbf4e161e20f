import math

from .. import resistors, template

# GDS layer numbers of the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

VIA_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4", "TopVia1": "Metal5"}
VIA_ABOVE = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5", "TopVia1": "TopMetal1"}
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
METAL_ORDER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIA_ORDER = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# via landing pad on Metal2 and Metal3: long side along x keeps the
# short side clear of the emitter bar of an npn13G2
PAD_LONG = 0.72
PAD_SHORT = 0.20


class Box:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((template.snap(x1), template.snap(x2)))
        self.y1, self.y2 = sorted((template.snap(y1), template.snap(y2)))

    def tuple(self):
        return (self.x1, self.y1, self.x2, self.y2)

    def __repr__(self):
        return "Box(%g, %g, %g, %g)" % self.tuple()


def centred(x, y, width, height):
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# npn13G2 PCell of SG13_dev, measured from the PCell at the origin; every
# figure grows by the emitter pitch for each stripe past the first
NPN_PITCH = 1.85
NPN_OUTLINE = (-3.35, -3.33, 3.35, 3.78)
NPN_COLLECTOR_Y = {1: (1.01, 1.25), 2: (1.02, 1.46)}
NPN_BASE_Y = (-1.26, -1.02)
NPN_EMITTER_Y = (-0.785, 0.77)
# the Metal2 emitter strip reaches this far past the first and last stripe
NPN_STRIP_END = 0.925
NPN_TAP_X = {"C": -0.70, "E": 0.0, "B": 0.70}

# rppd and rsil PCells: contact heads on Metal1 beyond each end of the body
RES_HEAD = (0.13, 0.43)
RES_EDGE = 0.02
RES_OUTLINE_X = 0.2
RES_OUTLINE_Y = 0.61

# a bent rppd: legs at the model's poly space, which the kit's symbol leaves
# at its default; below a space of Sal.c + Sal.d (0.4 um), which an even b
# needs, the PCell moves each head out past its leg by w + Sal.c and shortens
# every leg by the grid step at or below an equal share of both moves, plus
# one step
RES_SPACE = resistors.MODELS["rppd"]["ps"] * 1e6
RES_HEAD_PUSH = 0.2

# ptap1: Metal1 inset from the Activ edge, pSD beyond it
TAP_INSET = 0.16
TAP_PSD_OVERHANG = 0.03


def npn_span(nx):
    return (nx - 1) * NPN_PITCH


def npn_outline(nx):
    x1, y1, x2, y2 = NPN_OUTLINE
    return (x1, y1, x2 + npn_span(nx), y2)


def npn_terminal(nx, pin):
    """Centre of the via stack that reaches a terminal, relative to the PCell origin."""
    if pin == "C":
        low, high = NPN_COLLECTOR_Y[min(nx, 2)]
        return NPN_TAP_X["C"], (low + high) / 2
    if pin == "B":
        return NPN_TAP_X["B"], sum(NPN_BASE_Y) / 2
    if pin == "E":
        return NPN_TAP_X["E"], 0.0
    raise KeyError(pin)


def res_height(w, l, bends=0):
    """Body height between the heads, of a resistor with bends + 1 legs of length l."""
    if bends % 2:
        raise ValueError("an odd b puts both heads of a resistor at one end")
    if not bends:
        return l
    legs = bends + 1
    share = math.floor(2 * (w + RES_HEAD_PUSH) / legs / template.GRID + 1e-3) * template.GRID
    return round(l + bends * (share + template.GRID), 6)


def res_width(w, bends=0):
    return (bends + 1) * w + bends * RES_SPACE


def res_outline(w, l, bends=0):
    return (-RES_OUTLINE_X, -RES_OUTLINE_Y, res_width(w, bends) + RES_OUTLINE_X, res_height(w, l, bends) + RES_OUTLINE_Y)


def res_terminal(w, l, pin, bends=0):
    """Centre of a contact head: P is the upper head, at the last leg, and M the lower one, at the first."""
    low, high = RES_HEAD
    if pin == "P":
        return res_width(w, bends) - w / 2, res_height(w, l, bends) + (low + high) / 2
    if pin == "M":
        return w / 2, -(low + high) / 2
    raise KeyError(pin)
