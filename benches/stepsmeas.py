# =============================================================================
# stepsmeas.py                 edge times, code delays and fine steps
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    pass


# =============================================================================
# Edges
# =============================================================================

def crossings(time, values, level=0.0):
    """Crossing times of values through level, linearly interpolated, and the
    direction of each (+1 rising, -1 falling)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time vector of a waveform does not increase")

    above = values >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = values[index], values[index + 1]
    instants = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    directions = np.where(after > before, 1, -1)
    return instants, directions


def nearest(instants, directions, target, direction, tolerance):
    """The crossing of the given direction nearest to target, within tolerance."""
    chosen = np.nonzero(directions == direction)[0]
    if chosen.size:
        best = chosen[np.argmin(np.abs(instants[chosen] - target))]
        if abs(instants[best] - target) <= tolerance:
            return float(instants[best])
    kind = "rising" if direction > 0 else "falling"
    raise MeasurementError(f"no {kind} edge within {tolerance * 1e12:.0f} ps of "
                           f"{target * 1e9:.4f} ns")


def following(instants, directions, after):
    """The first crossing after a time, and its direction."""
    index = np.searchsorted(instants, after, side="right")
    if index >= instants.size:
        raise MeasurementError(f"no edge after {after * 1e9:.4f} ns")
    return float(instants[index]), int(directions[index])


# =============================================================================
# Delays
# =============================================================================

def chain_delays(input_edges, node_edges, start):
    """Delay of every node of a chain from the first input rising edge after
    start, with each node's polarity against the input.

    A node's two edges are those of opposite directions after the rising and
    the falling edge of the node before it, taken for either polarity; the
    pair whose later edge comes first is the one launched. Taking the first
    edge after each would pair a rising edge with the falling edge of the
    half cycle before wherever a node's falling delay exceeds the low time of
    the node before it, as a skew of 90 ps between rising and falling edges
    does in region 11 at the slow corner with mismatch. The rising and
    falling delays are averaged."""
    inputs, input_directions = input_edges
    rising, _ = following(*_only(inputs, input_directions, +1), start)
    falling, _ = following(*_only(inputs, input_directions, -1), rising)
    delays, polarities = [], []
    previous_rise, previous_fall = rising, falling
    for instants, directions in node_edges:
        pairs = []
        for polarity in (+1, -1):
            try:
                rise_edge, _ = following(*_only(instants, directions, polarity), previous_rise)
                fall_edge, _ = following(*_only(instants, directions, -polarity), previous_fall)
            except MeasurementError:
                continue
            later = max(rise_edge - previous_rise, fall_edge - previous_fall)
            pairs.append((later, polarity, rise_edge, fall_edge))
        if not pairs:
            raise MeasurementError(f"a node of the chain has no edge of either direction after "
                                   f"{previous_rise * 1e9:.4f} ns")
        _, polarity, rise_edge, fall_edge = min(pairs)
        delays.append(((rise_edge - rising) + (fall_edge - falling)) / 2)
        polarities.append(polarity)
        previous_rise, previous_fall = rise_edge, fall_edge
    return delays, polarities


def _only(instants, directions, direction):
    chosen = directions == direction
    return instants[chosen], directions[chosen]


def edge_delay(input_edges, output_edges, expected, predicted, polarity, period, input_direction):
    """Delay of the output edge expected at a time, from the input edge of the
    given direction that launched it (predicted delay earlier)."""
    out = nearest(*output_edges, expected, input_direction * polarity, period / 4)
    launched = nearest(*input_edges, out - predicted, input_direction, period / 4)
    return out - launched


@dataclass
class Reading:
    rise: float
    fall: float

    @property
    def delay(self):
        return (self.rise + self.fall) / 2


def state_reading(input_edges, output_edges, rise_expected, predicted, polarity, period):
    """Delays of the rising-input and falling-input edges of one read cycle."""
    rise = edge_delay(input_edges, output_edges, rise_expected, predicted, polarity, period, +1)
    fall = edge_delay(input_edges, output_edges, rise_expected + period / 2, predicted,
                      polarity, period, -1)
    return Reading(rise, fall)


def without_runts(time, values, edges):
    """Crossings of a waveform less those that bound a runt, a pulse whose peak
    stays under half the median peak of the waveform's pulses.

    The peak sets the limit, not the pulse width, because a pin change in the
    middle of an edge leaves a runt as wide as the output's own edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants, directions = edges
    if time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("a waveform holds a value that is not a number")
    if instants.size < 3:
        raise MeasurementError("a waveform has fewer than two whole pulses")
    bounds = np.searchsorted(time, instants)
    peaks = np.array([np.abs(values[low:high]).max() if high > low else 0.0
                      for low, high in zip(bounds[:-1], bounds[1:])])
    runt = np.zeros(instants.size, dtype=bool)
    small = peaks < np.median(peaks) / 2
    runt[:-1] |= small
    runt[1:] |= small
    return instants[~runt], directions[~runt]


def launched(input_edges, output_edges, direction, start, stop, delays, polarity, period):
    """Output time and delay of every output edge between start and stop that
    an input edge of the given direction launched, with delays holding the
    predicted delays before and after a pin change.

    The launching edge is looked for around the middle of the two delays,
    within half their span and a quarter of the cycle that the span leaves.
    A quarter cycle around the new delay alone leaves little room once a
    weight change moves the delay by a fifth of a cycle, as in region 11 at
    the slow corner."""
    low, high = sorted(delays)
    span = high - low
    if span >= period:
        raise MeasurementError(f"the expected delays {low * 1e12:.0f} and {high * 1e12:.0f} ps "
                               "lie a cycle or more apart")
    tolerance = span / 2 + (period - span) / 4
    instants, directions = output_edges
    chosen = (directions == direction * polarity) & (instants >= start) & (instants < stop)
    result = []
    for out in instants[chosen]:
        launch = nearest(*input_edges, out - (low + high) / 2, direction, tolerance)
        result.append((float(out), float(out) - launch))
    if not result:
        raise MeasurementError(f"no output edge between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return result


def pin_response(input_edges, output_edges, switch, end, delays, polarity, period):
    """Offset of each output edge from a pin change, and the part of the delay
    change it shows (0 before, 1 settled).

    delays holds the predicted delays before and after the change, and the
    output edges are those left after without_runts. The old delay is that of
    the last edge out before the change, the new one that of the last edge out
    before end, the next change."""
    points = []
    for direction in (+1, -1):
        edges = launched(input_edges, output_edges, direction, switch - period, end,
                         delays, polarity, period)
        earlier = [delay for out, delay in edges if out < switch]
        if not earlier:
            raise MeasurementError(f"no output edge before the pin change at {switch * 1e9:.4f} ns")
        old, new = earlier[-1], edges[-1][1]
        if abs(new - old) < 1e-12:
            raise MeasurementError(f"the pin change at {switch * 1e9:.4f} ns moves the delay "
                                   f"by {(new - old) * 1e12:.2f} ps only")
        points += [(out - switch, (delay - old) / (new - old)) for out, delay in edges]
    return points


def pair_response(input_edges, output_edges, switch, end, delays, polarity, period):
    """Offset of each read pair from a pin change, and the part of the delay
    change that the pair's mean shows (0 before, 1 settled).

    A read pair is the output edge of a rising input edge and the next output
    edge of a falling one, as a code is read, and its offset is that of its
    first edge. The old mean is that of the last pair out before the change,
    the new one that of the last pair out before end."""
    rising = launched(input_edges, output_edges, +1, switch - 2 * period, end, delays, polarity,
                      period)
    falling = launched(input_edges, output_edges, -1, switch - 2 * period, end, delays, polarity,
                       period)
    fall_times = np.array([out for out, _ in falling])
    pairs = []
    for out, delay in rising:
        index = int(np.searchsorted(fall_times, out, side="right"))
        if index < fall_times.size and fall_times[index] - out < period:
            pairs.append((out, fall_times[index], (delay + falling[index][1]) / 2))
    earlier = [mean for _, last, mean in pairs if last < switch]
    if not earlier:
        raise MeasurementError(f"no read pair before the pin change at {switch * 1e9:.4f} ns")
    old, new = earlier[-1], pairs[-1][2]
    if abs(new - old) < 1e-12:
        raise MeasurementError(f"the pin change at {switch * 1e9:.4f} ns moves the read "
                               f"by {(new - old) * 1e12:.2f} ps only")
    return [(first - switch, (mean - old) / (new - old)) for first, _, mean in pairs]


def settled_offset(points, tolerance):
    """Shortest offset from which every (offset, part) point lies within
    tolerance of the whole change."""
    settled = None
    for offset, part in sorted(points, reverse=True):
        if abs(part - 1) > tolerance:
            break
        settled = offset
    if settled is None:
        raise MeasurementError("the pin response has no point after the change settles")
    return settled


def pin_delays(points, tolerance):
    """Longest offset up to which no output edge has moved, and shortest offset
    from which every edge has settled, from (offset, part) pairs."""
    quiet = None
    for offset, part in sorted(points):
        if abs(part) > tolerance:
            break
        quiet = offset
    if quiet is None:
        raise MeasurementError("the pin response has no edge before the change arrives")
    settled = settled_offset(points, tolerance)
    if quiet >= settled:
        raise MeasurementError("the pin response has no edge before the change arrives "
                               "or none after it settles")
    return quiet, settled


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform between two times."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    # bounds that miss the first or last sample by rounding only
    if time.size and 0 < time[0] - start < 1e-15:
        start = float(time[0])
    if time.size and 0 < stop - time[-1] < 1e-15:
        stop = float(time[-1])
    inside = (time > start) & (time < stop)
    if stop <= start or time.size < 2 or start < time[0] or stop > time[-1] \
            or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than three points between {start * 1e9:.4f} and "
                               f"{stop * 1e9:.4f} ns")
    points = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(points, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(points)) / (stop - start))


def settling_time(time, values, stop, period, limit):
    """End of the last whole cycle before stop whose mean lies off the mean of
    the cycle ending at stop by more than limit, or the start of the earliest
    whole cycle when none does.

    Cycle means are compared rather than samples, because the bias carries a
    ripple at the clock frequency that a sample-by-sample check reads as
    unsettled at the fast corner."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 3 or not np.all(np.isfinite(values)):
        raise MeasurementError("the bias waveform is missing or holds a value that is not a number")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time vector of the bias does not increase")
    final = window_mean(time, values, stop - period, stop)
    end = stop - period
    while end - period >= time[0] - 1e-15:
        if abs(window_mean(time, values, end - period, end) - final) > limit:
            return end
        end -= period
    return end


def swing(time, values, start, stop):
    """Peak-to-peak of a single-ended waveform between two times."""
    time = np.asarray(time)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"fewer than three points between {start * 1e9:.4f} and "
                               f"{stop * 1e9:.4f} ns")
    part = np.asarray(values)[window]
    return float(part.max() - part.min())


# =============================================================================
# Steps
# =============================================================================

def steps(codes, delays):
    """Steps between adjacent codes, and the stage (k + 1) that each lies in.

    codes are (k, f) in the order visited, every code once, from (k, 0) to
    (k + 1, 0) in each gap; the step into (k + 1, 0) and into (28, 10) is the
    last of its stage."""
    if len(codes) != len(delays) or len(codes) < 2:
        raise MeasurementError("steps need a delay for each of two codes or more")
    for (k, f), (k_next, f_next) in zip(codes, codes[1:]):
        if not ((k_next == k and f_next == f + 1) or (k_next == k + 1 and f == 9 and f_next == 0)):
            raise MeasurementError(f"code ({k_next}, {f_next}) does not follow ({k}, {f})")
    values = np.diff(np.asarray(delays, dtype=float))
    stages = np.array([k + 1 for k, _ in codes[:-1]])
    return values, stages


def stage_ratios(values, stages):
    """Each step over the mean step of its stage."""
    ratios = np.empty_like(values)
    for stage in np.unique(stages):
        members = stages == stage
        mean = values[members].mean()
        if mean <= 0:
            raise MeasurementError(f"stage {stage} has a mean step of {mean * 1e12:.3f} ps, "
                                   "so its ratio has no meaning")
        ratios[members] = values[members] / mean
    return ratios


def worst_steps(values, stages, single_last):
    """Smallest step, largest ratio to its stage mean, and largest step in the
    stages up to single_last, each with the index of its step."""
    ratios = stage_ratios(values, stages)
    low = int(np.argmin(values))
    high = int(np.argmax(ratios))
    single = np.nonzero(stages <= single_last)[0]
    if single.size == 0:
        raise MeasurementError(f"no step lies in stages up to {single_last}")
    largest = int(single[np.argmax(values[single])])
    return {"step_min": (float(values[low]), low),
            "ratio_max": (float(ratios[high]), high),
            "single_max": (float(values[largest]), largest)}


def region_minimum(regions, values, names):
    """Smallest value of each region, every region in names having one."""
    result = {}
    for region, name in names.items():
        found = [value for key, value in zip(regions, values) if key == region]
        if not found:
            raise MeasurementError(f"no reading in region {name}")
        result[name] = min(found)
    return result


def drift(first, second):
    """Largest change of a code's delay between two visits, with its sign."""
    if not first or len(first) != len(second):
        raise MeasurementError("drift needs two visits of at least one code")
    changes = [b - a for a, b in zip(first, second)]
    return max(changes, key=abs)


# =============================================================================
# Delay tables
# =============================================================================

def read_table(path):
    """Codes and delays (s) of a table that steps.py writes: 'k f delay_ps' a line."""
    codes, delays = [], []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            k, f, delay = int(words[0]), int(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}, line {number}: not 'k f delay_ps'")
        if len(words) != 3 or not math.isfinite(delay):
            raise MeasurementError(f"{path}, line {number}: not 'k f delay_ps'")
        codes.append((k, f))
        delays.append(delay * 1e-12)
    if not codes:
        raise MeasurementError(f"{path} holds no code")
    return codes, delays
