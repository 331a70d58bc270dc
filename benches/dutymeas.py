# =============================================================================
# dutymeas.py                  duty error and edge time of a clock waveform
# =============================================================================

import numpy as np


class MeasurementError(Exception):
    pass


def duty_error(instants, directions, start, stop):
    """Mean high time less mean low time of the whole pulses between start
    and stop, from crossings (instants, +1 rising or -1 falling)."""
    instants = np.asarray(instants, dtype=float)
    directions = np.asarray(directions)
    inside = (instants >= start) & (instants <= stop)
    edges, kinds = instants[inside], directions[inside]
    if edges.size and np.any(kinds[1:] == kinds[:-1]):
        raise MeasurementError("two crossings of the same direction follow each other")
    widths = np.diff(edges)
    high = widths[kinds[:-1] > 0]
    low = widths[kinds[:-1] < 0]
    if high.size < 2 or low.size < 2:
        raise MeasurementError(f"fewer than two high and two low pulses between "
                               f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(high.mean() - low.mean())


def edge_time(time, values, start, stop, low=0.2, high=0.8):
    """Median time of the rising edges between start and stop from low to high
    of the waveform's range there."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("a waveform holds a value that is not a number")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"fewer than three points between {start * 1e9:.4f} and "
                               f"{stop * 1e9:.4f} ns")
    part, instants = values[window], time[window]
    bottom, top = part.min(), part.max()
    if top - bottom <= 0:
        raise MeasurementError("the waveform does not move in its window")
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)

    def crossing(level):
        """Times at which part rises through level."""
        index = np.nonzero((part[:-1] < level) & (part[1:] >= level))[0]
        fraction = (level - part[index]) / (part[index + 1] - part[index])
        return instants[index] + fraction * (instants[index + 1] - instants[index])

    starts, ends = crossing(lower), crossing(upper)
    times = []
    for begin in starts:
        later = ends[ends > begin]
        if later.size:
            times.append(later[0] - begin)
    if not times:
        raise MeasurementError("no whole rising edge in the window")
    return float(np.median(times))
