# =============================================================================
# test_c2c_bench.py           known-answer tests of the c2c bench figures
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH  = Path(__file__).resolve().parents[1] / "benches" / "c2c.sp"
PERIOD = 625e-12
EDGE   = 20e-12
SUPPLY = 1.2
POINTS = 10


# =============================================================================
# Synthetic deck
# =============================================================================

def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def pulse(low, high, delay, width):
    return (f"pulse({low} {high} {delay:.4e} {EDGE:.4e} {EDGE:.4e} "
            f"{width - EDGE:.4e} {PERIOD:.4e})")


def point_sources(index, delay=150e-12, duty=50.0, low=0.0, high=SUPPLY, output=True):
    """Input crossing rises at T/4; the output rises delay later with the given duty."""
    lines = [f"Vin_p{index} in_p{index} 0 {pulse(0.65, 0.75, PERIOD / 4 - EDGE / 2, PERIOD / 2)}\n",
             f"Vin_n{index} in_n{index} 0 {pulse(0.75, 0.65, PERIOD / 4 - EDGE / 2, PERIOD / 2)}\n"]
    if output:
        rise = PERIOD / 4 + delay - EDGE / 2
        lines.append(f"Vout{index} out{index} 0 "
                     f"{pulse(low, high, rise, duty / 100 * PERIOD)}\n")
    else:
        lines.append(f"Vout{index} out{index} 0 {low}\n")
    return lines


def run_bench(tmp_path, points):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = ["c2c bench figures on synthetic waveforms\n", f"Vdvdd dvdd 0 {SUPPLY}\n"]
    for index in range(POINTS):
        deck += point_sources(index, **points.get(index, {}))
    deck += [f".tran 2p {10 * PERIOD:.4e} 0 2p\n", control_block() + "\n", ".end\n"]
    (tmp_path / "deck.sp").write_text("".join(deck))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout))
    return {name: float(value) for name, value in figures.items()}


# =============================================================================
# Known answers
# =============================================================================

def test_clean_points(tmp_path):
    figures = run_bench(tmp_path, {})
    assert figures["cm_failures"] == 0
    assert figures["duty_error_max_pct"] < 0.5
    assert figures["delay_spread_ps"] < 1.0
    assert figures["delay_max_ps"] == pytest.approx(150, abs=2)


@pytest.mark.parametrize("worst", [0, 9])
def test_worst_duty_and_delay_in_either_order(tmp_path, worst):
    other = 9 - worst
    figures = run_bench(tmp_path, {worst: {"duty": 56.0, "delay": 250e-12},
                                   other: {"duty": 47.0, "delay": 100e-12}})
    assert figures["cm_failures"] == 0
    assert figures["duty_error_max_pct"] == pytest.approx(6.0, abs=0.5)
    assert figures["delay_max_ps"] == pytest.approx(250, abs=2)
    assert figures["delay_spread_ps"] == pytest.approx(150, abs=3)


def test_inverted_output_reads_half_a_period_late(tmp_path):
    figures = run_bench(tmp_path, {4: {"delay": 150e-12 + PERIOD / 2}})
    assert figures["delay_max_ps"] == pytest.approx(150 + 312.5, abs=3)


def test_short_levels_and_bad_duty_fail(tmp_path):
    figures = run_bench(tmp_path, {2: {"high": 0.8 * SUPPLY}, 7: {"duty": 35.0}})
    assert figures["cm_failures"] == 2


def test_dead_output_fails_and_prints_no_clean_figure(tmp_path):
    figures = run_bench(tmp_path, {index: {"output": False} for index in range(POINTS)})
    assert figures["cm_failures"] == POINTS
    assert figures["duty_error_max_pct"] == 50
    assert figures["delay_spread_ps"] > 600


def test_missing_output_nodes_never_pass(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = ["c2c bench figures with no outputs\n", f"Vdvdd dvdd 0 {SUPPLY}\n",
            f".tran 2p {10 * PERIOD:.4e} 0 2p\n", control_block() + "\n", ".end\n"]
    (tmp_path / "deck.sp").write_text("".join(deck))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout))
    assert float(found.get("cm_failures", POINTS)) == POINTS
