import math
import os
import sys
from pathlib import Path

import pytest

from flint_divider import measure, spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import kit_div2  # noqa: E402

VDD = 1.2
RATE = 2e9
SETTLE = 0.5e-9
CYCLES = 4
STEP = 2e-12


@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def square(time, frequency, delay=0.0):
    half = 0.5 / frequency
    return [VDD / 2 if math.floor((at - delay) / half) % 2 == 0 else -VDD / 2 for at in time]


def write(path, rows):
    lines = ["time clock divided"] + [" ".join("%.12e" % value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def waveform(path, ratio=2, stop=None, clock_rate=RATE):
    stop = stop or SETTLE + 2 * CYCLES / RATE + 2 / RATE
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    clock = square(time, clock_rate, delay=10e-12)
    if ratio:
        divided = square(time, RATE / ratio, delay=30e-12)
    else:
        divided = [-VDD / 2] * len(time)
    return write(path, zip(time, clock, divided))


# waveforms

@pytest.mark.parametrize("ratio, count, verdict", [(2, 2, True), (4, 4, False), (1, 1, False), (0, None, False)])
def test_ratio_is_judged(tmp_path, ratio, count, verdict):
    path = waveform(tmp_path / "wave.txt", ratio)
    assert kit_div2.judge(path, RATE, VDD, SETTLE, CYCLES) == (count, verdict)


def test_garbled_waveform_fails(tmp_path):
    path = waveform(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        kit_div2.judge(path, RATE, VDD, SETTLE, CYCLES)


def test_truncated_waveform_fails(tmp_path):
    path = waveform(tmp_path / "wave.txt", stop=SETTLE + CYCLES / RATE)
    with pytest.raises(measure.MeasureError, match="short of"):
        kit_div2.judge(path, RATE, VDD, SETTLE, CYCLES)


def test_clock_short_of_crossings_fails(tmp_path):
    # a clock at half the rate is a broken drive, not a divider that fails
    path = waveform(tmp_path / "wave.txt", clock_rate=RATE / 2)
    with pytest.raises(measure.MeasureError, match="clock crossed"):
        kit_div2.judge(path, RATE, VDD, SETTLE, CYCLES)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        kit_div2.judge(tmp_path / "wave.txt", RATE, VDD, SETTLE, CYCLES)


# LEF size

LEF = """MACRO other
  SIZE 1.0 BY 3.78 ;
END other
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 13.5 BY 3.5 ;
END sg13g2_dfrbp_1
"""


def test_size_of_the_named_macro_is_read(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    assert kit_div2.lef_size(path, "sg13g2_dfrbp_1") == (13.5, 3.5)


@pytest.mark.parametrize("text, message", [
    (LEF.replace("  SIZE 13.5 BY 3.5 ;\n", ""), "no SIZE"),
    (LEF.replace("13.5 BY", "13.5x BY"), "cannot read"),
    (LEF.replace("BY 3.5 ;", "3.5 ;"), "cannot read"),
    (LEF.replace("13.5 BY", "0 BY"), "a size of"),
])
def test_missing_or_garbled_size_fails(tmp_path, text, message):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        kit_div2.lef_size(path, "sg13g2_dfrbp_1")


def test_kit_lef_holds_the_cell():
    width, height = kit_div2.lef_size(kit_div2.kit_paths().lef, kit_div2.CELL)
    assert width > 0 and height > 0


# figures

@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(measure.MeasureError):
        kit_div2.figure("power_mw_tt", value)


# runs

def test_short_run_divides_at_tt(tmp_path):
    corner = kit_div2.CORNERS["tt"]
    kit = kit_div2.kit_paths()
    kit_div2.check_kit(kit, corner)
    path = kit_div2.simulate_rate(kit, corner, RATE, tmp_path, SETTLE, CYCLES)
    assert kit_div2.judge(path, RATE, corner.vdd, SETTLE, CYCLES) == (2, True)


def test_run_without_models_fails(tmp_path):
    # the section is there but empty, so ngspice finds no MOS model and the run must fail
    models = tmp_path / "cornerMOSlv.lib"
    models.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    kit = kit_div2.Kit(models, kit_div2.kit_paths().cells, kit_div2.kit_paths().lef)
    with pytest.raises(spice.SimulationError):
        kit_div2.simulate_rate(kit, kit_div2.CORNERS["tt"], RATE, tmp_path / "run", SETTLE, CYCLES)


def test_kit_without_the_corner_fails(tmp_path):
    models = tmp_path / "cornerMOSlv.lib"
    models.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    kit = kit_div2.Kit(models, kit_div2.kit_paths().cells, kit_div2.kit_paths().lef)
    with pytest.raises(measure.MeasureError, match="mos_ss"):
        kit_div2.check_kit(kit, kit_div2.CORNERS["ss"])


def test_bench_without_a_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        kit_div2.main(["--corner", "tt", "--folder", str(tmp_path / "runs")])


def test_bench_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        kit_div2.kit_paths()


def test_waveform_of_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    waveform(tmp_path / "wave.txt")
    monkeypatch.setattr(spice, "run", lambda *arguments, **options: {"tran_end_s": 1.0})
    path = kit_div2.simulate_rate(kit_div2.kit_paths(), kit_div2.CORNERS["tt"], RATE, tmp_path, SETTLE, CYCLES)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        kit_div2.judge(path, RATE, VDD, SETTLE, CYCLES)
