#!/usr/bin/env python3
# =============================================================================
# logic.py                     self-checking logic bench around the model
# =============================================================================

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import reset  # noqa: E402

BINARY = Path("build/logic/bench/Vtb_logic")
PARAMS = "model/params_{corner}.txt"
LCLK_LIMIT = 8000000

# label, case, parameter corner, extra plusargs
CASES = [
    ("r4_stuck",        "stuck",       "tt",   []),
    ("r5_ends",         "ends",        "tt",   []),
    ("r6_coin",         "coin",        "tt",   []),
    ("s1_slow_1p6ghz",  "lock",        "slow", ["+fin_hz=1.6e9"]),
    ("s1_tt_1p45ghz",   "lock",        "tt",   ["+fin_hz=1.45e9"]),
    ("p4_fast_0p8ghz",  "lock",        "fast", ["+fin_hz=0.8e9"]),
    ("p4_worst",        "lock",        "fast", ["+fin_hz=0.8e9", "+place=worst"]),
    ("no_crossing",     "no_crossing", "tt",   []),
    ("l9_dead_band",    "dead_band",   "tt",   []),
    ("noise",           "noise",       "tt",   []),
    ("noise_grid",      "noise_grid",  "tt",   []),
    ("lost",            "lost",        "tt",   []),
    ("wrap",            "wrap",        "tt",   []),
    ("step_tt",         "period_step", "tt",   []),
    ("step_slow",       "period_step", "slow", []),
    ("step_fast",       "period_step", "fast", []),
    ("sweep",           "sweep",       "tt",   []),
    ("force",           "force",       "tt",   []),
    ("preset",          "preset",      "tt",   []),
    ("t14_latency_tt",  "latency",     "tt",   []),
    ("t14_latency_slow", "latency",    "slow", []),
    ("t14_latency_fast", "latency",    "fast", []),
    ("u2_worst",        "worst",       "fast", []),
    ("t12_coin",        "coin_many",   "tt",   ["+seeds=2000"]),
    ("u5_noise_tap",    "noise_tap",   "tt",   []),
    ("t13_noise_tt",    "noise_lock",  "tt",   []),
    ("t13_noise_slow",  "noise_lock",  "slow", []),
    ("t13_noise_fast",  "noise_lock",  "fast", []),
    ("t11_dead_tt",     "dead",        "tt",   []),
    ("t11_dead_slow",   "dead",        "slow", []),
    ("t11_dead_fast",   "dead",        "fast", []),
    ("t11_health_tt",   "health",      "tt",   []),
    ("t11_health_slow", "health",      "slow", []),
    ("t11_health_fast", "health",      "fast", []),
    ("x9_step_tt",      "step_lock",   "tt",   []),
    ("x9_step_slow",    "step_lock",   "slow", []),
    ("x9_step_fast",    "step_lock",   "fast", []),
    ("x18_noise_tt",    "noise_hold",  "tt",   []),
    ("x18_noise_slow",  "noise_hold",  "slow", []),
    ("x18_noise_fast",  "noise_hold",  "fast", []),
    ("drift",           "drift",       "tt",   []),
    ("u2_placements_tt",   "placements", "tt",   ["+latency=3"]),
    ("u2_placements_slow", "placements", "slow", ["+latency=3"]),
    ("u2_placements_fast", "placements", "fast", ["+latency=3"]),
    ("u2_placements_l4",   "placements", "fast", ["+latency=4"]),
    ("u2_placements_l2",   "placements", "fast", ["+latency=2"]),
    ("u2_placements_noise", "placements", "fast", ["+latency=3", "+noise_ps=2.0"]),
    ("p2_steps_fast",   "step_placements", "fast", []),
    ("p2_steps_slow",   "step_placements", "slow", []),
]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9][0-9.e+-]*|-?inf|nan)$")
NOTES = ("check failed:", "check error:", "model error:", "listed miss:")
REPORT = re.compile(r"^- (V e r i l a t i o n|S i m u l a t i o n|Verilator:|\S+\.sv:\d+: Verilog \$finish)")


class BenchError(Exception):
    pass


def parse_case(text, label):
    """Figures of one case run and its failed checks; any other line is an error."""
    figures = {}
    failures = None
    notes = []
    for line in text.splitlines():
        if not line.strip() or REPORT.match(line):
            continue
        if line.startswith(NOTES):
            notes.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{label}: unparsed line: {line}")
        name, value = match.group(1), match.group(2)
        if name == "case_failures":
            failures = int(value)
            continue
        if not name.startswith(label + "_"):
            raise BenchError(f"{label}: figure {name} does not belong to the case")
        if name in figures:
            raise BenchError(f"{label}: figure {name} printed twice")
        figures[name] = float(value)
    if failures is None:
        raise BenchError(f"{label}: no case_failures line, the run did not finish")
    if f"{label}_listed_misses" not in figures:
        raise BenchError(f"{label}: no listed_misses line")
    if failures < 0:
        raise BenchError(f"{label}: negative failure count")
    return figures, failures, notes


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build():
    result = subprocess.run(["make", "-s", str(BINARY)], cwd=ROOT)
    if result.returncode != 0:
        raise BenchError("build of the logic bench failed")


def run_case(label, case, corner, extra):
    params = ROOT / PARAMS.format(corner=corner)
    if not params.is_file():
        raise BenchError(f"{label}: parameter file {params.relative_to(ROOT)} is missing")
    command = [str(ROOT / BINARY), f"+case={case}", f"+label={label}",
               f"+params={params.relative_to(ROOT)}", f"+lclk_limit={LCLK_LIMIT}", *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        sys.stderr.write(result.stderr[-4000:])
        raise BenchError(f"{label}: simulation exited with {result.returncode}")
    return parse_case(result.stdout + result.stderr, label)


def main():
    start = children_cpu()
    try:
        build()
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    built = children_cpu()

    total = 0
    missed = 0
    lock_cycles = {}
    noise_hold = {"lock_drops": 0, "lost": 0}
    noise_cases = 0
    try:
        for label, case, corner, extra in CASES:
            figures, failures, notes = run_case(label, case, corner, extra)
            for note in notes:
                print(note)
            for name, value in figures.items():
                print(f"{name} = {value:g}")
                if "lock_cycles" in name and name.startswith(("s1_", "p4_", "sweep_lock_cycles_")):
                    lock_cycles[name] = value
            if case == "noise_hold":
                noise_cases += 1
                for name in noise_hold:
                    noise_hold[name] += int(figures[f"{label}_{name}"])
            print(f"{label}_failures = {failures}")
            total += failures
            # a listed miss stands in signoff/pending and is not a failure
            missed += int(figures[f"{label}_listed_misses"])
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    finished = children_cpu()

    # Icarus reset test, whose figure belongs to this bench too
    try:
        reset_figures, reset_notes, reset_build, reset_run = reset.run_reset()
    except reset.BenchError as error:
        print(f"logic.py: reset test: {error}", file=sys.stderr)
        return 1
    for note in reset_notes:
        print(note)
    for name in reset.REQUIRED:
        if name != "unknown_outputs":
            print(f"reset_{name} = {reset_figures[name]}")

    if lock_cycles:
        worst = max(lock_cycles, key=lock_cycles.get)
        print(f"lock_cycles_worst = {lock_cycles[worst]:g}")
    if noise_cases == 0:
        print("logic.py: no noise_hold case ran", file=sys.stderr)
        return 1
    for name, value in noise_hold.items():
        print(f"noise_{name} = {value}")
    print(f"cases = {len(CASES)}")
    print(f"build_cpu_s = {built - start + reset_build:.1f}")
    print(f"run_cpu_s = {finished - built + reset_run:.1f}")
    print(f"cpu_minutes = {(children_cpu() - start) / 60:.2f}")
    print(f"listed_misses = {missed}")
    print(f"failures = {total}")
    print(f"unknown_outputs = {reset_figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
