#!/usr/bin/env python3
# =============================================================================
# supply.py                    supply bench: delay change for vcc ripple
# =============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.append(str(ROOT / "benches"))
import characterise  # noqa: E402
import charmeas      # noqa: E402
import loop          # noqa: E402
import loopmeas      # noqa: E402

LEVELS = ["line", "interp"]

# -----------------------------------------------------------------------------
# Clock, ripple and timing
# -----------------------------------------------------------------------------

FIN              = 1.6e9
PERIOD           = 1 / FIN
EDGE             = 40e-12 / 0.6    # 0-100 % ramp for 40 ps 20-80 %
RIPPLE           = 25e-3           # amplitude on vcc
RIPPLE_HZ        = 20e6
RIPPLE_PERIOD    = 1 / RIPPLE_HZ
RIPPLE_TOLERANCE = 0.05            # of the amplitude, read back from vcc
SETTLE           = 25e-9           # self-heating after power-up
DRIFT_CYCLES     = 4
SAVE_FROM        = SETTLE - 1e-9
STOP             = SETTLE + RIPPLE_PERIOD + 5e-9

# Time steps a 1.6 GHz cycle; a run stopped by a time step too small is run
# once more at the retry count.
STEPS            = 100
RETRY_STEPS      = 125

PERIOD_TOLERANCE = 0.02
EDGE_GAP         = (0.25, 0.75)    # falling after rising input edge, in periods
DELAY_REACH      = 0.25            # of a period, from the block benches' delay


class SupplyError(Exception):
    pass


# =============================================================================
# Run folder
# =============================================================================

def corner_setup(corner, ripple, folder=None):
    """Run folder with its header and cells, the corner and the environment."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        characterise.signoff_files(folder)
        return folder, os.environ["SIGNOFF_CORNER"], {}

    name = corner if ripple == RIPPLE else f"{corner}_ripple{ripple * 1e3:g}mv"
    folder = Path(folder) if folder else ROOT / "build" / "supply" / name
    folder.mkdir(parents=True, exist_ok=True)
    header = ROOT / "dev" / f"corner_{corner}.spice"
    if not header.is_file():
        raise SupplyError(f"no development header {header}")
    shutil.copy(header, folder / "header.spice")
    try:
        (folder / "cells.spice").write_text(characterise.netlist_text())
    except characterise.CharacteriseError as error:
        raise SupplyError(str(error))
    return folder, corner, {"SPICE_USERINIT_DIR": str(ROOT / "dev")}


# =============================================================================
# Lock code from the block benches
# =============================================================================

def lock_point(folder, corner):
    """Lock code, N, expected delay (s), bias voltages and the block bench's CPU
    minutes, from the loop-path bench alone: no detector deck runs here."""
    try:
        params, minutes = characterise.characterise(corner, FIN, folder=folder / "characterise",
                                                    detector=False)
        code, cycles = characterise.lock_code(params, FIN)
    except (characterise.CharacteriseError, charmeas.MeasurementError) as error:
        raise SupplyError(f"block benches: {error}")

    # Edges are paired near the delay that the block benches give from ck_line
    # to the interpolator output, which the pins here stand in for.
    expected = characterise.code_delay(params, code) + params["interp_intrinsic_ps"]
    return code, cycles, expected * 1e-12, params["bias_node"], minutes


# =============================================================================
# Deck
# =============================================================================

def pin_levels(code):
    """Level of every pin of the line and interpolator at code 10k + f, as the
    decode sets it: tails up to two taps beyond the idle tap k + 1, and the
    active-low enables and selects."""
    coarse, fine = divmod(code, 10)
    if not 0 <= coarse < characterise.TAPS - 1 or not 0 <= fine < characterise.SEGMENTS:
        raise SupplyError(f"code {code} lies outside the line")
    highest = coarse + 1
    levels = {f"en_n{stage}": int(stage > highest + 2) for stage in range(characterise.TAPS)}
    pins = characterise.decode_pins(coarse, fine, characterise.region_of(coarse))
    for name, value in pins.items():
        node, level = characterise.analog_pin(name, value)
        levels[node] = level
    return levels


def write_setup(folder, code, steps, ripple, bias):
    lines = [f'.include "{ROOT / "spice" / level}.spice"\n' for level in LEVELS]
    lines.append(f".param period={PERIOD:.6e} edge={EDGE:.4e}\n")
    lines.append(f".param ripple={ripple:.4e} ripple_hz={RIPPLE_HZ:.4e}\n")

    # static code pins
    for node, level in pin_levels(code).items():
        lines.append(f"V{node:<14s} {node:<14s} 0 {{{'vddl' if level else '0'}}}\n")

    # Without a start for the bias the operating point fails at typical, and
    # shunts in its place fail it at slow (doc/notes/line_operating_point.rst).
    # The block bench of the corner gives the bias voltages.
    lines += characterise.nodeset_lines(bias)

    step = PERIOD / steps
    lines.append(f".tran {step:.4e} {STOP:.4e} {SAVE_FROM:.4e} {step:.4e}\n")
    (folder / "setup.spice").write_text("".join(lines))
    shutil.copy(ROOT / "benches" / "supply.sp", folder / "supply.sp")


# =============================================================================
# Simulation
# =============================================================================

class TimeStepError(SupplyError):
    pass


def simulate(folder, environment):
    """One ngspice thread in the run folder; returns its CPU minutes."""
    (folder / "waves.txt").unlink(missing_ok=True)
    log = folder / "supply.log"
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", "supply.sp"], cwd=folder,
                                       stdout=handle, stderr=subprocess.STDOUT,
                                       env=os.environ | environment)
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError:
        raise SupplyError("ngspice is not on the path")
    minutes = loop.cpu_minutes(usage)
    returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    fatal = loop.FATAL.search(text)
    if returncode != 0 or fatal or not (folder / "waves.txt").is_file():
        reason = fatal[0] if fatal else f"exit code {returncode}"
        failure = TimeStepError if "Timestep too small" in text else SupplyError
        error = failure(f"ngspice failed in {folder}: {reason}")
        error.minutes = minutes
        raise error
    return minutes


def run_bench(folder, environment, code, ripple, bias, steps=STEPS):
    """The ripple run, retried once at more steps; CPU minutes and steps taken."""
    spent = 0.0
    for attempt in (steps, RETRY_STEPS) if steps < RETRY_STEPS else (steps,):
        write_setup(folder, code, attempt, ripple, bias)
        try:
            return spent + simulate(folder, environment), attempt
        except TimeStepError as error:
            spent += error.minutes
            if attempt == RETRY_STEPS:
                raise
            print(f"supply.py: time step too small at {attempt} steps a cycle, "
                  f"so the run is repeated at {RETRY_STEPS}", file=sys.stderr)


# =============================================================================
# Measurement
# =============================================================================

def edge_delays(time, reference, target, edge, expected, period):
    """Input edge times and the delay of each to its output edge of the same sense.

    The first edge is paired near the expected delay, each later one near the
    delay before it. Exactly one output edge must fall within half a period
    either way, and consecutive input edges take consecutive output edges."""
    inputs = loopmeas.crossings(time, reference, edge=edge)
    outputs = loopmeas.crossings(time, target, edge=edge)
    if inputs.size < 2:
        raise SupplyError(f"fewer than two {edge} input edges")
    gaps = np.diff(inputs)
    bad = np.abs(gaps - period) > PERIOD_TOLERANCE * period
    if np.any(bad):
        raise SupplyError(f"{edge} input edges are not periodic after "
                          f"{inputs[:-1][bad][0]:.6g} s")

    instants, delays, partners = [], [], []
    guess = expected
    for instant in inputs:
        wanted = instant + guess
        if wanted + period / 2 > time[-1]:
            break
        low = np.searchsorted(outputs, wanted - period / 2, side="left")
        high = np.searchsorted(outputs, wanted + period / 2, side="left")
        if high - low != 1:
            raise SupplyError(f"{high - low} {edge} output edges within half a period "
                              f"of {wanted:.6g} s, one expected")
        guess = outputs[low] - instant
        instants.append(instant)
        delays.append(guess)
        partners.append(low)
    if np.any(np.diff(partners) != 1):
        raise SupplyError(f"{edge} output edges do not follow the input edges one to one")
    return np.array(instants), np.array(delays)


def cycle_delays(time, ckin, out, expected, period=PERIOD):
    """Time of each input cycle's rising edge, and the mean of its rising and
    falling edge delays."""
    rise_at, rise = edge_delays(time, ckin, out, "rise", expected, period)
    fall_at, fall = edge_delays(time, ckin, out, "fall", expected, period)
    index = np.searchsorted(fall_at, rise_at)
    kept = index < fall_at.size
    rise_at, rise, index = rise_at[kept], rise[kept], index[kept]
    gap = (fall_at[index] - rise_at) / period
    if np.any((gap < EDGE_GAP[0]) | (gap > EDGE_GAP[1])):
        raise SupplyError("a rising input edge has no falling edge half a period later")
    return rise_at, 0.5 * (rise + fall[index])


def ripple_figures(instants, delays, start=SETTLE, ripple_period=RIPPLE_PERIOD,
                   period=PERIOD, average=DRIFT_CYCLES):
    """Peak-to-peak delay over one ripple period from start, its mean, and the
    drift: the same ripple phase one period later less the first cycles."""
    inside = (instants >= start) & (instants < start + ripple_period)
    window, values = instants[inside], delays[inside]
    if window.size < average:
        raise SupplyError(f"{window.size} input cycles from {start:.4g} s")
    if window[0] > start + 1.5 * period or window[-1] < start + ripple_period - 1.5 * period \
            or np.any(np.diff(window) > 1.5 * period):
        raise SupplyError("the measured cycles do not cover one whole ripple period")

    first = window[:average]
    if first[-1] + ripple_period > instants[-1]:
        raise SupplyError("the run ends before the drift can be read one ripple period on")
    later = np.interp(first + ripple_period, instants, delays)
    return {
        "delay_pp_ps":   (values.max() - values.min()) * 1e12,
        "delay_mean_ps": values.mean() * 1e12,
        "drift_ps":      (later.mean() - values[:average].mean()) * 1e12,
        "cycles":        int(window.size),
    }


def ripple_amplitude(time, vcc, start=SETTLE, ripple_period=RIPPLE_PERIOD):
    inside = (time >= start) & (time < start + ripple_period)
    if not inside.any():
        raise SupplyError("no vcc sample in the window")
    return 0.5 * (vcc[inside].max() - vcc[inside].min())


def measure(path, expected, ripple=RIPPLE, stop=None):
    """Figures of a waveform file; ripple is the amplitude the source was given."""
    try:
        waves = loopmeas.read_waveforms(path)
        loopmeas.require(waves, ("ckin", "out", "vcc_v"))
    except loopmeas.MeasurementError as error:
        raise SupplyError(str(error))
    time = waves["time"]
    if stop is not None and time[-1] < stop - 0.01 * PERIOD:
        raise SupplyError(f"{path} ends at {time[-1]:.6g} s, before {stop:.6g} s")

    amplitude = ripple_amplitude(time, waves["vcc_v"])
    if abs(amplitude - ripple) > RIPPLE_TOLERANCE * max(ripple, 1e-3):
        raise SupplyError(f"vcc ripple is {amplitude * 1e3:.2f} mV, "
                          f"the source was given {ripple * 1e3:.2f} mV")

    instants, delays = cycle_delays(time, waves["ckin"], waves["out"], expected)
    figures = ripple_figures(instants, delays)
    if abs(figures["delay_mean_ps"] * 1e-12 - expected) > DELAY_REACH * PERIOD:
        raise SupplyError(f"mean delay {figures['delay_mean_ps']:.1f} ps lies more than a "
                          f"quarter period from the block benches' {expected * 1e12:.1f} ps")
    figures["ripple_mv"] = amplitude * 1e3
    return figures


# =============================================================================
# Bench
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="supply.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"),
                        help="development corner; signoff sets its own")
    parser.add_argument("--ripple-mv", type=float, default=RIPPLE * 1e3,
                        help="development: ripple amplitude, 0 for a reference run")
    parser.add_argument("--folder", help="development: run folder")
    arguments = parser.parse_args(argv)
    started = clock.process_time()
    ripple = arguments.ripple_mv * 1e-3

    try:
        folder, corner, environment = corner_setup(arguments.corner, ripple, arguments.folder)
        code, cycles, expected, bias, block_minutes = lock_point(folder, corner)
        minutes, steps = run_bench(folder, environment, code, ripple, bias)
        figures = measure(folder / "waves.txt", expected, ripple, STOP)
    except SupplyError as error:
        print(f"supply.py: {error}", file=sys.stderr)
        return 1

    own = (clock.process_time() - started) / 60
    loop.print_figures({
        "lock_code":                 code,
        "lock_n":                    cycles,
        **figures,
        "steps_per_cycle":           steps,
        "cpu_minutes":               minutes + own,
        "cpu_minutes_block_benches": block_minutes,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
