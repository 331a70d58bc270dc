.. ===========================================================================
.. loop_start_ramp.rst        loop start on a 10 ns supply ramp
.. ===========================================================================

Loop start on a 10 ns supply ramp
=================================

Failure
-------

The transistor runs of the loop bench started from a 20 ns ramp of both
rails, with the input clock running from the first cycle. With the ramp cut
to 10 ns, the first run of the new hold at typical (``benches/loop.py
--corner tt``, schematic, 3.1 ps) stopped at 9.285 ns with a time step too
small in ``xbias.xq4``, the error amplifier of the bias cell. vcc stood at
2.32 V and vbt at 0.099 V. A 10 ns ramp had run at typical before the blocks
were re-sized (note "Loop run from preset bias voltages fails").

Cause
-----

Short development runs of the same deck at typical, each stopped at a fixed
instant, gave the results below (schematic, 3.1 ps, one ngspice thread, code
122 preset).

==========================================  ========================================
Start                                       Result
==========================================  ========================================
10 ns ramp, clock from 0.16 ns              time step too small at 9.285 ns,
                                            ``xbias.xq4``, vbt 0.099 V
10 ns ramp, ``rshunt=1e12``                 the same instant, ``xbias.xq5``
raised-cosine ramp over 10 ns               7.723 ns, ``xbias.xq5``, vbt 0.096 V
10 ns ramp, clock from 10.16 ns             10.535 ns, ``xbias.xq4``, vbt 0.110 V
10 ns ramp, clock from 20.16 ns             ran to its 40 ns stop (3.5 CPU-minutes)
10 ns ramp, clock from 40.16 ns             ran to its 45 ns stop (4.0 CPU-minutes)
==========================================  ========================================

Every stop came at the end of an input edge, where the PWL source of the clock
sets a breakpoint, while vbt passed 0.1 V and the bias loop was starting. The
bias cell itself takes no input, so the edges act through the solver, and no
stop came once the clock was held over that part of the start. With the clock
held to 40 ns, vbt reached 1.010 V at 35 ns whatever the clock did, so the
bias start does not depend on the input.

Fix
---

The loop bench ramps both rails over 10 ns and holds the input clock low
until 20 ns (``SUPPLY_RAMP`` and ``CLOCK_START`` of ``benches/loop.py``), when
vbt is at about half its value. Reset is still released at 30 ns. In the run
with the clock from 20.16 ns, the first lclk edge came at 31.68 ns, so the
preset code is in place on the third edge after the release at about 52 ns,
against 61 ns with the 20 ns ramp. ``make loop-long`` keeps the 20 ns ramp
with a running clock (``RAMP``), because its deck is written apart from the
bench.

When the fix was made, the start had been run at typical only, and the bias
start is slower at slow. Later clean-clone CI runs started the hold and the
lock-window run this way at tt, slow and fast (CPU time, sections 4 and 5).

Operating point
---------------

One start from an operating point was tried on the lock-window deck at
typical (code 122, schematic): both rails at their values, the input clock
held with ckin_p low and ckin_n high, reset held low, the ten nodes of the
bias cell from ``model/params_tt.txt`` as ``.nodeset`` and ``rshunt=1e12``,
as the settling run starts. Dynamic gmin stepping, true gmin stepping, source
stepping and the transient operating point all failed (26.6 CPU-seconds).
The log reported NaN in the HBT temperature limiting and singular matrices at
``xrep.pin_p`` and at an inner node of an rppd resistor of
``xinterp.xodd14``, as in the note "No operating point for the whole loop".
The bench therefore keeps the ramp.
