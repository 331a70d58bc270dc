#!/usr/bin/env python3
# =============================================================================
# characterise.py              block benches that fit the loop model
# =============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import charmeas  # noqa: E402

LEVELS   = ["line", "interp", "replica", "pd", "cmldiv4", "cmosdiv4"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# -----------------------------------------------------------------------------
# Bench settings
# -----------------------------------------------------------------------------

FIN          = 1.6e9
SWING        = 0.30           # single-ended, each side
EDGE         = 40e-12 / 0.6   # 0-100 % ramp for 40 ps 20-80 %
PIN_EDGE     = 50e-12         # logic edge into the kit buffers, as the loop's bridge
SETTLE       = 25e-9          # self-heating after power-up, before taps and F
SWEEP_SETTLE = 3.75e-9        # before the first interpolator setting
STEPS        = 125
RETRY_STEPS  = 200

# The time step follows the edges, which do not slow down with the clock, so
# it is set per cycle of 1.6 GHz at every input frequency. At 100 steps a
# cycle these decks stop with a time step too small, as the design note on
# block benches stopped by a NaN at the start records.
STEP_CYCLE   = 1 / 1.6e9

TAPS         = 30
SEGMENTS     = 10
CELLS        = [1] * 20 + [2] * 2 + [3] * 8

# Lower tap of the stage benched in each region (region pins as a number), and
# the region the decode sets from the coarse tap: {coarse >= 22, coarse >= 20}.
REGION_STAGE = {0: 13, 1: 20, 3: 24}
REGION_FROM  = ((22, 3), (20, 1), (0, 0))
OFFSET_TAP   = 24
BUFFERED     = ("therm4", "therm5")
F_TAP        = REGION_STAGE[0]
RESERVE_TAPS = 2

# Skew of fb against ck_pd in the detector bench: coarse steps to the ends,
# fine steps across the middle, one input cycle a value.
SKEW_FINE    = 2.0e-12
SKEW_STEP    = 0.5e-12
SKEW_FAR     = 15.0e-12
SKEW_COARSE  = 1.5e-12
PD_SETTLE    = 5e-9

# Power-up run, for a starting point where the operating point fails
POWER_RAMP   = 10e-9
POWER_STOP   = 60e-9
POWER_STEP   = 50e-12

# Physical ranges of the figures
RANGES = {
    "rx_line_ps":          (10, 300),
    "f_ps":                (100, 2000),
    "interp_intrinsic_ps": (10, 400),
    "interp_edge_ps":      (10, 300),
    "pin_delay_ps":        (10, 1000),
    "pd_offset_ps":        (-SKEW_FAR * 1e12 + 1, SKEW_FAR * 1e12 - 1),
    "divider_latency_ps":  (50, 3000),
}
DETECTOR_FIGURES = ("pd_offset_ps", "pd_hysteresis_ps", "pd_polarity", "divider_latency_ps")
REGION_OFFSET_MAX = 150


class CharacteriseError(Exception):
    pass


# =============================================================================
# Run folder
# =============================================================================

def corner_setup(corner=None, fin=FIN, folder=None, header=None):
    """Header, cells and run folder, from signoff or from the local build. Outside
    signoff a given header file replaces the development header of the corner."""
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(folder) if folder else base / "characterise"
        folder.mkdir(parents=True, exist_ok=True)
        signoff_files(folder)
        return folder, corner, {}, "signoff netlists"

    folder = Path(folder) if folder else \
        ROOT / "build" / "characterise" / f"{corner}_{fin / 1e6:.0f}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header) if header else ROOT / "dev" / f"corner_{corner}.spice"
    if not header.is_file():
        raise CharacteriseError(f"no header {header}")
    shutil.copy(header, folder / "header.spice")
    (folder / "cells.spice").write_text(netlist_text())
    return folder, corner, {"SPICE_USERINIT_DIR": str(ROOT / "dev")}, "schematic netlists"


def signoff_files(folder):
    """signoff's corner header and netlist, copied into the run folder as
    header.spice and cells.spice unless they are those files already."""
    for name, variable in (("header", "SIGNOFF_HEADER"), ("cells", "SIGNOFF_NETLIST")):
        source = Path(os.environ[variable])
        if source != Path(folder) / f"{name}.spice":
            shutil.copy(source, Path(folder) / f"{name}.spice")


def netlist_text(root=None, netlists=None):
    """Every leaf-cell netlist of the local build, or of another netlist folder,
    one after another."""
    netlists = Path(netlists) if netlists else (root or ROOT) / "build" / "netlist"
    files = sorted(p for p in netlists.glob("*.spice") if not p.name.endswith(".raw.spice"))
    if not files:
        raise CharacteriseError(f"no netlists in {netlists}; run make netlist first")
    return "".join(p.read_text() for p in files)


# =============================================================================
# Sources
# =============================================================================

def clock_points(period, stop, skew=None):
    """Trapezoid differential clock, rising at (n + 1/4) T and falling at (n + 3/4) T,
    each edge moved by skew(n)."""
    high, low = -0.3 + SWING / 2, -0.3 - SWING / 2
    positive, negative = [(0.0, low)], [(0.0, high)]
    cycle = 0
    while cycle * period < stop:
        shift = skew(cycle) if skew else 0.0
        for phase, before, after in ((0.25, low, high), (0.75, high, low)):
            start = (cycle + phase) * period + shift
            positive += [(start, before), (start + EDGE, after)]
            negative += [(start, after), (start + EDGE, before)]
        cycle += 1
    return positive, negative


def pwl_card(name, node, reference, points):
    words = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    return f"V{name} {node} {reference} pwl({words})\n"


def clock_cards(name, node, period, stop, skew=None):
    """Clock levels are written against vcc, as the input common mode is in the application."""
    positive, negative = clock_points(period, stop, skew)
    return [pwl_card(f"{name}_p", f"{node}_sp", "vcc", positive),
            pwl_card(f"{name}_n", f"{node}_sn", "vcc", negative)]


def transient(period, stop, start, steps):
    step = STEP_CYCLE / steps
    return f".tran {step:.4e} {stop:.6e} {start:.6e} {step:.4e}\n"


def level_includes():
    lines = [f'.include "{ROOT / "spice" / level}.spice"\n' for level in LEVELS]
    lines.append(f'.include "{Path(os.environ["PDK_ROOT"]) / STDCELLS}"\n')
    return lines


# =============================================================================
# Code schedule of the loop-path bench
# =============================================================================

@dataclass
class Setting:
    name: str
    lower: int        # tap k of code (k, f)
    later: int        # segments on tap k + 1, 0 to 10
    region: int       # region pins as a number
    hold: float       # input cycles the setting lasts
    settle: float     # cycles before its window
    start: float = 0.0
    period: float = 0.0

    @property
    def window(self):
        return (self.start + self.settle * self.period, self.start + self.hold * self.period)


def decode_pins(lower, later, region):
    """Select, thermometer and region pins of code (lower, later) as the decode sets them."""
    pins = {f"sel_even{j}": 0 for j in range(TAPS // 2)}
    pins.update({f"sel_odd{j}": 0 for j in range(TAPS // 2)})
    for tap in (lower, lower + 1):
        pins[f"sel_{'odd' if tap % 2 else 'even'}{tap // 2}"] = 1
    odd_segments = later if lower % 2 == 0 else SEGMENTS - later
    pins.update({f"therm{i}": int(i < odd_segments) for i in range(SEGMENTS)})
    pins["region0"] = region & 1
    pins["region1"] = region >> 1
    return pins


def region_of(coarse):
    return next(region for first, region in REGION_FROM if coarse >= first)


def loop_schedule(period):
    """Settings from power-up to the end, the weight sweeps first and code (F_TAP, 0) after SETTLE.

    Each setting is read over one input cycle, once its settling cycles have passed.
    The summing node of regions 1 and 3 still moves the output by 0.3 to 1.7 ps half
    a cycle after a change, so those settings wait a whole cycle, and region 0 half."""
    first = math.ceil(SWEEP_SETTLE / period)
    settings = []
    for region in (1, 3):
        lower = REGION_STAGE[region]
        # the muxes move to a new pair, so the first setting waits one cycle more
        settle = first if not settings else 2
        settings += [Setting(f"w{region}", lower, 0, region, settle + 1, settle)]
        settings += [Setting(f"w{region}", lower, later, region, 2, 1) for later in range(1, 11)]
    settings += [Setting(f"o{region}", OFFSET_TAP, 0, region, 2, 1) for region in (0, 1)]

    # fixed delay and taps, read no earlier than SETTLE, then the region 0 sweep
    elapsed = sum(setting.hold for setting in settings)
    settle = max(2, math.ceil(SETTLE / period - elapsed - 1e-9))
    settings += [Setting("f", F_TAP, 0, 0, settle + 1, settle)]
    settings += [Setting("w0", F_TAP, later, 0, 1.5, 0.5) for later in range(1, 11)]

    time = 0.0
    for setting in settings:
        setting.period = period
        setting.start = time
        time += setting.hold * period
    return settings, time


def analog_pin(name, value):
    """Node and level at the block of a pin that the decode sets. The selects are
    active low at the block, as the pin cells are inverters."""
    found = re.fullmatch(r"sel_(even|odd)(\d+)", name)
    if found:
        return f"sel_{found[1]}_n{found[2]}", 1 - value
    return name, value


def pin_cards(settings):
    """One PWL source a pin, each change ramped over PIN_EDGE at the setting's start."""
    names = list(decode_pins(0, 0, 0))
    levels = {name: [] for name in names}
    for setting in settings:
        for name, value in decode_pins(setting.lower, setting.later, setting.region).items():
            levels[name].append((setting.start, analog_pin(name, value)[1]))

    cards = []
    for name in names:
        points = [(0.0, levels[name][0][1])]
        for instant, value in levels[name][1:]:
            if value != points[-1][1]:
                points += [(instant, points[-1][1]), (instant + PIN_EDGE, value)]
        node = f"{name}_l" if name in BUFFERED else analog_pin(name, 0)[0]
        words = " ".join(f"{t:.6e} {{{'vddl' if v else '0'}}}" for t, v in points)
        cards.append(f"V{name} {node} 0 pwl({words})\n")

    # Without a start on the buffer outputs the operating point fails at slow
    # and typical.
    for name in BUFFERED:
        high, low = ("vddl", "0") if levels[name][0][1] else ("0", "vddl")
        cards.append(f".nodeset v({name})={{{high}}} v(xbuf_{name}.net1)={{{low}}}\n")
    return cards


def loop_saves(bias_nodes):
    nodes = ["ckin", "ckl", "ckpd", "pi", "xrep.root", "xrep.pin", "fb"]
    nodes += [f"tap{tap}" for tap in range(TAPS)]
    names = [f"v({node}_{side})" for node in nodes for side in "pn"]
    for segment in (4, 5):
        names += [f"v(therm{segment}_l)", f"v(therm{segment})",
                  f"v(xinterp.xseg{segment}.odd_tail_emitter)",
                  f"v(xinterp.xseg{segment}.even_tail_emitter)"]
    names += ["v(dvdd)", "v(vbt)"] + [f"v(xbias.{node})" for node in bias_nodes]
    return ".save " + " ".join(names) + "\n"


def supply_lines(power_up):
    if power_up:
        return [f".param supply_start=0 supply_ramp={POWER_RAMP:.4e}\n"]
    return [".param supply_start=1 supply_ramp=1e-12\n"]


def power_up_transient():
    return f".tran {POWER_STEP:.4e} {POWER_STOP:.4e} 0 {POWER_STEP:.4e} uic\n"


def write_loop_setup(folder, fin, bias_nodes, steps=STEPS, power_up=False, start=None):
    """Setup of the loop-path bench; in a power-up run the clock and pins hold still."""
    period = 1 / fin
    settings, stop = loop_schedule(period)
    lines = level_includes() + supply_lines(power_up)
    lines += clock_cards("ckin", "ckin", period, 0.0 if power_up else stop)
    lines += pin_cards(settings[:1] if power_up else settings)
    if power_up:
        lines.append(power_up_transient())
    else:
        lines.append(loop_saves(bias_nodes))
        lines.append(transient(period, stop, max(0.0, settings[0].window[0] - 2e-9), steps))
    lines += nodeset_lines(start)
    (folder / "setup.spice").write_text("".join(lines))
    return settings


# =============================================================================
# Skew schedule of the detector bench
# =============================================================================

def skew_sweep():
    """Skew values of one sweep upward, coarse at the ends and fine in the middle."""
    fine = np.arange(-SKEW_FINE, SKEW_FINE + SKEW_STEP / 2, SKEW_STEP)
    coarse = np.arange(SKEW_FINE + SKEW_COARSE, SKEW_FAR + SKEW_COARSE / 2, SKEW_COARSE)
    return np.concatenate((-coarse[::-1], fine, coarse))


def pd_schedule(period):
    """Skew of each input cycle, and the up and down sweeps as (start, stop, direction)."""
    first = math.ceil(PD_SETTLE / period)
    sweep = skew_sweep()

    # Each sweep's window takes in the cycles held at its end, so that early is
    # read after the flip-flop, level shift and converter have passed it on.
    hold = 6
    skews = np.concatenate((np.full(first, sweep[0]), sweep, np.full(hold, sweep[-1]),
                            sweep[::-1], np.full(hold, sweep[0])))
    up = (first * period, (first + sweep.size + hold) * period, +1)
    down_start = first + sweep.size + hold
    down = (down_start * period, (down_start + sweep.size + hold) * period, -1)
    return skews, [up, down], skews.size * period


def write_pd_setup(folder, fin, steps=STEPS, power_up=False, start=None):
    period = 1 / fin
    skews, sweeps, stop = pd_schedule(period)
    lines = level_includes() + supply_lines(power_up)
    lines += clock_cards("ckin", "ckin", period, 0.0 if power_up else stop)
    lines += clock_cards("fbin", "fbin", period, 0.0 if power_up else stop,
                         lambda cycle: float(skews[min(cycle, skews.size - 1)]))
    if power_up:
        lines.append(power_up_transient())
    else:
        names = [f"v({node}_{side})" for node in ("ckin", "ckpd", "fb", "ckdv", "xdiv.half",
                                                    "xdiv.quarter") for side in "pn"]
        names += ["v(early)", "v(dv)", "v(xcdiv.half)", "v(lclk)", "v(dvdd)"]
        lines.append(".save " + " ".join(names) + "\n")
        lines.append(transient(period, stop, max(0.0, sweeps[0][0] - 3e-9), steps))
    lines += nodeset_lines(start)
    (folder / "setup.spice").write_text("".join(lines))
    return sweeps


# =============================================================================
# ngspice
# =============================================================================

class OperatingPointError(CharacteriseError):
    pass


def simulate(folder, deck, environment, raw=True):
    """Run one deck in folder, one thread; returns its CPU seconds."""
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    (folder / "waves.raw").unlink(missing_ok=True)
    log = folder / f"{Path(deck).stem}.log"
    # The benches run side by side, so each run's CPU time is its own child's.
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=os.environ | environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the path")
    seconds = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    fatal = charmeas.NGSPICE_FATAL.search(text)
    if process.returncode != 0 or fatal or (raw and not (folder / "waves.raw").is_file()):
        reason = fatal[0] if fatal else f"exit code {process.returncode}"
        failure = OperatingPointError if "operating point could not" in text else CharacteriseError
        error = failure(f"ngspice failed on {deck} in {folder}: {reason}")
        error.seconds = seconds
        raise error
    return seconds


def final_state(waves, driven):
    """Node voltages at the end of a run, for circuit nodes that no source drives."""
    state = {}
    for name, values in waves.items():
        found = re.fullmatch(r"v\(([a-z0-9_.]+)\)", name)
        if found and found[1] not in driven and not found[1].endswith(("_sp", "_sn")):
            state[found[1]] = float(values[-1])
    if not state:
        raise CharacteriseError("the power-up run saved no node voltage")
    return state


def nodeset_lines(state):
    if not state:
        return []
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    return [".nodeset " + " ".join(items[i:i + 6]) + "\n" for i in range(0, len(items), 6)]


def power_up(folder, deck, write, environment, inner=True):
    """End state of a run that ramps the supplies with the clock held still.

    Without inner, only the nodes of the top level and of the bias cell are
    kept: in the loop-path bench some inner nodes of the interpolator and the
    replica take no nodeset under KLU, which then stops the run as out of
    memory."""
    write(power_up=True)
    seconds = simulate(folder, deck, environment)
    driven = {"vcc", "dvdd"} | {analog_pin(name, 0)[0] for name in decode_pins(0, 0, 0)}
    state = final_state(charmeas.read_raw(folder / "waves.raw"), driven)
    if not inner:
        state = {node: value for node, value in state.items()
                 if "." not in node or node.startswith("xbias.")}
    return state, seconds


def bias_start(folder, environment, bias_nodes):
    """Node voltages of the bias cell alone at its operating point (char_bias.sp),
    and the CPU seconds of that run."""
    seconds = simulate(folder, "char_bias.sp", environment, raw=False)
    text = (folder / "char_bias.log").read_text(errors="replace")
    return bias_voltages(text, bias_nodes), seconds


def bias_voltages(text, bias_nodes):
    """vbt and every inner node of the bias cell from the lines 'name = value'."""
    wanted = ["vbt"] + [f"xbias.{node}" for node in bias_nodes]
    found = {}
    for name, value in re.findall(r"(?m)^\s*(vbt|xbias\.[a-z0-9_]+) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise CharacteriseError(f"bias operating point: cannot read {name} = {value}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CharacteriseError(f"bias operating point: no value for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def run_bench(folder, deck, write, environment, power_up_first, steps, log, start=None,
              inner=True):
    """Simulate a bench and return its CPU seconds and the time steps a cycle it took.

    The bench starts from its operating point, found from the nodesets in start if
    any, or from the end state of a power-up run where that fails. A run stopped by
    a time step too small is run once more at RETRY_STEPS."""
    seconds = 0.0
    powered = False
    if power_up_first:
        start, seconds = power_up(folder, deck, write, environment, inner)
        powered = True
    attempts = [steps] + ([RETRY_STEPS] if steps < RETRY_STEPS else [])
    while True:
        write(start=start, steps=attempts[0])
        try:
            return seconds + simulate(folder, deck, environment), attempts[0]
        except OperatingPointError as error:
            seconds += error.seconds
            if powered:
                raise
            log(f"{deck}: no operating point, so the starting point comes from a power-up run")
            start, spent = power_up(folder, deck, write, environment, inner)
            powered = True
            seconds += spent
        except CharacteriseError as error:
            seconds += getattr(error, "seconds", 0.0)
            if len(attempts) == 1 or "Timestep too small" not in str(error):
                raise
            attempts.pop(0)
            log(f"{deck}: stopped with a time step too small, so it runs again at "
                f"{attempts[0]} steps a cycle")


# =============================================================================
# Figures
# =============================================================================

def loop_figures(waves, settings, period, bias_nodes):
    time = charmeas.vector(waves, "time")
    ckin = charmeas.differential(waves, "ckin")
    ckline = charmeas.differential(waves, "ckl")
    ckpd = charmeas.differential(waves, "ckpd")
    taps = [charmeas.differential(waves, f"tap{tap}") for tap in range(TAPS)]
    signals = {node: charmeas.differential(waves, node)
               for node in ("pi", "xrep.root", "xrep.pin", "fb")}

    # every input edge through receiver and line, then each setting's output edges
    line, found = {}, {}
    for edge in ("rise", "fall"):
        line[edge] = charmeas.line_arrivals(time, ckin, ckline, ckpd, taps, CELLS, period, edge)
        output = charmeas.crossings(time, signals["pi"], edge=edge)
        for index, setting in enumerate(settings):
            found[index, edge] = charmeas.interp_edges(line[edge], output, setting.lower,
                                                       setting.window, period)

    fixed = next(index for index, setting in enumerate(settings) if setting.name == "f")

    def mean(name, quantity, index=fixed):
        """Rise and fall mean of quantity(line arrivals, output edges, input indices)."""
        parts = [quantity(line[edge], *found[index, edge]) for edge in ("rise", "fall")]
        return charmeas.rise_fall_mean(*parts, name)

    figures = {}
    figures["tap_ps"] = charmeas.tap_delays(line, settings[fixed].window) * 1e12

    # fixed delay and receiver, at code (F_TAP, 0)
    parts = []
    for edge in ("rise", "fall"):
        arrival, output, index = line[edge], *found[fixed, edge]
        stages = [(node, charmeas.crossings(time, signals[node], edge=edge), reach)
                  for node, reach in (("xrep.root", period / 2), ("xrep.pin", 0.9 * period),
                                      ("fb", period / 2))]
        fb = charmeas.trace(output, stages)["fb"]
        parts.append((fb - arrival[f"tap{F_TAP}"][index]
                      + arrival["ckline"][index] - arrival["ckpd"][index], fb - output))
    figures["f_ps"] = charmeas.rise_fall_mean(*(part[0] for part in parts), "fixed delay F") * 1e12
    figures["replica_ps"] = charmeas.rise_fall_mean(*(part[1] for part in parts), "replica") * 1e12
    figures["rx_line_ps"] = mean("ckin to ck_line", lambda arrival, output, index:
                                 arrival["ckline"][index] - arrival["ckin"][index]) * 1e12
    figures["interp_intrinsic_ps"] = mean("interpolator intrinsic", lambda arrival, output, index:
                                          output - arrival[f"tap{F_TAP}"][index]) * 1e12
    figures["interp_edge_ps"] = charmeas.transition_time(
        time, signals["pi"], settings[fixed].window, period) * 1e12

    # interpolator delay of each setting, against its own lower tap edge by edge
    def offset(index):
        lower = settings[index].lower
        return mean(f"setting {index}", lambda arrival, output, chosen:
                    output - arrival[f"tap{lower}"][chosen], index)

    def stage(index):
        lower = settings[index].lower
        return mean(f"setting {index}", lambda arrival, output, chosen:
                    arrival[f"tap{lower + 1}"][chosen] - arrival[f"tap{lower}"][chosen], index)

    figures["weight"], figures["end_ratio"] = {}, {}
    for region, lower in REGION_STAGE.items():
        chosen = [index for index, s in enumerate(settings)
                  if s.name in ("f", f"w{region}") and s.lower == lower]
        chosen.sort(key=lambda index: settings[index].later)
        if [settings[index].later for index in chosen] != list(range(SEGMENTS + 1)):
            raise CharacteriseError(f"region {region}: the schedule misses a segment count")
        delays = [offset(index) for index in chosen]
        name = f"region {region} weights"
        figures["weight"][region] = charmeas.weights(delays, name)
        figures["end_ratio"][region] = charmeas.end_ratio(
            delays, np.mean([stage(index) for index in chosen]), name)

    at_tap = {s.region: offset(index) for index, s in enumerate(settings)
              if s.lower == OFFSET_TAP and s.later == 0 and s.name in ("w3", "o0", "o1")}
    figures["region_offset_ps"] = {region: (at_tap[region] - at_tap[0]) * 1e12
                                   for region in sorted(at_tap)}

    # pin delay, both kit buffers, both edges
    supply = float(np.median(charmeas.vector(waves, "v(dvdd)")))
    delays = []
    for segment in (4, 5):
        drive = charmeas.vector(waves, f"v(therm{segment}_l)")
        steer = (charmeas.vector(waves, f"v(xinterp.xseg{segment}.odd_tail_emitter)")
                 - charmeas.vector(waves, f"v(xinterp.xseg{segment}.even_tail_emitter)"))
        delays.append(charmeas.pin_delay(time, drive, steer, supply / 2,
                                         settings[0].window[0], 2 * period))
    figures["pin_delay_ps"] = float(np.mean(delays)) * 1e12

    # final bias voltages
    figures["bias_node"] = {"vbt": float(charmeas.vector(waves, "v(vbt)")[-1])}
    for node in bias_nodes:
        figures["bias_node"][f"xbias.{node}"] = float(
            charmeas.vector(waves, f"v(xbias.{node})")[-1])
    return figures


def detector_figures(waves, sweeps, period):
    time = charmeas.vector(waves, "time")
    level = charmeas.LogicLevel(time, charmeas.vector(waves, "v(dvdd)"))
    (up, down), polarity = charmeas.detector_flips(
        time, charmeas.differential(waves, "ckpd"), charmeas.differential(waves, "fb"),
        charmeas.vector(waves, "v(early)"), level, period, sweeps)

    # early = 1 when t_fb - t_ref + pd_offset_ps < 0, and it flips at t_fb - t_ref = flip;
    # an inverted detector reads the opposite, which the model takes as it is
    return {"pd_offset_ps": -0.5 * (up + down) * 1e12,
            "pd_hysteresis_ps": (up - down) * 1e12,
            "pd_polarity": polarity}


def divider_figures(waves, window, period):
    time = charmeas.vector(waves, "time")
    threshold = charmeas.LogicLevel(time, charmeas.vector(waves, "v(dvdd)")).threshold

    def rising(name, cmos=False):
        signal = charmeas.vector(waves, f"v({name})") if cmos else \
            charmeas.differential(waves, name)
        return charmeas.crossings(time, signal, threshold if cmos else 0.0)

    chain = [("ckin",        rising("ckin"),               period),
             ("ck_div",      rising("ckdv"),               period),
             ("cml half",    rising("xdiv.half"),          2 * period),
             ("cml quarter", rising("xdiv.quarter"),       4 * period),
             ("c2c",         rising("dv", True),           4 * period),
             ("cmos half",   rising("xcdiv.half", True),   8 * period),
             ("lclk",        rising("lclk", True),         16 * period)]
    return {"divider_latency_ps": charmeas.divider_latency(chain, window) * 1e12}


def check_ranges(params, detector=True):
    for name, (low, high) in RANGES.items():
        if name in DETECTOR_FIGURES and not detector:
            continue
        value = params[name]
        if not (np.isfinite(value) and low <= value <= high):
            raise CharacteriseError(f"{name} = {value:.4g} lies outside {low} to {high}")
    for region, value in params["region_offset_ps"].items():
        if abs(value) > REGION_OFFSET_MAX:
            raise CharacteriseError(f"region_offset_ps {region} = {value:.4g} lies outside "
                                    f"+-{REGION_OFFSET_MAX}")
    taps = params["tap_ps"]
    if taps[0] <= 0 or np.any(np.diff(taps) <= 0):
        raise CharacteriseError("tap delays are not positive and increasing")


# =============================================================================
# Characterisation
# =============================================================================

def progress(text):
    print(text, file=sys.stderr)


def characterise(corner=None, fin=FIN, steps=STEPS, folder=None, log=progress, header=None,
                 detector=True):
    """Run the block benches at the corner and return the parameters and the CPU
    minutes. Without the detector only the loop-path bench runs."""
    started = time.process_time()
    folder, corner, environment, source = corner_setup(corner, fin, folder, header)
    period = 1 / fin
    bias_nodes = charmeas.internal_nodes((folder / "cells.spice").read_text(), "bias")
    names = ("loop", "pd") if detector else ("loop",)
    benches = {}
    for name in names:
        benches[name] = folder / name
        benches[name].mkdir(exist_ok=True)
        for part in ("header.spice", "cells.spice"):
            shutil.copy(folder / part, benches[name] / part)

    # Both benches run at once, one ngspice thread each, because the loop
    # bench's transistor runs wait for them.
    # The detector bench never finds its operating point at the slow corner, so
    # it always starts from a power-up run, which costs about 12 CPU-seconds.
    # The loop-path bench's operating point starts from the bias cell's own, without
    # which it fails at the slow corner.
    bias, bias_seconds = bias_start(benches["loop"], environment, bias_nodes)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        loop_run = pool.submit(
            run_bench, benches["loop"], "char_loop.sp",
            lambda **how: write_loop_setup(benches["loop"], fin, bias_nodes, **how),
            environment, False, steps, log, bias, False)
        if detector:
            pd_run = pool.submit(
                run_bench, benches["pd"], "char_pd.sp",
                lambda **how: write_pd_setup(benches["pd"], fin, **how),
                environment, True, steps, log)
        loop_seconds, loop_steps = loop_run.result()
        pd_seconds, pd_steps = pd_run.result() if detector else (0.0, None)

    # loop path
    log(f"char_loop.sp: {loop_seconds / 60:.2f} CPU-minutes at {loop_steps} steps a cycle")
    settings = loop_schedule(period)[0]
    params = loop_figures(charmeas.read_raw(benches["loop"] / "waves.raw"), settings, period,
                          bias_nodes)
    params["steps"] = {"loop": loop_steps, "pd": pd_steps}

    # detector and divider
    if detector:
        log(f"char_pd.sp: {pd_seconds / 60:.2f} CPU-minutes at {pd_steps} steps a cycle")
        sweeps = pd_schedule(period)[1]
        waves = charmeas.read_raw(benches["pd"] / "waves.raw")
        params.update(detector_figures(waves, sweeps, period))
        params.update(divider_figures(waves, (sweeps[0][0], waves["time"][-1]), period))

    params["fin_hz"] = fin
    params["corner"] = corner
    params["source"] = source
    check_ranges(params, detector)
    # every ngspice run, and this process's own time in setting up and measuring
    cpu = bias_seconds + loop_seconds + pd_seconds + time.process_time() - started
    return params, cpu / 60


# =============================================================================
# Parameter file
# =============================================================================

SCALARS = ("fin_hz", "f_ps", "interp_intrinsic_ps", "interp_edge_ps", "rx_line_ps",
           "pd_offset_ps", "pd_polarity", "divider_latency_ps", "pin_delay_ps")


def write_params(params, path, command):
    steps = params.get("steps", {})
    lines = [f"# generated by {command}, corner {params['corner']}, {params['source']}\n",
             f"# time steps a 1.6 GHz cycle: loop path {steps.get('loop', '-')}, "
             f"detector {steps.get('pd', '-')}\n",
             "# tap_ps k: ck_line to tap k, rise and fall averaged, every tail on\n",
             "# weight r m: fraction of the stage at m segments on the later tap, region pins r\n",
             "# region_offset_ps r: interpolator delay of region r less region 0's, one tap\n",
             "# f_ps: every loop delay but d(k, f), at region 0\n",
             "# pd_offset_ps: early = 1 when t_fb - t_ref + pd_offset_ps < 0\n",
             "# pd_polarity: 1 as above, -1 where early reads the opposite\n",
             "# interp_edge_ps: interpolator output, 20 to 80 % of its swing, at region 0\n",
             "# pin_delay_ps: logic edge at the kit buffer to the segment current's crossover\n",
             f"fin_hz               {params['fin_hz']:.6g}\n"]
    lines += [f"tap_ps            {tap:2d}  {value:9.3f}\n"
              for tap, value in enumerate(params["tap_ps"])]
    for region, values in sorted(params["weight"].items()):
        lines += [f"weight          {region}  {segments:2d}  {value:8.5f}\n"
                  for segments, value in enumerate(values)]
    lines += [f"region_offset_ps     {region}  {value:8.3f}\n"
              for region, value in sorted(params["region_offset_ps"].items())]
    for name in SCALARS[1:]:
        lines.append(f"{name:<20s} {params[name]:9.3f}\n")
    lines += [f"bias_node  {name:<28s} {value:.6f}\n"
              for name, value in params["bias_node"].items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(lines))


def read_params(path):
    """Parameters from a file written by write_params; any unknown or short line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}")
    params = {"tap_ps": {}, "weight": {}, "region_offset_ps": {}, "bias_node": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, rest = words[0], words[1:]
        try:
            if name in SCALARS and len(rest) == 1:
                params[name] = float(rest[0])
            elif name in ("tap_ps", "region_offset_ps") and len(rest) == 2:
                params[name][int(rest[0])] = float(rest[1])
            elif name == "weight" and len(rest) == 3:
                params["weight"].setdefault(int(rest[0]), {})[int(rest[1])] = float(rest[2])
            elif name == "bias_node" and len(rest) == 2:
                params["bias_node"][rest[0]] = float(rest[1])
            else:
                raise ValueError
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read '{line.strip()}'")

    missing = [name for name in SCALARS if name not in params]
    if sorted(params["tap_ps"]) != list(range(TAPS)):
        missing.append("tap_ps 0..29")
    for region in REGION_STAGE:
        if sorted(params["weight"].get(region, {})) != list(range(SEGMENTS + 1)):
            missing.append(f"weight {region} 0..10")
        if region not in params["region_offset_ps"]:
            missing.append(f"region_offset_ps {region}")
    if missing:
        raise CharacteriseError(f"{path}: missing " + ", ".join(missing))
    params["tap_ps"] = np.array([params["tap_ps"][tap] for tap in range(TAPS)])
    params["weight"] = {region: np.array([values[m] for m in range(SEGMENTS + 1)])
                        for region, values in params["weight"].items()}
    return params


# =============================================================================
# Lock code
# =============================================================================

def code_delay(params, code):
    """d(k, f) plus the region's offset, in ps, for combined code 10k + f."""
    coarse, fine = divmod(code, 10)
    taps = params["tap_ps"]
    if coarse >= TAPS - 1:
        if code != 10 * (TAPS - 1):
            raise ValueError(f"code {code} lies past the last tap")
        return taps[-1] + params["region_offset_ps"][region_of(coarse)]
    region = region_of(coarse)
    weight = params["weight"][region][fine]
    return (taps[coarse] + weight * (taps[coarse + 1] - taps[coarse])
            + params["region_offset_ps"][region])


def lock_code(params, fin):
    """Code 10k + f nearest to d(k, f) + F = N T, with N the smallest that keeps two taps below."""
    period = 1e12 / fin
    codes = np.arange(10 * RESERVE_TAPS, 10 * (TAPS - 1) + 1)
    delays = np.array([code_delay(params, code) for code in codes])
    least = delays[0] + params["f_ps"]
    cycles = max(1, math.ceil(least / period - 1e-9))
    target = cycles * period - params["f_ps"]
    if target > delays.max():
        raise CharacteriseError(f"no lock within the line at {fin / 1e9:.4g} GHz: the line "
                                f"would need {target:.1f} ps, it reaches {delays.max():.1f} ps")
    best = int(np.argmin(np.abs(delays - target)))
    return int(codes[best]), cycles


# =============================================================================
# Command line
# =============================================================================

def printed(params, cpu_minutes, code, cycles):
    taps = params["tap_ps"]
    figures = [("rx_line_ps",           params["rx_line_ps"]),
               ("tap_first_ps",         taps[0]),
               ("unit_cell_ps",         np.mean(np.diff(taps[:20]))),
               ("stage_two_cell_ps",    np.mean(np.diff(taps[19:22]))),
               ("stage_three_cell_ps",  np.mean(np.diff(taps[21:]))),
               ("tap_last_ps",          taps[-1]),
               ("f_ps",                 params["f_ps"]),
               ("replica_ps",           params["replica_ps"]),
               ("interp_intrinsic_ps",  params["interp_intrinsic_ps"]),
               ("interp_edge_ps",       params["interp_edge_ps"])]
    for region, value in sorted(params["region_offset_ps"].items()):
        figures.append((f"region_offset_{region}_ps", value))
    for region, values in sorted(params["weight"].items()):
        figures.append((f"weight_{region}_5", values[5]))
        figures.append((f"interp_end_ratio_{region}", params["end_ratio"][region]))
    figures += [("pd_offset_ps",        params["pd_offset_ps"]),
                ("pd_hysteresis_ps",    params["pd_hysteresis_ps"]),
                ("pd_polarity",         int(params["pd_polarity"])),
                ("divider_latency_ps",  params["divider_latency_ps"]),
                ("pin_delay_ps",        params["pin_delay_ps"]),
                ("vbt_v",               params["bias_node"]["vbt"]),
                ("lock_code",           code),
                ("lock_n",              cycles),
                ("char_cpu_minutes",    cpu_minutes)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"),
                        help="development corner; signoff sets its own")
    parser.add_argument("--fin", type=float, default=FIN, help="input frequency in Hz")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help="time steps a 1.6 GHz cycle")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--out", help="parameter file to write")
    parser.add_argument("--by", help="what ran this command, for the file's first line")
    arguments = parser.parse_args(argv)
    if not 0.5e9 <= arguments.fin <= 2e9:
        parser.error("--fin must lie within 0.5 to 2 GHz")

    try:
        params, cpu_minutes = characterise(arguments.corner, arguments.fin, arguments.steps,
                                           arguments.folder)
        code, cycles = lock_code(params, arguments.fin)
    except (CharacteriseError, charmeas.MeasurementError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1

    if arguments.out:
        command = f"benches/characterise.py --corner {params['corner']} --fin {arguments.fin:.4g}"
        if arguments.steps != STEPS:
            command += f" --steps {arguments.steps}"
        command += f" --out {arguments.out}"
        write_params(params, arguments.out, f"{arguments.by} ({command})" if arguments.by
                     else command)
    for name, value in printed(params, cpu_minutes, code, cycles):
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
