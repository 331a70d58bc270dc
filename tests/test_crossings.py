# =============================================================================
# test_crossings.py            known answers for the crossing runs
# =============================================================================

import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
crossings = load("crossings", ROOT / "benches" / "crossings.py")
characterise = crossings.characterise

PDK = "/kits"
BY_NAME = {crossing.name: crossing for crossing in crossings.CROSSINGS}


# =============================================================================
# Header
# =============================================================================

def sections(text):
    return {line.split()[1].split("/")[-1]: line.split()[2]
            for line in text.splitlines() if line.startswith(".lib")}


def test_slow_cold_header():
    text = crossings.header_text(BY_NAME["slow_cold"], PDK)
    assert sections(text) == {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss",
                              "cornerRES.lib": "res_wcs", "cornerCAP.lib": "cap_wcs",
                              "cornerHBT.lib": "hbt_wcs", "cornerDIO.lib": "dio_ss"}
    assert ".temp 0\n" in text
    assert ".param vdd=2.375\n" in text and ".param vddl=1.14\n" in text
    assert ".option seed=1\n" in text
    assert f".include {PDK}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib" in text


def test_fast_hot_header():
    text = crossings.header_text(BY_NAME["fast_hot"], PDK)
    assert sections(text)["cornerMOSlv.lib"] == "mos_ff"
    assert sections(text)["cornerHBT.lib"] == "hbt_bcs"
    assert ".temp 110\n" in text and ".param vdd=2.375\n" in text


def test_passives_against_transistors():
    wcs_ff = sections(crossings.header_text(BY_NAME["wcs_ff"], PDK))
    bcs_ss = sections(crossings.header_text(BY_NAME["bcs_ss"], PDK))
    assert (wcs_ff["cornerMOShv.lib"], wcs_ff["cornerRES.lib"]) == ("mos_ff", "res_wcs")
    assert (bcs_ss["cornerMOShv.lib"], bcs_ss["cornerCAP.lib"]) == ("mos_ss", "cap_bcs")
    for crossing in ("wcs_ff", "bcs_ss"):
        text = crossings.header_text(BY_NAME[crossing], PDK)
        assert ".temp 27\n" in text and ".param vdd=2.5\n" in text
        assert ".param vddl=1.2\n" in text


# =============================================================================
# Deck
# =============================================================================

def test_deck_order_and_paths():
    bench = "bench title\n.include $ROOT/spice/line.spice\n.include $PDK_ROOT/x.spice\n.end\n"
    text = crossings.deck_text(bench, ".temp 0\n", Path("/project"), PDK)
    lines = text.splitlines()
    assert lines[:3] == ["bench title", ".temp 0", ".include cells.spice"]
    assert ".include /project/spice/line.spice" in lines
    assert f".include {PDK}/x.spice" in lines


def test_deck_without_title_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.deck_text(".include $ROOT/a.spice\n.end\n", "", Path("/project"), PDK)


# =============================================================================
# Figures
# =============================================================================

LINE = ("span_ps", "cell_swing_min_mv")


def test_figures_read():
    text = "noise\nspan_ps = 1652.5\ncell_swing_min_mv = 281\nother = 3\n"
    assert crossings.parse_figures(text, LINE) == {"span_ps": 1652.5, "cell_swing_min_mv": 281}


@pytest.mark.parametrize("text", [
    "span_ps = 1652.5\n",
    "span_ps = 1652.5\ncell_swing_min_mv = abc\n",
    "span_ps = nan\ncell_swing_min_mv = 281\n",
    "a measurement failed, so no figure is printed\n",
    "span_ps = 1652.5\ncell_swing_min_mv = 281\nTimestep too small; time = 1e-9\n",
    "Error: unknown subckt: xline\nspan_ps = 1\ncell_swing_min_mv = 2\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text, LINE)


def test_measure_error_is_not_fatal():
    text = ("Error: measure  rise1  when(WHEN) : out of interval\n"
            "span_ps = 10\ncell_swing_min_mv = 20\n")
    assert crossings.parse_figures(text, LINE)["span_ps"] == 10


def c2c_log(failed):
    return "".join(f"point {index}: cm {500 + 50 * index:.3f} mV, input swing 150 mV, "
                   f"duty 50 %, delay 250 ps, failed {int(index in failed)}\n"
                   for index in range(10))


def test_c2c_points():
    figures = crossings.c2c_points(c2c_log({0, 1, 2, 9}))
    assert figures == {"window_failures": 2.0, "cm_pass_min_mv": 650.0,
                       "cm_pass_max_mv": 900.0}
    assert crossings.c2c_points(c2c_log(set()))["window_failures"] == 0


def test_c2c_points_window_ends():
    assert crossings.c2c_points(c2c_log({1}))["window_failures"] == 1
    assert crossings.c2c_points(c2c_log({7}))["window_failures"] == 1
    assert crossings.c2c_points(c2c_log({0, 8}))["window_failures"] == 0


def test_c2c_points_missing():
    text = "".join(line + "\n" for line in c2c_log(set()).splitlines()[:9])
    with pytest.raises(crossings.CrossingError):
        crossings.c2c_points(text)


# =============================================================================
# Division
# =============================================================================

def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.0, -1.0)


@pytest.mark.parametrize("ratio", [4, 16])
def test_division(ratio):
    period = 625e-12
    time = np.arange(0, 40 * ratio * period, period / 50)
    value = crossings.division(time, square(time, period), square(time, ratio * period, 3e-11))
    assert value == pytest.approx(ratio, rel=1e-3)


def test_division_logic_level():
    period = 625e-12
    time = np.arange(0, 200 * period, period / 50)
    lclk = 0.6 + 0.6 * square(time, 16 * period, 1e-10)
    value = crossings.division(time, square(time, period), lclk, 0.0, 0.6)
    assert value == pytest.approx(16, rel=1e-3)


def test_division_without_edges():
    time = np.linspace(0, 1e-8, 1000)
    with pytest.raises(crossings.CrossingError):
        crossings.division(time, square(time, 625e-12), np.ones_like(time))


# =============================================================================
# Header option of the block benches
# =============================================================================

def test_block_benches_take_a_header(tmp_path, monkeypatch):
    netlist = tmp_path / "root" / "build" / "netlist"
    netlist.mkdir(parents=True)
    (netlist / "bias.spice").write_text(".subckt bias vbt vcc gnd\n.ends\n")
    (netlist / "bias.raw.spice").write_text("raw\n")
    monkeypatch.setattr(characterise, "ROOT", tmp_path / "root")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    header = tmp_path / "crossing.spice"
    header.write_text(".temp 110\n")

    folder, corner, _, source = characterise.corner_setup("fast_hot", folder=tmp_path / "run",
                                                          header=header)
    assert (folder / "header.spice").read_text() == ".temp 110\n"
    assert (folder / "cells.spice").read_text() == ".subckt bias vbt vcc gnd\n.ends\n"
    assert (corner, source) == ("fast_hot", "schematic netlists")

    with pytest.raises(characterise.CharacteriseError):
        characterise.corner_setup("fast_hot", folder=tmp_path / "run",
                                  header=tmp_path / "missing.spice")


# =============================================================================
# Runs
# =============================================================================

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_broken_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(crossings.DECKS, "broken", ("broken.sp", ("span_ps",)))
    benches = tmp_path / "root" / "benches"
    benches.mkdir(parents=True)
    (benches / "broken.sp").write_text("broken deck\nXnone a b nosuchcell\n.tran 1p 1n\n"
                                       ".control\nrun\necho \"span_ps = 1\"\n.endc\n.end\n")
    netlist = tmp_path / "root" / "build" / "netlist"
    netlist.mkdir(parents=True)
    (netlist / "empty.spice").write_text("* empty\n")
    (tmp_path / "root" / "dev").mkdir()
    monkeypatch.setattr(crossings, "ROOT", tmp_path / "root")
    monkeypatch.setenv("PDK_ROOT", PDK)
    monkeypatch.setattr(crossings, "header_text", lambda crossing, root: "* no models\n")
    with pytest.raises(crossings.CrossingError):
        crossings.run_deck(BY_NAME["bcs_ss"], "broken", tmp_path / "run")
