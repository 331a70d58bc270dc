# =============================================================================
# test_settle.py              known-answer tests of the settling run
# =============================================================================

import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settle)

PS          = 1e-12
NS          = 1e-9
PERIOD      = 625 * PS
STEP_PERIOD = 650 * PS
LCLK        = 16 * PERIOD
RELEASE     = 10 * NS
STEP_AT     = RELEASE + 25 * LCLK + 0.3 * NS
PIN_DELAY   = 1 * NS


# =============================================================================
# Synthetic run
# =============================================================================

def synthetic_waves(codes, lock, lost=None, error_before=2 * PS, error_after=-3 * PS,
                    step_period=STEP_PERIOD, drop=()):
    """Waveforms whose lclk edge i sets codes[i], lock[i] and lost[i] a pin delay later."""
    count = len(codes)
    clock = settle.InputClock(PERIOD, step_period, STEP_AT, PERIOD / 4)
    lclk_edges = clock.time_of(16 * np.arange(count)) + 0.2 * NS
    stop = lclk_edges[-1] + 0.8 * LCLK
    time = np.arange(0, stop, 20 * PS)
    phase = clock.phase(time)

    error = np.where(time < STEP_AT, error_before, error_after)
    ckpd_phase = clock.phase(time - 30 * PS)
    fb_phase = clock.phase(time - 30 * PS - error)
    lclk_phase = clock.phase(time - 0.2 * NS) / 16

    def held(values):
        signal = np.full(time.size, float(values[0]))
        for edge, before, after in zip(lclk_edges[1:], values[:-1], values[1:]):
            fraction = np.clip((time - edge - PIN_DELAY) / (50 * PS), 0, 1)
            signal += (after - before) * fraction
        return signal

    lost = [0] * count if lost is None else lost
    waves = {
        "time":   time,
        "ckin":   0.4 * np.sin(2 * np.pi * phase),
        "ckpd":   0.4 * np.sin(2 * np.pi * ckpd_phase),
        "fb":     0.4 * np.sin(2 * np.pi * fb_phase),
        "code_v": held(codes),
        "lock_v": held(lock),
        "lost_v": held(lost),
        "lclk_v": 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * lclk_phase)),
        "vdd_v":  np.full(time.size, 1.2),
    }
    for name in drop:
        del waves[name]
    return waves, lclk_edges


def schedule(step_period=STEP_PERIOD):
    return SimpleNamespace(period=PERIOD, step_period=step_period, step_at=STEP_AT)


def edges_before_step():
    return int(math.ceil((STEP_AT - 0.2 * NS) / LCLK))


def upward_run(overshoot=False):
    """Dither 135/136, step, dead band, moves up to 145/146, dither there."""
    before = edges_before_step()
    codes = [0, 0, 0] + [135, 136] * 40
    codes = codes[:before]
    lock = [0] * 16 + [1] * (before - 16)

    after_codes = [codes[-1]] * 24
    after_lock = [1] * 24
    path = list(range(137, 147)) if not overshoot else list(range(137, 148)) + [146, 145]
    for code in path:
        after_codes += [code] * 5
        after_lock += [0] * 5
    tail = [146, 145] * 6 if not overshoot else [146, 147] * 6
    after_codes += [code for code in tail for _ in range(5)]
    after_lock += [1] * (5 * len(tail))
    return codes + after_codes, lock + after_lock


def entry_edge(codes, edges, pair):
    """Edge that set the first code of the final run inside pair."""
    inside = np.isin(codes, pair)
    last_out = np.nonzero(~inside)[0][-1]
    return edges[last_out + 1]


# =============================================================================
# Settling time and pairs
# =============================================================================

def test_upward_step_settles_into_new_pair():
    codes, lock = upward_run()
    waves, edges = synthetic_waves(codes, lock)
    found = settle.figures(waves, schedule(), RELEASE, [])
    expected = entry_edge(np.array(codes), edges, [145, 146]) - STEP_AT
    assert found["settled"] == 1, found["reason"]
    assert found["start_pair"] == (135, 136)
    assert found["end_pair"] == (145, 146)
    assert found["settle_ns"] == pytest.approx(expected / NS, abs=0.01)
    assert found["lost_seen"] == 0


def test_code_that_leaves_its_pair_is_timed_from_its_last_entry():
    codes, lock = upward_run(overshoot=True)
    waves, edges = synthetic_waves(codes, lock)
    found = settle.figures(waves, schedule(), RELEASE, [])
    first_entry = edges[codes.index(146)] - STEP_AT
    expected = entry_edge(np.array(codes), edges, [146, 147]) - STEP_AT
    assert found["end_pair"] == (146, 147)
    assert found["settle_ns"] == pytest.approx(expected / NS, abs=0.01)
    assert found["settle_ns"] > first_entry / NS + 10


def test_kept_pair_both_directions():
    edges = np.arange(40) * LCLK
    step_at = 2.5 * LCLK
    up = np.array([50, 51] + list(range(50, 60)) + [60, 59] * 14)
    down = 110 - up
    low, entry = settle.kept_pair(edges, up, step_at, edges[-6])
    assert (low, entry) == (59, edges[11])
    low, entry = settle.kept_pair(edges, down, step_at, edges[-6])
    assert (low, entry) == (50, edges[11])


def test_kept_pair_of_one_final_code_takes_the_earlier_neighbour():
    edges = np.arange(30) * LCLK
    codes = np.array([20, 21, 22, 23, 24, 23] + [24] * 24)
    low, entry = settle.kept_pair(edges, codes, 0.5 * LCLK, edges[-6])
    assert (low, entry) == (23, edges[3])


def test_kept_pair_refuses_a_wide_end():
    edges = np.arange(30) * LCLK
    codes = np.array([20] * 20 + [21, 23] * 5)
    assert settle.kept_pair(edges, codes, 0.5 * LCLK, edges[-6]) is None


def test_downward_move_is_not_settled():
    codes, lock = upward_run()
    before = edges_before_step()
    codes = codes[:before] + [270 - code for code in codes[before:]]
    waves, _ = synthetic_waves(codes, lock)
    found = settle.figures(waves, schedule(), RELEASE, [])
    assert found["settled"] == 0
    assert found["end_pair"] == (124, 125)
    assert "not above" in found["reason"]


def test_lost_fails_the_run():
    codes, lock = upward_run()
    lost = [0] * len(codes)
    lost[edges_before_step() + 40] = 1
    waves, _ = synthetic_waves(codes, lock, lost)
    found = settle.figures(waves, schedule(), RELEASE, [])
    assert found["lost_seen"] == 1
    assert found["settled"] == 0
    assert "lost" in found["reason"]


def test_lock_dropped_at_the_end_fails_the_run():
    codes, lock = upward_run()
    lock[-3] = 0
    waves, _ = synthetic_waves(codes, lock)
    found = settle.figures(waves, schedule(), RELEASE, [])
    assert found["settled"] == 0
    assert "last two decisions" in found["reason"]


def test_unlocked_before_the_step_fails_the_run():
    codes, lock = upward_run()
    before = edges_before_step()
    lock[before - 3] = 0
    waves, _ = synthetic_waves(codes, lock)
    found = settle.figures(waves, schedule(), RELEASE, [])
    assert found["settled"] == 0
    assert "before the step" in found["reason"]


def test_check_lines_of_the_logic_fail_the_run():
    codes, lock = upward_run()
    waves, _ = synthetic_waves(codes, lock)
    log = (CASES / "loop_checks.log").read_text()
    found = settle.figures(waves, schedule(), RELEASE, settle.loopmeas.check_errors(log))
    assert found["settled"] == 0 and found["check_errors"] == 1
    assert found["reason"] == ("the logic printed 1 check error line, first: check error: "
                               "41250000: tracking shift of more than one step (code 12.3, "
                               "other 13)")
    assert found["end_pair"] == (145, 146)


def test_clean_log_leaves_the_run_settled():
    codes, lock = upward_run()
    waves, _ = synthetic_waves(codes, lock)
    log = (CASES / "loop_clean.log").read_text()
    found = settle.figures(waves, schedule(), RELEASE, settle.loopmeas.check_errors(log))
    assert found["settled"] == 1 and found["check_errors"] == 0
    assert "check_errors = 0" in settle.report(found)


def test_check_lines_are_named_beside_other_failures():
    codes, lock = upward_run()
    lock[-3] = 0
    waves, _ = synthetic_waves(codes, lock)
    lines = ["check error: 10: code out of range (code 29.9, other 30)",
             "check error: 20: idle tap out of place (code 29.9, other 30)",
             "check error: 30: code out of range (code 29.9, other 30)"]
    found = settle.figures(waves, schedule(), RELEASE, lines)
    assert found["check_errors"] == 3
    first, second = found["reason"].split("; ")
    assert "last two decisions" in first
    assert second == ("the logic printed 3 check error lines, first: " + lines[0] + " | "
                      + lines[1])


# =============================================================================
# Phase error and period
# =============================================================================

def test_phase_error_before_and_after_with_sign():
    codes, lock = upward_run()
    waves, _ = synthetic_waves(codes, lock, error_before=4 * PS, error_after=-7 * PS)
    found = settle.figures(waves, schedule(), RELEASE, [])
    assert found["error_before_ps"] == pytest.approx(4, abs=0.1)
    assert found["error_after_ps"] == pytest.approx(-7, abs=0.1)


def test_wrong_step_period_fails():
    codes, lock = upward_run()
    waves, _ = synthetic_waves(codes, lock, step_period=637.5 * PS)
    with pytest.raises(settle.MeasurementError, match="period after"):
        settle.figures(waves, schedule(), RELEASE, [])


def test_missing_vector_fails():
    codes, lock = upward_run()
    waves, _ = synthetic_waves(codes, lock, drop=("fb",))
    with pytest.raises(settle.MeasurementError, match="fb"):
        settle.figures(waves, schedule(), RELEASE, [])


def test_garbled_waveform_file_fails():
    with pytest.raises(settle.MeasurementError):
        settle.load_waves(CASES / "settle_garbled.txt")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(settle.MeasurementError):
        settle.load_waves(tmp_path / "waves.txt")


# =============================================================================
# Input clock
# =============================================================================

def test_clock_phase_steps_its_period():
    clock = settle.InputClock(PERIOD, STEP_PERIOD, 100 * NS, PERIOD / 4)
    assert clock.phase(PERIOD / 4) == pytest.approx(0)
    assert clock.phase(100 * NS + 10 * STEP_PERIOD) == pytest.approx(clock.step_phase + 10)
    phases = np.array([3.0, 159.5, 160.0, 200.25])
    assert clock.phase(clock.time_of(phases)) == pytest.approx(phases)


def test_clock_pwl_crosses_on_whole_and_half_phases():
    clock = settle.InputClock(PERIOD, STEP_PERIOD, 20 * NS, PERIOD / 4)
    positive, negative = clock.pwl(40 * NS, -0.3, 0.3, 66.7 * PS)
    grid = np.arange(0, 40 * NS, 1 * PS)
    difference = (np.interp(grid, *zip(*positive)) - np.interp(grid, *zip(*negative)))
    rising = settle.loopmeas.crossings(grid, difference, 0.0, "rise")
    falling = settle.loopmeas.crossings(grid, difference, 0.0, "fall")
    assert clock.phase(rising) == pytest.approx(np.arange(rising.size), abs=1e-3)
    assert clock.phase(falling) == pytest.approx(np.arange(falling.size) + 0.5, abs=1e-3)
    assert np.diff(rising)[-1] == pytest.approx(STEP_PERIOD, abs=0.01 * PS)


def test_edge_sharpness_gives_the_edge_asked():
    for edge in (40 * PS, 60 * PS, 90 * PS):
        k = settle.edge_sharpness(edge, PERIOD)
        x = np.linspace(-0.25, 0.25, 200001)
        shape = np.tanh(k * np.sin(2 * np.pi * x)) / np.tanh(k)
        low, high = np.interp([-0.6, 0.6], shape, x)
        assert (high - low) * PERIOD == pytest.approx(edge, rel=1e-3)


# =============================================================================
# Parameter file and logic pins
# =============================================================================

def test_parameter_file_reads():
    parameters = settle.read_parameters(CASES / "settle_params.txt")
    taps = settle.tap_delays(parameters)
    assert taps[0] == pytest.approx(41.4)
    assert taps[29] == pytest.approx(2018.8)
    weights = settle.region_weights(parameters)
    assert weights[0][3] == pytest.approx(0.332)
    assert weights[3][10] == pytest.approx(1.0)
    assert settle.region_offsets(parameters) == {1: 1.5, 3: -2.0}
    assert settle.bias_nodes(parameters)["vbt"] == pytest.approx(1.03691)
    assert settle.scalar(parameters, "divider_latency_ps") == pytest.approx(210.2)


def test_garbled_parameter_file_fails(tmp_path):
    good = (CASES / "settle_params.txt").read_text()

    def change(pattern, replacement):
        text, count = re.subn(pattern, replacement, good)
        assert count == 1
        return text

    cases = {
        "value":   change(r"tap_ps +5 +271.9", "tap_ps 5 27l.9"),
        "twice":   good + "tap_ps 5 272.0\n",
        "missing": change(r"tap_ps +12 +590.5\n", ""),
        "falling": change(r"tap_ps +12 +590.5", "tap_ps 12 540.0"),
        "bias":    change(r"bias_node vbt +1.03691", "bias_node vbt"),
        "weights": change(r"weight 0 4 +0.443", "weight 0 4 0.2"),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(settle.ParameterError):
            parameters = settle.read_parameters(path)
            settle.tap_delays(parameters)
            settle.region_weights(parameters)
            settle.bias_nodes(parameters)


def test_forced_code_reaches_the_logic_pins_msb_first():
    card = settle.cosim_card(settle.forced(135))
    inputs = card.split("[", 1)[1].split("]", 1)[0].replace("+", " ").split()
    assert inputs[:3] == ["d_lclk", "d_rst_n", "d_early"]
    levels = [1 if net == "d_one" else 0 for net in inputs[3:]]
    # preset_enable, then coarse 13, fine 5 and latency 3
    assert levels == [1] + [0, 1, 1, 0, 1] + [0, 1, 0, 1] + [0, 1, 1]
    outputs = card.split("[", 2)[2].split("]", 1)[0].replace("+", " ").split()
    assert outputs[0] == "d_en29" and outputs[30] == "d_se14" and outputs[-1] == "d_f0"
    assert outputs[-10] == "d_cal_fail" and outputs[-11] == "d_lost"
    assert len(outputs) == 84


def test_end_detector_counts_the_cycles_asked():
    card = settle.end_card(STEP_AT, 11)
    assert card.count("end_flop\n") == 12
    assert "Adone [d_held11] [done]" in card
    assert f"{STEP_AT:.6e}" in card


# =============================================================================
# End of the run
# =============================================================================

STOPPED = "1 : condition met: stop  when v(done) > 0.5\ndoAnalyses: pause requested\n" \
          "run simulation interrupted\n"
FAILED  = "doAnalyses: Too many iterations without convergence\nrun simulation interrupted\n"


def end_waves(stop, done):
    time = np.linspace(0, stop, 50)
    return {"time": time, "done_v": np.where(time > 0.9 * stop, done, 0.0)}


def test_run_stopped_at_done_passes():
    settle.check_log(STOPPED, 0)
    settle.check_log(FAILED, 0)
    settle.check_end(STOPPED, end_waves(1.2e-6, 1.0), 2e-6)


def test_run_to_the_end_of_its_transient_passes():
    settle.check_end("", end_waves(2e-6, 0.0), 2e-6)


def test_interrupted_run_fails():
    with pytest.raises(settle.MeasurementError, match="done low"):
        settle.check_end(FAILED, end_waves(1.2e-6, 0.0), 2e-6)
    with pytest.raises(settle.MeasurementError, match="done low"):
        settle.check_end(STOPPED, end_waves(1.2e-6, 0.0), 2e-6)
    with pytest.raises(settle.MeasurementError, match="Timestep too small"):
        settle.check_end("doAnalyses: TRAN:  Timestep too small; time = 1e-8\n",
                         end_waves(1.2e-6, 1.0), 2e-6)
    with pytest.raises(settle.MeasurementError, match="ended at 1200"):
        settle.check_end("run simulation interrupted\n", end_waves(1.2e-6, 0.0), 2e-6)
    with pytest.raises(settle.MeasurementError, match="aborted"):
        settle.check_log("run simulation(s) aborted\n", 0)
    with pytest.raises(settle.MeasurementError, match="exit code 1"):
        settle.check_log("", 1)
    with pytest.raises(settle.MeasurementError, match="done_v"):
        settle.check_end(STOPPED, {"time": np.linspace(0, 1e-6, 5)}, 2e-6)


def test_interruption_where_done_rises_passes():
    settle.check_end(FAILED, end_waves(1.2e-6, 0.53), 2e-6)
