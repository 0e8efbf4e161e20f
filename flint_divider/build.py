import shutil
from pathlib import Path

from . import headroom, lef, params, rails, template, topology, verilog, xschem
from .layout import LayoutError, plan, script
from .layout import array as array_layout
from .topology import supply_filter

VIEWS = (".sch", ".sym", ".spice", ".py", ".lef", ".v")


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def build_cell(source, build_root="build"):
    """Every view of one cell from its parameter set, under build_root."""
    parameter_set = params.load(source)
    if parameter_set.is_array:
        return build_array(parameter_set, source, build_root)
    design = topology.build(parameter_set)
    headroom.check(parameter_set, design)
    cell = design.cell
    origin = relative(source)

    folder = Path(build_root) / "cells" / cell
    folder.mkdir(parents=True, exist_ok=True)
    xschem.write_schematic(design, folder)
    netlist = xschem.netlist(folder, cell, source=origin)

    # the layout takes its devices from the schematic's netlist, once that agrees with the topology
    ports, devices = xschem.parse_netlist(netlist)
    xschem.compare(design, devices)
    drawing = plan(design, devices)
    check_capacitor(design, drawing.width)
    layout_script = script.write(drawing, folder / (cell + ".py"), origin)
    gds = script.run(layout_script, Path(build_root) / "gds" / (cell + ".gds"))

    lef.write(drawing, design, gds, folder / (cell + ".lef"), origin)
    verilog.write(design, folder / (cell + ".v"), origin)
    return folder


def check_capacitor(design, width):
    """The filter capacitor, sized from the placement of the topology's devices, against the slice that is drawn."""
    for device in design.devices:
        if device.name != supply_filter.CAPACITOR_NAME:
            continue
        expected = template.mim_size(width, supply_filter.reserved(design.devices))
        found = (round(device.w * 1e6, 6), round(device.l * 1e6, 6))
        if any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
            raise LayoutError("%s: %s is %g um by %g um, but a slice of %g um takes %g um by %g um"
                              % (design.cell, device.name, found[0], found[1], width, expected[0], expected[1]))


def slice_views(cell, build_root):
    folder = Path(build_root) / "cells" / cell
    return [folder / (cell + ".sym"), folder / (cell + ".lef"), Path(build_root) / "gds" / (cell + ".gds")]


def build_array(parameter_set, source, build_root="build"):
    """Every view of an array, from the built views of its slices.

    A slice with no built views is built first. Its headroom is checked there,
    so the array has no headroom check of its own.
    """
    slices = list(dict.fromkeys(parameter_set.slices))
    for name in slices:
        if not all(path.is_file() for path in slice_views(name, build_root)):
            build_cell(params.slice_source(name), build_root)

    design = topology.build(parameter_set)
    cell = design.cell
    origin = relative(source)

    # every slice drops the same across its filter, so that levels agree at each junction
    drops = {name: supply_filter.drawn_drop(topology.build(params.load(params.slice_source(name))))
             for name in slices}
    problems = supply_filter.drop_problems(drops)
    if problems:
        raise params.ParamError(source, "filter_drop", "; ".join(problems))

    folder = Path(build_root) / "cells" / cell
    folder.mkdir(parents=True, exist_ok=True)

    libraries = [Path(build_root) / "cells" / name for name in slices]
    symbols = {name: library / (name + ".sym") for name, library in zip(slices, libraries)}
    xschem.write_schematic(design, folder, symbols)
    netlist = xschem.netlist(folder, cell, source=origin, libraries=libraries)
    _, devices = xschem.parse_netlist(netlist)
    xschem.compare_instances(design, devices)

    abstracts = {name: array_layout.read_abstract(library / (name + ".lef")) for name, library in zip(slices, libraries)}
    rails.check_array(source, parameter_set.slices, [abstracts[name].width for name in parameter_set.slices])
    drawing = array_layout.plan(design, abstracts)
    layout_script = array_layout.write(drawing, folder / (cell + ".py"), origin)
    gds = script.run(layout_script, Path(build_root) / "gds" / (cell + ".gds"))

    lef.write(drawing, design, gds, folder / (cell + ".lef"), origin)
    verilog.write(design, folder / (cell + ".v"), origin)
    return folder


def update_views(cell, build_root="build", cells_root="cells"):
    """Copy the built views over the committed ones."""
    source = Path(build_root) / "cells" / cell
    target = Path(cells_root) / cell
    copied = []
    for suffix in VIEWS:
        path = source / (cell + suffix)
        if path.exists():
            shutil.copy(path, target / path.name)
            copied.append(target / path.name)
    return copied
