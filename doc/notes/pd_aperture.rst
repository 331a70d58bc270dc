.. ===========================================================================
.. pd_aperture.rst            detector aperture offset and hysteresis
.. ===========================================================================

Detector aperture offset and hysteresis
=======================================

With the clock pairs of ``cml_ff`` fed straight from their followers, d had
to lead ck by 16 ps at the typical corner before the decision flipped
(schematic, development detector runs). The master's RC delay on d is longer
than the followers' delay on ck. A 1.0 kohm rppd into the clock-pair bases
now balances the two paths, and the flip point lies within +-1.7 ps at tt,
slow, fast and both crossings.

The slave's collector-base capacitance also kicked q back into the master at
the decision, so decisions stuck to the previous value over a band of 1.6 ps
at tt and 2.4 ps at slow. Cross-connected HBTs with base tied to emitter
cancel the kick, and the band is now 0.23 ps or less.

The power re-size later raised the clock-base resistor to 3.5 kohm. The
offset at slow then lay well outside +-1.7 ps, and the hysteresis at typical
was 0.5 ps (note "Detector offset after the power re-size").
