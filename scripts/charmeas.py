# =============================================================================
# charmeas.py                  block-bench figures for the loop model
# =============================================================================

import re

import numpy as np

from loopmeas import crossings  # noqa: F401

CELL_DELAY_MIN = 10e-12
CELL_DELAY_MAX = 100e-12
WEIGHT_SLACK   = 0.03
END_RATIO      = (0.7, 1.3)
DETECTOR_CHANGES_MAX = 3       # of early across one skew sweep

# Lines of an ngspice log that end a block bench
NGSPICE_FATAL  = re.compile(r"(?m)^(Error|ERROR|Fatal).*|simulation\(s\) aborted"
                            r"|Timestep too small|Transient solution failed|doAnalyses: .*")


class MeasurementError(Exception):
    pass


# =============================================================================
# Raw file
# =============================================================================

def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    try:
        header = content[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: header is not text")

    # header fields
    fields = {}
    for line in header.splitlines():
        if ":" in line and not line.startswith(("\t", " ")):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header")
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"{path} holds complex data, not a transient")

    names = []
    listing = header.split("Variables:", 1)
    if len(listing) != 2:
        raise MeasurementError(f"{path}: no variable list")
    for line in listing[1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            names.append(words[1].lower())
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    if len(set(names)) != count:
        raise MeasurementError(f"{path}: a variable name appears twice")
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first variable is not time")

    # values, one row a point
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data for {points} points "
                               f"of {count} variables")
    if points < 2:
        raise MeasurementError(f"{path} holds fewer than two points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasurementError(f"missing vector {name}")
    return waves[key]


def differential(waves, node):
    return vector(waves, f"v({node}_p)") - vector(waves, f"v({node}_n)")


# =============================================================================
# Edges
# =============================================================================

def follow(start, target, reach, name, least=0.0):
    """First target crossing after each start; NaN where the data ends first."""
    start = np.asarray(start, dtype=float)
    arrival = np.full(start.size, np.nan)
    known = np.isfinite(start)
    index = np.searchsorted(target, start[known], side="right")
    inside = index < target.size
    found = np.full(index.size, np.nan)
    found[inside] = target[index[inside]]
    arrival[known] = found

    delay = arrival - start
    wrong = np.isfinite(delay) & ((delay > reach) | (delay < least))
    if np.any(wrong):
        first = np.nonzero(wrong)[0][0]
        raise MeasurementError(f"{name}: edge {delay[first] * 1e12:.1f} ps after its cause "
                               f"at {start[first] * 1e9:.4f} ns, outside "
                               f"{least * 1e12:.1f} to {reach * 1e12:.1f} ps")
    return arrival


def precede(effect, source, reach, name, least=0.0):
    """Last source crossing before each effect."""
    effect = np.asarray(effect, dtype=float)
    index = np.searchsorted(source, effect, side="left") - 1
    if np.any(index < 0):
        raise MeasurementError(f"{name}: no edge before {effect[index < 0][0] * 1e9:.4f} ns")
    cause = source[index]
    delay = effect - cause
    wrong = (delay > reach) | (delay < least)
    if np.any(wrong):
        first = np.nonzero(wrong)[0][0]
        raise MeasurementError(f"{name}: edge {delay[first] * 1e12:.1f} ps before its effect "
                               f"at {effect[first] * 1e9:.4f} ns, outside "
                               f"{least * 1e12:.1f} to {reach * 1e12:.1f} ps")
    return cause


def trace(start, stages):
    """Arrival of each start edge at every stage in turn; stages are (name, crossings, reach)."""
    arrival = {}
    before = start
    for name, target, reach in stages:
        before = follow(before, target, reach, name)
        arrival[name] = before
    return arrival


def in_window(instants, start, stop):
    instants = np.asarray(instants, dtype=float)
    return (instants >= start) & (instants < stop)


def rise_fall_mean(rise, fall, name):
    """Mean of rising and falling edges, each averaged on its own first."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    rise, fall = rise[np.isfinite(rise)], fall[np.isfinite(fall)]
    if rise.size == 0 or fall.size == 0:
        raise MeasurementError(f"{name}: no {'rising' if rise.size == 0 else 'falling'} "
                               f"edge in the window")
    return 0.5 * (rise.mean() + fall.mean())


# =============================================================================
# Line and loop path
# =============================================================================

def line_arrivals(time, ckin, ckline, ckpd, taps, cells, period, edge):
    """Arrival of each input edge at ck_line, ck_pd and every tap, traced stage by stage."""
    start = crossings(time, ckin, edge=edge)
    if start.size == 0:
        raise MeasurementError(f"ckin: no {edge} edge")
    arrival = {"ckin": start}
    arrival["ckline"] = follow(start, crossings(time, ckline, edge=edge), period / 2, "ckline")
    arrival["ckpd"] = follow(start, crossings(time, ckpd, edge=edge), period / 2, "ckpd")
    before = arrival["ckline"]
    for tap, (signal, count) in enumerate(zip(taps, cells)):
        reach = min(count * CELL_DELAY_MAX, 0.9 * period)
        before = follow(before, crossings(time, signal, edge=edge), reach, f"tap{tap}",
                        least=count * CELL_DELAY_MIN)
        arrival[f"tap{tap}"] = before
    return arrival


def tap_delays(arrival, window, name="tap delays"):
    """Rise and fall averaged delay from ck_line to each tap, for ck_line edges in the window."""
    taps = sorted((key for key in arrival["rise"] if key.startswith("tap")),
                  key=lambda key: int(key[3:]))
    delays = []
    for key in taps:
        parts = []
        for edge in ("rise", "fall"):
            times = arrival[edge]
            chosen = in_window(times["ckline"], *window) & np.isfinite(times[key])
            parts.append(times[key][chosen] - times["ckline"][chosen])
        delays.append(rise_fall_mean(*parts, f"{name}, {key}"))
    delays = np.array(delays)
    if np.any(np.diff(delays) <= 0):
        raise MeasurementError(f"{name}: tap delays do not increase")
    return delays


def match(arrival, instants, name):
    """Index of each instant among the traced arrivals, which must hold it exactly."""
    index = np.searchsorted(arrival, instants)
    found = index < arrival.size
    found[found] = arrival[index[found]] == instants[found]
    if not np.all(found):
        raise MeasurementError(f"{name}: an edge is not traced from the input")
    return index


def interp_edges(line, output, lower, window, period):
    """Output edges in the window, each with the index of the input edge that made it.

    The cause of an output edge is the last edge of tap lower before it. The
    delay reaches 320 ps in region 3 at the slow corner, so up to 0.9 of a
    period is allowed."""
    inside = output[in_window(output, *window)]
    if inside.size == 0:
        raise MeasurementError(f"interpolator: no edge from tap{lower} in the window")
    taps = line[f"tap{lower}"]
    cause = precede(inside, taps[np.isfinite(taps)], 0.9 * period,
                    f"interpolator from tap{lower}")
    return inside, match(taps, cause, f"tap{lower}")


def weights(offsets, name):
    """Fractions of the stage from the interpolator delays at 0..10 segments on the later tap."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != 11:
        raise MeasurementError(f"{name}: {offsets.size} delays, 11 needed")
    span = offsets[-1] - offsets[0]
    if span <= 0:
        raise MeasurementError(f"{name}: the later tap is not later ({span * 1e12:.2f} ps)")
    fraction = (offsets - offsets[0]) / span
    if np.any(np.diff(fraction) < -WEIGHT_SLACK):
        raise MeasurementError(f"{name}: weights fall by more than {WEIGHT_SLACK} "
                               f"between segments")
    return fraction


def end_ratio(offsets, stage, name):
    """Interpolator span over the stage's own delay; 1 when both muxes match."""
    ratio = (offsets[-1] - offsets[0]) / stage
    if not END_RATIO[0] < ratio < END_RATIO[1]:
        raise MeasurementError(f"{name}: interpolator span is {ratio:.3f} of the stage")
    return ratio


def transition_time(time, signal, window, period, low=0.2, high=0.8):
    """Rise and fall averaged time from low to high of the swing seen in the window."""
    inside = in_window(time, *window)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("transition: no data in the window")
    bottom, top = signal[inside].min(), signal[inside].max()
    if top - bottom <= 0:
        raise MeasurementError("transition: the signal does not move in the window")
    lower, upper = bottom + low * (top - bottom), bottom + high * (top - bottom)
    parts = []
    for edge, first, last in (("rise", lower, upper), ("fall", upper, lower)):
        start = crossings(time, signal, first, edge)
        start = start[in_window(start, *window)]
        end = follow(start, crossings(time, signal, last, edge), period / 2, f"{edge} transition")
        parts.append(end - start)
    return rise_fall_mean(*parts, "transition")


# =============================================================================
# Detector
# =============================================================================

def detector_flips(time, ckpd, fb, early, level, period, sweeps):
    """Skew t_fb - t_ckpd at which early changes, in each sweep (start, stop, direction),
    and the detector's polarity: +1 where early falls as the skew rises, -1 where it
    rises. Every sweep must show the same polarity."""
    reference = crossings(time, ckpd)
    samples = crossings(time, fb)
    if reference.size < 2 or samples.size < 2:
        raise MeasurementError("detector: too few ck_pd or fb edges")

    # skew of each sample against the nearest ck_pd edge
    index = np.clip(np.searchsorted(reference, samples), 1, reference.size - 1)
    nearer = np.where(samples - reference[index - 1] < reference[index] - samples,
                      index - 1, index)
    skew = samples - reference[nearer]
    if np.any(np.abs(skew) > period / 4):
        raise MeasurementError("detector: fb lies more than a quarter period from ck_pd")

    flips, polarities = [], []
    for start, stop, direction in sweeps:
        inside = in_window(samples, start, stop)
        if np.count_nonzero(inside) < 4:
            raise MeasurementError(f"detector: too few samples in the sweep from "
                                   f"{start * 1e9:.3f} ns")
        trend = np.diff(skew[inside])
        if direction * trend.sum() <= 0:
            raise MeasurementError("detector: the skew does not move the way the sweep runs")

        # early runs from 1 to 0 as the skew rises, and back as it falls, or the
        # other way round on an inverted detector
        before = level(early, samples[inside][0])
        after = level(early, samples[inside][-1])
        if before == after:
            raise MeasurementError(f"detector: early reads {before} then {after} across "
                                   f"the sweep from {start * 1e9:.3f} ns, so it never flips")
        # a detector that reads the skew changes once in a sweep, or chatters
        # at its flip point, while a coin flip changes at every few samples
        window = (samples[inside][0], samples[inside][-1] + period)
        count = sum(np.count_nonzero(in_window(crossings(time, early, level.threshold, edge),
                                               *window))
                    for edge in ("rise", "fall"))
        if count > DETECTOR_CHANGES_MAX:
            raise MeasurementError(f"detector: early changes {count} times across the sweep "
                                   f"from {start * 1e9:.3f} ns, so it does not follow the skew")
        polarity = 1 if (before == 1) == (direction > 0) else -1
        polarities.append(polarity)
        edge = "fall" if (direction > 0) == (polarity > 0) else "rise"
        changes = crossings(time, early, level.threshold, edge)
        changes = changes[in_window(changes, samples[inside][0], samples[inside][-1] + period)]
        if changes.size == 0:
            raise MeasurementError("detector: early changes level with no edge in the sweep")
        cause = np.searchsorted(samples, changes, side="left") - 1
        flip = 0.5 * (skew[cause] + skew[cause - 1])
        flips.append(float(np.mean(flip)))
    if len(set(polarities)) != 1:
        raise MeasurementError("detector: the sweeps disagree on the polarity of early")
    return flips, polarities[0]


class LogicLevel:
    """Reads a CMOS node as 0 or 1 at an instant, failing between the rails."""

    def __init__(self, time, supply):
        self.time = time
        self.supply = float(np.median(supply))
        self.threshold = 0.5 * self.supply

    def __call__(self, signal, instant):
        value = np.interp(instant, self.time, signal)
        if value > 0.8 * self.supply:
            return 1
        if value < 0.2 * self.supply:
            return 0
        raise MeasurementError(f"logic node at {value:.3f} V at {instant * 1e9:.4f} ns, "
                               f"between the rails")


# =============================================================================
# Divider and pins
# =============================================================================

def divider_latency(chain, window):
    """Input rising edge to the lclk rising edge it makes, traced back stage by stage.

    chain lists (name, rising edges, period of that node) from ckin to lclk. Each
    cause must lie within half of its own period before its effect, which a
    wrong polarity anywhere breaks."""
    name, edges, _ = chain[-1]
    effect = edges[in_window(edges, *window)]
    if effect.size == 0:
        raise MeasurementError(f"{name}: no rising edge in the window")
    last = effect
    for (cause_name, cause_edges, cause_period), (effect_name, _, _) in zip(
            reversed(chain[:-1]), reversed(chain[1:])):
        last = precede(last, cause_edges, cause_period / 2, f"{cause_name} to {effect_name}")
    latency = effect - last
    if np.ptp(latency) > 5e-12:
        raise MeasurementError(f"divider latency spreads over {np.ptp(latency) * 1e12:.1f} ps")
    return float(latency.mean())


def pin_delay(time, drive, steer, level, start, reach):
    """Logic edge at the kit buffer's input to the segment current crossing over."""
    parts = []
    for edge in ("rise", "fall"):
        events = crossings(time, drive, level, edge)
        events = events[events >= start]
        moved = follow(events, crossings(time, steer, edge=edge), reach, f"segment {edge}")
        parts.append(moved - events)
    return rise_fall_mean(*parts, "pin delay")


# =============================================================================
# Netlist
# =============================================================================

def internal_nodes(netlist, cell):
    """Nodes of a subcircuit other than its ports and ground, in order of appearance."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    ports, nodes, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = set(words[2:]), True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "XxRrCcQqMmDdLl":
            cut = next((i for i, word in enumerate(words) if "=" in word), len(words))
            for node in words[1:cut - 1]:
                if node not in ports and node not in ("0", "gnd") and node not in nodes:
                    nodes.append(node)
    if ports is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    if not nodes:
        raise MeasurementError(f"subcircuit {cell} has no internal node")
    return nodes
