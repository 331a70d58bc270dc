#!/usr/bin/env python3
# =============================================================================
# settle.py                    settling run after a period step
# =============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loopmeas  # noqa: E402
from loopmeas import MeasurementError  # noqa: E402

LEVELS = ["replica", "pd"]

# -----------------------------------------------------------------------------
# Run at 1.6 GHz
# -----------------------------------------------------------------------------

FIN            = 1.6e9
STEPS_A_CYCLE  = 125            # 100 and 114 stop on NaN in the HBT self-heating
SWING          = 0.30           # input, single-ended, each side
INPUT_COMMON   = -0.30          # input common mode against vcc
EDGE           = 40e-12 / 0.6   # 0-100 % ramp for 40 ps 20-80 %
CML_SWING      = 0.30           # behavioural interpolator output, each side
RESET_END      = 10e-9
LATENCY        = 3
DIVISION       = 16
DECISION       = LATENCY + 2    # lclk cycles a tracking decision takes
STEP_PS        = 50.0           # lock-point move of the period step
LOCK_BY        = 24             # lclk cycles from release to the step: preset at
                                # edge 3, lock two decisions later from the pair
                                # and three from a neighbour, then one held decision
HELD_VOTES     = 8              # dead band before the first outward move
HELD_DECISION  = 3              # lclk cycles of a vote that the dead band holds
LIMIT          = 1.5            # run limit against the expected settling
SPARE          = 10             # lclk cycles
END_DECISIONS  = 2

# -----------------------------------------------------------------------------
# Parameter file keys
# -----------------------------------------------------------------------------

KEY_TAP        = "tap_ps"
KEY_WEIGHT     = "weight"
KEY_OFFSET     = "region_offset_ps"
KEY_RX_LINE    = "rx_line_ps"
KEY_INTRINSIC  = "interp_intrinsic_ps"
KEY_EDGE       = "interp_edge_ps"
KEY_DIVIDER    = "divider_latency_ps"
KEY_PIN        = "pin_delay_ps"
KEY_BIAS       = "bias_node"

TAPS           = 30
SEGMENTS       = 10

# Regions are numbered by their pins {region1, region0}: 0, 1 and 3.
REGIONS        = (0, 1, 3)

# -----------------------------------------------------------------------------
# d_cosim pins of the logic wrapper, msb first within each vector
# -----------------------------------------------------------------------------

# Inputs are a signal of the deck or a constant that forced() fills in. With
# preset_enable set, the logic takes the code and latency of its preset port on
# the first edge after the reset synchroniser, so the run starts from them.
COSIM_INPUTS = [
    ("lclk",          1, "d_lclk"),
    ("rst_n",         1, "d_rst_n"),
    ("early",         1, "d_early"),
    ("preset_enable",  1, None),
    ("preset_coarse",  5, None),
    ("preset_fine",    4, None),
    ("preset_latency", 3, None),
]

COSIM_OUTPUTS = [
    ("en",       30, "d_en"),
    ("sel_even", 15, "d_se"),
    ("sel_odd",  15, "d_so"),
    ("therm",    10, "d_th"),
    ("region",    2, "d_rg"),
    ("lock",      1, "d_lock"),
    ("lost",      1, "d_lost"),
    ("cal_fail",  1, "d_cal_fail"),
    ("coarse",    5, "d_c"),
    ("fine",      4, "d_f"),
]


def forced(code):
    coarse, fine = divmod(code, 10)
    return {"preset_enable": 1, "preset_coarse": coarse, "preset_fine": fine,
            "preset_latency": LATENCY}


# =============================================================================
# Parameter file
# =============================================================================

class SettleError(Exception):
    pass


class ParameterError(SettleError):
    pass


def read_parameters(path):
    """Scalars as floats, indexed names as dicts keyed by index tuples."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, *rest = words
        if name == KEY_BIAS:
            if len(rest) != 2:
                raise ParameterError(f"{path}:{number}: '{line.strip()}' is not 'bias_node NAME VALUE'")
            index, value = (rest[0],), rest[1]
        elif not rest:
            raise ParameterError(f"{path}:{number}: '{name}' has no value")
        else:
            *index, value = rest
            try:
                index = tuple(int(word) for word in index)
            except ValueError:
                raise ParameterError(f"{path}:{number}: index of '{name}' is not a whole number")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: value '{value}' of '{name}' is not a number")
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: value of '{name}' is not finite")
        if index:
            table = values.setdefault(name, {})
            if not isinstance(table, dict) or index in table:
                raise ParameterError(f"{path}:{number}: '{name}' given twice")
            table[index] = number_value
        else:
            if name in values:
                raise ParameterError(f"{path}:{number}: '{name}' given twice")
            values[name] = number_value
    return values


def scalar(parameters, name):
    value = parameters.get(name)
    if value is None:
        raise ParameterError(f"parameter file has no '{name}'")
    if isinstance(value, dict):
        raise ParameterError(f"'{name}' is indexed in the parameter file, not a single value")
    return value


def table(parameters, name):
    value = parameters.get(name)
    if not isinstance(value, dict):
        raise ParameterError(f"parameter file has no indexed '{name}'")
    return value


def tap_delays(parameters):
    taps = table(parameters, KEY_TAP)
    try:
        delays = np.array([taps[(k,)] for k in range(TAPS)])
    except KeyError as missing:
        raise ParameterError(f"parameter file has no '{KEY_TAP} {missing.args[0][0]}'")
    if np.any(np.diff(delays) <= 0) or delays[0] <= 0:
        raise ParameterError("tap delays do not increase from tap 0 to tap 29")
    return delays


def region_weights(parameters):
    """Weights of each region, segments 0 to 10 on the later tap."""
    weights = table(parameters, KEY_WEIGHT)
    found = {}
    for region in REGIONS:
        row = [weights.get((region, m)) for m in range(SEGMENTS + 1)]
        if any(value is None for value in row):
            raise ParameterError(f"parameter file lacks weights 0 to {SEGMENTS} of region {region}")
        row = np.array(row)
        if abs(row[0]) > 1e-3 or abs(row[-1] - 1) > 1e-3 or np.any(np.diff(row) < 0):
            raise ParameterError(f"weights of region {region} do not rise from 0 to 1")
        found[region] = row
    return found


def region_offsets(parameters):
    """Offset of each region against region 0; region 0's own is dropped."""
    offsets = table(parameters, KEY_OFFSET)
    found = {}
    for region in REGIONS[1:]:
        if (region,) not in offsets:
            raise ParameterError(f"parameter file lacks '{KEY_OFFSET} {region}'")
        found[region] = offsets[(region,)]
    return found


def bias_nodes(parameters):
    nodes = parameters.get(KEY_BIAS)
    if not isinstance(nodes, dict) or not nodes:
        raise ParameterError(f"parameter file has no '{KEY_BIAS}' lines")
    return {index[0]: value for index, value in nodes.items()}


# =============================================================================
# Input clock phase
# =============================================================================

class InputClock:
    """Phase in cycles, piecewise linear in time: period one, then period two."""

    def __init__(self, period, step_period, step_at, first_edge):
        self.period = period
        self.step_period = step_period
        self.step_at = step_at
        self.first_edge = first_edge
        self.step_phase = (step_at - first_edge) / period

    def phase(self, time):
        time = np.asarray(time, dtype=float)
        before = (np.minimum(time, self.step_at) - self.first_edge) / self.period
        return before + np.maximum(time - self.step_at, 0) / self.step_period

    def time_of(self, phase):
        phase = np.asarray(phase, dtype=float)
        before = self.first_edge + phase * self.period
        after = self.step_at + (phase - self.step_phase) * self.step_period
        return np.where(phase <= self.step_phase, before, after)

    def pwl(self, stop, common, swing, ramp):
        """Trapezoid clock whose crossings fall exactly where the phase is 0 or 1/2."""
        count = int(math.ceil(self.phase(stop) * 2)) + 1
        half_cycles = np.arange(0, count) / 2
        crossings = self.time_of(half_cycles)
        high, low = common + swing / 2, common - swing / 2
        positive, negative = [(0.0, low)], [(0.0, high)]
        for index, instant in enumerate(crossings):
            before, after = (low, high) if index % 2 == 0 else (high, low)
            positive += [(instant - ramp / 2, before), (instant + ramp / 2, after)]
            negative += [(instant - ramp / 2, after), (instant + ramp / 2, before)]
        return positive, negative

    def spice_func(self):
        return (f".func phase(t) {{(min(t, {self.step_at:.9e}) - {self.first_edge:.9e})"
                f" / {self.period:.9e} + max(t - {self.step_at:.9e}, 0) / {self.step_period:.9e}}}\n")


def edge_sharpness(edge, period):
    """k of tanh(k sin(2 pi x)) / tanh(k) whose 20 to 80 % edge takes edge seconds."""
    def rise(k):
        angle = math.asin(math.atanh(0.6 * math.tanh(k)) / k)
        return 2 * angle / (2 * math.pi) * period

    low, high = 0.2, 50.0
    if not rise(high) < edge < rise(low):
        raise ParameterError(f"an edge of {edge * 1e12:.1f} ps can't be drawn at a "
                             f"{period * 1e12:.1f} ps period")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if rise(middle) > edge:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# =============================================================================
# Run folder and deck
# =============================================================================

def corner_setup(corner, folder=None):
    """Header, cells and run folder, from signoff or from the local build."""
    import characterise
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
        folder = Path(folder) if folder else base / "settle"
        folder.mkdir(parents=True, exist_ok=True)
        characterise.signoff_files(folder)
        return folder, {}

    folder = Path(folder) if folder else ROOT / "build" / "settle" / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "dev" / f"corner_{corner}.spice", folder / "header.spice")
    try:
        (folder / "cells.spice").write_text(characterise.netlist_text())
    except characterise.CharacteriseError as error:
        raise SettleError(str(error))
    return folder, {"SPICE_USERINIT_DIR": str(ROOT / "dev")}


def pwl_card(name, node, points):
    """Clock levels are written against vcc, so the input follows the supply."""
    words = " ".join(f"{t:.9e} {v:.5f}" for t, v in points)
    return f"V{name} {node} vcc pwl({words})\n"


def bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> index) & 1 for index in reversed(range(width))]


def cosim_card(values):
    """The logic instance, its constant inputs and its pins, from the tables above."""
    inputs = []
    for name, width, net in COSIM_INPUTS:
        if net is not None:
            inputs.append(net)
            continue
        if name not in values:
            raise ValueError(f"no value for the logic input {name}")
        inputs += ["d_one" if bit else "d_zero" for bit in bits(values[name], width)]
    outputs = []
    for name, width, net in COSIM_OUTPUTS:
        outputs += [net] if width == 1 else [f"{net}{i}" for i in reversed(range(width))]

    def wrap(nets):
        rows = [" ".join(nets[i:i + 10]) for i in range(0, len(nets), 10)]
        return "\n+   ".join(rows)

    return (f"Alogic [ {wrap(inputs)} ]\n+      [ {wrap(outputs)} ] deskew\n"
            "Aone   d_one  logic_one\nAzero  d_zero logic_zero\n"
            ".model logic_one d_pullup\n.model logic_zero d_pulldown\n")


class Schedule:
    """Times of the run, counted in input and lclk cycles."""

    def __init__(self, period, step_period, moves):
        self.period = period
        self.step_period = step_period
        first_edge = period / 4
        release_cycles = math.ceil((RESET_END - first_edge) / period)
        self.release = first_edge + (release_cycles + 0.5) * period
        step_cycles = release_cycles + LOCK_BY * DIVISION
        self.step_at = first_edge + (step_cycles + 0.25) * period
        self.clock = InputClock(period, step_period, self.step_at, first_edge)

        # The run ends by itself once it has relocked. This limit only bounds
        # a run that does not.
        expected = HELD_VOTES * HELD_DECISION + DECISION * (moves + 2) \
            + END_DECISIONS * DECISION
        self.stop = self.step_at + (LIMIT * expected + SPARE) * DIVISION * step_period


def end_card(step_at, cycles):
    """done rises after lock has fallen past the step and then held for cycles lclk edges."""
    lines = [f"Varmed armed 0 pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} 1)\n",
             "Aarmed [armed] [d_armed] to_flag\n",
             ".model to_flag adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)\n",
             "Aunlocked d_lock d_unlocked end_not\n",
             "Aleft [d_armed d_unlocked] d_left end_and\n",
             "Afell_next [d_left d_fell] d_fell_next end_or\n",
             "Afell d_fell_next d_lclk d_zero d_zero d_fell d_fell_n end_flop\n",
             "Arelocked [d_fell d_lock] d_held0 end_and\n"]
    for index in range(1, cycles + 1):
        lines.append(f"Ahold{index} d_held{index - 1} d_lclk d_zero d_zero d_count{index} "
                     f"d_count{index}_n end_flop\n")
        lines.append(f"Aheld{index} [d_count{index} d_held0] d_held{index} end_and\n")
    lines += [f"Adone [d_held{cycles}] [done] to_seen\n",
              ".model end_not  d_inverter(rise_delay=1e-11 fall_delay=1e-11)\n",
              ".model end_and  d_and(rise_delay=1e-11 fall_delay=1e-11)\n",
              ".model end_or   d_or(rise_delay=1e-11 fall_delay=1e-11)\n",
              ".model end_flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11)\n"]
    return "".join(lines)


def expected_moves(parameters, code):
    """Fine steps that the lock point's move spans near the start code."""
    taps = tap_delays(parameters)
    tap = min(code // 10, TAPS - 2)
    step = (taps[tap + 1] - taps[tap]) / SEGMENTS
    return int(math.ceil(STEP_PS / step))


def write_setup(folder, parameters, code, schedule):
    taps = tap_delays(parameters)
    weights = region_weights(parameters)
    offsets = region_offsets(parameters)
    fixed = scalar(parameters, KEY_RX_LINE) + scalar(parameters, KEY_INTRINSIC)
    edge = scalar(parameters, KEY_EDGE) * 1e-12
    divider = scalar(parameters, KEY_DIVIDER) * 1e-12
    pin_delay = scalar(parameters, KEY_PIN) * 1e-12
    bias = bias_nodes(parameters)
    period = schedule.period

    lines = [f'.include "{ROOT / "spice" / level}.spice"\n' for level in LEVELS]

    # behavioural line, mux and interpolator
    lines.append("".join(f".param tap{k}={taps[k]:.4f}\n" for k in range(TAPS)))
    for region, row in weights.items():
        lines.append(".param " + " ".join(f"w{region}_{m}={row[m]:.5f}"
                                          for m in range(SEGMENTS + 1)) + "\n")
    lines.append(f".param offset_1={offsets[1]:.4f} offset_3={offsets[3]:.4f}\n")
    lines.append(f".param fixed_ps={fixed:.4f} cml_swing={CML_SWING}\n")
    lines.append(f".param divider_latency={divider:.6e}\n")
    sharpness = edge_sharpness(edge, period)
    lines.append(f".func edge(x) {{tanh({sharpness:.5f} * sin(2 * pi * x)) / {math.tanh(sharpness):.6f}}}\n")
    lines.append(schedule.clock.spice_func())

    # input clock
    positive, negative = schedule.clock.pwl(schedule.stop, INPUT_COMMON, SWING, EDGE)
    lines += [pwl_card("ckin_p", "ckin_sp", positive), pwl_card("ckin_n", "ckin_sn", negative)]

    # reset and logic
    lines.append(f"Vrst rst_n 0 pwl(0 0 {schedule.release:.6e} 0 "
                 f"{schedule.release + 100e-12:.6e} {{vddl}})\n")
    lines.append(cosim_card(forced(code)))
    vvp = ROOT / "build" / "rtl" / "deskew_cosim.vvp"
    if not vvp.is_file():
        raise SettleError(f"{vvp} is missing; run make first")
    # The pins reach the delay node a pin delay after lclk, half of it in the
    # bridge's ramp.
    lines.append(f'.model deskew d_cosim simulation="ivlng" sim_args=["{vvp}"] '
                 f"delay={max(pin_delay - 25e-12, 1e-12):.4e}\n")

    # bias presets
    nodes = [f"v({name})={value:.5f}" for name, value in sorted(bias.items())]
    lines.append(".nodeset " + " ".join(nodes) + "\n")

    lines.append(end_card(schedule.step_at, END_DECISIONS * DECISION + 1))

    lines.append(f".tran 1p {schedule.stop:.6e} 0 {period / STEPS_A_CYCLE:.4e}\n")
    (folder / "setup.spice").write_text("".join(lines))


# =============================================================================
# Simulation
# =============================================================================

def check_log(log, returncode):
    fatal = re.search(r"(?m)^(Error|ERROR|Fatal).*|simulation\(s\) aborted", log)
    if returncode != 0 or fatal:
        raise MeasurementError(fatal[0] if fatal else f"exit code {returncode}")


def check_end(log, waves, stop):
    """The run must end at the end of its transient, or where done rises.

    When done rises, ngspice interrupts the transient and reports either the
    stop or too many iterations, so an interrupted run counts only when its
    last point has done high.
    """
    loopmeas.require(waves, ("time", "done_v"))
    end = waves["time"][-1]
    interrupt = re.search(r"(?m)^doAnalyses: (.*)$", log)
    if interrupt:
        if interrupt[1].strip() not in ("pause requested", "Too many iterations without convergence"):
            raise MeasurementError(interrupt[0])
        if waves["done_v"][-1] <= 0.5:
            raise MeasurementError(f"{interrupt[0]} at {end * 1e9:.1f} ns with done low")
    elif end < stop * (1 - 1e-6):
        raise MeasurementError(f"run ended at {end * 1e9:.1f} ns of {stop * 1e9:.1f} ns")


def simulate(folder, environment, stop, niceness=0):
    """CPU minutes of one ngspice run, which must end at its stop or at done, and
    the lines that the logic's checks printed."""
    shutil.copy(ROOT / "benches" / "settle.sp", folder / "settle.sp")
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()

    # The loop bench runs this beside other simulations in the same process,
    # so the CPU time is read from this child alone.
    with open(folder / "settle.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "settle.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=os.environ | environment,
                                   preexec_fn=lambda: os.nice(niceness))
        _, status, usage = os.wait4(process.pid, 0)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60

    checks = []
    try:
        text = loopmeas.read_log(folder / "settle.log")
        checks = loopmeas.check_errors(text)
        check_log(text, os.waitstatus_to_exitcode(status))
        check_end(text, loopmeas.read_waveforms(waves), stop)
    except MeasurementError as error:
        noted = f"; {loopmeas.checks_reason(checks)}" if checks else ""
        raise SettleError(f"ngspice failed at {folder}: {error}{noted}")
    return cpu_minutes, checks


# =============================================================================
# Figures
# =============================================================================

VECTORS = ("ckin", "ckpd", "fb", "code_v", "lock_v", "lost_v", "lclk_v", "vdd_v")


def decisions(time, code, lclk_rise):
    """Each lclk edge with the code that it set, read half a cycle later."""
    if lclk_rise.size < 2:
        raise MeasurementError("fewer than two lclk edges")
    half = 0.5 * np.median(np.diff(lclk_rise))
    edges = lclk_rise[lclk_rise + half <= time[-1]]
    return edges, loopmeas.code_samples(time, code, edges + half)


def kept_pair(edges, codes, step_at, end_start):
    """Two adjacent codes that hold every code from some edge to the end, entered earliest.

    Returns (low, entry instant), or None when the end window spans more than one step.
    """
    final = codes[edges >= end_start]
    if final.size == 0:
        raise MeasurementError("no lclk edge in the end window")
    if final.max() - final.min() > 1:
        return None
    after = edges > step_at
    if not np.any(after):
        raise MeasurementError("no lclk edge after the step")
    best = None
    for low in sorted({final.max() - 1, final.min()}):
        settled = loopmeas.settle_time(edges[after], codes[after], step_at, low, low + 1)
        if best is None or settled < best[1]:
            best = (int(low), step_at + settled)
    return best


def phase_error(rise, period, start, stop, end):
    return loopmeas.static_error(rise["ckpd"], rise["fb"], period, start, stop, end)


def check_period(ckin_rise, period, start, stop, name):
    inside = loopmeas.in_window(ckin_rise, start, stop, "ckin")
    measured = (inside[-1] - inside[0]) / (inside.size - 1)
    if abs(measured - period) > 0.1e-12:
        raise MeasurementError(f"ckin period {name} is {measured * 1e12:.3f} ps, "
                               f"not the {period * 1e12:.3f} ps set")


def figures(waves, schedule, release, checks):
    """Settling figures from the run's waveforms and the logic's check lines."""
    loopmeas.require(waves, ("time",) + VECTORS)
    time = waves["time"]
    end = time[-1]
    step_at = schedule.step_at
    if end < step_at:
        raise MeasurementError("the waveforms end before the step")

    rise = {name: loopmeas.crossings(time, waves[name]) for name in ("ckin", "ckpd", "fb")}
    lclk = loopmeas.crossings(time, waves["lclk_v"], 0.5 * waves["vdd_v"])
    edges, codes = decisions(time, waves["code_v"], lclk)
    _, locked = decisions(time, waves["lock_v"], lclk)

    # last decision before the step, last two decisions of the run
    before = np.nonzero((edges > release) & (edges <= step_at))[0]
    if before.size < DECISION:
        raise MeasurementError("fewer lclk edges than one decision before the step")
    hold = before[-DECISION:]
    tail = np.arange(edges.size - END_DECISIONS * DECISION, edges.size)
    if tail[0] < 0 or edges[tail[0]] <= step_at:
        raise MeasurementError("the run ends before two decisions after the step")
    hold_start, end_start = edges[hold[0]], edges[tail[0]]

    check_period(rise["ckin"], schedule.period, release, step_at, "before the step")
    check_period(rise["ckin"], schedule.step_period, step_at + 4 * schedule.step_period,
                 end, "after the step")

    lost_seen = bool(np.any(waves["lost_v"][time >= release] > 0.5))
    locked_before = bool(np.all(locked[hold] == 1))
    locked_after = bool(np.all(locked[tail] == 1))

    # The start pair is every code held in lock before the step.
    held = codes[before][locked[before] == 1]
    if held.size == 0:
        held = codes[hold]
    start_pair = (int(held.min()), int(held.max()))
    pair = kept_pair(edges, codes, step_at, end_start)
    final = codes[tail]

    found = {
        "settle_ns":       float("nan"),
        "settled":         0,
        "reason":          "",
        "lost_seen":       int(lost_seen),
        "start_pair":      start_pair,
        "end_pair":        None,
        "error_before_ps": phase_error(rise, schedule.period, hold_start, step_at, end) * 1e12,
        "error_after_ps":  phase_error(rise, schedule.step_period, end_start, edges[-1], end) * 1e12,
        "check_errors":    len(checks),
    }
    if pair is not None:
        low, entry = pair
        found["end_pair"] = (low, low + 1)
        found["settle_ns"] = (entry - step_at) * 1e9

    # verdict, every failure named
    reasons = []
    if not locked_before:
        reasons.append("lock not held through the decision before the step")
    if start_pair[1] - start_pair[0] > 1:
        reasons.append(f"code spans {start_pair[1] - start_pair[0]} steps in lock before the step")
    if pair is None:
        reasons.append(f"code spans {final.max() - final.min()} steps in the last two decisions")
    elif low <= start_pair[1]:
        reasons.append(f"end pair {low}/{low + 1} is not above the start pair "
                       f"{start_pair[0]}/{start_pair[1]}")
    if not locked_after:
        reasons.append("lock not held through the last two decisions")
    if lost_seen:
        reasons.append("lost was set")
    if checks:
        reasons.append(loopmeas.checks_reason(checks))
    found["settled"] = int(not reasons)
    found["reason"] = "; ".join(reasons)
    return found


def load_waves(path):
    return loopmeas.read_waveforms(path)


# =============================================================================
# Run
# =============================================================================

def run(corner, parameters_path, code, n, folder=None, stop=None, niceness=0):
    """The settling run at one corner from a parameter file and the lock code."""
    parameters = read_parameters(parameters_path)
    folder, environment = corner_setup(corner, folder)
    period = 1 / FIN
    step_period = period + STEP_PS * 1e-12 / n
    schedule = Schedule(period, step_period, expected_moves(parameters, code))
    if stop is not None:
        schedule.stop = stop
    write_setup(folder, parameters, code, schedule)
    cpu_minutes, checks = simulate(folder, environment, schedule.stop, niceness)
    if stop is not None:
        if checks:
            raise SettleError(loopmeas.checks_reason(checks))
        return {"cpu_minutes": cpu_minutes, "check_errors": 0}
    waves = load_waves(folder / "waves.txt")
    found = figures(waves, schedule, schedule.release, checks)
    found["simulated_ns"] = waves["time"][-1] * 1e9
    found["cpu_minutes"] = cpu_minutes
    return found


def report(found):
    lines = []
    for name, value in found.items():
        if name == "reason":
            continue
        if isinstance(value, tuple):
            lines.append(f"{name} = {value[0]}/{value[1]}")
        elif value is None:
            lines.append(f"{name} = none")
        elif isinstance(value, int):
            text = f"{name} = {value}"
            if name == "settled" and not value:
                text += f" ({found['reason']})"
            lines.append(text)
        else:
            lines.append(f"{name} = {value:.4g}")
    return "\n".join(lines)


def computed_lock(path):
    """Lock code and N of the parameter file, from the characterisation's own rule."""
    import characterise
    try:
        return characterise.lock_code(characterise.read_params(path), FIN)
    except characterise.CharacteriseError as error:
        raise ParameterError(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settle.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--parameters", required=True, metavar="FILE")
    parser.add_argument("--code", type=int, help="development: start code 10k + f")
    parser.add_argument("--n", type=int, help="development: periods in the loop delay")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--stop", type=float, help="development: simulate only this long, in ns")
    arguments = parser.parse_args(argv)

    try:
        if arguments.code is None or arguments.n is None:
            code, n = computed_lock(arguments.parameters)
        else:
            code, n = arguments.code, arguments.n
        stop = None if arguments.stop is None else arguments.stop * 1e-9
        found = run(arguments.corner, arguments.parameters, code, n, arguments.folder, stop)
    except (SettleError, MeasurementError) as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    print(report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
