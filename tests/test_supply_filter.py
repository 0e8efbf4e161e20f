import copy
import re
from pathlib import Path

import pytest

from flint_divider import params, resistors, template, topology, xschem
from flint_divider.build import check_capacitor
from flint_divider.layout import LayoutError, netlist_view, place, plan, unfiltered
from flint_divider.topology import supply_filter

ROOT = Path(__file__).resolve().parents[1]
FILTERED = ("fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift")


def design(cell):
    return topology.build(params.load(ROOT / "cells" / cell / (cell + ".yaml")))


# circuit

@pytest.mark.parametrize("cell", FILTERED)
def test_one_filter_per_slice(cell):
    built = design(cell)
    resistor = built.device("RFIL")
    capacitor = built.device("CFIL")
    assert (resistor.model, resistor.nets) == ("rppd", {"P": "VCC", "M": "VCCF"})
    assert (capacitor.model, capacitor.nets) == ("cap_cmim", {"c0": "VCCF", "c1": "VEE"})
    assert [device.name for device in built.devices if device.group == "filter"] == ["RFIL", "CFIL"]
    assert "VCCF" not in built.port_names()


@pytest.mark.parametrize("cell", FILTERED)
def test_nets_behind_the_filter(cell):
    built = design(cell)
    assert [device.name for device in built.devices if "VCC" in device.nets.values()] == ["RFIL"]
    for device in built.devices:
        if device.role in ("load", "collector"):
            assert device.nets["P"] == "VCCF", device.name
        if device.role == "follower" and device.group.endswith(("follower1", "follower2")):
            assert device.nets["C"] == "VCCF", device.name
        if device.role in ("tail", "sink"):
            assert device.nets["B"] == "VB", device.name


def test_the_bias_mirror_stays_on_vcc():
    built = design("fd_bias_mirror")
    assert built.device("RREF").nets == {"P": "VCC", "M": "VB"}
    assert not any(device.model == "cap_cmim" or "VCCF" in device.nets.values() for device in built.devices)


def test_the_divider_latches_share_one_filter():
    built = design("fd_ecl_div2")
    assert sum(device.model == "cap_cmim" for device in built.devices) == 1
    loads = [device for device in built.devices if device.role == "load"]
    assert sorted(device.name for device in loads) == ["MRL1", "MRL2", "SRL1", "SRL2"]
    assert all(device.nets["P"] == "VCCF" for device in loads)


@pytest.mark.parametrize("cell, sources", [("fd_ecl_latch", 5), ("fd_ecl_div2", 8), ("fd_ef_shift", 2)])
def test_resistor_drops_the_set_at_tt(cell, sources):
    cell_params = params.load(ROOT / "cells" / cell / (cell + ".yaml"))
    built = design(cell)
    found = supply_filter.sources(built.devices)
    assert len(found) == sources
    current = supply_filter.current(built.devices, supply_filter.TYPICAL, supply_filter.committed_vb())
    resistor = built.device("RFIL")
    assert resistor.ohms == pytest.approx(cell_params.filter_drop / current, rel=1e-12)
    assert resistor.key == "filter_drop" and built.derived["filter_ohm"] == resistor.ohms

    # the drawn body gives the value within its grid
    drawn = resistors.resistance("rppd", resistor.w, resistor.l)
    assert drawn == pytest.approx(resistor.ohms, rel=0.01)
    assert resistor.l >= resistors.MODELS["rppd"]["lmin"]


@pytest.mark.parametrize("ohms", [5.0, 21.3, 33.9, 55.9, 157.7, 400.0])
def test_resistor_width_gives_a_body_of_about_one_micrometre(ohms):
    width = supply_filter.resistor_width(ohms)
    assert width >= supply_filter.RESISTOR_MIN_WIDTH
    assert round(width / supply_filter.WIDTH_STEP, 6) == round(width / supply_filter.WIDTH_STEP)
    length = resistors.body_length("rppd", ohms, width)
    if width > supply_filter.RESISTOR_MIN_WIDTH:
        assert supply_filter.RESISTOR_BODY <= length < supply_filter.RESISTOR_BODY + 0.01e-6
    else:
        assert length > supply_filter.RESISTOR_BODY


def test_a_larger_drop_gives_a_larger_resistor():
    cell_params = params.load(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.yaml")
    latch = topology.ecl_latch.latch_devices(cell_params)
    low = supply_filter.filter_devices(cell_params, latch)[0]
    cell_params.filter_drop *= 2
    high = supply_filter.filter_devices(cell_params, latch)[0]
    assert high.ohms == pytest.approx(2 * low.ohms)


# capacitor

@pytest.mark.parametrize("cell", FILTERED)
def test_capacitor_fills_the_band_of_the_drawn_slice(cell):
    built = design(cell)
    lef = (ROOT / "cells" / cell / (cell + ".lef")).read_text()
    width = float(re.search(r"SIZE (\S+) BY", lef).group(1))
    assert built.width == width
    capacitor = built.device("CFIL")
    assert (capacitor.w * 1e6, capacitor.l * 1e6) == pytest.approx(template.mim_size(width))
    check_capacitor(built, width)


@pytest.mark.parametrize("cell", FILTERED)
def test_capacitor_is_sized_from_the_slice_that_the_netlist_draws(cell, tmp_path):
    built = design(cell)
    bent = {device.name: device.b for device in built.devices if device.b}
    assert bent
    assert {device.name: device.params["b"] for device in netlist_view(built) if "b" in device.params} == bent
    xschem.write_schematic(built, tmp_path)
    devices = xschem.parse_netlist(xschem.netlist(tmp_path, cell))[1]
    assert place(built, devices).width == built.width


def test_a_capacitor_for_another_width_is_refused():
    built = design("fd_ecl_latch")
    with pytest.raises(LayoutError, match="CFIL is 86.88 um by 19.8 um, but a slice of 89.28 um takes 87.36 um"):
        check_capacitor(built, built.width + template.COLUMN)


def test_the_capacitor_does_not_change_the_width():
    built = design("fd_ecl_div2")
    wider = copy.deepcopy(built)
    wider.device("CFIL").w *= 3
    assert place(wider, netlist_view(wider)).width == built.width


def test_a_set_that_cannot_be_placed_keeps_the_least_capacitor():
    built = topology.build(params.load(ROOT / "tests/cases/headroom/rsil_loads/fd_ecl_latch.yaml"))
    assert built.width == 0.0
    assert built.device("CFIL").w == built.device("CFIL").l == pytest.approx(1.145e-6)
    assert supply_filter.least_side() ** 2 >= template.MIM_MIN_AREA


# template band

def test_band_clears_the_straps():
    low, high = template.MIM_BAND
    vee_strap = template.VEE_RAIL[0] + template.STRAP_WIDTH
    vcc_strap = template.VCC_RAIL[1] - template.STRAP_WIDTH
    # the PCell's TopMetal1 plate reaches 0.06 um past the MIM; TM1.b is 1.64 um, MIM.e 0.6 um
    overhang = 0.06
    assert low - overhang - vee_strap >= 1.64 - 1e-9
    assert vcc_strap - (high + overhang) >= 1.64 - 1e-9
    assert min(low - vee_strap, vcc_strap - high) >= 0.6


def test_band_keeps_its_metal5_plate_off_the_pin_tracks_and_the_edges():
    enclosure = 0.6
    lowest_pin = min(template.pin_heights()) - template.PIN_WIDTH / 2
    assert template.MIM_BAND[1] + enclosure <= lowest_pin
    assert template.MIM_SIDE - enclosure >= template.SIDE_KEEPOUT
    assert 2 * template.MIM_SIDE >= 0.6


@pytest.mark.parametrize("width, expected", [(88.8, 86.88), (157.44, 155.52), (53.76, 51.84)])
def test_mim_size(width, expected):
    w, l = template.mim_size(width)
    assert (w, l) == pytest.approx((expected, template.MIM_BAND[1] - template.MIM_BAND[0]))
    assert w * l <= template.MIM_MAX_AREA


def test_mim_size_keeps_the_largest_area():
    length = template.MIM_BAND[1] - template.MIM_BAND[0]
    widest = template.mim_size(1000.0)[0]
    assert widest * length <= template.MIM_MAX_AREA
    assert (widest + template.GRID) * length > template.MIM_MAX_AREA
    assert template.mim_size(widest + 2 * template.MIM_SIDE)[0] == pytest.approx(widest)


@pytest.mark.parametrize("width", [2 * template.MIM_SIDE + 1.135, 1.0])
def test_mim_under_the_least_width_is_refused(width):
    with pytest.raises(ValueError, match="under the kit's minimum width of 1.14 um"):
        template.mim_size(width)
    assert template.mim_size(2 * template.MIM_SIDE + 1.14)[0] == pytest.approx(1.14)


# schematic and netlist

def test_kit_symbol_pins():
    offsets = xschem.pin_offsets("cap_cmim")
    assert set(topology.PINS["cap_cmim"]) <= set(offsets)
    # c0 is the upper pin of the kit's symbol, the top plate
    assert offsets["c0"][1] < offsets["c1"][1]


@pytest.mark.parametrize("cell", FILTERED)
def test_committed_netlist_holds_the_filter(cell):
    built = design(cell)
    path = ROOT / "cells" / cell / (cell + ".spice")
    lines = path.read_text().splitlines()
    capacitor = built.device("CFIL")
    assert "XCFIL VCCF VEE cap_cmim w=%s l=%s m=1" % (xschem.number(capacitor.w), xschem.number(capacitor.l)) in lines
    assert any(line.startswith("XRFIL VCC VCCF VEE rppd ") for line in lines)
    xschem.compare(built, xschem.parse_netlist(path)[1])


def test_changed_capacitor_fails():
    built = design("fd_ecl_latch")
    devices = xschem.parse_netlist(ROOT / "cells/fd_ecl_latch/fd_ecl_latch.spice")[1]
    for device in devices:
        if device.name == "CFIL":
            device.params = dict(device.params, m=2.0, w=device.params["w"] / 2)
            device.nets = ["VEE", "VCCF"]
    with pytest.raises(xschem.XschemError) as caught:
        xschem.compare(built, devices)
    for text in ("CFIL: nets VEE VCCF, expected VCCF VEE", "CFIL: w 4.344e-05, expected 8.688e-05",
                 "CFIL: m 2, expected 1"):
        assert text in str(caught.value)


def test_capacitor_with_a_wrong_node_count_fails():
    with pytest.raises(xschem.XschemError, match="cap_cmim has 3 nodes, expected 2"):
        xschem.parse_device("XCFIL VCCF VEE VEE cap_cmim w=1e-05 l=1e-05 m=1")


# layout, until it draws the filter

def test_layout_leaves_the_filter_out_for_now():
    built = design("fd_ecl_latch")
    devices = netlist_view(built)
    kept = unfiltered(devices)
    assert {device.name for device in devices} - {device.name for device in kept} == {"RFIL", "CFIL"}
    assert not any("VCCF" in device.nets for device in kept)
    drawing = plan(built, devices)
    assert not any(instance.name in ("RFIL", "CFIL") for instance in drawing.instances)
