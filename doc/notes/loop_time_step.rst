.. ===========================================================================
.. loop_time_step.rst         loop run stopped at a 6.2 ps step
.. ===========================================================================

Loop run stopped at a 6.2 ps step
=================================

The correction run at the typical corner stopped with a time step too small
in the CML divider's level shifter (``xdiv.xshift.xq4``), after the HBT
temperature limiting received NaN (schematic, development runs of
``benches/loop.sp`` from code 133). The instant depended only on the
largest time step, as the table below shows.

==========================  ======================
Largest step, options       Stopped at
==========================  ======================
6.25 ps                     67.14 ns, in two runs
6.2 ps                      110.26 ns
6.2 ps, ``gmin=1e-10``      110.26 ns
6.2 ps, ``rshunt=1e9``      112.76 ns
3.1 ps                      ran to its end
==========================  ======================

Node voltages and HBT temperatures in the divider and the shifter were
normal up to 0.01 ns before the stop, and the logic made no change near
67 ns, so the cause lies in the solver rather than in the circuit. The
settling run stopped in the same way at 6.25 ps and ran through with
self-heating off (note "The settling run stops at 6.2 ps steps"), which
points at the npn13G2 self-heating network at the long step. The whole loop
had run only at 3.1 ps before, while the 6.2 ps step was compared on block
benches.

The correction run therefore takes 5 ps (125 steps a cycle), which ran
through at every corner. At typical the same run was made at both steps
(development runs of ``benches/loop.py``, schematic, start code 133), with
the results below. Both ran beside six to seven other simulations on the
eight cores, so the CPU times are high against a quiet machine.

==============================  ===========  ===========
Figure                          3.1 ps       5 ps
==============================  ===========  ===========
First move, error at the pins   -12.84 ps    -12.36 ps
Second move, error at the pins  -7.89 ps     -7.39 ps
lclk cycle, input cycles        16           16
CPU time                        77.2 min     48.1 min
==============================  ===========  ===========

The error moves by 0.5 ps, a tenth of a fine step, so both moves follow the
detector in the same way. The lock-window run keeps 3.1 ps for jitter.
The correction run was later removed (note "Lock-window run from outside its
pair"), and its 5 ps step (``CORRECTION_STEP``) is now the default step of
``make loop-long``.
