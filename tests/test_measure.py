import math

import pytest

from flint_divider import measure

STEP = 0.5e-12
CLOCK = 2e9
HALF = 0.5 / CLOCK
SETTLE = 2e-9
CYCLES = 16
STOP = SETTLE + (CYCLES + 1) / CLOCK
BASE = 1e-3
PULSE_WIDTH = 50e-12


def grid(stop, step=STEP):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def sine(time, frequency, amplitude=1.0, offset=0.0, phase=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * frequency * at + phase) for at in time]


def divided(time, frequency, ratio, delay):
    # toggles every ratio input crossings, delay after the crossing
    half = 0.5 / frequency
    return [1.0 if math.floor((at - delay) / (ratio * half)) % 2 == 0 else -1.0 for at in time]


def hann(at, centre, height):
    offset = at - centre
    if abs(offset) >= PULSE_WIDTH / 2:
        return 0.0
    return height * (1 + math.cos(2 * math.pi * offset / PULSE_WIDTH)) / 2


def pulsed_current(time, height, rising_gain, falling_gain, shift=0.0):
    # one pulse per clock crossing; crossings at even multiples of HALF rise
    current = []
    for at in time:
        nearest = round((at - shift) / HALF)
        centre = nearest * HALF + shift
        gain = rising_gain if nearest % 2 == 0 else falling_gain
        current.append(BASE + hann(at, centre, gain * height))
    return current


def write(path, columns, names):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join("%.12e" % value for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# edge counting and period

@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_divider_ratio_by_both_methods(ratio):
    frequency = 1e9
    time = grid(24e-9, 1e-12)
    inputs = measure.crossings(time, sine(time, frequency), 0.0, 0.05)
    outputs = measure.crossings(time, divided(time, frequency, ratio, 37.3e-12), 0.0, 0.05)
    count, period = measure.divide_ratio(inputs, outputs, 3e-9, 23e-9)
    assert count == ratio
    assert period == pytest.approx(ratio, rel=1e-4)


def test_divide_by_three_is_not_two():
    frequency = 10e9
    time = grid(6e-9, 0.25e-12)
    inputs = measure.crossings(time, sine(time, frequency), 0.0, 0.05)
    outputs = measure.crossings(time, divided(time, frequency, 3, 12.1e-12), 0.0, 0.05)
    count, period = measure.divide_ratio(inputs, outputs, 2e-9, 5.5e-9)
    assert count == 3
    assert period == pytest.approx(3, rel=1e-3)


@pytest.mark.parametrize("offset", [0, 1])
def test_uneven_duty_reads_true(offset):
    # high for one input crossing and low for five, so the output crossings are unevenly spaced
    inputs = edges([index * 1e-10 for index in range(120)])
    pattern = [index * 1e-10 + 5e-12 for index in range(offset, 120) if index % 6 in (0, 1)]
    outputs = [measure.Crossing(at, index % 2 == 0) for index, at in enumerate(pattern)]
    count, period = measure.divide_ratio(inputs, outputs, 0, 1.2e-8)
    assert count == 3
    assert period == pytest.approx(3)


def edges(times, rising=None):
    return [measure.Crossing(at, rising if rising is not None else index % 2 == 0) for index, at in enumerate(times)]


def test_count_and_period_that_disagree_fail():
    inputs = edges([index * 1e-10 for index in range(100)])
    # only the rising output edges were seen, so the count doubles
    outputs = edges([index * 4e-10 + 5e-12 for index in range(25)], rising=True)
    with pytest.raises(measure.RatioMismatch, match="apart"):
        measure.divide_ratio(inputs, outputs, 0, 1e-8)


def test_period_above_count_fails():
    # every input crossing is taken as rising, so the input period halves
    inputs = edges([index * 1e-10 for index in range(100)], rising=True)
    outputs = edges([index * 2e-10 + 5e-12 for index in range(50)])
    with pytest.raises(measure.RatioMismatch, match="apart"):
        measure.divide_ratio(inputs, outputs, 0, 1e-8)


def test_too_few_output_crossings_fail():
    inputs = edges([index * 1e-10 for index in range(100)])
    outputs = edges([5e-12, 2.05e-10])
    with pytest.raises(measure.NoOutput, match="output crossings") as caught:
        measure.ratio_by_count(inputs, outputs, 0, 1e-8)
    assert caught.value.crossings == 2


def test_noisy_crossing_counts_once():
    time = [0, 1, 2, 3, 4, 5, 6, 7]
    values = [-1, -0.01, 0.01, -0.01, 0.02, 1, 0.5, -1]
    found = measure.crossings(time, values, 0.0, 0.1)
    assert [edge.rising for edge in found] == [True, False]
    assert found[0].time == pytest.approx(3 + 1 / 3)


# ripple

@pytest.mark.parametrize("phase", [0.0, math.pi])
def test_ripple_of_a_sine_on_a_level(phase):
    time = grid(STOP)
    current = sine(time, 2 * CLOCK, 0.1e-3, BASE, phase)
    result = measure.supply(time, current, sine(time, CLOCK), SETTLE, CYCLES)
    assert result.mean == pytest.approx(BASE, rel=1e-6)
    assert result.peak_to_peak == pytest.approx(0.2e-3, rel=1e-4)
    assert result.ripple_pct == pytest.approx(20, rel=1e-4)
    assert result.imbalance_pct < 1e-3


# imbalance

def test_equal_pulses_read_no_imbalance():
    time = grid(STOP)
    current = pulsed_current(time, 0.3e-3, 1.0, 1.0)
    result = measure.supply(time, current, sine(time, CLOCK), SETTLE, CYCLES)
    assert result.imbalance_pct < 0.01
    assert result.ripple_pct > 25


def expected_imbalance(height, rising_gain, falling_gain):
    area = height * PULSE_WIDTH / 2
    mean = BASE + (rising_gain + falling_gain) / 2 * area / HALF
    return (rising_gain - falling_gain) * area / HALF / mean * 100


def test_unequal_pulses_on_the_crossings_need_the_shifted_windows():
    time = grid(STOP)
    current = pulsed_current(time, 0.3e-3, 1.15, 0.85)
    result = measure.supply(time, current, sine(time, CLOCK), SETTLE, CYCLES)
    expected = expected_imbalance(0.3e-3, 1.15, 0.85)
    assert expected == pytest.approx(0.9, abs=0.05)
    assert result.aligned / result.mean * 100 < 0.01
    assert result.shifted / result.mean * 100 == pytest.approx(expected, rel=0.01)
    assert result.imbalance_pct == pytest.approx(expected, rel=0.01)


def test_unequal_pulses_between_the_crossings_need_the_aligned_windows():
    time = grid(STOP)
    current = pulsed_current(time, 0.3e-3, 1.15, 0.85, shift=HALF / 2)
    result = measure.supply(time, current, sine(time, CLOCK), SETTLE, CYCLES)
    expected = expected_imbalance(0.3e-3, 1.15, 0.85)
    assert result.shifted / result.mean * 100 < 0.01
    assert result.aligned / result.mean * 100 == pytest.approx(expected, rel=0.01)
    assert result.imbalance_pct == pytest.approx(expected, rel=0.01)


def test_irregular_clock_fails():
    time = grid(STOP)
    clock = sine(time, CLOCK)
    current = [BASE] * len(time)
    clock = [-1.0 if 4e-9 < at < 4.3e-9 else value for at, value in zip(time, clock)]
    with pytest.raises(measure.MeasureError, match="half period"):
        measure.supply(time, current, clock, SETTLE, CYCLES)


def test_reverse_supply_current_fails():
    time = grid(STOP)
    with pytest.raises(measure.MeasureError, match="mean supply current"):
        measure.supply(time, [-BASE] * len(time), sine(time, CLOCK), SETTLE, CYCLES)


# waveform files

def test_waveform_file_is_read(tmp_path):
    time = grid(STOP)
    current = pulsed_current(time, 0.3e-3, 1.15, 0.85)
    path = write(tmp_path / "supply.txt", [time, current, sine(time, CLOCK)], ["supply", "clock"])
    read_time, (read_current, read_clock) = measure.read_waveform(path, ["supply", "clock"])
    result = measure.supply(read_time, read_current, read_clock, SETTLE, CYCLES)
    assert result.imbalance_pct == pytest.approx(expected_imbalance(0.3e-3, 1.15, 0.85), rel=0.01)


def test_truncated_waveform_fails(tmp_path):
    time = grid(SETTLE + CYCLES / CLOCK / 2)
    path = write(tmp_path / "supply.txt", [time, [BASE] * len(time), sine(time, CLOCK)], ["supply", "clock"])
    read_time, (current, clock) = measure.read_waveform(path, ["supply", "clock"])
    with pytest.raises(measure.MeasureError, match="clock crossings"):
        measure.supply(read_time, current, clock, SETTLE, CYCLES)


def test_waveform_shorter_than_the_shifted_windows_fails():
    # every crossing is there, but the last shifted window runs past the end
    time = grid(SETTLE + CYCLES / CLOCK + HALF / 4)
    with pytest.raises(measure.MeasureError, match="short of the window"):
        measure.supply(time, [BASE] * len(time), sine(time, CLOCK), SETTLE - HALF / 2, CYCLES)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_waveform(path, ["supply", "clock"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_waveform(tmp_path / "absent.txt", ["supply", "clock"])


def test_header_only_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("time supply clock\n")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.read_waveform(path, ["supply", "clock"])


@pytest.mark.parametrize("body, message", [
    ("0 1e-3 0\n1e-12 1e-3x 0.1\n", "cannot read"),
    ("0 1e-3 0\n1e-12 1e-3\n", "2 values"),
    ("0 1e-3 0\n1e-12 nan 0.1\n", "not finite"),
    ("1e-12 1e-3 0\n0 1e-3 0.1\n", "backwards"),
])
def test_garbled_waveform_fails(tmp_path, body, message):
    path = tmp_path / "supply.txt"
    path.write_text("time supply clock\n" + body)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(path, ["supply", "clock"])


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("time clock supply\n0 0 1e-3\n1e-12 0.1 1e-3\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_waveform(path, ["supply", "clock"])


# toggle-rate search

GHZ = 1e9


def below(true_rate):
    calls = []

    def divides(rate):
        calls.append(rate)
        return rate <= true_rate

    return divides, calls


def test_project_window_resolves_a_quarter_gigahertz():
    assert (measure.RATE_HIGH - measure.RATE_LOW) / 2 ** measure.RATE_STEPS == 0.25 * GHZ


@pytest.mark.parametrize("true_rate, last, first", [
    (9.9 * GHZ, 9.75 * GHZ, 10.0 * GHZ),
    (16.3 * GHZ, 16.25 * GHZ, 16.5 * GHZ),
    (1.1 * GHZ, 1.0 * GHZ, 1.25 * GHZ),
    (32.9 * GHZ, 32.75 * GHZ, 33.0 * GHZ),
])
def test_search_brackets_the_true_rate(true_rate, last, first):
    divides, calls = below(true_rate)
    result = measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)
    assert result.divides == pytest.approx(last, abs=1)
    assert result.fails == pytest.approx(first, abs=1)
    assert result.resolution == pytest.approx(0.25 * GHZ, abs=1)
    assert result.divides <= true_rate < result.fails


def test_true_rate_on_a_grid_point_is_found_exactly():
    divides, calls = below(10.0 * GHZ)
    result = measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)
    assert result.divides == 10.0 * GHZ
    assert result.fails == 10.25 * GHZ


def test_search_calls_steps_plus_two_times_in_order():
    divides, calls = below(5.1 * GHZ)
    result = measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)
    assert len(calls) == measure.RATE_STEPS + 2
    assert [rate for rate, _ in result.tried] == calls
    assert calls[:3] == [1.0 * GHZ, 33.0 * GHZ, 17.0 * GHZ]
    assert [passed for _, passed in result.tried] == [rate <= 5.1 * GHZ for rate in calls]


def test_rate_below_the_window_fails():
    divides, calls = below(0.9 * GHZ)
    with pytest.raises(measure.MeasureError, match="bottom of the window"):
        measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)
    assert calls == [1.0 * GHZ]


@pytest.mark.parametrize("true_rate", [33.0 * GHZ, 40 * GHZ])
def test_rate_at_or_above_the_top_fails(true_rate):
    divides, calls = below(true_rate)
    with pytest.raises(measure.MeasureError, match="top of the window"):
        measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)
    assert calls == [1.0 * GHZ, 33.0 * GHZ]


class BrokenRun(Exception):
    pass


def test_failing_run_propagates():
    calls = []

    def divides(rate):
        calls.append(rate)
        if rate == 17.0 * GHZ:
            raise BrokenRun("no waveform at %g Hz" % rate)
        return rate < 10 * GHZ

    with pytest.raises(BrokenRun, match="no waveform"):
        measure.search_rate(divides, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)
    assert calls == [1.0 * GHZ, 33.0 * GHZ, 17.0 * GHZ]


def test_answer_that_is_not_a_verdict_fails():
    with pytest.raises(measure.MeasureError, match="not True or False"):
        measure.search_rate(lambda rate: None, measure.RATE_LOW, measure.RATE_HIGH, measure.RATE_STEPS)


@pytest.mark.parametrize("low, high, steps", [(1e9, 1e9, 7), (2e9, 1e9, 7), (0, 1e9, 7), (1e9, 2e9, 0)])
def test_empty_window_or_no_steps_fail(low, high, steps):
    with pytest.raises(measure.MeasureError):
        measure.search_rate(lambda rate: True, low, high, steps)


def test_output_with_one_rising_crossing_has_no_ratio():
    inputs = edges([index * 1e-10 for index in range(100)])
    outputs = [measure.Crossing(2e-9, False), measure.Crossing(4e-9, True), measure.Crossing(6e-9, False)]
    with pytest.raises(measure.NoOutput, match="1 rising"):
        measure.divide_ratio(inputs, outputs, 0, 1e-8)


# output swing

def test_output_swing_takes_the_weakest_half_cycles():
    # a 1 GHz output whose high peaks alternate 0.12 and 0.11 V and whose low peaks alternate -0.12 and -0.10 V
    time = grid(12e-9, 1e-12)
    values = []
    for at in time:
        cycle = int(at / 1e-9)
        high = 0.12 if cycle % 2 == 0 else 0.11
        low = -0.12 if cycle % 2 == 0 else -0.10
        phase = math.sin(2 * math.pi * 1e9 * at)
        values.append(high * phase if phase > 0 else -low * phase)
    outputs = measure.crossings(time, values, 0.0, 0.03)
    assert measure.output_swing(time, values, outputs, 1.9e-9, 10.1e-9) == pytest.approx(0.11 + 0.10, abs=1e-6)


def test_output_swing_ignores_a_slow_drift_of_the_offset():
    # a square of 1 V peak whose offset falls by 0.3 V over the window, 0.05 V over each half cycle
    time = grid(8e-9, 1e-12)
    values = [level - 0.05 * at / 1e-9 for at, level in zip(time, divided(time, 1e9, 2, 0.3e-9))]
    outputs = measure.crossings(time, values, 0.0, 0.05)
    assert measure.output_swing(time, values, outputs, 1e-9, 7e-9) == pytest.approx(2.0, abs=0.051)


def test_output_swing_of_a_square_by_hand():
    time = grid(8e-9, 1e-12)
    values = divided(time, 1e9, 2, 0.3e-9)
    outputs = measure.crossings(time, values, 0.0, 0.05)
    assert measure.output_swing(time, values, outputs, 1e-9, 7e-9) == pytest.approx(2.0)


def test_output_swing_needs_three_crossings():
    time = grid(4e-9, 1e-12)
    values = divided(time, 1e9, 2, 0.3e-9)
    outputs = measure.crossings(time, values, 0.0, 0.05)
    with pytest.raises(measure.NoOutput, match="for a swing"):
        measure.output_swing(time, values, outputs, 1e-9, 2.5e-9)


def test_output_swing_refuses_crossings_that_do_not_alternate():
    time = grid(4e-9, 1e-12)
    values = divided(time, 1e9, 2, 0.3e-9)
    with pytest.raises(measure.MeasureError, match="in a row"):
        measure.output_swing(time, values, edges([1.0e-9, 2.0e-9, 3.0e-9], rising=True), 0, 4e-9)


@pytest.mark.parametrize("swing, keeps", [(0.1249999, False), (0.125, True), (0.1250001, True)])
def test_swing_of_one_half_is_kept_and_just_under_is_not(swing, keeps):
    assert measure.keeps_swing(swing, 0.25) is keeps


@pytest.mark.parametrize("swing, reference", [(float("nan"), 0.25), (0.1, None), (0.1, 0.0), ("0.1", 0.25)])
def test_swing_that_cannot_be_judged_fails(swing, reference):
    with pytest.raises(measure.MeasureError):
        measure.keeps_swing(swing, reference)


# worst over the start states

LABELS = ["m0s0", "m0s1", "m1s0", "m1s1"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_or_the_smaller_in_either_order(order):
    values = dict(zip(LABELS[::order], [0.132, 0.166, 0.140, 0.151]))
    assert measure.worst(values, LABELS) == pytest.approx(0.166)
    assert measure.worst(values, LABELS, min) == pytest.approx(0.132)


@pytest.mark.parametrize("values, words", [
    ({"m0s0": 0.1, "m0s1": 0.1, "m1s0": 0.1}, "no run from start state m1s1"),
    ({"m0s0": 0.1, "m0s1": None, "m1s0": 0.1, "m1s1": 0.1}, "m0s1 gave None"),
    ({"m0s0": 0.1, "m0s1": 0.1, "m1s0": float("nan"), "m1s1": 0.1}, "m1s0 gave nan"),
    ({"m0s0": 0.1, "m0s1": 0.1, "m1s0": 0.1, "m1s1": "0.2"}, "m1s1 gave '0.2'"),
])
def test_worst_with_a_missing_or_garbled_start_state_fails(values, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.worst(values, LABELS)


def supply_of(imbalance, ripple):
    # a mean of 1 mA, so that microamperes read as thousandths of a percent
    return measure.Supply(ripple * 1e-5, 1e-3, imbalance * 1e-5, imbalance * 0.5e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_supply_takes_each_figure_on_its_own_in_either_order(order):
    supplies = [supply_of(0.132, 10.2), supply_of(0.166, 10.1), supply_of(0.150, 10.3), supply_of(0.140, 10.0)]
    worst = measure.worst_supply(dict(zip(LABELS[::order], supplies)), LABELS)
    assert worst["imbalance_pct"] == pytest.approx(0.166)
    assert worst["ripple_pct"] == pytest.approx(10.3)
    assert worst["ripple_ua"] == pytest.approx(103)
    assert worst["itotal_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("broken", [None, "absent", "run failed"])
def test_worst_supply_with_a_missing_start_state_fails(broken):
    supplies = {label: supply_of(0.1, 10) for label in LABELS}
    if broken == "absent":
        del supplies["m1s0"]
    else:
        supplies["m1s0"] = broken
    with pytest.raises(measure.MeasureError, match="start state m1s0"):
        measure.worst_supply(supplies, LABELS)


def test_worst_supply_with_a_garbled_figure_fails():
    supplies = {label: supply_of(0.1, 10) for label in LABELS}
    supplies["m0s1"] = measure.Supply(float("nan"), 1e-3, 1e-6, 1e-6)
    with pytest.raises(measure.MeasureError, match="m0s1 gave nan"):
        measure.worst_supply(supplies, LABELS)
