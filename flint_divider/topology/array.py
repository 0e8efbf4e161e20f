from dataclasses import dataclass, field

from .. import params as parameter_sets
from .. import template
from ..layout import track_y
from . import Port, Topology

RAILS = ("VB", "VCC", "VEE")
EDGES = ("left", "right")


@dataclass
class Instance:
    name: str
    model: str
    nets: dict
    pins: tuple = ()
    mirrored: bool = False

    def pin_nets(self):
        return [self.nets[pin] for pin in self.pins]


@dataclass
class Placed:
    """A slice in an array, with its edges swapped when it is mirrored."""

    name: str
    design: Topology
    mirrored: bool = False

    @property
    def cell(self):
        return self.design.cell

    def edges_of(self, port):
        if port.feed or port.edge == "both":
            return EDGES
        if port.edge not in EDGES:
            return ()
        if self.mirrored:
            return ("right",) if port.edge == "left" else ("left",)
        return (port.edge,)

    def at(self, edge, track, wire):
        """The port on one wire of a track at one edge, or None."""
        for port in self.design.ports:
            if port.track == track.name and edge in self.edges_of(port) and track_y(port) == wire:
                return port
        return None


@dataclass
class Net:
    name: str = ""
    members: list = field(default_factory=list)
    edges: set = field(default_factory=set)

    def drivers(self):
        return [(placed, port) for placed, port in self.members if port.direction == "output" and not port.feed]

    def receivers(self):
        return [(placed, port) for placed, port in self.members if port.direction == "input" and not port.feed]


class Nets:
    """Port occurrences joined into nets, by union of their keys."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def wires():
    for track in template.TRACKS:
        for y in (track.true_y, track.comp_y):
            yield track, y


def walk(row):
    """Nets of a row of placed slices, in the order of the first slice that touches each."""
    union = Nets()
    for index, placed in enumerate(row):
        for port in placed.design.ports:
            key = (index, port.name)
            union.find(key)
            if port.name in RAILS:
                union.join(key, ("rail", port.name))

    for index in range(len(row) - 1):
        left, right = row[index], row[index + 1]
        for track, y in wires():
            driving = left.at("right", track, y)
            receiving = right.at("left", track, y)
            if driving and receiving:
                union.join((index, driving.name), (index + 1, receiving.name))

    nets = {}
    for index, placed in enumerate(row):
        for port in placed.design.ports:
            root = union.find((index, port.name))
            net = nets.setdefault(root, Net())
            net.members.append((placed, port))
            if index == 0 and "left" in placed.edges_of(port):
                net.edges.add("left")
            if index == len(row) - 1 and "right" in placed.edges_of(port):
                net.edges.add("right")
    return union, nets


def check_junctions(row):
    """Problems of the abutments of a row: undriven receivers, fights, level and edge errors."""
    problems = []
    for placed in row:
        for port in placed.design.ports:
            if port.feed or not port.track:
                continue
            edges = placed.edges_of(port)
            if port.direction == "input" and "right" in edges:
                problems.append("%s: input %s at a right edge" % (placed.name, port.name))
            if port.direction == "output" and "left" in edges:
                problems.append("%s: output %s at a left edge" % (placed.name, port.name))

    _, nets = walk(row)
    for net in nets.values():
        if any(port.name in RAILS for _, port in net.members):
            continue
        drivers = net.drivers()
        where = ", ".join("%s.%s" % (placed.name, port.name) for placed, port in net.members)
        if len(drivers) > 1:
            problems.append("two drivers on one track: %s" % ", ".join(
                "%s.%s" % (placed.name, port.name) for placed, port in drivers))
        for placed, port in net.receivers():
            if not drivers and "left" not in net.edges:
                problems.append("%s: input %s has no driver on the %s track (%s)"
                                % (placed.name, port.name, port.track, where))
            for source, output in drivers:
                if output.level != port.level:
                    problems.append("%s: input %s at level %s is driven by %s.%s at level %s"
                                    % (placed.name, port.name, port.level, source.name, output.name, output.level))
    return problems


def array_ports(row, nets, union):
    """Array ports: left edge pins, right edge pins, then the rails; each net named once."""
    ports = []
    names = {}
    for edge, index in (("left", 0), ("right", len(row) - 1)):
        placed = row[index]
        for port in placed.design.ports:
            if not port.track or edge not in placed.edges_of(port):
                continue
            root = union.find((index, port.name))
            net = nets[root]
            if net.name:
                continue
            name = port.name
            if name in names.values() or name in RAILS:
                name = "%s_%s" % (placed.name, port.name)
            net.name = name
            names[root] = name
            if net.drivers():
                direction, level = "output", net.drivers()[0][1].level
            elif net.receivers():
                direction, level = "input", net.receivers()[0][1].level
            else:
                direction, level = "inout", ""
            reach = "both" if net.edges == set(EDGES) else edge
            ports.append(Port(name, direction, port.track, reach, level, feed=name if reach == "both" else ""))

    # the rail VB is an output when a slice inside drives it
    for rail in RAILS:
        net = nets[union.find(("rail", rail))] if ("rail", rail) in union.parent else None
        if net is None:
            continue
        net.name = rail
        if rail == "VB":
            direction = "output" if any(port.direction == "output" for _, port in net.members) else "input"
        else:
            direction = "inout"
        ports.append(Port(rail, direction))
    return ports


def instance_name(index):
    return "X%d" % (index + 1)


def build_row(cell, row):
    union, nets = walk(row)
    ports = array_ports(row, nets, union)

    # inner nets take the name of their driver, else of their first port
    for net in nets.values():
        if net.name:
            continue
        drivers = net.drivers()
        placed, port = drivers[0] if drivers else net.members[0]
        net.name = "%s_%s" % (placed.name, port.name)

    instances = []
    for index, placed in enumerate(row):
        names = {port.name: nets[union.find((index, port.name))].name for port in placed.design.ports}
        instances.append(Instance(placed.name, placed.cell, names, tuple(placed.design.port_names()), placed.mirrored))
    return Topology(cell, ports, instances, derived={"slices": [placed.cell for placed in row]})


def slice_designs(names):
    from . import build

    designs = {}
    for name in names:
        if name not in designs:
            designs[name] = build(parameter_sets.load(parameter_sets.slice_source(name)))
    return designs


def row_of(params, designs=None):
    designs = designs or slice_designs(params.slices)
    return [Placed(instance_name(index), designs[name]) for index, name in enumerate(params.slices)]


def build(params, designs=None):
    row = row_of(params, designs)
    problems = check_junctions(row)
    if problems:
        raise parameter_sets.ParamError(params.path, "slices", "the slices do not abut:\n" + "\n".join(problems))
    return build_row(params.cell, row)
