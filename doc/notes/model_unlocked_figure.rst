.. ===========================================================================
.. model_unlocked_figure.rst  a loop that locks in the wrong place
.. ===========================================================================

A loop that locks in the wrong place, as a figure
=================================================

A circuit slip that inverts the detector (its sampler outputs crossed into
the level shifter) stopped the detector block bench with "early has the
wrong sign", and a model run that locked in another pair or never locked made
the model bench exit 1. signoff counts a bench that exits non-zero as a run
with no value, not as a failed row, so no circuit slip could fail lock_time
as a figure. A scratch configuration with one command bench showed this: a
patch that printed a figure over its limit was caught, and the same figure
followed by exit 1 was not.

The logic bounds the model's lock time whenever the loop locks where the
block benches put its crossing (951 input cycles at L = 3 over every
placement, ``doc/calibration.rst``), so a slip in a circuit can fail
lock_time only by a lock elsewhere or none. The benches now report that as a
figure:

* The detector bench measures the polarity of early as well as its flip
  points. Every sweep must show the same polarity, early may change at most
  three times across a sweep (once at every corner in the block benches of
  ``make params``), and a sweep in which early never changes still fails. A
  coin-flip early fails. The parameter file carries ``pd_polarity`` (1, or -1
  where early reads the opposite), and the model's detector takes it as it
  is.
* For the model bench the logic testbench's lock case prints its outcome as
  figures (locked, held, the pair and the input cycles run) instead of
  failing its own checks on it. A run that locks in its pair and holds it
  gives its lock cycles. A run that locks in another pair, drops lock or
  never locks gives the input cycles that it ran (at least 1,664), with a
  comment line that says which. Any failed check of the logic, an assertion
  or a model error still fails the bench.
* The runs at 1.2 and 1.45 GHz that the bench makes beside its row's
  frequency are judged the same way, under project rows and goals of 1,024
  input cycles (``lock_time_1p2ghz``, ``lock_time_1p45ghz``), so a lock in
  the wrong pair there fails a goal.

With the detector inverted in the parameter file of each corner, the model
locked half a cycle away at all nine points of 0.8, 1.2 and 1.6 GHz, for
example after 759 input cycles in codes 52 and 53 against 121 and 122 at tt
and 1.6 GHz, which the bench now prints as the 2,432 input cycles run
(development runs of the Verilator bench, model). A development run of the
model bench at tt and 1.6 GHz with the planted slip
``tests/faults/pd_outputs_crossed.patch`` applied (schematic block benches,
model) measured pd_polarity = -1 and locked in codes 83 and 84 against 182
and 183. The change was read by one fresh reviewer (``doc/design_review.rst``,
section 9).
