.. ===========================================================================
.. steps_region_carry.rst     carry steps where the region changes
.. ===========================================================================

Carry steps where the region changes
====================================

The first full run of the steps bench at typical (6.25 ps, schematic,
development run of ``benches/steps.py`` on the netlists of the start of the
power re-size, no mismatch) failed the specification's twofold row at both
region changes. Every other stage stayed within 1.47 times its mean.

The table below gives the two carries.

==============================  ================  ================
Carry                           (19, 9)-(20, 0)   (21, 9)-(22, 0)
==============================  ================  ================
Step                            53.8 ps           28.6 ps
Mean step of the stage          12.6 ps           13.7 ps
Ratio                           4.29              2.08
==============================  ================  ================

The decode sets region 01 from coarse tap 20 and region 11 from tap 22, so
the weight's move onto tap 20 or 22 also switches the summing-node load. Of
the 53.8 ps step, 48.4 ps came in the cycle in which the weight and the
region changed together. The gap from tap 19 to tap 20 is the first
two-cell stage, so codes (19, f) interpolate it with the single-cell load,
and the region change adds its load delay to a single carry.

The fix is the decode at taps 19 and 21 with the region load split across
the boundary gap, so that the load is the same on both sides of every shared
tap. That decode has not been built. Since the re-size of the summing node,
regions 00 and 01 load it alike and the carry into (20, 0) no longer jumps
(note "Mux and summing-node swing at the 0.21 mA unit"). The carry into
(22, 0) still adds the region 11 load at once, and in later clean-clone CI
runs with mismatch step_ratio_max misses 2.0 at fast (``signoff/pending``,
fine_uniform). The steps bench takes the thresholds from its one region
function, which a test compares with the logic's decode.
