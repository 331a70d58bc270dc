.. ===========================================================================
.. dll_phase_step.rst         an input phase step cancels in the loop
.. ===========================================================================

An input phase step cancels in the loop
=======================================

The loop bench of the plan steps the input phase by 50 ps and waits for the
loop to settle. In this loop a step at ckin reaches the detector twice: at
once through the receiver's detector branch, and again one loop delay later
(d + F, about two input periods) through the line and the replica. The
detector therefore sees the error for about two input cycles only, which the
three-sample vote of the logic does not act on, and the code does not move.
The behavioural loop (``dev/loop_behav.sp``) showed this before any
transistor run.

A step that the loop must correct changes the loop delay against the period:
a step of F, or a step of the input period, which moves the error by N times
its size. The transistor loop bench does not apply the step. The settling
comparison between the model and the transistors was to be built with the
model, on such a step, and stood in ``signoff/pending`` until then. The loop
bench's settling run now takes a step of the input period of 50 / N ps, and
the model takes the same step on the same parameters (``settle_error_pct``,
note "The settling run stops at 6.2 ps steps").
