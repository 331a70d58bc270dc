.. ===========================================================================
.. steps_slow_mismatch.rst    steps bench stops at slow with mismatch
.. ===========================================================================

Steps bench stops at slow with mismatch
=======================================

The first clean-clone CI with the steps bench ran its five mismatch samples
at tt to the end: step_min_ps 1.29 to 3.39 and step_ratio_max 1.66 to 1.84,
settling margins 40 to 73 ps, no code held longer, 12.1 to 12.4
CPU-minutes a run (schematic). At the slow corner three samples stopped
before their sweeps, and the run was stopped there, so the slow and fast
samples that had not ended give no figure.

* Samples 1 and 2 hold 276 codes a second cycle, but the carry into (22, 0)
  settles 1.81 and 1.75 ns after its pin change, and its read after three
  cycles comes 174 and 48 ps too early. The bench fails such a margin, as it
  must. This is the carry at which the region decode switches the whole
  region load onto the summing node at once (review finding T1), and the
  bias kick that it gives lasts longer with mismatch at slow (note "Steps
  probe settling at slow").
* Sample 3 found no operating point for its probe deck. The sweep deck falls
  back to a supply ramp where its operating point fails, but the probe deck
  has no such start, so the bench stopped.

Both rows of the steps bench stand in ``signoff/pending`` until the region
fix splits the load over the ten segments, which removes the lumped kick,
and the probe gets the same ramp start as the sweep. No sample count, corner
or time step was lowered.
