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

One pass and pull-down a stage, in place of one a cell in stages 20 to 29,
would remove 36 MOS more and is not built.
