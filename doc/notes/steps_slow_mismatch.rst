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

Fix
---

The bench was changed as follows, and samples 1 to 3 at slow were run again
with the header and netlist that signoff wrote for them in that CI
(development runs of ``benches/steps.py``, schematic).

* A code may be held up to four cycles instead of three. The read pairs of
  region 11 settle 1,806 and 1,751 ps after a nine-segment change in samples
  1 and 2; with four cycles their smallest margins are 262 and 133 ps. The
  sweep holds the same 276 codes longer, and its stop moves from 467 to
  516 ns; a run takes 19.5 CPU-minutes (19.5 minutes of wall time on a quiet
  core). Samples 4 and 5 and the typical and fast samples hold no code past
  three cycles, so their runs are unchanged.
* The probe deck starts from the supply ramp where ngspice finds no
  operating point, with the sweep's own lead of 75 ns before its first
  state, and fails where its bias settles later than 25 ns before that.
* The probe measured each node's edges in a chain as the first edge after
  the node before. In sample 3 the output's falling delay in region 11
  exceeds the low time of tap 23, so that rule paired a rising edge with the
  falling edge of the half cycle before. The chain now takes, for either
  polarity, the edges of opposite directions after the node before, and
  keeps the pair whose later edge comes first. On the probe runs of the
  clean-clone CI at tt, fast and slow samples 4 and 5 it gives the same
  figures as before.

Samples 1 and 2 now run to the end and miss fine_monotonic at code (28, 10)
with -3.70 and -7.44 ps; sample 3 passes its chain and then stops where the
output loses pulses in region 11. Both come from the duty error that the
line adds at slow (note "Duty error grows along the line at slow"), so
fine_monotonic stays on ``signoff/pending``. The clean-clone CI of this
change gave the same figures and the same stop (``doc/cpu_time.rst``,
section 5). The time-out of a steps run is
60 minutes, because the slow runs of 19.5 CPU-minutes took about twice their
CPU time in wall time beside the lock-window runs.
