# =============================================================================
# test_loop_bench.py          known answers for the loop bench's own readings
# =============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_block_bench_cpu_is_read_from_its_line():
    text = "char_loop.sp: 9.77 CPU-minutes\nlock_n = 1\nchar_cpu_minutes = 11.6\n"
    assert loop.char_cpu_minutes(text, "log") == pytest.approx(11.6)


def test_block_bench_cpu_reads_a_reused_run_the_same_way():
    text = ("block benches: read from the run in build/x/run, which took 13.61 CPU-minutes\n"
            "char_cpu_minutes = 13.61\n")
    assert loop.char_cpu_minutes(text, "log") == pytest.approx(13.61)


@pytest.mark.parametrize("text", ["", "char_cpu_minutes = \n", "char_cpu_minutes = 1l.6\n",
                                  "char_cpu_minutes = nan\n", "char_cpu_minutes = 0\n",
                                  "char_cpu_minutes = 11.6\nchar_cpu_minutes = 2.0\n",
                                  "  char_cpu_minutes = 11.6 CPU\n"])
def test_missing_or_garbled_block_bench_cpu_fails(text):
    with pytest.raises(SystemExit):
        loop.char_cpu_minutes(text, "log")


# =============================================================================
# Hold and lock-window runs on a drawn loop
# =============================================================================

PS        = 1e-12
NS        = 1e-9
PERIOD    = loop.PERIOD
FIRST     = 31 * NS
STEP_PS   = 5.0
CROSSING  = 121.6


def clock(time, edges, amplitude=0.2):
    """Differential clock whose rising zero crossings fall exactly on edges."""
    phase = np.interp(time, edges, 2 * np.pi * np.arange(len(edges)))
    return amplitude * np.sin(phase)


def drawn_run(folder, plan, stop_edge, lock_edge=None, lock_drop=None, sign=1.0, divide=16,
              end_delay=loop.END_DELAY, wobble=0.0, lag=1.3 * NS):
    """Waveforms of a loop whose code takes plan[j] 2 ns after lclk edge j, the
    first edge after reset being edge 0. The error at the pins is sign times 5 ps
    a code from a crossing at 121.6, lock rises 2 ns after lock_edge, and the run
    ends end_delay after edge stop_edge reaches the logic, 2 ns after the edge.
    ckout lags ckin by lag, 4 ps more at code 122 and wobble more on every third
    input edge."""
    lclk_edges = FIRST + divide * PERIOD * np.arange(max(stop_edge, *plan) + 3)
    end = lclk_edges[stop_edge] + 2 * NS + end_delay
    time = np.arange(0, end, 10 * PS)
    time[-1] = end

    def code_at(instants):
        code = np.full(np.shape(instants), 20.0)
        for edge in sorted(plan):
            code[np.asarray(instants) >= lclk_edges[edge] + 2 * NS] = plan[edge]
        return code

    ckin = PERIOD / 4 + PERIOD * np.arange(int(end / PERIOD) + 4)
    ckpd = ckin + 30 * PS
    codes = code_at(ckin)
    fb = ckpd + sign * (codes - CROSSING) * STEP_PS * PS
    ckout = ckin + lag + np.where(codes == 122, 4 * PS, 0.0) \
        + np.where(np.arange(ckin.size) % 3 == 0, wobble, 0.0)
    lock = np.zeros(time.size)
    if lock_edge is not None:
        lock[time >= lclk_edges[lock_edge] + 2 * NS] = 1.2
    if lock_drop is not None:
        lock[(time >= lock_drop) & (time < lock_drop + NS)] = 0.0

    waves = {
        "ckin": clock(time, ckin), "ckout": clock(time, ckout),
        "host": clock(time, ckin + 7 * PS), "ckpd": clock(time, ckpd), "fb": clock(time, fb),
        "ivcc": np.full(time.size, 18e-3), "ivdd": np.full(time.size, 2e-3),
        "vcc_v": np.full(time.size, 2.5), "vdd_v": np.full(time.size, 1.2),
        "code_v": code_at(time), "lock_v": lock,
        "lclk_v": 0.6 + 0.6 * np.clip(4 * clock(time, lclk_edges, 1.0), -1, 1),
    }
    with open(folder / "waves.txt", "w") as handle:
        handle.write(" time " + " ".join(waves) + "\n")
        np.savetxt(handle, np.column_stack([time, *waves.values()]), fmt="%.10e")
    return lclk_edges, ckpd, fb


def linear_delay(code):
    return code * STEP_PS * PS


FROM_ABOVE = {2: 123, 7: 122, 12: 121, 17: 122, 22: 121, 27: 122}
FROM_BELOW = {2: 120, 7: 121, 12: 122, 17: 121, 22: 122, 27: 121}


@pytest.mark.parametrize("plan, start, first", [(FROM_ABOVE, 123, -1), (FROM_BELOW, 120, 1)])
def test_window_run_from_either_side(tmp_path, plan, start, first):
    lclk_edges, ckpd, fb = drawn_run(tmp_path, plan, 27, lock_edge=17)
    found, reasons, _ = loop.window_figures(tmp_path, start, 0.0, 122, linear_delay)
    assert reasons == []
    assert (found["window_pair_low"], found["window_pair_high"]) == (121, 122)
    assert found["window_start_outside_codes"] == 1 and found["window_first_move_toward"] == 1
    assert found["window_first_move_steps"] == first
    assert found["window_first_move_ns"] == pytest.approx(lclk_edges[7] / NS, abs=0.01)
    assert found["window_lock_ns"] == pytest.approx(lclk_edges[17] / NS + 2, abs=0.02)
    assert found["window_last_decision_ns"] == pytest.approx(lclk_edges[27] / NS, abs=0.01)
    assert found["window_lclk_cycles_min"] == found["window_lclk_cycles_max"] == 16
    assert found["window_moves"] == 5 and found["window_follow"] == 1
    assert found["window_after_lock_follow"] == 1
    assert [found["window_decision1_steps"], found["window_decision2_steps"]] == [first, -first]
    assert found["window_decision1_error_ps"] == pytest.approx(
        (plan[17] - CROSSING) * STEP_PS, abs=0.05)

    # window after lock only: code 122 for the first five edges of one order, 121 of the other
    start_at, stop_at = lclk_edges[17] + 2 * NS, lclk_edges[27]
    inside = (ckpd >= start_at) & (ckpd <= stop_at)
    assert found["static_error_ps"] == pytest.approx(abs(np.mean((fb - ckpd)[inside])) / PS,
                                                     abs=0.05)
    assert found["dj_pp_ps"] == pytest.approx(4, abs=0.05)
    assert found["dj_window_pp_ps"] == pytest.approx(4, abs=0.05)
    assert found["dj_dither_added"] == 0
    assert found["dj_dither_step_ps"] == pytest.approx(5)
    assert found["code_spread_steps"] == 1
    assert found["power_mw"] == pytest.approx(18 * 2.5 + 2 * 1.2, rel=1e-6)
    assert found["ckin_to_host_ps"] == pytest.approx(7, abs=0.05)
    held_codes = [plan[17]] * 5 + [plan[22]] * 4
    assert found["preset_offset_codes"] == pytest.approx(np.mean(held_codes) - 122)


def test_window_run_with_the_detector_reversed(tmp_path):
    drawn_run(tmp_path, FROM_ABOVE, 27, lock_edge=17, sign=-1.0)
    found, reasons, _ = loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)
    assert found["window_follow"] == 0 and found["window_after_lock_follow"] == 0
    assert sum("against the detector" in reason for reason in reasons) == 7


def test_window_run_started_inside_its_pair(tmp_path):
    drawn_run(tmp_path, {2: 122, 7: 121, 12: 122, 17: 121, 22: 122}, 22, lock_edge=12)
    found, reasons, _ = loop.window_figures(tmp_path, 122, 0.0, 122, linear_delay)
    assert found["window_start_outside_codes"] == 0
    assert reasons == ["the run starts at 122, inside its end pair 121/122"]


def test_window_run_whose_first_move_leaves_the_pair(tmp_path):
    # the detector asks for 124 at first, then the loop comes back to 121/122
    drawn_run(tmp_path, {2: 123, 7: 124, 12: 123, 17: 122, 22: 121, 27: 122, 32: 121, 37: 122},
              37, lock_edge=27)
    found, reasons, _ = loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)
    assert found["window_first_move_toward"] == 0
    assert "the first move, 123 to 124, leaves the end pair 121/122" in reasons


def test_window_run_on_a_divide_by_eight(tmp_path):
    drawn_run(tmp_path, FROM_ABOVE, 27, lock_edge=17, divide=8)
    found, reasons, _ = loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)
    assert found["window_lclk_cycles_max"] == 8
    assert "lclk counts 8 to 8 input cycles, not 16" in reasons


def test_window_run_with_no_lock(tmp_path):
    drawn_run(tmp_path, FROM_ABOVE, 27)
    found, reasons, detail = loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)
    assert reasons == ["lock is never asserted"] and detail is None
    assert "static_error_ps" not in found


def test_window_run_whose_lock_falls(tmp_path):
    lclk_edges, _, _ = drawn_run(tmp_path, FROM_ABOVE, 27, lock_edge=17,
                                 lock_drop=FIRST + 23.5 * 16 * PERIOD)
    found, reasons, _ = loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)
    assert found["window_lock_held"] == 0 and "lock falls after it is asserted" in reasons


def test_window_run_that_keeps_a_code_against_the_detector(tmp_path):
    # at 122 the detector asks for 121, but the decision at edge 22 keeps 122
    drawn_run(tmp_path, {2: 123, 7: 122, 12: 121, 17: 122, 25: 121}, 25, lock_edge=17)
    found, reasons, _ = loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)
    assert found["window_decision1_steps"] == 0
    assert reasons == ["decision 1 after lock keeps code 122 against the detector (+2.00 ps "
                       "at the pins)"]


def uneven_delay(code):
    """5 ps a code, but 7 ps from 121 to 122."""
    return (code * 5 + (2 if code >= 122 else 0)) * PS


KEEP_HIGH = {2: 123, 7: 122, 12: 121, 17: 122, 25: 121}
KEEP_LOW  = {2: 120, 7: 121, 12: 122, 17: 121, 25: 122}


@pytest.mark.parametrize("plan, start, held", [(KEEP_HIGH, 123, 122), (KEEP_LOW, 120, 121)])
def test_window_that_keeps_one_code_gets_the_step_to_the_other(tmp_path, plan, start, held):
    # The decision at edge 22 keeps the code, so edges 18 to 24 read one code.
    # ckout lags by less than a period, so the first edges of the window pair
    # with their own input edge, which has the held code.
    drawn_run(tmp_path, plan, 25, lock_edge=17, wobble=1.5 * PS, lag=300 * PS)
    found, _, _ = loop.window_figures(tmp_path, start, 0.0, 122, uneven_delay)
    assert (found["window_pair_low"], found["window_pair_high"]) == (121, 122)
    assert found["code_spread_steps"] == 0
    assert found["preset_offset_codes"] == pytest.approx(held - 122)
    assert found["dj_window_pp_ps"] == pytest.approx(1.5, abs=0.05)
    assert found["dj_dither_step_ps"] == pytest.approx(7)
    assert found["dj_dither_added"] == 1
    assert found["dj_pp_ps"] == pytest.approx(8.5, abs=0.05)


def test_window_with_both_codes_adds_no_step(tmp_path):
    drawn_run(tmp_path, FROM_ABOVE, 27, lock_edge=17, wobble=1.5 * PS)
    found, reasons, _ = loop.window_figures(tmp_path, 123, 0.0, 122, uneven_delay)
    assert reasons == [] and found["code_spread_steps"] == 1
    assert found["dj_dither_added"] == 0
    assert found["dj_dither_step_ps"] == pytest.approx(7)
    assert found["dj_pp_ps"] == found["dj_window_pp_ps"]
    assert found["dj_pp_ps"] == pytest.approx(5.5, abs=0.05)


def test_step_comes_from_the_parameter_file(tmp_path):
    # taps 50 ps apart and linear weights: 5 ps a code at the lock code 135
    code, _, _, delay = loop.lock_presets(CASES / "char_params.txt")
    assert code == 135
    assert loop.loopmeas.pair_step((135, 136), delay) / PS == pytest.approx(5)
    assert loop.loopmeas.pair_step((139, 140), delay) / PS == pytest.approx(5)


@pytest.mark.parametrize("damage", ["tap_ps             1    100.000", "weight          0   4"])
def test_garbled_or_missing_parameter_file_fails(tmp_path, damage):
    text = (CASES / "char_params.txt").read_text()
    assert damage in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(damage, damage.replace("0", "o", 1)))
    with pytest.raises(SystemExit):
        loop.lock_presets(path)
    with pytest.raises(SystemExit):
        loop.lock_presets(tmp_path / "missing.txt")


def test_window_run_with_a_step_that_does_not_rise_fails(tmp_path):
    drawn_run(tmp_path, KEEP_HIGH, 25, lock_edge=17)
    with pytest.raises(loop.loopmeas.MeasurementError, match="not positive"):
        loop.window_figures(tmp_path, 123, 0.0, 122, lambda code: 600 * PS)


def test_window_run_that_ends_before_its_decisions_fails(tmp_path):
    drawn_run(tmp_path, FROM_ABOVE, 24, lock_edge=17)
    with pytest.raises(loop.loopmeas.MeasurementError):
        loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)


def test_window_run_with_a_missing_vector_fails(tmp_path):
    drawn_run(tmp_path, FROM_ABOVE, 27, lock_edge=17)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(loop.loopmeas.MeasurementError):
        loop.window_figures(tmp_path, 123, 0.0, 122, linear_delay)


@pytest.mark.parametrize("code, expected", [(122, (121, 122, 124, 2.0)),
                                            (121, (121, 122, 119, -3.0))])
def test_hold_names_the_pair_from_its_error(tmp_path, code, expected):
    drawn_run(tmp_path, {2: code}, 3, end_delay=10 * PS)
    found, start = loop.hold_figures(tmp_path, code, 0.0, linear_delay)
    assert (found["hold_pair_low"], found["hold_pair_high"], start) == expected[:3]
    assert found["window_start_code"] == start
    assert found["hold_error_ps"] == pytest.approx(expected[3], abs=0.05)


def test_hold_with_the_offset_of_the_detector(tmp_path):
    # +2 ps at the pins less 3 ps of offset reads early, so the pair lies above
    drawn_run(tmp_path, {2: 122}, 3, end_delay=10 * PS)
    found, start = loop.hold_figures(tmp_path, 122, -3 * PS, linear_delay)
    assert (found["hold_pair_low"], found["hold_pair_high"], start) == (122, 123, 120)


def test_hold_whose_code_moves_fails(tmp_path):
    drawn_run(tmp_path, {2: 122, 3: 121}, 4, end_delay=10 * PS)
    with pytest.raises(loop.loopmeas.MeasurementError):
        loop.hold_figures(tmp_path, 122, 0.0, linear_delay)


def test_hold_whose_code_never_loads_fails(tmp_path):
    drawn_run(tmp_path, {2: 121}, 3, end_delay=10 * PS)
    with pytest.raises(loop.loopmeas.MeasurementError):
        loop.hold_figures(tmp_path, 122, 0.0, linear_delay)


# =============================================================================
# The logic's own checks
# =============================================================================

LINE = "check error: 41250000: tracking shift of more than one step (code 12.3, other 13)"


def test_clean_runs_print_zero_counts():
    results = {"hold": {"checks": []}, "window": {"checks": []},
               "settling": {"check_errors": 0}}
    found, reasons = loop.logic_checks(results)
    assert found == {"hold_check_errors": 0, "window_check_errors": 0,
                     "settling_check_errors": 0, "check_errors": 0}
    assert reasons == {}


@pytest.mark.parametrize("hold, window", [([LINE], []), ([], [LINE])])
def test_check_line_fails_the_run_that_printed_it(hold, window):
    results = {"hold": {"checks": hold}, "window": {"checks": window},
               "settling": {"check_errors": 2}}
    found, reasons = loop.logic_checks(results)
    name = "hold" if hold else "window"
    assert list(reasons) == [name] and reasons[name].endswith(LINE)
    assert found[f"{name}_check_errors"] == 1
    assert found["settling_check_errors"] == 2 and found["check_errors"] == 3


def test_run_with_no_count_leaves_no_total():
    results = {"hold": {"error": "hold run: RunFailed: ngspice failed"},
               "settling": {"check_errors": 0}}
    found, reasons = loop.logic_checks(results)
    assert found == {"settling_check_errors": 0} and reasons == {}


def test_runs_not_started_have_no_count():
    found, _ = loop.logic_checks({"settling": {"check_errors": 1}})
    assert found == {"settling_check_errors": 1, "check_errors": 1}


def probe_folder(tmp_path):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the path")
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_probe", "-o",
                    str(tmp_path / "cosim_probe.vvp"), str(CASES / "cosim_probe.sv")],
                   check=True)
    shutil.copy(CASES / "cosim_probe.sp", tmp_path / "loop.sp")
    return tmp_path


def test_icarus_lines_reach_the_run_log(tmp_path):
    folder = probe_folder(tmp_path)
    _, checks = loop.simulate(folder, {}, 100 * NS)
    assert checks == ["check error: probe edge 3", "check error: probe edge 5"]


def test_failed_run_names_its_check_lines(tmp_path):
    folder = probe_folder(tmp_path)
    with pytest.raises(loop.RunFailed, match=r"ended at 100.0 ns.*printed 2 check error lines"):
        loop.simulate(folder, {}, 200 * NS)


# =============================================================================
# End of a run
# =============================================================================

def test_end_cards_count_edges_of_their_flag():
    cards = loop.end_cards("d_lock", 10, 5.5 * NS)
    assert cards.count(" end_flop\n") == 10 and cards.count(" end_and\n") == 10
    assert cards.startswith("Ahold1 d_lock d_lclk ")
    assert "Aheld10 [d_count10 d_lock] d_held10 end_and" in cards
    assert "Aend d_held10 d_end end_delay" in cards
    assert "d_buffer(rise_delay=5.5000e-09 " in cards


@pytest.mark.parametrize("start", [0.0, 20 * NS, 20.2 * NS])
def test_input_clock_held_low_until_its_start(start):
    positive, negative = loop.clock_pwl(-0.3, 40 * NS, start)
    first = positive[1][0]
    assert first >= start and first - start < PERIOD
    assert (first / PERIOD - 0.25) == pytest.approx(round(first / PERIOD - 0.25))
    assert positive[1][1] < positive[2][1] and negative[1][1] > negative[2][1]
    assert positive[0][1] == positive[1][1] and negative[0][1] == negative[1][1]
