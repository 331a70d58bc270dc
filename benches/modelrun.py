#!/usr/bin/env python3
# =============================================================================
# modelrun.py                  build and run the loop model's benches
# =============================================================================

import argparse
import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
BUILD      = ROOT / "build" / "model"
SIMULATORS = ("icarus", "verilator")

FIGURE  = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
INTEGER = re.compile(r"^[+-]?\d+$")
NUMBER  = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
VERDICT = "PASS"

# what the simulators print on a normal $finish
FINISH = (re.compile(r"^- \S+:\d+: Verilog \$finish$"),
          re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$"))


class ModelRunError(Exception):
    pass


@dataclass
class Run:
    figures:     dict
    passed:      bool
    cpu_seconds: float
    output:      str = field(repr=False)


# =============================================================================
# Output
# =============================================================================

def parse(text, expect=()):
    """Figures of a bench's output; any other line, or a missing figure, fails."""
    figures, passed, unknown = {}, False, []
    for line in text.splitlines():
        line = line.rstrip()
        if not line or any(pattern.match(line) for pattern in FINISH):
            continue
        if line == VERDICT:
            passed = True
            continue

        match = FIGURE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            unknown.append(line)
            continue
        name, text_value = match.groups()
        if name in figures:
            raise ModelRunError(f"figure {name} printed twice")
        value = int(text_value) if INTEGER.match(text_value) else float(text_value)
        if not math.isfinite(value):
            raise ModelRunError(f"figure {name} = {text_value} is not finite")
        figures[name] = value

    if unknown:
        shown = "\n  ".join(unknown[:10])
        raise ModelRunError(f"{len(unknown)} line(s) that are not figures:\n  {shown}")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise ModelRunError("missing figure(s): " + ", ".join(missing))
    return figures, passed


# =============================================================================
# Build and run
# =============================================================================

def executable(top, simulator):
    if simulator == "icarus":
        return BUILD / "icarus" / f"{top}.vvp"
    if simulator == "verilator":
        return BUILD / "verilator" / top / f"V{top}"
    raise ModelRunError(f"unknown simulator '{simulator}', not one of {', '.join(SIMULATORS)}")


def build(top="tb_model", files=("model/tb_model.sv",), simulator="both"):
    """Build a top around the model through make; returns the executables."""
    simulators = SIMULATORS if simulator == "both" else (simulator,)
    targets = [executable(top, name) for name in simulators]
    command = ["make", "-s", f"MODEL_TOP={top}", f"MODEL_FILES={' '.join(map(str, files))}"]
    command += [str(target.relative_to(ROOT)) for target in targets]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ModelRunError(f"cannot start make: {error.strerror}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise ModelRunError(f"build of {top} failed:\n{tail}")
    for target in targets:
        if not target.is_file():
            raise ModelRunError(f"make left no {target.relative_to(ROOT)}")
    return targets


def plusarg_list(plusargs):
    if isinstance(plusargs, dict):
        return [f"+{name}" if value is True else f"+{name}={value}"
                for name, value in plusargs.items()]
    return [argument if argument.startswith("+") else f"+{argument}" for argument in plusargs]


def run(top, simulator, lclk_cycles, plusargs=(), expect=(), require_pass=False):
    """Run a built top with plusargs, stopped by the model after lclk_cycles."""
    if not isinstance(lclk_cycles, int) or lclk_cycles <= 0:
        raise ModelRunError(f"lclk_cycles must be a positive count, not {lclk_cycles!r}")
    binary = executable(top, simulator)
    if not binary.is_file():
        raise ModelRunError(f"{binary.relative_to(ROOT)} is not built")

    arguments = plusarg_list(plusargs) + [f"+lclk_limit={lclk_cycles}"]
    if simulator == "icarus":
        command = ["vvp", "-n", str(binary)] + arguments
    else:
        command = [str(binary), "+verilator+quiet"] + arguments

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelRunError(f"cannot start {command[0]}: {error.strerror}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if result.returncode != 0:
        tail = "\n  ".join(result.stdout.splitlines()[-10:])
        raise ModelRunError(f"{top} under {simulator} exited with {result.returncode}:\n  {tail}")
    figures, passed = parse(result.stdout, expect)
    if require_pass and not passed:
        raise ModelRunError(f"{top} under {simulator} printed no {VERDICT}")
    return Run(figures, passed, cpu, result.stdout)


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build and run a bench around the loop model.")
    parser.add_argument("top")
    parser.add_argument("--simulator", choices=SIMULATORS, required=True)
    parser.add_argument("--lclk-cycles", type=int, required=True)
    parser.add_argument("--file", action="append", dest="files",
                        help="the top's own sources (default model/TOP.sv)")
    parser.add_argument("--expect", action="append", default=[])
    parser.add_argument("--require-pass", action="store_true",
                        help=f"fail unless the bench prints {VERDICT}")
    arguments, plusargs = parser.parse_known_args(argv)
    strays = [argument for argument in plusargs if not argument.startswith("+")]
    if strays:
        parser.error("unrecognised arguments: " + " ".join(strays))

    files = arguments.files or [f"model/{arguments.top}.sv"]
    try:
        build(arguments.top, files, arguments.simulator)
        result = run(arguments.top, arguments.simulator, arguments.lclk_cycles, plusargs,
                     arguments.expect, arguments.require_pass)
    except ModelRunError as error:
        print(f"modelrun: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {result.cpu_seconds:.2f}")
    if result.passed:
        print(VERDICT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
