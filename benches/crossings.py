#!/usr/bin/env python3
# =============================================================================
# crossings.py                 shortest block benches at the crossings
# =============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import charmeas      # noqa: E402

MODELS   = "ihp-sg13g2/libs.tech/ngspice/models"
SEED     = 1
SLOTS    = 4
FIN      = 1.6e9

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str          # transistor and diode process
    passive: str      # resistor, capacitor and HBT corner
    temp: float
    vdd: float
    vddl: float


CROSSINGS = [
    Crossing("slow_cold", "ss", "wcs",   0, 2.375, 1.14),
    Crossing("fast_hot",  "ff", "bcs", 110, 2.375, 1.14),
    Crossing("wcs_ff",    "ff", "wcs",  27, 2.5,   1.2),
    Crossing("bcs_ss",    "ss", "bcs",  27, 2.5,   1.2),
]

# -----------------------------------------------------------------------------
# Benches and the figures each must print
# -----------------------------------------------------------------------------

DECKS = {
    "line": ("line.sp", ("span_ps", "delay_first_ps", "delay_last_ps",
                         "cell_swing_min_mv", "cell_swing_max_mv")),
    "c2c":  ("c2c.sp",  ("cm_failures", "duty_error_max_pct", "delay_spread_ps",
                         "delay_max_ps")),
}
BLOCKS = "blocks"
WEIGHT = {"line": 1, "c2c": 1, BLOCKS: 2}

# The decks handle a meas that finds no crossing themselves, so its error line
# is not fatal here.
FATAL = re.compile(r"(?m)^(Error|ERROR|Fatal)(?!: measure ).*|simulation\(s\) aborted"
                   r"|Timestep too small|Transient solution failed|doAnalyses: .*"
                   r"|a measurement failed, so no figure is printed")
FIGURE = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*) = (\S+)\s*$")
POINT  = re.compile(r"(?m)^point (\d+): cm (\S+) mV, .*, failed ([01])\s*$")

# c2c input common mode that the level shifters hold (architecture, section 3)
C2C_WINDOW = (550.0, 850.0)
C2C_POINTS = 10


class CrossingError(Exception):
    pass


# =============================================================================
# Header and decks
# =============================================================================

def header_text(crossing, pdk_root):
    models = Path(pdk_root) / MODELS
    passive = crossing.passive
    lines = [f"* crossing {crossing.name}: mos {crossing.mos}, {crossing.vdd:g} V, "
             f"{crossing.temp:g} C, res cap hbt {passive}\n"]
    for library, section in (("cornerMOSlv", f"mos_{crossing.mos}"),
                             ("cornerMOShv", f"mos_{crossing.mos}"),
                             ("cornerRES",   f"res_{passive}"),
                             ("cornerCAP",   f"cap_{passive}"),
                             ("cornerHBT",   f"hbt_{passive}"),
                             ("cornerDIO",   f"dio_{crossing.mos}")):
        lines.append(f".lib {models / library}.lib {section}\n")
    lines += [f".include {models / 'sg13g2_bondpad.lib'}\n",
              f".option seed={SEED}\n",
              f".temp {crossing.temp:g}\n",
              f".param vdd={crossing.vdd:g}\n",
              f".param vddl={crossing.vddl:g}\n"]
    return "".join(lines)


def deck_text(bench_text, header, root=None, pdk_root=None):
    """Title line, the crossing's header and cells, then the bench with its paths filled in."""
    root = root or ROOT
    title, _, body = bench_text.partition("\n")
    if not title.strip() or title.startswith("."):
        raise CrossingError("the bench deck has no title line")
    pdk_root = pdk_root or os.environ["PDK_ROOT"]
    body = body.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root))
    return f"{title}\n{header}.include cells.spice\n{body}"


def cells_text(root=None):
    try:
        return characterise.netlist_text(root or ROOT)
    except characterise.CharacteriseError as error:
        raise CrossingError(str(error))


# =============================================================================
# Figures
# =============================================================================

def parse_figures(text, wanted):
    """Figures 'name = value' of a bench log; a fatal line, a missing or unreadable
    figure fails."""
    fatal = FATAL.search(text)
    if fatal:
        raise CrossingError(fatal[0].strip())
    figures = {}
    for name, value in FIGURE.findall(text):
        if name not in wanted:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise CrossingError(f"cannot read {name} = {value}")
        if not np.isfinite(figures[name]):
            raise CrossingError(f"{name} = {value}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise CrossingError("no value for " + ", ".join(missing))
    return {name: figures[name] for name in wanted}


def c2c_points(text, window=C2C_WINDOW, points=C2C_POINTS):
    """Failed points inside the common-mode window, and the lowest and highest passing
    common mode, from the c2c bench's point lines."""
    found = {}
    for index, cm, failed in POINT.findall(text):
        try:
            found[int(index)] = (float(cm), int(failed))
        except ValueError:
            raise CrossingError(f"cannot read c2c point {index}: cm {cm}")
    if sorted(found) != list(range(points)):
        raise CrossingError(f"c2c points {sorted(found)}, 0 to {points - 1} expected")
    low, high = window
    inside = [failed for cm, failed in found.values() if low - 1 <= cm <= high + 1]
    passing = [cm for cm, failed in found.values() if not failed]
    return {"window_failures": float(sum(inside)),
            "cm_pass_min_mv": min(passing) if passing else float("nan"),
            "cm_pass_max_mv": max(passing) if passing else float("nan")}


def division(time, reference, divided, level_reference=0.0, level_divided=0.0):
    """Mean rising-edge period of divided over that of reference."""
    periods = []
    for name, signal, level in (("reference", reference, level_reference),
                                ("divided", divided, level_divided)):
        edges = charmeas.crossings(time, signal, level)
        if edges.size < 2:
            raise CrossingError(f"{name}: {edges.size} rising edges, at least 2 needed")
        periods.append(np.mean(np.diff(edges)))
    return float(periods[1] / periods[0])


def divider_figures(raw):
    waves = charmeas.read_raw(raw)
    time_axis = charmeas.vector(waves, "time")
    threshold = charmeas.LogicLevel(time_axis, charmeas.vector(waves, "v(dvdd)")).threshold
    ckin = charmeas.differential(waves, "ckin")
    return {
        "cml_division":   division(time_axis, ckin, charmeas.differential(waves, "xdiv.quarter")),
        "total_division": division(time_axis, ckin, charmeas.vector(waves, "v(lclk)"),
                                   0.0, threshold),
    }


# =============================================================================
# Runs
# =============================================================================

def environment():
    return os.environ | {"SPICE_USERINIT_DIR": str(ROOT / "dev")}


def run_child(command, folder, log):
    """One child in folder, its output to log; exit status and CPU minutes of the
    child and all that it waited for."""
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(command, cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=environment())
            _, status, usage = os.wait4(process.pid, 0)
    except FileNotFoundError as error:
        raise CrossingError(f"cannot start {command[0]}: {error.strerror}")
    return os.waitstatus_to_exitcode(status), (usage.ru_utime + usage.ru_stime) / 60


def run_deck(crossing, bench, folder):
    """One bench deck at the crossing; figures and CPU minutes."""
    deck, wanted = DECKS[bench]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells_text())
    header = header_text(crossing, os.environ["PDK_ROOT"])
    (folder / "header.spice").write_text(header)
    (folder / deck).write_text(deck_text((ROOT / "benches" / deck).read_text(), header))
    status, minutes = run_child(["ngspice", "-b", deck], folder, folder / f"{bench}.log")
    text = (folder / f"{bench}.log").read_text(errors="replace")
    try:
        figures = parse_figures(text, wanted)
        if bench == "c2c":
            figures.update(c2c_points(text))
        if status != 0:
            raise CrossingError(f"ngspice exit code {status}")
    except CrossingError as error:
        error.minutes = minutes
        raise
    return figures, minutes


def run_blocks(crossing, folder):
    """Block benches of the loop model in a child process, so that its CPU time is its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").unlink(missing_ok=True)
    command = [sys.executable, str(Path(__file__).resolve()), "--block-benches", crossing.name,
               "--folder", str(folder)]
    status, minutes = run_child(command, folder, folder / "blocks.log")
    result = folder / "figures.json"
    found = json.loads(result.read_text()) if result.is_file() else {"figures": {}, "error": None}
    if status != 0 or found["error"]:
        lines = (folder / "blocks.log").read_text(errors="replace").strip().splitlines()
        error = CrossingError(found["error"] or (lines[-1] if lines else f"exit code {status}"))
        error.minutes = minutes
        error.figures = found["figures"]
        raise error
    return found["figures"], minutes


def block_benches(crossing, folder):
    """characterise() on the crossing's header, the lock code and the division ratios,
    written to figures.json with the first error.

    The divider figures are read from a finished detector run even when the detector
    itself fails, because they show whether the divider path still works."""
    header = folder / "crossing_header.spice"
    header.write_text(header_text(crossing, os.environ["PDK_ROOT"]))
    figures, failure = {}, None
    try:
        params, _ = characterise.characterise(crossing.name, FIN, folder=folder / "run",
                                              header=header)
        code, cycles = characterise.lock_code(params, FIN)
        figures.update((name, value) for name, value in
                       characterise.printed(params, 0.0, code, cycles)
                       if name != "char_cpu_minutes")
    except (characterise.CharacteriseError, charmeas.MeasurementError) as error:
        failure = str(error)

    detector = folder / "run" / "pd"
    log = detector / "char_pd.log"
    finished = log.is_file() and not FATAL.search(log.read_text(errors="replace"))
    if finished and "supply_start=1" in (detector / "setup.spice").read_text():
        try:
            figures.update(divider_figures(detector / "waves.raw"))
        except (charmeas.MeasurementError, CrossingError) as error:
            failure = failure or f"divider: {error}"
    elif not failure:
        failure = "the detector run did not finish"
    (folder / "figures.json").write_text(json.dumps(
        {"figures": {name: float(value) for name, value in figures.items()}, "error": failure}))
    if failure:
        raise CrossingError(failure)


# =============================================================================
# Schedule
# =============================================================================

class Slots:
    """At most SLOTS ngspice runs at once; the block benches take two."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def job(crossing, bench, folder, slots):
    slots.take(WEIGHT[bench])
    try:
        if bench == BLOCKS:
            figures, minutes = run_blocks(crossing, folder / crossing.name / bench)
        else:
            figures, minutes = run_deck(crossing, bench, folder / crossing.name / bench)
        return {"figures": figures, "minutes": minutes, "error": None}
    except (CrossingError, OSError) as error:
        return {"figures": getattr(error, "figures", {}), "error": str(error),
                "minutes": getattr(error, "minutes", 0.0)}
    finally:
        slots.give(WEIGHT[bench])


def result_lines(results):
    lines = []
    for (crossing, bench), result in results.items():
        key = f"{crossing}.{bench}"
        for name, value in result["figures"].items():
            lines.append(f"{key}.{name} = {value:.6g}")
        lines.append(f"{key}.cpu_minutes = {result['minutes']:.2f}")
        if result["error"]:
            lines.append(f"{key}.failed = 1")
            lines.append(f"{key}.error = {' '.join(result['error'].split())}")
        else:
            lines.append(f"{key}.failed = 0")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"),
                        help="run folder, which receives results.txt")
    parser.add_argument("--only", nargs="+", choices=[c.name for c in CROSSINGS],
                        help="some crossings only")
    parser.add_argument("--benches", nargs="+", choices=[*DECKS, BLOCKS],
                        default=[BLOCKS, *DECKS], help="some benches only")
    parser.add_argument("--block-benches", choices=[c.name for c in CROSSINGS],
                        help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    if "PDK_ROOT" not in os.environ:
        print("crossings.py: PDK_ROOT is not set", file=sys.stderr)
        return 1

    if arguments.block_benches:
        crossing = next(c for c in CROSSINGS if c.name == arguments.block_benches)
        try:
            block_benches(crossing, folder)
        except (characterise.CharacteriseError, charmeas.MeasurementError,
                CrossingError) as error:
            print(f"block benches: {error}", file=sys.stderr)
            return 1
        return 0

    # longest benches first
    chosen = [c for c in CROSSINGS if not arguments.only or c.name in arguments.only]
    order = [bench for bench in (BLOCKS, "line", "c2c") if bench in arguments.benches]
    folder.mkdir(parents=True, exist_ok=True)
    slots = Slots(SLOTS)
    with ThreadPoolExecutor(max_workers=len(chosen) * len(order)) as pool:
        futures = {(c.name, bench): pool.submit(job, c, bench, folder, slots)
                   for bench in order for c in chosen}
        results = {(c.name, bench): futures[c.name, bench].result()
                   for c in chosen for bench in order}

    lines = result_lines(results)
    (folder / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = [key for key, result in results.items() if result["error"]]
    if failed:
        print("crossings.py: failed: " + ", ".join(".".join(key) for key in failed),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
