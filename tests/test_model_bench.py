# =============================================================================
# test_model_bench.py          verdict of the model bench on its own checks
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

PARAMS = ROOT / "tests" / "cases" / "char_params.txt"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench on a made-up parameter file, with the model runs replaced."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    monkeypatch.setattr(model.os, "nice", lambda increment: 0)
    monkeypatch.setattr(model.logic, "build", lambda: None)
    monkeypatch.setattr(model, "ROOT", tmp_path)

    def run(results):
        answers = iter(results)
        monkeypatch.setattr(model, "lock_from_reset", lambda path, fin, label: next(answers))
        return model.main(["--params", str(PARAMS)])
    return run


def test_clean_runs_pass(bench, capsys):
    assert bench([(695, 0, []), (711, 0, []), (727, 0, [])]) == 0
    output = capsys.readouterr().out
    assert "lock_cycles = 695\n" in output
    assert "model_check_failures = 0\n" in output


def test_a_failed_check_fails_the_bench(bench, capsys):
    # a lock in the wrong pair at the second frequency, inside the time limit
    assert bench([(695, 0, []), (711, 1, ["check failed: at_1p2ghz: codes 130 to 131"]), (727, 0, [])]) == 1
    output = capsys.readouterr()
    assert "model_check_failures = 1\n" in output.out
    assert "1 failed model checks" in output.err


def model_output(monkeypatch, lines):
    """The model binary replaced by one that prints the given lines."""
    text = "".join(line + "\n" for line in lines)
    monkeypatch.setattr(model.subprocess, "run", lambda *arguments, **options:
                        model.subprocess.CompletedProcess(arguments, 0, text, ""))


def outcome(label="model", expected=121, locked=1, held=1, low=121, high=122, cycles=711,
            run=2400, failures=0, checks=()):
    return list(checks) + [f"{label}_fin_ghz = 1.6", f"{label}_expected = {expected}",
                           f"{label}_locked = {locked}", f"{label}_held = {held}",
                           f"{label}_low_code = {low}", f"{label}_high_code = {high}",
                           f"{label}_lock_cycles = {cycles}", f"{label}_input_cycles_run = {run}",
                           f"{label}_listed_misses = 0", f"case_failures = {failures}"]


def test_a_lock_in_its_pair_keeps_its_cycles(monkeypatch):
    model_output(monkeypatch, outcome())
    assert model.lock_from_reset(PARAMS, 1.6e9, "model") == (711, 0, [])


def test_a_late_lock_in_its_pair_keeps_its_cycles(monkeypatch):
    model_output(monkeypatch, outcome(cycles=1100))
    assert model.lock_from_reset(PARAMS, 1.6e9, "model")[0] == 1100


@pytest.mark.parametrize("change, words", [
    ({"low": 52, "high": 53, "cycles": 759}, "codes 52 to 53"),
    ({"low": 120, "high": 121}, "codes 120 to 121"),
    ({"low": 121, "high": 123}, "codes 121 to 123"),
    ({"held": 0}, "not held"),
    ({"locked": 0, "held": 0, "cycles": -1, "low": 1000, "high": -1}, "no lock"),
])
def test_a_lock_elsewhere_reads_the_cycles_run(monkeypatch, change, words):
    model_output(monkeypatch, outcome(**change))
    cycles, failures, notes = model.lock_from_reset(PARAMS, 1.6e9, "model")
    assert cycles == 2400 and failures == 0
    assert len(notes) == 1 and words in notes[0] and notes[0].startswith("# ")


def test_the_logics_own_failed_checks_still_count(monkeypatch):
    model_output(monkeypatch, outcome(low=52, high=53, failures=1,
                                      checks=["check failed: model: spacing (cycle 9, code 3)"]))
    cycles, failures, notes = model.lock_from_reset(PARAMS, 1.6e9, "model")
    assert cycles == 2400 and failures == 1
    assert "check failed: model: spacing (cycle 9, code 3)" in notes


@pytest.mark.parametrize("dropped", ["model_held", "model_expected", "model_input_cycles_run"])
def test_a_missing_outcome_figure_fails(monkeypatch, dropped):
    model_output(monkeypatch, [line for line in outcome() if not line.startswith(dropped + " ")])
    with pytest.raises(model.ModelBenchError, match="no"):
        model.lock_from_reset(PARAMS, 1.6e9, "model")


def test_too_short_a_run_cannot_stand_for_the_row(monkeypatch):
    model_output(monkeypatch, outcome(low=52, high=53, run=1000))
    with pytest.raises(model.ModelBenchError, match="too few"):
        model.lock_from_reset(PARAMS, 1.6e9, "model")


def test_another_labels_figures_are_refused(monkeypatch):
    model_output(monkeypatch, outcome(label="at_1p2ghz"))
    with pytest.raises(model.ModelBenchError):
        model.lock_from_reset(PARAMS, 1.6e9, "model")
