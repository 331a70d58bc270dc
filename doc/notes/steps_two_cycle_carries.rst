.. ===========================================================================
.. steps_two_cycle_carries.rst  steps bench with two-cycle carries
.. ===========================================================================

Steps bench with two-cycle carries
==================================

1. Design
---------

The steps bench holds every code of line, tap mux and interpolator for one
input cycle, except each carry and the code after it. The carry state moves
the weight onto the next tap with the idle mux still on the old one, and the
next state points the idle mux above it. Both are held two cycles and read
in the second, on a rising output edge and the falling edge half a cycle
later. The sweep starts from its operating point (note "Steps sweep from its
operating point").

The settling margin of a state is the time from its pin change to its read
edge, less the delay after which a read pair has settled for a pin change in
its regions. The bench computes it from its probe run and fails before the
sweep when the smallest margin is negative, naming the code, the time of its
read after the pin change and the settled delay. A code whose margin would
be negative is held longer, up to four cycles, before that (notes "Steps
bench at the slow and fast corners" and "Steps bench stops at slow with
mismatch"). It prints the smallest margin as ``settle_margin_min_ps``.

The smallest swings of each region are printed for the summing node
(``sum_swing_min_r00_mv`` and so on) and the two mux buses
(``mux_swing_min_r00_mv``). Each comes from the smaller side of its nodes
over the last input cycle before the next state's pin change, so the idle
mux's move after a carry falls in no window. No goal bounds them yet.

2. Failure
----------

With the margin as it stood, the bench could not pass. The run before the
change printed ``settle_margin_min_ps = -434.2`` at typical, and the median
margin of the one-cycle codes was -380 ps, because the settled delay was
the time after which every single output edge lay within a tenth of a
nine-segment change (770 ps in region 00). After a change the rising and
falling edges ring with opposite signs for about 1 ns, while the sweep reads
their mean. A read pair settles in 270 to 370 ps.

The probe is now read on pairs as well. The quiet delay, which places each
pin change after the previous read edge, still comes from single edges, and
the settled delay now comes from read pairs. The probe's weight changes
also moved from six to nine points of the input cycle. With six, the rising
and falling edges sampled the same three offsets a half cycle, about 104 ps
apart, and the quiet delay of region 11 came out at 50 ps because no edge
was sampled between 50 and 228 ps. With nine, the offsets lie about 35 ps apart for single
edges and 69 ps for pairs.

The table below gives the probe's delays. The first two columns re-read the
waveforms of the run before the change with the new code and six points.

=======  ===========  ============  ===========  ============
Region   Quiet, six   Settled, six  Quiet, nine  Settled, nine
=======  ===========  ============  ===========  ============
r00      83 ps        279 ps        52 ps        278 ps
r01      86 ps        305 ps        74 ps        267 ps
r11      50 ps        366 ps        113 ps       365 ps
=======  ===========  ============  ===========  ============

With six points the smallest margin would have been -1.8 ps at code (27, 1),
from the coarse sampling of region 11 rather than from the circuit. With
nine it is 62.3 ps at code (27, 2), and the carries have 673 to 734 ps.

3. Results
----------

Both runs below are schematic, at the typical corner with mismatch sample 1
(seed 1, the corner header that signoff writes for that sample), 100 time
steps a cycle, each in its own folder under ``build/steps_ci``. The run
before the change (``before``) is the bench of the last landing, which
starts from a 20 ns supply ramp and reads every code one cycle. The run after
it (``tt_mm1``) is the present bench. signoff's ``sim`` command takes no
single sample (``--samples`` takes 0, or 2 or more), so both were started as
signoff starts a command bench, with the same variables and start-up file.

=============================  ==================  ==================
Figure                         Before              After
=============================  ==================  ==================
operating_point                (ramp)              1
settle_margin_min_ps           -434.2              62.3 at (27, 2)
step_min_ps                    2.43 at (17, 1)     3.39 at (18, 9)
step_ratio_max                 2.02 at (22, 0)     1.83 at (22, 0)
step_max_single_ps             8.01 at (17, 0)     6.21 at (12, 1)
sum_swing_min_r00_mv           362.5               360.1
sum_swing_min_r01_mv           322.1               322.1
sum_swing_min_r11_mv           238.6               236.8
mux_swing_min_r00_mv           (none)              186.2
mux_swing_min_r01_mv           (none)              191.9
mux_swing_min_r11_mv           (none)              183.3
drift_max_ps                   1.12                0.87
carry_select_shift_max_ps      4.32                3.42
delay_first_ps                 212.02              212.29
delay_last_ps                  2224.86             2224.98
bias_settled_ns                45.1                0.28
cpu_minutes                    10.21               10.14
=============================  ==================  ==================

The carry steps of stages 1 to 19 came down from 1.06 to 1.73 times their
stage mean to 0.81 to 1.16, and the smallest step no longer follows a carry.
Over all 290 steps the change has a mean of 0.00 ps and an rms of 1.0 ps.
The idle mux's move still shifts the delay by -0.2 to 3.4 ps, under 0.75 ps
up to tap 6 and largest in regions 01 and 11. This suggests that part of it
is the idle input's coupling at its new tap rather than a read error, which
no run has separated. The largest ratio
remains the carry into region 11, 25.9 ps against a stage mean of 14.1 ps,
from the region decode one stage late (note "Carry steps where the region
changes"). It lies under 2.0 in this sample. The other samples and corners
were not run for this note. Later clean-clone CI runs took five mismatch
samples at each corner, and the ratio misses 2.0 at fast
(``signoff/pending``, fine_uniform).

4. CPU time
-----------

The run after the change took 10.14 CPU-minutes against 10.21 before, under
the 12 a run of the plan. The sweep fell from 299.6 to 254.6 ns of
simulation (479 to 407 cycles, 8.66 to 7.66 CPU-minutes). The start from the
operating point reads (0, 0) after 9 cycles instead of 137, and the
two-cycle carries add 56. The probe grew from 43.8
to 60.6 ns with the nine points, and with the operating-point attempt it
took about 2.5 CPU-minutes against 1.6. Up to five other simulations shared
the eight cores during both runs, which took 613 and 609 s of wall time.
Slow and fast were not run. Without mismatch the bench of the last landing
took 15.7 and 19.7 CPU-minutes there against 17.8 at typical (note "Steps
probe and bias start at the slow corner", on a more loaded machine), so the
fast corner may come near the 12. The CPU time of the later CI runs at every
corner is given in CPU time, sections 4 and 5.
