.. ===========================================================================
.. fast_window_pair.rst       lock-window run at fast wanders over three codes
.. ===========================================================================

Lock-window run at fast wanders over three codes
================================================

Failure
-------

In the clean-clone run of CI on the re-sized blocks, the lock-window run at
fast locked at 254 ns and held code 185 and 186 in its window (static error
4.33 ps, jitter 4.62 ps pp, schematic), but before lock its code visited
184, 185 and 186. The run counts only when the code holds one pair from the
preset on, so ``loop.locked`` read 0 at fast and the loop bench exited 1,
which left every loop row without a value at that corner.

Cause
-----

At fast the lock moved to N = 2 at code 185 (``doc/notes/period_step_order.rst``),
and the crossing there lies within a fraction of a picosecond of code 185
itself. Read from the run's waveforms, the error at the detector pins less
the detector's offset was +0.55 ps at the first decision (code down to 184),
-3.5 ps at the second (back to 185) and +0.04 ps at the third, where the
code went up to 186. Both 184/185 and 185/186 are then lock pairs to within
the detector's resolution, and the first decisions chose each in turn.

Status
------

Not mended. A start code whose pair is not in doubt, or a window criterion
for a crossing that sits on a code, needs a design decision and a run of the
lock window at fast (about 80 CPU-minutes), which did not fit here.
