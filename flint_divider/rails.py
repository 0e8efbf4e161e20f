from . import params as parameter_sets
from . import template, topology
from .headroom import CURRENT_TOLERANCE, HeadroomError

# the nominal current of each current-source role, from the parameter set
SOURCES = {"tail": "tail_current", "reference": "tail_current", "sink": "follower_current"}


def slice_current_ma(parameter_set, design):
    """Largest supply current of a slice: every source at its nominal current plus the bias tolerance."""
    total = 0.0
    for device in design.devices:
        key = SOURCES.get(device.role) if device.model == "npn13G2" else None
        if key:
            total += getattr(parameter_set, key)
    return total * 1e3 * (1 + CURRENT_TOLERANCE)


def array_slices(slice_cells, widths):
    rows = []
    for cell, width in zip(slice_cells, widths):
        parameter_set = parameter_sets.load(parameter_sets.PROJECT / "cells" / cell / (cell + ".yaml"))
        rows.append((width, slice_current_ma(parameter_set, topology.build(parameter_set))))
    return rows


def check_array(path, slice_cells, widths):
    problems = template.rail_problems(array_slices(slice_cells, widths))
    if problems:
        raise HeadroomError(path, "slices", problems[0])
