.. ===========================================================================
.. steps_time_step.rst        steps bench at 6.25 and 3.125 ps
.. ===========================================================================

Steps bench at 6.25 and 3.125 ps
================================

The steps bench was run at the typical corner with the largest time step at
100 and at 200 steps a cycle (6.25 and 3.125 ps at 1.6 GHz), side by side,
each with its own probe run at the same step (schematic, development runs
of ``benches/steps.py`` on the netlists of the start of the power re-size,
no mismatch). Both ran through from the operating point without a time step
too small. Both shared the eight cores with six to eight other simulations,
so their CPU times are high against a quiet machine.

The table below compares the printed figures.

==============================  ===========  ===========
Figure                          6.25 ps      3.125 ps
==============================  ===========  ===========
step_min_ps, at (18, 1)         2.900        2.984
step_ratio_max, at (20, 0)      4.285        4.288
step_max_single_ps, at (17, 0)  6.808        6.825
sum_swing_min_r00_mv            255.9        256.1
sum_swing_min_r01_mv            140.8        140.9
sum_swing_min_r11_mv            107.8        107.9
drift_max_ps                    1.144        1.100
sweep, CPU-seconds per ns       5.44         9.42
whole bench, CPU-minutes        22.7         39.3
==============================  ===========  ===========

Over all 290 steps from (0, 0) to (28, 10), the step at 3.125 ps less the
step at 6.25 ps has a mean of -0.005 ps and an rms of 0.08 ps. Its largest
magnitude is 0.14 ps in stages 1 to 19, 0.12 ps in stages 20 and 21, and
0.29 ps in stages 22 to 29 (at code (21, 2), 11.62 against 11.90 ps). The
delays themselves are 0.15 to 1.87 ps shorter at 3.125 ps, which moves the
steps far less than it moves the delays, because the offset changes slowly
along the line.

Every step moved by less than 0.3 ps, a tenth of the smallest step at
typical, and the two figures that the specification's rows judge moved by
0.08 ps (step_min_ps) and 0.003 (step_ratio_max). The bench therefore runs at
6.25 ps. The comparison was not repeated at the slow and fast corners, where
the smallest step and the margin to 0.1 ps were not yet known. CI has since
measured the smallest step at every corner (README, section 1).
