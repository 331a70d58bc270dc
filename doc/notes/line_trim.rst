.. ===========================================================================
.. line_trim.rst              inner-node MIM of the line at the new unit
.. ===========================================================================

Inner-node MIM of the line at the new unit
==========================================

Failure
-------

At the 0.21 mA unit the line cell carries 1.5 kohm loads, a 1.0 kohm emitter
resistor and a smaller MIM trim. The 18 inner cells of stages 20 to 29 drive
no tap route and no mux input, so with one MIM value for every cell they run
faster than before and the stages of two and three cells shrink. The plan was
to give the inner cells their own MIM through a parameter of ``cml_cell``.
xschem writes the top cell's ``.subckt`` line without parameters, and the
netlist rule of the Makefile only uncomments that line, so no parameter of
the cell reaches ``spice/line.spice``.

Fix
---

The cell keeps one MIM, 3.25 um square (16.4 fF), trimmed for a cell with its
tap load. ``spice/line.spice`` adds a kit ``cap_cmim`` of 1.58 um square
(4.0 fF) from vcc to each side of every inner node, so an inner node holds
20.4 fF of MIM. A second cell for the inner nodes was not used, because it
would need its own entry in the signoff configuration's library.

Runs
----

Line bench at typical with frozen mux and interpolator netlists (schematic).
The old cell is the 0.317 mA unit with the old bias copy, and the trim runs
use the bias cell at the new unit.

.. list-table::
   :header-rows: 1

   * - Run
     - Cell MIM, inner trim
     - Single-cell stage, mean
     - Stages 23 to 28, mean
     - span_ps
   * - old cell
     - 38.3 fF, none
     - 45.59 ps
     - 118.36 ps
     - 2027.68
   * - first trim
     - 16.9 fF, 4.1 fF
     - 46.11 ps
     - 120.12 ps
     - 2052.86
   * - set
     - 16.4 fF, 4.0 fF
     - 45.65 ps
     - 118.25 ps
     - 2026.37

The single-cell mean leaves out no stage of 1 to 19. Steps 20 and 22 hold the
interpolator's region changes and step 29 its weighted tap, so the mean of
the longer stages is taken over 23 to 28.

Corners and crossings
---------------------

The line bench at each corner gave the figures below with the set trim
(schematic, frozen mux and interpolator netlists of the 0.317 mA unit, so the
tap loads are those of the old mux). The old cell's figures come from the
clean-clone run of the same bench. The cell delay is the mean step of stages
1 to 19, and ``vbt`` is read over the last cycle with every tail on.

.. list-table::
   :header-rows: 1

   * - Corner
     - span_ps, old cell
     - span_ps
     - Cell delay, ps
     - Cell swing, mV
     - vbt, V
   * - tt
     - 2027.68
     - 2026.37
     - 45.65
     - 301.0 to 322.6
     - 1.024
   * - slow
     - 2530.27
     - 2551.49
     - 57.61
     - 263.1 to 293.4
     - 0.937
   * - fast
     - 1652.38
     - 1640.35
     - 36.85
     - 329.2 to 342.4
     - 1.057

The fast span keeps 17.2% over the specification's 1.4 ns. The largest swing
at fast is 3 mV under the 345 mV bound, against 7 mV for the old cell.

A tail switch run at typical (stages 19 and 24 to 29 switched on, then every
tail on) gave 0.210 mA a cell, so the 17 cells that are on in lock draw
3.57 mA against 3.6 mA in the budget. ``vbt`` was 1.021 V there. At slow the
same run gave 0.180 mA a cell.

Base-collector junctions were read over the last two cycles of a run with
every tail on and tap 0 selected, in stages 5, 20, 24 and 29, at the two
crossings with 2.375 V. A switching pair's base sits at vcc when its input is
high, so it is forward by about the cell's own swing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pair, largest forward bias
     - Own swing
     - Tail, largest
   * - slow process, 0 C
     - 0.293 V
     - 0.281 to 0.295 V
     - reverse by 0.366 V or more
   * - fast process, 110 C
     - 0.299 V
     - 0.296 to 0.300 V
     - reverse by 0.604 V or more

Every pair stays within its own swing plus 15% and every tail is reverse
biased, so the line cell meets the base-collector rule at both crossings.

Swing window at every corner
----------------------------

With the re-sized mux and interpolator in place, the line bench at fast gave
a largest cell swing of 344.5 mV against the goal of 345 mV, while the
smallest at slow kept 8 mV over 255 mV. The loads are now 1.48 kohm
(l = 2.65 um) and the MIM 17.0 fF (3.31 um square), which centres the swings
in the window and keeps the cell delay. The line bench in ``signoff sim`` on
every current cell gave the figures below (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - span_ps
     - Cell swing, mV
     - delay_first_ps
   * - tt
     - 1993.9
     - 296.6 to 318.1
     - 206.4
   * - slow
     - 2519.5
     - 258.1 to 289.1
     - 251.6
   * - fast
     - 1605.9
     - 323.9 to 339.8
     - 170.7

The clean-clone run of CI on the same cells gave the same figures. The fast
span keeps 14.7% over the specification's 1.4 ns.
``delay_first_ps`` grew by about 60 ps against the old interpolator, whose
summing node is now slower (``doc/notes/interp_swing.rst``).
