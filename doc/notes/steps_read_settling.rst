.. ===========================================================================
.. steps_read_settling.rst    steps bench reads part of a step a code late
.. ===========================================================================

Steps bench reads part of a step a code late
============================================

The steps bench visits one code an input cycle and reads each code on the
rising output edge and the falling edge half a cycle later. The pins now
change so that the change reaches the output just after the previous code's
falling read edge, from the quiet pin-to-output delay that the probe
measures (note "Pin-to-output delay in the steps probe"), so every code has
about half a cycle before its rising edge.

This did not remove the error. In the run with mismatch sample 1 at typical
(schematic, development run of ``benches/steps.py`` in
``build/steps7b/tt_mm1``) the idle mux's cycle of every carry still added
1.1 to 4.4 ps (mean 3.0 ps), although no weight changes in it, and the first
step of stages 1 to 19 was 1.2 to 2.6 times the mean of its two neighbours.
The probe shows why. After a weight change the output edges settle to
within a tenth of the change only 0.6 to 0.8 ns later, which is more than a
cycle at 1.6 GHz.

The table below compares the first codes read at one and at two cycles a
code, with the same sample, probe and pin timing (the two-cycle run is a
45-state sweep in ``build/steps7b/tt_mm1_hold2``, 9.9 CPU-minutes).

==============================  ===============  ===============
Figure                          One cycle        Two cycles
==============================  ===============  ===============
idle-mux cycle, carry to (1,0)  +2.38 ps         +0.80 ps
idle-mux cycle, carry to (2,0)  +1.19 ps         +0.17 ps
idle-mux cycle, carry to (3,0)  +2.22 ps         +0.07 ps
step (0,9)-(1,0)                6.14 ps          4.82 ps
==============================  ===============  ===============

Holding each code for two cycles therefore removes most of the error, at
about twice the sweep's 23.6 CPU-minutes. The bench still holds one cycle a
code, so its step figures carry this error until the hold is changed and
the whole sweep is run again.

Each carry and the code after it are now held two cycles, and the settling
margin is judged on read pairs (note "Steps bench with two-cycle carries").
