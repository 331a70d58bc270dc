#!/usr/bin/env python3
# =============================================================================
# loopmeas.py                 closed-loop figures from ngspice waveforms
# =============================================================================

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np

VECTORS = ("ckin", "ckout", "host", "ckpd", "fb", "ivcc", "ivdd",
           "vcc_v", "vdd_v", "code", "lock", "lclk")

MIN_CROSSINGS    = 8
PERIOD_TOLERANCE = 0.02
EDGE_REACH       = 1.25
LCLK_DIVIDE      = 16
CHECK_ERROR      = "check error:"
SHOWN_CHECKS     = 2


class MeasurementError(Exception):
    pass


# =============================================================================
# Waveform file
# =============================================================================

def read_waveforms(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2, comments=None)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}")

    # header and shape
    if not names:
        raise MeasurementError(f"{path} has no header line")
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is '{names[0]}', not 'time'")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector name appears twice")
    if data.size == 0:
        raise MeasurementError(f"{path} holds no data rows")
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns under "
                               f"{len(names)} names")

    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise MeasurementError(f"{path}: NaN or infinite value in data row {bad[0] + 1}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def require(waves, names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasurementError("missing vector(s): " + ", ".join(missing))


# =============================================================================
# Edges
# =============================================================================

def crossings(time, signal, level=0.0, edge="rise"):
    offset = np.asarray(signal, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = -before[index] / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def in_window(instants, start, stop, name):
    inside = instants[(instants >= start) & (instants <= stop)]
    if inside.size < MIN_CROSSINGS:
        raise MeasurementError(f"{name}: {inside.size} rising crossings in the "
                               f"window, at least {MIN_CROSSINGS} needed")
    return inside


def fold(delay, period):
    return np.mod(np.asarray(delay) + period / 2, period) - period / 2


def next_edge_delays(reference, target, period, end, name):
    """Time from each reference edge to the next target edge, unfolded."""
    index = np.searchsorted(target, reference, side="left")
    found = index < target.size
    delays = np.full(reference.size, np.inf)
    delays[found] = target[index[found]] - reference[found]

    # Drop an edge whose partner would fall past the end of the data. A partner
    # missing inside the data means a stopped clock and fails the run.
    cut = reference + EDGE_REACH * period > end
    late = (delays > EDGE_REACH * period) & ~cut
    if np.any(late):
        raise MeasurementError(f"{name}: no edge within {EDGE_REACH:g} periods "
                               f"of the reference edge at {reference[late][0]:.6g} s")
    keep = delays <= EDGE_REACH * period
    return reference[keep], delays[keep]


def matched_delays(reference, target, period, end, name):
    """Delay of each reference edge to its partner, paired by a fixed offset."""
    first = np.searchsorted(target, reference[0], side="left")
    if first == target.size:
        raise MeasurementError(f"{name}: no edge after {reference[0]:.6g} s")
    offset = target[first] - reference[0]

    # Each partner is sought in one period centred on the first pair's offset,
    # so the pairing cannot slip a cycle when the delay is near a multiple of T.
    lower = reference + offset - period / 2
    index = np.searchsorted(target, lower, side="left")
    found = index < target.size
    partner = np.full(reference.size, np.inf)
    partner[found] = target[index[found]]
    hit = partner < lower + period
    cut = lower + period > end
    if np.any(~hit & ~cut):
        missing = reference[~hit & ~cut][0]
        raise MeasurementError(f"{name}: no edge within half a period of the "
                               f"expected time for {missing:.6g} s")
    return partner[hit] - reference[hit]


# =============================================================================
# Figures
# =============================================================================

def static_error(ckpd_rise, fb_rise, period, start, stop, end):
    reference = in_window(ckpd_rise, start, stop, "ckpd")
    in_window(fb_rise, start, stop, "fb")
    _, delays = next_edge_delays(reference, fb_rise, period, end, "fb")
    if delays.size == 0:
        raise MeasurementError("fb: no complete ckpd-to-fb pair in the window")
    return float(np.mean(fold(delays, period)))


def jitter_pp(ckin_rise, ckout_rise, period, start, stop, end):
    reference = in_window(ckin_rise, start, stop, "ckin")
    in_window(ckout_rise, start, stop, "ckout")
    delays = matched_delays(reference, ckout_rise, period, end, "ckout")
    if delays.size < 2:
        raise MeasurementError("ckout: fewer than two ckin-to-ckout pairs")
    return float(np.max(delays) - np.min(delays))


def input_to_host(ckin_rise, host_rise, period, start, stop, end):
    reference = in_window(ckin_rise, start, stop, "ckin")
    in_window(host_rise, start, stop, "host")
    _, delays = next_edge_delays(reference, host_rise, period, end, "host")
    if delays.size == 0:
        raise MeasurementError("host: no complete ckin-to-host pair in the window")
    return float(np.mean(fold(delays, period)))


def pair_step(pair, delay):
    """Delay from the lower code of a pair to the higher, in the unit of delay."""
    low, high = pair
    try:
        step = float(delay(high) - delay(low))
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise MeasurementError(f"the delay step of the pair {low}/{high}: {error}")
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError(f"the delay step from {low} to {high} is {step:.6g}, "
                               f"not positive")
    return step


def dithered_jitter(window_pp, window_codes, pair, step):
    """Peak-to-peak delay with the dither of the pair, and whether the step was added.

    A noiseless run can keep one code of its pair through the whole window,
    where noise moves the code between the two in silicon. The window then
    gets the delay step to the other code on top of its own peak-to-peak.
    """
    held = np.unique(window_codes)
    if held.size == 0:
        raise MeasurementError("no code in the window")
    if not np.all(np.isin(held, pair)):
        raise MeasurementError(f"the window holds codes {held.min()} to {held.max()}, "
                               f"outside the pair {pair[0]}/{pair[1]}")
    if not step > 0:
        raise MeasurementError("the delay step of the pair must be positive")
    if held.size == 1:
        return window_pp + step, True
    return window_pp, False


def code_samples(time, code, lclk_rise):
    return np.rint(np.interp(lclk_rise, time, code)).astype(int)


def code_spread(time, code, lclk_rise, start, stop):
    samples = code_samples(time, code, in_window(lclk_rise, start, stop, "lclk"))
    return int(samples.max() - samples.min())


def mean_power(time, power, start, stop):
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(stop, time, power)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(instants))
    return float(area / (stop - start))


def held_high(time, signal, threshold, start, stop):
    margin = np.asarray(signal, dtype=float) - threshold
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, margin)
    return bool(np.all(margin[inside] > 0) and np.all(ends > 0))


def error_per_cycle(ckpd_rise, fb_rise, lclk_rise, period, end):
    """Static error averaged over each lclk cycle: cycle starts, ends and means."""
    reference, delays = next_edge_delays(ckpd_rise, fb_rise, period, end, "fb")
    delays = fold(delays, period)
    cycle = np.searchsorted(lclk_rise, reference, side="right") - 1
    starts, ends, means = [], [], []
    for index in range(lclk_rise.size - 1):
        members = delays[cycle == index]
        if members.size:
            starts.append(lclk_rise[index])
            ends.append(lclk_rise[index + 1])
            means.append(members.mean())
    return np.array(starts), np.array(ends), np.array(means)


def settle_time(instants, values, step_at, low, high):
    """Time from the step to the first sample after the last one outside [low, high]."""
    after = instants > step_at
    instants, values = instants[after], values[after]
    if instants.size == 0:
        raise MeasurementError("no sample after the step")
    outside = np.nonzero((values < low) | (values > high))[0]
    if outside.size == 0:
        return float(instants[0] - step_at)
    if outside[-1] == instants.size - 1:
        raise MeasurementError("the last sample lies outside the settling band")
    return float(instants[outside[-1] + 1] - step_at)


def settle_on_code(time, code, lclk_rise, step_at, start, stop):
    final = code_samples(time, code, in_window(lclk_rise, start, stop, "lclk"))
    if final.max() - final.min() > 1:
        raise MeasurementError(f"code spans {final.max() - final.min()} steps in "
                               f"the settle window, so it has not settled")
    instants = lclk_rise[(lclk_rise > step_at) & (lclk_rise <= stop)]
    samples = code_samples(time, code, instants)
    return settle_time(instants, samples, step_at, final.max() - 1, final.min() + 1)


def settle_on_error(ckpd_rise, fb_rise, lclk_rise, period, step_at, start, stop,
                    band, end):
    in_window(lclk_rise, start, stop, "lclk")
    edges = lclk_rise[(lclk_rise > step_at) & (lclk_rise <= stop)]
    reference = ckpd_rise[(ckpd_rise >= edges[0]) & (ckpd_rise < edges[-1])]
    starts, ends, means = error_per_cycle(reference, fb_rise, edges, period, end)
    final = starts >= start
    if not np.any(final):
        raise MeasurementError("no complete lclk cycle in the settle window")
    centre = means[final].mean()
    settled = settle_time(ends, means, step_at, centre - band, centre + band)
    if step_at + settled > ends[final][0]:
        raise MeasurementError("static error leaves the band inside the settle window")
    return settled


# =============================================================================
# Logic clock, moves and the detector
# =============================================================================

def lclk_counts(ckin_rise, lclk_rise):
    """Input cycles in each complete lclk cycle.

    The divider's delay can put an lclk edge within a few ps of an input
    edge, where the count would turn on which of the two comes first, so
    each lclk edge is read against input edges half an input period earlier.
    """
    if lclk_rise.size < 2:
        raise MeasurementError(f"lclk: {lclk_rise.size} rising edges, at least 2 needed")
    if ckin_rise.size < 2:
        raise MeasurementError(f"ckin: {ckin_rise.size} rising edges, at least 2 needed")
    half = 0.5 * np.median(np.diff(ckin_rise))
    return np.diff(np.searchsorted(ckin_rise, lclk_rise - half, side="left"))


def codes_per_cycle(time, code, lclk_rise, hold):
    """Code held after each lclk edge, read hold later; edges read past the data drop out."""
    instants = lclk_rise + hold
    instants = instants[instants <= time[-1]]
    return np.rint(np.interp(instants, time, code)).astype(int)


def code_moves(codes):
    """(edge, code before, code after) for every change of the code.

    codes[j] is the code held after lclk edge j, so a change between j - 1
    and j was made by the register at edge j.
    """
    edges = np.nonzero(np.diff(codes))[0] + 1
    return [(int(edge), int(codes[edge - 1]), int(codes[edge])) for edge in edges]


def pin_errors(ckpd_rise, fb_rise, period, start, end):
    """Each fb edge from start on and its error against the ck_pd edge before it, folded."""
    reference, delays = next_edge_delays(ckpd_rise[ckpd_rise >= start], fb_rise, period,
                                         end, "fb")
    return reference + delays, fold(delays, period)


def decision_edge(move):
    """lclk edge of the decision that made a move.

    A carry down changes the code one edge after its decision.
    """
    edge, before, after = move
    if after == before - 1 and before % 10 == 0:
        return edge - 1
    return edge


def decision_error(move, lclk_rise, fb_times, errors, sample_edges, reach):
    """Mean detector-pin error over the samples that made a move, or over those
    of a decision that held its code, given as a move to the same code."""
    edge = decision_edge(move)
    means = []
    for back in sample_edges:
        sample = edge - back
        if sample < 0:
            raise MeasurementError(f"the move at lclk edge {move[0]} has a sample before "
                                   f"the first lclk edge")
        instant = lclk_rise[sample]
        inside = (fb_times < instant) & (fb_times >= instant - reach)
        if not np.any(inside):
            raise MeasurementError(f"no fb edge within {reach:.3g} s before lclk edge "
                                   f"{sample}")
        means.append(errors[inside].mean())
    return float(np.mean(means))


def follows_detector(move, error, offset):
    """True when the move goes the way the detector's sign asks.

    fb early (error + offset below zero) asks for more delay, a higher code.
    """
    _, before, after = move
    if after == before:
        raise MeasurementError("a move must change the code")
    wanted = 1 if error + offset < 0 else -1
    return (after > before) == (wanted > 0)


def move_verdict(move, error, offset, resolution):
    """'follows', 'against' or 'unresolved' for a move and its decision's error.

    Within the resolution of the detector's flip point its sign is not known,
    so a move there is neither for nor against it.
    """
    if not resolution >= 0:
        raise MeasurementError("the detector's resolution must be zero or more")
    follows = follows_detector(move, error, offset)
    if abs(error + offset) <= resolution:
        return "unresolved"
    return "follows" if follows else "against"


def held_verdict(code, pair, error, offset, resolution):
    """'follows', 'against' or 'unresolved' for a decision in lock that kept its code.

    The dead band holds a vote that points out of the pair, so a held code
    follows the detector only when its sign points outward.
    """
    low, high = pair
    if code not in (low, high):
        raise MeasurementError(f"code {code} lies outside the pair {low}/{high}")
    if not resolution >= 0:
        raise MeasurementError("the detector's resolution must be zero or more")
    flip = error + offset
    if abs(flip) <= resolution:
        return "unresolved"
    outward = code == high if flip < 0 else code == low
    return "follows" if outward else "against"


def held_from_rise(time, signal, threshold, stop):
    """First rise of a flag and whether it stays up until stop."""
    margin = np.asarray(signal, dtype=float) - threshold
    up = np.nonzero(margin > 0)[0]
    if up.size == 0:
        return None, False
    rise = time[up[0]]
    inside = (time >= rise) & (time <= stop)
    return float(rise), bool(np.all(margin[inside] > 0))


# =============================================================================
# Hold at the computed code and the run from outside its pair
# =============================================================================

def hold_error(ckpd_rise, fb_rise, period, start, end, least):
    """Mean of fb less ck_pd at the pins over the fb edges from start to end."""
    fb_times, errors = pin_errors(ckpd_rise, fb_rise, period, start, end)
    inside = fb_times <= end
    if np.count_nonzero(inside) < least:
        raise MeasurementError(f"fb: {np.count_nonzero(inside)} edges in the hold, "
                               f"at least {least} needed")
    return float(errors[inside].mean())


def lock_span(code, error, offset, resolution, delay, reach=10):
    """Lowest and highest code of the pair that the error held at code names, and
    the start on the side of code.

    delay(c) is the line's delay at code c, in the unit of the error. An error
    within the detector's resolution puts the crossing on code itself, so both
    pairs around it count, and the start lies one code outside them. Otherwise
    the start lies two codes outside the named pair, outside the next pair as
    well, because the running loop's decisions at the code next to the
    crossing can go either way by more than the detector's static resolution.
    """
    flip = error + offset
    if not np.isfinite(flip):
        raise MeasurementError("the error held at the computed code is not a number")
    if not resolution >= 0:
        raise MeasurementError("the detector's resolution must be zero or more")
    try:
        if abs(flip) <= resolution:
            low, high = code - 1, code + 1
            beyond = 1
        else:
            beyond = 2
            step = 1 if flip < 0 else -1
            near = code
            for _ in range(reach):
                ahead = near + step
                predicted = flip + delay(ahead) - delay(code)
                if (predicted < 0) != (flip < 0):
                    break
                near = ahead
            else:
                raise MeasurementError(f"no crossing within {reach} codes of {code}")
            low, high = sorted((near, near + step))
    except ValueError as error:
        raise MeasurementError(f"the pair named by the hold at {code}: {error}")
    return low, high, (low - beyond if flip < 0 else high + beyond)


def outside_codes(code, pair):
    """Codes from code to the nearer code of the pair, 0 inside it."""
    low, high = pair
    return max(low - code, code - high, 0)


def toward_pair(move, pair):
    """True when a move brings the code closer to the pair."""
    _, before, after = move
    return outside_codes(after, pair) < outside_codes(before, pair)


def decisions_after(moves, lock_edge, count, last_edge, decision, held):
    """The first count decisions after the one that asserted lock.

    Each is (edge, move), with move None for a decision that kept its code. A
    decision comes decision lclk edges after the last move, or held edges after
    a decision that kept the code.
    """
    by_edge = {decision_edge(move): move for move in moves}
    if lock_edge not in by_edge:
        raise MeasurementError(f"no move on lclk edge {lock_edge}, which asserted lock")
    found = []
    expected = by_edge[lock_edge][0] + decision
    while len(found) < count:
        if expected > last_edge:
            raise MeasurementError(f"the run ends before decision {len(found) + 1} "
                                   f"after lock")
        move = by_edge.get(expected)
        found.append((expected, move))
        expected = move[0] + decision if move else expected + held

    # A move between the decisions is not the tracker's.
    scheduled = {edge for edge, _ in found} | {lock_edge}
    stray = [edge for edge in by_edge if lock_edge < edge <= found[-1][0]
             and edge not in scheduled]
    if stray:
        raise MeasurementError(f"the move at lclk edge {stray[0]} falls between the "
                               f"decisions after lock")
    return found


# =============================================================================
# The logic's own checks
# =============================================================================

def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    return text


def check_errors(text):
    """Lines that the logic's checks printed, each from its marker on.

    Icarus under d_cosim prints on ngspice's own standard output, so the lines
    reach the run's log among ngspice's, and the marker is sought anywhere in
    a line in case the two streams meet on one.
    """
    return [line[line.index(CHECK_ERROR):].rstrip() for line in text.splitlines()
            if CHECK_ERROR in line]


def checks_reason(lines):
    if not lines:
        raise ValueError("no check lines to report")
    shown = " | ".join(lines[:SHOWN_CHECKS])
    count = f"{len(lines)} check error line" + ("s" if len(lines) > 1 else "")
    return f"the logic printed {count}, first: {shown}"


# =============================================================================
# Command line
# =============================================================================

def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="loopmeas.py")
    parser.add_argument("file")
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True,
                        metavar=("T0", "T1"))
    parser.add_argument("--step-at", type=float, metavar="TS")
    parser.add_argument("--settle-window", type=float, nargs=2, metavar=("T2", "T3"))
    parser.add_argument("--settle-on", choices=("code", "error"), default="code")
    parser.add_argument("--band-ps", type=float, default=5.0)
    arguments = parser.parse_args(argv)
    if (arguments.step_at is None) != (arguments.settle_window is None):
        parser.error("--step-at and --settle-window go together")
    return arguments


def check_window(time, start, stop, name):
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"{name} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"{name} {start:.6g} to {stop:.6g} s lies outside "
                               f"the data, {time[0]:.6g} to {time[-1]:.6g} s")


def measure(arguments):
    period = arguments.period
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError("the period must be positive")
    if not np.isfinite(arguments.band_ps) or arguments.band_ps <= 0:
        raise MeasurementError("the settling band must be positive")
    waves = read_waveforms(arguments.file)
    require(waves, VECTORS)
    time = waves["time"]
    end = time[-1]
    start, stop = arguments.window
    check_window(time, start, stop, "window")

    # rising edges
    logic_level = 0.5 * waves["vdd_v"]
    rise = {name: crossings(time, waves[name])
            for name in ("ckin", "ckout", "host", "ckpd", "fb")}
    rise["lclk"] = crossings(time, waves["lclk"], logic_level)

    # Check --period against ckin before any delay is folded with it.
    ckin = in_window(rise["ckin"], start, stop, "ckin")
    measured = (ckin[-1] - ckin[0]) / (ckin.size - 1)
    if abs(measured / period - 1) > PERIOD_TOLERANCE:
        raise MeasurementError(f"ckin period is {measured:.6g} s, "
                               f"--period is {period:.6g} s")

    # lock window
    error = static_error(rise["ckpd"], rise["fb"], period, start, stop, end)
    jitter = jitter_pp(rise["ckin"], rise["ckout"], period, start, stop, end)
    host = input_to_host(rise["ckin"], rise["host"], period, start, stop, end)
    spread = code_spread(time, waves["code"], rise["lclk"], start, stop)
    supply = waves["ivcc"] * waves["vcc_v"] + waves["ivdd"] * waves["vdd_v"]
    power = mean_power(time, supply, start, stop)
    if power < 0:
        raise MeasurementError(f"mean power is {power * 1e3:.4g} mW, so a supply "
                               f"current has the wrong sign")
    locked = held_high(time, waves["lock"], logic_level, start, stop) and spread <= 1

    figures = [("locked",            int(locked)),
               ("static_error_ps",   abs(error) * 1e12),
               ("dj_pp_ps",          jitter * 1e12),
               ("code_spread_steps", spread),
               ("power_mw",          power * 1e3),
               ("ckin_to_host_ps",   host * 1e12)]

    # step response
    if arguments.step_at is not None:
        step_at = arguments.step_at
        settle_start, settle_stop = arguments.settle_window
        check_window(time, settle_start, settle_stop, "settle window")
        if not np.isfinite(step_at) or not time[0] <= step_at <= settle_start:
            raise MeasurementError("the step must lie in the data, before the settle window")
        if arguments.settle_on == "code":
            settled = settle_on_code(time, waves["code"], rise["lclk"], step_at,
                                     settle_start, settle_stop)
        else:
            settled = settle_on_error(rise["ckpd"], rise["fb"], rise["lclk"], period,
                                      step_at, settle_start, settle_stop,
                                      arguments.band_ps * 1e-12, end)
        figures.append(("settle_ns", settled * 1e9))

    for name, value in figures:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
    return figures


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = measure(arguments)
    except MeasurementError as error:
        print(f"loopmeas.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
