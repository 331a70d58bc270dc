# =============================================================================
# test_benches.py              output parsing of the logic and reset benches
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[2] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
reset = load("reset")

CASE = """\
sweep_lock_cycles_0p8ghz = 728
sweep_expected_0p8ghz = 135
check failed: sweep: 1.60 GHz: no lock (cycle 12, code 20)
- tests/logic/tb_logic.sv:820: Verilog $finish
sweep_assertion_failures = 0
listed miss: sweep: L = 4: lock after 1063 input cycles (cycle 67, code 259)
sweep_listed_misses = 1
case_failures = 2
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
"""


# -----------------------------------------------------------------------------
# Logic bench
# -----------------------------------------------------------------------------

def test_case_figures_and_failures():
    figures, failures, notes = logic.parse_case(CASE, "sweep")
    assert figures["sweep_lock_cycles_0p8ghz"] == 728
    assert figures["sweep_expected_0p8ghz"] == 135
    assert failures == 2
    assert notes[0] == "check failed: sweep: 1.60 GHz: no lock (cycle 12, code 20)"


def test_listed_miss_is_a_note_and_a_figure():
    figures, failures, notes = logic.parse_case(CASE, "sweep")
    assert figures["sweep_listed_misses"] == 1
    assert notes[-1].startswith("listed miss: sweep: L = 4")
    assert failures == 2


def test_case_without_its_listed_misses_fails():
    text = CASE.replace("sweep_listed_misses = 1\n", "")
    with pytest.raises(logic.BenchError, match="listed_misses"):
        logic.parse_case(text, "sweep")


def test_case_without_its_failure_count_fails():
    text = CASE.replace("case_failures = 2\n", "")
    with pytest.raises(logic.BenchError, match="did not finish"):
        logic.parse_case(text, "sweep")


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_case(CASE + "sweep_code = 109 to 110\n", "sweep")


def test_figure_of_another_case_fails():
    with pytest.raises(logic.BenchError, match="does not belong"):
        logic.parse_case(CASE + "noise_code_low = 3\n", "sweep")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_case(CASE + "sweep_expected_0p8ghz = 136\n", "sweep")


def test_missing_parameter_file_fails(monkeypatch):
    monkeypatch.setattr(logic, "PARAMS", "tests/cases/missing_params_{corner}.txt")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_case("r4_stuck", "stuck", "tt", [])


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

RESET = """\
unknown output bits after release: 3
lock_after_release = 1
samples = 532
reset_value_errors = 1
unknown_outputs = 3
tests/logic/tb_reset.sv:155: $finish called at 5101000 (1ps)
"""


def test_reset_figures():
    figures, notes = reset.parse_reset(RESET)
    assert figures["unknown_outputs"] == 3
    assert figures["reset_value_errors"] == 1
    assert notes == ["unknown output bits after release: 3"]


def test_reset_missing_figure_fails():
    with pytest.raises(reset.BenchError, match="unknown_outputs"):
        reset.parse_reset(RESET.replace("unknown_outputs = 3\n", ""))


def test_reset_without_samples_fails():
    with pytest.raises(reset.BenchError, match="no output samples"):
        reset.parse_reset(RESET.replace("samples = 532", "samples = 0"))


def test_reset_garbled_line_fails():
    with pytest.raises(reset.BenchError, match="unparsed"):
        reset.parse_reset(RESET + "unknown_outputs: many\n")
