from dataclasses import dataclass, field, replace

from ..params import split_nx  # noqa: F401

# resistors whose PCell draws bends
BENT = ("rppd",)

# symbol pin order of the kit's sg13g2_pr symbols
PINS = {
    "npn13G2": ("C", "B", "E", "S"),
    "rppd": ("P", "M"),
    "rsil": ("P", "M"),
    "ptap1": ("P", "M"),
    # the top plate (TopMetal1) comes first
    "cap_cmim": ("c0", "c1"),
}


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    role: str
    nx: int = 1
    w: float = 0.0
    l: float = 0.0
    # resistors: bends of the PCell, whose b + 1 legs are each l long
    b: int = 0
    group: str = ""
    side: str = ""
    # resistors: the value asked for and the parameter-set key that sets it
    ohms: float = 0.0
    key: str = ""
    # a copy in parallel of the device of this name
    part_of: str = ""

    def pin_nets(self):
        return [self.nets[pin] for pin in PINS[self.model]]


def drawn(devices, longest):
    """Devices as the layout draws them.

    An npn13G2 past the kit's largest Nx becomes equal devices in parallel.
    The first keeps the name, and the others are named NAME_2, NAME_3 and on.
    A resistor whose body is longer than longest (um) is drawn as one PCell
    bent into an odd number of legs, the fewest that fit, so that its heads
    stay at the lower and the upper end as on a straight resistor.
    """
    result = []
    for device in devices:
        if device.model == "npn13G2":
            count, nx = split_nx(device.nx)
            result.append(replace(device, nx=nx))
            result += [replace(device, name="%s_%d" % (device.name, index), nx=nx, part_of=device.name)
                       for index in range(2, count + 1)]
        elif device.model in BENT and device.l * 1e6 > longest + 1e-9:
            result.append(bent(device, longest))
        else:
            result.append(device)
    return result


def bent(device, longest):
    """A resistor bent with the fewest even b whose legs and bends stand no higher than longest (um)."""
    from .. import resistors
    from ..layout import geometry

    bends = 2
    while True:
        leg = resistors.body_length(device.model, device.ohms, device.w, bends)
        problem = resistors.short_of_minimum(device.model, device.ohms, device.w, leg)
        if problem:
            raise ValueError("%s: no bent %s fits %g um: %s" % (device.name, device.model, longest, problem))
        if geometry.res_height(device.w * 1e6, leg * 1e6, bends) <= longest + 1e-9:
            return replace(device, l=leg, b=bends)
        bends += 2


def merged(devices):
    """Devices by name, each copy in parallel folded into its first device with the Nx summed."""
    result = {}
    for device in devices:
        if device.part_of:
            first = result[device.part_of]
            result[device.part_of] = replace(first, nx=first.nx + device.nx)
        else:
            result[device.name] = device
    return result


@dataclass
class Port:
    name: str
    direction: str
    track: str = ""
    edge: str = ""
    level: str = ""
    feed: str = ""


@dataclass
class Topology:
    cell: str
    ports: list
    devices: list
    groups: list = field(default_factory=list)
    derived: dict = field(default_factory=dict)
    # the circuit, as the parameter set's topology key names it
    kind: str = ""
    # the slice width in um that the placement of its devices gives, where a capacitor depends on it
    width: float = 0.0

    def port_names(self):
        return [port.name for port in self.ports]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self):
        names = set()
        for device in self.devices:
            names.update(device.nets.values())
        names.update(self.port_names())
        return sorted(names)


def build(params):
    from . import array, bias_mirror, ecl_div2, ecl_latch, ef_shift, supply_filter

    kinds = {
        "ecl_latch": ecl_latch.build,
        "bias_mirror": bias_mirror.build,
        "ecl_div2": ecl_div2.build,
        "ef_shift": ef_shift.build,
        "ecl_chain4": array.build,
    }
    if params.topology not in kinds:
        raise KeyError("no topology %s for cell %s" % (params.topology, params.cell))
    design = kinds[params.topology](params)
    design.kind = params.topology

    # the filter capacitor fills the MIM band of the slice that the other devices need; a set
    # that the floorplan cannot place keeps the least capacitor and a width of 0, and fails
    # where it is drawn
    if any(device.name == supply_filter.CAPACITOR_NAME for device in design.devices):
        from ..layout import LayoutError, placed_width
        try:
            design.width = placed_width(design)
        except LayoutError:
            design.width = 0.0
        else:
            supply_filter.sized(design, design.width)
    return design
