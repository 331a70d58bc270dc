# =============================================================================
# test_modelrun.py             known-answer tests of the loop model's runner
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "modelrun.py"
spec = importlib.util.spec_from_file_location("modelrun", SCRIPT)
modelrun = importlib.util.module_from_spec(spec)
spec.loader.exec_module(modelrun)

PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
PROBE  = ("tests/cases/model_probe.sv",)
BENCH  = ("model/tb_model.sv",)
EXACT  = 1e-6


@pytest.fixture(scope="module")
def probe():
    modelrun.build("model_probe", PROBE)
    return "model_probe"


@pytest.fixture(scope="module")
def bench():
    modelrun.build("tb_model", BENCH)
    return "tb_model"


def probe_run(top, simulator="icarus", params=PARAMS, lclk_cycles=100, **pins):
    plusargs = {"probe_params": params}
    plusargs.update({f"probe_{name}": value for name, value in pins.items()})
    return modelrun.run(top, simulator, lclk_cycles, plusargs,
                        expect=("delay_ps", "phase_error_ps", "lclk_period_ps", "model_errors"))


def edited_params(tmp_path, edit):
    lines = PARAMS.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(lines, start, new):
    found = [i for i, line in enumerate(lines) if line.split()[:len(start.split())] == start.split()]
    assert len(found) == 1, start
    return lines[:found[0]] + ([new] if new else []) + lines[found[0] + 1:]


# =============================================================================
# Output parsing
# =============================================================================

def test_parse_reads_figures_and_verdict():
    text = ("delay_ps = 581.600\nchecks = 101\nstep_error_ps = -4.0e1\n\n"
            "PASS\n- model/tb_model.sv:474: Verilog $finish\n"
            "tb.sv:9: $finish called at 1000 (1fs)\n")
    figures, passed = modelrun.parse(text, expect=("checks",))
    assert figures == {"delay_ps": 581.6, "checks": 101, "step_error_ps": -40.0}
    assert isinstance(figures["checks"], int)
    assert passed


def test_parse_without_verdict():
    figures, passed = modelrun.parse("failures = 0\n")
    assert figures == {"failures": 0} and not passed


@pytest.mark.parametrize("line", [
    "FAIL code (13, 3) delay: 595.6, expected 581.6",
    "model error: 10.550 ns: weighted tap with a tail off",
    "FATAL: model/deskew_model.sv:172: model: params.txt: f_ps missing",
    "%Warning-WIDTH: something",
    "delay_ps = 1x",
    "delay_ps = nan",
    "delay_ps=581.6",
    "Delay_ps = 581.6",
    "delay_ps = 581.6 ps",
    "PASS twice",
])
def test_parse_refuses_other_lines(line):
    with pytest.raises(modelrun.ModelRunError):
        modelrun.parse(f"checks = 3\n{line}\n")


def test_parse_refuses_a_repeated_figure():
    with pytest.raises(modelrun.ModelRunError, match="twice"):
        modelrun.parse("delay_ps = 1.0\ndelay_ps = 2.0\n")


def test_parse_refuses_a_missing_figure():
    with pytest.raises(modelrun.ModelRunError, match="lock_cycles"):
        modelrun.parse("checks = 3\n", expect=("checks", "lock_cycles"))


# =============================================================================
# Builds and runs
# =============================================================================

@pytest.mark.parametrize("simulator", modelrun.SIMULATORS)
def test_unit_bench_passes(bench, simulator):
    result = modelrun.run(bench, simulator, 2000, {"params": PARAMS},
                          expect=("checks", "failures"), require_pass=True)
    figures = result.figures
    assert figures["failures"] == 0 and figures["checks"] >= 100
    assert figures["lclk_period_ps"] == pytest.approx(16 * 625.0, abs=0.002)
    assert figures["delay_13_5_ps"] == pytest.approx(588.0, abs=EXACT)
    assert figures["step_error_ps"] == pytest.approx(10.0 - 2 * 25.0, abs=EXACT)


# (13, 3): 570 + 0.29 * 40; (24, 5) in region 11: 1330 + 0.44 * 120 + 21
@pytest.mark.parametrize("simulator", modelrun.SIMULATORS)
@pytest.mark.parametrize("coarse, fine, region, delay, error", [
    (13, 3, 0, 581.6, 581.6 + 560.0 - 1250.0),
    (24, 5, 3, 1403.8, 1403.8 + 560.0 - 1875.0),
])
def test_probe_known_delay(probe, simulator, coarse, fine, region, delay, error):
    result = probe_run(probe, simulator, coarse=coarse, fine=fine, region=region)
    assert result.figures["delay_ps"] == pytest.approx(delay, abs=EXACT)
    assert result.figures["phase_error_ps"] == pytest.approx(error, abs=EXACT)
    assert result.figures["lclk_period_ps"] == pytest.approx(10000.0, abs=0.002)
    assert result.figures["model_errors"] == 0
    assert not result.passed


@pytest.mark.parametrize("simulator", modelrun.SIMULATORS)
def test_time_out_in_lclk_cycles(probe, simulator):
    with pytest.raises(modelrun.ModelRunError, match="within 50 lclk cycles"):
        probe_run(probe, simulator, lclk_cycles=50, cycles=200)


def test_model_error_fails_the_run(probe):
    with pytest.raises(modelrun.ModelRunError, match="model error"):
        probe_run(probe, tail_off=13)


def test_missing_figure_fails_the_run(probe):
    with pytest.raises(modelrun.ModelRunError, match="settle_ns"):
        modelrun.run(probe, "icarus", 100, {"probe_params": PARAMS}, expect=("settle_ns",))


def test_missing_parameter_file(probe, tmp_path):
    with pytest.raises(modelrun.ModelRunError, match="cannot open"):
        probe_run(probe, params=tmp_path / "absent.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: replace_line(lines, "tap_ps 17", None), "tap_ps 17 missing"),
    (lambda lines: replace_line(lines, "tap_ps 3", "tap_ps 3 17o.0"), "not a number"),
    (lambda lines: replace_line(lines, "tap_ps 5", "tap_ps 5 100.0"), "does not increase"),
    (lambda lines: replace_line(lines, "tap_ps 5", "tap_ps 5"), "takes 2 fields"),
    (lambda lines: replace_line(lines, "tap_ps 5", "tap_ps 30 250.0"), "not 0 to 29"),
    (lambda lines: lines + ["weight 1 4 0.41"], "given twice"),
    (lambda lines: replace_line(lines, "weight 0 10", "weight 0 10 0.95"), "from 0 to 1"),
    (lambda lines: replace_line(lines, "weight 3 7", None), "10 of its 11"),
    (lambda lines: replace_line(lines, "region_offset_ps 1", None), "region_offset_ps 1 missing"),
    (lambda lines: replace_line(lines, "f_ps", None), "f_ps missing"),
    (lambda lines: replace_line(lines, "fin_hz", "fin_hz 1.6"), "fin_hz outside"),
])
def test_garbled_parameter_file(probe, tmp_path, edit, message):
    with pytest.raises(modelrun.ModelRunError, match=message):
        probe_run(probe, params=edited_params(tmp_path, edit))


@pytest.mark.parametrize("cycles", [0, -5, 1.5, None])
def test_time_out_must_be_a_count(cycles):
    with pytest.raises(modelrun.ModelRunError, match="positive count"):
        modelrun.run("tb_model", "icarus", cycles)


def test_unknown_simulator():
    with pytest.raises(modelrun.ModelRunError, match="unknown simulator"):
        modelrun.run("tb_model", "nosim", 10)


def test_failed_build():
    with pytest.raises(modelrun.ModelRunError, match="build of model_probe failed"):
        modelrun.build("model_probe", ("tests/cases/model_absent.sv",), "icarus")


def test_command_line(probe, capsys):
    status = modelrun.main(["model_probe", "--simulator", "icarus", "--lclk-cycles", "100",
                            "--file", PROBE[0], f"+probe_params={PARAMS}", "+probe_fine=5"])
    output = capsys.readouterr().out
    assert status == 0
    assert "delay_ps = 588.0" in output and "cpu_seconds = " in output
    status = modelrun.main(["model_probe", "--simulator", "icarus", "--lclk-cycles", "100",
                            "--file", PROBE[0], f"+probe_params={PARAMS}", "--require-pass"])
    assert status == 1
    assert "no PASS" in capsys.readouterr().err
