#!/usr/bin/env python3
# =============================================================================
# line_duty.py                 duty error along the line, all tails on
# =============================================================================

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import dutymeas   # noqa: E402
import steps      # noqa: E402
import stepsmeas  # noqa: E402

PERIOD      = steps.PERIOD
STOP        = 60e-9        # from the operating point
WINDOW      = 8            # input cycles read before the stop
EDGE_TAPS   = (5, 10, 15)  # single-cell taps whose edges are set against the cell delay
GAIN_FLOOR  = 5e-12        # a gain is printed only for an input error of at least this


def run(folder, levels, environment, duty_error):
    """The run from the operating point, or from the supply ramp where ngspice
    finds none; its stop, CPU seconds and start as its log shows it."""
    first = steps.probe_sequence()[0][:1]

    def write(stop, ramp=None):
        steps.write_setup(folder, levels, first, stop, steps.STEPS, True, True, ramp)
        with open(folder / "setup.spice", "a") as handle:
            handle.write(f".param duty_error={duty_error:.4e}\n")

    write(STOP)
    try:
        seconds = steps.simulate(folder, environment, "line_duty")
        return STOP, seconds, steps.started_from_operating_point(folder, "line_duty")
    except steps.SimulationError:
        if steps.transient_started(folder, "line_duty"):
            raise
    stop = STOP + steps.BIAS_READY + steps.SETTLE
    write(stop, steps.RAMP)
    seconds = steps.simulate(folder, environment, "line_duty")
    return stop, seconds, steps.started_from_operating_point(folder, "line_duty")


def measure(folder, stop):
    vectors, differential = steps.waves(folder)
    time_axis = vectors["time"]
    start = stop - WINDOW * PERIOD
    nodes = ["ckin"] + [f"tap{tap}" for tap in range(steps.TAPS)] + ["out"]
    edges = {node: stepsmeas.crossings(time_axis, differential(node)) for node in nodes}
    errors = {node: dutymeas.duty_error(*edges[node], start, stop) for node in nodes}
    # every tap of the single cells, so that no step of the chain passes a cycle
    delays, _ = stepsmeas.chain_delays(
        edges["ckin"], [edges[f"tap{tap}"] for tap in range(steps.SINGLE_LAST + 1)], start)
    cell = (delays[-1] - delays[0]) / steps.SINGLE_LAST
    ratios = [dutymeas.edge_time(time_axis, differential(f"tap{tap}"), start, stop) / cell
              for tap in EDGE_TAPS]
    return errors, cell, ratios


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty error along the line")
    steps.setup_arguments(parser)
    parser.add_argument("--duty-error", type=float, default=0.0,
                        help="duty error of the source, high less low time (ps)")
    arguments = parser.parse_args(argv)

    started = time.process_time()
    result = {}
    try:
        folder, levels, environment = steps.setup(arguments)
        stop, _, start = run(folder, levels, environment, arguments.duty_error * 1e-12)
        result["operating_point"] = float(start)
        errors, cell, ratios = measure(folder, stop)
    except (steps.BenchError, stepsmeas.MeasurementError, dutymeas.MeasurementError) as error:
        for name, value in result.items():
            print(f"{name} = {value:.4f}")
        print(f"line_duty.py: {error}", file=sys.stderr)
        print(f"line_duty.py: stopped after {steps.cpu_seconds(started) / 60:.2f} CPU minutes",
              file=sys.stderr)
        return 1

    result.update({"duty_error_ckin_ps": errors["ckin"] * 1e12,
                   "duty_error_tap19_ps": errors["tap19"] * 1e12,
                   "duty_error_tap29_ps": errors["tap29"] * 1e12,
                   "duty_error_out_ps": errors["out"] * 1e12,
                   "cell_delay_ps": cell * 1e12,
                   "edge_over_cell_max": max(ratios)})
    if abs(errors["ckin"]) >= GAIN_FLOOR:
        result["duty_gain_tap29"] = errors["tap29"] / errors["ckin"]
    result["cpu_minutes"] = steps.cpu_seconds(started) / 60
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print("# duty error (ps) of tap 0 to 29: " + " ".join(
        f"{errors[f'tap{tap}'] * 1e12:.0f}" for tap in range(steps.TAPS)))
    print("# 20 to 80% edge over the cell delay at taps " + ", ".join(
        f"{tap} {ratio:.2f}" for tap, ratio in zip(EDGE_TAPS, ratios)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
