.. ===========================================================================
.. static_mos.rst             enable inverters moved into the pin cells
.. ===========================================================================

Enable inverters moved into the pin cells
=========================================

Failure
-------

The clean-clone run of CI gave 13.6 CPU-minutes for the loop bench's block
benches at fast, against the project's goal of 12, and the CI run of the
same tree that followed gave 11.97. The goal stood in ``signoff/pending``, so
that second run failed on a pending row with nothing failing under it. The
figure sat on the goal because the block benches cost 9.09 CPU-minutes at
fast on a quiet machine (``benches/characterise.py --corner fast``, 7.93 for
the loop path and 1.16 for the detector) and 1.3 to 1.5 times that while
CI's other simulations share the cores (``doc/notes/ci_time.rst``).

Cause
-----

Each of the 48 line cells and 30 mux slices held its own CMOS inverter for
the enable, 156 of the 388 MOS of the loop-path bench. None of them switches
in the block benches, but ngspice evaluates the PSP model of every MOS at
every Newton iteration. A profile of the loop-path bench at fast (``perf``
on ngspice, 90 s) put 26% of the time in the PSP model and 18% in the maths
library that it and the HBT model call.

Fix
---

The pin cells that carry the logic's enables and selects to line and mux are
now kit inverters (``sg13g2_inv_1``) instead of kit buffers, so those analog
pins are active low (``en_n``, ``sel_even_n``, ``sel_odd_n``) and drive the
pass and pull-down of each tail directly. ``therm`` and ``region`` keep their
buffers. The pass and pull-down keep their sizes and wells, and the unit cell
no longer has a 1.2 V pin. The loop bench, whose 60 enable and select pin
cells change from buffers (four MOS) to inverters (two), loses 276 MOS in
all.

Runs
----

* Loop-path bench at fast, first 3 ns, quiet machine (``rusage all`` in
  ngspice): the transient took 24.0 s instead of 30.1 s, with 3293 Newton
  iterations against 3278.
* Block benches at fast, quiet machine, schematic
  (``benches/characterise.py --corner fast``): 7.52 CPU-minutes instead of
  9.09 (loop path 6.43 instead of 7.93, detector 1.09 instead of 1.16). Every
  parameter moved by 0.12 ps or less (tap 29, 1634.12 ps against
  1634.00 ps), and the lock code and N are unchanged.

* Loop bench, first 90 ns of the lock-window run at typical (3.1 ps, the
  clean-clone run's headers, schematic): ckin to ckout read 222.95 to
  223.01 ps at code 136 against 222.92 to 222.98 ps in the clean-clone run
  before, with the same rail currents (32.84 mA on vcc, 0.180 mA on dvdd).
* Clean-clone run of CI (``doc/notes/ci_time.rst``): the correction and
  lock-window runs took 18 to 23% less CPU time than before, and every
  figure stayed within 1.1 ps of the run before.

The first clean-clone run with the move found that the loop-path bench's
operating point now failed at slow, and that the power-up start behind it
stopped under KLU; both are mended (``doc/notes/char_operating_point.rst``).

One pass and pull-down a stage
------------------------------

The tail switches have left the unit cell. ``cml_cell`` now takes its tail
base on a pin (``base``), and ``spice/line.spice`` holds one pass PMOS and one
pull-down NMOS for each of the 30 stages, driving the bases of every cell of
the stage. The always-on cells of the detector, settling and line decks tie
the base to ``vbt`` directly.

The pass is 0.5 um wide for each cell it feeds, so every tail base sees the
base-current drop of a single-cell stage. Its well is on ``vbt``. The
pull-down keeps its 0.3 um. The MOS count is given in the table below.

.. list-table::
   :header-rows: 1

   * - Line
     - Pass
     - Pull-down
     - MOS
   * - one pair a cell, 48 cells
     - 48 of 0.5 um
     - 48 of 0.3 um
     - 96
   * - one pair a stage, 30 stages
     - 20 of 0.5 um, 2 of 1.0 um, 8 of 1.5 um
     - 30 of 0.3 um
     - 60

Both lines were run with the re-sized cell at 0.21 mA, one pair a cell and
one pair a stage, on frozen mux and interpolator netlists (schematic).

Tail turn-on, slow corner, stages 19 and 24 to 29 switched on together (en_n
falls in 50 ps, time from its midpoint to 90% of the final emitter voltage).
One stage of three cells shares the 1.5 um pass.

.. list-table::
   :header-rows: 1

   * - Cell
     - One pair a cell, ps
     - One pair a stage, ps
   * - stage 19
     - 481
     - 461
   * - stage 24, cells 0, 1, 2
     - 400, 470, 458
     - 417, 417, 417
   * - stage 29, last cell
     - 493
     - 473

The shared base turns on no later than the slowest of three separate ones.
Either way the tails are on within 0.5 ns of en_n, well inside one lclk
cycle.

CPU time of the line bench at typical (38.75 ns simulated, 5 ps steps). The
two runs followed each other, but the machine's load average fell from about
4.5 to about 3 between them.

.. list-table::
   :header-rows: 1

   * - Line
     - CPU s
     - CPU s per ns
     - Newton iterations
   * - one pair a cell
     - 430.8
     - 11.1
     - 32315
   * - one pair a stage
     - 357.8
     - 9.2
     - 32320

The iterations are the same, so the gap comes from the cost of each one.
The 36 PSP devices removed account for about 9 CPU seconds at 7.6 us an
evaluation, so most of the measured 73 s is the change in load. The same
bench with one pair a stage took 302, 441 and 358 CPU seconds in three runs at
load averages from 3 to 7, and a fair comparison needs a quiet machine.

With one pair a stage each stage of 20 to 29 runs 1.2 to 1.4 ps slower than
with one pair a cell (span 2026.37 against 2014.19 ps at typical). The MIM
trim of ``doc/notes/line_trim.rst`` was set on the line with one pair a stage.
