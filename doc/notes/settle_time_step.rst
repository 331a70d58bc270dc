.. ===========================================================================
.. settle_time_step.rst       the settling run stops at 6.2 ps steps
.. ===========================================================================

The settling run stops at 6.2 ps steps
======================================

The settling run (``benches/settle.sp``) keeps on transistors the receiver,
bias, outbuf with its host load and path model, replica, detector with its
c2c and the monitor-branch flip-flop, and replaces line, mux, interpolator
and dividers by behavioural sources. It starts from an operating point with
the bias cell's nodes preset.

With KLU the operating point failed on a singular matrix in the bias cell,
while SPARSE found it. A shunt of 1e12 ohm from every node (``rshunt``)
lets KLU find it as well, and its current is below a picoampere.

At 100 steps a cycle (6.25 ps at 1.6 GHz) the transient stopped with a time
step too small, at 10 to 51 ns at the typical corner, after the log reported
that the HBT temperature limiting function received NaN. Trap and gear,
KLU and SPARSE, and a larger transient iteration limit all stopped, in most
runs just after fb and ck_pd crossed within a few ps of each other at the
detector, which is the normal state of a locked loop. The same deck with
self-heating off in every npn13G2 ran through, so the NaN comes from the
self-heating network at the long step. At 200 steps a cycle (3.125 ps) with
trap the deck runs, and it costs about as much as the stopping runs did at
6.25 ps, because each step then converges in fewer iterations, so the run was
first built at 200 steps a cycle.

Gear at 6.25 ps also ran past the first stop, but it delayed fb against ck_pd
by 1.8 ps against trap at 3.125 ps over the same 20 ns, and it stopped later
in the run.

Later attempts at the long step
-------------------------------

To bring the run within its CPU goal, the settling deck at the typical corner
was run again at 6.25 ps with trap, KLU and ``rshunt=1e12``, changing one
option at a time, each run stopped after 12 to 60 ns. The table gives where
each run ended.

==============================================  ==========================
Largest step and changed option                 End of the run
==============================================  ==========================
6.25 ps, ``xmu`` 0.30, 0.45 or 0.49             2.7, 14.0 and 3.4 ns, stop
6.25 ps, gear with ``maxord=2``                 26.5 ns, stop
6.25 ps, ``itl4`` 2, 3, 4 or 50                 2.7 ns, stop
6.25 ps, ``pivtol=1e-6`` (KLU or SPARSE)        2.7 ns, stop
6.25 ps, ``trtol`` 7                            2.7 ns, stop
6.25 ps, ``trtol`` 0.3 or 0.5                   33.3 and 19.6 ns, stop
6.25 ps, ``reltol`` 3e-4 or 5e-4                33.3 and 9.6 ns, stop
6.25 ps, ``vntol=1e-7 abstol=1e-13``            2.7 ns, stop
5.5 ps (114 steps a cycle)                      30.9 ns, stop
5 ps (125 steps a cycle)                        60 ns, the whole run, 169 CPU-s
3.125 ps (200 steps a cycle)                    60 ns, the whole run, 242 CPU-s
==============================================  ==========================

The whole settling run at typical was then made at both steps on the same
parameters (development runs of ``benches/settle.py``, start pair 136/137).
At 3.125 ps it settled 718.3 ns after the step into the pair 146/147 with
lost never set, in 79.7 CPU-minutes. At 5 ps it settled on the same lclk
edge, 718.3 ns after the step, into the same pair, in 55.1 CPU-minutes.
The phase error before the step read 1.75 and 1.95 ps. Both runs shared the
eight cores with six other simulations. The settling run therefore takes
5 ps (125 steps a cycle). At 5 ps the slow and fast runs went on without a
stop to 383 and 309 ns, past the step at 290 ns, and were then ended to free
the cores, so the whole run at those corners is first made by the loop bench
in signoff. Later clean-clone CI runs made it at both corners (CPU time,
sections 4 and 5).
