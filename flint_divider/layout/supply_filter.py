from .. import template
from ..topology.supply_filter import CAPACITOR, CAPACITOR_NAME, RESISTOR, RESISTOR_NAME
from . import Box, Instance, LayoutError, geometry as geo, pad, via

NETS = {RESISTOR_NAME: (RESISTOR, ["VCC", "VCCF"]), CAPACITOR_NAME: (CAPACITOR, ["VCCF", "VEE"])}
PCELL = {RESISTOR: "rppd", CAPACITOR: "cmim"}
INNER = "VCCF"
# the plate reaches down to the VEE strap at each end in a foot one TopVia1
# wide, which holds a column of four and stands outside the pin columns, so
# the tracks of the channels below stay clear of Metal5; the plate itself
# spreads the current along the slice
FOOT_VIAS = 4
# a Metal4 track this near a plate's edge still couples to it about half as
# much as one under it
PLATE_FRINGE = 1.0
# vias from RFIL's lower head and between the layers of the bus
STITCH_PITCH = 0.96
# half the width of a top plate's tab, which holds a TopVia1 and is as wide as TM1.a
TAB_REACH = max(geo.VIA_SIZE["TopVia1"] / 2 + geo.TOPVIA_TOPMETAL, geo.TOPMETAL_WIDTH / 2)


def reservoirs(devices):
    """The MIMs of a slice other than CFIL, which stand at the right end of the MIM band, right to left."""
    return [device for device in devices if device.model == CAPACITOR and device.name != CAPACITOR_NAME]


def reservoir_spans(devices, width):
    """x range of each reservoir's MIM in a slice of a given width, by device name."""
    spans = {}
    right = template.MIM_SIDE
    for device in reservoirs(devices):
        w = round(device.params["w"] * 1e6, 6)
        spans[device.name] = (template.snap(width - right - w), template.snap(width - right))
        right += w + template.MIM_GAP
    return spans


# a reservoir's tab keeps this far inside its MIM, and its Metal5 link this far from any VCCF link
TAB_INSET = 1.0
LINK_CLEARANCE = 2.0


def reservoir_tap(devices, width, columns=()):
    """Where each reservoir's top plate is tapped: its net and the x of its tab, by device name.

    The tab stands where its Metal5 link is farthest from the VCCF columns, which rise in Metal5 too.
    """
    found = {}
    for name, (low, high) in reservoir_spans(devices, width).items():
        net = next(device for device in devices if device.name == name).nets[0]
        steps = int((high - low - 2 * TAB_INSET) / template.GRID / 10)
        places = [template.snap(low + TAB_INSET + index * 10 * template.GRID) for index in range(steps + 1)]
        x = max(places, key=lambda place: (min([abs(place - column) for column in columns], default=high - low),
                                          -abs(place - (low + high) / 2)))
        if any(abs(x - column) < LINK_CLEARANCE - 1e-9 for column in columns):
            raise LayoutError("%s has no place for its tab %g um clear of the VCCF columns" % (name, LINK_CLEARANCE))
        found[name] = (net, x)
    return found


def reserved_width(devices):
    """Width in um that the reservoirs take at the band's right end, with their gaps."""
    return template.reserved([device.params["w"] * 1e6 for device in reservoirs(devices)])


def filter_devices(cell, devices):
    """RFIL and CFIL of a slice's netlist, or None for a slice without a filter."""
    found = {device.name: device for device in devices if device.name in NETS}
    if not found:
        return None
    for name, (model, nets) in NETS.items():
        if name not in found:
            raise LayoutError("%s: %s without %s" % (cell, " and ".join(sorted(found)), name))
        device = found[name]
        if device.model != model or list(device.nets) != nets:
            raise LayoutError("%s: %s is a %s on %s, and the layout draws a %s on %s"
                              % (cell, name, device.model, " ".join(device.nets), model, " ".join(nets)))
    return found[RESISTOR_NAME], found[CAPACITOR_NAME]


def via_row(low, high, size, space, enclosure=0.0):
    """Centres of the most vias of a size that fit between low and high at a space, the row centred."""
    room = high - low - 2 * enclosure
    count = int((room + space) / (size + space) + 1e-9)
    used = count * size + (count - 1) * space
    start = low + enclosure + (room - used) / 2 + size / 2
    return [template.snap(start + index * (size + space)) for index in range(count)]


def plates(devices):
    """The y range of the capacitor's Metal5 plate, for a slice whose netlist holds the filter."""
    if not any(device.name == CAPACITOR_NAME for device in devices):
        return []
    return [(template.MIM_BAND[0] - geo.MIM_METAL5 - PLATE_FRINGE, template.MIM_BAND[1] + geo.MIM_METAL5 + PLATE_FRINGE)]


def bus_middle():
    return template.snap(sum(template.FILTER_BUS) / 2)


def draw(drawing, devices, terminals, width, tracks=None, taps=None):
    """RFIL at the VCC rail, CFIL over the slice, and the VCCF bus, links and plate taps that join them; any
    reservoir at the band's right end, tapped where taps (reservoir_tap) says up to the Metal4 track of its net."""
    found = filter_devices(drawing.cell, devices)
    inner = [terminal for terminal in terminals if terminal.net == INNER]
    if found is None:
        if inner or reservoirs(devices):
            raise LayoutError("%s: %s terminals or a reservoir but no supply filter" % (drawing.cell, INNER))
        return
    if not inner:
        raise LayoutError("%s: the supply filter feeds no terminal" % drawing.cell)
    resistor, capacitor = found
    capacitor_plates(drawing, capacitor, reservoirs(devices), width)
    reserved = reserved_width(devices)
    links = plate_links(drawing, inner, width, width - template.MIM_SIDE - reserved if reserved else None)
    for device in reservoirs(devices):
        if device.name not in (taps or {}):
            raise LayoutError("%s: %s has no tap" % (drawing.cell, device.name))
        reservoir_link(drawing, device, taps[device.name], tracks or {})
    head = filter_resistor(drawing, resistor, width)
    filter_bus(drawing, min(links + [head[0]]) - template.LINK_WIDTH / 2,
               max(links + [head[1]]) + template.LINK_WIDTH / 2)


def capacitor_plates(drawing, capacitor, stores, width):
    """The cmim PCells in the MIM band, CFIL from the left and each reservoir at the right end, on one Metal5
    plate taken down to the VEE strap; CFIL's top plate reaches up over the islands."""
    w, l = (round(capacitor.params[key] * 1e6, 6) for key in ("w", "l"))
    x1, y1 = template.MIM_SIDE, template.MIM_BAND[0]
    spans = reservoir_spans(stores, width)
    right = min([low for low, _ in spans.values()], default=width - template.MIM_SIDE + template.MIM_GAP)
    if x1 + w > right - template.MIM_GAP + 1e-6 or abs(y1 + l - template.MIM_BAND[1]) > 1e-6:
        raise LayoutError("%s: %s of %g um by %g um does not fill the MIM band of a slice of %g um"
                          % (drawing.cell, capacitor.name, w, l, width))
    drawing.instances.append(Instance(capacitor.name, PCELL[CAPACITOR], {"w": "%gu" % w, "l": "%gu" % l}, x1, y1))
    for store in stores:
        size, length = (round(store.params[key] * 1e6, 6) for key in ("w", "l"))
        if abs(length - l) > 1e-6:
            raise LayoutError("%s: %s is %g um long, and the MIM band %g um" % (drawing.cell, store.name, length, l))
        drawing.instances.append(Instance(store.name, PCELL[CAPACITOR], {"w": "%gu" % size, "l": "%gu" % length},
                                          spans[store.name][0], y1))

    # one Metal5 plate under every MIM of the band, across their gaps
    reach = geo.MIM_METAL5
    end = max([high for _, high in spans.values()], default=x1 + w)
    plate = Box(x1 - reach, y1 - reach, end + reach, y1 + l + reach)
    if stores:
        drawing.add("Metal5", plate, "VEE")
    else:
        drawing.owners["Metal5"].append((plate, "VEE"))

    # feet down to the VEE strap
    size = geo.VIA_SIZE["TopVia1"]
    span = size + 2 * geo.TOPVIA_METAL5
    top = template.strap("VEE")[1] - geo.TOPVIA_TOPMETAL
    column = via_row(top - FOOT_VIAS * size - (FOOT_VIAS - 1) * geo.TOPVIA_SPACE, top, size, geo.TOPVIA_SPACE)
    if len(column) != FOOT_VIAS or column[0] - size / 2 - geo.TOPVIA_METAL5 < template.PLATE_FOOT - 1e-9:
        raise LayoutError("%s: the VEE strap holds no column of %d TopVia1 above the plate's foot"
                          % (drawing.cell, FOOT_VIAS))
    for x in (plate.x1, template.snap(plate.x2 - span)):
        drawing.add("Metal5", Box(x, template.PLATE_FOOT, x + span, plate.y1), "VEE")
        for y in column:
            via(drawing, "TopVia1", template.snap(x + span / 2), y)


def plate_links(drawing, terminals, width, right=None):
    """A Metal5 link over each VCCF column from its island under a tab of the top plate up to the bus.

    Each island holds a TopVia1 up to the top plate unless the one before
    stands too close, and a Via4 joins the column at its terminal, or at the
    island where the column rises from below the band. The tabs reach up from
    the plate only over the islands, and two that would leave less than TM1.b
    between them are one. Where a reservoir takes the band's right end, CFIL
    ends at right, and a column whose tab would pass it has no island or
    link and reaches the bus on its Metal4 alone. Returns every column.
    """
    low, high = template.PLATE_ISLAND
    size = geo.VIA_SIZE["TopVia1"]
    tap = template.snap(low + geo.TOPVIA_METAL5 + size / 2)
    edge = template.MIM_SIDE + geo.TOPVIA_TOPMETAL + size / 2
    half = template.LINK_WIDTH / 2
    top = bus_middle()
    columns = sorted({terminal.x for terminal in terminals})
    for x in columns:
        if x < edge - 1e-9 or x > width - edge + 1e-9:
            raise LayoutError("%s: a VCCF column at x %g um stands outside the top plate" % (drawing.cell, x))
    tapped = [x for x in columns if right is None or x + TAB_REACH <= right + 1e-9]
    if not tapped:
        raise LayoutError("%s: no VCCF column stands under the top plate of CFIL" % drawing.cell)
    last = None
    for x in tapped:
        drawing.add("Metal5", Box(x - half, low, x + half, top), INNER)
        if last is None or x - last >= size + geo.TOPVIA_SPACE - 1e-9:
            via(drawing, "TopVia1", x, tap)
            last = x
    for terminal in terminals:
        if terminal.x in tapped:
            via(drawing, "Via4", terminal.x, max(terminal.y, tap))

    # tabs of the top plate over the islands
    tabs = []
    for x in tapped:
        low_x, high_x = x - TAB_REACH, x + TAB_REACH
        if tabs and low_x - tabs[-1][1] < geo.TOPMETAL_WIDTH - 1e-9:
            tabs[-1][1] = high_x
        else:
            tabs.append([low_x, high_x])
    bottom = template.MIM_BAND[1] - geo.TOPMETAL_WIDTH
    for low_x, high_x in tabs:
        drawing.add("TopMetal1", Box(low_x, bottom, high_x, template.PLATE_TOP))
    return columns


def reservoir_link(drawing, store, tap, tracks):
    """A tab of the reservoir's top plate over an island, and a Metal5 link from the island up to a Via4 on
    the Metal4 track of its net."""
    net, x = tap
    if net not in tracks:
        raise LayoutError("%s: %s's net %s has no track" % (drawing.cell, store.name, net))
    _, height, layer = tracks[net]
    low, high = template.PLATE_ISLAND
    if layer != template.UPPER_TRACK_LAYER or height < high - 1e-9:
        raise LayoutError("%s: %s's net %s lies on %s at %g um, not on %s over the island"
                          % (drawing.cell, store.name, net, layer, height, template.UPPER_TRACK_LAYER))
    size = geo.VIA_SIZE["TopVia1"]
    half = template.LINK_WIDTH / 2
    top = height + geo.VIA_SIZE["Via4"] / 2 + geo.VIA_ENDCAP
    drawing.add("Metal5", Box(x - half, low, x + half, top), net)
    via(drawing, "TopVia1", x, template.snap(low + geo.TOPVIA_METAL5 + size / 2))
    via(drawing, "Via4", x, height, net)
    drawing.add("TopMetal1", Box(x - TAB_REACH, template.MIM_BAND[1] - geo.TOPMETAL_WIDTH, x + TAB_REACH,
                                 template.PLATE_TOP))


def filter_resistor(drawing, resistor, width):
    """RFIL in the middle of the slice, its lower head on the bus and its upper head on the VCC rail.

    Returns the x range of the lower head's vias.
    """
    w, l = (round(resistor.params[key] * 1e6, 6) for key in ("w", "l"))
    if int(resistor.params.get("b", 0)):
        raise LayoutError("%s: %s is bent, and the filter draws a straight resistor" % (drawing.cell, resistor.name))
    middle = bus_middle()
    _, head = geo.res_terminal(w, l, "M")
    x = template.snap(width / 2 - w / 2)
    y = template.snap(middle - head)
    if y + geo.res_outline(w, l)[3] > template.HEIGHT + 1e-9:
        raise LayoutError("%s: %s of %g um reaches past the VCC rail" % (drawing.cell, resistor.name, l))
    drawing.instances.append(Instance(resistor.name, PCELL[RESISTOR], {"w": "%gu" % w, "l": "%gu" % l, "b": 0}, x, y))

    # upper head onto the rail
    low, _ = geo.RES_HEAD
    drawing.add("Metal1", Box(x + geo.RES_EDGE, y + l + low, x + w - geo.RES_EDGE, template.VCC_RAIL[0] + 0.1))

    # lower head down to the bus
    places = via_row(x + geo.RES_EDGE, x + w - geo.RES_EDGE, geo.PAD_LONG, STITCH_PITCH - geo.PAD_LONG)
    if not places:
        raise LayoutError("%s: %s of %g um is too narrow for a via to the bus" % (drawing.cell, resistor.name, w))
    for name in ("Via1", "Via2", "Via3"):
        for place in places:
            via(drawing, name, place, middle)
    reach = geo.PAD_LONG / 2
    for layer in ("Metal2", "Metal3"):
        drawing.add(layer, Box(places[0] - reach, middle - geo.PAD_SHORT / 2, places[-1] + reach,
                               middle + geo.PAD_SHORT / 2), INNER)
    return places[0], places[-1]


def filter_bus(drawing, low, high):
    """The VCCF bus on Metal4 and Metal5 between two x, stitched by rows of Via4."""
    bottom, top = template.FILTER_BUS
    for layer in template.FILTER_LAYERS:
        drawing.add(layer, Box(low, bottom, high, top), INNER)
    size = geo.VIA_SIZE["Via4"]
    rows = via_row(bottom, top, size, geo.VIA_ARRAY_SPACE, geo.VIA_ENDCAP)
    for x in via_row(low, high, size, STITCH_PITCH - size, geo.VIA_ENDCAP):
        for y in rows:
            via(drawing, "Via4", x, y)
