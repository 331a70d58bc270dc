#!/usr/bin/env python3
# =============================================================================
# reset.py                     Icarus reset test of the logic
# =============================================================================

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEST = Path("build/logic/tb_reset.vvp")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+)$")
NOTE = re.compile(r"^(unknown output bits|outputs not at their reset values|check error:)")
FINISH = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+")
REQUIRED = ("samples", "reset_value_errors", "unknown_outputs", "lock_after_release")


class BenchError(Exception):
    pass


def parse_reset(text):
    """Figures of the reset test; a missing figure or an unknown line is an error."""
    figures = {}
    notes = []
    for line in text.splitlines():
        if not line.strip() or FINISH.match(line):
            continue
        if NOTE.match(line):
            notes.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"unparsed line: {line}")
        if match.group(1) in figures:
            raise BenchError(f"figure {match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise BenchError("missing figures: " + " ".join(missing))
    if figures["samples"] <= 0:
        raise BenchError("no output samples were taken")
    return figures, notes


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_reset():
    """Build and run the reset test; its figures and the CPU seconds of each step."""
    start = children_cpu()
    if subprocess.run(["make", "-s", str(TEST)], cwd=ROOT).returncode != 0:
        raise BenchError("build of the reset test failed")
    built = children_cpu()

    result = subprocess.run(["vvp", "-n", str(TEST)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        sys.stderr.write(result.stderr[-4000:])
        raise BenchError(f"vvp exited with {result.returncode}")
    figures, notes = parse_reset(result.stdout + result.stderr)
    finished = children_cpu()
    return figures, notes, built - start, finished - built


def main():
    try:
        figures, notes, build_cpu, run_cpu = run_reset()
    except BenchError as error:
        print(f"reset.py: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name in REQUIRED:
        if name != "unknown_outputs":
            print(f"{name} = {figures[name]}")
    print(f"build_cpu_s = {build_cpu:.1f}")
    print(f"run_cpu_s = {run_cpu:.1f}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
