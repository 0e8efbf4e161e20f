import importlib.util
import os
import re
from pathlib import Path

import pytest

from flint_divider import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/vce"

spec = importlib.util.spec_from_file_location("vce", ROOT / "benches/vce.py")
vce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vce)

PAIR_NETS = "in out vcc 0".split()


# one clock rate is enough where a test is about the bench, not the figure
SHORT = (10e9,)


def pair_stimulus():
    return vce.Stimulus("in out vcc 0", 0.5e-9, 1e-12, ["vcc vcc 0 {vdd}", "vin in 0 {vdd - vbe - 0.8}"])


def latch_netlist(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / cell / (cell + ".spice")).read_text()
                               for cell in ("fd_ecl_latch", "fd_bias_mirror")))
    return netlist


def waveform(lines, name):
    """Corners of a PWL source of the bench, as time and logic level."""
    start = next(index for index, line in enumerate(lines) if line.split()[0] == name)
    end = lines.index("+ )", start)
    corners = re.findall(r"(\S+) \{([^}]*)\}", " ".join(line[1:] for line in lines[start + 1:end]))
    return [(float(time), vce.SWITCH_LEVELS.index(level)) for time, level in corners]


def figures(output):
    return {match.group(1): float(match.group(2)) for match in map(spice.FIGURE.match, output.splitlines()) if match}


def edges(corners):
    """Middle of each edge, with the level it goes to."""
    return [((first + second) / 2, after) for (first, before), (second, after) in zip(corners, corners[1:])
            if before != after]


@pytest.fixture
def kit(tmp_path, monkeypatch):
    models = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2/libs.tech/ngspice"
    assert (models / "models/cornerHBT.lib").is_file(), "the kit's ngspice models are missing"

    # rppd is an r3_cmc device, which ngspice loads from the kit's osdi folder
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ng_nomodcheck\nosdi %s\n" % (models / "osdi/r3_cmc.osdi"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))

    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        "* tt",
        ".lib %s/models/cornerRES.lib res_typ" % models,
        ".lib %s/models/cornerCAP.lib cap_typ" % models,
        ".lib %s/models/cornerHBT.lib hbt_typ" % models,
        ".temp 27", ".param vdd=3.3", ".param vdd_cmos=1.2", ".param vbe=0.79", ""]))
    return header


def devices(name, cell="fd_test_pair", nets=PAIR_NETS):
    return vce.transistors(vce.read_netlist((CASES / name).read_text()), cell, nets)


def test_every_transistor_is_found_and_mapped():
    found = {device.name: device for device in devices("pair.spice")}
    assert sorted(found) == ["xqa", "xqb"]
    assert (found["xqa"].collector, found["xqa"].base, found["xqa"].emitter) == ("vcc", "in", "out")
    assert (found["xqb"].collector, found["xqb"].base, found["xqb"].emitter) == ("xdut.nc", "in", "xdut.ne")


def test_transistors_of_inner_instances_are_found():
    found = {device.name: device for device in devices("hierarchy.spice", "fd_test_top")}
    assert sorted(found) == ["xmirror.xqr", "xpair.xqa", "xpair.xqb"]
    assert (found["xpair.xqb"].collector, found["xpair.xqb"].emitter) == ("xdut.xpair.nc", "xdut.xpair.ne")
    assert (found["xmirror.xqr"].collector, found["xmirror.xqr"].emitter) == ("xdut.vb", "xdut.xmirror.ne")
    assert found["xpair.xqa"].collector == "vcc"


def test_emitter_on_ground_port_reads_zero():
    found = devices("hierarchy.spice", "fd_test_mirror", "vb vcc 0".split())
    assert vce.voltage(found[0].emitter) == "v(xdut.ne)"
    assert vce.voltage("0") == "0"


def test_collector_that_reaches_nothing_fails():
    with pytest.raises(vce.NetlistError, match="nfloat"):
        devices("unreachable.spice")


def test_netlist_without_transistors_fails():
    with pytest.raises(vce.NetlistError, match="npn13g2"):
        devices("resistors.spice")


def test_missing_cell_fails():
    with pytest.raises(vce.NetlistError, match="fd_ecl_latch"):
        devices("pair.spice", "fd_ecl_latch")


def test_unreadable_line_fails():
    with pytest.raises(vce.NetlistError, match="line 3"):
        vce.read_netlist(".subckt fd_test_pair IN OUT\nX0 IN OUT rppd l=1u\nQ1 IN OUT 0 npn\n.ends\n")


def test_largest_is_taken_in_either_order():
    low = (vce.Transistor("xqb", "xdut.nc", "in", "xdut.ne"), 1.1, 1.0)
    high = (vce.Transistor("xqa", "vcc", "in", "out"), 1.4, 1.3)
    assert vce.largest([low, high]) == (high[0], 1.4)
    assert vce.largest([high, low]) == (high[0], 1.4)


def test_simulated_largest_is_taken_in_either_order(kit, tmp_path):
    text = (CASES / "pair.spice").read_text()
    first, second = "XQA VCC IN OUT VEE npn13g2 nx=1\n", "XQB nc IN ne VEE npn13g2 nx=1\n"
    assert first + second in text
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(first + second, second + first))

    runs = []
    for netlist in (CASES / "pair.spice", swapped):
        results, _ = vce.measure(kit, netlist, "fd_test_pair", tmp_path / netlist.stem, pair_stimulus())
        runs.append(({device.name: value for device, value, _ in results}, vce.largest(results)))

    (values, (device, value)), (swapped_values, (swapped_device, swapped_value)) = runs
    assert values == pytest.approx(swapped_values, abs=1e-6)
    assert abs(values["xqa"] - values["xqb"]) > 0.1
    assert device.name == swapped_device.name == max(values, key=values.get)
    assert value == swapped_value == max(values.values())


def test_garbled_node_fails_in_simulation(kit, tmp_path):
    with pytest.raises(spice.SimulationError):
        vce.measure(kit, CASES / "garbled.spice", "fd_test_pair", tmp_path, pair_stimulus())


def test_vce_at_time_zero_matches_operating_point(kit, tmp_path):
    netlist = latch_netlist(tmp_path)
    found, _ = vce.measure(kit, netlist, "fd_ecl_latch", tmp_path, vce.latch_stimulus(SHORT))
    results = {device.name: start for device, _, start in found}

    # the same circuit, read at its operating point by the schematic's own net names
    bench = (tmp_path / "vce.cir").read_text()
    circuit = bench[:bench.index(".control")]
    deck = circuit + "\n".join([
        ".control", "set num_threads=1", "op",
        "let qd2 = v(xdut.xp) - v(xdut.ed)",
        "let qsf1 = v(xdut.kf1) - v(xdut.nf1)",
        "print qd2 qsf1",
        ".endc", ".end", ""])
    printed = spice.run(deck, tmp_path / "op", "op")

    assert results["xqd2"] == pytest.approx(printed["qd2"], abs=1e-3)
    assert results["xqsf1"] == pytest.approx(printed["qsf1"], abs=1e-3)


def test_level_error_bound():
    assert vce.level_error(2.6099, 2.6) == pytest.approx(0.0099)
    assert vce.level_error(2.5901, 2.6) == pytest.approx(-0.0099)
    with pytest.raises(vce.LevelError):
        vce.level_error(2.6101, 2.6)
    with pytest.raises(vce.LevelError):
        vce.level_error(2.5899, 2.6)


def test_high_level_takes_the_higher_net_in_either_order():
    figures = {"level0_v": 2.55, "level0_pp_v": 1e-4, "level1_v": 2.69, "level1_pp_v": 1e-4}
    assert vce.high_level(figures, 0, ("d", "dn"), "deck") == 2.69
    swapped = {"level0_v": 2.69, "level0_pp_v": 1e-4, "level1_v": 2.55, "level1_pp_v": 1e-4}
    assert vce.high_level(swapped, 0, ("d", "dn"), "deck") == 2.69


def test_unsettled_or_missing_level_fails():
    moving = {"level0_v": 2.69, "level0_pp_v": vce.SETTLED + 1e-4, "level1_v": 2.55, "level1_pp_v": 1e-4}
    with pytest.raises(spice.SimulationError, match="v\\(d\\) moves"):
        vce.high_level(moving, 0, ("d", "dn"), "deck")
    with pytest.raises(spice.SimulationError, match="level1_pp_v"):
        vce.high_level({"level0_v": 2.69, "level0_pp_v": 1e-4, "level1_v": 2.55}, 0, ("d", "dn"), "deck")


def test_clock_steps_from_2_to_10_ghz_with_data_edges_in_both_phases():
    lines = vce.latch_stimulus().sources
    clock = edges(waveform(lines, "vclock_p"))
    data = edges(waveform(lines, "vdata_p"))
    rises = [time for time, level in clock if level == 1]
    falls = [time for time, level in clock if level == 0]
    assert len(falls) == len(rises) - 1
    assert all(rise < fall < after for rise, fall, after in zip(rises, falls, rises[1:]))

    phases = {}
    for rise, fall, after in zip(rises, falls, rises[1:]):
        rate = round(1 / (after - rise) / 1e9, 6)
        for time, _ in data:
            if rise <= time < after:
                phases.setdefault(rate, []).append("transparent" if time < fall else "hold")
    assert sorted(phases) == [2, 3, 4, 5, 6, 8, 10]
    for rate, found in phases.items():
        assert found.count("transparent") == found.count("hold") == vce.POSITIONS / 2, rate


def test_pwl_corners_rise_in_time():
    for name in ("vclock_p", "vclock_n", "vdata_p", "vdata_n"):
        times = [time for time, _ in waveform(vce.latch_stimulus().sources, name)]
        assert all(first < second for first, second in zip(times, times[1:])), name


def test_data_at_replica_level_passes(kit, tmp_path, capsys):
    vce.report(kit, latch_netlist(tmp_path), "fd_ecl_latch", tmp_path, vce.latch_stimulus(SHORT))
    printed = figures(capsys.readouterr().out)
    assert abs(printed["level_error_v"]) <= vce.LEVEL_BOUND
    assert printed["data_high_v"] == pytest.approx(printed["q_high_v"], abs=vce.LEVEL_BOUND)
    assert printed["vce_device_count"] == 15


def test_mislevelled_data_fails(kit, tmp_path, capsys):
    stimulus = vce.latch_stimulus(SHORT, data_offset=0.02)
    with pytest.raises(vce.LevelError):
        vce.report(kit, latch_netlist(tmp_path), "fd_ecl_latch", tmp_path, stimulus)
    printed = figures(capsys.readouterr().out)
    assert printed["level_error_v"] == pytest.approx(0.02, abs=0.005)


# the array's level windows, one in each phase of its last divider

@pytest.mark.parametrize("first, second, chosen", [(-0.2, 0.2, 0), (0.2, -0.2, 1)])
def test_the_level_is_read_where_the_output_latch_is_transparent(first, second, chosen):
    assert vce.transparent_window({"holding_v": first, "w1_holding_v": second}, 2, "deck") == chosen


@pytest.mark.parametrize("first, second", [(0.2, 0.2), (-0.2, -0.2)])
def test_a_phase_that_does_not_flip_fails(first, second):
    with pytest.raises(spice.SimulationError, match="transparent in"):
        vce.transparent_window({"holding_v": first, "w1_holding_v": second}, 2, "deck")


def test_a_missing_phase_figure_fails():
    with pytest.raises(spice.SimulationError, match="w1_holding_v"):
        vce.transparent_window({"holding_v": -0.2}, 2, "deck")


def test_the_array_gets_one_more_input_cycle_between_its_level_windows():
    stimulus = vce.chain4_stimulus()
    (first_start, first_stop), (second_start, second_stop) = stimulus.level_windows()
    assert second_stop == stimulus.stop
    assert first_stop - first_start == pytest.approx(vce.LEVEL_WINDOW)
    assert second_stop - second_start == pytest.approx(vce.LEVEL_WINDOW)
    assert stimulus.holding == ("xdut.x3_qb", "xdut.x3_qbn")
    between = [time for time, _ in edges(waveform(stimulus.sources, "vinput_p")) if first_stop < time < second_start]
    assert len(between) == 2
