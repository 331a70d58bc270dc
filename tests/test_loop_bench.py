# =============================================================================
# test_loop_bench.py          known answers for the loop bench's own readings
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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
