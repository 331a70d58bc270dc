# =============================================================================
# test_steps.py               known-answer tests of the steps bench
# =============================================================================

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
    last = next(state for state in states if state.code == (28, 10))
    assert (last.coarse, last.other) == (29, 28)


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


def test_sweep_deck_starts_from_a_ramp(tmp_path):
    states = steps.sequence(3)
    steps.schedule(states, [46 * PS * tap for tap in range(30)], {0: 160 * PS}, {0: (70 * PS, 300 * PS)})
    steps.write_setup(tmp_path, tmp_path, states, 80e-9, 100, False, False, steps.RAMP)
    text = (tmp_path / "setup.spice").read_text()
    assert "Vcc vcc 0 pwl(0 0 2.000000e-08 {vdd})" in text
    assert text.rstrip().endswith("uic")
    assert "Ven_n29 en_n29 0 pwl(0.000000e+00 {0} 2.000000e-08 {vddl})" in text
    steps.write_setup(tmp_path, tmp_path, states, 80e-9, 100, False, False)
    text = (tmp_path / "setup.spice").read_text()
    assert "Vcc vcc 0 {vdd}" in text and "uic" not in text


def test_bias_settling_of_known_waveform():
    time = np.linspace(0, 80e-9, 8001)
    bias = 1.02 - 0.5 * np.exp(-time / 4e-9)
    settled = steps.bias_settling(time, bias, 70e-9)
    assert settled == pytest.approx(4e-9 * np.log(0.5 / steps.BIAS_LIMIT), abs=0.02e-9)
    with pytest.raises(steps.BenchError):
        steps.bias_settling(time, bias, -1e-9)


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
