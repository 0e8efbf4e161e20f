from collections import defaultdict
from dataclasses import dataclass, field

from .. import template
from . import geometry as geo
from .geometry import Box, centred

RING = template.RING_WIDTH
# outline to outline: the pSD of two devices keeps the kit's 0.31 um space,
# and two resistors keep room for their head pads and VEE straps
DEVICE_GAP = 0.4
RESISTOR_GAP = 0.6
GROUP_GAP = 1.2
WIDTH = template.ROUTE_WIDTH
ENDCAP = 0.05
SPACE = template.METAL_SPACE
PIN_PITCH = 0.96
PIN_MARGIN = 0.6
RING_MARGIN = 1.0
SUPPLY_NETS = ("VCC", "VEE", "VCCF")
# the columns of these nets rise to the VCC rail or to the VCCF bus
COLUMN_NETS = ("VCC", "VCCF")
ROUTING = ("Metal2", "Metal3", "Metal4", "Metal5")
VIA_SPACE = 0.22
MIN_AREA = 0.144
GRID_STEP = template.GRID
TRACK_VIA = {template.TRACK_LAYER: "Via2", template.UPPER_TRACK_LAYER: "Via3"}
# nets at least this long take the upper track layer first
LONG_NET = 20.0
CROWD_PITCHES = 3
# height difference that counts the same as a change of track layer, for keeping complements apart
LAYER_APART = 1.0


class LayoutError(Exception):
    pass


@dataclass
class Instance:
    name: str
    pcell: str
    params: dict
    x: float
    y: float
    # turned over about the y axis, so that x is the origin after the turn
    mirrored: bool = False


@dataclass
class Drawing:
    cell: str
    width: float = 0.0
    instances: list = field(default_factory=list)
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    # net of every routing shape, for the spacing check
    owners: dict = field(default_factory=lambda: defaultdict(list))
    # channel, track height and layer of each routed net
    tracks: dict = field(default_factory=dict)

    def add(self, layer, box, net=None):
        self.shapes[layer].append(box)
        if net is not None:
            self.owners[layer].append((box, net))

    def pin(self, name, layer, box, text=True):
        self.add(layer, box, name)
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
    row: int


@dataclass
class Placed:
    device: object
    row: int
    x: float
    y: float
    mirrored: bool


def via(drawing, name, x, y, net=None):
    size = geo.VIA_SIZE[name]
    drawing.add(name, centred(x, y, size, size), net)


def pad(drawing, layer, x, y, net=None):
    drawing.add(layer, centred(x, y, geo.PAD_LONG, geo.PAD_SHORT), net)


def wire_ends(first, second, width):
    """Ends of a straight wire past its end vias; a short wire grows about its middle to the kit's minimum area."""
    low, high = sorted((first, second))
    low, high = low - geo.VIA_SIZE["Via1"] / 2 - ENDCAP, high + geo.VIA_SIZE["Via1"] / 2 + ENDCAP
    shortfall = MIN_AREA / width - (high - low)
    if shortfall > 0:
        low, high = low - shortfall / 2 - GRID_STEP, high + shortfall / 2 + GRID_STEP
    return low, high


def vertical(drawing, layer, x, y1, y2, net=None, width=WIDTH):
    low, high = wire_ends(y1, y2, width)
    drawing.add(layer, Box(x - width / 2, low, x + width / 2, high), net)


def horizontal(drawing, layer, y, x1, x2, net=None, width=WIDTH):
    low, high = wire_ends(x1, x2, width)
    drawing.add(layer, Box(low, y - width / 2, high, y + width / 2), net)


def order_devices(topology, devices):
    """Netlist devices in the topology's order, each once."""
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


# placement

def outline(device):
    if device.model == "npn13G2":
        return geo.npn_outline(int(device.params["Nx"]))
    if device.model in ("rppd", "rsil"):
        return geo.res_outline(device.params["w"] * 1e6, device.params["l"] * 1e6, bends(device))
    raise LayoutError("no placement for model %s of %s" % (device.model, device.name))


def bends(device):
    return int(device.params.get("b", 0))


def turned(item):
    """A bent resistor in the right half of its row is turned over, so that the halves are mirror images."""
    return item.device.model in ("rppd", "rsil") and bends(item.device) > 0 and item.mirrored


def gap(left, right):
    resistors = ("rppd", "rsil")
    return RESISTOR_GAP if left.model in resistors and right.model in resistors else DEVICE_GAP


def row_width(devices):
    width = sum(outline(device)[2] - outline(device)[0] for device in devices)
    return width + sum(gap(left, right) for left, right in zip(devices, devices[1:]))


def group_rows(cell, group, by_name):
    rows = []
    for index, names in enumerate(group.rows):
        row = []
        for name in names:
            full = group.prefix + name
            if full not in by_name:
                raise LayoutError("%s: the floorplan places %s, which is not in the netlist" % (cell, full))
            row.append(by_name[full])
        rows.append(row)
    return rows


def ringed(rows):
    """Indices of the rows that hold an npn13G2, each of which gets its own guard ring."""
    return [index for index, row in enumerate(rows) if any(device.model == "npn13G2" for device in row)]


def place_group(rows, left, core):
    """Rows of one group, each centred on the group's axis; devices stand on their row's floor.

    A row without an npn13G2 has no guard ring, so its resistors may stand as
    high as the floor of the next ringed row, and never into the pin tracks.
    """
    axis = left + core / 2
    rings = ringed(rows)
    placed = []
    for index, row in enumerate(rows):
        if not row:
            continue
        floor = template.ROWS[index][0] + RING + template.ROW_GAP
        if index in rings:
            ceiling = template.ROWS[index][1] - RING - 0.5
        else:
            ceiling = min([template.ROWS[above][0] - 0.5 for above in rings if above > index],
                          default=min(template.pin_heights()) - template.PIN_WIDTH / 2 - 1.0)
        x = axis - row_width(row) / 2
        for device in row:
            x1, y1, x2, y2 = outline(device)
            # an npn13G2 in a ringed row stands as high as the ring allows,
            # nearer the channel above, where most of its stubs go
            base = template.ROWS[index][1] - RING - template.ROW_GAP - (y2 - y1) \
                if device.model == "npn13G2" and index in rings else floor
            base = max(base, floor)
            top = base - y1 + y2
            if top > ceiling + 1e-9:
                raise LayoutError("%s reaches above %s of row %d" % (device.name, "the guard ring" if index in rings
                                                                     else "the row above", index))
            centre = x + (x2 - x1) / 2
            placed.append(Placed(device, index, template.snap(x - x1), template.snap(base - y1), centre > axis + 0.01))
            x += x2 - x1
            if device is not row[-1]:
                x += gap(device, row[row.index(device) + 1])
    return placed


def instance_of(item):
    """The PCell instance of a placed device; a turned one has its origin at the right edge of its legs."""
    device = item.device
    if device.model == "npn13G2":
        return Instance(device.name, device.model, {"Nx": int(device.params["Nx"])}, item.x, item.y)
    w = device.params["w"] * 1e6
    params = {"w": "%gu" % w, "l": "%gu" % (device.params["l"] * 1e6), "b": bends(device)}
    if bends(device):
        params["ps"] = "%gu" % geo.RES_SPACE
    x = item.x + geo.res_width(w, bends(device)) if turned(item) else item.x
    return Instance(device.name, device.model, params, template.snap(x), item.y, turned(item))


def centre_x(item):
    x1, _, x2, _ = outline(item.device)
    return item.x + (x1 + x2) / 2


def npn_ends(placed, ports):
    """End of each npn13G2 terminal, left or right: the end nearer the middle of its net's other devices.

    ports maps a net to the x of its pin columns.
    """
    centres = defaultdict(list)
    for item in placed:
        for net in set(item.device.nets):
            centres[net].append((item.device.name, centre_x(item)))
    ends = {}
    for item in placed:
        if item.device.model != "npn13G2":
            continue
        here = centre_x(item)
        for pin, net in zip(("C", "B", "E"), item.device.nets):
            others = [x for name, x in centres[net] if name != item.device.name] + list(ports.get(net, ()))
            if net in SUPPLY_NETS + ("VB",) or not others:
                toward = here + (1.0 if item.mirrored else -1.0) * (1.0 if pin != "E" else -1.0)
            else:
                toward = sum(others) / len(others)
            ends[(item.device.name, pin)] = "left" if toward < here - 1e-9 or \
                (abs(toward - here) < 1e-9 and not item.mirrored) else "right"
    return ends


def terminals_of(cell, item, ends=None):
    device = item.device
    found = []
    if device.model == "npn13G2":
        nx = int(device.params["Nx"])
        span = geo.npn_span(nx)
        if nx < 2:
            raise LayoutError("%s: %s has Nx %d, and the floorplan needs two stripes or more" % (cell, device.name, nx))
        # the collector and base bars and the emitter strip run the device's
        # whole length, so each terminal is taken at the end that faces its
        # net, on a column of its own there; in odd rows the base steps in by
        # a stripe, so that its stub never shares a column with the base stub
        # of the device above or below; a device of two stripes has no stripe
        # to step to, since one step would put its base on the collector
        # column of the other end
        base = geo.NPN_TAP_X["B"] + (geo.NPN_PITCH if item.row % 2 and nx > 2 else 0.0)
        offsets = {"left": {"C": geo.NPN_TAP_X["C"], "E": 0.0, "B": base},
                   "right": {"C": span - geo.NPN_TAP_X["C"], "E": span, "B": span - base}}
        for pin, net in zip(("C", "B", "E", "S"), device.nets):
            if pin == "S":
                if net != "VEE":
                    raise LayoutError("%s: substrate pin of %s is on %s, not VEE" % (cell, device.name, net))
                continue
            end = (ends or {}).get((device.name, pin), "right" if item.mirrored else "left")
            _, dy = geo.npn_terminal(nx, pin)
            found.append(Terminal(device.name, pin, net, template.snap(item.x + offsets[end][pin]),
                                  template.snap(item.y + dy), "npn", item.row))
    else:
        w = device.params["w"] * 1e6
        l = device.params["l"] * 1e6
        for pin, net in zip(("P", "M"), device.nets):
            dx, dy = geo.res_terminal(w, l, pin, bends(device))
            if turned(item):
                dx = geo.res_width(w, bends(device)) - dx
            found.append(Terminal(device.name, pin, net, template.snap(item.x + dx), template.snap(item.y + dy),
                                  "res", item.row))
    return found


# routing

def directions(terminal):
    """Channels a terminal may reach: a resistor's upper head goes up, its lower head down."""
    if terminal.kind == "res":
        return ("up",) if terminal.pin == "P" else ("down",)
    return ("up", "down")


def channel_mid(index):
    low, high = template.channels()[index]
    return (low + high) / 2


def choose_channel(net, terminals, forced, plates=()):
    """Channel of a net: the one that its terminals reach with the least stub length.

    A net of LONG_NET or more takes a channel with an upper-layer track clear
    of plates where its terminals reach one.
    """
    count = len(template.channels())
    if net in forced:
        return forced[net]
    long = max(t.x for t in terminals) - min(t.x for t in terminals) >= LONG_NET
    upper = template.UPPER_TRACK_LAYER
    best = None
    for index in range(count):
        covered = long and all(under_plate((index, height, upper), plates)
                               for height in template.track_heights(index, upper))
        cost = 0.0
        for terminal in terminals:
            if terminal.row is not None:
                going = "up" if index >= terminal.row else "down"
                if going not in directions(terminal):
                    cost = None
                    break
            cost += abs(terminal.y - channel_mid(index))
        if cost is not None and (best is None or (covered, cost) < (best[0], best[1] - 1e-9)):
            best = (covered, cost, index)
    if best is None:
        raise LayoutError("net %s has terminals that reach no common channel" % net)
    return best[2]


def overlaps(first, second, margin=0.0):
    return first[0] <= second[1] + margin and second[0] <= first[1] + margin


def vertical_order(entries, images):
    """Pairs (lower, upper) of nets in one channel whose stubs share a column from opposite sides.

    entries maps a net to its stubs as (x, side), side "below" or "above" the
    channel. A net whose stub rises from below at a column must lie under a
    net whose stub drops from above at the same column.
    """
    unit = {image: net for net, image in images.items()}
    rising = [(x, unit.get(net, net)) for net, stubs in entries.items() for x, side in stubs if side == "below"]
    falling = [(x, unit.get(net, net)) for net, stubs in entries.items() for x, side in stubs if side == "above"]
    pairs = set()
    for x, lower in rising:
        for other, upper in falling:
            if lower != upper and abs(x - other) < WIDTH + SPACE - 1e-9:
                pairs.add((lower, upper))
    return pairs


def under_strap(slot):
    """Whether a track on the upper layer lies under a supply strap, which adds to its capacitance."""
    _, height, layer = slot
    vee, vcc = template.strap("VEE"), template.strap("VCC")
    return layer == template.UPPER_TRACK_LAYER and (height + WIDTH / 2 > vcc[0] or height - WIDTH / 2 < vee[1])


def under_plate(slot, plates):
    """Whether a track on the upper layer lies under a Metal5 plate, one of plates as (low y, high y)."""
    _, height, layer = slot
    return layer == template.UPPER_TRACK_LAYER and any(
        height + WIDTH / 2 > low and height - WIDTH / 2 < high for low, high in plates)


def allocate_tracks(requests, images=None, complements=(), blocked=None, stubs=None, columns=(), levels=None,
                    plates=(), upper_only=None):
    """Track of each net: its channel, height and layer.

    requests maps a net to (channel, low x, high x), and stubs maps a net to
    its stubs as (x, side). A channel has tracks on two layers at the same
    heights. Nets take tracks in the order that their stubs allow, the longest
    first, and nets of LONG_NET or more on the upper layer first. A long net
    looks first for a track with no other net along its span within three
    pitches on its layer; then every net for one with none within a pitch;
    failing that, for one with no complement beside it, and failing that, for
    any free track. Among the tracks that a rule allows, a net whose
    complement has a track takes the one farthest from it, and any other net
    the one with the shortest stubs; both keep out from under the straps
    where they can. An image takes its net's track with its own span. blocked
    maps a net to heights it must not take on the lower layer, columns lists
    (x, lowest y) of the upper layer's columns to VCC, which its tracks must
    not cross, and levels maps a net to the (x, y) of its terminals. A
    Metal4 track under one of plates, each (low y, high y) of a Metal5 plate,
    is taken only when no other track fits by any rule, because the plate
    couples to it about three times as much as to a Metal2 track. With
    plates, a long net that finds no clear track takes, on either layer, the
    track with the least length of other nets within three pitches, each
    divided by its distance in pitches. upper_only maps a net that must take
    the upper layer to the lowest height it may take there.
    """
    upper_only = upper_only or {}
    images = images or {}
    levels = levels or {}
    blocked = blocked or {}
    stubs = stubs or {}
    partners = defaultdict(set)
    for first, second in complements:
        partners[first].add(second)
        partners[second].add(first)
    copies = set(images.values())
    taken = defaultdict(list)
    tracks = {}

    def spans_of(net):
        spans = [(net, requests[net])]
        if net in images and images[net] in requests:
            spans.append((images[net], requests[images[net]]))
        return spans

    def fits(net, slot, rule, floor):
        channel, height, layer = slot
        # stubs that share a column end a via and its end cap past their
        # tracks, so the nets keep a free height between them
        if height <= floor + template.ROUTE_PITCH + 1e-9:
            return False
        for _, (_, low, high) in spans_of(net):
            for other, (other_low, other_high) in taken[slot]:
                if overlaps((low, high), (other_low, other_high), SPACE + WIDTH):
                    return False
            if layer == template.TRACK_LAYER and any(abs(height - y) < 0.49 for y in blocked.get(net, ())):
                return False
            if layer == template.UPPER_TRACK_LAYER and any(
                    low - SPACE - WIDTH < x < high + SPACE + WIDTH and height > y - SPACE - WIDTH for x, y in columns):
                return False
            reach = 3 if rule == "clear" else 1
            for step in range(-reach, reach + 1):
                if step == 0:
                    continue
                for other, (other_low, other_high) in taken[(channel, template.snap(height + step * template.ROUTE_PITCH),
                                                             layer)]:
                    if not overlaps((low, high), (other_low, other_high)):
                        continue
                    if rule in ("clear", "alone") or (rule == "apart" and other in partners[net]):
                        return False
        return True

    # the longest nets choose first, so that they find tracks with no neighbour
    nets = sorted((net for net in requests if net not in copies),
                  key=lambda net: (requests[net][0], requests[net][1] - requests[net][2], requests[net][1], net))
    below = defaultdict(set)
    for channel in sorted({request[0] for request in requests.values()}):
        entries = {net: stubs.get(net, []) for net in requests if requests[net][0] == channel}
        for lower, upper in vertical_order(entries, images):
            below[upper].add(lower)

    # nets that must lie lower go first
    order = []
    waiting = list(nets)
    while waiting:
        ready = [net for net in waiting if not (below[net] - set(order))]
        if not ready:
            raise LayoutError("the stubs of nets %s cross in a cycle" % ", ".join(sorted(waiting)))
        order.append(ready[0])
        waiting.remove(ready[0])

    # a net leaves room above itself for every net that must lie above it
    above = defaultdict(set)
    for upper, lowers in below.items():
        for lower in lowers:
            above[lower].add(upper)
    depth = {}
    for net in reversed(order):
        depth[net] = max([depth.get(upper, 0) + 1 for upper in above[net]], default=0)

    for net in order:
        channel, low, high = requests[net]
        floor = max([tracks[other][1] for other in below[net] if other in tracks], default=-1.0)
        ceiling = template.track_heights(channel)[-1] - 2 * template.ROUTE_PITCH * depth[net]
        layers = (template.UPPER_TRACK_LAYER, template.TRACK_LAYER) if high - low >= LONG_NET else \
            (template.TRACK_LAYER, template.UPPER_TRACK_LAYER)
        lowest = upper_only.get(net, float("-inf"))
        if net in upper_only:
            layers = (template.UPPER_TRACK_LAYER,)
        # a net whose complement already has a track in the channel takes the
        # fitting track farthest from it, so that the pair couples little
        rivals = [tracks[other] for other in partners[net] if other in tracks and tracks[other][0] == channel
                  and overlaps(requests[other][1:], (low, high))]

        def stub_length(slot):
            return (under_strap(slot), sum(abs(slot[1] - y) for _, y in levels.get(net, ())), slot[1])

        def distance(slot):
            return (not under_strap(slot),
                    min(abs(slot[1] - other[1]) + (LAYER_APART if slot[2] != other[2] else 0.0) for other in rivals))

        def crowding(slot):
            channel, height, layer = slot
            total = 0.0
            for step in range(-CROWD_PITCHES, CROWD_PITCHES + 1):
                beside = (channel, template.snap(height + step * template.ROUTE_PITCH), layer)
                for other, (other_low, other_high) in taken[beside] if step else ():
                    total += max(0.0, min(high, other_high) - max(low, other_low)) / abs(step)
            return total

        def fitting_slots(rule, layer, covered):
            return [(channel, height, layer) for height in template.track_heights(channel, layer)
                    if lowest - 1e-9 <= height <= ceiling + 1e-9
                    and under_plate((channel, height, layer), plates) == covered
                    and fits(net, (channel, height, layer), rule, floor)]

        # a long net of a filtered slice that finds no clear track weighs its
        # neighbours on both layers, because the plate leaves the long nets few
        # Metal4 tracks and packs them two pitches apart
        crowded = bool(plates) and high - low >= LONG_NET
        choice = None
        rules = ("clear", "alone", "apart", "any") if high - low >= LONG_NET else ("alone", "apart", "any")
        if crowded:
            rules = ("clear", "apart", "any")
        for covered in (False, True):
            for rule in rules:
                if crowded and rule != "clear":
                    fitting = [slot for layer in layers for slot in fitting_slots(rule, layer, covered)]
                    if fitting and net in upper_only:
                        # a reservoir's node takes up the edges of every signal beside it, a strap's none
                        choice = min(fitting, key=lambda slot: (crowding(slot), stub_length(slot)))
                        break
                    if fitting:
                        choice = min(fitting, key=lambda slot: (
                            under_strap(slot), crowding(slot),
                            -distance(slot)[1] if rivals else stub_length(slot)))
                        break
                    continue
                for layer in layers:
                    fitting = fitting_slots(rule, layer, covered)
                    if fitting:
                        choice = max(fitting, key=distance) if rivals else min(fitting, key=stub_length)
                        break
                if choice:
                    break
            if choice:
                break
        if choice is None:
            raise LayoutError("channel %d is full at net %s, which must lie above %s" % (
                channel, net, ", ".join("%s at %g" % (other, tracks[other][1]) for other in sorted(below[net])
                                        if other in tracks) or "no other net"))
        for name, (_, low, high) in spans_of(net):
            taken[choice].append((name, (low, high)))
            tracks[name] = choice
    for net, image in images.items():
        if image in requests and image not in tracks:
            raise LayoutError("net %s, whose image is %s, has no track" % (net, image))
    return tracks


def terminal_stack(drawing, terminal):
    """Vias from a terminal up to Metal3, with a Metal2 landing where the terminal is on Metal1."""
    x, y, net = terminal.x, terminal.y, terminal.net
    if terminal.kind == "npn" and terminal.pin == "E":
        via(drawing, "Via2", x, y)
        return
    via(drawing, "Via1", x, y)
    pad(drawing, "Metal2", x, y, net)
    via(drawing, "Via2", x, y)


def check_supplies(cell, terminals):
    """Supply terminals that the layout can join: VEE only at a lower resistor head, VB only from below."""
    for terminal in terminals:
        if terminal.net == "VEE" and not (terminal.kind == "res" and terminal.pin == "M"):
            raise LayoutError("%s: %s.%s on VEE must be a lower resistor head" % (cell, terminal.device, terminal.pin))
        if terminal.net == "VB" and "down" not in directions(terminal):
            raise LayoutError("%s: %s.%s on VB must reach down to the VB rail" % (cell, terminal.device, terminal.pin))


def connect(drawing, terminal, tracks):
    x, y, net = terminal.x, terminal.y, terminal.net
    if net == "VEE":
        floor = template.ROWS[terminal.row][0] + RING
        drawing.add("Metal1", Box(x - 0.2, floor - 0.3, x + 0.2, y))
        return
    if net == "VB":
        terminal_stack(drawing, terminal)
        vertical(drawing, template.STUB_LAYER, x, template.VB_RAIL[0] + 0.2, y, net)
        return
    if net in COLUMN_NETS:
        terminal_stack(drawing, terminal)
        pad(drawing, "Metal3", x, y, net)
        via(drawing, "Via3", x, y)
        top = template.VCC_RAIL[0] + 0.5 if net == "VCC" else sum(template.FILTER_BUS) / 2
        vertical(drawing, template.SUPPLY_LAYER, x, y, top, net)
        return
    if net not in tracks:
        raise LayoutError("%s: net %s has no track" % (drawing.cell, net))
    _, height, layer = tracks[net]
    terminal_stack(drawing, terminal)
    vertical(drawing, template.STUB_LAYER, x, y, height, net)
    via(drawing, TRACK_VIA[layer], x, height, net)


def pin_slots(ports):
    """Column slot of each edge port: the complements come after every true port, and never next to their own."""
    trues = [port for port in ports if not is_complement(port, ports)]
    apart = max(len(trues), 2)
    slots = {}
    for index, port in enumerate(trues):
        slots[port.name] = index
        complement = port.name + "N"
        if any(other.name == complement for other in ports):
            slots[complement] = index + apart
    if len(slots) != len(ports) or len(trues) * 2 != len(ports):
        raise LayoutError("edge ports %s do not come in true and complement pairs" % ", ".join(port.name for port in ports))
    return slots


def is_complement(port, ports):
    return port.name.endswith("N") and any(other.name == port.name[:-1] for other in ports)


def edge_pairs(ports):
    names = {port.name for port in ports}
    return sorted({(port.name, port.name + "N") for port in ports if port.name + "N" in names})


def pin_column(index, edge, width):
    offset = template.PIN_LENGTH - 0.3 + index * PIN_PITCH
    return offset if edge == "left" else template.snap(width - offset)


def edge_pins(drawing, ports, edge, width, tracks):
    """Metal2 pin stubs on the edge, each joined to its net's track by a Metal3 column."""
    slots = pin_slots(ports)
    for port in ports:
        index = slots[port.name]
        y = track_y(port)
        x = pin_column(index, edge, width)
        reach = template.PIN_LENGTH + index * PIN_PITCH
        box = Box(0, y - template.PIN_WIDTH / 2, reach, y + template.PIN_WIDTH / 2) if edge == "left" else \
            Box(width - reach, y - template.PIN_WIDTH / 2, width, y + template.PIN_WIDTH / 2)
        drawing.add("Metal2", box, port.name)
        drawing.pins.append((port.name, "Metal2", Box(box.x1 if edge == "left" else width - template.PIN_LENGTH, box.y1,
                                                      template.PIN_LENGTH if edge == "left" else width, box.y2)))
        label_x = template.PIN_LENGTH / 2 if edge == "left" else width - template.PIN_LENGTH / 2
        drawing.labels.append((port.name, "Metal2", template.snap(label_x), template.snap(y)))
        _, height, layer = tracks[port.name]
        via(drawing, "Via2", x, y)
        vertical(drawing, template.STUB_LAYER, x, y, height, port.name)
        via(drawing, TRACK_VIA[layer], x, height, port.name)


def feed_throughs(drawing, topology, width):
    for port in topology.ports:
        if not port.feed:
            continue
        y = track_y(port)
        box = Box(0, y - template.PIN_WIDTH / 2, width, y + template.PIN_WIDTH / 2)
        drawing.add("Metal2", box, port.name)
        for x1, x2 in ((0, template.PIN_LENGTH), (width - template.PIN_LENGTH, width)):
            drawing.pins.append((port.name, "Metal2", Box(x1, box.y1, x2, box.y2)))
        drawing.labels.append((port.name, "Metal2", template.snap(template.PIN_LENGTH / 2), template.snap(y)))


def rails(drawing, width):
    straps = {name: template.strap(name) for name in ("VEE", "VCC")}
    for name, (low, high) in (("VEE", template.VEE_RAIL), ("VCC", template.VCC_RAIL)):
        for layer in template.RAIL_LAYERS:
            box = Box(0, low, width, high)
            if layer == "Metal2":
                drawing.pin(name, layer, box)
            elif layer == template.STRAP_LAYER:
                drawing.pin(name, layer, Box(0, straps[name][0], width, straps[name][1]), text=False)
            else:
                drawing.add(layer, box, name)
        centre = (low + high) / 2
        x = template.STRAP_VIA_PITCH / 2
        while x < width - 1.0:
            for name_via in geo.VIA_ORDER:
                via(drawing, name_via, x, centre)
            x += template.STRAP_VIA_PITCH
    drawing.pin("VB", template.VB_LAYER, Box(0, template.VB_RAIL[0], width, template.VB_RAIL[1]))
    drawing.add(template.VDD_LAYER, Box(0, template.VDD_BAND[0], width, template.VDD_BAND[1]), "VDD")


def guard_rings(drawing, width, rows):
    """A ptap1 ring around each used row, every ring's Metal1 frame joined to the VEE rail at both sides."""
    # ptap1 draws its pSD beyond the Activ, so the ring steps in by that much
    left = template.SIDE_KEEPOUT + geo.TAP_PSD_OVERHANG
    right = width - template.SIDE_KEEPOUT - geo.TAP_PSD_OVERHANG
    inset = geo.TAP_INSET
    for index in rows:
        bottom, top = template.ROWS[index]
        bars = [
            ("ring%d_bottom" % index, left, bottom, right, bottom + RING),
            ("ring%d_top" % index, left, top - RING, right, top),
            ("ring%d_left" % index, left, bottom + RING, left + RING, top - RING),
            ("ring%d_right" % index, right - RING, bottom + RING, right, top - RING),
        ]
        for name, x1, y1, x2, y2 in bars:
            x1, y1, x2, y2 = (template.snap(v) for v in (x1, y1, x2, y2))
            drawing.instances.append(Instance(name, "ptap1", {"w": "%gu" % (x2 - x1), "l": "%gu" % (y2 - y1)}, x1, y1))
        for box in (Box(left + inset, bottom + inset, right - inset, bottom + RING - inset),
                    Box(left + inset, top - RING + inset, right - inset, top - inset),
                    Box(left + inset, bottom + inset, left + RING - inset, top - inset),
                    Box(right - RING + inset, bottom + inset, right - inset, top - inset)):
            drawing.add("Metal1", box)
    highest = template.ROWS[max(rows)][1]
    for x in (left, right - RING):
        drawing.add("Metal1", Box(x + inset, template.VEE_RAIL[1] - 0.1, x + RING - inset, highest - inset))


def emitter_strips(drawing, placed):
    """The Metal2 emitter strip of each npn13G2, for the spacing check."""
    for item in placed:
        if item.device.model != "npn13G2":
            continue
        span = geo.npn_span(int(item.device.params["Nx"]))
        low, high = geo.NPN_EMITTER_Y
        net = item.device.nets[2]
        drawing.owners["Metal2"].append((Box(item.x - geo.NPN_STRIP_END, item.y + low, item.x + span + geo.NPN_STRIP_END,
                                             item.y + high), net))


def merge_close(drawing):
    """Join stubs of one net that stand closer than the minimum space, and keep one via where two crowd a track.

    Two stubs of a net that land on its track side by side overlap or leave a
    notch; the notch is filled, and the second via goes, because the joined
    stubs already reach the track through the first.
    """
    for name in TRACK_VIA.values():
        space = geo.VIA_SIZE[name] + VIA_SPACE
        kept = []
        for box, net in sorted(drawing.owners[name], key=lambda item: (item[1], item[0].y1, item[0].x1)):
            if kept and kept[-1][1] == net and kept[-1][0].y1 == box.y1 and box.x1 - kept[-1][0].x1 < space - 1e-9:
                drawing.shapes[name].remove(box)
                continue
            kept.append((box, net))
        drawing.owners[name] = kept

    # stubs on Metal3, supply columns on Metal4 and the top plate's links on Metal5 run side by side
    for layer in (template.STUB_LAYER, template.SUPPLY_LAYER, "Metal5"):
        fill_notches(drawing, layer)


def fill_notches(drawing, layer):
    """Fill the gap between two shapes of one net that stand side by side closer than the minimum space."""
    shapes = sorted(drawing.owners[layer], key=lambda item: item[0].x1)
    fillers = []
    for index, (box, net) in enumerate(shapes):
        for other, other_net in shapes[index + 1:]:
            if other.x1 >= box.x2 + SPACE - 1e-6:
                break
            if other_net != net or other.x1 <= box.x2 + 1e-9:
                continue
            low, high = max(box.y1, other.y1), min(box.y2, other.y2)
            if high > low:
                fillers.append((Box(box.x2, low, other.x1, high), net))
    for box, net in fillers:
        drawing.add(layer, box, net)


def spacing_problems(drawing):
    """Shapes of different nets on one routing layer closer than the kit's minimum space."""
    problems = []
    for layer in ROUTING:
        shapes = sorted(drawing.owners[layer], key=lambda item: item[0].x1)
        for index, (box, net) in enumerate(shapes):
            for other, other_net in shapes[index + 1:]:
                if other.x1 >= box.x2 + SPACE - 1e-6:
                    break
                if other_net == net:
                    continue
                if other.y1 < box.y2 + SPACE - 1e-6 and box.y1 < other.y2 + SPACE - 1e-6 and \
                        other.x1 < box.x2 + SPACE - 1e-6 and box.x1 < other.x2 + SPACE - 1e-6:
                    problems.append("%s: %s %r and %s %r are closer than %g um" % (layer, net, box, other_net, other, SPACE))
    return problems


def netlist_view(topology):
    """The topology's devices as the netlist reader gives them, for a placement before there is a netlist."""
    from ..xschem import NetlistDevice

    devices = []
    for device in topology.devices:
        values = {"Nx": device.nx} if device.model == "npn13G2" else {"w": device.w, "l": device.l}
        if device.b:
            values["b"] = device.b
        devices.append(NetlistDevice(device.name, device.model, device.pin_nets(), params=values))
    return devices


@dataclass
class Placement:
    layout: object
    groups: list
    placed: list
    width: float
    left_ports: list
    right_ports: list
    slots: dict
    columns_used: dict


def place(topology, devices):
    """Devices of one slice in the rows of its floorplan, and the slice width that they need."""
    from ..topology.supply_filter import CAPACITOR, NAMES
    from . import floorplan

    # the filter and the reservoirs stand outside the rows, over the slice and at the VCC rail
    ordered = order_devices(topology, devices)
    by_name = {device.name: device for device in ordered if device.name not in NAMES and device.model != CAPACITOR}
    layout = floorplan.plan(topology)
    left_ports = edge_ports(topology, "left")
    right_ports = edge_ports(topology, "right")
    slots = {side: pin_slots(ports) for side, ports in (("left", left_ports), ("right", right_ports))}
    columns_used = {side: max(found.values(), default=-1) + 1 for side, found in slots.items()}

    # groups side by side between the pin columns, each as wide as its widest row
    groups = [group_rows(topology.cell, group, by_name) for group in layout.groups]
    used = [name for rows in groups for row in rows for name in (device.name for device in row)]
    missing = sorted(set(by_name) - set(used))
    if missing:
        raise LayoutError("%s: the floorplan leaves out %s" % (topology.cell, ", ".join(missing)))
    if len(used) != len(set(used)):
        raise LayoutError("%s: the floorplan places a device twice" % topology.cell)
    edge = template.SIDE_KEEPOUT + geo.TAP_PSD_OVERHANG + RING + RING_MARGIN
    start = max(template.PIN_LENGTH + columns_used["left"] * PIN_PITCH + PIN_MARGIN, edge)
    end = max(template.PIN_LENGTH + columns_used["right"] * PIN_PITCH + PIN_MARGIN, edge)
    # each group is as wide as its widest row
    placed = []
    x = start
    for rows in groups:
        core = max(row_width(row) for row in rows)
        placed += place_group(rows, x, core)
        x += core + GROUP_GAP
    width = template.slice_width(x - GROUP_GAP + end)
    return Placement(layout, groups, placed, width, left_ports, right_ports, slots, columns_used)


def placed_width(topology):
    """Width of a slice from the placement of its topology's own devices."""
    return place(topology, netlist_view(topology)).width


def plan(topology, devices):
    """Drawing of one slice from the netlist devices, in the rows of its floorplan."""
    from . import supply_filter

    drawing = Drawing(topology.cell)
    placement = place(topology, devices)
    layout, groups, placed, width = placement.layout, placement.groups, placement.placed, placement.width
    left_ports, right_ports = placement.left_ports, placement.right_ports
    slots, columns_used = placement.slots, placement.columns_used
    drawing.width = width
    drawing.instances += [instance_of(item) for item in placed]

    # a channel for each net, then a track in it
    pins = defaultdict(list)
    for side, ports in (("left", left_ports), ("right", right_ports)):
        for port in ports:
            pins[port.name].append(pin_column(slots[side][port.name], side, width))
    ends = npn_ends(placed, pins)
    terminals = [terminal for item in placed for terminal in terminals_of(topology.cell, item, ends)]
    check_supplies(topology.cell, terminals)
    reach = defaultdict(list)
    for terminal in terminals:
        if terminal.net not in SUPPLY_NETS + ("VB",):
            reach[terminal.net].append(terminal)
    for side, ports in (("left", left_ports), ("right", right_ports)):
        for port in ports:
            if port.name not in reach:
                raise LayoutError("%s: port %s reaches no device" % (topology.cell, port.name))
            reach[port.name].append(Terminal("", "pin", port.name, pin_column(slots[side][port.name], side, width),
                                             track_y(port), "pin", None))
    for net, found in reach.items():
        if len(found) < 2:
            raise LayoutError("%s: net %s has a single terminal" % (topology.cell, net))

    # a reservoir's net takes an upper-layer track over the island of its tab, which reaches the track in Metal5
    taps = supply_filter.reservoir_tap(devices, width, sorted({t.x for t in terminals if t.net == supply_filter.INNER}))
    upper_only = {}
    for name, (net, x) in taps.items():
        if net not in reach:
            raise LayoutError("%s: net %s of %s reaches no device" % (topology.cell, net, name))
        reach[net].append(Terminal(name, "c0", net, x, sum(template.PLATE_ISLAND) / 2, "plate", None))
        upper_only[net] = template.PLATE_ISLAND[1] + SPACE + WIDTH / 2

    plates = supply_filter.plates(devices)
    channels = {}
    for net, found in reach.items():
        if net in layout.images.values():
            continue
        channels[net] = choose_channel(net, found, layout.channels, plates)
        if net in layout.images:
            channels[layout.images[net]] = channels[net]
    spans = {net: (min(t.x for t in found), max(t.x for t in found)) for net, found in reach.items()}

    # the two nets of a pair on a slice edge are not mirror images, because
    # both leave at one edge, so each takes the span of the pair
    for first, second in edge_pairs(left_ports + right_ports):
        low = min(spans[first][0], spans[second][0])
        high = max(spans[first][1], spans[second][1])
        spans[first] = spans[second] = (low, high)
    requests = {net: (channels[net],) + spans[net] for net in reach}

    # the pin stubs of an edge reach in by their column slots, so a Metal2
    # track that comes that near an edge keeps clear of every pin height of
    # that edge but its own port's; away from the edges a pin height is
    # channel space like any other
    own = {port.name: track_y(port) for port in left_ports + right_ports}
    zone = {side: template.PIN_LENGTH + columns_used[side] * PIN_PITCH + SPACE + WIDTH for side in columns_used}
    blocked = {}
    for net, (_, low, high) in requests.items():
        heights = [track_y(port) for port in topology.ports if port.feed]
        for side, ports, near in (("left", left_ports, low < zone["left"]),
                                  ("right", right_ports, high > width - zone["right"])):
            if near:
                heights += [track_y(port) for port in ports if port.name != net and track_y(port) != own.get(net)]
        blocked[net] = heights
    stubs = {net: [(t.x, "below" if t.y < channel_mid(channels[net]) else "above") for t in found
                   if t.kind not in ("pin", "plate")]
             for net, found in reach.items()}
    columns = [(t.x, t.y) for t in terminals if t.net in COLUMN_NETS]
    levels = {net: [(t.x, t.y) for t in found] for net, found in reach.items()}
    tracks = allocate_tracks(requests, layout.images, layout.complements, blocked, stubs, columns, levels, plates,
                             upper_only)

    rails(drawing, width)
    guard_rings(drawing, width, sorted({index for rows in groups for index in ringed(rows)}))
    feed_throughs(drawing, topology, width)
    for terminal in terminals:
        connect(drawing, terminal, tracks)
    edge_pins(drawing, left_ports, "left", width, tracks)
    edge_pins(drawing, right_ports, "right", width, tracks)
    for net, (channel, low, high) in requests.items():
        _, height, layer = tracks[net]
        horizontal(drawing, layer, height, low, high, net)
    emitter_strips(drawing, placed)
    supply_filter.draw(drawing, devices, terminals, width, tracks, taps)
    merge_close(drawing)

    problems = spacing_problems(drawing)
    if problems:
        raise LayoutError("%s: %d spacing problems, first %s" % (topology.cell, len(problems), "; ".join(problems[:6])))
    drawing.tracks = tracks
    return drawing
