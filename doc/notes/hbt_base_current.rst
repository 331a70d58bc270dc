.. ===========================================================================
.. hbt_base_current.rst       tails above 1.7 V Vce push current into vbt
.. ===========================================================================

Tails above 1.7 V Vce push current into vbt
===========================================

A test load of unit tails with their collectors on vcc pushed 0.24 mA into
vbt at the fast corner, cut off the bias cell's emitter follower and lifted
vbt to 1.27 V (schematic, development start-up run of the bias cell). Above
about 1.7 V Vce the npn13G2 base current reverses. The tails of the CML
blocks sit at 1.45 to 1.6 V and draw base current as usual. Every block that
hangs a tail on vbt must keep its Vce below about 1.7 V.
