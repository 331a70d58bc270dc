# =============================================================================
# make_steps_cases.py           synthetic edges of the steps tests
# =============================================================================
# Writes tests/cases/steps_edges.txt and steps_garbled.txt, which are committed
# as generated files.
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
PS = 1e-12
PERIOD = 625 * PS
RAMP = 40 * PS
LEVEL = 0.3
STEP = 5 * PS
STOP = 2500 * PS


def trapezoid(time, rises, falls):
    """Differential clock of +-LEVEL whose edges cross zero at the given times."""
    value = np.full(time.size, -LEVEL)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / RAMP + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / RAMP + 0.5, 0.0, 1.0)
        value += 2 * LEVEL * (up - down)
    return value


def main():
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    cycles = np.arange(int(STOP / PERIOD) + 1)
    rises = cycles * PERIOD + 100 * PS
    falls = rises + PERIOD / 2
    source = trapezoid(time, rises, falls)
    output = trapezoid(time, rises + 150 * PS, falls + 130 * PS)

    lines = ["# time input output, input edges at n T + 100 ps, output 150 ps after "
             "rising and 130 ps after falling input\n"]
    lines += [f"{t:.6e} {s:.6f} {o:.6f}\n" for t, s, o in zip(time, source, output)]
    (CASES / "steps_edges.txt").write_text("".join(lines))

    # one sample garbled in the middle of the first output pulse
    lines[60] = f"{time[59]:.6e} 0.1x0 0.2\n"
    (CASES / "steps_garbled.txt").write_text("".join(lines))


if __name__ == "__main__":
    main()
