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


def test_a_run_without_lock_fails_the_bench(bench, capsys):
    assert bench([(-1, 0, []), (711, 0, []), (727, 0, [])]) == 1
    assert "1 runs without lock" in capsys.readouterr().err
