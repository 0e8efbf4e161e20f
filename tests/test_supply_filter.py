import copy
import re
from dataclasses import replace
from pathlib import Path

import pytest

from flint_divider import params, resistors, template, topology, xschem
from flint_divider.build import check_capacitor
from flint_divider.layout import LayoutError, geometry, netlist_view, place, plan, under_strap
from flint_divider.layout.supply_filter import FOOT_VIAS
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
    assert [device.name for device in built.devices if "VCCF" in device.nets.values() and
            device.model == "cap_cmim"] == ["CFIL"]
    loads = [device for device in built.devices if device.role == "load"]
    assert sorted(device.name for device in loads) == ["MRL1", "MRL2", "SRL1", "SRL2"]
    assert all(device.nets["P"] == "VCCF" for device in loads)


# the reservoir of the slave's level-B followers

def test_the_slave_level_b_followers_share_a_reservoir():
    built = design("fd_ecl_div2")
    assert [built.device(name).nets["M"] for name in ("SRC1", "SRC2")] == ["SKC", "SKC"]
    assert [built.device(name).nets["C"] for name in ("SQG1", "SQG2")] == ["SKC", "SKC"]
    reservoir = built.device("SCKC")
    assert (reservoir.model, reservoir.role, reservoir.nets) == ("cap_cmim", "reservoir", {"c0": "SKC", "c1": "VEE"})
    assert [device.name for device in built.devices if device.role == "reservoir"] == ["SCKC"]
    assert not any(device.name.startswith("MQG") for device in built.devices)


@pytest.mark.parametrize("cell", ["fd_ecl_latch", "fd_ef_shift"])
def test_other_level_b_stages_keep_their_own_collectors(cell):
    built = design(cell)
    assert not any(device.role == "reservoir" for device in built.devices)
    assert {device.nets["M"] for device in built.devices if device.role == "collector"} == {"KC1", "KC2"}


def test_reservoir_capacitance_by_hand():
    # 15.695 um by 19 um at 1.5 fF/um2 and 0.04 fF/um of edge
    built = design("fd_ecl_div2")
    reservoir = built.device("SCKC")
    assert (reservoir.w, reservoir.l) == pytest.approx((15.695e-6, 19e-6))
    farads = 1.5e-15 * 15.695 * 19 + 0.04e-15 * 2 * (15.695 + 19)
    assert supply_filter.mim_farads(reservoir.w, reservoir.l) == pytest.approx(farads, rel=1e-12)
    assert farads == pytest.approx(450.08e-15, abs=0.01e-15)

    # the two collector resistors of 0.4 V over 0.15 mA in parallel, 1333 ohm, give 0.6 ns
    ohms = 0.4 / 0.15e-3 / 2
    assert ohms * farads == pytest.approx(supply_filter.RESERVOIR_TIME, rel=0.002)
    narrower = supply_filter.mim_farads(reservoir.w - template.GRID * 1e-6, reservoir.l)
    assert ohms * narrower < supply_filter.RESERVOIR_TIME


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
    reserved = supply_filter.reserved(built.devices)
    assert reserved == (pytest.approx(15.695 + template.MIM_GAP) if cell == "fd_ecl_div2" else 0.0)
    assert (capacitor.w * 1e6, capacitor.l * 1e6) == pytest.approx(template.mim_size(width, reserved))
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
    with pytest.raises(LayoutError, match="CFIL is 83.52 um by 19 um, but a slice of 85.92 um takes 84 um by 19 um"):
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

TM1_SPACE = 1.64
MIM_ENCLOSURE = 0.6
WIDE_METAL5_SPACE = 0.6
TOPVIA = 0.42
TOPVIA_METAL5 = 0.1
TOPVIA_TOPMETAL = 0.42


def test_band_clears_the_straps():
    low, high = template.MIM_BAND
    vee_strap = template.strap("VEE")[1]
    vcc_strap = template.strap("VCC")[0]
    assert low - template.PLATE_OVERHANG - vee_strap >= TM1_SPACE - 1e-9
    assert vcc_strap - template.PLATE_TOP >= TM1_SPACE - 1e-9
    # MIM.e: TopMetal1 keeps 0.6 um from the MIM
    assert min(low - vee_strap, vcc_strap - high) >= 0.6


def test_top_plate_reaches_its_islands():
    island_low, island_high = template.PLATE_ISLAND
    assert island_low - (template.MIM_BAND[1] + MIM_ENCLOSURE) >= WIDE_METAL5_SPACE - 1e-9
    assert island_high - island_low >= TOPVIA + 2 * TOPVIA_METAL5 - 1e-9
    assert template.LINK_WIDTH >= TOPVIA + 2 * TOPVIA_METAL5 - 1e-9
    assert template.PLATE_TOP - (island_low + TOPVIA_METAL5 + TOPVIA) >= TOPVIA_TOPMETAL - 1e-9
    assert geometry.TOPVIA_METAL5 == TOPVIA_METAL5 and geometry.TOPVIA_TOPMETAL == TOPVIA_TOPMETAL


def test_straps_cover_their_rails():
    assert template.strap("VEE") == (template.VEE_RAIL[0], template.VEE_RAIL[0] + template.VEE_STRAP_WIDTH)
    assert template.strap("VCC") == (template.VCC_RAIL[1] - template.VCC_STRAP_WIDTH, template.VCC_RAIL[1])
    assert template.strap("VEE")[1] >= template.VEE_RAIL[1] + TOPVIA_TOPMETAL


def test_bottom_plate_reaches_the_vee_strap():
    column = FOOT_VIAS * TOPVIA + (FOOT_VIAS - 1) * geometry.TOPVIA_SPACE
    assert template.PLATE_FOOT + TOPVIA_METAL5 + column + TOPVIA_TOPMETAL <= template.strap("VEE")[1] + 1e-9
    assert template.PLATE_FOOT < template.MIM_BAND[0] - MIM_ENCLOSURE


def test_vee_strap_ends_under_the_lowest_metal4_track():
    lowest = template.track_heights(0, template.UPPER_TRACK_LAYER)[0]
    assert template.strap("VEE")[1] <= lowest - template.ROUTE_WIDTH / 2
    assert not any(under_strap((0, height, template.UPPER_TRACK_LAYER))
                   for height in template.track_heights(0, template.UPPER_TRACK_LAYER))


@pytest.mark.parametrize("width, under", [(9.64, False), (9.66, True)])
def test_vee_strap_just_past_the_lowest_metal4_track(monkeypatch, width, under):
    monkeypatch.setitem(template.RAILS, "VEE", (template.VEE_RAIL, width))
    lowest = template.track_heights(0, template.UPPER_TRACK_LAYER)[0]
    assert lowest - template.ROUTE_WIDTH / 2 == pytest.approx(9.65)
    assert under_strap((0, lowest, template.UPPER_TRACK_LAYER)) is under


def test_band_keeps_its_metal5_plate_off_the_pin_tracks_and_the_edges():
    lowest_pin = min(template.pin_heights()) - template.PIN_WIDTH / 2
    assert template.MIM_BAND[1] + MIM_ENCLOSURE <= lowest_pin
    assert template.MIM_SIDE - MIM_ENCLOSURE >= template.SIDE_KEEPOUT
    # two plates of abutted slices keep the wide Metal5 space, and two top plates TM1.b
    assert 2 * (template.MIM_SIDE - MIM_ENCLOSURE) >= WIDE_METAL5_SPACE
    assert 2 * (template.MIM_SIDE - template.PLATE_OVERHANG) >= TM1_SPACE


def test_filter_bus_holds_the_resistor_between_the_top_row_and_the_vcc_rail():
    low, high = template.FILTER_BUS
    middle = (low + high) / 2
    head_low, head_high = geometry.RES_HEAD
    body_bottom = middle + (head_low + head_high) / 2
    # a body of 1.0 um puts the upper head on the rail, and the resistor clears the top row's ring
    assert body_bottom + 1.0 + head_high == pytest.approx(template.VCC_RAIL[0])
    assert body_bottom - geometry.RES_OUTLINE_Y >= template.ROWS[-1][1] + template.ROW_GAP
    # Mn.e: 0.24 um from the rail's Metal4 and Metal5
    assert template.VCC_RAIL[0] - high >= 0.24
    assert low > template.VDD_BAND[1]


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
    for text in ("CFIL: nets VEE VCCF, expected VCCF VEE", "CFIL: w 4.176e-05, expected 8.352e-05",
                 "CFIL: m 2, expected 1"):
        assert text in str(caught.value)


def test_capacitor_with_a_wrong_node_count_fails():
    with pytest.raises(xschem.XschemError, match="cap_cmim has 3 nodes, expected 2"):
        xschem.parse_device("XCFIL VCCF VEE VEE cap_cmim w=1e-05 l=1e-05 m=1")


# layout

def drawn(cell):
    built = design(cell)
    return built, plan(built, netlist_view(built))


@pytest.mark.parametrize("cell", FILTERED)
def test_filter_is_drawn(cell):
    built, drawing = drawn(cell)
    instances = {instance.name: instance for instance in drawing.instances}
    resistor, capacitor = built.device("RFIL"), built.device("CFIL")

    plate = instances["CFIL"]
    assert (plate.pcell, plate.x, plate.y) == ("cmim", template.MIM_SIDE, template.MIM_BAND[0])
    assert plate.params == {"w": "%gu" % (capacitor.w * 1e6), "l": "%gu" % (capacitor.l * 1e6)}

    head = instances["RFIL"]
    assert head.pcell == "rppd" and head.params["b"] == 0
    assert head.x + resistor.w * 1e6 / 2 == pytest.approx(drawing.width / 2, abs=template.GRID)
    body_bottom = sum(template.FILTER_BUS) / 2 + sum(geometry.RES_HEAD) / 2
    assert head.y == pytest.approx(body_bottom)

    # the bus on both layers, and a link over every VCCF column under the top plate
    for layer in template.FILTER_LAYERS:
        assert any(net == "VCCF" and (box.y1, box.y2) == template.FILTER_BUS for box, net in drawing.owners[layer])
    links = {template.snap((box.x1 + box.x2) / 2) for box, net in drawing.owners["Metal5"]
             if net == "VCCF" and box.y1 == template.PLATE_ISLAND[0]}
    columns = {template.snap((box.x1 + box.x2) / 2) for box, net in drawing.owners[template.SUPPLY_LAYER]
               if net == "VCCF" and round(box.x2 - box.x1, 6) == template.ROUTE_WIDTH}
    right = template.MIM_SIDE + capacitor.w * 1e6
    under = {x for x in columns if x + geometry.TOPMETAL_WIDTH / 2 <= right + 1e-9}
    assert links and links == under
    assert (columns - under != set()) is (cell == "fd_ecl_div2")
    assert not any(net == "VCC" for box, net in drawing.owners[template.SUPPLY_LAYER]
                   if box.y2 < template.VCC_RAIL[0])


def test_plate_feet_stand_left_of_the_pin_columns():
    built, drawing = drawn("fd_ecl_div2")
    feet = [box for box, net in drawing.owners["Metal5"] if net == "VEE" and box.y1 == template.PLATE_FOOT]
    assert len(feet) == 2
    left = min(feet, key=lambda box: box.x1)
    assert left.x2 - left.x1 == pytest.approx(TOPVIA + 2 * TOPVIA_METAL5)
    for name in ("CK", "CKN"):
        assert all(box.x1 >= left.x2 for box, net in drawing.owners[template.UPPER_TRACK_LAYER] if net == name)


@pytest.mark.parametrize("width, fits", [(5.16, True), (5.155, False)])
def test_vee_strap_just_short_of_the_foot_is_refused(monkeypatch, width, fits):
    # four TopVia1 with their spaces, the TopMetal1 enclosure over them and
    # the Metal5 enclosure under them, above the foot's lower end
    monkeypatch.setitem(template.RAILS, "VEE", (template.VEE_RAIL, width))
    monkeypatch.setattr(template, "PLATE_FOOT", 1.7)
    built = design("fd_ecl_latch")
    if fits:
        plan(built, netlist_view(built))
    else:
        with pytest.raises(LayoutError, match="holds no column of 4 TopVia1"):
            plan(built, netlist_view(built))


def test_bias_mirror_has_no_filter():
    _, drawing = drawn("fd_bias_mirror")
    assert not any(instance.pcell == "cmim" for instance in drawing.instances)
    assert not any(net == "VCCF" for layer in drawing.owners for _, net in drawing.owners[layer])


def filter_parts():
    devices = netlist_view(design("fd_ecl_latch"))
    return [device for device in devices if device.name in supply_filter.NAMES]


def test_filter_of_one_device_is_refused():
    from flint_divider.layout.supply_filter import filter_devices
    resistor, capacitor = filter_parts()
    assert filter_devices("probe", [resistor, capacitor]) == (resistor, capacitor)
    assert filter_devices("probe", []) is None
    with pytest.raises(LayoutError, match="probe: RFIL without CFIL"):
        filter_devices("probe", [resistor])
    with pytest.raises(LayoutError, match="probe: CFIL without RFIL"):
        filter_devices("probe", [capacitor])


def test_filter_on_other_nets_is_refused():
    from flint_divider.layout.supply_filter import filter_devices
    resistor, capacitor = filter_parts()
    turned = replace(resistor, nets=["VCCF", "VCC"])
    with pytest.raises(LayoutError, match="RFIL is a rppd on VCCF VCC, and the layout draws a rppd on VCC VCCF"):
        filter_devices("probe", [turned, capacitor])


def test_vccf_without_a_filter_is_refused():
    from flint_divider.layout import Drawing, Terminal
    from flint_divider.layout.supply_filter import draw
    terminal = Terminal("RL1", "P", "VCCF", 20.0, 50.0, "res", 3)
    with pytest.raises(LayoutError, match="VCCF terminals or a reservoir but no supply filter"):
        draw(Drawing("probe"), [], [terminal], 40.0)
    with pytest.raises(LayoutError, match="the supply filter feeds no terminal"):
        draw(Drawing("probe"), filter_parts(), [], 40.0)


@pytest.mark.parametrize("length, fits", [(2.82, True), (2.83, False)])
def test_resistor_that_reaches_past_the_rail_is_refused(length, fits):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import filter_resistor
    resistor = replace(filter_parts()[0], params={"w": 2e-6, "l": length * 1e-6})
    drawing = Drawing("probe")
    if fits:
        filter_resistor(drawing, resistor, 40.0)
        instance = drawing.instances[0]
        assert instance.y + length + geometry.RES_OUTLINE_Y <= template.HEIGHT + 1e-9
    else:
        with pytest.raises(LayoutError, match="RFIL of 2.83 um reaches past the VCC rail"):
            filter_resistor(drawing, resistor, 40.0)


@pytest.mark.parametrize("change, fits", [((0.0, 0.0), True), ((0.005, 0.0), False), ((0.0, -0.005), False)])
def test_capacitor_that_does_not_fill_the_band_is_refused(change, fits):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import capacitor_plates
    width = 40.0
    w, l = template.mim_size(width)
    capacitor = replace(filter_parts()[1], params={"w": (w + change[0]) * 1e-6, "l": (l + change[1]) * 1e-6})
    if fits:
        capacitor_plates(Drawing("probe"), capacitor, [], width)
    else:
        with pytest.raises(LayoutError, match="does not fill the MIM band of a slice of 40 um"):
            capacitor_plates(Drawing("probe"), capacitor, [], width)


def vccf(*xs):
    from flint_divider.layout import Terminal
    return [Terminal("R%d" % index, "P", "VCCF", x, 50.0, "res", 3) for index, x in enumerate(xs)]


@pytest.mark.parametrize("apart, vias", [(0.835, 1), (0.84, 2)])
def test_close_links_share_a_plate_via(apart, vias):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import plate_links
    drawing = Drawing("probe")
    plate_links(drawing, vccf(20.0, 20.0 + apart), 40.0)
    assert len(drawing.shapes["TopVia1"]) == vias
    assert len(drawing.shapes["Via4"]) == 2


@pytest.mark.parametrize("apart, tabs", [(3.275, 1), (3.285, 2)])
def test_tabs_closer_than_tm1_space_are_one(apart, tabs):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import plate_links
    drawing = Drawing("probe")
    plate_links(drawing, vccf(20.0, 20.0 + apart), 40.0)
    found = drawing.shapes["TopMetal1"]
    assert len(found) == tabs
    assert all(box.y2 == template.PLATE_TOP and box.x2 - box.x1 >= 1.64 - 1e-9 for box in found)


@pytest.mark.parametrize("x, fits", [(1.59, True), (1.585, False), (38.41, True), (38.415, False)])
def test_link_outside_the_top_plate_is_refused(x, fits):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import plate_links
    if fits:
        plate_links(Drawing("probe"), vccf(x), 40.0)
    else:
        with pytest.raises(LayoutError, match="a VCCF column at x %g um stands outside the top plate" % x):
            plate_links(Drawing("probe"), vccf(x), 40.0)


def reservoir_part(w=15.695):
    from flint_divider.xschem import NetlistDevice
    return NetlistDevice("SCKC", "cap_cmim", ["SKC", "VEE"], params={"w": w * 1e-6, "l": 19e-6})


@pytest.mark.parametrize("change, fits", [(0.0, True), (0.005, False)])
def test_capacitor_that_runs_into_the_reservoir_is_refused(change, fits):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import capacitor_plates
    width = 60.0
    store = reservoir_part()
    w, l = template.mim_size(width, 15.695 + template.MIM_GAP)
    capacitor = replace(filter_parts()[1], params={"w": (w + change) * 1e-6, "l": l * 1e-6})
    drawing = Drawing("probe")
    if fits:
        capacitor_plates(drawing, capacitor, [store], width)
        places = {instance.name: instance.x for instance in drawing.instances}
        assert places["SCKC"] == pytest.approx(width - template.MIM_SIDE - 15.695)
        assert places["SCKC"] - (template.MIM_SIDE + w) == pytest.approx(template.MIM_GAP)
        # one Metal5 plate under both MIMs and across their gap, with a foot at each end
        plates = [box for box, net in drawing.owners["Metal5"] if net == "VEE" and box.y1 < template.MIM_BAND[0]
                  and box.y2 > template.MIM_BAND[1]]
        assert len(plates) == 1
        assert (plates[0].x1, plates[0].x2) == pytest.approx((template.MIM_SIDE - 0.6, width - template.MIM_SIDE + 0.6))
        feet = [box for box, net in drawing.owners["Metal5"] if net == "VEE" and box.y1 == template.PLATE_FOOT]
        assert [box.x1 for box in feet] == pytest.approx([plates[0].x1, plates[0].x2 - TOPVIA - 2 * TOPVIA_METAL5])
    else:
        with pytest.raises(LayoutError, match="does not fill the MIM band of a slice of 60 um"):
            capacitor_plates(drawing, capacitor, [store], width)


def test_columns_over_the_reservoir_have_no_link():
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import plate_links
    drawing = Drawing("probe")
    # CFIL ends at 40 um; a tab reaches 0.82 um past its column
    found = plate_links(drawing, vccf(20.0, 39.18, 39.185, 50.0), 60.0, right=40.0)
    assert found == [20.0, 39.18, 39.185, 50.0]
    links = sorted(template.snap((box.x1 + box.x2) / 2) for box in drawing.shapes["Metal5"])
    assert links == [20.0, 39.18]
    assert len(drawing.shapes["Via4"]) == 2
    with pytest.raises(LayoutError, match="no VCCF column stands under the top plate of CFIL"):
        plate_links(Drawing("probe"), vccf(50.0), 60.0, right=40.0)


@pytest.mark.parametrize("columns, tab", [((), 47.78), ((48.0,), 43.78), ((44.0, 52.0), 47.98)])
def test_reservoir_tab_stands_clear_of_the_vccf_columns(columns, tab):
    from flint_divider.layout.supply_filter import reservoir_tap
    # a reservoir of 10 um from 42.78 to 52.78 in a slice of 53.74 um
    store = reservoir_part(10.0)
    assert reservoir_tap([store], 53.74, columns) == {"SCKC": ("SKC", pytest.approx(tab))}


def test_reservoir_without_room_for_its_tab_is_refused():
    from flint_divider.layout.supply_filter import reservoir_tap
    with pytest.raises(LayoutError, match="SCKC has no place for its tab 2 um clear of the VCCF columns"):
        reservoir_tap([reservoir_part(10.0)], 53.74, [44.5, 47.5, 50.5])


@pytest.mark.parametrize("track, problem", [
    ((2, 45.6, "Metal4"), None),
    ((2, 40.8, "Metal4"), None),
    ((2, 40.32, "Metal4"), "lies on Metal4 at 40.32 um, not on Metal4 over the island"),
    ((2, 42.24, "Metal2"), "lies on Metal2 at 42.24 um"),
    (None, "SCKC's net SKC has no track")])
def test_reservoir_reaches_the_upper_track_of_its_net(track, problem):
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import reservoir_link
    drawing = Drawing("probe")
    tracks = {"SKC": track} if track else {}
    if problem:
        with pytest.raises(LayoutError, match=problem):
            reservoir_link(drawing, reservoir_part(), ("SKC", 50.0), tracks)
        return
    reservoir_link(drawing, reservoir_part(), ("SKC", 50.0), tracks)
    link = [box for box, net in drawing.owners["Metal5"] if net == "SKC"]
    assert len(link) == 1 and link[0].y1 == template.PLATE_ISLAND[0] and link[0].y2 > track[1]
    assert [(box.x1 + box.x2) / 2 for box in drawing.shapes["Via4"]] == pytest.approx([50.0])
    assert [(box.y1 + box.y2) / 2 for box in drawing.shapes["Via4"]] == pytest.approx([track[1]])
    tab = drawing.shapes["TopMetal1"][0]
    assert tab.y2 == template.PLATE_TOP and tab.x2 - tab.x1 == pytest.approx(1.64)


def test_reservoir_without_a_tap_is_refused():
    from flint_divider.layout import Drawing
    from flint_divider.layout.supply_filter import draw
    built = design("fd_ecl_div2")
    with pytest.raises(LayoutError, match="probe: SCKC has no tap"):
        draw(Drawing("probe"), netlist_view(built), vccf(20.0), built.width, {}, None)


def test_reservoir_of_the_divider_is_drawn():
    built, drawing = drawn("fd_ecl_div2")
    instances = {instance.name: instance for instance in drawing.instances}
    reservoir = built.device("SCKC")
    assert instances["SCKC"].x == pytest.approx(drawing.width - template.MIM_SIDE - reservoir.w * 1e6)
    assert drawing.tracks["SKC"][2] == template.UPPER_TRACK_LAYER
    assert drawing.tracks["SKC"][1] >= template.PLATE_ISLAND[1]


def test_link_too_near_the_bottom_plate_is_caught():
    from flint_divider.layout import Drawing, spacing_problems
    from flint_divider.layout.geometry import Box
    drawing = Drawing("probe")
    drawing.add("Metal5", Box(0.36, 19.1, 39.64, 39.3), "VEE")
    drawing.add("Metal5", Box(10.0, 39.51, 10.62, 45.0), "VCCF")
    assert spacing_problems(drawing) == []
    drawing.add("Metal5", Box(20.0, 39.505, 20.62, 45.0), "VCCF")
    assert len(spacing_problems(drawing)) == 1


# equal drops across the slices of an array

@pytest.mark.parametrize("first, second", [(0.050, 0.055), (0.055, 0.050)])
def test_drops_5_mv_apart_pass(first, second):
    assert supply_filter.drop_problems({"fd_ef_shift": first, "fd_ecl_div2": second, "fd_bias_mirror": None}) == []


@pytest.mark.parametrize("first, second", [(0.050, 0.05501), (0.05501, 0.050)])
def test_drops_just_past_5_mv_apart_fail_naming_both_slices(first, second):
    problems = supply_filter.drop_problems({"fd_ef_shift": first, "fd_ecl_div2": second})
    assert len(problems) == 1
    assert "fd_ef_shift" in problems[0] and "fd_ecl_div2" in problems[0]


def test_a_lone_filtered_slice_has_nothing_to_match():
    assert supply_filter.drop_problems({"fd_bias_mirror": None, "fd_ecl_div2": 0.09}) == []


@pytest.mark.parametrize("cell", ["fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift"])
def test_drawn_drop_is_the_stated_drop(cell):
    parameter_set = params.load(ROOT / "cells" / cell / (cell + ".yaml"))
    design = topology.build(parameter_set)
    assert supply_filter.drawn_drop(design) == pytest.approx(parameter_set.filter_drop, abs=1e-3)


def test_bias_mirror_has_no_drop():
    design = topology.build(params.load(ROOT / "cells" / "fd_bias_mirror" / "fd_bias_mirror.yaml"))
    assert supply_filter.drawn_drop(design) is None


def test_every_slice_of_the_committed_array_drops_within_5_mv():
    chain = params.load(ROOT / "cells" / "fd_ecl_chain4" / "fd_ecl_chain4.yaml")
    drops = {name: supply_filter.drawn_drop(topology.build(params.load(params.slice_source(name))))
             for name in chain.slices}
    assert [name for name, drop in drops.items() if drop is None] == ["fd_bias_mirror"]
    assert supply_filter.drop_problems(drops) == []
