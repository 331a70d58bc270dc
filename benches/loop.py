#!/usr/bin/env python3
# =============================================================================
# loop.py                      loop bench: block benches, loop runs, model
# =============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.append(str(ROOT / "benches"))
import loopmeas  # noqa: E402
import settle    # noqa: E402

LEVELS   = ["line", "interp", "replica", "pd", "cmldiv4", "cmosdiv4"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VVP      = ROOT / "build" / "rtl" / "deskew_cosim.vvp"

# -----------------------------------------------------------------------------
# Input clock and start-up
# -----------------------------------------------------------------------------

FIN          = 1.6e9
PERIOD       = 1 / FIN
LCLK         = 16 * PERIOD
SWING        = 0.30            # single-ended, each side
EDGE         = 40e-12 / 0.6    # 0-100 % ramp for 40 ps 20-80 %

# Input edges while the bias cell starts (vbt near 0.1 V) stop the npn13G2 in
# the bias cell with a time step too small, so the input clock is held until
# the rails are up and vbt is at half its value. lclk then starts just after
# the reset release.
SUPPLY_RAMP  = 10e-9
CLOCK_START  = 20e-9
RESET_END    = 30e-9
LATENCY      = 3
RAMP         = 20e-9           # make loop-long's ramp, its clock running from the first cycle

# Logic timing in lclk edges, the first after the reset release being edge 1.
# Two synchroniser edges release the logic, the preset port puts the code in
# place on the third, and each decision takes samples at L, L + 1 and L + 2
# edges after a move. A decision that keeps its code is followed by the next
# one three edges later.
LOAD_EDGE     = 3
DECISION      = LATENCY + 2
HELD_DECISION = 3
SAMPLE_EDGES  = (4, 3, 2)      # raw early samples of a decision, edges before its move
FIRST_LCLK    = 50e-9          # bound on the first lclk edge after power-up

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

TIME_STEP       = 3.1e-12      # 200 steps a cycle, for jitter
CORRECTION_STEP = 5e-12        # make loop-long's step; 6.2 ps stops in the npn13G2
HOLD_SETTLE     = LCLK / 2     # preset code through to the pins before the hold reads
HOLD_EDGES      = 4            # least fb edges of the hold's reading
AFTER_LOCK      = 2            # decisions after lock that end the window run
SPARE_DECISIONS = 2            # decisions the window run allows before lock past the third
CODE_READ       = LCLK / 2     # code read after each lclk edge
END_DELAY       = 0.4 * LCLK   # done past the last decision's bridged edge, for its code

# The window run is the longest chain, so the settling run yields the cores
# to it when CI runs every corner at once.
NICENESS = {"settling": 5, "hold": 0, "window": 0}

# -----------------------------------------------------------------------------
# d_cosim wrapper ports, msb first, in the order of its port vectors
# -----------------------------------------------------------------------------


def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


COSIM_INPUTS  = ["lclk", "rst_n", "early", *bus("preset_enable", 1),
                 *bus("preset_coarse", 5), *bus("preset_fine", 4), *bus("preset_latency", 3)]
COSIM_OUTPUTS = [*bus("en", 30), *bus("sel_even", 15), *bus("sel_odd", 15),
                 *bus("therm", 10), *bus("region", 2), "lock", "lost", "cal_fail",
                 *bus("coarse", 5), *bus("fine", 4)]
ANALOG_INPUTS = ("lclk", "rst_n", "early")


# =============================================================================
# Run folder
# =============================================================================

def corner_setup(arguments):
    """Header, cells and run folder, from signoff or from the local build."""
    import characterise
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        characterise.signoff_files(folder)
        return folder, os.environ["SIGNOFF_CORNER"], {}

    corner = arguments.corner
    folder = Path(arguments.folder).resolve() if arguments.folder else \
        ROOT / "build" / "loop" / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "dev" / f"corner_{corner}.spice", folder / "header.spice")
    try:
        (folder / "cells.spice").write_text(characterise.netlist_text())
    except characterise.CharacteriseError as error:
        raise SystemExit(f"loop.py: {error}")
    return folder, corner, {"SPICE_USERINIT_DIR": str(ROOT / "dev")}


# =============================================================================
# Deck of one run
# =============================================================================

@dataclass
class Run:
    name:   str
    code:   int                 # preset code 10k + f
    stop:   float               # last simulated instant, if done never rises
    ending: str                 # cards of node done
    tmax:   float = TIME_STEP   # largest time step


def end_cards(flag, edges, delay):
    """Node done, which rises delay after flag has been read high on edges lclk
    edges in a row."""
    lines = []
    for index in range(1, edges + 1):
        lines.append(f"Ahold{index} d_held{index - 1} d_lclk d_zero d_zero d_count{index} "
                     f"d_count{index}_n end_flop\n")
        lines.append(f"Aheld{index} [d_count{index} {flag}] d_held{index} end_and\n")
    lines[0] = lines[0].replace("d_held0", flag)
    lines += [f"Aend d_held{edges} d_end end_delay\n",
              "Adone [d_end] [done] to_done\n",
              "Azero d_zero logic_zero\n",
              ".model to_done dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)\n",
              ".model end_and  d_and(rise_delay=1e-11 fall_delay=1e-11)\n",
              f".model end_delay d_buffer(rise_delay={delay:.4e} fall_delay=1e-11)\n",
              ".model end_flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11)\n"]
    return "".join(lines)


def clock_pwl(common, stop, start=0.0):
    """Trapezoid differential clock, low until its first rising edge at (n + 1/4) T
    from start on."""
    high, low = common + SWING / 2, common - SWING / 2
    positive, negative = [(0.0, low)], [(0.0, high)]
    edge = PERIOD / 4 + max(0, math.ceil((start - PERIOD / 4) / PERIOD)) * PERIOD
    rising = True
    while edge < stop:
        before, after = (low, high) if rising else (high, low)
        positive += [(edge, before), (edge + EDGE, after)]
        negative += [(edge, after), (edge + EDGE, before)]
        edge += PERIOD / 2
        rising = not rising
    return positive, negative


def pwl_card(name, node, reference, points):
    words = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    return f"V{name} {node} {reference} pwl({words})\n"


def bracket(nodes, indent="+       "):
    lines, line = [], ""
    for node in nodes:
        if len(line) + len(node) > 70:
            lines.append(indent + line.rstrip())
            line = ""
        line += node + " "
    lines.append(indent + line.rstrip())
    return "\n".join(lines)


def cosim_cards(code):
    """The wrapper's instance, its constant inputs and its model."""
    levels = settle.forced(code)
    cards = []
    for name, value in levels.items():
        width = sum(1 for pin in COSIM_INPUTS if re.fullmatch(rf"{name}\d+", pin))
        if not 0 <= value < 2 ** width:
            raise SystemExit(f"loop.py: {name} = {value} does not fit {width} bits")
        for bit in range(width):
            level = "logic_one" if (value >> bit) & 1 else "logic_zero"
            cards.append(f"A{name}{bit} d_{name}{bit} {level}\n")
    driven = set(ANALOG_INPUTS) | {pin for pin in COSIM_INPUTS
                                   if re.sub(r"\d+$", "", pin) in levels}
    undriven = [pin for pin in COSIM_INPUTS if pin not in driven]
    if undriven:
        raise SystemExit("loop.py: wrapper inputs with no driver: " + " ".join(undriven))
    cards.append(".model logic_one d_pullup\n.model logic_zero d_pulldown\n")

    if not VVP.is_file():
        raise SystemExit(f"loop.py: {VVP} is missing; run make first")
    cards.append("Alogic\n+     [\n" + bracket("d_" + pin for pin in COSIM_INPUTS) + " ]\n"
                 "+     [\n" + bracket("d_" + pin for pin in COSIM_OUTPUTS) + " ] deskew\n")
    cards.append(f'.model deskew d_cosim simulation="ivlng" sim_args=["{VVP}"]\n')
    return cards


def write_setup(folder, run):
    lines = [f'.include "{ROOT / "spice" / level}.spice"\n' for level in LEVELS]
    lines.append(f'.include "{Path(os.environ["PDK_ROOT"]) / STDCELLS}"\n')

    lines.append(f".param ramp={SUPPLY_RAMP:.4e}\n")

    # input clock, levels against vcc
    positive, negative = clock_pwl(-0.3, run.stop, CLOCK_START)
    lines += [pwl_card("ckin_p", "ckin_sp", "vcc", positive),
              pwl_card("ckin_n", "ckin_sn", "vcc", negative)]

    # reset, preset code and logic
    lines.append(f"Vrst rst_n 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 100e-12:.4e} {{vddl}})\n")
    lines += cosim_cards(run.code)

    lines.append(run.ending)
    lines.append(f".tran 1p {run.stop:.4e} 0 {run.tmax:.4e} uic\n")
    (folder / "setup.spice").write_text("".join(lines))

    deck = (ROOT / "benches" / "loop.sp").read_text()
    for name in ("header", "cells"):
        deck = deck.replace(f".include {name}.spice", f'.include "{folder.parent / name}.spice"')
    (folder / "loop.sp").write_text(deck)


# =============================================================================
# Simulation
# =============================================================================

FATAL = re.compile(r"(?m)^(Error|ERROR|Fatal).*|simulation\(s\) aborted|Timestep too small"
                   r"|Transient solution failed|doAnalyses: TRAN: .*")


class RunFailed(Exception):
    pass


def cpu_minutes(usage):
    return (usage.ru_utime + usage.ru_stime) / 60


def simulate(folder, environment, stop, niceness=0):
    """One ngspice process in its own folder; its CPU minutes and the lines that
    the logic's checks printed."""
    with open(folder / "loop.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=os.environ | environment,
                                   preexec_fn=lambda: os.nice(niceness))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    try:
        text = loopmeas.read_log(folder / "loop.log")
    except loopmeas.MeasurementError as error:
        raise RunFailed(f"ngspice run in {folder}: {error}")
    checks = loopmeas.check_errors(text)
    noted = f"; {loopmeas.checks_reason(checks)}" if checks else ""

    fatal = FATAL.search(text)
    if process.returncode != 0 or fatal or not (folder / "waves.txt").is_file():
        reason = fatal[0] if fatal else f"exit code {process.returncode}"
        raise RunFailed(f"ngspice failed in {folder}: {reason}{noted}")
    try:
        settle.check_end(text, loopmeas.read_waveforms(folder / "waves.txt"), stop)
    except loopmeas.MeasurementError as error:
        raise RunFailed(f"ngspice run in {folder}: {error}{noted}")
    return cpu_minutes(usage), checks


def rename_vectors(path):
    """ngspice can't let a vector take a node's name, so the deck's _v suffix goes here."""
    with open(path) as handle:
        header = handle.readline()
        rest = handle.read()
    header = re.sub(r"\b(code|lock|lost|lclk|early|vbt)_v\b", r"\1", header)
    path.write_text(header + rest)


def waveforms(folder):
    rename_vectors(folder / "waves.txt")
    waves = loopmeas.read_waveforms(folder / "waves.txt")
    loopmeas.require(waves, loopmeas.VECTORS)
    return waves


# =============================================================================
# Runs of the corner
# =============================================================================

def lclk_edge_time(count):
    """Latest time of lclk edge count, the first edge after reset being edge 1."""
    return FIRST_LCLK + (count - 1) * LCLK


def hold_run(code):
    """Preset code held until one edge after it loads, before the first decision."""
    stop = lclk_edge_time(LOAD_EDGE + 1) + LCLK
    return Run("hold", code, stop, end_cards("d_rst_n", LOAD_EDGE + 1, 1e-11))


def window_run(code):
    """Preset code outside the pair, until the second decision after lock."""
    # From two codes outside the pair, lock comes on the fourth decision,
    # one of the spare ones. The run ends by itself once lock has held
    # through the decisions after it; the stop bounds a run that never locks.
    decisions = 3 + SPARE_DECISIONS + AFTER_LOCK
    stop = lclk_edge_time(LOAD_EDGE + decisions * DECISION) + END_DELAY + LCLK / 2
    return Run("window", code, stop, end_cards("d_lock", AFTER_LOCK * DECISION, END_DELAY))


def simulate_run(folder, run, environment):
    """The run in its own folder under folder; its CPU minutes and check lines."""
    run_folder = folder / run.name
    run_folder.mkdir(exist_ok=True)
    for stale in ("waves.txt", "loop.log"):
        (run_folder / stale).unlink(missing_ok=True)
    write_setup(run_folder, run)
    return simulate(run_folder, environment, run.stop, NICENESS[run.name])


def window_chain(folder, code, offset, delay, environment, results):
    """Thread body: the hold at the computed code, then the lock-window run from
    outside the pair that the hold names."""
    # A SystemExit inside a thread would end it silently, so every exception
    # is kept as the failure of the run it stopped. Check lines of the hold
    # fail it later, but the window run still goes ahead, so that its own
    # checks are read as well.
    stage = "hold"
    try:
        hold = results["hold"] = {}
        hold["cpu_minutes"], hold["checks"] = simulate_run(folder, hold_run(code), environment)
        hold["figures"], start = hold_figures(folder / "hold", code, offset, delay)
        stage = "window"
        window = results["window"] = {"code": start}
        window["cpu_minutes"], window["checks"] = simulate_run(folder, window_run(start),
                                                               environment)
    except BaseException as error:
        results.setdefault(stage, {})["error"] = \
            f"{stage} run: {type(error).__name__}: {error}"


def settling_run(folder, parameter_file, corner, code, cycles, results):
    """Thread body: the settling run of benches/settle.py."""
    try:
        results["settling"] = dict(settle.run(corner, parameter_file, code, cycles,
                                              folder / "settling",
                                              niceness=NICENESS["settling"]))
    except BaseException as error:
        results["settling"] = {"error": f"settling run: {type(error).__name__}: {error}"}


def block_benches(folder, corner, environment):
    """benches/characterise.py at the corner, in this run's folder; the parameter
    file and the CPU minutes that it prints."""
    script = ROOT / "benches" / "characterise.py"
    parameter_file = folder / "params.txt"
    log_file = folder / "characterise.log"
    with open(log_file, "w") as log:
        process = subprocess.Popen([sys.executable, str(script), "--corner", corner,
                                    "--fin", f"{FIN:.6g}", "--folder", str(folder / "characterise"),
                                    "--out", str(parameter_file)],
                                   cwd=ROOT,
                                   stdout=log, stderr=subprocess.STDOUT,
                                   env=os.environ | environment)
        returncode = process.wait()
    if returncode != 0 or not parameter_file.is_file():
        raise SystemExit(f"loop.py: block benches failed, see {log_file}")
    return parameter_file, char_cpu_minutes(log_file.read_text(errors="replace"), log_file)


def char_cpu_minutes(text, name):
    """The one char_cpu_minutes line that characterise.py prints."""
    found = re.findall(r"(?m)^char_cpu_minutes = (\S+)$", text)
    try:
        if len(found) != 1:
            raise ValueError
        minutes = float(found[0])
        if not minutes > 0:
            raise ValueError
    except ValueError:
        raise SystemExit(f"loop.py: no single positive char_cpu_minutes line in {name}")
    return minutes


def lock_presets(parameter_file):
    """Lock code 10k + f, its N, the detector offset and the line's delay at each
    code, from the corner's parameter file."""
    import characterise
    try:
        params = characterise.read_params(parameter_file)
        code, cycles = characterise.lock_code(params, FIN)
    except characterise.CharacteriseError as error:
        raise SystemExit(f"loop.py: {error}")

    def delay(code):
        if code < 0:
            raise ValueError(f"code {code} lies below tap 0")
        return characterise.code_delay(params, code) * 1e-12

    return int(code), int(cycles), params["pd_offset_ps"] * 1e-12, delay


def model_settling(parameter_file):
    """Settling time of the model around the real logic after the same period
    step (50 / N ps at 1.6 GHz, from lock), on the same parameters, in ns."""
    import logic
    label = "model_step"
    try:
        logic.build()
        command = [str(ROOT / logic.BINARY), "+case=period_step", f"+label={label}",
                   f"+params={parameter_file}", f"+lclk_limit={logic.LCLK_LIMIT}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunFailed(f"the model's period step exited with {result.returncode}")
        found, failures, notes = logic.parse_case(result.stdout + result.stderr, label)
    except logic.BenchError as error:
        raise RunFailed(f"the model's period step: {error}")
    if failures:
        raise RunFailed("the model's period step failed its checks: " + "; ".join(notes))
    return found[f"{label}_settle_ns"]


# =============================================================================
# Figures of the transistor runs
# =============================================================================

def edges(waves):
    time = waves["time"]
    rise = {name: loopmeas.crossings(time, waves[name])
            for name in ("ckin", "ckout", "host", "ckpd", "fb")}
    rise["lclk"] = loopmeas.crossings(time, waves["lclk"], 0.5 * waves["vdd_v"])
    rise["lclk"] = rise["lclk"][rise["lclk"] > RESET_END]
    return rise


def logic_moves(waves, rise, preset):
    """Code after each lclk edge, the moves after the preset code loaded, and the
    index of the edge that loaded it."""
    codes = loopmeas.codes_per_cycle(waves["time"], waves["code"], rise["lclk"], CODE_READ)
    loaded = np.nonzero(codes == preset)[0]
    if loaded.size == 0:
        raise loopmeas.MeasurementError(f"the preset code {preset} never loaded")
    moves = [move for move in loopmeas.code_moves(codes) if move[0] > loaded[0]]
    return codes, moves, int(loaded[0])


def detector_resolution():
    """Half the skew step of the detector sweep, which places its flip point."""
    import characterise
    return characterise.SKEW_STEP / 2


def hold_figures(folder, code, offset, delay):
    """Error at the pins held at the computed code, the pair it names and the
    window run's start code."""
    waves = waveforms(folder)
    time = waves["time"]
    rise = edges(waves)
    _, moves, load = logic_moves(waves, rise, code)
    read_from = rise["lclk"][load] + HOLD_SETTLE
    held = np.rint(waves["code"][time >= read_from])
    if moves or held.size == 0 or np.any(held != code):
        raise loopmeas.MeasurementError(f"the code left {code} during the hold")

    error = loopmeas.hold_error(rise["ckpd"], rise["fb"], PERIOD, read_from, time[-1],
                                HOLD_EDGES)
    low, high, start = loopmeas.lock_span(code, error, offset, detector_resolution(), delay)
    if not 0 <= start <= 290:
        raise loopmeas.MeasurementError(f"start code {start} lies outside the line")
    found = {
        "hold_error_ps":      error * 1e12,
        "hold_load_ns":       rise["lclk"][load] * 1e9,
        "hold_end_ns":        time[-1] * 1e9,
        "hold_pair_low":      low,
        "hold_pair_high":     high,
        "window_start_code":  start,
    }
    return found, start


def judged_decisions(rise, decisions, offset, start, end, pair=None):
    """Each decision with the error at the pins over its samples and its verdict.

    decisions holds moves, or (edge, code, code) for a decision that kept its
    code in the pair."""
    fb_times, errors = loopmeas.pin_errors(rise["ckpd"], rise["fb"], PERIOD, start, end)
    resolution = detector_resolution()
    judged = []
    for decision in decisions:
        error = loopmeas.decision_error(decision, rise["lclk"], fb_times, errors,
                                        SAMPLE_EDGES, 4 * PERIOD)
        if decision[1] == decision[2]:
            verdict = loopmeas.held_verdict(decision[1], pair, error, offset, resolution)
        else:
            verdict = loopmeas.move_verdict(decision, error, offset, resolution)
        judged.append((decision, error, verdict))
    return judged


def window_figures(folder, preset, offset, lock_code, delay):
    """Figures of the lock-window run, and the conditions it fails, each with its reason.

    delay(c) is the line's delay at code c in seconds, from the block benches."""
    waves = waveforms(folder)
    time = waves["time"]
    end = time[-1]
    rise = edges(waves)
    lclk = rise["lclk"]
    reasons = []

    # start, lclk and every move
    codes, moves, load = logic_moves(waves, rise, preset)
    counts = loopmeas.lclk_counts(rise["ckin"], lclk[load:])
    judged = judged_decisions(rise, moves, offset, lclk[load], end)
    found = {
        "window_load_ns":         lclk[load] * 1e9,
        "window_lclk_cycles_min": int(counts.min()),
        "window_lclk_cycles_max": int(counts.max()),
        "window_moves":           len(moves),
        "window_follow":          int(all(verdict != "against" for _, _, verdict in judged)),
        "window_unresolved":      sum(verdict == "unresolved" for _, _, verdict in judged),
    }
    if counts.min() != loopmeas.LCLK_DIVIDE or counts.max() != loopmeas.LCLK_DIVIDE:
        reasons.append(f"lclk counts {counts.min()} to {counts.max()} input cycles, "
                       f"not {loopmeas.LCLK_DIVIDE}")
    for move, error, verdict in judged:
        if verdict == "against":
            reasons.append(f"the move from {move[1]} to {move[2]} at "
                           f"{lclk[move[0]] * 1e9:.1f} ns goes against the detector "
                           f"({error * 1e12:+.2f} ps at the pins)")
    if moves:
        found["window_first_move_ns"] = lclk[moves[0][0]] * 1e9
        found["window_first_move_steps"] = moves[0][2] - moves[0][1]

    # lock, its pair and the decisions after it
    lock_at, held = loopmeas.held_from_rise(time, waves["lock"], 0.5 * waves["vdd_v"], end)
    if lock_at is None:
        reasons.append("lock is never asserted")
        return found, reasons, None
    found["window_lock_ns"] = lock_at * 1e9
    found["window_lock_held"] = int(held)
    if not held:
        reasons.append("lock falls after it is asserted")
    lock_edge = int(np.searchsorted(lclk, lock_at)) - 1
    after = loopmeas.decisions_after(moves, lock_edge, AFTER_LOCK, codes.size - 1,
                                     DECISION, HELD_DECISION)
    lock_move = next(move for move in moves if loopmeas.decision_edge(move) == lock_edge)
    pair = (min(lock_move[1:]), max(lock_move[1:]))
    found["window_pair_low"], found["window_pair_high"] = pair

    # approach to the pair the run ends in
    found["window_start_outside_codes"] = loopmeas.outside_codes(preset, pair)
    found["window_first_move_toward"] = int(loopmeas.toward_pair(moves[0], pair))
    if found["window_start_outside_codes"] == 0:
        reasons.append(f"the run starts at {preset}, inside its end pair {pair[0]}/{pair[1]}")
    elif not found["window_first_move_toward"]:
        reasons.append(f"the first move, {moves[0][1]} to {moves[0][2]}, leaves the end pair "
                       f"{pair[0]}/{pair[1]}")

    decisions = [move if move else (edge, int(codes[edge]), int(codes[edge]))
                 for edge, move in after]
    after_judged = judged_decisions(rise, decisions, offset, lclk[load], end, pair)
    for index, (decision, error, verdict) in enumerate(after_judged, 1):
        found[f"window_decision{index}_steps"] = decision[2] - decision[1]
        found[f"window_decision{index}_error_ps"] = error * 1e12
        if verdict == "against":
            action = "keeps" if decision[1] == decision[2] else "moves"
            reasons.append(f"decision {index} after lock {action} code {decision[1]} against "
                           f"the detector ({error * 1e12:+.2f} ps at the pins)")
    found["window_after_lock_follow"] = int(all(v != "against" for _, _, v in after_judged))
    found["window_after_lock_unresolved"] = sum(v == "unresolved" for _, _, v in after_judged)
    kept = [judged for judged in after_judged if judged[0][1] == judged[0][2]]
    found["window_unresolved"] += sum(verdict == "unresolved" for _, _, verdict in kept)

    # window after lock
    start, stop = lock_at, lclk[after[-1][0]]
    window_codes = loopmeas.code_samples(time, waves["code"],
                                         lclk[(lclk > start) & (lclk < stop)])
    if window_codes.size < 2:
        raise loopmeas.MeasurementError("fewer than two lclk edges in the window after lock")
    in_pair = bool(np.all(np.isin(window_codes, pair)))
    if not in_pair:
        reasons.append(f"the window after lock holds codes {window_codes.min()} to "
                       f"{window_codes.max()}, outside the pair {pair[0]}/{pair[1]}")

    # jitter, with the pair's dither where the window kept one code
    window_pp = loopmeas.jitter_pp(rise["ckin"], rise["ckout"], PERIOD, start, stop, end)
    step = loopmeas.pair_step(pair, delay)
    jitter, added = window_pp, False
    if in_pair:
        jitter, added = loopmeas.dithered_jitter(window_pp, window_codes, pair, step)

    supply = waves["ivcc"] * waves["vcc_v"] + waves["ivdd"] * waves["vdd_v"]
    found.update({
        "static_error_ps":     abs(loopmeas.static_error(rise["ckpd"], rise["fb"], PERIOD,
                                                         start, stop, end)) * 1e12,
        "dj_pp_ps":            jitter * 1e12,
        "dj_window_pp_ps":     window_pp * 1e12,
        "dj_dither_step_ps":   step * 1e12,
        "dj_dither_added":     int(added),
        "code_spread_steps":   int(window_codes.max() - window_codes.min()),
        "power_mw":            loopmeas.mean_power(time, supply, start, stop) * 1e3,
        "ckin_to_host_ps":     loopmeas.input_to_host(rise["ckin"], rise["host"], PERIOD,
                                                      start, stop, end) * 1e12,
        "preset_offset_codes": float(window_codes.mean() - lock_code),
        "window_last_decision_ns": stop * 1e9,
        "window_end_ns":       end * 1e9,
    })
    if found["power_mw"] < 0:
        raise loopmeas.MeasurementError("mean power is negative, so a supply current "
                                        "has the wrong sign")
    return found, reasons, (waves, rise, judged + kept, lclk[load], (start, stop))


# =============================================================================
# Plots
# =============================================================================

def plot_code(path, waves, rise, judged, loaded, title, window=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})

    # code, decisions and lock
    upper.plot(time, waves["code"], linewidth=1.0, label="code 10k + f")
    labels = {"follows": "decision as the detector asks",
              "against": "decision against the detector",
              "unresolved": "decision within the detector's resolution"}
    markers = {"follows": ("o", "tab:green"), "against": ("x", "tab:red"),
               "unresolved": ("s", "tab:grey")}
    for (edge, _, after), _, verdict in judged:
        marker, colour = markers[verdict]
        upper.plot(rise["lclk"][edge] * 1e9, after, marker, color=colour, markersize=5,
                   label=labels.pop(verdict, None))
    lock = waves["lock"] > 0.5 * waves["vdd_v"]
    if lock.any():
        upper.axvline(time[np.argmax(lock)], color="tab:green", linewidth=1.0,
                      label="lock asserted")
    shown = waves["code"][waves["time"] > loaded + LCLK / 2]
    upper.set_ylim(shown.min() - 1.5, shown.max() + 1.5)
    upper.set_ylabel("code")
    upper.set_title(title, fontsize=10)

    # error at the detector pins
    fb_times, errors = loopmeas.pin_errors(rise["ckpd"], rise["fb"], PERIOD,
                                           loaded - LCLK, waves["time"][-1])
    lower.plot(fb_times * 1e9, errors * 1e12, linewidth=0.8, color="tab:purple")
    lower.axhline(0, color="black", linewidth=0.6)
    lower.set_ylim(-30, 30)
    lower.set_ylabel("fb - ck_pd (ps)")
    lower.set_xlabel("time (ns)")

    for axis in (upper, lower):
        axis.set_xlim((loaded - LCLK) * 1e9, time[-1])
        axis.grid(alpha=0.3)
        if window:
            axis.axvspan(window[0] * 1e9, window[1] * 1e9, color="grey", alpha=0.15,
                         label="window after lock" if axis is upper else None)
    upper.legend(loc="best", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Bench
# =============================================================================

def settling_figures(result):
    """The settling run's numeric figures, each under a name of that run; its
    check count goes with those of the other runs."""
    found = {}
    for name, value in result.items():
        if name in ("cpu_minutes", "check_errors") or isinstance(value, bool) or \
                not isinstance(value, (int, float)):
            continue
        found[name if name.startswith("settl") else f"settling_{name}"] = value
    return found


def logic_checks(results):
    """Check lines of each run that was started, their total, and the reason of
    each hold or window run that printed any.

    The settling run judges its own lines. A run that failed before its log
    was read has no count, and then there is no total either.
    """
    found, reasons = {}, {}
    started = [name for name in ("hold", "window", "settling") if name in results]
    for name in started:
        result = results[name]
        lines = result.get("checks")
        count = len(lines) if lines is not None else result.get("check_errors")
        if count is None:
            continue
        found[f"{name}_check_errors"] = count
        if lines:
            reasons[name] = loopmeas.checks_reason(lines)
    if len(found) == len(started):
        found["check_errors"] = sum(found.values())
    return found, reasons


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.4g}"
        print(f"{name} = {text}")


def main():
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--folder", metavar="DIR",
                        help="run folder outside signoff, build/loop/CORNER by default")
    parser.add_argument("--params", metavar="FILE",
                        help="development: take this parameter file, no block benches")
    parser.add_argument("--runs", nargs="+", choices=("settling", "window"),
                        default=["settling", "window"],
                        help="window stands for the hold and the lock-window run after it")
    parser.add_argument("--plot-lock", metavar="PNG")
    arguments = parser.parse_args()

    folder, corner, environment = corner_setup(arguments)
    figures = {}

    # block benches and presets
    if arguments.params:
        parameter_file = Path(arguments.params).resolve()
    else:
        parameter_file, figures["cpu_minutes_block_benches"] = block_benches(
            folder, corner, environment)
    code, cycles, offset, delay = lock_presets(parameter_file)
    figures["lock_code"] = code
    figures["lock_n"] = cycles

    # settling run beside the hold and window runs, one ngspice thread each
    results, threads = {}, []
    if "settling" in arguments.runs:
        threads.append(threading.Thread(target=settling_run, args=(
            folder, parameter_file, corner, code, cycles, results)))
    if "window" in arguments.runs:
        threads.append(threading.Thread(target=window_chain, args=(
            folder, code, offset, delay, environment, results)))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # hold and lock-window runs
    failures, passed = [], {}
    if "window" in arguments.runs:
        hold = results.get("hold", {"error": "hold run: ended with no result"})
        window = results.get("window", {"error": "window run: ended with no result"})
        for name, result in (("hold", hold), ("window", window)):
            if "cpu_minutes" in result:
                figures[f"cpu_minutes_{name}"] = result["cpu_minutes"]
        figures.update(hold.get("figures", {}))
        passed["hold"] = "error" not in hold
        error = hold.get("error") or window.get("error")
        if error:
            failures.append(error)
            passed["window"] = False
        else:
            try:
                found, reasons, detail = window_figures(folder / "window", window["code"],
                                                        offset, code, delay)
                figures.update(found)
                passed["window"] = not reasons
                for reason in reasons:
                    print(f"loop.py: lock-window run: {reason}", file=sys.stderr)
                if arguments.plot_lock and detail:
                    plot_code(arguments.plot_lock, *detail[:4],
                              f"Lock-window run, {corner}, 1.6 GHz (schematic)", detail[4])
            except loopmeas.MeasurementError as error:
                failures.append(f"window run: {error}")
                passed["window"] = False

    # settling run
    if "settling" in arguments.runs:
        result = results.get("settling", {"error": "settling run: ended with no result"})
        if "cpu_minutes" in result:
            figures["cpu_minutes_settling"] = result["cpu_minutes"]
        if "error" in result:
            failures.append(result["error"])
            passed["settling"] = False
        else:
            figures.update(settling_figures(result))
            passed["settling"] = result.get("settled") == 1
            if not passed["settling"]:
                print(f"loop.py: settling run: {result.get('reason')}", file=sys.stderr)

    # model against transistors
    if "settling" in passed and np.isfinite(figures.get("settle_ns", np.nan)):
        try:
            model = model_settling(parameter_file)
            figures["model_settle_ns"] = model
            figures["settle_error_pct"] = abs(model / figures["settle_ns"] - 1) * 100
        except RunFailed as error:
            failures.append(f"model: {error}")

    # the logic's own checks
    found, reasons = logic_checks(results)
    figures.update(found)
    for name, reason in reasons.items():
        passed[name] = False
        print(f"loop.py: {name} run: {reason}", file=sys.stderr)

    for name, ok in passed.items():
        figures[f"{name}_ok"] = int(ok)
    if set(arguments.runs) == {"settling", "window"}:
        figures["locked"] = int(not failures and all(passed.values()))
    print_figures(figures)
    for failure in failures:
        print(f"loop.py: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
