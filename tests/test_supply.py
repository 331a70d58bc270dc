# =============================================================================
# test_supply.py              known-answer tests of the supply bench
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("supply", ROOT / "benches" / "supply.py")
supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply)

PS       = 1e-12
NS       = 1e-9
EXPECTED = 700 * PS


def case(name):
    return CASES / f"supply_{name}.txt"


# =============================================================================
# Known answers
# =============================================================================

# supply_ripple: rising edges 704 ps and falling edges 696 ps, each plus
# 3 ps sin(2 pi 20 MHz t), with 25 mV of ripple on vcc_v from 20 to 80 ns
def test_ripple_case():
    found = supply.measure(case("ripple"), EXPECTED)
    assert found["delay_pp_ps"] == pytest.approx(6.0, abs=0.02)
    assert found["delay_mean_ps"] == pytest.approx(700.0, abs=0.05)
    assert found["drift_ps"] == pytest.approx(0.0, abs=0.01)
    assert found["ripple_mv"] == pytest.approx(25.0, abs=0.05)
    assert found["cycles"] == 80


# supply_drift_up and supply_drift_down: both edges ramp by 4 ps over each
# 50 ns, up from 700 ps and down from 704 ps at 25 ns, so the window of 79
# cycle spacings holds 3.95 ps
@pytest.mark.parametrize("name, drift", [("drift_up", 4.0), ("drift_down", -4.0)])
def test_drift_both_ways(name, drift):
    found = supply.measure(case(name), EXPECTED)
    assert found["delay_pp_ps"] == pytest.approx(3.95, abs=0.01)
    assert found["drift_ps"] == pytest.approx(drift, abs=0.01)
    assert found["delay_mean_ps"] == pytest.approx(702.0, abs=0.05)


def test_peak_to_peak_either_order():
    instants = (np.arange(200) + 0.25) * 625 * PS
    rising = np.where(np.arange(200) < 100, 700 * PS, 703 * PS)
    for delays in (rising, rising[::-1].copy()):
        found = supply.ripple_figures(instants, delays, start=25 * NS,
                                      ripple_period=50 * NS)
        assert found["delay_pp_ps"] == pytest.approx(3.0, abs=1e-6)


def test_rise_and_fall_are_both_read():
    waves = supply.loopmeas.read_waveforms(case("ripple"))
    _, rise = supply.edge_delays(waves["time"], waves["ckin"], waves["out"], "rise",
                                 EXPECTED, 625 * PS)
    _, fall = supply.edge_delays(waves["time"], waves["ckin"], waves["out"], "fall",
                                 EXPECTED, 625 * PS)
    assert np.mean(rise) - np.mean(fall) == pytest.approx(8 * PS, abs=0.05 * PS)


# =============================================================================
# Inputs that must fail
# =============================================================================

def test_missing_output_pulse_fails():
    with pytest.raises(supply.SupplyError, match="output edges"):
        supply.measure(case("missing_edge"), EXPECTED)


def test_extra_output_pulse_fails(tmp_path):
    waves = supply.loopmeas.read_waveforms(case("ripple"))
    time, out = waves["time"], waves["out"]
    high = np.nonzero((time[:-1] > 50 * NS) & (out[:-1] > 0.2))[0]
    row = next(i for i in high if out[i + 1] > 0.2 and time[i + 1] - time[i] > 40 * PS)

    # a 15 ps dip to the low level inside a high stretch of the output
    inserted = time[row] + np.array([10, 15, 25, 30]) * PS
    grid = np.sort(np.concatenate((time, inserted)))
    columns = {name: np.interp(grid, time, values) for name, values in waves.items()}
    columns["out"][np.isin(grid, inserted[1:3])] = -0.25
    path = tmp_path / "waves.txt"
    rows = zip(*(columns[name] for name in ("time", "ckin", "out", "vcc_v")))
    path.write_text("time ckin out vcc_v\n" + "".join(" ".join(f"{v:.12e}" for v in r) + "\n"
                                                      for r in rows))
    with pytest.raises(supply.SupplyError, match="output edges"):
        supply.measure(path, EXPECTED)


def test_short_run_fails():
    with pytest.raises(supply.SupplyError, match="ripple period"):
        supply.measure(case("short"), EXPECTED)


def test_run_ending_before_its_stop_fails():
    with pytest.raises(supply.SupplyError, match="ends at"):
        supply.measure(case("ripple"), EXPECTED, stop=90 * NS)


def test_garbled_file_fails():
    with pytest.raises(supply.SupplyError, match="could not convert"):
        supply.measure(case("garbled"), EXPECTED)


def test_missing_file_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="cannot read"):
        supply.measure(tmp_path / "waves.txt", EXPECTED)


def test_missing_vector_fails(tmp_path):
    lines = case("ripple").read_text().splitlines()
    kept = [" ".join(line.split()[:3]) for line in lines]
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(supply.SupplyError, match="vcc_v"):
        supply.measure(path, EXPECTED)


def test_wrong_ripple_amplitude_fails():
    with pytest.raises(supply.SupplyError, match="ripple"):
        supply.measure(case("ripple"), EXPECTED, ripple=12.5e-3)


def test_delay_far_from_block_benches_fails():
    with pytest.raises(supply.SupplyError, match="quarter period"):
        supply.measure(case("ripple"), EXPECTED + 200 * PS)


# =============================================================================
# Pins of the lock code
# =============================================================================

def test_pins_of_code_136():
    levels = supply.pin_levels(136)
    on = [stage for stage in range(30) if levels[f"en_n{stage}"] == 0]
    assert on == list(range(17))
    assert [name for name, level in levels.items()
            if name.startswith("sel_") and level == 0] == ["sel_even_n7", "sel_odd_n6"]
    assert [levels[f"therm{i}"] for i in range(10)] == [1] * 4 + [0] * 6
    assert (levels["region0"], levels["region1"]) == (0, 0)


@pytest.mark.parametrize("code", [-1, 300])
def test_code_outside_line_fails(code):
    with pytest.raises(supply.SupplyError, match="outside the line"):
        supply.pin_levels(code)
