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
alternates between the two codes of the last reversal. Lock clears when the
code moves three times in a row the same way and returns at the next
reversal. lost is set after forty moves in a row, and when the logic's check
of its own detector fails, which also starts a new calibration.

The logic's enables and selects reach line and mux through kit inverters
(`sg13g2_inv_1`), so at the analog blocks they are active low (`en_n`,
`sel_even_n`, `sel_odd_n`) and drive the tail switches directly; `therm` and
`region` go through kit buffers and stay active high
(`doc/notes/static_mos.rst`).

## 1. Results

The tables below give every figure that the project has measured so far,
with the run that made it. Circuit figures come from the schematics (xschem
netlists with estimated wire loads) and lock-time figures from the
real-number model fitted to block benches of the schematics; no block is
drawn yet, so no figure comes from an extracted layout. Rows that are not
met or not built stand in `signoff/pending`, which CI prints.

Every CML block runs on a unit tail of 0.21 mA with loads 1.5 times those of
the first loop, so swings and common modes hold, and smaller MIM trims keep
the delays (`doc/design_review.rst`, section 5). The line has one tail switch
pair a stage (`doc/notes/static_mos.rst`).

The logic calibrates itself from reset (`doc/calibration.rst`): it scans the
line, measures the loop latency L from 2 to 4 with a fixed pattern of code
changes on two taps outside the crossing, finds the stage and the fine code
on that L, and then tracks with L edges before each vote. In lock it checks
its own detector, and when both codes of the pair draw outward decisions
over a window of 128 decisions it sets lost and calibrates again, so lock
returns only through a calibration that the detector passes. The loop bench
(`benches/loop.py`) first
benches the loop path and the detector at its corner in its own run folder,
computes the lock code from their delays, and then runs the settling run
beside a chain of two transistor runs. The settling run keeps line, mux,
interpolator and dividers behavioural, fitted to those block benches,
starts in its lock pair and takes a step of the input period of 50 / N ps.
The hold, every block as transistors, holds the computed code for a few lclk
cycles and reads the error at the detector pins, which names the pair. The
lock-window run, every block as transistors at 3.1 ps steps, starts two codes
outside that pair, moves toward it, asserts lock and ends at the second
decision after lock; every move and both decisions after lock must follow
the detector's sign, and its figures are measured after lock
(`doc/notes/loop_window_start.rst`, `doc/notes/loop_window_after_lock.rst`).
Any "check error:" line that the logic's own checks print fails the run
that printed it, and each run's count is a figure. Where the window after
lock held one code, its jitter figure adds the delay step to the pair's
other code, taken from the block benches of the same run, because in
silicon noise moves the code between the pair's two codes. Each run takes its start code
through the logic's preset port (section 3), after a 10 ns supply ramp with
the input clock held until 20 ns (`doc/notes/loop_start_ramp.rst`).
The table gives the loop bench in the `signoff run` of a clean clone of
commit 2f10a10 (`bash .ci/run`), at 5 ps steps for the settling run and 3.1 ps for the
hold and the lock window (schematic).

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Locked (every run does what its row says) | 1 | 1 | 1 | 1 | all runs |
| Pair named by the hold, start code | 121/122, 124 | 68/69, 71 | 184/185, 187 | | hold |
| Static phase error at the detector pins (ps) | 1.67 | 7.78 | 4.32 | 18 | lock window, after lock |
| Deterministic jitter, ckin to ckout (ps pp) | 6.36 | 5.29 | 4.62 | 12 | lock window, after lock |
| Check messages of the logic | 0 | 0 | 0 | 0 | hold, lock window, settling |
| Code spread after lock (steps) | 0 | 1 | 1 | 1 | lock window, after lock |
| Power, both rails (mW) | 46.6 | 35.2 | 62.0 | 60 at tt, goal 50 | lock window |
| ckin to the end of the host-path model (ps) | 10.3 | -1.8 | 13.5 | goal within 18 | lock window |
| Lock code at 1.6 GHz, N | 122, 2 | 69, 2 | 185, 2 | | block benches |
| Settling time after the period step (ns) | 718 | 563 | 593 | | settling |
| Settling time in the model on the same step (ns) | 780 | 624 | 676 | | model, same parameters |
| Settling, model against transistors (%) | 8.6 | 10.9 | 14.0 | 20 | settling and model |

At tt the window after lock held code 122 for both decisions, so its spread
is 0, and its jitter is the window's own 0.91 ps plus the 5.44 ps step to
code 121 from the block benches of the same run. At slow and fast the window
held both codes of its pair, and nothing is added. The static error at slow follows the detector's
aperture offset of +8.6 ps there, which is listed in `signoff/pending`
(`doc/notes/pd_aperture_resize.rst`).
`doc/loop_lock.png` shows the code and the error at the detector pins in
the lock-window run at typical, from the loop bench of commit 291be30
(`python3 benches/loop.py --corner tt --plot-lock doc/loop_lock.png`,
schematic). The hold at code 122 read +2.14 ps with the detector's offset and
named the pair 121/122. The run started two codes outside it at 124, moved
toward it from 101.6 ns, asserted lock at 253.7 ns on the reversal at 121 and
ended after its second decision in lock at 331.6 ns. Both decisions after
lock held code 122 (+1.71 and +1.68 ps, inside the dead band), so its jitter
of 0.91 ps over the window took the delay step to code 121, 5.44 ps from the
block benches of the same run, and reads 6.36 ps. The run printed no check
message of the logic.

Power in lock at typical by block, from the blocks' own operating points
(development runs, schematic), is given below. The lock-window run measures
46.6 mW in all, both rails.

| Block | mA at 2.5 V | Budget |
|---|---|---|
| bias | 0.71 | 0.8 |
| rx | 1.99 | 1.3 |
| line, 17 cells on | 3.57 | 3.6 |
| mux and interpolator | 1.54 | 1.6 |
| outbuf | 2.82 | 2.9 |
| replica (outbuf copy, tree model, rx copy) | 4.45 | 4.0 |
| pd | 1.34 | 1.9 |
| cmldiv4 | 1.54 | 1.7 |
| monitor load (one cml_ff) | 0.62 | 2.9 for the monitor |

Lock from reset is judged in the model around the real logic. The model
bench (`benches/model.py`) benches the blocks at its corner at 1.6 GHz and
then runs the model from reset at its input frequency
(`doc/notes/model_char_frequency.rst`). Every bench runs its own block
benches in its own run folder, and no bench reads another's results
(`doc/notes/shared_block_benches.rst`). A run that locks in its pair gives
its lock cycles; one that locks in another pair, drops lock or never locks
gives the input cycles that it ran, which fails the row, and any failed check
of the logic, an assertion or a model error fails the bench
(`doc/notes/model_unlocked_figure.rst`). The same runs lock at 1.2 and
1.45 GHz under project goals of 1,024 input cycles. The table gives runs of
that bench in the same clean-clone run.

| Input cycles from reset to lock (model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| 1.6 GHz | 711 | 694 | 806 | 1024 |
| 0.8 GHz | 711 | 695 | 807 | 1024 |

The logic bench (`benches/logic.py`, Verilator, around the model with the
committed parameter sets) runs 49 cases with no failure in the same run, and
the Icarus reset test finds no unknown output. Its cases and figures are
described in `doc/calibration.rst`: lock from reset at L = 2, 3 and 4 at
every corner's parameters, the crossing placed every half code at 0.8 to 1.6
GHz (worst 951 input cycles at L = 3 and 1,015 at L = 4, both judged against
1,024), 2 ps rms of detector noise, and the dead band. A coin-flip detector
from reset reaches tracking and locks in 1 of 2,000 seeds and holds lock
1,000 lclk cycles later in none. After lock, at each corner's parameters, a
coin flip trips the health count in 192 to 194 of 200 seeds within 2,000
lclk cycles, every one of them ends in cal_fail, and lock is high in none of
the lclk cycles after the trip; a detector stuck at 0 or 1 drops lock after
36 to 41 lclk cycles and sets lost after 225 or 226. During steps of the
crossing by 60 ps, lock drops 36 to 41 lclk cycles after the step and
returns after 77 to 102, and the largest error at the pins while lock is
high is that of the step itself (63.1, 70.9 and 60.3 ps at tt, slow and
fast, slow with the detector's offset), because the dead band holds eight
decisions before the code moves. With 2 ps rms of noise across each
corner's smallest fine step, 10 seeds of 20,000 lclk cycles show no drop of
lock and no lost (goals of 0). Period steps from 1,566 locks at each of the
fast and slow parameters never set lost. Four of its cases are listed misses
(lock time at L = 2 and with noise at some placements), which stand in
`signoff/pending`. The planted fault
`tests/faults/tracker_waits_short.patch` (a tracker that waits L - 1) turns
the bench to failing.

The block benches below come from the same clean-clone run. The steps bench
runs five mismatch samples a corner; the table gives the worst of each
corner's samples that ran to the end. At slow four of the five ran to the
end, and samples 1 and 2 miss fine_monotonic at the last code, (28, 10),
with -3.70 and -7.44 ps; sample 3 stops in its probe, which started from the
supply ramp, where the output loses pulses in region 11. Both come from the duty error that the line's cells add
at slow, which grows 5.2 times along the line (`make line-duty`,
`doc/notes/line_duty_growth.rst`); no fix is built, and fine_monotonic stands
in `signoff/pending` after three recorded attempts. fine_uniform misses at
fast, where the region decode still adds the whole region load at the carry
into (22, 0) (T1), and stands there too.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Span of line, mux and interpolator (ps) | 1994 | 2519 | 1606 | at least 1400 | `benches/line.sp` |
| Smallest and largest cell swing in the line (mV) | 297, 318 | 258, 289 | 324, 340 | goal 255 to 345 | `benches/line.sp` |
| Delay change for 25 mV of 20 MHz ripple (ps pp) | 1.73 | 1.95 | 1.30 | 10 | `benches/supply.py` |
| c2c common modes of 0.50 to 0.95 V that fail | 1 | 0 | 2 | goal 0 | `benches/c2c.sp` |
| c2c largest duty error (%) | 7.5 | 9.7 | 7.6 | goal 10 | `benches/c2c.sp` |
| c2c largest delay (ps) | 281 | 356 | 205 | goal 400 | `benches/c2c.sp` |
| Smallest fine step, five samples (ps) | 1.29 | -7.44 (4 of 5) | 2.13 | at least 0.1 | `benches/steps.py` |
| Largest fine step over its stage mean, five samples | 1.84 | 1.72 (4 of 5) | 2.25 | at most 2.0 | `benches/steps.py` |
| Smallest summing-node swing, region 11 (mV) | 237 | 150.0 (4 of 5) | 343 | floor 150 | `benches/steps.py` |
| Smallest mux-bus swing, region 01 (mV) | 188 | 139 (4 of 5) | 223 | floor 130 | `benches/steps.py` |
| Unit-cell delay with its tap load (ps) | 45.9 | 58.0 | 36.9 | | block benches |
| F, fixed delay of the loop (ps) | 650 | 794 | 530 | | block benches |

The crossings are reported in `doc/crossings.rst` and the CPU time of each
run against its budget in `doc/cpu_time.rst`.

## 2. Use

Two commands set up, run and test the project on a fresh machine with the
tools of this machine image (ngspice 45, xschem, Icarus Verilog, Verilator,
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`):

| Command | What it does |
|---|---|
| `make loop` | Netlists every cell, builds the logic and the model, runs the loop bench at the typical corner (block benches, then the settling run beside the hold and the lock-window run) and then the model bench, which runs its own block benches and lock from reset. It prints their figures and draws `doc/loop_lock.png`. It takes about an hour on a machine with three free cores, most of it in the lock-window run. |
| `bash .ci/run` | Installs what the tests use (apt and pip packages), then runs `make check`: the project's own tests, then `signoff run` on each configuration in `signoff/`. |

Four longer runs are make targets, and their results are recorded
in `doc/`.

| Command | What it does |
|---|---|
| `make steps` | The steps bench (line, mux and interpolator over every code) at tt, slow and fast without mismatch, with the delay of every code in a table, 14 to 16 CPU-minutes a corner. CI runs it with five mismatch samples a corner. |
| `make line-duty` | The duty error of every tap of the line, with every tail on, at tt, slow and fast, from a square source and from one high 20 ps longer than low, with the cells' 20 to 80% edge over their delay (`doc/notes/line_duty_growth.rst`), about 2 to 3 CPU-minutes a run. |
| `make crossings` | Line, block and c2c benches at the four crossings (`doc/crossings.rst`), about 70 CPU-minutes on four cores. |
| `make loop-long` | The whole transistor loop at tt (`CORNERS` sets others) from its lock pair through the 50 / N ps period step until it holds its new pair, with the model's settling time on the same parameters. It takes hours a corner on one ngspice thread. |

`signoff` is the project's sign-off tool and must be installed. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which CI prints.

## 3. Registers

The logic holds four 16-bit registers on lclk behind a small synchronous
port (`reg_address[2:0]`, `reg_write`, `reg_write_data[15:0]`, and
`reg_read_data[15:0]`, which follows the address without a clock). A write
takes effect on the lclk edge that samples it. The table below gives each
register with its reset value.

| Address | Register | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CONTROL | read, write | 0x0001 | [0] enable, [1] force, [3:2] vote length (0: 3 samples, 1: 1 sample, 2: 5 samples) |
| 1 | FORCE | read, write | 0x0000 | [4:0] coarse, [8:5] fine, [11:9] latency, clamped to 2 to 4 when loaded |
| 2 | STATUS | read, bit 1 write 1 to clear | 0x0180 | [0] lock, [1] lost, [2] cal_fail, [6:3] wrap count, [10:7] sequencer state, [11] latency pattern retried one scan position higher, [13:12] cal_fail reason (1 no crossing, 2 latency outside 2 to 4, 3 detector failed its own test), [14] started from the preset port, [15] lost set by the health count, cleared with lost |
| 3 | CODE | read | 0x0602 | [4:0] coarse, [8:5] fine, [11:9] latency L in use |

A write to CONTROL restarts the sequencer. With enable set and force clear
(the reset state) the logic calibrates itself from reset as
`doc/calibration.rst` describes, and with enable and force set it loads the
code and latency in FORCE without a glitch on the mux selects and goes
straight to tracking. With enable clear it holds code (2, 0). The sequencer
states are idle 0, home 1, hold 2, scan 3, retry 4, latency 5, fine 7,
track 8, load 9 and fail 10.

A static preset port, listed below, is meant for test and for benches, and
is tied low in normal use. With `preset_enable` high, the logic takes the
preset code on the first lclk edge after the reset synchroniser releases
(the third edge after rst_n), in one edge, and starts tracking with the
preset latency. That edge moves selects together with their weights, which
is harmless only because no detector sample from before it is ever read.
Lock then follows two tracking decisions later (edge 13 with L = 3) when the
preset code lies in the lock pair. A preset far from lock takes five edges a
code and can exceed the lock-time limit, which holds for a start from reset
with the port low. The pins must hold from before rst_n is released until
lock or cal_fail is read.

| Pin | Width | Meaning |
|---|---|---|
| `preset_enable` | 1 | start from the preset code instead of calibrating |
| `preset_coarse` | 5 | coarse tap, clamped to 29 |
| `preset_fine` | 4 | fine code, clamped to 9, and 0 at tap 29 |
| `preset_latency` | 3 | latency L for tracking, clamped to 2 to 4 |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics |
| `spice/` | SPICE levels above the leaf cells |
| `rtl/` | Calibration, tracking and register logic in SystemVerilog |
| `model/` | Real-number model of the loop and its committed parameter sets |
| `benches/` | ngspice benches and the closed-loop bench |
| `scripts/` | Measurement code of the loop and block benches |
| `signoff/` | Configuration, locked limits and the pending list |
| `tests/` | Tests of the measurement code and logic benches |
| `dev/` | Development decks and corner headers for runs outside signoff |
| `doc/` | Design review, design notes and plots |
