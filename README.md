# tubule-deskew

tubule-deskew is a deskew delay-locked loop for the PHY of a wide
stacked-memory interface on IHP SG13G2. It takes the 0.8 to 1.6 GHz interface
clock and places the internal clock so that, after a replica of the output
buffer, clock tree and output path, its edges land on the input clock. The
analog path is npn13G2 CML at 2.5 V. The converters, the logic-clock divider
and the logic are sg13_lv CMOS at 1.2 V.

The delay is set by a graduated coarse line followed by a ten-step
thermometer phase interpolator between adjacent taps. The first twenty stages
of the line are single CML cells, and later stages chain two and then three
cells, so the fine step scales with the stage while the 2-to-1 range needs
fewer stages than a uniform line.

```
ckin -> rx -+-> line (30 stages, 48 cells) =taps=> interp -+-> outbuf -> ckout (host tree)
            |                               (mux + PI)     |
            |                                              +-> replica (outbuf copy,
            |                                                   tree model, rx copy)
            +--------------------------> pd (D)     (CK) <-- fb
            |                             +-> c2c -> early --+
            +-> cmldiv4 -> c2c -> cmosdiv4 -> lclk ----------+
                     en[29:0], sel_even[14:0], sel_odd[14:0],  v
                     therm[9:0], region[1:0]  <--------------- logic
bias -> tail bias (vbt) of every CML block
```

The 2.5 V rail is `vcc` and the 1.2 V rail is `dvdd`. The line has 30
stages: stages 0 to 19 are single cells, stages 20 and 21 chain two cells and
stages 22 to 29 chain three, 48 cells in all. The logic runs on `lclk`, the
input divided by 16, and moves the combined code 10k + f by one fine step a
decision, on the majority of three detector samples. In lock the code
alternates between the two codes of the last reversal.

## 1. Results

The table below gives every figure that the project has measured so far,
with the run that made it. All circuit figures come from the schematics
(xschem netlists with estimated wire loads); no block is drawn yet, so no
figure comes from an extracted layout. Rows that are not met or not built
stand in `signoff/pending`, which CI prints.

The closed loop below is the loop bench (`benches/loop.py`, schematic), run
by `signoff run` in a clean clone of this tree at each corner. Every analog
block is transistors and the tracking RTL runs in ngspice through d_cosim.
The run starts from power-up, holds the logic in reset for 25 ns, loads the
lock code computed from the block runs' delays, and is judged over its last
eight lclk cycles (230 to 310 ns).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Locked (lock held through the window, code within two adjacent codes) | 1 | 1 | 1 | 1 |
| Static phase error at the detector pins (ps) | 1.4 | 4.0 | 0.4 | 18 |
| Deterministic jitter, ckin to ckout (ps pp) | 4.9 | 6.2 | 3.5 | 12 |
| Code spread in lock (steps) | 1 | 1 | 1 | 1 |
| Power, both rails (mW) | 82.4 | 63.9 | 90.0 | 60 at tt |
| ckin to the end of the host-path model (ps) | -9.0 | -14.9 | -5.0 | |
| Settled code less the computed lock code (codes) | 0 | 1 | 1 | |
| CPU time of the run (minutes) | 67.6 | 59.2 | 72.1 | |

Power is not met: the replica, the receiver copy, the detector and the CML
divider are over their current budgets. `doc/loop_lock.png` shows the code
of the typical run; it is drawn by `make loop` (`benches/loop.py --plot`),
and the committed copy was drawn from the waveforms of that signoff run.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Span of line, mux and interpolator (ps) | 2027 | 2529 | 1652 | at least 1400 | `benches/line.sp` in the same signoff run, schematic |
| Smallest cell swing in the line (mV) | 305 | 264 | 329 | 255 to 345 | same run |
| Unit-cell delay with its tap load (ps) | 45.9 | 57.4 | 37.3 | | development chain run, schematic |
| Delay change for 25 mV of 20 MHz ripple, line and bias to tap 14 (ps pp) | 1.3 | | | 10 (with interpolator) | development ripple run, schematic, interpolator not attached |
| Replica delay, input to fb (ps) | 489 | 596 | 402 | | development replica run, schematic |
| Logic benches (cases passed) | 35 of 35 | | | | `tests/logic/run.sh`, Icarus and Verilator, around a behavioural loop |

The behavioural development loop (`dev/loop_behav.sp`, behavioural stand-ins
of every analog block around the real RTL through d_cosim) locked 23 lclk
cycles after reset with a mean phase error of -1.4 ps.

## 2. Use

Two commands set up, run and test the project on a fresh machine with the
tools of this machine image (ngspice 45, xschem, Icarus Verilog, Verilator,
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make loop` | Netlists every cell, builds the logic and runs the closed loop on transistors at the typical corner. It prints the loop's figures and writes `doc/loop_lock.png`. |
| `bash .ci/run` | Installs what the tests use (apt and pip packages), then runs `make check`: the project's own tests, then `signoff run` on each configuration in `signoff/`. |

`signoff` is the project's sign-off tool and must be installed. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which CI prints.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics |
| `spice/` | SPICE levels above the leaf cells |
| `rtl/` | Tracking logic in SystemVerilog |
| `benches/` | ngspice benches and the closed-loop bench |
| `scripts/` | Measurement code for the loop |
| `signoff/` | Configuration, locked limits and the pending list |
| `tests/` | Tests of the measurement code and logic benches |
| `dev/` | Development decks and corner headers for runs outside signoff |
| `doc/` | Design review, design notes and plots |
