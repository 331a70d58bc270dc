.. ===========================================================================
.. steps_slow_probe.rst       steps probe and bias start at the slow corner
.. ===========================================================================

Steps probe and bias start at the slow corner
=============================================

Failure
-------

The first development run of ``benches/steps.py`` at the slow corner on the
blocks re-sized to the 0.21 mA unit (``build/steps/slow``, schematic, no
mismatch) stopped in its probe run with "no falling edge within 156 ps of
36.7622 ns". The bench had been run at typical only.

Cause
-----

At 38.471 ns, on a falling input crossing, the probe moves the weight at
tap 23 (region 11) from nine segments to none. At slow a three-cell stage of
region 11 takes 149 ps (tap 22 at 1514.5 ps, tap 23 at 1663.0 ps, tap 24 at
1811.8 ps), so the predicted delay falls by 134 ps, from 2011 to 1877 ps.
The low output pulse under way at the change was cut short. The output fell
through zero at 38.639 ns, reached only -78 mV against 325 mV for an uncut
pulse, and crossed back at 38.774 ns. The next edges left at the new delay
(1865 and 1880 ps), so the interpolator follows the change. The other
changes that shorten the delay in the slow probe cut pulses to peaks of 165
to 264 mV. A step of the sweep moves one segment, about 15 ps in region 11
at slow.

The bench took two crossings for a runt only when they lay less than an
eighth of a cycle (78 ps) apart, which matched the 27 ps runt seen at
typical. The slower edges at slow put this runt's crossings 135 ps apart, so
it was kept. Its falling crossing lay 2043 ps after its input edge, 166 ps
from the new predicted delay and so outside the quarter cycle (156 ps) in
which the launching input edge was looked for. The edges before the change,
at 2015 to 2019 ps, lay 138 to 142 ps from that prediction, under 20 ps
inside the same limit.

Fix
---

A runt is now told by its peak. The crossings around a pulse whose peak stays
under half the median pulse peak of the probe's output are left out, whatever
their spacing. In the slow probe that limit is 162 mV, and only the pulse
above falls under it. The launching input edge of an output edge near a weight
change is looked for around the middle of the delays predicted before and
after the change, within half their span and a quarter of the cycle that the
span leaves (190 ps for the change above, 156 ps for none). Both predictions
come from the tap and intrinsic delays that the probe measures in the same
run.

The rerun with this fix (``build/steps/slow2``) passed the probe, and its
sweep stopped with "the bias settles at 48.1 ns, less than 25 ns before the
first read". From the start of the 20 ns supply ramp the bias came within
2 mV of its final value after 48.1 ns at slow and 42.5 ns at fast (run
``build/steps/fast``), while the schedule allowed 45 ns. The sweep then gave
the bias 60 ns, which lengthens it by 15 ns at every corner. The check of
25 ns of settled bias before the first read is unchanged. A run that stops
now also prints its CPU time. The sweep now starts from its operating point,
and where ngspice finds none, from a 10 ns supply ramp with 50 ns for the
bias (note "Steps sweep from its operating point").

Runs
----

The saved probe waveforms of ``build/steps/slow`` and ``build/steps/fast``
were read again with the new code, without a new simulation. Every pin
change of the slow probe is then read, and the fast probe gives the same
pin-to-output delays as the old reading. The full rerun at slow
(``build/steps/slow3``) completed in 15.7 CPU minutes. The fast run was made
with the bench before this fix, so its schedule allowed the bias 45 ns.

The table below gives the figures that the two complete runs printed
(schematic, no mismatch, 100 time steps a cycle).

===============================  ======================  ======================
Figure                           slow, ``slow3``         fast, ``fast``
===============================  ======================  ======================
step_min_ps                      2.68 at (4, 1)          2.23 at (18, 1)
step_ratio_max                   1.98 at (22, 0)         2.18 at (22, 0)
step_max_single_ps               8.96 at (18, 0)         5.18 at (17, 2)
sum_swing_min_r00_mv             261.0                   449.3
sum_swing_min_r01_mv             213.6                   432.4
sum_swing_min_r11_mv             157.9                   347.8
drift_max_ps                     0.75                    0.49
carry_select_shift_max_ps        6.88                    2.58
settle_margin_min_ps             -736.3                  -2.8
delay_first_ps                   256.2                   174.2
delay_last_ps                    2770.5                  1781.0
bias_settled_ns                  48.1                    42.5
cpu_minutes                      15.7                    19.7
===============================  ======================  ======================

The probe of the slow run read the pin-to-output delays in the table below.
The quiet delay of r01 is under zero because an edge that left 15 ps after
the start of a pin ramp already showed a tenth of the nine-segment change.

==========  ============  ==============
Region      Quiet (ps)    Settled (ps)
==========  ============  ==============
r00         45            1031
r01         -12           556
r11         94            565
==========  ============  ==============

The settled delays come from nine-segment changes and their ringing, so the
negative settle_margin_min_ps at slow compares a one-segment step with them.
No run at typical was made with the new code then. The later runs at typical
of the note "Steps bench at the slow and fast corners" and of CI include it.
