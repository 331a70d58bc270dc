.. ===========================================================================
.. char_operating_point.rst   block benches stopped by a NaN at the start
.. ===========================================================================

Block benches stopped by a NaN at the start
===========================================

The block benches of the model (``benches/char_loop.sp`` and
``benches/char_pd.sp``) start from the operating point. Its first iteration
hands the HBT self-heating limiter a NaN, which ngspice catches once per run
and then lets through. The next NaN, from a Newton iteration near the
detector's balance point or at the first toggle of the CMOS divider, stops
the transient with a time step too small. The log then names ``xbias.xq1``,
the first HBT of the device list, and not the device where the NaN arose.

At 100 steps a cycle (6.25 ps at 1.6 GHz) this stopped five of five detector
runs of 12 ns at fixed skews from -2 to 1 ps, and the loop-path bench at 30.9
and 67.5 ns, both times on a code next to a lock point (schematic,
development runs at the typical corner). At 125 steps a cycle (5 ps) none of
six such detector runs stopped, and both benches ran through at tt, slow and
fast. Both benches now run at 5 ps.

The detector bench found no operating point at the slow corner. Nodesets that
set each toggle flip-flop in one state made it fail at tt as well. It now
starts from a power-up run with the clock held still (supplies ramped over
10 ns, 60 ns at 50 ps steps, about 12 CPU-seconds), whose end state is given
as nodesets. At 100 ps steps that power-up run itself stopped at the fast
corner. The loop-path bench takes the same route only when its operating point
fails (its power-up run takes about 45 CPU-seconds). Its two kit buffers need a
nodeset on their outputs, without which the operating point fails at tt and
slow.

The loop-path bench at slow after the move of the enable inverters
------------------------------------------------------------------

With the enable inverters moved into the pin cells
(``doc/notes/static_mos.rst``), the first clean-clone run of CI stopped in the
loop-path bench at slow. Its operating point failed (dynamic gmin, true gmin
and source stepping, then the transient operating point, after 22
CPU-seconds), and the power-up run that followed gave 2300 nodesets, some of
them on inner nodes of the interpolator and the replica that KLU can't take
("the needed element doesn't exist in the matrix"), so ngspice stopped the
run as out of memory. That path had not run since the kit buffers got their
nodesets, as the operating point had held at every corner.

Runs of the loop-path bench at slow to 0.3 ns, on the headers and cells of
that CI run, gave:

===============================================  ==========
Start                                            Outcome
===============================================  ==========
operating point, no nodeset                      fails
nodesets of the power-up run, every node         stops, KLU
nodesets of the power-up run, inner nodes only   stops, KLU
nodesets of the power-up run, top level only     runs
nodesets of the power-up run, bias cell only     runs
nodesets from the bias cell's own operating      runs, 15 CPU-seconds
point (``char_bias.sp``)
===============================================  ==========

The loop-path bench now takes nodesets for ``vbt`` and the inner nodes of
the bias cell from ``benches/char_bias.sp``, the bias cell alone at its
operating point (0.3 CPU-seconds), at every corner. Where its operating point
still fails, the power-up run gives nodesets for the nodes of the top level
and of the bias cell only. The detector bench keeps its start from a power-up
run with every node, which has not stopped.
