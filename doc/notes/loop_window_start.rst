.. ===========================================================================
.. loop_window_start.rst      lock-window start inside its end pair at fast
.. ===========================================================================

Lock-window start inside its end pair at fast
=============================================

In the first clean-clone CI with the hold, the lock-window run at fast
failed, and with it lock_corners. The hold at the computed code 185 read
+3.39 ps at the detector pins, +0.80 ps with the detector's offset of
-2.60 ps, which named the pair 184/185, so the run started at 186. The loop
moved to 185, took two decisions there within the detector's resolution and
locked in 185/186, the pair that holds the start. Every move followed the
detector, and lock held for both decisions after it, but a run that starts
inside its end pair cannot show an approach (review finding U4).

The crossing at fast sits on code 185 within about a picosecond (note
"Lock-window run at fast wanders over three codes"), and the running loop's
error at a code drifts by about 0.5 ps from the hold to lock with
self-heating, more than the detector's static resolution of 0.25 ps that the
hold judges with. The start now lies two codes outside the pair that the
hold names, outside the next pair as well (``loopmeas.lock_span``), so that
either pair around a code near the crossing is approached from outside. An
error within the static resolution still counts both pairs, and the start
lies one code outside them, as before. The run takes one more decision,
about 50 ns of simulation.
