from dataclasses import dataclass, field

# symbol pin order of the kit's sg13g2_pr symbols
PINS = {
    "npn13G2": ("C", "B", "E", "S"),
    "rppd": ("P", "M"),
    "rsil": ("P", "M"),
    "ptap1": ("P", "M"),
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

    def pin_nets(self):
        return [self.nets[pin] for pin in PINS[self.model]]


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
    from . import array, bias_mirror, ecl_div2, ecl_latch, ef_shift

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
    return design
