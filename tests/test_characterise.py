# =============================================================================
# test_characterise.py         known answers for the model's block benches
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "scripts"))
charmeas = load("charmeas", ROOT / "scripts" / "charmeas.py")
characterise = load("characterise", ROOT / "benches" / "characterise.py")

PS     = 1e-12
NS     = 1e-9
PERIOD = 625 * PS
CELLS  = characterise.CELLS


# =============================================================================
# Signal builders
# =============================================================================

def grid(start, stop, step, seed=3):
    """Uneven time grid, as ngspice's own steps are."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, int(1.3 * (stop - start) / step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, rises, falls, amplitude=0.3, edge=15 * PS):
    """Differential signal with rising zero crossings at rises and falling ones at falls."""
    edges = np.empty(rises.size + falls.size)
    edges[0::2], edges[1::2] = rises, falls
    middles = 0.5 * (edges[1:] + edges[:-1])
    nearest = np.searchsorted(middles, time)
    sign = np.where(nearest % 2 == 0, 1.0, -1.0)
    return amplitude * sign * np.tanh((time - edges[nearest]) / edge)


def merged_clock(time, rises, falls):
    """clock() from edge lists with gaps: repeated polarities and unknown edges are dropped."""
    edges = np.concatenate((rises, falls))
    polarity = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))
    keep = np.isfinite(edges)
    order = np.argsort(edges[keep])
    edges, polarity = edges[keep][order], polarity[keep][order]
    keep = np.concatenate(([True], polarity[1:] != polarity[:-1]))
    edges, polarity = edges[keep], polarity[keep]
    if polarity[0] < 0:
        edges, polarity = edges[1:], polarity[1:]
    if polarity[-1] > 0:
        edges = np.append(edges, edges[-1] + 1 * NS)
    return clock(time, edges[0::2], edges[1::2])


def input_edges(stop, period=PERIOD):
    cycles = np.arange(-8, int(stop / period) + 8)
    return (cycles + 0.25) * period, (cycles + 0.75) * period


def pair(name, signal):
    return {f"v({name}_p)": signal / 2, f"v({name}_n)": -signal / 2}


def write_raw(path, waves, points=None, declared=None):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {declared or len(names)}",
              f"No. Points: {points or data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                           + data.astype("<f8").tobytes())


# =============================================================================
# Raw file
# =============================================================================

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1 * NS, 11)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a)": time * 2, "v(B)": -time})
    waves = charmeas.read_raw(tmp_path / "w.raw")
    assert waves["time"] == pytest.approx(time)
    assert waves["v(a)"] == pytest.approx(2 * time)
    assert charmeas.vector(waves, "v(B)") == pytest.approx(-time)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1 * NS, 11)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a_p)": time})
    waves = charmeas.read_raw(tmp_path / "w.raw")
    with pytest.raises(charmeas.MeasurementError, match="missing vector v\\(a_n\\)"):
        charmeas.differential(waves, "a")


@pytest.mark.parametrize("damage", ["truncated", "count", "text", "backwards", "nan", "absent"])
def test_garbled_raw_fails(tmp_path, damage):
    path = tmp_path / "w.raw"
    time = np.linspace(0, 1 * NS, 11)
    values = np.sin(time / NS)
    if damage == "backwards":
        time = time[::-1].copy()
    if damage == "nan":
        values[4] = np.nan
    write_raw(path, {"time": time, "v(a)": values}, declared=3 if damage == "count" else None)
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-12])
    if damage == "text":
        path.write_text("time v(a)\n0 1\n")
    if damage == "absent":
        path.unlink()
    with pytest.raises(charmeas.MeasurementError):
        charmeas.read_raw(path)


# =============================================================================
# Edges, unwrapping and averaging
# =============================================================================

def test_crossings_on_uneven_steps():
    time = grid(0, 10 * NS, 4 * PS)
    rises, falls = input_edges(10 * NS)
    signal = clock(time, rises + 7 * PS, falls + 9 * PS)
    found = charmeas.crossings(time, signal)
    expected = rises[(rises > time[0]) & (rises < time[-1] - 20 * PS)] + 7 * PS
    assert found[:expected.size] == pytest.approx(expected, abs=0.05 * PS)
    assert charmeas.crossings(time, signal, edge="fall")[0] == pytest.approx(
        falls[falls > 0][0] + 9 * PS, abs=0.05 * PS)


def line_waves(time, rise_cell=44 * PS, fall_cell=48 * PS, swapped=None, dead=None):
    """Receiver and line with known per-cell delays, different on rising and falling edges."""
    rises, falls = input_edges(time[-1])
    waves = {"ckin": clock(time, rises, falls),
             "ckline": clock(time, rises + 50 * PS, falls + 54 * PS),
             "ckpd": clock(time, rises + 48 * PS, falls + 52 * PS)}
    rise, fall = rises + 50 * PS, falls + 54 * PS
    taps = []
    for tap, count in enumerate(CELLS):
        rise, fall = rise + count * rise_cell, fall + count * fall_cell
        signal = clock(time, rise, fall)
        if tap == swapped:
            signal = -signal
        if tap == dead:
            signal = np.full(time.size, 0.3)
        taps.append(signal)
    return waves, taps


def expected_taps(rise_cell=44 * PS, fall_cell=48 * PS):
    cells = np.cumsum(CELLS)
    return (rise_cell + fall_cell) / 2 * cells


def arrivals(time, waves, taps):
    return {edge: charmeas.line_arrivals(time, waves["ckin"], waves["ckline"], waves["ckpd"],
                                         taps, CELLS, PERIOD, edge)
            for edge in ("rise", "fall")}


def test_tap_delays_unwrap_across_periods():
    time = grid(0, 12 * NS, 2 * PS)
    waves, taps = line_waves(time)
    delays = charmeas.tap_delays(arrivals(time, waves, taps), (5 * NS, 6.25 * NS))
    assert delays == pytest.approx(expected_taps(), abs=0.05 * PS)

    # the last tap lies more than three input periods behind the line input
    assert delays[-1] > 3 * PERIOD


def test_rise_and_fall_are_averaged():
    assert charmeas.rise_fall_mean([40 * PS, 40 * PS], [50 * PS], "x") == pytest.approx(45 * PS)
    with pytest.raises(charmeas.MeasurementError, match="no falling edge"):
        charmeas.rise_fall_mean([40 * PS], [np.nan], "x")
    with pytest.raises(charmeas.MeasurementError, match="no rising edge"):
        charmeas.rise_fall_mean([], [50 * PS], "x")


def test_swapped_tap_fails():
    time = grid(0, 8 * NS, 2 * PS)
    waves, taps = line_waves(time, swapped=7)
    with pytest.raises(charmeas.MeasurementError, match="tap7"):
        arrivals(time, waves, taps)


def test_stopped_tap_fails():
    time = grid(0, 8 * NS, 2 * PS)
    waves, taps = line_waves(time, dead=12)
    with pytest.raises(charmeas.MeasurementError, match="tap1[23]"):
        charmeas.tap_delays(arrivals(time, waves, taps), (4 * NS, 5.25 * NS))


def test_transition_time_of_uneven_edges():
    time = grid(0, 4 * NS, 1 * PS)
    # 100 ps rising ramps and 50 ps falling ramps: 60 and 30 ps from 20 to 80 %
    signal = np.interp(time, [0, 1.0 * NS, 1.1 * NS, 1.5 * NS, 1.55 * NS, 2.0 * NS, 2.1 * NS,
                              2.5 * NS, 2.55 * NS, 4 * NS],
                       [-.2, -.2, .2, .2, -.2, -.2, .2, .2, -.2, -.2])
    edge = charmeas.transition_time(time, signal, (0.9 * NS, 3 * NS), PERIOD)
    assert edge == pytest.approx(45 * PS, abs=0.1 * PS)
    with pytest.raises(charmeas.MeasurementError, match="does not move"):
        charmeas.transition_time(time, np.zeros(time.size), (0.9 * NS, 3 * NS), PERIOD)


def test_follow_stops_at_the_end_of_the_data():
    target = np.array([1.0, 2.0, 3.0]) * NS
    arrival = charmeas.follow(np.array([0.9, 2.95, 3.5]) * NS, target, 0.2 * NS, "x")
    assert arrival[:2] == pytest.approx([1.0 * NS, 3.0 * NS])
    assert np.isnan(arrival[2])


# =============================================================================
# Interpolator weights
# =============================================================================

@pytest.mark.parametrize("delay", [70 * PS, 360 * PS])
def test_interpolator_edges_beyond_half_a_period(delay):
    # region 3 at the slow corner puts the output up to 360 ps behind its lower tap
    time = grid(0, 8 * NS, 2 * PS)
    waves, taps = line_waves(time)
    line = arrivals(time, waves, taps)["rise"]
    output = charmeas.crossings(time, clock(time, line["tap24"][5:-5] + delay,
                                            line["tap24"][5:-5] + delay + PERIOD / 2))
    edges, index = charmeas.interp_edges(line, output, 24, (5 * NS, 5.625 * NS), PERIOD)
    assert edges - line["tap24"][index] == pytest.approx([delay], abs=0.05 * PS)


def test_weights_are_fractions_of_the_span():
    shape = np.array([0, .04, .13, .27, .41, .52, .66, .79, .88, .95, 1.0])
    offsets = 70 * PS + 46 * PS * shape
    assert charmeas.weights(offsets, "r0") == pytest.approx(shape, abs=1e-9)
    assert charmeas.end_ratio(offsets, 46 * PS, "r0") == pytest.approx(1.0)
    with pytest.raises(charmeas.MeasurementError, match="span"):
        charmeas.end_ratio(offsets, 23 * PS, "r0")


def test_weights_fail_when_reversed_or_short():
    shape = np.linspace(0, 1, 11)
    with pytest.raises(charmeas.MeasurementError, match="not later"):
        charmeas.weights(70 * PS - 46 * PS * shape, "r0")
    bent = 70 * PS + 46 * PS * shape
    bent[6] = bent[4]
    with pytest.raises(charmeas.MeasurementError, match="fall"):
        charmeas.weights(bent, "r0")
    with pytest.raises(charmeas.MeasurementError, match="11 needed"):
        charmeas.weights(bent[:10], "r0")


# =============================================================================
# Detector
# =============================================================================

def detector_waves(flip_up, flip_down, sign=1, latency=300 * PS, seed=None):
    """ck_pd and fb with a skew sweep up then down, and early from a threshold rule,
    or a coin flip at each fb edge where a seed is given."""
    sweep = characterise.skew_sweep()
    skews = np.concatenate((np.full(8, sweep[0]), sweep, np.full(2, sweep[-1]), sweep[::-1],
                            np.full(2, sweep[0])))
    cycles = np.arange(skews.size)
    reference = (cycles + 0.25) * PERIOD
    samples = reference + skews
    time = grid(0, skews.size * PERIOD, 2 * PS)
    ckpd = clock(time, reference, reference + PERIOD / 2)
    fb = clock(time, samples, samples + PERIOD / 2)

    # early holds the decision of the last fb edge, after the converter's latency
    up_end = 8 + sweep.size
    threshold = np.where(cycles < up_end, flip_up, flip_down)
    decision = (sign * (skews - threshold) < 0).astype(float)
    if seed is not None:
        decision = np.random.default_rng(seed).integers(0, 2, skews.size).astype(float)
    last = np.searchsorted(samples + latency, time, side="right") - 1
    early = 1.2 * decision[np.maximum(last, 0)]
    sweeps = [(8 * PERIOD, up_end * PERIOD, 1),
              ((up_end + 2) * PERIOD, (up_end + 2 + sweep.size) * PERIOD, -1)]
    return time, ckpd, fb, early, sweeps


@pytest.mark.parametrize("flip_up, flip_down", [(-0.75 * PS, -0.75 * PS),
                                                (1.25 * PS, 0.75 * PS)])
def test_detector_flip_points(flip_up, flip_down):
    time, ckpd, fb, early, sweeps = detector_waves(flip_up, flip_down)
    level = charmeas.LogicLevel(time, np.full(time.size, 1.2))
    (up, down), polarity = charmeas.detector_flips(time, ckpd, fb, early, level, PERIOD, sweeps)
    assert up == pytest.approx(flip_up, abs=0.01 * PS)
    assert down == pytest.approx(flip_down, abs=0.01 * PS)
    assert polarity == 1


def test_detector_offset_sign():
    # early flips when fb trails ck_pd by 0.75 ps, so early = 1 while
    # t_fb - t_ref - 0.75 ps < 0, which makes pd_offset_ps -0.75
    time, ckpd, fb, early, sweeps = detector_waves(0.75 * PS, 0.75 * PS)
    waves = {"time": time, "v(dvdd)": np.full(time.size, 1.2), "v(early)": early}
    waves.update(pair("ckpd", ckpd))
    waves.update(pair("fb", fb))
    figures = characterise.detector_figures(waves, sweeps, PERIOD)
    assert figures["pd_offset_ps"] == pytest.approx(-0.75, abs=0.01)
    assert figures["pd_hysteresis_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("flip_up, flip_down", [(0.25 * PS, 0.25 * PS),
                                                (1.25 * PS, -0.75 * PS)])
def test_inverted_detector_reads_its_flips_and_polarity(flip_up, flip_down):
    time, ckpd, fb, early, sweeps = detector_waves(flip_up, flip_down, sign=-1)
    level = charmeas.LogicLevel(time, np.full(time.size, 1.2))
    (up, down), polarity = charmeas.detector_flips(time, ckpd, fb, early, level, PERIOD, sweeps)
    assert polarity == -1
    assert up == pytest.approx(flip_up, abs=0.01 * PS)
    assert down == pytest.approx(flip_down, abs=0.01 * PS)


def test_detector_polarity_reaches_the_figures():
    time, ckpd, fb, early, sweeps = detector_waves(0.75 * PS, 0.75 * PS, sign=-1)
    waves = {"time": time, "v(dvdd)": np.full(time.size, 1.2), "v(early)": early}
    waves.update(pair("ckpd", ckpd))
    waves.update(pair("fb", fb))
    figures = characterise.detector_figures(waves, sweeps, PERIOD)
    assert figures["pd_polarity"] == -1
    assert figures["pd_offset_ps"] == pytest.approx(-0.75, abs=0.01)


def test_sweeps_of_opposite_polarity_fail():
    time, ckpd, fb, early, sweeps = detector_waves(0.25 * PS, 0.25 * PS)
    inverted = detector_waves(0.25 * PS, 0.25 * PS, sign=-1)[3]
    early = np.where(time >= sweeps[1][0] - PERIOD, inverted, early)
    level = charmeas.LogicLevel(time, np.full(time.size, 1.2))
    with pytest.raises(charmeas.MeasurementError, match="disagree"):
        charmeas.detector_flips(time, ckpd, fb, early, level, PERIOD, sweeps)


@pytest.mark.parametrize("seed", range(40))
def test_a_coin_flip_detector_fails(seed):
    time, ckpd, fb, early, sweeps = detector_waves(0.0, 0.0, seed=seed)
    level = charmeas.LogicLevel(time, np.full(time.size, 1.2))
    with pytest.raises(charmeas.MeasurementError):
        charmeas.detector_flips(time, ckpd, fb, early, level, PERIOD, sweeps)


def test_a_detector_with_a_little_chatter_still_reads():
    time, ckpd, fb, early, sweeps = detector_waves(0.75 * PS, 0.75 * PS)
    # one extra return to the old level for a cycle just after the flip
    start, stop, _ = sweeps[0]
    flip = charmeas.crossings(time, early, 0.6, "fall")
    flip = flip[(flip > start) & (flip < stop)][0]
    chatter = (time > flip + PERIOD) & (time < flip + 2 * PERIOD)
    early = np.where(chatter, 1.2, early)
    level = charmeas.LogicLevel(time, np.full(time.size, 1.2))
    (up, down), polarity = charmeas.detector_flips(time, ckpd, fb, early, level, PERIOD, sweeps)
    assert polarity == 1 and down == pytest.approx(0.75 * PS, abs=0.01 * PS)


def test_detector_that_never_flips_fails():
    time, ckpd, fb, early, sweeps = detector_waves(20 * PS, 20 * PS)
    level = charmeas.LogicLevel(time, np.full(time.size, 1.2))
    with pytest.raises(charmeas.MeasurementError, match="never flips"):
        charmeas.detector_flips(time, ckpd, fb, early, level, PERIOD, sweeps)


# =============================================================================
# Divider and pins
# =============================================================================

def divider_chain(delays, polarity_slip=None):
    """Rising edges of each node from ckin to lclk, each stage dividing as the real chain."""
    ckin = (np.arange(0, 200) + 0.25) * PERIOD
    periods = [1, 1, 2, 4, 4, 8, 16]
    names = ["ckin", "ck_div", "cml half", "cml quarter", "c2c", "cmos half", "lclk"]
    chain, edges = [], ckin
    for index, (name, period) in enumerate(zip(names, periods)):
        if index:
            edges = edges + delays[index - 1]
            if period > periods[index - 1]:
                edges = edges[1::2]
            if index == polarity_slip:
                edges = edges + period * PERIOD / 2
        chain.append((name, edges, period * PERIOD))
    return chain


def test_divider_latency_traces_each_stage():
    delays = np.array([50, 70, 65, 240, 110, 120]) * PS
    latency = charmeas.divider_latency(divider_chain(delays), (20 * NS, 120 * NS))
    assert latency == pytest.approx(delays.sum(), abs=0.01 * PS)


def test_divider_wrong_polarity_fails():
    delays = np.array([50, 70, 65, 240, 110, 120]) * PS
    with pytest.raises(charmeas.MeasurementError, match="outside"):
        charmeas.divider_latency(divider_chain(delays, polarity_slip=4), (20 * NS, 120 * NS))


def test_pin_delay_averages_both_edges():
    time = grid(0, 6 * NS, 2 * PS)
    drive = np.interp(time, [0, 1 * NS, 1.05 * NS, 3 * NS, 3.05 * NS, 6 * NS],
                      [0, 0, 1.2, 1.2, 0, 0])
    steer = np.interp(time, [0, 1.1 * NS, 1.3 * NS, 3.2 * NS, 3.4 * NS, 6 * NS],
                      [-0.3, -0.3, 0.3, 0.3, -0.3, -0.3])
    delay = charmeas.pin_delay(time, drive, steer, 0.6, 0.5 * NS, 1 * NS)
    # rise: 1.025 to 1.2 ns, fall: 3.025 to 3.3 ns
    assert delay == pytest.approx(0.5 * (175 + 275) * PS, abs=0.1 * PS)


# =============================================================================
# Netlist and decode
# =============================================================================

def test_internal_nodes_of_a_cell():
    netlist = (CASES / "char_bias_netlist.spice").read_text()
    assert charmeas.internal_nodes(netlist, "bias") == ["vref", "mid", "control"]
    with pytest.raises(charmeas.MeasurementError, match="no subcircuit"):
        charmeas.internal_nodes(netlist, "nokit_bias")


@pytest.mark.parametrize("lower, later, region, even, odd, odd_segments", [
    (13, 3, 0, 7, 6, 7),     # tap 13 on the odd mux, tap 14 on the even mux
    (20, 3, 1, 10, 10, 3),   # tap 20 even, tap 21 odd
    (24, 10, 3, 12, 12, 10),
])
def test_decode_pins(lower, later, region, even, odd, odd_segments):
    pins = characterise.decode_pins(lower, later, region)
    assert [j for j in range(15) if pins[f"sel_even{j}"]] == [even]
    assert [j for j in range(15) if pins[f"sel_odd{j}"]] == [odd]
    assert sum(pins[f"therm{i}"] for i in range(10)) == odd_segments
    assert all(pins[f"therm{i}"] for i in range(odd_segments))
    assert (pins["region1"], pins["region0"]) == (region >> 1, region & 1)


@pytest.mark.parametrize("fin", [1.6e9, 0.8e9])
def test_schedule_reads_taps_after_settling(fin):
    settings, stop = characterise.loop_schedule(1 / fin)
    fixed = [s for s in settings if s.name == "f"]
    assert len(fixed) == 1 and fixed[0].window[0] >= characterise.SETTLE - 1e-15
    for region, lower in characterise.REGION_STAGE.items():
        later = sorted(s.later for s in settings
                       if s.lower == lower and s.region == region and s.name != "o0")
        assert later == list(range(11))
    assert settings[-1].start + settings[-1].hold / fin == pytest.approx(stop)


# =============================================================================
# Loop-path figures from synthetic waveforms
# =============================================================================

SHAPE = {0: np.array([0, .05, .15, .28, .40, .50, .61, .72, .83, .92, 1.0]),
         1: np.array([0, .06, .16, .27, .38, .49, .60, .71, .82, .92, 1.0]),
         3: np.array([0, .07, .17, .27, .37, .47, .58, .69, .80, .91, 1.0])}
OFFSET = {0: 0.0, 1: 11 * PS, 3: 23 * PS}
INTRINSIC = 95 * PS


def loop_waves(fin=1.6e9):
    """Every vector of the loop-path bench, with each delay set by hand."""
    period = 1 / fin
    settings, stop = characterise.loop_schedule(period)
    time = grid(2 * NS, stop, 2.5 * PS)
    cycles = np.arange(-8, int(stop / period) + 8)
    base = {"rise": (cycles + 0.25) * period, "fall": (cycles + 0.75) * period}
    skew = {"rise": 0.0, "fall": 4 * PS}

    edges = {}
    for edge in ("rise", "fall"):
        start = base[edge]
        edges[edge] = {"ckin": start, "ckl": start + 50 * PS + skew[edge],
                       "ckpd": start + 47 * PS + skew[edge]}
        tap = edges[edge]["ckl"]
        for index, count in enumerate(CELLS):
            tap = tap + count * (45 * PS + skew[edge] / 4)
            edges[edge][f"tap{index}"] = tap

        # An edge takes the setting in force when it reaches the interpolator, and
        # the pins act 150 ps after each setting starts.
        output = np.full(start.size, np.nan)
        switches = [s.start + 150 * PS for s in settings] + [np.inf]
        for index, setting in enumerate(settings):
            lower = edges[edge][f"tap{setting.lower}"]
            span = edges[edge][f"tap{setting.lower + 1}"] - lower
            guess = (lower + INTRINSIC + OFFSET[setting.region]
                     + SHAPE[setting.region][setting.later] * span)
            inside = (np.isnan(output) & (guess >= switches[index])
                      & (guess < switches[index + 1]))
            output[inside] = guess[inside]
        edges[edge]["pi"] = output
        edges[edge]["xrep.root"] = output + 40 * PS
        edges[edge]["xrep.pin"] = output + 440 * PS
        edges[edge]["fb"] = output + 495 * PS + skew[edge]

    waves = {"time": time}
    for node in edges["rise"]:
        waves.update(pair(node, merged_clock(time, edges["rise"][node], edges["fall"][node])))

    # thermometer bits 4 and 5 through the buffers, and their segment currents
    for segment in (4, 5):
        levels = [characterise.decode_pins(s.lower, s.later, s.region)[f"therm{segment}"]
                  for s in settings]
        instants, values = [time[0]], [levels[0] * 1.2]
        steer_instants, steer_values = [time[0]], [(2 * levels[0] - 1) * 0.25]
        for setting, before, after in zip(settings[1:], levels[:-1], levels[1:]):
            if before != after:
                instants += [setting.start, setting.start + 50 * PS]
                values += [before * 1.2, after * 1.2]
                steer_instants += [setting.start + 100 * PS, setting.start + 200 * PS]
                steer_values += [(2 * before - 1) * 0.25, (2 * after - 1) * 0.25]
        waves[f"v(therm{segment}_l)"] = np.interp(time, instants, values)
        waves[f"v(therm{segment})"] = waves[f"v(therm{segment}_l)"]
        steer = np.interp(time, steer_instants, steer_values)
        waves[f"v(xinterp.xseg{segment}.odd_tail_emitter)"] = 0.25 + steer / 2
        waves[f"v(xinterp.xseg{segment}.even_tail_emitter)"] = 0.25 - steer / 2
    waves["v(dvdd)"] = np.full(time.size, 1.2)
    waves["v(vbt)"] = np.linspace(1.0, 1.04, time.size)
    waves["v(xbias.control)"] = np.full(time.size, 1.85)
    return waves, settings, period


@pytest.fixture(scope="module")
def synthetic_loop():
    waves, settings, period = loop_waves()
    return characterise.loop_figures(waves, settings, period, ["control"])


def test_loop_taps_and_fixed_delay(synthetic_loop):
    figures = synthetic_loop
    cells = np.cumsum(CELLS)
    assert figures["tap_ps"] == pytest.approx(cells * 45.5, abs=0.05)
    # F = (fb less tap 13) + (ck_line less ck_pd): 95 + 495 + 4 / 2 for the falling
    # edge's extra fb delay, plus 3
    assert figures["f_ps"] == pytest.approx(95 + 495 + 2 + 3, abs=0.05)
    assert figures["rx_line_ps"] == pytest.approx(52, abs=0.05)
    assert figures["replica_ps"] == pytest.approx(495 + 2, abs=0.05)
    assert figures["interp_intrinsic_ps"] == pytest.approx(95, abs=0.05)
    # tanh edges of 15 ps: 2 atanh(0.6) 15 ps from 20 to 80 %
    assert figures["interp_edge_ps"] == pytest.approx(2 * np.arctanh(0.6) * 15, abs=0.2)


def test_loop_weights_and_offsets(synthetic_loop):
    figures = synthetic_loop
    for region, shape in SHAPE.items():
        assert figures["weight"][region] == pytest.approx(shape, abs=0.002)
        assert figures["end_ratio"][region] == pytest.approx(1.0, abs=0.002)
    assert figures["region_offset_ps"][1] == pytest.approx(11, abs=0.05)
    assert figures["region_offset_ps"][3] == pytest.approx(23, abs=0.05)


def test_loop_pin_delay_and_bias(synthetic_loop):
    figures = synthetic_loop
    # logic edge at 25 ps into its ramp, segment crossover at 150 ps
    assert figures["pin_delay_ps"] == pytest.approx(125, abs=0.2)
    assert figures["bias_node"]["vbt"] == pytest.approx(1.04)
    assert figures["bias_node"]["xbias.control"] == pytest.approx(1.85)


# =============================================================================
# Lock code
# =============================================================================

def made_up_params(f_ps, weights=None, offsets=None):
    """Taps 50 ps apart from 50 ps, linear weights unless given."""
    linear = np.linspace(0, 1, 11)
    return {"tap_ps": 50.0 + 50.0 * np.arange(30),
            "weight": {0: weights if weights is not None else linear, 1: linear, 3: linear},
            "region_offset_ps": offsets or {0: 0.0, 1: 0.0, 3: 0.0},
            "f_ps": f_ps}


def test_lock_code_known_answer():
    # d(13, 5) = 725 ps, F = 525 ps, 2 T = 1250 ps
    assert characterise.lock_code(made_up_params(525.0), 1.6e9) == (135, 2)


def test_lock_code_keeps_two_taps_in_reserve():
    # T - F = 100 ps lies below tap 2 (150 ps), so N = 1 is refused
    code, cycles = characterise.lock_code(made_up_params(525.0), 1.6e9)
    assert cycles == 2
    # T - F = 225 ps lies above tap 2, so N = 1 holds, halfway from tap 3 to 4
    assert characterise.lock_code(made_up_params(400.0), 1.6e9) == (35, 1)
    # exactly on tap 2
    assert characterise.lock_code(made_up_params(475.0), 1.6e9) == (20, 1)


def test_lock_code_uses_the_region_weights():
    bent = np.array([0, .05, .15, .3, .45, .55, .7, .85, .9, .95, 1.0])
    # target 735 ps lies at 0.7 of stage 13 to 14, which is f = 6 on these weights
    assert characterise.lock_code(made_up_params(515.0, weights=bent), 1.6e9) == (136, 2)


def test_lock_code_adds_the_region_offset():
    offsets = {0: 0.0, 1: 10.0, 3: 20.0}
    # at 0.8 GHz, F = 165 ps puts the lock at 1085 ps; with region 1 adding 10 ps
    # that is d(20, 5), without the offset it would be d(20, 7)
    assert characterise.lock_code(made_up_params(165.0, offsets=offsets), 0.8e9) == (205, 1)
    assert characterise.lock_code(made_up_params(165.0), 0.8e9) == (207, 1)


def test_lock_beyond_the_line_fails():
    with pytest.raises(characterise.CharacteriseError, match="no lock"):
        characterise.lock_code(made_up_params(100.0), 0.6e9)


# =============================================================================
# Runs
# =============================================================================

class FakeRuns:
    """Stands in for ngspice: each call takes the next outcome, a number of seconds or a failure."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.setups = []

    def write(self, **how):
        self.setups.append(how)

    def simulate(self, folder, deck, environment):
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            outcome.seconds = 1.0
            raise outcome
        return outcome


def run(monkeypatch, outcomes, power_up_first=False, start=None):
    fake = FakeRuns(outcomes)
    monkeypatch.setattr(characterise, "simulate", fake.simulate)
    monkeypatch.setattr(characterise, "power_up",
                        lambda folder, deck, write, environment, inner=True: ({"vbt": 1.0}, 2.0))
    result = characterise.run_bench(Path("."), "deck.sp", fake.write, {}, power_up_first, 125,
                                    lambda text: None, start)
    return result, fake.setups


def test_run_from_the_operating_point(monkeypatch):
    (seconds, steps), setups = run(monkeypatch, [10.0])
    assert (seconds, steps) == (10.0, 125)
    assert setups == [{"start": None, "steps": 125}]


def test_run_again_after_a_time_step_too_small(monkeypatch):
    stopped = characterise.CharacteriseError("doAnalyses: TRAN: Timestep too small")
    (seconds, steps), setups = run(monkeypatch, [stopped, 10.0])
    assert (seconds, steps) == (11.0, characterise.RETRY_STEPS)
    with pytest.raises(characterise.CharacteriseError, match="Timestep"):
        run(monkeypatch, [stopped, characterise.CharacteriseError("Timestep too small")])


def test_power_up_where_the_operating_point_fails(monkeypatch):
    failed = characterise.OperatingPointError("operating point could not be simulated")
    (seconds, steps), setups = run(monkeypatch, [failed, 10.0])
    assert (seconds, steps) == (13.0, 125)
    assert setups[-1]["start"] == {"vbt": 1.0}
    with pytest.raises(characterise.OperatingPointError):
        run(monkeypatch, [failed, characterise.OperatingPointError("again")])


def test_bias_start_first_then_power_up(monkeypatch):
    failed = characterise.OperatingPointError("operating point could not be simulated")
    (seconds, steps), setups = run(monkeypatch, [failed, 10.0], start={"vbt": 0.95})
    assert setups[0]["start"] == {"vbt": 0.95} and setups[-1]["start"] == {"vbt": 1.0}
    assert (seconds, steps) == (13.0, 125)
    (seconds, steps), setups = run(monkeypatch, [10.0], start={"vbt": 0.95})
    assert setups == [{"start": {"vbt": 0.95}, "steps": 125}] and seconds == 10.0


def test_other_failures_are_not_retried(monkeypatch):
    with pytest.raises(characterise.CharacteriseError, match="exit code"):
        run(monkeypatch, [characterise.CharacteriseError("exit code 1"), 10.0])


# =============================================================================
# Parameter file
# =============================================================================

def full_params():
    params = made_up_params(580.0)
    params.update({"fin_hz": 1.6e9, "interp_intrinsic_ps": 95.0, "interp_edge_ps": 60.0,
                   "rx_line_ps": 52.0,
                   "pd_offset_ps": -0.8, "pd_polarity": -1, "divider_latency_ps": 835.0,
                   "pin_delay_ps": 210.0,
                   "bias_node": {"vbt": 1.0371, "xbias.control": 1.851},
                   "corner": "tt", "source": "schematic netlists"})
    return params


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    characterise.write_params(full_params(), path, "benches/characterise.py --corner tt")
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by benches/characterise.py --corner tt")
    back = characterise.read_params(path)
    assert back["tap_ps"] == pytest.approx(full_params()["tap_ps"], abs=1e-3)
    assert back["weight"][3] == pytest.approx(np.linspace(0, 1, 11), abs=1e-5)
    assert back["f_ps"] == pytest.approx(580.0)
    assert back["pd_offset_ps"] == pytest.approx(-0.8)
    assert back["pd_polarity"] == -1
    assert back["bias_node"]["xbias.control"] == pytest.approx(1.851)
    assert characterise.lock_code(back, 1.6e9) == characterise.lock_code(full_params(), 1.6e9)


def test_parameter_file_case_reads():
    params = characterise.read_params(CASES / "char_params.txt")
    assert params["tap_ps"][13] == pytest.approx(700.0)
    assert characterise.lock_code(params, 1.6e9) == (135, 2)


@pytest.mark.parametrize("damage", ["garbled", "unknown", "missing tap", "missing weight",
                                    "short"])
def test_bad_parameter_file_fails(tmp_path, damage):
    lines = (CASES / "char_params.txt").read_text().splitlines()
    if damage == "garbled":
        lines = [line.replace("525.000", "5B5.000") for line in lines]
    if damage == "unknown":
        lines.append("loop_gain_db  12.0")
    if damage == "missing tap":
        lines = [line for line in lines if not line.startswith("tap_ps            17")]
    if damage == "missing weight":
        lines = [line for line in lines if not line.startswith("weight          1   4")]
    if damage == "short":
        lines = [line.rsplit(None, 1)[0] if line.startswith("region_offset_ps") else line
                 for line in lines]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_params(path)


# =============================================================================
# Loop path alone
# =============================================================================

def ranged_params(**changes):
    """Figures of every range at its middle, the detector's included."""
    params = {name: (low + high) / 2 for name, (low, high) in characterise.RANGES.items()}
    params["region_offset_ps"] = {0: 0.0, 1: 10.0, 3: 20.0}
    params["tap_ps"] = 50.0 + 50.0 * np.arange(30)
    params.update(changes)
    return params


def test_ranges_without_the_detector_skip_only_its_figures():
    params = ranged_params()
    for name in characterise.DETECTOR_FIGURES:
        params.pop(name, None)
    characterise.check_ranges(params, detector=False)
    with pytest.raises(KeyError):
        characterise.check_ranges(params)
    with pytest.raises(characterise.CharacteriseError, match="rx_line_ps"):
        characterise.check_ranges({**params, "rx_line_ps": 500.0}, detector=False)


def test_ranges_with_the_detector_judge_its_offset():
    with pytest.raises(characterise.CharacteriseError, match="pd_offset_ps"):
        characterise.check_ranges(ranged_params(pd_offset_ps=characterise.SKEW_FAR * 1e12))


@pytest.mark.parametrize("detector", [True, False])
def test_loop_path_alone_runs_no_detector_deck(tmp_path, monkeypatch, detector):
    decks = []
    monkeypatch.setattr(characterise, "corner_setup",
                        lambda corner, fin, folder, header: (tmp_path, corner, {}, "test"))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* test\n")
    monkeypatch.setattr(characterise.charmeas, "internal_nodes", lambda text, cell: ["vbt"])
    monkeypatch.setattr(characterise, "bias_start", lambda *arguments: ({}, 1.0))
    monkeypatch.setattr(characterise, "run_bench",
                        lambda folder, deck, *rest: decks.append(deck) or (60.0, 125))
    monkeypatch.setattr(characterise.charmeas, "read_raw", lambda path: {"time": np.array([0.0, 1.0])})
    monkeypatch.setattr(characterise, "loop_figures",
                        lambda *arguments: {name: value for name, value in ranged_params().items()
                                            if name not in characterise.DETECTOR_FIGURES})
    monkeypatch.setattr(characterise, "detector_figures",
                        lambda *arguments: {"pd_offset_ps": 1.0, "pd_hysteresis_ps": 0.5,
                                            "pd_polarity": 1})
    monkeypatch.setattr(characterise, "divider_figures",
                        lambda *arguments: {"divider_latency_ps": 500.0})
    params, minutes = characterise.characterise("tt", folder=tmp_path, detector=detector)
    assert sorted(decks) == (["char_loop.sp", "char_pd.sp"] if detector else ["char_loop.sp"])
    assert ("pd_offset_ps" in params) == detector
    # bias 1 s, loop 60 s and the detector's 60 s when it runs
    assert minutes == pytest.approx((121.0 if detector else 61.0) / 60, abs=0.01)


# =============================================================================
# Pins at the block
# =============================================================================

def test_selects_are_active_low_at_the_block():
    assert characterise.analog_pin("sel_even3", 1) == ("sel_even_n3", 0)
    assert characterise.analog_pin("sel_odd14", 0) == ("sel_odd_n14", 1)
    assert characterise.analog_pin("therm4", 1) == ("therm4", 1)
    assert characterise.analog_pin("region1", 0) == ("region1", 0)


def test_pin_cards_drive_the_chosen_pair_low():
    setting = characterise.Setting("f", 13, 4, 0, 3, 2)
    cards = {card.split()[1]: card for card in characterise.pin_cards([setting])
             if card.startswith("V")}
    low = {node for node, card in cards.items() if "{vddl}" not in card}
    # code (13, 4): taps 13 and 14, so odd slice 6 and even slice 7 are chosen
    assert {"sel_odd_n6", "sel_even_n7"} <= low
    assert all(node not in low for node in cards
               if node.startswith("sel_") and node not in ("sel_odd_n6", "sel_even_n7"))
    assert not any(node.startswith("sel_") and "_n" not in node for node in cards)
    # four segments on the later tap, which is even here: six therm bits high
    assert sum(f"therm{i}" not in low and f"therm{i}_l" not in low for i in range(10)) == 6


# =============================================================================
# Starting point of the loop-path bench
# =============================================================================

BIAS_PRINT = """n.xbias.xr1.nr1#i1 = 2.3722170594e+00
vbt = 9.5338345981e-01
vcc = 2.3750000000e+00
xbias.control = 1.6901812409e+00
xbias.vref = 2.0752496068e+00
"""


def test_bias_voltages_read_the_cell_and_vbt():
    values = characterise.bias_voltages(BIAS_PRINT, ["vref", "control"])
    assert values == {"vbt": pytest.approx(0.95338345981),
                      "xbias.vref": pytest.approx(2.0752496068),
                      "xbias.control": pytest.approx(1.6901812409)}


@pytest.mark.parametrize("damage", ["missing node", "missing vbt", "garbled"])
def test_bias_voltages_missing_or_garbled_fail(damage):
    text = BIAS_PRINT
    if damage == "missing node":
        text = text.replace("xbias.control", "xbias.contrl")
    if damage == "missing vbt":
        text = text.replace("vbt = ", "vbt_other = ")
    if damage == "garbled":
        text = text.replace("2.0752496068e+00", "2.07524960x8e+00")
    with pytest.raises(characterise.CharacteriseError):
        characterise.bias_voltages(text, ["vref", "control"])


def test_power_up_keeps_top_level_and_bias_nodes_without_inner(monkeypatch):
    state = {"tap3_p": 2.1, "vbt": 0.95, "xbias.control": 1.7, "xinterp.xload.xc3.1": 2.3,
             "xrep.root_p": 2.2}
    monkeypatch.setattr(characterise, "simulate", lambda folder, deck, environment: 3.0)
    monkeypatch.setattr(characterise.charmeas, "read_raw", lambda path: {})
    monkeypatch.setattr(characterise, "final_state", lambda waves, driven: dict(state))
    kept, seconds = characterise.power_up(Path("."), "deck.sp", lambda **how: None, {},
                                          inner=False)
    assert kept == {"tap3_p": 2.1, "vbt": 0.95, "xbias.control": 1.7} and seconds == 3.0
    kept, _ = characterise.power_up(Path("."), "deck.sp", lambda **how: None, {})
    assert kept == state
