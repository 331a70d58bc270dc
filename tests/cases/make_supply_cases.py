# =============================================================================
# make_supply_cases.py          synthetic waveforms of the supply tests
# =============================================================================
# Writes tests/cases/supply_*.txt, which are committed as generated files.
import numpy as np
from pathlib import Path

CASES = Path(__file__).resolve().parent
PS, NS = 1e-12, 1e-9
T = 625 * PS
F = 20e6
START, STOP = 20 * NS, 80 * NS
IN_RAMP, OUT_RAMP = 66.7 * PS, 60 * PS


def trapezoid(crossings, levels, ramp, first):
    """Breakpoints of a signal whose edges cross zero at the given times."""
    points = [(START, first)]
    level = first
    for t in crossings:
        points += [(t - ramp / 2, level), (t + ramp / 2, -level)]
        level = -level
    points.append((STOP, level))
    return np.array(points)


def case(name, rise_delay, fall_delay, drop=None, stop=STOP, garble=None, rows=None):
    cycles = np.arange(int(START / T), int(STOP / T) + 1)
    rise_in = (cycles + 0.25) * T
    fall_in = (cycles + 0.75) * T
    edges_in = np.sort(np.concatenate((rise_in, fall_in)))
    edges_in = edges_in[(edges_in > START + IN_RAMP) & (edges_in < STOP - IN_RAMP)]
    rise_out = rise_in + rise_delay(rise_in)
    fall_out = fall_in + fall_delay(fall_in)
    edges_out = np.sort(np.concatenate((rise_out, fall_out)))
    if drop is not None:
        # one output pulse missing: its rising and falling edges
        index = np.argmin(np.abs(edges_out - drop))
        if edges_out[index] not in rise_out:
            index -= 1
        edges_out = np.delete(edges_out, [index, index + 1])
    edges_out = edges_out[(edges_out > START + OUT_RAMP) & (edges_out < STOP - OUT_RAMP)]
    # the first input edge is a rise, so the signal starts low
    first_in = -0.3 if np.isin(edges_in[0], rise_in) else 0.3
    first_out = -0.25 if np.min(np.abs(rise_out - edges_out[0])) < 1e-15 else 0.25
    pin = trapezoid(edges_in, 0.3, IN_RAMP, first_in)
    pout = trapezoid(edges_out, 0.25, OUT_RAMP, first_out)
    grid = np.unique(np.concatenate((pin[:, 0], pout[:, 0], np.arange(START, STOP, 100 * PS),
                                     [STOP])))
    grid = grid[(grid >= START) & (grid <= stop)]
    ckin = np.interp(grid, pin[:, 0], pin[:, 1])
    out = np.interp(grid, pout[:, 0], pout[:, 1])
    vcc = 2.5 + 0.025 * np.sin(2 * np.pi * F * grid)
    lines = ["time ckin out vcc_v"]
    lines += [f"{t:.9e} {a:.6f} {b:.6f} {v:.6f}" for t, a, b, v in zip(grid, ckin, out, vcc)]
    if rows:
        lines = lines[:rows]
    if garble:
        words = lines[garble].split()
        words[2] = words[2][:3] + "#" + words[2][3:]
        lines[garble] = " ".join(words)
    (CASES / f"supply_{name}.txt").write_text("\n".join(lines) + "\n")


def sine(offset):
    return lambda t: (700 + offset + 3 * np.sin(2 * np.pi * F * t)) * PS


case("ripple", sine(+4), sine(-4))
case("missing_edge", sine(+4), sine(-4), drop=50 * NS)
case("short", sine(+4), sine(-4), stop=60 * NS)
case("garbled", sine(+4), sine(-4), rows=400, garble=250)
slope = 4 * PS / (50 * NS)
case("drift_up", lambda t: 700 * PS + slope * (t - 25 * NS), lambda t: 700 * PS + slope * (t - 25 * NS))
case("drift_down", lambda t: 704 * PS - slope * (t - 25 * NS), lambda t: 704 * PS - slope * (t - 25 * NS))
