import importlib.util
import math
from pathlib import Path

import pytest

from flint_divider import measure, resistors

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("filter_attenuation", ROOT / "tools" / "filter_attenuation.py")
tool = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tool)

NETLIST = """.subckt fd_ecl_div2 CK CKN Q QN QB QBN VB VCC VEE
X0 VCC VCCF VEE rppd l=1u w=9.72u b=0
X1 VCCF VEE cap_cmim w=155.52u l=19.8u
X2 q mkf1 VEE rppd l=3.8u w=0.5u b=2 ps=0.18u
.ends
"""


def sampled(function, stop=4e-9, points=4001):
    time = [stop * index / (points - 1) for index in range(points)]
    return time, [function(at) for at in time]


def test_line_of_a_sum_of_sines_by_hand():
    time, values = sampled(lambda t: 1e-3 + 3e-4 * math.sin(2 * math.pi * 4e9 * t + 0.3)
                           + 1e-4 * math.sin(2 * math.pi * 2e9 * t))
    assert measure.line_amplitude(time, values, 4e9, 0.5e-9, 8) == pytest.approx(3e-4, rel=1e-3)
    assert measure.line_amplitude(time, values, 2e9, 0.5e-9, 4) == pytest.approx(1e-4, rel=1e-3)


def test_line_outside_the_waveform_fails():
    time, values = sampled(lambda t: math.sin(2 * math.pi * 4e9 * t))
    with pytest.raises(measure.MeasureError):
        measure.line_amplitude(time, values, 4e9, 3e-9, 8)


@pytest.mark.parametrize("frequency, periods", [(0.0, 4), (4e9, 0), (4e9, 2.5)])
def test_line_needs_a_frequency_and_whole_periods(frequency, periods):
    time, values = sampled(lambda t: 0.0)
    with pytest.raises(measure.MeasureError):
        measure.line_amplitude(time, values, frequency, 0.0, periods)


def test_filter_parts_are_found_and_the_low_pass_is_computed_by_hand():
    resistor, capacitor = tool.filter_parts(NETLIST)
    assert resistor.startswith("X0") and capacitor.startswith("X1")
    ohms, farads, attenuation = tool.first_order(resistor, capacitor, 4e9)
    assert ohms == pytest.approx(resistors.resistance("rppd", 9.72e-6, 1e-6))
    assert farads == pytest.approx(1.5e-15 * 155.52 * 19.8 + 40e-18 * 2 * (155.52 + 19.8))
    assert attenuation == pytest.approx(1 / math.sqrt(1 + (2 * math.pi * 4e9 * ohms * farads) ** 2))


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("X1 VCCF VEE cap_cmim w=155.52u l=19.8u\n", ""), "0 cap_cmim devices hold VCCF"),
    (NETLIST.replace("X0 VCC VCCF", "X0 VCC NODE"), "no rppd"),
    (NETLIST.replace("X1 VCCF VEE", "X1 VCC VEE"), "0 cap_cmim devices hold VCCF"),
    (NETLIST + "X3 VCCF VEE cap_cmim w=2u l=2u\n", "2 cap_cmim devices hold VCCF"),
])
def test_a_netlist_without_one_filter_fails(netlist, message):
    with pytest.raises(tool.FilterError, match=message):
        tool.filter_parts(netlist)


def test_a_reservoir_on_another_node_is_not_the_filter():
    resistor, capacitor = tool.filter_parts(NETLIST + "X4 skc VEE cap_cmim w=15.695u l=19u\n")
    assert capacitor.startswith("X1")


def test_garbled_filter_size_fails():
    resistor, capacitor = tool.filter_parts(NETLIST)
    with pytest.raises(tool.FilterError, match="sizes"):
        tool.first_order(resistor.replace("w=9.72u", "w=wide"), capacitor, 4e9)
