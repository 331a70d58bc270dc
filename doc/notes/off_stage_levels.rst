.. ===========================================================================
.. off_stage_levels.rst        pull-ups for off tails, operating-point tries
.. ===========================================================================

Off stages at defined voltages
==============================

1. Design
---------

An off line cell, mux slice or interpolator half has its tail base pulled to
ground, so the tail collector and the pair's emitters (with the mux slice's
emitter resistors) are joined only by reverse junctions. Only gmin defines
that node. Every other node of an off cell is already defined: the
degeneration node through its resistor to ground, the tail base through its
pull-down and the outputs through their loads.

In a trial on a separate work tree, each such node was given a thick-oxide
PMOS (``sg13_hv_pmos``) from vcc, with its gate on ground and its well on
vcc. While the cell is on, it adds a small current into the tail, which the
tail source takes from the pair. While the cell is off, it holds the node at vcc, above every base, so the pair is
reverse biased. A thin-oxide device can't be used, because its gate would see
the whole of vcc. The devices are listed in the table below, with the
operating point of the steps deck at tt (no mismatch, code (0, 0), every
figure from a schematic development run).

=================  =============  ==============  ===============  ============
Cell               Device         Size (um)       On, into tail    Off
=================  =============  ==============  ===============  ============
``cml_cell``       M1 on tail     0.3 / 20        0.68 uA (0.3 %)  7.5 pA
``mux_slice``      M3 on tail     0.3 / 20        0.75 uA (0.2 %)  7.7 pA
``pi_slice``       M7, M8         0.3 / 60        0.22 uA (0.4 %)  8.1 nA
=================  =============  ==============  ===============  ============

The supply current of an on cell does not change, because the pull-up feeds
the fixed tail. At tt the deck's vcc current rose by 8 nA (5.908732 to
5.908740 mA), about 20 nW. An off line tail and an off mux tail sat at
2.49999 V.

A deselected mux slice puts no current on the mux node, because its
emitters sit above every tap. An off interpolator half is different: where
the mux node sits 0.4 V or more above the summing node, its pair runs
reverse active, and part of the pull-up current leaves through the collector
to the summing node, following the mux node's sign. This was 8.1 nA at tt
(5.7 nA with mismatch sample 1), about 10 uV on the summing node for each off
half. At slow
it was 0.24 uA in the second variant below, whose pull-up is stronger when off.
This feedthrough is bounded by the pull-up current and must be measured with
the steps bench before the change is kept.

The line cell needed no new port. The mux slice's spare ``dvdd`` pin became
``vcc``. The interpolator slice got a ``vcc`` port before ``dvdd``, so the 30
mux instances and 10 segment instances of ``spice/interp.spice`` changed.

2. Operating-point attempts
---------------------------

The decks were written by the benches' own functions with the supplies at
their value and no ``uic``, the clock held at its first level (ckin_p at
vcc - 0.3 V) and the pins of the first code. The steps sweep deck ran
``op`` with mismatch sample 1 (the kit's ``_mismatch`` sections and
``.option seed=1``, as signoff writes a sample header). The loop's lock-window
deck ran ``op`` at tt without mismatch, with the logic in reset. Every run
below is a schematic development run in ``build/op_levels`` of the work tree,
one folder a run, in the trial work tree.

=====================================  ======  ===========================================
Deck, cells                            Corner  Result
=====================================  ======  ===========================================
steps, unchanged cells                 tt mm1  found by true gmin stepping, 3.0 CPU-s
steps, unchanged, 3 ns transient       tt mm1  ran from the operating point, 10.0 CPU-s
loop, unchanged cells                  tt      fails: NaN in the HBT temperature limiting,
                                               singular matrix at
                                               ``xline.xstage28_2.degen``, gmin, source
                                               stepping and transient op fail, 10.6 CPU-s
1: pull-ups as in section 1, steps     tt mm1  found by true gmin stepping, 4.9 CPU-s
1: steps                               slow    fails: singular matrix at
                                       mm1     ``xinterp.xseg2.xq5`` emitter, then
                                               "Timestep too small; trouble with
                                               xbias.xq1", 20.4 CPU-s
1: steps                               fast    fails: singular matrix at
                                       mm1     ``xinterp.xseg2.even_tail``, gmin
                                               stepping fails, transient op time step
                                               too small, 21.8 CPU-s
1: loop                                tt      fails as unchanged: NaN first, singular
                                               matrix at ``xline.xstage28_2.degen``
2: gates on the tail base, 0.3 / 20    tt mm1  found by true gmin stepping
   in every cell, steps
2: steps                               slow    found by true gmin stepping, 5.2 CPU-s
                                       mm1
2: steps                               fast    found by dynamic gmin stepping
                                       mm1
2: line bench from its operating       tt      fails: gmin, source stepping and
   point                                       transient op, no figure
3: variant 1 with the bias cell's own  tt      fails: singular matrix at
   operating point as nodesets, loop           ``n.xc2c_pd.xm2`` and the line stages'
                                               ``degen`` nodes, NaN, transient op fails
4: variant 1 with ``optran 1 1 1 100p  tt      fails as attempt 1; the transient op
   60n 10n`` before ``op``, loop               stops with a time step too small
=====================================  ======  ===========================================

In variant 2, the pull-up's gate is on the tail base, so it carries 0.17 uA
while on (saturated, its channel loading the base and not the tail) and pulls
harder while off. It found the steps deck's operating point at all three
corners, but the line bench then found none at tt. In the loop deck the first
iteration already hands the HBT temperature limiting a NaN, before any
singular matrix, and every later method starts from it. The off tails were
not its cause, and no operating point was found for the loop deck.

The steps deck's operating point is found with the unchanged cells as well,
so the note on the steps bench without an operating point no longer holds on
the present netlists. It needs 3 to 5 CPU-seconds against about 160 for the
20 ns ramp start up to the first read at 70.9 ns (estimated from the 2.3
CPU-seconds a ns of the 3 ns transient). The benches were not changed in
the trial. The steps sweep has since started from its operating point (note
"Steps sweep from its operating point").

3. Line bench
-------------

The line bench (``benches/line.sp`` through ``signoff sim`` at tt, schematic)
gave the figures below on the unchanged cells (a copy of the committed tree in
``build/op_levels/base_full``) and on variant 1 (``build/signoff`` of the work
tree).

=======================  =========  =========
Figure                   Unchanged  Variant 1
=======================  =========  =========
span_ps                  1993.9     1903.3
delay_first_ps           206.4      203.3
delay_last_ps            2200.3     2106.7
cell_swing_min_mv        296.65     299.03
cell_swing_max_mv        318.11     319.93
=======================  =========  =========

The span fell by 90.6 ps (4.5 %), about 3 ps a stage, and both swing limits
are still met. The cause was not isolated. The pull-up of variant 1 works in
its linear region while the cell is on, so about half of its 6 um2 gate
capacitance (some 13 fF) sits on the tail. The off tails also start from vcc
and not from about 2.17 V. The slow and fast corners, the steps bench and the
mux and interpolator feedthrough in a transient have not been run.

4. Status
---------

No variant is ready to keep. Variant 1 leaves the line's delays 4.5 % shorter
and finds no operating point for the steps deck at slow and fast. Variant 2
stops the line bench's operating point. Neither gives the loop deck an
operating point. The cells of the project are unchanged, and the loop
bench's transistor runs start from a supply ramp.
