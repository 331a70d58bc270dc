.. ===========================================================================
.. steps_mismatch_op.rst      steps bench without an operating point
.. ===========================================================================

Steps bench without an operating point
======================================

With the kit's mismatch models (sample seed 1, typical corner, schematic)
the steps bench's sweep deck stopped at its first time point. The log
reported a singular matrix at ``xbias.shifted_ref``, then dynamic gmin
stepping, and the transient stopped with a time step too small at the
initial point in ``xbias.xq1``. Gmin and source stepping failed as well,
with singular matrices also in the interpolator's tails, and
``rshunt=1e12`` did not help. The probe deck of the same run, with every
tail on, found its operating point.

The sweep deck now starts from a 20 ns ramp of both supplies and the code
pins with ``uic``, as the loop deck does, and the probe keeps its operating
point. The first code is held until 25 ns after the bias has settled. The
bench finds the last instant before the first read at which ``vbt`` is more
than 2 mV off its value in the cycle before that read, and fails when it
lies less than 25 ns before the first read.

The table below gives the run with mismatch sample 1 at typical
(schematic, development run of ``benches/steps.py`` in
``build/steps7b/tt_mm1`` with the corner header of seed 1, on the netlists
of the work tree when the run started).

==============================  ================
Figure                          Value
==============================  ================
bias settled                    41.5 ns
first read                      70.9 ns
step_min_ps, at (17, 1)         2.40
step_ratio_max, at (22, 0)      2.07
step_max_single_ps, at (17, 0)  8.09
sum_swing_min_r00_mv            362.8
sum_swing_min_r01_mv            325.5
sum_swing_min_r11_mv            243.7
drift_max_ps                    1.27
whole bench, CPU-minutes        23.6
==============================  ================

The run went through from the ramp to its end. step_ratio_max fails the
specification's limit of 2.0 at the carry into region 11, from the region
decode one tap late (note "Carry steps where the region changes"). The
other four samples and the slow and fast corners were not run then. Later
clean-clone CI runs took five mismatch samples at each of tt, slow and fast
(CPU time, sections 4 and 5).

With the present cells ngspice finds the operating point of the same
sample, and the sweep now starts from it (note "Steps sweep from its
operating point").
