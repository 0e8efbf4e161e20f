import copy
import dataclasses
from pathlib import Path

import pytest

from flint_divider import params, template, topology, xschem
from flint_divider.cli import parameter_sets
from flint_divider.layout import array as array_layout
from flint_divider.params import ParamError
from flint_divider.topology import Port, Topology
from flint_divider.topology.array import Placed, build_row, check_junctions, row_of

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "params"
CHAIN = ROOT / "cells" / "fd_ecl_chain4" / "fd_ecl_chain4.yaml"


@pytest.fixture(scope="module")
def designs():
    names = ("fd_bias_mirror", "fd_ef_shift", "fd_ecl_div2", "fd_ecl_latch")
    return {name: topology.build(params.load(ROOT / "cells" / name / (name + ".yaml"))) for name in names}


@pytest.fixture(scope="module")
def chain(designs):
    return topology.array.build(params.load(CHAIN), designs)


def row(designs, *cells):
    """Placed slices from cell names, with ~ for a mirrored slice, or from topologies."""
    placed = []
    for index, cell in enumerate(cells):
        if isinstance(cell, Topology):
            placed.append(Placed("X%d" % (index + 1), cell))
        else:
            placed.append(Placed("X%d" % (index + 1), designs[cell.lstrip("~")], cell.startswith("~")))
    return placed


def retracked(design, names, track):
    moved = copy.deepcopy(design)
    moved.ports = [dataclasses.replace(port, track=track) if port.name in names else port for port in moved.ports]
    return moved


# parameter sets

def test_chain_loads_as_an_array():
    loaded = params.load(CHAIN)
    assert loaded.is_array
    assert loaded.slices == ["fd_bias_mirror", "fd_ef_shift", "fd_ecl_div2", "fd_ecl_div2"]


@pytest.mark.parametrize("case, text", [("array_unknown_slice", "fd_ecl_div3"), ("array_nested", "not a slice")])
def test_bad_slice_is_refused(case, text):
    path = CASES / case / "fd_ecl_chain4.yaml"
    with pytest.raises(ParamError) as caught:
        params.load(path)
    assert caught.value.key == "slices"
    assert str(path) in str(caught.value)
    assert text in str(caught.value)


def test_arrays_are_built_after_their_slices():
    order = [path.stem for path in parameter_sets([])]
    for cell in params.load(CHAIN).slices:
        assert order.index(cell) < order.index("fd_ecl_chain4")
    named = [path.stem for path in parameter_sets(["fd_ecl_chain4", "fd_ecl_div2"])]
    assert named == ["fd_ecl_div2", "fd_ecl_chain4"]


# junctions

def test_chain_junctions_are_clean(designs):
    assert check_junctions(row_of(params.load(CHAIN), designs)) == []


def test_latch_on_the_wrong_track(designs):
    latch = retracked(designs["fd_ecl_latch"], ("D", "DN"), "modulus")
    problems = check_junctions(row(designs, "fd_bias_mirror", "fd_ef_shift", "fd_ecl_div2", latch))
    assert any("X4: input D has no driver" in line for line in problems)
    assert any("X4: input DN has no driver" in line for line in problems)


def test_div2_then_latch_is_clean(designs):
    assert check_junctions(row(designs, "fd_bias_mirror", "fd_ef_shift", "fd_ecl_div2", "fd_ecl_latch")) == []


def test_reversed_shifter(designs):
    problems = check_junctions(row(designs, "fd_bias_mirror", "~fd_ef_shift", "fd_ecl_div2", "fd_ecl_div2"))
    assert "X2: input A at a right edge" in problems
    assert "X2: output B at a left edge" in problems
    assert any("X3: input CK has no driver" in line for line in problems)


def test_two_drivers(designs):
    problems = check_junctions(row(designs, "fd_ecl_div2", "~fd_ecl_div2"))
    assert any(line.startswith("two drivers on one track: X1.QB, X2.QB") for line in problems)


def test_level_a_output_on_a_level_b_input(designs):
    ports = [Port("Y", "output", "clock", "right", template.LEVEL_A),
             Port("YN", "output", "clock", "right", template.LEVEL_A),
             Port("VB", "input"), Port("VCC", "inout"), Port("VEE", "inout")]
    source = Topology("level_a_source", ports, [])
    problems = check_junctions(row(designs, source, "fd_ecl_div2"))
    assert "X2: input CK at level B is driven by X1.Y at level A" in problems
    assert "X2: input CKN at level B is driven by X1.YN at level A" in problems


def test_unabutted_array_is_refused(designs, tmp_path):
    source = tmp_path / "fd_ecl_chain4" / "fd_ecl_chain4.yaml"
    source.parent.mkdir()
    source.write_text("cell: fd_ecl_chain4\ntopology: ecl_chain4\nsupply: 3.3 V\nslices: [fd_ef_shift, fd_ef_shift]\n")
    with pytest.raises(ParamError, match="X2: input A has no driver") as caught:
        topology.array.build(params.load(source), designs)
    assert caught.value.key == "slices"


# nets and ports

def test_chain_nets(chain):
    bias, shifter, first, second = chain.devices
    assert [instance.model for instance in chain.devices] == params.load(CHAIN).slices
    assert shifter.nets["A"] == bias.nets["SP"] == "SP"
    assert shifter.nets["AN"] == bias.nets["SN"] == "SN"
    assert first.nets["CK"] == shifter.nets["B"]
    assert first.nets["CKN"] == shifter.nets["BN"]
    assert second.nets["CK"] == first.nets["QB"]
    assert second.nets["CKN"] == first.nets["QBN"]
    assert shifter.nets["MP"] == bias.nets["MP"] == "MP"
    for instance in chain.devices:
        for rail in ("VB", "VCC", "VEE"):
            assert instance.nets[rail] == rail
    assert len({first.nets["Q"], second.nets["Q"], first.nets["QB"], second.nets["QB"]}) == 4


def test_chain_ports(chain):
    assert chain.port_names() == ["SP", "SN", "CP", "CN", "MP", "MN", "Q", "QN", "QB", "QBN", "VB", "VCC", "VEE"]
    ports = {port.name: port for port in chain.ports}
    assert (ports["SP"].direction, ports["SP"].edge, ports["SP"].level) == ("input", "left", "A")
    assert (ports["QB"].direction, ports["QB"].edge, ports["QB"].level) == ("output", "right", "B")
    assert ports["CP"].direction == "inout"
    assert ports["VB"].direction == "output"


def test_feed_through_across_the_array_is_one_port(designs):
    built = build_row("feeds", row(designs, "fd_bias_mirror", "fd_bias_mirror"))
    ports = {port.name: port for port in built.ports}
    assert built.port_names() == ["SP", "SN", "CP", "CN", "MP", "MN", "VB", "VCC", "VEE"]
    assert ports["SP"].edge == "both"
    assert built.devices[0].nets["SP"] == built.devices[1].nets["SP"] == "SP"


# views

def test_netlist_compare_finds_a_swapped_clock(chain):
    devices = [xschem.NetlistDevice(instance.name[1:], instance.model, instance.pin_nets()) for instance in chain.devices]
    xschem.compare_instances(chain, devices)
    devices[3].nets[0], devices[3].nets[1] = devices[3].nets[1], devices[3].nets[0]
    with pytest.raises(xschem.XschemError, match="X4: nets"):
        xschem.compare_instances(chain, devices)


def test_slice_subcircuits_are_cut():
    lines = ["** title", ".subckt top A", "X1 A child", ".ends", "", "* expanding symbol", ".subckt child A",
             "XQ1 A A A VEE npn13G2 Nx=1", ".ends"]
    assert xschem.own_subckt(lines, "top") == lines[:4]
    with pytest.raises(xschem.XschemError, match="unexpected line"):
        xschem.own_subckt(lines + ["V1 A 0 1"], "top")


def test_array_width_is_the_sum_of_its_slices(chain):
    abstracts = {name: array_layout.read_abstract(ROOT / "cells" / name / (name + ".lef"))
                 for name in set(params.load(CHAIN).slices)}
    drawing = array_layout.plan(chain, abstracts)
    widths = [abstracts[instance.model].width for instance in chain.devices]
    assert drawing.width == pytest.approx(sum(widths))
    assert [placement.x for placement in drawing.placements] == pytest.approx([sum(widths[:index]) for index in range(4)])
    committed = array_layout.read_abstract(ROOT / "cells" / "fd_ecl_chain4" / "fd_ecl_chain4.lef")
    assert committed.width == pytest.approx(sum(widths))


def test_array_pins_sit_on_the_slice_pins(chain):
    abstracts = {name: array_layout.read_abstract(ROOT / "cells" / name / (name + ".lef"))
                 for name in set(params.load(CHAIN).slices)}
    drawing = array_layout.plan(chain, abstracts)
    pins = {(name, layer): box for name, layer, box in drawing.pins}
    assert pins[("SP", "Metal2")].tuple() == (0, 40.16, template.PIN_LENGTH, 40.48)
    assert pins[("QB", "Metal2")].x2 == pytest.approx(drawing.width)
    assert pins[("QB", "Metal2")].y1 == pytest.approx(template.CLOCK.true_y - template.PIN_WIDTH / 2)
    assert pins[("VB", template.VB_LAYER)].tuple() == (0, template.VB_RAIL[0], drawing.width, template.VB_RAIL[1])
    assert {text for text, _, _, _ in drawing.labels} == set(chain.port_names())
