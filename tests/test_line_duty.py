# =============================================================================
# test_line_duty.py            duty error and edge time of known waveforms
# =============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import dutymeas     # noqa: E402
import line_duty    # noqa: E402
import stepsmeas    # noqa: E402

PS     = 1e-12
PERIOD = 625 * PS


def square(high, count=12, first=100 * PS, ramp=60 * PS):
    """A ±0.3 V square wave of PERIOD, high for high, with linear edges."""
    knots = [(0.0, -0.3)]
    for cycle in range(count):
        rise = first + cycle * PERIOD
        for instant, level in ((rise, 0.3), (rise + high, -0.3)):
            knots += [(instant - ramp / 2, -level), (instant + ramp / 2, level)]
    time = np.arange(0.0, first + count * PERIOD, 1 * PS)
    return time, np.interp(time, *zip(*knots))


@pytest.mark.parametrize("high, error", [(400 * PS, 175 * PS), (225 * PS, -175 * PS)])
def test_duty_error_of_known_square_waves(high, error):
    time, values = square(high)
    edges = stepsmeas.crossings(time, values)
    assert dutymeas.duty_error(*edges, 1e-9, 7e-9) == pytest.approx(error, abs=0.05 * PS)


def test_square_wave_has_no_duty_error():
    time, values = square(PERIOD / 2)
    edges = stepsmeas.crossings(time, values)
    assert abs(dutymeas.duty_error(*edges, 1e-9, 7e-9)) < 0.05 * PS


def test_duty_error_needs_two_pulses_of_each_level():
    time, values = square(400 * PS)
    edges = stepsmeas.crossings(time, values)
    with pytest.raises(dutymeas.MeasurementError):
        dutymeas.duty_error(*edges, 1e-9, 1.9e-9)


def test_duty_error_fails_on_crossings_out_of_order():
    instants = np.array([1, 2, 3, 4, 5, 6]) * 1e-10
    with pytest.raises(dutymeas.MeasurementError):
        dutymeas.duty_error(instants, np.array([1, -1, -1, 1, -1, 1]), 0.0, 1e-9)


def test_edge_time_of_known_ramp():
    # a full-swing ramp of 60 ps takes 36 ps from 20 to 80%
    time, values = square(PERIOD / 2, ramp=60 * PS)
    assert dutymeas.edge_time(time, values, 1e-9, 7e-9) == pytest.approx(36 * PS, abs=1 * PS)
    time, values = square(PERIOD / 2, ramp=120 * PS)
    assert dutymeas.edge_time(time, values, 1e-9, 7e-9) == pytest.approx(72 * PS, abs=1 * PS)


def test_edge_time_fails_on_a_garbled_or_flat_waveform():
    time, values = square(PERIOD / 2)
    values[3000] = np.nan
    with pytest.raises(dutymeas.MeasurementError):
        dutymeas.edge_time(time, values, 1e-9, 7e-9)
    with pytest.raises(dutymeas.MeasurementError):
        dutymeas.edge_time(time, np.zeros_like(time), 1e-9, 7e-9)


def test_failed_run_prints_its_cpu_time(tmp_path, capsys):
    assert line_duty.main(["--header", str(tmp_path / "none.spice"),
                           "--folder", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("line_duty.py: no corner header")
    assert lines[1].startswith("line_duty.py: stopped after ") and lines[1].endswith(" CPU minutes")


def test_run_falls_back_to_a_ramp_without_an_operating_point(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, environment, deck):
        decks.append((folder / "setup.spice").read_text())
        if len(decks) == 1:
            (folder / f"{deck}.log").write_text("Error: no operating point\n")
            raise line_duty.steps.SimulationError("no operating point")
        shutil.copy(CASES / "steps_start_ramp.log", folder / f"{deck}.log")
        return 60.0
    monkeypatch.setattr(line_duty.steps, "simulate", simulate)
    stop, seconds, start = line_duty.run(tmp_path, tmp_path, {}, 20 * PS)
    assert start is False and seconds == 60.0 and len(decks) == 2
    assert stop == pytest.approx(line_duty.STOP + 75e-9)
    assert "uic" not in decks[0] and ".param duty_error=2.0000e-11" in decks[0]
    assert "uic" in decks[1] and decks[1].endswith(".param duty_error=2.0000e-11\n")


def test_run_failing_after_its_operating_point_fails(tmp_path, monkeypatch):
    def simulate(folder, environment, deck):
        (folder / f"{deck}.log").write_text("Initial Transient Solution\n\ntimestep too small\n")
        raise line_duty.steps.SimulationError("timestep too small")
    monkeypatch.setattr(line_duty.steps, "simulate", simulate)
    with pytest.raises(line_duty.steps.SimulationError):
        line_duty.run(tmp_path, tmp_path, {}, 0.0)


def log_case(case):
    """A simulate that leaves the log case in the run folder."""
    def simulate(folder, environment, deck):
        shutil.copy(CASES / case, folder / f"{deck}.log")
        return 60.0
    return simulate


def test_run_from_its_operating_point_reads_its_start(tmp_path, monkeypatch):
    monkeypatch.setattr(line_duty.steps, "simulate", log_case("steps_start_operating_point.log"))
    assert line_duty.run(tmp_path, tmp_path, {}, 0.0) == (line_duty.STOP, 60.0, True)
    assert "uic" not in (tmp_path / "setup.spice").read_text()


def test_run_whose_log_shows_no_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(line_duty.steps, "simulate", log_case("steps_start_garbled.log"))
    with pytest.raises(line_duty.steps.BenchError, match="no start"):
        line_duty.run(tmp_path, tmp_path, {}, 0.0)
    assert "uic" not in (tmp_path / "setup.spice").read_text()


@pytest.mark.parametrize("start, line", [(True, "operating_point = 1.0000"),
                                         (False, "operating_point = 0.0000")])
def test_start_is_printed_when_the_measurement_fails(tmp_path, monkeypatch, capsys, start, line):
    monkeypatch.setattr(line_duty.steps, "setup", lambda arguments: (tmp_path, tmp_path, {}))
    monkeypatch.setattr(line_duty, "run", lambda *arguments: (line_duty.STOP, 60.0, start))

    def measure(folder, stop):
        raise line_duty.steps.BenchError("waves.raw holds no ckin_p and ckin_n")
    monkeypatch.setattr(line_duty, "measure", measure)
    assert line_duty.main([]) == 1
    assert capsys.readouterr().out.splitlines() == [line]
