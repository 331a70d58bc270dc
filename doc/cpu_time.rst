.. ===========================================================================
.. cpu_time.rst               CPU time of the benches against the budget
.. ===========================================================================

CPU time
========

1. Budget and measured runs
---------------------------

The architecture budgets 710 CPU-minutes for the whole of CI, about 89
minutes on eight cores. The table below sets the measured CPU time of each
run beside its budget. The measured figures come from development runs of
the same benches outside signoff, on the schematic, while six to eight other
simulations shared the eight cores, which raises the CPU time of each run
against a quiet machine.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Run
     - Budget
     - Measured
   * - Block benches of the loop bench, each corner
     - 8
     - 6.7 (tt, ``benches/loop.py``), 9.0 (slow) and 10.8 (fast)
       (``make params``); at fast on a quiet machine 9.09, and 7.52 with the
       enable inverters in the pin cells (``benches/characterise.py``,
       ``doc/notes/static_mos.rst``)
   * - Settling run, each corner
     - 20
     - 55.1 at 5 ps (tt, ``benches/settle.py``); 79.7 at 3.125 ps (tt,
       ``benches/loop.py``)
   * - Correction run, each corner
     - 15
     - 48.1, 45.6 and 55.8 at 5 ps (tt, slow, fast); 77.2 at 3.1 ps (tt,
       ``benches/loop.py``)
   * - Lock-window run, each corner
     - 30
     - 84.6 at 3.1 ps (tt, ``benches/loop.py``)
   * - Model bench, block benches and model at 1.6 GHz
     - 6
     - 6.7 to 10.8, as the loop's block benches; the model bench now reads
       the block benches of the loop bench's run at its corner, or runs them
       for it (``doc/notes/ci_time.rst``)
   * - Model bench, block benches and model at 0.8 GHz
     - 6
     - 17.9 (slow) and 21.7 (fast) with block benches at 0.8 GHz
       (``benches/model.py``); the block benches now run at 1.6 GHz, as
       for the 1.6 GHz point
   * - Logic bench with the reset test
     - with the build and tests, 10
     - 0.04 (``benches/logic.py``)
   * - Steps bench, each corner and sample
     - 15
     - 22.7 at tt without mismatch and 23.6 at tt with one mismatch sample
       (6.25 ps, 4.4 to 5.4 CPU-seconds a simulated ns, development runs of
       ``benches/steps.py``, schematic); 39.3 at 3.125 ps. The bench runs
       outside CI (``make steps``), because fifteen runs would take about
       350 CPU-minutes beside the loop bench's 470.
   * - Supply bench, each corner
     - 8
     - 10.3, 12.9 and 10.2 at tt, slow and fast (80 ns at 6.25 ps,
       ``benches/supply.py`` on the cells before the last re-size, schematic),
       with the block benches read from the shared run of the corner
   * - c2c bench, each corner
     -
     - under 1.1 at tt, slow and fast (``benches/c2c.sp``, ten converters
       side by side)

The three transistor runs of the loop bench take about twice their budget. A
decision takes five lclk cycles (50 ns), and each run must first ramp the
rails and wait for the bias and the divider (lclk starts at 33 to 47 ns).
Before the preset port, each run then loaded its code through the registers
in about 60 ns more, so the correction run simulated 218 ns and the
lock-window run about 240 ns. With the preset port the code is in place on
the third lclk edge, the correction run simulates 178 ns and the lock-window
run locks at 160 ns at typical (``doc/notes/ci_time.rst``). At 3.1 ps the
whole transistor loop costs about 19 CPU-seconds per simulated ns, and at 5
ps about 13. The attempts to shorten these runs are recorded in the notes on
the time step of the loop and of the settling run, on the start from preset
bias voltages and on the CI time. CPU time is printed by every run and gates
nothing, because it moves 1.2 to 1.7 times with the machine's load (review
T7), so the goals that earlier landings set on the loop bench's runs were
removed.

The clean-clone CI run of the measured-latency logic (35 minutes of wall
time on eight cores) gave these CPU-minutes for the loop bench at tt, slow
and fast: block benches 2.5, 2.4 and 2.9, settling 19.1, 16.2 and 25.2,
correction 10.8, 10.5 and 12.7, lock window 16.7, 16.0 and 17.8. The supply
bench took 2.7, 3.4 and 3.2 and the logic bench 2.0 with its placement
and step sweeps. These runs shared the machine with each other only.

A ``signoff sim`` of the loop bench at typical with the preset port, on an
otherwise quiet machine, gave the CPU-minutes below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - CPU-minutes
     - Simulated
   * - Block benches, side by side
     - 9.0
     - loop path and detector
   * - Settling (5 ps)
     - 45.0
     - 1188 ns
   * - Correction (5 ps)
     - 38.1
     - 178 ns
   * - Lock window (3.1 ps)
     - 58.7
     - 190 ns

2. Whole of CI
--------------

From the runs above, one signoff run takes about 3 x (9 + 55 + 50 + 85) =
600 CPU-minutes in the loop bench, about 85 in the model bench and 20 in
the line bench, or about 700 CPU-minutes with the build and tests. That is
close to the 710 budgeted for the finished specification, with the steps,
supply, monitor, flow and drawn-block benches still to come. Each closing
note gives the clean-clone wall time of CI.

In the clean-clone signoff run of the tree with the priorities of
``doc/notes/ci_priority.rst`` before their correction, the loop bench took
the CPU-minutes below, and CI took 94 minutes from start to verdict on
eight cores. Four of the six model-bench runs were stopped by their
time-out in that run, so a whole run takes longer by about 60 CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 10.0
     - 9.8
     - 11.8
   * - Settling (5 ps)
     - 49.8
     - 47.2
     - 62.8
   * - Correction (5 ps)
     - 49.3
     - 46.7
     - 57.2
   * - Lock window (3.1 ps)
     - 76.8
     - 71.7
     - 77.7

In the clean-clone run of the tree with the preset port, with the model
bench's block benches at 1.6 GHz, CI took 99 minutes from start to verdict
on eight cores (SIGNOFF OPEN), and the runs took the CPU-minutes below.
The model bench took 11.0 to 13.2 CPU-minutes at each of its six points and
the logic bench 0.04. The line bench prints no CPU time (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 11.6
     - 11.0
     - 13.6
   * - Settling (5 ps)
     - 55.6
     - 53.4
     - 65.6
   * - Correction (5 ps)
     - 47.7
     - 44.8
     - 53.4
   * - Lock window (3.1 ps)
     - 74.6
     - 69.2
     - 78.3

In the clean-clone run of the tree with the block benches run once a corner
and the enable inverters in the pin cells, CI took 85 minutes from start to
verdict on eight cores (SIGNOFF OPEN), and the runs took the CPU-minutes
below. The typical corner's block benches ran for a model-bench point and
the loop bench read them; the slow and fast ones ran for the loop bench and
both model-bench points read them. The model bench then took 0.00 CPU-minutes
at each point that read them, 9.68 at the point that ran them, and the logic
bench 0.04 (``doc/notes/ci_time.rst``).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 9.69
     - 9.35
     - 11.12
   * - Settling (5 ps)
     - 52.6
     - 50.4
     - 64.1
   * - Correction (5 ps)
     - 37.8
     - 34.7
     - 43.1
   * - Lock window (3.1 ps)
     - 57.9
     - 56.5
     - 61.7

In the clean-clone run of the tree with the blocks re-sized to the 0.21 mA
unit, CI took 91 minutes from start to verdict on eight cores and ended
SIGNOFF FAIL (``doc/notes/fast_window_pair.rst``,
``doc/notes/period_step_order.rst``). For its first 30 minutes a development
lock-window run at typical and two supply runs shared the machine. The loop
bench took the CPU-minutes below. The settling and correction runs cost 10 to
30% less than before, with the lighter replica and detector. The lock-window
run at fast took 78.1, because its lock came at 254 ns instead of about 165.
The supply bench took 16.0 and 11.5 CPU-minutes at tt and fast, and the c2c
bench about a minute a corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 9.29
     - 9.14
     - 10.82
   * - Settling (5 ps)
     - 40.9
     - 35.8
     - 45.2
   * - Correction (5 ps)
     - 32.1
     - 30.9
     - 36.8
   * - Lock window (3.1 ps)
     - 52.8
     - 50.0
     - 78.1

In the clean-clone run of the tree with the lock-window verdicts of
``doc/notes/fast_window_pair.rst``, CI took 70 minutes from start to verdict
on eight cores (SIGNOFF OPEN, 351 CPU-minutes of user time), and the loop
bench took the CPU-minutes below. Nothing else ran on the machine beside it
except the long loop run at niceness 19 and, for its last 25 minutes, three
steps runs at niceness 10. Each run of the loop bench cost 23 to 37% less
than in the run before, which shared the machine for its first 30 minutes,
and the supply bench took 7.2, 9.2 and 7.7 CPU-minutes at tt, slow and fast
against 16.0 and 11.5 at tt and fast before.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - tt
     - slow
     - fast
   * - Block benches
     - 5.82
     - 6.11
     - 6.86
   * - Settling (5 ps)
     - 28.7
     - 24.7
     - 31.7
   * - Correction (5 ps)
     - 23.0
     - 22.2
     - 26.8
   * - Lock window (3.1 ps)
     - 37.9
     - 34.8
     - 60.2

3. Plan for the steps bench and the faults
------------------------------------------

CI has to take fifteen runs of the steps bench (rows fine_monotonic and
fine_uniform, five mismatch samples at each of tt, slow and fast) and the
four planted faults of the specification. Later it has to take the drawn
interpolator, alone and extracted in every bench that holds it, the monitor
in its bench and in the lock-window run, the logic's OpenROAD flow and the
slave line. Nothing was simulated for this plan. Its figures are CPU-minutes
as CI prints them unless given in minutes of wall time, and come from the
schematic runs named here and in sections 1 and 2, or from arithmetic.

3.1 Basis
~~~~~~~~~

The table below gives the cost of each run of one CI and its basis. CI here
is the clean-clone run of the re-sized blocks (91 minutes, section 2).

=====================  =====  =====  =====  ==================================
Run                    tt     slow   fast   Basis
=====================  =====  =====  =====  ==================================
Loop bench, four runs  135.1  125.8  170.9  measured in CI (section 2, last
                                            table)
Supply                 16.0   16     11.5   measured in CI, slow taken as tt
c2c                    1.1    1.1    1.1    measured in CI, upper bound
Line                   10     10     10     11 to 13 minutes of wall time in
                                            CI, where it prints no CPU time
Model, each point      0.00   0.00   0.00   reads the loop's block benches
Steps, one sample      30.2   26.2   34.1   1.6 times the quiet runs below
=====================  =====  =====  =====  ==================================

Build, own tests and the logic bench are taken at the architecture's 10.
Settling and correction run at 5 ps because the architecture's 6.2 ps stops
in the npn13G2 model (notes "The settling run stops at 6.2 ps steps" and
"Loop run stopped at a 6.2 ps step"), a recorded change and no saving.

The contention factor of 1.6 comes from three loop runs made both in CI
and, on the same netlists, beside four to six other runs: correction at tt
(19.95 against 32.1, 1.61) and lock window at tt (31.07 against 52.8, 1.70)
and fast (52.67 against 78.1, 1.48). These runs hold several threads at
niceness 0 and 5, while a steps run is one thread, and the load beside the
quiet steps runs was not recorded. Over the spread of 1.48 to 1.70 the
steps runs take 419 to 481 as they stand, and 332 to 381 with the options.
The architecture's estimates came out 1.1 to 2.6 times lower than their
runs in CI, so the later items are taken at 1.6 times their estimates (2
times would add 54). The first CI with the steps bench replaces the factor.

The quiet steps runs were made on the re-sized blocks without mismatch
(note "Steps probe and bias start at the slow corner"). The sweep took 2.71
and 3.43 CPU-seconds a ns at slow and fast and the probe 2.4 and 3.6, and
the present 60 ns bias start adds 0.9 at fast. tt is taken as their mean
and a mismatch sample adds 4%, so a run costs 18.9, 16.4 and 21.3 quiet at
tt, slow and fast. The sweep holds 473 input cycles:
137 of start (20 ns ramp, 60 ns for the bias, 25 ns of settled bias), 318
one-cycle states (290 codes after (0, 0) and 28 carry cycles in which only
the idle mux moves) and 18 of revisits.

In the quiet lock-window run at fast the code moves at 104, 154, 204 and
254 ns, lock is asserted with the last move at 254.1 ns, and the run ends
three lclk edges later at 284.1 ns. The window runs from 234.1 to 274.1 ns,
two lclk cycles either side of the lock edge, so it holds both codes.

3.2 Launch order and wall time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff keeps eight runs going and launches them in the order of the rows
of the locked limits file, as the logs of earlier clean-clone runs show,
and then in the order of the project's own rows:

   span, fine_monotonic, fine_uniform, supply_ripple, lock_typical,
   lock_corners, static_error, static_error_stretch, jitter_dj, code_spread,
   power, model_agreement, lock_time, lock_time_stretch, monitor_flags_45ps,
   monitor_quiet_10ps, logic_bench, logic_reset, flow_*

The line bench's three runs go first, then the fifteen steps runs and the
supply bench's three, and the loop bench's runs come 22nd to 24th. The help
text of signoff does not say how the runs of one row are ordered across
corners and seeds, and no key sets the order, so no option depends on it.
A loop run holds one slot but up to four ngspice threads, its settling and
correction runs at niceness 5 and its lock-window run at 0.

While runs wait for slots the eight cores are full, so the main runs end
about 6 minutes after their CPU-minutes over eight (the launch tail, from a
model of the cores that shares them by niceness), unless the loop chain at
fast ends later. The faults then add about 12 minutes (section 3.4). CI
fits 100 minutes with main runs of at most 656 CPU-minutes, and 120 minutes
with at most 816.

With the steps runs as they stand (453, beside 432 for the loop bench and
87 for the rest) the fast chain of 9.3 minutes of block benches and 78.1 of
lock window starts when 16 earlier runs have ended, 67 minutes in, and sets
the end. One cycle a code reads part of a step late (note "Steps bench reads
part of a step a code late"). Two cycles at every state raise the steps
runs to 706 and the start of the fast chain to 104 minutes.

3.3 Options
~~~~~~~~~~~

The options below cut the total or the fast chain, with savings estimated
against the runs as they stand. The minutes of options 2 to 4 come off the
fast chain. None is built yet. Options 5, 6, 10 and 11 change the
architecture, section 7 (the correction run, 100 steps a cycle and the
start of the settling run), and are built only after review.

===  ========================================================  =======  =======
No.  Option                                                    CPU-min  Minutes
===  ========================================================  =======  =======
1    Second cycle only at each carry and the code after it     +45      +5.6
     (56 cycles), against one cycle a code
2    The first steps run launched, at any corner and seed,     0        43
     starts the loop chains of all three corners and waits
     for them
3    Steps runs at niceness 10 (with option 2)                 0        29
4    Block benches alone started early (without option 2)      0        9
5    No correction run. The lock-window run also prints the    89       11
     lclk count and shows that its moves follow the detector.
6    80 steps a cycle (7.8 ps) instead of 100                  60       7.5
7    One probe a corner, run by its first sample under a       60       7.5
     lock and read by all five, with the 10 ps guard kept
8    10 ns supply ramp, the first read still 25 ns after the   13       1.6
     bias settles (up to 16 cycles less)
9    Loop start-up with a 10 ns ramp and the preset code in    30       3.7
     place at reset release, 20 ns less in every transistor
     run (5.5 minutes off the fast chain)
10   One correction instead of two, 50 ns less                 28       3.5
11   Settling run with the tracking state preset, the step     20       2.4
     19 lclk cycles (16%) earlier, the model preset the same
===  ========================================================  =======  =======

Options 2 to 4 are not taken. Each would start the loop bench's runs from
another bench so that they run before signoff launches them, which works
round the command's launch order instead of making the runs cheaper. As
estimated for the option, option 2 would end the fast chain at about 84
minutes. Without it the fast chain starts about 45 minutes in and ends near
127, whatever else is built, so the fast chain itself must come down.
Option 11 needs the model preset identically,
because eight held votes of difference move settling by 400 ns, 36% of the
fast settling time of about 1100 ns against the 20% allowed.

The experiments below will measure the options, with their expected quiet
CPU-minutes. None has been run, and they run one at a time in this order.

====  ==============================================================  =======
No.   Experiment                                                      CPU-min
====  ==============================================================  =======
1     Steps at slow, mismatch sample 1, with option 1 and with two    18, 26
      cycles at every state, every step within 0.3 ps. Slow leaves
      the largest residual after one cycle (9% against 5% at tt).
6     Steps at slow and fast without mismatch against ``slow3`` and   13, 17
      ``fast``, every step within 0.3 ps
7     Steps at tt, mismatch sample 2, with its own probe and with     19, 16
      that of sample 1
8     Steps at slow (110 °C) and fast (0 °C), mismatch sample 1,      16, 21
      short and present start, bias settling, drift and every step    each
9     Lock window at fast and correction at slow, logic bench and     49, 18
      reset test
11    Settling run and model at fast with the preset,                 24
      ``settle_error_pct`` against the present run, after review
5     Lock window at tt, one move that follows the detector           29
      outright, after review
2, 3  Clean-clone CI with the steps bench, which also measures the
      steps runs in CI, the launch tail, the faults and option 10
====  ==============================================================  =======

3.4 Faults
~~~~~~~~~~

The faults run side by side after the last main run. A patched cell changes
the digest of the shared block benches, so a fault on a bench that needs
them runs them again at every corner. The table below gives each fault with
the row that it is aimed at (estimated).

===============  ===========  ====================================  ===  ====
Fault            Row          Runs of the fault                     CPU  Tail
===============  ===========  ====================================  ===  ====
Circuit (model)  lock_time    block benches at three corners, then  29   10
                              six model points
Circuit (short)  span         line bench at three corners           30   12
Logic            logic_bench  Verilator build and the logic bench   2    1
Layout (later)   interp LVS   extraction and LVS of interp          5    3
===============  ===========  ====================================  ===  ====

The line bench sets the tail at about 12 minutes. The logic fault is
estimated from the logic bench's 0.04 and its build, and the layout fault
as one drawn-interpolator run. Aimed at model_agreement the model fault
would run the loop bench again (432, tail 85), and a logic fault aimed at
slack would run the flow again (24).

3.5 Budget
~~~~~~~~~~

The budget below is in the form of the architecture, section 7, with
options 1, 5 to 9 and 11. Each line is its estimate. It does not fit,
because the fast chain of the loop bench ends near 127 minutes.

=================================================================  =======
Runs                                                               CPU-min
=================================================================  =======
build, own tests, logic and reset benches                          10
line, three corners at 10                                          30
steps, fifteen runs at 23.9, 21.0 and 26.8 (options 1, 6, 7, 8)    359
supply, three corners                                              44
c2c, three corners                                                 3
model, six points on the loop bench's block benches                0
loop, block benches 29, settling 100, lock window 165              294
main runs now (800 with option 10 in place of option 5)            740
monitor in the three lock-window runs, about 5% (device count)     8
interp drawn alone, fifteen runs at 4.8                            72
monitor, fifteen runs at 8                                         120
flow                                                               24
extracted interp in line, steps, supply and loop, 5% (no run)      36
slave line, as the line bench (its power in lock not costed)       30
main runs with the later items                                     1030
faults, circuit, logic and (later) layout                          66
total (CI ends at about 147 minutes on 8 cores)                    1096
=================================================================  =======

The table below gives the end of CI on this arithmetic, in minutes, for the
steps runs as they stand and with the options. The spread of the
contention factor moves the rows with options by about 3 minutes.

=================================  =======  ==========  =========  =======
Case                               CPU-min  Fast chain  Main runs  CI ends
                                            ends        end
=================================  =======  ==========  =========  =======
As they stand, one cycle a code    971      154         154        166
As they stand, two cycles a state  1225     191         191        203
Options 1 and 6 to 11              800      127         127        139
Options 1, 5 to 9 and 11           740      127         127        139
The same with the later items      1030     131         135        147
=================================  =======  ==========  =========  =======

Nothing found so far fits 100 minutes, which needs main runs of at most
656 CPU-minutes, 84 below the best case, and nothing fits 120 minutes. The
options cut the total to 740 CPU-minutes, but the loop bench's fast chain
(9.3 minutes of block benches and 78.1 of lock window in CI) starts only
when the line, steps and supply runs ahead of it have freed a slot, and
ends near 127 minutes. The steps bench can enter CI only when that chain
is about 30 minutes shorter or the steps runs are cheap enough to clear
the slots by about 15 minutes, and the later items need about 214
CPU-minutes more off the main runs. The experiments of section
3.3 take about 300 quiet CPU-minutes.

3.6 Runs since the plan
~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI of section 2 with the lock-window verdicts, on a machine
that nothing else loaded, gave the loop bench 1.14 to 1.22 times the quiet
CPU-minutes of section 3.1 (lock window 37.9 against 31.07 at tt and 60.2
against 52.67 at fast, correction 23.0 against 19.95 at tt), not 1.6. The
fast chain took 6.9 minutes of block benches and 60.2 of lock window, 67 in
all against the 87 that the plan takes. The arithmetic of sections 3.2 to
3.5 has not been redone on these figures. On them the two circuit faults
alone, without the steps bench, would add a tail of about 15 minutes to
the 70 of that CI (estimated), set by a fault on supply_ripple, whose
supply bench and block benches take about 13 to 16 CPU-minutes a corner
side by side.

Three development runs of the steps bench on the present netlists, without
mismatch, ran beside the last 25 minutes of that CI (schematic, folders
under ``build/steps``). The table
below gives them with the runs of the note "Steps probe and bias start at
the slow corner".

=========================  ==========  =========  ========  ===============
Run                        Steps a     CPU-min    step_min  step_ratio_max
                           cycle                  (ps)
=========================  ==========  =========  ========  ===============
tt (``tt_now``)            100         17.81      2.46      2.003 at (22, 0)
slow (``slow3``)           100         15.74      2.68      1.98 at (22, 0)
slow (``slow_80``)         80          14.94      2.69      1.98 at (22, 0)
fast (``fast``, 45 ns      100         19.67      2.23      2.18 at (22, 0)
bias start)
fast (``fast_80``)         80          18.30      2.26      2.16 at (22, 0)
=========================  ==========  =========  ========  ===============

Option 6 saved 5% at slow, against the 20% that section 3.3 estimates, and
its figures moved by at most 0.01 ps and 0.01. The fast pair differs also
by the 15 ns longer bias start of the present bench, so its 7% is not the
option's alone.

4. Clean-clone CI with the steps bench and the faults
-----------------------------------------------------

The clean-clone CI of the tree with the steps bench, the two circuit faults,
benches that share nothing and the lock-window run after lock took 3,907 s
(65 minutes) on eight cores, of which the spec check took 3,403 s and the
three faults 433 s. It ended SIGNOFF FAIL on lock_corners at fast (note
"Lock-window start inside its end pair at fast"), which was mended before
the next run. The table below gives each run's CPU minutes as the benches
printed them, against its line in the architecture's budget (section 7).

=============================  ===========  ===========  ===========  ========
Run                            tt           slow         fast         Budget
=============================  ===========  ===========  ===========  ========
Loop, block benches            3.2          3.2          3.6          4
Loop, hold                     5.9          5.9          6.8          in 45 to
                                                                      55
Loop, lock window              35.2         33.4         33.3
Loop, settling                 21.2         17.5         28.4         28
Steps, each sample             11.2 to      16.2 to      12.6 to      12
                               11.5         17.4 (2 of   17.5
                                            5 ran)
Model, each point              2.9 to 3.0   3.0 to 3.1   3.5 to 3.6   4.5
Supply, block bench and run    5.3          6.2          6.1          7
Logic bench                    2.1                                    10 with
                                                                      build
=============================  ===========  ===========  ===========  ========

The steps runs at slow and fast hold codes a second cycle where the probe
finds their read before their settled delay (64 to 276 codes), and so cost
up to 17.5 CPU-minutes against the plan's 12. The lock-window chains fit
their line. The line and c2c decks print no CPU time (``line_cpu``).

5. Clean-clone CI with the steps bench run to the end at slow
-------------------------------------------------------------

The clean-clone CI of the tree in which a code may be held four cycles and
the probe starts from a ramp where it finds no operating point took 4,537 s
(75.6 minutes) on eight cores: 3,923 s for the spec check and 536 s for the
three faults. It ended SIGNOFF OPEN. Each run's CPU minutes as the benches
printed them, against its line in the architecture's budget (section 7):

=============================  ===========  ===========  ===========  ========
Run                            tt           slow         fast         Budget
=============================  ===========  ===========  ===========  ========
Loop, block benches            3.4          3.1          4.0          4
Loop, hold                     6.9          6.8          8.0          in 45 to
                                                                      55
Loop, lock window              42.6         40.3         41.7
Loop, settling                 22.5         19.1         30.0         28
Steps, each sample             12.2 to      15.8 to      15.0 to      12
                               12.6         20.8, and    19.6
                                            5.3 where
                                            sample 3
                                            stopped
Model, each point              4.4 to 4.5   3.6 to 4.0   4.1 to 4.2   4.5
Supply, block bench and run    3.9          5.0          4.9          7
Logic bench                    2.4                                    10 with
                                                                      build
=============================  ===========  ===========  ===========  ========

Slow samples 1 and 2 hold 276 codes a second to fourth cycle and take 20.4
and 20.8 CPU-minutes (25 minutes of wall time each); the fast samples hold
64 codes a second or third cycle. The steps runs at slow and fast and the
settling run at fast are over their lines (``ci_budget``). The hold and the
lock window together take 47 to 50 CPU-minutes, within their line. The
model points and the steps runs took more CPU time than in the run of
section 4 on the same work at tt (12.2 to 12.6 against 11.2 to 11.5), which
is the load of the machine. The line and c2c decks print no CPU time
(``line_cpu``).

The same tree with one helper for a run that failed after its operating point
(no change of what any bench does) ran again on a clean clone in 4,526 s
(75.4 minutes): 3,950 s for the spec check and 491 s for the faults, SIGNOFF
OPEN, every figure the same. Its runs took 11.6 to 12.1 CPU-minutes for the
steps samples at tt, 16.7 to 21.7 at slow (5.7 where sample 3 stopped) and
16.4 to 20.1 at fast, 41.3 to 42.9 for the lock windows, 6.5 to 7.5 for the
holds, 18.7 to 30.0 for the settling runs, 3.1 to 4.1 for the model points,
3.7 to 4.2 for the supply runs and 2.7 for the logic bench.

6. Clean-clone CI with the lock flag that drops and recalibrates
----------------------------------------------------------------

The clean-clone CI of commit 2f10a10 (``bash .ci/run`` with an empty HOME)
took 4,099 s (68.3 minutes) on eight cores: 3,464 s for the spec check and
563 s for the three faults. It ended SIGNOFF OPEN. The table below gives
each run's CPU minutes as the benches printed them, against its line in the
architecture's budget (section 7).

=============================  ===========  ===========  ===========  ========
Run                            tt           slow         fast         Budget
=============================  ===========  ===========  ===========  ========
Loop, block benches            2.9          2.8          3.3          4
Loop, hold                     6.1          6.2          7.1          in 45 to
                                                                      55
Loop, lock window              42.7         38.9         39.6
Loop, settling                 12.3         10.3         13.5         28
Steps, each sample             10.7 to      13.9 to      13.6 to      12
                               11.3         18.1, and    19.2
                                            4.8 where
                                            sample 3
                                            stopped
Model, each point              3.7 to 3.9   3.5 to 3.6   3.9 to 4.0   4.5
Supply, block bench and run    3.8          5.0          4.5          7
Logic bench                    2.6                                    10 with
                                                                      build
=============================  ===========  ===========  ===========  ========

The logic bench grew from 40 to 49 cases and takes 2.6 CPU-minutes against
2.4 to 2.7 before. The settling runs printed 10.3 to 13.5 CPU-minutes
against 18.7 to 30.0 in the runs of section 5, with no change of their deck
or of the way their time is read; the cause was not looked into. The steps
runs at slow and fast stay over their line (``ci_budget``). The steps
bench's probe now prints how it started: slow sample 3's probe started from
the supply ramp, and fast sample 2's sweep did too.
