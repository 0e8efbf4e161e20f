import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import template
from . import LayoutError, geometry as geo
from .geometry import Box


@dataclass
class Abstract:
    cell: str
    width: float
    pins: dict


@dataclass
class Placement:
    name: str
    cell: str
    x: float


@dataclass
class ArrayDrawing:
    cell: str
    width: float = 0.0
    placements: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    labels: list = field(default_factory=list)


def read_abstract(path):
    """Width and pin rectangles of a cell, from its LEF."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError("cannot read the abstract %s: %s" % (path, error.strerror))
    macro = re.search(r"^MACRO (\S+)$", text, re.M)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    if not macro or not size:
        raise LayoutError("%s: no MACRO with a SIZE" % path)
    if abs(float(size.group(2)) - template.HEIGHT) > 1e-6:
        raise LayoutError("%s: height %s, the template's is %g" % (path, size.group(2), template.HEIGHT))
    pins = defaultdict(list)
    for block in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        layer = None
        for line in block.group(2).splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None:
                    raise LayoutError("%s: pin %s has a RECT before its LAYER" % (path, block.group(1)))
                pins[block.group(1)].append((layer, tuple(float(value) for value in words[1:5])))
    return Abstract(macro.group(1), float(size.group(1)), dict(pins))


def touches(rect, edge, width):
    return rect[0] <= 0 if edge == "left" else rect[2] >= width


def join_along(rects):
    """Rail rectangles of abutted slices as one rectangle per layer and height."""
    rows = defaultdict(list)
    for layer, (x1, y1, x2, y2) in rects:
        rows[(layer, y1, y2)].append((x1, x2))
    joined = []
    for (layer, y1, y2), spans in sorted(rows.items()):
        spans.sort()
        reach = spans[0][1]
        for x1, x2 in spans[1:]:
            if x1 > reach + 1e-6:
                raise LayoutError("%s rail pin has a gap at x %g um" % (layer, reach))
            reach = max(reach, x2)
        joined.append((layer, Box(spans[0][0], y1, reach, y2)))
    return joined


def plan(topology, abstracts):
    """Slices abutted at their LEF widths from x = 0, with the array's pins on the slices' own pin metal."""
    drawing = ArrayDrawing(topology.cell)
    x = 0.0
    for instance in topology.devices:
        abstract = abstracts[instance.model]
        if abstract.cell != instance.model:
            raise LayoutError("%s: the abstract of %s names %s" % (topology.cell, instance.model, abstract.cell))
        drawing.placements.append(Placement(instance.name, instance.model, x))
        x = template.snap(x + abstract.width)
    drawing.width = x

    def shifted(placement, rect):
        return (rect[0] + placement.x, rect[1], rect[2] + placement.x, rect[3])

    for port in topology.ports:
        if not port.track:
            rects = []
            for instance, placement in zip(topology.devices, drawing.placements):
                for pin in instance.pins:
                    if instance.nets[pin] == port.name:
                        rects += [(layer, shifted(placement, rect)) for layer, rect in abstracts[instance.model].pins.get(pin, [])]
            if not rects:
                raise LayoutError("%s: rail %s has no pin in any slice" % (topology.cell, port.name))
            layer_of_label = template.VB_LAYER if port.name == "VB" else template.PIN_LAYER
            for layer, box in join_along(rects):
                if box.x1 > 0 or box.x2 < drawing.width:
                    raise LayoutError("%s: %s pin on %s does not span the array" % (topology.cell, port.name, layer))
                drawing.pins.append((port.name, layer, box))
                if layer == layer_of_label:
                    drawing.labels.append((port.name, layer, template.snap((box.x1 + box.x2) / 2),
                                           template.snap((box.y1 + box.y2) / 2)))
            continue

        edges = ("left", "right") if port.edge == "both" else (port.edge,)
        for edge in edges:
            index = 0 if edge == "left" else len(topology.devices) - 1
            instance, placement = topology.devices[index], drawing.placements[index]
            abstract = abstracts[instance.model]
            pins = [pin for pin in instance.pins if instance.nets[pin] == port.name]
            rects = [(layer, shifted(placement, rect)) for pin in pins for layer, rect in abstract.pins.get(pin, [])
                     if touches(rect, edge, abstract.width)]
            if len(rects) != 1:
                raise LayoutError("%s: port %s has %d pin shapes at the %s edge of %s, expected one"
                                  % (topology.cell, port.name, len(rects), edge, instance.name))
            layer, rect = rects[0]
            box = Box(*rect)
            drawing.pins.append((port.name, layer, box))
            if edge == edges[0]:
                drawing.labels.append((port.name, layer, template.snap((box.x1 + box.x2) / 2),
                                       template.snap((box.y1 + box.y2) / 2)))
    return drawing


PROLOGUE = '''import os

import klayout.db as db

gds = globals().get("gds", "build/gds/{cell}.gds")
folder = os.path.dirname(gds)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("{cell}")
um = 1000
slices = {{}}


def slice_cell(name):
    # each slice is read into a layout of its own, so that the cells below two
    # slices never merge by name
    if name not in slices:
        source = db.Layout()
        source.read(os.path.join(folder, name + ".gds"))
        if not source.has_cell(name):
            raise RuntimeError(name + ".gds holds no cell " + name)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        slices[name] = cell
    return slices[name]


def place(name, x):
    top.insert(db.CellInstArray(slice_cell(name).cell_index(), db.Trans(round(x * um), 0)))


def boxes(number, datatype, rows):
    shapes = top.shapes(layout.layer(number, datatype))
    for x1, y1, x2, y2 in rows:
        shapes.insert(db.Box(round(x1 * um), round(y1 * um), round(x2 * um), round(y2 * um)))


def label(number, datatype, text, x, y):
    top.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(round(x * um), round(y * um))))

'''


def script_text(drawing, source):
    lines = ["# generated by flint-divider build from %s; do not edit" % source]
    lines.append(PROLOGUE.format(cell=drawing.cell))
    lines.append("# slices")
    for placement in drawing.placements:
        lines.append("place(%r, %g)  # %s" % (placement.cell, placement.x, placement.name))
    lines.append("")
    lines.append("# pins and labels")
    for name, layer, box in drawing.pins:
        number, _ = geo.LAYERS[layer]
        lines.append("boxes(%d, %d, [(%g, %g, %g, %g)])  # %s" % ((number, geo.PIN_DATATYPE) + box.tuple() + (name,)))
    for text, layer, x, y in drawing.labels:
        number, _ = geo.LAYERS[layer]
        lines.append("label(%d, %d, %r, %g, %g)" % (number, geo.TEXT_DATATYPE, text, x, y))
    lines.append("")
    lines.append("layout.write(gds)")
    return "\n".join(lines) + "\n"


def write(drawing, path, source):
    Path(path).write_text(script_text(drawing, source))
    return path
