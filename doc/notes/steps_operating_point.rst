.. ===========================================================================
.. steps_operating_point.rst  steps sweep from its operating point
.. ===========================================================================

Steps sweep from its operating point
====================================

1. Attempt
----------

The sweep deck of the steps bench had started from a 20 ns supply ramp with
``uic`` since ngspice found no operating point for it with a mismatch sample
(note "Steps bench without an operating point"). One attempt was made on the
present cells with the same sample: the sweep deck with the pins of its first
state, code (0, 0) with the idle mux on tap 1 and the tails up to tap 3, both
supplies at their DC levels, the input clock held at its level at time 0, and
no ``uic`` (schematic, typical corner with mismatch sample seed 1 and the
corner header that signoff writes for it, run folder
``build/steps_ci/op_attempt``).

ngspice found the operating point. The log shows a singular matrix at
``xout.degen_drive``, dynamic gmin stepping that failed at an emitter node of
``xline.xstage5``, and true gmin stepping that completed. During the gmin
steps the npn13G2 model reported once that its temperature limiting function
received NaN, which left no trace in the solution. The bias came to
vbt = 1.0128 V. The attempt took 6.4 CPU-seconds with 2 ns of transient.

2. Start of the transient
-------------------------

The same deck was run on for 30 ns at code (0, 0) to see how the delay
settles once the clock starts. The table below gives the delay from the input
to the interpolator output (51.5 CPU-seconds, same folder).

==========  ============  ============  ============
Cycle end   Rising (ps)   Falling (ps)  Mean (ps)
==========  ============  ============  ============
0.62 ns     221.37        204.38        212.877
3.12 ns     217.75        207.14        212.442
5.00 ns     217.14        207.66        212.401
15.00 ns    216.50        208.36        212.429
28.75 ns    216.22        208.66        212.440
==========  ============  ============  ============

The rising and falling delays move by 5.2 and 4.3 ps in opposite directions,
as the self-heating of each pair moves from its held state to the switching
one, and their mean stays within 0.05 ps of its last value from 3 ns on.
vbt lies within 2 mV of its final value from 0.28 ns on.

3. Bench
--------

The bench now runs the same attempt before its sweep, in the run folder
``start``, as an operating point and two time steps. Where ngspice finds the
operating point and vbt lies above 0.6 V, the sweep starts from it, prints
``operating_point = 1``, holds (0, 0) for 9 cycles and reads it at about
5.9 ns. The first read must then come at least 5 ns after the bias settles
to within 2 mV. The bias is judged on the means of whole input cycles, and from
an operating point it is checked in the start run before the sweep (note
"Steps bench at the slow and fast corners"). Where no operating point is found, the sweep starts from a
10 ns supply ramp with ``uic``, prints ``operating_point = 0`` and reads
first at about 75.9 ns, which must still lie 25 ns after the bias settles.
The bias settled 48.1 ns after the start of a 20 ns ramp at slow (note
"Steps probe and bias start at the slow corner"), and the 10 ns ramp had not
been run. The probe of slow mismatch sample 3, which finds no operating point,
has since started from it (note "Steps bench stops at slow with mismatch").
In the run of the present bench at the same corner and sample
(``build/steps_ci/tt_mm1``) the operating point was found again, and the
bias settled 0.28 ns after the start.

The first version of the bench ran the attempt as ``.op`` alone and stopped
with "first variable is not time", because the raw reader takes transients
only. The attempt is now a transient of two time steps from the operating
point.

The typical corner with sample 1 was tried first. The slow and fast corners
without mismatch later found their operating points as well (runs
``build/steps_fix/slow`` and ``build/steps_fix/fast``), and the other
samples were not run from their operating points then. Later clean-clone CI
runs took five mismatch samples at each corner (CPU time, sections 4 and 5).
