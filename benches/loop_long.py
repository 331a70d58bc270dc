#!/usr/bin/env python3
# =============================================================================
# loop_long.py                 transistor loop through the 50 ps step
# =============================================================================

import argparse
import math
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import loop      # noqa: E402
import loopmeas  # noqa: E402
import settle    # noqa: E402
from loopmeas import MeasurementError  # noqa: E402

HELD_EDGES = settle.END_DECISIONS * settle.DECISION + 1    # relocked edges that end the run
TAIL_EDGES = settle.END_DECISIONS * settle.DECISION


# =============================================================================
# Schedule
# =============================================================================

class Schedule:
    """Period step LOCK_BY lclk cycles after the first lclk edge, and the stop bound."""

    def __init__(self, cycles, model_ns, period=loop.PERIOD):
        self.period = period
        self.step_period = period + settle.STEP_PS * 1e-12 / cycles
        first_edge = period / 4

        # The step falls a quarter cycle after an input crossing, as in the
        # settling run, once edge LOCK_BY + 1 has come even at the slow corner.
        earliest = loop.lclk_edge_time(1 + settle.LOCK_BY)
        self.step_at = first_edge + (math.ceil((earliest - first_edge) / period) + 0.25) * period
        self.clock = settle.InputClock(period, self.step_period, self.step_at, first_edge)

        # The run ends by itself once it has relocked. The stop only bounds a
        # run that does not, from the model's settling time at the corner.
        if not (math.isfinite(model_ns) and model_ns > 0):
            raise MeasurementError(f"the model's settling time {model_ns} ns is not positive")
        lclk = settle.DIVISION * self.step_period
        self.limit_cycles = math.ceil(settle.LIMIT * model_ns * 1e-9 / lclk) \
            + HELD_EDGES + settle.SPARE
        self.stop = self.step_at + self.limit_cycles * lclk


# =============================================================================
# Deck
# =============================================================================

def write_deck(folder, code, schedule, time_step=loop.CORRECTION_STEP):
    lines = [f'.include "{ROOT / "spice" / level}.spice"\n' for level in loop.LEVELS]
    lines.append(f'.include "{Path(os.environ["PDK_ROOT"]) / loop.STDCELLS}"\n')
    lines.append(f".param ramp={loop.RAMP:.4e}\n")

    # input clock with its period step, levels against vcc
    positive, negative = schedule.clock.pwl(schedule.stop, settle.INPUT_COMMON, loop.SWING,
                                            loop.EDGE)
    lines += [settle.pwl_card("ckin_p", "ckin_sp", positive),
              settle.pwl_card("ckin_n", "ckin_sn", negative)]

    # reset, preset code and logic
    lines.append(f"Vrst rst_n 0 pwl(0 0 {loop.RESET_END:.4e} 0 "
                 f"{loop.RESET_END + 100e-12:.4e} {{vddl}})\n")
    lines += loop.cosim_cards(code)

    # end of run, once lock has fallen past the step and held again
    lines.append("Azero d_zero logic_zero\n")
    lines.append(settle.end_card(schedule.step_at, HELD_EDGES))

    lines.append(f".tran 1p {schedule.stop:.6e} 0 {time_step:.4e} uic\n")
    (folder / "setup.spice").write_text("".join(lines))
    shutil.copy(ROOT / "benches" / "loop.sp", folder / "loop.sp")


# =============================================================================
# Figures
# =============================================================================

def lock_at_end(waves, step_at):
    """1 when lock is read high at every lclk edge of the last two decisions."""
    loopmeas.require(waves, ("time", "lock_v", "lclk_v", "vdd_v"))
    time = waves["time"]
    lclk = loopmeas.crossings(time, waves["lclk_v"], 0.5 * waves["vdd_v"])
    edges, locked = settle.decisions(time, waves["lock_v"], lclk)
    if edges.size < TAIL_EDGES or edges[-TAIL_EDGES] <= step_at:
        raise MeasurementError("the run ends before two decisions after the step")
    tail = locked[-TAIL_EDGES:]
    if np.any((tail != 0) & (tail != 1)):
        raise MeasurementError("lock is read outside 0 and 1 V")
    return int(np.all(tail == 1))


def difference_pct(model_ns, transistor_ns):
    """Model settling time against the transistor run's, as loop.py compares them."""
    for name, value in (("model", model_ns), ("transistor", transistor_ns)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} settling time {value} ns is not positive")
    return abs(model_ns / transistor_ns - 1) * 100


def figures(waves, schedule, model_ns, checks):
    found = settle.figures(waves, schedule, loop.RESET_END, checks)
    if found["end_pair"] is None:
        raise MeasurementError(f"no pair is kept to the end of the run: {found['reason']}")
    return {
        "settle_ns":        found["settle_ns"],
        "pair_before":      found["start_pair"],
        "pair_after":       found["end_pair"],
        "lost_seen":        found["lost_seen"],
        "lock_end":         lock_at_end(waves, schedule.step_at),
        "model_settle_ns":  model_ns,
        "settle_error_pct": difference_pct(model_ns, found["settle_ns"]),
        "error_before_ps":  found["error_before_ps"],
        "error_after_ps":   found["error_after_ps"],
        "check_errors":     found["check_errors"],
        "settled":          found["settled"],
        "reason":           found["reason"],
    }


# =============================================================================
# Run
# =============================================================================

def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop_long.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--params", metavar="FILE",
                        help="parameter file, model/params_<corner>.txt if not given")
    parser.add_argument("--folder", help="run folder, build/loop_long/<corner> if not given")
    parser.add_argument("--stop", type=float, metavar="NS",
                        help="development: simulate only this long, no figures")
    parser.add_argument("--time-step", type=float, metavar="PS",
                        default=loop.CORRECTION_STEP * 1e12, help="largest time step")
    arguments = parser.parse_args(argv)
    corner = arguments.corner
    parameter_file = Path(arguments.params or ROOT / "model" / f"params_{corner}.txt").resolve()
    folder = Path(arguments.folder or ROOT / "build" / "loop_long" / corner).resolve()

    try:
        # presets and the model's step
        code, cycles, _, _ = loop.lock_presets(parameter_file)
        model_ns = loop.model_settling(parameter_file)
        schedule = Schedule(cycles, model_ns)
        if arguments.stop is not None:
            schedule.stop = arguments.stop * 1e-9

        # transistor run
        folder, environment = settle.corner_setup(corner, folder)
        for stale in ("waves.txt", "loop.log"):
            (folder / stale).unlink(missing_ok=True)
        write_deck(folder, code, schedule, arguments.time_step * 1e-12)
        _, checks = loop.simulate(folder, environment, schedule.stop)
        waves = loopmeas.read_waveforms(folder / "waves.txt")

        if arguments.stop is not None:
            if checks:
                raise MeasurementError(loopmeas.checks_reason(checks))
            found = {"preset_code": code,
                     "code_at_stop": int(np.rint(waves["code_v"][-1])),
                     "check_errors": 0,
                     "simulated_ns": waves["time"][-1] * 1e9}
        else:
            found = {"lock_code": code, "lock_n": cycles,
                     "step_ns": schedule.step_at * 1e9, "stop_ns": schedule.stop * 1e9,
                     **figures(waves, schedule, model_ns, checks),
                     "simulated_ns": waves["time"][-1] * 1e9}
    except (settle.SettleError, loop.RunFailed, MeasurementError) as error:
        print(f"loop_long.py: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.4g}")
        return 1

    found["cpu_minutes"] = cpu_minutes()
    print(settle.report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
