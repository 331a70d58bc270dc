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
RAMP          = 20e-9
BIAS_READY    = 60e-9             # from the start of the ramp, 48 ns taken at slow
BIAS_LIMIT    = 2e-3
SETTLE        = 25e-9             # from the bias settling to the first read
STEPS         = 100
TAPS          = 30
SEGMENTS      = 10
LAST_TAP      = TAPS - 1
SINGLE_LAST   = 19                # stages 0 to 19 are single cells
REVISITS      = [(1, 5), (5, 5), (12, 5)]
REVISIT_HOLD  = 6
PROBE_FIRST   = 6
PROBE_HOLD    = 5
PIN_PHASES    = 6
PIN_HOLD      = 3
PIN_WEIGHT    = 9
PIN_TOLERANCE = 0.1
PIN_GUARD     = 10e-12
EARLY         = 5e-12             # a code may read this much under a cycle after the last

# Region pins as the RTL decodes them from the coarse tap: region1 at the
# second threshold, region0 at the first.
REGION_TAPS   = (20, 22)
REGION_NAMES  = {0: "r00", 1: "r01", 3: "r11"}


class BenchError(Exception):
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
    predicted: float = 0.0
    rise: float = 0.0    # expected output edge of the first cycle
    switch: float = 0.0  # pin change
    delay: float = 0.0
    skew: float = 0.0    # rise less fall
    swing: float = 0.0   # smaller summing-node side
    settling: float = 0.0  # time to the first read edge less the settled pin delay

    @property
    def region(self):
        return region_of(self.coarse)

    @property
    def read(self):
        return self.rise + (self.hold - 1) * PERIOD


def sequence(limit=None):
    """States from power-up: (0, 0) through the settling time, every code up to
    (28, 10) with each carry in two cycles, then the codes visited twice.

    A carry up first moves the whole weight to the next tap with the idle mux
    left on the old one, and points the idle mux above it a cycle later."""
    settle = math.ceil((BIAS_READY + SETTLE) / PERIOD) + 1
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
        states.append(State(coarse, 0, other, None, "carry"))
        other = coarse + 1
        states.append(State(coarse, 0, other, (coarse, 0), "code"))
    if limit is not None:
        states = states[:limit]
    for k, f in REVISITS:
        if any(state.code == (k, f) for state in states):
            states.append(State(k, f, k + 1, (k, f), "revisit", REVISIT_HOLD))
    return states


def probe_sequence():
    """One code in each region with every tail on, each followed by weight
    changes at PIN_PHASES points of the cycle."""
    starts = [tap for tap in range(1, TAPS - 2) if region_of(tap) != region_of(tap - 1)]
    chosen = [starts[0] // 2] + [tap + 1 for tap in starts]
    states = []
    instant = 0.0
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
    read edge, so each state's two read edges see settled tails and summing
    node. pin holds each region's quiet and settled pin-to-output delays."""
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
        state.settling = state.rise - state.switch - settled
        previous = state
    return previous.read + PERIOD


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
    nodes = ["ckin", "out", "xinterp.sum"]
    if with_taps:
        nodes += [f"tap{tap}" for tap in range(TAPS)]
    return ".save v(vbt) " + " ".join(f"v({node}_{side})" for node in nodes for side in "pn") + "\n"


def supplies(ramp):
    if ramp is None:
        return ["Vcc vcc 0 {vdd}\n", "Vdvdd dvdd 0 {vddl}\n"]
    return [f"Vcc vcc 0 pwl(0 0 {ramp:.6e} {{vdd}})\n",
            f"Vdvdd dvdd 0 pwl(0 0 {ramp:.6e} {{vddl}})\n"]


def write_setup(folder, levels, states, stop, steps, with_taps, all_tails, ramp=None):
    """A run from the operating point, or from a supply ramp with uic."""
    step = PERIOD / steps
    lines = [f'.include "{levels / "line.spice"}"\n', f'.include "{levels / "interp.spice"}"\n',
             f".param period={PERIOD:.6e} edge={EDGE:.6e}\n"]
    lines += supplies(ramp)
    lines += pin_cards(states, all_tails, ramp)
    lines.append(saves(with_taps))
    start = "uic" if ramp is not None else ""
    lines.append(f".tran {step:.4e} {stop:.6e} 0 {step:.4e} {start}\n")
    (folder / "setup.spice").write_text("".join(lines))


# =============================================================================
# ngspice
# =============================================================================

def simulate(folder, environment):
    """One ngspice run of steps.sp in folder; its CPU seconds."""
    shutil.copy(ROOT / "benches" / "steps.sp", folder / "steps.sp")
    (folder / "waves.raw").unlink(missing_ok=True)
    log = folder / "steps.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", "steps.sp"], cwd=folder, stdout=handle,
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
        raise BenchError(f"ngspice failed in {folder}: {reason}")
    return seconds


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


# =============================================================================
# Runs
# =============================================================================

def probe(folder, levels, environment, steps):
    """Tap delays, each region's intrinsic and pin-to-output delays and the
    output's polarity, from a short run with every tail on."""
    states, stop = probe_sequence()
    write_setup(folder, levels, states, stop, steps, True, True)
    seconds = simulate(folder, environment)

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

    # pin-to-output delays from the weight changes
    whole = stepsmeas.without_runts(time_axis, differential("out"), output_edges)
    points = {}
    ends = [state.switch for state in states[1:]] + [stop]
    for before, state, end in zip(states, states[1:], ends[1:]):
        if state.kind == "pin":
            delays = (predict(before, taps, intrinsic), predict(state, taps, intrinsic))
            points.setdefault(state.region, []).extend(stepsmeas.pin_response(
                input_edges, whole, state.switch, end, delays, polarity, PERIOD))
    pin = {region: stepsmeas.pin_delays(found, PIN_TOLERANCE) for region, found in points.items()}
    return taps, intrinsic, pin, polarity, seconds


def bias_settling(time_axis, bias, read):
    """Last time before read at which the bias is off its value of the cycle
    before read by more than BIAS_LIMIT."""
    window = (time_axis >= read - PERIOD) & (time_axis <= read)
    if np.count_nonzero(window) < 3:
        raise BenchError("the bias has too few points before the first read")
    final = float(np.mean(bias[window]))
    off = np.nonzero((np.abs(bias - final) > BIAS_LIMIT) & (time_axis <= read))[0]
    return float(time_axis[off[-1]]) if off.size else 0.0


def sweep(folder, levels, environment, steps, taps, intrinsic, pin, polarity, limit):
    states = sequence(limit)
    stop = schedule(states, taps, intrinsic, pin)
    write_setup(folder, levels, states, stop, steps, False, False, RAMP)
    seconds = simulate(folder, environment)

    vectors, differential = waves(folder)
    time_axis = vectors["time"]
    input_edges = stepsmeas.crossings(time_axis, differential("ckin"))
    output_edges = stepsmeas.crossings(time_axis, differential("out"))
    try:
        bias = vectors["v(vbt)"]
    except KeyError:
        raise BenchError("waves.raw holds no vbt")
    settled = bias_settling(time_axis, bias, states[0].read)
    if settled + SETTLE > states[0].read:
        raise BenchError(f"the bias settles at {settled * 1e9:.1f} ns, less than "
                         f"{SETTLE * 1e9:.0f} ns before the first read")
    for state in states:
        try:
            reading = stepsmeas.state_reading(input_edges, output_edges, state.read,
                                              state.predicted, polarity, PERIOD)
        except stepsmeas.MeasurementError as error:
            raise BenchError(f"code {state.code or (state.coarse, state.fine)} "
                             f"({state.kind}): {error}")
        state.delay = reading.delay
        state.skew = reading.rise - reading.fall
        begin = state.read - PERIOD / 4
        state.swing = min(stepsmeas.swing(time_axis, vectors[f"v(xinterp.sum_{side})"],
                                          begin, begin + PERIOD) for side in "pn")
    return states, seconds, stop, settled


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
    swings = stepsmeas.region_minimum([state.region for state in read],
                                      [state.swing for state in read], names)
    for name in names.values():
        result[f"sum_swing_min_{name}_mv"] = swings[name] * 1e3

    again = [state for state in states if state.kind == "revisit"]
    first = [next(state for state in visited if state.code == repeat.code) for repeat in again]
    result["drift_max_ps"] = stepsmeas.drift([state.delay for state in first],
                                             [state.delay for state in again]) * 1e12

    # the idle mux moving a cycle after the weight, at every carry
    moves = [(carry, after) for carry, after in zip(states, states[1:]) if carry.kind == "carry"]
    if moves:
        result["carry_select_shift_max_ps"] = max(
            (after.delay - carry.delay for carry, after in moves), key=abs) * 1e12
    result["settle_margin_min_ps"] = min(state.settling for state in states[1:]) * 1e12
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="fine steps over every code")
    parser.add_argument("--corner", default="tt", choices=["tt", "slow", "fast"])
    parser.add_argument("--header", help="corner header outside signoff")
    parser.add_argument("--cells", help="folder or file of leaf-cell netlists")
    parser.add_argument("--levels", help="folder holding line.spice and interp.spice")
    parser.add_argument("--init", help="folder of the .spiceinit")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps a cycle")
    parser.add_argument("--codes", type=int, help="visit only the first states, for timing")
    parser.add_argument("--table", help="file for the delay of every code")
    arguments = parser.parse_args(argv)

    started = time.process_time()
    try:
        folder, levels, environment = setup(arguments)
        probe_folder = folder / "probe"
        probe_folder.mkdir(exist_ok=True)
        for name in ("header.spice", "cells.spice"):
            shutil.copy(folder / name, probe_folder / name)
        taps, intrinsic, pin, polarity, probe_seconds = probe(probe_folder, levels, environment,
                                                              arguments.steps)
        states, sweep_seconds, stop, settled = sweep(folder, levels, environment, arguments.steps,
                                                     taps, intrinsic, pin, polarity, arguments.codes)
        result, where, table = figures(states, arguments.codes is not None)
        result["bias_settled_ns"] = settled * 1e9
    except (BenchError, stepsmeas.MeasurementError) as error:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = children.ru_utime + children.ru_stime + time.process_time() - started
        print(f"steps.py: {error}", file=sys.stderr)
        print(f"steps.py: stopped after {cpu / 60:.2f} CPU minutes", file=sys.stderr)
        return 1

    cpu = probe_seconds + sweep_seconds + time.process_time() - started
    result["cpu_minutes"] = cpu / 60
    result["cpu_seconds_per_ns"] = sweep_seconds / (stop * 1e9)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    for name, code in where.items():
        print(f"# {name} at code {code}")
    print(f"# probe: tap 0 {taps[0] * 1e12:.1f} ps, tap {LAST_TAP} {taps[-1] * 1e12:.1f} ps, "
          + ", ".join(f"intrinsic {REGION_NAMES[region]} {value * 1e12:.1f} ps"
                      for region, value in sorted(intrinsic.items())))
    print("# probe: pin to output, " + ", ".join(
        f"{REGION_NAMES[region]} quiet {quiet * 1e12:.0f} ps settled {full * 1e12:.0f} ps"
        for region, (quiet, full) in sorted(pin.items())))
    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write("# k  f  delay_ps\n")
            for (k, f), delay in table:
                handle.write(f"{k:3d} {f:3d} {delay * 1e12:10.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
