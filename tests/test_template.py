import os
from pathlib import Path

import klayout.db as db
import pytest

from flint_divider import params, template, topology
from flint_divider.build import build_cell
from flint_divider.layout import checks
from flint_divider.layout import geometry as geo
from flint_divider.topology import Port

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift", "fd_bias_mirror")


def design(cell):
    return topology.build(params.load(ROOT / "cells" / cell / (cell + ".yaml")))


@pytest.fixture(scope="session")
def slices(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT") or "/opt/pdk")
        patch.setenv("PDK", "ihp-sg13g2")
        root = tmp_path_factory.mktemp("template")
        found = {}
        for cell in CELLS:
            build_cell(ROOT / "cells" / cell / (cell + ".yaml"), root)
            found[cell] = checks.load(root / "gds" / (cell + ".gds"))
        yield found


# built slices

@pytest.mark.parametrize("cell", CELLS)
def test_outline(slices, cell):
    found = slices[cell]
    assert found.cell == cell
    assert checks.check_outline(found.bbox) == []
    assert found.bbox.height() == checks.units(template.HEIGHT)
    assert found.width % checks.units(template.COLUMN) == 0


@pytest.mark.parametrize("cell", CELLS)
def test_supply_rails(slices, cell):
    found = slices[cell]
    assert checks.check_supply_rails(found.layers, found.width) == []
    for low, high in (template.VCC_RAIL, template.VEE_RAIL):
        area = checks.band(low, high, found.width)
        assert len(checks.via_stacks(found.layers, area)) >= found.width // checks.units(template.STRAP_VIA_PITCH)


@pytest.mark.parametrize("cell", CELLS)
def test_bias_rail(slices, cell):
    found = slices[cell]
    assert checks.check_bias_rail(found.layers, found.labels, found.width) == []


@pytest.mark.parametrize("cell", CELLS)
def test_pins(slices, cell):
    found = slices[cell]
    ports = design(cell).ports
    layer = template.PIN_LAYER
    assert checks.check_pins(ports, found.layers[layer], found.pins[layer], found.labels[layer], found.width) == []


def edge_pins(found, edge):
    pins = []
    for polygon in found.pins[template.PIN_LAYER].each():
        box = polygon.bbox()
        if box.width() < found.width and (box.left <= 0 if edge == "left" else box.right >= found.width):
            pins.append(checks.microns(box.center().y))
    return sorted(pins)


def test_latch_edges(slices):
    found = slices["fd_ecl_latch"]
    signal, clock = template.SIGNAL, template.CLOCK
    expected = sorted([signal.true_y, signal.comp_y, clock.true_y, clock.comp_y])
    assert edge_pins(found, "left") == expected
    assert edge_pins(found, "right") == expected
    ports = {port.name: port for port in design("fd_ecl_latch").ports}
    assert {name for name, port in ports.items() if port.edge == "left"} == {"D", "DN", "CK", "CKN"}
    assert {ports[name].direction for name in ("D", "DN", "CK", "CKN")} == {"input"}
    assert {ports[name].direction for name in ("Q", "QN", "QB", "QBN")} == {"output"}


def test_mirror_feeds_every_track(slices):
    found = slices["fd_bias_mirror"]
    expected = sorted(y for track in template.TRACKS for y in (track.true_y, track.comp_y))
    assert edge_pins(found, "left") == expected
    assert edge_pins(found, "right") == expected


@pytest.mark.parametrize("cell", CELLS)
def test_guard_ring(slices, cell):
    found = slices[cell]
    layers = found.layers
    emitters = sum(device.nx for device in design(cell).devices if device.model == "npn13G2")
    assert layers["EmWind"].count() == emitters
    assert checks.check_guard_ring(layers["Activ"], layers["pSD"], layers["Metal1"], layers["EmWind"], found.width) == []
    assert checks.check_ring_rows(layers["Activ"], layers["pSD"]) == []


@pytest.mark.parametrize("cell", CELLS)
def test_upper_tracks(slices, cell):
    found = slices[cell]
    assert checks.check_upper_tracks(found.layers["Metal4"], found.width) == []


def test_upper_wire_off_its_track():
    height = template.track_heights(1, template.UPPER_TRACK_LAYER)[0]
    half = template.ROUTE_WIDTH / 2
    width = checks.units(WIDTH * 3)
    assert checks.check_upper_tracks(region(5, height - half, 15, height + half), width) == []
    moved = region(5, height - half + 0.24, 15, height + half + 0.24)
    assert checks.check_upper_tracks(moved, width) == [
        "Metal4 wire (5, %g; 15, %g) lies on no track of the upper layer" % (height - half + 0.24, height + half + 0.24)]
    column = region(5, 20, 5 + 2 * half, template.VCC_RAIL[0] + 0.5)
    assert checks.check_upper_tracks(column, width) == []
    short = region(5, 20, 5 + 2 * half, template.VCC_RAIL[0] - 1.0)
    assert len(checks.check_upper_tracks(short, width)) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_mim_band(slices, cell):
    found = slices[cell]
    mims = sum(device.model == "cap_cmim" for device in design(cell).devices)
    assert checks.check_filter(found.layers, found.width, mims) == []
    assert found.layers["MIM"].count() == mims == {"fd_bias_mirror": 0, "fd_ecl_div2": 2}.get(cell, 1)


def test_upper_columns_to_the_filter_bus():
    width = checks.units(WIDTH * 3)
    low, high = template.FILTER_BUS
    bus = region(2.0, low, 20.0, high)
    column = region(5.0, 45.0, 5.2, (low + high) / 2)
    assert checks.check_upper_tracks(bus + column, width) == []

    # a column that stops under the band, and one that ends in the band with no bus
    assert checks.check_upper_tracks(bus + region(5.0, 45.0, 5.2, low - 0.005), width) == [
        "Metal4 column (5, 45; 5.2, %g) is not a 0.2 um column up to VCC or the VCCF bus" % (low - 0.005)]
    assert len(checks.check_upper_tracks(column, width)) == 1

    # a column of the bias mirror crosses the band up to VCC
    assert checks.check_upper_tracks(region(5.0, 45.0, 5.2, template.VCC_RAIL[0] + 0.5), width) == []

    moved = region(2.0, low + 0.005, 20.0, high)
    problems = checks.check_upper_tracks(moved + column, width)
    assert "Metal4 (2, %g; 20, %g) in the VCCF bus band is not the bus" % (low + 0.005, high) in problems


@pytest.mark.parametrize("cell", CELLS)
def test_no_nwell(slices, cell):
    found = slices[cell]
    assert found.layers["NWell"].is_empty()
    assert checks.check_nwell(found.layers["NWell"]) == []


@pytest.mark.parametrize("cell", CELLS)
def test_side_keepout(slices, cell):
    found = slices[cell]
    assert checks.check_keepout(found.layers, found.width) == []


# hand-built slice

WIDTH = 20 * template.COLUMN
RING = template.RING_WIDTH
PORTS = [
    Port("D", "input", "signal", "left", template.LEVEL_A),
    Port("DN", "input", "signal", "left", template.LEVEL_A),
    Port("Q", "output", "signal", "right", template.LEVEL_A),
    Port("QN", "output", "signal", "right", template.LEVEL_A),
]


def region(x1, y1, x2, y2):
    return db.Region(db.Box(*(checks.units(value) for value in (x1, y1, x2, y2))))


def label(text, x, y):
    return checks.Label(text, checks.units(x), checks.units(y))


def centred(x, y, size):
    return region(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin_y(port):
    track = checks.track_of(port)
    return track.comp_y if checks.is_complement(port) else track.true_y


def hand_built():
    found = checks.Slice("hand", db.Box(0, 0, checks.units(WIDTH), checks.units(template.HEIGHT)))
    for name in checks.LAYERS:
        found.layers[name] = db.Region()
        found.pins[name] = db.Region()
        found.labels[name] = []
    layers = found.layers

    # rails and strap stacks
    for low, high in (template.VEE_RAIL, template.VCC_RAIL):
        for name in template.RAIL_LAYERS:
            layers[name] += region(0, low, WIDTH, high)
        x = template.STRAP_VIA_PITCH / 2
        while x < WIDTH - checks.STRAP_MARGIN:
            for name in geo.VIA_ORDER:
                layers[name] += centred(x, (low + high) / 2, geo.VIA_SIZE[name])
            x += template.STRAP_VIA_PITCH
    layers["Metal3"] += region(0, template.VB_RAIL[0], WIDTH, template.VB_RAIL[1])
    found.labels["Metal3"].append(label("VB", WIDTH / 2, sum(template.VB_RAIL) / 2))

    # guard ring of the lowest row with its Metal1 frame and strap to VEE
    low, high = template.ROWS[0]
    ring = region(0.31, low, WIDTH - 0.31, high) - region(1.09, low + RING, WIDTH - 1.09, high - RING)
    layers["Activ"] += ring
    layers["pSD"] += ring
    layers["Metal1"] += ring.sized(-checks.units(geo.TAP_INSET))
    layers["Metal1"] += region(0.47, 1.9, 0.93, 4.5)
    layers["EmWind"] += region(4.0, 9.0, 4.07, 10.0)

    # pins
    for port in PORTS:
        y = pin_y(port)
        x1 = 0 if port.edge == "left" else WIDTH - template.PIN_LENGTH
        wire = region(x1, y - template.PIN_WIDTH / 2, x1 + template.PIN_LENGTH, y + template.PIN_WIDTH / 2)
        layers["Metal2"] += wire
        found.pins["Metal2"] += wire
        found.labels["Metal2"].append(label(port.name, x1 + template.PIN_LENGTH / 2, y))

    for name in found.layers:
        found.layers[name] = found.layers[name].merged()
    return found


def pin_check(found, ports=PORTS):
    return checks.check_pins(ports, found.layers["Metal2"], found.pins["Metal2"], found.labels["Metal2"], found.width)


def ring_check(found):
    layers = found.layers
    return checks.check_guard_ring(layers["Activ"], layers["pSD"], layers["Metal1"], layers["EmWind"], found.width)


def test_hand_built_slice_is_clean():
    assert checks.check_slice(hand_built(), PORTS) == []


def test_outline_off_template():
    found = hand_built()
    assert any("height" in problem for problem in checks.check_outline(db.Box(0, 0, found.width, 60000)))
    assert any("columns" in problem for problem in checks.check_outline(db.Box(0, 0, found.width + 10, found.bbox.top)))


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "TopMetal1"])
def test_rail_cut_short(layer):
    found = hand_built()
    found.layers[layer] -= region(WIDTH - 0.48, 0, WIDTH, 1.0)
    problems = checks.check_supply_rails(found.layers, found.width)
    assert any(problem.startswith("VEE rail: %s" % layer) for problem in problems)


def test_rail_missing_stack():
    found = hand_built()
    found.layers["Via3"] -= region(0, template.VCC_RAIL[0], 4.0, template.VCC_RAIL[1])
    problems = checks.check_supply_rails(found.layers, found.width)
    assert problems == ["VCC rail: no via stack between x 0 and 5.76 um"]


def test_vb_touching_vee_on_metal3():
    found = hand_built()
    found.layers["Metal3"] = (found.layers["Metal3"] + region(5.0, 1.0, 5.5, 3.0)).merged()
    assert "VB rail is joined to VEE" in checks.check_bias_rail(found.layers, found.labels, found.width)


def test_vb_touching_vcc_through_vias():
    found = hand_built()
    layers = found.layers
    layers["Via3"] += centred(5.0, 3.24, 0.19)
    layers["Metal4"] = (layers["Metal4"] + region(4.8, 3.0, 5.2, 59.0)).merged()
    problems = checks.check_bias_rail(layers, found.labels, found.width)
    assert "VB rail is joined to VCC" in problems
    assert not any("VEE" in problem for problem in problems)


def test_vb_unlabelled_and_short():
    found = hand_built()
    found.labels["Metal3"] = [label("VB", WIDTH / 2, 20.0)]
    found.layers["Metal3"] -= region(0, 2.5, 0.48, 4.0)
    problems = checks.check_bias_rail(found.layers, found.labels, found.width)
    assert "VB rail: no VB label on Metal3 over the rail" in problems
    assert any(problem.startswith("VB rail: Metal3 leaves") for problem in problems)


def test_pin_off_track():
    found = hand_built()
    moved = pin_y(PORTS[0]) + template.COLUMN
    box = region(0, moved - template.PIN_WIDTH / 2, template.PIN_LENGTH, moved + template.PIN_WIDTH / 2)
    found.layers["Metal2"] = (found.layers["Metal2"] - region(0, 40.0, 1.44, 40.6) + box).merged()
    found.pins["Metal2"] = (found.pins["Metal2"] - region(0, 40.0, 1.44, 40.6) + box).merged()
    found.labels["Metal2"][0] = label("D", 0.72, moved)
    problems = pin_check(found)
    assert any(problem.startswith("D: pin") and "off its signal track" in problem for problem in problems)


def test_pin_on_wrong_edge():
    ports = list(PORTS)
    ports[0] = Port("D", "input", "signal", "right", template.LEVEL_A)
    problems = pin_check(hand_built(), ports)
    assert any(problem.startswith("D: pin") and "the port names right" in problem for problem in problems)


def test_track_with_two_directions():
    ports = list(PORTS)
    ports[1] = Port("DN", "output", "signal", "left", template.LEVEL_A)
    problems = pin_check(hand_built(), ports)
    assert "left edge, signal track: mixed directions input, output" in problems
    assert "DN: output on the left edge, expected input" in problems


def test_track_with_two_functions():
    found = hand_built()
    y = template.SIGNAL.true_y
    extra = region(0, y - template.PIN_WIDTH / 2, template.PIN_LENGTH, y + template.PIN_WIDTH / 2)
    found.labels["Metal2"].append(label("CK", 0.72, y))
    ports = PORTS + [Port("CK", "input", "signal", "left", template.LEVEL_B)]
    found.pins["Metal2"] = (found.pins["Metal2"] + extra).merged()
    problems = pin_check(found, ports)
    assert any("ports CK, D, DN are not one true and one complement pin" in problem for problem in problems)
    assert "left edge, signal track: mixed levels A, B" in problems


def test_stray_edge_pin():
    found = hand_built()
    y = template.MODULUS.true_y
    found.pins["Metal2"] += region(0, y - 0.16, 1.44, y + 0.16)
    assert pin_check(found) == ["pin (0, 45.92; 1.44, 46.24) at the edge belongs to no port"]


def test_emitter_outside_ring():
    found = hand_built()
    found.layers["EmWind"] += region(4.0, 31.5, 4.07, 32.5)
    assert ring_check(found) == ["emitter window (4, 31.5; 4.07, 32.5) lies outside the guard ring"]


def test_ring_open():
    found = hand_built()
    found.layers["Activ"] -= region(3.0, 13.0, 3.5, 14.5)
    assert ring_check(found) == ["no closed Activ and pSD guard ring"]


def test_ring_frame_not_on_vee():
    found = hand_built()
    found.layers["Metal1"] -= region(0, 2.5, 2.0, 4.2)
    assert ring_check(found) == ["guard ring (0.31, 4.08; 9.29, 13.95): Metal1 frame is not joined to the VEE rail"]


def test_ring_off_its_row():
    found = hand_built()
    for name in ("Activ", "pSD"):
        found.layers[name] = (found.layers[name] + region(0.31, 13.95, 1.09, 14.0)).merged()
    assert checks.check_ring_rows(found.layers["Activ"], found.layers["pSD"]) == [
        "guard ring (0.31, 4.08; 9.29, 14) is not on a device row of the template"]


def test_two_rings_in_one_row():
    low, high = template.ROWS[1]
    first = region(0.31, low, 9.29, high) - region(1.09, low + RING, 8.51, high - RING)
    assert checks.check_ring_rows(first, first) == []
    both = first + region(20, low, 30, high) - region(20.78, low + RING, 29.22, high - RING)
    problems = checks.check_ring_rows(both, both)
    assert len(problems) == 1 and problems[0].startswith("device row 1 has a second guard ring")


def test_every_row_of_the_latch_has_its_ring(slices):
    layers = slices["fd_ecl_latch"].layers
    boxes = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in checks.guard_rings(layers["Activ"], layers["pSD"]))
    assert boxes == [(checks.units(low), checks.units(high)) for low, high in template.ROWS]


def test_device_ring_is_not_a_guard():
    found = hand_built()
    inner = region(3.0, 8.0, 5.0, 11.0) - region(3.5, 8.5, 4.5, 10.5)
    for name in ("Activ", "pSD"):
        found.layers[name] = (found.layers[name] + inner).merged()
    assert ring_check(found) == []
    for name in ("Activ", "pSD"):
        found.layers[name] = inner
    assert ring_check(found) == ["guard ring (3, 8; 5, 11): Metal1 frame does not cover the ring"]


def test_nwell_in_ecl_slice():
    nwell = region(2.0, 46.0, 6.0, 50.0)
    assert checks.check_nwell(nwell) == ["NWell (2, 46; 6, 50) in a slice without CMOS devices"]


def test_nwell_outside_band():
    low, high = template.NWELL_BAND
    assert checks.check_nwell(region(2.0, low, 6.0, high), cmos=True) == []
    problems = checks.check_nwell(region(2.0, low - 1.0, 6.0, high), cmos=True)
    assert problems == ["NWell (2, %g; 6, %g) outside the NWell band" % (low - 1.0, low)]


@pytest.mark.parametrize("layer", checks.KEEPOUT_LAYERS)
@pytest.mark.parametrize("x1, x2", [(0.1, 0.6), (WIDTH - 0.5, WIDTH - 0.2)])
def test_shape_in_keepout(layer, x1, x2):
    found = hand_built()
    found.layers[layer] += region(x1, 20.0, x2, 21.0)
    problems = checks.check_keepout(found.layers, found.width)
    assert len(problems) == 1
    assert problems[0].startswith("%s (" % layer) and problems[0].endswith("inside the side keep-out")


def test_keepout_edge_is_allowed():
    found = hand_built()
    keepout = template.SIDE_KEEPOUT
    found.layers["Activ"] += region(keepout, 20.0, keepout + 0.5, 21.0)
    found.layers["Activ"] += region(WIDTH - keepout - 0.5, 20.0, WIDTH - keepout, 21.0)
    assert checks.check_keepout(found.layers, found.width) == []


def plate(found, x1=template.MIM_SIDE, y1=template.MIM_BAND[0], x2=WIDTH - template.MIM_SIDE,
          y2=template.MIM_BAND[1]):
    found.layers["MIM"] += region(x1, y1, x2, y2)
    found.layers["TopMetal1"] += region(x1 + 0.2, y1 + 0.45, x2 - 0.2, y2 - 0.45)
    return found


def test_mim_in_the_band_is_clean():
    found = plate(hand_built())
    assert checks.check_filter(found.layers, found.width) == []
    assert checks.check_slice(found, PORTS) == []


@pytest.mark.parametrize("edge", ["x1", "y1", "x2", "y2"])
def test_mim_past_the_band(edge):
    bounds = {"x1": template.MIM_SIDE, "y1": template.MIM_BAND[0], "x2": WIDTH - template.MIM_SIDE,
              "y2": template.MIM_BAND[1]}
    bounds[edge] += template.GRID if edge in ("x2", "y2") else -template.GRID
    found = plate(hand_built(), **bounds)
    problems = checks.check_filter(found.layers, found.width)
    assert len(problems) == 1 and problems[0].startswith("MIM (") and problems[0].endswith("outside the MIM band")


def test_two_mims_are_refused():
    found = plate(hand_built(), x2=4.0)
    found.layers["MIM"] += region(5.0, 20.0, 8.0, 30.0)
    assert checks.check_filter(found.layers, found.width) == ["2 MIM devices, the slice holds 1 at most"]
    assert checks.check_filter(found.layers, found.width, 2) == []
    found.layers["MIM"] += region(8.2, 20.0, 8.5, 30.0)
    assert checks.check_filter(found.layers, found.width, 2) == ["3 MIM devices, the slice holds 2 at most"]


@pytest.mark.parametrize("box, inside", [
    ((2.0, 30.0, 4.0, template.PLATE_TOP), True),
    ((2.0, 30.0, 4.0, template.PLATE_TOP + template.GRID), False),
    ((template.MIM_SIDE - 0.06, template.MIM_BAND[0] - 0.06, 4.0, 25.0), True),
    ((template.MIM_SIDE - 0.065, 20.0, 4.0, 25.0), False),
    ((2.0, template.MIM_BAND[0] - 0.065, 4.0, 25.0), False),
    ((5.0, 20.0, WIDTH - template.MIM_SIDE + 0.065, 25.0), False)])
def test_top_plate_reach(box, inside):
    found = plate(hand_built())
    found.layers["TopMetal1"] = (found.layers["TopMetal1"] + region(*box)).merged()
    problems = checks.check_filter(found.layers, found.width)
    if inside:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].endswith("between the straps lies outside the top plate")
