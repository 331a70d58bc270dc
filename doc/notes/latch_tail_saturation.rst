.. ===========================================================================
.. latch_tail_saturation.rst  cml_ff latch tails forward-biased when cold
.. ===========================================================================

cml_ff latch tails forward-biased when cold
===========================================

The master and slave tails of ``cml_ff`` took their bases from vbt. At the
clock crossing both clock pairs conduct at half current, so the tail
collector falls to about vcc − 0.2 V − 2 Vbe. At slow process, 0 C and
2.375 V this put the base 0.37 V above the collector after the power
re-size (schematic, development flip-flop bench ``ffbench.sp``, run a3).
A divider of 0.9 from vbt into the tail bases, with a shorter emitter
resistor, still left 0.37 V, because nearly all of the 0.21 V degeneration
drop had to go.

Each latch tail is now a 4x device with no emitter resistor, mirrored from a
1x reference (Q21) fed from vbt through 4.9 kohm. The tail base then sits at
the Vbe of a quarter density, and the worst tail forward bias is 0.23 V at
slow process and 0 C (same bench, run a4). The reference carries a quarter of
one tail, about 52 uA, and tracks the bias cell because its resistor drop is
the replica's drop plus VT ln 4.
