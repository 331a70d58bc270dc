# =============================================================================
# test_steps.py               known-answer tests of the steps bench
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import steps       # noqa: E402
import stepsmeas   # noqa: E402

PS     = 1e-12
PERIOD = 625 * PS


def columns(name):
    """Time, input and output of a case; a token that is not a number reads as NaN."""
    data = np.genfromtxt(CASES / name, comments="#", invalid_raise=False)
    return data[:, 0], data[:, 1], data[:, 2]


def case_edges(name="steps_edges.txt"):
    time, source, output = columns(name)
    return stepsmeas.crossings(time, source), stepsmeas.crossings(time, output)


# =============================================================================
# Edges and delays
# =============================================================================

def test_crossings_of_known_edges():
    (instants, directions), _ = case_edges()
    rising = instants[directions > 0]
    falling = instants[directions < 0]
    assert rising[:3] == pytest.approx([100 * PS, 725 * PS, 1350 * PS], abs=0.01 * PS)
    assert falling[:3] == pytest.approx([412.5 * PS, 1037.5 * PS, 1662.5 * PS], abs=0.01 * PS)


def test_rise_and_fall_delays_are_kept_apart():
    inputs, outputs = case_edges()
    reading = stepsmeas.state_reading(inputs, outputs, 1350 * PS + 150 * PS, 140 * PS, +1, PERIOD)
    assert reading.rise == pytest.approx(150 * PS, abs=0.01 * PS)
    assert reading.fall == pytest.approx(130 * PS, abs=0.01 * PS)
    assert reading.delay == pytest.approx(140 * PS, abs=0.01 * PS)


def test_inverted_output_pairs_with_the_other_input_edge():
    time, source, output = columns("steps_edges.txt")
    inputs = stepsmeas.crossings(time, source)
    outputs = stepsmeas.crossings(time, -output)
    reading = stepsmeas.state_reading(inputs, outputs, 1500 * PS, 140 * PS, -1, PERIOD)
    assert reading.rise == pytest.approx(150 * PS, abs=0.01 * PS)
    assert reading.fall == pytest.approx(130 * PS, abs=0.01 * PS)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.state_reading(inputs, outputs, 1500 * PS, 140 * PS, +1, PERIOD)


def test_chain_delays_follow_the_nodes_in_order():
    time, source, output = columns("steps_edges.txt")
    inputs = stepsmeas.crossings(time, source)
    middle = stepsmeas.crossings(time + 70 * PS, source)
    delays, polarities = stepsmeas.chain_delays(
        inputs, [middle, stepsmeas.crossings(time, output)], 50 * PS)
    assert delays == pytest.approx([70 * PS, 140 * PS], abs=0.01 * PS)
    assert polarities == [1, 1]


def square_edges(first, period, count, high):
    """Edges of a square wave rising at first, high for high of each period."""
    rising = first + period * np.arange(count)
    instants = np.sort(np.concatenate((rising, rising + high)))
    directions = np.where(np.isin(instants, rising), 1, -1)
    return instants, directions


@pytest.mark.parametrize("rise, fall", [(100 * PS, 350 * PS), (350 * PS, 100 * PS)])
def test_chain_pairs_the_launched_edges_of_a_skewed_node(rise, fall):
    # a node whose falling (or rising) delay exceeds the other level's time
    # of the node before it, so the first edge after that node's edge is the
    # one of the half cycle before
    inputs = square_edges(0.0, PERIOD, 12, PERIOD / 2)
    middle = square_edges(100 * PS, PERIOD, 12, PERIOD / 2)
    output = square_edges(100 * PS + rise, PERIOD, 12, PERIOD / 2 + fall - rise)
    delays, polarities = stepsmeas.chain_delays(inputs, [middle, output], 1e-9)
    assert delays == pytest.approx([100 * PS, 100 * PS + (rise + fall) / 2], abs=0.01 * PS)
    assert polarities == [1, 1]
    inverted = (output[0], -output[1])
    delays, polarities = stepsmeas.chain_delays(inputs, [middle, inverted], 1e-9)
    assert delays == pytest.approx([100 * PS, 100 * PS + (rise + fall) / 2], abs=0.01 * PS)
    assert polarities == [1, -1]


def test_chain_without_edges_after_its_start_fails():
    inputs = square_edges(0.0, PERIOD, 12, PERIOD / 2)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.chain_delays(inputs, [square_edges(100 * PS, PERIOD, 2, PERIOD / 2)], 3e-9)


def test_missing_output_edge_fails():
    inputs, outputs = case_edges()
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.state_reading(inputs, outputs, 5000 * PS, 140 * PS, +1, PERIOD)


def test_garbled_waveform_fails():
    time, source, _ = columns("steps_garbled.txt")
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.crossings(time, source)


def test_failed_run_prints_its_cpu_time(tmp_path, capsys):
    assert steps.main(["--header", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("steps.py: no corner header")
    assert lines[1].startswith("steps.py: stopped after ") and lines[1].endswith(" CPU minutes")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "waves.raw").write_bytes((CASES / "steps_garbled.raw").read_bytes())
    with pytest.raises(steps.BenchError):
        steps.waves(tmp_path)


def pin_case(change, onset, span):
    """Edges of a clock whose delay moves by change, each output edge taking
    the part of it that its own offset from a pin change at 10 ns gives."""
    launches = np.arange(40) * PERIOD / 2 + 10 * PS
    inputs = (launches, np.where(np.arange(40) % 2 == 0, 1, -1))
    delays = []
    for launch in launches:
        offset = launch + 300 * PS - 10e-9
        part = np.clip((offset - onset) / (span - change), 0, 1)
        delays.append(300 * PS + part * change)
    out = launches + np.array(delays)
    return inputs, (out, inputs[1].copy())


@pytest.mark.parametrize("change", [40 * PS, -40 * PS])
def test_pin_response_of_known_edges(change):
    inputs, outputs = case = pin_case(change, 100 * PS, 400 * PS)
    points = stepsmeas.pin_response(inputs, outputs, 10e-9, 13e-9, (300 * PS, 300 * PS + change),
                                    +1, PERIOD)
    for offset, part in points:
        assert part == pytest.approx(np.clip((offset - 100 * PS) / (400 * PS), 0, 1), abs=1e-6)
    offsets = sorted(offset for offset, _ in points)
    quiet, settled = stepsmeas.pin_delays(points, 0.1)
    assert quiet == max(offset for offset in offsets if offset <= 100 * PS)
    assert settled == min(offset for offset in offsets
                          if offset >= 100 * PS + 0.9 * (400 * PS - change))


def test_pin_delays_in_either_order():
    points = [(-100 * PS, 0.0), (50 * PS, 0.02), (200 * PS, 0.6), (350 * PS, 1.05), (500 * PS, 1.0)]
    for order in (points, points[::-1]):
        assert stepsmeas.pin_delays(order, 0.1) == pytest.approx((50 * PS, 350 * PS))
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.pin_delays([(0.0, 0.5), (PS, 0.5)], 0.1)


def piecewise(edges, ramp, stop):
    """Differential output of +-0.3 V through the given crossings, each edge
    taking ramp (s) from one level to the other."""
    instants, directions = edges
    knots = [(0.0, -0.3 * directions[0])]
    for instant, direction in zip(instants, directions):
        knots += [(instant - ramp / 2, -0.3 * direction), (instant + ramp / 2, 0.3 * direction)]
    knots.append((stop, knots[-1][1]))
    time = np.arange(0.0, stop, 2 * PS)
    return time, np.interp(time, *zip(*knots))


def test_runt_is_told_by_its_peak_not_its_width():
    instants = np.arange(1, 16) * PERIOD
    directions = np.where(np.arange(15) % 2 == 0, 1, -1)
    time, values = piecewise((instants, directions), 100 * PS, 10e-9)

    # a dip of a high pulse to -0.08 V and a full pulse of a low one, both
    # about 140 ps wide
    dip = (time > 2000 * PS) & (time < 2300 * PS)
    values[dip] = np.interp(time[dip], [2000 * PS, 2100 * PS, 2200 * PS, 2300 * PS],
                            [0.3, -0.08, -0.08, 0.3])
    narrow = (time > 2600 * PS) & (time < 2840 * PS)
    values[narrow] = np.interp(time[narrow], [2600 * PS, 2700 * PS, 2740 * PS, 2840 * PS],
                               [-0.3, 0.3, 0.3, -0.3])
    edges = stepsmeas.crossings(time, values)
    kept, kept_directions = stepsmeas.without_runts(time, values, edges)
    removed = sorted(set(edges[0]) - set(kept))
    assert removed == pytest.approx([2000 * PS + 300 / 380 * 100 * PS,
                                     2200 * PS + 80 / 380 * 100 * PS], abs=0.1 * PS)
    assert kept[(kept > 2600 * PS) & (kept < 2840 * PS)] == pytest.approx([2650 * PS, 2790 * PS],
                                                                           abs=0.1 * PS)
    assert kept.size == edges[0].size - 2
    assert np.all(kept_directions[1:] != kept_directions[:-1])

    values[100] = np.nan
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.without_runts(time, values, edges)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.without_runts(time, values, (edges[0][:2], edges[1][:2]))


def test_pin_response_across_a_change_of_over_a_quarter_cycle():
    # the delay falls by more than a quarter cycle, so the edges before the
    # change lie beyond a quarter cycle of the new delay
    change = -170 * PS
    inputs, outputs = pin_case(change, 100 * PS, 400 * PS)
    last = np.nonzero(outputs[0] < 10e-9)[0][-1]
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.nearest(*inputs, outputs[0][last] - (300 * PS + change), outputs[1][last],
                          PERIOD / 4)
    for delays in ((300 * PS, 300 * PS + change), (300 * PS + change, 300 * PS)):
        points = stepsmeas.pin_response(inputs, outputs, 10e-9, 13e-9, delays, +1, PERIOD)
        assert len(points) == 10
        for offset, part in points:
            assert part == pytest.approx(np.clip((offset - 100 * PS) / (400 * PS), 0, 1), abs=1e-6)


def test_pin_response_fails_without_change_or_launching_edge():
    flat = pin_case(0.0, 100 * PS, 400 * PS)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.pin_response(*flat, 10e-9, 13e-9, (300 * PS, 300 * PS), +1, PERIOD)
    (launches, directions), outputs = pin_case(-170 * PS, 100 * PS, 400 * PS)
    stepsmeas.pin_response((launches, directions), outputs, 10e-9, 13e-9,
                           (300 * PS, 130 * PS), +1, PERIOD)
    kept = np.arange(launches.size) != np.argmax(outputs[0] >= 10e-9)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.pin_response((launches[kept], directions[kept]), outputs, 10e-9, 13e-9,
                               (300 * PS, 130 * PS), +1, PERIOD)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.pin_response((launches, directions), outputs, 10e-9, 13e-9,
                               (300 * PS, 300 * PS + PERIOD), +1, PERIOD)


def ringing_case(change, onset):
    """Edges whose delay steps by change at onset (offset of the unshifted
    edge from a pin change at 10 ns), with a ringing of 0.4 of the change that
    rising-input edges add and falling-input edges take off."""
    launches = np.arange(40) * PERIOD / 2 + 10 * PS
    directions = np.where(np.arange(40) % 2 == 0, 1, -1)
    offsets = launches + 300 * PS - 10e-9
    step = (offsets >= onset).astype(float)
    ring = np.where((offsets >= onset) & (offsets < onset + 2 * PERIOD), 0.4, 0.0)
    out = launches + 300 * PS + change * (step + directions * ring)
    return (launches, directions), (out, directions.copy())


@pytest.mark.parametrize("change", [30 * PS, -30 * PS])
def test_read_pairs_settle_before_single_edges(change):
    inputs, outputs = ringing_case(change, 100 * PS)
    delays = (300 * PS, 300 * PS + change)
    pairs = stepsmeas.pair_response(inputs, outputs, 10e-9, 13e-9, delays, +1, PERIOD)
    edges = stepsmeas.pin_response(inputs, outputs, 10e-9, 13e-9, delays, +1, PERIOD)

    # a pair is a rising-input edge and the falling-input edge after it
    rising = outputs[0][(outputs[1] > 0) & (outputs[0] > 10e-9 - 2 * PERIOD)
                        & (outputs[0] < 13e-9 - PERIOD / 2)]
    assert [offset for offset, _ in pairs] == pytest.approx(rising - 10e-9, abs=0.01 * PS)
    for offset, part in pairs:
        assert part == pytest.approx(0.0 if offset < 100 * PS + min(change, 0) else 1.0, abs=1e-6)

    first = min(offset for offset, part in pairs if offset > 100 * PS + min(change, 0))
    assert stepsmeas.settled_offset(pairs, 0.1) == pytest.approx(first, abs=0.01 * PS)
    assert stepsmeas.settled_offset(edges, 0.1) > first + PERIOD


def test_read_pairs_fail_without_a_change_or_an_earlier_pair():
    inputs, outputs = ringing_case(0.0, 100 * PS)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.pair_response(inputs, outputs, 10e-9, 13e-9, (300 * PS, 300 * PS), +1, PERIOD)
    inputs, outputs = ringing_case(30 * PS, 100 * PS)
    late = outputs[0] > 10e-9 - 0.2 * PERIOD
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.pair_response(inputs, (outputs[0][late], outputs[1][late]), 10e-9, 13e-9,
                                (300 * PS, 330 * PS), +1, PERIOD)


def test_settled_offset_in_either_order():
    points = [(-50 * PS, 0.0), (100 * PS, 0.5), (200 * PS, 1.2), (300 * PS, 0.95), (400 * PS, 1.0)]
    for order in (points, points[::-1]):
        assert stepsmeas.settled_offset(order, 0.1) == pytest.approx(300 * PS)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.settled_offset([(0.0, 0.2), (PS, 0.5)], 0.1)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.settled_offset([], 0.1)


def test_swing_of_known_signal():
    time, source, _ = columns("steps_edges.txt")
    assert stepsmeas.swing(time, source / 2, 0, PERIOD) == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.swing(time, source, 10 * PERIOD, 11 * PERIOD)


# =============================================================================
# Steps and worst picks
# =============================================================================

def test_steps_of_known_table():
    codes, delays = stepsmeas.read_table(CASES / "steps_table.txt")
    values, stages = stepsmeas.steps(codes, delays)
    assert values[:10] == pytest.approx([4 * PS] * 10)
    assert list(stages[:10]) == [1] * 10 and list(stages[10:]) == [2] * 10
    worst = stepsmeas.worst_steps(values, stages, 1)
    assert worst["step_min"][0] == pytest.approx(1 * PS)
    assert codes[worst["step_min"][1] + 1] == (1, 7)
    assert worst["ratio_max"][0] == pytest.approx(1.8)
    assert codes[worst["ratio_max"][1] + 1] == (1, 4)
    assert worst["single_max"][0] == pytest.approx(4 * PS)
    assert stepsmeas.worst_steps(values, stages, 2)["single_max"][0] == pytest.approx(9 * PS)


def test_worst_picks_in_either_order():
    codes = [(0, f) for f in range(10)] + [(1, 0)]
    for order in (1, -1):
        increments = np.array([3, 3, 3, 3, 2.5, 2.5, 2.5, 2.5, 2, 6][::order]) * PS
        delays = np.concatenate(([0.0], np.cumsum(increments)))
        values, stages = stepsmeas.steps(codes, delays)
        worst = stepsmeas.worst_steps(values, stages, 19)
        assert worst["step_min"][0] == pytest.approx(2 * PS)
        assert worst["ratio_max"][0] == pytest.approx(2.0)
        assert worst["single_max"][0] == pytest.approx(6 * PS)


def test_falling_step_is_negative():
    codes = [(0, 0), (0, 1), (0, 2)]
    values, _ = stepsmeas.steps(codes, [10 * PS, 9 * PS, 14 * PS])
    assert values[0] == pytest.approx(-1 * PS)


def test_stage_with_no_rise_fails():
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.stage_ratios(np.array([1.0, -2.0]), np.array([3, 3]))


def test_skipped_code_fails():
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.steps([(0, 0), (0, 2)], [0.0, 1.0])


def test_garbled_or_missing_table_fails(tmp_path):
    bad = tmp_path / "table.txt"
    bad.write_text("0 0 100.0\n0 1 1O4.0\n")
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.read_table(bad)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.read_table(tmp_path / "none.txt")


def test_region_minimum_in_either_order():
    names = {0: "r00", 1: "r01"}
    assert stepsmeas.region_minimum([0, 0, 1], [0.2, 0.1, 0.3], names) == {"r00": 0.1, "r01": 0.3}
    assert stepsmeas.region_minimum([1, 0, 0], [0.3, 0.1, 0.2], names) == {"r00": 0.1, "r01": 0.3}
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.region_minimum([0, 0], [0.2, 0.1], names)


def test_drift_keeps_the_largest_change_and_its_sign():
    assert stepsmeas.drift([1.0, 2.0], [1.5, 0.8]) == pytest.approx(-1.2)
    assert stepsmeas.drift([2.0, 1.0], [0.8, 1.5]) == pytest.approx(-1.2)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.drift([], [])


# =============================================================================
# Decode and code sequence
# =============================================================================

def test_decode_of_odd_and_even_codes():
    pins = steps.decode(3, 4, 4)
    assert pins["sel_odd1"] == 1 and pins["sel_even2"] == 1
    assert sum(value for name, value in pins.items() if name.startswith("sel")) == 2
    assert sum(pins[f"therm{i}"] for i in range(10)) == 6
    assert [pins[f"en{j}"] for j in (6, 7)] == [1, 0]
    pins = steps.decode(4, 4, 5)
    assert sum(pins[f"therm{i}"] for i in range(10)) == 4


def test_region_follows_the_decode_thresholds():
    first, second = steps.REGION_TAPS
    assert [steps.region_of(tap) for tap in (first - 1, first, second - 1, second)] == [0, 1, 1, 3]


def test_carry_moves_the_weight_before_the_idle_mux():
    states = steps.sequence()
    codes = [state.code for state in states if state.kind in ("settle", "code")]
    assert len(codes) == 291 and codes[-1] == (28, 10)
    index = next(i for i, state in enumerate(states) if state.code == (4, 9))
    carry, after = states[index + 1], states[index + 2]
    assert (carry.kind, carry.coarse, carry.fine, carry.other) == ("carry", 5, 0, 4)
    assert (after.code, after.other) == ((5, 0), 6)
    assert [state.hold for state in states[index:index + 4]] == [1, 2, 2, 1]
    holds = [state.hold for state in states if state.kind in ("code", "carry")]
    assert holds.count(2) == 2 * 28 and holds.count(1) == 290 - 28
    last = next(state for state in states if state.code == (28, 10))
    assert (last.coarse, last.other) == (29, 28)


def test_first_read_after_the_start():
    from_ramp = steps.sequence(2, steps.settle_cycles(False))[0]
    from_point = steps.sequence(2, steps.settle_cycles(True))[0]
    assert from_ramp.hold == 121 and from_point.hold == 9
    steps.schedule([from_point], [46 * PS] * 30, {0: 160 * PS}, {})
    assert from_point.read >= steps.SETTLE_OP
    steps.check_bias(0.3e-9, from_point.read, True)
    with pytest.raises(steps.BenchError):
        steps.check_bias(0.3e-9, from_point.read, False)
    with pytest.raises(steps.BenchError):
        steps.check_bias(from_point.read - 4e-9, from_point.read, True)


def test_pins_change_just_after_the_last_read_edge():
    states = steps.sequence()
    taps = [46 * PS * tap for tap in range(30)]
    pin = {0: (70 * PS, 300 * PS), 1: (90 * PS, 400 * PS), 3: (40 * PS, 350 * PS)}
    steps.schedule(states, taps, {0: 160 * PS, 1: 160 * PS, 3: 180 * PS}, pin)
    assert states[0].read >= steps.BIAS_READY + steps.SETTLE
    for state, after in zip(states, states[1:]):
        quiet = min(pin[state.region][0], pin[after.region][0])
        fall = state.read + PERIOD / 2
        assert fall - after.switch == pytest.approx(quiet - steps.PIN_GUARD, abs=0.01 * PS)
        assert after.rise - after.switch > PERIOD / 2 + quiet - steps.PIN_GUARD - steps.EARLY
        assert after.rise < after.read + 0.01 * PS and after.hold * PERIOD > after.read - after.rise
    assert states[1].settling == pytest.approx(states[1].rise - states[1].switch - 300 * PS)

    # a carry and the code after it read a cycle later than the codes around them
    index = next(i for i, state in enumerate(states) if state.kind == "carry")
    before, carry, after, next_code = states[index - 1:index + 3]
    assert carry.read - carry.rise == pytest.approx(PERIOD)
    for state in (carry, after):
        assert state.settling - before.settling == pytest.approx(PERIOD, abs=5 * PS)
    assert next_code.settling - before.settling == pytest.approx(0, abs=5 * PS)


def test_code_is_held_longer_until_it_settles():
    taps = [46 * PS * tap for tap in range(30)]
    runs = {}
    for extra in (0, 1, steps.MAX_HOLD):
        states = steps.sequence(6, 9)
        steps.schedule(states, taps, {0: 160 * PS}, {0: (70 * PS, 300 * PS + extra * PERIOD)})
        runs[extra] = states
    base = [state.settling for state in runs[0][1:]]
    assert all(margin > 0 for margin in base)
    assert all(state.hold == 1 and state.extra == 0 for state in runs[0][1:])
    for state, margin in zip(runs[1][1:], base):
        assert (state.hold, state.extra) == (2, 1)
        assert state.settling == pytest.approx(margin)
    for state, margin in zip(runs[steps.MAX_HOLD][1:], base):
        assert state.hold == steps.MAX_HOLD
        assert state.settling == pytest.approx(margin - PERIOD)
    with pytest.raises(steps.BenchError):
        steps.check_margin(runs[steps.MAX_HOLD])


def margin_states(margins):
    states = [steps.State(0, f, 1, (0, f), "code") for f in range(len(margins) + 1)]
    for state, margin in zip(states[1:], margins):
        state.settling = margin
    return states


def test_settling_margin_picks_the_worst_in_either_order():
    for margins in ([40 * PS, 12 * PS, 30 * PS], [30 * PS, 12 * PS, 40 * PS]):
        states = margin_states(margins)
        assert steps.check_margin(states) == pytest.approx(12 * PS)
        assert steps.settle_margin(states)[1] is states[2]


def test_negative_settling_margin_fails_and_names_its_code():
    states = margin_states([40 * PS, -7 * PS, 30 * PS])
    states[2].rise = states[2].switch + 300 * PS
    with pytest.raises(steps.BenchError, match=r"code \(0, 2\) \(code\) is read 300.0 ps after its "
                                               r"pin change, 7.0 ps before its output settles"):
        steps.check_margin(states)


def test_swing_windows_end_at_the_next_pin_change():
    states = steps.sequence(4)
    stop = steps.schedule(states, [46 * PS * tap for tap in range(30)], {0: 160 * PS},
                          {0: (70 * PS, 300 * PS)})
    windows = steps.swing_windows(states, stop)
    for (begin, end), after in zip(windows, states[1:]):
        assert (begin, end) == pytest.approx((after.switch - PERIOD, after.switch))
    assert windows[-1] == pytest.approx((stop - PERIOD, stop))
    for (begin, end), state in zip(windows[1:], states[1:]):
        assert begin <= state.read <= end


def test_mux_and_summing_swings_keep_apart():
    states = steps.sequence(24, 9)
    delay = 0.0
    for state in states:
        delay = delay if state.kind == "carry" else delay + 4 * PS
        state.delay = delay
        state.swing, state.bus_swing = 0.3, 0.2
    for order in (1, -1):
        regular = [state for state in states if state.kind != "revisit"][::order]
        regular[3].swing, regular[5].swing = 0.25, 0.26
        regular[5].bus_swing, regular[7].bus_swing = 0.15, 0.17
        result, _, _ = steps.figures(states, partial=True)
        assert result["sum_swing_min_r00_mv"] == pytest.approx(250)
        assert result["mux_swing_min_r00_mv"] == pytest.approx(150)
        for state in states:
            state.swing, state.bus_swing = 0.3, 0.2
    assert "mux_swing_min_r11_mv" not in result
    states[-1].kind = "code"
    with pytest.raises(stepsmeas.MeasurementError):
        steps.figures(states, partial=True)


def test_sweep_deck_starts_from_its_operating_point_or_a_ramp(tmp_path):
    states = steps.sequence(3)
    steps.schedule(states, [46 * PS * tap for tap in range(30)], {0: 160 * PS}, {0: (70 * PS, 300 * PS)})
    steps.write_setup(tmp_path, tmp_path, states, 80e-9, 100, False, False, steps.RAMP)
    text = (tmp_path / "setup.spice").read_text()
    assert "Vcc vcc 0 pwl(0 0 1.000000e-08 {vdd})" in text
    assert text.rstrip().endswith("uic")
    assert "Ven_n29 en_n29 0 pwl(0.000000e+00 {0} 1.000000e-08 {vddl})" in text
    assert "v(xinterp.even_p) v(xinterp.even_n) v(xinterp.odd_p) v(xinterp.odd_n)" in text
    steps.write_setup(tmp_path, tmp_path, states, 80e-9, 100, False, False)
    text = (tmp_path / "setup.spice").read_text()
    assert "Vcc vcc 0 {vdd}" in text and "uic" not in text and ".tran" in text
    steps.write_setup(tmp_path, tmp_path, states[:1], states[0].read, 100, False, False,
                      bias_only=True)
    text = (tmp_path / "setup.spice").read_text()
    assert "Vcc vcc 0 {vdd}" in text and "uic" not in text
    assert text.endswith(f".save v(vbt)\n.tran 6.2500e-12 {states[0].read:.6e} 0 6.2500e-12 \n")
    assert "Ven_n4 en_n4 0 pwl(0.000000e+00 {vddl})" in text


def first_state():
    first = steps.State(0, 0, 1, (0, 0), "settle", 9)
    first.rise = 0.8e-9
    return first


START_TIME = np.linspace(0, 6e-9, 961)


@pytest.mark.parametrize("outcome, found", [
    ({"time": START_TIME, "v(vbt)": np.full(961, 1.013)}, True),
    ({"time": START_TIME, "v(vbt)": np.full(961, 0.002)}, False),
    (steps.SimulationError("no operating point"), False),
])
def test_operating_point_or_ramp(tmp_path, monkeypatch, outcome, found):
    def simulate(folder, environment):
        if isinstance(outcome, Exception):
            raise outcome
        return 4.0
    monkeypatch.setattr(steps, "simulate", simulate)
    monkeypatch.setattr(steps, "waves", lambda folder: (outcome, None))
    result, settled = steps.operating_point(tmp_path, tmp_path, {}, 100, first_state())
    assert result is found
    assert (settled is None) is not found
    if found:
        assert settled < PERIOD
    assert ".tran 6.2500e-12 5.800000e-09 " in (tmp_path / "setup.spice").read_text()


def test_bias_of_the_start_run_is_read_to_the_first_read(tmp_path, monkeypatch):
    bias = 1.013 - 0.02 * (START_TIME < 3e-9)
    monkeypatch.setattr(steps, "simulate", lambda folder, environment: 4.0)
    monkeypatch.setattr(steps, "waves", lambda folder: ({"time": START_TIME, "v(vbt)": bias}, None))
    found, settled = steps.operating_point(tmp_path, tmp_path, {}, 100, first_state())
    assert found and settled == pytest.approx(5.8e-9 - 4 * PERIOD)
    with pytest.raises(steps.BenchError):
        steps.check_bias(settled, 5.8e-9, True)


@pytest.mark.parametrize("run, message", [
    (lambda folder: steps.operating_point(folder, folder, {}, 100, first_state()),
     "start from the operating point failed"),
    (lambda folder: steps.probe_run(folder, folder, {}, 100),
     "probe from the operating point failed"),
])
def test_failed_transient_after_the_operating_point_fails(tmp_path, monkeypatch, run, message):
    def simulate(folder, environment):
        (folder / "steps.log").write_text("Initial Transient Solution\n\ntimestep too small\n")
        raise steps.SimulationError("ngspice failed: timestep too small")
    monkeypatch.setattr(steps, "simulate", simulate)
    with pytest.raises(steps.BenchError, match=message):
        run(tmp_path)


@pytest.mark.parametrize("vectors", [
    {}, {"v(vbt)": np.full(961, 1.0)},
    {"time": START_TIME, "v(vbt)": np.concatenate(([np.nan], np.full(960, 1.0)))},
    {"time": START_TIME, "v(vbt)": np.array([])},
    {"time": START_TIME, "v(vbt)": np.where(START_TIME > 4e-9, np.nan, 1.0)},
])
def test_unreadable_operating_point_fails(tmp_path, monkeypatch, vectors):
    monkeypatch.setattr(steps, "simulate", lambda folder, environment: 4.0)
    monkeypatch.setattr(steps, "waves", lambda folder: (vectors, None))
    with pytest.raises(steps.BenchError):
        steps.operating_point(tmp_path, tmp_path, {}, 100, first_state())


def test_missing_simulator_is_no_ramp_start(tmp_path, monkeypatch):
    def simulate(folder, environment):
        raise steps.BenchError("ngspice is not on the path")
    monkeypatch.setattr(steps, "simulate", simulate)
    with pytest.raises(steps.BenchError):
        steps.operating_point(tmp_path, tmp_path, {}, 100, first_state())


def test_probe_falls_back_to_a_ramp_without_an_operating_point(tmp_path, monkeypatch):
    runs = []
    lead = (steps.settle_cycles(False) - 1) * PERIOD
    time = np.linspace(0, lead + 1e-9, 20001)
    bias = 1.02 - 0.5 * np.exp(-time / 4e-9)

    def simulate(folder, environment):
        runs.append((folder / "setup.spice").read_text())
        if len(runs) == 1:
            (folder / "steps.log").write_text("Error: The operating point could not be simulated\n")
            raise steps.SimulationError("no operating point")
        shutil.copy(CASES / "steps_start_ramp.log", folder / "steps.log")
        return 30.0
    monkeypatch.setattr(steps, "simulate", simulate)
    monkeypatch.setattr(steps, "waves", lambda folder: ({"time": time, "v(vbt)": bias}, None))
    states, stop, seconds, start = steps.probe_run(tmp_path, tmp_path, {}, 100)
    assert start is False and seconds == 30.0 and len(runs) == 2
    assert "uic" not in runs[0] and runs[1].rstrip().endswith("uic")
    assert "Vcc vcc 0 pwl(0 0 1.000000e-08 {vdd})" in runs[1]
    assert states[0].switch == pytest.approx(lead) and lead >= steps.BIAS_READY + steps.SETTLE
    first, first_stop = steps.probe_sequence()
    assert stop == pytest.approx(first_stop + lead)
    assert states[1].switch == pytest.approx(first[1].switch + lead)


def test_probe_from_a_ramp_fails_on_a_late_bias(tmp_path, monkeypatch):
    lead = (steps.settle_cycles(False) - 1) * PERIOD
    time = np.linspace(0, lead, 20001)
    late = 1.02 - 0.1 * (time < lead - 10e-9)

    def simulate(folder, environment):
        if "uic" not in (folder / "setup.spice").read_text():
            raise steps.SimulationError("no operating point")
        return 30.0
    monkeypatch.setattr(steps, "simulate", simulate)
    monkeypatch.setattr(steps, "waves", lambda folder: ({"time": time, "v(vbt)": late}, None))
    with pytest.raises(steps.BenchError, match="bias settles"):
        steps.probe_run(tmp_path, tmp_path, {}, 100)


# =============================================================================
# Starts
# =============================================================================

@pytest.mark.parametrize("case, deck, expected", [
    ("steps_start_operating_point.log", "steps", True),
    ("steps_start_ramp.log", "steps", False),
    ("steps_start_ramp.log", "line_duty", False),
    ("steps_start_operating_point.log", "line_duty", True),
])
def test_start_is_read_from_the_log(tmp_path, case, deck, expected):
    shutil.copy(CASES / case, tmp_path / f"{deck}.log")
    assert steps.started_from_operating_point(tmp_path, deck) is expected


@pytest.mark.parametrize("cases, message", [
    ((), "no log"),
    (("steps_start_garbled.log",), "no start"),
    (("steps_start_operating_point.log", "steps_start_ramp.log"), "both starts"),
])
def test_start_the_log_cannot_tell_fails(tmp_path, cases, message):
    if cases:
        (tmp_path / "steps.log").write_text("".join((CASES / case).read_text() for case in cases))
    with pytest.raises(steps.BenchError, match=message):
        steps.started_from_operating_point(tmp_path)


def log_case(case):
    """A simulate that leaves the log case in the run folder."""
    def simulate(folder, environment):
        shutil.copy(CASES / case, folder / "steps.log")
        return 30.0
    return simulate


def test_probe_from_its_operating_point_reads_its_start(tmp_path, monkeypatch):
    monkeypatch.setattr(steps, "simulate", log_case("steps_start_operating_point.log"))
    states, stop, seconds, start = steps.probe_run(tmp_path, tmp_path, {}, 100)
    assert start is True and seconds == 30.0 and stop == steps.probe_sequence()[1]


def test_probe_whose_log_shows_no_start_fails_without_a_ramp(tmp_path, monkeypatch):
    monkeypatch.setattr(steps, "simulate", log_case("steps_start_garbled.log"))
    with pytest.raises(steps.BenchError, match="no start"):
        steps.probe_run(tmp_path, tmp_path, {}, 100)
    assert "uic" not in (tmp_path / "setup.spice").read_text()


@pytest.mark.parametrize("from_operating_point, case", [
    (True, "steps_start_ramp.log"),
    (False, "steps_start_operating_point.log"),
])
def test_sweep_whose_log_shows_the_other_start_fails(tmp_path, monkeypatch, from_operating_point,
                                                      case):
    states = steps.sequence(3)
    stop = steps.schedule(states, [46 * PS * tap for tap in range(30)], {0: 160 * PS},
                          {0: (70 * PS, 300 * PS)})
    monkeypatch.setattr(steps, "simulate", log_case(case))
    with pytest.raises(steps.BenchError, match="other start"):
        steps.sweep(tmp_path, tmp_path, {}, 100, states, stop, 1, from_operating_point)


@pytest.mark.parametrize("start, line", [(True, "probe_operating_point = 1.0000"),
                                         (False, "probe_operating_point = 0.0000")])
def test_probe_start_is_printed_when_the_probe_fails(tmp_path, monkeypatch, capsys, start, line):
    for part in ("header.spice", "cells.spice"):
        (tmp_path / part).write_text("")
    monkeypatch.setattr(steps.os, "nice", lambda increment: 0)
    monkeypatch.setattr(steps, "setup", lambda arguments: (tmp_path, tmp_path, {}))
    monkeypatch.setattr(steps, "probe_run", lambda *arguments: ([], 1e-7, 30.0, start))

    def probe(folder, states, stop):
        raise steps.BenchError("waves.raw holds no ckin_p and ckin_n")
    monkeypatch.setattr(steps, "probe", probe)
    assert steps.main([]) == 1
    assert capsys.readouterr().out.splitlines() == [line]


def test_bias_settling_of_known_waveform():
    time = np.linspace(0, 80e-9, 12801)
    bias = 1.02 - 0.5 * np.exp(-time / 4e-9)
    settled = steps.bias_settling(time, bias, 70e-9)
    # the first cycle whose mean lies within the limit ends half a cycle after
    # the waveform itself crosses it
    crossing = 4e-9 * np.log(0.5 / steps.BIAS_LIMIT) + PERIOD / 2
    assert crossing - PERIOD < settled <= crossing + 0.01 * PS
    with pytest.raises(steps.BenchError):
        steps.bias_settling(time, bias, -1e-9)
    with pytest.raises(steps.BenchError):
        steps.bias_settling(time, np.where(time > 40e-9, np.nan, bias), 70e-9)
    with pytest.raises(steps.BenchError):
        steps.bias_settling(time[::-1], bias, 70e-9)


def test_clock_ripple_is_no_settling():
    time = np.linspace(0, 20e-9, 6401)
    ripple = 1.053 + 2.7e-3 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    assert steps.bias_settling(time, ripple, 5.8e-9) < PERIOD
    step = ripple + 3e-3 * (time < 2.5e-9)
    settled = steps.bias_settling(time, step, 5.8e-9)
    assert 2.5e-9 <= settled < 2.5e-9 + PERIOD


def test_bias_settling_keeps_the_later_disturbance_in_either_order():
    time = np.linspace(0, 20e-9, 6401)
    early = (time > 1.25e-9) & (time < 1.875e-9)
    late = (time > 3.125e-9) & (time < 3.75e-9)
    for early_size, late_size in ((8e-3, 3e-3), (3e-3, 8e-3)):
        bias = 1.0 + early_size * early + late_size * late
        assert steps.bias_settling(time, bias, 10e-9) == pytest.approx(3.75e-9)


def test_window_mean_of_known_signal():
    time = np.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert stepsmeas.window_mean(time, values, 0.5e-9, 3.5e-9) == pytest.approx(2.75 / 3)
    with pytest.raises(stepsmeas.MeasurementError):
        stepsmeas.window_mean(time, values, -1e-9, 3e-9)


def test_decode_matches_the_logic(tmp_path):
    binary = tmp_path / "decode.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "steps_decode_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "deskew_decode.sv"), str(CASES / "steps_decode_tb.sv")],
                   check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    rows = [line.split() for line in lines if line[:1].isdigit()]
    assert len(rows) == 30 * 10 * 2 - 2 * 10
    for row in rows:
        coarse, fine, other = map(int, row[:3])
        pins = steps.decode(coarse, fine, other)
        vectors = {"en": 30, "sel_even": 15, "sel_odd": 15, "therm": 10}
        for (name, width), bits in zip(vectors.items(), row[3:7]):
            assert bits == "".join(str(pins[f"{name}{i}"]) for i in reversed(range(width))), \
                (coarse, fine, other, name)
        assert row[7] == f"{pins['region1']}{pins['region0']}", (coarse, fine, other)
