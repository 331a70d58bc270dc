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

Fix
---

The flip point of the detector is known only to the half step of the skew
sweep that places it in the block benches (0.25 ps, ``SKEW_STEP`` of
``benches/characterise.py``), so the sign of a decision whose error lies
within that band of the offset can't be read from the run. The loop bench
now gives each move one of three verdicts (``loopmeas.move_verdict``): it
follows the detector, goes against it, or lies within the band. The window
run passes when no move goes against the detector, the window holds two
adjacent codes, and every code from the preset on lies in that pair or next
to a code where an unresolved decision was taken (``loopmeas.holds_pair``).
A crossing that sits on a code has a lock pair on either side of it, and
only such a crossing lets the code visit three codes. A run with no
unresolved decision is judged as before, and the correction run still needs
both of its moves to follow the detector outright.

The bench prints ``window_unresolved`` and ``window_holds_pair`` beside
``window_follow``. The moves of the fast run above are cases of
``tests/test_loopmeas.py``.

Runs
----

The lock-window run at fast was made again outside signoff on the same
cells and parameters (``benches/loop.py --corner fast --params
model/params_fast.txt --runs window``, schematic, 52.7 CPU-minutes). It
repeated the clean-clone run to the figure: lock at 254.1 ns, static error
4.33 ps, jitter 4.62 ps pp and power 62.0 mW. Read with the new verdicts,
its moves are given below, with the error at the pins plus the detector
offset of -2.60 ps.

==========  ================  ==============
Move        Error (ps)        Verdict
==========  ================  ==============
185 to 184  +0.55             follows
184 to 185  -3.52             follows
185 to 186  +0.04             unresolved
186 to 185  +3.43             follows
==========  ================  ==============

The run now reads ``window_ok = 1``, with pair 185/186. ``doc/loop_lock_fast.png``
showed its code and the error at the detector pins, and has since been taken
out of the tree. The correction and
lock-window runs at typical, made again the same way, gave the clean-clone
figures unchanged (static error 0.83 ps, jitter 5.26 ps pp, 46.55 mW) with
no unresolved move.

Later form
----------

The lock-window run now starts two codes outside the pair that a short
hold at the computed code names, or one code outside both pairs where the
hold puts the crossing on the code (note "Lock-window start inside its end
pair at fast"), and ends at the second decision after lock
(``doc/notes/loop_window_after_lock.rst``). The pair test above
(``loopmeas.holds_pair``, ``window_holds_pair``) and the correction run have
gone with that change. The three verdicts of a move stay, and a decision
within the detector's resolution is still printed as unresolved.
