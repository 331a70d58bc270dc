# =============================================================================
# test_loopmeas.py            known-answer tests of the loop measurements
# =============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "loopmeas.py"
CASES  = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("loopmeas", SCRIPT)
loopmeas = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopmeas)

PS     = 1e-12
NS     = 1e-9
PERIOD = 625 * PS
LCLK   = 4 * PERIOD


# =============================================================================
# Signal builders
# =============================================================================

def uneven_grid(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, edges, amplitude=0.4):
    """Differential clock whose rising zero crossings fall exactly on edges."""
    phase = np.interp(time, edges, 2 * np.pi * np.arange(len(edges)))
    return amplitude * np.sin(phase)


def regular_edges(first, period, stop):
    return first + period * np.arange(-4, int(stop / period) + 8)


def stepped(time, changes, values, ramp=30 * PS):
    """Piecewise-constant signal moving to values[k] over ramp after changes[k]."""
    signal = np.full(time.size, float(values[0]))
    for instant, before, after in zip(changes[1:], values[:-1], values[1:]):
        fraction = np.clip((time - instant) / ramp, 0, 1)
        signal += (after - before) * fraction
    return signal


# =============================================================================
# Crossings and folding
# =============================================================================

def test_crossings_interpolate_on_uneven_steps():
    time = uneven_grid(20 * NS, 4 * PS)
    edges = regular_edges(37 * PS, PERIOD, 20 * NS)
    signal = clock(time, edges)
    rise = loopmeas.crossings(time, signal)
    fall = loopmeas.crossings(time, signal, edge="fall")
    expected = edges[(edges > time[0]) & (edges < time[-1])]
    assert rise == pytest.approx(expected, abs=0.02 * PS)
    assert fall[:5] == pytest.approx(expected[:5] + PERIOD / 2, abs=0.02 * PS)


def test_crossings_through_logic_level():
    time = uneven_grid(4 * NS, 5 * PS)
    lclk = 0.6 + 0.6 * np.clip(4 * clock(time, regular_edges(100 * PS, NS, 4 * NS), 1.0), -1, 1)
    rise = loopmeas.crossings(time, lclk, 0.5 * np.full(time.size, 1.2))
    assert rise == pytest.approx([0.1 * NS, 1.1 * NS, 2.1 * NS, 3.1 * NS], abs=0.02 * PS)


def test_fold_keeps_half_period():
    delays = np.array([7, 300, 330, 625 - 40, -7, 1250 + 3]) * PS
    folded = loopmeas.fold(delays, PERIOD) / PS
    assert folded == pytest.approx([7, 300, -295, -40, -7, 3])


# =============================================================================
# Static phase error
# =============================================================================

def pd_pins(lag):
    time = uneven_grid(30 * NS, 3 * PS)
    ckpd_edges = regular_edges(50 * PS, PERIOD, 30 * NS)
    ckpd = clock(time, ckpd_edges)
    fb = clock(time, ckpd_edges + lag)
    return time, loopmeas.crossings(time, ckpd), loopmeas.crossings(time, fb), fb


def test_static_error_late_feedback_is_positive():
    time, ckpd, fb, _ = pd_pins(7 * PS)
    error = loopmeas.static_error(ckpd, fb, PERIOD, 5 * NS, 25 * NS, time[-1])
    assert error / PS == pytest.approx(7, abs=0.05)


def test_static_error_early_feedback_is_negative():
    time, ckpd, fb, _ = pd_pins(-40 * PS)
    error = loopmeas.static_error(ckpd, fb, PERIOD, 5 * NS, 25 * NS, time[-1])
    assert error / PS == pytest.approx(-40, abs=0.05)


def test_static_error_swapped_pair_and_edge_differ():
    time, ckpd, fb, fb_wave = pd_pins(7 * PS)
    swapped = loopmeas.static_error(fb, ckpd, PERIOD, 5 * NS, 25 * NS, time[-1])
    fb_fall = loopmeas.crossings(time, fb_wave, edge="fall")
    falling = loopmeas.static_error(ckpd, fb_fall, PERIOD, 5 * NS, 25 * NS, time[-1])
    assert swapped / PS == pytest.approx(-7, abs=0.05)
    assert falling / PS == pytest.approx(7 - 312.5, abs=0.05)


def test_static_error_folds_a_late_edge():
    time, ckpd, fb, _ = pd_pins(400 * PS)
    error = loopmeas.static_error(ckpd, fb, PERIOD, 5 * NS, 25 * NS, time[-1])
    assert error / PS == pytest.approx(400 - 625, abs=0.05)


def test_static_error_stopped_feedback_fails():
    time, ckpd, _, fb_wave = pd_pins(7 * PS)
    fb_wave[time > 15 * NS] = -0.4
    fb = loopmeas.crossings(time, fb_wave)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.static_error(ckpd, fb, PERIOD, 5 * NS, 25 * NS, time[-1])


# =============================================================================
# Deterministic jitter and ckin to host
# =============================================================================

def jitter_case(base, pattern):
    time = uneven_grid(30 * NS, 3 * PS)
    ckin_edges = regular_edges(80 * PS, PERIOD, 30 * NS)
    wander = np.resize(np.asarray(pattern) * PS, ckin_edges.size)
    ckin = loopmeas.crossings(time, clock(time, ckin_edges))
    ckout = loopmeas.crossings(time, clock(time, ckin_edges + base + wander))
    return loopmeas.jitter_pp(ckin, ckout, PERIOD, 5 * NS, 25 * NS, time[-1])


@pytest.mark.parametrize("pattern", [[0, 0, 5, 0, 0, -3, 0, 1],
                                     [1, 0, -3, 0, 0, 5, 0, 0]])
def test_jitter_peak_to_peak_either_order(pattern):
    assert jitter_case(1.3 * NS, pattern) / PS == pytest.approx(8, abs=0.05)


def test_jitter_pairing_does_not_slip_near_whole_periods():
    # a delay of two periods plus a few ps either way
    pp = jitter_case(2 * PERIOD, [1, -2, 3, -1, 0, 2, -2, 1])
    assert pp / PS == pytest.approx(5, abs=0.05)
    pp = jitter_case(2 * PERIOD, [-2, 1, 3, -1, 0, 2, -2, 1])
    assert pp / PS == pytest.approx(5, abs=0.05)


def test_jitter_stopped_output_fails():
    time = uneven_grid(30 * NS, 3 * PS)
    ckin_edges = regular_edges(80 * PS, PERIOD, 30 * NS)
    ckout_wave = clock(time, ckin_edges + 300 * PS)
    ckout_wave[(time > 12 * NS) & (time < 14 * NS)] = 0.4
    ckin = loopmeas.crossings(time, clock(time, ckin_edges))
    ckout = loopmeas.crossings(time, ckout_wave)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.jitter_pp(ckin, ckout, PERIOD, 5 * NS, 25 * NS, time[-1])


@pytest.mark.parametrize("lag, expected", [(12, 12), (-30, -30), (625 + 12, 12)])
def test_ckin_to_host(lag, expected):
    time = uneven_grid(30 * NS, 3 * PS)
    ckin_edges = regular_edges(80 * PS, PERIOD, 30 * NS)
    ckin = loopmeas.crossings(time, clock(time, ckin_edges))
    host = loopmeas.crossings(time, clock(time, ckin_edges + lag * PS))
    delay = loopmeas.input_to_host(ckin, host, PERIOD, 5 * NS, 25 * NS, time[-1])
    assert delay / PS == pytest.approx(expected, abs=0.05)


# =============================================================================
# Jitter with the dither of the pair
# =============================================================================

def uneven_delay(code):
    """5 ps a code, but 7 ps from 121 to 122."""
    if not 0 <= code <= 290:
        raise ValueError(f"code {code} lies outside the line")
    return (code * 5 + (2 if code >= 122 else 0)) * PS


def test_pair_step_is_the_delay_from_low_to_high():
    assert loopmeas.pair_step((121, 122), uneven_delay) / PS == pytest.approx(7)
    assert loopmeas.pair_step((122, 123), uneven_delay) / PS == pytest.approx(5)


@pytest.mark.parametrize("held", [121, 122])
def test_one_held_code_adds_the_step_either_side(held):
    step = loopmeas.pair_step((121, 122), uneven_delay)
    jitter, added = loopmeas.dithered_jitter(0.91 * PS, [held] * 9, (121, 122), step)
    assert added is True
    assert jitter / PS == pytest.approx(7.91)


@pytest.mark.parametrize("codes", [[121, 122, 122, 121], [122, 121, 121, 121]])
def test_both_codes_add_nothing(codes):
    jitter, added = loopmeas.dithered_jitter(6.33 * PS, codes, (121, 122), 7 * PS)
    assert added is False
    assert jitter / PS == pytest.approx(6.33)


@pytest.mark.parametrize("codes, step", [([123] * 4, 7 * PS), ([121, 123], 7 * PS), ([], 7 * PS),
                                         ([122] * 4, 0.0), ([122] * 4, float("nan"))])
def test_dither_off_the_pair_or_without_a_step_fails(codes, step):
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.dithered_jitter(1 * PS, codes, (121, 122), step)


@pytest.mark.parametrize("pair", [(290, 291), (-1, 0)])
def test_pair_step_off_the_line_fails(pair):
    with pytest.raises(loopmeas.MeasurementError, match="delay step"):
        loopmeas.pair_step(pair, uneven_delay)


@pytest.mark.parametrize("delay", [lambda code: -code * 5 * PS, lambda code: 600 * PS,
                                   lambda code: float("nan")])
def test_pair_step_that_does_not_rise_fails(delay):
    with pytest.raises(loopmeas.MeasurementError, match="not positive"):
        loopmeas.pair_step((121, 122), delay)


# =============================================================================
# Code, lock and power
# =============================================================================

def code_case(values):
    """Code register loading values[m] 150 ps after lclk edge m."""
    time = uneven_grid(len(values) * LCLK + 2 * NS, 10 * PS)
    lclk_edges = 50 * PS + LCLK * np.arange(len(values) + 2)
    code = stepped(time, lclk_edges[:len(values)] + 150 * PS, values)
    return time, code, lclk_edges


@pytest.mark.parametrize("values", [[140, 150, 150, 153, 150, 149, 150, 150, 150, 151, 160],
                                    [140, 150, 151, 150, 150, 150, 149, 150, 153, 150, 160]])
def test_code_spread_either_order(values):
    # Rising edges 2 to 10 see values 1 to 9. The 140 before the window and the
    # 160 that only a falling edge would see must both stay out.
    time, code, lclk_edges = code_case(values)
    start, stop = lclk_edges[2] - 1 * NS, lclk_edges[10] + 1.5 * NS
    wave = 0.6 + 0.6 * np.clip(4 * clock(time, lclk_edges, 1.0), -1, 1)
    rise = loopmeas.crossings(time, wave, 0.6)
    assert loopmeas.code_spread(time, code, rise, start, stop) == 4


def test_code_samples_round_to_integers():
    time, code, lclk_edges = code_case([150, 150.2, 150.8, 149.7, 151, 151, 151, 151, 151, 151])
    samples = loopmeas.code_samples(time, code, lclk_edges[1:10])
    assert list(samples) == [150, 150, 151, 150, 151, 151, 151, 151, 151]


@pytest.mark.parametrize("rise, fall, expected", [(1, None, True),
                                                  (12, None, False),
                                                  (1, 19.5, False),
                                                  (1, 12, False)])
def test_lock_held_through_window(rise, fall, expected):
    time = uneven_grid(30 * NS, 50 * PS)
    lock = np.where(time >= rise * NS, 1.2, 0.0)
    if fall is not None:
        lock[(time >= fall * NS) & (time < fall * NS + 0.3 * NS)] = 0.0
    threshold = np.full(time.size, 0.6)
    assert loopmeas.held_high(time, lock, threshold, 10 * NS, 20 * NS) is expected


def test_power_is_time_weighted():
    # 1000 samples at 20 mA for 1 ns, then 10 samples at 10 mA for 3 ns
    dense = np.linspace(0, 1 * NS, 1000)
    sparse = np.linspace(1 * NS + 1e-18, 4 * NS, 10)
    time = np.concatenate((dense, sparse))
    ivcc = np.where(time <= 1 * NS, 20e-3, 10e-3)
    power = ivcc * 2.5 + 2e-3 * 1.2
    mean = loopmeas.mean_power(time, power, 0.0, 4 * NS)
    assert mean * 1e3 == pytest.approx((20 * 1 + 10 * 3) / 4 * 2.5 + 2.4, rel=1e-6)
    mean = loopmeas.mean_power(time, power, 0.5 * NS, 2 * NS)
    assert mean * 1e3 == pytest.approx((20 * 0.5 + 10 * 1) / 1.5 * 2.5 + 2.4, rel=1e-6)


# =============================================================================
# Settling
# =============================================================================

@pytest.mark.parametrize("values, expected", [
    ([150, 170, 162, 162, 163, 164, 162, 163, 162, 163], 7),
    ([150, 164, 162, 162, 163, 170, 162, 163, 162, 163], 7),
    ([150, 162, 163, 162, 163, 162, 163, 162, 163, 162], 2)])
def test_settle_takes_the_latest_excursion(values, expected):
    instants = np.arange(1, len(values) + 1) * 10 * NS
    settled = loopmeas.settle_time(instants, np.array(values), 5 * NS, 162, 163)
    assert settled == pytest.approx(expected * 10 * NS - 5 * NS)


def test_settle_never_inside_band_fails():
    instants = np.arange(1, 6) * 10 * NS
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.settle_time(instants, np.array([150, 162, 163, 162, 170]), 5 * NS, 162, 163)


def test_settle_on_code_band_from_final_codes():
    values = [150, 151] * 4 + list(range(152, 162)) + [161, 162] * 6
    time, code, lclk_edges = code_case(values)
    step_at = lclk_edges[8] - 1 * NS
    settled = loopmeas.settle_on_code(time, code, lclk_edges, step_at,
                                      lclk_edges[19] - 0.5 * NS, time[-1])
    # value 161 first loads at edge 17; edge 18 is the first to sample it
    assert settled == pytest.approx(lclk_edges[18] - step_at, abs=0.01 * PS)


def test_settle_on_code_unsettled_window_fails():
    values = [150] * 4 + [160, 162] * 8
    time, code, lclk_edges = code_case(values)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.settle_on_code(time, code, lclk_edges, lclk_edges[3],
                                lclk_edges[10], time[-1])


def test_settle_on_error_per_lclk_cycle():
    # error of 50 ps after the step, 10 ps less each lclk cycle, then 2 ps
    lclk_edges = 20 * PS + LCLK * np.arange(30)
    ckpd = 0.1 * PS + PERIOD * np.arange(4 * 30)
    cycle = np.searchsorted(lclk_edges, ckpd, side="right") - 1
    per_cycle = np.concatenate(([0] * 5, [50, 40, 30, 20, 10], [2] * 30))[: lclk_edges.size]
    fb = ckpd + per_cycle[cycle] * PS
    starts, ends, means = loopmeas.error_per_cycle(ckpd, fb, lclk_edges, PERIOD, fb[-1] + NS)
    assert means[4:11] / PS == pytest.approx([0, 50, 40, 30, 20, 10, 2])
    step_at = lclk_edges[5] - 1 * NS
    settled = loopmeas.settle_on_error(ckpd, fb, lclk_edges, PERIOD, step_at,
                                       lclk_edges[15], lclk_edges[-1], 5 * PS, fb[-1] + NS)
    # cycle 9 averages 10 ps, so the band is reached at the end of cycle 10
    assert settled == pytest.approx(lclk_edges[11] - step_at)


# =============================================================================
# Command line
# =============================================================================

STEP_AT = 45 * NS
WINDOW  = ("20e-9", "44e-9")
SETTLE  = ("80e-9", "100e-9")
RIPPLE  = 7 * NS


def loop_waves(lock_drop=None, supply_sign=1.0, ckout_stop=None):
    time = uneven_grid(101 * NS, 5 * PS)
    ckin_edges = regular_edges(100 * PS, PERIOD, 101 * NS)
    wander = np.resize(np.array([0, 2, -3, 1, 4]) * PS, ckin_edges.size)
    ckpd_edges = ckin_edges + 30 * PS
    lclk_edges = 50 * PS + LCLK * np.arange(42)

    # code per lclk cycle: dither, step of eleven codes, dither
    values = [150, 151] * 9 + list(range(152, 163)) + [162, 163] * 6
    code = stepped(time, lclk_edges[:len(values)] + 150 * PS, values)

    ckout = clock(time, ckin_edges + 1.2 * NS + wander)
    if ckout_stop is not None:
        ckout[time > ckout_stop] = 0.4
    lock = np.where(time > 10 * NS, 1.2, 0.0)
    if lock_drop is not None:
        lock[(time > lock_drop) & (time < lock_drop + 1 * NS)] = 0.0
    ripple = 1e-3 * np.sin(2 * np.pi * time / RIPPLE)
    return {"time":  time,
            "ckin":  clock(time, ckin_edges),
            "ckout": ckout,
            "host":  clock(time, ckin_edges + 12 * PS),
            "ckpd":  clock(time, ckpd_edges),
            "fb":    clock(time, ckpd_edges - 40 * PS),
            "ivcc":  supply_sign * (18.4e-3 + ripple),
            "ivdd":  supply_sign * np.full(time.size, 2e-3),
            "vcc_v": np.full(time.size, 2.5),
            "vdd_v": np.full(time.size, 1.2),
            "code":  code,
            "lock":  lock,
            "lclk":  0.6 + 0.6 * np.clip(4 * clock(time, lclk_edges, 1.0), -1, 1)}


def write_waves(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]),
                   fmt="%.8e", delimiter="  ")
    return str(path)


@pytest.fixture(scope="module")
def good_file(tmp_path_factory):
    return write_waves(tmp_path_factory.mktemp("loop") / "loop.txt", loop_waves())


def run(capsys, path, *options):
    code = loopmeas.main([path, "--period", "625e-12", "--window", *WINDOW, *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, figures, err


def test_cli_prints_every_figure(good_file, capsys):
    code, figures, err = run(capsys, good_file, "--step-at", str(STEP_AT),
                             "--settle-window", *SETTLE)
    assert code == 0 and err == ""
    assert list(figures) == ["locked", "static_error_ps", "dj_pp_ps", "code_spread_steps",
                             "power_mw", "ckin_to_host_ps", "settle_ns"]
    assert figures["locked"] == "1"
    assert float(figures["static_error_ps"]) == pytest.approx(40, abs=0.05)
    assert float(figures["dj_pp_ps"]) == pytest.approx(7, abs=0.1)
    assert figures["code_spread_steps"] == "1"
    start, stop = (float(value) for value in WINDOW)
    phase = 2 * np.pi / RIPPLE
    ripple = (np.cos(phase * start) - np.cos(phase * stop)) / (phase * (stop - start))
    assert float(figures["power_mw"]) == pytest.approx((18.4 + ripple) * 2.5 + 2.4, abs=0.002)
    assert float(figures["ckin_to_host_ps"]) == pytest.approx(12, abs=0.05)
    # code 161 loads at lclk edge 27; edge 29 samples the first 162
    assert float(figures["settle_ns"]) == pytest.approx((50 * PS + 29 * LCLK - STEP_AT) / NS,
                                                        abs=1e-4)


def test_cli_without_step_omits_settling(good_file, capsys):
    code, figures, _ = run(capsys, good_file)
    assert code == 0 and "settle_ns" not in figures and len(figures) == 6


def test_cli_settle_on_error(good_file, capsys):
    code, figures, _ = run(capsys, good_file, "--step-at", str(STEP_AT),
                           "--settle-window", *SETTLE, "--settle-on", "error")
    # the static error of this file never moves, so the first cycle after the step counts
    assert code == 0
    assert float(figures["settle_ns"]) == pytest.approx((50 * PS + 19 * LCLK - STEP_AT) / NS,
                                                        abs=1e-4)


def test_cli_lock_drop_clears_locked(tmp_path, capsys):
    path = write_waves(tmp_path / "drop.txt", loop_waves(lock_drop=30 * NS))
    code, figures, _ = run(capsys, path)
    assert code == 0 and figures["locked"] == "0"


def test_cli_code_spread_clears_locked(good_file, capsys):
    # the lock window now takes in the code's move after the step
    code = loopmeas.main([good_file, "--period", "625e-12", "--window", "20e-9", "60e-9"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0 and figures["locked"] == "0" and int(figures["code_spread_steps"]) > 1


def test_cli_entry_point(good_file):
    result = subprocess.run([sys.executable, str(SCRIPT), good_file, "--period", "625e-12",
                             "--window", *WINDOW], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert result.returncode == 0 and result.stderr == ""
    assert float(figures["static_error_ps"]) == pytest.approx(40, abs=0.05)


# =============================================================================
# Inputs that must fail
# =============================================================================

def edited(good_file, tmp_path, edit):
    lines = Path(good_file).read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return str(path)


def replace_field(row, column, text):
    fields = row.split()
    fields[column] = text
    return " ".join(fields)


def drop_column(lines, column):
    return [" ".join(field for index, field in enumerate(line.split()) if index != column)
            for line in lines]


def patch(lines, rows):
    return lines[:3000] + rows + lines[3002:]


EDITS = {
    "missing vector":  lambda lines: drop_column(lines, 5),
    "nan":             lambda lines: patch(lines, [replace_field(lines[3000], 3, "nan"),
                                                   lines[3001]]),
    "non-numeric row": lambda lines: patch(lines, ["Warning: timestep too small",
                                                   lines[3000], lines[3001]]),
    "garbled field":   lambda lines: patch(lines, [replace_field(lines[3000], 2, "1.2.3"),
                                                   lines[3001]]),
    "short row":       lambda lines: patch(lines, [lines[3000].rsplit(None, 1)[0],
                                                   lines[3001]]),
    "time backwards":  lambda lines: patch(lines, [lines[3001], lines[3000]]),
    "no header":       lambda lines: lines[1:],
    "header only":     lambda lines: lines[:1],
    "empty":           lambda lines: [],
}


@pytest.mark.parametrize("case", list(EDITS))
def test_garbled_file_fails(good_file, tmp_path, capsys, case):
    path = edited(good_file, tmp_path, EDITS[case])
    code, figures, err = run(capsys, path)
    assert code != 0 and figures == {} and err.strip()


@pytest.mark.parametrize("options", [
    ["--window", "44e-9", "20e-9"],
    ["--window", "30e-9", "30e-9"],
    ["--window", "90e-9", "120e-9"],
    ["--window", "20e-9", "23e-9"],
    ["--period", "1250e-12"],
    ["--period", "nan"],
    ["--step-at", "85e-9", "--settle-window", "80e-9", "100e-9"],
    ["--step-at", "45e-9", "--settle-window", "50e-9", "70e-9"]])
def test_bad_window_or_period_fails(good_file, capsys, options):
    code = loopmeas.main([good_file, "--period", "625e-12", "--window", *WINDOW, *options])
    out, err = capsys.readouterr()
    assert code != 0 and out == "" and err.strip()


def test_missing_file_fails(tmp_path, capsys):
    code, figures, err = run(capsys, str(tmp_path / "absent.txt"))
    assert code != 0 and figures == {} and "absent.txt" in err


@pytest.mark.parametrize("variant", [{"supply_sign": -1.0}, {"ckout_stop": 30 * NS}])
def test_wrong_sign_or_stopped_clock_fails(tmp_path, capsys, variant):
    path = write_waves(tmp_path / "variant.txt", loop_waves(**variant))
    code, figures, err = run(capsys, path)
    assert code != 0 and figures == {} and err.strip()


def test_step_options_go_together(good_file, capsys):
    with pytest.raises(SystemExit) as exit_info:
        loopmeas.main([good_file, "--period", "625e-12", "--window", *WINDOW,
                       "--step-at", "45e-9"])
    assert exit_info.value.code != 0
    assert capsys.readouterr().out == ""


# =============================================================================
# Logic clock, moves and the detector
# =============================================================================

def divided_clock(divide, cycles=12, lag=180 * PS):
    ckin_edges = 80 * PS + PERIOD * np.arange(divide * cycles + 8)
    lclk_edges = ckin_edges[::divide][: cycles] + lag
    return ckin_edges, lclk_edges


def test_lclk_counts_sixteen():
    ckin, lclk = divided_clock(16)
    assert list(loopmeas.lclk_counts(ckin, lclk)) == [16] * 11


def test_lclk_counts_catch_a_divide_by_eight():
    ckin, lclk = divided_clock(8)
    assert list(loopmeas.lclk_counts(ckin, lclk)) == [8] * 11


@pytest.mark.parametrize("slip, expected", [(1, (16, 17)), (-1, (15, 16))])
def test_lclk_counts_catch_one_slipped_cycle(slip, expected):
    ckin, lclk = divided_clock(16)
    lclk[5:] += slip * PERIOD
    counts = loopmeas.lclk_counts(ckin, lclk)
    assert (counts.min(), counts.max()) == expected


@pytest.mark.parametrize("skew", [-2e-12, 0.0, 2e-12, 19e-12])
def test_lclk_counts_do_not_turn_on_an_edge_that_lands_on_the_input(skew):
    # every lclk edge on an input edge, the first one skewed by a few ps
    ckin, lclk = divided_clock(16)
    lclk = ckin[np.searchsorted(ckin, lclk)][:-1].copy()
    lclk[0] += skew
    assert list(loopmeas.lclk_counts(ckin, lclk)) == [16] * (lclk.size - 1)


def test_lclk_counts_need_two_input_edges():
    ckin, lclk = divided_clock(16)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.lclk_counts(ckin[:1], lclk)


def test_lclk_counts_need_two_edges():
    ckin, lclk = divided_clock(16)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.lclk_counts(ckin, lclk[:1])


def test_moves_are_placed_on_their_edge():
    # code loads 150 ps after each edge; value m holds after edge m
    values = [20, 20, 20, 131, 131, 131, 131, 131, 132, 132, 132, 132, 132, 133, 133]
    time, code, lclk_edges = code_case(values)
    codes = loopmeas.codes_per_cycle(time, code, lclk_edges[:len(values)], LCLK / 2)
    assert list(codes) == values
    assert loopmeas.code_moves(codes) == [(3, 20, 131), (8, 131, 132), (13, 132, 133)]


def test_code_after_the_last_edge_read_only_inside_the_data():
    values = [131, 131, 132]
    time, code, lclk_edges = code_case(values)
    last = lclk_edges[2]
    for end, expected in ((last + LCLK / 2 + 50 * PS, [131, 131, 132]),
                          (last + LCLK / 2 - 10 * PS, [131, 131])):
        inside = time <= end
        codes = loopmeas.codes_per_cycle(time[inside], code[inside], lclk_edges[:3], LCLK / 2)
        assert list(codes) == expected


def test_moves_down_and_back():
    codes = np.array([135, 135, 134, 134, 134, 135, 135])
    assert loopmeas.code_moves(codes) == [(2, 135, 134), (5, 134, 135)]


def test_pin_errors_sign():
    time, ckpd, fb, _ = pd_pins(-12 * PS)
    instants, errors = loopmeas.pin_errors(ckpd, fb, PERIOD, 2 * NS, time[-1])
    assert instants.min() > 2 * NS
    assert errors / PS == pytest.approx(np.full(errors.size, -12), abs=0.05)
    assert np.isin(np.round(instants / PS, 3), np.round(fb / PS, 3)).all()


def stepped_errors(per_cycle):
    """fb edges whose error takes per_cycle[j] ps in lclk cycle j."""
    lclk_edges = 20 * PS + LCLK * np.arange(len(per_cycle) + 1)
    fb_times = 300 * PS + PERIOD * np.arange(4 * len(per_cycle))
    cycle = np.searchsorted(lclk_edges, fb_times, side="right") - 1
    return lclk_edges, fb_times, np.asarray(per_cycle, dtype=float)[cycle] * PS


def test_decision_error_reads_the_samples_of_its_move():
    # samples at edges 4, 5 and 6 for the move at edge 8; the reach of two
    # input cycles sees only the cycle before each sample edge
    lclk_edges, fb_times, errors = stepped_errors([0, 0, 0, -9, -3, -6, -20, -20, 5, 5])
    error = loopmeas.decision_error((8, 131, 132), lclk_edges, fb_times, errors,
                                    (4, 3, 2), 2 * PERIOD)
    assert error / PS == pytest.approx((-9 - 3 - 6) / 3)


def test_decision_error_of_a_carry_down_is_one_edge_earlier():
    lclk_edges, fb_times, errors = stepped_errors([0, 0, 0, 9, 3, 6, 20, 20, -5, -5])
    carry = loopmeas.decision_error((9, 130, 129), lclk_edges, fb_times, errors,
                                    (4, 3, 2), 2 * PERIOD)
    plain = loopmeas.decision_error((9, 131, 130), lclk_edges, fb_times, errors,
                                    (4, 3, 2), 2 * PERIOD)
    assert carry / PS == pytest.approx(6)
    assert plain / PS == pytest.approx((3 + 6 + 20) / 3)


def test_decision_error_without_samples_fails():
    lclk_edges, fb_times, errors = stepped_errors([0, 0, 0, -9, -3, -6, -20, -20])
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.decision_error((3, 20, 131), lclk_edges, fb_times, errors, (4, 3, 2),
                                2 * PERIOD)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.decision_error((8, 131, 132), lclk_edges, fb_times[:12], errors[:12],
                                (4, 3, 2), 2 * PERIOD)


@pytest.mark.parametrize("move, error, offset, expected", [
    ((8, 131, 132), -5 * PS, 0.0, True),       # fb early, code up
    ((8, 131, 130), -5 * PS, 0.0, False),      # fb early, code down
    ((8, 131, 130), 5 * PS, 0.0, True),        # fb late, code down
    ((8, 131, 132), 5 * PS, 0.0, False),       # fb late, code up
    ((8, 131, 132), 1 * PS, -2 * PS, True),    # late at the pins, early at the flip point
    ((8, 131, 132), -1 * PS, 2 * PS, False)])
def test_follows_detector(move, error, offset, expected):
    assert loopmeas.follows_detector(move, error, offset) is expected


def test_follows_detector_needs_a_move():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.follows_detector((8, 131, 131), -5 * PS, 0.0)


@pytest.mark.parametrize("move, error, offset, expected", [
    ((8, 185, 186), 0.04 * PS, 0.0, "unresolved"),     # fast window run, third move
    ((8, 185, 184), 0.55 * PS, 0.0, "follows"),
    ((8, 185, 186), 0.55 * PS, 0.0, "against"),
    ((8, 185, 186), 0.1 * PS, -0.5 * PS, "follows"),    # offset moves the flip point
    ((8, 185, 184), -0.1 * PS, 0.5 * PS, "follows"),
    ((8, 185, 186), 0.5 * PS, -0.4 * PS, "unresolved")])
def test_move_verdict(move, error, offset, expected):
    assert loopmeas.move_verdict(move, error, offset, 0.25 * PS) == expected


def test_move_verdict_with_no_band_is_the_sign():
    assert loopmeas.move_verdict((8, 185, 186), 0.04 * PS, 0.0, 0.0) == "against"
    assert loopmeas.move_verdict((8, 185, 186), -0.04 * PS, 0.0, 0.0) == "follows"


def test_move_verdict_needs_a_move_and_a_band():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.move_verdict((8, 185, 185), 0.0, 0.0, 0.25 * PS)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.move_verdict((8, 185, 186), 0.0, 0.0, -0.25 * PS)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.move_verdict((8, 185, 186), 0.0, 0.0, float("nan"))


@pytest.mark.parametrize("drop, expected", [(None, (12, True)), (19.5, (12, False))])
def test_held_from_rise(drop, expected):
    time = uneven_grid(30 * NS, 50 * PS)
    lock = np.where(time >= 12 * NS, 1.2, 0.0)
    if drop is not None:
        lock[(time >= drop * NS) & (time < drop * NS + 0.3 * NS)] = 0.0
    rise, held = loopmeas.held_from_rise(time, lock, 0.6, 25 * NS)
    assert rise / NS == pytest.approx(expected[0], abs=0.06) and held is expected[1]


def test_held_from_rise_never_high():
    time = uneven_grid(30 * NS, 50 * PS)
    assert loopmeas.held_from_rise(time, np.zeros(time.size), 0.6, 25 * NS) == (None, False)


# =============================================================================
# Decisions in lock
# =============================================================================

@pytest.mark.parametrize("move, edge", [((9, 130, 129), 8),     # carry down
                                        ((9, 131, 130), 9),
                                        ((9, 129, 130), 9),     # carry up
                                        ((9, 131, 131), 9)])    # kept code
def test_decision_edge(move, edge):
    assert loopmeas.decision_edge(move) == edge


def test_decision_error_of_a_kept_code():
    lclk_edges, fb_times, errors = stepped_errors([0, 0, 0, -9, -3, -6, -20, -20, 5, 5])
    error = loopmeas.decision_error((8, 131, 131), lclk_edges, fb_times, errors,
                                    (4, 3, 2), 2 * PERIOD)
    assert error / PS == pytest.approx((-9 - 3 - 6) / 3)


@pytest.mark.parametrize("code, error, offset, expected", [
    (122, -3 * PS, 0.0, "follows"),        # fb early at the top code: outward, held
    (121, 3 * PS, 0.0, "follows"),         # fb late at the bottom code: outward, held
    (122, 3 * PS, 0.0, "against"),         # the vote points in, so the code should move
    (121, -3 * PS, 0.0, "against"),
    (122, 1 * PS, -2 * PS, "follows"),     # the offset turns the sign
    (122, 0.1 * PS, 0.0, "unresolved")])
def test_held_verdict(code, error, offset, expected):
    assert loopmeas.held_verdict(code, (121, 122), error, offset, 0.25 * PS) == expected


def test_held_verdict_needs_a_code_of_the_pair_and_a_band():
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.held_verdict(123, (121, 122), 3 * PS, 0.0, 0.25 * PS)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.held_verdict(122, (121, 122), 3 * PS, 0.0, float("nan"))


def schedule_moves(plan):
    """Moves of a code that changes to plan[edge] at each listed edge."""
    moves, code = [], None
    for edge in sorted(plan):
        if code is not None:
            moves.append((edge, code, plan[edge]))
        code = plan[edge]
    return moves


def test_decisions_after_lock_on_schedule():
    moves = schedule_moves({2: 123, 7: 122, 12: 121, 17: 122, 22: 121, 27: 122})
    found = loopmeas.decisions_after(moves, 17, 2, 30, 5, 3)
    assert found == [(22, (22, 122, 121)), (27, (27, 121, 122))]


def test_decisions_after_a_carry_down_lock():
    # The reversal decided at edge 16 points the idle mux first, so 120 to 119
    # shows at 17, and so does the carry down decided at 27.
    moves = [(7, 118, 119), (12, 119, 120), (17, 120, 119), (22, 119, 120), (28, 120, 119)]
    found = loopmeas.decisions_after(moves, 16, 2, 30, 5, 3)
    assert found == [(22, (22, 119, 120)), (27, (28, 120, 119))]


def test_decisions_after_lock_with_a_kept_code():
    moves = schedule_moves({2: 123, 7: 122, 12: 121, 17: 122, 25: 121})
    found = loopmeas.decisions_after(moves, 17, 2, 30, 5, 3)
    assert found == [(22, None), (25, (25, 122, 121))]


@pytest.mark.parametrize("moves, lock_edge, last_edge", [
    ([(7, 122, 121), (12, 121, 122), (19, 122, 121), (24, 121, 122)], 12, 30),  # stray
    ([(7, 122, 121), (12, 121, 122), (17, 122, 121)], 12, 20),                  # run too short
    ([(7, 122, 121), (12, 121, 122)], 10, 30)])                                 # no lock move
def test_decisions_after_lock_off_schedule_fail(moves, lock_edge, last_edge):
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.decisions_after(moves, lock_edge, 2, last_edge, 5, 3)


# =============================================================================
# Hold at the computed code and the start outside its pair
# =============================================================================

@pytest.mark.parametrize("lag", [-12, 7])
def test_hold_error_sign_and_size(lag):
    time, ckpd, fb, _ = pd_pins(lag * PS)
    error = loopmeas.hold_error(ckpd, fb, PERIOD, 10 * NS, 16 * NS, 4)
    assert error / PS == pytest.approx(lag, abs=0.05)


def test_hold_error_swapped_pins():
    time, ckpd, fb, _ = pd_pins(7 * PS)
    assert loopmeas.hold_error(fb, ckpd, PERIOD, 10 * NS, 16 * NS, 4) / PS == \
        pytest.approx(-7, abs=0.05)


def test_hold_error_reads_only_its_span():
    # 10 ps late before 12 ns, 2 ps early from then on
    ckpd = 50 * PS + PERIOD * np.arange(40)
    fb = ckpd + np.where(ckpd < 12 * NS, 10 * PS, -2 * PS)
    error = loopmeas.hold_error(ckpd, fb, PERIOD, 12 * NS, 20 * NS, 4)
    assert error / PS == pytest.approx(-2)


def test_hold_error_with_too_few_edges_fails():
    time, ckpd, fb, _ = pd_pins(7 * PS)
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.hold_error(ckpd, fb, PERIOD, 10 * NS, 11.5 * NS, 4)


def linear_delay(code):
    if not 0 <= code <= 290:
        raise ValueError(f"code {code} lies outside the line")
    return code * 5 * PS


@pytest.mark.parametrize("error, offset, expected", [
    (-3, 0.0, (122, 123, 120)),       # fb early: pair above, start two below it
    (2, 0.0, (121, 122, 124)),        # fb late: pair below, start two above it
    (-12, 0.0, (124, 125, 122)),      # two codes off
    (12, 0.0, (119, 120, 122)),
    (1, -3, (122, 123, 120)),         # the offset turns the sign
    (0.2, 0.0, (121, 123, 124)),      # on the code: both pairs, start outside both
    (-0.2, 0.0, (121, 123, 120))])
def test_lock_span(error, offset, expected):
    found = loopmeas.lock_span(122, error * PS, offset * PS, 0.25 * PS, linear_delay)
    assert found == expected


def test_lock_span_on_uneven_steps():
    # a 1 ps step above code 122 and 8 ps after it
    steps = {120: 0.0, 121: 3.0, 122: 9.0, 123: 10.0, 124: 18.0}

    def delay(code):
        return steps[code] * PS

    assert loopmeas.lock_span(122, -0.5 * PS, 0.0, 0.25 * PS, delay) == (122, 123, 120)
    assert loopmeas.lock_span(122, -2 * PS, 0.0, 0.25 * PS, delay) == (123, 124, 121)
    assert loopmeas.lock_span(122, 5 * PS, 0.0, 0.25 * PS, delay) == (121, 122, 124)
    assert loopmeas.lock_span(122, 7 * PS, 0.0, 0.25 * PS, delay) == (120, 121, 123)


@pytest.mark.parametrize("code, error", [(288, -40), (2, 40), (122, -200), (122, float("nan"))])
def test_lock_span_off_the_line_or_garbled_fails(code, error):
    with pytest.raises(loopmeas.MeasurementError):
        loopmeas.lock_span(code, error * PS, 0.0, 0.25 * PS, linear_delay)


@pytest.mark.parametrize("code, expected", [(120, 1), (119, 2), (121, 0), (122, 0), (123, 1),
                                            (125, 3)])
def test_outside_codes(code, expected):
    assert loopmeas.outside_codes(code, (121, 122)) == expected


@pytest.mark.parametrize("move, expected", [((8, 120, 121), True), ((8, 123, 122), True),
                                            ((8, 120, 119), False), ((8, 123, 124), False),
                                            ((8, 121, 122), False), ((8, 122, 123), False)])
def test_toward_pair(move, expected):
    assert loopmeas.toward_pair(move, (121, 122)) is expected


# =============================================================================
# The logic's own checks
# =============================================================================

def test_check_line_of_a_drawn_log_fails():
    lines = loopmeas.check_errors(loopmeas.read_log(CASES / "loop_checks.log"))
    assert lines == ["check error: 41250000: tracking shift of more than one step "
                     "(code 12.3, other 13)"]
    assert loopmeas.checks_reason(lines).endswith(lines[0])


def test_clean_log_has_no_check_lines():
    assert loopmeas.check_errors(loopmeas.read_log(CASES / "loop_clean.log")) == []


def test_check_lines_are_found_after_other_output_on_their_line():
    text = (" Reference value :  3.20000e-08check error: 32000: code out of range "
            "(code 29.9, other 30)\n"
            "No. of Data Rows : 1\ncheck error: 52000: idle tap out of place\n"
            "check warning: not counted\n")
    assert loopmeas.check_errors(text) == [
        "check error: 32000: code out of range (code 29.9, other 30)",
        "check error: 52000: idle tap out of place"]


def test_check_reason_shows_the_first_two_lines():
    lines = [f"check error: {t}: code out of range" for t in (10, 20, 30)]
    reason = loopmeas.checks_reason(lines)
    assert reason.startswith("the logic printed 3 check error lines, first: ")
    assert lines[0] in reason and lines[1] in reason and lines[2] not in reason
    with pytest.raises(ValueError):
        loopmeas.checks_reason([])


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(loopmeas.MeasurementError, match="cannot read"):
        loopmeas.read_log(tmp_path / "loop.log")
    (tmp_path / "loop.log").write_text("\n  \n")
    with pytest.raises(loopmeas.MeasurementError, match="empty"):
        loopmeas.read_log(tmp_path / "loop.log")
