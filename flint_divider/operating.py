from dataclasses import dataclass

from . import resistors, vbe


@dataclass(frozen=True)
class Condition:
    corner: str
    hbt: str
    res: str
    temp: float
    vcc: float

    def __str__(self):
        return "%s, %g C, VCC %.3f V" % (self.corner, self.temp, self.vcc)


CORNERS = (("tt", "typ", "typ"), ("ss", "wcs", "wcs"))
TEMPERATURES = (27.0, 125.0)
SUPPLIES = (3.135, 3.465)


def conditions(temperatures=TEMPERATURES, supplies=SUPPLIES):
    return [Condition(name, hbt, res, temp, vcc)
            for name, hbt, res in CORNERS for temp in temperatures for vcc in supplies]


# device currents

def resistance(device, condition):
    """A resistor's value, its legs and bends counted as the kit's model counts them."""
    return resistors.resistance(device.model, device.w, device.l, condition.res, condition.temp, device.b)


def device_vbe(condition, current, nx):
    return vbe.vbe(condition.hbt, condition.temp, current / nx)


def device_beta(condition, current, nx):
    return vbe.beta(condition.hbt, condition.temp, current / nx)


def table_range(nx):
    currents = next(iter(vbe.load().curves.values())).currents
    return currents[0] * nx * (1 + 1e-9), currents[-1] * nx * (1 - 1e-9)


def bisect(function, low, high, steps=48):
    """Root of a function that rises through zero between low and high."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise ValueError("no root between %g and %g" % (low, high))
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def degenerated_current(condition, base, nx, emitter_ohms):
    """Collector current of an npn13G2 with its base at a voltage and an emitter resistor to VEE."""
    low, high = table_range(nx)

    def excess(current):
        beta = device_beta(condition, current, nx)
        return device_vbe(condition, current, nx) + current * (1 + 1 / beta) * emitter_ohms - base

    if excess(low) > 0:
        raise ValueError("base at %.3f V drives less than the VBE table's lowest current" % base)
    if excess(high) < 0:
        raise ValueError("base at %.3f V drives more than the VBE table's highest current" % base)
    return bisect(excess, low, high)


def bias_point(bias, tail, tail_emitter, loads, condition):
    """VB and the reference current of fd_bias_mirror with its rail loaded by identical tails."""
    reference = bias.device("RREF")
    diode = bias.device("QR")
    emitter = bias.device("RE")
    r_reference = resistance(reference, condition)
    r_emitter = resistance(emitter, condition)
    r_tail = resistance(tail_emitter, condition)

    def surplus(vb):
        current = degenerated_current(condition, vb, diode.nx, r_emitter)
        drawn = current * (1 + 1 / device_beta(condition, current, diode.nx))
        load = degenerated_current(condition, vb, tail.nx, r_tail)
        drawn += loads * load / device_beta(condition, load, tail.nx)
        return drawn - (condition.vcc - vb) / r_reference

    def least_base(nx, emitter_ohms):
        current = table_range(nx)[0]
        beta = device_beta(condition, current, nx)
        return device_vbe(condition, current, nx) + current * (1 + 1 / beta) * emitter_ohms

    low = max(least_base(diode.nx, r_emitter), least_base(tail.nx, r_tail)) + 1e-4
    vb = bisect(surplus, low, condition.vcc - 0.5)
    return vb


def tail_spread(bias_design, tail, tail_emitter, loads, conditions_=None):
    """Tail current of a latch at every condition for a given bias cell.

    tail is the latch's whole tail device, its parallel parts folded into one Nx.
    """
    conditions_ = conditions_ or conditions()
    currents = []
    for condition in conditions_:
        vb = bias_point(bias_design, tail, tail_emitter, loads, condition)
        currents.append(degenerated_current(condition, vb, tail.nx, resistance(tail_emitter, condition)))
    return currents
