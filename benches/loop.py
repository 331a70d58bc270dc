#!/usr/bin/env python3
# =============================================================================
# loop.py                      loop bench: block benches, loop runs, model
# =============================================================================

import argparse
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
RAMP         = 20e-9
RESET_END    = 30e-9
LATENCY      = 3

# Logic timing in lclk edges. lclk starts once the bias has settled, after
# reset is released. Two synchroniser edges release the logic, the preset
# port puts the forced code in place on the third, and each decision takes
# samples at L, L + 1 and L + 2 edges after a move.
LOAD_EDGE     = 3
DECISION      = LATENCY + 2
SAMPLE_EDGES  = (4, 3, 2)      # raw early samples of a decision, edges before its move
FIRST_LCLK    = 50e-9          # latest first lclk edge after power-up, 47 ns at slow

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

TIME_STEP      = 3.1e-12       # 200 steps a cycle, for jitter
CORRECTION_STEP = 5e-12        # 125 steps a cycle; 6.2 ps stops in the npn13G2
START_OFFSET   = -3            # correction run start, codes from the computed lock code
CORRECTIONS    = 2
WINDOW_HALF    = 2 * LCLK      # lock window either side of the lock edge
HELD_EDGES     = 3             # lclk edges with lock held that end the window run
SPARE_DECISIONS = 2            # decisions the window run allows past lock from the pair

# The lock-window run is the longest, so the other two runs yield the cores
# to it when CI runs every corner at once.
NICENESS       = {"settling": 5, "correction": 5, "window": 0}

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
    folder = ROOT / "build" / "loop" / corner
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
    name:       str
    code:       int                 # forced code 10k + f
    tmax:       float               # largest time step
    stop:       float               # last simulated instant, if done never rises
    held_edges: int = 0             # done rises after lock holds this many lclk edges; 0: never


def done_cards(held_edges):
    """Node done, which ends the run once lock has held for held_edges lclk edges."""
    if held_edges == 0:
        return "Vdone done 0 0\n"
    lines = []
    for index in range(1, held_edges + 1):
        lines.append(f"Ahold{index} d_held{index - 1} d_lclk d_zero d_zero d_count{index} "
                     f"d_count{index}_n end_flop\n")
        lines.append(f"Aheld{index} [d_count{index} d_lock] d_held{index} end_and\n")
    lines[0] = lines[0].replace("d_held0", "d_lock")
    lines += [f"Adone [d_held{held_edges}] [done] to_done\n",
              "Azero d_zero logic_zero\n",
              ".model to_done dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)\n",
              ".model end_and  d_and(rise_delay=1e-11 fall_delay=1e-11)\n",
              ".model end_flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11)\n"]
    return "".join(lines)


def clock_pwl(common, stop):
    """Trapezoid differential clock, starting low."""
    high, low = common + SWING / 2, common - SWING / 2
    positive, negative = [(0.0, low)], [(0.0, high)]
    edge = PERIOD / 4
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

    lines.append(f".param ramp={RAMP:.4e}\n")

    # input clock, levels against vcc
    positive, negative = clock_pwl(-0.3, run.stop)
    lines += [pwl_card("ckin_p", "ckin_sp", "vcc", positive),
              pwl_card("ckin_n", "ckin_sn", "vcc", negative)]

    # reset, forced code and logic
    lines.append(f"Vrst rst_n 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 100e-12:.4e} {{vddl}})\n")
    lines += cosim_cards(run.code)

    lines.append(done_cards(run.held_edges))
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
    """One ngspice process in its own folder; returns its CPU minutes."""
    with open(folder / "loop.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=os.environ | environment,
                                   preexec_fn=lambda: os.nice(niceness))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "loop.log").read_text(errors="replace")
    fatal = FATAL.search(text)
    if process.returncode != 0 or fatal or not (folder / "waves.txt").is_file():
        reason = fatal[0] if fatal else f"exit code {process.returncode}"
        raise RunFailed(f"ngspice failed in {folder}: {reason}")
    try:
        settle.check_end(text, loopmeas.read_waveforms(folder / "waves.txt"), stop)
    except loopmeas.MeasurementError as error:
        raise RunFailed(f"ngspice run in {folder}: {error}")
    return cpu_minutes(usage)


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


def correction_run(code):
    """Forced code outside the pair, until just after its second correction."""
    # At 6.2 ps this run stops at 110 ns with a time step too small in the
    # CML divider's level shifter, so it takes 5 ps.
    stop = lclk_edge_time(LOAD_EDGE + CORRECTIONS * DECISION) + 0.8 * LCLK
    return Run("correction", code + START_OFFSET, CORRECTION_STEP, stop)


def window_run(code):
    """Forced code in the pair, until half a window after lock."""
    # Lock comes on the second decision from a code in the pair, and one
    # decision later from a neighbour of the pair. The run ends by itself once
    # lock has held for HELD_EDGES edges; the stop bounds a run that never locks.
    stop = lclk_edge_time(LOAD_EDGE + (2 + SPARE_DECISIONS) * DECISION) + WINDOW_HALF \
        + 0.5 * LCLK
    return Run("window", code, TIME_STEP, stop, HELD_EDGES)


def start_run(folder, run, environment, results):
    """Thread body: simulate one run and keep its CPU time or its failure."""
    run_folder = folder / run.name
    run_folder.mkdir(exist_ok=True)
    for stale in ("waves.txt", "loop.log"):
        (run_folder / stale).unlink(missing_ok=True)
    try:
        write_setup(run_folder, run)
        results[run.name] = {"cpu_minutes": simulate(run_folder, environment, run.stop,
                                                      NICENESS[run.name])}
    except (RunFailed, SystemExit) as error:
        results[run.name] = {"error": str(error)}


def settling_run(folder, parameter_file, corner, code, cycles, results):
    """Thread body: the settling run of benches/settle.py."""
    # A SystemExit inside a thread would end it silently, so every exception
    # is kept as the run's failure.
    try:
        results["settling"] = dict(settle.run(corner, parameter_file, code, cycles,
                                              folder / "settling",
                                              niceness=NICENESS["settling"]))
    except BaseException as error:
        results["settling"] = {"error": f"settling run: {type(error).__name__}: {error}"}


def block_benches(folder, corner, environment):
    """benches/characterise.py at the corner; the parameter file and CPU minutes.

    The CPU minutes are those that characterise.py prints for the run that made the
    parameters, which may be a model-bench point's run at the same corner and
    inputs (characterise.shared_characterise)."""
    script = ROOT / "benches" / "characterise.py"
    parameter_file = folder / "params.txt"
    log_file = folder / "characterise.log"
    with open(log_file, "w") as log:
        process = subprocess.Popen([sys.executable, str(script), "--corner", corner,
                                    "--fin", f"{FIN:.6g}", "--out", str(parameter_file)],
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
    """Lock code 10k + f, its N and the detector offset from the corner's parameter file."""
    import characterise
    try:
        params = characterise.read_params(parameter_file)
        code, cycles = characterise.lock_code(params, FIN)
    except characterise.CharacteriseError as error:
        raise SystemExit(f"loop.py: {error}")
    return int(code), int(cycles), params["pd_offset_ps"] * 1e-12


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


def logic_moves(waves, rise, forced):
    """Moves of the logic after the forced code has loaded, with their codes."""
    codes = loopmeas.codes_per_cycle(waves["time"], waves["code"], rise["lclk"], LCLK / 2)
    loaded = np.nonzero(codes == forced)[0]
    if loaded.size == 0:
        raise loopmeas.MeasurementError(f"the forced code {forced} never loaded")
    moves = [move for move in loopmeas.code_moves(codes) if move[0] > loaded[0]]
    return codes[loaded[0]:], moves, rise["lclk"][loaded[0]]


def detector_resolution():
    """Half the skew step of the detector sweep, which places its flip point."""
    import characterise
    return characterise.SKEW_STEP / 2


def judged_moves(waves, rise, moves, offset, start):
    """Each move with the error at the pins over its samples, from the load edge on,
    and its verdict against the detector's sign."""
    fb_times, errors = loopmeas.pin_errors(rise["ckpd"], rise["fb"], PERIOD,
                                           start, waves["time"][-1])
    resolution = detector_resolution()
    judged = []
    for move in moves:
        error = loopmeas.decision_error(move, rise["lclk"], fb_times, errors, SAMPLE_EDGES,
                                        4 * PERIOD)
        judged.append((move, error, loopmeas.move_verdict(move, error, offset, resolution)))
    return judged


def correction_figures(folder, forced, offset):
    waves = waveforms(folder)
    rise = edges(waves)
    counts = loopmeas.lclk_counts(rise["ckin"], rise["lclk"])
    codes, moves, loaded = logic_moves(waves, rise, forced)
    judged = judged_moves(waves, rise, moves[:CORRECTIONS], offset, loaded)
    found = {
        "correction_start_code":     forced,
        "correction_lclk_cycles_min": int(counts.min()),
        "correction_lclk_cycles_max": int(counts.max()),
        "correction_moves":          len(moves),
        "correction_follow":         int(all(verdict == "follows" for _, _, verdict in judged)),
    }
    for index, (move, error, _) in enumerate(judged, 1):
        found[f"correction_move{index}_steps"] = move[2] - move[1]
        found[f"correction_move{index}_error_ps"] = error * 1e12
    passed = (counts.min() == counts.max() == loopmeas.LCLK_DIVIDE
              and len(judged) == CORRECTIONS and found["correction_follow"] == 1)
    return found, passed, (waves, rise, judged, loaded)


def window_figures(folder, forced, offset, lock_code):
    waves = waveforms(folder)
    time = waves["time"]
    end = time[-1]
    rise = edges(waves)
    threshold = 0.5 * waves["vdd_v"]
    lock_at, held = loopmeas.held_from_rise(time, waves["lock"], threshold, end)
    if lock_at is None:
        raise loopmeas.MeasurementError("lock is never asserted")
    start, stop = lock_at - WINDOW_HALF, min(lock_at + WINDOW_HALF, end)
    if stop - lock_at < 0.9 * WINDOW_HALF:
        raise loopmeas.MeasurementError("the run ends before the lock window does")
    codes, moves, loaded = logic_moves(waves, rise, forced)
    judged = judged_moves(waves, rise, moves, offset, loaded)
    window_codes = loopmeas.code_samples(time, waves["code"],
                                         rise["lclk"][(rise["lclk"] > start) &
                                                      (rise["lclk"] < stop)])
    if window_codes.size < 2:
        raise loopmeas.MeasurementError("fewer than two lclk edges in the lock window")
    supply = waves["ivcc"] * waves["vcc_v"] + waves["ivdd"] * waves["vdd_v"]
    found = {
        "static_error_ps":   abs(loopmeas.static_error(rise["ckpd"], rise["fb"], PERIOD,
                                                       start, stop, end)) * 1e12,
        "dj_pp_ps":          loopmeas.jitter_pp(rise["ckin"], rise["ckout"], PERIOD,
                                                start, stop, end) * 1e12,
        "code_spread_steps": int(window_codes.max() - window_codes.min()),
        "power_mw":          loopmeas.mean_power(time, supply, start, stop) * 1e3,
        "ckin_to_host_ps":   loopmeas.input_to_host(rise["ckin"], rise["host"], PERIOD,
                                                    start, stop, end) * 1e12,
        "preset_offset_codes": float(window_codes.mean() - lock_code),
        "window_lock_ns":    lock_at * 1e9,
        "window_lock_held":  int(held),
        "window_moves":      len(moves),
        "window_follow":     int(all(verdict != "against" for _, _, verdict in judged)),
        "window_unresolved": sum(verdict == "unresolved" for _, _, verdict in judged),
        "window_codes_spread": int(codes.max() - codes.min()),
    }
    if found["power_mw"] < 0:
        raise loopmeas.MeasurementError("mean power is negative, so a supply current "
                                        "has the wrong sign")

    # The pair is the one the window holds. Before lock the code may also sit
    # beside a code where the detector could not resolve its decision.
    pair = (int(window_codes.min()), int(window_codes.max()))
    two = np.unique(window_codes).size == 2 and pair[1] - pair[0] == 1
    unresolved = {move[1] for move, _, verdict in judged if verdict == "unresolved"}
    found["window_holds_pair"] = int(two and loopmeas.holds_pair(codes, pair, unresolved))
    passed = held and found["window_follow"] == 1 and found["window_holds_pair"] == 1
    return found, passed, (waves, rise, judged, loaded, (start, stop), pair)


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

    # code, moves and lock
    upper.plot(time, waves["code"], linewidth=1.0, label="code 10k + f")
    labels = {"follows": "move as the detector asks", "against": "move against the detector",
              "unresolved": "move within the detector's resolution"}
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
                         label="lock window" if axis is upper else None)
    upper.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# =============================================================================
# Bench
# =============================================================================

def settling_figures(result):
    """The settling run's numeric figures, each under a name of that run."""
    found = {}
    for name, value in result.items():
        if name == "cpu_minutes" or isinstance(value, bool) or \
                not isinstance(value, (int, float)):
            continue
        found[name if name.startswith("settl") else f"settling_{name}"] = value
    return found


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        print(f"{name} = {text}")


def main():
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--params", metavar="FILE",
                        help="development: take this parameter file, no block benches")
    parser.add_argument("--runs", nargs="+", choices=("settling", "correction", "window"),
                        default=["settling", "correction", "window"])
    parser.add_argument("--plot-lock", metavar="PNG")
    parser.add_argument("--plot-correction", metavar="PNG")
    arguments = parser.parse_args()

    folder, corner, environment = corner_setup(arguments)
    figures = {}

    # block benches and presets
    if arguments.params:
        parameter_file = Path(arguments.params).resolve()
    else:
        parameter_file, figures["cpu_minutes_block_benches"] = block_benches(
            folder, corner, environment)
    code, cycles, offset = lock_presets(parameter_file)
    figures["lock_code"] = code
    figures["lock_n"] = cycles

    # three runs side by side, one ngspice thread each
    runs = {"correction": correction_run(code), "window": window_run(code)}
    results, threads = {}, []
    for name in arguments.runs:
        if name == "settling":
            body = (settling_run, (folder, parameter_file, corner, code, cycles, results))
        else:
            body = (start_run, (folder, runs[name], environment, results))
        threads.append(threading.Thread(target=body[0], args=body[1]))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # figures of each run
    failures, passed = [], {}
    for name in arguments.runs:
        result = results.get(name, {"error": f"{name} run: ended with no result"})
        if "error" in result:
            failures.append(result["error"])
            continue
        figures[f"cpu_minutes_{name}"] = result["cpu_minutes"]
        try:
            if name == "correction":
                found, passed[name], detail = correction_figures(
                    folder / name, runs[name].code, offset)
                if arguments.plot_correction:
                    plot_code(arguments.plot_correction, *detail,
                              f"Correction run, {corner}, 1.6 GHz (schematic)")
            elif name == "window":
                found, passed[name], detail = window_figures(
                    folder / name, runs[name].code, offset, code)
                window_detail = detail
                if arguments.plot_lock:
                    plot_code(arguments.plot_lock, *detail[:4],
                              f"Lock-window run, {corner}, 1.6 GHz (schematic)", detail[4])
            else:
                found = settling_figures(result)
                passed[name] = result.get("settled") == 1
                if not passed[name]:
                    print(f"loop.py: settling run: {result.get('reason')}", file=sys.stderr)
        except loopmeas.MeasurementError as error:
            failures.append(f"{name} run: {error}")
            continue
        figures.update(found)

    # correction start against the pair the window run held
    if "correction" in passed and "window" in passed:
        low, high = window_detail[5]
        start = runs["correction"].code
        outside = low - start if start < low else start - high if start > high else 0
        figures["correction_start_outside_codes"] = outside
        passed["correction"] = passed["correction"] and outside >= 2

    # model against transistors
    if "settling" in passed and np.isfinite(figures.get("settle_ns", np.nan)):
        try:
            model = model_settling(parameter_file)
            figures["model_settle_ns"] = model
            figures["settle_error_pct"] = abs(model / figures["settle_ns"] - 1) * 100
        except RunFailed as error:
            failures.append(f"model: {error}")

    for name, ok in passed.items():
        figures[f"{name}_ok"] = int(ok)
    if set(arguments.runs) == {"settling", "correction", "window"}:
        figures["locked"] = int(not failures and all(passed.values()))
    print_figures(figures)
    for failure in failures:
        print(f"loop.py: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
