.. ===========================================================================
.. line_duty_growth.rst        duty error grows along the line at slow
.. ===========================================================================

Duty error grows along the line at slow
=======================================

1. Failure
----------

With the steps bench's probe given a ramp start and codes held up to four
cycles (note "Steps bench stops at slow with mismatch"), the slow corner's
mismatch samples 1 and 2 ran to the end and gave ``step_min_ps`` of -3.70
and -7.44 at code (28, 10), the last code of the line, against the 0.1 ps
of fine_monotonic. Sample 3 stopped in its probe: in region 11 the output
lost pulses after weight changes. These are development runs of
``benches/steps.py`` with the header and netlist that signoff wrote for those
samples in the clean-clone CI before this change (schematic); the clean-clone
CI of this change gave the same figures and the same stop.

In both samples the read pairs near the end of the line carry a rise-fall
skew of 80 to 150 ps (the rising-input delay less the falling-input delay
of the output). The even and odd mux buses at taps 28 and 29 are high for
377 ps and low for 248 ps in sample 1. The summing node crosses about
110 to 125 ps after the later bus, so by the time its falling crossing comes,
the earlier bus has already risen again: the tenth of the weight left on it
delays the crossing instead of advancing it. The falling delay of the last
step falls by 24 ps in sample 2, and the mean of the rising and falling
delays falls with it.

2. Cause
--------

The line's cells are single-pole CML stages: the collector resistor and its
MIM trim set both the delay and the edge. Their 20 to 80% edge is 1.76 to
1.85 unit-cell delays at slow, 1.89 to 1.99 at typical and 1.94 to 2.06 at
fast, against the
1.2 of architecture section 3 (``make line-duty``, figures below). At slow a
cell's time constant is about 84 ps (its delay over ln 2) against a half period of 312 ps, so each
edge starts before the one before it has settled. A shorter pulse then
starts its next edge nearer the threshold and ends shorter still: a duty
error grows a few percent in every cell. A source that is high 20 ps longer
than it is low gives, with every tail on and no mismatch (schematic,
``make line-duty``, runs from the operating point, read over the last eight
cycles of 60 ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell delay (ps)
     - Edge over cell delay
     - Duty error at tap 19 (ps)
     - Duty error at tap 29 (ps)
     - Gain to tap 29
   * - typical
     - 45.7
     - 1.89 to 1.99
     - 28.0
     - 36.5
     - 1.83
   * - slow
     - 57.8
     - 1.76 to 1.85
     - 48.5
     - 103.9
     - 5.2
   * - fast
     - 36.8
     - 1.94 to 2.06
     - 21.8
     - 24.6
     - 1.23

The mismatch of each cell's pair and loads gives each cell a small offset,
so a duty error is made in every cell and grows with the cells after it. In
slow sample 3, from a ramp start and read 80 to 100 ns later, the error is
141 ps at tap 23 and 341 ps at tap 29 (a high time of 483 ps against a low
time of 142 ps), and the output stage in region 11 loses pulses. The rising
and falling delays of the steps bench are averaged, which cancels a skew
that stays the same from code to code, but not one that differs between
the two taps that a code mixes, and not one so large that the short level
ends before the summing node crosses.

3. Attempts
-----------

Three attempts were made at fine_monotonic at slow with mismatch.

* The first clean-clone CI with the steps bench: the bench stopped before
  its sweep on a negative settling margin in samples 1 and 2, and on a probe
  with no operating point in sample 3 (note "Steps bench stops at slow with
  mismatch").
* The bench's fixes: up to four cycles of hold, a ramp start for the probe,
  and a chain measurement that pairs each node's edges by the later of the
  two instead of the first after the node before. Samples 1 and 2 ran to the
  end and missed the row at (28, 10), as above; sample 3 lost pulses.
* Trials on the cell as it stands, in development runs of the line deck at
  slow with sample 3's header, ramp start, duty error read at 95 to 99 ns:
  with self-heating off in the switching pairs the error at tap 29 is 320 ps
  instead of 347; with a doubled emitter (``nx=2``) in the pairs the pulses
  vanish from tap 23 on; without the 4 fF trims on the inner nodes of stages
  20 to 29 it is 262 ps. None of them is a fix, and the last one costs span.

4. Fix
------

No fix is built. The duty error grows because the cell's edge is almost
twice its delay at every corner. The span binds at fast (1,606 ps against
1,400), so the cell's time constant can't be cut at every corner, and at
slow it is 1.57 times that at fast. A cell whose delay comes in part from a
second, faster pole (for example a follower between cells, which would also
take the forward base-collector bias of the direct-coupled pairs, T4) would
meet the edge target, but it needs headroom that the 2.375 V slow supply
hardly leaves, and current that the 50 mW goal does not leave at 17 cells.
A change of the cell is a change of the architecture and is not made here.
fine_monotonic stays on ``signoff/pending`` with its figures, and the
edge target stands there as ``line_edges``.
