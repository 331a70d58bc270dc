.. ===========================================================================
.. loop_window_after_lock.rst lock-window run from outside its pair
.. ===========================================================================

Lock-window run from outside its pair
=====================================

Runs
----

At each corner the loop bench makes its block benches, then the settling run
beside a chain of two transistor runs, every block as transistors at 3.1 ps:
a short hold and the lock-window run. The correction run is gone.

The hold starts from the computed lock code, which the preset port loads on
the third lclk edge after reset. It ends on the fourth edge, before the
logic's first decision on the eighth, so the logic holds the code without a
register write. The error at the detector pins (fb less ck_pd) is averaged
from half an lclk cycle after the load to the end. With the detector offset of
the block benches its sign gives the way the loop must move, and its size,
against the line's delay from code to code in the same block benches, the
number of codes. The pair lies where the predicted sign turns. An error within
the detector's resolution (0.25 ps, half the skew step of the detector sweep)
puts the crossing on the code itself, and then both pairs around it count.

The lock-window run starts outside that pair, on the side of the computed
code, through the preset port. The run at typical below started one code
outside it. The start now lies two codes outside the named pair, and one
code outside both pairs where the error lies within the resolution (note
"Lock-window start inside its end pair at fast"). It ends 4 ns after lock
has been read high on ten lclk edges (two decisions), so that the code of
the second decision after lock is read. Every decision is judged by the
mean error at the pins over its three samples, as the bench judged moves
before (note "Lock-window run at fast wanders over three codes").

The run passes (``window_ok``) when every condition below holds. The pair is
the one of the reversal that asserts lock, and each failed condition is
printed with its reason. ``loop.locked`` is 1 only when the hold, the
lock-window run and the settling run all pass.

=====================================================  ============================
Condition                                              Figure
=====================================================  ============================
lclk counts 16 input cycles in every cycle from the    ``window_lclk_cycles_min``,
preset load on                                         ``window_lclk_cycles_max``
no move goes against the detector's sign               ``window_follow``
lock is asserted and held to the end                   ``window_lock_held``
the start lies outside the pair                        ``window_start_outside_codes``
the first move goes toward the pair                    ``window_first_move_toward``
both decisions after lock follow the detector, a kept  ``window_after_lock_follow``
code only when the sign points out of the pair
every code of the window after lock lies in the pair   printed reason
=====================================================  ============================

A check message that the logic prints during the run fails it as well
(``window_check_errors``).

Static error, jitter, code spread, power, the host residual and the preset
offset are measured over the window after lock, from the rise of lock to the
lclk edge of the second decision after it. Where that window holds one code
of the pair, the jitter figure adds the delay step of the pair to the
window's own peak-to-peak (``dj_dither_added``).

Reason
------

The lock-window run used to start at the computed code and end three lclk
edges after lock, with its window two lclk cycles either side of the lock
edge. Lock could not fall before the end, half of the window lay before lock,
and no decision in lock was seen on transistors (review finding T9, design
review, section 7). A preset two codes off could also start a run one code
outside the computed pair inside its true pair, where a working loop fails
the first-move test (finding U4). The hold measures the pair on transistors,
and the approach is judged against the pair that the run ends in. The
lock-window run now shows the moves toward the pair, the lclk count and the
detector's sign, which the correction run showed (option 5 of the CPU-time
plan, CPU time, section 3.3).

Run at typical
--------------

One run of the bench was made at typical (``python3 benches/loop.py --corner
tt --plot-lock doc/loop_lock.png``, schematic, run folder
``build/loop_window/tt``), after a first run whose hold stopped at 9.3 ns
(note "Loop start on a 10 ns supply ramp"). The hold read +2.14 ps at code
122, +0.39 ps with the offset of -1.75 ps, so fb lagged the flip point and
named the pair 121/122 with the start at 123. The times of the runs are given
below.

===============================================  ===============
Instant                                          Simulated (ns)
===============================================  ===============
preset code loaded, both runs                    51.6
end of the hold                                  63.7
first move, 123 to 122                           101.6
lock asserted, 121 to 122                        203.7
second decision after lock                       301.6
end of the lock-window run                       307.7
===============================================  ===============

Each decision of the lock-window run is listed below with its error at the
pins and that error plus the offset. The crossing lies within the
resolution of code 122, so both moves down from it are unresolved. At code
122 the error drifted from +2.25 ps at the end of the hold to +1.78 ps after
lock.

===============  ==========  =============  ==============  ==============
Move             lclk edge   Error (ps)     Plus offset     Verdict
                 (ns)                       (ps)
===============  ==========  =============  ==============  ==============
123 to 122       101.6       +7.34          +5.60           follows
122 to 121       151.6       +1.96          +0.21           unresolved
121 to 122       201.6       -3.52          -5.26           follows (lock)
122 to 121       251.6       +1.79          +0.04           unresolved
121 to 122       301.6       -3.63          -5.38           follows
===============  ==========  =============  ==============  ==============

The figures are set against those of the last clean-clone CI at typical in
the table below. Both come from the schematic.

==============================================  ===========  ===========
Figure                                          This run     Last CI
==============================================  ===========  ===========
``locked``                                      1            1
Static error at the detector pins (ps)          0.86         0.83
Deterministic jitter, ckin to ckout (ps pp)     6.42         5.3
Code spread (steps)                             1            1
Power, both rails (mW)                          46.54        46.6
ckin to the end of the host-path model (ps)     7.73         7.7
Preset offset (codes)                           -0.44        -0.5
Settling time, transistors and model (ns)       718, 780     718, 780
Settling, model against transistors (%)         8.6          8.6
==============================================  ===========  ===========

The jitter rose because the window after lock holds the move from 122 down
to 121, after which ckout comes 1.1 ps early for about 2 ns before it settles,
within the 1.5 ps budgeted for the interpolator's switching transient. The
settled delays of the two codes differ by 5.3 ps. Read over the old window,
two lclk cycles either side of the lock edge, the same waveforms give
5.26 ps.

CPU time
--------

The CPU-minutes of each run are set against those of the last clean-clone
CI at typical below. This run shared the eight cores with two to four other
ngspice runs, and CPU time moves 1.2 to 1.7 times with the load, so the two
columns differ also by the load.

==============================  ===========  ===========  =================
Run                             This run     Last CI      Simulated (ns)
==============================  ===========  ===========  =================
Block benches                   3.34         2.5
Settling (5 ps)                 22.43        19.1         1977
Correction (5 ps)                            10.8
Hold (3.1 ps)                   6.54                      63.7
Lock window (3.1 ps)            39.91        16.7         307.7
==============================  ===========  ===========  =================

The hold and the lock-window run follow one another, so the transistor chain
of a corner simulates 371 ns against 190 ns for the old lock-window run, and
two ngspice processes run at once instead of three. Slow and fast were not
run for this note. Later clean-clone CI runs made the hold and the
lock-window run at tt, slow and fast (CPU time, sections 4 and 5).
