import bisect
import math
from dataclasses import dataclass
from pathlib import Path

# largest departure of one clock half period from their mean
HALF_PERIOD_SPREAD = 0.05

# toggle-rate window, bisected to (high - low) / 2**steps = 0.25 GHz
RATE_LOW = 1e9
RATE_HIGH = 33e9
RATE_STEPS = 7

# a divider's output clocks the next stage only while it keeps this share of its swing at the foot of the window
SWING_SHARE = 0.5


class NoOutput(Exception):
    """The output crossed too seldom to give a ratio: the divider does not divide at this rate."""

    def __init__(self, crossings, message):
        self.crossings = crossings
        super().__init__(message)


class MeasureError(Exception):
    pass


class NoDivision(MeasureError):
    """The divider does not divide at the bottom of the search window."""


class RatioMismatch(MeasureError):
    """The edge count and the period give different ratios: the output skips or doubles edges."""

    def __init__(self, message, count=None, period=None):
        self.count = count
        self.period = period
        super().__init__(message)


@dataclass
class Crossing:
    time: float
    rising: bool


@dataclass
class Supply:
    peak_to_peak: float
    mean: float
    aligned: float
    shifted: float

    @property
    def ripple_pct(self):
        return self.peak_to_peak / self.mean * 100

    @property
    def imbalance_pct(self):
        return max(self.aligned, self.shifted) / self.mean * 100


@dataclass
class RateSearch:
    divides: float
    fails: float
    tried: list

    @property
    def resolution(self):
        return self.fails - self.divides


def read_waveform(path, names):
    """Read a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames set.

    Returns the time column and one column for each of names, in that order.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror))
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError("%s is empty" % path)

    expected = ["time"] + [name.lower() for name in names]
    number, header = lines[0]
    if [word.lower() for word in header] != expected:
        raise MeasureError("%s line %d: columns %s, expected %s" % (path, number, " ".join(header), " ".join(expected)))

    columns = [[] for _ in expected]
    for number, words in lines[1:]:
        if len(words) != len(expected):
            raise MeasureError("%s line %d: %d values, expected %d" % (path, number, len(words), len(expected)))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError("%s line %d: cannot read %s" % (path, number, " ".join(words)))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError("%s line %d: a value is not finite" % (path, number))
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise MeasureError("%s holds fewer than two time points" % path)
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise MeasureError("%s: time runs backwards at point %d" % (path, index))
    return time, columns[1:]


def crossings(time, values, level=0.0, hysteresis=0.0):
    """Crossings of level, each counted once the signal is past level by hysteresis on the far side."""
    found = []
    state = None
    pending = None
    for index in range(len(time)):
        value = values[index]
        if index:
            before = values[index - 1]
            if before < level <= value or before > level >= value:
                start, stop = time[index - 1], time[index]
                at = start + (level - before) * (stop - start) / (value - before)
                pending = Crossing(at, value > before)
        if value > level + hysteresis:
            if state is False and pending is not None and pending.rising:
                found.append(pending)
            state = True
        elif value < level - hysteresis:
            if state is True and pending is not None and not pending.rising:
                found.append(pending)
            state = False
    return found


def between(edges, start, stop):
    return [edge for edge in edges if start <= edge.time <= stop]


def ratio_by_count(inputs, outputs, start, stop):
    """Input crossings per output crossing, counted between output crossings in the window.

    The count spans whole output periods, so an output whose duty cycle is not 50 % reads true.
    """
    ends = between(outputs, start, stop)
    if len(ends) < 3:
        raise NoOutput(len(ends), "%d output crossings from %g to %g s, at least 3 are needed" % (len(ends), start, stop))
    if len(ends) % 2 == 0:
        ends = ends[:-1]
    first, last = ends[0].time, ends[-1].time
    count = sum(1 for edge in inputs if first <= edge.time < last)
    return count / (len(ends) - 1)


def mean_period(edges, start, stop):
    rising = [edge.time for edge in between(edges, start, stop) if edge.rising]
    if len(rising) < 2:
        raise MeasureError("%d rising crossings from %g to %g s, at least 2 are needed" % (len(rising), start, stop))
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def ratio_by_period(inputs, outputs, start, stop):
    return mean_period(outputs, start, stop) / mean_period(inputs, start, stop)


def divide_ratio(inputs, outputs, start, stop, tolerance=0.01):
    """The ratio by counting and by period, which must agree within tolerance."""
    count = ratio_by_count(inputs, outputs, start, stop)

    # three crossings can hold a single rising one, which gives the output no period
    rising = [edge for edge in between(outputs, start, stop) if edge.rising]
    if len(rising) < 2:
        raise NoOutput(len(between(outputs, start, stop)), "%d rising output crossings from %g to %g s, at least 2 "
                       "are needed" % (len(rising), start, stop))
    period = ratio_by_period(inputs, outputs, start, stop)
    if abs(count / period - 1) > tolerance:
        raise RatioMismatch("the edge count gives %.4f and the period %.4f, more than %g %% apart"
                            % (count, period, tolerance * 100), count, period)
    return count, period


def output_swing(time, values, edges, start, stop):
    """Smallest peak-to-peak of two adjacent half cycles between the output crossings in the window.

    edges are the crossings of values; the half cycle after a rising crossing peaks high, after a falling one low.
    Only adjacent half cycles are compared, so that a slow drift of the output's offset, such as the heating that
    an unbalanced start leaves in the devices for some nanoseconds, does not read as lost swing.
    """
    inside = between(edges, start, stop)
    if len(inside) < 3:
        raise NoOutput(len(inside), "%d output crossings from %g to %g s, at least 3 are needed for a swing"
                       % (len(inside), start, stop))
    peaks = []
    for earlier, later in zip(inside, inside[1:]):
        if earlier.rising == later.rising:
            raise MeasureError("two %s output crossings in a row at %g and %g s"
                               % ("rising" if earlier.rising else "falling", earlier.time, later.time))
        _, segment = window(time, values, earlier.time, later.time)
        peaks.append(max(segment) if earlier.rising else min(segment))
    return min(abs(first - second) for first, second in zip(peaks, peaks[1:]))


def keeps_swing(swing, reference, share=SWING_SHARE):
    """Whether an output swing is at least share of the reference swing; exactly that share passes."""
    for name, value in (("swing", swing), ("reference swing", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError("the %s is %r, not a number" % (name, value))
    if reference <= 0:
        raise MeasureError("the reference swing is %g V" % reference)
    return swing >= share * reference


def worst(values, expected, pick=max):
    """The largest of one figure over the runs of every expected start state, or with pick=min the smallest.

    A start state without a run, or whose run gave no finite number, fails: it is never read as a pass or a zero.
    """
    missing = [label for label in expected if label not in values]
    if missing:
        raise MeasureError("no run from start state %s" % ", ".join(missing))
    for label in expected:
        value = values[label]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError("the run from start state %s gave %r, not a number" % (label, value))
    return pick(values[label] for label in expected)


def worst_supply(results, expected):
    """Ripple and imbalance, each the largest over the runs of every expected start state, and their mean current."""
    missing = [label for label in expected if not isinstance(results.get(label), Supply)]
    if missing:
        raise MeasureError("no supply figures from start state %s" % ", ".join(missing))
    runs = {label: results[label] for label in expected}
    figures = {
        "ripple_pct": worst({label: run.ripple_pct for label, run in runs.items()}, expected),
        "ripple_ua": worst({label: run.peak_to_peak * 1e6 for label, run in runs.items()}, expected),
        "imbalance_pct": worst({label: run.imbalance_pct for label, run in runs.items()}, expected),
        "imbalance_aligned_pct": worst({label: run.aligned / run.mean * 100 for label, run in runs.items()}, expected),
        "imbalance_shifted_pct": worst({label: run.shifted / run.mean * 100 for label, run in runs.items()}, expected)}
    figures["itotal_ma"] = sum(run.mean for run in runs.values()) / len(runs) * 1e3
    return figures


def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if stop <= start:
        raise MeasureError("empty window from %g to %g s" % (start, stop))
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the waveform covers %g to %g s, short of the window from %g to %g s"
                           % (time[0], time[-1], start, stop))
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    times = [start] + time[first:last] + [stop]
    inside = [value_at(time, values, start)] + values[first:last] + [value_at(time, values, stop)]
    return times, inside


def value_at(time, values, at):
    index = bisect.bisect_left(time, at)
    if index < len(time) and time[index] == at:
        return values[index]
    before, after = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - before) / (after - before)


def average(time, values, start, stop):
    """Trapezoidal mean from start to stop."""
    times, inside = window(time, values, start, stop)
    area = sum((times[index] - times[index - 1]) * (inside[index] + inside[index - 1]) / 2
               for index in range(1, len(times)))
    return area / (stop - start)


def spread(values):
    return max(values) - min(values)


def half_period_spread(time, current, edges):
    averages = [average(time, current, start, stop) for start, stop in zip(edges, edges[1:])]
    return spread(averages)


def supply(time, current, clock, start, cycles, hysteresis=0.0):
    """Ripple and half-period imbalance of a supply current over whole clock cycles.

    The windows start at the first clock crossing at or after start. The half-period averages are taken
    twice, from the crossings and a quarter period later, because a window edge on a crossing splits the
    charge pulse of that clock edge in two, so unequal pulses on the two edges would cancel.
    """
    edges = [edge.time for edge in crossings(time, clock, 0.0, hysteresis) if edge.time >= start]
    needed = 2 * cycles + 1
    if len(edges) < needed:
        raise MeasureError("%d clock crossings after %g s, %d are needed" % (len(edges), start, needed))
    edges = edges[:needed]

    half = (edges[-1] - edges[0]) / (needed - 1)
    for earlier, later in zip(edges, edges[1:]):
        if abs(later - earlier - half) > HALF_PERIOD_SPREAD * half:
            raise MeasureError("a clock half period of %g s at %g s, against a mean of %g s" % (later - earlier, earlier, half))

    _, inside = window(time, current, edges[0], edges[-1])
    mean = average(time, current, edges[0], edges[-1])
    if mean <= 0:
        raise MeasureError("the mean supply current is %g A" % mean)
    aligned = half_period_spread(time, current, edges)
    shifted = half_period_spread(time, current, [edge + half / 2 for edge in edges])
    return Supply(spread(inside), mean, aligned, shifted)


def search_rate(divides, low=RATE_LOW, high=RATE_HIGH, steps=RATE_STEPS):
    """Bisect the highest rate at which divides(rate) holds, in exactly steps + 2 calls.

    Both ends of the window are tried first, and the search refuses a window whose bottom fails or
    whose top divides, because then the answer lies outside it.
    """
    if not 0 < low < high:
        raise MeasureError("the window from %g to %g Hz is empty" % (low, high))
    if not isinstance(steps, int) or steps < 1:
        raise MeasureError("a bisection needs at least one step, not %r" % (steps,))
    tried = []

    def attempt(rate):
        result = divides(rate)
        # a run that cannot decide must raise, not answer something that reads as a failure
        if not isinstance(result, bool):
            raise MeasureError("the divide check at %g Hz gave %r, not True or False" % (rate, result))
        tried.append((rate, result))
        return result

    if not attempt(low):
        raise NoDivision("the divider does not divide at %g Hz, the bottom of the window" % low)
    if attempt(high):
        raise MeasureError("the divider still divides at %g Hz, the top of the window" % high)

    good, bad = low, high
    for _ in range(steps):
        middle = (good + bad) / 2
        if attempt(middle):
            good = middle
        else:
            bad = middle
    return RateSearch(good, bad, tried)


def line_amplitude(time, values, frequency, start, periods):
    """Peak amplitude of the Fourier line at frequency, over whole periods of it from start."""
    if frequency <= 0 or not isinstance(periods, int) or periods < 1:
        raise MeasureError("a line needs a positive frequency and at least one whole period, not %g Hz over %r"
                           % (frequency, periods))
    stop = start + periods / frequency
    times, inside = window(time, values, start, stop)
    omega = 2 * math.pi * frequency
    cosine = sine = 0.0
    for index in range(1, len(times)):
        width = times[index] - times[index - 1]
        for at, value in ((times[index - 1], inside[index - 1]), (times[index], inside[index])):
            cosine += width / 2 * value * math.cos(omega * at)
            sine += width / 2 * value * math.sin(omega * at)
    return 2 / (stop - start) * math.hypot(cosine, sine)
