.. ===========================================================================
.. period_step_order.rst      period-step case at a lock of order two
.. ===========================================================================

Period-step case at a lock of order two
=======================================

Failure
-------

The clean-clone run of CI on the re-sized blocks failed the logic bench's
period-step case at the fast corner (``step_fast``): the code never settled
in the pair that the case expected, 22, and the case printed a settling time
of -10.4 ns. The loop bench's comparison with the model runs the same case on
the parameters of its own block benches, so it would fail there too.

Cause
-----

With the re-sized interpolator and replica, F at fast grew from 480 to
530 ps (block benches, schematic), so T - F at 1.6 GHz fell below the delay
of tap 2 and the lock moved from N = 1 near code 30 to N = 2 at code 185.
The step of the input period by 50 / N = 25 ps moves that crossing up by
50 ps, and it also opens a crossing of order one at code 22, since T - F
grows by 25 ps. The case took the pair after the step as the lowest crossing
of the line, while the loop tracks the crossing it holds.

Fix
---

The case now looks for the pair after the step from two codes below the pair
it held. The logic bench then settles at every corner, at fast into pair 194
after 676 ns (``benches/logic.py`` on the committed parameter sets, model).
The logic is unchanged.
