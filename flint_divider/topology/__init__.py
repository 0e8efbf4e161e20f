from dataclasses import dataclass, field, replace

from ..params import split_nx  # noqa: F401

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
    group: str = ""
    side: str = ""
    # resistors: the value asked for and the parameter-set key that sets it
    ohms: float = 0.0
    key: str = ""
    # a part of the device of this name: a copy in parallel, or a resistor in series
    part_of: str = ""
    # equal resistors in series that a folded device stands for
    segments: int = 1

    def pin_nets(self):
        return [self.nets[pin] for pin in PINS[self.model]]


def drawn(devices, longest):
    """Devices as the layout draws them.

    An npn13G2 past the kit's largest Nx becomes equal devices in parallel,
    and a resistor whose body is longer than longest (um) becomes an odd
    number of equal resistors in series, each turned against the one before,
    so that each pair of neighbours meets at the heads on one side and the
    ends of the chain sit on the sides of the whole resistor's. The first part
    keeps the name, and the others are named NAME_2, NAME_3 and on; the nets
    between resistor parts are named NAME_N1, NAME_N2 and on.
    """
    from .. import resistors

    result = []
    for device in devices:
        if device.model == "npn13G2":
            count, nx = split_nx(device.nx)
            result.append(replace(device, nx=nx))
            result += [replace(device, name="%s_%d" % (device.name, index), nx=nx, part_of=device.name)
                       for index in range(2, count + 1)]
        elif device.model in ("rppd", "rsil") and device.l > longest * 1e-6:
            # an odd count keeps the ends where the whole resistor has them, P at the upper head of the first
            # part and M at the lower head of the last
            count = int(-(-device.l // (longest * 1e-6)))
            count += 1 - count % 2
            ohms = device.ohms / count
            length = resistors.body_length(device.model, ohms, device.w)
            ends = [device.nets["P"]] + ["%s_N%d" % (device.name, index) for index in range(1, count)] + \
                [device.nets["M"]]
            for index in range(count):
                upper, lower = ends[index], ends[index + 1]
                nets = {"P": upper, "M": lower} if index % 2 == 0 else {"P": lower, "M": upper}
                name = device.name if index == 0 else "%s_%d" % (device.name, index + 1)
                result.append(replace(device, name=name, nets=nets, ohms=ohms, l=length,
                                      part_of=device.name if index else ""))
        else:
            result.append(device)
    return result


def merged(devices):
    """Devices by name, each part folded into its first device: Nx summed in parallel, segments counted in series."""
    result = {}
    for device in devices:
        if device.part_of:
            first = result[device.part_of]
            if device.model == "npn13G2":
                result[device.part_of] = replace(first, nx=first.nx + device.nx)
            else:
                result[device.part_of] = replace(first, segments=first.segments + 1)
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
    if any(device.model == supply_filter.CAPACITOR for device in design.devices):
        from ..layout import LayoutError, placed_width
        try:
            design.width = placed_width(design)
        except LayoutError:
            design.width = 0.0
        else:
            supply_filter.sized(design, design.width)
    return design
