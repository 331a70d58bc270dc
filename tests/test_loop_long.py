# =============================================================================
# test_loop_long.py           known answers for the long loop run's readings
# =============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("loop_long", ROOT / "benches" / "loop_long.py")
loop_long = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_long)

from loopmeas import MeasurementError  # noqa: E402

PS      = 1e-12
NS      = 1e-9
PERIOD  = 625 * PS
LCLK    = 16 * PERIOD
STEP_AT = 300 * NS


# =============================================================================
# Lock at the end
# =============================================================================

def lock_waves(lock, first_edge=250 * NS):
    """lclk edges every LCLK from first_edge; edge i sets lock[i] 1 ns later."""
    edges = first_edge + LCLK * np.arange(len(lock))
    time = np.arange(0, edges[-1] + LCLK, 20 * PS)
    lclk_phase = (time - first_edge) / LCLK
    signal = np.full(time.size, float(lock[0]))
    for edge, before, after in zip(edges[1:], lock[:-1], lock[1:]):
        signal += (after - before) * np.clip((time - edge - 1 * NS) / (50 * PS), 0, 1)
    return {
        "time":   time,
        "lock_v": signal,
        "lclk_v": 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * lclk_phase)),
        "vdd_v":  np.full(time.size, 1.2),
    }


def test_lock_held_through_the_tail_reads_one():
    waves = lock_waves([1] * 5 + [0] * 10 + [1] * 12)
    assert loop_long.lock_at_end(waves, STEP_AT) == 1


def test_lock_dropped_in_the_tail_reads_zero():
    waves = lock_waves([1] * 5 + [0] * 10 + [1] * 8 + [0] + [1] * 3)
    assert loop_long.lock_at_end(waves, STEP_AT) == 0


def test_lock_that_rises_one_edge_late_reads_zero():
    waves = lock_waves([1] * 5 + [0] * 13 + [1] * 9)
    assert loop_long.lock_at_end(waves, STEP_AT) == 0


def test_tail_before_the_step_fails():
    waves = lock_waves([1] * 15, first_edge=150 * NS)
    with pytest.raises(MeasurementError, match="before two decisions"):
        loop_long.lock_at_end(waves, STEP_AT)


def test_lock_in_volts_of_the_wrong_rail_fails():
    waves = lock_waves([1] * 5 + [0] * 10 + [1] * 12)
    waves["lock_v"] = 2.5 * waves["lock_v"]
    with pytest.raises(MeasurementError, match="outside 0 and 1"):
        loop_long.lock_at_end(waves, STEP_AT)


def test_missing_lock_vector_fails():
    waves = lock_waves([1] * 27)
    del waves["lock_v"]
    with pytest.raises(MeasurementError, match="lock_v"):
        loop_long.lock_at_end(waves, STEP_AT)


# =============================================================================
# Model against transistors
# =============================================================================

def test_difference_is_taken_against_the_transistor_run():
    assert loop_long.difference_pct(780.0, 650.0) == pytest.approx(20.0)
    assert loop_long.difference_pct(650.0, 780.0) == pytest.approx(16.667, abs=1e-3)


def test_difference_of_a_doubled_time():
    assert loop_long.difference_pct(1300.0, 650.0) == pytest.approx(100.0)
    assert loop_long.difference_pct(325.0, 650.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(780.0, 0.0), (780.0, -650.0),
                                               (780.0, math.nan), (0.0, 650.0)])
def test_difference_of_a_bad_time_fails(model, transistor):
    with pytest.raises(MeasurementError):
        loop_long.difference_pct(model, transistor)


# =============================================================================
# Schedule
# =============================================================================

def test_step_follows_lock_by_cycles_on_a_quarter_phase():
    schedule = loop_long.Schedule(2, 780.0)
    earliest = loop_long.loop.lclk_edge_time(1 + loop_long.settle.LOCK_BY)
    assert earliest <= schedule.step_at < earliest + PERIOD
    assert (schedule.step_at - PERIOD / 4) / PERIOD % 1 == pytest.approx(0.25)
    assert schedule.step_period == pytest.approx(650 * PS)
    assert loop_long.Schedule(1, 780.0).step_period == pytest.approx(675 * PS)


def test_stop_bound_scales_with_the_model():
    schedule = loop_long.Schedule(2, 780.0)
    lclk = 16 * 650 * PS
    assert schedule.limit_cycles == math.ceil(1.5 * 75) + 11 + 10
    assert schedule.stop - schedule.step_at == pytest.approx(schedule.limit_cycles * lclk)
    doubled = loop_long.Schedule(2, 1560.0)
    assert doubled.limit_cycles - schedule.limit_cycles == pytest.approx(1.5 * 75, abs=1)


@pytest.mark.parametrize("model", [0.0, -780.0, math.nan, math.inf])
def test_stop_bound_of_a_bad_model_time_fails(model):
    with pytest.raises(MeasurementError):
        loop_long.Schedule(2, model)


# =============================================================================
# Figures of a whole run
# =============================================================================

def run_waves(schedule, codes, lock, first_lclk=40 * NS):
    """Input, detector pins and logic of a run whose lclk edge i sets codes[i] and lock[i]."""
    clock = schedule.clock
    edges = clock.time_of(16 * np.arange(len(codes)) + (first_lclk - PERIOD / 4) / PERIOD)
    time = np.arange(0, edges[-1] + 0.8 * LCLK, 20 * PS)
    phase = clock.phase(time)
    lclk_phase = (clock.phase(time) - clock.phase(first_lclk)) / 16

    def held(values):
        signal = np.full(time.size, float(values[0]))
        for edge, before, after in zip(edges[1:], values[:-1], values[1:]):
            signal += (after - before) * np.clip((time - edge - 1 * NS) / (50 * PS), 0, 1)
        return signal

    waves = {
        "time":   time,
        "ckin":   0.4 * np.sin(2 * np.pi * phase),
        "ckpd":   0.4 * np.sin(2 * np.pi * clock.phase(time - 30 * PS)),
        "fb":     0.4 * np.sin(2 * np.pi * clock.phase(time - 32 * PS)),
        "code_v": held(codes),
        "lock_v": held(lock),
        "lost_v": np.zeros(time.size),
        "lclk_v": 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * lclk_phase)),
        "vdd_v":  np.full(time.size, 1.2),
    }
    return waves, edges


def stepped_run(schedule):
    """Preset 122 on edge 3, lock in 122/123, step, dead band, moves up to 133/134."""
    before = int(np.searchsorted(schedule.clock.time_of(
        16 * np.arange(60) + (40 * NS - PERIOD / 4) / PERIOD), schedule.step_at))
    codes = ([0, 0] + [122, 123] * 40)[:before]
    lock = [0] * 13 + [1] * (before - 13)
    codes += [codes[-1]] * 24
    lock += [1] * 24
    for code in range(124, 135):
        codes += [code] * 5
        lock += [0] * 5
    codes += [134, 133] * 25
    lock += [1] * 50
    return codes, lock


def test_figures_of_an_upward_step():
    schedule = loop_long.Schedule(2, 780.0)
    codes, lock = stepped_run(schedule)
    waves, edges = run_waves(schedule, codes, lock)
    found = loop_long.figures(waves, schedule, 780.0, [])
    entry = edges[codes.index(133)] - schedule.step_at
    assert found["settled"] == 1, found["reason"]
    assert found["pair_before"] == (122, 123)
    assert found["pair_after"] == (133, 134)
    assert found["settle_ns"] == pytest.approx(entry / NS, abs=0.01)
    assert found["settle_error_pct"] == pytest.approx(abs(780.0 / (entry / NS) - 1) * 100,
                                                      abs=0.01)
    assert found["lock_end"] == 1 and found["lost_seen"] == 0


def test_figures_of_a_run_that_never_settles_fail():
    schedule = loop_long.Schedule(2, 780.0)
    codes, lock = stepped_run(schedule)
    codes = codes[:-50] + [134, 136] * 25
    waves, _ = run_waves(schedule, codes, lock)
    with pytest.raises(MeasurementError, match="no pair is kept"):
        loop_long.figures(waves, schedule, 780.0, [])


def test_figures_of_a_run_whose_logic_printed_a_check_line():
    schedule = loop_long.Schedule(2, 780.0)
    codes, lock = stepped_run(schedule)
    waves, _ = run_waves(schedule, codes, lock)
    line = "check error: 812000: code left the locked pair (code 13.3, other 14)"
    found = loop_long.figures(waves, schedule, 780.0, [line])
    assert found["settled"] == 0 and found["check_errors"] == 1
    assert found["reason"].endswith(line)
    assert found["pair_after"] == (133, 134)
    clean = loop_long.figures(waves, schedule, 780.0, [])
    assert clean["settled"] == 1 and clean["check_errors"] == 0
