#!/usr/bin/env python3
# =============================================================================
# model.py                     lock from reset in the model, fitted at the corner
# =============================================================================

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import characterise  # noqa: E402
import charmeas      # noqa: E402
import logic         # noqa: E402

FIN        = 1.6e9
CHAR_FIN   = 1.6e9             # block benches at the loop's frequency, for every fin
MORE_FINS  = (1.2e9, 1.45e9)
LCLK_LIMIT = 20000
ROW_LIMIT  = 1024              # input cycles, lock_time
OUTCOME    = ("expected", "locked", "held", "low_code", "high_code", "lock_cycles",
              "input_cycles_run")


class ModelBenchError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def frequency_name(fin):
    """1.45e9 reads 1p45ghz."""
    return f"{fin / 1e9:g}".replace(".", "p") + "ghz"


def lock_from_reset(params_path, fin, label):
    """Input cycles from reset release to lock in the model around the real logic.

    A run that locks where the block benches put the crossing, and holds that
    pair, gives its lock cycles. One that locks in another pair, drops lock or
    never locks gives the input cycles that it ran, which are more than the
    row allows, with a comment that says which; only the logic's own failed
    checks count as failures of the bench."""
    command = [str(ROOT / logic.BINARY), "+case=lock", "+outcome", f"+label={label}",
               f"+fin_hz={fin:.6g}", f"+params={params_path}", f"+lclk_limit={LCLK_LIMIT}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-4000:])
        raise ModelBenchError(f"{label}: model run exited with {result.returncode}")
    try:
        figures, failures, notes = logic.parse_case(result.stdout + result.stderr, label)
    except logic.BenchError as error:
        raise ModelBenchError(str(error))
    missing = [name for name in OUTCOME if f"{label}_{name}" not in figures]
    if missing:
        raise ModelBenchError(f"{label}: no {', '.join(missing)} figure")
    outcome = {name: int(figures[f"{label}_{name}"]) for name in OUTCOME}

    expected = outcome["expected"]
    in_pair = (outcome["locked"] == 1 and outcome["held"] == 1 and outcome["lock_cycles"] >= 0
               and (outcome["low_code"], outcome["high_code"]) == (expected, expected + 1))
    if in_pair:
        return outcome["lock_cycles"], failures, notes

    cycles = outcome["input_cycles_run"]
    if cycles <= ROW_LIMIT:
        raise ModelBenchError(f"{label}: no lock in its pair within {cycles} input cycles, "
                              f"too few to fail the row")
    if not outcome["locked"]:
        what = "no lock"
    else:
        what = (f"lock after {outcome['lock_cycles']} input cycles in codes "
                f"{outcome['low_code']} to {outcome['high_code']}"
                + ("" if outcome["held"] else ", not held"))
    notes.append(f"# {label}: {what}, against {expected} and {expected + 1} from the block "
                 f"benches, so the figure is the {cycles} input cycles run")
    return cycles, failures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"),
                        help="development corner; signoff sets its own")
    parser.add_argument("--fin", type=float, default=FIN, help="input frequency in Hz")
    parser.add_argument("--params", metavar="FILE",
                        help="parameters that the block benches of the same corner wrote at "
                             "1.6 GHz (the loop bench's), in place of new block runs")
    arguments = parser.parse_args(argv)
    # Under signoff the row's fin must reach the bench, or the run would
    # judge the default frequency twice.
    if os.environ.get("SIGNOFF_DIR") and "SIGNOFF_FIN" not in os.environ:
        print("model.py: SIGNOFF_FIN is not set", file=sys.stderr)
        return 1
    fin = float(os.environ.get("SIGNOFF_FIN", arguments.fin))

    start = children_cpu()
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "model_bench" / f"{arguments.corner}_{frequency_name(fin)}"
        folder.mkdir(parents=True, exist_ok=True)

    # Block benches at the corner, or the parameters that they wrote. They run
    # at 1.6 GHz for every fin, because at 0.8 GHz the loop-path bench costs
    # twice the CPU time and moves the model's lock time by one lclk cycle.
    try:
        if arguments.params:
            params_path = Path(arguments.params).resolve()
            params, char_minutes = characterise.read_params(params_path), 0.0
        else:
            params, char_minutes = characterise.characterise(
                arguments.corner, CHAR_FIN, folder=folder / "characterise")
            params_path = folder / f"params_{frequency_name(CHAR_FIN)}.txt"
            characterise.write_params(params, params_path, "benches/model.py")
        if abs(params["fin_hz"] / CHAR_FIN - 1) > 1e-6:
            raise characterise.CharacteriseError(
                f"{params_path} was measured at {params['fin_hz']:.4g} Hz, not {CHAR_FIN:.4g}")
        code, cycles = characterise.lock_code(params, fin)
    except (characterise.CharacteriseError, charmeas.MeasurementError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # The loop bench's lock-window runs are the longest of CI, so from here this
    # bench yields the cores to them as their settling runs do.
    os.nice(5)

    # model from reset
    try:
        logic.build()
        runs = {"lock_cycles": lock_from_reset(params_path, fin, "model")}
        for extra in MORE_FINS:
            name = f"lock_cycles_{frequency_name(extra)}"
            runs[name] = lock_from_reset(params_path, extra, name.replace("lock_cycles_", "at_"))
    except (logic.BenchError, ModelBenchError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # A parameter file holds the model's parameters alone, not every figure
    # that the block benches measured.
    if arguments.params:
        printed = [("lock_code", code), ("lock_n", cycles)]
    else:
        printed = characterise.printed(params, char_minutes, code, cycles)
    for name, value in printed:
        print(f"{name} = {value if isinstance(value, int) else f'{value:.4g}'}")
    failures = 0
    for name, (lock_cycles, case_failures, notes) in runs.items():
        for note in notes:
            print(note)
        failures += case_failures
        print(f"{name} = {lock_cycles:g}")
    print(f"model_check_failures = {failures}")
    print(f"cpu_minutes = {(children_cpu() - start) / 60:.2f}")

    # An assertion, a model error or any other failed check fails the bench,
    # whatever its lock time.
    if failures:
        print(f"model.py: {failures} failed model checks", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
