import copy
import re
import subprocess
import textwrap
from pathlib import Path

import pytest

from flint_divider import params, template, topology
from flint_divider.layout import LayoutError, geometry, plan
from flint_divider.layout.script import klayout_environment
from flint_divider.xschem import NetlistDevice


def design(cell):
    return topology.build(params.load("cells/%s/%s.yaml" % (cell, cell)))


def netlist_devices(topology_):
    devices = []
    for device in topology_.devices:
        values = {"Nx": device.nx} if device.model == "npn13G2" else {"w": device.w, "l": device.l, "b": device.b}
        devices.append(NetlistDevice(device.name, device.model, device.pin_nets(), params=values))
    return devices


CELLS = ["fd_bias_mirror", "fd_ecl_latch", "fd_ef_shift", "fd_ecl_div2"]


def drawn(cell):
    built = design(cell)
    return built, plan(built, netlist_devices(built))


@pytest.mark.parametrize("cell", CELLS)
def test_plan_fits_the_template(cell):
    built, drawing = drawn(cell)
    assert drawing.width == template.slice_width(drawing.width)
    pins = template.pin_heights()
    for net, (channel, height, layer) in drawing.tracks.items():
        assert layer in (template.TRACK_LAYER, template.UPPER_TRACK_LAYER)
        assert height in template.track_heights(channel, layer), net
        if layer == template.TRACK_LAYER and net not in built.port_names():
            continue
        if layer == template.TRACK_LAYER:
            assert all(abs(height - pin) > 0.4 or pin == layout_pin(built, net) for pin in pins), net


def layout_pin(built, net):
    from flint_divider.layout import track_y
    return track_y(next(port for port in built.ports if port.name == net))


@pytest.mark.parametrize("cell, limit", [("fd_ecl_latch", 90.0), ("fd_ecl_div2", 170.0)])
def test_width_limit(cell, limit):
    _, drawing = drawn(cell)
    assert drawing.width <= limit
    lef = Path("cells/%s/%s.lef" % (cell, cell)).read_text()
    size = float(re.search(r"SIZE (\S+) BY", lef).group(1))
    assert size == drawing.width


def centres(drawing):
    found = {}
    for instance in drawing.instances:
        if instance.pcell in ("npn13G2", "rppd", "rsil"):
            x1, _, x2, _ = geometry.npn_outline(instance.params["Nx"]) if instance.pcell == "npn13G2" else \
                geometry.res_outline(float(instance.params["w"][:-1]), float(instance.params["l"][:-1]),
                                     instance.params["b"])
            turn = -1 if instance.mirrored else 1
            found[instance.name] = (instance.x + turn * (x1 + x2) / 2, instance.y)
    return found


def test_latch_halves_are_mirror_images():
    _, drawing = drawn("fd_ecl_latch")
    found = centres(drawing)
    axis = (found["QD1"][0] + found["QD2"][0]) / 2
    for name, (x, y) in found.items():
        if name[-1] == "1":
            image = name[:-1] + "2"
            assert found[image][0] == pytest.approx(2 * axis - x, abs=0.01), name
            assert found[image][1] == pytest.approx(y, abs=0.001), name


def test_div2_slave_is_the_master_translated():
    _, drawing = drawn("fd_ecl_div2")
    found = centres(drawing)
    shift = found["SQT"][0] - found["MQT"][0]
    assert shift > 0
    for name, (x, y) in found.items():
        if name.startswith("M"):
            image = "S" + name[1:]
            assert found[image][0] == pytest.approx(x + shift, abs=0.001), name
            assert found[image][1] == y, name
    for net, (channel, height, layer) in drawing.tracks.items():
        if net.startswith("M") and "S" + net[1:] in drawing.tracks:
            assert drawing.tracks["S" + net[1:]] == (channel, height, layer), net


def test_latch_rows_follow_the_floorplan():
    from flint_divider.layout import floorplan
    _, drawing = drawn("fd_ecl_latch")
    found = centres(drawing)
    for index, row in enumerate(floorplan.LATCH):
        low, high = template.ROWS[index]
        for name in row:
            assert low < found[name][1] < high, name
        xs = [found[name][0] for name in row]
        assert xs == sorted(xs)


def test_missing_device_is_refused():
    built = design("fd_ecl_latch")
    devices = netlist_devices(built)[1:]
    with pytest.raises(LayoutError, match="not in the netlist"):
        plan(built, devices)


def test_extra_device_is_refused():
    built = design("fd_ecl_latch")
    devices = netlist_devices(built)
    devices.append(NetlistDevice("QX", "npn13G2", ["VCC", "XP", "Q", "VEE"], params={"Nx": 1}))
    with pytest.raises(LayoutError, match="not in the topology"):
        plan(built, devices)


def test_substrate_off_vee_is_refused():
    built = design("fd_ecl_latch")
    devices = netlist_devices(built)
    first = next(device for device in devices if device.model == "npn13G2")
    first.nets = first.nets[:3] + ["VCC"]
    with pytest.raises(LayoutError, match="substrate"):
        plan(built, devices)


def bias_device(name):
    """The bias mirror's design, its netlist devices and one of them, to be changed by a test."""
    built = design("fd_bias_mirror")
    devices = netlist_devices(built)
    return built, devices, next(device for device in devices if device.name == name)


def test_vee_on_an_upper_head_is_refused():
    built, devices, emitter = bias_device("RE")
    emitter.nets = ["VEE", "NE"]
    with pytest.raises(LayoutError, match="lower resistor head"):
        plan(built, devices)


def test_upper_head_on_vb_is_refused():
    built, devices, reference = bias_device("RREF")
    reference.nets = ["VB", "VCC"]
    with pytest.raises(LayoutError, match="VB"):
        plan(built, devices)


def test_resistor_too_tall_for_a_ringed_row_is_refused():
    built, devices, emitter = bias_device("RE")
    emitter.params = dict(emitter.params, l=9e-6)
    with pytest.raises(LayoutError, match="RE reaches above the guard ring"):
        plan(built, devices)


def test_unknown_model_is_refused():
    built = design("fd_bias_mirror")
    devices = netlist_devices(built)
    devices[0].model = "rhigh"
    with pytest.raises(LayoutError, match="no placement"):
        plan(built, devices)


def test_full_channel_is_refused():
    from flint_divider.layout import allocate_tracks
    with pytest.raises(LayoutError, match="channel 0 is full"):
        allocate_tracks({"N%d" % index: (0, 0.0, 10.0) for index in range(200)})


def test_disjoint_nets_share_a_track_in_either_order():
    from flint_divider.layout import allocate_tracks
    for requests in ({"A": (0, 0.0, 10.0), "B": (0, 12.0, 20.0)}, {"B": (0, 12.0, 20.0), "A": (0, 0.0, 10.0)}):
        tracks = allocate_tracks(requests)
        assert tracks["A"] == tracks["B"]
    tracks = allocate_tracks({"A": (0, 0.0, 10.0), "B": (0, 10.3, 20.0)})
    assert tracks["A"] != tracks["B"]


def test_long_nets_take_the_upper_layer_apart():
    from flint_divider.layout import LONG_NET, allocate_tracks
    requests = {"A": (1, 0.0, LONG_NET + 1), "B": (1, 5.0, LONG_NET + 6), "C": (1, 0.0, LONG_NET - 1)}
    tracks = allocate_tracks(requests)
    assert tracks["A"][2] == tracks["B"][2] == template.UPPER_TRACK_LAYER
    assert abs(tracks["A"][1] - tracks["B"][1]) > 2 * template.ROUTE_PITCH
    assert tracks["C"][2] == template.TRACK_LAYER


def test_complement_takes_the_farthest_track():
    from flint_divider.layout import allocate_tracks
    requests = {"A": (1, 0.0, 30.0), "AN": (1, 0.0, 29.0)}
    tracks = allocate_tracks(requests, complements=[("A", "AN")])
    heights = template.track_heights(1, tracks["A"][2])
    assert {tracks["A"][1], tracks["AN"][1]} == {heights[0], heights[-1]}


def test_stub_from_below_puts_its_net_under_the_stub_from_above_in_either_order():
    from flint_divider.layout import allocate_tracks
    requests = {"A": (1, 0.0, 5.0), "B": (1, 5.0, 10.0)}
    for low, high in (("A", "B"), ("B", "A")):
        stubs = {low: [(5.0, "below")], high: [(5.1, "above")]}
        tracks = allocate_tracks(requests, stubs=stubs)
        assert tracks[high][1] - tracks[low][1] > template.ROUTE_PITCH


def test_stubs_in_a_cycle_are_refused():
    from flint_divider.layout import allocate_tracks
    requests = {"A": (1, 0.0, 10.0), "B": (1, 0.0, 10.0)}
    stubs = {"A": [(2.0, "below"), (8.0, "above")], "B": [(2.0, "above"), (8.0, "below")]}
    with pytest.raises(LayoutError, match="cycle"):
        allocate_tracks(requests, stubs=stubs)


def test_upper_track_keeps_clear_of_a_vcc_column():
    from flint_divider.layout import allocate_tracks
    top = template.track_heights(1, template.UPPER_TRACK_LAYER)[-1]
    tracks = allocate_tracks({"A": (1, 0.0, 40.0)}, columns=[(20.0, 0.0)])
    assert tracks["A"][2] == template.TRACK_LAYER
    tracks = allocate_tracks({"A": (1, 0.0, 40.0)}, columns=[(20.0, top + 1.0)])
    assert tracks["A"][2] == template.UPPER_TRACK_LAYER


PLATE = (19.1, 39.3)


@pytest.mark.parametrize("shift, covered", [(0.0, False), (0.005, True)])
def test_a_track_at_the_edge_of_a_plate(shift, covered):
    from flint_divider.layout import under_plate
    low, high = PLATE
    upper = template.UPPER_TRACK_LAYER
    below = low - template.ROUTE_WIDTH / 2 + shift
    above = high + template.ROUTE_WIDTH / 2 - shift
    assert under_plate((1, below, upper), [PLATE]) == covered
    assert under_plate((1, above, upper), [PLATE]) == covered
    assert not under_plate((1, (low + high) / 2, template.TRACK_LAYER), [PLATE])
    assert not under_plate((1, (low + high) / 2, upper), [])


def test_long_net_under_a_plate_takes_the_lower_layer_first():
    from flint_divider.layout import LONG_NET, allocate_tracks
    requests = {"A": (1, 0.0, LONG_NET + 1)}
    assert allocate_tracks(requests)["A"][2] == template.UPPER_TRACK_LAYER
    assert allocate_tracks(requests, plates=[PLATE])["A"][2] == template.TRACK_LAYER

    # with every lower track blocked, it takes the upper layer under the plate
    blocked = {"A": template.track_heights(1, template.TRACK_LAYER)}
    tracks = allocate_tracks(requests, blocked=blocked, plates=[PLATE])
    assert tracks["A"][2] == template.UPPER_TRACK_LAYER


@pytest.mark.parametrize("first_height, expected", [(39.84, 40.8), (41.28, 40.32)])
def test_crowded_long_net_takes_the_track_beside_the_shorter_overlap(first_height, expected):
    # a column keeps the long nets on the four lowest Metal4 tracks clear of
    # the plate, and B and C find no clear track on either layer. B takes the
    # track farthest from A, and C sits beside the net it overlaps less, B
    # over 19 um rather than A over 59 um
    from flint_divider.layout import allocate_tracks
    requests = {"A": (2, 0.0, 100.0), "B": (2, 40.0, 100.0), "C": (2, 0.0, 59.0)}
    lower = template.track_heights(2, template.TRACK_LAYER)
    blocked = {"B": lower, "C": lower}
    levels = {"A": [(0.0, first_height)]}
    tracks = allocate_tracks(requests, blocked=blocked, columns=[(50.0, 42.0)], levels=levels, plates=[PLATE])
    assert {net: tracks[net][2] for net in requests} == dict.fromkeys(requests, template.UPPER_TRACK_LAYER)
    assert abs(tracks["B"][1] - tracks["A"][1]) == pytest.approx(3 * template.ROUTE_PITCH)
    assert tracks["A"][1] == first_height and tracks["C"][1] == expected
    assert abs(tracks["C"][1] - tracks["B"][1]) == pytest.approx(template.ROUTE_PITCH)


def test_reservoir_net_takes_the_least_crowded_upper_track_over_its_island():
    # A, B and C take clear Metal4 tracks four pitches apart, and no Metal4
    # track is clear for R. A signal net takes the empty Metal2 track clear of
    # the VCC strap; the reservoir's net R stays on Metal4, takes the track
    # with the fewest neighbours there, under the strap, and never drops
    # under its island
    from flint_divider.layout import allocate_tracks, under_strap
    requests = {"A": (2, 0.0, 100.0), "B": (2, 0.0, 100.0), "C": (2, 0.0, 100.0), "R": (2, 10.0, 60.0)}
    levels = {"A": [(0.0, 40.8)], "B": [(0.0, 42.72)], "C": [(0.0, 44.64)], "R": [(20.0, 41.0)]}
    lowest = template.PLATE_ISLAND[1] + template.METAL_SPACE + template.ROUTE_WIDTH / 2
    signal = allocate_tracks(requests, levels=levels, plates=[PLATE])
    assert [signal[net][1] for net in "ABC"] == [40.8, 42.72, 44.64]
    assert signal["R"] == (2, 41.76, template.TRACK_LAYER) and not under_strap(signal["R"])
    tracks = allocate_tracks(requests, levels=levels, plates=[PLATE], upper_only={"R": lowest})
    assert tracks["R"] == (2, 45.6, template.UPPER_TRACK_LAYER) and under_strap(tracks["R"])
    assert {net: tracks[net] for net in "ABC"} == {net: signal[net] for net in "ABC"}

    # a floor over the channel's top leaves no track
    with pytest.raises(LayoutError, match="channel 2 is full at net R"):
        allocate_tracks(requests, levels=levels, plates=[PLATE], upper_only={"R": 45.65})


def test_long_net_takes_a_channel_clear_of_the_plate():
    from flint_divider.layout import LONG_NET, Terminal, choose_channel
    middle = sum(template.channels()[1]) / 2
    for length, plates, channel in ((LONG_NET, [], 1), (LONG_NET, [PLATE], 0), (LONG_NET - 0.5, [PLATE], 1)):
        terminals = [Terminal("Q1", "B", "N", 0.0, middle, "npn", 1), Terminal("Q2", "B", "N", length, middle, "npn", 1)]
        assert choose_channel("N", terminals, {}, plates) == channel


def test_shapes_of_two_nets_too_close_are_refused():
    from flint_divider.layout import Drawing, spacing_problems
    from flint_divider.layout.geometry import Box
    for first, second in (("A", "B"), ("B", "A")):
        drawing = Drawing("probe")
        drawing.add("Metal3", Box(0, 0, 0.24, 5), first)
        drawing.add("Metal3", Box(0.45, 0, 0.69, 5), second)
        assert spacing_problems(drawing) == []
        drawing.add("Metal3", Box(0.445, 6, 0.685, 8), first)
        drawing.add("Metal3", Box(0.24 + 0.205, 6, 0.685, 7), second)
        assert len(spacing_problems(drawing)) == 1


PROBE = textwrap.dedent('''
    import pya
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    def extent(cell, number, datatype):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
        box = region.bbox()
        return "%.3f %.3f %.3f %.3f" % (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    for nx in (1, 2, 8):
        cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
        print("npn", nx, "outline", extent(cell, 14, 0))
        print("npn", nx, "metal2", extent(cell, 10, 0))
        for piece in pya.Region(cell.begin_shapes_rec(layout.layer(8, 2))).each():
            box = piece.bbox()
            print("npn", nx, "pin", "%.3f %.3f %.3f %.3f" % (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "2u"})
    print("rppd outline", extent(cell, 111, 0))
    for piece in pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).each():
        box = piece.bbox()
        print("rppd head", "%.3f %.3f %.3f %.3f" % (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
''')


@pytest.fixture(scope="module")
def pcell_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pcells")
    probe = folder / "probe.py"
    probe.write_text(PROBE)
    environment = dict(klayout_environment(), TMPDIR=str(folder))
    result = subprocess.run(["klayout", "-zz", "-r", str(probe)], capture_output=True, text=True,
                            env=environment, timeout=300)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def numbers(line):
    return [float(value) for value in line.split()[-4:]]


@pytest.mark.parametrize("nx", [1, 2, 8])
def test_npn_geometry_matches_the_pcell(pcell_report, nx):
    outline = [line for line in pcell_report if line.startswith("npn %d outline" % nx)]
    assert numbers(outline[0]) == pytest.approx(geometry.npn_outline(nx), abs=1e-3)
    metal2 = numbers([line for line in pcell_report if line.startswith("npn %d metal2" % nx)][0])
    assert (metal2[1], metal2[3]) == pytest.approx(geometry.NPN_EMITTER_Y, abs=1e-3)
    assert (metal2[0], metal2[2]) == pytest.approx((-geometry.NPN_STRIP_END,
                                                    geometry.npn_span(nx) + geometry.NPN_STRIP_END), abs=1e-3)

    pins = sorted(numbers(line) for line in pcell_report if line.startswith("npn %d pin" % nx))
    base, collector = pins
    assert (base[1], base[3]) == pytest.approx(geometry.NPN_BASE_Y, abs=1e-3)
    assert (collector[1], collector[3]) == pytest.approx(geometry.NPN_COLLECTOR_Y[min(nx, 2)], abs=1e-3)
    for pin, box in (("C", collector), ("B", base)):
        x, y = geometry.npn_terminal(nx, pin)
        assert box[0] + 0.15 <= x <= box[2] - 0.15
        assert box[1] < y < box[3]


def test_resistor_geometry_matches_the_pcell(pcell_report):
    outline = numbers([line for line in pcell_report if line.startswith("rppd outline")][0])
    assert outline == pytest.approx(geometry.res_outline(0.5, 2.0), abs=1e-3)
    heads = sorted(numbers(line) for line in pcell_report if line.startswith("rppd head"))
    for pin, head in zip(("M", "P"), heads):
        x, y = geometry.res_terminal(0.5, 2.0, pin)
        assert head[0] < x < head[2] and head[1] < y < head[3]


# a straight resistor and bent ones as the layout writer places them, one of
# them turned over as in the right half of a row, each 20 um from the last
BENT = [("RA", 0, False), ("RB", 2, False), ("RC", 2, True), ("RD", 4, True)]


def test_bent_resistors_have_their_heads_where_the_router_takes_them(tmp_path):
    import klayout.db as db
    from flint_divider.layout import Drawing, Placed, instance_of, script, terminals_of

    placed = [Placed(NetlistDevice(name, "rppd", [name + "P", name + "M"],
                                   params={"w": 0.5e-6, "l": 3.0e-6, "b": float(bends)}), 2, 20.0 * index, 10.0, turned)
              for index, (name, bends, turned) in enumerate(BENT)]
    drawing = Drawing("fd_probe")
    drawing.instances = [instance_of(item) for item in placed]
    assert [instance.mirrored for instance in drawing.instances] == [False, False, True, True]
    gds = script.run(script.write(drawing, tmp_path / "fd_probe.py", "tests"), tmp_path / "fd_probe.gds")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(number, datatype, item):
        window = db.Box(round((item.x - 5) * 1000), 0, round((item.x + 15) * 1000), 30000)
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))) & db.Region(window)

    for item in placed:
        x1, y1, x2, y2 = geometry.res_outline(0.5, 3.0, int(item.device.params["b"]))
        box = region(111, 0, item).bbox()
        assert (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) == \
            pytest.approx((item.x + x1, item.y + y1, item.x + x2, item.y + y2), abs=1e-3), item.device.name
        heads = region(8, 0, item)
        for terminal in terminals_of("fd_probe", item):
            spot = db.Box(round((terminal.x - 0.1) * 1000), round((terminal.y - 0.1) * 1000),
                          round((terminal.x + 0.1) * 1000), round((terminal.y + 0.1) * 1000))
            assert (db.Region(spot) - heads).is_empty(), (item.device.name, terminal.pin)
        upper = next(terminal for terminal in terminals_of("fd_probe", item) if terminal.pin == "P")
        lower = next(terminal for terminal in terminals_of("fd_probe", item) if terminal.pin == "M")
        assert upper.y > lower.y
        if item.device.params["b"]:
            assert (upper.x < lower.x) == item.mirrored, item.device.name


def test_odd_bends_are_refused():
    with pytest.raises(ValueError, match="odd b"):
        geometry.res_height(0.5, 3.0, 1)


def test_div2_layout_is_a_translated_pair():
    from flint_divider.layout import floorplan
    built = design("fd_ecl_div2")
    drawing = plan(built, netlist_devices(built))
    layout = floorplan.plan(built)
    assert layout.images
    for net, image in layout.images.items():
        assert drawing.tracks[net] == drawing.tracks[image], net


def test_complement_pin_columns_are_apart():
    from flint_divider.layout import pin_slots
    from flint_divider.topology import Port
    pairs = [Port("D", "input", "signal", "left"), Port("DN", "input", "signal", "left"),
             Port("CK", "input", "clock", "left"), Port("CKN", "input", "clock", "left")]
    assert pin_slots(pairs) == {"D": 0, "CK": 1, "DN": 2, "CKN": 3}
    assert pin_slots(pairs[2:]) == {"CK": 0, "CKN": 2}
    assert pin_slots(list(reversed(pairs[2:]))) == {"CK": 0, "CKN": 2}
    with pytest.raises(LayoutError, match="pairs"):
        pin_slots(pairs[:1] + pairs[2:])


@pytest.mark.parametrize("cell", ["fd_ecl_latch", "fd_ecl_div2", "fd_ef_shift"])
def test_edge_pairs_have_equal_tracks(cell):
    built, drawing = drawn(cell)
    names = built.port_names()
    for net in names:
        if net + "N" not in names or net not in drawing.tracks:
            continue
        spans = []
        for name in (net, net + "N"):
            _, height, layer = drawing.tracks[name]
            spans.append([(box.x1, box.x2) for box, owner in drawing.owners[layer]
                          if owner == name and abs((box.y1 + box.y2) / 2 - height) < 1e-6 and box.y2 - box.y1 < 0.3])
        assert len(spans[0]) == len(spans[1]) == 1, net
        assert spans[0][0] == pytest.approx(spans[1][0], abs=1e-6), net


@pytest.mark.parametrize("cell", CELLS)
def test_no_device_under_the_vdd_band(cell):
    _, drawing = drawn(cell)
    for instance in drawing.instances:
        if instance.pcell == "npn13G2":
            top = instance.y + geometry.npn_outline(instance.params["Nx"])[3]
            assert top < template.VDD_BAND[0], instance.name


def test_reference_resistor_stops_below_the_pin_tracks():
    built, devices, reference = bias_device("RREF")
    plan(built, devices)
    reference.params = dict(reference.params, l=22e-6)
    with pytest.raises(LayoutError, match="RREF reaches above the row above"):
        plan(built, devices)


@pytest.mark.parametrize("draw", ["vertical", "horizontal"])
@pytest.mark.parametrize("length", [0.0, 0.2, 2.0])
def test_short_wires_grow_to_the_minimum_area(draw, length):
    from flint_divider import layout

    drawing = layout.Drawing("cell")
    if draw == "vertical":
        layout.vertical(drawing, "Metal3", 10.0, 20.0, 20.0 + length)
    else:
        layout.horizontal(drawing, "Metal2", 20.0, 10.0, 10.0 + length)
    layer = "Metal3" if draw == "vertical" else "Metal2"
    (box,) = drawing.shapes[layer]
    area = (box.x2 - box.x1) * (box.y2 - box.y1)
    assert area >= layout.MIN_AREA - 1e-9
    # the wire grows about its middle
    middle = ((box.x1 + box.x2) / 2, (box.y1 + box.y2) / 2)
    expected = (10.0, 20.0 + length / 2) if draw == "vertical" else (10.0 + length / 2, 20.0)
    assert middle == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("gap, filled", [(0.05, True), (0.2, True), (0.21, False)])
def test_notch_between_columns_of_one_net_is_filled(gap, filled):
    from flint_divider import layout

    drawing = layout.Drawing("cell")
    left = layout.Box(10.0, 0.0, 10.2, 20.0)
    right = layout.Box(10.2 + gap, 5.0, 10.4 + gap, 30.0)
    drawing.add("Metal4", left, "VCC")
    drawing.add("Metal4", right, "VCC")
    drawing.add("Metal4", layout.Box(11.0, 0.0, 11.2, 20.0), "Q")
    layout.fill_notches(drawing, "Metal4")
    added = [box for box, net in drawing.owners["Metal4"] if box not in (left, right) and net == "VCC"]
    if filled:
        (box,) = added
        assert (box.x1, box.y1, box.x2, box.y2) == pytest.approx((10.2, 5.0, 10.2 + gap, 20.0))
    else:
        assert added == []
    # a shape of another net is never joined
    assert not [box for box, net in drawing.owners["Metal4"] if net == "Q" and box.x1 < 11.0]
