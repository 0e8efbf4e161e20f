import shutil
from pathlib import Path

from . import headroom, lef, params, topology, verilog, xschem
from .layout import plan, script

VIEWS = (".sch", ".sym", ".spice", ".py", ".lef", ".v")


def relative(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return "cells/%s/%s" % (path.stem, path.name)


def build_cell(source, build_root="build"):
    """Every view of one cell from its parameter set, under build_root."""
    parameter_set = params.load(source)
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
    layout_script = script.write(drawing, folder / (cell + ".py"), origin)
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
