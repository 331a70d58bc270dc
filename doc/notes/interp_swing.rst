.. ===========================================================================
.. interp_swing.rst           mux and summing-node swing at the 0.21 mA unit
.. ===========================================================================

Mux and summing-node swing at the 0.21 mA unit
==============================================

Failure
-------

The first re-size of mux and interpolator to the 0.21 mA unit scaled every
load and emitter resistor by 1.5 (mux emitters 690 ohm, mux loads 420 ohm,
summing load 600 ohm, region loads 140 and 100 fF). At typical it gave 119
to 125 mV on the mux outputs, under their 130 mV floor, and 110 mV on the
summing node in region 11, under its 150 mV floor (schematic, development
run ``swing_tt.sp``, codes (13, 5), (20, 5) and (25, 5), read 25 ns after
power-up). With 500 ohm mux loads and a 725 ohm summing load the slow corner
still gave 108 mV on the mux and 86 mV in region 11.

Cause
-----

The mux bus carries 15 slice collectors, 10 segment bases and the
neutralization capacitors, about 175 fF a side. At 1.6 GHz that capacitance,
and not the load, sets the bus swing, so a tail current cut by a third loses
a third of the swing whatever the load. In region 11 the two mux inputs are
a three-cell stage apart (119 ps at typical, 152 ps at slow), and the summing
node's own 180 ps time constant leaves under half of its DC swing at mid
code even with sharp inputs. Slow mux edges then halve what is left.

Fix
---

The mux emitters are about 520 ohm, so the 0.42 mA tail steers nearly fully
and the segments see sharper edges, and the mux loads are about 620 ohm. The
summing load is about 1.1 kohm, 550 mV DC from ten 50 uA segments. The node
alone then has a time constant of 130 ps at typical (AC run ``ac_tt.sp``),
1.58 times the 82 ps two-cell stage, so region 01 needs no added load and
the region-0 capacitors and switches are removed. Region 11 adds about
45 fF for 180 ps, 1.5 times the 119 ps three-cell stage. Region 00 runs at
the bare node, 2.8 times the 46 ps single-cell spacing, because a smaller
load would lose the region 11 floor at slow. The rail current is unchanged.

Runs
----

The summing-node and mux swings below are single-ended, read in the last
of two cycles at codes (13, 5), (20, 5) and (25, 5) after 25 ns (schematic,
development runs ``steps_tt.sp``, ``swing_slow.sp`` and
``final_swing_fast.sp``, with the line cells as netlisted before the line's
own re-size). The mux column gives the smallest of the three codes.

=========  ==========  ==========  ==========  ==========
Corner     00 (mV)     01 (mV)     11 (mV)     mux (mV)
=========  ==========  ==========  ==========  ==========
tt         387         373         253         191
slow       284         259         155         145
fast       469         454         358         230
=========  ==========  ==========  ==========  ==========

At typical the block draws 1.54 mA from vcc (1.32 mA at slow and 1.78 mA at
fast, operating point ``op_tt.sp``). Held with one side fully steered, the
segment pairs are forward-biased base to collector by 0.51 to 0.53 V at
slow process and 0 C and at fast process, 110 C and 2.375 V, within their
own 0.53 V swing plus 15%, and the tails stay reverse-biased with Vce of
1.1 to 1.6 V.

The fine steps from tap 18 to tap 22 at typical, with region 01 from tap 20
and region 11 from tap 22 as the logic decodes them today, are listed below
(``steps_tt.sp``, edges averaged over rising and falling). The carry is
the step from (k, 9) to (k + 1, 0) at the end of each gap. Because regions
00 and 01 now load the node alike, the carry at tap 20 no longer jumps. The
carry at tap 22 still adds the region 11 load in one step, 1.85 times the
mean step of stage 22.

====================  =========  ===========  ===========  ===========
Gap (stage, cells)    Span (ps)  Mean (ps)    Steps (ps)   Carry (ps)
====================  =========  ===========  ===========  ===========
taps 18-19 (19, 1)    47.9       4.8          3.8 to 6.1   4.9
taps 19-20 (20, 2)    80.4       8.0          5.9 to 10.1  7.2
taps 20-21 (21, 2)    81.5       8.1          6.0 to 10.3  6.8
taps 21-22 (22, 3)    141.2      14.1         8.1 to 26.1  26.1
====================  =========  ===========  ===========  ===========
