.. ===========================================================================
.. steps_slow_probe_settling.rst  steps bench at slow and fast corners
.. ===========================================================================

Steps bench at the slow and fast corners
========================================

1. Failures
-----------

The steps bench with two-cycle carries (note "Steps bench with two-cycle
carries") had run through at typical only. Two development runs without
mismatch then failed (schematic, 100 time steps a cycle).

=========  ==========================================  ======================
Corner     Run                                         Message
=========  ==========================================  ======================
slow       ``build/steps_slow_dev/slow``, probe only   margin -417 ps
fast       signoff ``sim`` of ``steps``, no samples    bias settles at 5.2 ns
=========  ==========================================  ======================

At slow the probe gave r00 (52, 777), r01 (-8, 445) and r11 (186, 315) as
quiet and settled delays in ps, and code (2, 1), read 360.5 ps after its pin
change, failed the margin. At fast the whole sweep ran (11.6 CPU-minutes)
and the bias check failed after it, although the first read came at 5.9 ns.

2. Cause at the slow corner
---------------------------

Every nine-segment weight change of the probe kicks the tail bias. In the
slow probe waveforms vbt dips by 15 mV within the cycle of the change, and
its cycle mean lies 8.8 mV and 2.9 mV under the value before the change in
the first two cycles. It then overshoots by up to 2 mV for the rest of a
five-cycle hold. Because vbt drives every tail of
the line and the interpolator, every edge in flight is slowed, whichever way
the weight moves.

The probe held each weight three cycles and took its baselines from the
last read pair before each change. Those pairs lay 2.3 cycles after the
previous change and still carried part of the kick. Re-read with the same
code, the old waveforms show read pairs one cycle after a change in r00
lying 3.6 to 4.2 ps slower than the last pair on average (up to 8.7 ps, on
a change of 54 ps) in both directions. In r01 and r11 the sign was mixed, because the
baselines had moved with the kick, and an edge 21 ps after a change in r01
already showed -13% of it, which gave the negative quiet delay.

With the weights held five cycles (run ``build/steps_fix/slow`` below), the
pairs one cycle after a change lie 2.0 to 2.7 ps slower than the settled
pair in r00, 6.1 to 8.9 ps slower in r01 and 6.8 to 7.7 ps slower in r11
(on changes of 135 ps), again in both directions. The settled delays are
then 778, 443 and 490 ps, and the quiet delay of r01 is 93 ps. The settled
delay of r00 did not change, so it was set by the kick and not by the
baseline. A read 360 ps after its pin change is not settled to within a
tenth of its change in any region at slow.

3. Cause at the fast corner
---------------------------

vbt carries a ripple at the clock frequency. In the fast sweep its samples
lie up to 2.05 mV under the mean of their cycle in steady state (1.74 mV at
typical), so the check, which compared every sample with the mean of the
cycle before the first read, found a sample off by more than 2 mV in every
cycle and returned the last one, at 5.2 ns. The cycle means of vbt lie
within 0.09 mV of their final value from 1 ns on.

4. Fix
------

The bench was changed as follows.

* The probe holds each weight five cycles instead of three, so both
  baselines of a change are read after the kick has decayed. This adds
  33.75 ns to the probe at every corner (94.4 ns in all).
* A code whose read would come before its settled delay is held a cycle
  longer, up to three cycles (four since the note "Steps bench stops at slow
  with mismatch"), and its margin is counted from its last cycle. A margin
  that is still negative fails the bench as before. The number of codes held
  longer is printed as ``codes_held_longer``.
* The bias check compares the mean of each whole input cycle before the
  first read with that of the cycle ending at the read. The 2 mV limit and
  the 5 ns and 25 ns waits are unchanged.
* The operating-point run now goes on with the clock to the first read, so
  the bias is checked before the sweep. A transient that fails there after
  its operating point has been found fails the bench. From a ramp start the
  bias is still checked in the sweep only.

The settled criterion is unchanged. Every read pair from the settled delay
on lies within a tenth of its nine-segment change, measured against pairs
read five cycles after the change. No criterion was derived for
one-segment changes, because the kick scales with the number of segments
switched (the fast sweep's one-segment changes lower the cycle mean of vbt
by 0.83 mV against 6.2 mV for nine), so a tenth of the change is the same
fraction there.

5. Results
----------

The runs below were made with ``benches/steps.py`` on the development path,
schematic, without mismatch, 100 time steps a cycle, each in its own folder
under ``build/steps_fix``. Slow and fast ran at the same time, and typical
after them.

=============================  ===================  ===================  ===================
Figure                         slow                 fast                 typical
=============================  ===================  ===================  ===================
operating_point                1                    1                    1
bias_settled_ns                0.29                 0.20                 0.24
settle_margin_min_ps           202.4 at (17, 0)     69.2 at (4, 1)       63.1 at (28, 10)
codes_held_longer              262                  64                   0
step_min_ps                    4.11 at (15, 1)      2.50 at (6, 0)       3.34 at (5, 9)
step_ratio_max                 1.66 at (22, 0)      2.21 at (22, 0)      1.83 at (22, 0)
step_max_single_ps             8.73 at (19, 0)      5.71 at (17, 1)      6.67 at (11, 1)
sum_swing_min_r00_mv           259.4                449.0                364.6
sum_swing_min_r01_mv           215.9                433.6                328.9
sum_swing_min_r11_mv           160.8                356.5                251.1
mux_swing_min_r00_mv           149.0                237.6                200.5
mux_swing_min_r01_mv           147.2                235.0                196.8
mux_swing_min_r11_mv           152.2                232.4                197.5
drift_max_ps                   -0.30                0.40                 0.84
carry_select_shift_max_ps      5.48                 1.80                 2.83
delay_first_ps                 256.30               174.19               210.19
delay_last_ps                  2770.81              1781.85              2205.53
cpu_minutes                    15.90                15.35                14.05
cpu_seconds_per_ns             1.86                 2.34                 2.48
=============================  ===================  ===================  ===================

The probes gave the delays in the table below, quiet and settled in ps.

==========  ===========  ===========  ===========
Region      slow         fast         typical
==========  ===========  ===========  ===========
r00         52, 778      47, 284      40, 275
r01         93, 443      99, 295      61, 261
r11         95, 490      34, 405      103, 354
==========  ===========  ===========  ===========

At slow, 180 codes of r00, 18 of r01 and 64 of r11 are held two cycles,
and the sweep grows to 418.5 ns. At fast the 64 codes of r11 are held two
cycles, and the sweep takes 293.8 ns. At typical no code is held longer,
and the sweep takes 254.6 ns as before. The largest ratio at fast, 2.21, is
the carry into region 11 (note "Carry steps where the region changes") and
lies over 2.0.

6. CPU time
-----------

All three runs are over the 12 CPU-minutes a run of the plan. At slow the
sweep took 12.9 CPU-minutes and the probe and start runs 3.0, at fast 11.4
and 3.9, and at typical 10.5 and 3.5. The longer probe holds cost about
1 CPU-minute a run, and the longer code holds 5.1 CPU-minutes at slow and
1.6 at fast. The typical sweep ran at 2.48 CPU-seconds per simulated ns
against 1.81 in run ``build/steps_ci/tt_mm1`` on the same length, so part
of the rise comes from the load of the other simulations that shared the
machine. The mismatch samples were not run with these changes for this
note. Later clean-clone CI runs took five mismatch samples at each corner
with them (CPU time, sections 4 and 5).
