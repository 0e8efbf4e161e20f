from collections import defaultdict
from dataclasses import dataclass, field

from .. import template
from . import geometry as geo
from .geometry import Box, centred

RING = template.RING_WIDTH
DEVICE_GAP = 1.2
RESISTOR_SLOT = 1.5
JOG = 0.9
STUB = template.ROUTE_WIDTH
ENDCAP = 0.05
PIN_CLEARANCE = 0.45
TRACK_GAP = 0.96
STACK_GUARD = 2
SUPPLY_NETS = ("VCC", "VEE")


class LayoutError(Exception):
    pass


@dataclass
class Instance:
    name: str
    pcell: str
    params: dict
    x: float
    y: float


@dataclass
class Drawing:
    cell: str
    width: float = 0.0
    instances: list = field(default_factory=list)
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    def add(self, layer, box):
        self.shapes[layer].append(box)

    def pin(self, name, layer, box, text=True):
        self.add(layer, box)
        self.pins.append((name, layer, box))
        if text:
            self.labels.append((name, layer, template.snap((box.x1 + box.x2) / 2), template.snap((box.y1 + box.y2) / 2)))


@dataclass
class Terminal:
    device: str
    pin: str
    net: str
    x: float
    y: float
    kind: str


def via(drawing, name, x, y):
    size = geo.VIA_SIZE[name]
    drawing.add(name, centred(x, y, size, size))


def pad(drawing, layer, x, y):
    drawing.add(layer, centred(x, y, geo.PAD_LONG, geo.PAD_SHORT))


def stack(drawing, x, y, bottom, top):
    """Vias and landing pads from one metal up to another at a point."""
    low = geo.METAL_ORDER.index(bottom)
    high = geo.METAL_ORDER.index(top)
    for level in range(low, high):
        via(drawing, geo.VIA_ORDER[level], x, y)
        upper = geo.METAL_ORDER[level + 1]
        if level + 1 < high and upper in ("Metal2", "Metal3"):
            pad(drawing, upper, x, y)


def vertical(drawing, layer, x, y1, y2, width=STUB):
    low, high = sorted((y1, y2))
    drawing.add(layer, Box(x - width / 2, low - geo.VIA_SIZE["Via1"] / 2 - ENDCAP,
                           x + width / 2, high + geo.VIA_SIZE["Via1"] / 2 + ENDCAP))


def horizontal(drawing, layer, y, x1, x2, width=STUB):
    low, high = sorted((x1, x2))
    drawing.add(layer, Box(low - geo.VIA_SIZE["Via1"] / 2 - ENDCAP, y - width / 2,
                           high + geo.VIA_SIZE["Via1"] / 2 + ENDCAP, y + width / 2))


def order_devices(topology, devices):
    """Netlist devices in the topology's placement order."""
    by_name = {device.name: device for device in devices}
    ordered = []
    for device in topology.devices:
        if device.name not in by_name:
            raise LayoutError("%s: device %s of the topology is not in the netlist" % (topology.cell, device.name))
        ordered.append(by_name.pop(device.name))
    if by_name:
        raise LayoutError("%s: netlist devices %s are not in the topology" % (topology.cell, ", ".join(sorted(by_name))))
    return ordered


def edge_ports(topology, edge):
    return [port for port in topology.ports if port.edge == edge and port.track and not port.feed]


def track_y(port):
    for track in template.TRACKS:
        if track.name == port.track:
            return track.comp_y if port.name.endswith("N") else track.true_y
    raise LayoutError("port %s names no track %r" % (port.name, port.track))


def place(drawing, devices, x_start):
    """One row of devices from left to right; returns terminals and the row's right end."""
    terminals = []
    x = x_start
    for device in devices:
        if device.model == "npn13G2":
            nx = int(device.params["Nx"])
            x1, y1, x2, y2 = geo.npn_outline(nx)
            origin_x = x - x1
            origin_y = template.ROW_BOTTOM - y1
            drawing.instances.append(Instance(device.name, "npn13G2", {"Nx": nx}, origin_x, origin_y))
            for pin, net in zip(("C", "B", "E", "S"), device.nets):
                if pin == "S":
                    if net != "VEE":
                        raise LayoutError("%s: substrate pin of %s is on %s, not VEE" % (drawing.cell, device.name, net))
                    continue
                dx, dy = geo.npn_terminal(nx, pin)
                terminals.append(Terminal(device.name, pin, net, origin_x + dx, origin_y + dy, "npn"))
            x = origin_x + x2 + DEVICE_GAP
        elif device.model in ("rppd", "rsil"):
            w = device.params["w"] * 1e6
            l = device.params["l"] * 1e6
            x1, y1, x2, y2 = geo.res_outline(w, l)
            origin_x = x - x1
            origin_y = template.ROW_BOTTOM - y1
            drawing.instances.append(Instance(device.name, device.model,
                                              {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, origin_x, origin_y))
            for pin, net in zip(("P", "M"), device.nets):
                dx, dy = geo.res_terminal(w, l, pin)
                terminals.append(Terminal(device.name, pin, net, origin_x + dx, origin_y + dy, "res"))
            x = origin_x + x2 + RESISTOR_SLOT
        elif device.model == "ptap1":
            continue
        else:
            raise LayoutError("%s: no placement for model %s of %s" % (drawing.cell, device.model, device.name))
        if origin_y + y2 > template.RING_TOP - RING - 0.5:
            raise LayoutError("%s: %s reaches above the guard ring" % (drawing.cell, device.name))
    return terminals, x


def connect_terminal(drawing, terminal, tracks):
    """Bring a terminal to its net: supplies and VB directly, other nets up to a channel track."""
    x, y, net = terminal.x, terminal.y, terminal.net
    is_res_low = terminal.kind == "res" and terminal.pin == "M"
    first = "Metal2" if (terminal.kind == "npn" and terminal.pin == "E") else "Metal1"

    if net == "VEE":
        if not is_res_low:
            raise LayoutError("%s: %s.%s on VEE must be a lower resistor head" % (drawing.cell, terminal.device, terminal.pin))
        drawing.add("Metal1", Box(x - 0.2, template.VEE_RAIL[1] - 0.1, x + 0.2, y))
        return None

    if net == "VB":
        if terminal.kind != "npn" and not is_res_low:
            raise LayoutError("%s: %s.%s on VB must be an npn13G2 terminal or a lower resistor head"
                              % (drawing.cell, terminal.device, terminal.pin))
        stack(drawing, x, y, first, "Metal3")
        if first == "Metal1":
            pad(drawing, "Metal2", x, y)
        pad(drawing, "Metal3", x, y)
        vertical(drawing, "Metal3", x, template.VB_RAIL[0] + 0.2, y)
        return None

    # column of the Metal4 stub
    column = terminal_column(terminal)
    if is_res_low:
        via(drawing, "Via1", x, y)
        horizontal(drawing, "Metal2", y, x, column, width=geo.PAD_SHORT + 0.04)
        stack(drawing, column, y, "Metal2", "Metal4")
        pad(drawing, "Metal3", column, y)
    else:
        stack(drawing, x, y, first, "Metal4")
        if first == "Metal1":
            pad(drawing, "Metal2", x, y)
        pad(drawing, "Metal3", x, y)

    if net == "VCC":
        vertical(drawing, "Metal4", column, y, template.VCC_RAIL[0] + 0.5)
        return None

    if net not in tracks:
        raise LayoutError("%s: net %s has no channel track" % (drawing.cell, net))
    top = tracks[net]
    vertical(drawing, "Metal4", column, y, top)
    via(drawing, "Via3", column, top)
    return column


def allocate_tracks(spans, stack=(), images=None):
    """Channel track of each net, nets whose spans do not overlap sharing a track (left-edge packing).

    spans maps a net to the lowest and highest column it reaches. The nets of
    stack take the lowest tracks, one each, in their order ("" leaves a track
    empty), and no other net shares those tracks. A net's image in images takes
    the net's track; the caller must make sure that the two never overlap.
    """
    images = images or {}
    reserved = []
    for track in template.TRACKS:
        reserved += [track.true_y, track.comp_y]
    heights = []
    y = template.CHANNEL[0]
    while y <= template.CHANNEL[1]:
        if not any(abs(y - pin) < PIN_CLEARANCE + STUB / 2 + 0.05 for pin in reserved):
            heights.append(y)
        y = template.snap(y + template.ROUTE_PITCH)

    ends = {}
    tracks = {}
    for index, net in enumerate(stack):
        if index >= len(heights):
            raise LayoutError("channel is full at net %s" % (net or "an empty stack track"))
        if not net:
            continue
        if net not in spans:
            raise LayoutError("stacked net %s is not routed" % net)
        tracks[net] = heights[index]
    # empty tracks above a stack, so that its top net sees no closer neighbour
    # than its bottom net does
    heights = heights[len(stack) + (STACK_GUARD if stack else 0):]

    copies = set(images.values())
    for net in sorted(set(spans) - set(stack) - copies, key=lambda name: (spans[name][0], spans[name][1], name)):
        low, high = spans[net]
        for height in heights:
            if ends.get(height, -1e9) + TRACK_GAP <= low:
                tracks[net] = height
                ends[height] = high
                break
        else:
            raise LayoutError("channel is full at net %s" % net)
    for net, image in images.items():
        if image in spans:
            if net not in tracks:
                raise LayoutError("net %s, whose image is %s, has no track" % (net, image))
            tracks[image] = tracks[net]
    return tracks


def balanced_spans(spans, classes):
    """Every net of a balanced class takes the class's whole span, so that its track is as long as the others'."""
    result = dict(spans)
    for group in classes:
        members = [net for net in group if net in spans]
        if len(members) != len(group):
            raise LayoutError("balanced nets %s are not all routed" % ", ".join(sorted(group - set(members))))
        low = min(spans[net][0] for net in members)
        high = max(spans[net][1] for net in members)
        for net in members:
            result[net] = (low, high)
    return result


def terminal_column(terminal):
    if terminal.kind == "res" and terminal.pin == "M":
        return terminal.x + JOG
    return terminal.x


def pin_column(index, edge, width):
    offset = template.PIN_LENGTH - 0.3 + index * 0.96
    return offset if edge == "left" else width - offset


def rails(drawing, width):
    straps = {"VEE": (template.VEE_RAIL[0], template.VEE_RAIL[0] + template.STRAP_WIDTH),
              "VCC": (template.VCC_RAIL[1] - template.STRAP_WIDTH, template.VCC_RAIL[1])}
    for name, (low, high) in (("VEE", template.VEE_RAIL), ("VCC", template.VCC_RAIL)):
        for layer in template.RAIL_LAYERS:
            box = Box(0, low, width, high)
            if layer == "Metal2":
                drawing.pin(name, layer, box)
            elif layer == template.STRAP_LAYER:
                drawing.pin(name, layer, Box(0, straps[name][0], width, straps[name][1]), text=False)
            else:
                drawing.add(layer, box)
        centre = (low + high) / 2
        x = template.STRAP_VIA_PITCH / 2
        while x < width - 1.0:
            for name_via in geo.VIA_ORDER:
                via(drawing, name_via, x, centre)
            x += template.STRAP_VIA_PITCH
    drawing.pin("VB", template.VB_LAYER, Box(0, template.VB_RAIL[0], width, template.VB_RAIL[1]))
    drawing.add(template.VDD_LAYER, Box(0, template.VDD_BAND[0], width, template.VDD_BAND[1]))


def guard_ring(drawing, width):
    # ptap1 draws its pSD beyond the Activ, so the ring steps in by that much
    left = template.SIDE_KEEPOUT + geo.TAP_PSD_OVERHANG
    right = width - template.SIDE_KEEPOUT - geo.TAP_PSD_OVERHANG
    bottom = template.VB_RAIL[1] + 0.48
    top = template.RING_TOP
    bars = [
        ("ring_bottom", left, bottom, right, bottom + RING),
        ("ring_top", left, top - RING, right, top),
        ("ring_left", left, bottom + RING, left + RING, top - RING),
        ("ring_right", right - RING, bottom + RING, right, top - RING),
    ]
    for name, x1, y1, x2, y2 in bars:
        x1, y1, x2, y2 = (template.snap(v) for v in (x1, y1, x2, y2))
        drawing.instances.append(Instance(name, "ptap1", {"w": "%gu" % (x2 - x1), "l": "%gu" % (y2 - y1)}, x1, y1))

    # one Metal1 frame joins the bars, and two straps tie it to VEE
    inset = geo.TAP_INSET
    frame = [
        Box(left + inset, bottom + inset, right - inset, bottom + RING - inset),
        Box(left + inset, top - RING + inset, right - inset, top - inset),
        Box(left + inset, bottom + inset, left + RING - inset, top - inset),
        Box(right - RING + inset, bottom + inset, right - inset, top - inset),
    ]
    for box in frame:
        drawing.add("Metal1", box)
    for x in (left, right - RING):
        drawing.add("Metal1", Box(x + inset, template.VEE_RAIL[1] - 0.1, x + RING - inset, bottom + RING - inset))
    return left + RING, right - RING


def edge_pins(drawing, ports, edge, width, tracks):
    """Metal2 pin stubs on the edge, each lifted to its net's track by a Metal4 column."""
    columns = []
    for index, port in enumerate(ports):
        y = track_y(port)
        x = pin_column(index, edge, width)
        if edge == "left":
            box = Box(0, y - template.PIN_WIDTH / 2, template.PIN_LENGTH + index * 0.96, y + template.PIN_WIDTH / 2)
        else:
            box = Box(width - template.PIN_LENGTH - index * 0.96, y - template.PIN_WIDTH / 2, width, y + template.PIN_WIDTH / 2)
        drawing.add("Metal2", box)
        drawing.pins.append((port.name, "Metal2", Box(box.x1 if edge == "left" else width - template.PIN_LENGTH, box.y1,
                                                      template.PIN_LENGTH if edge == "left" else width, box.y2)))
        label_x = template.PIN_LENGTH / 2 if edge == "left" else width - template.PIN_LENGTH / 2
        drawing.labels.append((port.name, "Metal2", template.snap(label_x), template.snap(y)))
        stack(drawing, x, y, "Metal2", "Metal4")
        drawing.add("Metal3", centred(x, y, geo.PAD_LONG, geo.PAD_SHORT))
        top = tracks[port.name]
        vertical(drawing, "Metal4", x, y, top)
        via(drawing, "Via3", x, top)
        columns.append((port.name, x))
    return columns


def feed_throughs(drawing, topology, width):
    for port in topology.ports:
        if not port.feed:
            continue
        y = track_y(port)
        box = Box(0, y - template.PIN_WIDTH / 2, width, y + template.PIN_WIDTH / 2)
        drawing.add("Metal2", box)
        for x1, x2 in ((0, template.PIN_LENGTH), (width - template.PIN_LENGTH, width)):
            drawing.pins.append((port.name, "Metal2", Box(x1, box.y1, x2, box.y2)))
        drawing.labels.append((port.name, "Metal2", template.snap(template.PIN_LENGTH / 2), template.snap(y)))


def plan(topology, devices):
    """Drawing of one slice from the netlist devices, in the topology's order."""
    drawing = Drawing(topology.cell)
    ordered = order_devices(topology, devices)
    left_ports = edge_ports(topology, "left")
    right_ports = edge_ports(topology, "right")

    left_columns = template.PIN_LENGTH + len(left_ports) * 0.96
    start = max(left_columns + 0.6, template.SIDE_KEEPOUT + RING + 1.0)
    terminals, end = place(drawing, ordered, start)
    right_columns = template.PIN_LENGTH + len(right_ports) * 0.96
    width = template.slice_width(end - DEVICE_GAP + max(right_columns + 0.6, template.SIDE_KEEPOUT + RING + 1.0))
    drawing.width = width

    # channel tracks for every net that is not a supply or VB
    reach = defaultdict(list)
    for terminal in terminals:
        if terminal.net not in SUPPLY_NETS + ("VB",):
            reach[terminal.net].append(terminal_column(terminal))
    for edge, ports in (("left", left_ports), ("right", right_ports)):
        for index, port in enumerate(ports):
            if port.name not in reach:
                raise LayoutError("%s: port %s reaches no device" % (topology.cell, port.name))
            reach[port.name].append(pin_column(index, edge, width))
    spans = balanced_spans({net: (min(columns), max(columns)) for net, columns in reach.items()}, topology.balanced)
    tracks = allocate_tracks(spans, topology.stack, topology.images)

    rails(drawing, width)
    guard_ring(drawing, width)
    feed_throughs(drawing, topology, width)

    for terminal in terminals:
        connect_terminal(drawing, terminal, tracks)
    edge_pins(drawing, left_ports, "left", width, tracks)
    edge_pins(drawing, right_ports, "right", width, tracks)
    for net, columns in reach.items():
        if len(columns) < 2:
            raise LayoutError("%s: net %s has a single terminal" % (topology.cell, net))
        horizontal(drawing, "Metal3", tracks[net], *spans[net])
    drawing.tracks = tracks
    return drawing
