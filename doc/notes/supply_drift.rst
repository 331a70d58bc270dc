.. ===========================================================================
.. supply_drift.rst           self-heating drift in the supply bench
.. ===========================================================================

Self-heating drift in the supply bench
======================================

The supply bench (``benches/supply.py``) runs line, mux, interpolator and
bias at the 1.6 GHz lock code with 25 mV amplitude of 20 MHz ripple on vcc,
and reads the delay from ckin to the interpolator output over one ripple
period, from 25 to 75 ns after the start. Each input cycle's delay is the
mean of its rising and falling edge delays. After a DC start the HBTs heat
with a time constant of about 5 ns, so a drift left in the window would be
read as a delay change, and a ripple-free reference run would then have to
be subtracted at twice the cost.

The drift was measured in the ripple run itself. The bench compares the
delay of the first four cycles of the window with the delay at the same
ripple phase one ripple period later, and prints the difference as
``drift_ps``. A fit of an offset, a 20 MHz sine and a straight line to the
80 cycles of each run gave the slope and the ripple response separately.
The table gives both (schematic, development runs of the supply bench at
6.25 ps steps on the netlists of one moment, lock codes from the block
benches of each corner).

=====================================  =======  =======  =======
Figure (ps)                            tt       slow     fast
=====================================  =======  =======  =======
lock code                              134      81       29
``delay_pp_ps``                        1.735    2.045    0.327
``drift_ps``, one ripple period        0.008    -0.001   -0.000
fitted 20 MHz amplitude                0.872    1.027    0.164
fitted slope over 50 ns                0.016    0.012    0.001
fit residual, rms                      0.002    0.003    0.001
=====================================  =======  =======  =======

The drift over the window is under 1% of the peak-to-peak figure and under
0.2% of the specification's 10 ps at every corner, so the bench runs no
reference without ripple. ``drift_ps`` is printed by every run, so that a
change that brings the drift back shows beside the figure it would spoil.

The delay is longest near the ripple's minimum (37 to 39 ns) and shortest
near its maximum, about 35 ps/V of vcc at typical and 41 ps/V at slow.
