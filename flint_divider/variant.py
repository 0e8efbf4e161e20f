from pathlib import Path

import yaml

from . import params, topology, xschem
from .layout import placed_width
from .topology.supply_filter import CAPACITOR


def write_set(cell, folder, name=None, **changes):
    """A parameter set of a committed cell with some keys changed, written to its own folder.

    nx holds only the Nx that change, and the others keep their committed values.
    """
    data = yaml.safe_load(params.slice_source(cell).read_text())
    name = name or cell
    data["cell"] = name
    for key, value in changes.items():
        data[key] = dict(data[key], **value) if key == "nx" else value
    source = Path(folder) / (name + ".yaml")
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(yaml.safe_dump(data, sort_keys=False))
    return source


def schematic(source, note):
    """The set, its design and a testbench netlist of its schematic with the committed fd_bias_mirror after it."""
    parameter_set = params.load(source)
    design = topology.build(parameter_set)
    # a set whose devices the floorplan cannot place has no size for its filter capacitor
    if not design.width and any(device.model == CAPACITOR for device in design.devices):
        placed_width(design)
    folder = Path(source).parent
    xschem.write_schematic(design, folder)
    netlist = xschem.netlist(folder, parameter_set.cell, source=note)
    xschem.compare(design, xschem.parse_netlist(netlist)[1])

    bench_netlist = folder / "cells.spice"
    bench_netlist.write_text(netlist.read_text() + params.slice_source("fd_bias_mirror").with_suffix(".spice").read_text())
    return parameter_set, design, bench_netlist


def worst_vce(vce, parameter_set, header, netlist, folder):
    """The device with the largest transient VCE of a latch or div2 set in the vce testbench, and that VCE."""
    if parameter_set.topology == "ecl_latch":
        stimulus = vce.latch_stimulus(latch=parameter_set)
    else:
        stimulus = vce.div2_stimulus(divider=parameter_set)
    results, pair_levels = vce.measure(header, netlist, parameter_set.cell, folder, stimulus)
    vce.level_error(*pair_levels)
    device, value = vce.largest(results)
    return device.name, value
