#!/usr/bin/env python3
# =============================================================================
# steps.py                     fine steps of line, mux and interpolator
# =============================================================================

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import characterise  # noqa: E402
import stepsmeas  # noqa: E402
from charmeas import NGSPICE_FATAL, read_raw, MeasurementError as RawError  # noqa: E402

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

FIN           = 1.6e9
PERIOD        = 1 / FIN
EDGE          = 40e-12 / 0.6      # full ramp of the source, 40 ps from 20 to 80 %
PIN_EDGE      = 50e-12
RAMP          = 10e-9
BIAS_READY    = 50e-9             # from the start of the ramp, 48 ns after a 20 ns one at slow
BIAS_LIMIT    = 2e-3
BIAS_FLOOR    = 0.6               # an operating point with vbt under this has a dead bias
SETTLE        = 25e-9             # from the bias settling to the first read, after a ramp
SETTLE_OP     = 5e-9              # the same from an operating point
STEPS         = 100
NICENESS      = 10
TAPS          = 30
SEGMENTS      = 10
LAST_TAP      = TAPS - 1
SINGLE_LAST   = 19                # stages 0 to 19 are single cells
REVISITS      = [(1, 5), (5, 5), (12, 5)]
REVISIT_HOLD  = 6
PROBE_FIRST   = 6
PROBE_HOLD    = 5
PIN_PHASES    = 9                 # odd, so rising and falling edges sample apart
PIN_HOLD      = 5                 # a nine-segment change kicks vbt for two cycles at slow
PIN_WEIGHT    = 9
PIN_TOLERANCE = 0.1
PIN_GUARD     = 10e-12
EARLY         = 5e-12             # a code may read this much under a cycle after the last
CARRY_HOLD    = 2                 # cycles of a carry and of the code after it
MAX_HOLD      = 4                 # cycles a code may be held to settle before it fails; the
                                  # read pairs of region 11 settle 1.75 to 1.81 ns after a
                                  # nine-segment change with mismatch at slow

# Region pins as the RTL decodes them from the coarse tap: region1 at the
# second threshold, region0 at the first.
REGION_TAPS   = (20, 22)
REGION_NAMES  = {0: "r00", 1: "r01", 3: "r11"}


class BenchError(Exception):
    pass


class SimulationError(BenchError):
    pass


# =============================================================================
# Decode
# =============================================================================

def region_of(coarse):
    first, second = REGION_TAPS
    return (int(coarse >= second) << 1) | int(coarse >= first)


def decode(coarse, fine, other):
    """Pins of a code as the logic's decode sets them, active high."""
    weighted = min(coarse, LAST_TAP)
    idle = min(other, LAST_TAP)
    weight = min(fine, 9)
    highest = max(weighted, idle)
    pins = {f"en{j}": int(j <= highest + 2) for j in range(TAPS)}
    pins.update({f"sel_even{j}": 0 for j in range(TAPS // 2)})
    pins.update({f"sel_odd{j}": 0 for j in range(TAPS // 2)})
    for tap in (weighted, idle):
        pins[f"sel_{'odd' if tap % 2 else 'even'}{tap // 2}"] = 1
    odd_segments = SEGMENTS - weight if weighted % 2 else weight
    pins.update({f"therm{i}": int(i < odd_segments) for i in range(SEGMENTS)})
    region = region_of(weighted)
    pins["region0"] = region & 1
    pins["region1"] = region >> 1
    return pins


def block_pin(name):
    """Node of a pin at the block, and whether it is active low there."""
    found = re.fullmatch(r"(en|sel_even|sel_odd)(\d+)", name)
    if found:
        return f"{found[1]}_n{found[2]}", True
    return name, False


# =============================================================================
# Code sequence
# =============================================================================

@dataclass
class State:
    coarse: int
    fine: int
    other: int
    code: tuple          # (k, f) read in this state, or None
    kind: str            # settle, code, carry or revisit
    hold: int = 1
    extra: int = 0       # cycles added to the hold to settle
    predicted: float = 0.0
    rise: float = 0.0    # expected output edge of the first cycle
    switch: float = 0.0  # pin change
    delay: float = 0.0
    skew: float = 0.0    # rise less fall
    swing: float = 0.0   # smaller summing-node side
    bus_swing: float = 0.0  # smallest side of the two mux buses
    settling: float = 0.0  # time to the read edge less the settled pin delay

    @property
    def region(self):
        return region_of(self.coarse)

    @property
    def read(self):
        return self.rise + (self.hold - 1) * PERIOD


def settle_cycles(operating_point):
    """Cycles of (0, 0) before its read, from the operating point or from the
    start of the supply ramp."""
    wait = SETTLE_OP if operating_point else BIAS_READY + SETTLE
    return math.ceil(wait / PERIOD) + 1


def sequence(limit=None, settle=None):
    """States from the start: (0, 0) for settle cycles, every code up to (28, 10)
    with each carry in two states, then the codes visited twice.

    A carry up first moves the whole weight to the next tap with the idle mux
    left on the old one, and points the idle mux above it in the next state.
    Both states are held CARRY_HOLD cycles and read in the last."""
    settle = settle_cycles(False) if settle is None else settle
    states = [State(0, 0, 1, (0, 0), "settle", settle)]
    coarse, fine, other = 0, 0, 1
    while (coarse, fine) != (LAST_TAP, 0):
        if fine < 9:
            fine += 1
            states.append(State(coarse, fine, other, (coarse, fine), "code"))
            continue
        coarse, fine, other = coarse + 1, 0, coarse
        if coarse == LAST_TAP:
            states.append(State(coarse, 0, other, (LAST_TAP - 1, 10), "code"))
            break
        states.append(State(coarse, 0, other, None, "carry", CARRY_HOLD))
        other = coarse + 1
        states.append(State(coarse, 0, other, (coarse, 0), "code", CARRY_HOLD))
    if limit is not None:
        states = states[:limit]
    for k, f in REVISITS:
        if any(state.code == (k, f) for state in states):
            states.append(State(k, f, k + 1, (k, f), "revisit", REVISIT_HOLD))
    return states


def probe_sequence(lead=0.0):
    """One code in each region with every tail on, each followed by weight
    changes at PIN_PHASES points of the cycle. lead is the time before the
    first state, in which a start from the supply ramp settles its bias."""
    starts = [tap for tap in range(1, TAPS - 2) if region_of(tap) != region_of(tap - 1)]
    chosen = [starts[0] // 2] + [tap + 1 for tap in starts]
    states = []
    instant = lead
    for index, tap in enumerate(chosen):
        hold = PROBE_FIRST if index == 0 else PROBE_HOLD
        states.append(State(tap, 0, tap + 1, (tap, 0), "probe", hold, switch=instant))
        instant += hold * PERIOD
        for phase in range(PIN_PHASES):
            fine = PIN_WEIGHT if phase % 2 == 0 else 0
            offset = EDGE / 2 + phase * PERIOD / PIN_PHASES
            states.append(State(tap, fine, tap + 1, None, "pin", PIN_HOLD, switch=instant + offset))
            instant += PIN_HOLD * PERIOD
    return states, instant


def predict(state, taps, intrinsic):
    """Expected delay from the tap delays and the region's intrinsic delay."""
    weight = state.fine / SEGMENTS
    near, far = taps[state.coarse], taps[min(state.other, LAST_TAP)]
    return near + weight * (far - near) + intrinsic[state.region]


def schedule(states, taps, intrinsic, pin):
    """Pin changes that reach the output just after the previous state's last
    read edge. pin holds each region's quiet pin-to-output delay and the delay
    after which a read pair has settled, and each state's settling margin is
    its read less that settled delay after its own pin change.

    A state whose read would come before that is held a cycle longer, up to
    MAX_HOLD cycles, and its margin is then counted from the later read."""
    previous = None
    for state in states:
        state.predicted = predict(state, taps, intrinsic)
        launch = 1 if previous is None else \
            math.ceil((previous.read + PERIOD - EARLY - state.predicted - EDGE / 2) / PERIOD)
        state.rise = launch * PERIOD + EDGE / 2 + state.predicted
        if previous is None:
            previous = state
            continue
        regions = (previous.region, state.region)
        quiet = min(pin[region][0] for region in regions)
        settled = max(pin[region][1] for region in regions)
        state.switch = previous.read + PERIOD / 2 - quiet + PIN_GUARD
        state.settling = state.read - state.switch - settled
        while state.settling < 0 and state.hold < MAX_HOLD:
            state.hold += 1
            state.extra += 1
            state.settling += PERIOD
        previous = state
    return previous.read + PERIOD


def settle_margin(states):
    """Smallest settling margin of the states after the first, with its state."""
    worst = min(states[1:], key=lambda state: state.settling)
    return worst.settling, worst


def swing_windows(states, stop):
    """The last input cycle before each state's successor changes the pins."""
    ends = [state.switch for state in states[1:]] + [stop]
    return [(end - PERIOD, end) for end in ends]


# =============================================================================
# Deck
# =============================================================================

def pin_cards(states, all_tails=False, ramp=None):
    names = list(decode(0, 0, 1))
    cards = []
    for name in names:
        node, active_low = block_pin(name)
        levels = []
        for state in states:
            value = decode(state.coarse, state.fine, state.other)[name]
            if all_tails and name.startswith("en"):
                value = 1
            levels.append(value ^ active_low)
        points = [(0.0, levels[0])] if ramp is None else [(0.0, 0), (ramp, levels[0])]
        for state, level in zip(states[1:], levels[1:]):
            if level != points[-1][1]:
                points += [(state.switch, points[-1][1]), (state.switch + PIN_EDGE, level)]
        words = " ".join(f"{t:.6e} {{{'vddl' if v else '0'}}}" for t, v in points)
        cards.append(f"V{node} {node} 0 pwl({words})\n")
    return cards


def saves(with_taps):
    nodes = ["ckin", "out", "xinterp.sum", "xinterp.even", "xinterp.odd"]
    if with_taps:
        nodes += [f"tap{tap}" for tap in range(TAPS)]
    return ".save v(vbt) " + " ".join(f"v({node}_{side})" for node in nodes for side in "pn") + "\n"


def supplies(ramp):
    if ramp is None:
        return ["Vcc vcc 0 {vdd}\n", "Vdvdd dvdd 0 {vddl}\n"]
    return [f"Vcc vcc 0 pwl(0 0 {ramp:.6e} {{vdd}})\n",
            f"Vdvdd dvdd 0 pwl(0 0 {ramp:.6e} {{vddl}})\n"]


def write_setup(folder, levels, states, stop, steps, with_taps, all_tails, ramp=None,
                bias_only=False):
    """A run from the operating point, or from a supply ramp with uic. A bias
    run saves vbt alone."""
    step = PERIOD / steps
    lines = [f'.include "{levels / "line.spice"}"\n', f'.include "{levels / "interp.spice"}"\n',
             f".param period={PERIOD:.6e} edge={EDGE:.6e}\n"]
    lines += supplies(ramp)
    lines += pin_cards(states, all_tails, ramp)
    lines.append(".save v(vbt)\n" if bias_only else saves(with_taps))
    start = "uic" if ramp is not None else ""
    lines.append(f".tran {step:.4e} {stop:.6e} 0 {step:.4e} {start}\n")
    (folder / "setup.spice").write_text("".join(lines))


# =============================================================================
# ngspice
# =============================================================================

def simulate(folder, environment, deck="steps"):
    """One ngspice run of benches/<deck>.sp in folder, logged in <deck>.log;
    its CPU seconds."""
    shutil.copy(ROOT / "benches" / f"{deck}.sp", folder / f"{deck}.sp")
    (folder / "waves.raw").unlink(missing_ok=True)
    log = folder / f"{deck}.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=os.environ | environment)
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path")
    seconds = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    fatal = NGSPICE_FATAL.search(text)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or fatal or not (folder / "waves.raw").is_file():
        reason = fatal[0] if fatal else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return seconds


# log lines of ngspice 45 for the two starts
OPERATING_POINT_START = "Initial Transient Solution"
RAMP_START            = "Operating point simulation skipped by 'uic'"


def transient_started(folder, deck="steps"):
    """Whether the failed run logged in folder found its operating point and
    began its transient."""
    log = folder / f"{deck}.log"
    return log.is_file() and OPERATING_POINT_START in log.read_text(errors="replace")


def started_from_operating_point(folder, deck="steps"):
    """Whether the run logged in folder started from its operating point (True)
    or from the initial conditions of uic (False). A log that shows neither
    start, or both, fails."""
    log = folder / f"{deck}.log"
    if not log.is_file():
        raise BenchError(f"no log {log}")
    text = log.read_text(errors="replace")
    shown = (OPERATING_POINT_START in text, RAMP_START in text)
    if shown[0] == shown[1]:
        raise BenchError(f"{log} shows {'both starts' if shown[0] else 'no start'}")
    return shown[0]


def waves(folder):
    try:
        vectors = read_raw(folder / "waves.raw")
    except RawError as error:
        raise BenchError(str(error))

    def differential(node):
        try:
            return vectors[f"v({node}_p)"] - vectors[f"v({node}_n)"]
        except KeyError:
            raise BenchError(f"waves.raw holds no {node}_p and {node}_n")
    return vectors, differential


def node(vectors, name):
    try:
        return vectors[f"v({name})"]
    except KeyError:
        raise BenchError(f"waves.raw holds no {name}")


# =============================================================================
# Runs
# =============================================================================

def probe_run(folder, levels, environment, steps):
    """The probe's states, stop, CPU seconds and start as its log shows it. The
    probe runs from the operating point, or from the supply ramp where ngspice
    finds no operating point. A ramp start leads the first state by the
    sweep's own wait from the ramp, and its bias must settle SETTLE before the
    first read; a transient that fails after its operating point fails the
    bench."""
    states, stop = probe_sequence()
    write_setup(folder, levels, states, stop, steps, True, True)
    try:
        seconds = simulate(folder, environment)
        return states, stop, seconds, started_from_operating_point(folder)
    except SimulationError as error:
        if transient_started(folder):
            raise BenchError(f"the probe from the operating point failed: {error}")
    lead = (settle_cycles(False) - 1) * PERIOD
    states, stop = probe_sequence(lead)
    write_setup(folder, levels, states, stop, steps, True, True, RAMP)
    seconds = simulate(folder, environment)
    vectors, _ = waves(folder)
    check_bias(bias_settling(vectors["time"], node(vectors, "vbt"), lead), lead, False)
    return states, stop, seconds, started_from_operating_point(folder)


def probe(folder, states, stop):
    """Tap delays, each region's intrinsic and pin-to-output delays and the
    output's polarity, from the probe run with every tail on."""
    vectors, differential = waves(folder)
    time_axis = vectors["time"]
    input_edges = stepsmeas.crossings(time_axis, differential("ckin"))
    tap_edges = [stepsmeas.crossings(time_axis, differential(f"tap{tap}")) for tap in range(TAPS)]
    output_edges = stepsmeas.crossings(time_axis, differential("out"))
    taps, _ = stepsmeas.chain_delays(input_edges, tap_edges, stop - 6.5 * PERIOD)

    # each state's output edge is read two cycles after its change
    intrinsic, polarity = {}, None
    for state in states:
        if state.kind != "probe":
            continue
        launch = state.switch + 2 * PERIOD - taps[state.coarse]
        delays, polarities = stepsmeas.chain_delays(
            input_edges, tap_edges[:state.coarse + 1] + [output_edges], launch)
        intrinsic[state.region] = delays[-1] - delays[-2]
        if polarity is not None and polarities[-1] != polarity:
            raise BenchError("the output's polarity differs between regions in the probe run")
        polarity = polarities[-1]

    # pin-to-output delays from the weight changes. A read averages a rising and
    # a falling edge, whose ringing after a change has opposite signs, so it
    # settles on the pairs while the first move is taken from single edges.
    whole = stepsmeas.without_runts(time_axis, differential("out"), output_edges)
    points, pairs = {}, {}
    ends = [state.switch for state in states[1:]] + [stop]
    for before, state, end in zip(states, states[1:], ends[1:]):
        if state.kind == "pin":
            delays = (predict(before, taps, intrinsic), predict(state, taps, intrinsic))
            points.setdefault(state.region, []).extend(stepsmeas.pin_response(
                input_edges, whole, state.switch, end, delays, polarity, PERIOD))
            pairs.setdefault(state.region, []).extend(stepsmeas.pair_response(
                input_edges, whole, state.switch, end, delays, polarity, PERIOD))
    pin = {region: (stepsmeas.pin_delays(found, PIN_TOLERANCE)[0],
                    stepsmeas.settled_offset(pairs[region], PIN_TOLERANCE))
           for region, found in points.items()}
    return taps, intrinsic, pin, polarity


def operating_point(folder, levels, environment, steps, first):
    """Whether the sweep deck has an operating point with the pins of its first
    state, and where one is found, the time at which its bias settles before
    the first read.

    The run is the sweep's own start from its operating point up to the first
    read, so the bias is judged before the sweep. A run that ngspice ends
    before its first time step, or whose bias sits under BIAS_FLOOR, counts
    as no operating point, and the sweep then starts from the supply ramp. A
    transient that fails after its operating point, or a raw file that can't
    be read, fails the bench."""
    write_setup(folder, levels, [first], first.read, steps, False, False, bias_only=True)
    try:
        simulate(folder, environment)
    except SimulationError as error:
        if transient_started(folder):
            raise BenchError(f"the start from the operating point failed: {error}")
        return False, None
    vectors, _ = waves(folder)
    try:
        bias = np.asarray(vectors["v(vbt)"], dtype=float)
        time_axis = np.asarray(vectors["time"], dtype=float)
    except KeyError:
        raise BenchError("the start run holds no vbt or no time")
    if bias.size == 0 or not np.isfinite(bias[0]):
        raise BenchError("the operating point's vbt is not a number")
    if bias[0] < BIAS_FLOOR:
        return False, None
    return True, bias_settling(time_axis, bias, first.read)


def bias_settling(time_axis, bias, read):
    """End of the last input cycle before read whose mean bias is off that of
    the cycle before read by more than BIAS_LIMIT."""
    try:
        return max(0.0, stepsmeas.settling_time(time_axis, bias, read, PERIOD, BIAS_LIMIT))
    except stepsmeas.MeasurementError as error:
        raise BenchError(f"the bias before the first read: {error}")


def label(state):
    return f"code {state.code or (state.coarse, state.fine)} ({state.kind})"


def check_margin(states):
    """Smallest settling margin, or an error when a read comes before its
    output settles."""
    margin, worst = settle_margin(states)
    if margin < 0:
        after = worst.read - worst.switch
        raise BenchError(f"{label(worst)} is read {after * 1e12:.1f} ps after its pin change, "
                         f"{-margin * 1e12:.1f} ps before its output settles "
                         f"({(after - margin) * 1e12:.1f} ps)")
    return margin


def check_bias(settled, read, from_operating_point):
    wait = SETTLE_OP if from_operating_point else SETTLE
    if settled + wait > read:
        raise BenchError(f"the bias settles at {settled * 1e9:.1f} ns, less than "
                         f"{wait * 1e9:.0f} ns before the first read")


def sweep(folder, levels, environment, steps, states, stop, polarity, from_operating_point):
    ramp = None if from_operating_point else RAMP
    write_setup(folder, levels, states, stop, steps, False, False, ramp)
    seconds = simulate(folder, environment)
    if started_from_operating_point(folder) != from_operating_point:
        raise BenchError(f"the sweep's log in {folder} shows the other start")

    vectors, differential = waves(folder)
    time_axis = vectors["time"]
    input_edges = stepsmeas.crossings(time_axis, differential("ckin"))
    output_edges = stepsmeas.crossings(time_axis, differential("out"))
    settled = bias_settling(time_axis, node(vectors, "vbt"), states[0].read)
    check_bias(settled, states[0].read, from_operating_point)

    summing = [node(vectors, f"xinterp.sum_{side}") for side in "pn"]
    buses = [node(vectors, f"xinterp.{bus}_{side}") for bus in ("even", "odd") for side in "pn"]
    for state, (begin, end) in zip(states, swing_windows(states, stop)):
        try:
            reading = stepsmeas.state_reading(input_edges, output_edges, state.read,
                                              state.predicted, polarity, PERIOD)
        except stepsmeas.MeasurementError as error:
            raise BenchError(f"{label(state)}: {error}")
        state.delay = reading.delay
        state.skew = reading.rise - reading.fall
        state.swing = min(stepsmeas.swing(time_axis, side, begin, end) for side in summing)
        state.bus_swing = min(stepsmeas.swing(time_axis, side, begin, end) for side in buses)
    return seconds, settled


def figures(states, partial=False):
    visited = [state for state in states if state.kind in ("settle", "code")]
    codes = [state.code for state in visited]
    values, stages = stepsmeas.steps(codes, [state.delay for state in visited])
    worst = stepsmeas.worst_steps(values, stages, SINGLE_LAST)
    result = {"step_min_ps": worst["step_min"][0] * 1e12,
              "step_ratio_max": worst["ratio_max"][0],
              "step_max_single_ps": worst["single_max"][0] * 1e12}
    where = {name: codes[index + 1] for name, (_, index) in worst.items()}

    # a timing run visits only the first codes, so it reads only their regions
    read = [state for state in states if state.kind != "revisit"]
    names = REGION_NAMES
    if partial:
        names = {key: name for key, name in names.items() if any(state.region == key for state in read)}
    for figure, attribute in (("sum", "swing"), ("mux", "bus_swing")):
        swings = stepsmeas.region_minimum([state.region for state in read],
                                          [getattr(state, attribute) for state in read], names)
        for name in names.values():
            result[f"{figure}_swing_min_{name}_mv"] = swings[name] * 1e3

    again = [state for state in states if state.kind == "revisit"]
    first = [next(state for state in visited if state.code == repeat.code) for repeat in again]
    result["drift_max_ps"] = stepsmeas.drift([state.delay for state in first],
                                             [state.delay for state in again]) * 1e12

    # the idle mux moving a cycle after the weight, at every carry
    moves = [(carry, after) for carry, after in zip(states, states[1:]) if carry.kind == "carry"]
    if moves:
        result["carry_select_shift_max_ps"] = max(
            (after.delay - carry.delay for carry, after in moves), key=abs) * 1e12
    result["delay_first_ps"] = visited[0].delay * 1e12
    result["delay_last_ps"] = visited[-1].delay * 1e12
    return result, where, list(zip(codes, [state.delay for state in visited]))


# =============================================================================
# Setup
# =============================================================================

def setup(arguments):
    """Run folder, header, netlists, levels and ngspice environment."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "steps"
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        levels = ROOT / "spice"
        environment = {}
    else:
        folder = Path(arguments.folder or ROOT / "build" / "steps" / arguments.corner)
        header = Path(arguments.header or ROOT / "dev" / f"corner_{arguments.corner}.spice")
        cells = Path(arguments.cells) if arguments.cells else ROOT / "build" / "netlist"
        levels = Path(arguments.levels) if arguments.levels else ROOT / "spice"
        # ngspice reads the .spiceinit in the run folder's own directory, so the
        # path must be absolute or the OSDI models are missing
        environment = {"SPICE_USERINIT_DIR": str(Path(arguments.init or ROOT / "dev").resolve())}
    folder.mkdir(parents=True, exist_ok=True)
    if not header.is_file():
        raise BenchError(f"no corner header {header}")
    shutil.copy(header, folder / "header.spice")
    if cells.is_dir():
        try:
            (folder / "cells.spice").write_text(characterise.netlist_text(netlists=cells))
        except characterise.CharacteriseError as error:
            raise BenchError(str(error))
    elif cells.is_file():
        shutil.copy(cells, folder / "cells.spice")
    else:
        raise BenchError(f"no netlists at {cells}")
    for level in ("line", "interp"):
        if not (levels / f"{level}.spice").is_file():
            raise BenchError(f"no {level}.spice in {levels}")
    return folder, levels.resolve(), environment


def cpu_seconds(started):
    """This process since started, and every ngspice run it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime + time.process_time() - started


def setup_arguments(parser):
    """The options that setup reads."""
    parser.add_argument("--corner", default="tt", choices=["tt", "slow", "fast"])
    parser.add_argument("--header", help="corner header outside signoff")
    parser.add_argument("--cells", help="folder or file of leaf-cell netlists")
    parser.add_argument("--levels", help="folder holding line.spice and interp.spice")
    parser.add_argument("--init", help="folder of the .spiceinit")
    parser.add_argument("--folder", help="run folder")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fine steps over every code")
    setup_arguments(parser)
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps a cycle")
    parser.add_argument("--codes", type=int, help="visit only the first states, for timing")
    parser.add_argument("--table", help="file for the delay of every code")
    arguments = parser.parse_args(argv)

    # The loop bench's lock-window runs are the longest chain of CI, so the
    # steps runs beside them yield the cores.
    os.nice(NICENESS)

    started = time.process_time()
    result = {}
    try:
        folder, levels, environment = setup(arguments)
        runs = {}
        for name in ("probe", "start"):
            runs[name] = folder / name
            runs[name].mkdir(exist_ok=True)
            for part in ("header.spice", "cells.spice"):
                shutil.copy(folder / part, runs[name] / part)
        probe_states, probe_stop, _, probe_start = probe_run(runs["probe"], levels, environment,
                                                             arguments.steps)
        result["probe_operating_point"] = float(probe_start)
        taps, intrinsic, pin, polarity = probe(runs["probe"], probe_states, probe_stop)

        # the sweep starts from its operating point, or from a ramp where there is none
        states = sequence(arguments.codes, settle_cycles(True))
        stop = schedule(states, taps, intrinsic, pin)
        found, settled = operating_point(runs["start"], levels, environment, arguments.steps,
                                         states[0])
        result["operating_point"] = float(found)
        if found:
            result["bias_settled_ns"] = settled * 1e9
            check_bias(settled, states[0].read, True)
        else:
            states = sequence(arguments.codes, settle_cycles(False))
            stop = schedule(states, taps, intrinsic, pin)
        result["settle_margin_min_ps"] = settle_margin(states)[0] * 1e12
        result["codes_held_longer"] = float(sum(state.extra > 0 for state in states))
        check_margin(states)

        sweep_seconds, settled = sweep(folder, levels, environment, arguments.steps, states, stop,
                                       polarity, found)
        measured, where, table = figures(states, arguments.codes is not None)
        result.update(measured)
        result["bias_settled_ns"] = settled * 1e9
    except (BenchError, stepsmeas.MeasurementError) as error:
        for name, value in result.items():
            print(f"{name} = {value:.4f}")
        print(f"steps.py: {error}", file=sys.stderr)
        print(f"steps.py: stopped after {cpu_seconds(started) / 60:.2f} CPU minutes",
              file=sys.stderr)
        return 1

    result["cpu_minutes"] = cpu_seconds(started) / 60
    result["cpu_seconds_per_ns"] = sweep_seconds / (stop * 1e9)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    for name, code in where.items():
        print(f"# {name} at code {code}")
    print(f"# probe: tap 0 {taps[0] * 1e12:.1f} ps, tap {LAST_TAP} {taps[-1] * 1e12:.1f} ps, "
          + ", ".join(f"intrinsic {REGION_NAMES[region]} {value * 1e12:.1f} ps"
                      for region, value in sorted(intrinsic.items())))
    print("# probe: pin to output, " + ", ".join(
        f"{REGION_NAMES[region]} quiet {quiet * 1e12:.0f} ps read settled {full * 1e12:.0f} ps"
        for region, (quiet, full) in sorted(pin.items())))
    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write("# k  f  delay_ps\n")
            for (k, f), delay in table:
                handle.write(f"{k:3d} {f:3d} {delay * 1e12:10.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
