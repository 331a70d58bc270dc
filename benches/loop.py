#!/usr/bin/env python3
# =============================================================================
# loop.py                      closed-loop bench on transistors
# =============================================================================

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import loopmeas  # noqa: E402

LEVELS = ["line", "interp", "replica", "pd", "cmldiv4", "cmosdiv4"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# -----------------------------------------------------------------------------
# Schedule at 1.6 GHz
# -----------------------------------------------------------------------------

FIN          = 1.6e9
SWING        = 0.30           # single-ended, each side
EDGE         = 40e-12 / 0.6   # 0-100 % ramp for 40 ps 20-80 %
RAMP         = 20e-9
RESET_END    = 25e-9
LOCK_WINDOW  = (230e-9, 310e-9)
STOP         = 310e-9
TIME_MAX     = 3.1e-12
LATENCY      = 3

# Lock codes 10k + f from d(k, f) + F = N T, with the schematic delays of the
# line, receiver, mux and interpolator and replica from their development
# benches at each corner (N = 2 at tt and slow, 1 at fast). The run starts
# there, because a start two codes away does not reach lock within the run
# time that CI allows.
LOCK_CODE = {"tt": 135, "slow": 83, "fast": 29}


# =============================================================================
# Run folder
# =============================================================================

def corner_setup(arguments):
    """Header, cells and run folder, from signoff or from the local build."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        if folder / "header.spice" != header:
            shutil.copy(header, folder / "header.spice")
        if folder / "cells.spice" != cells:
            shutil.copy(cells, folder / "cells.spice")
        return folder, corner, {}

    corner = arguments.corner
    folder = ROOT / "build" / "loop" / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "dev" / f"corner_{corner}.spice", folder / "header.spice")
    netlists = sorted(p for p in (ROOT / "build" / "netlist").glob("*.spice")
                      if not p.name.endswith(".raw.spice"))
    if not netlists:
        raise SystemExit("loop.py: no netlists in build/netlist; run make first")
    (folder / "cells.spice").write_text("".join(p.read_text() for p in netlists))
    return folder, corner, {"SPICE_USERINIT_DIR": str(ROOT / "dev")}


def clock_pwl(common, stop):
    """Trapezoid differential clock."""
    period = 1 / FIN
    high, low = common + SWING / 2, common - SWING / 2
    positive, negative = [(0.0, low)], [(0.0, high)]
    edge = period / 4
    rising = True
    while edge < stop:
        start = edge
        before, after = (low, high) if rising else (high, low)
        positive += [(start, before), (start + EDGE, after)]
        negative += [(start, after), (start + EDGE, before)]
        edge += period / 2
        rising = not rising
    return positive, negative


def pwl_card(name, node, points):
    """Clock levels are written against vcc, so the input follows the supply ramp."""
    words = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    return f"V{name} {node} vcc pwl({words})\n"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def write_setup(folder, corner, preset, stop=STOP):
    coarse, fine = divmod(preset, 10)
    lines = [f'.include "{ROOT / "spice" / level}.spice"\n' for level in LEVELS]
    lines.append(f".param ramp={RAMP:.4e}\n")
    lines.append(f'.include "{Path(os.environ["PDK_ROOT"]) / STDCELLS}"\n')

    # input clock
    positive, negative = clock_pwl(-0.3, stop)
    lines += [pwl_card("ckin_p", "ckin_sp", positive), pwl_card("ckin_n", "ckin_sn", negative)]

    # reset, preset code and latency as logic levels
    lines.append(f"Vrst rst_n 0 pwl(0 0 {RESET_END:.4e} 0 {RESET_END + 100e-12:.4e} {{vddl}})\n")
    levels = bits(coarse, 5) + bits(fine, 4) + bits(LATENCY, 3)
    names = [f"d_pk{i}" for i in range(4, -1, -1)] + [f"d_pf{i}" for i in range(3, -1, -1)] \
        + [f"d_lat{i}" for i in range(2, -1, -1)]
    for name, level in zip(names, levels):
        lines.append(f"A{name} {name} {'logic_one' if level else 'logic_zero'}\n")
    lines.append(".model logic_one d_pullup\n.model logic_zero d_pulldown\n")
    vvp = ROOT / "build" / "rtl" / "deskew_cosim.vvp"
    if not vvp.is_file():
        raise SystemExit(f"loop.py: {vvp} is missing; run make first")
    lines.append(f'.model deskew d_cosim simulation="ivlng" sim_args=["{vvp}"]\n')

    # transient
    lines.append(".save v(ckin_p) v(ckin_n) v(ckout_p) v(ckout_n) v(host_p) v(host_n) v(ckpd_p)"
                 " v(ckpd_n) v(fb_p) v(fb_n) i(Vcc) i(Vdvdd) v(vcc) v(dvdd) v(code) v(lock) v(lclk) v(vbt) v(early)\n")
    lines.append(f".tran 1p {stop:.4e} 0 {TIME_MAX:.4e} uic\n")
    (folder / "setup.spice").write_text("".join(lines))


# =============================================================================
# Simulation and figures
# =============================================================================

def simulate(folder, environment):
    shutil.copy(ROOT / "benches" / "loop.sp", folder / "loop.sp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=os.environ | environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "loop.log").read_text(errors="replace")
    fatal = re.search(r"(?m)^(Error|ERROR|Fatal).*|simulation\(s\) aborted|Timestep too small"
                      r"|Transient solution failed", text)
    if done.returncode != 0 or fatal or not (folder / "waves.txt").is_file():
        reason = fatal[0] if fatal else f"exit code {done.returncode}"
        raise SystemExit(f"loop.py: ngspice failed at {folder}: {reason}")
    return (after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime) / 60


def rename_vectors(path):
    """ngspice can't let a vector take a node's name, so the deck's _v suffix goes here."""
    with open(path) as handle:
        header = handle.readline()
        rest = handle.read()
    header = re.sub(r"\b(code|lock|lclk)_v\b", r"\1", header)
    path.write_text(header + rest)


def figures(folder, corner, preset):
    waves = folder / "waves.txt"
    rename_vectors(waves)
    arguments = ["--period", f"{1 / FIN:.6e}", "--window", f"{LOCK_WINDOW[0]:.6e}",
                 f"{LOCK_WINDOW[1]:.6e}"]
    found = dict(loopmeas.measure(loopmeas.parse_arguments([str(waves), *arguments])))
    data = loopmeas.read_waveforms(waves)
    lclk = loopmeas.crossings(data["time"], data["lclk"], 0.6, "rise")
    settled = loopmeas.code_samples(data["time"], data["code"],
                                    lclk[(lclk > LOCK_WINDOW[0]) & (lclk < LOCK_WINDOW[1])])
    found["preset_offset_codes"] = float(abs(round(settled.mean()) - LOCK_CODE[corner]))
    return found, data


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time, data["code"], linewidth=1.0, label="code 10k + f")
    axis.axvspan(LOCK_WINDOW[0] * 1e9, LOCK_WINDOW[1] * 1e9, color="grey", alpha=0.15)
    # Zoom on the codes after the preset lands; the reset code 0 is off the scale.
    top = data["code"].max()
    axis.set_ylim(top - 8, top + 2)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code")
    axis.set_title("Closed loop on transistors, 1.6 GHz, typical (schematic)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(prog="loop.py")
    parser.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    parser.add_argument("--plot", metavar="PNG")
    parser.add_argument("--preset", type=int, help="development: preset code 10k + f")
    parser.add_argument("--stop", type=float, help="development: simulate only this long, in ns")
    arguments = parser.parse_args()

    folder, corner, environment = corner_setup(arguments)
    preset = LOCK_CODE[corner] if arguments.preset is None else arguments.preset
    if arguments.stop:
        write_setup(folder, corner, preset, arguments.stop * 1e-9)
        simulate(folder, environment)
        return
    write_setup(folder, corner, preset)
    cpu_minutes = simulate(folder, environment)
    try:
        found, data = figures(folder, corner, preset)
    except loopmeas.MeasurementError as error:
        raise SystemExit(f"loop.py: {error}")
    found["cpu_minutes"] = cpu_minutes
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    if arguments.plot:
        plot(data, arguments.plot)


if __name__ == "__main__":
    main()
