.. ===========================================================================
.. steps_pin_probe.rst        pin-to-output delay in the steps probe
.. ===========================================================================

Pin-to-output delay in the steps probe
======================================

The steps probe moves the weight by nine segments, from (k, 0) to (k, 9)
and back, at six points of the input cycle in each region, and reads from
every output edge after the change how much of the delay change it shows.
The first version of the reading failed in two ways (schematic, development
run of the probe in ``build/steps7b/probe_tt`` at typical, no mismatch, on
the netlists frozen in ``build/steps7b/frozen``).

The new delay was taken from the last edge launched before the end of the
hold. With delays of 0.7 to 1.6 ns that edge left the output after the next
change, so the reference itself had moved and parts of -39 to +12 appeared.
The new delay is now taken from the last output edge before the next change,
and every edge is selected by its output time.

At tap 23, a change that arrived in the middle of an output edge made a
runt pulse (two crossings 27 ps apart), and the launching input edge of the
second crossing could not be found. Crossings less than an eighth of a cycle
apart were then left out of the reading. A slower runt at the slow corner
later replaced that rule by one on the pulse's peak
(``doc/notes/steps_slow_probe.rst``).

The table below gives the delays that the probe then measured. An output
edge is quiet when it shows at most a tenth of the change, and settled when
it and every later edge lie within a tenth of the new delay.

==========  ============  ==============
Region      Quiet (ps)    Settled (ps)
==========  ============  ==============
r00         71            767
r01         92            410
r11         38            671
==========  ============  ==============

The edges after the change ring by 3 to 17% of the change for about 1 ns,
with the sign alternating from edge to edge, so no pin timing can give
readings settled within a tenth at one code a cycle. A step of the sweep
moves the weight by one segment, so the same ringing is 0.1 to 0.8 ps
there. The bench prints the worst margin between each code's settled pin
delay and its first read edge as ``settle_margin_min_ps``.

The probe now changes the weight at nine points of the cycle, holds each
weight five cycles and takes its settled delay from read pairs (notes
"Steps bench with two-cycle carries" and "Steps bench at the slow and fast
corners").
