import copy
import subprocess
import textwrap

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
        values = {"Nx": device.nx} if device.model == "npn13G2" else {"w": device.w, "l": device.l}
        devices.append(NetlistDevice(device.name, device.model, device.pin_nets(), params=values))
    return devices


@pytest.mark.parametrize("cell", ["fd_ecl_latch", "fd_bias_mirror"])
def test_plan_fits_the_template(cell):
    built = design(cell)
    drawing = plan(built, netlist_devices(built))
    assert drawing.width == template.slice_width(drawing.width)
    assert all(template.CHANNEL[0] <= y <= template.CHANNEL[1] for y in drawing.tracks.values())
    reserved = [y for track in template.TRACKS for y in (track.true_y, track.comp_y)]
    assert all(abs(y - pin) > 0.4 for y in drawing.tracks.values() for pin in reserved)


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


def test_vee_on_an_upper_head_is_refused():
    built = design("fd_bias_mirror")
    devices = netlist_devices(built)
    emitter = next(device for device in devices if device.name == "RE")
    emitter.nets = ["VEE", "NE"]
    with pytest.raises(LayoutError, match="lower resistor head"):
        plan(built, devices)


def test_upper_head_on_vb_is_refused():
    built = design("fd_bias_mirror")
    devices = netlist_devices(built)
    reference = next(device for device in devices if device.name == "RREF")
    reference.nets = ["VB", "VCC"]
    with pytest.raises(LayoutError, match="VB"):
        plan(built, devices)


def test_tall_resistor_is_refused():
    built = design("fd_bias_mirror")
    devices = netlist_devices(built)
    reference = next(device for device in devices if device.name == "RREF")
    reference.params = dict(reference.params, l=30e-6)
    with pytest.raises(LayoutError, match="guard ring"):
        plan(built, devices)


def test_unknown_model_is_refused():
    built = design("fd_bias_mirror")
    devices = netlist_devices(built)
    devices[0].model = "rhigh"
    with pytest.raises(LayoutError, match="no placement"):
        plan(built, devices)


def test_full_channel_is_refused():
    from flint_divider.layout import allocate_tracks
    with pytest.raises(LayoutError, match="channel is full"):
        allocate_tracks({"N%d" % index: (0.0, 10.0) for index in range(200)})


def test_disjoint_nets_share_a_track_in_either_order():
    from flint_divider.layout import allocate_tracks
    for spans in ({"A": (0.0, 10.0), "B": (12.0, 20.0)}, {"B": (12.0, 20.0), "A": (0.0, 10.0)}):
        tracks = allocate_tracks(spans)
        assert tracks["A"] == tracks["B"]
    tracks = allocate_tracks({"A": (0.0, 10.0), "B": (10.5, 20.0)})
    assert tracks["A"] != tracks["B"]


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


def test_stack_takes_the_lowest_tracks_in_order():
    from flint_divider.layout import allocate_tracks
    spans = {"A": (0.0, 50.0), "B": (0.0, 50.0), "C": (60.0, 70.0)}
    tracks = allocate_tracks(spans, ["B", "", "A"])
    assert tracks["B"] < tracks["A"]
    # an empty track lies between B and A, and C sits above the stack and its guard
    assert tracks["A"] - tracks["B"] > template.ROUTE_PITCH * 1.5
    assert tracks["C"] > tracks["A"]


def test_image_shares_the_track_of_its_net():
    from flint_divider.layout import allocate_tracks
    spans = {"MX": (0.0, 10.0), "SX": (100.0, 110.0), "MY": (2.0, 8.0), "SY": (102.0, 108.0)}
    tracks = allocate_tracks(spans, images={"MX": "SX", "MY": "SY"})
    assert tracks["MX"] == tracks["SX"] and tracks["MY"] == tracks["SY"]
    assert tracks["MX"] != tracks["MY"]


def test_stacked_net_that_is_not_routed_is_refused():
    from flint_divider.layout import allocate_tracks
    with pytest.raises(LayoutError, match="not routed"):
        allocate_tracks({"A": (0.0, 1.0)}, ["A", "B"])


def test_div2_layout_is_a_translated_pair():
    built = design("fd_ecl_div2")
    drawing = plan(built, netlist_devices(built))
    for net, image in built.images.items():
        assert drawing.tracks[net] == drawing.tracks[image], net
