"""Slice template checks on a written GDS, on merged regions in database units."""

from dataclasses import dataclass, field

import klayout.db as db

from .. import template
from . import geometry as geo

LAYERS = dict(geo.LAYERS)
LAYERS.update({
    "GatPoly": (5, 0),
    "RES": (24, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "EmWind": (33, 0),
    "HeatTrans": (51, 0),
    "HeatRes": (52, 0),
    "PolyRes": (128, 0),
    "MIM": (36, 0),
})

KEEPOUT_LAYERS = ("Activ", "pSD", "GatPoly", "Cont", "NWell",
                  "TRANS", "HeatTrans", "EmWind", "RES", "PolyRes", "HeatRes", "SalBlock")

# the rail writer stops its last via stack 1 um short of the right edge
STRAP_MARGIN = 1.0

# far enough past the outline to catch shapes drawn outside it
OUTSIDE = 100.0


class CheckError(Exception):
    pass


def units(value):
    return int(round(value / template.DBU))


def microns(value):
    return round(value * template.DBU, 6)


def band(low, high, width):
    return db.Region(db.Box(0, units(low), width, units(high)))


def where(box):
    return "(%g, %g; %g, %g)" % (microns(box.left), microns(box.bottom), microns(box.right), microns(box.top))


@dataclass
class Label:
    text: str
    x: int
    y: int


@dataclass
class Slice:
    cell: str
    bbox: db.Box
    layers: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.bbox.width()


def load(gds):
    """Regions of every known layer of a GDS, flattened from its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError("%s: cannot read: %s" % (gds, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("%s: %d top cells, expected one" % (gds, len(tops)))
    if abs(layout.dbu - template.DBU) > 1e-12:
        raise CheckError("%s: database unit %g, expected %g" % (gds, layout.dbu, template.DBU))
    top = tops[0]

    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def texts(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return []
        return [Label(text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each()]

    found = Slice(top.name, top.bbox())
    for name, (number, datatype) in LAYERS.items():
        found.layers[name] = region(number, datatype)
        found.pins[name] = region(number, geo.PIN_DATATYPE)
        found.labels[name] = texts(number, geo.TEXT_DATATYPE)
    return found


def check_outline(bbox):
    problems = []
    if bbox.left != 0 or bbox.bottom != 0:
        problems.append("outline starts at (%g, %g), not at the origin" % (microns(bbox.left), microns(bbox.bottom)))
    if bbox.height() != units(template.HEIGHT):
        problems.append("height %g um, template height %g um" % (microns(bbox.height()), template.HEIGHT))
    if bbox.width() <= 0 or bbox.width() % units(template.COLUMN):
        problems.append("width %g um is not a whole number of %g um columns" % (microns(bbox.width()), template.COLUMN))
    return problems


def via_stacks(layers, area):
    """Via stacks from Metal1 to the strap layer inside an area, as the x of their centres."""
    stacks = layers["TopVia1"] & area
    for name in geo.VIA_ORDER[:-1]:
        stacks = stacks.overlapping(layers[name] & area)
    return sorted(polygon.bbox().center().x for polygon in stacks.each())


def check_supply_rails(layers, width):
    problems = []
    pitch = units(template.STRAP_VIA_PITCH + STRAP_MARGIN)
    for name, (low, high) in (("VCC", template.VCC_RAIL), ("VEE", template.VEE_RAIL)):
        area = band(low, high, width)
        for layer in ("Metal1", "Metal2", template.STRAP_LAYER):
            missing = area - layers[layer]
            if not missing.is_empty():
                problems.append("%s rail: %s leaves %s uncovered" % (name, layer, where(missing.bbox())))

        centres = via_stacks(layers, area)
        if not centres:
            problems.append("%s rail: no via stack from Metal1 to %s" % (name, template.STRAP_LAYER))
            continue
        points = [0] + centres + [width]
        for left, right in zip(points, points[1:]):
            if right - left > pitch:
                problems.append("%s rail: no via stack between x %g and %g um" % (name, microns(left), microns(right)))
    return problems


def connected(layers, seed):
    """Metal and via shapes joined to a seed region, by layer."""
    net = {name: db.Region() for name in geo.METAL_ORDER + geo.VIA_ORDER}
    net[seed[0]] = layers[seed[0]].overlapping(seed[1])
    while True:
        before = sum(region.count() for region in net.values())
        for name in geo.VIA_ORDER:
            below, above = geo.VIA_BELOW[name], geo.VIA_ABOVE[name]
            vias = layers[name].overlapping(net[below]) + layers[name].overlapping(net[above])
            net[name] = vias.merged()
            net[below] = layers[below].overlapping(net[name]) + net[below]
            net[above] = layers[above].overlapping(net[name]) + net[above]
        for name in net:
            net[name] = net[name].merged()
        if sum(region.count() for region in net.values()) == before:
            return net


def check_bias_rail(layers, labels, width):
    problems = []
    low, high = template.VB_RAIL
    area = band(low, high, width)
    metal = template.VB_LAYER
    missing = area - layers[metal]
    if not missing.is_empty():
        problems.append("VB rail: %s leaves %s uncovered" % (metal, where(missing.bbox())))

    inside = [label for label in labels[metal]
              if label.text == "VB" and units(low) <= label.y <= units(high) and 0 <= label.x <= width]
    if not inside:
        problems.append("VB rail: no VB label on %s over the rail" % metal)

    net = connected(layers, (metal, area))
    for supply, (rail_low, rail_high) in (("VCC", template.VCC_RAIL), ("VEE", template.VEE_RAIL)):
        rail = band(rail_low, rail_high, width)
        if any(not net[name].overlapping(rail).is_empty() for name in geo.METAL_ORDER):
            problems.append("VB rail is joined to %s" % supply)
    return problems


def track_of(port):
    for track in template.TRACKS:
        if track.name == port.track:
            return track
    return None


def is_complement(port):
    return port.name.endswith("N")


def expected_edges(port):
    if port.feed or port.edge == "both":
        return ("left", "right")
    return (port.edge,)


def check_pins(ports, metal2, pins, labels, width):
    """Signal pins on their tracks and edges; each edge track carries one pair, one way."""
    problems = []
    half = units(template.PIN_WIDTH) // 2
    claimed = db.Region()
    seen = {}

    for port in ports:
        if not port.track:
            continue
        track = track_of(port)
        if track is None:
            problems.append("%s: no template track named %r" % (port.name, port.track))
            continue
        y = units(track.comp_y if is_complement(port) else track.true_y)

        marks = [label for label in labels if label.text == port.name]
        if not marks:
            problems.append("%s: no label on %s" % (port.name, template.PIN_LAYER))
            continue
        wires = db.Region()
        for label in marks:
            wires += metal2.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
        shapes = pins.overlapping(wires)
        claimed += shapes
        if shapes.is_empty():
            problems.append("%s: no %s pin shape under its label" % (port.name, template.PIN_LAYER))
            continue

        edges = expected_edges(port)
        for polygon in shapes.each():
            box = polygon.bbox()
            touched = [edge for edge, hit in (("left", box.left <= 0), ("right", box.right >= width)) if hit]
            if not touched:
                problems.append("%s: pin %s touches neither edge" % (port.name, where(box)))
            for edge in touched:
                if edge not in edges:
                    problems.append("%s: pin %s on the %s edge, the port names %s" % (port.name, where(box), edge, port.edge))
            if box.bottom + box.top != 2 * y or box.height() != 2 * half:
                problems.append("%s: pin %s is off its %s track at y %g um" % (port.name, where(box), track.name, microns(y)))
            for edge in touched:
                seen.setdefault((edge, track.name), []).append((port, box.bottom + box.top == 2 * y))
        for edge in edges:
            count = sum(1 for polygon in shapes.each()
                        if (polygon.bbox().left <= 0 if edge == "left" else polygon.bbox().right >= width))
            if count != 1:
                problems.append("%s: %d pins on the %s edge, expected one" % (port.name, count, edge))

    # one pair, one direction and one level on each track at each edge
    for (edge, name), entries in sorted(seen.items()):
        ports_here = {port.name: port for port, _ in entries}
        true = [port for port in ports_here.values() if not is_complement(port)]
        comp = [port for port in ports_here.values() if is_complement(port)]
        if len(true) != 1 or len(comp) != 1:
            problems.append("%s edge, %s track: ports %s are not one true and one complement pin"
                            % (edge, name, ", ".join(sorted(ports_here))))
        directions = {port.direction for port in ports_here.values()}
        if len(directions) != 1:
            problems.append("%s edge, %s track: mixed directions %s" % (edge, name, ", ".join(sorted(directions))))
        levels = {port.level for port in ports_here.values()}
        if len(levels) != 1:
            problems.append("%s edge, %s track: mixed levels %s" % (edge, name, ", ".join(sorted(levels))))
        for port in ports_here.values():
            if port.feed:
                continue
            wanted = "input" if edge == "left" else "output"
            if port.direction != wanted:
                problems.append("%s: %s on the %s edge, expected %s" % (port.name, port.direction, edge, wanted))

    # pins at an edge that no signal or supply label claims
    for polygon in (pins - claimed).each():
        box = polygon.bbox()
        if box.width() >= width:
            continue
        if box.left <= 0 or box.right >= width:
            problems.append("pin %s at the edge belongs to no port" % where(box))
    return problems


def hole(polygon, index=0):
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def holes(polygon):
    inner = db.Region()
    for index in range(polygon.holes()):
        inner += hole(polygon, index)
    return inner


def guard_rings(activ, psd):
    """The outermost closed Activ and pSD rings: every npn13G2 brings its own substrate ring inside one."""
    rings = [polygon for polygon in (activ & psd).merged().each() if polygon.holes()]
    guards = []
    for polygon in rings:
        outer = [other for other in rings if other is not polygon
                 and not db.Region(polygon).inside(holes(other)).is_empty()]
        if not outer:
            guards.append(polygon)
    return guards


def check_ring_rows(activ, psd):
    """Every guard ring spans exactly one device row of the template, and no row has two."""
    rows = {(units(low), units(high)): index for index, (low, high) in enumerate(template.ROWS)}
    problems = []
    seen = set()
    for polygon in guard_rings(activ, psd):
        box = polygon.bbox()
        index = rows.get((box.bottom, box.top))
        if index is None:
            problems.append("guard ring %s is not on a device row of the template" % where(box))
        elif index in seen:
            problems.append("device row %d has a second guard ring %s" % (index, where(box)))
        seen.add(index)
    return problems


def check_upper_tracks(metal4, width):
    """Every Metal4 wire between the rails runs up to VCC or to the VCCF bus, lies on a track of the upper
    layer, of the routing width, or is the VCCF bus."""
    rails = db.Region()
    for low, high in (template.VEE_RAIL, template.VCC_RAIL):
        rails += band(low, high, width)
    heights = {units(height) for channel in range(len(template.ROWS) - 1)
               for height in template.track_heights(channel, template.UPPER_TRACK_LAYER)}
    wire = units(template.ROUTE_WIDTH)
    problems = []

    # the bus is what fills the bus band wider than a column; a column that only crosses the band goes on
    bus = db.Region()
    for polygon in (metal4 & band(*template.FILTER_BUS, width)).each():
        if polygon.bbox().width() > wire:
            bus += db.Region(polygon)
    for polygon in bus.each():
        box = polygon.bbox()
        if box.bottom != units(template.FILTER_BUS[0]) or box.top != units(template.FILTER_BUS[1]) or \
                polygon.num_points() != 4:
            problems.append("Metal4 %s in the VCCF bus band is not the bus" % where(box))

    for polygon in (metal4 - rails - bus).each():
        box = polygon.bbox()
        if box.height() > box.width():
            to_bus = box.top == units(template.FILTER_BUS[0]) and \
                not db.Region(polygon).sized(1).overlapping(bus).is_empty()
            if box.width() != wire or not (box.top == units(template.VCC_RAIL[0]) or to_bus):
                problems.append("Metal4 column %s is not a %g um column up to VCC or the VCCF bus"
                                % (where(box), template.ROUTE_WIDTH))
        elif box.height() != wire or box.center().y not in heights:
            problems.append("Metal4 wire %s lies on no track of the upper layer" % where(box))
    return problems


def check_filter(layers, width, mims=1):
    """The slice's MIMs inside the MIM band, no more than the mims of its netlist, and TopMetal1 between the
    straps only within the top plates' reach."""
    problems = []
    side = units(template.MIM_SIDE)
    low, high = (units(value) for value in template.MIM_BAND)
    mim = layers["MIM"]
    if mim.count() > mims:
        problems.append("%d MIM devices, the slice holds %d at most" % (mim.count(), mims))
    for polygon in (mim - db.Region(db.Box(side, low, width - side, high))).each():
        problems.append("MIM %s outside the MIM band" % where(polygon.bbox()))

    straps = band(*template.strap("VEE"), width) + band(*template.strap("VCC"), width)
    overhang = units(template.PLATE_OVERHANG)
    reach = db.Region(db.Box(side - overhang, low - overhang, width - side + overhang, units(template.PLATE_TOP)))
    for polygon in (layers["TopMetal1"] - straps - reach).each():
        problems.append("TopMetal1 %s between the straps lies outside the top plate" % where(polygon.bbox()))
    return problems


def check_guard_ring(activ, psd, metal1, emitters, width):
    """Every emitter window inside an outermost ptap1 ring whose Metal1 frame is joined to VEE."""
    guards = guard_rings(activ, psd)
    if not guards:
        return ["no closed Activ and pSD guard ring"]

    problems = []
    enclosed = db.Region()
    vee = metal1.overlapping(band(*template.VEE_RAIL, width))
    for polygon in guards:
        enclosed += holes(polygon)
        frame = db.Region(polygon).sized(-units(geo.TAP_INSET))
        if not (frame - metal1).is_empty():
            problems.append("guard ring %s: Metal1 frame does not cover the ring" % where(polygon.bbox()))
        elif not (frame - vee).is_empty():
            problems.append("guard ring %s: Metal1 frame is not joined to the VEE rail" % where(polygon.bbox()))

    for polygon in emitters.not_inside(enclosed.merged()).each():
        problems.append("emitter window %s lies outside the guard ring" % where(polygon.bbox()))
    return problems


def check_nwell(nwell, cmos=False):
    if nwell.is_empty():
        return []
    if not cmos:
        return ["NWell %s in a slice without CMOS devices" % where(nwell.bbox())]
    low, high = template.NWELL_BAND
    allowed = db.Region(db.Box(-units(OUTSIDE), units(low), nwell.bbox().right + units(OUTSIDE), units(high)))
    return ["NWell %s outside the NWell band" % where(polygon.bbox()) for polygon in (nwell - allowed).each()]


def check_keepout(layers, width):
    keepout = units(template.SIDE_KEEPOUT)
    far = units(OUTSIDE)
    strips = db.Region()
    strips.insert(db.Box(-far, -far, keepout, units(template.HEIGHT) + far))
    strips.insert(db.Box(width - keepout, -far, width + far, units(template.HEIGHT) + far))
    problems = []
    for name in KEEPOUT_LAYERS:
        for polygon in (layers[name] & strips).each():
            problems.append("%s %s inside the side keep-out" % (name, where(polygon.bbox())))
    return problems


def check_slice(found, ports, cmos=False, mims=1):
    layers = found.layers
    width = found.width
    problems = check_outline(found.bbox)
    problems += check_supply_rails(layers, width)
    problems += check_bias_rail(layers, found.labels, width)
    problems += check_pins(ports, layers[template.PIN_LAYER], found.pins[template.PIN_LAYER],
                           found.labels[template.PIN_LAYER], width)
    problems += check_guard_ring(layers["Activ"], layers["pSD"], layers["Metal1"], layers["EmWind"], width)
    problems += check_ring_rows(layers["Activ"], layers["pSD"])
    problems += check_nwell(layers["NWell"], cmos)
    problems += check_keepout(layers, width)
    problems += check_filter(layers, width, mims)
    return problems
